* gainstep power-down current and wake-up

.include ../cells/gainstep.spice

.param vcm = 1.1
.param core_min = 0.017
.param range_input = 5.9m
.param tone_side = 2.5m
.param tone_frequency = 5meg
.param edge = 100p
.param pd_rise = 2u
.param pd_fall = 7u
.param stop = 32u
.param step = 5n

.csparam core_min = {core_min}
.csparam range_input = {range_input}
.csparam tone_frequency = {tone_frequency}
.csparam pd_rise = {pd_rise}
.csparam pd_fall = {pd_fall}
.csparam stop = {stop}
.csparam step = {step}

* Supply
vdd vdd 0 {vdd}

* Range input, 5.9 mV DC at the pins and a 10 mVpp tone at 5 MHz across the
* sources, 50 Ohm per side. The DC sources are scaled from a first operating
* point, because the ladder's input of about 2 kOhm differential takes 5% of
* their voltage.
vcm cm 0 {vcm}
voffset_p offset_p cm dc {range_input / 2}
voffset_n offset_n cm dc {-range_input / 2}
vsource_p source_p offset_p dc 0 sin(0 {tone_side} {tone_frequency})
vsource_n source_n offset_n dc 0 sin(0 {-tone_side} {tone_frequency})
rsource_p source_p in_p 50
rsource_n source_n in_n 50

* Controls. pd rises at pd_rise and falls at pd_fall, each with a 100 ps edge.
vhigh high 0 {vdd}
vpd pd 0 dc 0 pulse(0 {vdd} {pd_rise} {edge} {edge} {pd_fall - pd_rise - edge} 1)

* code 31 with the offset loop on (oc_en high, test_en low), pd from vpd
xdut vdd 0 in_p in_n out_p out_n test_p test_n
+ high 0 0 0 high high high high 0 0 0 high pd gainstep

* ADC sampling capacitors, 2.0 pF each
xload_p out_p 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=33
xload_n out_n 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=33

* Test pads and meter
xpad_p test_p 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=33
xpad_n test_n 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=33
rmeter_p test_p 0 1meg
rmeter_n test_n 0 1meg

.control
save i(vdd) v(in_p) v(in_n) v(out_p) v(out_n) v(xdut.xcore.xbias.core_rb)

* Scale the DC sources so that the pins carry range_input
op
let side = range_input / 2 * range_input / (v(in_p) - v(in_n))
let side_n = -side
alter voffset_p dc = $&side
alter voffset_n dc = $&side_n
op
let pins_mv = 1000 * (v(in_p) - v(in_n))
let core = v(xdut.xcore.xbias.core_rb)
echo powerdown: pins at $&pins_mv mV DC
if core ge core_min
  echo "pins_mv = $&pins_mv"
end

* Write the timing beside the data
echo core_min $&core_min > powerdown_setup.txt
echo tone_frequency $&tone_frequency >> powerdown_setup.txt
echo pd_rise $&pd_rise >> powerdown_setup.txt
echo pd_fall $&pd_fall >> powerdown_setup.txt
echo stop $&stop >> powerdown_setup.txt
echo step $&step >> powerdown_setup.txt

* Start from the closed-loop operating point. The maximum step equals the
* output step, so that linearize mostly keeps simulated points.
tran $&step $&stop 0 $&step

* Resample on the uniform grid that the period-by-period sums need
linearize
let pins = v(in_p) - v(in_n)
let out_p = v(out_p)
let out_n = v(out_n)
let supply_current = -i(vdd)
let core_rb = v(xdut.xcore.xbias.core_rb)
set wr_singlescale
set wr_vecnames
wrdata powerdown_data.txt pins out_p out_n supply_current core_rb
.endc
.end
