# Run folder and setup file of a measurement

namespace eval ::run {
    variable number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
}

# Take the run folder from the one argument, else from SIGNOFF_DIR
proc ::run::folder {arguments} {
    if {[llength $arguments] > 1} {
        error "usage: tclsh [file tail $::argv0] ?FOLDER?"
    } elseif {[llength $arguments] == 1} {
        return [lindex $arguments 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        return $::env(SIGNOFF_DIR)
    }
    error "give the run folder or set SIGNOFF_DIR"
}

# Read the name and value lines that a deck wrote beside its data
proc ::run::read_setup {path required} {
    variable number
    if {![file readable $path]} {
        error "no setup file $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set setup [dict create]
    foreach line $lines {
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 || ![regexp $number [lindex $fields 1]]} {
            error "$path: cannot read '$line'"
        }
        dict set setup {*}$fields
    }
    foreach name $required {
        if {![dict exists $setup $name]} {
            error "$path: no $name"
        }
    }
    return $setup
}
