# Stage 2 peaked once its tails grew

After the HD3 repair the code-31 response peaked by 1.3 dB at ss_hot and 0.6 dB at tt, where the first circuit had stayed flat to 0.01 dB (ac31 bench, signoff sim on the schematic). An AC run that took each stage apart put all of it in stage 2, whose own gain rose from 1.0 dB at 5 MHz to 5.3 dB near 200 MHz.

Stage 2 is degenerated about tenfold at code 31, so the capacitance on its sources (tails, well islands and pair, about 1 pF each) makes a zero well inside the band once it meets the degeneration resistance. The wider tails of the HD3 repair added to it, and the smaller bleeds of that repair removed the drain capacitance that had cancelled it at the stage-2 output.

A MIM capacitor of about 0.3 pF across the stage-2 outputs now places a pole on the zero. Hand-run AC decks at ss_hot (schematic) showed the peaking go from 1.3 dB with no capacitor to 0.4 dB with 8 x 8 um and to 0.0002 dB with 12 x 12 um, while the bandwidth fell from 209 to 138 MHz. The 12 x 12 um capacitor is used.
