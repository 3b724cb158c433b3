# Tests of the HD3 measurement over codes

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. benches post hd3_codes.tcl]
source $script

# Make a 5 MHz tone with a third harmonic at a known level
proc codes_tone {fundamental third} {
    set times {}
    set values {}
    set omega [expr {2.0 * acos(-1) * 5e6}]
    for {set index 0} {$index <= 4800} {incr index} {
        set time [expr {$index * 0.25e-9}]
        lappend times $time
        lappend values [expr {$fundamental * sin($omega * $time) + $third * sin(3.0 * $omega * $time + 0.7) - 0.01}]
    }
    return [list $times $values]
}

# Write a run folder as the deck does, one output file a code
proc write_codes_run {folder thirds {skip {}} {fundamentals {}}} {
    set channel [open [file join $folder hd3_codes_setup.txt] w]
    puts $channel "frequency 5E+06\nstart 4E-07\nstop 1.2E-06\nswing_target 0.5\nswing_tolerance 0.01"
    foreach code $::hd3_codes::codes {
        if {$code in $skip} {
            continue
        }
        puts $channel "amplitude_$code 0.1\nruns_$code 2\nconverged_$code 1"
        set fundamental 0.25
        if {[dict exists $fundamentals $code]} {
            set fundamental [dict get $fundamentals $code]
        }
        set third [expr {$fundamental * 1e-3}]
        if {[dict exists $thirds $code]} {
            set third [dict get $thirds $code]
        }
        lassign [codes_tone $fundamental $third] times values
        set data [open [file join $folder hd3_codes_out_$code.txt] w]
        puts $data " time                                      out_diff"
        foreach time $times value $values {
            puts $data " [format %.9e $time]  [format %.9e $value]"
        }
        close $data
    }
    close $channel
}

proc run_codes_script {folder} {
    set status [catch {exec [info nameofexecutable] $::script $folder 2>@1} output]
    return [list $status $output]
}

test hd3-codes-worst-first "the worst figure is found when it comes first" -body {
    ::hd3_codes::worst {8 -44.0 0 -50.0 16 -61.5}
} -result {8 -44.0}

test hd3-codes-worst-last "the worst figure is found when it comes last" -body {
    ::hd3_codes::worst {0 -50.0 16 -61.5 8 -44.0}
} -result {8 -44.0}

test hd3-codes-worst-empty "no codes is an error" -body {
    ::hd3_codes::worst {}
} -returnCodes error -result "no codes measured"

test hd3-codes-worst-garbled "a figure that is not a number is an error" -body {
    ::hd3_codes::worst {0 -50.0 8 nan?}
} -returnCodes error -match glob -result "code 8 has no figure*"

test hd3-codes-script-known "the script gives the known worst code and level" -setup {
    set folder [makeDirectory hd3_codes_run]
    write_codes_run $folder {5 0.0025 24 0.00125}
} -body {
    lassign [run_codes_script $folder] status output
    list $status [regexp -inline {hd3_worst_dbc = \S+} $output] [regexp -inline {hd3_worst_code = \S+} $output]
} -cleanup {
    removeDirectory hd3_codes_run
} -result {0 {{hd3_worst_dbc = -40.00}} {{hd3_worst_code = 5}}}

test hd3-codes-script-factor-two "doubling the harmonic of the worst code moves the figure by 6.02 dB" -setup {
    set folder [makeDirectory hd3_codes_double]
    write_codes_run $folder {5 0.005 24 0.00125}
} -body {
    lassign [run_codes_script $folder] status output
    regexp -inline {hd3_worst_dbc = \S+} $output
} -cleanup {
    removeDirectory hd3_codes_double
} -result {{hd3_worst_dbc = -33.98}}

test hd3-codes-script-missing-code "a code with no output file prints no figure and fails" -setup {
    set folder [makeDirectory hd3_codes_missing]
    write_codes_run $folder {} {}
    file delete [file join $folder hd3_codes_out_16.txt]
} -body {
    lassign [run_codes_script $folder] status output
    list $status [regexp {hd3_worst_dbc =} $output]
} -cleanup {
    removeDirectory hd3_codes_missing
} -result {1 0}

test hd3-codes-script-unwritten-code "a code that the deck did not reach fails" -setup {
    set folder [makeDirectory hd3_codes_unwritten]
    write_codes_run $folder {} {24}
} -body {
    lassign [run_codes_script $folder] status output
    list $status [regexp {hd3_worst_dbc =} $output] [string match "*code 24: no amplitude_24*" $output]
} -cleanup {
    removeDirectory hd3_codes_unwritten
} -result {1 0 1}

test hd3-codes-script-off-target "a code 2% under its swing target fails" -setup {
    set folder [makeDirectory hd3_codes_low]
    write_codes_run $folder {} {} {3 0.245}
} -body {
    lassign [run_codes_script $folder] status output
    list $status [regexp {hd3_worst_dbc =} $output] [string match "*code 3: fundamental*" $output]
} -cleanup {
    removeDirectory hd3_codes_low
} -result {1 0 1}

test hd3-codes-script-garbled-setup "a garbled setup line fails" -setup {
    set folder [makeDirectory hd3_codes_garbled]
    write_codes_run $folder {}
    set channel [open [file join $folder hd3_codes_setup.txt] a]
    puts $channel "amplitude_7 0.1 V"
    close $channel
} -body {
    lassign [run_codes_script $folder] status output
    list $status [regexp {hd3_worst_dbc =} $output] [string match "*cannot read*" $output]
} -cleanup {
    removeDirectory hd3_codes_garbled
} -result {1 0 1}

test hd3-codes-script-garbled-data "a garbled output file fails" -setup {
    set folder [makeDirectory hd3_codes_text]
    write_codes_run $folder {}
    set channel [open [file join $folder hd3_codes_out_2.txt] a]
    puts $channel " 1.2e-06 abc"
    close $channel
} -body {
    lassign [run_codes_script $folder] status output
    list $status [regexp {hd3_worst_dbc =} $output]
} -cleanup {
    removeDirectory hd3_codes_text
} -result {1 0}

cleanupTests
