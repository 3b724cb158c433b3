# Tests of the register and model run

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches logic_model.tcl]

test logic-model-law "the law runs from -9.25 dB in 0.75 dB steps" -body {
    list [::logic_model::law_db 0] [::logic_model::law_db 31]
} -result {-9.25 14.0}

test logic-model-schedule "a code is checked one clock after the edge that takes it" -body {
    ::logic_model::schedule {7 reset 9 3} 10.0 4
} -result {{0.0 1 7 15.0 7} {40.0 0 21 55.0 0} {80.0 1 9 115.0 9} {120.0 1 3 135.0 3}}

test logic-model-schedule-entry "a sequence entry that is not a code fails" -body {
    ::logic_model::schedule {7 32} 10.0 4
} -returnCodes error -result "sequence entry '32' is not a code or reset"

test logic-model-schedule-short "segments too short for the check after a reset fail" -body {
    ::logic_model::schedule {reset 9} 10.0 3
} -returnCodes error -result "a segment of 3 clocks is too short for the check"

test logic-model-sources "each bit and rst_n change only where the code does" -body {
    split [::logic_model::sources [::logic_model::schedule {reset 2 3} 1e-8 4] 1.8] \n
} -result {{vrst_n rst_n 0 pwl(0 0 4e-08 0 4.01e-08 1.8)} {vcode0 code0 0 pwl(0 1.8 4e-08 1.8 4.01e-08 0 8e-08 0 8.01e-08 1.8)} {vcode1 code1 0 pwl(0 0 4e-08 0 4.01e-08 1.8)} {vcode2 code2 0 pwl(0 1.8 4e-08 1.8 4.01e-08 0)} {vcode3 code3 0 pwl(0 0)} {vcode4 code4 0 pwl(0 1.8 4e-08 1.8 4.01e-08 0)}}

test logic-model-input "the input starts at zero and is positive in the first half of each segment" -body {
    ::logic_model::input_sources [::logic_model::schedule {reset 2 3} 1e-8 4] 1e-8 4
} -result {vpolarity polarity 0 pwl(0 0 1e-10 1 2e-08 1 2.01e-08 -1 4e-08 -1 4.01e-08 1 6e-08 1 6.01e-08 -1 8e-08 -1 8.01e-08 1 1e-07 1 1.001e-07 -1)}

test logic-model-input-check "a check on a polarity edge fails" -body {
    ::logic_model::input_sources [::logic_model::schedule {2 3} 1e-8 3] 1e-8 3
} -returnCodes error -result "the check at 1.5e-08 s is within half a clock of a polarity edge"

test logic-model-gain "the gain is interpolated between samples" -body {
    format %.4f [::logic_model::gain_at {0 1 2} {0.002 0.002 0.002} {0.002 0.004 0.006} 1.5]
} -result 7.9588

test logic-model-gain-none "no output counts as no gain" -body {
    ::logic_model::gain_at {0 1 2} {0.002 0.002 0.002} {0 0 0} 1.0
} -result -Inf

test logic-model-gain-inverted "an inverted output counts as no gain" -body {
    ::logic_model::gain_at {0 1 2} {0.002 0.002 0.002} {-0.002 -0.002 -0.002} 1.0
} -result -Inf

test logic-model-gain-input "no input fails" -body {
    ::logic_model::gain_at {0 1 2} {0 0 0} {0.002 0.002 0.002} 1.0
} -returnCodes error -result "no input at 1 s"

test logic-model-gain-outside "a time outside the data fails" -body {
    ::logic_model::gain_at {0 1 2} {0.002 0.002 0.002} {0.002 0.002 0.002} 3.0
} -returnCodes error -result "no data at 3 s"

test logic-model-count "gains off the law by more than the tolerance count, either way" -body {
    set table [dict create time {0 1 2 3} input {1 1 1 1} output [list \
        [expr {10 ** (-9.25 / 20)}] [expr {10 ** ((-8.5 + 0.4) / 20)}] \
        [expr {10 ** ((-7.75 - 0.4) / 20)}] [expr {10 ** ((-7.0 + 0.2) / 20)}]]]
    set schedule {{0 1 0 0 0} {0 1 1 1 1} {0 1 2 2 2} {0 1 3 3 3}}
    ::logic_model::count_failures $schedule $table 0.3
} -output {FAIL model gain -8.100 dB at 1000000000.00 ns, expected code 1 (-8.50 dB)
FAIL model gain -8.150 dB at 2000000000.00 ns, expected code 2 (-7.75 dB)
} -result 2

cleanupTests
