# gain_register flow and its figures

set root [file dirname [file dirname [file normalize [info script]]]]
set config [file join $root flow gain_register config.mk]
set sdc [file join $root flow gain_register constraint.sdc]

# Extraction rules of each library corner: maximum RC with the slow cells,
# minimum with the fast ones
set rc_rules {slow max fast min}

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

# Read a whole file; a missing one is an error
proc read_report {path} {
    if {![file isfile $path]} {
        error "[file tail $path] is missing ($path)"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Markers in the detailed router's DRC report: a 'violation type:' line each,
# then its sources and its box on a layer. The router leaves the file empty
# when it has none.
proc count_drc_markers {report} {
    set count 0
    set boxed 1
    foreach line [split $report \n] {
        if {[regexp {^violation type: \S} $line]} {
            if {!$boxed} {
                error "marker $count of the router's DRC report has no box"
            }
            incr count
            set boxed 0
        } elseif {$count && [regexp {^\s+bbox = \(\S+, \S+\) - \(\S+, \S+\) on Layer \S+\s*$} $line]} {
            set boxed 1
        } elseif {[string trim $line] ne "" && !($count && [regexp {^\s+(srcs|comment):} $line])} {
            error "unread line in the router's DRC report: '[string trim $line]'"
        }
    }
    if {!$boxed} {
        error "marker $count of the router's DRC report has no box"
    }
    return $count
}

# The last count of the detailed router's log, after its final iteration
proc final_route_violations {log} {
    set found [regexp -all -inline -line {Number of violations = (\d+)\.?\s*$} $log]
    if {![llength $found]} {
        error "the route log has no count of violations"
    }
    return [lindex $found end]
}

# The one value that a check session printed as 'name value'
proc read_count {log name} {
    set found [regexp -all -inline -line "^$name (\\S+)\\s*\$" $log]
    if {[llength $found] != 2} {
        error "expected one '$name' line, found [expr {[llength $found] / 2}]"
    }
    set value [lindex $found 1]
    if {![string is digit -strict $value]} {
        error "$name is '$value', not a count"
    }
    return $value
}

# Antenna violations of check_antennas: the pins, and the nets they are on
proc read_antennas {log} {
    set counts {}
    foreach {code kind} {ANT-0001 pin ANT-0002 net} {
        set found [regexp -all -inline -line "\\\[INFO $code\\\] Found (\\S+) $kind violations\\.\\s*\$" $log]
        if {[llength $found] != 2} {
            error "expected one count of $kind violations from check_antennas, found [expr {[llength $found] / 2}]"
        }
        set value [lindex $found 1]
        if {![string is digit -strict $value]} {
            error "the count of $kind violations is '$value', not a count"
        }
        dict set counts $kind $value
    }
    return $counts
}

# What check_setup found, apart from inputs without an input delay: the SDC
# bounds rst_n by set_max_delay instead, and a data input without one leaves
# unconstrained endpoints, which fail here
proc check_constrained {log} {
    foreach {line found} [regexp -all -inline -line {^Warning: There (?:is|are) \d+ (.*?)\.?\s*$} $log] {
        if {![regexp {^input ports? missing set_input_delay$} $found]} {
            error "check_setup warns: [string trim [string range $line 9 end]]"
        }
    }
}

# The worst slack that report_worst_slack printed, max for setup, min for hold
proc read_slack {log side} {
    set found [regexp -all -inline -line "^worst slack $side (\\S+)\\s*\$" $log]
    if {[llength $found] != 2} {
        error "expected one 'worst slack $side' line, found [expr {[llength $found] / 2}]"
    }
    set value [lindex $found 1]
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        error "worst slack $side is '$value', not a number"
    }
    return $value
}

# The corner with the smallest slack, from a dict of corner and slack
proc worst_slack {slacks} {
    if {![dict size $slacks]} {
        error "no corner was timed"
    }
    set worst ""
    dict for {corner slack} $slacks {
        if {$worst eq "" || $slack < [dict get $slacks $worst]} {
            set worst $corner
        }
    }
    return [list $worst [dict get $slacks $worst]]
}

# A variable of the configuration as the flow sees it, from its print- target
proc config_value {output name} {
    set found [regexp -all -inline -line "^$name: (.*)\$" $output]
    if {[llength $found] != 2 || [string trim [lindex $found 1]] eq ""} {
        error "the configuration gives no $name"
    }
    return [string trim [lindex $found 1]]
}

proc flow_make {work args} {
    global root config
    return [list make -f [file join $::env(FLOW_HOME) Makefile] DESIGN_CONFIG=$config \
        WORK_HOME=$work GAINSTEP_ROOT=$root {*}$args]
}

# Run the flow in its work folder, keep its output in flow.log and print each
# stage as it starts
proc run_flow {work} {
    set here [pwd]
    cd $work
    set log [open [file join $work flow.log] w]
    set pipe [open |[concat [flow_make $work] [list 2>@1]] r]
    while {[gets $pipe line] >= 0} {
        puts $log $line
        if {[regexp {^Running (\S+), stage (\S+)} $line -> script stage]} {
            puts "flow: stage $stage ($script)"
        }
    }
    set status [catch {close $pipe} message]
    close $log
    cd $here
    if {$status} {
        error "the flow failed, see [file join $work flow.log]"
    }
}

# Run a Tcl script in openroad, keep its output beside it and return it
proc run_openroad {script name} {
    global figures
    set path [file join $figures $name.tcl]
    set channel [open $path w]
    puts $channel $script
    close $channel
    set status [catch {exec openroad -no_init -exit -threads 2 $path 2>@1} output]
    set channel [open [file join $figures $name.log] w]
    puts $channel $output
    close $channel
    if {$status} {
        error "openroad failed on $name.tcl, see $name.log"
    }
    return $output
}

# Antennas and unrouted signal nets in the final database
proc check_layout {odb} {
    global figures
    set script [string map [list @ODB@ $odb @REPORT@ [file join $figures antennas.rpt]] {
        read_db @ODB@
        check_antennas -report_file @REPORT@
        set unrouted 0
        foreach net [[ord::get_db_block] getNets] {
            if {[$net getSigType] in {POWER GROUND}} continue
            if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
            if {[$net getWire] eq "NULL"} { incr unrouted }
        }
        puts "unrouted_nets $unrouted"
    }]
    return [run_openroad $script layout]
}

# One corner: its Liberty alone, its own extraction, the SDC with the tree
# built, clocks propagated and recovery and removal checked
proc time_corner {corner libs rules odb} {
    global figures root sdc
    set spef [file join $figures $corner.spef]
    set script [string map [list @LIBS@ [list $libs] @ODB@ $odb @RULES@ $rules @SPEF@ $spef @ROOT@ $root @SDC@ $sdc] {
        foreach lib @LIBS@ { read_liberty $lib }
        read_db @ODB@
        define_process_corner -ext_model_index 0 X
        extract_parasitics -ext_model_file @RULES@
        write_spef @SPEF@
        read_spef @SPEF@
        set ::clock_tree_built 1
        cd @ROOT@
        source @SDC@
        set_propagated_clock [all_clocks]
        sta::set_recovery_removal_checks_enabled 1
        # A load set after the parasitics reaches the timer only when they are read again
        read_spef @SPEF@
        check_setup -verbose
        report_checks -path_delay max -format full_clock_expanded -digits 4
        report_checks -path_delay min -format full_clock_expanded -digits 4
        report_check_types -max_slew -max_capacitance -max_fanout -violators
        report_worst_slack -max -digits 4
        report_worst_slack -min -digits 4
    }]
    return [run_openroad $script timing_$corner]
}

if {[info script] eq $::argv0} {
    set start [clock seconds]
    cd $root
    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists env($name)]} {
            fail "$name is not set"
        }
    }
    foreach tool {make yosys openroad klayout} {
        if {[auto_execok $tool] eq ""} {
            fail "$tool is not on PATH"
        }
    }
    if {[info exists env(SIGNOFF_DIR)]} {
        set work [file normalize $env(SIGNOFF_DIR)]
    } else {
        set work [file join $root build flow]
    }
    set figures [file join $work figures]

    # Yosys's abc can hang under a long TMPDIR where TERM is unset, as in CI
    set env(TMPDIR) /tmp

    # Start from nothing, so that every stage runs
    foreach folder {logs objects reports results} {
        file delete -force [file join $work $folder sky130hd gain_register]
    }
    file delete -force $figures
    file mkdir $figures

    if {[catch {
        puts "flow: running the OpenROAD flow of gain_register in $work, log in flow.log"
        run_flow $work
        set results [file join $work results sky130hd gain_register base]
        set reports [file join $work reports sky130hd gain_register base]
        set logs [file join $work logs sky130hd gain_register base]
        set odb [file join $results 6_final.odb]
        foreach name {6_final.odb 6_final.gds} {
            if {![file isfile [file join $results $name]]} {
                error "the flow left no $name"
            }
        }

        # Violations: the router's final DRC markers, antenna violations and
        # unrouted nets of the final database
        set markers [count_drc_markers [read_report [file join $reports 5_route_drc.rpt]]]
        set routed [final_route_violations [read_report [file join $logs 5_2_route.log]]]
        if {$markers != $routed} {
            error "the router's DRC report has $markers markers and its log counts $routed"
        }
        puts "flow: $markers DRC markers in the detailed router's report of the final route (5_route_drc.rpt; its log counts $routed)"
        puts "flow: checking antennas and routes of 6_final.odb"
        set output [check_layout $odb]
        set antennas [read_antennas $output]
        set unrouted [read_count $output unrouted_nets]
        puts "flow: [dict get $antennas pin] antenna violations at [dict get $antennas net] nets from check_antennas on 6_final.odb"
        puts "flow: $unrouted unrouted signal nets in 6_final.odb"
        set violations [expr {$markers + [dict get $antennas pin] + $unrouted}]

        # Slacks: each library corner of the configuration alone
        set make [exec {*}[flow_make $work print-CORNERS print-SLOW_LIB_FILES print-FAST_LIB_FILES] 2>@1]
        set setup {}
        set hold {}
        foreach corner [config_value $make CORNERS] {
            if {![dict exists $rc_rules $corner]} {
                error "no extraction rules for the corner $corner"
            }
            set libs [config_value $make [string toupper $corner]_LIB_FILES]
            set rules [file join $env(PDK_ROOT) sky130A libs.tech openlane rules.openrcx.sky130A.[dict get $rc_rules $corner].calibre]
            puts "flow: timing 6_final.odb at the $corner corner ([join [lmap lib $libs {file tail $lib}] {, }], [file tail $rules])"
            set output [time_corner $corner $libs $rules $odb]
            check_constrained $output
            dict set setup $corner [read_slack $output max]
            dict set hold $corner [read_slack $output min]
            puts "flow: $corner corner, worst setup slack [dict get $setup $corner] ns, worst hold slack [dict get $hold $corner] ns"
        }
        lassign [worst_slack $setup] setup_corner setup_slack
        lassign [worst_slack $hold] hold_corner hold_slack
    } message]} {
        fail $message
    }

    puts "flow: worst setup slack at the $setup_corner corner, worst hold slack at the $hold_corner corner"
    puts "flow: done in [expr {[clock seconds] - $start}] s"
    puts "violations = $violations"
    puts "setup_slack_ns = [format %.3f $setup_slack]"
    puts "hold_slack_ns = [format %.3f $hold_slack]"
}
