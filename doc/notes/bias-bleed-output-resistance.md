# Bleed output resistance at the slow and hot corners

Each stage load is RD (1 Ru) with a PMOS bleed source beside it, which the replica loop sets through pbleed. The bleed's output resistance shunts RD, so each stage gain goes as RD/(1 + RD/ro) and moves with the bleed's ro over the corners. The stage plan held the bleed to at least 50 RD at every corner, which keeps that term near 0.17 dB a stage or less. The figure here is ro/RD of one side of each stage, with ro = 1/gds of the bleed device (40 units of 16/2) and RD taken from the drop across the three load strings over their summed current, at the code-31 operating point with the inputs at common mode.

## Run

A scratch deck instantiated the top level at code 31 in normal mode (oc_en high, test_en and pd low), with the 50 Ω sources at 1.1 V and the 2 pF loads, pads and meter of the code-31 testbenches. After an operating point it printed 1/gds of xbleed_p in xstage1 and in xstage2, and the drop from vdd to s1_p (and s2_p) over the summed currents of the three load strings. A scratch configuration that includes signoff/gainstep.toml listed the deck as one more bench, and `signoff sim` ran it with `--corner ss_hot_low,ss_hot,tt --schematic`, so that signoff supplied the corner header and every block, stage 1 included, was simulated as a schematic. The deck and its configuration were not committed. The figures below come from the circuit with its offset loop in place. A first run of the same deck, made while the loop was still a placeholder that injects no current, gave 47.7 RD at ss_hot_low, 57.4 RD at ss_hot and 157.7 RD at tt for stage 1.

| Corner | RD | Bleed ro, stage 1 | ro/RD, stage 1 | ro/RD, stage 2 | Bleed Vds | Bleed Vdsat |
|---|---|---|---|---|---|---|
| tt | 1015 Ω | 161 kΩ | 158.4 | 159.3 | 0.551 V | 0.147 V |
| ss_hot | 1199 Ω | 69.4 kΩ | 57.9 | 57.6 | 0.502 V | 0.212 V |
| ss_hot_low | 905 Ω | 43.6 kΩ | 48.2 | 47.9 | 0.504 V | 0.246 V |

At ss_hot_low (ss, 125 C, 1.62 V, low resistors) the bleed carries 0.60 mA, the most of the three corners, because the constant-gm current is highest there. It then sits 0.26 V above its Vdsat, and its ro falls to 48.2 RD in stage 1 and 47.9 RD in stage 2, below the 50 RD of the stage plan. ss_hot and tt meet the rule. The cold corners carry less bleed current and were not run again (the note on the bleed unit gives 315 RD at ss_cold and 486 RD at ff_cold).

## Why the item is closed

The rule stands in for the specification's row gain31_spread, the distance of the code-31 gain from its typical value, at most 1.0 dB. From 50 RD to 47.9 RD the shunt term grows by 0.007 dB a stage, 0.014 dB over both stages. The row itself was run at every corner on the same circuit (`signoff sim signoff/gainstep.toml spread31`, stage 1 extracted, the other blocks as schematics) and gave 0.035 dB at ss_cold, 0.160 dB at ss_hot, 0.087 dB at ff_cold and 0.252 dB at ss_hot_low. That is the worst corner, and it meets the row with 0.75 dB to spare. A longer bleed unit would add gate area on pbleed, which the replica amplifier must slew at start-up, for a gain that the row already holds. The design is therefore left as it is, and the 47.9 RD at ss_hot_low stands recorded here.
