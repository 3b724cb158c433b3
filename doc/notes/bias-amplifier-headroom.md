# Replica amplifier without headroom for PMOS diode loads

The first replica amplifier was a five-transistor OTA with an NMOS input pair at the 0.78 vdd reference and a PMOS mirror load. In a schematic operating point of the bias block alone at tt, with a stand-in for the 120 bleed gates, the loop did not regulate. The replica drain sat at 1.487 V against the 1.400 V reference and pbleed stuck at 0.66 V.

The cause is the pfet_01v8 threshold. A PMOS diode at 10 uA needs 1.20 V of source-gate voltage at tt and 1.30 V at ss and -40 C, so the pair drains sit near 0.6 V (0.32 V at ss, -40 C and 1.62 V) while the pair sources sit at 0.64 V (0.56 V). The input devices have no drain-source voltage left.

The amplifier is now a folded cascode. PMOS current sources mirrored from the core (20 uA each) feed the fold nodes, PMOS cascodes with their gates on vss carry the difference down to an NMOS mirror, and the output swings from about 0.2 V to 1.0 V. The fold nodes settle at one PMOS gate-source voltage (1.17 to 1.38 V), which leaves at least 0.30 V across the current sources at ss, -40 C and 1.62 V. The same bench at the four corners then held the replica drain within 4 mV of the reference.
