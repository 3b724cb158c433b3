# Stage values that differ from the architecture

The gainstep architecture (section Blocks) sized the stages from hand analysis. Simulation moved these values.

| Item | Architecture | Now | Why |
|---|---|---|---|
| Resistor unit | 500 ohm | Ru, res_high_po 1.41 x 3.2 um, 1.015 kohm at tt | One unit for RB, loads, degeneration, replica and ladder keeps every gain a ratio of equal devices, contact heads included |
| Stage-1 load RD1 | 1.125 kohm | 1 Ru, three strings of three units | R_rep = 40 Ru, so the replica matches with a whole unit count, and nine units for matching |
| Stage-2 pair, tails, bleeds | 25 units, 0.5 mA a side | 40 units, 0.8 mA a side | Tail and bleed noise, see the stage-2 noise note |
| Stage-2 load RD2 | 1.8 kohm | 1 Ru, three strings of three units | R_rep/40 for 40 units |
| Stage-1 degeneration | 485 to 337 ohm | 2.5 unit conductances, plus 1/3, 0.4 and 0.46 switched | Sized for equal 0.75 dB steps with the simulated gm, see the note on step ratios |
| Stage-2 degeneration | 4.0 and 2.8 kohm | 2.46 Ru, plus a switched 5.14 Ru branch | Halved with RD2 to keep the stage gains, trimmed for the resistor tails and the step ratios |
| Tails | on nbias, L = 2 um | units of 28/2 over Ru/8 a side in both stages, each stage on its own reference line | Tail noise, and headroom with the outputs at 0.69 vdd |
| Stage output common mode | 0.78 vdd | 50/72 vdd (0.69 vdd) | HD3, see the note on bleed compression |
| Bleed unit | L at least 1 um | 16/2, Vdsat 0.21 V at ss_hot | Lower gm for noise, and at least 50 RD of output resistance at every corner |
| Stage-2 output | none | 0.3 pF MIM across the outputs | Cancels the zero of the source capacitance, see the note on stage-2 peaking |
| Follower | 0.45 dB loss | 0.1 dB loss | The body is tied to the source, so only the sink and device output resistance load it |

The README gives the gains and steps that the sign-off run measures with these values.
