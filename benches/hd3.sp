* gainstep third harmonic at code 31

.include ../cells/gainstep.spice
.param vcm = 1.1
.param core_min = 0.017
.param frequency = 5e6
.param amplitude = 5m

* Differential fundamental at the output, and the whole periods that measure it
.param swing_target = 0.5
.param swing_tolerance = 0.01
.param scaling_runs = 6
.param window_start = 400n
.param window_stop = 1.2u

.csparam core_min = {core_min}
.csparam frequency = {frequency}
.csparam first_amplitude = {amplitude}
.csparam swing_target = {swing_target}
.csparam swing_tolerance = {swing_tolerance}
.csparam window_start = {window_start}
.csparam window_stop = {window_stop}
.csparam window = {window_stop - window_start}
.csparam scaling_runs = {scaling_runs}

* supply and differential 5 MHz source, 50 ohm per side
vdd vdd 0 {vdd}
vcm cm 0 {vcm}
vsig_p src_p cm sin(0 {amplitude} {frequency})
vsig_n src_n cm sin(0 {-amplitude} {frequency})
rsrc_p src_p in_p 50
rsrc_n src_n in_n 50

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
save v(out_p) v(out_n) v(xdut.xcore.xbias.core_rb)
set wr_singlescale
set wr_vecnames

* Scale the input until the fundamental is on target, at most scaling_runs
* times. Loop state lives in shell variables, because every tran starts a new
* plot that hides the vectors of the last one.
set level = $&first_amplitude
set runs = 0
set converged = 0
set measured = 0
repeat $&scaling_runs
  let runs_now = $runs + 1
  set runs = "$&runs_now"
  tran 0.25n $&window_stop 0 0.25n

  * Check the bias core. Each measure starts from a value that it can't
  * return, so that a failed one is seen.
  let core = 1e30
  meas tran core find v(xdut.xcore.xbias.core_rb) at=$&window_stop
  if core > 1e29
    echo hd3: the core measure failed in run $runs, no figure
    break
  end
  if core < core_min
    echo hd3: bias core off, v(core_rb) is $&core V, no figure
    break
  end

  * Take the fundamental over whole periods, both quadratures
  let out_diff = v(out_p) - v(out_n)
  let in_phase = out_diff * cos(2 * pi * frequency * time)
  let quadrature = out_diff * sin(2 * pi * frequency * time)
  let in_phase_integral = 1e30
  let quadrature_integral = 1e30
  meas tran in_phase_integral integ in_phase from=$&window_start to=$&window_stop
  meas tran quadrature_integral integ quadrature from=$&window_start to=$&window_stop
  if abs(in_phase_integral) > 1e29 or abs(quadrature_integral) > 1e29
    echo hd3: the fundamental measure failed in run $runs, no figure
    break
  end
  let swing = 4 / window * sqrt(in_phase_integral ^ 2 + quadrature_integral ^ 2)
  set measured = 1
  set measured_level = $level
  echo hd3: run $runs at $level V per side gives $&swing Vpp
  if abs(swing / swing_target - 1) <= swing_tolerance
    set converged = 1
    break
  end
  if swing <= 0
    echo hd3: no fundamental at the output, no figure
    break
  end

  * Rescale for the next run
  let scaled = $level * swing_target / swing
  set level = "$&scaled"
  alterparam amplitude = $level
  reset
end

* Write the last run for the post script, which judges its swing again
if $measured = 1
  linearize v(out_p) v(out_n)
  let out_diff = v(out_p) - v(out_n)
  wrdata hd3_out.txt out_diff
  echo frequency $&frequency > hd3_setup.txt
  echo start $&window_start >> hd3_setup.txt
  echo stop $&window_stop >> hd3_setup.txt
  echo swing_target $&swing_target >> hd3_setup.txt
  echo swing_tolerance $&swing_tolerance >> hd3_setup.txt
  echo amplitude $measured_level >> hd3_setup.txt
  echo runs $runs >> hd3_setup.txt
  echo converged $converged >> hd3_setup.txt
end
.endc
.end
