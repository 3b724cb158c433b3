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

# Die offsets
test tgc-card "numbers are read from the model card" -body {
    card_values "* card\n.model gainstep_model gainstep\n+ stage2_db0 = -2.16\n+ buffer_db = -0.1\n" {buffer_db stage2_db0}
} -result {buffer_db -0.1 stage2_db0 -2.16}

test tgc-card-missing "a parameter missing from the card fails" -body {
    card_values "+ stage2_db0 = -2.16\n" {stage2_db1}
} -returnCodes error -result "expected one stage2_db1 in the model card, found 0"

test tgc-card-garbled "a parameter that is not a number fails" -body {
    card_values "+ hp1_hz = fast\n" {hp1_hz}
} -returnCodes error -result "hp1_hz in the model card is 'fast', not a number"

test tgc-cells "the schematics of a configuration are listed in order" -body {
    schematic_cells [file join $here cases tgc_cells.toml]
} -result {cells/ladder.spice cells/stage1.spice}

test tgc-cells-none "a configuration without schematics fails" -body {
    schematic_cells [file join $here cases tgc_no_cells.toml]
} -returnCodes error -match glob -result "*lists no schematic"

test tgc-cells-missing "a missing configuration fails" -body {
    schematic_cells [file join $here cases tgc_none.toml]
} -returnCodes error -match glob -result "no configuration *"

test tgc-offset-deck "the offset deck takes the mismatch corner and its seed and opens the loop" -body {
    set lines [split [offset_deck /pdk 7 {cells/ladder.spice}] \n]
    list [lrange $lines 1 2] [lsearch -inline $lines "alter voc_en*"] [llength [lsearch -all $lines "echo \"open_code*"]]
} -result {{{.lib /pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm} {.option seed=7}} {alter voc_en dc = 0} 2}

# Offsets of y = buffer (A2 stage1 + stage2) with the default gains of the model
proc open_offset {stage1 stage2 stage2_db} {
    return [expr {10 ** (-0.45 / 20.0) * (10 ** ($stage2_db / 20.0) * $stage1 + $stage2)}]
}

test tgc-stage-offsets "the stage offsets come back from the open output offsets of codes 3 and 4" -body {
    set open3 [open_offset 2e-3 5e-3 -1.55]
    set open4 [open_offset 2e-3 5e-3 1.45]
    list [dict map {name value} [stage_offsets $open3 $open4 -1.55 1.45 -0.45] {format %.4f [expr {$value * 1e3}]}] \
        [dict map {name value} [stage_offsets $open4 $open3 -1.55 1.45 -0.45] {format %.4f [expr {$value * 1e3}]}]
} -result {{offset_stage1 2.0000 offset_stage2 5.0000} {offset_stage1 -2.0000 offset_stage2 9.0365}}

test tgc-stage-offsets-equal "equal stage-2 gains fail" -body {
    stage_offsets 1e-3 2e-3 1.0 1.0 0.0
} -returnCodes error -result "the two stage-2 gains are equal, so the offsets cannot be told apart"

# Offset steps and settling
proc decay {start step tau stop} {
    set times {}
    set values {}
    for {set index 0} {$index * 10e-9 <= $stop * (1 + 1e-12)} {incr index} {
        set time [expr {$index * 10e-9}]
        lappend times $time
        lappend values [expr {$time < $start ? 0.5e-3 : 0.5e-3 + $step * exp(-($time - $start) / $tau)}]
    }
    return [list $times $values]
}

test tgc-step "the step is read across the rise with its sign" -body {
    lassign [decay 1e-6 -2e-3 1e-3 3e-6] times values
    lassign [offset_step $times $values 1e-6] before step
    list [format %.2f [expr {$before * 1e3}]] [format %.2f [expr {$step * 1e3}]] \
        [format %.2f [expr {[lindex [offset_step $times [lmap value $values {expr {-$value}}] 1e-6] 1] * 1e3}]]
} -result {0.50 -2.00 2.00}

test tgc-step-outside "a rise outside the data fails" -body {
    lassign [decay 1e-6 -2e-3 1e-3 3e-6] times values
    offset_step $times $values 4e-6
} -returnCodes error -result "no data at 3.99e-06 s"

test tgc-settle "the offset comes back within the limit after tau ln(step / limit), either sign" -body {
    set results {}
    foreach step {3e-3 -3e-3} {
        lassign [decay 1e-6 $step 4e-6 20e-6] times values
        set values [lmap value $values {expr {$value - 0.5e-3}}]
        lappend results [format %.2f [expr {[settle_time $times $values 1e-6 20e-6 1e-3] * 1e6}]]
    }
    lappend results [format %.2f [expr {4.0 * log(3.0)}]]
} -result {4.39 4.39 4.39}

test tgc-settle-never "an offset that never leaves the limit settles at once" -body {
    lassign [decay 1e-6 0.4e-3 4e-6 20e-6] times values
    list [settle_time $times $values 1e-6 20e-6 1e-3] [settle_text 0.0 20e-6]
} -result {0.0 {never beyond 1 mV}}

test tgc-settle-late "an offset still beyond the limit at the end of its window is not settled" -body {
    lassign [decay 1e-6 5e-3 4e-6 8e-6] times values
    list [settle_time $times $values 1e-6 8e-6 1e-3] [settle_text {} 8e-6]
} -result {{} {not by the next fine2 change at 8.00 us}}

test tgc-settle-window "a window outside the data fails" -body {
    lassign [decay 1e-6 5e-3 4e-6 8e-6] times values
    settle_time $times $values 1e-6 9e-6 1e-3
} -returnCodes error -result "no data from 1e-06 to 9e-06 s"

test tgc-usage "the runner fails without its arguments" -body {
    set status [catch {exec [info nameofexecutable] [file join $here .. benches tgc.tcl] 2>@1} output]
    list $status [string match "*usage*" $output]
} -result {1 1}

cleanupTests
