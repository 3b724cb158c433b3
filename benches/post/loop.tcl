# Phase margin of the replica loop from the loop bench

source [file join [file dirname [file normalize [info script]]] run.tcl]

namespace eval ::loop {
    variable number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
}

proc fail {message} {
    puts stderr "loop: $message"
    exit 1
}

# Read the loop gain written by wrdata with wr_singlescale and wr_vecnames
proc ::loop::read_gain {path} {
    variable number
    if {![file readable $path]} {
        error "no data file $path"
    }
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel

    # Check the header
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne {frequency loop_re loop_im}} {
        error "$path: header is '$header', expected 'frequency loop_re loop_im'"
    }

    # Check every row
    set frequencies {}
    set reals {}
    set imaginaries {}
    set previous 0.0
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3} {
            error "$path: line $row has [llength $fields] fields, expected 3"
        }
        foreach field $fields {
            if {![regexp $number $field]} {
                error "$path: line $row holds '$field', not a number"
            }
        }
        lassign $fields frequency real imaginary
        if {$frequency <= $previous} {
            error "$path: frequency does not rise at line $row"
        }
        set previous $frequency
        lappend frequencies $frequency
        lappend reals $real
        lappend imaginaries $imaginary
    }
    if {[llength $frequencies] < 2} {
        error "$path: fewer than two rows"
    }
    return [list $frequencies $reals $imaginaries]
}

# Magnitude in dB and phase in degrees, unwrapped from the lowest frequency
proc ::loop::bode {reals imaginaries} {
    set pi [expr {acos(-1)}]
    set magnitudes {}
    set phases {}
    set previous {}
    foreach real $reals imaginary $imaginaries {
        set magnitude [expr {hypot($real, $imaginary)}]
        if {$magnitude <= 0.0} {
            error "loop gain is zero"
        }
        lappend magnitudes [expr {20.0 * log10($magnitude)}]
        set phase [expr {atan2($imaginary, $real) * 180.0 / $pi}]
        if {$previous ne ""} {
            set phase [expr {$phase - 360.0 * round(($phase - $previous) / 360.0)}]
        }
        lappend phases $phase
        set previous $phase
    }
    return [list $magnitudes $phases]
}

# Every unity-gain crossing, interpolated in log frequency. Returns a list of
# {frequency phase_margin} pairs, lowest frequency first, and an error when the
# loop is positive feedback at the lowest frequency or never crosses unity.
proc ::loop::crossings {frequencies reals imaginaries} {
    lassign [bode $reals $imaginaries] magnitudes phases
    if {abs([lindex $phases 0]) > 90.0} {
        error "loop gain phase is [format %.1f [lindex $phases 0]] degrees at the lowest frequency, so the loop is not negative feedback there"
    }
    set found {}
    for {set index 1} {$index < [llength $frequencies]} {incr index} {
        set low [lindex $magnitudes [expr {$index - 1}]]
        set high [lindex $magnitudes $index]
        if {($low >= 0.0) == ($high >= 0.0)} {
            continue
        }
        set fraction [expr {$low / ($low - $high)}]
        set log_low [expr {log10([lindex $frequencies [expr {$index - 1}]])}]
        set log_high [expr {log10([lindex $frequencies $index])}]
        set frequency [expr {pow(10.0, $log_low + $fraction * ($log_high - $log_low))}]
        set phase_low [lindex $phases [expr {$index - 1}]]
        set phase [expr {$phase_low + $fraction * ([lindex $phases $index] - $phase_low)}]
        lappend found [list $frequency [expr {180.0 + $phase}]]
    }
    if {[llength $found] == 0} {
        if {[lindex $magnitudes 0] < 0.0} {
            error "loop gain is below unity at the lowest frequency"
        }
        error "loop gain stays above unity up to [lindex $frequencies end] Hz"
    }
    return $found
}

# Worst phase margin over every crossing, and the highest crossing frequency
proc ::loop::margin {frequencies reals imaginaries} {
    set found [crossings $frequencies $reals $imaginaries]
    set worst [lindex $found 0 1]
    foreach crossing $found {
        set worst [expr {min($worst, [lindex $crossing 1])}]
    }
    return [list $worst [lindex $found end 0] [llength $found]]
}

if {[info script] eq $::argv0} {
    if {[catch {::run::folder $argv} folder]} {
        fail $folder
    }

    # Read the loop gain
    if {[catch {::loop::read_gain [file join $folder loop_gain.txt]} data]} {
        fail $data
    }
    lassign $data frequencies reals imaginaries
    set low [expr {hypot([lindex $reals 0], [lindex $imaginaries 0])}]
    puts "loop: [llength $frequencies] points from [lindex $frequencies 0] to [lindex $frequencies end] Hz, [format %.1f [expr {20.0 * log10($low)}]] dB at the lowest"

    # Print the margin, or say why there is none
    if {[catch {::loop::margin $frequencies $reals $imaginaries} result]} {
        puts "loop: no pm_deg, $result"
        exit 0
    }
    lassign $result pm ugf count
    puts "loop: $count unity-gain crossing(s)"
    puts "pm_deg = [format %.2f $pm]"
    puts "ugf_mhz = [format %.3f [expr {$ugf / 1e6}]]"
}
