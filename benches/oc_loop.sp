* gainstep offset-loop gain

.include ../cells/gainstep.spice

.param vcm = 1.1
.param core_min = 0.017

.csparam core_min = {core_min}
.csparam supply = {vdd}

* Supply
vdd vdd 0 {vdd}

* Source at common mode, 50 Ohm per side
vcm cm 0 {vcm}
rsource_p cm in_p 50
rsource_n cm in_n 50

* fine2 is set per leg below, for code 27 and code 31
vhigh high 0 {vdd}
vfine2 fine2 0 0

* Tap0, fine1 = 111, normal mode (oc_en high, test_en and pd low). The replica
* loop is closed on pbleed and the offset loop is opened at the integrator
* outputs.
xdut vdd 0 in_p in_n out_p out_n test_p test_n high 0 0 0 high high high fine2 0 0 0 high 0
+ pbleed pbleed int_p int_n aux_p aux_n gainstep_open

* Differential probe from the integrator outputs to the auxiliary gates, with
* a series voltage and a shunt current injection. Both are zero at DC, so the
* operating point is the closed-loop one. The n side is in antiphase.
vprobe_p aux_p int_p dc 0 ac 0.5
vprobe_n aux_n int_n dc 0 ac 0.5 180
iprobe_p 0 aux_p dc 0 ac 0
iprobe_n 0 aux_n dc 0 ac 0 180

* ADC sampling capacitors, 2.0 pF each
xload_p out_p 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=33
xload_n out_n 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=33

* Test pads and meter
xpad_p test_p 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=33
xpad_n test_n 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=33
rmeter_p test_p 0 1meg
rmeter_n test_n 0 1meg

.control
save v(vdd) v(int_p) v(int_n) v(aux_p) v(aux_n) i(vprobe_p) i(vprobe_n) v(xdut.xbias.core_rb)
set wr_singlescale
set wr_vecnames
set suffix = ".txt"
set high = "$&supply"

* Where Newton fails, fall back to a 200 us transient, long enough for the
* offset loop to settle, in place of the default 10 us
optran 1 1 1 100n 200u 0

echo code core_rb int_p int_n > oc_loop_data.txt
foreach code 27 31
  let level_fine2 = ($code eq 31) * $high
  alter vfine2 dc = $&level_fine2

  * Closed-loop operating point
  op
  let core_rb = v(xdut.xbias.core_rb)
  let int_p = v(int_p)
  let int_n = v(int_n)
  echo code $code operating point with integrator outputs $&int_p V and $&int_n V
  echo $code $&core_rb $&int_p $&int_n >> oc_loop_data.txt

  * Voltage injection: differential voltages either side of the probe
  alter @vprobe_p[acmag] = 0.5
  alter @vprobe_n[acmag] = 0.5
  alter @iprobe_p[acmag] = 0
  alter @iprobe_n[acmag] = 0
  ac dec 20 10 1g
  let drive = v(int_p) - v(int_n)
  let load = v(aux_p) - v(aux_n)
  let drive_re = real(drive)
  let drive_im = imag(drive)
  let load_re = real(load)
  let load_im = imag(load)
  set voltage_run = $curplot

  * Current injection: differential current through the probe into the integrator
  alter @vprobe_p[acmag] = 0
  alter @vprobe_n[acmag] = 0
  alter @iprobe_p[acmag] = 0.5
  alter @iprobe_n[acmag] = 0.5
  ac dec 20 10 1g
  let into_drive = i(vprobe_p) - i(vprobe_n)
  let into_drive_re = real(into_drive)
  let into_drive_im = imag(into_drive)
  let drive_re = {$voltage_run}.drive_re
  let drive_im = {$voltage_run}.drive_im
  let load_re = {$voltage_run}.load_re
  let load_im = {$voltage_run}.load_im
  wrdata oc_loop_code$code$suffix drive_re drive_im load_re load_im into_drive_re into_drive_im
end

echo core_min $&core_min > oc_loop_setup.txt
.endc

.end
