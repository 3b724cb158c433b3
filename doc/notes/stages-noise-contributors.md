# Noise contributors at ss_hot

The first circuit met the noise row with 10% margin, 8.07 nV/rtHz at ss_hot against 9 (noise31 bench, signoff run on the schematic). The HD3 repair moved the stage-2 tails to less source resistance, and the smaller bleed units lowered the bleed noise, so the total stayed near 7.9 nV/rtHz.

The table lists the contributors at ss_hot from a hand-run .noise deck of the whole top level at code 31 with the corner header of signoff (schematic, no test pads), each term referred to the pins by the 5 MHz gain. Both sides of each group are summed in power.

| Contributor | nV/rtHz at the pins | Share of the noise power |
|---|---|---|
| Stage-2 tails and their resistors | 3.43 | 19% |
| Stage-1 pair | 3.32 | 18% |
| Stage-1 bleeds | 2.96 | 14% |
| Stage-2 bleeds | 2.78 | 12% |
| Stage-1 degeneration and switches | 2.69 | 12% |
| Stage-1 tails and their resistors | 2.64 | 11% |
| Stage-1 loads | 1.49 | 4% |
| Stage-2 degeneration and switches | 1.41 | 3% |
| Stage-2 loads | 1.40 | 3% |
| Buffer | 1.18 | 2% |
| Tap switches | 1.00 | 2% |
| Stage-2 pair, ladder resistors, test mode, bias | 0.79 together | 1% |
| Total | 7.92 | 100% |

The poly resistors make noise in these runs, as the kit notes require. The next repair for noise would be the stage-2 tails, which can take more source resistance only if stage 2 gets more headroom under its sources.
