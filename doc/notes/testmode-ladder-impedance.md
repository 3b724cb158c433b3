# Test-mode injection halved by the faster ladder

The first signoff run after the ladder repair (R-2R arms of half the impedance, see the note on the middle taps) missed the test-mode row by a wide margin: 5.83 dB at ff_cold against 0.3 dB, and 5.75 to 5.86 dB over the 10 mismatch samples at tt (signoff run, stage 1 extracted, the other blocks as schematics). The planted fault loop_inject_gate then counted as not caught, because its row failed without it.

Each pin's test divider is a Thevenin source of several Ru, and the ladder's differential input resistance across the pins sets how much of the divider's difference reaches them. The divider had been ratioed for 2 Ru across the pins, which gave k_inj = 8/968 of vdd. With Ru across the pins the same divider puts 4/940 of vdd there, so the test gain read with the old k_inj came out 1.95 times high. The post script's own figure showed it: pin injection 0.004249 of vdd against the design 0.008264.

The bench and the production test now use k_inj = 4/940 (0.004255). The divider was left as it is, since the smaller injection still gives about ±38 mV at the outputs at code 31 at 1.8 V. The testmode bench then gave 0.065 dB at ff_cold and 0.018 dB at ss_hot_low, and 0.109 dB worst over the 10 mismatch samples at ff_cold (signoff sim, stage 1 extracted).
