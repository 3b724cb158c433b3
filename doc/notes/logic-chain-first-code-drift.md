# Code 0 misread under mismatch

The first run of the chain bench on 10 fixed-seed mismatch samples at tt (signoff sim, extracted stage 1) failed three samples, each on the step from code 0 to code 1 (0.354, 0.445 and 1.211 dB). Every other step of those samples was between 0.70 and 0.80 dB, and only the code-0 gain was off, by up to 0.41 dB.

The register sets code 0 only 1 ns into the run, so the operating point is solved with every ladder tap open (see the note on the d_cosim time unit). With mismatch the circuit carries an output offset of several millivolts, and after the taps close that offset drifted by about 1 mV over the first microsecond, while the code-0 window started 400 ns into the run. A drift within the two measured periods leaks into the one-bin DFT, and the code-0 output is only 7 mVpp.

The first code now starts 2 us into the run. The same 10 samples then gave 31 good steps each, with code-0 gains from -9.39 to -8.96 dB and the worst step 0.13 dB from 0.75 dB.
