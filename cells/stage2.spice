* gainstep stage 2

.subckt stage2 vdd vss in_p in_n out_p out_n ntail_stage2 pbleed fine2

* input pair, 40 bias units per side, each side in its own p-well island
xpair_p out_p in_p src_p src_p sky130_fd_pr__nfet_01v8 w=576 l=0.5 nf=160 ad=167 as=167 pd=670 ps=670 $ 40 units of 14.4/0.5
xpair_n out_n in_n src_n src_n sky130_fd_pr__nfet_01v8 w=576 l=0.5 nf=160 ad=167 as=167 pd=670 ps=670 $ 40 units of 14.4/0.5
Cwell_p src_p vdd 380f $ estimated island to deep n-well junction, 1100 um2
Cwell_n src_n vdd 380f $ estimated island to deep n-well junction, 1100 um2

* tails
* 8 Ru under each tail unit drop 0.2 V at ss 125 C. The resistor rather than
* the channel then sets the tail noise, a thirteenth of a plain tail's noise
* power. With 10 Ru the tails near their saturation edge at the negative swing
* peak and HD3 at ss 125 C worsens.
xtail_p src_p ntail_stage2 tail_p vss sky130_fd_pr__nfet_01v8 w=560 l=2 nf=80 ad=162 as=162 pd=650 ps=650 $ 40 tail units, 0.8 mA
xtail_n src_n ntail_stage2 tail_n vss sky130_fd_pr__nfet_01v8 w=560 l=2 nf=80 ad=162 as=162 pd=650 ps=650
* source resistors, Ru/5 per side
xtail_rp1 tail_p vss vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xtail_rp2 tail_p vss vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xtail_rp3 tail_p vss vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xtail_rp4 tail_p vss vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xtail_rp5 tail_p vss vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xtail_rn1 tail_n vss vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xtail_rn2 tail_n vss vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xtail_rn3 tail_n vss vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xtail_rn4 tail_n vss vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xtail_rn5 tail_n vss vss sky130_fd_pr__res_high_po w=1.41 l=3.2

* Loads of RD2 = 1 Ru = R_rep/40. The tail and bleed noise currents reach the
* output through RD2 undivided, so stage 2 runs at twice the stage-1 current per RD.
xload_p vdd out_p vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xload_n vdd out_n vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xbleed_p out_p pbleed vdd vdd sky130_fd_pr__pfet_01v8 w=960 l=1.5 nf=80 ad=278 as=278 pd=1080 ps=1080 $ 40 bleed units of 24/1.5
xbleed_n out_n pbleed vdd vdd sky130_fd_pr__pfet_01v8 w=960 l=1.5 nf=80 ad=278 as=278 pd=1080 ps=1080 $ 40 bleed units of 24/1.5

* base degeneration, 2 Ru + Ru/2.5
* Plain tails shunt each source with about 16 Ru of output resistance and the
* resistor tails do not, so the base is 2.4 Ru in place of 2.5 Ru. This keeps
* the code-0 gain and the fine2 step of the plain-tail design.
xbase_1 src_p base_1 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xbase_2 base_1 base_2 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xbase_3 base_2 src_n vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xbase_4 base_2 src_n vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xbase_5 base_2 base_3 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xbase_6 base_3 src_n vss sky130_fd_pr__res_high_po w=1.41 l=3.2

* fine step, halves of 2 Ru + Ru/2
xstep_p1 src_p step_p1 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xstep_p2 step_p1 step_p2 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xstep_p3 step_p2 step_p vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xstep_p4 step_p2 step_p vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xswitch step_p fine2 step_n vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=3 as=4.4 pd=20 ps=30 $ centre switch, sources sit near 0.6 V at 1.62 V
xstep_n4 step_n step_n2 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xstep_n3 step_n step_n2 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xstep_n2 step_n2 step_n1 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xstep_n1 step_n1 src_n vss sky130_fd_pr__res_high_po w=1.41 l=3.2

* estimated wire loads
Cwire_out_p out_p vss 40f $ estimated wire load
Cwire_out_n out_n vss 40f $ estimated wire load
Cwire_src_p src_p vss 30f $ estimated wire load
Cwire_src_n src_n vss 30f $ estimated wire load
.ends stage2
