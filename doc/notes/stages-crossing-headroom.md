# Tail and bleed headroom at the hot, low-resistor crossing

At ss, 125 C, 1.62 V with low resistors and the input common mode at 1.0 V, a point that the four signoff corners do not reach, the first circuit gained 13.87 dB at code 31 (0.26 dB below tt) and HD3 at 0.5 Vpp reached -44.75 dBc against the -45 dBc limit. The runs were the ac31 and hd3 benches on the schematic, with the resistor and capacitor corner files of the ss_hot header switched to low by hand and vcm set to 1.0 V.

The operating point at that crossing put the stage-1 tails exactly at their saturation edge (0.220 V across them against a Vdsat of 0.220 V) and the replica tail 10 mV inside triode (0.211 V against 0.221 V). The bleed sources had 0.37 to 0.39 V across them against a Vdsat of 0.20 to 0.22 V, so at the output peaks they too came close to triode.

The HD3 repair mended it (see the note on bleed compression). With the stage outputs at 0.69 vdd and tail units of 28/2, the same crossing at 1.0 V leaves the stage-1 tails 51 mV and the replica tail 107 mV above their edge, and the bleeds 0.25 V (hand-run operating point, schematic). The crossings table in doc/crossings.md gives the bench figures there.

The crossing is now a corner of the project's own configuration (ss_hot_low), so every row of the whole circuit is signed off there.
