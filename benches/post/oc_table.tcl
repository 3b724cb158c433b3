# Tables and settling times of the offset-loop benches

namespace eval ::oc {
    variable number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
}

# Read a wrdata table written with wr_singlescale and wr_vecnames. The scale
# (time or frequency) must rise from row to row. Returns a dict of columns.
proc ::oc::read_table {path scale names} {
    variable number
    if {![file readable $path]} {
        error "no data file $path"
    }
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel

    # Check the header
    set expected [list $scale {*}$names]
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
        if {[lindex $fields 0] <= $previous} {
            error "$path: $scale does not rise at line $row"
        }
        set previous [lindex $fields 0]
        foreach name $expected field $fields {
            dict lappend columns $name $field
        }
    }
    if {[llength [dict get $columns $scale]] < 2} {
        error "$path: fewer than two rows"
    }
    return $columns
}

# Read a table with a header line and one row per key, each key once. Returns
# a dict from the key (first column) to a dict of the row.
proc ::oc::read_rows {path names keys} {
    variable number
    if {![file readable $path]} {
        error "no data file $path"
    }
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel

    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne $names} {
        error "$path: header is '$header', expected '$names'"
    }
    set rows [dict create]
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "$path: line $line_number has [llength $fields] fields, expected [llength $names]"
        }
        foreach field $fields {
            if {![regexp $number $field]} {
                error "$path: line $line_number holds '$field', not a number"
            }
        }
        set key [lindex $fields 0]
        if {$key ni $keys || [dict exists $rows $key]} {
            error "$path: line $line_number has $key, not one of '$keys' or repeated"
        }
        set row [dict create]
        foreach name $names field $fields {
            dict set row $name $field
        }
        dict set rows $key $row
    }
    foreach key $keys {
        if {![dict exists $rows $key]} {
            error "$path: no row for $key"
        }
    }
    return $rows
}

# Value at frequency, interpolated linearly in log frequency
proc ::oc::at_frequency {frequencies values frequency} {
    set first [lindex $frequencies 0]
    set last [lindex $frequencies end]
    if {$frequency < $first * (1 - 1e-9) || $frequency > $last * (1 + 1e-9)} {
        error "$frequency Hz lies outside the sweep from $first to $last Hz"
    }
    for {set index 1} {$index < [llength $frequencies] - 1} {incr index} {
        if {[lindex $frequencies $index] >= $frequency} {
            break
        }
    }
    set low [lindex $frequencies [expr {$index - 1}]]
    set high [lindex $frequencies $index]
    set fraction [expr {log($frequency / $low) / log($high / $low)}]
    set before [lindex $values [expr {$index - 1}]]
    return [expr {$before + $fraction * ([lindex $values $index] - $before)}]
}

# Time after which every sample from start on stays within band of
# reference, with the crossing into the band interpolated. Errors when the
# data end outside the band, or inside it for less than hold.
proc ::oc::settle_time {times values reference band start hold} {
    set last_out -1
    set index 0
    foreach time $times value $values {
        if {$time >= $start && abs($value - $reference) > $band} {
            set last_out $index
        }
        incr index
    }
    set end [lindex $times end]
    if {$start > $end} {
        error [format "the data end at %.4g s, before %.4g s" $end $start]
    }
    if {$last_out == [llength $times] - 1} {
        error [format "the data end outside the band, %.4g away from the reference" \
            [expr {[lindex $values end] - $reference}]]
    }
    if {$last_out < 0} {
        set settled $start
    } else {
        set time_out [lindex $times $last_out]
        set time_in [lindex $times [expr {$last_out + 1}]]
        set error_out [expr {abs([lindex $values $last_out] - $reference)}]
        set error_in [expr {abs([lindex $values [expr {$last_out + 1}]] - $reference)}]
        set settled [expr {$time_out + ($time_in - $time_out) * ($error_out - $band) / ($error_out - $error_in)}]
    }
    if {$end - $settled < $hold} {
        error [format "the band is reached at %.4g s, less than %.4g s before the data end" $settled $hold]
    }
    return $settled
}

# Smallest value of a column, for the bias core check
proc ::oc::lowest {values} {
    return [::tcl::mathfunc::min {*}$values]
}

# Read the "name = value" lines that ngspice's print wrote, each name once
proc ::oc::read_values {path required} {
    variable number
    if {![file readable $path]} {
        error "no value file $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set values [dict create]
    set line_number 0
    foreach line $lines {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] || ![regexp $number $value]} {
            error "$path: cannot read line $line_number, '$line'"
        }
        if {[dict exists $values $name]} {
            error "$path: $name is given twice"
        }
        dict set values $name $value
    }
    foreach name $required {
        if {![dict exists $values $name]} {
            error "$path: no $name"
        }
    }
    return $values
}
