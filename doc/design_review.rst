Design review
=============

The gainstep architecture was reviewed before any circuit was drawn, by reading the specification and the architecture and working concrete cases through them. A second review of the architecture added the cases S1 to S4. Case N1 was not found by a review but in the first simulations of the whole chain, and it changed the architecture. Each case that held is listed below with the fix that was made and the row, run or planted fault that covers it. Severity is serious where a row of the specification would be missed on every die, and moderate where a row would be missed at some corners or where a fault would pass unseen.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A bias unit of 2.5/0.5 runs near an inversion coefficient of 10 at tt, so the constant-gm loop settles near 35 uA a unit and the chain draws 14 to 15 mW.
     - serious
     - Unit of 14.4/0.5 in four fingers, about 20 uA at tt. RB is built from the resistor unit Ru and sized in simulation.
     - power row at tt, and the bias-core check that every bench makes before it prints a figure.
   * - R2
     - With grounded bodies the beta multiplier fixes n·gm·RB and every stage gains gm·RD/(1+n·gm·Rs), so code 31 falls near 8.6 dB and moves with process.
     - serious
     - The RB device, both input pairs and the followers have their bodies tied to their sources, each side in its own p-well island over deep n-well.
     - gain31_spread at every corner, the chain rows, and later the LVS of the drawn stage 1.
   * - R3
     - The constant-gm current makes every load drop vary 0.57 to 1.79 times over corners and crossings, so no fixed drop gives both linearity cold and headroom hot.
     - serious
     - Each load is a res_high_po resistor with a PMOS bleed source beside it, and a replica loop in the bias holds every stage output at 0.78·vdd.
     - hd3 at ss_cold, chain at ss_hot, stability at every corner, and the crossing runs.
   * - R4
     - At ss_cold, 1.62 V and a 0.9 V input common mode the stage-1 sources sit at 0.05 to 0.15 V and the tails leave saturation.
     - serious
     - Input common mode 1.1 V ± 0.1 V, test common mode 0.61·vdd, body-tied pairs, tails of L = 2 um sized for Vdsat near 0.14 V at tt.
     - chain and testmode at ss_cold, and a crossing run at 1.0 V common mode.
   * - R5
     - The noise budget left out flicker noise of the pair and the tails, which pushes ss_hot above 9 nV/rtHz.
     - serious
     - Pair area of 288 um2 a side, tails at L = 2 um, bleed sources at L = 1 um.
     - noise row at every corner.
   * - R6
     - A start-up branch that never turns off passes the settle time while every gm is 5% high, and a dead core prints a passing power figure.
     - serious
     - startup gives no value unless the start-up branch carries under 1% of the core current and the core runs, and every bench prints nothing while V(core_rb) is below a quarter of its typical value.
     - startup row at -40 and 125 C, and the start-up fault.
   * - R7
     - A large injection compresses the code-31 gain and the test common mode differs from the normal one, which together reach 0.33 dB.
     - moderate
     - Short, +inject and -inject operating points, gain from the difference of the two injections, small injection ratio.
     - testmode row at every corner.
   * - R8
     - A tap TG pair crossed to the opposite gates inverts codes 16 to 23 while every magnitude stays right.
     - moderate
     - The chain keeps the complex gain and counts a step only when both codes lie within ±10 degrees of code 31. testmode fails a negative gain.
     - function and function_typical, and the crossed-tap fault.
   * - R9
     - Gains taken from the source instead of the pins differ by the 0.35 to 0.51 dB lost in the 50 ohm source.
     - moderate
     - Every gain and input-referred figure is referred to V(in_p) - V(in_n) at the pins in the same run.
     - chain, testmode, noise31, ac31 and spread31, which each measure the pin voltage.
   * - S1
     - No row checked the absolute gain. Load resistors one unit count low would move code 0 and code 31 by about -2 dB while every span, step, spread and test-mode row still passes.
     - serious
     - The chain bench prints the gains at code 0 and 31 and their distance from -9.25 and +14 dB, and the project row gain_nominal holds that distance to 0.3 dB at tt.
     - gain_nominal at tt.
   * - S2
     - The bleed sources cannot give 50·RD of output resistance with 0.36 V across them and a Vdsat under 0.2 V at ss 125 C without a large drain capacitance.
     - moderate
     - Fixed with F7 below. With the stage outputs at 0.69 vdd the bleeds have 0.50 V across them, and units of 16/2 give 165·RD at tt and 58·RD at ss_hot, 49·RD at the ss, 125 C, low-resistor crossing.
     - gain31_spread at every corner, and the note on the bleed output resistance, which closes the item.
   * - S3
     - Tail and bleed headroom is worst at ss, 125 C, 1.62 V with low resistors and 1.0 V common mode, a point that no corner reaches.
     - moderate
     - Fixed with F3 below. At that point and a 1.0 V common mode the stage-1 tails now keep 51 mV above their edge and the bleeds 0.25 V, and HD3 at code 31 is -55.7 dBc in a hand-run deck (schematic).
     - hd3_common_mode at every corner (1.0 and 1.2 V), and the crossings table.
   * - S4
     - The stage-1 input devices have their bodies on their own sources, so one shared p-well for the common-centroid pair would short the degeneration or unbalance the pair.
     - serious
     - Each side of the pair is drawn in its own p-well island inside one deep n-well, as two interleaved combs. The extracted islands carry 103 and 110 fF to vdd.
     - drc and lvs of the drawn stage 1 (signoff/stage1.toml).
   * - N1
     - Each stage side has its own tail, so the noise current of every tail and bleed source reaches the output through RD undivided. Noise at code 31 came to 10.5 nV/rtHz at tt with the planned stage 2 and 11.1 nV/rtHz at ss_hot with stage 2 doubled.
     - serious
     - Stage 2 carries 40 units per side with RD2 = 1 Ru. Every tail has a res_high_po source resistor (5 Ru a unit, first 8 Ru in stage 2) and each stage takes its tail gate from its own reference line in the bias block. The bleed units were 24/1.5 and are now 16/2.
     - noise row at every corner, and hd3 and hd3_common_mode for the tail headroom.

Review of the first circuit
---------------------------

The first circuit's netlists, benches and sign-off runs were reviewed in turn, and nine cases F1 to F9 followed. Case N2 was found while they were repaired. Each "before" figure comes from signoff sim on the first circuit's netlists (schematic), each "after" figure from signoff sim on the repaired circuit with stage 1 extracted from its layout and the other blocks as schematics, unless the row names a hand-run deck. The design notes in doc/notes give the runs behind each fix.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Each load was a single unit, whose mismatch acts on the whole load drop. Offset sigma 2.24 mV at tt (30 samples) against the 2 mV stretch row.
     - serious
     - Every load is three strings of three units. Offset sigma 1.32 mV (30 samples) and 1.42 mV (100 samples). A perturbation run lists the loads and tail resistors as the main terms (note on offset contributors). The 1 mV aim is not reached.
     - offset row (stretch), and steps_mismatch on 10 samples.
   * - F2
     - The fine branches were about 3% too strong, so the coarse steps read 0.585 to 0.63 dB. Worst step 0.165 dB from 0.75 dB, at ff_cold.
     - serious
     - Stage-1 step 3 and both stage-2 branches re-ratioed from whole units, a little strong at tt because the fine gain weakens at slow and hot corners. Worst step 0.076 dB from 0.75 dB over the four locked corners and 0.134 dB at the project's ss_hot_low corner, 0.13 dB over 10 mismatch samples.
     - step_accuracy (0.15 dB, every corner), steps_mismatch and monotonic_mismatch (10 samples).
   * - F3
     - The bleeds neared triode at the swing peak and set HD3 at 125 C. -46.9 dBc at ss_hot, -46.0 dBc there at a 1.0 V common mode, -44.75 dBc at the ss, 125 C, low-resistor crossing.
     - serious
     - Stage outputs at 0.69 vdd, tail units of 28/2, stage-2 tails on 5 Ru a unit. -56.5 dBc at ss_hot, and -54.7 dBc at the crossing, now the project's ss_hot_low corner (-55.3 and -54.2 dBc at 1.0 and 1.2 V).
     - hd3 and hd3_common_mode at every corner, ss_hot_low included, and the crossings table.
   * - F4
     - The start-up bench timed the core alone and printed 1.00 us, the end of the supply ramp. The first circuit's outputs settled at 4.51 us at ss_cold and -40 C.
     - serious
     - The figure is the latest settling of the core, the bleed gate line, both tail lines and both stage common modes, with no figure off the operating point. 5.05 us worst. The replica_open fault gives no figure at any corner.
     - startup row at -40 and 125 C, and the replica_open and startup_open faults.
   * - F5
     - The test common mode of 17/28 vdd left the stage-1 tails at their edge. Test-mode error 0.158 dB at ss_hot.
     - serious
     - Short at 18/28 vdd and the replica gate at 47/72 vdd, 91 mV of tail headroom at the ss, 125 C, low-resistor crossing (hand-run deck). Test-mode error 0.032 dB worst, 0.106 dB over 10 mismatch samples.
     - testmode at every corner, testmode_mismatch (10 samples), and the crossings table.
   * - F6
     - Noise had 10% margin before the repairs and extraction, 8.07 nV/rtHz at ss_hot.
     - moderate
     - Contributors listed (note on noise contributors). 7.91 nV/rtHz at ss_hot with stage 1 extracted, 12% margin.
     - noise row at every corner.
   * - F7
     - The bleeds gave 37·RD of output resistance at tt and 19·RD at ss_hot against 50·RD.
     - moderate
     - Bleed unit 16/2 with 0.50 V across it. 165·RD at tt, 58·RD at ss_hot, 49·RD at the ss, 125 C, low-resistor crossing (hand-run operating points).
     - gain31_spread (0.15 dB worst) and hd3, and the note on the bleed output resistance, which closes the item.
   * - F8
     - The hd3 bench trusted one scaling run, and a failed swing measure would have judged HD3 at 0.1 Vpp.
     - minor
     - Rescaling up to six times, each measure checked, and no figure unless the fundamental is 0.5 Vpp within 1%.
     - hd3 and its measurement tests.
   * - F9
     - The pin short had its PMOS well on vdd and measured about 16 kOhm at ss, -40 C and 1.62 V (hand-run deck).
     - minor
     - Two PMOS devices back to back with their well on the middle node, so neither pin can open a junction. About 410 Ohm at that corner (hand-run deck).
     - testmode at every corner.
   * - N2
     - After the F3 repair stage 2 peaked by 1.3 dB at ss_hot, because its source capacitance makes a zero with the tenfold degeneration.
     - moderate
     - A 0.3 pF MIM capacitor across the stage-2 outputs. Peaking 0.005 dB, bandwidth 109 MHz at ss_hot.
     - bandwidth at every corner, and the peaking figure of ac31.

Review of the modes plan
------------------------

The plan for the offset loop and the power-down mode was reviewed before the circuits were drawn, by reading the specification, the plan and the circuit as built and working concrete cases by hand. Ten cases M1 to M10 followed, and each fix was made in the plan before the loop was designed. The notes in doc/notes give the runs behind the repairs made while it was designed. The "covered by" column names the row and the run that show each case closed. Unless it names a hand-run deck, a figure comes from `signoff run signoff/gainstep.toml` on the revision of this table, with the loop and the other blocks as schematics and stage 1 extracted, over the five corners.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - A second loop pole near 1 MHz leaves a good phase margin yet lifts the 1 MHz gain by up to 0.43 dB, which the test-mode row cannot absorb because its injection legs run with the loop off.
     - serious
     - Every loop pole but the integrator's above 10 MHz. In the circuit the integrator pair's gate-to-drain transcapacitance made a right-half-plane zero near 10 MHz and lifted the 1 MHz gain by 0.046 dB at tt, and cross capacitors of 0.15 pF cancel it (note on the loop's 1 MHz gain).
     - oc_inband, 0.036 dB worst against 0.05 dB, and the testmode row with the loop in the circuit, 0.067 dB worst.
   * - M2
     - A one-polarity overload of 2 us winds up an unfrozen integrator by 11 to 61 mV, so no corner both recovers in 10 us and stays in range.
     - serious
     - A window detector on the stage-2 outputs freezes the integrator beyond 0.32 to 0.60 V of output difference (note on the window threshold), and the overload bench runs a one-polarity pulse beside the burst.
     - overload_recovery, 0.023 us worst against 10 us, both stimuli at every corner.
   * - M3
     - The residual budget left out the loop's finite DC gain. A 40 dB integrator leaves 1.16 mV sigma against 1 mV.
     - serious
     - Integrator of 155 to 330 in gain (gm over gds) with its n-well on vdd against triode at 125 C, and the auxiliary degeneration cut to 1 Ru a side, which doubles the gain after the integrator (note on the integrator headroom).
     - oc_loop_gain, 30.6 dB worst against 15 dB, and oc_residual_code0 and oc_residual_code31, 0.49 mV sigma of 30 samples at ss_hot against 1 mV.
   * - M4
     - A range of ±24 mV at the stage-1 output is 3.8 sigma at fine2 = 0, and the planned test used the easy code 31.
     - moderate
     - Range ±26 mV, tail of 20 uA a side in the auxiliary pair, tested with 5.9 mV at the pins at code 27 (tap0, fine1 = 111, fine2 = 0).
     - oc_range, 0.63 mV worst against 1 mV, and oc_settle, 37.8 us worst against 100 us.
   * - M5
     - In a gain ramp the output offset steps at the fine2 rises, not at the coarse steps, and needs up to 29 us at a 10 kHz corner to come back within 1 mV.
     - moderate
     - The steps are stated in the datasheet, and the TGC record reports the offset after each of the four fine2 rises.
     - `make tgc` (doc/tgc.md), model with one mismatch sample at tt: 0.40 mV at the first rise, never beyond 1 mV. A hand-run transient of the transistors on the same sample gave 0.16 mV.
   * - M6
     - 30 settling transients of oc_residual at every corner add about 53 minutes of single-thread ngspice.
     - moderate
     - The 30 samples run at ss_hot alone, each from the closed-loop operating point confirmed by a short transient.
     - oc_residual_code0 and oc_residual_code31 (ss_hot), and the CI time in the README.
   * - M7
     - Every bench gives no value while the bias core is off, and pd_current is taken with the core off by design.
     - moderate
     - The powerdown bench checks the core before pd rises and at the end of the run, and prints no figure unless both hold.
     - pd_current, 0.71 uA worst against 42 uA, and wake, 4.2 us worst against 10 us.
   * - M8
     - With no mismatch the held correction is near zero, so droop, charge sharing and the restart of the auxiliary pair are invisible at the corners.
     - moderate
     - The powerdown bench holds 5.9 mV at the pins through power-down, so the loop holds nearly its full range.
     - wake_offset, 14.6 us worst against 20 us.
   * - M9
     - A test mode that always forces the loop off cannot see a die whose integrator sits at a rail.
     - moderate
     - Only test_inject forces the loop off and clears it. With the pins shorted oc_en acts, and the production test reads the corrected offset. The planted fault loop_inject_gate leaves out the test_inject gate.
     - testmode row, and the fault loop_inject_gate, caught by testmode (error of 38 dB at tt on a patched copy, signoff sim). The corrected-offset step is in the datasheet's production test.
   * - M10
     - A copy of the auxiliary current in the replica lifts the stage-2 and buffer outputs by 12 mV, because the replica sets the bleeds of both stages.
     - moderate
     - Matched PMOS return sources at the stage-1 outputs alone.
     - oc_common_mode, 0.014 mV worst against 5 mV, and the stage-2 shift that oc_range prints, 0.020 mV worst.

Review of the modes landing
---------------------------

The circuit with the offset loop and power-down was read again, and runs outside the benches checked the rows that were judged at one code only. L1, L10, L11 and L12 concern the gain codes, and L2 to L9 concern the modes. All are closed below. A "before" figure comes from the review's runs or from signoff sim on the circuit before the repair, an "after" figure from `signoff run signoff/gainstep.toml` on the revision of this table (stage 1 extracted, the other blocks as schematics, five corners), unless the row names a hand-run deck.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - HD3 at 0.5 Vpp out misses at every code with fine2 = 0 at the hot corners: -43.6 dBc at code 0 at ss_hot and -41.7 dBc at ss_hot_low (1.1 V common mode). The stage-2 tails sit 13 mV above their edge at the negative source peak, and at code 0 the off tap-0 switch's drain junction opens on the pin swing.
     - serious
     - Stage-2 tail units of 28/1 with their reference line (note on the stage-2 tail headroom), and tap-0 wells switched to vdd while tap 0 is off (note on the off tap-0 switch).
     - hd3_codes, codes 0 to 7, 8, 16 and 24 at 1.0, 1.1 and 1.2 V: -55.26 dBc worst (ss_hot_low, 1.0 V, code 5). The crossings table runs it at seven crossings.
   * - L2
     - The stretch row of the open offset went from 1.32 to 1.57 mV sigma when the loop's devices were added, with the auxiliary pair and its return sources carrying 20 uA a side into the stage-1 outputs while oc_en is low.
     - moderate
     - None needed in the circuit. A perturbation run puts the loop's devices at 0.06 mV of 1.47 mV at tt, and taking their mismatch out moves the 30-sample sigma by 0.006 mV. The rise came from a changed random draw, since devices added to the bias, which is expanded first, gave the stages new draws (note on the open offset with the loop in place).
     - offset, 1.70 mV (tt, 30 samples, stretch). 100 samples give 1.48 mV at tt and 1.69 mV at ff, 125 C, 1.98 V, high resistors (signoff sim).
   * - L3
     - The window detector trips 0.07 V above the full-scale peak at ss_cold, so a signal 28% above full scale freezes the loop.
     - minor
     - None needed. The datasheet states that the loop then holds its correction.
     - The datasheet's offset-loop section and known limitations.
   * - L4
     - At 5 ns steps the power-down supply current alternates by about 2.8 uA from point to point around its mean, so a plot of the trace is not readable.
     - minor
     - None needed. The datasheet states that the figure is the mean of the last microsecond and that a trace must be read as its mean.
     - pd_current, 0.15 uA worst (ss_hot).
   * - L5
     - After 30 ms of power-down at ss, 125 C the held difference had fallen from 107.6 mV to zero, and the output offset was back within 1 mV 27.8 us after the wake (pd_hold bench on the circuit before the repair), against 20 us.
     - serious
     - Transmission gates part the integrator pair's drains from the capacitors in power-down, and long-channel NMOS pull the drains to vss (note on the correction lost in a long power-down).
     - pd_hold at ss_hot and ss_hot_low: 2.4 and 3.5 us, the held difference 107.6 to 106.4 mV after 30 ms. Hand runs of the same deck give 16.6 us after 70 ms and 21.5 us after 100 ms at ss_hot, so the datasheet states 70 ms of hold at 125 C.
   * - L6
     - The datasheet said that no node of the macro floats in any control state, but the stage-1 gates with no tap selected, the test pads outside test mode and the n-well of the pin short are held only by capacitance or junctions.
     - minor
     - The datasheet lists each high-impedance node with its control state and what holds it, the held integrator outputs in power-down among them.
     - The datasheet's Modes section.
   * - L7
     - reset, the NOR of pd and run, pulsed to 1.35 V for about 0.25 ns at every wake with oc_en high, because run rises three gate delays after pd falls.
     - minor
     - reset is the NOR of pd and armed (oc_en and not test_inject), which equals the old function in every steady state and does not wait for run. A probe run at ss_hot after 50 us of power-down shows reset at most 18 uV after the wake.
     - wake_offset, 10.2 us worst (ss_hot), and pd_hold.
   * - L8
     - pbias rested about 0.33 V below vdd in power-down, so the loop's PMOS sources were only weakly off.
     - minor
     - A PMOS of 1/0.5 um clamps pbias to vdd while pd is high (1.61999 V at ss_hot in a probe run).
     - pd_current, 0.15 uA worst over the five corners, against 0.71 uA before the power-down repairs.
   * - L9
     - pd_current at ff, 125 C, 1.98 V with low resistors was 23.8 uA against 42 uA: 15.4 uA in the test mode, 5.8 uA in the bias and 1.3 uA in the offset loop (operating points with each block on its own supply source), nearly all of it in off PMOS of L = 0.15 um.
     - moderate
     - The test mode's rail switches are 240/0.25 um and its control-gate and output PMOS have L = 0.25 um, the bias divider's cut switch is 200/0.25 um and its pd inverter PMOS 2/0.25 um, and every control gate of the loop has L = 0.25 um (notes on the test-mode rail switches, the bias divider switch and the correction lost in a long power-down).
     - powerdown in `make crossings`: 0.90 uA at most (ff, 125 C, 1.98 V, high and low resistors) and 0.54 uA at ff, 125 C, 1.62 V, against the 4.2 uA aim. The powerdown bench gives 0.90 uA at ff, 125 C, 1.98 V, low resistors in signoff sim.
   * - L10
     - The middle taps drive the stage-1 gates from about Ru, so code 15 gives 60.1 MHz at ss_cold against 100.9 MHz at code 31.
     - serious
     - R-2R ladder of half the impedance, larger tap-1, tap-2 and tap-3 switches (note on the middle taps). The input resistance is Ru/2 a side and k_inj is 4/940.
     - bw_codes over all 32 codes: 74.1 MHz worst (ss_hot, code 7) against 60 MHz. The 80 MHz aim for the later layouts is not reached.
   * - L11
     - Code 24 peaks by 1.06 dB at ss_hot_low, because the stage-2 source zero sits 1.5 times lower with fine2 = 0.
     - moderate
     - The shorter stage-2 tails took capacitance off the sources, and the compensation capacitor went from 12 x 12 to 11 x 10 um (note on the stage-2 peaking).
     - peaking_codes over all 32 codes: 0.36 dB worst (ss_hot_low, code 24) against 0.5 dB.
   * - L12
     - The README gave the code-31 bandwidth at ss_hot_low, where the run gives it at ss_cold.
     - minor
     - The README's results table takes every corner from the run's table.
     - The README's results table on this revision.
