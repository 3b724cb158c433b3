* gainstep output buffer

.subckt buffer vdd vss in_p in_n out_p out_n nbias pd

* followers, body tied to source in their own p-well islands
xfollow_p vdd in_p out_p out_p sky130_fd_pr__nfet_01v8 w=288 l=0.5 nf=80 ad=84 as=84 pd=335 ps=335 $ 20 bias units, gm near 6 mS puts the 2 pF pole above 400 MHz
xfollow_n vdd in_n out_n out_n sky130_fd_pr__nfet_01v8 w=288 l=0.5 nf=80 ad=84 as=84 pd=335 ps=335 $ 20 bias units

* sinks
xsink_p out_p nbias vss vss sky130_fd_pr__nfet_01v8 w=280 l=2 nf=40 ad=81 as=81 pd=325 ps=325 $ 20 tail units, 0.4 mA
xsink_n out_n nbias vss vss sky130_fd_pr__nfet_01v8 w=280 l=2 nf=40 ad=81 as=81 pd=325 ps=325 $ 20 tail units, 0.4 mA

* power-down inverter
xpd_invn pd_b pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=1.58 ps=1.58
xpd_invp pd_b pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=2.58 ps=2.58

* Rest both outputs at vdd in power-down. The follower islands then sit at
* the deep n-well potential and no junction is forward biased.
xpd_out_p out_p pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ 1 fF on the output, charges 2 pF in tens of ns
xpd_out_n out_n pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
.ends buffer
