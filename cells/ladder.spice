* gainstep ladder
.subckt ladder vdd vss in_p in_n g_p g_n tap0 tap1 tap2 tap3

* series arms, one unit per section
xrs1p in_p n1_p vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrs2p n1_p n2_p vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrs3p n2_p n3_p vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrs1n in_n n1_n vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrs2n n1_n n2_n vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrs3n n2_n n3_n vss sky130_fd_pr__res_high_po w=1.41 l=3.2

* Shunts are four units across the pair, so each side sees 2 Ru to a virtual
* ground and no common-mode current flows. Every tap sits at the input common mode.
xsh0a in_p sh0_1 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xsh0b sh0_1 sh0_2 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xsh0c sh0_2 sh0_3 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xsh0d sh0_3 in_n vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xsh1a n1_p sh1_1 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xsh1b sh1_1 sh1_2 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xsh1c sh1_2 sh1_3 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xsh1d sh1_3 n1_n vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xsh2a n2_p sh2_1 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xsh2b sh2_1 sh2_2 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xsh2c sh2_2 sh2_3 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xsh2d sh2_3 n2_n vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xsh3a n3_p sh3_1 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xsh3b sh3_1 sh3_2 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xsh3c sh3_2 sh3_3 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xsh3d sh3_3 n3_n vss sky130_fd_pr__res_high_po w=1.41 l=3.2

* termination
xtm3a n3_p tm3_1 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xtm3b tm3_1 tm3_2 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xtm3c tm3_2 tm3_3 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xtm3d tm3_3 n3_n vss sky130_fd_pr__res_high_po w=1.41 l=3.2

* control inverters
xi0n tap0_b tap0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xi0p tap0_b tap0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58 $ drives 0.4 pF of switch gate in about 1 ns
xi1n tap1_b tap1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xi1p tap1_b tap1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
xi2n tap2_b tap2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xi2p tap2_b tap2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
xi3n tap3_b tap3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xi3p tap3_b tap3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58

* Tap switches. Each PMOS sits in its own n-well tied to its tap. With the well at
* vdd, a 1.0 V common mode at 1.62 V and ss -40 C leaves both devices below
* threshold, and the tied well alone brings the PMOS back on.

* tap 0
xt0pn in_p tap0 g_p vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=30 ad=17.4 as=17.4 pd=77.4 ps=77.4 $ helps at tt and ff, off at ss -40 C
xt0pp in_p tap0_b g_p in_p sky130_fd_pr__pfet_01v8 w=300 l=0.15 nf=200 ad=87 as=87 pd=416 ps=416 $ under 150 Ohm at ss -40 C, 1.62 V, 1.0 V common mode
xt0nn in_n tap0 g_n vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=30 ad=17.4 as=17.4 pd=77.4 ps=77.4
xt0np in_n tap0_b g_n in_n sky130_fd_pr__pfet_01v8 w=300 l=0.15 nf=200 ad=87 as=87 pd=416 ps=416

* tap 1
xt1pn n1_p tap1 g_p vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=10 ad=5.8 as=5.8 pd=25.8 ps=25.8
xt1pp n1_p tap1_b g_p n1_p sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=66 ad=29 as=29 pd=138 ps=138 $ a third of tap 0, behind 0.5 kOhm of ladder
xt1nn n1_n tap1 g_n vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=10 ad=5.8 as=5.8 pd=25.8 ps=25.8
xt1np n1_n tap1_b g_n n1_n sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=66 ad=29 as=29 pd=138 ps=138

* tap 2
xt2pn n2_p tap2 g_p vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=10 ad=5.8 as=5.8 pd=25.8 ps=25.8
xt2pp n2_p tap2_b g_p n2_p sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=66 ad=29 as=29 pd=138 ps=138
xt2nn n2_n tap2 g_n vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=10 ad=5.8 as=5.8 pd=25.8 ps=25.8
xt2np n2_n tap2_b g_n n2_n sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=66 ad=29 as=29 pd=138 ps=138

* tap 3
xt3pn n3_p tap3 g_p vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=10 ad=5.8 as=5.8 pd=25.8 ps=25.8
xt3pp n3_p tap3_b g_p n3_p sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=66 ad=29 as=29 pd=138 ps=138
xt3nn n3_n tap3 g_n vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=10 ad=5.8 as=5.8 pd=25.8 ps=25.8
xt3np n3_n tap3_b g_n n3_n sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=66 ad=29 as=29 pd=138 ps=138

* estimated wire load, with the switch n-wells on the pin and tap nets
Cwire_g_p g_p vss 30f
Cwire_g_n g_n vss 30f
Cwire_in_p in_p vss 40f
Cwire_in_n in_n vss 40f
Cwire_n1_p n1_p vss 20f
Cwire_n1_n n1_n vss 20f
Cwire_n2_p n2_p vss 20f
Cwire_n2_n n2_n vss 20f
Cwire_n3_p n3_p vss 20f
Cwire_n3_n n3_n vss 20f
.ends ladder
