# One-bin DFT tests

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches post dft.tcl]
set cases [file join $root tests cases]

# Sample a cosine with DC and a third harmonic at a uniform step
proc sampled {amplitude phase_deg frequency step count {dc 0.0} {third 0.0}} {
    set pi [expr {acos(-1)}]
    set times {}
    set values {}
    for {set n 0} {$n < $count} {incr n} {
        set time [expr {$n * $step}]
        set angle [expr {2 * $pi * $frequency * $time + $phase_deg * $pi / 180}]
        lappend times $time
        lappend values [expr {$dc + $amplitude * cos($angle) + $third * cos(3 * $angle)}]
    }
    return [list $times $values]
}

puts "dft: known sines at 5 MHz, 1 ns step"

test dft-amplitude {a cosine gives its amplitude within 0.1%} -body {
    lassign [sampled 0.37 40 5e6 1e-9 1000 0.8 0.05] times values
    set z [dft::phasor $times $values 123e-9 600e-9 5e6]
    expr {abs([dft::magnitude $z] / 0.37 - 1) < 1e-3}
} -result 1

test dft-phase {a cosine gives its phase within 0.1 degree} -body {
    lassign [sampled 0.37 40 5e6 1e-9 1000 0.8 0.05] times values
    set z [dft::phasor $times $values 123e-9 600e-9 5e6]
    expr {abs([dft::phase_deg $z] - 40) < 0.1}
} -result 1

test dft-phase-negative {a phase past 90 degrees keeps its quadrant} -body {
    lassign [sampled 1.0 -135 5e6 1e-9 400] times values
    set z [dft::phasor $times $values 0 400e-9 5e6]
    expr {abs([dft::phase_deg $z] + 135) < 0.1}
} -result 1

test dft-factor-two {a doubled amplitude gives a ratio of 2} -body {
    lassign [sampled 0.01 10 5e6 1e-9 600] times small
    lassign [sampled 0.02 10 5e6 1e-9 600] times large
    set ratio [dft::ratio [dft::phasor $times $large 0 600e-9 5e6] [dft::phasor $times $small 0 600e-9 5e6]]
    list [expr {abs([dft::magnitude $ratio] - 2) < 2e-3}] [expr {abs([dft::db $ratio] - 6.0206) < 0.01}]
} -result {1 1}

test dft-sign-flip {a negated signal is 180 degrees away} -body {
    lassign [sampled 0.01 170 5e6 1e-9 600] times plain
    set flipped [lmap value $plain {expr {-$value}}]
    set ratio [dft::ratio [dft::phasor $times $flipped 0 600e-9 5e6] [dft::phasor $times $plain 0 600e-9 5e6]]
    list [expr {abs([dft::magnitude $ratio] - 1) < 1e-3}] [expr {abs(abs([dft::phase_deg $ratio]) - 180) < 0.1}]
} -result {1 1}

test dft-third {the bin at 3f over whole periods of f finds the third harmonic} -body {
    lassign [sampled 0.25 30 5e6 1e-9 800 0.1 0.002] times values
    lassign [dft::window $times 0 800e-9 5e6] first count
    set z [dft::bin $times $values $first $count 15e6]
    list [expr {abs([dft::magnitude $z] / 0.002 - 1) < 1e-3}] [expr {abs([dft::wrap_deg [expr {[dft::phase_deg $z] - 90}]]) < 0.1}]
} -result {1 1}

test dft-window-whole {the window holds whole periods only} -body {
    lassign [sampled 1.0 0 5e6 1e-9 1000] times values
    dft::window $times 100e-9 550e-9 5e6
} -result {100 400}

test dft-window-step {a step that does not divide the period fails} -body {
    lassign [sampled 1.0 0 5e6 3e-9 400] times values
    dft::window $times 0 1000e-9 5e6
} -returnCodes error -match glob -result {*does not divide*}

test dft-window-outside {a window past the data fails} -body {
    lassign [sampled 1.0 0 5e6 1e-9 500] times values
    dft::window $times 300e-9 700e-9 5e6
} -returnCodes error -match glob -result {data ends*}

test dft-wrap {angles wrap into (-180, 180]} -body {
    lmap angle {190 -190 540 -180 180 10} {dft::wrap_deg $angle}
} -result {-170.0 170.0 180.0 180.0 180.0 10.0}

test dft-read {a wrdata table is read by column} -body {
    set table [dft::read_table [file join $cases dft_table.txt] {pins output}]
    list [llength [dict get $table time]] [expr {[lindex [dict get $table output] end] == -0.25}]
} -result {4 1}

test dft-read-missing {a missing file fails} -body {
    dft::read_table [file join $cases dft_absent.txt] {pins output}
} -returnCodes error -match glob -result {no data file*}

test dft-read-text {a line of text fails} -body {
    dft::read_table [file join $cases dft_text.txt] {pins output}
} -returnCodes error -match glob -result {*line 4*}

test dft-read-nan {a nan value fails} -body {
    dft::read_table [file join $cases dft_nan.txt] {pins output}
} -returnCodes error -match glob -result {*not a number}

test dft-read-cut {a line cut short fails} -body {
    dft::read_table [file join $cases dft_cut.txt] {pins output}
} -returnCodes error -match glob -result {*fields, expected 3}

test dft-read-header {other column names fail} -body {
    dft::read_table [file join $cases dft_table.txt] {output pins}
} -returnCodes error -match glob -result {*header*}

puts "dft: sine beside a drifting offset"

# Add a straight line of the given rise per second to sampled values
proc drifting {times values slope} {
    lmap time $times value $values {expr {$value + $slope * $time}}
}

test dft-drift-plain-biased {a ramp of 10% of the amplitude over the window moves the plain bin} -body {
    lassign [sampled 0.01 20 5e6 1e-9 400 0.3] times values
    set values [drifting $times $values [expr {0.001 / 400e-9}]]
    set z [dft::phasor $times $values 0 400e-9 5e6]
    expr {abs([dft::magnitude $z] / 0.01 - 1) > 0.005}
} -result 1

test dft-drift-fitted {the fit with a line gives the amplitude and phase under the same ramp} -body {
    lassign [sampled 0.01 20 5e6 1e-9 400 0.3] times values
    set values [drifting $times $values [expr {0.001 / 400e-9}]]
    set z [dft::phasor_drift $times $values 0 400e-9 5e6]
    list [expr {abs([dft::magnitude $z] / 0.01 - 1) < 1e-4}] [expr {abs([dft::phase_deg $z] - 20) < 0.01}]
} -result {1 1}

test dft-drift-falling {a falling ramp is removed as well} -body {
    lassign [sampled 0.02 -100 5e6 1e-9 600 -0.2] times values
    set values [drifting $times $values [expr {-0.003 / 600e-9}]]
    set z [dft::phasor_drift $times $values 0 600e-9 5e6]
    list [expr {abs([dft::magnitude $z] / 0.02 - 1) < 1e-4}] [expr {abs([dft::phase_deg $z] + 100) < 0.01}]
} -result {1 1}

test dft-drift-none {with no drift the fit agrees with the plain bin} -body {
    lassign [sampled 0.37 40 5e6 1e-9 1000 0.8] times values
    set plain [dft::phasor $times $values 123e-9 600e-9 5e6]
    set fitted [dft::phasor_drift $times $values 123e-9 600e-9 5e6]
    expr {abs([dft::magnitude $fitted] / [dft::magnitude $plain] - 1) < 1e-3}
} -result 1

test dft-drift-factor-two {a doubled sine under a ramp gives a ratio of 2} -body {
    lassign [sampled 0.01 10 5e6 1e-9 400] times small
    lassign [sampled 0.02 10 5e6 1e-9 400] times large
    set small [drifting $times $small 2000.0]
    set large [drifting $times $large -5000.0]
    set ratio [dft::ratio [dft::phasor_drift $times $large 0 400e-9 5e6] [dft::phasor_drift $times $small 0 400e-9 5e6]]
    expr {abs([dft::magnitude $ratio] - 2) < 1e-3}
} -result 1

test dft-drift-outside {a window outside the data fails} -body {
    lassign [sampled 0.01 10 5e6 1e-9 400] times values
    dft::phasor_drift $times $values 1e-6 2e-6 5e6
} -returnCodes error -match glob -result {*outside the data}

cleanupTests
