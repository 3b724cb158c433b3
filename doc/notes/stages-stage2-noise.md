# Tail and bleed noise of the stages

The first stage 2 followed the gainstep architecture with 20 pair units, 20 tail units and a load RD2 of 2 Ru. At code 31 and tt the noise31 bench gave 10.5 nV/rtHz at the pins against the 9 nV/rtHz limit. The per-device breakdown of the same .noise run showed the two stage-2 tails as the largest term, 5.3 nV/rtHz each at the pins, with the stage-2 bleed sources next at 2.4 nV/rtHz each.

Each side of a degenerated pair has its own tail, so the noise current of a tail enters its source node, flows through the input device of its own side (1/gm is far below the degeneration) and reaches the output through RD undivided. The same holds for the bleed current at the drain. The noise budget in the gainstep architecture (section Budgets) counted only the stage-1 tails.

The first fix doubled stage 2 to 40 units per side with RD2 = 1 Ru, since for a fixed gain and I·RD its output noise goes as one over the square root of its current. That gave 8.66 nV/rtHz at tt but 11.1 nV/rtHz at ss_hot (schematic, signoff run), where the tails of both stages were still the largest terms (4.8 and 3.6 nV/rtHz each).

The tails now have res_high_po in their sources, Ru/8 per side in stage 1 and Ru/5 per side in stage 2 (5 and 8 Ru for each 20 uA unit), and each stage takes its tail gate from its own reference line in the bias block: one tail unit over the same resistance, bypassed by a MIM capacitor. The resistor then sets the tail noise, which drops to about a seventh of its power in stage 1 and a thirteenth in stage 2 at ss_hot. The replica tail copies the stage-1 tail. The bleed units went from 16/1 to 24/1.5 at the same W/L, which keeps their Vdsat near 0.18 V at ss_hot and lowers their gm. The stage-2 base degeneration went from 2.5 to 2.4 Ru, because the plain tails had shunted each source with about 16 Ru of output resistance.

Stage 1 stops at 5 Ru because the replica tail, whose pair gate sits at 0.61·vdd, keeps only 40 mV above its saturation edge at ss_hot. Stage 2 stops at 8 Ru because 10 Ru brought its tails near their saturation edge at the negative output peak and HD3 at ss_hot worsened to -45.4 dBc.

The HD3 repair later moved the stage-2 tails to Ru/8 a side (5 Ru a unit), because the stage outputs at 0.69 vdd left them too little headroom with 8 Ru. The note on noise contributors gives the terms that followed.
