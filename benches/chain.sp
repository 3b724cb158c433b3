* gainstep chain through all 32 codes

.include ../cells/gainstep.spice

.param vcm = 1.1
.param core_min = 0.017
.param frequency = 5e6
.param amplitude = 5m
.param tclk = 20n
.param code_start = 2u
.param settle = 200n
.param periods = 2
.param dwell = {settle + periods / frequency}
.param run_stop = {code_start + 32 * dwell}

* The first code is measured 2 us into the run. The operating point is solved
* with every tap open, and with mismatch the output offset then drifts by about
* 1 mV over the first microsecond, which leaks into the DFT of code 0.

* Timing for the post script
.csparam frequency = {frequency}
.csparam code_start = {code_start}
.csparam dwell = {dwell}
.csparam settle = {settle}
.csparam core_min = {core_min}
.csparam run_stop = {run_stop}

* Supply
vdd vdd 0 {vdd}

* Differential source, 20 mVpp, 50 Ohm per side
vsource_p source_p 0 sin({vcm} {amplitude} {frequency})
vsource_n source_n 0 sin({vcm} {-amplitude} {frequency})
rsource_p source_p in_p 50 noisy=0
rsource_n source_n in_n 50 noisy=0

* Device under test, normal mode (oc_en high, test_en and pd low)
xdut vdd 0 in_p in_n out_p out_n test_p test_n
+ tap0 tap1 tap2 tap3 fine1_0 fine1_1 fine1_2 fine2 0 0 0 vdd 0 gainstep

* ADC sampling capacitors, 2.0 pF each
xload_p out_p 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=33
xload_n out_n 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=33

* Test pads and meter
xpad_p test_p 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=33
xpad_n test_n 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=33
rmeter_p test_p 0 1meg
rmeter_n test_n 0 1meg

* Clock and reset
vclk clk 0 pulse(0 {vdd} {tclk / 2} 100p 100p {tclk / 2 - 100p} {tclk})
vrst_n rst_n 0 pwl(0 0 105n 0 105.1n {vdd})

* Binary code count, one code per dwell, changing half a clock period ahead of the capturing edge
vcode0 code0 0 pulse(0 {vdd} {code_start + dwell} 100p 100p {dwell - 100p} {2 * dwell})
vcode1 code1 0 pulse(0 {vdd} {code_start + 2 * dwell} 100p 100p {2 * dwell - 100p} {4 * dwell})
vcode2 code2 0 pulse(0 {vdd} {code_start + 4 * dwell} 100p 100p {4 * dwell - 100p} {8 * dwell})
vcode3 code3 0 pulse(0 {vdd} {code_start + 8 * dwell} 100p 100p {8 * dwell - 100p} {16 * dwell})
vcode4 code4 0 pulse(0 {vdd} {code_start + 16 * dwell} 100p 100p {16 * dwell - 100p} {32 * dwell})

* Gain register in Icarus, inputs and outputs most significant bit first
aclk_code [clk rst_n code4 code3 code2 code1 code0]
+ [d_clk d_rst_n d_code4 d_code3 d_code2 d_code1 d_code0] logic_in
aregister [d_clk d_rst_n d_code4 d_code3 d_code2 d_code1 d_code0]
+ [d_tap3 d_tap2 d_tap1 d_tap0 d_fine1_2 d_fine1_1 d_fine1_0 d_fine2] gain_register
acontrols [d_tap3 d_tap2 d_tap1 d_tap0 d_fine1_2 d_fine1_1 d_fine1_0 d_fine2]
+ [tap3 tap2 tap1 tap0 fine1_2 fine1_1 fine1_0 fine2] logic_out

* A single threshold keeps the clock from passing through an unknown state on its edges
.model logic_in adc_bridge(in_low = {vdd / 2} in_high = {vdd / 2} rise_delay = 100p fall_delay = 100p)
.model logic_out dac_bridge(out_low = 0 out_high = {vdd} out_undef = {vdd / 2} t_rise = 100p t_fall = 100p)
.model gain_register d_cosim simulation = "ivlng" sim_args = ["$ROOT/build/logic/gain_register.vvp"]

.control
save in_p in_n out_p out_n xdut.xcore.xbias.core_rb
tran 1n $&run_stop 0 1n

* Write the waveforms at a uniform step
linearize
let pins = v(in_p) - v(in_n)
let output = v(out_p) - v(out_n)
let core_rb = v(xdut.xcore.xbias.core_rb)
set wr_singlescale
set wr_vecnames
wrdata chain_data.txt pins output core_rb

* Write the timing beside them
echo frequency $&frequency > chain_setup.txt
echo start $&code_start >> chain_setup.txt
echo dwell $&dwell >> chain_setup.txt
echo settle $&settle >> chain_setup.txt
echo codes 32 >> chain_setup.txt
echo core_min $&core_min >> chain_setup.txt
.endc

.end
