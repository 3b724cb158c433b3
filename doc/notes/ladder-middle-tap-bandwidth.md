# Middle taps slow behind the ladder

With the R-2R ladder of single units, the codes that select tap 1 or tap 2 with fine2 = 1 were the slowest at every corner, 60.1 MHz at code 15 and 64.3 MHz at code 23 at ss_cold against 100.9 MHz at code 31 (bw_codes bench, signoff sim, stage 1 extracted, the other blocks as schematics). A hand-run AC deck at ss_cold that read the response at the stage-1 gates, stage by stage, put the difference in the ladder alone, whose own -3 dB point at code 15 was 90 MHz. Stage 1, stage 2 and the buffer gave the same response at codes 15 and 31.

The same deck, with a probe on the gate current, localised the pole.

| Run at ss_cold, code 15 | Ladder -3 dB | Chain -3 dB |
|---|---|---|
| R-2R ladder of single units | 90 MHz | 60.1 MHz |
| Off tap switches removed | 95 MHz | 62.6 MHz |
| R-2R ladder of half the impedance | 179 MHz | 75.4 MHz |

The stage-1 input capacitance is 1.58 pF per side at fine1 = 111 and 1.27 pF at fine1 = 000. The off switches add a few percent. The source impedance of the taps sets the pole: tap 2 sat behind about 0.92 Ru, and its switch added about 190 Ohm.

## Fix

Every arm of the ladder now has half its impedance: Ru/2 in series (two units in parallel) and 2 Ru across the pair at each shunt and at the termination. The ratios are still set by neighbouring units, and it takes 22 units in place of 26. The input resistance falls from Ru to Ru/2 a side, so a 50 Ohm source loses about 0.8 dB ahead of the pins in place of 0.4 dB, and the test-mode injection ratio k_inj became 4/940 of vdd. A string divider of the same input resistance was also run and was about 8% faster at the middle taps, but it does not keep the series, shunt and termination arms of the R-2R.

With the slower codes behind the ladder gone, tap 3 became the slowest, so the tap-3 switch was made as large as tap 1's (200 um of PMOS). The tap-1 switch was doubled and the tap-2 switch made 1.5 times larger. At ss_cold with 1.0 V of common mode they measure 204, 271 and about 200 Ohm.

The signoff run after every repair of this review gives 74.2 MHz at code 7 (ss_hot) as the lowest -3 dB frequency over all codes and corners, 75.9 MHz at ss_cold, and 101.9 MHz at code 31 (ss_hot). That is short of the 80 MHz that the later layouts were to be given, and the fine2 = 1 codes set it, through the stage-2 compensation (see the note on the stage-2 peaking).
