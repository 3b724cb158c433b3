# The cubic run needs a time step that divides the third harmonic's period

The first run of the model bench at tt stopped in its distortion run with "time step 2.5e-10 s does not divide the period of 15000000.0 Hz". The run used the 0.25 ns step of the hd3 bench, which divides the 200 ns period of the 5 MHz fundamental but not the 66.7 ns period of the third harmonic, so the one-bin DFT at 15 MHz had no whole number of samples per period and refused the window.

The step of the cubic run is now one 256th of the third harmonic's period (0.26 ns), which divides both periods, and the 400 ns to 1.2 us window holds 4 periods of the fundamental and 12 of the third harmonic. The next run (`signoff sim signoff/gainstep.toml model --corner tt --samples 0`, stage 1 extracted and the other blocks as schematics) gave HD3 of -61.98 dBc at 0.2494 V, the same as the hd3 bench in the sign-off run (-61.98 dBc at tt).
