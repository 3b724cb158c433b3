* gainstep ladder
.subckt ladder vdd vss in_p in_n g_p g_n tap0 tap1 tap2 tap3

* Every arm is half the impedance of an R-2R of single units: Ru/2 in series,
* 2 Ru across the pair at each shunt. The middle taps then drive the stage-1
* gates from about Ru/2, because a full Ru against 1.6 pF of gate at fine1 =
* 111 set the bandwidth of the middle codes. The input resistance is Ru/2 a side.

* series arms, two units in parallel per section
xrs1ap in_p n1_p vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrs1bp in_p n1_p vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrs2ap n1_p n2_p vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrs2bp n1_p n2_p vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrs3ap n2_p n3_p vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrs3bp n2_p n3_p vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrs1an in_n n1_n vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrs1bn in_n n1_n vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrs2an n1_n n2_n vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrs2bn n1_n n2_n vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrs3an n2_n n3_n vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrs3bn n2_n n3_n vss sky130_fd_pr__res_high_po w=1.41 l=3.2

* Shunts are two units across the pair, so each side sees Ru to a virtual
* ground and no common-mode current flows. Every tap sits at the input common mode.
xsh0a in_p sh0_mid vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xsh0b sh0_mid in_n vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xsh1a n1_p sh1_mid vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xsh1b sh1_mid n1_n vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xsh2a n2_p sh2_mid vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xsh2b sh2_mid n2_n vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xsh3a n3_p sh3_mid vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xsh3b sh3_mid n3_n vss sky130_fd_pr__res_high_po w=1.41 l=3.2

* termination
xtm3a n3_p tm3_mid vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xtm3b tm3_mid n3_n vss sky130_fd_pr__res_high_po w=1.41 l=3.2

* control inverters
xi0n tap0_b tap0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xi0p tap0_b tap0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58 $ drives 0.4 pF of switch gate in about 1 ns
xi1n tap1_b tap1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xi1p tap1_b tap1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
xi2n tap2_b tap2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xi2p tap2_b tap2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
xi3n tap3_b tap3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xi3p tap3_b tap3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58

* Tap switches. Each PMOS of taps 1 to 3 sits in its own n-well tied to its tap.
* With the well at vdd, a 1.0 V common mode at 1.62 V and ss -40 C leaves both
* devices below threshold, and the tied well alone brings the PMOS back on.

* tap 0
* The tap-0 wells are switched, to the pin while tap 0 is on and to vdd while it
* is off. A well tied to the pin forward biases the off switch's drain junction
* at the low codes, where the pin swings 7/8 of its signal away from the gates,
* and so set the HD3 at the stage-1 gates at 125 C.
xt0pn in_p tap0 g_p vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=17.4 as=17.4 pd=66.96 ps=66.96 $ helps at tt and ff, off at ss -40 C
xt0pp in_p tap0_b g_p well0_p sky130_fd_pr__pfet_01v8 w=300 l=0.15 nf=60 ad=87 as=87 pd=334.8 ps=334.8 $ under 150 Ohm at ss -40 C, 1.62 V, 1.0 V common mode
xwell0pv well0_p tap0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58 $ in its own well at vdd
xwell0pt well0_p tap0_b in_p well0_p sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58 $ carries only junction leakage
xt0nn in_n tap0 g_n vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=17.4 as=17.4 pd=66.96 ps=66.96
xt0np in_n tap0_b g_n well0_n sky130_fd_pr__pfet_01v8 w=300 l=0.15 nf=60 ad=87 as=87 pd=334.8 ps=334.8
xwell0nv well0_n tap0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xwell0nt well0_n tap0_b in_n well0_n sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58

* tap 1
xt1pn n1_p tap1 g_p vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=44.64 ps=44.64
xt1pp n1_p tap1_b g_p n1_p sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=40 ad=58 as=58 pd=223.2 ps=223.2 $ 200 Ohm at ss -40 C and a 1.0 V common mode, beside about Ru/2 of ladder
xt1nn n1_n tap1 g_n vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=44.64 ps=44.64
xt1np n1_n tap1_b g_n n1_n sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=40 ad=58 as=58 pd=223.2 ps=223.2

* tap 2
xt2pn n2_p tap2 g_p vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=8.7 as=8.7 pd=33.48 ps=33.48
xt2pp n2_p tap2_b g_p n2_p sky130_fd_pr__pfet_01v8 w=150 l=0.15 nf=30 ad=43.5 as=43.5 pd=167.4 ps=167.4 $ 270 Ohm at ss -40 C and 1.0 V
xt2nn n2_n tap2 g_n vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=8.7 as=8.7 pd=33.48 ps=33.48
xt2np n2_n tap2_b g_n n2_n sky130_fd_pr__pfet_01v8 w=150 l=0.15 nf=30 ad=43.5 as=43.5 pd=167.4 ps=167.4

* tap 3
xt3pn n3_p tap3 g_p vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=44.64 ps=44.64
xt3pp n3_p tap3_b g_p n3_p sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=40 ad=58 as=58 pd=223.2 ps=223.2 $ as tap 1, since codes 4 to 7 were the slowest with 100 um
xt3nn n3_n tap3 g_n vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=44.64 ps=44.64
xt3np n3_n tap3_b g_n n3_n sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=40 ad=58 as=58 pd=223.2 ps=223.2

.ends ladder
