# Tests of the long power-down hold measurement

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. benches post pd_hold.tcl]
source $script
puts "pd_hold: synthetic runs, 50 ns steps outside power-down and 100 us steps in it"

# Synthetic run: 50 ns steps to pd_rise and from pd_fall to stop, 100 us
# steps while pd is high. After the fall the offset carries an error given
# as {step size until}, {exp size tau} or {}.
set default_run {
    offset 0.6e-3
    offset_error {}
    drift 0.0
    pins 5.9e-3
    held_start 0.1076
    held_end 0.1070
    common 0.906
    core 0.088
    core_end {}
}
set timing {core_min 0.017 pd_rise 4e-6 pd_fall 30.004e-3 stop 30.064e-3 max_step 100e-6}

proc error_at {spec after} {
    if {[llength $spec] == 0 || $after < 0} {
        return 0.0
    }
    lassign $spec kind size parameter
    if {$kind eq "step"} {
        return [expr {$after < $parameter - 1e-12 ? $size : 0.0}]
    }
    return [expr {$size * exp(-$after / $parameter)}]
}

proc sample_times {setup} {
    dict with setup {}
    set times {}
    for {set time 0.0} {$time < $pd_rise - 1e-12} {set time [expr {$time + 50e-9}]} {
        lappend times $time
    }
    for {set time $pd_rise} {$time < $pd_fall - 1e-12} {set time [expr {$time + 100e-6}]} {
        lappend times $time
    }
    for {set index 0} {$pd_fall + $index * 50e-9 <= $stop + 1e-12} {incr index} {
        lappend times [expr {$pd_fall + $index * 50e-9}]
    }
    return $times
}

proc synthetic_run {{changes {}} {setup_changes {}}} {
    set run [dict merge $::default_run $changes]
    set setup [dict merge $::timing $setup_changes]
    set rise [dict get $setup pd_rise]
    set fall [dict get $setup pd_fall]
    set table [dict create]
    foreach time [sample_times $setup] {
        dict lappend table time $time
        dict lappend table pins [dict get $run pins]
        set fraction [expr {($time - $rise) / ($fall - $rise)}]
        set fraction [expr {max(0.0, min(1.0, $fraction))}]
        dict lappend table held [expr {[dict get $run held_start] + $fraction * ([dict get $run held_end] - [dict get $run held_start])}]
        dict lappend table held_common [dict get $run common]
        if {$time >= $rise && $time < $fall} {
            dict lappend table offset 0.0
            dict lappend table core_rb 0.0
            continue
        }
        set offset [expr {[dict get $run offset] + [error_at [dict get $run offset_error] [expr {$time - $fall}]]}]
        if {$time < $rise} {
            set offset [expr {$offset + [dict get $run drift] * $time / $rise}]
        }
        dict lappend table offset $offset
        set core [dict get $run core]
        if {$time > [dict get $setup stop] - 1e-6 && [dict get $run core_end] ne ""} {
            set core [dict get $run core_end]
        }
        dict lappend table core_rb $core
    }
    return [list $table $setup]
}

proc judge_synthetic {{changes {}} {setup_changes {}}} {
    lassign [synthetic_run $changes $setup_changes] table setup
    return [::pd_hold::judge_run $table $setup]
}

proc hold_figure {changes} {
    lassign [judge_synthetic $changes] figures reasons
    if {![dict exists $figures pd_hold]} {
        return "none: $reasons"
    }
    return [format %.2f [dict get $figures pd_hold]]
}

test pd_hold-settled "an offset back at its value at the fall gives 0 us" -body {
    hold_figure {}
} -result 0.00

test pd_hold-inside-band "an offset 0.8 mV off lies inside the 1 mV band" -body {
    hold_figure {offset_error {step 0.0008 15e-6}}
} -result 0.00

test pd_hold-step "an offset 5 mV off until 10 us settles between the last two samples" -body {
    hold_figure {offset_error {step -0.005 10e-6}}
} -result 9.99

test pd_hold-exponential "a 20 mV offset with tau 4 us leaves the 1 mV band after tau ln 20" -body {
    hold_figure {offset_error {exp 0.020 4e-6}}
} -result 11.98

test pd_hold-slow "a 20 mV offset with tau 7 us gives a figure over 20 us" -body {
    hold_figure {offset_error {exp 0.020 7e-6}}
} -result 20.97

test pd_hold-never-settles "an offset 3 mV off at the end gives no figure and says why" -body {
    hold_figure {offset_error {step 0.003 1}}
} -result {none: {the run ends 3.000 mV from the reference offset}}

test pd_hold-late "a band reached 15 us before the end gives no figure" -body {
    string match "*less than 20 us before the run ends*" [hold_figure {offset_error {step 0.003 45e-6}}]
} -result 1

test pd_hold-drifting-reference "an offset that moves before pd rises gives no figure" -body {
    string match "*output offset moves*before pd rises*" [hold_figure {drift 0.004}]
} -result 1

test pd_hold-core-off "a core that does not start again gives no figure" -body {
    string match "*did not start again*" [hold_figure {core_end 0.001}]
} -result 1

test pd_hold-held "the held difference is read where pd rises and falls" -body {
    lassign [judge_synthetic {held_start 0.1000 held_end 0.0950}] figures reasons
    list [format %.3f [dict get $figures held_start]] [format %.3f [dict get $figures held_end]] \
        [format %.4f [dict get $figures held_common_end]] [format %.3f [dict get $figures reference_offset]]
} -result {100.000 95.000 0.9060 0.600}

test pd_hold-long-step "a step longer than max_step is an error" -body {
    catch {judge_synthetic {} {max_step 50e-6}} message
    string match "step of*over max_step*" $message
} -result 1

test pd_hold-short-data "data that end before the run's end is an error" -body {
    lassign [synthetic_run] table
    catch {::pd_hold::judge_run $table [dict merge $::timing {stop 30.1e-3}]} message
    string match "data ends at*" $message
} -result 1

test pd_hold-no-hold-time "a run that ends too soon after the fall is an error" -body {
    catch {judge_synthetic {} {stop 30.014e-3}} message
    string match "pd from*leaves no reference or no hold time*" $message
} -result 1

# Whole script on files written here
proc write_run {folder {changes {}} {data_edit {}}} {
    file mkdir $folder
    lassign [synthetic_run $changes] table setup
    set channel [open [file join $folder pd_hold_setup.txt] w]
    dict for {name value} $setup {
        puts $channel "$name $value"
    }
    close $channel
    set channel [open [file join $folder pd_hold_data.txt] w]
    puts $channel " time pins offset held held_common core_rb"
    set rows 0
    foreach time [dict get $table time] pins [dict get $table pins] offset [dict get $table offset] \
        held [dict get $table held] common [dict get $table held_common] core [dict get $table core_rb] {
        incr rows
        if {$data_edit eq "garble" && $rows == 50} {
            puts $channel " $time $pins nan $held $common $core"
            continue
        }
        puts $channel " $time $pins $offset $held $common $core"
    }
    close $channel
}

proc run_script {folder} {
    set status [catch {exec tclsh $::script $folder 2>@1} output]
    return [list $status $output]
}

set scratch [makeDirectory pd_hold_runs]

test pd_hold-script-met "the script prints the figure of a settled run" -body {
    write_run [file join $scratch met] {offset_error {exp 0.020 4e-6}}
    lassign [run_script [file join $scratch met]] status output
    list $status [regexp -line {^pd_hold = 11\.9[0-9]+$} $output]
} -result {0 1}

test pd_hold-script-garbled "a field that is not a number fails the script" -body {
    write_run [file join $scratch garbled] {} garble
    lassign [run_script [file join $scratch garbled]] status output
    list $status [string match "*not a number*" $output]
} -result {1 1}

test pd_hold-script-missing "a run folder with no data fails the script" -body {
    file mkdir [file join $scratch missing]
    lassign [run_script [file join $scratch missing]] status output
    list $status [string match "*no setup file*" $output]
} -result {1 1}

test pd_hold-script-unsettled "a run that never settles fails the script with its reason" -body {
    write_run [file join $scratch unsettled] {offset_error {step 0.003 1}}
    lassign [run_script [file join $scratch unsettled]] status output
    list $status [string match "*the run ends 3.000 mV*" $output] [regexp -line {^pd_hold = } $output]
} -result {1 1 0}

removeDirectory pd_hold_runs
cleanupTests
