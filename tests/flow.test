# Tests of the report readers of the register's OpenROAD flow

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. flow run.tcl]

proc flow_case {name} {
    return [read_report [file join $::here cases $name]]
}

test flow-drc-known "the markers of the router's DRC report are counted" -body {
    count_drc_markers [flow_case flow_drc_markers.rpt]
} -result 2

test flow-drc-empty "an empty DRC report has no marker" -body {
    count_drc_markers ""
} -result 0

test flow-drc-cut "a DRC report cut inside a marker fails" -body {
    count_drc_markers [flow_case flow_drc_cut.rpt]
} -returnCodes error -match glob -result "unread line*"

test flow-drc-unread "a line that is no part of a marker fails" -body {
    count_drc_markers "violation type: Short\n\tbbox = (1.0, 2.0) - (3.0, 4.0) on Layer met1\n\[ERROR DRT-0073\] No access point\n"
} -returnCodes error -match glob -result "unread line*DRT-0073*"

test flow-drc-no-box "a marker without its box fails" -body {
    count_drc_markers "violation type: Short\n\tsrcs: net:a net:b\n"
} -returnCodes error -result "marker 1 of the router's DRC report has no box"

test flow-drc-missing "a missing DRC report fails" -body {
    read_report [file join $here cases flow_no_such.rpt]
} -returnCodes error -match glob -result "flow_no_such.rpt is missing*"

test flow-route-last "the router's last count is the final one" -body {
    final_route_violations [flow_case flow_route.log]
} -result 0

test flow-route-none "a route log without a count fails" -body {
    final_route_violations "\[INFO DRT-0198\] Complete detail routing.\n"
} -returnCodes error -result "the route log has no count of violations"

test flow-antennas-known "pin and net antenna violations are read" -body {
    read_antennas [flow_case flow_layout.log]
} -result {pin 2 net 1}

test flow-unrouted-known "the count of unrouted nets is read" -body {
    read_count [flow_case flow_layout.log] unrouted_nets
} -result 0

test flow-antennas-garbled "an antenna count that is not a number fails" -body {
    read_antennas [flow_case flow_layout_garbled.log]
} -returnCodes error -result "the count of pin violations is 'some', not a count"

test flow-unrouted-garbled "an unrouted count that is not a number fails" -body {
    read_count [flow_case flow_layout_garbled.log] unrouted_nets
} -returnCodes error -result "unrouted_nets is '-', not a count"

test flow-antennas-missing "a log without check_antennas fails" -body {
    read_antennas [flow_case flow_timing_missing.log]
} -returnCodes error -match glob -result "expected one count*found 0"

test flow-slack-known "the worst setup and hold slacks of a corner are read" -body {
    list [read_slack [flow_case flow_timing_slow.log] max] [read_slack [flow_case flow_timing_slow.log] min]
} -result {5.2084 0.5914}

test flow-slack-corners "setup is worst at slow and hold at fast, read from both logs" -body {
    set setup {}
    set hold {}
    foreach corner {slow fast} {
        dict set setup $corner [read_slack [flow_case flow_timing_$corner.log] max]
        dict set hold $corner [read_slack [flow_case flow_timing_$corner.log] min]
    }
    list [worst_slack $setup] [worst_slack $hold]
} -result {{slow 5.2084} {fast 0.1573}}

test flow-worst-both-orders "the smaller slack wins whichever corner has it and whichever comes first" -body {
    list [worst_slack {slow 1.2 fast 3.4}] [worst_slack {slow 3.4 fast 1.2}] \
        [worst_slack {fast 3.4 slow 1.2}] [worst_slack {fast 1.2 slow 3.4}]
} -result {{slow 1.2} {fast 1.2} {slow 1.2} {fast 1.2}}

test flow-worst-negative "a negative slack is worse than any positive one" -body {
    worst_slack {slow 0.05 fast -0.31}
} -result {fast -0.31}

test flow-worst-none "no corner timed fails" -body {
    worst_slack {}
} -returnCodes error -result "no corner was timed"

test flow-constrained "a missing input delay alone passes, as rst_n has a bound instead" -body {
    check_constrained [flow_case flow_timing_slow.log]
} -result {}

test flow-unconstrained "unconstrained endpoints fail" -body {
    check_constrained [flow_case flow_timing_unconstrained.log]
} -returnCodes error -result "check_setup warns: There are 2 unconstrained endpoints."

test flow-slack-missing "a timing log without its worst slack fails" -body {
    read_slack [flow_case flow_timing_missing.log] max
} -returnCodes error -result "expected one 'worst slack max' line, found 0"

test flow-slack-garbled "an infinite slack, where nothing was timed, fails" -body {
    read_slack [flow_case flow_timing_garbled.log] min
} -returnCodes error -result "worst slack min is 'INF', not a number"

test flow-slack-twice "a timing log with two worst slacks fails" -body {
    read_slack [flow_case flow_timing_twice.log] max
} -returnCodes error -result "expected one 'worst slack max' line, found 2"

test flow-config "a variable of the configuration is read, and a missing one fails" -body {
    set output "CORNERS: slow fast\nSLOW_LIB_FILES: /kit/slow.lib\n"
    list [config_value $output CORNERS] [catch {config_value $output FAST_LIB_FILES} message] $message
} -result {{slow fast} 1 {the configuration gives no FAST_LIB_FILES}}

test flow-no-environment "the command fails without the flow" -body {
    set status [catch {exec env -u FLOW_HOME [info nameofexecutable] [file join $here .. flow run.tcl] 2>@1} output]
    list $status [string match "*FLOW_HOME is not set*" $output]
} -result {1 1}

cleanupTests
