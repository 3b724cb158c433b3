// gainstep behavioural model

`include "disciplines.vams"
`include "constants.vams"

module gainstep(vdd, vss, in_p, in_n, out_p, out_n,
                tap0, tap1, tap2, tap3, fine1_0, fine1_1, fine1_2, fine2);

    inout vdd, vss;
    input in_p, in_n;
    output out_p, out_n;
    input tap0, tap1, tap2, tap3, fine1_0, fine1_1, fine1_2, fine2;
    electrical vdd, vss, in_p, in_n, out_p, out_n;
    electrical tap0, tap1, tap2, tap3, fine1_0, fine1_1, fine1_2, fine2;
    electrical pole1, pole2;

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

    // Poles, measured with the 2 pF loads in place
    parameter real pole1_hz = 150e6 from (0:inf);
    parameter real pole2_hz = 400e6 from (0:inf);

    // Third-order distortion at a given differential output amplitude
    parameter real hd3_dbc = -60.0;
    parameter real hd3_amplitude = 0.25 from (0:inf);
    parameter real hd3_sign = -1.0 from [-1:1];

    // Pins
    parameter real input_resistance = 2.0e3 from (0:inf);
    parameter real output_cm = 1.24;
    parameter real supply_current = 4.2e-3 from [0:inf);
    parameter real control_width = 0.02 from (0:inf);

    real half;
    real t0, t1, t2, t3, f0, f1, f2, s2;
    real ladder, stage1, stage2, buffer, gain;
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

        // Select each block's gain
        // The taps are one-hot. With every tap open the ladder passes nothing.
        ladder = t0 * linear(ladder_db0) + t1 * linear(ladder_db1)
               + t2 * linear(ladder_db2) + t3 * linear(ladder_db3);

        // Only the four thermometer settings pass, so a pattern such as 100 gives no gain.
        stage1 = (1.0 - f0) * (1.0 - f1) * (1.0 - f2) * linear(stage1_db0)
               + f0 * (1.0 - f1) * (1.0 - f2) * linear(stage1_db1)
               + f0 * f1 * (1.0 - f2) * linear(stage1_db2)
               + f0 * f1 * f2 * linear(stage1_db3);

        stage2 = (1.0 - s2) * linear(stage2_db0) + s2 * linear(stage2_db1);
        buffer = linear(buffer_db);

        // Sum the block gains in dB
        gain = ladder * stage1 * stage2 * buffer;

        // Load the source
        I(in_p, in_n) <+ V(in_p, in_n) / input_resistance;

        // Two real poles on internal nodes
        I(pole1) <+ V(pole1) - gain * V(in_p, in_n);
        I(pole1) <+ ddt(V(pole1)) / (`M_TWO_PI * pole1_hz);
        I(pole2) <+ V(pole2) - V(pole1);
        I(pole2) <+ ddt(V(pole2)) / (`M_TWO_PI * pole2_hz);

        // Apply the output cubic, sized so that a sine of hd3_amplitude gives hd3_dbc
        cubic = hd3_sign * 4.0 * pow(10.0, hd3_dbc / 20.0) / (hd3_amplitude * hd3_amplitude);
        settled = V(pole2);
        swing = settled + cubic * settled * settled * settled;

        // Drive the outputs about their common mode
        V(out_p, vss) <+ output_cm + 0.5 * swing;
        V(out_n, vss) <+ output_cm - 0.5 * swing;

        // Draw the supply current
        I(vdd, vss) <+ supply_current;
    end

endmodule
