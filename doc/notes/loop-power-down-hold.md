# Correction lost in a long power-down

In power-down loop_ref rests at vss, so the loop's common-mode control and the integrator loads are off, and nothing held int_p and int_n but leakage. The drain junctions of the 400 um PMOS pair face an n-well on vdd and lifted both integrator outputs toward vdd. The pd_hold bench (code 27, 5.9 mV at the pins, loop on, 30 ms of power-down) on the first circuit gave a held difference of 107.6 mV when pd rose and 0.00004 mV when it fell, with the common mode at 1.59 V. The loop then found its correction again from zero, and the output offset was back within 1 mV 27.8 us after pd fell at ss_hot, against 20 us. The powerdown bench held pd for 5 us and could not see it.

## Fix

Transmission gates part the pair's drains from the capacitors while pd is high, and a long-channel NMOS pulls each drain to vss. With the drains low each gate is held off by the integrator output above it, so only the junctions of the small switches, the loads and the reset switch remain on the held nodes. The held difference now droops by about 1% in 30 ms at 125 C, and the common mode falls from 0.91 to about 0.6 V.

Each line below is one signoff sim of the pd_hold bench (stage 1 extracted, the other blocks as schematics). The 1 MHz row is the oc_inband figure of the oc_corner bench at ff_cold, 0.0355 dB with no switch at all.

| Attempt | pd_hold at ss_hot | At ss_hot_low | Held difference after 30 ms | 1 MHz gain, loop on against off |
|---|---|---|---|---|
| PMOS switches 2/0.15, drains left open | 27.96 us | | 0.00004 mV | |
| The same with the drains pulled to vss | 17.4 us | 12.9 us | 107.0 mV | 0.0419 dB |
| PMOS switches 8/0.15 | 26.3 us | | | 0.038 dB |
| Transmission gates, NMOS 1/0.15 | 13.9 us | | 106.1 mV | 0.0369 dB |
| Transmission gates, NMOS 1/0.5 (kept) | 2.4 us | 3.2 us | 106.4 mV | 0.0383 dB |
| Transmission gates, NMOS 0.42/1 | 15.5 us | | 106.5 mV | 0.0403 dB |

The PMOS switch alone adds series resistance at the pair's drains, which raised the loop's 1 MHz gain by 0.006 dB at ff_cold. With the drains left open the pair's junctions lift them to vdd, and the switch then leaks by its channel into the held node.

## Wake-up after the hold

The spread of the figures above comes from the wake-up, not from the hold. A probe run at ss_hot (hand run of the pd_hold deck) shows the integrator enabled 0.47 us after pd falls, while the stage-1 common mode is still moving between 0.6 and 1.1 V. The loop integrates that transient, and the held difference can fall by up to 20% before the loop takes it back. How much it loses depends on where the transient lands against the restart of the common-mode control, which the held common mode shifts. Two hand-run attempts on that did not settle it: holding the integrator until 4 us after pd falls (10.6 us at ss_hot, 11.3 us at ss_hot_low), and parting the loads from the capacitors together with the pair until then (6.2 and 11.7 us). The kept circuit is the best of the runs above at both judged corners.

## Hold time

Hand runs of the pd_hold deck with the power-down length changed, on the kept circuit (the 30 ms line is the signoff run):

| Power-down | Figure at ss_hot | At ss_hot_low | Held difference at the wake (ss_hot) | Held common mode (ss_hot) |
|---|---|---|---|---|
| 30 ms | 2.4 us | 3.5 us | 106.4 mV | 0.61 V |
| 50 ms | 9.9 us | 10.0 us | 105.5 mV | 0.50 V |
| 70 ms | 16.5 us | 13.0 us | 104.5 mV | 0.40 V |
| 100 ms | 21.6 us | 13.4 us | 102.5 mV | 0.26 V |

At 125 C the correction is held for 70 ms of power-down within the 20 us limit. Beyond that the falling common mode slows the wake-up first. A run of 300 ms at ss_hot on the first cut of this repair (the same switches, before the bias and test-mode leakage repairs) left 8.0 mV of the difference at the wake, and the loop took 17.1 us to acquire the correction again from there. At the fast hot crossings the common mode falls faster: 17.1 us at ff, 125 C, 1.62 V, high resistors and 7.0 us at ff, 125 C, 1.98 V, low resistors after 30 ms on that first cut (signoff sim at a scratch configuration with those corners). doc/crossings.md gives the figures of the kept circuit.

## Other repairs in the same cell

- reset is now the NOR of pd and armed (oc_en and not test_inject), which equals the NOR of pd and run in every steady state. run rises three gate delays after pd falls, so the old reset pulsed to 1.35 V at every wake with oc_en high. A probe run at ss_hot after 50 us of power-down shows reset at most 18 uV after the wake.
- A PMOS 1/0.5 clamps pbias to vdd in power-down (pbias at 1.61999 V at ss_hot, against 0.33 V below vdd before), so the loop's PMOS sources are fully off.
- Every control gate of the loop has L = 0.25. An off device of L = 0.15 leaks about 0.4 uA a micron at ff, 125 C, 1.98 V, and the loop's gates drew 1.6 uA there in power-down (operating point with each block on its own supply source). A first cut at L = 0.5 took the loop's share to about 0.05 uA, but it slowed the freeze on an overload at ff_cold, where the recovery of the overload bench rose from 0.011 to 1.27 us (signoff run). At L = 0.25 the recovery is 0.011 us there and the powerdown bench gives 0.90 uA for the whole macro at ff, 125 C, 1.98 V with low resistors, the same as at L = 0.5.

## Bench slips met on the way

- The pd_hold deck first wrote its time points with 11 digits, which at 100 ms no longer told apart the steps around the pd edge, and its post script refused the data ("time goes back"). It now writes 15 digits.
- The pd pulse first had a period of 1 s, so a hand run of 1 s of power-down never woke. The period is now twice the run.
- `make crossings` first ran the powerdown bench without taking pd_current as printed, and the two cold crossings gave no value. The crossings configuration now carries as_printed for it.
- pd_hold was run at code 27 alone, and wake_offset at code 31 alone. Other codes were not run after a long power-down.
