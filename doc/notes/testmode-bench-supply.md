# Test-mode testbench read no supply

The first version of the test-mode testbench read the supply from v(vdd) after its first operating point, but its save list held only the pins, outputs, pads and the bias node. The supply vector was then missing, every control level came out empty, and every code ran at code 0 with test mode off. The scratch run of the deck at tt showed it with "vector vdd is not available". The save list now includes v(vdd).
