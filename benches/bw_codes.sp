* gainstep bandwidth and peaking at every code

.include ../cells/gainstep.spice
.param vcm = 1.1
.csparam level = {vdd}
.csparam core_min = 0.017

* supply and source, 50 ohm per side
vdd vdd 0 {vdd}
vcm cm 0 {vcm}
vsig_p src_p cm dc 0 ac 0.5
vsig_n src_n cm dc 0 ac -0.5
rsrc_p src_p in_p 50 noisy=0
rsrc_n src_n in_n 50 noisy=0

* controls, set per code below, normal mode (oc_en high, test_en and pd low)
vhigh high 0 {vdd}
vtap0 tap0 0 dc 0
vtap1 tap1 0 dc 0
vtap2 tap2 0 dc 0
vtap3 tap3 0 dc 0
vfine1_0 fine1_0 0 dc 0
vfine1_1 fine1_1 0 dc 0
vfine1_2 fine1_2 0 dc 0
vfine2 fine2 0 dc 0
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
save v(in_p) v(in_n) v(out_p) v(out_n) v(xdut.xcore.xbias.core_rb)
set wr_singlescale
set wr_vecnames
echo "code bw_mhz peaking_db gain_db" > bw_codes_table.txt

set bw_worst = 1e30
set bw_worst_code = -1
set peaking_worst = -1e30
set peaking_worst_code = -1
set complete = 1

let code = 0
while code < 32

  * Decode as the gain register does: tap = 3 - code[4:3], fine2 = code[2],
  * fine1 thermometer from code[1:0]
  let coarse = floor(code / 8)
  let fine2_bit = floor(code / 4) % 2
  let fine1_level = code % 4
  let tap0_on = (coarse = 3) * level
  let tap1_on = (coarse = 2) * level
  let tap2_on = (coarse = 1) * level
  let tap3_on = (coarse = 0) * level
  let fine1_0_on = (fine1_level >= 1) * level
  let fine1_1_on = (fine1_level >= 2) * level
  let fine1_2_on = (fine1_level >= 3) * level
  let fine2_on = fine2_bit * level
  alter vtap0 dc = $&tap0_on
  alter vtap1 dc = $&tap1_on
  alter vtap2 dc = $&tap2_on
  alter vtap3 dc = $&tap3_on
  alter vfine1_0 dc = $&fine1_0_on
  alter vfine1_1 dc = $&fine1_1_on
  alter vfine1_2 dc = $&fine1_2_on
  alter vfine2 dc = $&fine2_on
  set code_now = "$&code"

  * Check the bias core at this code
  op
  let core = v(xdut.xcore.xbias.core_rb)
  if core < core_min
    echo bw_codes: bias core off at code $code_now, v(core_rb) is $&core V, no figure
    set complete = 0
    break
  end

  * Gain referred to the pins. Each measure starts from a value that it
  * can't return, so that a failed one is seen.
  ac dec 40 1e6 2e9
  let gain_db = db((v(out_p) - v(out_n)) / (v(in_p) - v(in_n)))
  let mid_db = 1e30
  let peak_db = 1e30
  let bw_hz = 1e30
  meas ac mid_db find gain_db at=5e6
  meas ac peak_db max gain_db
  if mid_db > 1e29 or peak_db > 1e29
    echo bw_codes: the gain measure failed at code $code_now, no figure
    set complete = 0
    break
  end
  let corner_db = mid_db - 3
  meas ac bw_hz when gain_db=corner_db fall=1
  if bw_hz > 1e29
    echo bw_codes: no -3 dB point below 2 GHz at code $code_now, no figure
    set complete = 0
    break
  end
  let bw_mhz = bw_hz / 1e6
  let peaking_db = peak_db - mid_db
  echo bw_codes: code $code_now gain $&mid_db dB, -3 dB at $&bw_mhz MHz, peaking $&peaking_db dB
  echo "$code_now $&bw_mhz $&peaking_db $&mid_db" >> bw_codes_table.txt

  * Keep the worst of each figure with its code
  if bw_mhz < $bw_worst
    set bw_worst = "$&bw_mhz"
    set bw_worst_code = $code_now
  end
  if peaking_db > $peaking_worst
    set peaking_worst = "$&peaking_db"
    set peaking_worst_code = $code_now
  end

  let code = code + 1
end

* Print the worst figures only when every code was measured
if $complete = 1
  echo "bw_min_mhz = $bw_worst"
  echo "bw_min_code = $bw_worst_code"
  echo "peaking_max_db = $peaking_worst"
  echo "peaking_max_code = $peaking_worst_code"
end
.endc
.end
