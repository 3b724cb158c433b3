# Tests of the datasheet plots and tables

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. doc plots.tcl]

proc codes {count} {
    set lines {}
    for {set code 0} {$code < $count} {incr code} {
        lappend lines "code $code: gain [expr {-9.25 + 0.75 * $code}] dB, phase -3.0 deg"
    }
    return [join $lines \n]
}

test plots-chain "the 32 code gains of a chain log are read" -body {
    set gains [chain_gains "chain: read 100 samples\n[codes 32]\nsteps_ok = 31\n"]
    list [llength $gains] [lindex $gains 0] [lindex $gains 31]
} -result {32 -9.25 14.0}

test plots-chain-short "a chain log with 31 codes fails" -body {
    chain_gains [codes 31]
} -returnCodes error -result "31 code gains, expected 32"

test plots-chain-order "codes out of order fail" -body {
    chain_gains "code 1: gain 2.0 dB\ncode 0: gain 1.0 dB\n"
} -returnCodes error -result "code 1 out of order"

test plots-hd3-codes "the HD3 of each code is read from an hd3_codes log" -body {
    hd3_code_figures "hd3_codes: code  0 at 0.37967 V per side, 0.5036 Vpp, -43.58 dBc\nhd3_worst_dbc = -43.58\nhd3_codes: code 24 at 0.047284 V per side, 0.5000 Vpp, -44.92 dBc"
} -result {0 -43.58 24 -44.92}

test plots-hd3-codes-garbled "a garbled code line fails" -body {
    hd3_code_figures "hd3_codes: code  0 at 0.37967 V per side, 0.5036 Vpp, n/a dBc"
} -returnCodes error -match glob -result "cannot read*"

test plots-hd3-codes-empty "a log without code lines fails" -body {
    hd3_code_figures "hd3_worst_dbc = -43.58"
} -returnCodes error -result "no code figures in the log"

test plots-figure "a figure line is read once" -body {
    figure "hd3: fundamental 0.4989 Vpp\nhd3_dbc = -61.98\n" hd3_dbc
} -result -61.98

test plots-figure-missing "a log without the figure fails" -body {
    figure "hd3: no figure\n" hd3_dbc
} -returnCodes error -result "expected one hd3_dbc line, found 0"

test plots-table-garbled "a data table with a word in it fails" -body {
    table "frequency input_nv\n1e5 12.9\n1e6 high\n" {frequency input_nv}
} -returnCodes error -result "row '1e6 high' holds 'high', not a number"

test plots-table-header "a data table with another header fails" -body {
    table "frequency gain_db\n1e5 12.9\n1e6 7.2\n" {frequency input_nv}
} -returnCodes error -result "header is 'frequency gain_db', expected 'frequency input_nv'"

set table_md "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain span | at least 21 | 23.21 | dB | ss_hot_low | 23.21 | 23.417 | met |
| Supply power | at most 12 | 7.6019 | mW | tt | 7.6019 | 7.6019 | met |"

set values_csv "row,where,value,unit,netlist
span,tt,23.3861,dB,schematic
span,ss_hot_low,23.2103,dB,schematic
power,tt,7.60187,mW,schematic"

test plots-results "the results table takes min and max from the sign-off table and typ at tt" -body {
    split [results_table $table_md $values_csv {span S power P}] \n
} -result {{| Parameter | Limit | Min | Typ | Max | Unit | Where the worst is | Source |} |---|---|---|---|---|---|---|---| {| Gain span | at least 21 | 23.21 | 23.39 | 23.42 | dB | ss_hot_low | S |} {| Supply power | at most 12 | 7.602 | 7.602 | 7.602 | mW | tt | P |}}

test plots-results-count "a values file with fewer rows than the table fails" -body {
    results_table $table_md "row,where,value,unit,netlist\nspan,tt,23.3861,dB,schematic" {span S}
} -returnCodes error -result "2 rows in table.md against 1 rows in values.csv"

test plots-results-source "a row without a source fails" -body {
    results_table $table_md $values_csv {span S}
} -returnCodes error -result "no source for the row power"

test plots-typical "a row with two values at tt has no typical figure" -body {
    list [typical {{tt 1.0} {ss_hot 2.0}}] [typical {{tt 1.0} {tt 2.0}}] [typical {{{tt, sigma of 30 samples} 1.3}}]
} -result {1.0 {} {}}

test plots-csv-quoted "a quoted place with a comma is one field" -body {
    lindex [csv_values "row,where,value,unit,netlist\noffset,\"tt, sigma of 30 samples\",1.31,mV,schematic"] 1
} -result {offset {{{tt, sigma of 30 samples} 1.31}}}

test plots-replace "the generated section is replaced between its markers" -body {
    replace_between "a\n<!-- x: begin -->\nold\n<!-- x: end -->\nb\n" "<!-- x: begin -->" "<!-- x: end -->" new
} -result "a\n<!-- x: begin -->\nnew\n<!-- x: end -->\nb\n"

test plots-replace-missing "a document without the markers fails" -body {
    replace_between "a\nb\n" "<!-- x: begin -->" "<!-- x: end -->" new
} -returnCodes error -result "no '<!-- x: begin -->' ... '<!-- x: end -->' section"

test plots-card "the parameters of a model card are read" -body {
    card_parameters "* card\n.model gainstep_model gainstep\n+ ladder_db0 = -0.0001\n+ pole1_hz = 186823673\n"
} -result {ladder_db0 -0.0001 pole1_hz 186823673}

test plots-card-garbled "a parameter that is not a number fails" -body {
    card_parameters ".model gainstep_model gainstep\n+ ladder_db0 = x\n"
} -returnCodes error -result "model parameter ladder_db0 is 'x', not a number"

test plots-parameter-table "corners with other parameters fail" -body {
    parameter_table {tt {a 1 b 2} ss_hot {a 1}}
} -returnCodes error -result "the model card of ss_hot has other parameters"

test plots-extracted-cells "only the cells with their own extraction are named, in the order listed" -body {
    extracted_cells "include = \"x.toml\"\n\n\[\[cell\]\]\nname = \"bias\"\nschematic = \"cells/bias.spice\"\n\n\[\[cell\]\]\nname = \"stage1\"\nlayout = \"a.gds\"\nextracted = \"b.spice\"\n\n\[\[cell\]\]\nname = \"stage2\"\nlayout = \"c.gds\"\n\n\[\[bench\]\]\nname = \"chain\"\nextracted = \"d.spice\"\n"
} -result {stage1}

test plots-inputs "inputs that changed since the run are named" -body {
    set folder [makeDirectory plots_inputs]
    foreach {name text} {a.txt alpha b.txt beta} {
        set channel [open [file join $folder $name] w]
        puts -nonewline $channel $text
        close $channel
    }
    set alpha [::sha2::sha256 -hex alpha]
    changed_inputs "{\"inputs\": {\"a.txt\": \"$alpha\", \"b.txt\": \"$alpha\", \"c.txt\": \"$alpha\"}}" $folder
} -result {b.txt c.txt}

test plots-inputs-none "a report without inputs fails" -body {
    changed_inputs {{"inputs": {}}} /tmp
} -returnCodes error -result "the sign-off report lists no inputs"

cleanupTests
