# Tests of the offset-loop range and settling measurement

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. benches post oc_range.tcl]
set cases [file join $here cases]
source $script
puts "oc_range: synthetic runs on a 50 ns grid to 121 us, oc_en rising at 1 us"

set default_values {
    core_min 0.017 range_input 0.0059 oc_rise 1e-6 stop 121e-6
    pins_off 0.0059 core_off 0.069 offset_off 0.0213 s1_cm_off 1.2491 s2_cm_off 1.2466
    pins_on 0.0059 core_on 0.069 offset_on 0.0004 s1_cm_on 1.2492 s2_cm_on 1.2465
    int_p 1.006 int_n 0.892
}

# Values and transient of one run. The offset leaves offset_off at oc_rise
# and decays toward end_value (offset_on unless given) with time constant
# tau. control is rise (oc_en steps up at oc_rise plus control_delay) or
# fall (steps down).
proc synthetic {{value_changes {}} {tau 7e-6} {options {}}} {
    set values [dict merge $::default_values $value_changes]
    set run [dict merge [dict create end_value [dict get $values offset_on] control rise control_delay 0.0 stop 121e-6 core 0.069] $options]
    set rise [dict get $values oc_rise]
    set start [dict get $values offset_off]
    set final [dict get $run end_value]
    set table [dict create time {} offset {} control {} core_rb {}]
    set count [expr {int(round([dict get $run stop] / 50e-9))}]
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index * 50e-9}]
        if {$time <= $rise} {
            set offset $start
        } else {
            set offset [expr {$final + ($start - $final) * exp(-($time - $rise) / $tau)}]
        }
        set high [expr {$time > $rise + [dict get $run control_delay]}]
        if {[dict get $run control] eq "fall"} {
            set high [expr {!$high}]
        }
        dict lappend table time $time
        dict lappend table offset $offset
        dict lappend table control [expr {1.8 * $high}]
        dict lappend table core_rb [dict get $run core]
    }
    return [list $values $table]
}

proc judge_synthetic {args} {
    ::oc_range::judge {*}[synthetic {*}$args]
}

test oc_range-known "a 20.9 mV step with tau 7 us enters the 1 mV band after tau ln 20.9" -body {
    lassign [judge_synthetic] figures reasons
    list [expr {abs([dict get $figures settle_us] - 7.0 * log(20.9)) < 0.01}] \
        [format %.4f [dict get $figures range_offset_mv]] $reasons
} -result {1 0.4000 {}}

test oc_range-slow "twice the time constant gives twice the settling time" -body {
    lassign [judge_synthetic {} 14e-6] figures reasons
    list [expr {abs([dict get $figures settle_us] - 14.0 * log(20.9)) < 0.01}] $reasons
} -result {1 {}}

test oc_range-negative-offset "a negative settled offset gives its magnitude" -body {
    lassign [judge_synthetic {offset_on -0.0006 offset_off -0.0206}] figures reasons
    list [format %.4f [dict get $figures range_offset_mv]] [expr {abs([dict get $figures settle_us] - 7.0 * log(20.0)) < 0.01}]
} -result {0.6000 1}

test oc_range-common-mode-up "the common-mode shifts are magnitudes, loop on above loop off" -body {
    lassign [judge_synthetic {s1_cm_on 1.2521 s1_cm_off 1.2491 s2_cm_on 1.2476 s2_cm_off 1.2466}] figures
    list [format %.3f [dict get $figures s1_cm_shift_mv]] [format %.3f [dict get $figures s2_cm_shift_mv]]
} -result {3.000 1.000}

test oc_range-common-mode-down "the common-mode shifts are magnitudes, loop on below loop off" -body {
    lassign [judge_synthetic {s1_cm_on 1.2491 s1_cm_off 1.2521 s2_cm_on 1.2466 s2_cm_off 1.2476}] figures
    list [format %.3f [dict get $figures s1_cm_shift_mv]] [format %.3f [dict get $figures s2_cm_shift_mv]]
} -result {3.000 1.000}

test oc_range-end-disagrees "a transient that ends 0.2 mV from the operating point gives no figure" -body {
    lassign [judge_synthetic {} 7e-6 {end_value 0.0006}] figures reasons
    list [dict size $figures] [string match "*ends 0.2000 mV from the closed-loop operating point*" [lindex $reasons 0]]
} -result {0 1}

test oc_range-end-agrees "a transient that ends 0.05 mV from the operating point keeps its figures" -body {
    lassign [judge_synthetic {} 7e-6 {end_value 0.00045}] figures reasons
    list [dict exists $figures settle_us] [dict exists $figures range_offset_mv] $reasons
} -result {1 1 {}}

test oc_range-no-hold "a band reached less than 10 us before the end gives no settle_us" -body {
    lassign [judge_synthetic {} 7e-6 {stop 25e-6}] figures reasons
    list [dict exists $figures settle_us] [llength $reasons]
} -result {0 1}

test oc_range-control-fall "oc_en that falls in place of rising gives no figure" -body {
    lassign [judge_synthetic {} 7e-6 {control fall}] figures reasons
    list [dict size $figures] [string match "oc_en ends at 0*" [lindex $reasons 0]]
} -result {0 1}

test oc_range-control-late "oc_en that rises 2 us late gives no figure" -body {
    lassign [judge_synthetic {} 7e-6 {control_delay 2e-6}] figures reasons
    list [dict size $figures] [string match "*after it should have risen*" [lindex $reasons 0]]
} -result {0 1}

test oc_range-pins-low "pins at 5.62 mV in place of 5.9 mV give no figure" -body {
    lassign [judge_synthetic {pins_off 0.00562 pins_on 0.00562}] figures reasons
    list [dict size $figures] [lindex $reasons 0]
} -result {0 {the pins carry 5.6200 mV, not 5.9000 mV}}

test oc_range-core-off "a core below core_min in the transient gives no figure" -body {
    judge_synthetic {} 7e-6 {core 0.005}
} -result {{} {{V(core_rb) falls to 0.005 V, below core_min 0.017 V}}}

test oc_range-core-off-op "a core below core_min in the loop-on operating point gives no figure" -body {
    lassign [judge_synthetic {core_on 0.002}] figures reasons
    list [dict size $figures] [llength $reasons]
} -result {0 1}

# Write a synthetic run to a folder as the deck does
proc write_run {folder {value_changes {}}} {
    lassign [synthetic $value_changes] values table
    set channel [open [file join $folder oc_range_values.txt] w]
    dict for {name value} $values {
        puts $channel "$name = [format %.10e $value]"
    }
    close $channel
    set channel [open [file join $folder oc_range_data.txt] w]
    puts $channel " time              offset            control           core_rb"
    foreach time [dict get $table time] offset [dict get $table offset] control [dict get $table control] core [dict get $table core_rb] {
        puts $channel " [format %.10e $time]  [format %.10e $offset]  [format %.10e $control]  [format %.10e $core]"
    }
    close $channel
}

proc run_script {folder} {
    set status [catch {exec [info nameofexecutable] $::script $folder 2>@1} output]
    return [list $status $output]
}

test oc_range-script-file "the script prints every figure from the files" -setup {
    set folder [makeDirectory oc_range_run]
    write_run $folder
} -body {
    lassign [run_script $folder] status output
    list $status [regexp -all -inline {\w+ = } $output] [regexp -inline {range_offset_mv = \S+} $output]
} -cleanup {
    removeDirectory oc_range_run
} -result {0 {{settle_us = } {range_offset_mv = } {pins_mv = } {open_offset_mv = } {end_error_mv = } {s1_cm_on = } {s1_cm_off = } {s2_cm_on = } {s2_cm_off = } {s1_cm_shift_mv = } {s2_cm_shift_mv = }} {{range_offset_mv = 0.4000}}}

test oc_range-script-missing "a missing transient fails" -body {
    lassign [run_script [file join $cases oc_range_missing]] status output
    list $status [string match "*no data file*" $output]
} -result {1 1}

test oc_range-script-garbled "a garbled value line fails" -body {
    lassign [run_script [file join $cases oc_range_garbled]] status output
    list $status [string match "*cannot read line*" $output]
} -result {1 1}

test oc_range-script-no-value "a value file without the loop-on offset fails" -body {
    lassign [run_script [file join $cases oc_range_no_value]] status output
    list $status [string match "*no offset_on*" $output]
} -result {1 1}

cleanupTests
