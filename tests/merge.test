# Tests of the finger merge of the extracted stage 1

package require tcltest 2
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. layout merge.tcl]

set header "* stage1, extracted by Magic\n.subckt stage1 vdd vss a b g\n"
set footer "C0 a vss 1.5f\n.ends stage1\n"

proc devices {lines} {
    lsearch -all -inline -regexp $lines {^Xmerged}
}

test merge-swapped-ends "fingers with drain and source exchanged merge, and their areas add" -body {
    set text "$header"
    append text "X1 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=3 as=2 ps=4 w=7 l=2\n"
    append text "X2 b g a vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=1 as=0.25 ps=2 w=7 l=2\n"
    append text "X3 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=3 as=2 ps=4 w=3.5 l=2\n"
    append text $footer
    lassign [merge_netlist $text test] lines count merged
    list $count $merged [devices $lines]
} -result {3 2 {{Xmerged0 a g b vss sky130_fd_pr__nfet_01v8 w=14 l=2 nf=2 ad=1.5 as=2.25 pd=4 ps=6} {Xmerged1 a g b vss sky130_fd_pr__nfet_01v8 w=3.5 l=2 nf=1 ad=1 as=2 pd=3 ps=4}}}

test merge-kept-apart "fingers on another gate, body or model stay apart" -body {
    set text "$header"
    append text "X1 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=3 as=1 ps=3 w=7 l=2\n"
    append text "X2 a b b vss sky130_fd_pr__nfet_01v8 ad=1 pd=3 as=1 ps=3 w=7 l=2\n"
    append text "X3 a g b a sky130_fd_pr__nfet_01v8 ad=1 pd=3 as=1 ps=3 w=7 l=2\n"
    append text "X4 a g b vdd sky130_fd_pr__pfet_01v8 ad=1 pd=3 as=1 ps=3 w=7 l=2\n"
    append text $footer
    lindex [merge_netlist $text test] 2
} -result 4

test merge-width-split "a group wider than the widest bin is split into equal devices" -body {
    set text "$header"
    for {set finger 0} {$finger < 160} {incr finger} {
        append text "X$finger a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=7 l=2\n"
    }
    append text $footer
    lassign [merge_netlist $text test] lines count merged
    set widths {}
    foreach line [devices $lines] {
        regexp {w=(\S+) l=\S+ nf=(\d+) ad=(\S+)} $line -> width fingers area
        lappend widths [list $width $fingers $area]
    }
    list $count $merged $widths
} -result {160 2 {{560 80 80} {560 80 80}}}

test merge-others-kept "resistors and capacitors pass unchanged, ahead of the devices" -body {
    set text "$header"
    append text "X7 a b vss sky130_fd_pr__res_high_po_1p41 l=3.2\n"
    append text "X1 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=3 as=1 ps=3 w=7 l=2\n"
    append text $footer
    lassign [merge_netlist $text test] lines
    list [lindex $lines 2] [lindex $lines 3] [lindex $lines 4] [lindex $lines 5]
} -result {{X7 a b vss sky130_fd_pr__res_high_po_1p41 l=3.2} {C0 a vss 1.5f} {Xmerged0 a g b vss sky130_fd_pr__nfet_01v8 w=7 l=2 nf=1 ad=1 as=1 pd=3 ps=3} {.ends stage1}}

test merge-garbled "a parameter that is not a number fails" -body {
    merge_netlist "${header}X1 a g b vss sky130_fd_pr__nfet_01v8 ad=x pd=3 as=1 ps=3 w=7 l=2\n$footer" test
} -returnCodes error -match glob -result "cannot read 'ad=x'*"

test merge-missing-size "a device without its length fails" -body {
    merge_netlist "${header}X1 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=3 as=1 ps=3 w=7\n$footer" test
} -returnCodes error -match glob -result "no l in*"

test merge-no-device "a netlist without transistors fails" -body {
    merge_netlist "$header$footer" test
} -returnCodes error -result "no transistor in test"

test merge-no-ends "a netlist cut before .ends fails" -body {
    merge_netlist "${header}X1 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=3 as=1 ps=3 w=7 l=2\n" test
} -returnCodes error -result "test has 0 .ends lines, expected one"

test merge-command-missing "the command fails on a missing netlist" -body {
    set status [catch {exec [info nameofexecutable] [file join [file dirname [file normalize [info script]]] .. layout merge.tcl] /nonexistent/stage1.spice [file join [temporaryDirectory] merged.spice] 2>@1} output]
    list $status [string match "*no extracted netlist*" $output]
} -result {1 1}

cleanupTests
