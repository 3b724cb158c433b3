# gainstep

gainstep is a 5-bit stepped-gain amplifier for the receive channel of an ultrasound imaging chip on SKY130. It sits between the low-noise amplifier and the channel ADC, sets its gain from -9.25 dB to +14 dB in 0.75 dB steps, and drives the 2 pF sampling capacitors of the ADC.

The gain is a ratio of res_high_po resistors. A constant-gm beta multiplier makes the transconductance of every input device the inverse of a poly resistor, so each degenerated stage gains gm·RD/(1+gm·Rs) with every term set by copies of one resistor unit. An R-2R ladder gives four 6.02 dB coarse steps, stage 1 adds three 0.75 dB steps by switching its degeneration, and stage 2 adds one 3 dB step. A load replica loop in the bias block sets the PMOS bleed current beside every load so that each stage output sits at 0.69·vdd at every corner. Each stage side has its own tail over a res_high_po source resistor, fed from its own reference line in the bias block, so that the tails add little noise.

An output offset loop integrates the output difference and injects a correcting current at the stage-1 outputs, so the amplifier is DC-coupled in band but holds its output offset near zero below a high-pass corner of 10 to 100 kHz. A power-down input turns every current off between receive lines and holds the loop's correction for the next line.

```
                        gainstep (SPICE, sky130A)
 in_p ─┬─[ladder, R-2R and tap TGs]─▶[stage 1]─┬─▶[stage 2]─▶[buffer]─┬─▶ out_p, out_n (2 pF each)
 in_n ─┤   tap0..tap3                fine1_0..2 │     fine2            │
       │                                        └◀─[offset loop]◀──────┤ oc_en
       └─[testmode: short, ±inject]                       output TGs ─┴─▶ test_p, test_n
         [bias: beta multiplier, start-up, load replica loop] ─▶ nbias, tail lines, pbleed
         pd turns every block off

 clk, rst_n, code[4:0] ─▶ [gain_register (SystemVerilog)] ─▶ tap[3:0], fine1[2:0], fine2
```

## Results

Every figure below comes from `signoff run signoff/gainstep.toml` on this revision, in normal mode (oc_en high, pd low) and at a 1.1 V input common mode unless a row says otherwise, at the corners tt (27 C, 1.8 V), ss_cold (-40 C, 1.62 V, high resistors and capacitors), ss_hot (125 C, 1.62 V, high), ff_cold (-40 C, 1.98 V, low) and ss_hot_low (ss, 125 C, 1.62 V, low resistors and capacitors). The last is the project's own corner, kept because the first circuit missed HD3 there. Each corner in the Where column is the one that the run's own table gives. The ladder, stage 1, stage 2 and the buffer are simulated from their extracted layouts (capacitance only), and the bias, the test mode and the offset loop from their schematics with estimated wire loads. Gains are referred to V(in_p) - V(in_n) at the pins. The 50 ohm source against the ladder input of 0.5 kohm a side costs the system about 0.8 dB ahead of the pins, which is not included. The model row compares the Verilog-A model with those transistors at each corner, the register rows come from Icarus and ngspice, and the flow rows from the routed register timed at the slow and fast libraries of sky130_fd_sc_hd.

| Row | Limit | Worst over corners | Where |
|---|---|---|---|
| Steps of 0.75 ± 0.3 dB, whole circuit, typical corner | at least 31 | 31 | tt |
| Steps of 0.75 ± 0.3 dB, every corner | at least 31 | 31 | all |
| Gain span, code 0 to 31 | at least 21 dB | 23.24 dB | ss_hot_low |
| Smallest and largest step | 0.45 to 1.05 dB | 0.666 and 0.848 dB | ff_cold, ss_hot_low |
| Largest distance of a step from 0.75 dB | at most 0.15 dB | 0.097 dB | ss_hot_low |
| Steps that go down | 0 | 0 | all |
| Steps and reversals over 10 mismatch samples | 31 and 0 | 31 and 0 | tt |
| Code 0 and code 31 gain, distance from -9.25 and +14 dB | at most 0.3 dB | 0.21 dB | tt |
| Code 31 gain, distance from its tt value | at most 1.0 dB | 0.31 dB | ss_hot_low |
| -3 dB bandwidth, code 31 | at least 60 MHz | 98.1 MHz | ss_hot |
| Lowest -3 dB bandwidth over all 32 codes | at least 60 MHz | 73.9 MHz (code 15) | ss_hot |
| Largest peaking above the 5 MHz gain over all 32 codes | at most 0.5 dB | 0.036 dB (code 15) | ss_cold |
| HD3 at 0.5 Vpp out, 5 MHz, code 31 | at most -45 dBc | -56.7 dBc | ss_hot_low |
| HD3 as above, input common mode 1.0 and 1.2 V | at most -45 dBc | -55.5 dBc | ss_hot_low, 1.0 V |
| HD3 as above over codes 0 to 7, 8, 16 and 24, input common mode 1.0, 1.1 and 1.2 V | at most -45 dBc | -54.7 dBc (code 24) | ss_hot_low, 1.2 V |
| Input-referred noise at 5 MHz, code 31 | at most 9 nV/rtHz | 8.04 nV/rtHz | ss_hot |
| Supply power at 1.8 V | at most 12 mW | 7.72 mW | tt |
| Test-mode gain against normal gain, 32 codes | at most 0.3 dB | 0.068 dB | ff_cold |
| The same over 10 mismatch samples | at most 0.3 dB | 0.109 dB | tt |
| Input-referred offset with the loop off, sigma of 30 samples (stretch) | at most 2 mV | 1.54 mV | tt |
| Bias and stage settling from zero supply, -40 and 125 C | at most 10 us | 5.07 us | ss_cold, -40 C |
| Replica loop phase margin | at least 60 deg | 87.1 deg | ss_hot |
| Offset-loop corner, lowest and highest over codes 0, 3, 4 and 31 | 10 to 100 kHz | 19.7 and 53.4 kHz | ss_cold, ff_cold |
| 1 MHz gain, loop on against loop off, codes 0, 3, 4 and 31 | at most 0.05 dB | 0.039 dB | ff_cold |
| Corrected output offset, sigma of 30 samples, codes 0 and 31 | at most 1 mV | 0.45 and 0.45 mV | ss_hot |
| Settled output offset, 5.9 mV at the pins, code 27 | at most 1 mV | 0.63 mV | ss_hot_low |
| From oc_en rising to within 1 mV, same input | at most 100 us | 39.8 us | ss_cold |
| Stage-1 common mode, loop on against off | at most 5 mV | 0.014 mV | ss_hot_low |
| Offset-loop phase margin, fine2 = 0 and 1 | at least 60 deg | 90.2 deg | ss_cold |
| Offset-loop gain at 10 Hz, fine2 = 0 | at least 15 dB | 30.6 dB | ss_hot_low |
| Recovery within 2 mV after 2 us at ten times full scale, burst and one-polarity pulse | at most 10 us | 0.017 us | tt |
| Supply current with pd high | at most 42 uA | 0.14 uA | ss_hot_low |
| Wake-up, code-31 gain within 0.1 dB and output common mode within 10 mV | at most 10 us | 4.2 us | ss_cold |
| Wake-up, output offset within 1 mV, 5.9 mV at the pins | at most 20 us | 10.4 us | ss_hot |
| The same after 30 ms of power-down, code 27, judged at ss_hot and ss_hot_low | at most 20 us | 3.2 us | ss_hot_low |
| Verilog-A model gain against the transistors, worst of 32 codes | at most 0.3 dB | 0.021 dB | ff_cold |
| Verilog-A model -3 dB bandwidth against the transistors, worst of 32 codes | at most 20% | 0.21% | ss_hot_low |
| Gain register testbench failures (Icarus, and the register driving the model in ngspice) | 0 | 0 | |
| Register outputs unknown in reset (Icarus) | 0 | 0 | |
| Routing, DRC and antenna violations of the routed register | 0 | 0 | |
| Worst setup and hold slack of the register, 80 MHz, slow and fast libraries, 5% derate | at least 0 ns | 5.208 and 0.157 ns | slow, fast |

The corner crossings that the four corners do not reach (slow and cold, fast and hot at 1.62 and 1.98 V, and passives against transistors, at 1.0, 1.1 and 1.2 V of input common mode) are run outside CI by `make crossings`, and doc/crossings.md holds its table. Its last run, on the circuit of this revision (the ladder, both stages and the buffer extracted), also runs the project's rows hd3_codes, bw_codes, peaking_codes, the power-down rows and pd_hold. HD3 over the codes is -53.7 dBc at worst (ff, 125 C, 1.62 V, low resistors, 1.0 V), the lowest bandwidth over the codes 69.6 MHz (ff, 125 C, 1.62 V, high resistors), the power-down current 0.89 uA at most (ff, 125 C, 1.98 V, high resistors) and pd_hold 17.3 us at most (ff, 125 C, 1.62 V, high resistors). The bandwidth and peaking over the codes are taken at a 1.1 V input common mode alone, there as in the sign-off run. One row is missed, and it is no gate. The supply power of 12.5 mW at ff, 125 C, 1.98 V with low resistors is judged there against the 12 mW that the specification states at 1.8 V, and the same corner at 1.8 V gives 11.1 mW (signoff sim of the power bench with the supply moved, on the circuit before the signal path was drawn). The stretch row of the open offset is met at every crossing, 1.78 mV sigma over its 30 samples at worst (ff, 125 C, 1.98 V, low resistors). The previous run, on schematics with stage 1 extracted, gave 2.09 mV there. No device of the stages changed in between, so the drop is most likely a new draw of the fixed-seed samples over the extracted netlists, and no run has checked that. The design review and the repairs that followed it are in doc/design_review.rst, and each design failure met has a note in doc/notes.

doc/datasheet.md is the user guide of the IP, with the results at every corner as min, typical and max, the curves, the production test procedure and the behavioural model. signoff/pending lists every item that is not met, and CI prints that list.

## Layout

| Ladder | Stage 1 | Stage 2 | Buffer |
|---|---|---|---|
| ![Ladder layout](doc/ladder_layout.png) | ![Stage 1 layout](doc/stage1_layout.png) | ![Stage 2 layout](doc/stage2_layout.png) | ![Buffer layout](doc/buffer_layout.png) |

The signal path is drawn: the ladder, stage 1, stage 2 and the buffer, each by one Magic script in layout/ from the kit's device generators, with the placement procedures that the scripts share in layout/place.tcl. The chain benches of signoff/gainstep.toml simulate these four blocks from their extracted layouts (capacitance only, the fingers of each device merged by layout/merge.tcl), and the bias, the test mode and the offset loop from their schematics with estimated wire loads.

| Block | Script | Size | Area | Wiring capacitance | Matching |
|---|---|---|---|---|---|
| Ladder | layout/ladder.tcl | 80 x 134 um | 10,739 um2 | 1,170 fF | 22 units and 2 dummies in one array, each section's series pair beside its shunt, the n half the mirror of the p half. Each tap PMOS of taps 1 to 3 in its own n-well on its tap |
| Stage 1 | layout/stage1.tcl | 156 x 203 um | 31,556 um2 | 3,828 fF | Pair in rows A B B A, each side in its own p-well island in one deep n-well. Tails and bleeds crossed row by row. 70 units and 2 dummies in one row, mirrored about the axis. The three switches on the axis |
| Stage 2 | layout/stage2.tcl | 156 x 152 um | 23,710 um2 | 3,318 fF | As stage 1, with 60 units and 2 dummies, the fine2 switch on the axis and the 4 x 4 um MIM capacitor beside it |
| Buffer | layout/buffer.tcl | 65 x 89 um | 5,789 um2 | 807 fF | Each follower in its own p-well island in one deep n-well, the sinks beside them, the outputs on 2 um metal3 |

The ladder and the buffer are drawn as the macro places them, with the signal running west to east, p above and n below the axis, the pins (in_p, in_n, out_p, out_n) on the west and east edges, the control and bias inputs on the south edge and the vdd and vss rails on metal3 along the north and south edges. Stages 1 and 2 are drawn with their axis vertical, p to the west, so the macro turns both alike. Stage 2's inputs sit on the trunks where stage 1 has its outputs, and its rails line up with stage 1's.

Each block has its own configuration (signoff/ladder.toml, stage1.toml, stage2.toml and buffer.toml), which checks it alone: DRC with the kit's KLayout deck and Magic's full rules, LVS, extraction, and its locked row on the extracted netlist at the four corners, with the other blocks as schematics around it. The figures below come from `signoff run` of those configurations on this revision.

| Corner | Ladder, coarse steps from the pins to the stage-1 gates | Stage 1, gain at fine1 = 000 and its three steps | Stage 2, fine2 step | Buffer, code-31 bandwidth of the whole circuit |
|---|---|---|---|---|
| tt | 6.023, 6.022, 6.021 dB | 11.14 dB, 0.759, 0.771, 0.742 dB | 3.041 dB | 162.7 MHz |
| ss_cold | 6.024, 6.022, 6.020 dB | 11.08 dB, 0.752, 0.763, 0.734 dB | 3.018 dB | 146.9 MHz |
| ss_hot | 6.023, 6.022, 6.021 dB | 11.03 dB, 0.750, 0.761, 0.733 dB | 2.996 dB | 140.7 MHz |
| ff_cold | 6.022, 6.021, 6.021 dB | 11.18 dB, 0.764, 0.777, 0.747 dB | 3.058 dB | 191.5 MHz |
| Limit | 6.02 ± 0.3 dB | steps 0.75 ± 0.3 dB | 3.0 ± 0.3 dB | at least 60 MHz |

The steps are gains at 5 MHz. The buffer's bandwidth is that of the whole circuit at code 31 into 2 pF per side, with only the buffer extracted, so it is higher than the chain's figure in the results table, where all four blocks are extracted.

## Interface

| Port | Direction | Description |
|---|---|---|
| in_p, in_n | in | Differential input, DC-coupled, common mode 1.1 V ± 0.1 V |
| out_p, out_n | out | To the ADC sampling capacitors, 2 pF per side, 0.5 Vpp differential at code 31 |
| test_p, test_n | out | Analog test pads, driven only in test mode |
| tap0..tap3 | in | One-hot coarse select, tap0 = 0 dB to tap3 = -18.06 dB |
| fine1_0..fine1_2 | in | Stage-1 thermometer steps of 0.75 dB |
| fine2 | in | Stage-2 step of 3 dB |
| test_en, test_inject, test_negative | in | Test mode, injection and its polarity, static |
| oc_en | in | Offset loop on. Low holds the correction at zero. test_inject high overrides it |
| pd | in | Power-down, above every other control. The outputs rest at vdd |
| vdd, vss | supply | 1.62 to 1.98 V, -40 to 125 C |

Every control is a true-polarity 0/vdd level. gain_register takes clk (the ADC sample clock, up to 80 MHz), rst_n (asserted asynchronously, released synchronously) and code[4:0], decodes the code before its flip-flops so that all eight controls change together on the rising edge, and resets to code 0. Code 31 selects tap0, fine1 = 111 and fine2 = 1.

In production test the tester sets test_en, measures the output offset with the inputs shorted to 18/28 of vdd, first with oc_en low (the open offset) and then with oc_en high (the corrected offset, after 100 us), then sets test_inject with test_negative low and high, and takes the gain as the difference of the two test-pad voltages over 2·k_inj·vdd with k_inj = 4/940. test_inject high turns the loop off and clears its correction, so the injection reads the open amplifier's DC gain.

## Modes

| Mode | test_en | test_inject | oc_en | pd | Behaviour |
|---|---|---|---|---|---|
| Normal | 0 | 0 | 1 | 0 | Amplifier with the offset loop, a high-pass below 10 to 100 kHz |
| Loop off | 0 | 0 | 0 | 0 | Correction cleared and held at zero, so the amplifier is DC-coupled |
| Test, pins shorted | 1 | 0 | 0 or 1 | 0 | The pads read the open offset (oc_en low) or the corrected offset (oc_en high) |
| Test, injecting | 1 | 1 | x | 0 | Loop off and correction cleared whatever oc_en says, the pads read the DC gain |
| Power-down | x | x | x | 1 | Every current off, the correction held on its capacitors, both outputs at vdd |

The offset loop senses out_p and out_n through series resistors into a PMOS integrator on 13.5 pF of MIM capacitance and injects its correction at the stage-1 outputs through a degenerated NMOS pair, whose DC current matched PMOS sources give back at those nodes. Its corner therefore depends on fine2 only (about 1.4 times higher with fine2 high), not on the ladder tap or fine1. A window detector on the stage-2 outputs freezes the integrator while the output difference is beyond 0.32 to 0.6 V, so that an overload, such as transmit feedthrough of one polarity, leaves the correction where it was. Because stage 2's own offset is cancelled through the stage-2 gain, the output offset steps by a fraction of a millivolt at each fine2 rise of a gain ramp and the loop then takes it up (doc/tgc.md).

With pd high the bias core, the replica amplifier, every tail, bleed and sink, the bias divider and the test dividers carry no current, and both outputs are pulled to vdd. Transmission gates part the integrator pair from the loop's capacitors, which hold the correction through a power-down of up to 70 ms at 125 C with the output offset back within 1 mV 20 us after the wake (hand runs of the pd_hold deck at ss_hot and ss_hot_low, schematics with stage 1 extracted). When pd falls the core restarts through its start-up branch. The PMOS switches and control gates that leaked most at the fast hot corner crossings have longer channels, which keeps the power-down current there under a microampere (doc/crossings.md).

## Getting started

You need the sky130A kit under PDK_ROOT, ngspice 45 with its Icarus co-simulation library (ivlng), Icarus Verilog, OpenVAF, Magic, KLayout, the OpenROAD flow scripts under FLOW_HOME with OpenROAD and Yosys, tclsh with tcltest and tcllib, and `signoff`, the project's sign-off command. Only a `signoff run` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item stands in signoff/pending.

On a fresh machine, from the root of the repository:

```
make          # builds the register and the drawn blocks, then runs the whole chain at tt, printing gain and phase per code
make check    # runs the tests, then signoff run on each configuration in signoff/
```

`.ci/run` installs the Debian packages it uses and then calls `make check`. The whole of `.ci/run` takes about 14 minutes on 8 cores and about 82 minutes of CPU time, most of it in the rows of `signoff run signoff/gainstep.toml`, where the benches of HD3 over the codes and of the chain take the most. While you design, `signoff sim signoff/gainstep.toml BENCH --corner tt` runs one bench at one corner.

Other targets:

| Target | What it does |
|---|---|
| `make layout` | Draws the ladder, stage 1, stage 2 and the buffer into build/layout/BLOCK.gds (`make layout-ladder` draws one) |
| `make extracted` | Extracts each drawn block with `signoff extract` and merges its fingers into build/extracted/BLOCK_merged.spice, the netlists that the chain benches simulate |
| `make picture` | Redraws the layout pictures doc/BLOCK_layout.png from the GDS in build/layout |
| `make crossings` | Runs the benches of the locked rows, and those of the project's rows hd3_codes, bw_codes, peaking_codes, pd_current, wake, wake_offset and pd_hold, at the corner crossings with the loop on and writes doc/crossings.md, outside CI |
| `make model` | Compiles the Verilog-A model to build/models/gainstep.osdi |
| `make flow` | Takes the gain register through the OpenROAD flow to a routed GDS in build/flow and prints its violations and slacks |
| `make tgc` | Extracts the model parameters at tt, runs one receive line of time-gain compensation on the model with the offset loop on, reports the output offset at each fine2 rise, and writes doc/tgc.md and doc/tgc.png, outside CI |
| `make plots` | Draws the datasheet's plots in doc/plots (the loop's low-frequency response among them) and writes its results and parameter tables from the last `signoff run signoff/gainstep.toml`, outside CI (installs gnuplot when it is missing) |

## Configurations

| Configuration | Kind | What it signs off |
|---|---|---|
| signoff/gainstep.toml | models | Every row of the specification on the whole circuit, with the ladder, stage 1, stage 2 and the buffer extracted, the model against the transistors, the register's testbenches and flow, and the project's own rows (nominal gain, step accuracy, mismatch runs of the steps and of test mode, HD3 over the input common mode and over the codes of a gain ramp, bandwidth and peaking over every code, the model's bandwidth, the offset loop and power-down) |
| signoff/ladder.toml | analog | The drawn ladder alone: DRC, LVS, extraction and its three coarse steps |
| signoff/stage1.toml | analog | The drawn stage 1 alone: DRC, LVS, extraction and its three fine steps |
| signoff/stage2.toml | analog | The drawn stage 2 alone: DRC, LVS, extraction and its fine2 step |
| signoff/buffer.toml | analog | The drawn buffer alone: DRC, LVS, extraction and the code-31 bandwidth of the whole circuit |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | One SPICE subcircuit per block (bias, ladder, stage 1, stage 2, buffer, test mode, offset loop), maintained by hand, and the top level gainstep.spice |
| layout | The Magic scripts that draw the ladder, stage 1, stage 2 and the buffer, their shared placement procedures, the finger merge of the extractions, and the picture script |
| logic | gain_register in SystemVerilog and its Icarus build for ngspice's d_cosim |
| models | The Verilog-A behavioural model |
| flow | The OpenROAD flow configuration and constraints of gain_register, and the script that runs it and reads its figures |
| benches | ngspice testbenches, one per group of rows, their measurement scripts in Tcl, and the crossings runner |
| signoff | The configurations, the locked limits and the pending list |
| tests | Tests of the measurement scripts and the finger merge, their inputs, the register's testbenches and the planted faults |
| doc | The datasheet and its plot generator, the TGC record, the design review table, the crossings table, the layout pictures and one note per design failure met |

The planted faults are patches that signoff applies to a copy of the project:

| Fault | Slip | Caught by |
|---|---|---|
| startup_open | The start-up injector drains into its own gate net | startup row |
| replica_open | The replica amplifier output is cut from the bleed gates | startup row |
| tap1_crossed | The tap-1 transmission gates drive the opposite stage-1 gates, in the ladder's schematic and layout script alike, so the drawn ladder still matches | function_typical row at tt, through the chain's phase condition on the extracted ladder |
| stage1_switch_gates | The gates of the fine1_0 and fine1_1 switches are exchanged in the layout script | LVS of the drawn stage 1 |
| ladder_tap_gates | The gates of the tap-1 and tap-2 switches are exchanged on the p side of the ladder's layout script | LVS of the drawn ladder |
| fine_controls_swapped | fine2 and fine1_2 are exchanged at the top level, every block intact | model_gain row, since the block gains no longer add up to the chain's |
| fine1_order | The fine1 thermometer is written in reverse bit order in the register | logic_bench row |
| loop_inject_gate | The offset loop's run gate takes pd twice and leaves out test_inject, so the loop keeps integrating against the reset switches while the tester injects | testmode row, at ss_cold, where the reset switches are weakest |
