# Datasheet plots from the last sign-off run

package require csv
package require json
package require sha256

set root [file dirname [file dirname [file normalize [info script]]]]
set number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}

# Corners in the order of the plots' keys
set corners {tt ss_cold ss_hot ff_cold ss_hot_low}

proc fail {message} {
    puts stderr "plots: $message"
    exit 1
}

proc read_text {path} {
    if {![file readable $path]} {
        error "no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Gains of the 32 codes from a chain log
proc chain_gains {text} {
    global number
    set gains {}
    foreach {- code gain} [regexp -all -inline -line {^code (\d+): gain (\S+) dB} $text] {
        if {$code != [llength $gains]} {
            error "code $code out of order"
        }
        if {![regexp $number $gain]} {
            error "code $code: gain '$gain' is not a number"
        }
        lappend gains $gain
    }
    if {[llength $gains] != 32} {
        error "[llength $gains] code gains, expected 32"
    }
    return $gains
}

# HD3 of each code from an hd3_codes log, as a dict of code and dBc
proc hd3_code_figures {text} {
    global number
    set figures [dict create]
    foreach line [split $text \n] {
        if {![string match "hd3_codes: code *" $line]} {
            continue
        }
        if {![regexp {^hd3_codes: code +(\d+) at .*, (\S+) dBc$} $line -> code value] || ![regexp $number $value]} {
            error "cannot read '$line'"
        }
        if {[dict exists $figures $code]} {
            error "code $code read twice"
        }
        dict set figures $code $value
    }
    if {![dict size $figures]} {
        error "no code figures in the log"
    }
    return $figures
}

# One figure printed as name = value in a log
proc figure {text name} {
    global number
    set found [regexp -all -inline -line "^$name = (\\S+)\\s*\$" $text]
    if {[llength $found] != 2} {
        error "expected one $name line, found [expr {[llength $found] / 2}]"
    }
    set value [lindex $found 1]
    if {![regexp $number $value]} {
        error "$name is '$value', not a number"
    }
    return $value
}

# Columns of a wrdata table with the expected header, as rows
proc table {text names} {
    global number
    set lines [split [string trim $text] \n]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne $names} {
        error "header is '$header', expected '$names'"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "row '$line' has [llength $fields] fields"
        }
        foreach field $fields {
            if {![regexp $number $field]} {
                error "row '$line' holds '$field', not a number"
            }
        }
        lappend rows $fields
    }
    if {[llength $rows] < 2} {
        error "fewer than two rows"
    }
    return $rows
}

# Rows of a markdown table after its header and rule
proc markdown_rows {text} {
    set rows {}
    set lines [split [string trim $text] \n]
    if {[llength $lines] < 3 || ![string match |---* [lindex $lines 1]]} {
        error "no markdown table"
    }
    foreach line [lrange $lines 2 end] {
        if {![regexp {^\|(.*)\|$} [string trim $line] -> inner]} {
            error "table line '$line' is not a row"
        }
        lappend rows [lmap cell [split $inner |] {string trim $cell}]
    }
    return $rows
}

# Row names and figures of values.csv, in their first order
proc csv_values {text} {
    set names {}
    set values {}
    set lines [split [string trim $text] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "values.csv header is '[lindex $lines 0]'"
    }
    foreach line [lrange $lines 1 end] {
        set fields [::csv::split $line]
        if {[llength $fields] != 5} {
            error "values.csv line '$line' has [llength $fields] fields"
        }
        lassign $fields name where value
        if {$name ni $names} {
            lappend names $name
        }
        dict lappend values $name [list $where $value]
    }
    return [list $names $values]
}

# Typical figure of a row: its one value at tt, if it has exactly one
proc typical {entries} {
    set found [lmap entry $entries {expr {[lindex $entry 0] eq "tt" ? [lindex $entry 1] : [continue]}}]
    return [expr {[llength $found] == 1 ? [lindex $found 0] : ""}]
}

# Round a figure to four significant digits
proc round4 {value} {
    if {$value eq ""} {
        return ""
    }
    return [format %.4g $value]
}

# Results table of the datasheet from the sign-off table and values
proc results_table {table values sources} {
    set rows [markdown_rows $table]
    lassign [csv_values $values] names figures
    if {[llength $rows] != [llength $names]} {
        error "[llength $rows] rows in table.md against [llength $names] rows in values.csv"
    }
    set lines [list "| Parameter | Limit | Min | Typ | Max | Unit | Where the worst is | Source |" "|---|---|---|---|---|---|---|---|"]
    foreach row $rows name $names {
        lassign $row about limit worst unit where least greatest status
        if {![dict exists $sources $name]} {
            error "no source for the row $name"
        }
        lappend lines "| $about | $limit | [round4 $least] | [round4 [typical [dict get $figures $name]]] | [round4 $greatest] | $unit | $where | [dict get $sources $name] |"
    }
    return [join $lines \n]
}

# Replace the generated part of a document between its markers
proc replace_between {text begin end insert} {
    set first [string first $begin $text]
    set last [string first $end $text]
    if {$first < 0 || $last < $first} {
        error "no '$begin' ... '$end' section"
    }
    return "[string range $text 0 [expr {$first + [string length $begin] - 1}]]\n$insert\n[string range $text $last end]"
}

# Parameters of a model card, in their order
proc card_parameters {text} {
    global number
    set parameters {}
    foreach {- name value} [regexp -all -inline -line {^\+ (\w+) = (\S+)\s*$} $text] {
        if {![regexp $number $value]} {
            error "model parameter $name is '$value', not a number"
        }
        dict set parameters $name $value
    }
    if {![dict size $parameters]} {
        error "no parameters in the model card"
    }
    return $parameters
}

# Table of the model parameters with a column per corner
proc parameter_table {cards} {
    set names {}
    dict for {corner parameters} $cards {
        if {$names eq {}} {
            set names [dict keys $parameters]
        } elseif {[dict keys $parameters] ne $names} {
            error "the model card of $corner has other parameters"
        }
    }
    set lines [list "| Parameter | [join [dict keys $cards] { | }] |" "|---[string repeat |--- [dict size $cards]]|"]
    foreach name $names {
        set cells {}
        dict for {corner parameters} $cards {
            lappend cells [format %.5g [dict get $parameters $name]]
        }
        lappend lines "| $name | [join $cells { | }] |"
    }
    return [join $lines \n]
}

# Files whose contents differ from those that a sign-off report lists as its inputs
proc changed_inputs {report root} {
    set inputs [dict get [::json::json2dict $report] inputs]
    if {![dict size $inputs]} {
        error "the sign-off report lists no inputs"
    }
    set changed {}
    dict for {path digest} $inputs {
        set file [file normalize [file join $root $path]]
        if {![file readable $file] || [::sha2::sha256 -hex -filename $file] ne $digest} {
            lappend changed $path
        }
    }
    return $changed
}

# Write rows to a data file for gnuplot
# Names of the cells that a configuration simulates from their own extraction
proc extracted_cells {config} {
    set names {}
    foreach block [lrange [split [string map [list {[[cell]]} \x01] $config] \x01] 1 end] {
        regexp {^[^\[]*} $block block
        if {[regexp -line {^name = "([^"]+)"} $block -> name] && [regexp -line {^extracted = } $block]} {
            lappend names $name
        }
    }
    return $names
}

proc write_data {path rows} {
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
}

# Draw one PNG with a line per data file
proc draw {png title xlabel ylabel series {extra {}}} {
    set lines [list \
        "set terminal pngcairo size 560,360 font 'sans,9'" \
        "set output '$png'" \
        "set title '$title'" \
        "set xlabel '$xlabel'" \
        "set ylabel '$ylabel'" \
        "set grid" \
        "set key outside right" "set termoption noenhanced" {*}$extra]
    set parts {}
    foreach {path using label style} $series {
        lappend parts "'$path' using $using with $style lw 1.5 title '$label'"
    }
    lappend lines "plot [join $parts {, }]"
    exec gnuplot << [join $lines \n] 2>@1
    puts "plots: wrote [file tail $png]"
}

if {[info script] eq $::argv0} {
    set spec [file join $root build signoff gainstep spec]
    set data [file join $root build plots]
    set out [file join $root doc plots]
    file mkdir $data $out

    if {[catch {
        # Gain and step error against code at every corner
        set gain_series {}
        set step_series {}
        foreach corner $corners {
            set gains [chain_gains [read_text [file join $spec chain $corner post.log]]]
            set rows {}
            set steps {}
            for {set code 0} {$code < 32} {incr code} {
                lappend rows [list $code [lindex $gains $code]]
                if {$code > 0} {
                    lappend steps [list $code [expr {[lindex $gains $code] - [lindex $gains $code-1] - 0.75}]]
                }
            }
            write_data [file join $data gain_$corner.txt] $rows
            write_data [file join $data step_$corner.txt] $steps
            lappend gain_series [file join $data gain_$corner.txt] 1:2 $corner linespoints
            lappend step_series [file join $data step_$corner.txt] 1:2 $corner linespoints
        }
        draw [file join $out gain_code.png] "Gain at 5 MHz against code" "Code" "Gain (dB)" $gain_series \
            {"set xrange [0:31]" "set pointsize 0.5"}
        draw [file join $out step_error.png] "Step error, step minus 0.75 dB" "Code (upper end of the step)" "Error (dB)" $step_series \
            {"set xrange [1:31]" "set pointsize 0.5"}

        # Frequency response and noise at code 31
        set response_series {}
        set noise_series {}
        foreach corner $corners {
            set rows [table [read_text [file join $spec ac31 $corner ac31_response.txt]] {frequency gain_db response_deg}]
            write_data [file join $data response_$corner.txt] $rows
            lappend response_series [file join $data response_$corner.txt] 1:2 $corner lines
            set rows [table [read_text [file join $spec noise31 $corner noise31_spectrum.txt]] {frequency input_nv}]
            write_data [file join $data noise_$corner.txt] $rows
            lappend noise_series [file join $data noise_$corner.txt] 1:2 $corner lines
        }
        draw [file join $out response31.png] "Frequency response at code 31" "Frequency (Hz)" "Gain (dB)" $response_series \
            {"set logscale x" "set format x '%.0s%c'" "set xrange [1e6:2e9]"}
        draw [file join $out noise31.png] "Input-referred noise at code 31" "Frequency (Hz)" "Noise (nV/rtHz)" $noise_series \
            {"set logscale x" "set format x '%.0s%c'" "set xrange [1e5:1e9]"}

        # Low-frequency response with the offset loop on, codes 3 and 31
        set loop_series {}
        foreach corner $corners {
            set rows [table [read_text [file join $spec oc_corner $corner oc_corner_response.txt]] {frequency code0_db code3_db code4_db code31_db}]
            write_data [file join $data loop_$corner.txt] $rows
            lappend loop_series [file join $data loop_$corner.txt] 1:5 "$corner, code 31" lines
        }
        foreach corner $corners {
            lappend loop_series [file join $data loop_$corner.txt] 1:3 "$corner, code 3" "lines dt 2"
        }
        draw [file join $out loop_response.png] "Low-frequency response, offset loop on" "Frequency (Hz)" "Gain (dB)" $loop_series \
            {"set logscale x" "set format x '%.0s%c'" "set xrange [1e3:1e7]"}

        # HD3 at each corner and input common mode
        set rows {}
        set index 0
        foreach corner $corners {
            set row [list $index $corner]
            foreach folder [list ${corner}_vcm_1.0 $corner ${corner}_vcm_1.2] {
                lappend row [figure [read_text [file join $spec hd3 $folder post.log]] hd3_dbc]
            }
            lappend rows $row
            incr index
        }
        write_data [file join $data hd3.txt] $rows
        set hd3 [file join $data hd3.txt]
        draw [file join $out hd3_corner.png] "HD3 at 0.5 Vpp out, 5 MHz, code 31" "" "HD3 (dBc)" \
            [list $hd3 3:xtic(2) "1.0 V input CM" "linespoints pt 7" \
                $hd3 4:xtic(2) "1.1 V input CM" "linespoints pt 5" \
                $hd3 5:xtic(2) "1.2 V input CM" "linespoints pt 9"] \
            {"set xrange [-0.5:4.5]" "set yrange [-70:-40]" "set arrow from -0.5,-45 to 4.5,-45 nohead dt 2"}

        # HD3 against code, worst of the three input common modes, and the
        # -3 dB frequency against code, at every corner
        set hd3_series {}
        set bw_series {}
        foreach corner $corners {
            set worst [dict create]
            foreach vcm {1.0 1.1 1.2} {
                dict for {code value} [hd3_code_figures [read_text [file join $spec hd3_codes ${corner}_vcm_$vcm post.log]]] {
                    if {![dict exists $worst $code] || $value > [dict get $worst $code]} {
                        dict set worst $code $value
                    }
                }
            }
            write_data [file join $data hd3_codes_$corner.txt] [lsort -integer -index 0 [lmap {code value} $worst {list $code $value}]]
            lappend hd3_series [file join $data hd3_codes_$corner.txt] 1:2 $corner linespoints
            set rows [table [read_text [file join $spec bw_codes $corner bw_codes_table.txt]] {code bw_mhz peaking_db gain_db}]
            write_data [file join $data bw_codes_$corner.txt] $rows
            lappend bw_series [file join $data bw_codes_$corner.txt] 1:2 $corner linespoints
        }
        draw [file join $out hd3_code.png] "HD3 at 0.5 Vpp out, 5 MHz, worst of 1.0, 1.1 and 1.2 V input CM" "Code" "HD3 (dBc)" $hd3_series \
            {"set xrange [0:24]" "set yrange [-70:-35]" "set pointsize 0.5" "set arrow from 0,-45 to 24,-45 nohead dt 2"}
        draw [file join $out bw_code.png] "-3 dB frequency against code" "Code" "Bandwidth (MHz)" $bw_series \
            {"set xrange [0:31]" "set yrange [0:*]" "set pointsize 0.5" "set arrow from 0,60 to 31,60 nohead dt 2"}

        # Write the results table into the datasheet
        set drawn [extracted_cells [read_text [file join $root signoff gainstep.toml]]]
        if {![llength $drawn]} {
            fail "signoff/gainstep.toml simulates no cell from its extraction"
        }
        set transistors "transistors, [join $drawn {, }] extracted"
        set sources [dict create model_gain "model against transistors" model_bandwidth "model against transistors" \
            logic_bench "RTL in Icarus, model in ngspice" logic_reset "RTL in Icarus" \
            flow_violations "routed register" flow_setup "routed register" flow_hold "routed register"]
        foreach name {function_typical function span step_min step_max monotonic gain31_spread bandwidth hd3 noise
                power testmode offset startup stability gain_nominal step_accuracy steps_mismatch monotonic_mismatch
                testmode_mismatch hd3_common_mode oc_corner_low oc_corner_high oc_inband oc_residual_code0
                oc_residual_code31 oc_range oc_settle oc_common_mode oc_phase_margin oc_loop_gain overload_recovery
                pd_current wake wake_offset pd_hold hd3_codes bw_codes peaking_codes} {
            dict set sources $name $transistors
        }
        set results [results_table [read_text [file join $spec table.md]] [read_text [file join $spec values.csv]] $sources]
        # Refuse a run whose inputs are no longer the sources here
        set changed [changed_inputs [read_text [file join $root build signoff gainstep report.json]] $root]
        if {[llength $changed]} {
            error "the last sign-off run is older than [join $changed {, }]"
        }
        set revision [exec git -C $root rev-parse --short HEAD]
        if {[exec git -C $root status --porcelain --untracked-files=no] ne ""} {
            append revision " with uncommitted changes"
        }
        set caption "Generated by `make plots` (doc/plots.tcl) from `signoff run signoff/gainstep.toml` on revision $revision."
        set datasheet [file join $root doc datasheet.md]
        set text [replace_between [read_text $datasheet] "<!-- results: begin -->" "<!-- results: end -->" "$caption\n\n$results"]

        # Write the model parameters of every corner into the datasheet
        set cards {}
        foreach corner $corners {
            dict set cards $corner [card_parameters [read_text [file join $spec model $corner gainstep_model.spice]]]
        }
        set caption "Model parameters at each corner from the model bench of the same run, generated by `make plots`."
        set text [replace_between $text "<!-- parameters: begin -->" "<!-- parameters: end -->" "$caption\n\n[parameter_table $cards]"]
        set channel [open $datasheet w]
        puts -nonewline $channel $text
        close $channel
        puts "plots: wrote the results table into doc/datasheet.md"
    } message]} {
        fail $message
    }
}
