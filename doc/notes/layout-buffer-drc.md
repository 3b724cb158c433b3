# Two metal1 errors in the first buffer layout

The first draw of the buffer failed Magic's DRC in two places.

The nbias gate via of each sink sat on the axis of the 20-finger piece, right over its middle source and drain strip, and its metal1 came closer than 0.14 um to the strip's (met1.2). The nbias spine now runs over the middle gate finger, 1.145 um off the axis.

The unused gate contact of each one-finger piece (the power-down inverter and the output rest switches) carries a metal1 pad of 0.067 um2, under the minimum area of 0.083 um2 (met1.6). The pad is now widened, away from the source strip only, since a first widening towards it broke met1.2 again.
