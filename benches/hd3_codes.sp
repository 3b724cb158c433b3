* gainstep third harmonic at the codes of a gain ramp

.include ../cells/gainstep.spice
.param vcm = 1.1
.param core_min = 0.017
.param frequency = 5e6
.param amplitude = 5m

* Differential fundamental at the output, and the whole periods that measure it
.param swing_target = 0.5
.param swing_tolerance = 0.01
.param scaling_runs = 4
.param window_start = 400n
.param window_stop = 1.2u

* Control levels, set per code below
.param tap0_level = 0
.param tap1_level = 0
.param tap2_level = 0
.param tap3_level = 0
.param fine1_0_level = 0
.param fine1_1_level = 0
.param fine1_2_level = 0
.param fine2_level = 0

.csparam level = {vdd}
.csparam core_min = {core_min}
.csparam frequency = {frequency}
.csparam swing_target = {swing_target}
.csparam swing_tolerance = {swing_tolerance}
.csparam window_start = {window_start}
.csparam window_stop = {window_stop}
.csparam window = {window_stop - window_start}
.csparam scaling_runs = {scaling_runs}

* supply and differential 5 MHz source, 50 ohm per side
vdd vdd 0 {vdd}
vcm cm 0 {vcm}
vsig_p src_p cm dc 0 ac 0.5 sin(0 {amplitude} {frequency})
vsig_n src_n cm dc 0 ac -0.5 sin(0 {-amplitude} {frequency})
rsrc_p src_p in_p 50
rsrc_n src_n in_n 50

* controls, normal mode (oc_en high, test_en and pd low)
vhigh high 0 {vdd}
vtap0 tap0 0 dc {tap0_level}
vtap1 tap1 0 dc {tap1_level}
vtap2 tap2 0 dc {tap2_level}
vtap3 tap3 0 dc {tap3_level}
vfine1_0 fine1_0 0 dc {fine1_0_level}
vfine1_1 fine1_1 0 dc {fine1_1_level}
vfine1_2 fine1_2 0 dc {fine1_2_level}
vfine2 fine2 0 dc {fine2_level}
xdut vdd 0 in_p in_n out_p out_n test_p test_n tap0 tap1 tap2 tap3
+ fine1_0 fine1_1 fine1_2 fine2 0 0 0 high 0 gainstep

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

* Write the window and the target once
echo frequency $&frequency > hd3_codes_setup.txt
echo start $&window_start >> hd3_codes_setup.txt
echo stop $&window_stop >> hd3_codes_setup.txt
echo swing_target $&swing_target >> hd3_codes_setup.txt
echo swing_tolerance $&swing_tolerance >> hd3_codes_setup.txt

* Codes 0 to 7 give every stage setting its largest input at the pins, and
* codes 8, 16 and 24 the largest input at each other tap
foreach code 0 1 2 3 4 5 6 7 8 16 24

  * Decode as the gain register does: tap = 3 - code[4:3], fine2 = code[2],
  * fine1 thermometer from code[1:0]
  let code_value = $code
  let coarse = floor(code_value / 8)
  let fine1_count = code_value % 4
  let tap0_on = (coarse = 3) * level
  let tap1_on = (coarse = 2) * level
  let tap2_on = (coarse = 1) * level
  let tap3_on = (coarse = 0) * level
  let fine1_0_on = (fine1_count >= 1) * level
  let fine1_1_on = (fine1_count >= 2) * level
  let fine1_2_on = (fine1_count >= 3) * level
  let fine2_on = (floor(code_value / 4) % 2) * level
  alterparam tap0_level = $&tap0_on
  alterparam tap1_level = $&tap1_on
  alterparam tap2_level = $&tap2_on
  alterparam tap3_level = $&tap3_on
  alterparam fine1_0_level = $&fine1_0_on
  alterparam fine1_1_level = $&fine1_1_on
  alterparam fine1_2_level = $&fine1_2_on
  alterparam fine2_level = $&fine2_on

  reset

  * Start from the small-signal gain at the test frequency, so that most
  * codes reach the target swing in their first transient
  ac lin 1 $&frequency $&frequency
  let small_signal_gain = abs(v(out_p) - v(out_n))
  let first_level = swing_target / 4 / small_signal_gain
  set level_now = "$&first_level"
  alterparam amplitude = $level_now
  reset

  * Scale the input until the fundamental is on target. Loop state lives in
  * shell variables, because every tran starts a new plot.
  set runs = 0
  set converged = 0
  set failed = 0
  repeat $&scaling_runs
    let runs_now = $runs + 1
    set runs = "$&runs_now"
    tran 0.25n $&window_stop 0 0.25n

    * Check the bias core. Each measure starts from a value that it can't
    * return, so that a failed one is seen.
    let core = 1e30
    meas tran core find v(xdut.xcore.xbias.core_rb) at=$&window_stop
    if core > 1e29
      echo hd3_codes: the core measure failed at code $code, no figure
      set failed = 1
      break
    end
    if core < core_min
      echo hd3_codes: bias core off at code $code, v(core_rb) is $&core V, no figure
      set failed = 1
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
      echo hd3_codes: the fundamental measure failed at code $code, no figure
      set failed = 1
      break
    end
    let swing = 4 / window * sqrt(in_phase_integral ^ 2 + quadrature_integral ^ 2)
    echo hd3_codes: code $code run $runs at $level_now V per side gives $&swing Vpp
    if abs(swing / swing_target - 1) <= swing_tolerance
      set converged = 1
      break
    end
    if swing <= 0
      echo hd3_codes: no fundamental at the output at code $code, no figure
      set failed = 1
      break
    end

    * Rescale for the next run
    let scaled = $level_now * swing_target / swing
    set level_now = "$&scaled"
    alterparam amplitude = $level_now
    reset
  end
  if $failed = 1
    break
  end

  * Write the last run of the code for the post script, which judges its swing again
  linearize v(out_p) v(out_n)
  let out_diff = v(out_p) - v(out_n)
  wrdata hd3_codes_out_{$code}.txt out_diff
  echo amplitude_$code $level_now >> hd3_codes_setup.txt
  echo runs_$code $runs >> hd3_codes_setup.txt
  echo converged_$code $converged >> hd3_codes_setup.txt
end
.endc
.end
