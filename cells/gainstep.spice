* gainstep top level

* Blocks with the replica loop open between the OTA output and the bleed gates
.subckt gainstep_open vdd vss in_p in_n out_p out_n test_p test_n
+ tap0 tap1 tap2 tap3 fine1_0 fine1_1 fine1_2 fine2 test_en test_inject test_negative
+ pbleed_ota pbleed

* bias and load replica
xbias vdd vss nbias ntail_stage1 ntail_stage2 pbleed_ota pbleed bias

* signal path
xladder vdd vss in_p in_n g_p g_n tap0 tap1 tap2 tap3 ladder
xstage1 vdd vss g_p g_n s1_p s1_n ntail_stage1 pbleed fine1_0 fine1_1 fine1_2 stage1
xstage2 vdd vss s1_p s1_n s2_p s2_n ntail_stage2 pbleed fine2 stage2
xbuffer vdd vss s2_p s2_n out_p out_n nbias buffer

* production test
xtestmode vdd vss in_p in_n out_p out_n test_p test_n test_en test_inject test_negative testmode
.ends gainstep_open

* Closed replica loop
.subckt gainstep vdd vss in_p in_n out_p out_n test_p test_n
+ tap0 tap1 tap2 tap3 fine1_0 fine1_1 fine1_2 fine2 test_en test_inject test_negative
xcore vdd vss in_p in_n out_p out_n test_p test_n
+ tap0 tap1 tap2 tap3 fine1_0 fine1_1 fine1_2 fine2 test_en test_inject test_negative
+ pbleed pbleed gainstep_open
.ends gainstep
