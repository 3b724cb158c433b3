# Stage values that differ from the architecture

The gainstep architecture (section Blocks) sized the stages from hand analysis. Simulation moved these values.

| Item | Architecture | Now | Why |
|---|---|---|---|
| Resistor unit | 500 ohm | Ru, res_high_po 1.41 x 3.2 um, 1.015 kohm at tt | One unit for RB, loads, degeneration, replica and ladder keeps every gain a ratio of equal devices, contact heads included |
| Stage-1 load RD1 | 1.125 kohm | 1 Ru | R_rep = 40 Ru, so the replica matches with a whole unit count |
| Stage-2 pair, tails, bleeds | 25 units, 0.5 mA a side | 40 units, 0.8 mA a side | Tail and bleed noise, see the stage-2 noise note |
| Stage-2 load RD2 | 1.8 kohm | 1 Ru | R_rep/40 for 40 units |
| Stage-1 degeneration | 485 to 337 ohm | 2.5 unit conductances, plus 1/3, 0.4 and 0.5 switched | Sized for equal 0.75 dB steps with the simulated gm |
| Stage-2 degeneration | 4.0 and 2.8 kohm | 2.4 Ru, plus a switched 5 Ru branch | Halved with RD2 to keep the stage gains, trimmed for the resistor tails |
| Tails | on nbias, L = 2 um | the same units over Ru/8 (stage 1) and Ru/5 (stage 2), each stage on its own reference line | Tail noise, see the noise note |
| Bleed unit | L at least 1 um | 24/1.5, Vdsat 0.18 V at ss_hot | Vdsat under 0.2 V at ss_hot, lower gm for noise |
| Follower | 0.45 dB loss | 0.1 dB loss | The body is tied to the source, so only the sink and device output resistance load it |

With these values the signoff run gives -9.28 dB at code 0 and +14.20 dB at code 31 at tt, with steps from 0.59 to 0.81 dB over the four corners (schematic, chain bench). The fine2 step (code 3 to 4) and the coarse steps (code 7 to 8, 15 to 16 and 23 to 24) are the smallest.
