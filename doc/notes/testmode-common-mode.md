# Test common mode at the stage-1 tail edge

The first test mode tied the pins to 17/28 of vdd, 0.984 V at 1.62 V, below the 1.0 V input minimum. At ss_hot the test gain then read 0.155, 0.126, 0.099 and 0.075 dB above the normal gain for fine1 = 000 to 111 (testmode bench, signoff run on the schematic), because the stage-1 tails sat at their saturation edge in test mode only.

The divider arms are now 8, 10 and 12 Ru over 20, 18 and 16 Ru, so the short sits at 18/28 of vdd (1.04 V at 1.62 V) and the injection stays 2/28 of vdd either side, which gives k_inj = 8/968 against the 2 Ru ladder input. The replica pair gate moved with it to 47/72 of vdd. At the crossing of ss, 125 C, 1.62 V and low resistors the stage-1 tails keep 91 mV above their edge at the test common mode (hand-run operating point, schematic). The worst test-mode error over the five corners is now 0.032 dB, and 0.106 dB over the 10 mismatch samples at tt (signoff run, stage 1 extracted, the other blocks as schematics).

The pin short had its PMOS well on vdd, and at ss, -40 C and 1.62 V with the pins near 1.0 V it measured about 16 kOhm (hand-run operating point, schematic, with the ladder and divider paths taken out). A well on one pin, as on the tap switches, would open the drain junction of that PMOS when the other pin rises 0.5 V above it, which a code-0 input can do. The short is now two PMOS devices back to back with their shared well on the middle node, 160 um each, and measures about 410 Ohm at the same corner.
