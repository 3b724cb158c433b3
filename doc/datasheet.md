# gainstep datasheet

gainstep is a 5-bit stepped-gain amplifier for the receive channel of an ultrasound imaging chip on SKY130. It sits between the low-noise amplifier and the channel ADC, sets its gain from -9.25 dB to +14 dB in 0.75 dB steps, and drives the 2 pF sampling capacitors of the ADC. You set the gain with a 5-bit code on the ADC sample clock, and a production test mode lets a tester measure the DC gain and output offset of every code without a signal source.

Every gain is a ratio of res_high_po resistors. A constant-gm beta multiplier makes the transconductance of each input device the inverse of a poly resistor, so each degenerated stage gains gm·RD/(1+gm·Rs) with every term set by copies of one resistor unit. The gain therefore holds over process, supply and temperature, and a code means the same on every die.

## Block diagram

```
                        gainstep (SPICE, sky130A)
 in_p ─┬─[ladder, R-2R and tap TGs]─▶[stage 1]─▶[stage 2]─▶[buffer]─┬─▶ out_p, out_n (2 pF each)
 in_n ─┤   tap0..tap3                fine1_0..2  fine2              │
       └─[testmode: short, ±inject]                     output TGs ─┴─▶ test_p, test_n
         [bias: beta multiplier, start-up, load replica loop] ─▶ nbias, tail lines, pbleed

 clk, rst_n, code[4:0] ─▶ [gain_register (SystemVerilog)] ─▶ tap[3:0], fine1[2:0], fine2
```

An R-2R ladder gives four coarse steps of 6.02 dB, and transmission gates connect the selected tap to the stage-1 gates, so no switch carries signal current. Stage 1 adds three 0.75 dB steps by switching its source degeneration, and stage 2 adds one 3 dB step. A source follower drives the outputs. A load replica loop in the bias block sets the bleed current beside every load, so that each stage output sits at 50/72 of vdd at every corner.

## Pins

| Pin | Direction | Description |
|---|---|---|
| in_p, in_n | in | Differential input, DC-coupled, common mode 1.0 to 1.2 V |
| out_p, out_n | out | To the ADC sampling capacitors, 2 pF per side, 0.5 Vpp differential at full scale |
| test_p, test_n | out | Analog test pads, driven only in test mode |
| tap0..tap3 | in | One-hot coarse select, tap0 = 0 dB to tap3 = -18.06 dB |
| fine1_0..fine1_2 | in | Stage-1 thermometer, 0.75 dB per step |
| fine2 | in | Stage-2 step of 3 dB |
| test_en, test_inject, test_negative | in | Test mode, injection and its polarity, static |
| vdd, vss | supply | 1.62 to 1.98 V |

Every control is a true-polarity 0/vdd level. Each switch block makes its own complements.

The gain register has these pins:

| Pin | Direction | Description |
|---|---|---|
| clk | in | ADC sample clock, 50 MHz nominal and 80 MHz at most |
| rst_n | in | Reset, asserted asynchronously and released synchronously |
| code[4:0] | in | Gain code, synchronous to clk |
| tap[3:0], fine1[2:0], fine2 | out | The amplifier's controls, from flip-flops |

## Operating conditions

| Condition | Range |
|---|---|
| Supply vdd | 1.62 to 1.98 V |
| Temperature | -40 to 125 C |
| Input common mode | 1.0 to 1.2 V |
| Source impedance | 50 ohm per side |
| Load | 2 pF per side |
| Output swing | 0.5 Vpp differential at the HD3 figure below |
| Gain clock | up to 80 MHz |

## Gain control

The register splits the code into coarse = code[4:3], fine2 = code[2] and the stage-1 level = code[1:0]. It decodes the code ahead of its flip-flops, so all eight controls change together on the rising edge of clk that takes the code, and the switches see no decoder glitch. The gain is nominally -9.25 + 0.75·code dB.

| Code bits | Control | Setting |
|---|---|---|
| code[4:3] = 0, 1, 2, 3 | tap3, tap2, tap1, tap0 | -18.06, -12.04, -6.02, 0 dB |
| code[2] | fine2 | 0 or +3 dB |
| code[1:0] = 0, 1, 2, 3 | fine1 = 000, 001, 011, 111 | 0, 0.75, 1.5, 2.25 dB |

When you assert rst_n, the outputs go to code 0 at once. After you release it, the outputs follow the code from the third rising edge of clk. Gains are referred to V(in_p) - V(in_n) at the pins. The 50 ohm source against the 1 kohm ladder input costs the system about 0.4 dB ahead of the pins, which the figures below do not include.

## Results

The table comes from a sign-off run over five corners: tt (27 C, 1.8 V), ss_cold (-40 C, 1.62 V, high resistors and capacitors), ss_hot (125 C, 1.62 V, high), ff_cold (-40 C, 1.98 V, low) and ss_hot_low (ss, 125 C, 1.62 V, low resistors and capacitors). Min, Typ and Max are the least, the tt and the greatest figure over the corners, or over the mismatch samples where a row has them. Stage 1 is simulated from its extracted layout (capacitance only) and the other blocks from their schematics with estimated wire loads.

<!-- results: begin -->
<!-- results: end -->

## Curves

These plots are drawn by `make plots` from the same sign-off run, each with one line per corner.

![Gain against code](plots/gain_code.png)

![Step error against code](plots/step_error.png)

The largest step errors sit at the coarse boundaries (codes 8, 16 and 24), where a ladder step of 6.02 dB replaces seven fine steps.

![Frequency response at code 31](plots/response31.png)

![HD3 against corner](plots/hd3_corner.png)

![Input-referred noise at code 31](plots/noise31.png)

## Production test

The tester uses test mode only. With test_en high, the test block ties both inputs to a test common mode of 18/28 of vdd from a poly divider and routes the outputs to test_p and test_n. The LNA ahead of the amplifier must be powered down, with its outputs at high impedance.

For each code:

1. Set test_en high and test_inject low, and read V(test_p) - V(test_n) as the output offset.
2. Set test_inject high with test_negative low, and read the pads (V+).
3. Set test_negative high, and read the pads again (V-).
4. Take the DC gain as (V+ - V-) / (2·k_inj·vdd), with k_inj = 8/968.

The difference of the two injections cancels the offset and the even-order error. The test-mode gain agrees with the normal-mode gain at 1 MHz within the figure in the results table, at every corner.

## Behavioural model

models/gainstep.va is a Verilog-A model for OpenVAF with the IP's analog and control pins. Its gain in dB is the sum of a ladder gain per tap, a stage-1 gain per fine1 setting, a stage-2 gain per fine2 setting and a buffer gain. Two real poles and an output cubic follow, the cubic set so that a sine of hd3_amplitude at the output gives hd3_dbc. The controls are read against vdd/2. A fine1 pattern other than a thermometer gives no gain in the model, so a decoding slip in your logic shows at once.

`make model` compiles it to build/models/gainstep.osdi. Load it and instantiate it in ngspice like this:

```
.control
pre_osdi build/models/gainstep.osdi
.endc
.model gainstep_model gainstep ladder_db0 = 0 ...
ndut vdd vss in_p in_n out_p out_n tap0 tap1 tap2 tap3 fine1_0 fine1_1 fine1_2 fine2 gainstep_model
```

Take the parameters of a corner from `signoff sim signoff/gainstep.toml model --corner CORNER --samples 0`, which writes them as a model card (gainstep_model.spice) in its run folder. The model bench measures each block's gain at 5 MHz on its own node pair inside the loaded chain, fits the poles to the code-31 response (the -3 dB frequency exactly, and the phase at 5 MHz where two real poles can reach it, else two equal poles), and takes the cubic from a code-31 transient at 0.5 Vpp. It then compares the model with the transistors at all 32 codes. The default parameters are the block gains of the design plan, which give -9.32 dB at code 0 and 14.0 dB at code 31.

| Parameter | Meaning |
|---|---|
| ladder_db0..3 | Ladder gain with tap0..tap3 selected (dB) |
| stage1_db0..3 | Stage-1 gain at fine1 = 000, 001, 011, 111 (dB) |
| stage2_db0, stage2_db1 | Stage-2 gain at fine2 = 0, 1 (dB) |
| buffer_db | Buffer gain into the 2 pF loads (dB) |
| pole1_hz, pole2_hz | The two poles, with the 2 pF loads in place |
| hd3_dbc, hd3_amplitude, hd3_sign | HD3 at a differential output amplitude, and -1 for a compressing cubic |
| input_resistance | Differential input resistance |
| output_cm | Output common mode |
| supply_current | Current from vdd |
| control_width | Width of the control thresholds (V) |

The model covers normal mode only. Its test pins are left out, and it has no noise, offset, input common-mode range or supply dependence beyond what a corner's parameters carry. The outputs are ideal sources, and the poles already hold the 2 pF loads. Because the block gains are taken at 5 MHz, the model's gain at 5 MHz is about 0.006 dB below the transistors' at tt, the loss of the two poles there.

<!-- parameters: begin -->
<!-- parameters: end -->

doc/tgc.md holds a record of one receive line of time-gain compensation on the model, written by `make tgc`.

## Gain register

logic/gain_register.sv is synthesizable SystemVerilog. `make flow` takes it through the stock OpenROAD flow on sky130_fd_sc_hd from RTL to a routed GDS, with the clock at 80 MHz, the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) libraries and a 5% derate. These are the kit's nearest libraries to the supply and temperature range, since it has none at 125 C or 1.98 V. The results table gives the routing, DRC and antenna violations and the worst slacks. The constraints (flow/gain_register/constraint.sdc) budget 40% of the period for the code inputs and for the control outputs, and load every output with 0.25 pF for the switch gates of the amplifier. Note that the constraints source the sign-off tool's SDC helper, so that the port budgets count from the clock's mean arrival at the registers.

## Layout

Stage 1 with its degeneration switch array is drawn and extracted, 156 by 203 um (31,556 um2). The input pair is common-centroid in two interleaved p-well islands in one deep n-well. The other blocks are schematics with estimated wire loads.

![Stage 1 layout](stage1_layout.png)

## Known limitations

- The bleed sources give 49 RD of output resistance at the ss_hot_low corner against a design rule of 50 RD. The code-31 gain spread still meets its row at every corner.
- The tap-switch PMOS wells sit on their taps, and at hot corners the largest code-0 inputs can open a drain junction. No row covers distortion at the low codes.
- The test-mode error reaches 0.177 dB at ff, 125 C, 1.98 V with a 1.0 V input common mode, because the test common mode of 18/28 of vdd is 1.27 V there. This is recorded in doc/crossings.md.
- The offset aim of 1 mV is not reached. The stretch row of 2 mV is met.
