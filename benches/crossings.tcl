# Benches at the corner crossings

package require csv

namespace eval ::crossings {
    variable number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}

    # Crossings of the specification's ranges that the signed-off corners miss:
    # name, process, supply, temperature, resistors and capacitors
    variable crossings {
        {ss_cold_1v62_low  ss 1.62 -40 low}
        {ss_hot_1v62_low   ss 1.62 125 low}
        {ff_hot_1v62_high  ff 1.62 125 high}
        {ff_hot_1v62_low   ff 1.62 125 low}
        {ff_cold_1v98_high ff 1.98 -40 high}
        {ff_hot_1v98_high  ff 1.98 125 high}
        {ff_hot_1v98_low   ff 1.98 125 low}
    }

    # Leaf cells, the drawn ones from their extracted layouts
    variable cells {
        bias        {schematic cells/bias.spice}
        ladder      {schematic cells/ladder.spice layout build/layout/ladder.gds parasitics c
                     extracted build/extracted/ladder_merged.spice}
        stage1      {schematic cells/stage1.spice layout build/layout/stage1.gds parasitics c
                     extracted build/extracted/stage1_merged.spice}
        stage2      {schematic cells/stage2.spice layout build/layout/stage2.gds parasitics c
                     extracted build/extracted/stage2_merged.spice}
        buffer      {schematic cells/buffer.spice layout build/layout/buffer.gds parasitics c
                     extracted build/extracted/buffer_merged.spice}
        testmode    {schematic cells/testmode.spice}
        offset_loop {schematic cells/offset_loop.spice}
    }

    # Benches, their entries and the locked rows that each one feeds
    variable benches {
        chain    {rows {function_typical function span step_min step_max monotonic}
                  deck benches/chain.sp post {tclsh benches/post/chain.tcl}}
        ac31     {rows bandwidth deck benches/ac31.sp}
        hd3      {rows hd3 deck benches/hd3.sp post {tclsh benches/post/hd3.tcl}}
        spread31 {rows gain31_spread command {tclsh benches/spread31.tcl}
                  cell {bias ladder stage1 stage2 buffer testmode offset_loop}}
        noise31  {rows noise deck benches/noise31.sp}
        power    {rows power deck benches/power.sp}
        testmode {rows testmode deck benches/testmode.sp post {tclsh benches/post/testmode.tcl}}
        offset   {rows offset deck benches/offset.sp}
        startup  {rows startup deck benches/startup.sp post {tclsh benches/post/startup.tcl}}
        loop     {rows stability deck benches/loop.sp post {tclsh benches/post/loop.tcl}}
        hd3_codes {rows hd3_codes project 1 deck benches/hd3_codes.sp post {tclsh benches/post/hd3_codes.tcl}}
        bw_codes {rows {bw_codes peaking_codes} project 1 deck benches/bw_codes.sp}
        powerdown {rows {pd_current wake wake_offset} project 1 deck benches/powerdown.sp
                   post {tclsh benches/post/powerdown.tcl} as_printed pd_current}
        pd_hold  {rows pd_hold project 1 deck benches/pd_hold.sp post {tclsh benches/post/pd_hold.tcl}}
    }

    # The project's own rows of benches marked project are copied from here
    variable project_config [file join [file dirname [file dirname [file normalize [info script]]]] signoff gainstep.toml]

    # Benches whose figures move with the input common mode, run again at
    # both ends of its range
    variable common_mode_benches {ac31 hd3 noise31 testmode hd3_codes}
    variable common_modes {1.0 1.2}
    variable nominal_common_mode 1.1
}

proc ::crossings::toml_string {text} {
    return "\"[string map {\\ \\\\ \" \\\"} $text]\""
}

# Lines of the named [[spec]] tables of a configuration, in its own order
proc ::crossings::project_specs {path rows} {
    if {![file readable $path]} {
        error "no configuration $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    # Split into tables at each header, and keep the spec tables asked for
    set tables {}
    set current {}
    foreach line $lines {
        if {[string match {\[*} $line]} {
            lappend tables $current
            set current {}
        }
        if {[string match "#*" $line]} {
            continue
        }
        lappend current $line
    }
    lappend tables $current
    set found [dict create]
    foreach table $tables {
        if {[lindex $table 0] ne "\[\[spec\]\]"} {
            continue
        }
        set name [lsearch -inline -regexp $table {^name = "[^"]*"$}]
        regexp {^name = "([^"]*)"$} $name -> name
        if {$name in $rows} {
            dict set found $name [string trimright [join $table \n]]
        }
    }
    foreach row $rows {
        if {![dict exists $found $row]} {
            error "$path has no spec $row"
        }
    }
    return [lmap row $rows {dict get $found $row}]
}

# Configuration of one crossing beside the locked corners
proc ::crossings::write_config {path crossing names} {
    variable cells
    variable benches
    variable project_config
    lassign $crossing name process vdd temp passives
    set lines [list "# One corner crossing beside the locked corners, for make crossings" \
        "include = \"signoff/gainstep.limits.toml\"" "" \
        "\[\[corner\]\]" "name = [toml_string $name]" "process = [toml_string $process]" \
        "vdd = $vdd" "temp = $temp" "res = [toml_string $passives]" "cap = [toml_string $passives]"]
    dict for {cell keys} $cells {
        lappend lines "" "\[\[cell\]\]" "name = [toml_string $cell]"
        dict for {key value} $keys {
            lappend lines "$key = [toml_string $value]"
        }
    }
    foreach bench $names {
        lappend lines "" "\[\[bench\]\]" "name = [toml_string $bench]"
        dict for {key value} [dict get $benches $bench] {
            if {$key in {cell as_printed}} {
                lappend lines "$key = \[[join [lmap one $value {toml_string $one}] {, }]\]"
            } elseif {$key ni {rows project}} {
                lappend lines "$key = [toml_string $value]"
            }
        }
    }
    foreach bench $names {
        if {[dict exists $benches $bench project]} {
            # Drop a row's own corners, which the crossing replaces
            foreach table [project_specs $project_config [dict get $benches $bench rows]] {
                set kept [lmap line [split $table \n] {
                    expr {[regexp {^(corners|reason) = } $line] ? [continue] : $line}
                }]
                lappend lines "" [join $kept \n]
            }
        }
    }
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Runs at one crossing as pairs of a point and its benches
proc ::crossings::groups {crossing names} {
    variable common_mode_benches
    variable common_modes
    variable nominal_common_mode
    set groups {}
    set nominal [lsearch -all -inline -exact -not $names startup]
    if {[llength $nominal] > 0} {
        lappend groups vcm=$nominal_common_mode $nominal
    }
    set moved [lmap bench $names {expr {$bench in $common_mode_benches ? $bench : [continue]}}]
    if {[llength $moved] > 0} {
        foreach vcm $common_modes {
            lappend groups vcm=$vcm $moved
        }
    }

    # Run start-up at the crossing's own temperature in place of its row's two
    if {"startup" in $names} {
        lappend groups temp=[lindex $crossing 3] startup
    }
    return $groups
}

# Rows of values.csv as dicts of row, where, value, unit and netlist
proc ::crossings::read_values {path} {
    variable number
    if {![file readable $path]} {
        error "no values file $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: header is '[lindex $lines 0]'"
    }
    set values {}
    foreach line [lrange $lines 1 end] {
        set fields [::csv::split $line]
        if {[llength $fields] != 5} {
            error "$path: line '$line' has [llength $fields] fields"
        }
        lassign $fields row where value unit netlist
        if {![regexp $number $value]} {
            error "$path: $row has '$value', not a number"
        }
        lappend values [dict create row $row where $where value $value unit $unit netlist $netlist]
    }
    return $values
}

# Status, limit and text of every row line that signoff printed
proc ::crossings::read_rows {output} {
    set rows [dict create]
    foreach line [split $output \n] {
        if {![string match "row *" $line]} {
            continue
        }
        if {![regexp {^row (\S+), (met|missed|not measured)(?: on the schematic)?: (.*)$} $line -> name status text]} {
            error "cannot read '$line'"
        }
        set limit ""
        if {$status ne "not measured" && ![regexp {\(([^()]+)\) at } $text -> limit]} {
            error "no limit in '$line'"
        }
        if {[dict exists $rows $name]} {
            error "row $name printed twice"
        }
        dict set rows $name [dict create status $status limit $limit text $text]
    }
    return $rows
}

# Table rows of one run, and whether every row had its value
proc ::crossings::judge {crossing point names output status values_path} {
    variable benches
    set problem ""
    if {$status ni {0 1}} {
        set lines [lsearch -all -inline -not -regexp [split $output \n] {^\s*$}]
        set problem "signoff sim exited with $status[expr {[llength $lines] ? ": [string trim [lindex $lines end]]" : ""}]"
    }
    if {[catch {read_rows $output} printed]} {
        set problem $printed
        set printed [dict create]
    }
    if {[catch {read_values $values_path} values]} {
        set problem [string trim "$problem; $values" "; "]
        set values {}
    }

    set results {}
    set readable [expr {$problem eq ""}]
    set expected {}
    foreach bench $names {
        foreach row [dict get $benches $bench rows] {
            lappend expected $row
            set found [lmap entry $values {expr {[dict get $entry row] eq $row ? $entry : [continue]}}]
            set result [dict create crossing $crossing at $point bench $bench row $row \
                value "" unit "" limit "" status none detail ""]
            if {[dict exists $printed $row]} {
                set line [dict get $printed $row]
                dict set result limit [dict get $line limit]
                if {[dict get $line status] eq "not measured"} {
                    dict set result detail [dict get $line text]
                } elseif {$problem ne ""} {
                    dict set result detail $problem
                } elseif {[llength $found] != 1} {
                    dict set result detail "values.csv holds [llength $found] values of this row"
                } else {
                    set entry [lindex $found 0]
                    set where [dict get $entry where]
                    if {[string first "$crossing " $where] == 0} {
                        set where [string range $where [string length "$crossing "] end]
                    }
                    dict set result at $where
                    dict set result value [dict get $entry value]
                    dict set result unit [dict get $entry unit]
                    dict set result status [dict get $line status]
                }
            } else {
                dict set result detail [expr {$problem eq "" ? "signoff printed no line for this row" : $problem}]
            }
            if {[dict get $result status] eq "none"} {
                set readable 0
            }
            lappend results $result
        }
    }

    # Keep a row that no bench here feeds, so that nothing printed is lost
    foreach row [lsort -unique [concat [dict keys $printed] [lmap entry $values {dict get $entry row}]]] {
        if {$row ni $expected} {
            lappend results [dict create crossing $crossing at $point bench "" row $row value "" unit "" \
                limit "" status none detail "not a row of the benches run here"]
        }
    }
    return [list $results $readable]
}

# Netlists named by the closing line of signoff sim
proc ::crossings::closing_netlists {output} {
    if {[regexp -line {^Not a sign-off\. (.+); runs in \S+$} $output -> netlists]} {
        return $netlists
    }
    return "no closing line"
}

# Time and size of every file under the paths
proc ::crossings::snapshot {paths} {
    set found [dict create]
    while {[llength $paths] > 0} {
        set paths [lassign $paths path]
        if {[file isdirectory $path]} {
            lappend paths {*}[lsort [glob -nocomplain -directory $path *]]
        } elseif {[file isfile $path]} {
            dict set found $path [list [file mtime $path] [file size $path]]
        }
    }
    return $found
}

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

proc ::crossings::cell {text} {
    return [string map [list | \\| \n " "] $text]
}

proc ::crossings::status_text {status} {
    return [expr {$status eq "none" ? "no value" : $status}]
}

# Write the generated table
proc ::crossings::write_table {path settings crossings results} {
    variable benches
    set names [dict get $settings benches]
    set lines [list "Generated by `make crossings` (benches/crossings.tcl). Edit the script, not this file." "" \
        "# Corner crossings" "" \
        "Each bench is run once at the crossings of the specification's ranges that the signed-off corners do not reach. Every figure was simulated by `signoff sim` in this run, read from its values.csv, and held to the locked limit of its row (signoff/gainstep.limits.toml), and the status is the one that signoff printed. A row that gave no value says why. These runs are outside CI." "" \
        "| Bench | Rows | Runs at each crossing |" "|---|---|---|"]
    # List the points of each bench, with T for the crossing's temperature
    foreach bench $names {
        set points [lsort [dict keys [dict filter [groups {name ss 1.8 T typ} $names] script {point group} {expr {$bench in $group}}]]]
        lappend lines "| $bench | [join [dict get $benches $bench rows] {, }] | [join $points {, }] |"
    }
    lappend lines "" "`signoff sim --corner` and `--at` replace the corners and points of a row, so function_typical and power, which are stated at tt alone, are judged at every crossing too, and startup runs at the crossing's own temperature (T) in place of its row's two. spread31 is a command bench whose deck sets its own common mode, so it runs at the nominal one alone. offset keeps its 30 mismatch samples. Of the project's own rows (signoff/gainstep.toml) only those of hd3_codes, bw_codes, powerdown and pd_hold are run here, copied from that configuration with their limits. pd_hold, which that configuration judges at ss_hot and ss_hot_low alone, is judged at every crossing too." ""

    lappend lines "## Crossings" "" "| Crossing | Process | Supply (V) | Temperature (C) | Resistors and capacitors |" "|---|---|---|---|---|"
    foreach crossing $crossings {
        lassign $crossing name process vdd temp passives
        lappend lines "| $name | $process | $vdd | $temp | $passives |"
    }

    # Count rows by status
    set counts [dict create met 0 missed 0 none 0]
    foreach row $results {
        dict incr counts [dict get $row status]
    }
    lappend lines "" "## Run" "" "| Item | Value |" "|---|---|" \
        "| Revision | [cell [dict get $settings revision]] |" \
        "| Runs | [dict get $settings runs] of signoff sim, -j [dict get $settings jobs], one ngspice thread each |" \
        "| Unread runs | [dict get $settings unread] |"
    dict for {netlists count} [dict get $settings netlists] {
        lappend lines "| Netlists of $count runs | [cell $netlists] |"
    }
    set changed [dict get $settings changed]
    if {[llength $changed] == 0} {
        lappend lines "| Sources during the run | unchanged |"
    } else {
        lappend lines "| Sources during the run | [cell "changed, so the rows may mix two versions: [join $changed {, }]"] |"
    }
    dict for {name seconds} [dict get $settings times] {
        lappend lines "| Time at $name | [duration $seconds] |"
    }
    lappend lines "| Rows | [dict get $counts met] met, [dict get $counts missed] missed, [dict get $counts none] with no value |"

    # List every row, and the ones not met apart
    set header [list "| Crossing | At | Bench | Row | Value | Unit | Limit | Status | Note |" "|---|---|---|---|---|---|---|---|---|"]
    set every {}
    set misses {}
    foreach row $results {
        set line "| [join [lmap key {crossing at bench row value unit limit} {cell [dict get $row $key]}] { | }] | [status_text [dict get $row status]] | [cell [dict get $row detail]] |"
        lappend every $line
        if {[dict get $row status] ne "met"} {
            lappend misses $line
        }
    }
    lappend lines "" "## Missed and without a value" ""
    if {[llength $misses] == 0} {
        lappend lines "Every row met its limit."
    } else {
        lappend lines {*}$header {*}$misses
    }
    lappend lines "" "## Every row" "" {*}$header {*}$every

    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Rows of a crossing in the order of the benches, then of their points
proc ::crossings::sort_rows {rows names} {
    set keyed [lmap row $rows {
        set index [lsearch -exact $names [dict get $row bench]]
        list [expr {$index < 0 ? [llength $names] : $index}] [dict get $row at] $row
    }]
    return [lmap item [lsort -integer -index 0 [lsort -index 1 $keyed]] {lindex $item 2}]
}

proc ::crossings::pick {chosen known what} {
    if {$chosen eq ""} {
        return $known
    }
    foreach name [split $chosen ,] {
        if {$name ni $known} {
            error "no $what $name"
        }
    }
    return [split $chosen ,]
}

proc ::crossings::main {arguments} {
    variable crossings
    variable benches

    # Read the options
    set options [dict create -jobs 4 -table doc/crossings.md -build build/crossings -signoff signoff \
        -benches "" -crossings "" -watch cells,benches,signoff/gainstep.limits.toml,build/extracted]
    if {[llength $arguments] % 2 != 0} {
        error "usage: tclsh benches/crossings.tcl ?-jobs N? ?-benches a,b? ?-crossings a,b? ?-table F? ?-build D? ?-signoff CMD? ?-watch a,b?"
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
    set names [pick [dict get $options -benches] [dict keys $benches] bench]
    set chosen [pick [dict get $options -crossings] [lmap crossing $crossings {lindex $crossing 0}] crossing]
    set chosen [lmap crossing $crossings {expr {[lindex $crossing 0] in $chosen ? $crossing : [continue]}}]
    set build [dict get $options -build]
    file delete -force $build

    # Note the revision that is simulated
    if {[catch {exec git rev-parse --short HEAD} revision]} {
        set revision "not a git checkout"
    } elseif {![catch {exec git status --porcelain --untracked-files=no -- cells benches signoff} changes] && $changes ne ""} {
        append revision ", with uncommitted changes to tracked files in cells, benches or signoff"
    }
    set watched [split [dict get $options -watch] ,]
    set sources [snapshot $watched]

    # Run each crossing, one point at a time
    set results {}
    set runs 0
    set unread 0
    set netlists [dict create]
    set times [dict create]
    foreach crossing $chosen {
        set name [lindex $crossing 0]
        set config [file join $build $name.toml]
        write_config $config $crossing $names
        set began [clock seconds]
        set found {}
        foreach {point group} [groups $crossing $names] {
            set out [file join $build run $name [string map {= _} $point]]
            file mkdir [file dirname $out]
            set command [list {*}[dict get $options -signoff] sim $config {*}$group --corner $name --at $point -j $jobs --out $out]
            puts "crossings: $name $point, [join $group {, }]"
            set status 0
            if {[catch {exec {*}$command 2>@1} output details]} {
                set code [dict get $details -errorcode]
                set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "error: $output"}]
                regsub {\n?child process exited abnormally$} $output "" output
            }
            set channel [open $out.log w]
            puts -nonewline $channel $output
            close $channel

            lassign [judge $name $point $group $output $status [file join $out spec values.csv]] rows readable
            lappend found {*}$rows
            incr runs
            if {!$readable} {
                incr unread
            }
            dict incr netlists [closing_netlists $output]
            set counts [dict create met 0 missed 0 none 0]
            foreach row $rows {
                dict incr counts [dict get $row status]
            }
            puts "crossings: $name $point done, [dict get $counts met] met, [dict get $counts missed] missed, [dict get $counts none] with no value[expr {$readable ? "" : ", not read in full, see $out.log"}]"
        }
        dict set times $name [expr {[clock seconds] - $began}]
        lappend results {*}[sort_rows $found $names]
        puts "crossings: $name took [duration [dict get $times $name]]"
    }

    # Note sources that were edited while the runs went on
    set changed [changed_between $sources [snapshot $watched]]
    if {[llength $changed] > 0} {
        puts "crossings: changed during the run: [join $changed {, }]"
    }

    # Write the table, failures included
    set settings [dict create revision $revision benches $names runs $runs jobs $jobs unread $unread \
        netlists $netlists changed $changed times $times]
    write_table [dict get $options -table] $settings $chosen $results
    puts "crossings: wrote [dict get $options -table], $unread of $runs runs not read in full"
    return [expr {$unread + [llength $changed]}]
}

if {[info script] eq $::argv0} {
    if {[catch {::crossings::main $argv} unread]} {
        puts stderr "crossings: $unread"
        exit 2
    }
    exit [expr {$unread > 0}]
}
