# Gain register testbenches

namespace eval ::logic {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # FAIL lines echoed from a run
    variable shown_failures 10
}

# Read the one NAME = N line of a run
# Any other line that starts with the name counts as a garbled one.
proc ::logic::read_count {output name} {
    set lines [regexp -all -inline -line "^\[ \t\]*${name}\\M.*\$" $output]
    if {[llength $lines] != 1} {
        error "expected one $name line, found [llength $lines]"
    }
    set line [lindex $lines 0]
    if {![regexp "^${name} = (\[0-9\]+)\\s*\$" $line -> value]} {
        error "the $name line '[string trim $line]' is not '$name = N' with N a count"
    }
    return [scan $value %d]
}

# Read the failures line of a self-checking run
# The testbench prints one FAIL line for each failed check, so the count must
# agree with them.
proc ::logic::read_failures {output} {
    set count [read_count $output failures]
    set lines [llength [regexp -all -inline -line {^FAIL .*$} $output]]
    if {$lines != $count} {
        error "$lines FAIL lines against $count failed checks counted"
    }
    return $count
}

proc ::logic::write_log {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# Compile a testbench with the register of this tree
# The register's own build is silent, so any compiler message fails the run.
proc ::logic::compile {folder bench} {
    variable root
    set image [file join $folder $bench.vvp]
    set log [file join $folder $bench.compile.log]
    file delete -force $image
    set sources [list [file join $root tests logic $bench.sv] [file join $root logic gain_register.sv]]
    puts "logic: compiling $bench"
    set status [catch {exec iverilog -g2012 -Wall -s $bench -o $image {*}$sources 2>@1} output]
    write_log $log $output
    if {$status} {
        error "iverilog failed on $bench: [lindex [split $output \n] 0] (see [file tail $log])"
    }
    if {[string trim $output] ne ""} {
        error "iverilog printed messages for $bench: [lindex [split $output \n] 0] (see [file tail $log])"
    }
    if {![file exists $image]} {
        error "iverilog wrote no [file tail $image]"
    }
    return $image
}

# Run a compiled testbench and keep its log
proc ::logic::simulate {folder bench image} {
    set log [file join $folder $bench.log]
    puts "logic: running $bench"
    set status [catch {exec vvp -n $image </dev/null 2>@1} output]
    write_log $log $output
    if {$status} {
        error "vvp failed on $bench: [lindex [split [string trim $output] \n] end] (see [file tail $log])"
    }
    return $output
}

# Echo the first FAIL lines
proc ::logic::show_failures {bench output} {
    variable shown_failures
    set lines [regexp -all -inline -line {^FAIL .*$} $output]
    foreach line [lrange $lines 0 [expr {$shown_failures - 1}]] {
        puts "logic: $bench: $line"
    }
    if {[llength $lines] > $shown_failures} {
        puts "logic: $bench: [expr {[llength $lines] - $shown_failures}] more FAIL lines in $bench.log"
    }
}

# Failed checks of the Icarus testbench
proc ::logic::icarus_failures {folder} {
    set bench gain_register_tb
    set output [simulate $folder $bench [compile $folder $bench]]
    set count [read_failures $output]
    show_failures $bench $output
    puts "logic: $bench counts $count failed checks"
    return $count
}

# Unknown outputs in reset
proc ::logic::reset_unknowns {folder} {
    set bench gain_register_reset_tb
    set output [simulate $folder $bench [compile $folder $bench]]
    set count [read_count $output unknown_outputs]
    puts "logic: $bench counts $count unknown outputs in reset"
    return $count
}

source [file join $::logic::root benches logic_model.tcl]

# Self-checking runs that add up to the failures figure
set ::logic::checking_runs {::logic::icarus_failures ::logic_model::run}

if {[info script] eq $::argv0} {
    if {[info exists env(SIGNOFF_DIR)]} {
        set folder $env(SIGNOFF_DIR)
    } else {
        set folder [file join $::logic::root build logic_bench]
    }
    if {[catch {
        file mkdir $folder
        set failures 0
        foreach run $::logic::checking_runs {
            incr failures [$run $folder]
        }
        set unknown [::logic::reset_unknowns $folder]
    } message]} {
        puts stderr "logic: $message"
        exit 1
    }
    puts "failures = $failures"
    puts "unknown_outputs = $unknown"
}
