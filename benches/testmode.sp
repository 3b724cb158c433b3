* gainstep test mode against normal mode, all 32 codes

.include ../cells/gainstep.spice

.param vcm = 1.1
.param core_min = 0.017
.param k_inj = {4 / 940}
.param source_open = 1e9

.csparam core_min = {core_min}
.csparam k_inj = {k_inj}
.csparam source_open = {source_open}

* Supply
vdd vdd 0 {vdd}

* Differential source, 50 Ohm per side
vcm cm 0 {vcm}
vsource_p source_p cm dc 0 ac 0.5
vsource_n source_n cm dc 0 ac -0.5
rsource_p source_p in_p 50 noisy=0
rsource_n source_n in_n 50 noisy=0

* Static controls, set per code by the loop below
vtap0 tap0 0 0
vtap1 tap1 0 0
vtap2 tap2 0 0
vtap3 tap3 0 0
vfine1_0 fine1_0 0 0
vfine1_1 fine1_1 0 0
vfine1_2 fine1_2 0 0
vfine2 fine2 0 0
vtest_en test_en 0 0
vtest_inject test_inject 0 0
vtest_negative test_negative 0 0

* Device under test with the offset loop on (oc_en high, pd low). test_en and
* test_inject are switched per leg, and test_inject forces the loop off inside.
xdut vdd 0 in_p in_n out_p out_n test_p test_n
+ tap0 tap1 tap2 tap3 fine1_0 fine1_1 fine1_2 fine2 test_en test_inject test_negative vdd 0 gainstep

* ADC sampling capacitors, 2.0 pF each
xload_p out_p 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=33
xload_n out_n 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=33

* Test pads and meter
xpad_p test_p 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=33
xpad_n test_n 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=33
rmeter_p test_p 0 1meg
rmeter_n test_n 0 1meg

.control
save v(vdd) v(in_p) v(in_n) v(out_p) v(out_n) v(test_p) v(test_n) v(xdut.xcore.xbias.core_rb)

* Read the supply from a first operating point
op
let supply = v(vdd)
set high = "$&supply"

* At 1.98 V and -40 C gmin stepping fails at nearly every point and source
* stepping solves it after. Skip gmin stepping at high supply, where it only
* costs time. At lower supplies gmin stepping is the faster of the two.
if supply > 1.9
  option gminsteps=0
end

* Results go into shell variables, because every analysis opens a new plot
echo code gain_mag gain_phase_deg short plus minus core_rb > testmode_data.txt
set code = 0
while $code < 32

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

  * Run normal mode, gain at 1 MHz referred to the pins
  alter vtest_en dc = 0
  alter vtest_inject dc = 0
  alter vtest_negative dc = 0
  alter rsource_p = 50
  alter rsource_n = 50
  op
  let core_rb = v(xdut.xcore.xbias.core_rb)
  set core_rb = "$&core_rb"
  ac lin 1 1e6 1e6
  let gain = (v(out_p) - v(out_n)) / (v(in_p) - v(in_n))
  let gain_mag = mag(gain)
  let gain_phase = 180 / pi * cph(gain)
  set gain_mag = "$&gain_mag"
  set gain_phase = "$&gain_phase"

  * Open the source and run test mode: short, then plus and minus injection
  alter rsource_p = $&source_open
  alter rsource_n = $&source_open
  alter vtest_en dc = $high
  op
  let pads = v(test_p) - v(test_n)
  set short = "$&pads"
  alter vtest_inject dc = $high
  op
  let pads = v(test_p) - v(test_n)
  let pins = v(in_p) - v(in_n)
  set plus = "$&pads"
  set pins_plus = "$&pins"
  alter vtest_negative dc = $high
  op
  let pads = v(test_p) - v(test_n)
  let pins = v(in_p) - v(in_n)
  set minus = "$&pads"
  set pins_minus = "$&pins"

  echo $code $gain_mag $gain_phase $short $plus $minus $core_rb >> testmode_data.txt
  echo code $code normal gain $gain_mag phase $gain_phase deg, test pads short $short plus $plus minus $minus
  let next = $code + 1
  set code = "$&next"
end

* Write the setup, with the pin injection of code 31 as a check
echo vdd $high > testmode_setup.txt
echo k_inj $&k_inj >> testmode_setup.txt
echo core_min $&core_min >> testmode_setup.txt
echo codes 32 >> testmode_setup.txt
echo pins_plus $pins_plus >> testmode_setup.txt
echo pins_minus $pins_minus >> testmode_setup.txt
.endc

.end
