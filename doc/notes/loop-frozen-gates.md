# Frozen integrator gates and the operating point at ff_cold

The integrator freezes by opening both sense switches and tying its two gates together. In an overload that lasts microseconds the gates simply hold their charge, but with the loop off (oc_en low, test_inject high or pd high) they had no DC path at all, so their level was set by leakage, and ngspice had to find it through gmin.

The first sign-off run with the loop flagged ngspice's transient fallback in the testmode bench at ff_cold. There Newton fails from scratch at nearly every operating point, even with the loop left out, and gmin stepping fails after it, so every point needs source stepping. With the loop in, source stepping failed in 7 points of the 128, and the run took 341 s (signoff run, stage 1 extracted). A first repair kept the p-side sense switch closed whenever the loop was off, so that the gates followed out_p. It gave the gates a level, but the testmode run at ff_cold then fell back 22 times, and the loop-on operating point of oc_range at ff_cold fell back too and came out with the correction at zero (signoff sim, each bench at ff_cold).

The gates now reach their sense resistors through about 220 kOhm of high-resistance poly beside each switch. That path is 200 times the switch and leaves the normal loop unchanged, and in an overload the short between the gates passes only a few tenths of a millivolt of the output difference to the integrator. With it the oc_range point at ff_cold solves directly (range offset 0.45 mV, settling 17.9 us), and the testmode run at ff_cold solves every point without the fallback, in 239 s, with the test-mode error at 0.067 dB (signoff sim, stage 1 extracted). Every point there still goes through source stepping after gmin stepping fails, so the testmode deck now skips gmin stepping when the supply is above 1.9 V. The same run then takes 127 s with the same figures, while at tt, where gmin stepping succeeds, skipping it had made the run twice as long.
