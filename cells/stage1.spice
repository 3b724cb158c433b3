* gainstep stage 1

.subckt stage1 vdd vss in_p in_n out_p out_n ntail_stage1 pbleed fine1_0 fine1_1 fine1_2

* input pair, 40 bias units per side, each side in its own p-well island
xpair_p out_p in_p src_p src_p sky130_fd_pr__nfet_01v8 w=576 l=0.5 nf=160 ad=167 as=167 pd=670 ps=670 $ 40 units of 14.4/0.5, same density as the bias core
xpair_n out_n in_n src_n src_n sky130_fd_pr__nfet_01v8 w=576 l=0.5 nf=160 ad=167 as=167 pd=670 ps=670 $ 40 units of 14.4/0.5, same density as the bias core

* tails
* Tail units of 28/2 keep their Vdsat near 0.16 V at ss 125 C with low
* resistors, so the tails stay in saturation at a 1.0 V input common mode.
* 5 Ru under each unit, rather than the channel, set the tail noise.
xtail_pa src_p ntail_stage1 tail_p vss sky130_fd_pr__nfet_01v8 w=560 l=2 nf=80 ad=162 as=162 pd=650 ps=650 $ 20 tail units of 28/2, two halves for the model's width bins
xtail_pb src_p ntail_stage1 tail_p vss sky130_fd_pr__nfet_01v8 w=560 l=2 nf=80 ad=162 as=162 pd=650 ps=650
xtail_na src_n ntail_stage1 tail_n vss sky130_fd_pr__nfet_01v8 w=560 l=2 nf=80 ad=162 as=162 pd=650 ps=650
xtail_nb src_n ntail_stage1 tail_n vss sky130_fd_pr__nfet_01v8 w=560 l=2 nf=80 ad=162 as=162 pd=650 ps=650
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

* Loads of RD1 = 1 Ru = R_rep/40, three strings of three units. A single unit
* set most of the input offset, because its mismatch acts on the whole load drop.
xload_pa1 vdd load_pa_1 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xload_pa2 load_pa_1 load_pa_2 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xload_pa3 load_pa_2 out_p vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xload_pb1 vdd load_pb_1 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xload_pb2 load_pb_1 load_pb_2 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xload_pb3 load_pb_2 out_p vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xload_pc1 vdd load_pc_1 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xload_pc2 load_pc_1 load_pc_2 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xload_pc3 load_pc_2 out_p vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xload_na1 vdd load_na_1 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xload_na2 load_na_1 load_na_2 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xload_na3 load_na_2 out_n vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xload_nb1 vdd load_nb_1 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xload_nb2 load_nb_1 load_nb_2 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xload_nb3 load_nb_2 out_n vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xload_nc1 vdd load_nc_1 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xload_nc2 load_nc_1 load_nc_2 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xload_nc3 load_nc_2 out_n vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xbleed_p out_p pbleed vdd vdd sky130_fd_pr__pfet_01v8 w=640 l=2 nf=40 ad=186 as=186 pd=700 ps=700 $ 40 bleed units of 16/2, low gm for noise, over 50 RD of output resistance
xbleed_n out_n pbleed vdd vdd sky130_fd_pr__pfet_01v8 w=640 l=2 nf=40 ad=186 as=186 pd=700 ps=700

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

* fine step 3, halves of (Ru + Ru/2) || 4 Ru (0.46 unit conductance)
xf2_p1 src_p f2_a vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xf2_p2 f2_a f2_p vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xf2_p3 f2_a f2_p vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xf2_p4 src_p f2_c vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xf2_p5 f2_c f2_d vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xf2_p6 f2_d f2_e vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xf2_p7 f2_e f2_p vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xsw2 f2_p fine1_2 f2_n vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=1.8 as=2.6 pd=14 ps=20 $ centre switch
xf2_n1 f2_b src_n vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xf2_n2 f2_n f2_b vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xf2_n3 f2_n f2_b vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xf2_n4 f2_f src_n vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xf2_n5 f2_g f2_f vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xf2_n6 f2_h f2_g vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xf2_n7 f2_n f2_h vss sky130_fd_pr__res_high_po w=1.41 l=3.2

.ends stage1
