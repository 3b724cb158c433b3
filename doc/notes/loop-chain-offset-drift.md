# Chain steps under mismatch with the loop on

With the offset loop in the circuit, the chain bench's ten mismatch samples at tt (signoff sim, stage 1 extracted, the other blocks as schematics) gave a worst step error of 0.280 dB and a largest step of 1.030 dB. With the loop left out of the same netlists the worst step error had been 0.152 dB. steps_mismatch and monotonic_mismatch still passed, but the largest step sat 0.02 dB under its limit of 1.05 dB.

A die with mismatch has a different output offset at each code, mostly at the fine2 and tap changes, and the loop takes each new offset up with a time constant of 4 to 8 us. Each code of the chain lasts 600 ns, so the output offset still drifts while the code's last two periods are measured. A straight ramp is not orthogonal to a sine over whole periods, and at code 0, where the output tone is about 3.5 mV, a drift of 0.1 mV over the window moved the one-bin DFT by about 0.05 dB.

The chain now fits the output over each window with a sine and a straight line together (least squares), and refers the sine to the pin phasor as before. With no drift the fit gives the plain DFT's value, and the tests of the measurement cover both. The same ten samples give a worst step error of 0.153 dB and a largest step of 0.893 dB, with 31 good steps and no reversal in every sample. The corner figures do not change, because a corner has no mismatch and hence no offset to take up.
