// gainstep behavioural model

`include "disciplines.vams"
`include "constants.vams"

module gainstep(vdd, vss, in_p, in_n, out_p, out_n,
                tap0, tap1, tap2, tap3, fine1_0, fine1_1, fine1_2, fine2, oc_en, pd);

    inout vdd, vss;
    input in_p, in_n;
    output out_p, out_n;
    input tap0, tap1, tap2, tap3, fine1_0, fine1_1, fine1_2, fine2, oc_en, pd;
    electrical vdd, vss, in_p, in_n, out_p, out_n;
    electrical tap0, tap1, tap2, tap3, fine1_0, fine1_1, fine1_2, fine2, oc_en, pd;
    electrical correction, pole1, pole2;

    // Ladder gain per tap
    parameter real ladder_db0 = 0.0;
    parameter real ladder_db1 = -6.02;
    parameter real ladder_db2 = -12.04;
    parameter real ladder_db3 = -18.06;

    // Stage-1 gain per fine1 setting (000, 001, 011, 111)
    parameter real stage1_db0 = 10.75;
    parameter real stage1_db1 = 11.50;
    parameter real stage1_db2 = 12.25;
    parameter real stage1_db3 = 13.00;

    // Stage-2 gain per fine2 setting
    parameter real stage2_db0 = -1.55;
    parameter real stage2_db1 = 1.45;

    // Buffer gain into the 2 pF loads
    parameter real buffer_db = -0.45;

    // Differential offsets at the stage-1 and stage-2 outputs (V)
    parameter real offset_stage1 = 0.0;
    parameter real offset_stage2 = 0.0;

    // Offset loop corners per fine2 setting, and the rate at which oc_en low clears the correction
    parameter real hp0_hz = 30e3 from (0:inf);
    parameter real hp1_hz = 42e3 from (0:inf);
    parameter real reset_hz = 10e6 from (0:inf);

    // Poles, measured with the 2 pF loads in place
    parameter real pole1_hz = 150e6 from (0:inf);
    parameter real pole2_hz = 400e6 from (0:inf);

    // Factor on both poles per tap and fine setting, the setting being code[2:0]
    // (fine2, then the fine1 level). Code 31 is tap0 with fine setting 7.
    parameter real pole_scale_tap0_fine0 = 1.0 from (0:inf);
    parameter real pole_scale_tap0_fine1 = 1.0 from (0:inf);
    parameter real pole_scale_tap0_fine2 = 1.0 from (0:inf);
    parameter real pole_scale_tap0_fine3 = 1.0 from (0:inf);
    parameter real pole_scale_tap0_fine4 = 1.0 from (0:inf);
    parameter real pole_scale_tap0_fine5 = 1.0 from (0:inf);
    parameter real pole_scale_tap0_fine6 = 1.0 from (0:inf);
    parameter real pole_scale_tap0_fine7 = 1.0 from (0:inf);
    parameter real pole_scale_tap1_fine0 = 1.0 from (0:inf);
    parameter real pole_scale_tap1_fine1 = 1.0 from (0:inf);
    parameter real pole_scale_tap1_fine2 = 1.0 from (0:inf);
    parameter real pole_scale_tap1_fine3 = 1.0 from (0:inf);
    parameter real pole_scale_tap1_fine4 = 1.0 from (0:inf);
    parameter real pole_scale_tap1_fine5 = 1.0 from (0:inf);
    parameter real pole_scale_tap1_fine6 = 1.0 from (0:inf);
    parameter real pole_scale_tap1_fine7 = 1.0 from (0:inf);
    parameter real pole_scale_tap2_fine0 = 1.0 from (0:inf);
    parameter real pole_scale_tap2_fine1 = 1.0 from (0:inf);
    parameter real pole_scale_tap2_fine2 = 1.0 from (0:inf);
    parameter real pole_scale_tap2_fine3 = 1.0 from (0:inf);
    parameter real pole_scale_tap2_fine4 = 1.0 from (0:inf);
    parameter real pole_scale_tap2_fine5 = 1.0 from (0:inf);
    parameter real pole_scale_tap2_fine6 = 1.0 from (0:inf);
    parameter real pole_scale_tap2_fine7 = 1.0 from (0:inf);
    parameter real pole_scale_tap3_fine0 = 1.0 from (0:inf);
    parameter real pole_scale_tap3_fine1 = 1.0 from (0:inf);
    parameter real pole_scale_tap3_fine2 = 1.0 from (0:inf);
    parameter real pole_scale_tap3_fine3 = 1.0 from (0:inf);
    parameter real pole_scale_tap3_fine4 = 1.0 from (0:inf);
    parameter real pole_scale_tap3_fine5 = 1.0 from (0:inf);
    parameter real pole_scale_tap3_fine6 = 1.0 from (0:inf);
    parameter real pole_scale_tap3_fine7 = 1.0 from (0:inf);

    // Third-order distortion at a given differential output amplitude
    parameter real hd3_dbc = -60.0;
    parameter real hd3_amplitude = 0.25 from (0:inf);
    parameter real hd3_sign = -1.0 from [-1:1];

    // Pins
    parameter real input_resistance = 2.0e3 from (0:inf);
    parameter real output_cm = 1.24;
    parameter real supply_current = 4.2e-3 from [0:inf);
    parameter real pd_current = 0.1e-6 from [0:inf);
    parameter real control_width = 0.02 from (0:inf);

    real half;
    real t0, t1, t2, t3, f0, f1, f2, s2, enable, down, run, reset;
    real pattern0, pattern1, pattern2, pattern3;
    real setting0, setting1, setting2, setting3, setting4, setting5, setting6, setting7;
    real tap_scale0, tap_scale1, tap_scale2, tap_scale3, selected, scale;
    real ladder, stage1, stage2, buffer, corner;
    real stage1_out, stage2_out, ahead;
    real cubic, settled, swing;

    analog function real level;
        input v, threshold, width;
        real v, threshold, width;
        level = 0.5 * (1.0 + tanh((v - threshold) / width));
    endfunction

    analog function real linear;
        input db;
        real db;
        linear = pow(10.0, db / 20.0);
    endfunction

    analog begin
        // Read each control against vdd/2
        half = 0.5 * V(vdd, vss);
        t0 = level(V(tap0, vss), half, control_width);
        t1 = level(V(tap1, vss), half, control_width);
        t2 = level(V(tap2, vss), half, control_width);
        t3 = level(V(tap3, vss), half, control_width);
        f0 = level(V(fine1_0, vss), half, control_width);
        f1 = level(V(fine1_1, vss), half, control_width);
        f2 = level(V(fine1_2, vss), half, control_width);
        s2 = level(V(fine2, vss), half, control_width);
        enable = level(V(oc_en, vss), half, control_width);
        down = level(V(pd, vss), half, control_width);

        // Select each block's gain
        // The taps are one-hot. With every tap open the ladder passes nothing.
        ladder = t0 * linear(ladder_db0) + t1 * linear(ladder_db1)
               + t2 * linear(ladder_db2) + t3 * linear(ladder_db3);

        // Only the four thermometer settings pass, so a pattern such as 100 gives no gain.
        pattern0 = (1.0 - f0) * (1.0 - f1) * (1.0 - f2);
        pattern1 = f0 * (1.0 - f1) * (1.0 - f2);
        pattern2 = f0 * f1 * (1.0 - f2);
        pattern3 = f0 * f1 * f2;
        stage1 = pattern0 * linear(stage1_db0) + pattern1 * linear(stage1_db1)
               + pattern2 * linear(stage1_db2) + pattern3 * linear(stage1_db3);

        stage2 = (1.0 - s2) * linear(stage2_db0) + s2 * linear(stage2_db1);
        buffer = linear(buffer_db);

        // Select the pole factor of the tap and fine setting
        setting0 = (1.0 - s2) * pattern0;
        setting1 = (1.0 - s2) * pattern1;
        setting2 = (1.0 - s2) * pattern2;
        setting3 = (1.0 - s2) * pattern3;
        setting4 = s2 * pattern0;
        setting5 = s2 * pattern1;
        setting6 = s2 * pattern2;
        setting7 = s2 * pattern3;
        tap_scale0 = setting0 * pole_scale_tap0_fine0 + setting1 * pole_scale_tap0_fine1
                   + setting2 * pole_scale_tap0_fine2 + setting3 * pole_scale_tap0_fine3
                   + setting4 * pole_scale_tap0_fine4 + setting5 * pole_scale_tap0_fine5
                   + setting6 * pole_scale_tap0_fine6 + setting7 * pole_scale_tap0_fine7;
        tap_scale1 = setting0 * pole_scale_tap1_fine0 + setting1 * pole_scale_tap1_fine1
                   + setting2 * pole_scale_tap1_fine2 + setting3 * pole_scale_tap1_fine3
                   + setting4 * pole_scale_tap1_fine4 + setting5 * pole_scale_tap1_fine5
                   + setting6 * pole_scale_tap1_fine6 + setting7 * pole_scale_tap1_fine7;
        tap_scale2 = setting0 * pole_scale_tap2_fine0 + setting1 * pole_scale_tap2_fine1
                   + setting2 * pole_scale_tap2_fine2 + setting3 * pole_scale_tap2_fine3
                   + setting4 * pole_scale_tap2_fine4 + setting5 * pole_scale_tap2_fine5
                   + setting6 * pole_scale_tap2_fine6 + setting7 * pole_scale_tap2_fine7;
        tap_scale3 = setting0 * pole_scale_tap3_fine0 + setting1 * pole_scale_tap3_fine1
                   + setting2 * pole_scale_tap3_fine2 + setting3 * pole_scale_tap3_fine3
                   + setting4 * pole_scale_tap3_fine4 + setting5 * pole_scale_tap3_fine5
                   + setting6 * pole_scale_tap3_fine6 + setting7 * pole_scale_tap3_fine7;

        // Take the mean factor of the settings that the controls select, and 1
        // where they select none (a fine1 pattern such as 100, or every tap open),
        // so that the poles stay finite whatever the controls do.
        selected = (t0 + t1 + t2 + t3) * (setting0 + setting1 + setting2 + setting3 + setting4 + setting5 + setting6 + setting7);
        scale = (t0 * tap_scale0 + t1 * tap_scale1 + t2 * tap_scale2 + t3 * tap_scale3 + 1e-9) / (selected + 1e-9);

        // Load the source
        I(in_p, in_n) <+ V(in_p, in_n) / input_resistance;

        // Follow the signal path with its offsets and the correction at the stage-1 output
        stage1_out = ladder * stage1 * V(in_p, in_n) + offset_stage1 + V(correction);
        stage2_out = stage2 * stage1_out + offset_stage2;
        ahead = buffer * stage2_out;

        // Integrate the output, referred back to the stage-1 output, so that the
        // closed loop is a first-order high-pass at the corner of the fine2 setting.
        // pd high stops both the loop and the reset, which holds the correction.
        run = enable * (1.0 - down);
        reset = (1.0 - enable) * (1.0 - down);
        corner = (1.0 - s2) * hp0_hz + s2 * hp1_hz;
        I(correction) <+ ddt(V(correction));
        I(correction) <+ `M_TWO_PI * run * corner * ahead / (stage2 * buffer);
        I(correction) <+ `M_TWO_PI * reset * reset_hz * V(correction);

        // Give the held correction a DC path, with a time constant of 30000 years
        I(correction) <+ 1e-12 * V(correction);

        // Two real poles on internal nodes, at scale times pole1_hz and pole2_hz.
        // The factor sits on the conductance, so that ddt keeps a constant coefficient.
        I(pole1) <+ scale * (V(pole1) - ahead);
        I(pole1) <+ ddt(V(pole1)) / (`M_TWO_PI * pole1_hz);
        I(pole2) <+ scale * (V(pole2) - V(pole1));
        I(pole2) <+ ddt(V(pole2)) / (`M_TWO_PI * pole2_hz);

        // Apply the output cubic, sized so that a sine of hd3_amplitude gives hd3_dbc
        cubic = hd3_sign * 4.0 * pow(10.0, hd3_dbc / 20.0) / (hd3_amplitude * hd3_amplitude);
        settled = V(pole2);
        swing = settled + cubic * settled * settled * settled;

        // Drive the outputs about their common mode, or to vdd in power-down
        V(out_p, vss) <+ (1.0 - down) * (output_cm + 0.5 * swing) + down * V(vdd, vss);
        V(out_n, vss) <+ (1.0 - down) * (output_cm - 0.5 * swing) + down * V(vdd, vss);

        // Draw the supply current
        I(vdd, vss) <+ (1.0 - down) * supply_current + down * pd_current;
    end

endmodule
