# Tests of the crossings runner

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set script [file join $root benches crossings.tcl]
set cases [file join $here cases]
source $script

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

set crossing {ss_hot_1v62_low ss 1.62 125 low}

# Configuration of a crossing

test crossings-config "a crossing's configuration holds the locked limits, the crossing, the cells and the benches asked for" -setup {
    set folder [makeDirectory crossings_config]
} -body {
    set path [file join $folder one.toml]
    ::crossings::write_config $path $crossing {ac31 spread31}
    set text [read_text $path]
    list [regexp -line {^include = "signoff/gainstep.limits.toml"$} $text] \
        [regexp {\[\[corner\]\]\nname = "ss_hot_1v62_low"\nprocess = "ss"\nvdd = 1.62\ntemp = 125\nres = "low"\ncap = "low"\n} $text] \
        [regexp -all {\[\[corner\]\]} $text] [regexp -all {\[\[cell\]\]} $text] \
        [lmap block {ladder stage1 stage2 buffer} {
            regexp "name = \"$block\"\nschematic = \"cells/$block.spice\"\nlayout = \"build/layout/$block.gds\"\nparasitics = \"c\"\nextracted = \"build/extracted/${block}_merged.spice\"\n" $text
        }] \
        [regexp -all -line {^name = "(?:ac31|spread31)"$} $text] [regexp -all {\[\[bench\]\]} $text] \
        [regexp -line {^cell = \["bias", "ladder", "stage1", "stage2", "buffer", "testmode", "offset_loop"\]$} $text] \
        [regexp {rows|hd3} $text]
} -cleanup {
    removeDirectory crossings_config
} -result {1 1 1 7 {1 1 1 1} 2 2 1 0}

test crossings-config-valid "signoff accepts a crossing's configuration" -setup {
    set folder [makeDirectory crossings_valid]
} -body {
    set path [file join $folder one.toml]
    ::crossings::write_config $path $crossing [dict keys $::crossings::benches]
    set previous [pwd]
    cd $root
    set status [catch {exec signoff validate $path 2>@1} output]
    cd $previous
    list $status [string match "*valid*" $output]
} -cleanup {
    removeDirectory crossings_valid
} -result {0 1}

test crossings-config-project "a bench of the project's own rows brings its rows with their limits" -setup {
    set folder [makeDirectory crossings_project]
} -body {
    set path [file join $folder one.toml]
    ::crossings::write_config $path $crossing {bw_codes}
    set text [read_text $path]
    list [regexp {\[\[spec\]\]\nname = "bw_codes"\nfigure = "bw_codes.bw_min_mhz"\nmin = 60\n} $text] \
        [regexp {\[\[spec\]\]\nname = "peaking_codes"\nfigure = "bw_codes.peaking_max_db"\nmax = 0.5\n} $text] \
        [regexp -all {\[\[spec\]\]} $text] [regexp {project} $text]
} -cleanup {
    removeDirectory crossings_project
} -result {1 1 2 0}

test crossings-config-own-corners "a project row judged at its own corners loses them at a crossing" -setup {
    set folder [makeDirectory crossings_own_corners]
} -body {
    set path [file join $folder one.toml]
    ::crossings::write_config $path $crossing {pd_hold}
    set text [read_text $path]
    list [regexp {\[\[spec\]\]\nname = "pd_hold"\nfigure = "pd_hold.pd_hold"\nmax = 20\n} $text] \
        [regexp {corners = } $text] [regexp {reason = } $text]
} -cleanup {
    removeDirectory crossings_own_corners
} -result {1 0 0}

test crossings-config-as-printed "a bench whose figure is taken as printed says so at a crossing" -setup {
    set folder [makeDirectory crossings_as_printed]
} -body {
    set path [file join $folder one.toml]
    ::crossings::write_config $path $crossing {powerdown}
    regexp {\[\[bench\]\]\nname = "powerdown"\n[^\[]*as_printed = \["pd_current"\]\n} [read_text $path]
} -cleanup {
    removeDirectory crossings_as_printed
} -result 1

test crossings-project-missing "a project row that the configuration lacks fails" -setup {
    set folder [makeDirectory crossings_project_missing]
    set path [file join $folder project.toml]
    set channel [open $path w]
    puts $channel "\[\[spec\]\]\nname = \"bw_codes\"\nmin = 60\n\n\[\[bench\]\]\nname = \"peaking_codes\""
    close $channel
} -body {
    ::crossings::project_specs $path {bw_codes peaking_codes}
} -cleanup {
    removeDirectory crossings_project_missing
} -returnCodes error -match glob -result "*has no spec peaking_codes"

test crossings-groups "common-mode benches run at three points, startup at the crossing's temperature" -body {
    list [::crossings::groups $crossing {chain hd3 startup power}] [::crossings::groups {x ff 1.98 -40 high} startup] \
        [::crossings::groups $crossing power]
} -result {{vcm=1.1 {chain hd3 power} vcm=1.0 hd3 vcm=1.2 hd3 temp=125 startup} {temp=-40 startup} {vcm=1.1 power}}

# Values file

test crossings-values "every line of a values file is read, a quoted comma included" -body {
    set values [::crossings::read_values [file join $cases crossings_values.csv]]
    list [llength $values] [dict get [lindex $values 0] row] [dict get [lindex $values 0] value] \
        [dict get [lindex $values 1] where] [dict get [lindex $values 2] unit]
} -result {3 hd3 -44.75 {ss_hot_1v62_low vcm=1.1, sigma of 30 samples} MHz}

test crossings-values-missing "a missing values file fails" -body {
    ::crossings::read_values [file join $cases crossings_absent.csv]
} -returnCodes error -match glob -result "no values file *crossings_absent.csv"

test crossings-values-header "a values file with another header fails" -body {
    ::crossings::read_values [file join $cases crossings_values_header.csv]
} -returnCodes error -match glob -result "*header is 'row;where;value;unit;netlist'"

test crossings-values-text "a value that is not a number fails" -body {
    ::crossings::read_values [file join $cases crossings_values_text.csv]
} -returnCodes error -match glob -result "*hd3 has '-44.75 dBc', not a number"

test crossings-values-short "a line with fields missing fails" -body {
    ::crossings::read_values [file join $cases crossings_values_short.csv]
} -returnCodes error -match glob -result "*has 3 fields"

# Row lines

test crossings-rows "met, missed and unmeasured rows give signoff's status and limit" -body {
    set rows [::crossings::read_rows [join [list "hd3 x: hd3_dbc=-54.84" \
        "row hd3, missed on the schematic: -44.75 dBc (at most -45) at x vcm=1.0" \
        "row bandwidth, met: 163.4 MHz (at least 60) at x" \
        "row noise, not measured: 1 of 1 runs gave no value"] \n]]
    lmap name {hd3 bandwidth noise} {list [dict get $rows $name status] [dict get $rows $name limit]}
} -result {{missed {at most -45}} {met {at least 60}} {{not measured} {}}}

test crossings-rows-unknown "a row line of another form fails" -body {
    ::crossings::read_rows "row power, waived: see the list"
} -returnCodes error -result "cannot read 'row power, waived: see the list'"

test crossings-rows-no-limit "a judged row without its limit fails" -body {
    ::crossings::read_rows "row power, met on the schematic: 7.6 mW at tt"
} -returnCodes error -result "no limit in 'row power, met on the schematic: 7.6 mW at tt'"

test crossings-rows-twice "a row printed twice fails" -body {
    ::crossings::read_rows "row hd3, met: -50 dBc (at most -45) at x\nrow hd3, met: -51 dBc (at most -45) at x"
} -returnCodes error -result "row hd3 printed twice"

# Judging one run

proc judged {names output status values} {
    lassign [::crossings::judge ss_hot_1v62_low vcm=1.0 $names $output $status $values] rows readable
    return [list $readable [lmap row $rows {list [dict get $row bench] [dict get $row row] [dict get $row at] \
        [dict get $row value] [dict get $row status] [dict get $row limit] [dict get $row detail]}]]
}

test crossings-judge "values come from the file and the status from signoff, missed or met" -body {
    judged {hd3 ac31} "row hd3, missed: -44.75 dBc (at most -45) at x\nrow bandwidth, met: 163.4 MHz (at least 60) at x" 1 \
        [file join $cases crossings_values.csv]
} -result {1 {{hd3 hd3 vcm=1.0 -44.75 missed {at most -45} {}} {ac31 bandwidth vcm=1.0 163.4 met {at least 60} {}} {{} offset vcm=1.0 {} none {} {not a row of the benches run here}}}}

test crossings-judge-sampled "a sampled row keeps its statistic in its point" -body {
    lindex [judged {offset} "row offset, missed: 2.1 mV (at most 2) at x" 1 [file join $cases crossings_values.csv]] 1 0
} -result {offset offset {vcm=1.1, sigma of 30 samples} 2.102471 missed {at most 2} {}}

test crossings-judge-no-line "a row that signoff did not print has no value" -body {
    lindex [judged {ac31 offset} "row offset, missed: 2.1 mV (at most 2) at x" 1 [file join $cases crossings_values.csv]] 1 0
} -result {ac31 bandwidth vcm=1.0 {} none {} {signoff printed no line for this row}}

test crossings-judge-no-value "a printed row that the values file lacks has no value" -body {
    judged {power} "row power, met: 7.6 mW (at most 12) at x" 0 [file join $cases crossings_values.csv]
} -match glob -result {0 {{power power vcm=1.0 {} none {at most 12} {values.csv holds 0 values of this row}} *}}

test crossings-judge-unmeasured "an unmeasured row keeps signoff's reason" -body {
    lindex [judged {noise31} "row noise, not measured: the measure found nothing" 1 [file join $cases crossings_values.csv]] 1 0
} -result {noise31 noise vcm=1.0 {} none {} {the measure found nothing}}

test crossings-judge-crash "a crash without a values file gives no values and says how it ended" -body {
    judged {hd3 ac31} "Traceback (most recent call last):\n  KeyError: 'vcm'\n" 2 [file join $cases crossings_absent.csv]
} -match glob -result {0 {{hd3 hd3 vcm=1.0 {} none {} {signoff sim exited with 2: KeyError: 'vcm'; no values file *}} {ac31 bandwidth *}}}

test crossings-judge-garbled "a garbled values file voids the run" -body {
    judged {hd3} "row hd3, missed: -44.75 dBc (at most -45) at x" 1 [file join $cases crossings_values_header.csv]
} -match glob -result {0 {{hd3 hd3 vcm=1.0 {} none {at most -45} {*header is 'row;where;value;unit;netlist'}}}}

# The table

test crossings-table "the table lists every row, the missed ones apart, and the time of each crossing" -setup {
    set folder [makeDirectory crossings_table]
} -body {
    set results [list \
        [dict create crossing ss_hot_1v62_low at vcm=1.0 bench hd3 row hd3 value -44.75 unit dBc limit "at most -45" status missed detail ""] \
        [dict create crossing ss_hot_1v62_low at vcm=1.1 bench hd3 row hd3 value -54.84 unit dBc limit "at most -45" status met detail ""] \
        [dict create crossing ss_hot_1v62_low at vcm=1.1 bench noise31 row noise value "" unit "" limit "" status none detail "no line | here"]]
    set settings [dict create revision abc1234 benches {hd3 noise31 startup} runs 3 jobs 2 unread 1 \
        netlists {{Schematic of bias} 3} changed {} times {ss_hot_1v62_low 312}]
    ::crossings::write_table [file join $folder table.md] $settings [list $crossing] $results
    set table [read_text [file join $folder table.md]]
    set misses [string range $table [string first "## Missed" $table] [string first "## Every row" $table]]
    list [string match "Generated by `make crossings` (benches/crossings.tcl)*" $table] \
        [regexp {\| hd3 \| hd3 \| vcm=1.0, vcm=1.1, vcm=1.2 \|} $table] \
        [regexp {\| startup \| startup \| temp=T \|} $table] \
        [regexp {\| ss_hot_1v62_low \| ss \| 1.62 \| 125 \| low \|} $table] \
        [regexp {\| Time at ss_hot_1v62_low \| 5 min 12 s \|} $table] \
        [regexp {\| Rows \| 1 met, 1 missed, 1 with no value \|} $table] \
        [regexp -all -line {^\| ss_hot_1v62_low \|} $misses] \
        [regexp {\| ss_hot_1v62_low \| vcm=1.0 \| hd3 \| hd3 \| -44.75 \| dBc \| at most -45 \| missed \|  \|} $misses] \
        [regexp {\| no value \| no line \\\| here \|} $misses] \
        [regexp -all -line {^\| ss_hot_1v62_low \| vcm} $table]
} -cleanup {
    removeDirectory crossings_table
} -result {1 1 1 1 1 1 2 1 1 5}

test crossings-sort "rows follow the benches, then their points, in both orders" -body {
    set rows [list [dict create bench hd3 at vcm=1.2] [dict create bench "" at vcm=1.0] \
        [dict create bench ac31 at vcm=1.1] [dict create bench hd3 at vcm=1.0]]
    list [lmap row [::crossings::sort_rows $rows {ac31 hd3}] {dict values $row}] \
        [lmap row [::crossings::sort_rows [lreverse $rows] {hd3 ac31}] {dict values $row}]
} -result {{{ac31 vcm=1.1} {hd3 vcm=1.0} {hd3 vcm=1.2} {{} vcm=1.0}} {{hd3 vcm=1.0} {hd3 vcm=1.2} {ac31 vcm=1.1} {{} vcm=1.0}}}

# The runner against a stand-in for signoff

proc run_runner {folder args} {
    set previous [pwd]
    cd $::root
    set status [catch {exec [info nameofexecutable] $::script \
        -signoff "[info nameofexecutable] tests/cases/crossings_signoff.tcl" \
        -table [file join $folder table.md] -build [file join $folder build] \
        -watch [file join $folder watched] {*}$args 2>@1} output options]
    cd $previous
    set code [expr {$status == 0 ? 0 : [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS" ? [lindex [dict get $options -errorcode] 2] : -1}]
    return [list $code $output]
}

test crossings-runner-read "runs that all print and write their rows pass, misses included" -setup {
    set folder [makeDirectory crossings_run]
} -body {
    lassign [run_runner $folder -crossings ff_hot_1v98_high,ss_cold_1v62_low -benches ac31,hd3,startup,offset -jobs 2] status output
    set table [read_text [file join $folder table.md]]
    list $status [regexp {\| Rows \| 12 met, 4 missed, 0 with no value \|} $table] \
        [regexp {\| ss_cold_1v62_low \| temp=-40 \| startup \| startup \| 1.004 \|} $table] \
        [regexp {\| ff_hot_1v98_high \| vcm=1.1, sigma of 30 samples \| offset \| offset \| 2.102471 \| mV \| at most 2 \| missed \|} $table] \
        [regexp {\| Sources during the run \| unchanged \|} $table] \
        [regexp {\| Netlists of 8 runs \| Schematic of bias, ladder \|} $table] \
        [regexp {\| Runs \| 8 of signoff sim, -j 2,} $table] \
        [file exists [file join $folder build ff_hot_1v98_high.toml]] \
        [regexp {crossings: ss_cold_1v62_low took } $output]
} -cleanup {
    removeDirectory crossings_run
} -result {0 1 1 1 1 1 1 1 1}

test crossings-runner-unread "runs that can't be read fail the runner after the table is written" -setup {
    set folder [makeDirectory crossings_run]
} -body {
    lassign [run_runner $folder -crossings ss_hot_1v62_low -benches ac31,spread31,noise31] status output
    set table [read_text [file join $folder table.md]]
    list $status [regexp {\| Unread runs \| 3 \|} $table] \
        [regexp {\| vcm=1.1 \| spread31 \| gain31_spread \|  \|  \| at most 1 \| no value \| [^|]*values.csv: gain31_spread has 'nan', not a number} $table] \
        [regexp {\| vcm=1.1 \| ac31 \| bandwidth \|  \|  \| at least 60 \| no value \| [^|]*values.csv: gain31_spread has 'nan'} $table] \
        [regexp {\| vcm=1.2 \| ac31 \| bandwidth \| 163.4 \| MHz \| at least 60 \| met \|} $table] \
        [regexp {\| vcm=1.2 \| noise31 \| noise \|  \|  \|  \| no value \| 1 of 1 runs gave no value} $table]
} -cleanup {
    removeDirectory crossings_run
} -result {1 1 1 1 1 1}

test crossings-runner-crash "a run that crashes leaves rows without values and fails the runner" -setup {
    set folder [makeDirectory crossings_run]
} -body {
    lassign [run_runner $folder -crossings ss_hot_1v62_low -benches loop] status output
    set table [read_text [file join $folder table.md]]
    list $status [regexp {\| Unread runs \| 1 \|} $table] \
        [regexp {\| vcm=1.1 \| loop \| stability \|  \|  \|  \| no value \| signoff sim exited with 2: KeyError: 'vcm'; no values file} $table] \
        [regexp {\| Netlists of 1 runs \| no closing line \|} $table]
} -cleanup {
    removeDirectory crossings_run
} -result {1 1 1 1}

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

test crossings-runner-unknown "a bench or crossing that the runner lacks fails before any run" -setup {
    set folder [makeDirectory crossings_run]
} -body {
    lassign [run_runner $folder -benches ac31,model] status output
    lassign [run_runner $folder -crossings tt] other_status other_output
    list $status [lindex [split $output \n] 0] $other_status [lindex [split $other_output \n] 0] \
        [file exists [file join $folder table.md]]
} -cleanup {
    removeDirectory crossings_run
} -result {2 {crossings: no bench model} 2 {crossings: no crossing tt} 0}

cleanupTests
