# Stage-2 tail and bleed noise

The first stage 2 followed the plan with 20 pair units, 20 tail units and a load RD2 of 2 Ru. At code 31 and tt the noise31 bench gave 10.5 nV/rtHz at the pins against the 9 nV/rtHz limit. The per-device breakdown of the same .noise run showed the two stage-2 tails as the largest term, 5.3 nV/rtHz each at the pins, with the stage-2 bleed sources next at 2.4 nV/rtHz each.

Each side of a degenerated pair has its own tail, so the noise current of a tail enters its source node, flows through the input device of its own side (1/gm is far below the degeneration) and reaches the output through RD2 undivided. The plan counted only the stage-1 tails. For a fixed stage gain and a fixed I·RD the output noise of stage 2 goes as one over the square root of its current.

Stage 2 now carries 40 units per side (0.8 mA) with RD2 = 1 Ru = R_rep/40, and its degeneration is halved to keep the gains. The same bench then gave 8.66 nV/rtHz at tt, and supply power rose from 6.1 to 7.5 mW. The noise row is still close to its limit at tt and is recorded per corner in the pending list.
