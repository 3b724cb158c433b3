# Window detector threshold

The window detector must stay quiet for the full-scale output of 0.25 V peak differential and freeze the integrator well before the output clips near 0.8 V. Thresholds below were taken from a hand-run transient at code 31 with the input ramped at 0.1 V/us differential, as the output difference when the hold signal rose (schematic, stage 1 extracted).

The first detector compared the currents of a plain NMOS pair on the stage-2 outputs. Its threshold follows the pair's overdrive, and it ran from 0.17 V at ff_cold to 0.47 V at ss_hot_low, so the full-scale signal would have frozen the loop at tt and at both cold corners.

The second detector split the pair's tail in two, joined the sources through a resistor so that the threshold is a current times a resistance, and read the pair currents through PMOS diodes. At 1.62 V the diodes sat so low that the pair ran in triode, and a DC sweep to 0.7 V of output difference never tripped it.

The detector now loads each drain with a PMOS current source of about 0.8 of both tails, so a drain falls only when its side carries more than that, and a PMOS with a short channel turns that drain into a logic level. With 44 kOhm between the sources the threshold is 0.32 V at ss_cold, 0.40 V at ff_cold, 0.46 V at tt, 0.57 V at ss_hot and 0.60 V at ss_hot_low. It still follows the bias current times a resistance, like the amplifier's own clipping level. The overload runs that used it (2 us at ten times the code-31 full scale, burst and one-polarity pulse, at tt, ss_cold, ff_cold and ss_hot_low) moved the integrator by at most 2.7 mV differential, and the output offset was back within 2 mV 18 ns after the overload ended.
