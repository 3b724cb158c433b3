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
     - Not fixed yet. A 40-unit bleed of 8/1 units measured 33·RD at tt and 11·RD at ss 125 C, the 16/1 units now used give 37·RD and 19·RD. The code-31 spread is still inside its limit at every corner.
     - gain31_spread at every corner. The output-resistance rule stays open in the pending list.
   * - S3
     - Tail and bleed headroom is worst at ss, 125 C, 1.62 V with low resistors and 1.0 V common mode, a point that no corner reaches.
     - moderate
     - Not fixed yet. At that point the tails stay in saturation, but the bleed sources sit 0.16 V above their Vdsat and HD3 at code 31 reaches -42.7 dBc.
     - hd3_common_mode at every corner (1.0 and 1.2 V), and the crossing run in the pending list.
   * - S4
     - The stage-1 input devices have their bodies on their own sources, so one shared p-well for the common-centroid pair would short the degeneration or unbalance the pair.
     - serious
     - Each side of the pair is drawn in its own p-well island inside one deep n-well, and each island is modelled by its estimated junction capacitance to the deep n-well.
     - The stage-1 layout, not yet drawn, and its LVS.
   * - N1
     - Each stage side has its own tail, so the noise current of every tail and bleed source reaches the output through RD undivided. Noise at code 31 came to 10.5 nV/rtHz at tt with the planned stage 2 and 11.1 nV/rtHz at ss_hot with stage 2 doubled.
     - serious
     - Stage 2 carries 40 units per side with RD2 = 1 Ru. Every tail has a res_high_po source resistor (5 Ru a unit in stage 1, 8 Ru in stage 2) and each stage takes its tail gate from its own reference line in the bias block. The bleed units are 24/1.5.
     - noise row at every corner, and hd3 and hd3_common_mode for the tail headroom.
