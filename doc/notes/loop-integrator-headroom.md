# Integrator pair in triode at 125 C

The first integrator pair had its n-well tied to its common source, like the input pairs of the stages. With the range input (5.9 mV of DC at the pins, code 27) the settled output offset came to 0.80 mV at tt but 3.7 mV at ss_hot and 6.1 mV at ss_hot_low. The common source sat at 1.09 V at ss_hot while the integrator outputs held about 0.92 V, and the output that rises to carry the correction took the pair device under it out of saturation, so the integrator's DC gain collapsed at the two hot corners.

The pair's n-well now sits on vdd. The body effect raises the threshold most where the source sits lowest, which is at 125 C, and moves the common source to 1.19 V at ss_hot while it moves by only 56 mV at ss_cold, where the tail still keeps 0.22 V. The settled offset became 0.83 mV at tt, 1.24 mV at ss_hot and 1.42 mV at ss_hot_low. The integrator's own gain (gm over the pair's gds, read from the operating point) is 155 at ss_hot_low and 295 at tt.

The rest came from the auxiliary pair. Its degeneration was cut from 10 Ru to 1 Ru a side, which doubles the gain from the integrator outputs to the amplifier output and needs only about 0.11 V of differential integrator swing for the whole range. The settled offset is now 0.41 mV at tt and ff_cold, 0.52 mV at ss_cold, 0.55 mV at ss_hot and 0.59 mV at ss_hot_low, and the loop gain at 10 Hz is 30 to 35 dB.

All figures come from hand-run operating-point decks on the schematic with stage 1 extracted, at the five corners of signoff/gainstep.toml.
