# Tests of the table readers and settling time of the offset-loop benches

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches post oc_table.tcl]
puts "oc_table: interpolation, settling and readers on small known inputs"

test oc_table-log-interpolation "interpolation is linear in log frequency" -body {
    format %.4f [::oc::at_frequency {1e3 1e5} {0.0 2.0} 1e4]
} -result 1.0000

test oc_table-interpolation-end "the last frequency of the sweep is reached" -body {
    format %.4f [::oc::at_frequency {1e3 1e4 1e5} {0.0 1.0 3.0} 1e5]
} -result 3.0000

test oc_table-outside "a frequency outside the sweep is an error" -body {
    ::oc::at_frequency {1e3 1e5} {0.0 2.0} 10.0
} -returnCodes error -result "10.0 Hz lies outside the sweep from 1e3 to 1e5 Hz"

# Samples every 1 us from 0 to 20 us of a value that sits at error (V)
# from 1 us until until (s) and at zero after
proc step_wave {error until} {
    set times {}
    set values {}
    for {set index 0} {$index <= 20} {incr index} {
        set time [expr {$index * 1e-6}]
        lappend times $time
        lappend values [expr {$time >= 1e-6 && $time < $until ? $error : 0.0}]
    }
    return [list $times $values]
}

test oc_table-settle-step "a 2 mV step whose last sample is at 4 us crosses a 1 mV band halfway to the next sample" -body {
    lassign [step_wave 0.002 4.5e-6] times values
    format %.2f [expr {1e6 * [::oc::settle_time $times $values 0.0 0.001 1e-6 1e-6]}]
} -result 4.50

test oc_table-settle-below "a step below the reference counts the same" -body {
    lassign [step_wave -0.002 4.5e-6] times values
    format %.2f [expr {1e6 * [::oc::settle_time $times $values 0.0 0.001 1e-6 1e-6]}]
} -result 4.50

test oc_table-settle-inside "a step inside the band settles at the start" -body {
    lassign [step_wave 0.0008 5e-6] times values
    format %.2f [expr {1e6 * [::oc::settle_time $times $values 0.0 0.001 1e-6 1e-6]}]
} -result 1.00

test oc_table-settle-end-outside "a step that lasts to the end is an error" -body {
    lassign [step_wave 0.002 30e-6] times values
    ::oc::settle_time $times $values 0.0 0.001 1e-6 1e-6
} -returnCodes error -match glob -result "the data end outside the band*"

test oc_table-settle-hold "a band reached less than the hold time before the end is an error" -body {
    lassign [step_wave 0.002 18e-6] times values
    ::oc::settle_time $times $values 0.0 0.001 1e-6 5e-6
} -returnCodes error -match glob -result "the band is reached at*"

proc write_file {name text} {
    set path [makeFile {} $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test oc_table-values "print lines are read by name" -body {
    ::oc::read_values [write_file oc_values.txt "gain = 5.1265860265e+00\npin_peak = 4.87e-01\n"] {gain pin_peak}
} -cleanup {
    removeFile oc_values.txt
} -result {gain 5.1265860265e+00 pin_peak 4.87e-01}

test oc_table-values-twice "a name given twice is an error" -body {
    ::oc::read_values [write_file oc_values.txt "gain = 5.1\ngain = 5.2\n"] {gain}
} -cleanup {
    removeFile oc_values.txt
} -returnCodes error -match glob -result "*gain is given twice"

test oc_table-values-missing "a missing file is an error" -body {
    ::oc::read_values [file join [temporaryDirectory] oc_no_values.txt] {gain}
} -returnCodes error -match glob -result "no value file *"

test oc_table-rows-missing-key "a table without one of its keys is an error" -body {
    ::oc::read_rows [write_file oc_rows.txt "code value\n0 1.5\n"] {code value} {0 31}
} -cleanup {
    removeFile oc_rows.txt
} -returnCodes error -match glob -result "*no row for 31"

test oc_table-falling-scale "a scale that does not rise is an error" -body {
    ::oc::read_table [write_file oc_table.txt " time  offset\n 1e-6  0.1\n 1e-6  0.2\n"] time {offset}
} -cleanup {
    removeFile oc_table.txt
} -returnCodes error -match glob -result "*time does not rise at line 3"

cleanupTests
