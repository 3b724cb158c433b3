* gainstep corrected output offset at codes 0 and 31

.include ../cells/gainstep.spice

.param vcm = 1.1
.param core_min = 0.017
.param stop = 4u
.param step = 20n

.csparam core_min = {core_min}
.csparam supply = {vdd}
.csparam stop = {stop}
.csparam step = {step}

* Supply
vdd vdd 0 {vdd}

* Source at common mode, 50 Ohm per side
vcm cm 0 {vcm}
rsource_p cm in_p 50
rsource_n cm in_n 50

* Static controls, set per code below
vtap0 tap0 0 0
vtap1 tap1 0 0
vtap2 tap2 0 0
vtap3 tap3 0 0
vfine1_0 fine1_0 0 0
vfine1_1 fine1_1 0 0
vfine1_2 fine1_2 0 0
vfine2 fine2 0 0

* Normal mode with the offset loop on (oc_en high, test_en and pd low)
vhigh high 0 {vdd}
xdut vdd 0 in_p in_n out_p out_n test_p test_n
+ tap0 tap1 tap2 tap3 fine1_0 fine1_1 fine1_2 fine2 0 0 0 high 0 gainstep

* ADC sampling capacitors, 2.0 pF each
xload_p out_p 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=33
xload_n out_n 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=33

* Test pads and meter
xpad_p test_p 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=33
xpad_n test_n 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=33
rmeter_p test_p 0 1meg
rmeter_n test_n 0 1meg

.control
save v(vdd) v(out_p) v(out_n) v(xdut.oc_int_p) v(xdut.oc_int_n) v(xdut.xcore.xbias.core_rb)
set wr_singlescale
set wr_vecnames
set suffix = ".txt"
set high = "$&supply"

* Where Newton fails, fall back to a 200 us transient, long enough for the
* offset loop to settle, in place of the default 10 us. The code-31 point
* fails so in some mismatch samples at ff_cold.
optran 1 1 1 100n 200u 0

echo code core_rb int_p int_n offset > oc_residual_data.txt
foreach code 0 31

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

  * Find the closed-loop operating point
  op
  let core_rb = v(xdut.xcore.xbias.core_rb)
  let int_p = v(xdut.oc_int_p)
  let int_n = v(xdut.oc_int_n)
  let offset = v(out_p) - v(out_n)
  echo code $code integrator outputs $&int_p V and $&int_n V with output offset $&offset V
  echo $code $&core_rb $&int_p $&int_n $&offset >> oc_residual_data.txt

  * Confirm it with a short transient that starts from it
  tran $&step $&stop
  let offset = v(out_p) - v(out_n)
  let core_rb = v(xdut.xcore.xbias.core_rb)
  wrdata oc_residual_code$code$suffix offset core_rb
end

echo core_min $&core_min > oc_residual_setup.txt
echo stop $&stop >> oc_residual_setup.txt
.endc

.end
