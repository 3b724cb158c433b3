# gainstep

gainstep is a 5-bit stepped-gain amplifier for the receive channel of an ultrasound imaging chip on SKY130. It sits between the low-noise amplifier and the channel ADC, sets its gain from -9.25 dB to +14 dB in 0.75 dB steps, and drives the 2 pF sampling capacitors of the ADC.

The gain is a ratio of res_high_po resistors. A constant-gm beta multiplier makes the transconductance of every input device the inverse of a poly resistor, so each degenerated stage gains gm·RD/(1+gm·Rs) with every term set by copies of one resistor unit. An R-2R ladder gives four 6.02 dB coarse steps, stage 1 adds three 0.75 dB steps by switching its degeneration, and stage 2 adds one 3 dB step. A load replica loop in the bias block sets the PMOS bleed current beside every load so that each stage output sits at 0.78·vdd at every corner. Each stage side has its own tail over a res_high_po source resistor, fed from its own reference line in the bias block, so that the tails add little noise.

```
                        gainstep (SPICE, sky130A)
 in_p ─┬─[ladder, R-2R and tap TGs]─▶[stage 1]─▶[stage 2]─▶[buffer]─┬─▶ out_p, out_n (2 pF each)
 in_n ─┤   tap0..tap3                fine1_0..2  fine2              │
       └─[testmode: short, ±inject]                     output TGs ─┴─▶ test_p, test_n
         [bias: beta multiplier, start-up, load replica loop] ─▶ nbias, tail lines, pbleed

 clk, rst_n, code[4:0] ─▶ [gain_register (SystemVerilog)] ─▶ tap[3:0], fine1[2:0], fine2
```

## Results

Every figure below comes from `signoff run signoff/gainstep.toml` on this revision, simulated on the schematic (no layout has been extracted yet) at the corners tt (27 C, 1.8 V), ss_cold (-40 C, 1.62 V, high resistors and capacitors), ss_hot (125 C, 1.62 V, high) and ff_cold (-40 C, 1.98 V, low). Gains are referred to V(in_p) - V(in_n) at the pins. The 50 ohm source against the 1 kohm ladder input costs the system about 0.4 dB ahead of the pins, which is not included.

| Row | Limit | Worst over corners | Where |
|---|---|---|---|
| Steps of 0.75 ± 0.3 dB, whole circuit, typical corner | at least 31 | 31 | tt |
| Steps of 0.75 ± 0.3 dB, every corner | at least 31 | 31 | all |
| Gain span, code 0 to 31 | at least 21 dB | 23.38 dB | ss_hot |
| Smallest and largest step | 0.45 to 1.05 dB | 0.59 and 0.81 dB | ff_cold |
| Steps that go down | 0 | 0 | all |
| Code 0 and code 31 gain, distance from -9.25 and +14 dB | at most 0.3 dB | 0.20 dB (-9.28 and +14.20 dB) | tt |
| Code 31 gain, distance from its tt value | at most 1.0 dB | 0.33 dB | ss_hot |
| -3 dB bandwidth, code 31 | at least 60 MHz | 115 MHz | ss_hot |
| HD3 at 0.5 Vpp out, 5 MHz, code 31 | at most -45 dBc | -46.9 dBc | ss_hot |
| HD3 as above, input common mode 1.0 and 1.2 V | at most -45 dBc | -46.0 dBc | ss_hot, 1.0 V |
| Input-referred noise at 5 MHz, code 31 | at most 9 nV/rtHz | 8.07 nV/rtHz | ss_hot |
| Supply power at 1.8 V | at most 12 mW | 7.61 mW | tt |
| Test-mode gain against normal gain, 32 codes | at most 0.3 dB | 0.16 dB | ss_hot |
| Input-referred offset, sigma of 30 samples (stretch) | at most 2 mV | 2.24 mV (missed) | tt |
| Bias start-up from zero supply, -40 and 125 C | at most 10 us | 1.00 us | ss_cold, -40 C |
| Replica loop phase margin | at least 60 deg | 85.7 deg | ss_hot |

The Verilog-A model, the logic testbench, the OpenROAD flow of the register and the drawn stage 1 are not built yet. signoff/pending lists them with every row that is not met, and CI prints that list.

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
| vdd, vss | supply | 1.62 to 1.98 V, -40 to 125 C |

Every control is a true-polarity 0/vdd level. gain_register takes clk (the ADC sample clock, up to 80 MHz), rst_n (asserted asynchronously, released synchronously) and code[4:0], decodes the code before its flip-flops so that all eight controls change together on the rising edge, and resets to code 0. Code 31 selects tap0, fine1 = 111 and fine2 = 1.

In production test the tester sets test_en, measures the output offset with the inputs shorted to 0.61·vdd, then sets test_inject with test_negative low and high, and takes the gain as the difference of the two test-pad voltages over 2·k_inj·vdd with k_inj = 8/982.

## Getting started

You need the sky130A kit under PDK_ROOT, ngspice 45 with its Icarus co-simulation library (ivlng), Icarus Verilog, tclsh with tcltest, and `signoff`, the project's sign-off command. Only a `signoff run` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item stands in signoff/pending.

On a fresh machine, from the root of the repository:

```
make          # builds the register and runs the whole chain at tt, printing gain and phase per code
make check    # runs the measurement tests, then signoff run on each configuration in signoff/
```

`.ci/run` installs the Debian packages it uses and then calls `make check`. A whole `signoff run` takes about 3 minutes on 8 cores. While you design, `signoff sim signoff/gainstep.toml BENCH --corner tt` runs one bench at one corner.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | One SPICE subcircuit per block, maintained by hand, and the top level gainstep.spice |
| logic | gain_register in SystemVerilog and its Icarus build for ngspice's d_cosim |
| benches | ngspice testbenches, one per group of rows, and their measurement scripts in Tcl |
| signoff | The configuration, the locked limits and the pending list |
| tests | Tests of the measurement scripts, their inputs, and the planted faults |
| doc | The design review table and one note per design failure met |

The planted faults are the start-up branch disconnected, which fails the startup row, and the tap-1 transmission gates crossed to the opposite stage-1 gates, which fails the function row through the chain's phase condition.
