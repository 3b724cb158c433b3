* gainstep third harmonic at code 31

.include ../cells/gainstep.spice
.param vcm = 1.1
.param amplitude = 5m

* supply and differential 5 MHz source, 50 ohm per side
vdd vdd 0 {vdd}
vcm cm 0 {vcm}
vsig_p src_p cm sin(0 {amplitude} 5meg)
vsig_n src_n cm sin(0 {-amplitude} 5meg)
rsrc_p src_p in_p 50
rsrc_n src_n in_n 50

* code 31, normal mode
vhigh high 0 {vdd}
xdut vdd 0 in_p in_n out_p out_n test_p test_n high 0 0 0 high high high high 0 0 0 gainstep

* ADC sampling capacitors and test pads
xload_p out_p 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=33
xload_n out_n 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=33
xpad_p test_p 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=33
xpad_n test_n 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=33
rmeter_p test_p 0 1meg
rmeter_n test_n 0 1meg

.control
save v(out_p) v(out_n) v(xdut.xcore.xbias.core_rb)
set wr_singlescale
set wr_vecnames

* scale the input for 0.5 Vpp differential at the output
tran 0.25n 1.2u 0 0.25n
meas tran core find v(xdut.xcore.xbias.core_rb) at=1.2u
let core_min = 0.017
if core < core_min
  echo bias core off, v(core_rb) is $&core V, no figure
  quit
end
let out_diff = v(out_p) - v(out_n)
meas tran swing pp out_diff from=1u to=1.2u
let scaled = 5m * 0.5 / swing
echo input amplitude per side for 0.5 Vpp out: $&scaled V
alterparam amplitude = $&scaled
reset

* measure over whole periods after the start-up
tran 0.25n 1.2u 0 0.25n
linearize v(out_p) v(out_n)
let out_diff = v(out_p) - v(out_n)
wrdata hd3_out.txt out_diff
.endc
.end
