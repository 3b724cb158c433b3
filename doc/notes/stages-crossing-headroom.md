# Tail and bleed headroom at the hot, low-resistor crossing

At ss, 125 C, 1.62 V with low resistors and the input common mode at 1.0 V, a point that the four signoff corners do not reach, code 31 gains 13.87 dB (0.26 dB below tt) and HD3 at 0.5 Vpp reaches -44.75 dBc against the -45 dBc limit. The runs were the ac31 and hd3 benches on the schematic, with the resistor and capacitor corner files of the ss_hot header switched to low by hand and vcm set to 1.0 V.

The operating point at that crossing puts the stage-1 tails exactly at their saturation edge (0.220 V across them against a Vdsat of 0.220 V) and the replica tail 10 mV inside triode (0.211 V against 0.221 V). The bleed sources have 0.37 to 0.39 V across them against a Vdsat of 0.20 to 0.22 V, so at the output peaks they too come close to triode. Before the tails had source resistors the same point gave -42.7 dBc with the tails still 0.13 V inside saturation, so the bleeds limit HD3 there and the tails now limit the headroom.

This is not fixed yet. The signoff rows at 1.0 and 1.2 V common mode (hd3_common_mode) pass at all four corners, with -46.0 dBc at ss_hot and 1.0 V the worst. A fix needs more headroom under the stage-1 sources at low common mode (a lower tail overdrive or less tail resistance in stage 1 and the replica) and more across the bleeds (a lower output common mode than 0.78·vdd, or a lower bleed Vdsat at the same capacitance).
