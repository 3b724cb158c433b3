# Tests of the corrected output offset measurement

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. benches post oc_residual.tcl]
set cases [file join $here cases]
source $script
puts "oc_residual: synthetic 4 us transients on a 20 ns grid"

set setup {core_min 0.017 stop 4e-6}

# Operating-point row and transient of one code. The offset starts at
# offset (V) and moves linearly by drift (V) over the run.
proc code_run {code offset {drift 0.0} {core 0.069} {stop 4e-6}} {
    set row [dict create code $code core_rb $core int_p 0.9 int_n 0.88 offset $offset]
    set table [dict create time {} offset {} core_rb {}]
    set count [expr {int(round($stop / 20e-9))}]
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index * 20e-9}]
        dict lappend table time $time
        dict lappend table offset [expr {$offset + $drift * $time / $stop}]
        dict lappend table core_rb $core
    }
    return [list $row $table]
}

test oc_residual-known "a steady 0.4 mV offset gives 0.4 mV" -body {
    lassign [code_run 0 0.4e-3] row table
    dict map {name value} [::oc_residual::judge_code $row $table $::setup] {format %.5f [expr {1e3 * $value}]}
} -result {offset 0.40000 drift 0.00000}

test oc_residual-sign "a negative offset keeps its sign" -body {
    lassign [code_run 31 -0.7e-3] row table
    format %.5f [expr {1e3 * [dict get [::oc_residual::judge_code $row $table $::setup] offset]}]
} -result -0.70000

test oc_residual-end-value "the figure is the offset at the end of the transient" -body {
    lassign [code_run 0 0.4e-3 0.03e-3] row table
    format %.5f [expr {1e3 * [dict get [::oc_residual::judge_code $row $table $::setup] offset]}]
} -result 0.43000

test oc_residual-drift-inside "a move of 0.04 mV confirms the operating point" -body {
    lassign [code_run 0 0.4e-3 -0.04e-3] row table
    format %.5f [expr {1e3 * [dict get [::oc_residual::judge_code $row $table $::setup] drift]}]
} -result 0.04000

test oc_residual-drift-outside "a move of 0.06 mV gives no figure" -body {
    lassign [code_run 0 0.4e-3 0.06e-3] row table
    ::oc_residual::judge_code $row $table $::setup
} -returnCodes error -match glob -result "*moves 0.0600 mV*"

test oc_residual-drift-down "a move of 0.06 mV downwards gives no figure either" -body {
    lassign [code_run 0 0.4e-3 -0.06e-3] row table
    ::oc_residual::judge_code $row $table $::setup
} -returnCodes error -match glob -result "*moves 0.0600 mV*"

test oc_residual-core-off "a core below core_min gives no figure" -body {
    lassign [code_run 0 0.4e-3 0.0 0.01] row table
    ::oc_residual::judge_code $row $table $::setup
} -returnCodes error -match glob -result "V(core_rb) falls to 0.01 V*"

test oc_residual-short "a transient that stops early gives no figure" -body {
    lassign [code_run 0 0.4e-3 0.0 0.069 2e-6] row table
    ::oc_residual::judge_code $row $table $::setup
} -returnCodes error -match glob -result "the transient ends at 2 us*"

test oc_residual-both-codes "both codes are judged apart, a bad one leaves only its own figure out" -body {
    lassign [code_run 0 0.4e-3 0.1e-3] row_low table_low
    lassign [code_run 31 -0.2e-3] row_high table_high
    lassign [::oc_residual::judge [dict create 0 $row_low 31 $row_high] [dict create 0 $table_low 31 $table_high] $::setup] figures reasons
    list [dict keys $figures] [string match "code 0: *" [lindex $reasons 0]]
} -result {{offset_code31_mv drift_code31_mv} 1}

# Write a synthetic run to a folder as the deck does
proc write_run {folder offsets} {
    set channel [open [file join $folder oc_residual_data.txt] w]
    puts $channel "code core_rb int_p int_n offset"
    foreach code {0 31} offset $offsets {
        lassign [code_run $code $offset] row table
        puts $channel "$code 0.069 0.9 0.88 $offset"
        set data [open [file join $folder oc_residual_code$code.txt] w]
        puts $data " time              offset            core_rb"
        foreach time [dict get $table time] value [dict get $table offset] core [dict get $table core_rb] {
            puts $data " [format %.10e $time]  [format %.10e $value]  [format %.10e $core]"
        }
        close $data
    }
    close $channel
    set channel [open [file join $folder oc_residual_setup.txt] w]
    puts $channel "core_min 0.017"
    puts $channel "stop 4e-06"
    close $channel
}

proc run_script {folder} {
    set status [catch {exec [info nameofexecutable] $::script $folder 2>@1} output]
    return [list $status $output]
}

test oc_residual-script-file "the script prints both offsets from the files" -setup {
    set folder [makeDirectory oc_residual_run]
    write_run $folder {0.4e-3 -0.7e-3}
} -body {
    lassign [run_script $folder] status output
    list $status [regexp -all -inline {offset_code\d+_mv = \S+} $output]
} -cleanup {
    removeDirectory oc_residual_run
} -result {0 {{offset_code0_mv = 0.40000} {offset_code31_mv = -0.70000}}}

test oc_residual-script-missing "a missing transient fails" -body {
    lassign [run_script [file join $cases oc_residual_missing]] status output
    list $status [string match "*no data file*" $output]
} -result {1 1}

test oc_residual-script-garbled "a non-numeric operating point fails" -body {
    lassign [run_script [file join $cases oc_residual_garbled]] status output
    list $status [string match "*not a number*" $output]
} -result {1 1}

cleanupTests
