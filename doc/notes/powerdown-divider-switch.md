# Divider switch moved the stage common mode

In power-down the 72 Ru bias divider is cut by a PMOS between vdd and its top end. It is placed at vdd, not at vss, so that every tap falls to vss with pd high. loop_ref (12/72 of vdd) then rests at vss with nbias and the tail lines, and the offset loop, which takes its currents from nbias and loop_ref, turns off with them. A switch at the vss end would have left every tap, loop_ref included, at vdd.

The first switch was 40/0.15 µm (nf = 8). Its on-resistance adds in series with the 72 Ru, so every tap moves down by the same fraction. Normal-mode operating points with pd low (signoff sim of a scratch operating-point deck, stage 1 extracted, the other blocks as schematics) put rep_ref 1.4 mV under its value without the switch at tt, 1.5 mV at ss_cold and 1.8 mV at ss_hot_low. The stage-output and output common modes followed it. These shifts are far inside the headroom budgets, but they were larger than the 1 mV that the switch was meant to cost. Taken from the shifts, the switch measured about Ru/12 at tt and Ru/9 at ss_hot_low.

The switch is now 80/0.15 µm (nf = 16), the same device as the test-mode rail switches. The same runs put rep_ref 0.7 mV low at tt, ss_cold and ss_hot, 0.8 mV at ff_cold and 0.9 mV at ss_hot_low. The supply current at tt is 4.223 mA with and without the power-down switches. With them in, the power, startup and testmode benches at tt read 7.60 mW, 4.24 µs (at -40 C) and 0.031 dB. Those three benches were not run without the switches.
