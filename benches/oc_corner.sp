* gainstep offset-loop high-pass corner

.include ../cells/gainstep.spice

.param vcm = 1.1
.param core_min = 0.017

.csparam core_min = {core_min}
.csparam supply = {vdd}

* Supply
vdd vdd 0 {vdd}

* Differential source at common mode, 50 Ohm per side
vcm cm 0 {vcm}
vsource_p source_p cm dc 0 ac 0.5
vsource_n source_n cm dc 0 ac -0.5
rsource_p source_p in_p 50
rsource_n source_n in_n 50

* Static controls, set per code and per leg below
vtap0 tap0 0 0
vtap1 tap1 0 0
vtap2 tap2 0 0
vtap3 tap3 0 0
vfine1_0 fine1_0 0 0
vfine1_1 fine1_1 0 0
vfine1_2 fine1_2 0 0
vfine2 fine2 0 0
voc_en oc_en 0 0

* Normal mode (test_en and pd low), oc_en switched per leg
xdut vdd 0 in_p in_n out_p out_n test_p test_n
+ tap0 tap1 tap2 tap3 fine1_0 fine1_1 fine1_2 fine2 0 0 0 oc_en 0 gainstep

* ADC sampling capacitors, 2.0 pF each
xload_p out_p 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=33
xload_n out_n 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=33

* Test pads and meter
xpad_p test_p 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=33
xpad_n test_n 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=33
rmeter_p test_p 0 1meg
rmeter_n test_n 0 1meg

.control
save v(vdd) v(in_p) v(in_n) v(out_p) v(out_n) v(xdut.oc_int_p) v(xdut.oc_int_n) v(xdut.xcore.xbias.core_rb)
set wr_singlescale
set wr_vecnames
set suffix = ".txt"
set high = "$&supply"

* Where Newton fails, fall back to a 200 us transient, long enough for the
* offset loop to settle, in place of the default 10 us
optran 1 1 1 100n 200u 0

echo code core_on core_off off_db > oc_corner_data.txt
foreach code 0 3 4 31

  * Decode: tap = 3 - code[4:3], fine2 = code[2], fine1 thermometer from code[1:0]
  let tap = 3 - floor($code / 8)
  let level = $code - 4 * floor($code / 4)
  let level_tap0 = (tap eq 0) * $high
  let level_tap1 = (tap eq 1) * $high
  let level_tap2 = (tap eq 2) * $high
  let level_tap3 = (tap eq 3) * $high
  let level_fine2 = (floor($code / 4) - 2 * floor($code / 8)) * $high
  let level_fine1_0 = (level ge 1) * $high
  let level_fine1_1 = (level ge 2) * $high
  let level_fine1_2 = (level ge 3) * $high
  alter vtap0 dc = $&level_tap0
  alter vtap1 dc = $&level_tap1
  alter vtap2 dc = $&level_tap2
  alter vtap3 dc = $&level_tap3
  alter vfine2 dc = $&level_fine2
  alter vfine1_0 dc = $&level_fine1_0
  alter vfine1_1 dc = $&level_fine1_1
  alter vfine1_2 dc = $&level_fine1_2

  * Close the loop and sweep the response
  alter voc_en dc = $high
  op
  let core_on = v(xdut.xcore.xbias.core_rb)
  let integrator = v(xdut.oc_int_p) - v(xdut.oc_int_n)
  set core_on = "$&core_on"
  echo code $code loop on with integrator output $&integrator V and core at $core_on V
  ac dec 40 1k 10meg
  let gain_db = db((v(out_p) - v(out_n)) / (v(in_p) - v(in_n)))
  wrdata oc_corner_code$code$suffix gain_db

  * Open the loop and take the 1 MHz gain
  alter voc_en dc = 0
  op
  let core_off = v(xdut.xcore.xbias.core_rb)
  set core_off = "$&core_off"
  ac lin 1 1meg 1meg
  let off_db = db((v(out_p) - v(out_n)) / (v(in_p) - v(in_n)))
  set off_db = "$&off_db"
  echo code $code loop off with 1 MHz gain $off_db dB and core at $core_off V

  echo $code $core_on $core_off $off_db >> oc_corner_data.txt
end

echo core_min $&core_min > oc_corner_setup.txt
.endc

.end
