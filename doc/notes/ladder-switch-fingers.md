# Ladder switch fingers too narrow for the strap bands

The tap switches of the schematic had fingers of 1.5 to 2 um (for example 200/0.15 in 132 fingers). The row procedure of the layout scripts drops a via from every source and drain strip onto one of three or four horizontal bands across the finger, and that needs a finger of about 2.3 um.

The switches are now drawn and described in 5 um fingers, with the same width and length: NMOS of 12, 8, 6 and 8 fingers and PMOS of 60, 40, 30 and 40 fingers for taps 0 to 3, with pd and ps recomputed for the new finger count. The kit's netgen setup compares total width and ignores nf, so the layout match alone would not have shown the difference. The coarse steps on the extracted ladder stay within 0.004 dB of 6.02 dB at every corner (signoff run of the ladder configuration).
