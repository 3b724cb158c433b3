* gainstep bias

.subckt bias vdd vss nbias ntail_stage1 ntail_stage2 pbleed_ota pbleed_rep loop_ref pd

* beta multiplier, K = 4
xcore_narrow core_n core_n vss vss sky130_fd_pr__nfet_01v8 w=14.4 l=0.5 nf=4 ad=2.088 as=3.132 pd=15.56 ps=23.34 $ one input-pair unit
xcore_wide core_p core_n core_rb core_rb sky130_fd_pr__nfet_01v8 w=57.6 l=0.5 nf=16 ad=8.352 as=9.396 pd=62.24 ps=70.02 $ four units, body on its source in an isolated p-well
Cwell_core core_rb vdd 55f $ estimated island to deep n-well junction, 160 um2
xcore_pdiode core_p core_p vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ long L for output resistance, wide for headroom at 1.62 V
xcore_pmirror core_n core_p vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

* power-down inverter
xpd_invn pd_b pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
xpd_invp pd_b pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=2.58 ps=2.58 $ l=0.15 leaked 0.37 uA at ff 125 C

* Park the core at zero current, core_p at vdd and core_n at vss, which is
* the state that the start-up branch leaves from when pd falls.
xpd_core_p core_p pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ l=0.5 keeps its leakage out of the core at 125 C
xpd_core_n core_n pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=1.58 ps=1.58

* RB = 3 Ru + Ru/3 for 20 uA per unit at tt, where 4 Ru gave 16.6 uA
xrb1 core_rb rb_1 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrb2 rb_1 rb_2 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrb3 rb_2 rb_3 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrb4 rb_3 vss vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrb5 rb_3 vss vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrb6 rb_3 vss vss sky130_fd_pr__res_high_po w=1.41 l=3.2

* start-up
xstart_pullup start_sense pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ about 1 uA, off in power-down
xstart_sense start_sense core_n vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.5 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ one finger of the unit, outpulls the pull-up once the core runs
xstart_inject start_drain start_sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd_start start_sense pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ holds the injector off while the core is parked

* Sense the start-up current across a copy of RB, so that V(core_p) - V(start_drain)
* over V(core_rb) is its ratio to the core current at any corner.
xstart_r1 core_p start_1 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xstart_r2 start_1 start_2 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xstart_r3 start_2 start_3 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xstart_r4 start_3 start_drain vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xstart_r5 start_3 start_drain vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xstart_r6 start_3 start_drain vss sky130_fd_pr__res_high_po w=1.41 l=3.2

* tail reference
xnbias_source nbias core_p vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xnbias_diode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=14 l=2 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 $ tail unit

* stage-1 tail reference, one tail unit over 5 Ru
xntail_stage1_source ntail_stage1 core_p vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xntail_stage1_diode ntail_stage1 ntail_stage1 ntail_stage1_r vss sky130_fd_pr__nfet_01v8 w=28 l=2 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74 $ tail unit
xntail_stage1_r1 ntail_stage1_r ntail_stage1_r_1 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xntail_stage1_r2 ntail_stage1_r_1 ntail_stage1_r_2 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xntail_stage1_r3 ntail_stage1_r_2 ntail_stage1_r_3 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xntail_stage1_r4 ntail_stage1_r_3 ntail_stage1_r_4 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xntail_stage1_r5 ntail_stage1_r_4 vss vss sky130_fd_pr__res_high_po w=1.41 l=3.2
* The resistor under the diode leaves this line at high impedance. Without a
* bypass, HD3 at ss 125 C is about 0.6 dB worse.
xntail_stage1_bypass ntail_stage1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ about 1.8 pF

* stage-2 tail reference, one tail unit over 5 Ru
xntail_stage2_source ntail_stage2 core_p vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xntail_stage2_diode ntail_stage2 ntail_stage2 ntail_stage2_r vss sky130_fd_pr__nfet_01v8 w=28 l=1 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74 $ stage-2 tail unit, 28/1
xntail_stage2_r1 ntail_stage2_r ntail_stage2_r_1 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xntail_stage2_r2 ntail_stage2_r_1 ntail_stage2_r_2 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xntail_stage2_r3 ntail_stage2_r_2 ntail_stage2_r_3 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xntail_stage2_r4 ntail_stage2_r_3 ntail_stage2_r_4 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xntail_stage2_r5 ntail_stage2_r_4 vss vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xntail_stage2_bypass ntail_stage2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ about 1.8 pF

* Divider, 72 Ru: rep_ref = 50/72 vdd, rep_gate = 47/72 vdd, loop_ref = 12/72
* vdd. The stage outputs sit at 0.69 vdd, because at 0.78 vdd the bleeds
* neared triode at the swing peaks and set HD3 at 125 C.
* The divider is cut at vdd rather than at vss, so that in power-down every
* tap, loop_ref included, rests at vss with the other bias lines.
xpd_divider divider_top pd vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.25 nf=40 ad=58 as=58 pd=223.2 ps=223.2 $ l=0.15 leaked 5.4 uA at ff 125 C, w=200 keeps rep_ref within 0.6 mV
xdivider1 divider_top divider_1 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xdivider2 divider_1 divider_2 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xdivider3 divider_2 divider_3 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xdivider4 divider_3 divider_4 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xdivider5 divider_4 divider_5 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xdivider6 divider_5 divider_6 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xdivider7 divider_6 divider_7 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xdivider8 divider_7 divider_8 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xdivider9 divider_8 divider_9 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xdivider10 divider_9 divider_10 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xdivider11 divider_10 divider_11 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xdivider12 divider_11 divider_12 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xdivider13 divider_12 divider_13 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xdivider14 divider_13 divider_14 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xdivider15 divider_14 divider_15 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xdivider16 divider_15 divider_16 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xdivider17 divider_16 divider_17 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xdivider18 divider_17 divider_18 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xdivider19 divider_18 divider_19 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xdivider20 divider_19 divider_20 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xdivider21 divider_20 divider_21 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xdivider22 divider_21 rep_ref vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xdivider23 rep_ref divider_23 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xdivider24 divider_23 divider_24 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xdivider25 divider_24 rep_gate vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xdivider26 rep_gate divider_26 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xdivider27 divider_26 divider_27 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xdivider28 divider_27 divider_28 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xdivider29 divider_28 divider_29 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xdivider30 divider_29 divider_30 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xdivider31 divider_30 divider_31 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xdivider32 divider_31 divider_32 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xdivider33 divider_32 divider_33 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xdivider34 divider_33 divider_34 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xdivider35 divider_34 divider_35 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xdivider36 divider_35 divider_36 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xdivider37 divider_36 divider_37 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xdivider38 divider_37 divider_38 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xdivider39 divider_38 divider_39 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xdivider40 divider_39 divider_40 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xdivider41 divider_40 divider_41 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xdivider42 divider_41 divider_42 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xdivider43 divider_42 divider_43 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xdivider44 divider_43 divider_44 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xdivider45 divider_44 divider_45 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xdivider46 divider_45 divider_46 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xdivider47 divider_46 divider_47 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xdivider48 divider_47 divider_48 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xdivider49 divider_48 divider_49 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xdivider50 divider_49 divider_50 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xdivider51 divider_50 divider_51 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xdivider52 divider_51 divider_52 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xdivider53 divider_52 divider_53 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xdivider54 divider_53 divider_54 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xdivider55 divider_54 divider_55 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xdivider56 divider_55 divider_56 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xdivider57 divider_56 divider_57 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xdivider58 divider_57 divider_58 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xdivider59 divider_58 divider_59 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xdivider60 divider_59 loop_ref vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xdivider61 loop_ref divider_61 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xdivider62 divider_61 divider_62 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xdivider63 divider_62 divider_63 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xdivider64 divider_63 divider_64 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xdivider65 divider_64 divider_65 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xdivider66 divider_65 divider_66 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xdivider67 divider_66 divider_67 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xdivider68 divider_67 divider_68 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xdivider69 divider_68 divider_69 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xdivider70 divider_69 divider_70 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xdivider71 divider_70 divider_71 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xdivider72 divider_71 vss vss sky130_fd_pr__res_high_po w=1.41 l=3.2

* load replica, R_rep = 40 Ru
xrep_tail rep_source ntail_stage1 rep_tail vss sky130_fd_pr__nfet_01v8 w=28 l=2 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74 $ stage-1 tail unit with its 5 Ru
xrep_tail_r1 rep_tail rep_tail_1 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrep_tail_r2 rep_tail_1 rep_tail_2 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrep_tail_r3 rep_tail_2 rep_tail_3 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrep_tail_r4 rep_tail_3 rep_tail_4 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrep_tail_r5 rep_tail_4 vss vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrep_pair rep_drain rep_gate rep_source rep_source sky130_fd_pr__nfet_01v8 w=14.4 l=0.5 nf=4 ad=2.088 as=3.132 pd=15.56 ps=23.34 $ input-pair unit, isolated p-well
Cwell_rep rep_source vdd 21f $ estimated island to deep n-well junction, 61 um2
xrep_bleed rep_drain pbleed_rep vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=1 ad=4.64 as=4.64 pd=16.58 ps=16.58 $ bleed unit, Vdsat 0.24 V at ss 125 C with low resistors
xrep_load1 vdd rep_load_1 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrep_load2 rep_load_1 rep_load_2 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrep_load3 rep_load_2 rep_load_3 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrep_load4 rep_load_3 rep_load_4 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrep_load5 rep_load_4 rep_load_5 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrep_load6 rep_load_5 rep_load_6 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrep_load7 rep_load_6 rep_load_7 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrep_load8 rep_load_7 rep_load_8 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrep_load9 rep_load_8 rep_load_9 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrep_load10 rep_load_9 rep_load_10 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrep_load11 rep_load_10 rep_load_11 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrep_load12 rep_load_11 rep_load_12 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrep_load13 rep_load_12 rep_load_13 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrep_load14 rep_load_13 rep_load_14 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrep_load15 rep_load_14 rep_load_15 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrep_load16 rep_load_15 rep_load_16 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrep_load17 rep_load_16 rep_load_17 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrep_load18 rep_load_17 rep_load_18 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrep_load19 rep_load_18 rep_load_19 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrep_load20 rep_load_19 rep_load_20 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrep_load21 rep_load_20 rep_load_21 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrep_load22 rep_load_21 rep_load_22 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrep_load23 rep_load_22 rep_load_23 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrep_load24 rep_load_23 rep_load_24 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrep_load25 rep_load_24 rep_load_25 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrep_load26 rep_load_25 rep_load_26 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrep_load27 rep_load_26 rep_load_27 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrep_load28 rep_load_27 rep_load_28 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrep_load29 rep_load_28 rep_load_29 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrep_load30 rep_load_29 rep_load_30 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrep_load31 rep_load_30 rep_load_31 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrep_load32 rep_load_31 rep_load_32 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrep_load33 rep_load_32 rep_load_33 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrep_load34 rep_load_33 rep_load_34 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrep_load35 rep_load_34 rep_load_35 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrep_load36 rep_load_35 rep_load_36 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrep_load37 rep_load_36 rep_load_37 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrep_load38 rep_load_37 rep_load_38 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrep_load39 rep_load_38 rep_load_39 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrep_load40 rep_load_39 rep_drain vss sky130_fd_pr__res_high_po w=1.41 l=3.2

* replica amplifier, folded cascode with its cascode gates on vss
xota_tail ota_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ one finger of the tail unit, 10 uA
xota_inp ota_fold_p rep_drain ota_tail vss sky130_fd_pr__nfet_01v8 w=14.4 l=0.5 nf=4 ad=2.088 as=3.132 pd=15.56 ps=23.34
xota_inn ota_fold_n rep_ref ota_tail vss sky130_fd_pr__nfet_01v8 w=14.4 l=0.5 nf=4 ad=2.088 as=3.132 pd=15.56 ps=23.34
xota_top_p ota_fold_p core_p vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ 20 uA from the core mirror
xota_top_n ota_fold_n core_p vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xota_casc_p ota_mirror vss ota_fold_p vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xota_casc_n pbleed_ota vss ota_fold_n vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xota_diode ota_mirror ota_mirror vss vss sky130_fd_pr__nfet_01v8 w=14 l=2 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
xota_sink pbleed_ota ota_mirror vss vss sky130_fd_pr__nfet_01v8 w=14 l=2 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16

* power-down clamps on the bias lines
xpd_nbias nbias pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58 $ discharges about 9 pF of follower sink gates in under 10 ns
xpd_ntail_stage1 ntail_stage1 pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xpd_ntail_stage2 ntail_stage2 pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xpd_pbleed pbleed_ota pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58 $ bleeds off, about 25 pF of gates in 0.1 to 0.15 us

* The bleed gates of both stages (about 22 pF) add to this capacitor at the
* dominant pole. Without them the loop keeps only about 56 degrees of margin.
xota_comp pbleed_ota vdd sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ about 3.2 pF

* estimated wire loads
Cwire_pbleed_rep pbleed_rep vss 50f $ estimated wire load
Cwire_nbias nbias vss 50f $ estimated wire load
Cwire_ntail_stage1 ntail_stage1 vss 50f $ estimated wire load
Cwire_ntail_stage2 ntail_stage2 vss 50f $ estimated wire load
Cwire_rep_drain rep_drain vss 10f $ estimated wire load
.ends bias
