* gainstep replica loop gain

.include ../cells/gainstep.spice
.param vcm = 1.1
.param core_min = 0.017
.csparam core_min = {core_min}

* supply and source, 50 ohm per side
vdd vdd 0 {vdd}
vcm cm 0 {vcm}
rsrc_p cm in_p 50
rsrc_n cm in_n 50

* code 31, normal mode (oc_en high, test_en and pd low), replica loop opened at
* the bleed gates, offset loop closed through correction_p and correction_n
vhigh high 0 {vdd}
xdut vdd 0 in_p in_n out_p out_n test_p test_n high 0 0 0 high high high high 0 0 0 high 0
+ pbleed_ota pbleed correction_p correction_n correction_p correction_n gainstep_open

* Probe from the amplifier output to the bleed gates, with a series voltage and
* a shunt current injection. Both are 0 V and 0 A at DC, so the operating point
* is the closed-loop one.
vprobe pbleed pbleed_ota dc 0 ac 1
iprobe 0 pbleed dc 0 ac 0

* ADC sampling capacitors and test pads
xload_p out_p 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=33
xload_n out_n 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=33
xpad_p test_p 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=33
xpad_n test_n 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=33
rmeter_p test_p 0 1meg
rmeter_n test_n 0 1meg

.control
save v(pbleed) v(pbleed_ota) i(vprobe) v(xdut.xbias.core_rb)
set wr_singlescale
set wr_vecnames
op
let core = v(xdut.xbias.core_rb)
if core < core_min
  echo bias core off, v(core_rb) is $&core V, no figure
  quit
end

* voltage injection, return ratio tv
ac dec 20 100 1g
let tv = -v(pbleed_ota) / v(pbleed)
set voltage_run = $curplot

* current injection, return ratio ti
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 100 1g
let ti = i(vprobe) / (1 - i(vprobe))

* combine both injections into the loop gain
let tv = {$voltage_run}.tv
let loop_gain = (tv * ti - 1) / (tv + ti + 2)
let loop_re = real(loop_gain)
let loop_im = imag(loop_gain)
wrdata loop_gain.txt loop_re loop_im
.endc
.end
