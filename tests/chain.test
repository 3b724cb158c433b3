# Chain measurement tests

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches post chain.tcl]
set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] chain-test-[pid]]
file mkdir $scratch

# Timing of the synthetic runs, coarser than the deck to keep them small
set frequency 5e6
set start 200e-9
set dwell 600e-9
set settle 200e-9
set step 5e-9

# Write a run folder whose output follows gains (dB) and phases (deg) per code.
# The first 100 ns of every dwell carries a large glitch that the settle time must skip.
proc write_run {name gains phases {core_rb 0.08}} {
    global scratch frequency start dwell settle step
    set folder [file join $scratch $name]
    file mkdir $folder
    set channel [open [file join $folder chain_setup.txt] w]
    puts $channel "frequency $frequency\nstart $start\ndwell $dwell\nsettle $settle\ncodes 32\ncore_min 0.02"
    close $channel

    set pi [expr {acos(-1)}]
    set channel [open [file join $folder chain_data.txt] w]
    puts $channel " time            pins            output          core_rb"
    set samples [expr {int(round(($start + 32 * $dwell) / $step))}]
    for {set n 0} {$n <= $samples} {incr n} {
        set time [expr {$n * $step}]
        set code [expr {max(0, min(31, int(floor(($time - $start) / $dwell))))}]
        set angle [expr {2 * $pi * $frequency * $time + 0.3}]
        set pins [expr {0.01 * sin($angle)}]
        set output [expr {0.01 * pow(10, [lindex $gains $code] / 20.0) * sin($angle + [lindex $phases $code] * $pi / 180)}]
        if {$time - $start - $code * $dwell < 100e-9} {
            set output [expr {$output + 0.3}]
        }
        puts $channel [format " %.8e %.8e %.8e %.8e" $time $pins $output $core_rb]
    }
    close $channel
    return $folder
}

# Run chain.tcl on a folder, giving its exit status and output
proc run_chain {folder} {
    global script
    set status 0
    if {[catch {exec tclsh $script $folder 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] end]
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            set status -1
        }
    }
    return [list $status $output]
}

# Pick the printed figures out of the output
proc figures {output} {
    set found [dict create]
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set found $name $value
    }
    return $found
}

proc figure {output name} {
    return [format %.3f [dict get [figures $output] $name]]
}

# Gains in dB from code 0 given the 31 steps
proc from_steps {first steps} {
    set gains [list $first]
    foreach step $steps {
        lappend gains [expr {[lindex $gains end] + $step}]
    }
    return $gains
}

set ideal [from_steps -9.25 [lrepeat 31 0.75]]
set flat [lrepeat 32 -3.0]

puts "chain: synthetic runs in $scratch"

test chain-ideal {ideal exponential gains pass every step} -body {
    lassign [run_chain [write_run ideal $ideal $flat]] status output
    list $status [figure $output steps_ok] [figure $output span_db] [figure $output step_min_db] \
        [figure $output step_max_db] [figure $output reversals] [figure $output gain0_db] \
        [figure $output gain31_db] [figure $output nominal_error_db]
} -result {0 31.000 23.250 0.750 0.750 0.000 -9.250 14.000 0.000}

test chain-names {only the nine figures are printed as name = number} -body {
    lassign [run_chain [file join $scratch ideal]] status output
    lsort [dict keys [figures $output]]
} -result {gain0_db gain31_db nominal_error_db reversals span_db step_error_db step_max_db step_min_db steps_ok}

test chain-step-error-ideal {ideal steps have no step error} -body {
    lassign [run_chain [file join $scratch ideal]] status output
    figure $output step_error_db
} -result 0.000

test chain-inverted {codes 16 to 23 at 180 degrees drop their steps} -body {
    set phases [lreplace $flat 16 23 {*}[lrepeat 8 177.0]]
    lassign [run_chain [write_run inverted $ideal $phases]] status output
    list $status [figure $output steps_ok] [figure $output span_db] [figure $output reversals]
} -result {0 22.000 23.250 0.000}

test chain-wrap {phases either side of 180 degrees stay within the limit} -body {
    set phases {}
    for {set code 0} {$code < 32} {incr code} {
        lappend phases [expr {$code % 2 ? 176.0 : -177.0}]
    }
    lassign [run_chain [write_run wrap $ideal $phases]] status output
    figure $output steps_ok
} -result 31.000

test chain-phase-drift {code 0 at 12 degrees from code 31 drops its step} -body {
    set phases [lreplace $flat 0 0 9.0]
    lassign [run_chain [write_run drift $ideal $phases]] status output
    figure $output steps_ok
} -result 30.000

test chain-reversal {swapped codes 10 and 11 count one reversal} -body {
    set gains [lreplace $ideal 10 11 [lindex $ideal 11] [lindex $ideal 10]]
    lassign [run_chain [write_run reversal $gains $flat]] status output
    list [figure $output reversals] [figure $output steps_ok] [figure $output step_min_db] [figure $output step_max_db]
} -result {1.000 28.000 -0.750 1.500}

test chain-unequal-low-first {a small step before a large one} -body {
    set steps [lreplace [lrepeat 31 0.75] 5 5 0.5]
    set steps [lreplace $steps 20 20 1.1]
    lassign [run_chain [write_run low_first [from_steps -9.25 $steps] $flat]] status output
    list [figure $output step_min_db] [figure $output step_max_db] [figure $output steps_ok]
} -result {0.500 1.100 30.000}

test chain-unequal-high-first {a large step before a small one} -body {
    set steps [lreplace [lrepeat 31 0.75] 5 5 1.1]
    set steps [lreplace $steps 20 20 0.4]
    lassign [run_chain [write_run high_first [from_steps -9.25 $steps] $flat]] status output
    list [figure $output step_min_db] [figure $output step_max_db] [figure $output steps_ok]
} -result {0.400 1.100 29.000}

test chain-step-error-small-first {a short step before a long one, the long one is worse} -body {
    set steps [lreplace [lrepeat 31 0.75] 5 5 0.6]
    set steps [lreplace $steps 20 20 0.95]
    lassign [run_chain [write_run error_small_first [from_steps -9.25 $steps] $flat]] status output
    list $status [figure $output step_error_db]
} -result {0 0.200}

test chain-step-error-long-first {a long step before a short one, the short one is worse} -body {
    set steps [lreplace [lrepeat 31 0.75] 5 5 0.95]
    set steps [lreplace $steps 20 20 0.45]
    lassign [run_chain [write_run error_long_first [from_steps -9.25 $steps] $flat]] status output
    list $status [figure $output step_error_db]
} -result {0 0.300}

test chain-step-error-reversal {a step of -0.75 dB is 1.5 dB off, more than its 1.5 dB neighbours} -body {
    lassign [run_chain [file join $scratch reversal]] status output
    figure $output step_error_db
} -result 1.500

test chain-step-error-uniform {uniform steps of 0.8 dB are all 0.05 dB off} -body {
    lassign [run_chain [write_run uniform_08 [from_steps -9.25 [lrepeat 31 0.8]] $flat]] status output
    figure $output step_error_db
} -result 0.050

test chain-nominal-low-end {the larger end error wins at code 0} -body {
    set steps [lrepeat 31 [expr {23.8 / 31}]]
    lassign [run_chain [write_run low_end [from_steps -10.0 $steps] $flat]] status output
    list [figure $output gain0_db] [figure $output gain31_db] [figure $output nominal_error_db]
} -result {-10.000 13.800 0.750}

test chain-nominal-high-end {the larger end error wins at code 31} -body {
    set steps [lrepeat 31 [expr {24.0 / 31}]]
    lassign [run_chain [write_run high_end [from_steps -9.05 $steps] $flat]] status output
    list [figure $output gain0_db] [figure $output gain31_db] [figure $output nominal_error_db]
} -result {-9.050 14.950 0.950}

test chain-core-off {a dead bias core prints no figure} -body {
    lassign [run_chain [write_run core_off $ideal $flat 0.001]] status output
    list $status [dict size [figures $output]]
} -result {0 0}

test chain-missing {a missing data file fails} -body {
    lassign [run_chain [file join $cases chain_missing]] status output
    list $status [dict size [figures $output]]
} -result {1 0}

test chain-missing-setup {a missing setup file fails} -body {
    set folder [file join $scratch no_setup]
    file mkdir $folder
    file copy -force [file join $scratch ideal chain_data.txt] $folder
    lassign [run_chain $folder] status output
    list $status [dict size [figures $output]]
} -result {1 0}

test chain-short {data that ends inside the last dwell fails} -body {
    lassign [run_chain [file join $cases chain_short]] status output
    list $status [dict size [figures $output]]
} -result {1 0}

test chain-cut {a file cut in the middle of a line fails} -body {
    lassign [run_chain [file join $cases chain_cut]] status output
    list $status [dict size [figures $output]]
} -result {1 0}

test chain-text {a line of text in the data fails} -body {
    lassign [run_chain [file join $cases chain_text]] status output
    list $status [dict size [figures $output]]
} -result {1 0}

test chain-setup-text {a setup value that is not a number fails} -body {
    lassign [run_chain [file join $cases chain_setup_text]] status output
    list $status [dict size [figures $output]]
} -result {1 0}

file delete -force $scratch
cleanupTests
