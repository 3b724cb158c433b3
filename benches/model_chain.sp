* gainstep chain for the model parameters

.param vcm = 1.1
.param amplitude = 1m
.param frequency = 5e6

* Supply
vdd vdd 0 {vdd}

* Differential source, 50 Ohm per side, AC for the small-signal runs and a sine for the cubic
vcm cm 0 {vcm}
vsig_p src_p cm dc 0 ac 0.5 sin(0 {amplitude} {frequency})
vsig_n src_n cm dc 0 ac -0.5 sin(0 {-amplitude} {frequency})
rsrc_p src_p in_p 50 noisy=0
rsrc_n src_n in_n 50 noisy=0

* Controls, set for each code by the control section
vtap0 tap0 0 0
vtap1 tap1 0 0
vtap2 tap2 0 0
vtap3 tap3 0 0
vfine1_0 fine1_0 0 0
vfine1_1 fine1_1 0 0
vfine1_2 fine1_2 0 0
vfine2 fine2 0 0

* Normal mode, offset loop on unless a control section opens it
voc_en oc_en 0 {vdd}

* Device under test, test_en and pd low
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
