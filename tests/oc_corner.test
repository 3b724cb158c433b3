# Tests of the offset-loop corner measurement

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. benches post oc_corner.tcl]
set cases [file join $here cases]
source $script
puts "oc_corner: synthetic first-order high-pass sweeps, 40 points a decade from 1 kHz to 10 MHz"

# Frequencies as in the bench
proc sweep {} {
    set frequencies {}
    for {set index 0} {$index <= 160} {incr index} {
        lappend frequencies [expr {1e3 * pow(10.0, $index / 40.0)}]
    }
    return $frequencies
}

# First-order high-pass of pass-band gain gain_db and corner corner (Hz),
# or the low-pass of the same corner
proc high_pass {gain_db corner {kind high}} {
    set gains {}
    foreach frequency [sweep] {
        set ratio [expr {$frequency / $corner}]
        if {$kind eq "high"} {
            set magnitude [expr {$ratio / sqrt(1.0 + $ratio * $ratio)}]
        } else {
            set magnitude [expr {1.0 / sqrt(1.0 + $ratio * $ratio)}]
        }
        lappend gains [expr {$gain_db + 20.0 * log10($magnitude)}]
    }
    return [list [sweep] $gains]
}

# The -3 dB point against the 1 MHz value, which lies 0.004 dB under the
# pass band for a 30 kHz corner, so slightly above the corner itself
proc expected_corner {corner} {
    set reference [expr {1e6 / $corner / sqrt(1.0 + pow(1e6 / $corner, 2))}]
    set target [expr {$reference * pow(10.0, -3.0 / 20.0)}]
    return [expr {$corner * $target / sqrt(1.0 - $target * $target)}]
}

# Rows and responses of four codes with the corners (Hz) and the in-band
# changes (dB) given in code order
proc synthetic {corners changes {cores {}}} {
    set rows [dict create]
    set responses [dict create]
    foreach code {0 3 4 31} corner $corners change $changes {
        set on_db [expr {-9.25 + 0.75 * $code}]
        set response [high_pass $on_db $corner]
        set at_reference [::oc::at_frequency {*}$response 1e6]
        dict set responses $code $response
        dict set rows $code [dict create code $code core_on 0.069 core_off 0.069 off_db [expr {$at_reference - $change}]]
    }
    foreach {code leg value} $cores {
        dict set rows $code $leg $value
    }
    return [list $rows $responses]
}

proc judge_synthetic {corners changes {cores {}}} {
    lassign [synthetic $corners $changes $cores] rows responses
    return [::oc_corner::judge $rows $responses 0.017]
}

test oc_corner-known "a 30 kHz first-order corner is found within 0.1%" -body {
    lassign [::oc_corner::corner {*}[high_pass -9.25 30e3]] corner reference
    list [expr {abs($corner / [expected_corner 30e3] - 1.0) < 1e-3}] [format %.3f $reference]
} -result {1 -9.254}

test oc_corner-double "a corner twice as high is found twice as high" -body {
    lassign [::oc_corner::corner {*}[high_pass 14.0 60e3]] corner
    expr {abs($corner / [expected_corner 60e3] - 1.0) < 1e-3}
} -result 1

test oc_corner-low-pass "a low-pass response has no high-pass corner" -body {
    ::oc_corner::corner {*}[high_pass 14.0 30e3 low]
} -returnCodes error -match glob -result "*already within 3 dB*"

test oc_corner-below-sweep "a corner below the sweep is an error" -body {
    ::oc_corner::corner {*}[high_pass 14.0 300.0]
} -returnCodes error -match glob -result "*already within 3 dB*"

test oc_corner-extremes "the lowest and highest corners over the codes" -body {
    lassign [judge_synthetic {20e3 30e3 40e3 50e3} {0.01 0.01 0.01 0.01}] figures reasons
    list [expr {abs([dict get $figures corner_min_khz] / ([expected_corner 20e3] / 1e3) - 1.0) < 1e-3}] \
        [expr {abs([dict get $figures corner_max_khz] / ([expected_corner 50e3] / 1e3) - 1.0) < 1e-3}] $reasons
} -result {1 1 {}}

test oc_corner-extremes-reversed "the extremes do not depend on the code order" -body {
    lassign [judge_synthetic {50e3 40e3 30e3 20e3} {0.01 0.01 0.01 0.01}] figures reasons
    list [expr {abs([dict get $figures corner_min_khz] / ([expected_corner 20e3] / 1e3) - 1.0) < 1e-3}] \
        [expr {abs([dict get $figures corner_max_khz] / ([expected_corner 50e3] / 1e3) - 1.0) < 1e-3}]
} -result {1 1}

test oc_corner-inband-sign "each code's change keeps its sign, loop on minus off" -body {
    lassign [judge_synthetic {30e3 30e3 40e3 40e3} {0.02 -0.01 0.015 -0.005}] figures
    lmap code {0 3 4 31} {format %.4f [dict get $figures inband_code${code}_db]}
} -result {0.0200 -0.0100 0.0150 -0.0050}

test oc_corner-inband-worst-negative "inband_db is the largest magnitude when it is a drop, last" -body {
    lassign [judge_synthetic {30e3 30e3 40e3 40e3} {0.01 0.02 0.01 -0.04}] figures
    format %.4f [dict get $figures inband_db]
} -result 0.0400

test oc_corner-inband-worst-first "inband_db is the largest magnitude when it comes first" -body {
    lassign [judge_synthetic {30e3 30e3 40e3 40e3} {-0.04 0.02 0.01 0.01}] figures
    format %.4f [dict get $figures inband_db]
} -result 0.0400

test oc_corner-core-off "a core below core_min with the loop off gives no figure" -body {
    judge_synthetic {30e3 30e3 40e3 40e3} {0.01 0.01 0.01 0.01} {4 core_off 0.005}
} -result {{} {{code 4: V(core_rb) 0.005 V with the loop off, below core_min 0.017 V}}}

test oc_corner-core-off-on "a core below core_min with the loop on gives no figure" -body {
    lassign [judge_synthetic {30e3 30e3 40e3 40e3} {0.01 0.01 0.01 0.01} {31 core_on 0.010}] figures reasons
    list [dict size $figures] [llength $reasons]
} -result {0 1}

test oc_corner-one-code-bad "a code without a corner leaves the summary figures out" -body {
    lassign [synthetic {30e3 30e3 40e3 40e3} {0.01 0.01 0.01 0.01}] rows responses
    dict set responses 3 [high_pass -7.0 30e3 low]
    lassign [::oc_corner::judge $rows $responses 0.017] figures reasons
    list [dict exists $figures corner_min_khz] [dict exists $figures inband_db] [string match "code 3: *" [lindex $reasons 0]]
} -result {0 0 1}

# Write a synthetic run to a folder as the deck does
proc write_run {folder corners changes} {
    lassign [synthetic $corners $changes] rows responses
    set channel [open [file join $folder oc_corner_data.txt] w]
    puts $channel "code core_on core_off off_db"
    dict for {code row} $rows {
        puts $channel "$code [dict get $row core_on] [dict get $row core_off] [format %.6f [dict get $row off_db]]"
    }
    close $channel
    dict for {code response} $responses {
        set channel [open [file join $folder oc_corner_code$code.txt] w]
        puts $channel " frequency         gain_db"
        foreach frequency [lindex $response 0] gain [lindex $response 1] {
            puts $channel " [format %.10e $frequency]  [format %.10e $gain]"
        }
        close $channel
    }
    set channel [open [file join $folder oc_corner_setup.txt] w]
    puts $channel "core_min 0.017"
    close $channel
}

proc run_script {folder} {
    set status [catch {exec [info nameofexecutable] $::script $folder 2>@1} output]
    return [list $status $output]
}

test oc_corner-script-file "the script prints every figure and writes the response table" -setup {
    set folder [makeDirectory oc_corner_run]
    write_run $folder {20e3 30e3 40e3 50e3} {0.01 -0.02 0.03 0.005}
} -body {
    lassign [run_script $folder] status output
    set channel [open [file join $folder oc_corner_response.txt] r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    list $status [regexp -all -inline {\w+ = } $output] [regexp -inline {inband_db = \S+} $output] \
        [lindex $lines 0] [llength $lines]
} -cleanup {
    removeDirectory oc_corner_run
} -result {0 {{corner_code0_khz = } {inband_code0_db = } {corner_code3_khz = } {inband_code3_db = } {corner_code4_khz = } {inband_code4_db = } {corner_code31_khz = } {inband_code31_db = } {corner_min_khz = } {corner_max_khz = } {inband_db = }} {{inband_db = 0.0300}} {frequency code0_db code3_db code4_db code31_db} 162}

test oc_corner-script-missing "missing sweep files fail" -body {
    lassign [run_script [file join $cases oc_corner_missing]] status output
    list $status [string match "*no data file*" $output]
} -result {1 1}

test oc_corner-script-garbled "a non-numeric gain fails" -body {
    lassign [run_script [file join $cases oc_corner_garbled]] status output
    list $status [string match "*not a number*" $output]
} -result {1 1}

test oc_corner-script-repeated "a code given twice fails" -body {
    lassign [run_script [file join $cases oc_corner_repeated]] status output
    list $status [string match "*repeated*" $output]
} -result {1 1}

cleanupTests
