# Bleed sources compress the swing when hot

The first circuit gave -46.9 dBc of HD3 at ss_hot against -55.7 dBc at tt (code 31, 0.5 Vpp out, signoff run on the schematic). To find the stage that compresses, a hand-run transient of the whole top level at code 31 with the corner header of signoff wrote every stage output, and a one-bin DFT over whole periods gave the third harmonic at each node (schematic).

| Node | tt | ss_hot | ss_hot, stage-1 bleeds ideal | ss_hot, stage-2 bleeds ideal |
|---|---|---|---|---|
| Stage-1 output | -60.8 dBc | -53.9 dBc | -68.0 dBc | -53.4 dBc |
| Stage-2 output | -55.6 dBc | -47.7 dBc | -50.7 dBc | -54.5 dBc |

With ideal current sources of the same DC current in place of the bleed PMOS devices, each stage recovered 7 to 14 dB, while ideal tails changed nothing. The bleeds had 0.37 V across them at rest and a Vdsat of 0.175 V at ss_hot, so the positive peak of the 0.12 V swing on each side took them within 75 mV of their edge, where their output conductance moves fast.

The stage outputs now sit at 50/72 of vdd (0.69 vdd) in place of 56/72. The bleeds keep 0.50 V at rest at 1.62 V, and the loads carry more of the tail current, so the bleeds carry less. The lower output common mode moved the stage-2 sources down by 0.13 V and left the stage-2 tails 92 mV above their edge at rest, inside the 0.125 V swing of the stage-2 sources. Stage 2 therefore got the same tail resistance as stage 1 (5 Ru a unit, Ru/8 a side), and the tail units of both stages, of the replica and of the reference lines went from 14/2 to 28/2, which lowers their Vdsat to about 0.16 V at ss, 125 C with low resistors. The bleed unit became 16/2 for its output resistance (see the note on the bleed unit).

The same hand-run decks on the repaired circuit, with the input amplitude of the first circuit (0.48 to 0.50 Vpp out), gave -61.3 dBc at tt, -57.0 dBc at ss_hot, -59.3 dBc at ss_cold, -60.7 dBc at ff_cold and -55.7 dBc at ss, 125 C, 1.62 V with low resistors (schematic, 1.1 V common mode). At that last crossing with a 1.0 V common mode the stage-1 tails keep 51 mV above their edge at rest.
