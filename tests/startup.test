# Tests of the start-up settling measurement

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. benches post startup.tcl]
set cases [file join $here cases]
source $script

# Core voltage that rises exponentially from t0 toward final, sampled every
# 10 ns up to 20 us, with an optional list of {start stop size} bumps
proc core_wave {final t0 tau {bumps {}}} {
    set times {}
    set values {}
    for {set index 0} {$index <= 2000} {incr index} {
        set time [expr {$index * 10e-9}]
        set value [expr {$time < $t0 ? 0.0 : $final * (1.0 - exp(-($time - $t0) / $tau))}]
        foreach bump $bumps {
            lassign $bump start stop size
            if {$time >= $start && $time <= $stop} {
                set value [expr {$value + $size * $final}]
            }
        }
        lappend times $time
        lappend values $value
    }
    return [list $times $values]
}

# Start-up drop that is a fixed fraction of the core voltage
proc start_wave {values fraction} {
    set result {}
    foreach value $values {
        lappend result [expr {$fraction * $value}]
    }
    return $result
}

test startup-exponential "an exponential settles to 1% after tau times ln(100)" -body {
    lassign [core_wave 0.069 1e-6 0.5e-6] times values
    set settle [settle_time $times $values 0.01]
    expr {abs($settle - (1e-6 + 0.5e-6 * log(100.0))) < 5e-9}
} -result 1

test startup-slow-tau "twice the time constant gives twice the settling after the ramp" -body {
    lassign [core_wave 0.069 1e-6 1e-6] times values
    set settle [settle_time $times $values 0.01]
    expr {abs($settle - (1e-6 + 1e-6 * log(100.0))) < 5e-9}
} -result 1

test startup-late-bump-larger "the last excursion counts when it is the larger one" -body {
    lassign [core_wave 0.069 1e-6 0.2e-6 {{4e-6 4.5e-6 0.02} {7e-6 7.5e-6 0.05}}] times values
    format %.1f [expr {[settle_time $times $values 0.01] * 1e6}]
} -result 7.5

test startup-late-bump-smaller "the last excursion counts when it is the smaller one" -body {
    lassign [core_wave 0.069 1e-6 0.2e-6 {{4e-6 4.5e-6 0.05} {7e-6 7.5e-6 0.02}}] times values
    format %.1f [expr {[settle_time $times $values 0.01] * 1e6}]
} -result 7.5

test startup-dead-core "a core below core_min gives no figure" -body {
    lassign [core_wave 0.010 1e-6 0.5e-6] times values
    lassign [judge $times $values [start_wave $values 0.0] 0.017] settle reason
    list $settle [string match "*did not start*" $reason]
} -result {{} 1}

test startup-branch-on "a start-up branch at 2% of the core gives no figure" -body {
    lassign [core_wave 0.069 1e-6 0.5e-6] times values
    lassign [judge $times $values [start_wave $values 0.02] 0.017] settle reason
    list $settle $reason
} -result {{} {the start-up branch still carries 2.00% of the core current}}

test startup-branch-reversed "a reversed start-up current at 2% also gives no figure" -body {
    lassign [core_wave 0.069 1e-6 0.5e-6] times values
    lindex [judge $times $values [start_wave $values -0.02] 0.017] 0
} -result {}

test startup-branch-off "a start-up branch at 0.5% of the core leaves the figure" -body {
    lassign [core_wave 0.069 1e-6 0.5e-6] times values
    set settle [lindex [judge $times $values [start_wave $values 0.005] 0.017] 0]
    format %.2f [expr {$settle * 1e6}]
} -result 3.30

# Run the script itself on a folder
proc run_script {folder} {
    set status [catch {exec [info nameofexecutable] $::script $folder 2>@1} output]
    return [list $status $output]
}

test startup-script-file "the script prints settle_us from the files" -setup {
    set folder [makeDirectory startup_run]
    lassign [core_wave 0.069 1e-6 0.5e-6] times values
    set channel [open [file join $folder startup_data.txt] w]
    puts $channel " time              core_rb           start_rb"
    foreach time $times value $values {
        puts $channel " [format %.10e $time]  [format %.10e $value]  [format %.10e [expr {1e-6 * $value}]]"
    }
    close $channel
    set channel [open [file join $folder startup_setup.txt] w]
    puts $channel "core_min 0.017"
    close $channel
} -body {
    lassign [run_script $folder] status output
    list $status [regexp -inline {settle_us = \S+} $output]
} -cleanup {
    removeDirectory startup_run
} -result {0 {{settle_us = 3.303}}}

test startup-script-dead "a dead core prints no figure and says why" -body {
    lassign [run_script [file join $cases startup_dead]] status output
    list $status [regexp {settle_us =} $output] [string match "*did not start*" $output]
} -result {0 0 1}

test startup-script-missing "a missing data file fails" -body {
    lindex [run_script [file join $cases startup_missing]] 0
} -result 1

test startup-script-no-setup "a missing setup file fails" -body {
    lindex [run_script [file join $cases startup_no_setup]] 0
} -result 1

test startup-script-garbled "a non-numeric sample fails" -body {
    lindex [run_script [file join $cases startup_garbled]] 0
} -result 1

cleanupTests
