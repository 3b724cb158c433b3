# Benches at the corner crossings

namespace eval ::crossings {
    variable number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}

    # Crossings of the specification's ranges that the signed-off corners miss
    variable crossings {
        {ss_cold_1v62_low  ss 1.62 -40 low}
        {ss_hot_1v62_low   ss 1.62 125 low}
        {ff_hot_1v62_high  ff 1.62 125 high}
        {ff_hot_1v62_low   ff 1.62 125 low}
        {ff_cold_1v98_high ff 1.98 -40 high}
        {ff_hot_1v98_high  ff 1.98 125 high}
    }

    # Benches whose figures move with the input common mode. spread31 is left
    # out because its command deck sets vcm after signoff's header.
    variable common_mode_benches {ac31 hd3 noise31 testmode}
    variable common_modes {1.0 1.1 1.2}
    variable nominal_common_mode 1.1

    # Long benches, started first
    variable slow_benches {chain offset testmode hd3 spread31}
}

# Indices of the characters of a text that stand outside TOML strings
proc ::crossings::outside_strings {text} {
    set indices {}
    set quote ""
    set escaped 0
    set length [string length $text]
    for {set index 0} {$index < $length} {incr index} {
        set character [string index $text $index]
        if {$quote eq "\""} {
            if {$escaped} {
                set escaped 0
            } elseif {$character eq "\\"} {
                set escaped 1
            } elseif {$character eq "\""} {
                set quote ""
            }
        } elseif {$quote eq "'"} {
            if {$character eq "'"} {
                set quote ""
            }
        } elseif {$character eq "\"" || $character eq "'"} {
            set quote $character
        } else {
            lappend indices $index
        }
    }
    return $indices
}

# Drop a comment that starts outside a string
proc ::crossings::strip_comment {line} {
    foreach index [outside_strings $line] {
        if {[string index $line $index] eq "#"} {
            return [string range $line 0 [expr {$index - 1}]]
        }
    }
    return $line
}

# Nesting depth of brackets and braces outside strings at the end of a text
proc ::crossings::depth {text} {
    set depth 0
    foreach index [outside_strings $text] {
        set character [string index $text $index]
        if {$character in {[ \{}} {
            incr depth
        } elseif {$character in {] \}}} {
            incr depth -1
        }
    }
    return $depth
}

proc ::crossings::skip_space {text index} {
    while {[string is space -strict [string index $text $index]]} {
        incr index
    }
    return $index
}

# Read one TOML value from index; returns the value and the index after it
proc ::crossings::parse_value {text index} {
    variable number
    set index [skip_space $text $index]
    set character [string index $text $index]

    # Basic string
    if {$character eq "\""} {
        set value ""
        incr index
        while {1} {
            set character [string index $text $index]
            if {$character eq ""} {
                error "unterminated string in '$text'"
            } elseif {$character eq "\""} {
                return [list $value [expr {$index + 1}]]
            } elseif {$character eq "\\"} {
                incr index
                set escape [string index $text $index]
                switch -- $escape {
                    \" - \\ { append value $escape }
                    n { append value \n }
                    t { append value \t }
                    default { error "unknown escape \\$escape in '$text'" }
                }
            } else {
                append value $character
            }
            incr index
        }
    }

    # Literal string
    if {$character eq "'"} {
        set end [string first "'" $text [expr {$index + 1}]]
        if {$end < 0} {
            error "unterminated string in '$text'"
        }
        return [list [string range $text [expr {$index + 1}] [expr {$end - 1}]] [expr {$end + 1}]]
    }

    # Array
    if {$character eq "\["} {
        set values {}
        set index [skip_space $text [expr {$index + 1}]]
        while {[string index $text $index] ne "\]"} {
            lassign [parse_value $text $index] value index
            lappend values $value
            set index [skip_space $text $index]
            set separator [string index $text $index]
            if {$separator eq ","} {
                set index [skip_space $text [expr {$index + 1}]]
            } elseif {$separator ne "\]"} {
                error "expected , or \] at '[string range $text $index end]'"
            }
        }
        return [list $values [expr {$index + 1}]]
    }

    # Inline table
    if {$character eq "\{"} {
        set values [dict create]
        set index [skip_space $text [expr {$index + 1}]]
        while {[string index $text $index] ne "\}"} {
            if {![regexp -start $index -indices {\A([A-Za-z0-9_-]+)\s*=} $text whole key]} {
                error "expected key = value at '[string range $text $index end]'"
            }
            set name [string range $text {*}$key]
            lassign [parse_value $text [expr {[lindex $whole 1] + 1}]] value index
            if {[dict exists $values $name]} {
                error "key $name given twice in '$text'"
            }
            dict set values $name $value
            set index [skip_space $text $index]
            set separator [string index $text $index]
            if {$separator eq ","} {
                set index [skip_space $text [expr {$index + 1}]]
            } elseif {$separator ne "\}"} {
                error "expected , or \} at '[string range $text $index end]'"
            }
        }
        return [list $values [expr {$index + 1}]]
    }

    # Number or boolean, kept as written
    if {[regexp -start $index -indices {\A[^\s,\]\}]+} $text word]} {
        set value [string range $text {*}$word]
        if {[regexp $number $value] || $value in {true false}} {
            return [list $value [expr {[lindex $word 1] + 1}]]
        }
        error "cannot read value '$value'"
    }
    error "no value at '[string range $text $index end]'"
}

# Read the tables of a TOML file as a list of {file PATH table NAME array 0|1 values DICT}
proc ::crossings::read_toml {path} {
    if {![file readable $path]} {
        error "no configuration $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set records [list [dict create file $path table "" array 0 values {}]]
    set pending ""
    set line_number 0
    foreach line $lines {
        incr line_number
        set text [string trim [strip_comment $line]]

        # Join the lines of a value that spans several
        if {$pending ne ""} {
            append pending " " $text
            if {[depth $pending] > 0 && $line_number < [llength $lines]} {
                continue
            }
            set text $pending
            set pending ""
        }
        if {$text eq ""} {
            continue
        }

        # Open a table, or add a key to the current one
        if {[regexp {^\[\[\s*([A-Za-z0-9_.-]+)\s*\]\]$} $text -> name]} {
            lappend records [dict create file $path table $name array 1 values {}]
        } elseif {[regexp {^\[\s*([A-Za-z0-9_.-]+)\s*\]$} $text -> name]} {
            lappend records [dict create file $path table $name array 0 values {}]
        } elseif {[regexp {^([A-Za-z0-9_-]+)\s*=\s*(.*)$} $text -> key value_text]} {
            if {[depth $value_text] > 0} {
                set pending $text
                continue
            }
            if {[catch {parse_value $value_text 0} parsed]} {
                error "$path:$line_number: $parsed"
            }
            lassign $parsed value end
            if {[string trim [string range $value_text $end end]] ne ""} {
                error "$path:$line_number: cannot read '$text'"
            }
            set record [lindex $records end]
            if {[dict exists $record values $key]} {
                error "$path:$line_number: key $key given twice"
            }
            dict set record values $key $value
            lset records end $record
        } else {
            error "$path:$line_number: cannot read '$text'"
        }
    }
    if {$pending ne ""} {
        error "$path: value never closed: '$pending'"
    }
    return $records
}

# Tables of a configuration and of every file it includes, included ones first
proc ::crossings::read_config {path root {seen {}}} {
    set full [file normalize [file join $root $path]]
    if {$full in $seen} {
        error "$path includes itself"
    }
    set records [read_toml $full]
    set top [dict get [lindex $records 0] values]
    set result {}
    if {[dict exists $top include]} {
        foreach include [dict get $top include] {
            lappend result {*}[read_config $include $root [linsert $seen end $full]]
        }
    }
    return [concat $result $records]
}

# Values of every [[NAME]] table
proc ::crossings::tables {records name} {
    set result {}
    foreach record $records {
        if {[dict get $record table] eq $name && [dict get $record array]} {
            lappend result [dict get $record values]
        }
    }
    return $result
}

# Rows whose figure the bench prints
proc ::crossings::bench_rows {specs bench} {
    set rows {}
    foreach spec $specs {
        if {![dict exists $spec name] || ![dict exists $spec figure]} {
            error "a row lacks its name or figure: $spec"
        }
        if {[string match $bench.* [dict get $spec figure]]} {
            lappend rows $spec
        }
    }
    return $rows
}

# Rows that judge a bench's runs, the options of those runs and the rows left
# out. Mismatch rows are left out where the bench also has corner rows, because
# they are sampled about the typical corner and cost a run for each sample.
proc ::crossings::bench_plan {specs bench} {
    set sampled {}
    set plain {}
    foreach row [bench_rows $specs $bench] {
        if {[dict exists $row samples]} {
            lappend sampled $row
        } else {
            lappend plain $row
        }
    }
    if {[llength $sampled] > 0 && [llength $plain] > 0} {
        return [list $plain {--samples 0} [lmap row $sampled {dict get $row name}]]
    }
    return [list [concat $plain $sampled] {} {}]
}

# Limit of a row in words
proc ::crossings::limit_text {spec} {
    set has_min [dict exists $spec min]
    set has_max [dict exists $spec max]
    if {$has_min && $has_max} {
        return "[dict get $spec min] to [dict get $spec max]"
    } elseif {$has_min} {
        return "at least [dict get $spec min]"
    } elseif {$has_max} {
        return "at most [dict get $spec max]"
    }
    error "row [dict get $spec name] has neither min nor max"
}

# Where a row is held apart from the crossing, in words
proc ::crossings::row_note {spec} {
    set notes {}
    if {[dict exists $spec corners]} {
        lappend notes "stated at [join [dict get $spec corners] {, }] only"
    }
    if {[dict exists $spec at]} {
        dict for {name values} [dict get $spec at] {
            lappend notes "own points $name [join $values {, }]"
        }
    }
    if {[dict exists $spec stretch] && [dict get $spec stretch] eq "true"} {
        lappend notes "stretch row"
    }
    return [join $notes "; "]
}

# Read the row lines that signoff sim prints into a dict of row name to
# {status met|missed|none value TEXT netlist TEXT detail TEXT}
proc ::crossings::parse_output {text} {
    variable number
    set rows [dict create]
    foreach line [split $text \n] {
        if {![string match "row *" $line]} {
            continue
        }
        if {[regexp {^row (\S+), (met|missed)(?: on ([^:]+))?: (\S+)(?: .*)?$} $line -> name status netlist value]} {
            if {![regexp $number $value]} {
                error "row $name: value '$value' is not a number"
            }
            set result [dict create status $status value $value netlist $netlist detail ""]
        } elseif {[regexp {^row (\S+), not measured: (.*)$} $line -> name detail]} {
            set result [dict create status none value "" netlist "" detail $detail]
        } else {
            error "cannot read '$line'"
        }
        if {[dict exists $rows $name]} {
            error "row $name printed twice"
        }
        dict set rows $name $result
    }
    return $rows
}

# Table rows of one run, and whether every expected row had a value. The
# status is signoff's own, and a row without a line is one with no value.
proc ::crossings::judge {expected output status} {
    set readable 1
    if {[catch {parse_output $output} parsed]} {
        set problem $parsed
        set parsed [dict create]
        set readable 0
    } elseif {$status ni {0 1}} {
        set lines [lsearch -all -inline -not -regexp [split $output \n] {^\s*$}]
        set problem "signoff sim exited with $status"
        if {[llength $lines] > 0} {
            append problem ": [string trim [lindex $lines end]]"
        }
        set readable 0
    } else {
        set problem "signoff printed no line for this row"
    }
    if {[llength $expected] == 0} {
        set readable 0
        set problem "no row of the configuration holds a figure of this bench"
    }

    set result {}
    set names {}
    foreach spec $expected {
        set name [dict get $spec name]
        lappend names $name
        set row [dict create row $name figure [dict get $spec figure] \
            unit [expr {[dict exists $spec unit] ? [dict get $spec unit] : ""}] \
            limit [limit_text $spec] note [row_note $spec]]
        if {[dict exists $parsed $name]} {
            set row [dict merge $row [dict get $parsed $name]]
        } else {
            set row [dict merge $row [dict create status none value "" netlist "" detail $problem]]
        }
        if {[dict get $row status] eq "none"} {
            set readable 0
        }
        lappend result $row
    }

    # Keep rows that signoff printed but the configuration does not give this bench
    dict for {name parsed_row} $parsed {
        if {$name ni $names} {
            lappend result [dict merge [dict create row $name figure "" unit "" limit "" \
                note "not a row of this bench in the configuration"] $parsed_row]
        }
    }
    if {[llength $result] == 0} {
        lappend result [dict create row "" figure "" unit "" limit "" note "" \
            status none value "" netlist "" detail $problem]
    }
    return [list $result $readable]
}

# Escape a table cell
proc ::crossings::cell {text} {
    set text [string map [list | \\| \n " "] $text]
    if {[string length $text] > 240} {
        set text "[string range $text 0 236]..."
    }
    return $text
}

proc ::crossings::status_text {row} {
    switch -- [dict get $row status] {
        met - missed {
            return [dict get $row status]
        }
        none {
            return "no value"
        }
    }
    error "unknown status [dict get $row status]"
}

# Configuration with the locked corners and one crossing
proc ::crossings::write_config {path include crossing} {
    lassign $crossing name process vdd temp passives
    set channel [open $path w]
    puts $channel "# Written by benches/crossings.tcl for make crossings, one crossing beside the configuration's corners"
    puts $channel "include = \"$include\""
    puts $channel ""
    puts $channel "\[\[corner\]\]"
    puts $channel "name = \"$name\""
    puts $channel "process = \"$process\""
    puts $channel "vdd = $vdd"
    puts $channel "temp = $temp"
    puts $channel "res = \"$passives\""
    puts $channel "cap = \"$passives\""
    close $channel
}

# Runs of one bench at one crossing, as {at} settings of signoff sim
proc ::crossings::points {bench crossing} {
    variable common_mode_benches
    variable common_modes
    variable nominal_common_mode
    # Run start-up at the crossing's own temperature in place of its row's two
    if {$bench eq "startup"} {
        return [list "temp=[lindex $crossing 3]"]
    }
    if {$bench in $common_mode_benches} {
        return [lmap vcm $common_modes {string cat vcm= $vcm}]
    }
    return [list "vcm=$nominal_common_mode"]
}

# Configuration files and the netlists and layouts that its cells name
proc ::crossings::input_files {records root} {
    set files {}
    foreach record $records {
        lappend files [dict get $record file]
    }
    foreach cell [tables $records cell] {
        foreach key {schematic layout extracted netlist} {
            if {[dict exists $cell $key]} {
                lappend files {*}[glob -nocomplain -directory $root [dict get $cell $key]]
            }
        }
    }
    return [lsort -unique [lmap path $files {relative $path $root}]]
}

proc ::crossings::relative {path root} {
    set full [file normalize $path]
    set prefix [file normalize $root]/
    if {[string first $prefix $full] == 0} {
        return [string range $full [string length $prefix] end]
    }
    return $path
}

# Netlists named by the closing line of signoff sim, or "" if it printed none
proc ::crossings::closing_netlists {output} {
    if {[regexp -line {^Not a sign-off\. (.+); runs in \S+$} $output -> netlists]} {
        return $netlists
    }
    return ""
}

# Time and size of every file under the paths
proc ::crossings::snapshot {paths} {
    set found [dict create]
    set waiting $paths
    while {[llength $waiting] > 0} {
        set path [lindex $waiting 0]
        set waiting [lrange $waiting 1 end]
        if {[file isdirectory $path]} {
            lappend waiting {*}[lsort [glob -nocomplain -directory $path *]]
        } elseif {[file isfile $path]} {
            dict set found $path [list [file mtime $path] [file size $path]]
        }
    }
    return $found
}

# Files written, added or removed between two snapshots
proc ::crossings::changed_between {before after} {
    set changed {}
    dict for {path stamp} $after {
        if {![dict exists $before $path] || [dict get $before $path] ne $stamp} {
            lappend changed $path
        }
    }
    dict for {path stamp} $before {
        if {![dict exists $after $path]} {
            lappend changed $path
        }
    }
    return [lsort $changed]
}

proc ::crossings::duration {seconds} {
    if {$seconds < 60} {
        return "$seconds s"
    }
    return "[expr {$seconds / 60}] min [expr {$seconds % 60}] s"
}

# Write the generated table
proc ::crossings::write_table {path settings crossings results} {
    set channel [open $path w]
    puts $channel "Generated by `make crossings` (benches/crossings.tcl) from [dict get $settings config]. Edit the script, not this file."
    puts $channel ""
    puts $channel "# Corner crossings"
    puts $channel ""
    puts $channel "Each bench of [dict get $settings config] is run once at the crossings of the specification's ranges that the signed-off corners do not reach. Every figure was simulated by `signoff sim` in this run and is held to the limit of its row in the configuration. The run table gives the netlists as signoff's closing line names them, and any block that it does not call a schematic was simulated from its extracted layout. The status is the one that signoff printed, and a row that printed no value says so. These runs are outside CI."
    puts $channel ""
    puts $channel "| Bench | Runs at each crossing | Rows left out |"
    puts $channel "|---|---|---|"
    foreach bench [dict get $settings benches] {
        set left_out [join [dict get $settings left_outs $bench] {, }]
        puts $channel "| $bench | [join [points $bench {name process vdd T passives}] {, }] | $left_out |"
    }
    puts $channel ""
    puts $channel "startup runs at the crossing's own temperature (T) in place of its row's two. spread31 is a command bench whose deck sets its own common mode, so it runs at the nominal one alone. Rows that sample mismatch are left out (signoff sim --samples 0) where their bench also has corner rows, because they are stated about the typical corner and would cost a run for each sample. A bench whose rows all sample mismatch keeps its samples. Rows that the configuration states at fewer corners or at their own points are still judged here, and the note column says so."
    puts $channel ""

    puts $channel "## Crossings"
    puts $channel ""
    puts $channel "| Crossing | Process | Supply (V) | Temperature (C) | Resistors and capacitors |"
    puts $channel "|---|---|---|---|---|"
    foreach crossing $crossings {
        lassign $crossing name process vdd temp passives
        puts $channel "| $name | $process | $vdd | $temp | $passives |"
    }
    puts $channel ""

    # Count rows by status
    set counts [dict create met 0 missed 0 none 0]
    foreach row $results {
        dict incr counts [dict get $row status]
    }
    puts $channel "## Run"
    puts $channel ""
    puts $channel "| Item | Value |"
    puts $channel "|---|---|"
    puts $channel "| Revision | [cell [dict get $settings revision]] |"
    puts $channel "| Benches | [join [dict get $settings benches] {, }] |"
    puts $channel "| Runs | [dict get $settings runs] of signoff sim, [dict get $settings jobs] at once, one ngspice thread each |"
    puts $channel "| Unread runs | [dict get $settings unread] |"
    dict for {netlists count} [dict get $settings netlists] {
        puts $channel "| Netlists of $count runs | [cell $netlists] |"
    }
    set changed [dict get $settings changed]
    if {[llength $changed] == 0} {
        puts $channel "| Sources during the run | unchanged |"
    } else {
        puts $channel "| Sources during the run | [cell "changed, so the rows may mix two versions: [join $changed {, }]"] |"
    }
    puts $channel "| Time | [duration [dict get $settings seconds]] |"
    puts $channel "| Rows | [dict get $counts met] met, [dict get $counts missed] missed, [dict get $counts none] with no value |"
    puts $channel ""

    set header "| Crossing | At | Bench | Row | Figure | Value | Unit | Limit | Status | Note |"
    set rule "|---|---|---|---|---|---|---|---|---|---|"
    set lines {}
    set misses {}
    foreach row $results {
        set note [dict get $row note]
        if {[dict get $row detail] ne ""} {
            set note [string trim "$note; [dict get $row detail]" "; "]
        }
        set line "| [dict get $row crossing] | [dict get $row at] | [dict get $row bench] | [dict get $row row] | [dict get $row figure] | [dict get $row value] | [dict get $row unit] | [dict get $row limit] | [status_text $row] | [cell $note] |"
        lappend lines $line
        if {[dict get $row status] ne "met"} {
            lappend misses $line
        }
    }

    puts $channel "## Missed and without a value"
    puts $channel ""
    if {[llength $misses] == 0} {
        puts $channel "Every row met its limit."
    } else {
        puts $channel $header
        puts $channel $rule
        puts $channel [join $misses \n]
    }
    puts $channel ""
    puts $channel "## Every row"
    puts $channel ""
    puts $channel $header
    puts $channel $rule
    puts $channel [join $lines \n]
    close $channel
}

# Start the next waiting run, if any
proc ::crossings::start_next {} {
    variable state
    if {[llength $state(waiting)] == 0} {
        return
    }
    set job [lindex $state(waiting) 0]
    set state(waiting) [lrange $state(waiting) 1 end]
    lassign $job crossing bench at config out options
    file mkdir [file dirname $out]
    set command [list {*}$state(signoff) sim $config $bench --corner $crossing --at $at -j 1 --out $out {*}$options]
    set channel [open |[list {*}$command 2>@1] r]
    fconfigure $channel -blocking 0
    incr state(started)
    set state(output,$channel) ""
    set state(job,$channel) $job
    set state(start,$channel) [clock seconds]
    puts "crossings: \[$state(started)/$state(total)\] $bench at $crossing $at started"
    fileevent $channel readable [list ::crossings::collect $channel]
}

# Gather a run's output, and judge it when it ends
proc ::crossings::collect {channel} {
    variable state
    append state(output,$channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } else {
            set status "error: $message"
        }
    }
    lassign $state(job,$channel) crossing bench at config out options expected
    set output $state(output,$channel)
    set seconds [expr {[clock seconds] - $state(start,$channel)}]
    unset state(output,$channel) state(job,$channel) state(start,$channel)

    # Keep the output beside the run folder
    set log [open $out.log w]
    puts -nonewline $log $output
    close $log

    # Judge the run, and keep a row that says so if judging fails
    if {[catch {judge $expected $output $status} judged]} {
        set judged [list [list [dict create row "" figure "" unit "" limit "" note "" \
            status none value "" netlist "" detail "not judged: $judged"]] 0]
    }
    lassign $judged rows readable
    set counts [dict create met 0 missed 0 none 0]
    foreach row $rows {
        dict incr counts [dict get $row status]
        lappend state(results) [dict merge [dict create crossing $crossing at $at bench $bench] $row]
    }
    set netlists [closing_netlists $output]
    if {$netlists eq ""} {
        set netlists "no closing line"
    }
    dict incr state(netlists) $netlists
    if {!$readable} {
        incr state(unread)
    }
    incr state(done)
    puts "crossings: \[$state(done)/$state(total)\] $bench at $crossing $at done in $seconds s: [dict get $counts met] met, [dict get $counts missed] missed, [dict get $counts none] with no value[expr {$readable ? "" : ", not read in full, see $out.log"}]"

    start_next
    if {$state(done) == $state(total)} {
        set state(finished) 1
    }
}

# Order results by crossing, bench and point as planned
proc ::crossings::sort_results {results crossings benches} {
    set names [lmap crossing $crossings {lindex $crossing 0}]
    return [lsort -command [list ::crossings::compare $names $benches] $results]
}

proc ::crossings::compare {names benches first second} {
    foreach {key order} [list crossing $names bench $benches] {
        set difference [expr {[lsearch -exact $order [dict get $first $key]] - [lsearch -exact $order [dict get $second $key]]}]
        if {$difference != 0} {
            return $difference
        }
    }
    return [string compare [dict get $first at] [dict get $second at]]
}

proc ::crossings::main {arguments} {
    variable crossings
    variable slow_benches
    variable state

    # Read the options
    set options [dict create -jobs 4 -config signoff/gainstep.toml -table doc/crossings.md \
        -build build/crossings -signoff signoff -benches "" -crossings "" -watch cells,benches]
    if {[llength $arguments] % 2 != 0} {
        error "usage: tclsh benches/crossings.tcl ?-jobs N? ?-benches a,b? ?-crossings a,b? ?-config F? ?-table F? ?-build D? ?-signoff CMD? ?-watch a,b?"
    }
    foreach {name value} $arguments {
        if {![dict exists $options $name]} {
            error "unknown option $name"
        }
        dict set options $name $value
    }
    set jobs [dict get $options -jobs]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "-jobs must be a positive count, not '$jobs'"
    }
    set root [pwd]
    set config [dict get $options -config]

    # Read benches and rows from the configuration
    set records [read_config $config $root]
    set specs [tables $records spec]
    set benches [lmap bench [tables $records bench] {dict get $bench name}]
    if {[dict get $options -benches] ne ""} {
        set chosen [split [dict get $options -benches] ,]
        foreach bench $chosen {
            if {$bench ni $benches} {
                error "bench $bench is not in $config"
            }
        }
        set benches $chosen
    }
    set chosen_crossings $crossings
    if {[dict get $options -crossings] ne ""} {
        set names [lmap crossing $crossings {lindex $crossing 0}]
        set chosen_crossings {}
        foreach name [split [dict get $options -crossings] ,] {
            set index [lsearch -exact $names $name]
            if {$index < 0} {
                error "no crossing $name"
            }
            lappend chosen_crossings [lindex $crossings $index]
        }
    }

    # Write one configuration for each crossing, and plan the runs
    set build [dict get $options -build]
    file delete -force [file join $build config] [file join $build run]
    file mkdir [file join $build config]
    set waiting {}
    set left_outs [dict create]
    foreach crossing $chosen_crossings {
        set name [lindex $crossing 0]
        set crossing_config [file join $build config $name.toml]
        write_config $crossing_config $config $crossing
        foreach bench $benches {
            lassign [bench_plan $specs $bench] expected bench_options left_out
            foreach row $expected {
                limit_text $row
            }
            dict set left_outs $bench $left_out
            foreach at [points $bench $crossing] {
                set out [file join $build run $name [string map {= _} "${bench}_$at"]]
                lappend waiting [list $name $bench $at $crossing_config $out $bench_options $expected]
            }
        }
    }

    # Start the long benches first
    set first {}
    set rest {}
    foreach job $waiting {
        if {[lindex $job 1] in $slow_benches} {
            lappend first $job
        } else {
            lappend rest $job
        }
    }
    set waiting [lsort -command [list ::crossings::slow_first $slow_benches] $first]
    lappend waiting {*}$rest

    # Note the revision that is simulated
    if {[catch {exec git rev-parse --short HEAD} revision]} {
        set revision "not a git checkout"
    } elseif {![catch {exec git status --porcelain --untracked-files=no -- cells benches signoff} changes] && $changes ne ""} {
        append revision ", with uncommitted changes to tracked files in cells, benches or signoff"
    }

    # Run them, a few at once
    array set state [list waiting $waiting total [llength $waiting] started 0 done 0 \
        unread 0 results {} netlists {} signoff [dict get $options -signoff] finished 0]
    puts "crossings: [llength $waiting] runs of [llength $benches] benches at [llength $chosen_crossings] crossings, $jobs at once"
    set watched [concat [split [dict get $options -watch] ,] [input_files $records $root]]
    set sources [snapshot $watched]
    set began [clock seconds]
    for {set slot 0} {$slot < $jobs} {incr slot} {
        start_next
    }
    # Stop waiting if an event handler fails, so the runner never hangs
    interp bgerror {} [list apply {{message options} {
        set ::crossings::state(error) $message
        set ::crossings::state(finished) 1
    }}]
    if {$state(total) > 0} {
        vwait ::crossings::state(finished)
    }
    if {[info exists state(error)]} {
        error "runner failed: $state(error)"
    }
    set seconds [expr {[clock seconds] - $began}]

    # Note sources that were edited while the runs went on
    set changed [lmap path [changed_between $sources [snapshot $watched]] {relative $path $root}]
    if {[llength $changed] > 0} {
        puts "crossings: changed during the run: [join $changed {, }]"
    }

    # Write the table, failures included
    set settings [dict create config $config revision $revision benches $benches left_outs $left_outs \
        runs $state(total) jobs $jobs unread $state(unread) seconds $seconds changed $changed \
        netlists $state(netlists)]
    set results [sort_results $state(results) $chosen_crossings $benches]
    write_table [dict get $options -table] $settings $chosen_crossings $results
    puts "crossings: wrote [dict get $options -table] in [duration $seconds], $state(unread) of $state(total) runs not read in full"
    return [expr {$state(unread) + [llength $changed]}]
}

proc ::crossings::slow_first {order first second} {
    return [expr {[lsearch -exact $order [lindex $first 1]] - [lsearch -exact $order [lindex $second 1]]}]
}

if {[info script] eq $::argv0} {
    if {[catch {::crossings::main $argv} unread]} {
        puts stderr "crossings: $unread"
        exit 2
    }
    exit [expr {$unread > 0}]
}
