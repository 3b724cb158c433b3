# Stage-2 tails at their edge with fine2 = 0

With fine2 = 0 stage 2 gains about -1.9 dB, so at 0.5 Vpp out the stage-1 output carries about 0.63 Vpp differential and each stage-2 source swings by about 0.3 Vpp. The first stage 2 gave -41.7 dBc of HD3 at code 0 at ss_hot_low with a 1.1 V input common mode and -43.6 dBc at ss_hot, against -56 dBc and better at the codes with fine2 = 1 (hd3_codes bench, signoff sim, stage 1 extracted, the other blocks as schematics).

The operating point at ss_hot_low and a 1.2 V common mode put the stage-2 sources at 0.454 V and the tail source resistors at 0.129 V, so each tail had 0.324 V across it against a Vdsat of 0.164 V. The negative source peak (0.306 V) left the tails 13 mV above their edge.

## Localisation

Each row is one hand-run transient of the whole top level with the corner header of signoff (ss_hot_low, 1.2 V common mode, stage 1 extracted, the other blocks as schematics), the input scaled until the output fundamental was within 0.4% of 0.5 Vpp, and one DFT bin over the whole periods from 0.4 to 1.2 us at each node. The ideal tails and bleeds are DC current sources of the operating-point currents, and the ideal cascode holds the pair drains at their rest voltage.

| Stage 2 | Code | Stage-1 output | Stage-2 output | Output |
|---|---|---|---|---|
| First circuit | 0 | -64.1 dBc | -41.1 dBc | -41.0 dBc |
| First circuit | 4 | -62.3 dBc | -53.4 dBc | -53.5 dBc |
| First circuit | 24 | -53.2 dBc | -42.3 dBc | -42.1 dBc |
| Tails ideal | 0 | -68.0 dBc | -58.4 dBc | -58.0 dBc |
| Bleeds ideal | 0 | -62.8 dBc | -39.8 dBc | -39.7 dBc |
| Pair drains on an ideal cascode | 0 | -63.9 dBc | -41.1 dBc | -41.0 dBc |
| Step switch removed | 0 | -64.1 dBc | -41.1 dBc | -41.0 dBc |
| First circuit, 0.357 Vpp out | 0 | -63.1 dBc | -47.9 dBc | -47.7 dBc |

Only the ideal tails removed the fault. The pair, the bleeds and the off step switch play no part. The run at 0.357 Vpp out gives stage 2 the input swing that it has with fine2 = 1 and is still 5.5 dB worse than code 4, because the error current of a tail follows the source swing while the signal current is that swing over the larger degeneration. A new gain split between the stages would not be enough on its own.

## Fix

The stage-2 tail units are now 28/1 in place of 28/2, and the unit of the stage-2 reference line in the bias block with them, so that the mirror still matches. The shorter unit lowers the Vdsat of the tails at the same current and the same 5 Ru of source resistance. A low-Vt pair would have raised the sources by 95 mV as well, but the stages are built on the standard devices whose gm the bias core sets, so it was not used.

The hand-run deck above, at code 24 and a 1.1 V common mode, went from -43.6 to -58.0 dBc with the shorter tails, and code 28 from -54.0 to -56.4 dBc. noise31 at ss_hot went from 8.019 to 8.046 nV/rtHz in a hand-run copy of its run folder. The signoff run after every repair of this review gives -55.13 dBc as the worst of codes 0 to 7, 8, 16 and 24 over the five corners and three common modes (ss_hot_low, 1.0 V, code 5), and -58.2 dBc or better at ss_hot.

Note that the tails near their edge had also shunted the stage-2 sources and raised its gain at the hot corners. Without that the code-31 gain at ss_hot_low sits 0.31 dB below tt, against 0.25 dB before, and the open offset sigma rose from 1.57 to 1.71 mV with the smaller tail area (signoff run, stage 1 extracted).
At the corner crossings (`make crossings`) the open offset reached 2.03 mV sigma at ff, 125 C and 1.98 V with high resistors, against 1.79 mV before, which misses the 2 mV of the stretch row there.
