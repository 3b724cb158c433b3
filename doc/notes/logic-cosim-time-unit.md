# Register outputs in d_cosim lag by one Verilog time unit

In a hand-run scratch deck of the gain register alone (ngspice with d_cosim and Icarus, resistive loads on the eight outputs), the outputs were all low at the operating point, although rst_n was low from time zero. The reset value (tap3 high) appeared only 1.0 ns into the transient, and every later update followed its clock edge by about 1.0 ns.

The cause is the Icarus shim of d_cosim. It advances the Verilog simulation in whole time units, and with `timescale 1ns/1ps` one unit is 1 ns. Events at Verilog time zero, including the asynchronous reset, run only once the transient has passed 1 ns, so the operating point sees every control bit at 0 (all ladder taps open).

Nothing was changed in the RTL. The lag is under a tenth of the 12.5 ns period at the 80 MHz maximum clock, and the chain testbench waits 200 ns after each code change before it measures. Note that the operating point of the chain is therefore solved with the stage-1 gates disconnected from the ladder, and the circuit must recover from that state within the first code's settle time.
