# Tests of the loop-gain phase margin measurement

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. benches post loop.tcl]
set cases [file join $here cases]
source $script

# Frequencies as in the bench, 20 points per decade from 100 Hz to 1 GHz
proc sweep {} {
    set frequencies {}
    for {set index 0} {$index <= 140} {incr index} {
        lappend frequencies [expr {100.0 * pow(10.0, $index / 20.0)}]
    }
    return $frequencies
}

# Two-pole loop gain gain / ((1 + jf/first) (1 + jf/second)), times sign
proc two_pole {gain first second {sign 1.0}} {
    set reals {}
    set imaginaries {}
    foreach frequency [sweep] {
        set a [expr {$frequency / $first}]
        set b [expr {$frequency / $second}]
        # denominator (1 - ab) + j(a + b)
        set real_d [expr {1.0 - $a * $b}]
        set imag_d [expr {$a + $b}]
        set norm [expr {$real_d * $real_d + $imag_d * $imag_d}]
        lappend reals [expr {$sign * $gain * $real_d / $norm}]
        lappend imaginaries [expr {-$sign * $gain * $imag_d / $norm}]
    }
    return [list [sweep] $reals $imaginaries]
}

# Loop gain from magnitude (dB) and phase (deg) given at a few frequencies,
# interpolated in log frequency onto the sweep
proc from_points {points} {
    set reals {}
    set imaginaries {}
    set pi [expr {acos(-1)}]
    foreach frequency [sweep] {
        set position [expr {log10($frequency)}]
        for {set index 1} {$index < [llength $points]} {incr index} {
            lassign [lindex $points [expr {$index - 1}]] f0 m0 p0
            lassign [lindex $points $index] f1 m1 p1
            if {$position <= log10($f1) || $index == [llength $points] - 1} {
                break
            }
        }
        set fraction [expr {($position - log10($f0)) / (log10($f1) - log10($f0))}]
        set magnitude [expr {pow(10.0, ($m0 + $fraction * ($m1 - $m0)) / 20.0)}]
        set phase [expr {($p0 + $fraction * ($p1 - $p0)) * $pi / 180.0}]
        lappend reals [expr {$magnitude * cos($phase)}]
        lappend imaginaries [expr {$magnitude * sin($phase)}]
    }
    return [list [sweep] $reals $imaginaries]
}

# Integrator-like loop with its second pole at the unity-gain frequency of the
# first: crossing at 0.786 of that frequency, margin 90 - atan(0.786) = 51.8
test loop-two-pole "two poles a decade apart give the textbook margin" -body {
    lassign [::loop::margin {*}[two_pole 1e4 1e3 1e7]] pm ugf count
    list [format %.1f $pm] [format %.2f [expr {$ugf / 1e6}]] $count
} -result {51.8 7.86 1}

test loop-far-pole "a second pole ten times higher gives about 84 degrees" -body {
    lassign [::loop::margin {*}[two_pole 1e4 1e3 1e8]] pm ugf
    list [format %.0f $pm] [expr {abs($ugf - 9.95e6) < 0.03e6}]
} -result {84 1}

test loop-swapped-sign "positive feedback at low frequency is an error" -body {
    ::loop::margin {*}[two_pole 1e4 1e3 1e7 -1.0]
} -returnCodes error -match glob -result "*not negative feedback*"

test loop-worst-last "the worse of two margins is taken when it comes last" -body {
    set points {{100 40 -90} {1e5 10 -100} {1e6 -5 -110} {3.16227766e6 5 -130} {1e7 -5 -140} {1e9 -40 -200}}
    lassign [::loop::margin {*}[from_points $points]] pm ugf count
    list [format %.1f $pm] [format %.2f [expr {$ugf / 1e6}]] $count
} -result {45.0 5.62 3}

test loop-worst-first "the worse of two margins is taken when it comes first" -body {
    set points {{100 40 -90} {1e5 10 -130} {1e6 -5 -137.5} {3.16227766e6 5 -100} {1e7 -5 -113.33} {1e9 -40 -200}}
    lassign [::loop::margin {*}[from_points $points]] pm ugf count
    list [format %.1f $pm] [format %.2f [expr {$ugf / 1e6}]] $count
} -result {45.0 5.62 3}

test loop-never-below "a loop that stays above unity is an error" -body {
    ::loop::margin {*}[from_points {{100 60 -10} {1e9 20 -90}}]
} -returnCodes error -match glob -result "*stays above unity*"

test loop-below-at-start "a loop below unity at the lowest frequency is an error" -body {
    ::loop::margin {*}[from_points {{100 -3 0} {1e9 -60 -90}}]
} -returnCodes error -match glob -result "*below unity at the lowest*"

# Run the script itself on a folder
proc run_script {folder} {
    set status [catch {exec [info nameofexecutable] $::script $folder 2>@1} output]
    return [list $status $output]
}

test loop-script-file "the script prints pm_deg and ugf_mhz from a data file" -setup {
    set folder [makeDirectory loop_run]
    lassign [two_pole 1e4 1e3 1e7] frequencies reals imaginaries
    set channel [open [file join $folder loop_gain.txt] w]
    puts $channel " frequency         loop_re           loop_im"
    foreach frequency $frequencies real $reals imaginary $imaginaries {
        puts $channel " [format %.10e $frequency]  [format %.10e $real]  [format %.10e $imaginary]"
    }
    close $channel
} -body {
    lassign [run_script $folder] status output
    regexp {pm_deg = (\S+)} $output -> pm
    regexp {ugf_mhz = (\S+)} $output -> ugf
    list $status [expr {abs($pm - 51.83) < 0.05}] [expr {abs($ugf - 7.862) < 0.01}]
} -cleanup {
    removeDirectory loop_run
} -result {0 1 1}

test loop-script-missing "a missing data file fails" -body {
    lindex [run_script [file join $cases loop_missing]] 0
} -result 1

test loop-script-garbled "a non-numeric value fails" -body {
    lindex [run_script [file join $cases loop_garbled]] 0
} -result 1

test loop-script-header "a file with other columns fails" -body {
    lindex [run_script [file join $cases loop_header]] 0
} -result 1

cleanupTests
