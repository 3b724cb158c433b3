* gain register driving the gainstep model

.param vdd = 1.8
.param vcm = 1.1
.param input = 2m
.param tclk = 12.5n

* Supply
vdd vdd 0 {vdd}

* Differential DC input, 50 Ohm per side, its sign set by the polarity source of the sequence
vcm cm 0 {vcm}
esig_p src_p cm polarity 0 {input / 2}
esig_n src_n cm polarity 0 {-input / 2}
rsrc_p src_p in_p 50
rsrc_n src_n in_n 50

* ADC sample clock at 80 MHz
vclk clk 0 pulse(0 {vdd} {tclk / 2} 100p 100p {tclk / 2 - 100p} {tclk})

* Gain register in Icarus, inputs and outputs most significant bit first
aclk_code [clk rst_n code4 code3 code2 code1 code0]
+ [d_clk d_rst_n d_code4 d_code3 d_code2 d_code1 d_code0] logic_in
aregister [d_clk d_rst_n d_code4 d_code3 d_code2 d_code1 d_code0]
+ [d_tap3 d_tap2 d_tap1 d_tap0 d_fine1_2 d_fine1_1 d_fine1_0 d_fine2] gain_register
acontrols [d_tap3 d_tap2 d_tap1 d_tap0 d_fine1_2 d_fine1_1 d_fine1_0 d_fine2]
+ [tap3 tap2 tap1 tap0 fine1_2 fine1_1 fine1_0 fine2] logic_out

.model logic_in adc_bridge(in_low = {vdd / 2} in_high = {vdd / 2} rise_delay = 100p fall_delay = 100p)
.model logic_out dac_bridge(out_low = 0 out_high = {vdd} out_undef = {vdd / 2} t_rise = 100p t_fall = 100p)

* Model with its default parameters, which are the block gains of the plan, in
* normal mode (offset loop on)
ndut vdd 0 in_p in_n out_p out_n tap0 tap1 tap2 tap3 fine1_0 fine1_1 fine1_2 fine2 vdd 0 gainstep_model
.model gainstep_model gainstep
