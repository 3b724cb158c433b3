# Loop lifted the 1 MHz gain

The first loop that settled correctly raised the 1 MHz gain of code 27 by 0.046 dB at tt with the loop on, and by up to 0.073 dB at ff_cold with fine2 high, against the same circuit with oc_en low. The test-mode row compares exactly this gain with the open amplifier, and the in-band rule allows 0.05 dB. A loop gain of 0.04 at 1 MHz can only do this when its phase lags well past 90 degrees.

A hand-run AC deck of the integrator alone (the pair at its bias, ideal loads, the integrating capacitors) put its phase at -94.5 degrees at 500 kHz, -99 degrees at 1 MHz and -108 degrees at 2 MHz. The extra lag grew in proportion to frequency, as from a right-half-plane zero near 10 MHz. The pair is large (400 um2) and runs at about 0.5 uA a side, so its gate-to-drain transcapacitance is no longer small against gm. The overlap capacitance was not the cause, because dummy devices that cancel it moved the phase at 1 MHz only from -96 to -94 degrees.

A MIM capacitor from each gate to the opposite integrator output cancels it. A sweep of that capacitor in the same deck gave -96.2, -93.5, -90.6 and -87.8 degrees at 1 MHz for 0.05, 0.10, 0.15 and 0.20 pF, and 0.15 pF is used. The differential integrating capacitance was raised from 9 to 13.5 pF in the same area, by moving most of it into the floating capacitor, to lower the corner.

The same runs showed that the loop also lowers the gain by about 0.02 dB when it is off, through the output resistance of the auxiliary drains at L = 0.5 um (about 340 kOhm each) at the stage-1 outputs. The auxiliary devices are now 40/1 um. With both repairs the 1 MHz gain with the loop on minus off is +0.011 to +0.021 dB at fine2 = 0 and +0.016 to +0.029 dB at fine2 = 1 over the five corners, with the inputs at common mode. At tt the loop-off gain is 0.015 dB under the same circuit without the loop, mostly through the return sources.

All figures come from hand-run AC decks on the schematic with stage 1 extracted.
