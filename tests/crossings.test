# Tests of the crossings runner

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set script [file join $root benches crossings.tcl]
set cases [file join $here cases]
source $script

proc spec {args} {
    return [dict create {*}$args]
}

# Configuration reading

test crossings-config-known "a configuration and its include give their tables" -body {
    set records [::crossings::read_config tests/cases/crossings_config.toml $root]
    set specs [::crossings::tables $records spec]
    set benches [::crossings::tables $records bench]
    set common [lindex $specs 6]
    set startup [lindex $benches end]
    foreach record $records {
        if {[dict get $record table] eq "models"} {
            set models $record
        }
    }
    list [llength [lrange $specs 0 6]] [lmap bench $benches {dict get $bench name}] \
        [dict get $common name] [dict get $common at] [dict get $common stretch] \
        [dict get $startup cell] [dict get $models values no_liberty] \
        [dict get [lindex $specs 1] max] [dict get [lindex $specs 3] corners]
} -result {7 {chain ac31 hd3 noise31 power loop offset startup} hd3_common_mode {vcm {1.0 1.2}} true {bias ladder} {a test configuration, # not a comment} -45 tt}

test crossings-config-garbled "a line that is not key = value fails" -body {
    ::crossings::read_config tests/cases/crossings_garbled.toml $root
} -returnCodes error -match glob -result "*crossings_garbled.toml:5: cannot read 'deck benches/ac31.sp'"

test crossings-config-unclosed "an array that never closes fails" -body {
    ::crossings::read_config tests/cases/crossings_unclosed.toml $root
} -returnCodes error -match glob -result "*never closed*"

test crossings-config-lost-include "a missing include fails" -body {
    ::crossings::read_config tests/cases/crossings_lost_include.toml $root
} -returnCodes error -match glob -result "no configuration *crossings_nowhere.toml"

test crossings-config-missing "a missing configuration fails" -body {
    ::crossings::read_config tests/cases/crossings_absent.toml $root
} -returnCodes error -match glob -result "no configuration *"

test crossings-config-bad-value "a bare word value fails" -body {
    ::crossings::parse_value {maybe} 0
} -returnCodes error -result "cannot read value 'maybe'"

test crossings-bench-rows "rows are found by their figure's bench" -body {
    set records [::crossings::read_config tests/cases/crossings_config.toml $root]
    set specs [::crossings::tables $records spec]
    list [lmap row [::crossings::bench_rows $specs hd3] {dict get $row name}] \
        [llength [::crossings::bench_rows $specs hd]] [llength [::crossings::bench_rows $specs spread31]]
} -result {{hd3 hd3_common_mode} 0 0}

test crossings-plan-mixed "mismatch rows are left out beside corner rows" -body {
    set records [::crossings::read_config tests/cases/crossings_config.toml $root]
    lassign [::crossings::bench_plan [::crossings::tables $records spec] chain] rows options left_out
    list [lmap row $rows {dict get $row name}] $options $left_out
} -result {function {--samples 0} steps_mismatch}

test crossings-plan-sampled "a bench with only mismatch rows keeps its samples" -body {
    set records [::crossings::read_config tests/cases/crossings_config.toml $root]
    lassign [::crossings::bench_plan [::crossings::tables $records spec] offset] rows options left_out
    list [lmap row $rows {dict get $row name}] $options $left_out
} -result {offset {} {}}

test crossings-plan-plain "a bench without mismatch rows runs as it is" -body {
    set records [::crossings::read_config tests/cases/crossings_config.toml $root]
    lassign [::crossings::bench_plan [::crossings::tables $records spec] hd3] rows options left_out
    list [lmap row $rows {dict get $row name}] $options $left_out
} -result {{hd3 hd3_common_mode} {} {}}

# Limits and notes

test crossings-limit-min "a lower bound" -body {
    ::crossings::limit_text [spec name bandwidth min 60]
} -result "at least 60"

test crossings-limit-max "an upper bound keeps its sign" -body {
    ::crossings::limit_text [spec name hd3 max -45]
} -result "at most -45"

test crossings-limit-both "both bounds" -body {
    ::crossings::limit_text [spec name step min 0.45 max 1.05]
} -result "0.45 to 1.05"

test crossings-limit-none "a row without a bound fails" -body {
    ::crossings::limit_text [spec name loose]
} -returnCodes error -result "row loose has neither min nor max"

test crossings-note "corners, own points and stretch are noted" -body {
    ::crossings::row_note [spec name offset corners {tt ss_hot} at {temp {-40 125}} stretch true]
} -result "stated at tt, ss_hot only; own points temp -40, 125; stretch row"

# Points of each bench

test crossings-points "common mode benches run at three points, startup at the crossing's temperature" -body {
    set crossing {ss_hot_1v62_low ss 1.62 125 low}
    list [::crossings::points hd3 $crossing] [::crossings::points startup $crossing] \
        [::crossings::points spread31 $crossing] [::crossings::points power $crossing]
} -result {{vcm=1.0 vcm=1.1 vcm=1.2} temp=125 vcm=1.1 vcm=1.1}

# Reading what signoff printed

test crossings-parse-met "a met row gives its value and netlist" -body {
    set rows [::crossings::parse_output "hd3 ss_hot vcm=1.0: core=0.057, hd3_dbc=-54.84\nrow hd3, met on the schematic: -54.84 dBc (at most -45) at ss_hot vcm=1.0\nNot a sign-off."]
    dict get $rows hd3
} -result {status met value -54.84 netlist {the schematic} detail {}}

test crossings-parse-missed "a missed row keeps its value as printed" -body {
    set rows [::crossings::parse_output "row offset, missed on the schematic: 2.102471 mV (at most 2) at ss_cold, sigma of 30 samples"]
    list [dict get $rows offset status] [dict get $rows offset value]
} -result {missed 2.102471}

test crossings-parse-none "a row that was not measured has no value and keeps the reason" -body {
    set rows [::crossings::parse_output "row bandwidth, not measured: 1 of 1 runs gave no value: at tt, the measure bw_hz found nothing"]
    list [dict get $rows bandwidth status] [dict get $rows bandwidth value] [dict get $rows bandwidth detail]
} -result {none {} {1 of 1 runs gave no value: at tt, the measure bw_hz found nothing}}

test crossings-parse-two "two rows are told apart" -body {
    set rows [::crossings::parse_output "row hd3, missed on the schematic: -44.75 dBc (at most -45) at x\nrow hd3_common_mode, met on the schematic: -46.1 dBc (at most -45) at x"]
    list [dict get $rows hd3 status] [dict get $rows hd3 value] [dict get $rows hd3_common_mode status] [dict get $rows hd3_common_mode value]
} -result {missed -44.75 met -46.1}

test crossings-parse-empty "output without row lines gives no rows" -body {
    ::crossings::parse_output "ac31 tt: no line 'name = number' was printed"
} -result {}

test crossings-parse-nan "a value that is not a number fails" -body {
    ::crossings::parse_output "row power, met on the schematic: nan mW (at most 12) at tt"
} -returnCodes error -result "row power: value 'nan' is not a number"

test crossings-parse-unknown "a row line of another form fails" -body {
    ::crossings::parse_output "row power, waived: see the list"
} -returnCodes error -result "cannot read 'row power, waived: see the list'"

test crossings-parse-twice "a row printed twice fails" -body {
    ::crossings::parse_output "row hd3, met on the schematic: -50 dBc\nrow hd3, met on the schematic: -51 dBc"
} -returnCodes error -result "row hd3 printed twice"

test crossings-closing "the closing line gives the netlists" -body {
    ::crossings::closing_netlists "row power, met on the schematic: 7 mW\nNot a sign-off. Schematic of bias, ladder, stage2, buffer, testmode; runs in build/x/spec"
} -result "Schematic of bias, ladder, stage2, buffer, testmode"

test crossings-closing-missing "no closing line gives nothing" -body {
    ::crossings::closing_netlists "Traceback (most recent call last):"
} -result ""

test crossings-inputs "the configuration's files and its cells' netlists are watched" -body {
    ::crossings::input_files [::crossings::read_config tests/cases/crossings_config.toml $root] $root
} -result {tests/cases/crossings_cell.spice tests/cases/crossings_config.toml tests/cases/crossings_limits.toml}

test crossings-changed "files written, added and removed are listed once each" -body {
    set before [dict create a.spice {100 10} b.spice {100 20} c.spice {100 30}]
    set after [dict create a.spice {100 10} b.spice {100 21} d.spice {105 5}]
    list [::crossings::changed_between $before $after] [::crossings::changed_between $after $before] \
        [::crossings::changed_between $before $before]
} -result {{b.spice c.spice d.spice} {b.spice c.spice d.spice} {}}

test crossings-snapshot "a snapshot holds the files under a folder" -setup {
    set folder [makeDirectory crossings_snapshot]
    file mkdir [file join $folder inner]
    makeFile "abc" [file join $folder inner one.spice]
} -body {
    set found [::crossings::snapshot [list $folder [file join $folder absent]]]
    list [dict keys $found] [lindex [dict get $found [file join $folder inner one.spice]] 1]
} -cleanup {
    removeDirectory crossings_snapshot
} -match glob -result {*crossings_snapshot/inner/one.spice 4}

# Judging one run

set hd3_rows [list [spec name hd3 figure hd3.hd3_dbc max -45 unit dBc] \
    [spec name hd3_common_mode figure hd3.hd3_dbc max -45 unit dBc at {vcm {1.0 1.2}}]]

test crossings-judge-read "every row printed gives a readable run with signoff's status" -body {
    lassign [::crossings::judge $hd3_rows "row hd3, missed on the schematic: -44.75 dBc (at most -45)\nrow hd3_common_mode, met on the schematic: -46 dBc (at most -45)" 1] rows readable
    list $readable [lmap row $rows {list [dict get $row row] [dict get $row status] [dict get $row value] [dict get $row limit]}]
} -result {1 {{hd3 missed -44.75 {at most -45}} {hd3_common_mode met -46 {at most -45}}}}

test crossings-judge-lost-row "a row without a line has no value and the run is not read" -body {
    lassign [::crossings::judge $hd3_rows "row hd3, met on the schematic: -50 dBc (at most -45)" 0] rows readable
    list $readable [dict get [lindex $rows 1] status] [dict get [lindex $rows 1] detail]
} -result {0 none {signoff printed no line for this row}}

test crossings-judge-crash "a crash gives no values and says how it ended" -body {
    lassign [::crossings::judge $hd3_rows "Traceback (most recent call last):\n  KeyError: 'vcm'\n" 2] rows readable
    list $readable [lmap row $rows {dict get $row status}] [dict get [lindex $rows 0] detail]
} -result {0 {none none} {signoff sim exited with 2: KeyError: 'vcm'}}

test crossings-judge-crash-printed "rows printed before a crash are kept, but the run is not read" -body {
    lassign [::crossings::judge $hd3_rows "row hd3, met on the schematic: -50 dBc\nrow hd3_common_mode, met on the schematic: -50 dBc\nKilled" 137] rows readable
    list $readable [lmap row $rows {dict get $row status}]
} -result {0 {met met}}

test crossings-judge-garbled "an unreadable row line voids the run" -body {
    lassign [::crossings::judge $hd3_rows "row hd3, met on the schematic: -50 dBc\nrow hd3_common_mode, met on the schematic: inf dBc" 0] rows readable
    list $readable [lmap row $rows {dict get $row status}] [dict get [lindex $rows 0] detail]
} -result {0 {none none} {row hd3_common_mode: value 'inf' is not a number}}

test crossings-judge-extra "a printed row of another bench is kept and noted" -body {
    lassign [::crossings::judge [lrange $hd3_rows 0 0] "row hd3, met on the schematic: -50 dBc\nrow noise, met on the schematic: 8 nV/rtHz" 0] rows readable
    list $readable [dict get [lindex $rows 1] row] [dict get [lindex $rows 1] note]
} -result {1 noise {not a row of this bench in the configuration}}

test crossings-judge-no-rows "a bench that no row holds gives one row without a value" -body {
    lassign [::crossings::judge {} "" 0] rows readable
    list $readable [llength $rows] [dict get [lindex $rows 0] status] [dict get [lindex $rows 0] detail]
} -result {0 1 none {no row of the configuration holds a figure of this bench}}

# The runner against a stand-in for signoff

proc run_runner {folder args} {
    set previous [pwd]
    cd $::root
    set status [catch {exec [info nameofexecutable] $::script \
        -config tests/cases/crossings_config.toml \
        -signoff "[info nameofexecutable] tests/cases/crossings_signoff.tcl" \
        -table [file join $folder table.md] -build [file join $folder build] \
        -watch [file join $folder watched] {*}$args 2>@1} output options]
    cd $previous
    return [list [exit_code $status $options] $output]
}

# Exit code of a child from catch, or -1 if it did not exit on its own
proc exit_code {status options} {
    if {$status == 0} {
        return 0
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] eq "CHILDSTATUS"} {
        return [lindex $code 2]
    }
    return -1
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Section of the table that lists the rows not met
proc misses {table} {
    set start [string first "## Missed" $table]
    set end [string first "## Every row" $table]
    return [string range $table $start $end]
}

test crossings-runner-unread "runs that can't be read fail the runner after the table is written" -setup {
    set folder [makeDirectory crossings_run]
} -body {
    lassign [run_runner $folder -crossings ss_hot_1v62_low -jobs 2] status output
    set table [read_text [file join $folder table.md]]
    list $status \
        [string match "Generated by `make crossings` (benches/crossings.tcl)*" $table] \
        [regexp {\| Rows \| 9 met, 3 missed, 5 with no value \|} $table] \
        [regexp {\| Unread runs \| 5 \|} $table] \
        [regexp {\| ss_hot_1v62_low \| vcm=1.0 \| hd3 \| hd3 \| hd3.hd3_dbc \| -44.75 \| dBc \| at most -45 \| missed \|} $table] \
        [regexp {\| ss_hot_1v62_low \| vcm=1.1 \| loop \| stability \| loop.pm_deg \|  \| deg \| at least 60 \| no value \| signoff sim exited with 2} $table] \
        [regexp {\| ss_hot_1v62_low \| vcm=1.1 \| power \| power \| [^|]*\|  \| mW \| at most 12 \| no value \|} $table] \
        [regexp {\| ss_hot_1v62_low \| temp=125 \| startup \| startup \| startup.settle_us \| 1.004 \|} $table] \
        [regexp {crossings: \[14/14\]} $output] \
        [regexp {\| ss_hot_1v62_low \| vcm=1.1 \| offset \| offset \| offset.vos_mv \| 2.102471 \| mV \| at most 2 \| missed \|} $table] \
        [regexp {\| ss_hot_1v62_low \| vcm=1.1 \| chain \| function \|} $table] \
        [string match *steps_mismatch,* $table] \
        [regexp {\| chain \| vcm=1.1 \| steps_mismatch \|} $table] \
        [regexp -all -line {^\| ss_hot_1v62_low .*\| (missed|no value) \|} [misses $table]] \
        [regexp -all -line {^\| ss_hot_1v62_low } [misses $table]]
} -cleanup {
    removeDirectory crossings_run
} -result {1 1 1 1 1 1 1 1 1 1 1 0 1 8 8}

test crossings-runner-read "a set of runs that all print their rows passes" -setup {
    set folder [makeDirectory crossings_run]
} -body {
    lassign [run_runner $folder -crossings ff_hot_1v98_high,ss_cold_1v62_low -benches ac31,startup] status output
    set table [read_text [file join $folder table.md]]
    list $status [regexp {\| Rows \| 8 met, 0 missed, 0 with no value \|} $table] \
        [regexp {\| ss_cold_1v62_low \| temp=-40 \| startup \|} $table] \
        [regexp {\| Sources during the run \| unchanged \|} $table] \
        [regexp {\| Netlists of 6 runs \| Schematic of bias, ladder \|} $table] \
        [regexp {\| Netlists of 2 runs \| no closing line \|} $table] \
        [file exists [file join $folder build config ff_hot_1v98_high.toml]]
} -cleanup {
    removeDirectory crossings_run
} -result {0 1 1 1 1 1 1}

test crossings-runner-changed "a source written during the runs is listed and fails the runner" -setup {
    set folder [makeDirectory crossings_run]
    file mkdir [file join $folder watched]
    set env(CROSSINGS_TOUCH) [file join $folder watched stage1.spice]
} -body {
    lassign [run_runner $folder -crossings ss_cold_1v62_low -benches ac31] status output
    set table [read_text [file join $folder table.md]]
    list $status [regexp {\| Rows \| 3 met, 0 missed, 0 with no value \|} $table] \
        [regexp {\| Sources during the run \| changed, [^|]*watched/stage1.spice \|} $table] \
        [regexp {changed during the run: [^\n]*stage1.spice} $output]
} -cleanup {
    unset env(CROSSINGS_TOUCH)
    removeDirectory crossings_run
} -result {1 1 1 1}

test crossings-runner-unknown-bench "a bench that the configuration lacks fails before any run" -setup {
    set folder [makeDirectory crossings_run]
} -body {
    lassign [run_runner $folder -benches ac31,spread31] status output
    list $status [lindex [split $output \n] 0] [file exists [file join $folder table.md]]
} -cleanup {
    removeDirectory crossings_run
} -result {2 {crossings: bench spread31 is not in tests/cases/crossings_config.toml} 0}

test crossings-runner-no-limit "a row without a limit fails before any run" -setup {
    set folder [makeDirectory crossings_run]
} -body {
    lassign [run_runner $folder -config tests/cases/crossings_no_limit.toml -benches ac31] status output
    list $status [lindex [split $output \n] 0] [file exists [file join $folder table.md]]
} -cleanup {
    removeDirectory crossings_run
} -result {2 {crossings: row gain31 has neither min nor max} 0}

test crossings-runner-garbled-config "a configuration that can't be read fails" -setup {
    set folder [makeDirectory crossings_run]
} -body {
    set previous [pwd]
    cd $root
    set status [catch {exec [info nameofexecutable] $script -config tests/cases/crossings_garbled.toml \
        -table [file join $folder table.md] -build [file join $folder build] 2>@1} output options]
    cd $previous
    list [exit_code $status $options] [string match "*cannot read*" $output]
} -cleanup {
    removeDirectory crossings_run
} -result {2 1}

cleanupTests
