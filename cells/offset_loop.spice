* gainstep output offset loop

.subckt offset_loop vdd vss out_p out_n s1_p s1_n s2_p s2_n nbias loop_ref oc_en test_inject pd
+ int_p int_n aux_p aux_n

* Every control gate has L = 0.25. An off device of L = 0.15 leaks about
* 0.4 uA a micron at ff, 125 C and 1.98 V, and four decades less at 0.25.
* At 0.5 the freeze on an overload came late at ff_cold.

* control complements
xinject_n inject_b test_inject vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinject_p inject_b test_inject vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd_n pd_b pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd_p pd_b pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58

* run = oc_en and not test_inject and not pd
xrun_n1 run_b oc_en run_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrun_n2 run_1 inject_b run_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrun_n3 run_2 pd_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrun_p1 run_b oc_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrun_p2 run_b inject_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrun_p3 run_b pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrun_in run run_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrun_ip run run_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58

* calm = no overload on either side
xcalm_n1 calm over_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcalm_n2 calm over_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcalm_p1 calm_1 over_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcalm_p2 calm over_n calm_1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold = not (run and calm), integrate its complement
xhold_n1 hold run hold_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_n2 hold_1 calm vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_p1 hold run vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_p2 hold calm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xintegrate_n integrate hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xintegrate_p integrate hold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58

* armed = oc_en and not test_inject
xarmed_n1 armed_b oc_en armed_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xarmed_n2 armed_1 inject_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xarmed_p1 armed_b oc_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xarmed_p2 armed_b inject_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xarmed_in armed armed_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xarmed_ip armed armed_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Reset the correction whenever the loop is off, but never in power-down,
* where the capacitors hold it for the wake-up. reset = not pd and not armed,
* the same as not pd and not run in every steady state. Taking armed in place
* of run keeps reset low at a wake, where run rises three gate delays after pd
* falls.
xreset_n1 reset pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_n2 reset armed vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_p1 reset_1 pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreset_p2 reset armed reset_1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreset_in reset_b reset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_ip reset_b reset vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS bias line, a quarter of a tail unit
xpbias_n pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=2 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ 5 uA at tt
xpbias_p pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ finger of the core mirror
xpbias_clamp pbias pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ every PMOS source of the loop off in power-down

* sense resistors
xsense_p1 out_p sense_p1 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xsense_p2 sense_p1 sense_p2 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xsense_p3 sense_p2 sense_p3 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xsense_p4 sense_p3 sense_p4 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xsense_p5 sense_p4 sense_p5 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xsense_p6 sense_p5 sense_p vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xsense_n1 out_n sense_n1 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xsense_n2 sense_n1 sense_n2 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xsense_n3 sense_n2 sense_n3 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xsense_n4 sense_n3 sense_n4 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xsense_n5 sense_n4 sense_n5 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xsense_n6 sense_n5 sense_n vss sky130_fd_pr__res_high_po w=1.41 l=3.2

* Freeze by opening the sense path and tying the gates together. Shorting the
* gates alone leaves a divider of the sense resistors and the switch, which
* passes part of an overload to the integrator.
xsense_switch_p sense_p integrate gate_p vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the outputs sit near 0.4 to 0.7 V, where the NMOS alone is on
xsense_switch_n sense_n integrate gate_n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_short gate_p hold gate_n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Keep a DC path to the frozen gates, so that they never float while the loop
* is off. About 220 kOhm a side lets through 0.1% of an overload.
xgate_hold_p1 sense_p gate_hold_p1 vss sky130_fd_pr__res_high_po w=0.35 l=50
xgate_hold_p2 gate_hold_p1 gate_hold_p2 vss sky130_fd_pr__res_high_po w=0.35 l=50
xgate_hold_p3 gate_hold_p2 gate_hold_p3 vss sky130_fd_pr__res_high_po w=0.35 l=50
xgate_hold_p4 gate_hold_p3 gate_p vss sky130_fd_pr__res_high_po w=0.35 l=50
xgate_hold_n1 sense_n gate_hold_n1 vss sky130_fd_pr__res_high_po w=0.35 l=50
xgate_hold_n2 gate_hold_n1 gate_hold_n2 vss sky130_fd_pr__res_high_po w=0.35 l=50
xgate_hold_n3 gate_hold_n2 gate_hold_n3 vss sky130_fd_pr__res_high_po w=0.35 l=50
xgate_hold_n4 gate_hold_n3 gate_n vss sky130_fd_pr__res_high_po w=0.35 l=50

* integrator pair
* PMOS because the outputs rest near 0.42 V at ss -40 C. The n-well on vdd
* raises the threshold where the source sits low (125 C), which keeps the
* pair out of triode with the integrator outputs near 0.9 V.
xintegrator_tail integrator_tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ about 1 uA, narrow-width effect included
xintegrator_p pair_n gate_p integrator_tail vdd sky130_fd_pr__pfet_01v8 w=400 l=1 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18 $ 400 um2 for 0.4 mV of offset
xintegrator_n pair_p gate_n integrator_tail vdd sky130_fd_pr__pfet_01v8 w=400 l=1 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18

* Part the pair's drains from the capacitors in power-down, and pull the
* drains to vss. The drain junctions to the n-well on vdd would otherwise lift
* both integrator outputs to vdd within 20 ms at 125 C and squeeze the held
* difference out. With the drains low each gate is held off by the
* integrator output above it. The NMOS halves lower the switch resistance at
* ff, which added to the loop's 1 MHz gain, and their leakage in power-down
* pulls the held common mode down, where the wake-up is quickest.
xpart_p pair_p pd int_p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpart_n pair_n pd int_n vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpart_np pair_p pd_b int_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpart_nn pair_n pd_b int_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpart_clamp_p pair_p pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long L, its off current would reach the integrator in normal mode
xpart_clamp_n pair_n pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* integrator loads, L = 40 as two devices in series so that they match
xload_pa int_p load_gate load_p vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_pb load_p load_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_na int_n load_gate load_n vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_nb load_n load_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* integrating capacitors, 13.5 pF differential
xintegrator_cap int_p int_n sky130_fd_pr__cap_mim_m3_1 w=54 l=56 $ sets the corner with the pair's gm
xintegrator_cm_p int_p vss sky130_fd_pr__cap_mim_m3_1 w=27 l=28 $ dominant pole of the common-mode loop
xintegrator_cm_n int_n vss sky130_fd_pr__cap_mim_m3_1 w=27 l=28

* The pair's gate-to-drain transcapacitance adds a right-half-plane zero near
* 10 MHz, which lifted the 1 MHz gain by 0.05 dB. Equal capacitors from each
* gate to the other output cancel it.
xcross_p gate_p int_p sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ 0.15 pF
xcross_n gate_n int_n sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

* correction reset
xreset_switch_n int_p reset int_n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreset_switch_p int_p reset_b int_n vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Common-mode control. The midpoint of the auxiliary degeneration follows the
* integrator's output common mode, and holding it at loop_ref (12/72 vdd)
* keeps the auxiliary tails saturated at every corner.
xcmfb_tail cmfb_tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=2 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ twice the integrator tail
xcmfb_sense vss aux_mid cmfb_tail cmfb_tail sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcmfb_ref load_gate loop_ref cmfb_tail cmfb_tail sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload_diode_a load_gate load_gate load_diode vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice a load
xload_diode_b load_diode load_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* auxiliary pair, split tails joined by 2 Ru
* L = 1 keeps the drains over 1 MOhm, so that they load the stage-1 outputs
* by less than 0.01 dB.
xaux_p s1_n aux_p aux_source_p aux_source_p sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ own p-well island
xaux_n s1_p aux_n aux_source_n aux_source_n sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xaux_tail_p aux_source_p nbias vss vss sky130_fd_pr__nfet_01v8 w=14 l=2 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 $ tail unit, 20 uA covers the range of +-26 mV
xaux_tail_n aux_source_n nbias vss vss sky130_fd_pr__nfet_01v8 w=14 l=2 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
xaux_degeneration_p aux_source_p aux_mid vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xaux_degeneration_n aux_source_n aux_mid vss sky130_fd_pr__res_high_po w=1.41 l=3.2
Cwell_aux_p aux_source_p vdd 15f $ estimated island to deep n-well junction, 45 um2
Cwell_aux_n aux_source_n vdd 15f $ estimated island to deep n-well junction, 45 um2

* return sources, which carry the tails' current back into the stage-1 outputs
xreturn_p s1_p pbias vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ four fingers of pbias, 20 uA
xreturn_n s1_n pbias vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

* window detector on the stage-2 outputs
* A side trips when it carries more than about 0.8 of both tails, which the
* 44 kOhm between the sources places at 0.32 to 0.6 V of differential output.
xwindow_tail_p window_source_p nbias vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ half a tail unit
xwindow_tail_n window_source_n nbias vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
xwindow_p window_p s2_p window_source_p vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xwindow_n window_n s2_n window_source_n vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xwindow_r1 window_source_p window_1 vss sky130_fd_pr__res_high_po w=0.35 l=10
xwindow_r2 window_1 window_2 vss sky130_fd_pr__res_high_po w=0.35 l=10
xwindow_r3 window_2 window_3 vss sky130_fd_pr__res_high_po w=0.35 l=10
xwindow_r4 window_3 window_source_n vss sky130_fd_pr__res_high_po w=0.35 l=10
xwindow_load_p window_p pbias vdd vdd sky130_fd_pr__pfet_01v8 w=31 l=2 nf=2 ad=4.495 as=8.99 pd=31.58 ps=63.16 $ threshold current
xwindow_load_n window_n pbias vdd vdd sky130_fd_pr__pfet_01v8 w=31 l=2 nf=2 ad=4.495 as=8.99 pd=31.58 ps=63.16
xover_p over_p window_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short L to switch from the 0.5 V low level at 1.62 V
xover_n over_n window_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xover_sink_p over_p nbias vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=2 ad=0.203 as=0.203 pd=1.98 ps=1.98
xover_sink_n over_n nbias vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=2 ad=0.203 as=0.203 pd=1.98 ps=1.98

* estimated wire loads
Cwire_int_p int_p vss 20f $ estimated wire load
Cwire_int_n int_n vss 20f $ estimated wire load
Cwire_gate_p gate_p vss 15f $ estimated wire load
Cwire_gate_n gate_n vss 15f $ estimated wire load
Cwire_sense_p out_p vss 10f $ estimated wire load, tap on the output route
Cwire_sense_n out_n vss 10f $ estimated wire load, tap on the output route
Cwire_s1_p s1_p vss 20f $ estimated wire load, route to the stage-1 outputs
Cwire_s1_n s1_n vss 20f $ estimated wire load, route to the stage-1 outputs
Cwire_s2_p s2_p vss 5f $ estimated wire load
Cwire_s2_n s2_n vss 5f $ estimated wire load
Cwire_aux_mid aux_mid vss 5f $ estimated wire load
.ends offset_loop
