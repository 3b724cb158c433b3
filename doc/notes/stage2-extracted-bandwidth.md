# Extracted stage 2 took the slowest codes to the bandwidth limit

With stage 2 drawn and extracted beside stage 1, the lowest bandwidth over the 32 codes fell from 74.1 MHz to 59.5 MHz at ss_hot (code 7), under the 60 MHz of the bw_codes row, and with the ladder and the buffer extracted as well it came back only to 60.3 MHz (signoff sim of the bw_codes bench at the five corners). The peaking over every code fell at the same time from 0.36 dB to 0.04 dB.

The extraction puts about 400 fF of wiring on each stage-2 output, mostly coupling from the output trunks to the source, bleed-gate and supply trunks beside them, against the 40 fF of the estimate. The p-well islands came out at about 110 fF each against the 380 fF of the estimate, so the source zero that the MIM capacitor across the outputs was sized for is weaker, and the output wiring now does most of its work.

The capacitor is now 4 x 4 um in place of 11 x 10 um. Scratch configurations with the extracted netlist and the schematic changed together gave the lowest bandwidth and the largest peaking at the worst corner as follows (signoff sim of bw_codes at the five corners, four blocks extracted).

| Capacitor | Lowest bandwidth | Largest peaking |
|---|---|---|
| 11 x 10 um | 60.3 MHz (ss_hot) | 0.042 dB (ss_cold) |
| 8 x 8 um | 65.9 MHz (ss_hot) | 0.039 dB (ss_cold) |
| 6 x 6 um | 69.9 MHz (ss_hot) | 0.037 dB (ss_cold) |
| 4 x 4 um | 73.2 MHz (ss_hot) | 0.036 dB (ss_cold) |
