# Extracted stage 1 slowed the chain tenfold

Magic extracts every finger of the drawn stage 1 as its own device, 732 transistors in place of the 12 of the schematic. With that netlist in the top level, the chain bench took 6 min 25 s at tt and the hd3 bench 4 min 43 s, against 39 s and about 30 s on the schematic (signoff sim, one thread each), and its figures agreed with the schematic to 0.005 dB.

`make extracted` now runs `signoff extract` on the stage-1 configuration and then layout/merge.tcl, which writes build/extracted/stage1_merged.spice with the fingers that share their nets, model and size merged into one device of nf fingers, split where a device would pass the 1 mm width of the kit's widest bin. The capacitors and resistors pass unchanged. signoff/gainstep.toml simulates that netlist. The chain at tt then took 42 s and gave the same figures as the netlist of every finger (span 23.365 dB in both, worst step error 0.0441 against 0.0442 dB).
