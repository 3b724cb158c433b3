* gainstep output buffer

.subckt buffer vdd vss in_p in_n out_p out_n nbias

* followers, body tied to source in their own p-well islands
xfollow_p vdd in_p out_p out_p sky130_fd_pr__nfet_01v8 w=288 l=0.5 nf=80 ad=84 as=84 pd=335 ps=335 $ 20 bias units, gm near 6 mS puts the 2 pF pole above 400 MHz
xfollow_n vdd in_n out_n out_n sky130_fd_pr__nfet_01v8 w=288 l=0.5 nf=80 ad=84 as=84 pd=335 ps=335 $ 20 bias units
Cwell_p out_p vdd 200f $ estimated island to deep n-well junction, 560 um2
Cwell_n out_n vdd 200f $ estimated island to deep n-well junction, 560 um2

* sinks
xsink_p out_p nbias vss vss sky130_fd_pr__nfet_01v8 w=280 l=2 nf=40 ad=81 as=81 pd=325 ps=325 $ 20 tail units, 0.4 mA
xsink_n out_n nbias vss vss sky130_fd_pr__nfet_01v8 w=280 l=2 nf=40 ad=81 as=81 pd=325 ps=325 $ 20 tail units, 0.4 mA

* estimated wire loads
Cwire_out_p out_p vss 50f $ estimated wire load, route to the output pins
Cwire_out_n out_n vss 50f $ estimated wire load, route to the output pins
.ends buffer
