# Tests of the offset-loop gain measurement

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. benches post oc_loop.tcl]
set cases [file join $here cases]
source $script
puts "oc_loop: synthetic two-pole loops probed at a node with a known impedance ratio"

# Frequencies as in the bench, 20 points per decade from 10 Hz to 1 GHz
proc sweep {} {
    set frequencies {}
    for {set index 0} {$index <= 160} {incr index} {
        lappend frequencies [expr {10.0 * pow(10.0, $index / 20.0)}]
    }
    return $frequencies
}

proc complex_divide {a b} {
    return [::oc_loop::divide $a $b]
}

# Probe data of a loop gain gain / ((1 + jf/first) (1 + jf/second)) broken at
# a node where the driver impedance is ratio times the load's. By Middlebrook,
# tv = T (1 + ratio) + ratio and ti = T (1 + 1/ratio) + 1/ratio. The voltage
# run has load - drive = 1 V, the current run sends into_drive of the 1 A.
proc probe_table {gain first second {ratio 0.01} {options {}}} {
    set table [dict create frequency {} drive_re {} drive_im {} load_re {} load_im {} into_drive_re {} into_drive_im {}]
    foreach frequency [sweep] {
        set a [expr {$frequency / $first}]
        set b [expr {$frequency / $second}]
        set loop [complex_divide [list $gain 0.0] [list [expr {1.0 - $a * $b}] [expr {$a + $b}]]]
        lassign $loop loop_re loop_im
        set tv [list [expr {$loop_re * (1.0 + $ratio) + $ratio}] [expr {$loop_im * (1.0 + $ratio)}]]
        set ti [list [expr {$loop_re * (1.0 + 1.0 / $ratio) + 1.0 / $ratio}] [expr {$loop_im * (1.0 + 1.0 / $ratio)}]]
        lassign [complex_divide {1.0 0.0} [list [expr {1.0 + [lindex $tv 0]}] [lindex $tv 1]]] load_re load_im
        lassign [::oc_loop::multiply $tv [list $load_re $load_im]] product_re product_im
        set drive_re [expr {-$product_re}]
        set drive_im [expr {-$product_im}]
        lassign [complex_divide $ti [list [expr {1.0 + [lindex $ti 0]}] [lindex $ti 1]]] into_re into_im
        if {[dict exists $options swap_current]} {
            set into_re [expr {-$into_re}]
            set into_im [expr {-$into_im}]
        }
        if {[dict exists $options swap_voltage]} {
            foreach name {drive_re drive_im load_re load_im} {
                set $name [expr {-[set $name]}]
            }
        }
        dict lappend table frequency $frequency
        dict lappend table drive_re $drive_re
        dict lappend table drive_im $drive_im
        dict lappend table load_re $load_re
        dict lappend table load_im $load_im
        dict lappend table into_drive_re $into_re
        dict lappend table into_drive_im $into_im
    }
    return $table
}

proc rows {{core 0.069}} {
    return [dict create 27 [dict create code 27 core_rb $core int_p 0.96 int_n 0.96] \
        31 [dict create code 31 core_rb $core int_p 0.96 int_n 0.96]]
}

# Second pole at the crossing of the first: a crossing at 0.786 of it and
# 51.8 degrees of margin
test oc_loop-textbook "a 60 dB loop with poles at 100 Hz and 100 kHz has 51.8 degrees at 78.6 kHz" -body {
    set result [::oc_loop::judge_setting [probe_table 1e3 100.0 1e5]]
    list [expr {abs([dict get $result pm] - 51.83) < 0.2}] [format %.1f [expr {[dict get $result crossover] / 1e3}]] \
        [format %.2f [dict get $result low_db]]
} -result {1 78.6 59.96}

test oc_loop-far-pole "a second pole ten times higher gives about 84 degrees" -body {
    format %.0f [dict get [::oc_loop::judge_setting [probe_table 1e3 100.0 1e6]] pm]
} -result 84

test oc_loop-low-gain "the gain at 10 Hz follows the loop's DC gain" -body {
    format %.2f [dict get [::oc_loop::judge_setting [probe_table 56.0 500.0 1e7]] low_db]
} -result 34.96

test oc_loop-combined "the combination recovers the loop where the voltage injection alone is off" -body {
    lassign [::oc_loop::combine [probe_table 1e3 100.0 1e5 3.0]] frequencies reals imaginaries
    lassign [::loop::margin $frequencies $reals $imaginaries] pm crossover
    expr {abs($pm - 51.83) < 0.2}
} -result 1

test oc_loop-bad-node "a break where the two impedances are alike gives no figure" -body {
    ::oc_loop::judge_setting [probe_table 1e3 100.0 1e5 1.0]
} -returnCodes error -match glob -result "*voltage injection alone differs*"

test oc_loop-swapped-current "a current injection of the wrong sign gives no figure" -body {
    ::oc_loop::judge_setting [probe_table 1e3 100.0 1e5 0.01 {swap_current 1}]
} -returnCodes error -match regexp -result "voltage injection alone differs|not negative feedback"

test oc_loop-swapped-voltage "a voltage injection of the wrong sign gives no figure" -body {
    ::oc_loop::judge_setting [probe_table 1e3 100.0 1e5 0.01 {swap_voltage 1}]
} -returnCodes error -match glob -result "*not 1 V*"

test oc_loop-positive "positive feedback gives no figure" -body {
    ::oc_loop::judge_setting [probe_table -1e3 100.0 1e5]
} -returnCodes error -match glob -result "*not negative feedback*"

test oc_loop-worst-second "pm_deg is the worse margin when code 31 has it" -body {
    set tables [dict create 27 [probe_table 1e3 100.0 1e6] 31 [probe_table 1e3 100.0 1e5]]
    lassign [::oc_loop::judge [rows] $tables 0.017] figures reasons
    list [expr {abs([dict get $figures pm_deg] - 51.83) < 0.2}] [format %.2f [dict get $figures gain_low_db]] $reasons
} -result {1 59.96 {}}

test oc_loop-worst-first "pm_deg is the worse margin when code 27 has it" -body {
    set tables [dict create 27 [probe_table 1e3 100.0 1e5] 31 [probe_table 1e3 100.0 1e6]]
    lassign [::oc_loop::judge [rows] $tables 0.017] figures reasons
    list [expr {abs([dict get $figures pm_deg] - 51.83) < 0.2}] $reasons
} -result {1 {}}

test oc_loop-low-gain-code "gain_low_db comes from code 27 and not from code 31" -body {
    set tables [dict create 27 [probe_table 56.0 500.0 1e7] 31 [probe_table 80.0 500.0 1e7]]
    lassign [::oc_loop::judge [rows] $tables 0.017] figures reasons
    list [format %.2f [dict get $figures gain_low_db]] [format %.2f [dict get $figures gain_low_code31_db]]
} -result {34.96 38.06}

test oc_loop-core-off "a core below core_min gives no figure" -body {
    set tables [dict create 27 [probe_table 1e3 100.0 1e6] 31 [probe_table 1e3 100.0 1e5]]
    ::oc_loop::judge [rows 0.01] $tables 0.017
} -result {{} {{code 27: V(core_rb) 0.01 V, below core_min 0.017 V} {code 31: V(core_rb) 0.01 V, below core_min 0.017 V}}}

# Write a synthetic run to a folder as the deck does
proc write_run {folder} {
    set channel [open [file join $folder oc_loop_data.txt] w]
    puts $channel "code core_rb int_p int_n"
    puts $channel "27 0.069 0.96 0.96"
    puts $channel "31 0.069 0.96 0.96"
    close $channel
    set channel [open [file join $folder oc_loop_setup.txt] w]
    puts $channel "core_min 0.017"
    close $channel
    foreach code {27 31} second {1e5 1e6} {
        set table [probe_table 1e3 100.0 $second]
        set names {frequency drive_re drive_im load_re load_im into_drive_re into_drive_im}
        set channel [open [file join $folder oc_loop_code$code.txt] w]
        puts $channel " [join $names {  }]"
        for {set index 0} {$index < [llength [dict get $table frequency]]} {incr index} {
            set line {}
            foreach name $names {
                lappend line [format %.10e [lindex [dict get $table $name] $index]]
            }
            puts $channel " [join $line {  }]"
        }
        close $channel
    }
}

proc run_script {folder} {
    set status [catch {exec [info nameofexecutable] $::script $folder 2>@1} output]
    return [list $status $output]
}

test oc_loop-script-file "the script prints the margins from the files" -setup {
    set folder [makeDirectory oc_loop_run]
    write_run $folder
} -body {
    lassign [run_script $folder] status output
    list $status [regexp -inline {pm_deg = \S+} $output] [regexp -inline {gain_low_db = \S+} $output] \
        [regexp -inline {pm_code31_deg = \S+} $output]
} -cleanup {
    removeDirectory oc_loop_run
} -result {0 {{pm_deg = 51.901}} {{gain_low_db = 59.957}} {{pm_code31_deg = 84.373}}}

test oc_loop-script-missing "a missing setting fails" -body {
    lassign [run_script [file join $cases oc_loop_missing]] status output
    list $status [string match "*no data file*" $output]
} -result {1 1}

test oc_loop-script-garbled "a non-numeric probe value fails" -body {
    lassign [run_script [file join $cases oc_loop_garbled]] status output
    list $status [string match "*not a number*" $output]
} -result {1 1}

test oc_loop-script-header "a file with other columns fails" -body {
    lassign [run_script [file join $cases oc_loop_header]] status output
    list $status [string match "*header is*" $output]
} -result {1 1}

cleanupTests
