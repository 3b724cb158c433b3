# Tests of the time-gain-compensation record

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches tgc.tcl]

test tgc-cycles "code 1 follows half a step of loss, code 31 thirty and a half steps" -body {
    set cycles [code_cycles 0.385 0.75 20e-9]
    list [llength $cycles] [lindex $cycles 0] [lindex $cycles 1] [lindex $cycles 31]
} -result {32 0 49 2971}

test tgc-cycles-rise "the cycles rise with the code" -body {
    set cycles [code_cycles 0.385 0.75 20e-9]
    set rising 1
    foreach a [lrange $cycles 0 end-1] b [lrange $cycles 1 end] {
        if {$b <= $a} {
            set rising 0
        }
    }
    set rising
} -result 1

test tgc-sources "a bit changes a quarter period ahead of the edge of its code" -body {
    set cycles {}
    for {set code 0} {$code < 32} {incr code} {
        lappend cycles [expr {10 * $code}]
    }
    lindex [split [code_sources $cycles 1e-8 1.8] \n] 4
} -result {vcode4 code4 0 pwl(0 0 1.6025e-06 0 1.6026e-06 1.8)}

test tgc-sources-order "cycles that do not rise fail" -body {
    code_sources [list 0 10 10 {*}[lrepeat 29 40]] 1e-8 1.8
} -returnCodes error -result "code 2 is applied at cycle 10, not after cycle 10"

# Synthetic table of an output at a known gain
proc synthetic {gain_db frequency stop} {
    set table [dict create time {} input {} output {}]
    set step [expr {1.0 / ($frequency * 100)}]
    for {set index 0} {$index * $step <= $stop + 1e-15} {incr index} {
        set time [expr {$index * $step}]
        set input [expr {0.1 * sin(2 * acos(-1) * $frequency * $time)}]
        dict lappend table time $time
        dict lappend table input $input
        dict lappend table output [expr {$input * 10 ** ($gain_db / 20.0)}]
    }
    return $table
}

test tgc-envelope "a steady gain reads as its distance from the ramp" -body {
    set rows [envelope [synthetic -9.25 5e6 1e-6] 5e6 0.385 -9.25 0.0]
    lassign [lindex $rows 0] time amplitude gain error
    list [llength $rows] [format %.1f [expr {$time * 1e9}]] [format %.3f $amplitude] [format %.3f $gain] [format %.4f $error]
} -result {5 100.0 0.034 -9.250 -0.0385}

test tgc-envelope-short "a table shorter than one period fails" -body {
    envelope [synthetic 0 5e6 1e-7] 5e6 0.385 -9.25 0.0
} -returnCodes error -result "no whole period after 0 s"

test tgc-summary "the worst error is found whichever sign and place it has" -body {
    list [summary {{0 0.12 0 0.1} {1 0.13 0 -0.4} {2 0.125 0 0.2}}] \
        [summary {{0 0.125 0 0.2} {1 0.13 0 0.4} {2 0.12 0 -0.1}}]
} -match glob -result {{0.4 0.2645* 0.12 0.13} {0.4 0.2645* 0.12 0.13}}

test tgc-per-code "a code with no whole period in its dwell fails" -body {
    per_code {{1e-7 0.12 0 0.1}} [lrepeat 32 0] 1e-8
} -returnCodes error -result "no echo period inside the dwell of code 0"

test tgc-usage "the runner fails without its arguments" -body {
    set status [catch {exec [info nameofexecutable] [file join $here .. benches tgc.tcl] 2>@1} output]
    list $status [string match "*usage*" $output]
} -result {1 1}

cleanupTests
