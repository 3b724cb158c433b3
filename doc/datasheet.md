# gainstep datasheet

gainstep is a 5-bit stepped-gain amplifier for the receive channel of an ultrasound imaging chip on SKY130. It sits between the low-noise amplifier and the channel ADC, sets its gain from -9.25 dB to +14 dB in 0.75 dB steps, and drives the 2 pF sampling capacitors of the ADC. You set the gain with a 5-bit code on the ADC sample clock, and a production test mode lets a tester measure the DC gain and output offset of every code without a signal source. An output offset loop holds the output offset near zero below a corner of 10 to 100 kHz, and a power-down input turns the amplifier off between receive lines.

Every gain is a ratio of res_high_po resistors. A constant-gm beta multiplier makes the transconductance of each input device the inverse of a poly resistor, so each degenerated stage gains gm·RD/(1+gm·Rs) with every term set by copies of one resistor unit. The gain therefore holds over process, supply and temperature, and a code means the same on every die.

## Block diagram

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

An R-2R ladder gives four coarse steps of 6.02 dB, and transmission gates connect the selected tap to the stage-1 gates, so no switch carries signal current. Stage 1 adds three 0.75 dB steps by switching its source degeneration, and stage 2 adds one 3 dB step. A source follower drives the outputs. A load replica loop in the bias block sets the bleed current beside every load, so that each stage output sits at 50/72 of vdd at every corner.

## Pins

| Pin | Direction | Description |
|---|---|---|
| in_p, in_n | in | Differential input, DC-coupled, common mode 1.0 to 1.2 V, 1 kOhm differential input resistance and no common-mode load |
| out_p, out_n | out | To the ADC sampling capacitors, 2 pF per side, 0.5 Vpp differential at full scale |
| test_p, test_n | out | Analog test pads, driven only in test mode |
| tap0..tap3 | in | One-hot coarse select, tap0 = 0 dB to tap3 = -18.06 dB |
| fine1_0..fine1_2 | in | Stage-1 thermometer, 0.75 dB per step |
| fine2 | in | Stage-2 step of 3 dB |
| test_en, test_inject, test_negative | in | Test mode, injection and its polarity, static |
| oc_en | in | Offset loop on (normal mode). Low clears the correction and holds it at zero |
| pd | in | Power-down. High turns every current off and takes precedence over every other control |
| vdd, vss | supply | 1.62 to 1.98 V |

Every control is a true-polarity 0/vdd level and must be driven, never left open. Each block makes its own complements. test_en, oc_en and pd are meant to be static during a receive line.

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

When you assert rst_n, the outputs go to code 0 at once. After you release it, the outputs follow the code from the third rising edge of clk. Gains are referred to V(in_p) - V(in_n) at the pins. The 50 ohm source against the ladder input of 0.5 kohm a side costs the system about 0.8 dB ahead of the pins, which the figures below do not include.

## Modes

| Mode | test_en | test_inject | oc_en | pd | Behaviour |
|---|---|---|---|---|---|
| Normal | 0 | 0 | 1 | 0 | Amplifier with the offset loop, DC offset held near zero below the loop corner |
| Loop off | 0 | 0 | 0 | 0 | Correction cleared and held at zero, DC-coupled amplifier |
| Test, pins shorted | 1 | 0 | 0 or 1 | 0 | Pads read the open offset (oc_en low) or the corrected offset (oc_en high) |
| Test, injecting | 1 | 1 | x | 0 | Loop off and correction cleared, pads read the open amplifier's DC gain |
| Power-down | x | x | x | 1 | Every current off, correction held, out_p and out_n at vdd |

test_inject high with test_en low leaves the amplifier in normal mode with the loop off and its correction cleared. Every state of the controls gives a defined output. A few internal nodes are high-impedance by design in some states, and none of them reaches an output:

| Node | High-impedance when | What holds it |
|---|---|---|
| Stage-1 gates (g_p, g_n) | No tap bit is high | Gate and junction capacitance only. The gain register always selects exactly one tap |
| test_p, test_n | test_en low, or pd high | Nothing in the macro. The pads are undriven outside test mode |
| N-well of the pin-short PMOS pair | The pin short is off | Its junctions to in_p and in_n |
| Integrator outputs (int_p, int_n) | pd high | The integrating capacitors, which hold the correction |


### Offset loop

The loop senses out_p and out_n through 6 kOhm series resistors into a PMOS integrator on 13.5 pF of differential MIM capacitance, and injects a correcting current at the stage-1 outputs through a degenerated NMOS pair. Matched PMOS sources give that pair's DC current back at the same nodes, so the stage-1 common mode moves by less than 0.02 mV between loop on and loop off. The correction covers ±26 mV at the stage-1 output, which is 5.9 mV of input offset at the highest stage-1 gain. Because the injection point lies after the ladder and stage 1, the loop corner does not depend on the tap or on fine1, and it rises by about 1.4 times with fine2.

| Figure | Min | Typ | Max | Unit |
|---|---|---|---|---|
| High-pass corner, fine2 = 0 (codes 0 and 3) | 19.7 | 28.8 | 37.7 | kHz |
| High-pass corner, fine2 = 1 (codes 4 and 31) | 27.9 | 41.0 | 53.4 | kHz |
| 1 MHz gain, loop on minus loop off | | 0.030 | 0.038 | dB |
| Settled output offset, 5.9 mV at the pins, code 27 | | 0.43 | 0.63 | mV |
| Corrected output offset, sigma of 30 samples at ss_hot, code 0 / 31 | | | 0.49 / 0.45 | mV |
| From oc_en rising to within 1 mV, same input | | 20.9 | 39.8 | us |
| Loop gain at 10 Hz, fine2 = 0 | 30.6 | 34.8 | | dB |
| Phase margin | 90.2 | 90.5 | | deg |
| Recovery within 2 mV after 2 us at ten times full scale | | 0.013 | 0.016 | us |
| Added supply power at 1.8 V | | 0.12 | | mW |

The figures come from the sign-off run named under Results, over the five corners and in normal mode (the loop from its schematic, the ladder, both stages and the buffer extracted). The curve below is the response with the loop on, at code 31 (solid) and code 3 (dashed), at every corner.

![Low-frequency response with the loop on](plots/loop_response.png)

In band the loop changes the gain very little: the 1 MHz gain with the loop on differs from the gain with it off by at most the figure above. The auxiliary drains and return sources load the stage-1 outputs, so the same amplifier without the loop's devices would gain about 0.015 dB more (hand-run AC deck at tt, schematic).

A large correction lowers the corner, because the auxiliary pair is then steered further from balance. With the 5.9 mV range input the corner at fine2 = 0 falls to about 11 kHz at ss_cold (hand-run AC deck, schematic). The settling figure above includes this.

A window detector on the stage-2 outputs freezes the integrator while the output difference exceeds 0.32 V (ss_cold) to 0.60 V (ss_hot_low), above the full-scale 0.25 V peak and below the output's clipping level. Transmit feedthrough of one polarity therefore leaves the correction where it was, and the output offset is back within 2 mV a few tens of nanoseconds after the overload ends. At ss_cold a signal 28% above full scale reaches the threshold. The loop then holds its correction for as long as the signal stays there, which does no harm.

In a gain ramp the loop first cancels stage 2's own offset through the stage-2 gain. Each fine2 rise (codes 3 to 4, 11 to 12, 19 to 20 and 27 to 28) multiplies what reaches stage 2 by about 1.42, so the output offset steps and the loop then takes the step up with its corner. doc/tgc.md gives these steps for one mismatch sample, 0.4 mV in the model and 0.16 mV on the transistors.

### Transitions

| Change | Result |
|---|---|
| oc_en rises | The loop finds the correction within the settling figure above |
| oc_en falls, or test_inject rises | The correction is cleared within 2 us (1.9 us at ss_cold, hand-run transient on the schematic of the revision before the power-down repairs; reset now takes armed in place of run, with the same reset switches, and was not run again) |
| pd rises | Every current stops and the correction is held |
| pd falls | The core restarts through its start-up branch, the gain and output common mode are back within 4.2 us, the output offset within 10.4 us after a short power-down and 3.2 us after 30 ms of it (signoff run, ss_hot and ss_hot_low) |

### Power-down

With pd high the supply current is leakage only: 0.05 uA at tt and 0.14 uA at 125 C over the five corners, and at most 0.89 uA (ff, 125 C, 1.98 V) at the corner crossings (doc/crossings.md), against a limit of 42 uA. Each figure is the mean over the last microsecond of power-down. At 5 ns steps a simulated supply current can alternate by microamperes from one point to the next around that mean (about 2.8 uA at ss_cold in the design review's run), the trapezoidal ringing of the clamped nodes, so read a simulated trace as its mean. Both outputs are pulled to vdd by small PMOS switches and stay within a millivolt of each other. Power-down operating points at every corner found no junction forward biased, on the circuit before the hold repair described next. loop_ref, nbias and the tail lines rest at vss, and pbias and the bleed gates at vdd.

The integrating capacitors hold the loop's correction. While pd is high, transmission gates part the integrator pair from them and small NMOS pull the pair's drains to vss, so that only the junctions and off currents of small switches reach the held nodes. At 125 C the held difference droops by about 1% in 30 ms, and its common mode falls from 0.9 V to about 0.6 V. After the wake-up the loop resumes from the held correction. The table gives the time from pd falling until the output offset stays within 1 mV of its value before power-down, with 5.9 mV at the pins, so that the loop holds nearly its full range.

| Power-down | Code | ss_hot | ss_hot_low | Source |
|---|---|---|---|---|
| 5 us | 31 | 10.4 us | 8.8 us | powerdown bench, signoff run |
| 30 ms | 27 | 2.4 us | 3.2 us | pd_hold bench, signoff run |
| 50 ms | 27 | 9.9 us | 10.0 us | pd_hold deck, hand run |
| 70 ms | 27 | 16.5 us | 13.0 us | pd_hold deck, hand run |
| 100 ms | 27 | 21.6 us | 13.4 us | pd_hold deck, hand run |

The hand runs of the 50 to 100 ms rows were made on the circuit before the signal path was drawn, with stage 1 alone extracted. The correction is therefore held for 70 ms of power-down at 125 C within the 20 us of the wake-up row. At -40 C the pd_hold bench gives 0.8 to 1.2 us after 30 ms (doc/crossings.md). Beyond 70 ms at 125 C the falling common mode slows the wake-up, and in a run of 300 ms on a first cut of this circuit the held difference was nearly gone, so the loop acquired the correction again as after oc_en rises. The restart itself costs the held correction part of its value: the integrator resumes about 0.5 us after pd falls, while the stage outputs are still settling, and can lose up to a fifth of the held difference before it takes it back. The gain and the output common mode are back within 4.2 us at every corner.

## Results

The table comes from a sign-off run in normal mode (oc_en high, pd low, unless a row says otherwise) over five corners: tt (27 C, 1.8 V), ss_cold (-40 C, 1.62 V, high resistors and capacitors), ss_hot (125 C, 1.62 V, high), ff_cold (-40 C, 1.98 V, low) and ss_hot_low (ss, 125 C, 1.62 V, low resistors and capacitors). Normal mode runs at a 1.1 V input common mode unless a row names others. Min, Typ and Max are the least, the tt and the greatest figure over the corners, or over the mismatch samples where a row has them. The ladder, stage 1, stage 2 and the buffer are simulated from their extracted layouts (capacitance only), and the bias, the test mode and the offset loop from their schematics with estimated wire loads. The Source column names the extracted blocks.

<!-- results: begin -->
Generated by `make plots` (doc/plots.tcl) from `signoff run signoff/gainstep.toml` on revision ceab631 with uncommitted changes.

| Parameter | Limit | Min | Typ | Max | Unit | Where the worst is | Source |
|---|---|---|---|---|---|---|---|
| Steps of 0.75 +- 0.3 dB, whole circuit, typical corner | at least 31 | 31 | 31 | 31 | steps | tt | transistors, ladder, stage1, stage2, buffer extracted |
| Steps of 0.75 +- 0.3 dB, whole circuit, every corner | at least 31 | 31 | 31 | 31 | steps | tt | transistors, ladder, stage1, stage2, buffer extracted |
| Gain span, code 0 to 31, 5 MHz | at least 21 | 23.24 | 23.38 | 23.42 | dB | ss_hot_low | transistors, ladder, stage1, stage2, buffer extracted |
| Smallest gain step, 5 MHz | at least 0.45 | 0.6656 | 0.702 | 0.7332 | dB | ff_cold | transistors, ladder, stage1, stage2, buffer extracted |
| Largest gain step, 5 MHz | at most 1.05 | 0.776 | 0.7778 | 0.847 | dB | ss_hot_low | transistors, ladder, stage1, stage2, buffer extracted |
| Gain steps that go down | at most 0 | 0 | 0 | 0 | steps | tt | transistors, ladder, stage1, stage2, buffer extracted |
| Code 31 gain, distance from its typical-corner value | at most 1 | 0 | 0 | 0.308 | dB | ss_hot_low | transistors, ladder, stage1, stage2, buffer extracted |
| -3 dB bandwidth, code 31 | at least 60 | 98.08 | 112 | 135.2 | MHz | ss_hot | transistors, ladder, stage1, stage2, buffer extracted |
| HD3 at 0.5 Vpp differential output, 5 MHz, code 31 | at most -45 | -64.04 | -63.01 | -56.75 | dBc | ss_hot_low | transistors, ladder, stage1, stage2, buffer extracted |
| Input-referred noise at 5 MHz, code 31, ladder included | at most 9 | 4.994 | 6.262 | 8.042 | nV/rtHz | ss_hot | transistors, ladder, stage1, stage2, buffer extracted |
| Supply power at 1.8 V | at most 12 | 7.723 | 7.722 | 7.723 | mW | tt | transistors, ladder, stage1, stage2, buffer extracted |
| Test-mode DC gain against normal-mode gain at 1 MHz, worst of 32 codes | at most 0.3 | 0.0183 | 0.0595 | 0.0678 | dB | ff_cold | transistors, ladder, stage1, stage2, buffer extracted |
| Input-referred offset, sigma of fixed-seed mismatch samples | at most 2 | 1.545 |  | 1.545 | mV | tt, sigma of 30 samples | transistors, ladder, stage1, stage2, buffer extracted |
| Bias settled after the supply ramp, at -40 and 125 C | at most 10 | 2.5 |  | 5.07 | us | ss_cold temp=-40 | transistors, ladder, stage1, stage2, buffer extracted |
| Phase margin of the load replica loop | at least 60 | 87.07 | 87.6 | 88.42 | deg | ss_hot | transistors, ladder, stage1, stage2, buffer extracted |
| Verilog-A model gain against the transistors, worst of 32 codes | at most 0.3 | 0.019 | 0.0191 | 0.0212 | dB | ff_cold | model against transistors |
| Self-checking testbench failures | at most 0 | 0 | 0 | 0 | checks | tt | RTL in Icarus, model in ngspice |
| Outputs unknown after reset in Icarus | at most 0 | 0 | 0 | 0 | outputs | tt | RTL in Icarus |
| Routing, DRC and antenna violations after the OpenROAD flow | at most 0 | 0 | 0 | 0 | violations | tt | routed register |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 | 5.208 | 5.208 | 5.208 | ns | tt | routed register |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 | 0.157 | 0.157 | 0.157 | ns | tt | routed register |
| Distance of the code 0 and code 31 gains from their nominal values | at most 0.3 | 0.211 | 0.211 | 0.211 | dB | tt | transistors, ladder, stage1, stage2, buffer extracted |
| Largest distance of a gain step from 0.75 dB, 5 MHz | at most 0.15 | 0.026 | 0.048 | 0.097 | dB | ss_hot_low | transistors, ladder, stage1, stage2, buffer extracted |
| Steps of 0.75 +- 0.3 dB, whole circuit, fixed-seed mismatch samples | at least 31 | 31 |  | 31 | steps | tt sample 1 | transistors, ladder, stage1, stage2, buffer extracted |
| Gain steps that go down, fixed-seed mismatch samples | at most 0 | 0 |  | 0 | steps | tt sample 1 | transistors, ladder, stage1, stage2, buffer extracted |
| Test-mode DC gain against normal-mode gain at 1 MHz, worst of 32 codes, fixed-seed mismatch samples | at most 0.3 | 0.0089 |  | 0.1089 | dB | tt sample 6 | transistors, ladder, stage1, stage2, buffer extracted |
| HD3 at 0.5 Vpp differential output, 5 MHz, code 31, input common mode 1.0 and 1.2 V | at most -45 | -64 |  | -55.45 | dBc | ss_hot_low vcm=1.0 | transistors, ladder, stage1, stage2, buffer extracted |
| Lowest -3 dB bandwidth over all 32 codes | at least 60 | 73.93 | 83.38 | 98.81 | MHz | ss_hot | transistors, ladder, stage1, stage2, buffer extracted |
| Largest peaking above the 5 MHz gain over all 32 codes | at most 0.5 | 0.01382 | 0.01981 | 0.0359 | dB | ss_cold | transistors, ladder, stage1, stage2, buffer extracted |
| Verilog-A model -3 dB bandwidth against the transistors, largest distance over 32 codes | at most 20 | 0.174 | 0.188 | 0.214 | % | ss_hot_low | model against transistors |
| Worst HD3 at 0.5 Vpp differential output and 5 MHz over codes 0 to 7, 8, 16 and 24, input common mode 1.0, 1.1 and 1.2 V | at most -45 | -61.13 |  | -54.71 | dBc | ss_hot_low vcm=1.2 | transistors, ladder, stage1, stage2, buffer extracted |
| Lowest high-pass corner of the offset loop over codes 0, 3, 4 and 31, inputs at common mode | at least 10 | 19.74 | 28.79 | 37.45 | kHz | ss_cold | transistors, ladder, stage1, stage2, buffer extracted |
| Highest high-pass corner of the offset loop over codes 0, 3, 4 and 31, inputs at common mode | at most 100 | 28.1 | 41.01 | 53.43 | kHz | ff_cold | transistors, ladder, stage1, stage2, buffer extracted |
| Largest change of the 1 MHz gain between loop on and loop off over codes 0, 3, 4 and 31 | at most 0.05 | 0.0268 | 0.0305 | 0.0387 | dB | ff_cold | transistors, ladder, stage1, stage2, buffer extracted |
| Sigma of the corrected output offset at code 0, inputs at common mode, fixed-seed mismatch samples | at most 1 | 0.4489 |  | 0.4489 | mV | ss_hot, sigma of 30 samples | transistors, ladder, stage1, stage2, buffer extracted |
| Sigma of the corrected output offset at code 31, inputs at common mode, fixed-seed mismatch samples | at most 1 | 0.4534 |  | 0.4534 | mV | ss_hot, sigma of 30 samples | transistors, ladder, stage1, stage2, buffer extracted |
| Output offset with the loop settled, 5.9 mV DC at the pins, code 27 | at most 1 | 0.2509 | 0.4343 | 0.6296 | mV | ss_hot_low | transistors, ladder, stage1, stage2, buffer extracted |
| From oc_en rising until the output offset stays within 1 mV of its settled value, 5.9 mV DC at the pins, code 27 | at most 100 | 14.82 | 20.93 | 39.78 | us | ss_cold | transistors, ladder, stage1, stage2, buffer extracted |
| Stage-1 output common mode, loop on against loop off, 5.9 mV DC at the pins, code 27 | at most 5 | 0.0012 | 0.0023 | 0.0137 | mV | ss_hot_low | transistors, ladder, stage1, stage2, buffer extracted |
| Phase margin of the offset loop, worse of fine2 = 0 (code 27) and fine2 = 1 (code 31) | at least 60 | 90.19 | 90.51 | 90.92 | deg | ss_cold | transistors, ladder, stage1, stage2, buffer extracted |
| Offset-loop gain at 10 Hz, fine2 = 0 (code 27) | at least 15 | 30.57 | 34.8 | 39.6 | dB | ss_hot_low | transistors, ladder, stage1, stage2, buffer extracted |
| From the end of 2 us at ten times the code-31 full-scale input until the output offset stays within 2 mV of its value before, worse of a 5 MHz burst and a positive pulse | at most 10 | 0.01109 | 0.01724 | 0.01724 | us | tt | transistors, ladder, stage1, stage2, buffer extracted |
| Supply current with pd high, mean of the last microsecond of power-down | at most 42 | 0.04191 | 0.0534 | 0.1421 | uA | ss_hot_low | transistors, ladder, stage1, stage2, buffer extracted |
| From pd falling until the code-31 gain at 5 MHz stays within 0.1 dB and the output common mode within 10 mV of their values before pd rose | at most 10 | 2 | 2.8 | 4.2 | us | ss_cold | transistors, ladder, stage1, stage2, buffer extracted |
| From pd falling until the output offset stays within 1 mV of its value before pd rose, 5.9 mV DC at the pins, code 31 | at most 20 | 0.8 | 0.8 | 10.4 | us | ss_hot | transistors, ladder, stage1, stage2, buffer extracted |
| After 30 ms of power-down, from pd falling until the output offset stays within 1 mV of its value before pd rose, 5.9 mV DC at the pins, code 27 | at most 20 | 2.423 |  | 3.176 | us | ss_hot_low | transistors, ladder, stage1, stage2, buffer extracted |
<!-- results: end -->

## Curves

These plots are drawn by `make plots` from the same sign-off run, each with one line per corner.

![Gain against code](plots/gain_code.png)

![Step error against code](plots/step_error.png)

The largest step errors sit at the coarse boundaries (codes 8, 16 and 24), where a ladder step of 6.02 dB replaces seven fine steps.

![Frequency response at code 31](plots/response31.png)

![HD3 against corner](plots/hd3_corner.png)

A time-gain ramp holds the low codes while the echoes are largest, so HD3 is also given at full-scale output over codes 0 to 7 (every stage setting with its largest input at the pins) and codes 8, 16 and 24 (the largest input at each other tap), worst of the three input common modes.

![HD3 against code](plots/hd3_code.png)

The -3 dB frequency depends on the code. The fine2 = 1 codes behind taps 1 to 3 are the slowest, and the fine2 = 0 codes behind tap 0 the fastest. At a 1.1 V input common mode no code peaks by more than 0.04 dB. At 1.0 V the peaking is larger, most at codes 24 to 26 at ss and 125 C with low resistors and capacitors.

![Bandwidth against code](plots/bw_code.png)

![Input-referred noise at code 31](plots/noise31.png)

## Production test

The tester uses test mode only. With test_en high, the test block ties both inputs to a test common mode of 18/28 of vdd from a poly divider and routes the outputs to test_p and test_n. The LNA ahead of the amplifier must be powered down, with its outputs at high impedance.

For each code:

1. Set test_en high, test_inject low and oc_en low, and read V(test_p) - V(test_n) as the open output offset.
2. Set oc_en high, wait 100 us, and read the pads again as the corrected output offset.
3. Set test_inject high with test_negative low, and read the pads (V+).
4. Set test_negative high, and read the pads again (V-).
5. Take the DC gain as (V+ - V-) / (2·k_inj·vdd), with k_inj = 4/940.

test_inject high turns the offset loop off and clears its correction whatever oc_en says, so steps 3 and 4 read the open amplifier. The difference of the two injections cancels the offset and the even-order error. The test-mode gain agrees with the normal-mode gain at 1 MHz within the figure in the results table, at every corner.

Step 2 is the only test of the offset loop. The corrected offset has a sigma of about 0.5 mV over mismatch at every corner, so a die whose corrected offset lies well beyond that, a few millivolts, has a loop that does not correct, for example an integrator held at a rail.

## Behavioural model

models/gainstep.va is a Verilog-A model for OpenVAF with the IP's analog pins and the controls of the gain, the offset loop and power-down. Its stage-1 output is the input times a ladder gain per tap and a stage-1 gain per fine1 setting, plus an offset and the loop's correction. Its stage-2 output is that times a stage-2 gain per fine2 setting, plus a second offset. A buffer gain, two real poles and an output cubic follow, the cubic set so that a sine of hd3_amplitude at the output gives hd3_dbc. Both poles are multiplied by a factor of the selected tap and fine setting, where the fine setting is code[2:0] (fine2 and the fine1 level), so the model follows the -3 dB frequency of the transistors, which moves by more than a factor of two over the codes. The factors form a table of 4 by 8, because the data show no product of a tap factor and a fine factor that holds within a few percent. The correction integrates the output and is referred back to the stage-1 output, so the loop is a first-order high-pass at exactly hp0_hz (fine2 low) or hp1_hz (fine2 high) at any code. oc_en low clears the correction, and pd high holds it, drives both outputs to vdd and drops the supply current to pd_current. The controls are read against vdd/2. A fine1 pattern other than a thermometer gives no gain in the model, so a decoding slip in your logic shows at once, and it leaves the poles at pole1_hz and pole2_hz.

`make model` compiles it to build/models/gainstep.osdi. Load it and instantiate it in ngspice like this:

```
.control
pre_osdi build/models/gainstep.osdi
.endc
.model gainstep_model gainstep ladder_db0 = 0 ...
ndut vdd vss in_p in_n out_p out_n tap0 tap1 tap2 tap3 fine1_0 fine1_1 fine1_2 fine2 oc_en pd gainstep_model
```

Take the parameters of a corner from `signoff sim signoff/gainstep.toml model --corner CORNER --samples 0`, which writes them as a model card (gainstep_model.spice) in its run folder. The model bench measures each block's gain at 5 MHz on its own node pair inside the loaded chain, then sweeps the whole chain at all 32 codes from 5 MHz up and takes each code's -3 dB frequency against its 5 MHz gain. It fits the poles to the code-31 response (the -3 dB frequency exactly, and the phase at 5 MHz where two real poles can reach it, else two equal poles) and sets each pole factor to the bandwidth of its code over that of code 31. It takes the cubic from a code-31 transient at 0.5 Vpp, and takes hp0_hz and hp1_hz from its own run of the oc_corner bench at the same corner (the mean of codes 0 and 3, and of codes 4 and 31). It then sweeps the model at all 32 codes and prints two figures: gain_error_db, the largest gain difference at 5 MHz, and bw_error_pct, the largest distance of the model's -3 dB frequency from the transistors' in percent of the latter. The default parameters are the block gains of the design plan, which give -9.32 dB at code 0 and 14.0 dB at code 31.

| Parameter | Meaning |
|---|---|
| ladder_db0..3 | Ladder gain with tap0..tap3 selected (dB) |
| stage1_db0..3 | Stage-1 gain at fine1 = 000, 001, 011, 111 (dB) |
| stage2_db0, stage2_db1 | Stage-2 gain at fine2 = 0, 1 (dB) |
| buffer_db | Buffer gain into the 2 pF loads (dB) |
| offset_stage1 | Differential offset at the stage-1 output (V), default 0 |
| offset_stage2 | Differential offset at the stage-2 output (V), default 0 |
| hp0_hz, hp1_hz | Offset-loop high-pass corner at fine2 = 0 and 1 |
| reset_hz | Rate at which oc_en low clears the correction, default 10 MHz |
| pole1_hz, pole2_hz | The two poles at code 31, with the 2 pF loads in place |
| pole_scale_tapT_fineF | Factor on both poles with tapT selected and fine setting F = code[2:0] (T = 0 to 3, F = 0 to 7), default 1 |
| hd3_dbc, hd3_amplitude, hd3_sign | HD3 at a differential output amplitude, and -1 for a compressing cubic |
| input_resistance | Differential input resistance |
| output_cm | Output common mode |
| supply_current | Current from vdd |
| pd_current | Current from vdd with pd high, default 0.1 uA |
| control_width | Width of the control thresholds (V) |

The model's test pins are left out, and it has no noise, input common-mode range or supply dependence beyond what a corner's parameters carry. The model bench leaves the two offsets, reset_hz and pd_current at their defaults, and the loop settles to zero in the model, where the transistors keep the loop's own residual of about 0.5 mV sigma. The outputs are ideal sources, and the poles already hold the 2 pF loads. Because the block gains are taken at 5 MHz, the model's gain at 5 MHz is up to about 0.02 dB below the transistors', the loss of the two poles there, which is largest at the slowest codes. The factors are exact for the -3 dB frequency against DC, so the model's bandwidth against its 5 MHz gain lands within a few tenths of a percent of the transistors'. Only the -3 dB point is fitted per code, so the shape of the roll-off beyond it is that of code 31 at every code.

<!-- parameters: begin -->
Model parameters at each corner from the model bench of the same run, generated by `make plots`.

| Parameter | tt | ss_cold | ss_hot | ff_cold | ss_hot_low |
|---|---|---|---|---|---|
| ladder_db0 | -0.00014595 | -0.00037725 | -0.00014877 | -0.00011797 | -9.175e-05 |
| ladder_db1 | -6.0236 | -6.0251 | -6.0246 | -6.0228 | -6.0228 |
| ladder_db2 | -12.046 | -12.048 | -12.047 | -12.044 | -12.044 |
| ladder_db3 | -18.066 | -18.068 | -18.067 | -18.065 | -18.065 |
| stage1_db0 | 11.139 | 11.089 | 11.034 | 11.181 | 10.961 |
| stage1_db1 | 11.898 | 11.842 | 11.784 | 11.945 | 11.697 |
| stage1_db2 | 12.669 | 12.605 | 12.545 | 12.721 | 12.444 |
| stage1_db3 | 13.411 | 13.339 | 13.278 | 13.467 | 13.163 |
| stage2_db0 | -2.1434 | -2.069 | -2.1271 | -2.1374 | -2.1114 |
| stage2_db1 | 0.89714 | 0.9492 | 0.86857 | 0.9203 | 0.8528 |
| buffer_db | -0.1021 | -0.11062 | -0.11872 | -0.10029 | -0.12132 |
| hp0_hz | 28906 | 19808 | 22842 | 37592 | 36187 |
| hp1_hz | 40847 | 27998 | 32056 | 53217 | 50532 |
| pole1_hz | 1.7396e+08 | 1.5842e+08 | 1.5233e+08 | 2.023e+08 | 2.0998e+08 |
| pole2_hz | 1.7396e+08 | 1.5842e+08 | 1.5233e+08 | 2.023e+08 | 2.0998e+08 |
| hd3_dbc | -63.012 | -64.046 | -59.111 | -61.195 | -56.758 |
| hd3_amplitude | 0.24881 | 0.24871 | 0.2487 | 0.24853 | 0.2484 |
| hd3_sign | -1 | -1 | -1 | -1 | -1 |
| input_resistance | 1011.8 | 1113.5 | 1193.1 | 855.58 | 902.23 |
| output_cm | 0.57946 | 0.40756 | 0.48408 | 0.67928 | 0.45949 |
| supply_current | 0.0042903 | 0.003082 | 0.0044857 | 0.0044282 | 0.0061303 |
| pole_scale_tap0_fine0 | 1.5043 | 1.4965 | 1.5177 | 1.4955 | 1.5752 |
| pole_scale_tap0_fine1 | 1.474 | 1.4675 | 1.4849 | 1.4675 | 1.5316 |
| pole_scale_tap0_fine2 | 1.4491 | 1.441 | 1.4586 | 1.4442 | 1.4963 |
| pole_scale_tap0_fine3 | 1.4287 | 1.4187 | 1.4367 | 1.4233 | 1.4673 |
| pole_scale_tap0_fine4 | 1.0407 | 1.0477 | 1.0467 | 1.038 | 1.0631 |
| pole_scale_tap0_fine5 | 1.0248 | 1.0297 | 1.0287 | 1.0237 | 1.0381 |
| pole_scale_tap0_fine6 | 1.0115 | 1.0138 | 1.0133 | 1.011 | 1.017 |
| pole_scale_tap0_fine7 | 1 | 1 | 1 | 1 | 1 |
| pole_scale_tap1_fine0 | 1.21 | 1.2057 | 1.2474 | 1.1771 | 1.2708 |
| pole_scale_tap1_fine1 | 1.1683 | 1.1655 | 1.2056 | 1.1359 | 1.2206 |
| pole_scale_tap1_fine2 | 1.1296 | 1.1254 | 1.1658 | 1.0966 | 1.1753 |
| pole_scale_tap1_fine3 | 1.0922 | 1.0886 | 1.1297 | 1.0593 | 1.133 |
| pole_scale_tap1_fine4 | 0.86774 | 0.86241 | 0.87915 | 0.85768 | 0.87346 |
| pole_scale_tap1_fine5 | 0.84409 | 0.8367 | 0.85374 | 0.83401 | 0.84275 |
| pole_scale_tap1_fine6 | 0.82062 | 0.81204 | 0.82936 | 0.81197 | 0.81481 |
| pole_scale_tap1_fine7 | 0.79945 | 0.78901 | 0.80751 | 0.79042 | 0.78993 |
| pole_scale_tap2_fine0 | 1.1222 | 1.1108 | 1.1652 | 1.0845 | 1.1789 |
| pole_scale_tap2_fine1 | 1.0787 | 1.0672 | 1.1214 | 1.0413 | 1.1271 |
| pole_scale_tap2_fine2 | 1.0372 | 1.0256 | 1.0808 | 1.0001 | 1.0794 |
| pole_scale_tap2_fine3 | 0.99899 | 0.98631 | 1.0417 | 0.96189 | 1.0363 |
| pole_scale_tap2_fine4 | 0.81602 | 0.80198 | 0.82817 | 0.80443 | 0.81497 |
| pole_scale_tap2_fine5 | 0.79128 | 0.77583 | 0.80197 | 0.78007 | 0.78492 |
| pole_scale_tap2_fine6 | 0.76703 | 0.75 | 0.77695 | 0.75649 | 0.75638 |
| pole_scale_tap2_fine7 | 0.74454 | 0.72602 | 0.75379 | 0.73422 | 0.73094 |
| pole_scale_tap3_fine0 | 1.1377 | 1.1511 | 1.1819 | 1.0998 | 1.2103 |
| pole_scale_tap3_fine1 | 1.0921 | 1.1054 | 1.1357 | 1.055 | 1.1542 |
| pole_scale_tap3_fine2 | 1.0491 | 1.0603 | 1.0918 | 1.0126 | 1.1028 |
| pole_scale_tap3_fine3 | 1.0089 | 1.0185 | 1.0508 | 0.97278 | 1.0557 |
| pole_scale_tap3_fine4 | 0.82024 | 0.81869 | 0.83069 | 0.80993 | 0.8212 |
| pole_scale_tap3_fine5 | 0.79493 | 0.79101 | 0.80365 | 0.78478 | 0.7895 |
| pole_scale_tap3_fine6 | 0.76992 | 0.7645 | 0.77779 | 0.76084 | 0.76 |
| pole_scale_tap3_fine7 | 0.74699 | 0.73991 | 0.75397 | 0.73796 | 0.73375 |
<!-- parameters: end -->

doc/tgc.md holds a record of one receive line of time-gain compensation on the model, written by `make tgc`.

## Gain register

logic/gain_register.sv is synthesizable SystemVerilog. `make flow` takes it through the stock OpenROAD flow on sky130_fd_sc_hd from RTL to a routed GDS, with the clock at 80 MHz, the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) libraries and a 5% derate. These are the kit's nearest libraries to the supply and temperature range, since it has none at 125 C or 1.98 V. The results table gives the routing, DRC and antenna violations and the worst slacks. The constraints (flow/gain_register/constraint.sdc) budget 40% of the period for the code inputs and for the control outputs, and load every output with 0.25 pF for the switch gates of the amplifier. Note that the constraints source the sign-off tool's SDC helper, so that the port budgets count from the clock's mean arrival at the registers.

## Layout

The signal path is drawn and extracted. The bias, the test mode and the offset loop are schematics with estimated wire loads.

| Block | Size | Area | Matching |
|---|---|---|---|
| Ladder | 80 x 134 um | 10,739 um2 | One interleaved array of 22 units with dummies, the n half the mirror of the p half |
| Stage 1 | 156 x 203 um | 31,556 um2 | Common-centroid pair in two interleaved p-well islands in one deep n-well, one mirrored row of 70 units |
| Stage 2 | 156 x 152 um | 23,710 um2 | As stage 1, with one mirrored row of 60 units |
| Buffer | 65 x 89 um | 5,789 um2 | Each follower in its own p-well island in one deep n-well |

In the macro the signal runs west to east, with p above and n below the axis. The ladder and the buffer are drawn that way, and stages 1 and 2 are drawn with their axis vertical and are turned alike.

| Ladder | Stage 1 | Stage 2 | Buffer |
|---|---|---|---|
| ![Ladder layout](ladder_layout.png) | ![Stage 1 layout](stage1_layout.png) | ![Stage 2 layout](stage2_layout.png) | ![Buffer layout](buffer_layout.png) |

## Known limitations

- The lowest -3 dB frequency over the codes is 73.9 MHz (code 15, ss_hot) at a 1.1 V input common mode with the signal path extracted. At 1.0 V it is lower at ss and -40 C, where the tap switches of taps 1 to 3 conduct through their PMOS alone. The bias, the test mode and the offset loop are still schematics with estimated wire loads, and the loop's sense and injection wiring and the test-mode output switches will lower it when they are drawn.
- The test-mode error reaches 0.19 dB at ff, 125 C, 1.98 V with low resistors and a 1.0 V input common mode, because the test common mode of 18/28 of vdd is 1.27 V there. This is recorded in doc/crossings.md, from a run with the offset loop in the circuit.
- The open offset is 1.54 mV sigma at tt and reaches 1.78 mV at ff, 125 C and 1.98 V with low resistors (doc/crossings.md, 30 samples), under the stretch aim of 2 mV. On schematics with stage 1 alone extracted the same crossing gave 2.09 mV, and 100 samples at its high-resistor twin gave 1.69 mV (signoff sim), so the margin to 2 mV is within the spread of 30 samples. The loop's own devices add about 0.06 mV to it.
- The offset aim of 1 mV for the open amplifier is not reached. The stretch row of 2 mV is met, and with the loop on the output offset is about 0.5 mV sigma at every code.
- The window detector's threshold follows the bias current times a resistance, like the amplifier's own clipping level, and runs from 0.32 V at ss_cold to 0.60 V at ss_hot_low. Signals near full scale at ss_cold come within 0.07 V of it, and a signal 28% above full scale there freezes the loop, which then holds its correction.
- The loop corner falls with a large correction, to about 11 kHz at ss_cold with the full range in use.
- Supply power at 1.98 V reaches 12.5 mW at ff and 125 C with low resistors (doc/crossings.md). The 12 mW limit is stated at 1.8 V, and the same corner at 1.8 V gives 11.1 mW (signoff sim of the power bench with the supply moved).
- The loop's correction is held for 70 ms of power-down at 125 C (ss, 1.62 V) within the 20 us wake-up limit. After 100 ms the output offset takes 21.6 us to return within 1 mV at ss_hot.
- The wake-up can cost the held correction up to a fifth of its value, which the loop then takes back within the times of the power-down table.
