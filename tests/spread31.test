# Tests of the code-31 spread measurement

package require tcltest 2
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. benches spread31.tcl]

test spread31-read "the gain line of a log is read" -body {
    read_gain "Circuit: x\nNo. of Data Rows : 1\ngain31_db = 1.398765e+01\nNote: done\n"
} -result 1.398765e+01

test spread31-both-orders "the distance is the same whichever corner is higher" -body {
    list [spread_db 13.2 14.0] [spread_db 14.0 13.2] [spread_db 14.9 14.0]
} -match glob -result {0.8000* 0.8000* 0.9000*}

test spread31-sign "a gain below typical is not cancelled by its sign" -body {
    format %.2f [spread_db -14.0 14.0]
} -result 28.00

test spread31-missing "a log without the gain fails" -body {
    read_gain "bias core off, v(core_rb) is 0 V, no figure\n"
} -returnCodes error -match glob -result "expected one gain31_db line, found 0"

test spread31-twice "a log with two gains fails" -body {
    read_gain "gain31_db = 14.0\ngain31_db = 13.0\n"
} -returnCodes error -match glob -result "expected one gain31_db line, found 2"

test spread31-garbled "a gain that is not a number fails" -body {
    read_gain "gain31_db = nan\n"
} -returnCodes error -match glob -result "*not a number"

test spread31-no-environment "the command fails outside a signoff run" -body {
    set status [catch {exec env -u SIGNOFF_DIR -u SIGNOFF_HEADER [info nameofexecutable] [file join [file dirname [file normalize [info script]]] .. benches spread31.tcl] 2>@1} output]
    list $status [string match "*is not set*" $output]
} -result {1 1}

cleanupTests
