* gainstep input-referred noise at code 31

.include ../cells/gainstep.spice
.param vcm = 1.1
.option sparse

* supply and noiseless source, 50 ohm per side
vdd vdd 0 {vdd}
vcm cm 0 {vcm}
vsig_p src_p cm dc 0 ac 0.5
vsig_n src_n cm dc 0 ac -0.5
rsrc_p src_p in_p 50 noisy=0
rsrc_n src_n in_n 50 noisy=0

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
op
let core = v(xdut.xcore.xbias.core_rb)
let core_min = 0.017
if core < core_min
  echo bias core off, v(core_rb) is $&core V, no figure
  quit
end

* pin-to-output gain at 5 MHz
ac lin 1 5e6 5e6
let gain = mag((v(out_p) - v(out_n)) / (v(in_p) - v(in_n)))
let gain_pins = gain
set pin_gain = "$&gain_pins"

* output noise density at 5 MHz
noise v(out_p,out_n) vsig_p lin 1 5e6 5e6
setplot noise1
let onoise = onoise_spectrum
let vn_nv = onoise / $pin_gain * 1e9
echo output noise $&onoise V/rtHz, pin gain $pin_gain
echo "vn_nv = $&vn_nv"

* Sweep the input-referred density for the datasheet plots
ac dec 10 1e5 1e9
let pin_gain_sweep = mag((v(out_p) - v(out_n)) / (v(in_p) - v(in_n)))
set gain_plot = "$curplot"
noise v(out_p,out_n) vsig_p dec 10 1e5 1e9

* The single point above made noise1, so this sweep's densities are in noise2
* and its integrated noise in noise3
setplot noise2
let input_nv = onoise_spectrum / {$gain_plot}.pin_gain_sweep * 1e9
set wr_singlescale
set wr_vecnames
wrdata noise31_spectrum.txt input_nv
.endc
.end
