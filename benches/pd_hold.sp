* gainstep offset correction held through a long power-down

.include ../cells/gainstep.spice

.param vcm = 1.1
.param core_min = 0.017
.param range_input = 5.9m
.param edge = 100p
.param pd_rise = 4u
.param pd_length = 30m
.param pd_fall = {pd_rise + pd_length}
.param stop = {pd_fall + 60u}
.param pace_frequency = 2meg
.param max_step = 100u

.csparam core_min = {core_min}
.csparam range_input = {range_input}
.csparam pd_rise = {pd_rise}
.csparam pd_fall = {pd_fall}
.csparam stop = {stop}
.csparam max_step = {max_step}

* Supply
vdd vdd 0 {vdd}

* DC differential source, 50 Ohm per side, scaled below so that the pins
* carry range_input
vcm cm 0 {vcm}
vsource_p source_p cm dc {range_input / 2}
vsource_n source_n cm dc {-range_input / 2}
rsource_p source_p in_p 50
rsource_n source_n in_n 50

* pd high for pd_length, with 100 ps edges
vhigh high 0 {vdd}
vpd pd 0 dc 0 pulse(0 {vdd} {pd_rise} {edge} {edge} {pd_length - edge} {2 * stop})

* Code 27 (tap0, fine1 = 111, fine2 = 0), loop on, test mode off
xdut vdd 0 in_p in_n out_p out_n test_p test_n
+ high 0 0 0 high high high 0 0 0 0 high pd gainstep

* ADC sampling capacitors, 2.0 pF each
xload_p out_p 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=33
xload_n out_n 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=33

* Test pads and meter
xpad_p test_p 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=33
xpad_n test_n 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=33
rmeter_p test_p 0 1meg
rmeter_n test_n 0 1meg

* Pace the time step. A sine on a small RC, apart from the DUT, keeps the
* steps near 20 ns before pd rises and after it falls, and lets them grow to
* max_step while the circuit rests in power-down.
bpace pace 0 v = (time < {pd_rise} || time > {pd_fall}) ? sin(2 * pi * {pace_frequency} * time) : 0
rpace pace pace_rc 1k
cpace pace_rc 0 1p

.control
save v(in_p) v(in_n) v(out_p) v(out_n) v(xdut.oc_int_p) v(xdut.oc_int_n) v(xdut.xcore.xbias.core_rb)

* Scale the source so that the pins carry range_input
op
let side = range_input / 2 * range_input / (v(in_p) - v(in_n))
let side_n = -side
alter vsource_p dc = $&side
alter vsource_n dc = $&side_n

* Closed-loop operating point, from which the run starts
op
let pins_mv = 1000 * (v(in_p) - v(in_n))
let int_p = v(xdut.oc_int_p)
let int_n = v(xdut.oc_int_n)
echo pd_hold: pins at $&pins_mv mV DC, integrator outputs $&int_p V and $&int_n V

* Write the timing beside the data
echo core_min $&core_min > pd_hold_setup.txt
echo pd_rise $&pd_rise >> pd_hold_setup.txt
echo pd_fall $&pd_fall >> pd_hold_setup.txt
echo stop $&stop >> pd_hold_setup.txt
echo max_step $&max_step >> pd_hold_setup.txt

tran 10n $&stop 0 $&max_step

* Every accepted point, not a uniform grid
let pins = v(in_p) - v(in_n)
let offset = v(out_p) - v(out_n)
let held = v(xdut.oc_int_p) - v(xdut.oc_int_n)
let held_common = (v(xdut.oc_int_p) + v(xdut.oc_int_n)) / 2
let core_rb = v(xdut.xcore.xbias.core_rb)
set wr_singlescale
set wr_vecnames
set numdgt = 15
wrdata pd_hold_data.txt pins offset held held_common core_rb
.endc
.end
