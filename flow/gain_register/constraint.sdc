# gain_register timing constraints

current_design gain_register

# Time the ADC sample clock at its highest rate, 80 MHz
set clk_period 12.5
create_clock -name clk -period $clk_period [get_ports clk]

# Margin for the jitter of the sample clock
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set code_ports [get_ports {code[*]}]
set control_ports [get_ports {tap[*] fine1[*] fine2}]

# Every input comes from a buffer of the chip's logic
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]

# Each control drives the gates of its switches in the amplifier: tap0 the
# most, 126 um of gate width in the ladder at an estimated 1.7 fF/um, with
# 40 fF of wire. Every output is given that load.
set_load 0.25 [all_outputs]

# 5% on every cell and net delay, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port budgets count from the mean clock arrival at the registers once the
# tree is built, and from the ideal clock before it
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# code comes from flip-flops of the TGC sequencer on the same clock: 40% of
# the period for their clock-to-output time and the wire across the chip, and
# at least 0.3 ns, a flip-flop's clock-to-output time at the fast corner
# (0.17 ns unloaded) with its wire
set_input_delay {*}$outside -max [expr {0.4 * $clk_period}] $code_ports
set_input_delay {*}$outside -min 0.3 $code_ports

# The controls drive the switch drivers of the amplifier, which must settle
# before the next sample: 40% of the period is left for the wire and the
# switches. The switches hold no data, so the hold budget is zero.
set_output_delay {*}$outside -max [expr {0.4 * $clk_period}] $control_ports
set_output_delay {*}$outside -min 0.0 $control_ports

# rst_n is asserted asynchronously and released synchronously: its release
# reaches only the two-stage synchroniser, whose first stage may go
# metastable and has a whole period to settle. Its delay is bounded to half a
# period, apart from the clock tree, and it is not held to a removal time.
set_max_delay [expr {0.5 * $clk_period}] -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
