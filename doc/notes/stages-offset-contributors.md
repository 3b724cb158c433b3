# Offset set by the single-unit loads

The first circuit measured 2.24 mV of input-referred offset sigma at code 31 (30 samples, tt, signoff run on the schematic). Each load was a single resistor unit, whose mismatch acts on the whole load drop, and the lower output common mode of the HD3 repair made the drop larger (2.42 mV with the same 30 samples before the loads changed).

Each load of both stages is now three strings of three units. The contributors below come from a perturbation run at tt: a hand-run operating point of the whole top level at code 31 (schematic), with one side of each group moved by the sigma of the difference between the two sides, and the output offset referred to the pins by the low-frequency gain. Resistor sigmas are those of the kit's model card (1.48% for one unit, divided by the square root of the units in the group). Transistor sigmas are the kit's threshold mismatch for the device as drawn, which is the only mismatch that the kit's MOS models carry.

| Group | Sigma of one side | Input-referred offset |
|---|---|---|
| Stage-1 loads (9 units a side) | 0.49% | 0.73 mV |
| Stage-2 loads (9 units a side) | 0.49% | 0.69 mV |
| Stage-2 tail resistors (8 units a side) | 0.52% | 0.65 mV |
| Stage-1 tail resistors (8 units a side) | 0.52% | 0.50 mV |
| Stage-1 pair | 0.20 mV | 0.28 mV |
| Stage-1 bleeds | 0.14 mV | 0.12 mV |
| Stage-2 bleeds | 0.14 mV | 0.11 mV |
| Stage-2 tails | 0.10 mV | 0.11 mV |
| Stage-1 tails | 0.10 mV | 0.08 mV |
| Followers, stage-2 pair, buffer sinks | 0.25, 0.20, 0.13 mV | 0.07, 0.06, 0.02 mV |
| Root sum of squares | | 1.35 mV |

The sign-off run measures 1.32 mV of offset sigma over its 30 samples, and a run of 100 samples gave 1.42 mV (signoff sim, stage 1 extracted, the other blocks as schematics).

The degeneration, ladder and test-mode resistors carry no DC current in normal mode, so they add no offset. The remaining terms are the resistors that carry the stage currents. Arrays of four by four units for the loads would take the sum to about 1.2 mV at twice the load area, and were not drawn.
