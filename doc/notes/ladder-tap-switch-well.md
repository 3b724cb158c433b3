# Tap switches below threshold at the slow cold corner

The first tap-0 switch was a plain transmission gate with the PMOS n-well at vdd and the NMOS body at vss. At ss, -40 C and 1.62 V with the input common mode at 1.0 V, the NMOS sees 0.62 V of gate drive against a threshold near 0.8 V, and the PMOS sees 1.0 V against a threshold raised by 0.62 V of back bias. A 10 um switch measured about 30 kOhm, so 150 Ohm would have needed more than 2000 um of PMOS and several picofarads on the stage-1 gate.

Each switch PMOS now sits in its own n-well tied to its tap, and the fingers are about 1.5 um wide. The tap-0 PMOS (300 um) then measures 135 Ohm at that corner and 1.0 V, and 24 to 42 Ohm at tt over 1.0 to 1.2 V. The off switches add about 0.4 pF to each gate net. The runs that showed the fault and the fix were schematic operating-point and AC runs of the ladder alone, with a 1 pF gate load, at the four corners.

Note that each off switch now has a drain junction between the gate net and its own tap, and that the tied wells load the taps. In a schematic DC run at ss and 125 C with tap 3 selected, the tap-3 ratio moved by 0.1% at 0.5 V of differential input, 0.9% at 0.8 V and 3.5% at 1.0 V (under 0.1% up to 1.0 V with the wells at vdd). The 0.5 Vpp output at code 0 needs about 0.73 V peak at the pins, so the low codes are more distorted at hot corners than the chain alone would be. No distortion row covers those codes.

The tap-0 wells are now switched to vdd while tap 0 is off (see the note on the off tap-0 switch), which removed that distortion. The wells of taps 1 to 3 stay on their taps.
