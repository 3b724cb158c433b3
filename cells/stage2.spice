* gainstep stage 2

.subckt stage2 vdd vss in_p in_n out_p out_n ntail_stage2 pbleed fine2

* input pair, 40 bias units per side, each side in its own p-well island
xpair_p out_p in_p src_p src_p sky130_fd_pr__nfet_01v8 w=576 l=0.5 nf=160 ad=167 as=167 pd=670 ps=670 $ 40 units of 14.4/0.5
xpair_n out_n in_n src_n src_n sky130_fd_pr__nfet_01v8 w=576 l=0.5 nf=160 ad=167 as=167 pd=670 ps=670 $ 40 units of 14.4/0.5

* tails
* 5 Ru under each tail unit, as in stage 1. Stage 2 gains near unity at code
* 31, so its sources swing with the full output and 8 Ru left the tails in
* triode at the negative peak with the stage outputs at 0.69 vdd.
* The units are 28/1, half the length of stage 1's, for a lower Vdsat. With
* fine2 = 0 the sources swing by 0.32 Vpp a side, and units of 28/2 met
* their saturation edge at the negative peak at 125 C.
xtail_pa src_p ntail_stage2 tail_p vss sky130_fd_pr__nfet_01v8 w=560 l=1 nf=80 ad=162 as=162 pd=650 ps=650 $ 20 tail units of 28/1
xtail_pb src_p ntail_stage2 tail_p vss sky130_fd_pr__nfet_01v8 w=560 l=1 nf=80 ad=162 as=162 pd=650 ps=650
xtail_na src_n ntail_stage2 tail_n vss sky130_fd_pr__nfet_01v8 w=560 l=1 nf=80 ad=162 as=162 pd=650 ps=650
xtail_nb src_n ntail_stage2 tail_n vss sky130_fd_pr__nfet_01v8 w=560 l=1 nf=80 ad=162 as=162 pd=650 ps=650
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

* Loads of RD2 = 1 Ru = R_rep/40, three strings of three units for matching.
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
xbleed_p out_p pbleed vdd vdd sky130_fd_pr__pfet_01v8 w=640 l=2 nf=40 ad=186 as=186 pd=700 ps=700
xbleed_n out_n pbleed vdd vdd sky130_fd_pr__pfet_01v8 w=640 l=2 nf=40 ad=186 as=186 pd=700 ps=700

* base degeneration, 2 Ru + (Ru/2 || 6 Ru)
xbase_1 src_p base_1 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xbase_2 base_1 base_2 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xbase_3 base_2 src_n vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xbase_4 base_2 src_n vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xbase_5 base_2 base_3 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xbase_6 base_3 base_4 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xbase_7 base_4 base_5 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xbase_8 base_5 base_6 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xbase_9 base_6 base_7 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xbase_10 base_7 src_n vss sky130_fd_pr__res_high_po w=1.41 l=3.2

* fine step, halves of 2 Ru + (Ru || 4 Ru/3)
xstep_p1 src_p step_p1 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xstep_p2 step_p1 step_p2 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xstep_p3 step_p2 step_p vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xstep_p4 step_p2 step_p3 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xstep_p5 step_p3 step_p vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xstep_p6 step_p3 step_p vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xstep_p7 step_p3 step_p vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xswitch step_p fine2 step_n vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=3 as=4.4 pd=20 ps=30 $ centre switch, sources sit near 0.5 V at 1.62 V
xstep_n7 step_n step_n3 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xstep_n6 step_n step_n3 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xstep_n5 step_n step_n3 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xstep_n4 step_n3 step_n2 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xstep_n3 step_n step_n2 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xstep_n2 step_n2 step_n1 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xstep_n1 step_n1 src_n vss sky130_fd_pr__res_high_po w=1.41 l=3.2

* Output pole against the source zero. Its size trades the peaking at fine2 = 0
* (code 24) against the bandwidth of codes 7 and 15. The extracted layout puts
* far less capacitance on the sources than the first estimate, so 4 x 4 um
* is enough where 11 x 10 um was needed on the schematic.
xcomp out_p out_n sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ about 0.04 pF

.ends stage2
