# Divider switch leaked at the fast hot crossings

In power-down the 72 Ru bias divider is cut at vdd by a PMOS, and the pd inverter of the bias holds pd_b at vss. At ff, 125 C and 1.98 V with low resistors and capacitors, a crossing that none of the five corners reaches, the powerdown bench read 23.78 µA with pd high against the 42 µA limit (signoff sim with the crossing added as a corner to a scratch copy of the configuration). Stage 1 was extracted and the other blocks were schematics in every run below.

An operating point in power-down at the crossing, with a 0 V source in every supply and ground terminal of the bias, put 5.78 µA of the total in the bias. Two PMOS devices at l = 0.15 µm carried nearly all of it:

| Device | Size (µm) | ff, 125 C, 1.98 V, low | ff, 125 C, 1.62 V, low | Path to vss |
|---|---|---|---|---|
| Divider switch | 80/0.15 | 5.40 µA | 3.49 µA | The 72 Ru divider |
| pd inverter PMOS | 2/0.15 | 0.37 µA | 0.19 µA | The inverter NMOS |
| Every other device | | 4 nA | 4 nA | |
| Bias | | 5.78 µA | 3.68 µA | |

The switch current also lifted the divider top to 357 mV, so rep_gate rested at 233 mV and loop_ref at 60 mV instead of at vss. The parked core, the replica load, the replica amplifier and the start-up branch carried under 2 nA each. The NMOS clamps at l = 0.15 µm are on in power-down, and in normal mode they leak about 0.2 nA each at the crossing.

Channel length is the cause. A scratch run of the divider alone put the off current of the same 80 µm switch at 0.54 nA with l = 0.25 µm against 5.4 µA with l = 0.15 µm at the crossing. The switch is now 200/0.25 µm (nf = 40), and the inverter PMOS 2/0.25 µm. Because the longer channel raises the on-resistance, the switch was widened until normal-mode operating points put rep_ref between 0.43 and 0.57 mV under 50/72 of vdd at the five corners and the crossing (0.68 to 0.90 mV with the old switch). rep_gate and loop_ref moved by 0.31 mV or less. The pd input now drives about 50 µm² of gate in place of 12 µm².

| Figure | Bench and corner | Before | After |
|---|---|---|---|
| Bias share of the pd current | Operating point, ff, 125 C, 1.98 V, low | 5.78 µA | 4.0 nA |
| Bias share of the pd current | Operating point, ff, 125 C, 1.62 V, low | 3.68 µA | 3.7 nA |
| pd_current | powerdown, ff, 125 C, 1.98 V, low | 23.78 µA | 18.00 µA |
| pd_current | powerdown, ff, 125 C, 1.62 V, low | 13.51 µA | 9.84 µA |
| pd_current, worst of the five corners | powerdown, ss_hot | 0.709 µA | 0.587 µA |
| wake | powerdown, ss_cold | 4.2 µs | 4.2 µs |
| wake_offset | powerdown, ss_hot | 10.4 µs | 10.4 µs |
| startup | startup, ss_cold at -40 C | 4.989 µs | 4.989 µs |
| Replica loop phase margin | loop, ss_hot | 86.73 deg | 86.73 deg |
| Step error and span | chain, ss_hot_low | 0.0983 and 23.238 dB | 0.0981 and 23.238 dB |
| Step error and span | chain, tt | 0.0469 and 23.384 dB | 0.0470 and 23.384 dB |
| Power | power, tt | 7.7224 mW | 7.7225 mW |
| Code-31 spread | spread31, ss_hot_low | 0.307 dB | 0.308 dB |

The rest of the pd current at the crossing, 18.0 µA, was outside the bias, most of it in the test mode, whose own note gives its repair. With the repairs of the test mode and the offset loop as well, the powerdown bench gave 0.90 µA there (signoff sim at a scratch configuration with that crossing as a corner).
