# Well diode model in the start-up transient

The wide core device and the replica input device sit in isolated p-wells, and both junctions to the deep n-well were first modelled with the kit's sky130_fd_pr__model__parasitic__diode_pw2dn from the source to vdd. Two failures followed in the supply-ramp transient with uic.

With the diode on the replica source, a high-impedance node while the supply is low, ngspice stopped at about 55 ns with "timestep too small" on the supply branch. The same diode alone, with its anode returned through 1 Gohm and its cathode ramped from 0 V, stopped the same way. With the diode on the RB node, the run finished, but the settled core voltage depended on the time step. At tt and -40 C it read 57.44 mV with 20 ns steps and 57.28 mV with 1 ns steps, against 57.56 mV from the operating point, and the last, shorter step jumped by 1 to 2%. The startup bench then printed settle_us = 19.99 at tt and -40 C. All of these runs were on the schematic.

Both junctions are now estimated capacitors from the source to vdd (55 fF for the 160 um2 core island, 21 fF for the 61 um2 replica island), as in the stages. The transient then settles to the operating-point value with either step, and the startup bench reads 1.00 us at tt and -40 C.
