# Off tap-0 switch distorted the low codes

With every tap PMOS in an n-well tied to its own tap, the stage-1 gates carried -52.9 dBc of HD3 at code 0 at ss_hot, with 0.73 V peak of differential input at the pins. At code 0 the pins swing 7/8 of their signal away from the gates, so on each negative half cycle the drain junction of the off tap-0 PMOS (300 um) is forward biased by about 0.32 V between the gate net and its well on the pin. The runs were hand-run transients of the whole chain (stage 1 extracted) at 5 MHz, with HD3 taken from the stage-1 gate voltage over four whole periods.

| Run at ss_hot, 1.1 V common mode, code 0 | HD3 at the stage-1 gates |
|---|---|
| Ladder of single units, wells tied to the taps | -52.9 dBc |
| String divider, wells tied to the taps | -64.6 dBc |
| String divider, tap-0 wells switched | -88.2 dBc |
| String divider, every tap well switched | -86.9 dBc |

The string divider of these runs has a lower tap-3 source impedance, so the same junction current does less, but the junction still conducts. Only the switched well removes it.

## Fix

The tap-0 wells are now switched. While tap 0 is on, a small PMOS ties each well to its pin, so the switch keeps 135 Ohm at ss, -40 C, 1.62 V and a 1.0 V common mode. While tap 0 is off, a PMOS in its own well at vdd holds it at vdd, so no junction is forward biased. The wells of taps 1 to 3 stay tied to their taps, because their off switches swing at most 3/8 of the pin signal against the gates, and switching them too cost 1 to 6 MHz of bandwidth for no gain in HD3.

The gate-node HD3 was not run again on the final ladder of half impedance. Its output HD3 at code 0 is -55.9 dBc or better at every corner and common mode (hd3_codes bench, signoff run, stage 1 extracted), where stage 2 and stage 1 set it.
