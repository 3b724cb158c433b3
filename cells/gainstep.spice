* gainstep top level

* Blocks with the replica loop and the offset loop open
.subckt gainstep_open vdd vss in_p in_n out_p out_n test_p test_n
+ tap0 tap1 tap2 tap3 fine1_0 fine1_1 fine1_2 fine2 test_en test_inject test_negative oc_en pd
+ pbleed_ota pbleed oc_int_p oc_int_n oc_aux_p oc_aux_n

* bias and load replica
xbias vdd vss nbias ntail_stage1 ntail_stage2 pbleed_ota pbleed loop_ref pd bias

* signal path
xladder vdd vss in_p in_n g_p g_n tap0 tap1 tap2 tap3 ladder
xstage1 vdd vss g_p g_n s1_p s1_n ntail_stage1 pbleed fine1_0 fine1_1 fine1_2 stage1
xstage2 vdd vss s1_p s1_n s2_p s2_n ntail_stage2 pbleed fine2 stage2
xbuffer vdd vss s2_p s2_n out_p out_n nbias pd buffer

* output offset loop
xoffset_loop vdd vss out_p out_n s1_p s1_n s2_p s2_n nbias loop_ref oc_en test_inject pd
+ oc_int_p oc_int_n oc_aux_p oc_aux_n offset_loop

* production test
xtestmode vdd vss in_p in_n out_p out_n test_p test_n test_en test_inject test_negative pd testmode
.ends gainstep_open

* Both loops closed
.subckt gainstep vdd vss in_p in_n out_p out_n test_p test_n
+ tap0 tap1 tap2 tap3 fine1_0 fine1_1 fine1_2 fine2 test_en test_inject test_negative oc_en pd
xcore vdd vss in_p in_n out_p out_n test_p test_n
+ tap0 tap1 tap2 tap3 fine1_0 fine1_1 fine1_2 fine2 test_en test_inject test_negative oc_en pd
+ pbleed pbleed oc_int_p oc_int_n oc_int_p oc_int_n gainstep_open
.ends gainstep
