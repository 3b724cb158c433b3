# Tests of the model bench and the compiled model

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches model.tcl]

# Decoding of codes into control levels
test model-controls-ends "codes 0 and 31 select the end settings" -body {
    list [controls 0] [controls 31]
} -result {{tap0 0 tap1 0 tap2 0 tap3 1 fine1_0 0 fine1_1 0 fine1_2 0 fine2 0} {tap0 1 tap1 0 tap2 0 tap3 0 fine1_0 1 fine1_1 1 fine1_2 1 fine2 1}}

test model-controls-middle "code 14 is tap 2, fine1 011 and fine2 on" -body {
    controls 14
} -result {tap0 0 tap1 0 tap2 1 tap3 0 fine1_0 1 fine1_1 1 fine1_2 0 fine2 1}

test model-controls-range "a code outside 0 to 31 fails" -body {
    controls 32
} -returnCodes error -result "code '32' is not 0 to 31"

test model-code-lines "the control sources take vdd or zero" -body {
    lindex [split [code_lines 1 1.62] \n] 4
} -result {alter vfine1_0 dc = 1.62}

# Reading of the logs
test model-read "name = value lines are read" -body {
    read_values "Circuit: x\nladder_db3 = -1.806921e+01\nbuffer_db = -0.092\n" {ladder_db3 buffer_db}
} -result {ladder_db3 -1.806921e+01 buffer_db -0.092}

test model-read-missing "a missing value fails" -body {
    read_values "bias core off, v(core_rb) is 0 V, no figures\n" {ladder_db3}
} -returnCodes error -result "expected one ladder_db3 line, found 0"

test model-read-twice "a value printed twice fails" -body {
    read_values "gain_db1 = 1.0\ngain_db1 = 2.0\n" {gain_db1}
} -returnCodes error -result "expected one gain_db1 line, found 2"

test model-read-garbled "a value that is not a number fails" -body {
    read_values "stage2_db1 = nan\n" {stage2_db1}
} -returnCodes error -result "stage2_db1 is 'nan', not a number"

test model-read-prefix "a longer name is not taken for a shorter one" -body {
    read_values "gain_db10 = 3.0\n" {gain_db1}
} -returnCodes error -result "expected one gain_db1 line, found 0"

# Response table, bandwidth and poles
proc two_poles {p1 p2} {
    set table {}
    for {set point 0} {$point <= 120} {incr point} {
        set frequency [expr {1e6 * 10 ** ($point / 40.0)}]
        set db [expr {-10.0 * log10((1 + ($frequency / $p1) ** 2) * (1 + ($frequency / $p2) ** 2))}]
        lappend table [list $frequency $db [pole_phase $p1 $p2 $frequency]]
    }
    return $table
}

test model-response-read "an AC table is read" -body {
    read_response [file join $here cases model_response.txt]
} -result {{1e6 14.19 -0.7} {5e6 14.18 -3.7} {2e8 11.0 -80.0}}

test model-response-garbled "an AC table with a word in it fails" -body {
    read_response [file join $here cases model_response_garbled.txt]
} -returnCodes error -match glob -result "*not a number"

test model-response-missing "a missing AC table fails" -body {
    read_response [file join $here cases model_response_none.txt]
} -returnCodes error -match glob -result "no response file *"

test model-bandwidth "the -3 dB frequency of one pole is the pole" -body {
    format %.2g [bandwidth [two_poles 1e8 1e15]]
} -result 1e+08

test model-bandwidth-flat "a response that never falls fails" -body {
    bandwidth {{1e6 0 0} {1e7 -1 -5} {1e8 -2 -40}}
} -returnCodes error -result "the gain never falls 3 dB"

test model-poles-fit "two poles come back from their bandwidth and phase" -body {
    set f3 1.2e8
    set p1 1.4e8
    set x [expr {($f3 / $p1) ** 2}]
    set p2 [expr {$f3 / sqrt(2.0 / (1.0 + $x) - 1.0)}]
    lassign [fit_poles $f3 [pole_phase $p1 $p2 5e6] 5e6] a b how
    list [format %.4g $a] [format %.4g $b] [format %.4g $p2] $how
} -match glob -result {1.4e+08 * * fitted}

test model-poles-second "the second fitted pole is the one that sets the bandwidth" -body {
    set f3 1.2e8
    set p1 1.4e8
    set x [expr {($f3 / $p1) ** 2}]
    set p2 [expr {$f3 / sqrt(2.0 / (1.0 + $x) - 1.0)}]
    lassign [fit_poles $f3 [pole_phase $p1 $p2 5e6] 5e6] a b
    expr {abs($b / $p2 - 1) < 1e-6}
} -result 1

test model-poles-lag "more lag than two real poles gives equal poles at the bandwidth" -body {
    lassign [fit_poles 1.2e8 -3.75 5e6] a b how
    list [format %.4g $a] [format %.4g $b] $how [format %.2g [bandwidth [two_poles $a $b]]]
} -result {1.865e+08 1.865e+08 equal 1.2e+08}

test model-lag-inverted "an inverting response is referred to its low-frequency half turn" -body {
    format %.2f [lag {{1e6 0 179.3} {1e7 0 176.0} {1e8 0 150.0}} 1e7]
} -result -4.00

# Cubic from the harmonics of y = x + c x^3
proc harmonics {c amplitude phase} {
    set first [expr {$amplitude + 0.75 * $c * $amplitude ** 3}]
    set third [expr {0.25 * $c * $amplitude ** 3}]
    return [list [list [expr {$first * cos($phase)}] [expr {$first * sin($phase)}]] \
        [list [expr {$third * cos(3 * $phase)}] [expr {$third * sin(3 * $phase)}]]]
}

test model-cubic-compressing "a compressing cubic gives its HD3 and a negative sign" -body {
    lassign [harmonics -0.1 0.25 0.7] first third
    lassign [cubic_terms $first $third] hd3 sign amplitude
    list [format %.2f $hd3] $sign [format %.4f $amplitude]
} -result {-56.08 -1 0.2488}

test model-cubic-expanding "an expanding cubic gives a positive sign" -body {
    lassign [harmonics 0.1 0.25 -2.0] first third
    lindex [cubic_terms $first $third] 1
} -result 1

# Worst difference and model card
test model-worst "the worst difference is found in both orders" -body {
    set results {}
    foreach pair [list [worst_error {1.0 2.0 3.0} {1.1 2.0 2.7}] [worst_error {1.1 2.0 2.7} {1.0 2.0 3.0}]] {
        lappend results [format %.3f [lindex $pair 0]] [lindex $pair 1]
    }
    set results
} -result {0.300 2 0.300 2}

test model-worst-short "unequal lists fail" -body {
    worst_error {1.0 2.0} {1.0}
} -returnCodes error -result "2 model gains against 1 chain gains"

test model-distance "the largest bandwidth distance is found above and below the transistors" -body {
    set results {}
    foreach pair [list [worst_distance {1.25e8 0.9e8} {1e8 1e8}] [worst_distance {0.9e8 0.75e8} {1e8 1e8}]] {
        lappend results [format %.3f [lindex $pair 0]] [lindex $pair 1]
    }
    set results
} -result {25.000 0 25.000 1}

test model-distance-relative "the distance is taken against the transistors' bandwidth" -body {
    format %.3f [lindex [worst_distance {2e8 3e8} {1e8 2.5e8}] 0]
} -result 100.000

test model-distance-short "unequal bandwidth lists fail" -body {
    worst_distance {1e8 2e8} {1e8}
} -returnCodes error -result "2 model bandwidths against 1 chain bandwidths"

test model-distance-zero "a bandwidth of zero fails" -body {
    worst_distance {1e8 0} {1e8 1e8}
} -returnCodes error -result "bandwidths '0' and '1e8' at code 1 are not both positive numbers"

test model-distance-garbled "a bandwidth that is not a number fails" -body {
    worst_distance {1e8 1e8} {1e8 abc}
} -returnCodes error -result "bandwidths '1e8' and 'abc' at code 1 are not both positive numbers"

# Pole factors per tap and fine setting
test model-scale-names "each code names its tap and its three low bits" -body {
    list [scale_name 0] [scale_name 13] [scale_name 31]
} -result {pole_scale_tap3_fine0 pole_scale_tap2_fine5 pole_scale_tap0_fine7}

test model-scale-range "a code outside 0 to 31 has no factor" -body {
    scale_name -1
} -returnCodes error -result "code '-1' is not 0 to 31"

proc code_list {reference changes} {
    set values [lrepeat 32 $reference]
    dict for {code value} $changes {
        lset values $code $value
    }
    return $values
}

test model-scales "each factor is the bandwidth of its code over that of code 31" -body {
    set scales [pole_scales [code_list 1.1e8 {15 5.5e7 24 1.65e8}]]
    list [dict size $scales] [dict get $scales pole_scale_tap0_fine7] \
        [format %.3f [dict get $scales pole_scale_tap2_fine7]] [format %.3f [dict get $scales pole_scale_tap0_fine0]] \
        [format %.3f [dict get $scales pole_scale_tap3_fine4]]
} -result {32 1.0 0.500 1.500 1.000}

test model-scales-short "fewer than 32 bandwidths fail" -body {
    pole_scales [lrepeat 31 1e8]
} -returnCodes error -result "31 bandwidths, not 32"

test model-scales-garbled "a bandwidth that is not a number fails" -body {
    pole_scales [code_list 1e8 {7 nan}]
} -returnCodes error -result "bandwidth 'nan' of code 7 is not a positive number"

test model-scales-zero "a code 31 bandwidth of zero fails" -body {
    pole_scales [code_list 1e8 {31 0}]
} -returnCodes error -result "bandwidth '0' of code 31 is not a positive number"

# Folder of sweep tables, one pole per code from the test frequency up
proc sweep_folder {name poles} {
    set folder [makeDirectory $name]
    dict for {code pole} $poles {
        set channel [open [file join $folder sweep_code$code.txt] w]
        puts $channel " frequency response_db response_deg"
        for {set point 0} {$point <= 112} {incr point} {
            set frequency [expr {5e6 * 10 ** ($point / 40.0)}]
            set db [expr {6.0 - 10.0 * log10(1 + ($frequency / $pole) ** 2)}]
            puts $channel [format " %.10e %.10e %.10e" $frequency $db [expr {-atan($frequency / $pole) * 180 / acos(-1)}]]
        }
        close $channel
    }
    return $folder
}

test model-code-bandwidths "each code's -3 dB frequency is read from its own table, against its first point" -body {
    set poles {}
    for {set code 0} {$code < 32} {incr code} {
        dict set poles $code [expr {(50 + 5 * $code) * 1e6}]
    }
    set values [code_bandwidths [sweep_folder model_sweep $poles] sweep]
    list [llength $values] [format %.3g [lindex $values 0]] [format %.3g [lindex $values 10]] [format %.3g [lindex $values 31]]
} -result {32 5.04e+07 1e+08 2.05e+08}

test model-code-bandwidths-missing "a code without its table fails" -body {
    set poles {}
    for {set code 0} {$code < 31} {incr code} {
        dict set poles $code 1e8
    }
    code_bandwidths [sweep_folder model_sweep_short $poles] sweep
} -returnCodes error -match glob -result "no response file *sweep_code31.txt"

test model-code-bandwidths-flat "a code whose gain never falls 3 dB fails" -body {
    set poles {}
    for {set code 0} {$code < 32} {incr code} {
        dict set poles $code [expr {$code == 9 ? 1e12 : 1e8}]
    }
    code_bandwidths [sweep_folder model_sweep_flat $poles] sweep
} -returnCodes error -result "code 9 of sweep: the gain never falls 3 dB"

test model-sweep-lines "every code is swept from the test frequency into its own table" -body {
    set lines [split [sweep_control 1.8 chain] \n]
    list [llength [lsearch -all -exact $lines "ac dec 40 5e6 3e9"]] \
        [lsearch -inline -glob $lines "wrdata chain_code7.txt *"] [lsearch -inline -glob $lines "echo*gain_db7 *"]
} -result {32 {wrdata chain_code7.txt response_db response_deg} {echo "gain_db7 = $&value"}}

test model-card-missing "a missing parameter fails" -body {
    model_card {ladder_db0 0}
} -returnCodes error -result "parameter ladder_db1 is missing"

test model-card-loop "the card carries the loop corners" -body {
    set parameters {}
    foreach name $parameter_names {
        dict set parameters $name 1.0
    }
    regexp -all -inline -line {^\+ hp[01]_hz = .*$} [model_card $parameters]
} -result {{+ hp0_hz = 1} {+ hp1_hz = 1}}

# Loop corners from the oc_corner run
test model-loop-parameters "each corner is the mean of its own fine2 codes" -body {
    loop_parameters {corner_code0_khz 20 corner_code3_khz 22 corner_code4_khz 40 corner_code31_khz 46}
} -result {hp0_hz 21000.0 hp1_hz 43000.0}

test model-loop-parameters-missing "a code without a corner fails" -body {
    loop_parameters {corner_code0_khz 20 corner_code3_khz 22 corner_code31_khz 46}
} -returnCodes error -result "no loop corner for code 4"

# Folder of an oc_corner run whose codes have first-order high-pass corners in kHz
proc loop_folder {name corners {core 0.07}} {
    set folder [makeDirectory $name]
    set channel [open [file join $folder oc_corner_setup.txt] w]
    puts $channel "core_min 0.017"
    close $channel
    set channel [open [file join $folder oc_corner_data.txt] w]
    puts $channel "code core_on core_off off_db"
    dict for {code corner} $corners {
        puts $channel "$code $core $core 0.0"
        set response [open [file join $folder oc_corner_code$code.txt] w]
        puts $response " frequency gain_db"
        for {set point 0} {$point <= 160} {incr point} {
            set frequency [expr {1e3 * 10 ** ($point / 40.0)}]
            puts $response [format " %.10e %.10e" $frequency [expr {-10.0 * log10(1.0 + ($corner * 1e3 / $frequency) ** 2)}]]
        }
        close $response
    }
    close $channel
    return $folder
}

test model-loop-corners "the corners that the oc_corner measurement prints are read per code" -body {
    set values [loop_corners [loop_folder model_loop {0 20 3 22 4 40 31 46}]]
    dict map {name value} $values {format %.1f $value}
} -result {corner_code0_khz 20.0 corner_code3_khz 22.0 corner_code4_khz 40.0 corner_code31_khz 46.0}

test model-loop-corners-core "a run with the bias core off fails" -body {
    loop_corners [loop_folder model_loop_core {0 20 3 22 4 40 31 46} 0.001]
} -returnCodes error -result "benches/post/oc_corner.tcl failed, see oc_corner_post.log"

test model-loop-corners-missing "a run without its data fails" -body {
    loop_corners [makeDirectory model_loop_empty]
} -returnCodes error -result "benches/post/oc_corner.tcl failed, see oc_corner_post.log"

test model-loop-deck "the oc_corner deck runs on the corner's header and netlist with one thread" -setup {
    set saved [array get env SIGNOFF_*]
    set env(SIGNOFF_HEADER) /run/header.spice
    set env(SIGNOFF_NETLIST) /run/cells.spice
} -body {
    set lines [split [loop_deck "loop test"] \n]
    list [lrange $lines 0 2] [llength [lsearch -all -regexp $lines {^\.include\s.*gainstep\.spice}]] \
        [lsearch -all -inline -regexp $lines {^\.include\s+\.\./}] \
        [lindex $lines [expr {[lsearch -exact $lines .control] + 1}]]
} -cleanup {
    unset env(SIGNOFF_HEADER) env(SIGNOFF_NETLIST)
    array set env $saved
} -result {{{* loop test} {.include /run/header.spice} {.include /run/cells.spice}} 1 {} {set num_threads = 1}}

# The compiled model with the default parameters, which are the plan's block gains
proc run_model {code {extra {}}} {
    set folder [makeDirectory model_run]
    set text [join [list "* model test" ".param vdd = 1.8" [body model_behavioural.sp] \
        ".model gainstep_model gainstep" ".control" "pre_osdi [file join $::here .. build models gainstep.osdi]" \
        [code_lines $code 1.8] $extra "ac lin 1 5e6 5e6" \
        "let value = mag((v(out_p) - v(out_n)) / (v(in_p) - v(in_n)))" "echo \"gain = \$&value\"" ".endc" ".end"] \n]
    set log [simulate $folder code$code $text]
    return [dict get [read_values $log gain] gain]
}

proc run_model_db {code} {
    return [expr {20.0 * log10([run_model $code])}]
}

test model-defaults "the default parameters give the plan's gains at codes 0 and 31" -body {
    list [format %.2f [run_model_db 0]] [format %.2f [run_model_db 31]]
} -result {-9.32 13.99}

test model-defaults-step "one fine step of the defaults is 0.75 dB" -body {
    format %.3f [expr {[run_model_db 2] - [run_model_db 1]}]
} -result 0.750

test model-not-thermometer "a fine1 pattern of 100 passes no signal" -body {
    expr {[run_model 24 "alter vfine1_2 dc = 1.8"] < 1e-6}
} -result 1

# -3 dB frequency of the compiled model at a code against its DC gain, loop off
proc model_bandwidth {name code card} {
    set folder [makeDirectory model_$name]
    set text [join [list "* model test" ".param vdd = 1.8" [body model_behavioural.sp] \
        ".model gainstep_model gainstep $card" ".control" "pre_osdi [file join $::here .. build models gainstep.osdi]" \
        [code_lines $code 1.8] "alter voc_en dc = 0" "ac dec 40 1e3 3e9" \
        "let response_db = db((v(out_p) - v(out_n)) / (v(in_p) - v(in_n)))" \
        "let response_deg = 180 / pi * cph((v(out_p) - v(out_n)) / (v(in_p) - v(in_n)))" \
        "set wr_singlescale" "set wr_vecnames" "wrdata [file join $folder $name.txt] response_db response_deg" ".endc" ".end"] \n]
    simulate $folder $name $text
    return [bandwidth [read_response [file join $folder $name.txt]]]
}

test model-pole-scale "a pole factor moves the bandwidth of its own tap and fine setting alone" -body {
    set card "pole1_hz = 100e6 pole2_hz = 100e6 pole_scale_tap2_fine3 = 0.5"
    set plain [model_bandwidth plain11 11 "pole1_hz = 100e6 pole2_hz = 100e6"]
    list [format %.3f [expr {[model_bandwidth scaled11 11 $card] / $plain}]] \
        [format %.3f [expr {[model_bandwidth scaled12 12 $card] / $plain}]] \
        [format %.3f [expr {[model_bandwidth scaled3 3 $card] / $plain}]] [format %.2g $plain]
} -result {0.500 1.000 1.000 6.4e+07}

# The loop and power-down of the compiled model
proc run_lines {name card control names} {
    set folder [makeDirectory model_$name]
    set text [join [list "* model test" ".param vdd = 1.8" [body model_behavioural.sp] \
        ".model gainstep_model gainstep $card" ".control" "pre_osdi [file join $::here .. build models gainstep.osdi]" \
        $control ".endc" ".end"] \n]
    return [read_values [simulate $folder $name $text] $names]
}

# Gain lost to the loop at a frequency, against the same gain with oc_en low
proc drop_db {code frequency} {
    set control [list [code_lines $code 1.8] "ac lin 1 $frequency $frequency" \
        "let value = db((v(out_p) - v(out_n)) / (v(in_p) - v(in_n)))" "echo \"closed = \$&value\"" \
        "alter voc_en dc = 0" "ac lin 1 $frequency $frequency" \
        "let value = db((v(out_p) - v(out_n)) / (v(in_p) - v(in_n)))" "echo \"open = \$&value\""]
    set values [run_lines drop${code}_[expr {int($frequency)}] "hp0_hz = 20e3 hp1_hz = 50e3" [join $control \n] {closed open}]
    return [format %.2f [expr {[dict get $values open] - [dict get $values closed]}]]
}

test model-loop-high-pass "the loop is a high-pass at hp0_hz with fine2 low and at hp1_hz with fine2 high" -body {
    list [drop_db 0 20e3] [drop_db 4 50e3] [drop_db 0 50e3]
} -result {3.01 3.01 0.64}

test model-loop-off "oc_en low leaves the amplifier DC-coupled down to 100 Hz" -body {
    set control [list [code_lines 0 1.8] "alter voc_en dc = 0" "ac lin 1 100 100" \
        "let value = db((v(out_p) - v(out_n)) / (v(in_p) - v(in_n)))" "echo \"low = \$&value\"" \
        "ac lin 1 1e6 1e6" \
        "let value = db((v(out_p) - v(out_n)) / (v(in_p) - v(in_n)))" "echo \"high = \$&value\""]
    set values [run_lines loop_off "hp0_hz = 20e3 hp1_hz = 50e3" [join $control \n] {low high}]
    format %.2f [expr {[dict get $values low] - [dict get $values high]}]
} -result 0.00

proc output_offset {code extra} {
    set control [list [code_lines $code 1.8] $extra "op" "let value = 1e3 * (v(out_p) - v(out_n))" "echo \"offset = \$&value\""]
    set values [run_lines offset$code "offset_stage1 = 2m offset_stage2 = 5m" [join $control \n] offset]
    return [format %.3f [dict get $values offset]]
}

test model-offsets-open "the stage offsets reach the output through the gains after them" -body {
    list [output_offset 0 "alter voc_en dc = 0"] [output_offset 4 "alter voc_en dc = 0"]
} -result {6.336 6.992}

test model-offsets-loop "the loop takes the output offset to zero" -body {
    expr {abs([output_offset 4 {}]) < 1e-3}
} -result 1

test model-power-down "pd high drives both outputs to vdd and draws pd_current" -body {
    set control [join [list [code_lines 31 1.8] "op" "let value = -i(vdd)" "echo \"active = \$&value\"" \
        "alter vpd dc = 1.8" "op" "let value = v(out_p)" "echo \"out_p = \$&value\"" \
        "let value = v(out_n)" "echo \"out_n = \$&value\"" \
        "let value = -i(vdd)" "echo \"idle = \$&value\""] \n]
    set values [run_lines power_down "pd_current = 3e-7" $control {active out_p out_n idle}]
    dict map {name value} $values {format %.3g $value}
} -result {active 0.0042 out_p 1.8 out_n 1.8 idle 3e-07}

test model-fine2-step "a fine2 rise steps the output offset by the stage-2 share, which decays at hp1_hz" -body {
    set tau [expr {1.0 / (2 * acos(-1) * 50e3)}]
    set control [join [list [code_lines 0 1.8] "alter @vfine2\[pulse\] = \[ 0 1.8 1u 100p 100p 1 2 \]" \
        "tran 5n [format %.4g [expr {1e-6 + $tau + 0.1e-6}]]" "let offset = 1e3 * (v(out_p) - v(out_n))" \
        "meas tran before find offset at=0.99u" "meas tran after find offset at=1.02u" \
        "meas tran later find offset at=[format %.6g [expr {1e-6 + $tau}]]" \
        "echo \"before = \$&before\"" "echo \"after = \$&after\"" "echo \"later = \$&later\""] \n]
    set values [run_lines fine2_step "hp0_hz = 20e3 hp1_hz = 50e3 offset_stage2 = 5m" $control {before after later}]
    dict map {name value} $values {format %.2f $value}
} -result {before 0.00 after -1.95 later -0.72}

test model-hold "pd holds the correction, even with oc_en low, and oc_en low clears it otherwise" -body {
    set control [join [list [code_lines 0 1.8] "alter @vpd\[pulse\] = \[ 0 1.8 1u 100p 100p 2u 10u \]" \
        "alter @voc_en\[pwl\] = \[ 0 1.8 1.5u 1.8 1.5001u 0 2.5u 0 2.5001u 1.8 4u 1.8 4.0001u 0 \]" "tran 5n 6u" \
        "let offset = 1e3 * (v(out_p) - v(out_n))" "meas tran resting find v(out_p) at=2u" \
        "meas tran woken find offset at=3.1u" "meas tran open find offset at=6u" \
        "echo \"resting = \$&resting\"" "echo \"woken = \$&woken\"" "echo \"open = \$&open\""] \n]
    set values [run_lines hold "offset_stage1 = 2m offset_stage2 = 5m" $control {resting woken open}]
    dict map {name value} $values {format %.3f $value}
} -result {resting 1.800 woken 0.000 open 6.336}

test model-deck-error "an ngspice error in the log fails the run" -body {
    simulate [makeDirectory model_error] broken "* broken deck\nr1 a 0 1k\nv1 a 0 1\n.control\nop\nlet value = db(0 * v(a))\necho \"value = \$&value\"\n.endc\n.end"
} -returnCodes error -match glob -result "broken.log: Error*"

test model-no-environment "the command fails outside a signoff run" -body {
    set status [catch {exec env -u SIGNOFF_DIR -u SIGNOFF_HEADER [info nameofexecutable] [file join $here .. benches model.tcl] 2>@1} output]
    list $status [string match "*is not set*" $output]
} -result {1 1}

cleanupTests
