* gainstep offset-loop range and settling at code 27

.include ../cells/gainstep.spice

.param vcm = 1.1
.param core_min = 0.017
.param range_input = 5.9m
.param oc_rise = 1u
.param edge = 100p
.param stop = 121u
.param step = 50n

.csparam core_min = {core_min}
.csparam range_input = {range_input}
.csparam oc_rise = {oc_rise}
.csparam stop = {stop}
.csparam step = {step}

* Supply
vdd vdd 0 {vdd}

* DC differential source, 50 Ohm per side. Its value is set below from a
* first operating point, so that the pins carry range_input.
vcm cm 0 {vcm}
vsource_p source_p cm dc {range_input / 2}
vsource_n source_n cm dc {-range_input / 2}
rsource_p source_p in_p 50
rsource_n source_n in_n 50

* oc_en is low in the operating point and rises at oc_rise in the transient
vhigh high 0 {vdd}
voc_en oc_en 0 dc 0 pulse(0 {vdd} {oc_rise} {edge} {edge} 1 2)

* Code 27 (tap0, fine1 = 111, fine2 = 0), normal mode (test_en and pd low),
* oc_en from voc_en
xdut vdd 0 in_p in_n out_p out_n test_p test_n
+ high 0 0 0 high high high 0 0 0 0 oc_en 0 gainstep

* ADC sampling capacitors, 2.0 pF each
xload_p out_p 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=33
xload_n out_n 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=33

* Test pads and meter
xpad_p test_p 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=33
xpad_n test_n 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=33
rmeter_p test_p 0 1meg
rmeter_n test_n 0 1meg

.control
save v(vdd) v(in_p) v(in_n) v(out_p) v(out_n) v(oc_en) v(xdut.oc_int_p) v(xdut.oc_int_n)
+ v(xdut.xcore.s1_p) v(xdut.xcore.s1_n) v(xdut.xcore.s2_p) v(xdut.xcore.s2_n) v(xdut.xcore.xbias.core_rb)
set wr_singlescale
set wr_vecnames
set numdgt = 10
print core_min range_input oc_rise stop > oc_range_values.txt

* Where Newton fails, fall back to a 200 us transient, long enough for the
* offset loop to settle, in place of the default 10 us
optran 1 1 1 100n 200u 0

* Scale the source so that the pins carry range_input
op
let supply = v(vdd)
set high = "$&supply"
let side = range_input / 2 * range_input / (v(in_p) - v(in_n))
let side_n = -side
set side = "$&side"
alter vsource_p dc = $&side
alter vsource_n dc = $&side_n

* Loop off
op
let pins_off = v(in_p) - v(in_n)
let core_off = v(xdut.xcore.xbias.core_rb)
let offset_off = v(out_p) - v(out_n)
let s1_cm_off = (v(xdut.xcore.s1_p) + v(xdut.xcore.s1_n)) / 2
let s2_cm_off = (v(xdut.xcore.s2_p) + v(xdut.xcore.s2_n)) / 2
print pins_off core_off offset_off s1_cm_off s2_cm_off >> oc_range_values.txt
let pins_mv = 1000 * pins_off
echo oc_range: pins at $&pins_mv mV DC with $side V on each source

* Loop on, the settled state
alter voc_en dc = $high
op
let pins_on = v(in_p) - v(in_n)
let core_on = v(xdut.xcore.xbias.core_rb)
let offset_on = v(out_p) - v(out_n)
let s1_cm_on = (v(xdut.xcore.s1_p) + v(xdut.xcore.s1_n)) / 2
let s2_cm_on = (v(xdut.xcore.s2_p) + v(xdut.xcore.s2_n)) / 2
let int_p = v(xdut.oc_int_p)
let int_n = v(xdut.oc_int_n)
print pins_on core_on offset_on s1_cm_on s2_cm_on int_p int_n >> oc_range_values.txt
echo oc_range: loop on with integrator outputs $&int_p V and $&int_n V

* Raise oc_en from the loop-off operating point
alter voc_en dc = 0
tran $&step $&stop 0 $&step
let offset = v(out_p) - v(out_n)
let control = v(oc_en)
let core_rb = v(xdut.xcore.xbias.core_rb)
wrdata oc_range_data.txt offset control core_rb
.endc

.end
