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

# Synthetic run on the deck's grid: every column is final + step * exp(-(t - t0) / tau)
# after t0 and final + step before it, given as {final step t0 tau}
set default_run {
    supply {1.8 -1.8 0.0 0.1e-6}
    core_rb {0.069 -0.069 1e-6 0.5e-6}
    pbleed {0.6 1.0 1e-6 0.5e-6}
    ntail_stage1 {0.83 -0.83 1e-6 0.2e-6}
    ntail_stage2 {0.89 -0.89 1e-6 0.3e-6}
    stage1_cm {1.39 0.4 1e-6 0.6e-6}
    stage2_cm {1.385 0.4 1e-6 0.7e-6}
    rep_ref {1.4 -1.4 0.0 0.1e-6}
}

# Table and setup of a run, with some columns and setup entries replaced
proc synthetic_run {{changes {}} {setup_changes {}}} {
    set shapes [dict merge $::default_run $changes]
    set table [dict create time {}]
    for {set index 0} {$index <= 2000} {incr index} {
        dict lappend table time [expr {$index * 10e-9}]
    }
    dict for {name shape} $shapes {
        lassign $shape final step t0 tau
        set values {}
        foreach time [dict get $table time] {
            if {$time < $t0} {
                lappend values [expr {$final + $step}]
            } else {
                lappend values [expr {$final + $step * exp(-($time - $t0) / $tau)}]
            }
        }
        dict set table $name $values
    }
    dict set table start_rb [start_wave [dict get $table core_rb] 1e-6]

    set setup [dict create core_min 0.017 op_vdd [lindex [dict get $shapes supply] 0]]
    foreach name {core_rb pbleed ntail_stage1 ntail_stage2 stage1_cm stage2_cm} {
        dict set setup op_$name [lindex [dict get $shapes $name] 0]
    }
    return [list $table [dict merge $setup $setup_changes]]
}

# Latest settling of a synthetic run in us, or its reasons
proc judge_synthetic {{changes {}} {setup_changes {}}} {
    lassign [synthetic_run $changes $setup_changes] table setup
    lassign [judge_run $table $setup] settle reasons
    if {$settle eq ""} {
        return $reasons
    }
    return [format %.3f [expr {$settle * 1e6}]]
}

test startup-line-exponential "a line settles to 5 mV after tau times ln(step / 5 mV)" -body {
    lassign [synthetic_run] table setup
    set settle [settle_within [dict get $table time] [dict get $table stage2_cm] 0.005]
    expr {abs($settle - (1e-6 + 0.7e-6 * log(0.4 / 0.005))) < 2e-9}
} -result 1

test startup-line-band-absolute "the line band is 5 mV, not 1% of the final value" -body {
    lassign [synthetic_run] table setup
    set settle [settle_within [dict get $table time] [dict get $table pbleed] 0.005]
    format %.3f [expr {$settle * 1e6}]
} -result 3.649

test startup-latest-stage2 "the latest node sets the figure, stage 2 after stage 1" -body {
    judge_synthetic
} -result 4.067

test startup-latest-stage1 "the latest node sets the figure, stage 1 after stage 2" -body {
    judge_synthetic {stage1_cm {1.39 0.4 1e-6 0.9e-6}}
} -result 4.944

test startup-latest-bleed "a slow bleed gate line sets the figure" -body {
    judge_synthetic {pbleed {0.6 1.0 1e-6 1.0e-6}}
} -result 6.298

test startup-latest-tail "a slow stage-2 tail line sets the figure" -body {
    judge_synthetic {ntail_stage2 {0.89 -0.89 1e-6 1.0e-6}}
} -result 6.182

# The band is 1% of the value at 20 us, which still lies 75 ppm under 0.069 V
test startup-latest-core "a slow core sets the figure with its 1% band" -body {
    judge_synthetic {core_rb {0.069 -0.069 1e-6 2e-6}}
} -result 10.196

test startup-times-per-node "each node's settling time is returned" -body {
    lassign [synthetic_run] table setup
    set settled [lindex [judge_run $table $setup] 2]
    set result {}
    dict for {name time} $settled {
        lappend result $name [format %.3f [expr {$time * 1e6}]]
    }
    set result
} -result {core_rb 3.303 pbleed 3.649 ntail_stage1 2.022 ntail_stage2 2.555 stage1_cm 3.629 stage2_cm 4.067}

test startup-off-op-high "a line that ends 10 mV above its operating point gives no figure" -body {
    judge_synthetic {} {op_ntail_stage1 0.82}
} -result {{final ntail_stage1 0.8300 V is off its operating point 0.8200 V}}

test startup-off-op-low "a line that ends 10 mV below its operating point gives no figure" -body {
    judge_synthetic {} {op_pbleed 0.61}
} -result {{final pbleed 0.6000 V is off its operating point 0.6100 V}}

test startup-near-op "a line 4 mV from its operating point keeps the figure" -body {
    judge_synthetic {} {op_stage2_cm 1.389}
} -result 4.067

test startup-core-off-op "a core 2% from its operating point gives no figure" -body {
    judge_synthetic {} {op_core_rb 0.0704}
} -result {{final core_rb 0.0690 V is off its operating point 0.0704 V}}

test startup-op-no-supply "an operating point at zero supply gives no figure" -body {
    llength [judge_synthetic {} {op_vdd 0.0}]
} -result 1

test startup-reference-low "a stage common mode 60 mV under rep_ref gives no figure" -body {
    judge_synthetic {stage1_cm {1.34 0.4 1e-6 0.6e-6}} {op_stage1_cm 1.34}
} -result {{final stage1_cm 1.3400 V is -60.0 mV from rep_ref 1.4000 V}}

test startup-reference-high "a stage common mode 60 mV over rep_ref gives no figure" -body {
    judge_synthetic {stage2_cm {1.46 0.4 1e-6 0.7e-6}} {op_stage2_cm 1.46}
} -result {{final stage2_cm 1.4600 V is 60.0 mV from rep_ref 1.4000 V}}

test startup-reference-near "a stage common mode 40 mV under rep_ref keeps the figure" -body {
    judge_synthetic {stage2_cm {1.36 0.4 1e-6 0.7e-6}} {op_stage2_cm 1.36}
} -result 4.067

test startup-run-dead-core "a dead core gives no figure before any other check" -body {
    judge_synthetic {core_rb {0.001 -0.001 1e-6 0.5e-6}} {op_core_rb 0.069}
} -result {{final V(core_rb) 0.001 V is below core_min 0.017 V, the core did not start}}

# Write a synthetic run to a folder as the deck does
proc write_run {folder {changes {}} {setup_changes {}}} {
    lassign [synthetic_run $changes $setup_changes] table setup
    set names {time supply core_rb start_rb pbleed ntail_stage1 ntail_stage2 stage1_cm stage2_cm rep_ref}
    set channel [open [file join $folder startup_data.txt] w]
    puts $channel " [join $names {  }]"
    set count [llength [dict get $table time]]
    for {set index 0} {$index < $count} {incr index} {
        set row {}
        foreach name $names {
            lappend row [format %.10e [lindex [dict get $table $name] $index]]
        }
        puts $channel " [join $row {  }]"
    }
    close $channel
    set channel [open [file join $folder startup_setup.txt] w]
    dict for {name value} $setup {
        puts $channel "$name $value"
    }
    close $channel
}

# Run the script itself on a folder
proc run_script {folder} {
    set status [catch {exec [info nameofexecutable] $::script $folder 2>@1} output]
    return [list $status $output]
}

test startup-script-file "the script prints settle_us from the files" -setup {
    set folder [makeDirectory startup_run]
    write_run $folder
} -body {
    lassign [run_script $folder] status output
    list $status [regexp -inline {settle_us = \S+} $output]
} -cleanup {
    removeDirectory startup_run
} -result {0 {{settle_us = 4.067}}}

test startup-script-off-op "a run off its operating point prints no figure and says why" -setup {
    set folder [makeDirectory startup_off]
    write_run $folder {} {op_stage1_cm 1.30}
} -body {
    lassign [run_script $folder] status output
    list $status [regexp {settle_us =} $output] [string match "*stage1_cm*off its operating point*" $output]
} -cleanup {
    removeDirectory startup_off
} -result {0 0 1}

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

test startup-script-old-header "data without the line columns fails" -body {
    lindex [run_script [file join $cases startup_old_header]] 0
} -result 1

test startup-script-setup-short "a setup file without an operating point value fails" -body {
    lindex [run_script [file join $cases startup_setup_short]] 0
} -result 1

test startup-script-setup-garbled "a non-numeric operating point value fails" -body {
    lindex [run_script [file join $cases startup_setup_garbled]] 0
} -result 1

cleanupTests
