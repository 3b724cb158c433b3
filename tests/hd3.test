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

test hd3-swing-known "a 0.25 V sine is 0.5 Vpp" -body {
    lassign [tone 0.25 0.0025] times values
    format %.5f [swing_vpp $times $values 400e-9 1200e-9 5e6]
} -result 0.50000

test hd3-swing-fundamental-only "the third harmonic does not count in the swing" -body {
    lassign [tone 0.25 0.05] times values
    format %.5f [swing_vpp $times $values 400e-9 1200e-9 5e6]
} -result 0.50000

test hd3-swing-low "a swing 1.3% low is off target" -body {
    swing_error 0.4933 0.5 0.01
} -result {fundamental 0.4933 Vpp is -1.34% from 0.5 Vpp, outside 1%}

test hd3-swing-high "a swing 1.3% high is off target" -body {
    swing_error 0.5067 0.5 0.01
} -result {fundamental 0.5067 Vpp is +1.34% from 0.5 Vpp, outside 1%}

test hd3-swing-near-low "a swing 0.8% low is on target" -body {
    swing_error 0.496 0.5 0.01
} -result {}

test hd3-swing-near-high "a swing 0.8% high is on target" -body {
    swing_error 0.504 0.5 0.01
} -result {}

test hd3-swing-peak "a 0.5 V peak sine is twice the target" -body {
    lassign [tone 0.5 0.005] times values
    string match "*+100.00%*" [swing_error [swing_vpp $times $values 400e-9 1200e-9 5e6] 0.5 0.01]
} -result 1

# Run the script itself on files
proc run_script {folder} {
    set status [catch {exec [info nameofexecutable] $::script $folder 2>@1} output]
    return [list $status $output]
}

# Write a run folder as the deck does, with an output tone and a setup
proc write_run {folder fundamental third {setup_lines {}}} {
    lassign [tone $fundamental $third] times values
    set channel [open [file join $folder hd3_out.txt] w]
    puts $channel " time                                      out_diff"
    foreach time $times value $values {
        puts $channel " [format %.9e $time]  [format %.9e $value]"
    }
    close $channel
    if {$setup_lines eq {}} {
        set setup_lines {
            "frequency 5E+06" "start 4E-07" "stop 1.2E-06" "swing_target 0.5" "swing_tolerance 0.01"
            "amplitude 0.0264972" "runs 3" "converged 1"
        }
    }
    set channel [open [file join $folder hd3_setup.txt] w]
    puts $channel [join $setup_lines \n]
    close $channel
}

test hd3-script-file "the script prints hd3_dbc from a data file" -setup {
    set folder [makeDirectory hd3_run]
    write_run $folder 0.25 0.0025
} -body {
    lassign [run_script $folder] status output
    list $status [regexp -inline {hd3_dbc = \S+} $output]
} -cleanup {
    removeDirectory hd3_run
} -result {0 {{hd3_dbc = -40.00}}}

test hd3-script-off-target "a fundamental 1.3% under 0.5 Vpp prints no figure and says why" -setup {
    set folder [makeDirectory hd3_low]
    write_run $folder 0.24667 0.0025
} -body {
    lassign [run_script $folder] status output
    list $status [regexp {hd3_dbc =} $output] [string match "*-1.33% from 0.5 Vpp*" $output]
} -cleanup {
    removeDirectory hd3_low
} -result {0 0 1}

test hd3-script-first-run "the unscaled first run at 0.1 Vpp prints no figure" -setup {
    set folder [makeDirectory hd3_first]
    write_run $folder 0.05 0.0001
} -body {
    lassign [run_script $folder] status output
    list $status [regexp {hd3_dbc =} $output]
} -cleanup {
    removeDirectory hd3_first
} -result {0 0}

test hd3-script-no-setup "a missing setup file fails" -setup {
    set folder [makeDirectory hd3_no_setup]
    write_run $folder 0.25 0.0025
    file delete [file join $folder hd3_setup.txt]
} -body {
    lindex [run_script $folder] 0
} -cleanup {
    removeDirectory hd3_no_setup
} -result 1

test hd3-script-setup-short "a setup file without the swing target fails" -setup {
    set folder [makeDirectory hd3_setup_short]
    write_run $folder 0.25 0.0025 {
        "frequency 5E+06" "start 4E-07" "stop 1.2E-06" "swing_tolerance 0.01"
        "amplitude 0.0264972" "runs 3" "converged 1"
    }
} -body {
    lindex [run_script $folder] 0
} -cleanup {
    removeDirectory hd3_setup_short
} -result 1

test hd3-script-setup-garbled "a setup value that is not a number fails" -setup {
    set folder [makeDirectory hd3_setup_garbled]
    write_run $folder 0.25 0.0025 {
        "frequency 5E+06" "start 4E-07" "stop 1.2E-06" "swing_target $&swing_target" "swing_tolerance 0.01"
        "amplitude 0.0264972" "runs 3" "converged 1"
    }
} -body {
    lindex [run_script $folder] 0
} -cleanup {
    removeDirectory hd3_setup_garbled
} -result 1

test hd3-script-missing "a missing data file fails" -setup {
    set folder [makeDirectory hd3_empty]
    write_run $folder 0.25 0.0025
    file delete [file join $folder hd3_out.txt]
} -body {
    lindex [run_script $folder] 0
} -cleanup {
    removeDirectory hd3_empty
} -result 1

test hd3-script-garbled "a non-numeric sample fails" -setup {
    set folder [makeDirectory hd3_garbled]
    write_run $folder 0.25 0.0025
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
