* gainstep stage 1

.subckt stage1 vdd vss in_p in_n out_p out_n ntail_stage1 pbleed fine1_0 fine1_1 fine1_2

* input pair, 40 bias units per side, each side in its own p-well island
xpair_p out_p in_p src_p src_p sky130_fd_pr__nfet_01v8 w=576 l=0.5 nf=160 ad=167 as=167 pd=670 ps=670 $ 40 units of 14.4/0.5, same density as the bias core
xpair_n out_n in_n src_n src_n sky130_fd_pr__nfet_01v8 w=576 l=0.5 nf=160 ad=167 as=167 pd=670 ps=670 $ 40 units of 14.4/0.5, same density as the bias core
Cwell_p src_p vdd 380f $ estimated island to deep n-well junction, 1100 um2
Cwell_n src_n vdd 380f $ estimated island to deep n-well junction, 1100 um2

* tails
* 5 Ru under each tail unit drop 0.13 V at ss 125 C and cut the tail noise
* power to a seventh. More would take the replica tail, whose pair gate sits
* at 0.61 vdd, out of saturation at ss 125 C, where it keeps only 40 mV now.
xtail_p src_p ntail_stage1 tail_p vss sky130_fd_pr__nfet_01v8 w=560 l=2 nf=80 ad=162 as=162 pd=650 ps=650 $ 40 tail units, 0.8 mA
xtail_n src_n ntail_stage1 tail_n vss sky130_fd_pr__nfet_01v8 w=560 l=2 nf=80 ad=162 as=162 pd=650 ps=650
* source resistors, Ru/8 per side
xtail_rp1 tail_p vss vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xtail_rp2 tail_p vss vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xtail_rp3 tail_p vss vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xtail_rp4 tail_p vss vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xtail_rp5 tail_p vss vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xtail_rp6 tail_p vss vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xtail_rp7 tail_p vss vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xtail_rp8 tail_p vss vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xtail_rn1 tail_n vss vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xtail_rn2 tail_n vss vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xtail_rn3 tail_n vss vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xtail_rn4 tail_n vss vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xtail_rn5 tail_n vss vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xtail_rn6 tail_n vss vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xtail_rn7 tail_n vss vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xtail_rn8 tail_n vss vss sky130_fd_pr__res_high_po w=1.41 l=3.2

* loads, RD1 = R_rep/40
xload_p vdd out_p vss sky130_fd_pr__res_high_po w=1.41 l=3.2 $ 1 Ru
xload_n vdd out_n vss sky130_fd_pr__res_high_po w=1.41 l=3.2 $ 1 Ru
xbleed_p out_p pbleed vdd vdd sky130_fd_pr__pfet_01v8 w=960 l=1.5 nf=80 ad=278 as=278 pd=1080 ps=1080 $ 40 bleed units of 24/1.5, Vdsat under 0.2 V at ss 125 C, long for HD3 there
xbleed_n out_n pbleed vdd vdd sky130_fd_pr__pfet_01v8 w=960 l=1.5 nf=80 ad=278 as=278 pd=1080 ps=1080 $ 40 bleed units of 24/1.5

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
