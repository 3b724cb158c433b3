# The tap-1 fault went unjudged once the ladder was drawn

The planted fault tap1_crossed crossed the tap-1 transmission gates in the ladder's schematic alone. With the ladder simulated from its extracted layout, the faulted copy no longer matched its schematic, so every run of the chain bench gave no value ("not an extraction of this cell"). signoff counts a fault as caught only when a row goes from met to missed, and it reported the fault as uncaught (signoff run of the whole circuit).

The patch now makes the same slip in the schematic and in layout/ladder.tcl, and the fault rebuilds the extractions with `make extracted`. The layout carries the crossed tap-1 drains on a second output spine, 2 um east of the first, so the faulted ladder matches the faulted schematic. The chain on that extraction then gives 22 good steps at tt against the 31 of the function rows (signoff sim of the chain bench on a patched copy).

The fault is judged by the function_typical row, at tt alone. Judged by the function row at the five corners it reran the chain five times, and at 416 s it set the end of the sign-off run.
