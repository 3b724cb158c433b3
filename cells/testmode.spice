* gainstep test mode
.subckt testmode vdd vss in_p in_n out_p out_n test_p test_n test_en test_inject test_negative

* control inverters
xienn en_b test_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
xienp en_b test_en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xiinjn inject_b test_inject vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
xiinjp inject_b test_inject vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xinegn negative_b test_negative vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
xinegp negative_b test_negative vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58

* short, plus and minus decode
xoshna short_on en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
xoshnb short_on test_inject vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
xoshpa sh_s en_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
xoshpb short_on test_inject sh_s vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
xishn short_b short_on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
xishp short_b short_on vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xoijna inject_on en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
xoijnb inject_on inject_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
xoijpa ij_s en_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
xoijpb inject_on inject_b ij_s vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
xiijn inject_on_b inject_on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
xiijp inject_on_b inject_on vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xoplna plus_on inject_on_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
xoplnb plus_on test_negative vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
xoplpa pl_s inject_on_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
xoplpb plus_on test_negative pl_s vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
xipln plus_b plus_on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
xiplp plus_b plus_on vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
xomina minus_on inject_on_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
xominb minus_on negative_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
xomipa mi_s inject_on_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
xomipb minus_on negative_b mi_s vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
ximin minus_b minus_on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
ximip minus_b minus_on vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58

* Each pin has its own divider, and the switches that pick its ratio sit at the
* rails. A switch in the injection path would sit near 0.6 vdd, where a
* transmission gate reaches kilohms at ss -40 C and 1.62 V. Top arms of 9, 11 or
* 13 Ru over bottom arms of 19, 17 or 15 Ru give 19/28, 17/28 or 15/28 of vdd
* (plus, short, minus on the positive side). Against the 2 Ru differential
* ladder input this puts +-8/982 of vdd (k_inj = 0.008147) across the pins.

* divider, positive side
xrt9p1 x_p t9p_1 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrt9p2 t9p_1 t9p_2 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrt9p3 t9p_2 t9p_3 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrt9p4 t9p_3 t9p_4 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrt9p5 t9p_4 t9p_5 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrt9p6 t9p_5 t9p_6 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrt9p7 t9p_6 t9p_7 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrt9p8 t9p_7 t9p_8 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrt9p9 t9p_8 t9_p vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrt11p1 t9_p t11p_1 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrt11p2 t11p_1 t11_p vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrt13p1 t11_p t13p_1 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrt13p2 t13p_1 t13_p vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrb15p1 x_p b15p_1 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrb15p2 b15p_1 b15p_2 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrb15p3 b15p_2 b15p_3 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrb15p4 b15p_3 b15p_4 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrb15p5 b15p_4 b15p_5 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrb15p6 b15p_5 b15p_6 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrb15p7 b15p_6 b15p_7 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrb15p8 b15p_7 b15p_8 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrb15p9 b15p_8 b15p_9 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrb15p10 b15p_9 b15p_10 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrb15p11 b15p_10 b15p_11 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrb15p12 b15p_11 b15p_12 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrb15p13 b15p_12 b15p_13 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrb15p14 b15p_13 b15p_14 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrb15p15 b15p_14 b15_p vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrb17p1 b15_p b17p_1 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrb17p2 b17p_1 b17_p vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrb19p1 b17_p b19p_1 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrb19p2 b19p_1 b19_p vss sky130_fd_pr__res_high_po w=1.41 l=3.2

* rail switches, positive side
xst9p t9_p plus_b vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=32 ad=46.4 as=46.4 pd=178.6 ps=178.6 $ about 25 Ohm at tt, 0.1% of the arm
xst11p t11_p short_b vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=32 ad=46.4 as=46.4 pd=178.6 ps=178.6
xst13p t13_p minus_b vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=32 ad=46.4 as=46.4 pd=178.6 ps=178.6
xsb19p b19_p plus_on vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=23.2 as=23.2 pd=89.28 ps=89.28 $ about 10 Ohm at tt, 0.05% of the arm
xsb17p b17_p short_on vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=23.2 as=23.2 pd=89.28 ps=89.28
xsb15p b15_p minus_on vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=23.2 as=23.2 pd=89.28 ps=89.28

* injection resistor, positive side
xrinjp1 x_p injp_1 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrinjp2 injp_1 injp_2 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrinjp3 injp_2 injp_3 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrinjp4 injp_3 injp_4 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrinjp5 injp_4 injp_5 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrinjp6 injp_5 injp_6 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrinjp7 injp_6 injp_7 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrinjp8 injp_7 injp_8 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrinjp9 injp_8 injp_9 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrinjp10 injp_9 in_p vss sky130_fd_pr__res_high_po w=1.41 l=3.2

* divider, negative side
xrt9n1 x_n t9n_1 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrt9n2 t9n_1 t9n_2 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrt9n3 t9n_2 t9n_3 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrt9n4 t9n_3 t9n_4 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrt9n5 t9n_4 t9n_5 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrt9n6 t9n_5 t9n_6 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrt9n7 t9n_6 t9n_7 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrt9n8 t9n_7 t9n_8 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrt9n9 t9n_8 t9_n vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrt11n1 t9_n t11n_1 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrt11n2 t11n_1 t11_n vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrt13n1 t11_n t13n_1 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrt13n2 t13n_1 t13_n vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrb15n1 x_n b15n_1 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrb15n2 b15n_1 b15n_2 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrb15n3 b15n_2 b15n_3 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrb15n4 b15n_3 b15n_4 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrb15n5 b15n_4 b15n_5 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrb15n6 b15n_5 b15n_6 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrb15n7 b15n_6 b15n_7 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrb15n8 b15n_7 b15n_8 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrb15n9 b15n_8 b15n_9 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrb15n10 b15n_9 b15n_10 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrb15n11 b15n_10 b15n_11 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrb15n12 b15n_11 b15n_12 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrb15n13 b15n_12 b15n_13 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrb15n14 b15n_13 b15n_14 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrb15n15 b15n_14 b15_n vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrb17n1 b15_n b17n_1 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrb17n2 b17n_1 b17_n vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrb19n1 b17_n b19n_1 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrb19n2 b19n_1 b19_n vss sky130_fd_pr__res_high_po w=1.41 l=3.2

* rail switches, negative side
xst9n t9_n minus_b vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=32 ad=46.4 as=46.4 pd=178.6 ps=178.6
xst11n t11_n short_b vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=32 ad=46.4 as=46.4 pd=178.6 ps=178.6
xst13n t13_n plus_b vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=32 ad=46.4 as=46.4 pd=178.6 ps=178.6
xsb19n b19_n minus_on vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=23.2 as=23.2 pd=89.28 ps=89.28
xsb17n b17_n short_on vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=23.2 as=23.2 pd=89.28 ps=89.28
xsb15n b15_n plus_on vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=23.2 as=23.2 pd=89.28 ps=89.28

* injection resistor, negative side
xrinjn1 x_n injn_1 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrinjn2 injn_1 injn_2 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrinjn3 injn_2 injn_3 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrinjn4 injn_3 injn_4 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrinjn5 injn_4 injn_5 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrinjn6 injn_5 injn_6 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrinjn7 injn_6 injn_7 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrinjn8 injn_7 injn_8 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrinjn9 injn_8 injn_9 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrinjn10 injn_9 in_n vss sky130_fd_pr__res_high_po w=1.41 l=3.2

* pin short
xshn in_p short_on in_n vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=2.9 as=2.9 pd=12.32 ps=12.32 $ carries only the divider mismatch current
xshp in_p short_b in_n vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=8 ad=5.8 as=5.8 pd=24.64 ps=24.64

* Output switches. The buffer output sits near 0.6 V, where the PMOS is weak, and
* the NMOS alone stays under 100 Ohm against the 1 MOhm meter.
xoutpn out_p test_en test_p vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=44.64 ps=44.64
xoutpp out_p en_b test_p vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=22.32 ps=22.32
xoutnn out_n test_en test_n vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=44.64 ps=44.64
xoutnp out_n en_b test_n vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=22.32 ps=22.32

* estimated wire load
Cwire_x_p x_p vss 10f
Cwire_x_n x_n vss 10f
Cwire_test_p test_p vss 30f
Cwire_test_n test_n vss 30f
.ends testmode
