* gainstep test mode
.subckt testmode vdd vss in_p in_n out_p out_n test_p test_n test_en test_inject test_negative pd

* Control gates. Each PMOS is drawn at 0.25 um, because at 0.15 um an off PMOS
* with vdd across it leaks about 0.2 uA/um at ff, 125 C and 1.98 V, and at
* 0.25 um four decades less. The controls are static.
xipdn pd_b pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
xipdp pd_b pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=2.58 ps=2.58
xiinjn inject_b test_inject vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
xiinjp inject_b test_inject vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=2.58 ps=2.58
xinegn negative_b test_negative vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
xinegp negative_b test_negative vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=2.58 ps=2.58

* Gate test_en with pd, so that in power-down every divider, the pin short and
* the output switches are off whatever the test controls say.
xienn en_b test_en en_s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
xienpd en_s pd_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
xienp en_b test_en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=2.58 ps=2.58
xienpdp en_b pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=2.58 ps=2.58
xitestn test_on en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
xitestp test_on en_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=2.58 ps=2.58

* short, plus and minus decode
xoshna short_on en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
xoshnb short_on test_inject vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
xoshpa sh_s en_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=4.58 ps=4.58
xoshpb short_on test_inject sh_s vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=4.58 ps=4.58
xishn short_b short_on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
xishp short_b short_on vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=2.58 ps=2.58
xoijna inject_on en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
xoijnb inject_on inject_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
xoijpa ij_s en_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=4.58 ps=4.58
xoijpb inject_on inject_b ij_s vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=4.58 ps=4.58
xiijn inject_on_b inject_on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
xiijp inject_on_b inject_on vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=2.58 ps=2.58
xoplna plus_on inject_on_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
xoplnb plus_on test_negative vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
xoplpa pl_s inject_on_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=4.58 ps=4.58
xoplpb plus_on test_negative pl_s vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=4.58 ps=4.58
xipln plus_b plus_on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
xiplp plus_b plus_on vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=2.58 ps=2.58
xomina minus_on inject_on_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
xominb minus_on negative_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
xomipa mi_s inject_on_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=4.58 ps=4.58
xomipb minus_on negative_b mi_s vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=4.58 ps=4.58
ximin minus_b minus_on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
ximip minus_b minus_on vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=2.58 ps=2.58

* Each pin has its own divider, and the switches that pick its ratio sit at the
* rails. A switch in the injection path would sit near 0.6 vdd, where a
* transmission gate reaches kilohms at ss -40 C and 1.62 V. Top arms of 8, 10 or
* 12 Ru over bottom arms of 20, 18 or 16 Ru give 20/28, 18/28 or 16/28 of vdd
* (plus, short, minus on the positive side). The short at 18/28 vdd keeps the
* stage-1 tails 80 mV clear of triode at 1.62 V and 125 C. Against the Ru
* differential ladder input this puts +-4/940 of vdd (k_inj = 0.004255) across
* the pins.

* divider, positive side
xrt8p1 x_p t8p_1 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrt8p2 t8p_1 t8p_2 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrt8p3 t8p_2 t8p_3 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrt8p4 t8p_3 t8p_4 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrt8p5 t8p_4 t8p_5 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrt8p6 t8p_5 t8p_6 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrt8p7 t8p_6 t8p_7 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrt8p8 t8p_7 t8_p vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrt10p1 t8_p t10p_1 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrt10p2 t10p_1 t10_p vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrt12p1 t10_p t12p_1 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrt12p2 t12p_1 t12_p vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrb16p1 x_p b16p_1 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrb16p2 b16p_1 b16p_2 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrb16p3 b16p_2 b16p_3 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrb16p4 b16p_3 b16p_4 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrb16p5 b16p_4 b16p_5 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrb16p6 b16p_5 b16p_6 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrb16p7 b16p_6 b16p_7 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrb16p8 b16p_7 b16p_8 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrb16p9 b16p_8 b16p_9 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrb16p10 b16p_9 b16p_10 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrb16p11 b16p_10 b16p_11 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrb16p12 b16p_11 b16p_12 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrb16p13 b16p_12 b16p_13 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrb16p14 b16p_13 b16p_14 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrb16p15 b16p_14 b16p_15 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrb16p16 b16p_15 b16_p vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrb18p1 b16_p b18p_1 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrb18p2 b18p_1 b18_p vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrb20p1 b18_p b20p_1 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrb20p2 b20p_1 b20_p vss sky130_fd_pr__res_high_po w=1.41 l=3.2

* rail switches, positive side
* The PMOS rail switches are off outside test mode with vdd less the pin voltage
* across them. At 160/0.15 um the six leaked 13 uA into the pins at ff, 125 C
* and 1.98 V. At 240/0.25 um each has the same on resistance and leaks 1 nA.
xst8p t8_p plus_b vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=0.25 nf=48 ad=69.6 as=69.6 pd=267.84 ps=267.84 $ about 22 Ohm at tt, 0.1% of the arm
xst10p t10_p short_b vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=0.25 nf=48 ad=69.6 as=69.6 pd=267.84 ps=267.84
xst12p t12_p minus_b vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=0.25 nf=48 ad=69.6 as=69.6 pd=267.84 ps=267.84
xsb20p b20_p plus_on vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=23.2 as=23.2 pd=89.28 ps=89.28 $ about 10 Ohm at tt, 0.05% of the arm
xsb18p b18_p short_on vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=23.2 as=23.2 pd=89.28 ps=89.28
xsb16p b16_p minus_on vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=23.2 as=23.2 pd=89.28 ps=89.28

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
xrt8n1 x_n t8n_1 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrt8n2 t8n_1 t8n_2 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrt8n3 t8n_2 t8n_3 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrt8n4 t8n_3 t8n_4 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrt8n5 t8n_4 t8n_5 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrt8n6 t8n_5 t8n_6 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrt8n7 t8n_6 t8n_7 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrt8n8 t8n_7 t8_n vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrt10n1 t8_n t10n_1 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrt10n2 t10n_1 t10_n vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrt12n1 t10_n t12n_1 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrt12n2 t12n_1 t12_n vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrb16n1 x_n b16n_1 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrb16n2 b16n_1 b16n_2 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrb16n3 b16n_2 b16n_3 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrb16n4 b16n_3 b16n_4 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrb16n5 b16n_4 b16n_5 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrb16n6 b16n_5 b16n_6 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrb16n7 b16n_6 b16n_7 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrb16n8 b16n_7 b16n_8 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrb16n9 b16n_8 b16n_9 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrb16n10 b16n_9 b16n_10 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrb16n11 b16n_10 b16n_11 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrb16n12 b16n_11 b16n_12 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrb16n13 b16n_12 b16n_13 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrb16n14 b16n_13 b16n_14 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrb16n15 b16n_14 b16n_15 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrb16n16 b16n_15 b16_n vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrb18n1 b16_n b18n_1 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrb18n2 b18n_1 b18_n vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrb20n1 b18_n b20n_1 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrb20n2 b20n_1 b20_n vss sky130_fd_pr__res_high_po w=1.41 l=3.2

* rail switches, negative side
xst8n t8_n minus_b vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=0.25 nf=48 ad=69.6 as=69.6 pd=267.84 ps=267.84
xst10n t10_n short_b vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=0.25 nf=48 ad=69.6 as=69.6 pd=267.84 ps=267.84
xst12n t12_n plus_b vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=0.25 nf=48 ad=69.6 as=69.6 pd=267.84 ps=267.84
xsb20n b20_n minus_on vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=23.2 as=23.2 pd=89.28 ps=89.28
xsb18n b18_n short_on vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=23.2 as=23.2 pd=89.28 ps=89.28
xsb16n b16_n plus_on vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=23.2 as=23.2 pd=89.28 ps=89.28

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
* Two PMOS back to back, their shared n-well on the middle node. A well on one
* pin would open its drain junction on large inputs at low codes, and a well
* on vdd leaves the gate off at ss -40 C with the pins near 1.0 V.
xshp_p in_p short_b short_mid short_mid sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=32 ad=46.4 as=46.4 pd=178.6 ps=178.6 $ about 400 Ohm for the pair at ss -40 C and 1.62 V
xshp_n in_n short_b short_mid short_mid sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=32 ad=46.4 as=46.4 pd=178.6 ps=178.6

* Output switches. The buffer output sits near 0.6 V, where the PMOS is weak, and
* the NMOS alone stays under 100 Ohm against the 1 MOhm meter. The PMOS is drawn
* at 0.25 um, because the outputs rest at vdd in power-down.
xoutpn out_p test_on test_p vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=44.64 ps=44.64
xoutpp out_p en_b test_p vdd sky130_fd_pr__pfet_01v8 w=20 l=0.25 nf=4 ad=5.8 as=5.8 pd=22.32 ps=22.32
xoutnn out_n test_on test_n vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=44.64 ps=44.64
xoutnp out_n en_b test_n vdd sky130_fd_pr__pfet_01v8 w=20 l=0.25 nf=4 ad=5.8 as=5.8 pd=22.32 ps=22.32

* estimated wire load
Cwire_x_p x_p vss 10f
Cwire_x_n x_n vss 10f
Cwire_test_p test_p vss 30f
Cwire_test_n test_n vss 30f
.ends testmode
