# Tests of the HD3 measurement

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. benches post hd3.tcl]
source $script

# Make a 5 MHz tone with a third harmonic at a known level
proc tone {fundamental third {phase 0.0}} {
    set times {}
    set values {}
    set omega [expr {2.0 * acos(-1) * 5e6}]
    for {set index 0} {$index <= 4800} {incr index} {
        set time [expr {$index * 0.25e-9}]
        lappend times $time
        lappend values [expr {$fundamental * sin($omega * $time) + $third * sin(3.0 * $omega * $time + $phase) + 0.3}]
    }
    return [list $times $values]
}

test hd3-known-level "a third harmonic at 1/100 reads -40 dBc" -body {
    lassign [tone 0.25 0.0025] times values
    format %.3f [hd3_dbc $times $values 400e-9 1200e-9 5e6]
} -result -40.000

test hd3-factor-two "doubling the harmonic moves the figure by 6.02 dB" -body {
    lassign [tone 0.25 0.005 1.0] times values
    format %.2f [hd3_dbc $times $values 400e-9 1200e-9 5e6]
} -result -33.98

test hd3-no-fundamental "a silent output is an error" -body {
    lassign [tone 0.0 0.0] times values
    hd3_dbc $times $values 400e-9 1200e-9 5e6
} -returnCodes error -match glob -result "no fundamental*"

test hd3-short-data "data that ends inside the window is an error" -body {
    lassign [tone 0.25 0.0025] times values
    hd3_dbc [lrange $times 0 2000] [lrange $values 0 2000] 400e-9 1200e-9 5e6
} -returnCodes error -match glob -result "data ends*"

# Run the script itself on files
proc run_script {folder} {
    set status [catch {exec [info nameofexecutable] $::script $folder 2>@1} output]
    return [list $status $output]
}

test hd3-script-file "the script prints hd3_dbc from a data file" -setup {
    set folder [makeDirectory hd3_run]
    lassign [tone 0.25 0.0025] times values
    set channel [open [file join $folder hd3_out.txt] w]
    puts $channel " time                                      out_diff"
    foreach time $times value $values {
        puts $channel " [format %.9e $time]  [format %.9e $value]"
    }
    close $channel
} -body {
    lassign [run_script $folder] status output
    list $status [regexp -inline {hd3_dbc = \S+} $output]
} -cleanup {
    removeDirectory hd3_run
} -result {0 {{hd3_dbc = -40.00}}}

test hd3-script-missing "a missing data file fails" -setup {
    set folder [makeDirectory hd3_empty]
} -body {
    lindex [run_script $folder] 0
} -cleanup {
    removeDirectory hd3_empty
} -result 1

test hd3-script-garbled "a non-numeric sample fails" -setup {
    set folder [makeDirectory hd3_garbled]
    set channel [open [file join $folder hd3_out.txt] w]
    puts $channel " time out_diff"
    puts $channel " 0.0 0.1"
    puts $channel " 2.5e-10 abc"
    close $channel
} -body {
    lindex [run_script $folder] 0
} -cleanup {
    removeDirectory hd3_garbled
} -result 1

cleanupTests
