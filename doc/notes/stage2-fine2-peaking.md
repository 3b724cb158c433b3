# Stage-2 peaking with fine2 = 0

The compensation capacitor across the stage-2 outputs was sized at code 31, where fine2 = 1. At code 24 (tap0, fine1 = 000, fine2 = 0) the whole circuit peaked by 1.06 dB at ss_hot_low and 0.24 dB at ss_hot, against 0.006 dB at code 31 (bw_codes bench, signoff sim, stage 1 extracted).

A hand-run AC deck of the whole top level at code 24 and ss_hot_low, with the response of each stage taken between its own input and output nodes, put all of it in stage 2. Its own gain rose by 3.6 dB from 5 MHz to 190 MHz, while stage 1 stayed flat to 0.002 dB and the buffer only rolled off. The fine2 = 0 degeneration is 2.46 Ru against 1.66 Ru with fine2 = 1, so the zero of the source capacitance sits 1.5 times lower while the output pole stays where the capacitor put it. The tails near their edge added to the source capacitance, 0.18 pF of drain capacitance a device against 0.06 pF once they had 0.42 V across them.

## Fix

The shorter tails of the HD3 repair (see the note on the stage-2 tail headroom) took most of that capacitance off the sources. In a hand-run copy of the bw_codes run folder at ss_hot_low the code-24 peaking fell from 1.06 to 0.09 dB with the 12 x 12 um capacitor, which then overcompensated the fine2 = 1 codes (code 31 at ss_cold from 100.9 to 94.8 MHz). With the faster ladder in place (see the note on the middle taps), the capacitor was sized again in hand-run copies of the bw_codes run folders:

| Capacitor | Lowest -3 dB, ss_cold | Lowest -3 dB, ss_hot | Code-24 peaking, ss_hot_low |
|---|---|---|---|
| 10 x 10 um | 77.0 MHz | | 0.38 dB |
| 11 x 10 um | 75.3 MHz | 73.7 MHz | 0.30 dB |
| 11 x 11 um | 73.6 MHz | 71.9 MHz | 0.23 dB |

The capacitor is now 11 x 10 um. The signoff run gives 0.36 dB of peaking at code 24 and ss_hot_low, at most 0.06 dB at the other corners, and 101.9 MHz at code 31 (ss_hot). The hand-run decks lacked signoff's start-up file, so their figures differ from the bench by a few hundredths of a decibel. A capacitor switched in with fine2 = 0 alone would give both figures more margin, because the fine2 = 0 codes have 40% more bandwidth than the others.
