# Well diode model breaks the stage operating point

The isolated p-well islands of the stage-1, stage-2 and follower devices were first modelled with the kit's parasitic diode sky130_fd_pr__model__parasitic__diode_pw2dn, from each source to the deep n-well at vdd. With those diodes in place, the operating point of stage 1 came out unbalanced at tt (0.99 mA in one input device and 0.73 mA in the other with both gates at 1.1 V), and the currents into the source nodes did not add up by 0.15 mA. ngspice reported "IKR too small - model effect disabled" for every diode and needed dynamic gmin stepping, so the solution it returned was not a valid operating point. The same diode alone, reverse biased by 1.35 V, draws no current and gives 383 fF for 1100 um2.

The islands are now modelled as estimated capacitors from each source to vdd (380 fF for a stage-1 island of about 1100 um2, 200 fF for the 560 um2 islands of stage 2 and the followers), labelled as estimates beside the wire loads. With them the stage-1 operating point is balanced and both stages sit at 0.78 vdd. The run that showed the fault was a schematic operating point of stage 1 on an ideal bias at tt.
