* gainstep overload recovery at code 31

.include ../cells/gainstep.spice

.param vcm = 1.1
.param core_min = 0.017
.param full_scale = 0.5
.param overload_ratio = 10
.param burst_frequency = 5meg
.param overload_start = 1u
.param overload_length = 2u
.param edge = 100p
.param stop = 16u
.param step = 5n

.csparam core_min = {core_min}
.csparam full_scale = {full_scale}
.csparam overload_ratio = {overload_ratio}
.csparam burst_frequency = {burst_frequency}
.csparam overload_start = {overload_start}
.csparam overload_length = {overload_length}
.csparam edge = {edge}
.csparam stop = {stop}
.csparam step = {step}

* Supply
vdd vdd 0 {vdd}

* Stimulus per side, 50 Ohm per side. The burst is a sine from
* overload_start and an equal one in antiphase from the end of the overload,
* which cancel after a whole number of periods. Amplitudes are set below from
* the code-31 gain.
vcm cm 0 {vcm}
vburst_p burst_p cm dc 0 ac 0.5 sin(0 0 {burst_frequency} {overload_start})
vburst_n burst_n cm dc 0 ac 0.5 180 sin(0 0 {burst_frequency} {overload_start})
vburst_end_p burst_end_p burst_p dc 0 sin(0 0 {burst_frequency} {overload_start + overload_length})
vburst_end_n burst_end_n burst_n dc 0 sin(0 0 {burst_frequency} {overload_start + overload_length})
vpulse_p source_p burst_end_p dc 0 pulse(0 0 {overload_start} {edge} {edge} {overload_length - 2 * edge} 1)
vpulse_n source_n burst_end_n dc 0 pulse(0 0 {overload_start} {edge} {edge} {overload_length - 2 * edge} 1)
rsource_p source_p in_p 50
rsource_n source_n in_n 50

* Code 31, normal mode (oc_en high, test_en and pd low)
vhigh high 0 {vdd}
xdut vdd 0 in_p in_n out_p out_n test_p test_n
+ high 0 0 0 high high high high 0 0 0 high 0 gainstep

* ADC sampling capacitors, 2.0 pF each
xload_p out_p 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=33
xload_n out_n 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=33

* Test pads and meter
xpad_p test_p 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=33
xpad_n test_n 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=33
rmeter_p test_p 0 1meg
rmeter_n test_n 0 1meg

.control
save v(in_p) v(in_n) v(out_p) v(out_n) v(source_p) v(source_n) v(xdut.oc_int_p) v(xdut.oc_int_n)
+ v(xdut.xcore.xbias.core_rb)
set wr_singlescale
set wr_vecnames
set numdgt = 10
print core_min full_scale overload_ratio overload_start overload_length stop step > overload_values.txt

* Where Newton fails, fall back to a 200 us transient, long enough for the
* offset loop to settle, in place of the default 10 us
optran 1 1 1 100n 200u 0

* Closed-loop operating point
op
let core_op = v(xdut.xcore.xbias.core_rb)
let offset_op = v(out_p) - v(out_n)
let int_p = v(xdut.oc_int_p)
let int_n = v(xdut.oc_int_n)
print core_op offset_op int_p int_n >> overload_values.txt
echo overload: integrator outputs $&int_p V and $&int_n V

* Code-31 gain at the pins and the pin share of the source at 5 MHz
ac lin 1 $&burst_frequency $&burst_frequency
let gain = mag((v(out_p) - v(out_n)) / (v(in_p) - v(in_n)))
let pin_share = mag((v(in_p) - v(in_n)) / (v(source_p) - v(source_n)))
let pin_peak = overload_ratio * full_scale / 2 / gain
print gain pin_share pin_peak >> overload_values.txt
echo overload: gain $&gain at 5 MHz and $&pin_peak V peak at the pins

* Keep the amplitudes in shell variables, because every analysis opens a new plot
let side = pin_peak / pin_share / 2
let side_n = -side
let burst_end = overload_start + overload_length
let width = overload_length - 2 * edge
set side = "$&side"
set side_n = "$&side_n"
set burst_end = "$&burst_end"
set width = "$&width"

* Burst
alter @vburst_p[sin] = [ 0 $side $&burst_frequency $&overload_start ]
alter @vburst_n[sin] = [ 0 $side_n $&burst_frequency $&overload_start ]
alter @vburst_end_p[sin] = [ 0 $side_n $&burst_frequency $burst_end ]
alter @vburst_end_n[sin] = [ 0 $side $&burst_frequency $burst_end ]
tran $&step $&stop 0 $&step
let pins = v(in_p) - v(in_n)
let offset = v(out_p) - v(out_n)
let core_rb = v(xdut.xcore.xbias.core_rb)
wrdata overload_burst.txt pins offset core_rb

* One-polarity pulse of the same peak, positive differential
alter @vburst_p[sin] = [ 0 0 $&burst_frequency $&overload_start ]
alter @vburst_n[sin] = [ 0 0 $&burst_frequency $&overload_start ]
alter @vburst_end_p[sin] = [ 0 0 $&burst_frequency $burst_end ]
alter @vburst_end_n[sin] = [ 0 0 $&burst_frequency $burst_end ]
alter @vpulse_p[pulse] = [ 0 $side $&overload_start $&edge $&edge $width 1 ]
alter @vpulse_n[pulse] = [ 0 $side_n $&overload_start $&edge $&edge $width 1 ]
tran $&step $&stop 0 $&step
let pins = v(in_p) - v(in_n)
let offset = v(out_p) - v(out_n)
let core_rb = v(xdut.xcore.xbias.core_rb)
wrdata overload_pulse.txt pins offset core_rb
.endc

.end
