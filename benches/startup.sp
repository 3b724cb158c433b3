* gainstep bias start-up from a zero supply

.include ../cells/gainstep.spice
.param vcm = 1.1
.param core_min = 0.017
.csparam core_min = {core_min}

* Ramp the supply from 0 V in 1 us. The source common mode and the static
* control levels come from the same rail, so they ramp with it.
vdd vdd 0 pwl(0 0 1u {vdd})
vcm cm 0 pwl(0 0 1u {vcm})
rsrc_p cm in_p 50
rsrc_n cm in_n 50

* code 31, normal mode
vhigh high 0 pwl(0 0 1u {vdd})
xdut vdd 0 in_p in_n out_p out_n test_p test_n high 0 0 0 high high high high 0 0 0 gainstep

* ADC sampling capacitors and test pads
xload_p out_p 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=33
xload_n out_n 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=33
xpad_p test_p 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=33
xpad_n test_n 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=33
rmeter_p test_p 0 1meg
rmeter_n test_n 0 1meg

.control
save v(xdut.xcore.xbias.core_rb) v(xdut.xcore.xbias.core_p) v(xdut.xcore.xbias.start_drain)
set wr_singlescale
set wr_vecnames

* start every node at 0 V, with no operating point
tran 10n 20u 0 20n uic

* The start-up current flows through a copy of RB, so its drop over V(core_rb)
* is the ratio of the start-up current to the core current.
linearize v(xdut.xcore.xbias.core_rb) v(xdut.xcore.xbias.core_p) v(xdut.xcore.xbias.start_drain)
let core_rb = v(xdut.xcore.xbias.core_rb)
let start_rb = v(xdut.xcore.xbias.core_p) - v(xdut.xcore.xbias.start_drain)
wrdata startup_data.txt core_rb start_rb
echo core_min $&core_min > startup_setup.txt
.endc
.end
