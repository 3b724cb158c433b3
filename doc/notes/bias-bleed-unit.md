# Bleed unit above 0.2 V of saturation voltage when slow and hot

The bleed unit was first pfet_01v8 w=8 l=1 nf=2. In schematic operating points of the bias block alone, the replica bleed device carried 13.6 uA at ss, 125 C and 1.62 V with a saturation voltage of 0.25 V, against at most 0.2 V. With the stage outputs at 0.78 vdd the device has 0.36 V across it, and only about 0.23 V at the positive output peak.

The unit is now w=16 l=1 nf=2. Its saturation voltage is 0.135 V at tt, 0.10 V at ss -40 C, 0.19 V at ss 125 C and 0.10 V at ff -40 C, and 0.21 V at the crossing of ss, 125 C, 1.62 V and low resistors (20 uA). The replica and both stages must use the same unit, because the loop sets the stage bleed currents through a shared gate voltage.

Note that the output resistance of the unit misses 50 times the replica load (2 Mohm) at every corner except the cold ones. With 0.36 V across it the unit measured 1.5 Mohm at tt and 0.78 Mohm at ss 125 C, which is 37 and 19 times the replica load. A longer unit helps little at that headroom (w=32 l=2 reached 2.7 and 1.2 Mohm) and quadruples the gate area on pbleed.

The unit later became w=24 l=1.5 nf=2 at the same W/L, which lowers its gm and its noise (see the note on tail and bleed noise). Its saturation voltage is then 0.18 V at ss 125 C.

With the stage outputs moved to 0.69 vdd for HD3, the bleeds carry less current and have 0.50 V across them at 1.62 V. The unit went to 12/1.5 for noise and then to 16/2, at the same W/L, for its output resistance. In hand-run operating points of the whole top level at code 31 (schematic), the stage-1 bleed now measures 165 RD at tt, 58 RD at ss_hot, 315 RD at ss_cold and 486 RD at ff_cold, and 49 RD at ss, 125 C, 1.62 V with low resistors. Its Vdsat is 0.21 V at ss_hot and 0.24 V at that crossing, with 0.26 V left above it at rest.
