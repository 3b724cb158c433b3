* gainstep stage 2 fine step at tap 0

.include ../cells/bias.spice
.include ../cells/ladder.spice
.include ../cells/stage1.spice
.include ../cells/stage2.spice
.include ../cells/buffer.spice

.param vcm = 1.1
.csparam core_min = 0.017
.csparam frequency = 5e6
.csparam step_nominal = 3.0
.csparam step_tolerance = 0.3

* Supply and source, 50 ohm per side
vdd vdd 0 {vdd}
vcm cm 0 {vcm}
vsig_p source_p cm dc 0 ac 0.5
vsig_n source_n cm dc 0 ac -0.5
rsource_p source_p in_p 50 noisy=0
rsource_n source_n in_n 50 noisy=0

* Ladder at tap 0, fine1 = 000, stage 2 fine step off to start
vtap0 tap0 0 {vdd}
vfine0 fine1_0 0 0
vfine1 fine1_1 0 0
vfine2 fine1_2 0 0
vstep fine2 0 0

* Bias with the replica loop closed, then ladder, stage 1, stage 2 and buffer,
* all powered up (pd low)
xbias vdd 0 nbias ntail_stage1 ntail_stage2 pbleed pbleed loop_ref 0 bias
xladder vdd 0 in_p in_n g_p g_n tap0 0 0 0 ladder
xstage1 vdd 0 g_p g_n s1_p s1_n ntail_stage1 pbleed fine1_0 fine1_1 fine1_2 stage1
xstage2 vdd 0 s1_p s1_n s2_p s2_n ntail_stage2 pbleed fine2 stage2
xbuffer vdd 0 s2_p s2_n out_p out_n nbias 0 buffer

* ADC sampling capacitors, 2.0 pF each
xload_p out_p 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=33
xload_n out_n 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=33

.control
save v(vdd) v(s1_p) v(s1_n) v(s2_p) v(s2_n) v(xbias.core_rb)
op
let core = v(xbias.core_rb)
if core < core_min
  echo bias core off with v(core_rb) at $&core V so no figure
  quit
end
let high = v(vdd)
set high = "$&high"

* Stage 2 gain from its own inputs, fine2 low and then high
ac lin 1 $&frequency $&frequency
let gain = db((v(s2_p) - v(s2_n)) / (v(s1_p) - v(s1_n)))
set gain_low = "$&gain"
alter vstep = $high
ac lin 1 $&frequency $&frequency
let gain = db((v(s2_p) - v(s2_n)) / (v(s1_p) - v(s1_n)))
set gain_high = "$&gain"

* Judge the step against its tolerance
let step = $gain_high - $gain_low
let steps_ok = 0
if abs(step - step_nominal) <= step_tolerance
  let steps_ok = 1
end
echo "gain_low_db = $gain_low"
echo "gain_high_db = $gain_high"
echo "step_db = $&step"
echo "steps_ok = $&steps_ok"
.endc
.end
