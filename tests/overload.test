# Tests of the overload recovery measurement

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. benches post overload.tcl]
set cases [file join $here cases]
source $script
puts "overload: synthetic runs on a 5 ns grid to 16 us, overload from 1 to 3 us"

set default_setup {
    core_min 0.017 full_scale 0.5 overload_ratio 10 overload_start 1e-6 overload_length 2e-6
    stop 16e-6 step 5e-9 core_op 0.069 offset_op 0.0 int_p 0.96 int_n 0.96
    gain 5.13 pin_share 0.953 pin_peak 0.4877
}

# One stimulus: the pins carry a 5 MHz burst (or a positive pulse) of peak
# times pin_peak from 1 to 3 us. The offset rests at before, saturates at
# 0.9 V while overloaded, and after 3 us returns from before + error to
# before with time constant tau. A tau of zero returns at once.
proc stimulus {kind {options {}}} {
    set run [dict merge {peak 1.0 before 0.0004 error 0.0 tau 0.0 core 0.069 stop 16e-6} $options]
    dict with run {}
    set target [dict get $::default_setup pin_peak]
    set table [dict create time {} pins {} offset {} core_rb {}]
    set count [expr {int(round($stop / 5e-9))}]
    set omega [expr {2.0 * acos(-1) * 5e6}]
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index * 5e-9}]
        set pins 0.0
        set offset $before
        if {$time >= 1e-6 && $time < 3e-6} {
            if {$kind eq "burst"} {
                set pins [expr {$peak * $target * sin($omega * ($time - 1e-6) + acos(-1) / 2.0)}]
            } else {
                set pins [expr {$peak * $target}]
            }
            set offset [expr {$pins >= 0.0 ? 0.9 : -0.9}]
        } elseif {$time >= 3e-6 && $tau > 0.0} {
            set offset [expr {$before + $error * exp(-($time - 3e-6) / $tau)}]
        }
        dict lappend table time $time
        dict lappend table pins $pins
        dict lappend table offset $offset
        dict lappend table core_rb $core
    }
    return $table
}

proc judge_synthetic {{burst {}} {pulse {}} {setup_changes {}}} {
    set tables [dict create burst [stimulus burst $burst] pulse [stimulus pulse $pulse]]
    return [::overload::judge [dict merge $::default_setup $setup_changes] $tables]
}

test overload-known "a 20 mV error with tau 1 us leaves the 2 mV band after tau ln 10" -body {
    lassign [judge_synthetic {} {error 0.02 tau 1e-6}] figures reasons
    list [format %.3f [dict get $figures recovery_pulse_us]] [format %.3f [dict get $figures recovery_burst_us]] $reasons
} -result {2.303 0.000 {}}

test overload-slow "twice the time constant gives twice the recovery" -body {
    lassign [judge_synthetic {} {error 0.02 tau 2e-6}] figures
    format %.3f [dict get $figures recovery_pulse_us]
} -result 4.605

test overload-negative-error "an error below the reference counts as well" -body {
    lassign [judge_synthetic {error -0.02 tau 1e-6}] figures
    format %.3f [dict get $figures recovery_burst_us]
} -result 2.303

test overload-reference "the band is taken about the offset before the overload" -body {
    lassign [judge_synthetic {before 0.005 error 0.02 tau 1e-6}] figures
    list [format %.3f [dict get $figures recovery_burst_us]] [format %.3f [dict get $figures reference_burst_mv]]
} -result {2.303 5.000}

test overload-worst-pulse "recovery_us is the pulse's when it is the slower" -body {
    lassign [judge_synthetic {error 0.02 tau 1e-6} {error 0.02 tau 2e-6}] figures
    format %.3f [dict get $figures recovery_us]
} -result 4.605

test overload-worst-burst "recovery_us is the burst's when it is the slower" -body {
    lassign [judge_synthetic {error 0.02 tau 2e-6} {error 0.02 tau 1e-6}] figures
    format %.3f [dict get $figures recovery_us]
} -result 4.605

test overload-excursion "the largest excursion is the largest output magnitude of both runs" -body {
    lassign [judge_synthetic {} {error 1.2 tau 0.1e-6}] figures
    list [format %.3f [dict get $figures excursion_burst_v]] [format %.3f [dict get $figures excursion_v]]
} -result {0.900 1.200}

test overload-never "an offset still 3 mV off at the end gives no figure" -body {
    lassign [judge_synthetic {error 0.003 tau 1} {}] figures reasons
    list [dict exists $figures recovery_us] [string match "burst: *end outside the band*" [lindex $reasons 0]]
} -result {0 1}

test overload-no-hold "a recovery less than 2 us before the end gives no figure" -body {
    lassign [judge_synthetic {} {error 0.02 tau 5e-6}] figures reasons
    list [dict exists $figures recovery_us] [string match "pulse: *less than*" [lindex $reasons 0]]
} -result {0 1}

test overload-negative-pulse "a pulse of negative polarity gives no figure" -body {
    lassign [judge_synthetic {} {peak -1.0}] figures reasons
    list [dict exists $figures recovery_us] [string match "pulse: *" [lindex $reasons 0]]
} -result {0 1}

test overload-half-peak "a burst of half the peak gives no figure" -body {
    lassign [judge_synthetic {peak 0.5} {}] figures reasons
    list [dict exists $figures recovery_us] [lindex $reasons 0]
} -result {0 {burst: the pins reach 0.2439 V, not 0.4877 V}}

test overload-core-off "a core below core_min in a transient gives no figure" -body {
    judge_synthetic {} {core 0.004}
} -result {{} {{V(core_rb) falls to 0.004 V, below core_min 0.017 V}}}

test overload-short "a transient that stops early gives no figure" -body {
    lassign [judge_synthetic {stop 10e-6} {}] figures reasons
    lindex $reasons 0
} -result {burst: the transient ends at 10 us, before 16 us}

# Write a synthetic run to a folder as the deck does
proc write_run {folder burst pulse} {
    set channel [open [file join $folder overload_values.txt] w]
    dict for {name value} $::default_setup {
        puts $channel "$name = [format %.10e $value]"
    }
    close $channel
    foreach kind {burst pulse} options [list $burst $pulse] {
        set table [stimulus $kind $options]
        set channel [open [file join $folder overload_$kind.txt] w]
        puts $channel " time              pins              offset            core_rb"
        foreach time [dict get $table time] pins [dict get $table pins] offset [dict get $table offset] core [dict get $table core_rb] {
            puts $channel " [format %.10e $time]  [format %.10e $pins]  [format %.10e $offset]  [format %.10e $core]"
        }
        close $channel
    }
}

proc run_script {folder} {
    set status [catch {exec [info nameofexecutable] $::script $folder 2>@1} output]
    return [list $status $output]
}

test overload-script-file "the script prints the recoveries from the files" -setup {
    set folder [makeDirectory overload_run]
    write_run $folder {error 0.02 tau 1e-6} {error 0.02 tau 2e-6}
} -body {
    lassign [run_script $folder] status output
    list $status [regexp -all -inline {recovery\w* = \S+} $output]
} -cleanup {
    removeDirectory overload_run
} -result {0 {{recovery_burst_us = 2.303} {recovery_pulse_us = 4.605} {recovery_us = 4.605}}}

test overload-script-missing "a missing pulse run fails" -body {
    lassign [run_script [file join $cases overload_missing]] status output
    list $status [string match "*no data file*" $output]
} -result {1 1}

test overload-script-garbled "a non-numeric sample fails" -body {
    lassign [run_script [file join $cases overload_garbled]] status output
    list $status [string match "*not a number*" $output]
} -result {1 1}

test overload-script-no-gain "a value file without the gain fails" -body {
    lassign [run_script [file join $cases overload_no_gain]] status output
    list $status [string match "*no gain*" $output]
} -result {1 1}

cleanupTests
