* gainstep Verilog-A model at 32 codes

.param vcm = 1.1
.param frequency = 5e6

* Supply
vdd vdd 0 {vdd}

* Differential source, 50 Ohm per side
vcm cm 0 {vcm}
vsig_p src_p cm dc 0 ac 0.5
vsig_n src_n cm dc 0 ac -0.5
rsrc_p src_p in_p 50
rsrc_n src_n in_n 50

* Controls, set for each code by the control section
vtap0 tap0 0 0
vtap1 tap1 0 0
vtap2 tap2 0 0
vtap3 tap3 0 0
vfine1_0 fine1_0 0 0
vfine1_1 fine1_1 0 0
vfine1_2 fine1_2 0 0
vfine2 fine2 0 0

* Normal mode, offset loop on
voc_en oc_en 0 {vdd}
vpd pd 0 0

* Model with the parameters of this corner. Its poles already hold the 2 pF loads.
ndut vdd 0 in_p in_n out_p out_n tap0 tap1 tap2 tap3 fine1_0 fine1_1 fine1_2 fine2 oc_en pd gainstep_model
