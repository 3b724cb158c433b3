# Tests of the power-down and wake-up measurement

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. benches post powerdown.tcl]
set cases [file join $here cases]
source $script
puts "powerdown: synthetic runs on a 5 ns grid to 32 us, pd high from 2 to 7 us"

# Synthetic run on the deck's grid: 5 ns steps to 32 us, a 5 MHz tone, pd high
# from 2 to 7 us. After pd falls, each of gain (dB), common (V) and offset (V)
# carries an error given as {step size until} (size up to until after the
# fall), {exp size tau} or {}. The other keys set the levels.
set default_run {
    gain_db 14.0
    common 0.58
    offset 0.0288
    pin_dc 5.6e-3
    pin_amplitude 4.75e-3
    active_current 4.2e-3
    pd_current 0.5e-6
    pd_current_early {}
    rest_p 1.8
    rest_n 1.8
    core 0.069
    core_before {}
    core_end {}
    gain_error {}
    common_error {}
    offset_error {}
    offset_drift 0.0
}
set timing {core_min 0.017 tone_frequency 5e6 pd_rise 2e-6 pd_fall 7e-6 stop 32e-6 step 5e-9}

# Error of one shape at a time after the fall
proc shape {spec after} {
    if {[llength $spec] == 0 || $after < 0} {
        return 0.0
    }
    lassign $spec kind size parameter
    if {$kind eq "step"} {
        return [expr {$after < $parameter - 1e-12 ? $size : 0.0}]
    }
    return [expr {$size * exp(-$after / $parameter)}]
}

proc synthetic_run {{changes {}} {setup_changes {}}} {
    set run [dict merge $::default_run $changes]
    set setup [dict merge $::timing $setup_changes]
    dict with setup {}
    set omega [expr {2.0 * acos(-1) * $tone_frequency}]
    set columns {time pins out_p out_n supply_current core_rb}
    set table [dict create]
    foreach name $columns {
        dict set table $name {}
    }

    set count [expr {int(round(32e-6 / 5e-9))}]
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index * 5e-9}]
        set pin_ac [expr {[dict get $run pin_amplitude] * sin($omega * $time)}]
        dict lappend table time $time
        dict lappend table pins [expr {[dict get $run pin_dc] + $pin_ac}]

        if {$time >= $pd_rise && $time < $pd_fall} {
            set current [dict get $run pd_current]
            if {[dict get $run pd_current_early] ne "" && $time < $pd_fall - 1e-6} {
                set current [dict get $run pd_current_early]
            }
            dict lappend table out_p [dict get $run rest_p]
            dict lappend table out_n [dict get $run rest_n]
            dict lappend table supply_current $current
            dict lappend table core_rb 0.0
            continue
        }

        set after [expr {$time - $pd_fall}]
        set gain [expr {pow(10.0, ([dict get $run gain_db] + [shape [dict get $run gain_error] $after]) / 20.0)}]
        set common [expr {[dict get $run common] + [shape [dict get $run common_error] $after]}]
        set offset [expr {[dict get $run offset] + [shape [dict get $run offset_error] $after]}]
        if {$time < $pd_rise} {
            set offset [expr {$offset + [dict get $run offset_drift] * $time / $pd_rise}]
        }
        set difference [expr {$offset + $gain * $pin_ac}]
        set core [dict get $run core]
        if {$time < $pd_rise && [dict get $run core_before] ne ""} {
            set core [dict get $run core_before]
        }
        if {$time > 31e-6 && [dict get $run core_end] ne ""} {
            set core [dict get $run core_end]
        }
        dict lappend table out_p [expr {$common + $difference / 2.0}]
        dict lappend table out_n [expr {$common - $difference / 2.0}]
        dict lappend table supply_current [dict get $run active_current]
        dict lappend table core_rb $core
    }
    return [list $table $setup]
}

# Figures of a synthetic run rounded for comparison, then the reasons
proc judge_synthetic {{changes {}} {setup_changes {}}} {
    lassign [synthetic_run $changes $setup_changes] table setup
    lassign [::powerdown::judge_run $table $setup] figures reasons
    set result {}
    foreach name {pd_current rest_out_p rest_out_n rest_difference wake wake_offset} {
        if {[dict exists $figures $name]} {
            lappend result $name [format %.3f [dict get $figures $name]]
        }
    }
    return [list $result $reasons]
}

proc figure {changes name} {
    lassign [judge_synthetic $changes] figures reasons
    if {![dict exists $figures $name]} {
        return "none: $reasons"
    }
    return [dict get $figures $name]
}

test powerdown-gain-then-offset "the gain settles at 2 us and the offset at 5 us" -body {
    lassign [judge_synthetic {gain_error {step 1.0 2e-6} offset_error {step 0.002 5e-6}}] figures reasons
    list [dict get $figures wake] [dict get $figures wake_offset] $reasons
} -result {2.000 5.000 {}}

test powerdown-offset-then-gain "the offset settles at 1.4 us and the gain at 4 us" -body {
    lassign [judge_synthetic {gain_error {step 1.0 4e-6} offset_error {step -0.002 1.4e-6}}] figures reasons
    list [dict get $figures wake] [dict get $figures wake_offset] $reasons
} -result {4.000 1.400 {}}

test powerdown-gain-low "a gain 1 dB low counts as outside" -body {
    figure {gain_error {step -1.0 3e-6}} wake
} -result 3.000

test powerdown-gain-inside-band "a gain 0.08 dB off lies inside the 0.1 dB band" -body {
    figure {gain_error {step 0.08 6e-6}} wake
} -result 0.000

test powerdown-gain-outside-band "a gain 0.12 dB off lies outside the 0.1 dB band" -body {
    figure {gain_error {step -0.12 6e-6}} wake
} -result 6.000

test powerdown-period-rounding "a band reached inside a period counts that whole period" -body {
    figure {gain_error {step 1.0 2.1e-6}} wake
} -result 2.200

test powerdown-gain-exponential "a 2 dB error with tau 1 us leaves the 0.1 dB band after tau ln 20" -body {
    figure {gain_error {exp 2.0 1e-6}} wake
} -result 3.000

test powerdown-gain-exponential-slow "twice the time constant gives twice the wake time" -body {
    figure {gain_error {exp 2.0 2e-6}} wake
} -result 6.000

test powerdown-common-inside "an output common mode 8 mV off lies inside the 10 mV band" -body {
    figure {common_error {step 0.008 5e-6}} wake
} -result 0.000

test powerdown-common-high "an output common mode 12 mV high lies outside" -body {
    figure {common_error {step 0.012 5e-6}} wake
} -result 5.000

test powerdown-common-low "an output common mode 12 mV low lies outside" -body {
    figure {common_error {step -0.012 3e-6}} wake
} -result 3.000

test powerdown-worst-common-later "wake takes the common mode when it settles after the gain" -body {
    figure {gain_error {step 1.0 2e-6} common_error {step -0.05 5e-6}} wake
} -result 5.000

test powerdown-worst-gain-later "wake takes the gain when it settles after the common mode" -body {
    figure {gain_error {step 1.0 5e-6} common_error {step -0.05 2e-6}} wake
} -result 5.000

test powerdown-common-not-offset "the common mode does not enter wake_offset" -body {
    figure {common_error {step -0.05 5e-6}} wake_offset
} -result 0.000

test powerdown-offset-inside "an offset 0.8 mV off lies inside the 1 mV band" -body {
    figure {offset_error {step 0.0008 9e-6}} wake_offset
} -result 0.000

test powerdown-offset-outside "an offset 1.2 mV low lies outside the 1 mV band" -body {
    figure {offset_error {step -0.0012 9e-6}} wake_offset
} -result 9.000

test powerdown-offset-exponential "a 20 mV offset with tau 4 us leaves the 1 mV band after tau ln 20" -body {
    figure {offset_error {exp 0.020 4e-6}} wake_offset
} -result 12.000

test powerdown-never-settles "a gain still 0.2 dB off at the end gives no wake and says why" -body {
    lassign [judge_synthetic {gain_error {step 0.2 30e-6} offset_error {step 0.002 3e-6}}] figures reasons
    list [dict exists $figures wake] [dict get $figures wake_offset] $reasons
} -result {0 3.000 {{wake: the run ends outside the band at 32.000 us}}}

test powerdown-settles-at-end "an offset that settles 0.5 us before the end gives no figure" -body {
    lassign [judge_synthetic {offset_error {step 0.002 24.5e-6}}] figures reasons
    list [dict exists $figures wake_offset] [string match "*less than 1.0 us before the run ends*" $reasons]
} -result {0 1}

test powerdown-current "pd_current is the mean supply current over the last microsecond of power-down" -body {
    figure {pd_current 12.5e-6 pd_current_early 100e-6} pd_current
} -result 12.500

test powerdown-current-constant "a constant 30 uA gives 30 uA" -body {
    figure {pd_current 30e-6} pd_current
} -result 30.000

test powerdown-rest-levels "the rest levels and their difference, out_p above out_n" -body {
    lassign [judge_synthetic {rest_p 1.8 rest_n 1.795}] figures reasons
    list [dict get $figures rest_out_p] [dict get $figures rest_out_n] [dict get $figures rest_difference]
} -result {1.800 1.795 5.000}

test powerdown-rest-levels-swapped "the rest difference keeps its sign, out_n above out_p" -body {
    lassign [judge_synthetic {rest_p 1.795 rest_n 1.8}] figures reasons
    dict get $figures rest_difference
} -result -5.000

test powerdown-core-off-before "a core below core_min before pd rises gives no figure" -body {
    judge_synthetic {core_before 0.010}
} -result {{} {{V(core_rb) falls to 0.01 V before pd rises, below core_min 0.017 V}}}

test powerdown-core-off-after "a core that does not start again gives no figure" -body {
    judge_synthetic {core_end 0.005}
} -result {{} {{V(core_rb) ends at 0.005 V, below core_min 0.017 V, the core did not start again}}}

test powerdown-unsteady-reference "an offset that drifts 2 mV/us before pd rises gives no wake figure" -body {
    lassign [judge_synthetic {offset_drift 0.004}] figures reasons
    list [dict exists $figures wake] [dict exists $figures wake_offset] [string match "*output offset moves*" $reasons]
} -result {0 0 1}

test powerdown-slow-drift "an offset that drifts 0.4 mV/us before pd rises keeps the figures" -body {
    lassign [judge_synthetic {offset_drift 0.0008}] figures reasons
    list [dict exists $figures wake] [dict exists $figures wake_offset] $reasons
} -result {1 1 {}}

test powerdown-step-mismatch "data at another step than the deck asked for fails" -body {
    lassign [synthetic_run] table setup
    dict set setup step 10e-9
    ::powerdown::judge_run $table $setup
} -returnCodes error -match glob -result "data step is *"

test powerdown-period-mismatch "a tone whose period the step does not divide fails" -body {
    lassign [synthetic_run] table setup
    dict set setup tone_frequency 4.7e6
    ::powerdown::judge_run $table $setup
} -returnCodes error -match glob -result "*does not divide the period*"

# Write a synthetic run to a folder as the deck does
proc write_run {folder {changes {}}} {
    lassign [synthetic_run $changes] table setup
    set names {time pins out_p out_n supply_current core_rb}
    set channel [open [file join $folder powerdown_data.txt] w]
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
    set channel [open [file join $folder powerdown_setup.txt] w]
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

test powerdown-script-file "the script prints every figure from the files" -setup {
    set folder [makeDirectory powerdown_run]
    write_run $folder {pd_current 12.5e-6 gain_error {step 1.0 2e-6} offset_error {step 0.002 5e-6}}
} -body {
    lassign [run_script $folder] status output
    list $status [regexp -all -inline {\S+ = \S+} $output]
} -cleanup {
    removeDirectory powerdown_run
} -result {0 {{pd_current = 12.5} {rest_out_p = 1.8000} {rest_out_n = 1.8000} {rest_difference = 0.000} {wake = 2.000} {wake_offset = 5.000}}}

test powerdown-script-never-settles "a wake that is never met fails and prints no wake" -setup {
    set folder [makeDirectory powerdown_late]
    write_run $folder {common_error {step 0.05 30e-6}}
} -body {
    lassign [run_script $folder] status output
    list $status [regexp {wake =} $output] [regexp {wake_offset = 0.000} $output]
} -cleanup {
    removeDirectory powerdown_late
} -result {1 0 1}

test powerdown-script-missing "a missing data file fails" -body {
    lindex [run_script [file join $cases powerdown_missing]] 0
} -result 1

test powerdown-script-no-setup "a missing setup file fails" -body {
    lindex [run_script [file join $cases powerdown_no_setup]] 0
} -result 1

test powerdown-script-garbled "a non-numeric sample fails" -body {
    lindex [run_script [file join $cases powerdown_garbled]] 0
} -result 1

test powerdown-script-cut "data that ends before the run's end fails" -body {
    lassign [run_script [file join $cases powerdown_cut]] status output
    list $status [string match "*before the run's end*" $output]
} -result {1 1}

cleanupTests
