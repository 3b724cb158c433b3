# Chain run at ss_cold stalled in the bias core

The chain testbench at ss_cold (signoff sim, schematic) ran past the 30-minute limit of signoff, while tt, ss_hot and ff_cold each took about 40 s of CPU. A hand run of the same deck with the start-up file of signoff, and with the gain register replaced by fixed control levels, still advanced in steps of 16 to 64 ps. Every node of the bias core (core_rb, core_n and the start-up branch) alternated by 1 to 2 mV from one time step to the next. That points to ringing of the trapezoidal rule rather than to a circuit oscillation, because with `.option method=gear` the same 200 ns took 394 steps. The ringing appeared only with `ngbehavior=hsa` in the start-up file.

The revised bias cell no longer rings. The chain at ss_cold now takes 43 s of CPU with the default trapezoidal rule and gives 31 good steps, so the testbench keeps the default method. At tt, gear and the trapezoidal rule gave the same chain figures to four digits. If the stall comes back, check the bias core at ss_cold before you change the integration method, because gear would also damp a real oscillation.
