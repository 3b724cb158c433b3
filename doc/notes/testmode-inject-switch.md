# Injection switches at mid-supply

The test-mode divider was first planned with one chain from vdd, two taps near 0.57 and 0.68 of vdd, and transmission gates from the taps to the injection resistors. Those gates carry the injection current, so their on-resistance adds to the 24 kOhm injection loop and enters k_inj directly. At ss, -40 C and 1.62 V the taps sit at 0.93 and 1.08 V, where even a PMOS with its well tied to the source measures about 98 kOhm um at 0.93 V and the NMOS is off. Keeping the error under 0.05 dB would have needed about 2000 um of PMOS for each of four gates, and the resistance still moved five times between corners.

Each pin now has its own divider, and the ratio is picked by switches at the rails (a PMOS at vdd, an NMOS at vss) that tap the top and bottom arms. Their on-resistance is a few tens of ohms in a 28 kOhm chain and is nearly the same in both injection states, so it cancels in the difference of the two injections. The design ratio is 8/982 (k_inj = 0.008147). Schematic runs of the ladder and test-mode blocks together measured 0.008134 (tt), 0.008133 (ss, -40 C), 0.008128 (ss, 125 C) and 0.008135 (ff, -40 C).
