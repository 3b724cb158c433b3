* gainstep input-referred offset at code 31

.include ../cells/gainstep.spice
.param vcm = 1.1

* supply and source at common mode, 50 ohm per side
vdd vdd 0 {vdd}
vcm cm 0 {vcm}
vsig_p src_p cm dc 0 ac 0.5
vsig_n src_n cm dc 0 ac -0.5
rsrc_p src_p in_p 50
rsrc_n src_n in_n 50

* code 31 with the offset loop off (oc_en, test_en and pd low), so the offset
* is the open amplifier's
vhigh high 0 {vdd}
xdut vdd 0 in_p in_n out_p out_n test_p test_n high 0 0 0 high high high high 0 0 0 0 0 gainstep

* ADC sampling capacitors and test pads
xload_p out_p 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=33
xload_n out_n 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=33
xpad_p test_p 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=33
xpad_n test_n 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=33
rmeter_p test_p 0 1meg
rmeter_n test_n 0 1meg

.control
save v(in_p) v(in_n) v(out_p) v(out_n) v(xdut.xcore.xbias.core_rb)
op
let core = v(xdut.xcore.xbias.core_rb)
let core_min = 0.017
if core < core_min
  echo bias core off, v(core_rb) is $&core V, no figure
  quit
end
let out_offset = v(out_p) - v(out_n)
set offset_v = "$&out_offset"

* low-frequency gain referred to the pins
ac lin 1 1e5 1e5
let gain = mag((v(out_p) - v(out_n)) / (v(in_p) - v(in_n)))
let vos_mv = $offset_v / gain * 1000
echo output offset $offset_v V, pin gain $&gain
echo "vos_mv = $&vos_mv"
.endc
.end
