# Open offset with the offset loop in place

With oc_en low the loop's correction is held at zero, but the auxiliary pair and its return sources still carry 20 uA a side into the stage-1 outputs, and the window detector's gates sit on the stage-2 outputs. The stretch row of the open offset (code 31, loop off, sigma of 30 samples) rose from 1.32 to 1.57 mV when the loop and power-down were added. On the revision before the power-down repairs it read 1.71 mV at tt and 2.03 mV at ff, 125 C, 1.98 V with high resistors and capacitors (signoff sim of the offset bench, stage 1 extracted). The loop's own mismatch adds about 0.06 mV to it. The rise came from a changed random draw.

## Contributors

The table repeats the perturbation of the note "Offset set by the single-unit loads" on that revision, with the loop's devices added, at tt and at the fast hot crossing. Each row is a hand-run operating point of the whole top level at code 31 with the corner header of the signoff run and mismatch off. One side of the group is moved by the square root of 2 times its sigma, and the output offset is referred to the pins by the 100 kHz gain. Transistor sigmas are the kit's threshold mismatch for the device as drawn, with the model card's width and length factors, which put the pairs at 0.21 mV. Resistor sigmas are 1.48% for one unit over the square root of the units in the group.

| Group | Sigma of one side | Input-referred offset, tt | Input-referred offset, ff, 125 C, 1.98 V, high |
|---|---|---|---|
| Stage-1 loads (9 units a side) | 0.49% | 0.785 mV | 0.837 mV |
| Stage-2 loads (9 units a side) | 0.49% | 0.732 mV | 0.792 mV |
| Stage-2 tail resistors (8 units a side) | 0.52% | 0.743 mV | 0.970 mV |
| Stage-1 tail resistors (8 units a side) | 0.52% | 0.549 mV | 0.717 mV |
| Stage-1 pair | 0.21 mV | 0.302 mV | 0.302 mV |
| Stage-1 bleeds | 0.16 mV | 0.143 mV | 0.178 mV |
| Stage-2 bleeds | 0.16 mV | 0.132 mV | 0.166 mV |
| Stage-2 tails | 0.10 mV | 0.115 mV | 0.117 mV |
| Stage-1 tails | 0.07 mV | 0.059 mV | 0.059 mV |
| Followers | 0.30 mV | 0.082 mV | 0.082 mV |
| Stage-2 pair | 0.21 mV | 0.065 mV | 0.064 mV |
| Buffer sinks | 0.14 mV | 0.027 mV | 0.027 mV |
| Auxiliary pair (40/1) | 0.54 mV | 0.045 mV | 0.045 mV |
| Return sources (32/2) | 0.73 mV | 0.039 mV | 0.042 mV |
| Auxiliary tails (14/2) | 0.64 mV | 0.013 mV | 0.014 mV |
| Auxiliary degeneration (1 unit a side) | 1.48% | 0.000 mV | 0.000 mV |
| Window pair (4/0.5) | 2.80 mV | 0.000 mV | 0.000 mV |
| Window tails (7/2) | 0.92 mV | 0.000 mV | 0.000 mV |
| Root sum of squares, stages | | 1.471 mV | 1.721 mV |
| Root sum of squares, loop | | 0.060 mV | 0.063 mV |
| Root sum of squares, all | | 1.472 mV | 1.722 mV |

The auxiliary degeneration carries no current while the two tails match, and the window detector takes no DC current from the stage-2 outputs, so their rows are zero. The auxiliary tails count for less than the pair because the degeneration shares a tail's mismatch current between the two sides.

## Changed draw

Every sample is the same deck with its own `.option seed`, and ngspice draws the kit's agauss terms instance by instance in the order in which it expands the netlist. The top level expands bias, ladder, stage 1, stage 2, buffer, offset loop and test mode in that order, so a device added to a cell changes the draws of every cell expanded after it. In a hand run the threshold shifts of the stage-1 pair, a stage-1 tail and the stage-2 pair read back unchanged with the offset loop instance removed, and all three change when one device is removed from the bias. The revision that added the loop also added ten power-down devices to the bias, so every seed then gave the stages a new draw.

Hand runs of the offset bench over the same 30 seeds reproduce the signoff figure (1.708 mV at tt) and separate the two causes.

| Run | tt | ff, 125 C, 1.98 V, high |
|---|---|---|
| As built, 30 seeds | 1.708 mV | 2.029 mV |
| Loop's devices in place with their own mismatch removed (mult = 1e12 on each, so the draw order is kept), 30 seeds | 1.702 mV | 2.024 mV |
| As built with one idle NMOS at the head of the bias, 30 seeds | 1.281 mV | 1.502 mV |
| As built, 100 samples (signoff sim) | 1.48 mV | 1.69 mV |

A sigma from 30 samples has a standard error of about 13%, so a new draw alone moves it by about 0.2 mV at one standard error, and the idle NMOS moved it by 0.43 mV at tt. The 100-sample figures agree with the root sums within 2%, and the crossing meets the row with them. The rise of the root sum over the 1.35 mV of the earlier note comes from the stages on that revision, the stage-2 tail resistors most, and not from the loop.

## Sizing of the loop's devices

The auxiliary pair, its tails and degeneration, and the return sources are left as drawn. Taking their mismatch out altogether lowers the 30-sample sigma by 0.006 mV at tt and 0.005 mV at the crossing, so more area would gain nothing measurable and would add capacitance on the stage-1 outputs, where the bandwidth of the middle taps has no margin. A lower auxiliary current would narrow the correction range for no gain either. The loop's own share is under 0.3 mV at the stage-1 output, against a range of ±26 mV.

The loop's rows at their worst corners, from signoff sim of that revision, are below. The power-down repairs that followed moved the 1 MHz row to 0.038 dB at ff_cold; the datasheet gives the current figures.

| Row | Limit | Figure | Corner |
|---|---|---|---|
| Settled output offset, 5.9 mV at the pins, code 27 | at most 1 mV | 0.63 mV | ss_hot_low |
| Stage-1 common mode, loop on against off | at most 5 mV | 0.014 mV | ss_hot_low |
| Offset-loop corner, lowest and highest | 10 to 100 kHz | 19.9 and 53.5 kHz | ss_cold, ff_cold |
| 1 MHz gain, loop on against loop off | at most 0.05 dB | 0.036 dB | ff_cold |
| Offset-loop phase margin | at least 60 deg | 90.4 deg | ff_cold |
| Offset-loop gain at 10 Hz, fine2 = 0 | at least 15 dB | 30.5 dB | ss_hot_low |
| Corrected output offset, sigma of 30 samples, codes 0 and 31 | at most 1 mV | 0.49 and 0.46 mV | ss_hot |
| Overload recovery | at most 10 us | 0.017 us | ss_hot |
| Input-referred noise at 5 MHz, code 31 | at most 9 nV/rtHz | 8.04 nV/rtHz | ss_hot |
| Supply power at 1.8 V | at most 12 mW | 7.72 mW | tt |

At the fast hot crossing the range input settles to 0.43 mV with the stage-1 common mode moved by 0.004 mV. The open offset is still set by the resistors that carry the stage currents, and at the hot crossings the stage-2 tail resistors are the first to repair.
