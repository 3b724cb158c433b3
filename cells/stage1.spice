* gainstep stage 1

.subckt stage1 vdd vss in_p in_n out_p out_n nbias pbleed fine1_0 fine1_1 fine1_2

* input pair, 40 bias units per side, each side in its own p-well island
xpair_p out_p in_p src_p src_p sky130_fd_pr__nfet_01v8 w=576 l=0.5 nf=160 ad=167 as=167 pd=670 ps=670 $ 40 units of 14.4/0.5, same density as the bias core
xpair_n out_n in_n src_n src_n sky130_fd_pr__nfet_01v8 w=576 l=0.5 nf=160 ad=167 as=167 pd=670 ps=670 $ 40 units of 14.4/0.5, same density as the bias core
Cwell_p src_p vdd 380f $ estimated island to deep n-well junction, 1100 um2
Cwell_n src_n vdd 380f $ estimated island to deep n-well junction, 1100 um2

* tails
xtail_p src_p nbias vss vss sky130_fd_pr__nfet_01v8 w=560 l=2 nf=80 ad=162 as=162 pd=650 ps=650 $ 40 tail units, 0.8 mA
xtail_n src_n nbias vss vss sky130_fd_pr__nfet_01v8 w=560 l=2 nf=80 ad=162 as=162 pd=650 ps=650 $ 40 tail units, 0.8 mA

* loads, RD1 = R_rep/40
xload_p vdd out_p vss sky130_fd_pr__res_high_po w=1.41 l=3.2 $ 1 Ru
xload_n vdd out_n vss sky130_fd_pr__res_high_po w=1.41 l=3.2 $ 1 Ru
xbleed_p out_p pbleed vdd vdd sky130_fd_pr__pfet_01v8 w=640 l=1 nf=80 ad=186 as=186 pd=720 ps=720 $ 40 bleed units of 16/1, Vdsat under 0.2 V at ss 125 C
xbleed_n out_n pbleed vdd vdd sky130_fd_pr__pfet_01v8 w=640 l=1 nf=80 ad=186 as=186 pd=720 ps=720 $ 40 bleed units of 16/1

* base degeneration, Ru || Ru || 2 Ru (2.5 unit conductances)
xbase_a src_p src_n vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xbase_b src_p src_n vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xbase_c src_p base_mid vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xbase_d base_mid src_n vss sky130_fd_pr__res_high_po w=1.41 l=3.2

* fine step 1, halves of Ru + Ru/2 (1/3 unit conductance)
xf0_p1 src_p f0_a vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xf0_p2 f0_a f0_p vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xf0_p3 f0_a f0_p vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xsw0 f0_p fine1_0 f0_n vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=1.8 as=2.6 pd=14 ps=20 $ centre switch, under 2% of the branch at 1.62 V
xf0_n1 f0_b src_n vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xf0_n2 f0_n f0_b vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xf0_n3 f0_n f0_b vss sky130_fd_pr__res_high_po w=1.41 l=3.2

* fine step 2, halves of Ru + Ru/4 (0.4 unit conductance)
xf1_p1 src_p f1_a vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xf1_p2 f1_a f1_p vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xf1_p3 f1_a f1_p vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xf1_p4 f1_a f1_p vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xf1_p5 f1_a f1_p vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xsw1 f1_p fine1_1 f1_n vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=1.8 as=2.6 pd=14 ps=20 $ centre switch
xf1_n1 f1_b src_n vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xf1_n2 f1_n f1_b vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xf1_n3 f1_n f1_b vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xf1_n4 f1_n f1_b vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xf1_n5 f1_n f1_b vss sky130_fd_pr__res_high_po w=1.41 l=3.2

* fine step 3, halves of Ru (0.5 unit conductance)
xf2_p1 src_p f2_p vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xsw2 f2_p fine1_2 f2_n vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=1.8 as=2.6 pd=14 ps=20 $ centre switch
xf2_n1 f2_n src_n vss sky130_fd_pr__res_high_po w=1.41 l=3.2

* estimated wire loads
Cwire_out_p out_p vss 40f $ estimated wire load
Cwire_out_n out_n vss 40f $ estimated wire load
Cwire_src_p src_p vss 30f $ estimated wire load
Cwire_src_n src_n vss 30f $ estimated wire load
Cwire_in_p in_p vss 20f $ estimated wire load
Cwire_in_n in_n vss 20f $ estimated wire load
.ends stage1
