# Wake-up is set by the output common mode

With pd high the bleed gates are pulled to vdd, so when pd falls the tails come up before the bleeds do. The whole tail current then flows through the load resistors and the stage outputs drop until the replica amplifier slews pbleed down from vdd on its own tail current. The core itself restarts through its start-up branch and reaches 90% of its final V(core_rb) within 0.07 µs of pd falling at every corner. The output common mode is the last figure to settle. At ss_cold it stays 120 to 139 mV low from 1.4 to 3.2 µs after pd falls, and it is back within 10 mV at 4.2 µs. The code-31 gain runs about 0.25 dB high over the same interval and settles with it.

| Corner | pd_current (µA) | wake (µs) | Outputs in power-down (V) |
|---|---|---|---|
| tt | 0.062 | 2.8 | 1.8000 |
| ss_cold | 0.041 | 4.2 | 1.6200 |
| ss_hot | 0.661 | 3.0 | 1.6198 |
| ff_cold | 0.046 | 2.8 | 1.9800 |
| ss_hot_low | 0.666 | 2.4 | 1.6198 |

These figures come from the powerdown bench (signoff sim, stage 1 extracted, the other blocks as schematics), run with the offset loop still a placeholder that corrects nothing. Both outputs rest at vdd (0.2 mV under it at 125 C) and within 0.001 mV of each other at every corner. A power-down operating point at every corner, with test_en low and high (signoff sim of a scratch deck, its node voltages checked against the flattened netlist by a scratch script), found no junction forward biased by more than 0.2 mV. That check covered the source and drain junctions of every MOSFET, every isolated p-well against the deep n-well on vdd, and every n-well not on vdd against the substrate. The wake time is rounded up to the end of a 5 MHz period.

Presetting pbleed to its operating value in power-down would shorten the dip, but it needs a reference that draws current. The 10 µs limit leaves more than twice the worst figure, so the bleed gates stay at vdd.
