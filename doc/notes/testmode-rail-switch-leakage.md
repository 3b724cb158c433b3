# Test-mode rail switches leaked at the fast hot crossings

In power-down the test mode gates test_en with pd, so every divider switch, the pin short and the output switches are off. The design review (Review of the modes landing, L9) found 23.78 µA of supply current with pd high at ff, 125 C and 1.98 V with low resistors and capacitors, against 0.71 µA at the worst of the five corners. That crossing is not one of the corners, so the powerdown bench never saw it.

## Cause

An operating-point deck with pd high at that crossing, run by hand from the powerdown bench's own run folder with the test mode fed from its own supply, pin and output sources, put 14.06 µA of the test mode's current on vdd and another 1.39 µA on the buffer outputs, which rest at vdd. Almost all of it came from PMOS drawn at 0.15 µm:

| Devices | Off current at ff, 125 C, 1.98 V |
|---|---|
| Six PMOS rail switches, 160/0.15 µm | 2.10 to 2.15 µA each, 12.7 µA in all |
| Two PMOS output switches, 20/0.15 µm | 0.70 µA each, from the outputs to the test pads |
| PMOS of the control gates, 2/0.15 and 4/0.15 µm | 1.3 µA in all, most of it in four gates at 0.27 to 0.37 µA each |
| Six NMOS rail switches, 80/0.15 µm | 14 nA each |

The rail switches leak from vdd through the top arms and the injection resistors, so 6.32 µA flowed out of the test mode into each input pin. A PMOS of 10 µm with its gate at vdd leaked 1.82 µA at 0.15 µm and 0.06 nA at 0.25 µm in the same models, with 1.98 V across it. The NMOS leak two to three decades less than those PMOS, so they were left as they were.

## Fix

Every PMOS of the cell that sees vdd across it while off is now drawn at 0.25 µm. The rail switches are 240/0.25 µm (nf = 48), which keep the on resistance of the old 160/0.15 µm (21.7 against 20.7 Ω at tt, 27.9 against 26.0 Ω at ss, -40 C and 1.62 V) and leak about 1 nA each at the crossing. The control gates and the output PMOS keep their widths, because the controls are static and the output PMOS is weak at the buffer's output level anyway. The pin-short PMOS have no path from vdd and are unchanged. The divider ratios are unchanged, and the measured pin injection stays at 0.004244 to 0.004249 of vdd over the five corners, so k_inj stays 4/940.

## Results

The same operating point now puts 0.009 µA of the test mode's current on vdd and 0.025 µA on the outputs, and 0.038 µA flows from each pin into the test mode. At ff, 125 C and 1.62 V with low resistors the same deck puts the test mode's share at 0.027 µA, against 8.45 µA before.

| Figure | Bench | Corner | Before | After |
|---|---|---|---|---|
| pd_current | powerdown | ff, 125 C, 1.98 V, low | 23.78 µA | 8.359 µA |
| pd_current | powerdown | ff, 125 C, 1.62 V, low | 13.51 µA | 5.083 µA |
| pd_current | powerdown | ss_hot | 0.709 µA | 0.325 µA |
| wake, wake_offset | powerdown | worst of the five corners | 4.2 and 10.4 µs | 4.2 and 10.2 µs |
| testmode.error_db | testmode | ff_cold, the worst | 0.0645 dB | 0.0647 dB |
| testmode.error_db, 10 samples | testmode | tt | 0.0987 dB | 0.0992 dB |
| testmode.error_db, 10 samples | testmode | ff_cold, the worst | 0.1088 dB | 0.1091 dB |
| testmode.error_db | testmode | ss_hot | 0.0194 dB | 0.0153 dB |
| Step error | chain | tt | 0.0469 dB | 0.0469 dB |
| Step error | chain | ss_hot_low | 0.0983 dB | 0.0983 dB |
| Input-referred noise, code 31 | noise31 | ss_hot | 8.04 nV/√Hz | 8.04 nV/√Hz |

These figures come from signoff sim of the powerdown, testmode, chain and noise31 benches with stage 1 extracted and the other blocks as schematics. The testmode runs with --corner took the 10 mismatch samples at each corner, not at tt alone. The rest of the power-down current at the fast hot crossings was in the bias and the offset loop, which were repaired in the same change. With all three repairs the powerdown bench gave 0.90 µA at ff, 125 C, 1.98 V with low resistors (signoff sim at a scratch configuration with that crossing as a corner).
