* gainstep bias start-up from a zero supply

.include ../cells/gainstep.spice
.param vcm = 1.1
.param core_min = 0.017
.csparam core_min = {core_min}

* Ramp the supply from 0 V in 1 us. The source common mode and the static
* control levels come from the same rail, so they ramp with it. The dc values
* serve the operating point, which the transient skips.
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vcm cm 0 dc {vcm} pwl(0 0 1u {vcm})
rsrc_p cm in_p 50
rsrc_n cm in_n 50

* code 31, normal mode (oc_en high, test_en and pd low)
vhigh high 0 dc {vdd} pwl(0 0 1u {vdd})
xdut vdd 0 in_p in_n out_p out_n test_p test_n high 0 0 0 high high high high 0 0 0 high 0 gainstep

* ADC sampling capacitors and test pads
xload_p out_p 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=33
xload_n out_n 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=33
xpad_p test_p 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=33
xpad_n test_n 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=33
rmeter_p test_p 0 1meg
rmeter_n test_n 0 1meg

.control
* Find the operating point at the full supply. Where it fails, ngspice falls
* back to a transient one at zero supply, which the post script sees in op_vdd.
op
let op_vdd = v(vdd)
let op_core_rb = v(xdut.xcore.xbias.core_rb)
let op_pbleed = v(xdut.pbleed)
let op_ntail_stage1 = v(xdut.xcore.ntail_stage1)
let op_ntail_stage2 = v(xdut.xcore.ntail_stage2)
let op_stage1_cm = (v(xdut.xcore.s1_p) + v(xdut.xcore.s1_n)) / 2
let op_stage2_cm = (v(xdut.xcore.s2_p) + v(xdut.xcore.s2_n)) / 2
echo core_min $&core_min > startup_setup.txt
echo op_vdd $&op_vdd >> startup_setup.txt
echo op_core_rb $&op_core_rb >> startup_setup.txt
echo op_pbleed $&op_pbleed >> startup_setup.txt
echo op_ntail_stage1 $&op_ntail_stage1 >> startup_setup.txt
echo op_ntail_stage2 $&op_ntail_stage2 >> startup_setup.txt
echo op_stage1_cm $&op_stage1_cm >> startup_setup.txt
echo op_stage2_cm $&op_stage2_cm >> startup_setup.txt

* Ramp up from every node at 0 V
save v(vdd) v(xdut.xcore.xbias.core_rb) v(xdut.xcore.xbias.core_p) v(xdut.xcore.xbias.start_drain)
+ v(xdut.pbleed) v(xdut.xcore.ntail_stage1) v(xdut.xcore.ntail_stage2) v(xdut.xcore.xbias.rep_ref)
+ v(xdut.xcore.s1_p) v(xdut.xcore.s1_n) v(xdut.xcore.s2_p) v(xdut.xcore.s2_n)
tran 10n 20u 0 20n uic

* The start-up current flows through a copy of RB, so its drop over V(core_rb)
* is the ratio of the start-up current to the core current.
linearize
let supply = v(vdd)
let core_rb = v(xdut.xcore.xbias.core_rb)
let start_rb = v(xdut.xcore.xbias.core_p) - v(xdut.xcore.xbias.start_drain)
let pbleed = v(xdut.pbleed)
let ntail_stage1 = v(xdut.xcore.ntail_stage1)
let ntail_stage2 = v(xdut.xcore.ntail_stage2)
let stage1_cm = (v(xdut.xcore.s1_p) + v(xdut.xcore.s1_n)) / 2
let stage2_cm = (v(xdut.xcore.s2_p) + v(xdut.xcore.s2_n)) / 2
let rep_ref = v(xdut.xcore.xbias.rep_ref)
set wr_singlescale
set wr_vecnames
wrdata startup_data.txt supply core_rb start_rb pbleed ntail_stage1 ntail_stage2 stage1_cm stage2_cm rep_ref
.endc
.end
