* gainstep supply power at code 31

.include ../cells/gainstep.spice
.param vcm = 1.1

* supply and source, 50 ohm per side
vdd vdd 0 {vdd}
vcm cm 0 {vcm}
rsrc_p cm in_p 50
rsrc_n cm in_n 50

* code 31, normal mode (oc_en high, test_en and pd low)
vhigh high 0 {vdd}
xdut vdd 0 in_p in_n out_p out_n test_p test_n high 0 0 0 high high high high 0 0 0 high 0 gainstep

* ADC sampling capacitors and test pads
xload_p out_p 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=33
xload_n out_n 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=33
xpad_p test_p 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=33
xpad_n test_n 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=33
rmeter_p test_p 0 1meg
rmeter_n test_n 0 1meg

.control
save i(vdd) v(vdd) v(xdut.xcore.xbias.core_rb)

* Take the idle current from a transient, because a failed operating point
* would otherwise pass silently as a transient one.
tran 1n 4u
meas tran idd avg i(vdd) from=3u to=4u
meas tran supply avg v(vdd) from=3u to=4u
meas tran core find v(xdut.xcore.xbias.core_rb) at=4u
let core_min = 0.017
if core < core_min
  echo bias core off, v(core_rb) is $&core V, no figure
  quit
end
let power_mw = -idd * supply * 1000
echo "power_mw = $&power_mw"
.endc
.end
