# Fine steps too strong for the coarse step

In the first circuit the three stage-1 steps measured 0.767, 0.770 and 0.801 dB and the stage-2 step 3.08 dB at tt, 5.41 dB of fine gain in all against 5.25 dB. The ladder step of 6.02 dB then left 0.62 dB at codes 7 to 8, 15 to 16 and 23 to 24, and 0.585 dB at ff_cold (chain bench, signoff run on the schematic). The worst step was 0.165 dB from 0.75 dB.

The fine branches were re-ratioed from hand-run AC decks that step all 32 codes at 5 MHz (schematic). A fit of the stage-1 gains to gm·RD/(1 + gm/(2G)), with G the degeneration conductance between the sources, gave gm·Ru/2 = 6.3 and a switch loss of 1% of each branch, and the same form sized stage 2. The halves of each switched branch are built from whole units in series and parallel.

| Branch | First circuit | Now |
|---|---|---|
| Stage-1 base | Ru, Ru and 2 Ru in parallel | unchanged |
| Stage-1 step 1, each half | Ru + Ru/2 | unchanged |
| Stage-1 step 2, each half | Ru + Ru/4 | unchanged |
| Stage-1 step 3, each half | Ru | (Ru + Ru/2) in parallel with 4 Ru |
| Stage-2 base | 2 Ru + (Ru/2 parallel 2 Ru) | 2 Ru + (Ru/2 parallel 6 Ru) |
| Stage-2 step, each half | 2 Ru + Ru/2 | 2 Ru + (Ru parallel 4 Ru/3) |

The fine gain still moves with the corner, because the constant-gm bias holds gm·Ru only to a few percent in moderate inversion: the coarse steps read 0.71 dB at tt, 0.80 dB at ss_hot and 0.67 dB at ff_cold in the same hand-run decks. The ratios were therefore set a little strong at tt, so that the slow and hot points, where the fine gain is weakest, stay inside 0.15 dB of 0.75 dB. The worst of the hand-run points was ss, 125 C, 1.62 V with low resistors, with a coarse step of 0.89 dB (0.14 dB off).
