# One-bin DFT of sampled waveforms

namespace eval ::dft {
    variable number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
}

# Read a wrdata table written with wr_singlescale and wr_vecnames
proc ::dft::read_table {path names} {
    variable number
    if {![file readable $path]} {
        error "no data file $path"
    }
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel

    # Check the header
    set expected [list time {*}$names]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne $expected} {
        error "$path: header is '$header', expected '$expected'"
    }

    # Check every row and collect the columns
    set columns [dict create]
    foreach name $expected {
        dict set columns $name {}
    }
    set previous -Inf
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $expected]} {
            error "$path: line $row has [llength $fields] fields, expected [llength $expected]"
        }
        foreach field $fields {
            if {![regexp $number $field]} {
                error "$path: line $row holds '$field', not a number"
            }
        }
        set time [lindex $fields 0]
        if {$time <= $previous} {
            error "$path: time goes back at line $row"
        }
        set previous $time
        foreach name $expected field $fields {
            dict lappend columns $name $field
        }
    }
    if {[llength [dict get $columns time]] < 2} {
        error "$path: fewer than two rows"
    }
    return $columns
}

# Find the whole periods of frequency that fit from start to stop.
# Returns the first sample index and the sample count. The step must be
# uniform and divide the period, so that the sum rejects DC and harmonics.
proc ::dft::window {times start stop frequency} {
    set total [llength $times]
    set step [expr {([lindex $times end] - [lindex $times 0]) / ($total - 1)}]
    set first [expr {max(0, int(ceil(($start - [lindex $times 0]) / $step - 1e-3)))}]
    if {$first >= $total || [lindex $times $first] > $stop} {
        error "window from $start to $stop s lies outside the data"
    }

    set per_period [expr {1.0 / ($frequency * $step)}]
    if {abs($per_period - round($per_period)) > 1e-3 * $per_period} {
        error "time step $step s does not divide the period of $frequency Hz"
    }
    set per_period [expr {int(round($per_period))}]
    set periods [expr {int(floor(($stop - [lindex $times $first]) * $frequency + 1e-6))}]
    if {$periods < 1} {
        error "window from $start to $stop s holds no whole period of $frequency Hz"
    }
    set count [expr {$periods * $per_period}]
    if {$first + $count > $total} {
        error "data ends at [lindex $times end] s, inside the window from $start to $stop s"
    }

    # Reject a step that is not uniform inside the window
    set end [expr {$first + $count - 1}]
    set last [lindex $times $first]
    foreach time [lrange $times [expr {$first + 1}] $end] {
        if {abs($time - $last - $step) > 1e-3 * $step} {
            error "time step is not uniform near $time s"
        }
        set last $time
    }
    return [list $first $count]
}

# Phasor of values at frequency over count samples from first.
# A cos(2 pi f t + phi) gives A exp(j phi), with phi taken at time zero.
proc ::dft::bin {times values first count frequency} {
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set real 0.0
    set imaginary 0.0
    set end [expr {$first + $count - 1}]
    foreach time [lrange $times $first $end] value [lrange $values $first $end] {
        set angle [expr {$omega * $time}]
        set real [expr {$real + $value * cos($angle)}]
        set imaginary [expr {$imaginary - $value * sin($angle)}]
    }
    return [list [expr {2.0 * $real / $count}] [expr {2.0 * $imaginary / $count}]]
}

# Phasor at frequency over the whole periods from start to stop
proc ::dft::phasor {times values start stop frequency} {
    lassign [window $times $start $stop $frequency] first count
    return [bin $times $values $first $count $frequency]
}

# Phasor at frequency fitted together with a straight line, by least squares
# over the whole periods from start to stop. A slow drift of the output offset
# leaks into a plain one-bin DFT, because a ramp is not orthogonal to the sine.
# Harmonics leak a little into the line in turn (0.7% for one at -17 dBc), so
# keep this for small signals.
proc ::dft::phasor_drift {times values start stop frequency} {
    lassign [window $times $start $stop $frequency] first count
    set end [expr {$first + $count - 1}]
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set middle [expr {0.5 * ([lindex $times $first] + [lindex $times $end])}]

    # Accumulate the normal equations of 1, t, cos and sin
    set matrix [lrepeat 4 [lrepeat 5 0.0]]
    foreach time [lrange $times $first $end] value [lrange $values $first $end] {
        set angle [expr {$omega * $time}]
        set basis [list 1.0 [expr {($time - $middle) * $frequency}] [expr {cos($angle)}] [expr {sin($angle)}]]
        for {set row 0} {$row < 4} {incr row} {
            for {set column 0} {$column < 4} {incr column} {
                lset matrix $row $column [expr {[lindex $matrix $row $column] + [lindex $basis $row] * [lindex $basis $column]}]
            }
            lset matrix $row 4 [expr {[lindex $matrix $row 4] + [lindex $basis $row] * $value}]
        }
    }

    # Solve by elimination with partial pivoting
    for {set pivot 0} {$pivot < 4} {incr pivot} {
        set best $pivot
        for {set row [expr {$pivot + 1}]} {$row < 4} {incr row} {
            if {abs([lindex $matrix $row $pivot]) > abs([lindex $matrix $best $pivot])} {
                set best $row
            }
        }
        if {abs([lindex $matrix $best $pivot]) < 1e-12 * $count} {
            error "the fit of a line and a sine is singular over this window"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $best]
        lset matrix $best $swap
        for {set row 0} {$row < 4} {incr row} {
            if {$row == $pivot} {
                continue
            }
            set factor [expr {[lindex $matrix $row $pivot] / [lindex $matrix $pivot $pivot]}]
            for {set column $pivot} {$column < 5} {incr column} {
                lset matrix $row $column [expr {[lindex $matrix $row $column] - $factor * [lindex $matrix $pivot $column]}]
            }
        }
    }
    set cosine [expr {[lindex $matrix 2 4] / [lindex $matrix 2 2]}]
    set sine [expr {[lindex $matrix 3 4] / [lindex $matrix 3 3]}]
    return [list $cosine [expr {-$sine}]]
}

# Complex helpers on {real imaginary} pairs
proc ::dft::magnitude {z} {
    lassign $z real imaginary
    return [expr {hypot($real, $imaginary)}]
}

proc ::dft::phase_deg {z} {
    lassign $z real imaginary
    return [expr {atan2($imaginary, $real) * 180.0 / acos(-1)}]
}

proc ::dft::ratio {numerator denominator} {
    lassign $numerator a b
    lassign $denominator c d
    set norm [expr {$c * $c + $d * $d}]
    if {$norm == 0.0} {
        error "division by a zero phasor"
    }
    return [list [expr {($a * $c + $b * $d) / $norm}] [expr {($b * $c - $a * $d) / $norm}]]
}

proc ::dft::db {z} {
    return [expr {20.0 * log10([magnitude $z])}]
}

# Wrap an angle into (-180, 180] degrees
proc ::dft::wrap_deg {angle} {
    set wrapped [expr {fmod($angle, 360.0)}]
    if {$wrapped > 180.0} {
        set wrapped [expr {$wrapped - 360.0}]
    } elseif {$wrapped <= -180.0} {
        set wrapped [expr {$wrapped + 360.0}]
    }
    return $wrapped
}
