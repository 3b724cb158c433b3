* gainstep ladder coarse steps

.include ../cells/bias.spice
.include ../cells/ladder.spice
.include ../cells/stage1.spice
.include ../cells/stage2.spice
.include ../cells/buffer.spice

.param vcm = 1.1
.csparam core_min = 0.017
.csparam frequency = 5e6
.csparam step_nominal = 6.02
.csparam step_tolerance = 0.3

* Supply and source, 50 ohm per side
vdd vdd 0 {vdd}
vcm cm 0 {vcm}
vsig_p source_p cm dc 0 ac 0.5
vsig_n source_n cm dc 0 ac -0.5
rsource_p source_p in_p 50 noisy=0
rsource_n source_n in_n 50 noisy=0

* Tap 0 on to start, stage 1 at fine1 = 000, stage 2 fine step off
vtap0 tap0 0 {vdd}
vtap1 tap1 0 0
vtap2 tap2 0 0
vtap3 tap3 0 0
vfine0 fine1_0 0 0
vfine1 fine1_1 0 0
vfine2 fine1_2 0 0

* Bias with the replica loop closed, then ladder, stage 1, stage 2 and buffer,
* all powered up (pd low)
xbias vdd 0 nbias ntail_stage1 ntail_stage2 pbleed pbleed loop_ref 0 bias
xladder vdd 0 in_p in_n g_p g_n tap0 tap1 tap2 tap3 ladder
xstage1 vdd 0 g_p g_n s1_p s1_n ntail_stage1 pbleed fine1_0 fine1_1 fine1_2 stage1
xstage2 vdd 0 s1_p s1_n s2_p s2_n ntail_stage2 pbleed 0 stage2
xbuffer vdd 0 s2_p s2_n out_p out_n nbias 0 buffer

* ADC sampling capacitors, 2.0 pF each
xload_p out_p 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=33
xload_n out_n 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=33

.control
save v(vdd) v(in_p) v(in_n) v(g_p) v(g_n) v(xbias.core_rb)
op
let core = v(xbias.core_rb)
if core < core_min
  echo bias core off with v(core_rb) at $&core V so no figure
  quit
end
let high = v(vdd)
set high = "$&high"

* Ladder gain from the pins, one tap on at a time
ac lin 1 $&frequency $&frequency
let gain = db((v(g_p) - v(g_n)) / (v(in_p) - v(in_n)))
set gain0 = "$&gain"
alter vtap0 = 0
alter vtap1 = $high
ac lin 1 $&frequency $&frequency
let gain = db((v(g_p) - v(g_n)) / (v(in_p) - v(in_n)))
set gain1 = "$&gain"
alter vtap1 = 0
alter vtap2 = $high
ac lin 1 $&frequency $&frequency
let gain = db((v(g_p) - v(g_n)) / (v(in_p) - v(in_n)))
set gain2 = "$&gain"
alter vtap2 = 0
alter vtap3 = $high
ac lin 1 $&frequency $&frequency
let gain = db((v(g_p) - v(g_n)) / (v(in_p) - v(in_n)))
set gain3 = "$&gain"

* Count the steps within tolerance
let steps_ok = 0
let step0 = $gain0 - $gain1
let step1 = $gain1 - $gain2
let step2 = $gain2 - $gain3
if abs(step0 - step_nominal) <= step_tolerance
  let steps_ok = steps_ok + 1
end
if abs(step1 - step_nominal) <= step_tolerance
  let steps_ok = steps_ok + 1
end
if abs(step2 - step_nominal) <= step_tolerance
  let steps_ok = steps_ok + 1
end
echo "tap0_db = $gain0"
echo "tap1_db = $gain1"
echo "tap2_db = $gain2"
echo "tap3_db = $gain3"
echo "step0_db = $&step0"
echo "step1_db = $&step1"
echo "step2_db = $&step2"
echo "steps_ok = $&steps_ok"
.endc
.end
