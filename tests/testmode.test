# Test-mode measurement tests

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches post testmode.tcl]
set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] testmode-test-[pid]]
file mkdir $scratch

set vdd 1.8
set k_inj [expr {8.0 / 982}]

# Write a run folder from normal and test gains in dB per code, with the
# injections swapped at the inverted codes. Every code carries a pad offset
# that the difference must cancel.
proc write_run {name normal_db test_db {inverted {}} {offset 0.003} {core_rb 0.08}} {
    global scratch vdd k_inj
    set folder [file join $scratch $name]
    file mkdir $folder
    set channel [open [file join $folder testmode_setup.txt] w]
    puts $channel "vdd $vdd\nk_inj $k_inj\ncore_min 0.02\ncodes 32\npins_plus 0.01458\npins_minus -0.01458"
    close $channel

    set channel [open [file join $folder testmode_data.txt] w]
    puts $channel "code gain_mag gain_phase_deg short plus minus core_rb"
    for {set code 0} {$code < 32} {incr code} {
        set swing [expr {$k_inj * $vdd * pow(10, [lindex $test_db $code] / 20.0)}]
        if {$code in $inverted} {
            set swing [expr {-$swing}]
        }
        puts $channel [format "%d %.8g %.4g %.8g %.8g %.8g %.4g" $code \
            [expr {pow(10, [lindex $normal_db $code] / 20.0)}] -0.4 \
            $offset [expr {$offset + $swing}] [expr {$offset - $swing}] $core_rb]
    }
    close $channel
    return $folder
}

# Run testmode.tcl on a folder, giving its exit status and output
proc run_testmode {folder} {
    global script
    set status 0
    if {[catch {exec tclsh $script $folder 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] end]
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            set status -1
        }
    }
    return [list $status $output]
}

# Pick the printed figures out of the output
proc figures {output} {
    set found [dict create]
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set found $name $value
    }
    return $found
}

proc figure {output name} {
    return [format %.4f [dict get [figures $output] $name]]
}

# Shift chosen codes of a gain list by dB
proc shifted {gains shifts} {
    foreach {code shift} $shifts {
        lset gains $code [expr {[lindex $gains $code] + $shift}]
    }
    return $gains
}

set normal {}
for {set code 0} {$code < 32} {incr code} {
    lappend normal [expr {-9.25 + 0.75 * $code}]
}

puts "testmode: synthetic runs in $scratch"

test testmode-known {one code 0.2 dB high among codes 0.05 dB high} -body {
    set test [shifted [lmap gain $normal {expr {$gain + 0.05}}] {12 0.15}]
    lassign [run_testmode [write_run known $normal $test]] status output
    list $status [figure $output error_db] [figure $output kinj_measured]
} -result {0 0.2000 0.0081}

test testmode-names {only error_db and kinj_measured are printed as name = number} -body {
    lassign [run_testmode [file join $scratch known]] status output
    lsort [dict keys [figures $output]]
} -result {error_db kinj_measured}

test testmode-offset {a 50 mV pad offset cancels in the difference} -body {
    lassign [run_testmode [write_run offset $normal $normal {} 0.05]] status output
    figure $output error_db
} -result 0.0000

test testmode-high-first {a high test gain before a low one} -body {
    set test [shifted $normal {3 0.25 20 -0.1}]
    lassign [run_testmode [write_run high_first $normal $test]] status output
    figure $output error_db
} -result 0.2500

test testmode-low-first {a low test gain before a high one} -body {
    set test [shifted $normal {3 0.1 20 -0.25}]
    lassign [run_testmode [write_run low_first $normal $test]] status output
    figure $output error_db
} -result 0.2500

test testmode-inverted {codes 16 to 23 inverted in test mode give no error_db} -body {
    lassign [run_testmode [write_run inverted $normal $normal {16 17 18 19 20 21 22 23}]] status output
    list $status [lsort [dict keys [figures $output]]] \
        [regexp {not positive at codes 16, 17, 18, 19, 20, 21, 22, 23,} "$output,"]
} -result {0 kinj_measured 1}

test testmode-core-off {a dead bias core prints no figure} -body {
    lassign [run_testmode [write_run core_off $normal $normal {} 0.003 0.001]] status output
    list $status [dict size [figures $output]]
} -result {0 0}

test testmode-missing {a missing data file fails} -body {
    lassign [run_testmode [file join $cases testmode_missing]] status output
    list $status [dict size [figures $output]]
} -result {1 0}

test testmode-missing-setup {a missing setup file fails} -body {
    set folder [file join $scratch no_setup]
    file mkdir $folder
    file copy -force [file join $scratch known testmode_data.txt] $folder
    lassign [run_testmode $folder] status output
    list $status [dict size [figures $output]]
} -result {1 0}

test testmode-short {a file with 31 codes fails} -body {
    lassign [run_testmode [file join $cases testmode_short]] status output
    list $status [dict size [figures $output]]
} -result {1 0}

test testmode-repeat {a repeated code fails} -body {
    lassign [run_testmode [file join $cases testmode_repeat]] status output
    list $status [dict size [figures $output]]
} -result {1 0}

test testmode-text {a field of text in the data fails} -body {
    lassign [run_testmode [file join $cases testmode_text]] status output
    list $status [dict size [figures $output]]
} -result {1 0}

test testmode-setup-text {a setup value that is not a number fails} -body {
    lassign [run_testmode [file join $cases testmode_setup_text]] status output
    list $status [dict size [figures $output]]
} -result {1 0}

file delete -force $scratch
cleanupTests
