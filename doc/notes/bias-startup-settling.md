# Start-up figure timed the supply ramp

The first startup bench judged the bias core alone and printed 0.95 to 1.00 us, the end of the 1 us supply ramp. With the stage nodes saved at ss_cold and -40 C, the bleed gate line settled within 5 mV only at 4.3 us and the stage outputs at 4.5 us, because the replica amplifier slews the bleed gates and its compensation capacitor on its own tail current. A dead amplifier or an open tail line would still have printed 1.0 us.

The bench now writes the core, the bleed gate line, both tail lines and both stage-output common modes, and takes the latest settling of them (1% of the final value for the core, 5 mV for the voltages). It first solves an operating point at the full supply and gives no figure when a final value is off that point, when a stage common mode ends more than 50 mV from the replica reference, or when the operating point was not solved at the full supply. A planted fault that cuts the amplifier output from the bleed gates (replica_open) gives no figure at any corner.

On the first circuit the new bench read 4.51 us at ss_cold and -40 C (signoff sim, schematic). On the repaired circuit, whose bleed gates carry more area, it reads 5.05 us there (signoff run, stage 1 extracted, the other blocks as schematics), against the 10 us limit.
