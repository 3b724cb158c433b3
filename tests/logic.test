# Logic bench tests

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches logic.tcl]
set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] logic-test-[pid]]
file mkdir $scratch
source $script

# Read a case file
proc logic_case {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# Copy the files that the bench reads
proc logic_copy {name} {
    set folder [file join $::scratch $name]
    file mkdir [file join $folder benches] [file join $folder tests]
    foreach name {logic.tcl logic_model.tcl logic_model.sp post} {
        file copy [file join $::root benches $name] [file join $folder benches]
    }
    file copy [file join $::root logic] [file join $::root models] $folder
    file copy [file join $::root tests logic] [file join $folder tests]
    return $folder
}

# Run the bench of a tree, giving its exit code and output
proc logic_run {project run args} {
    set status [catch {exec env SIGNOFF_DIR=[file join $::scratch $run] {*}$args \
        [info nameofexecutable] [file join $project benches logic.tcl] 2>@1} output options]
    if {$status == 0} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] eq "CHILDSTATUS"} {
        return [list [lindex $code 2] $output]
    }
    return [list -1 $output]
}

# Figures printed by a run
proc logic_figures {output} {
    set found [dict create]
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set found $name $value
    }
    return $found
}

# Final lines

test logic-read-passed "the failures line of a clean run is read" -body {
    ::logic::read_failures [logic_case logic_passed.log]
} -result 0

test logic-read-failed "a run with failed checks gives their count" -body {
    ::logic::read_failures [logic_case logic_failed.log]
} -result 3

test logic-read-reset "the unknown outputs of the reset test are read" -body {
    list [::logic::read_count [logic_case logic_reset_passed.log] unknown_outputs] \
        [::logic::read_count [logic_case logic_reset_unknown.log] unknown_outputs]
} -result {0 1}

test logic-blank-line "a blank line before the final line is read past" -body {
    ::logic::read_failures "gain_register_tb: 2105 rising edges checked\n\nfailures = 0\n"
} -result 0

test logic-indented "an indented final line fails" -body {
    ::logic::read_failures "gain_register_tb: 2105 rising edges checked\n  failures = 0\n"
} -returnCodes error -match glob -result "the failures line 'failures = 0' is not *"

test logic-missing "a run abandoned before its final line fails" -body {
    ::logic::read_failures [logic_case logic_missing.log]
} -returnCodes error -result "expected one failures line, found 0"

test logic-doubled "two final lines fail" -body {
    ::logic::read_failures [logic_case logic_doubled.log]
} -returnCodes error -result "expected one failures line, found 2"

test logic-garbled "a final line with words after the count fails" -body {
    ::logic::read_failures [logic_case logic_garbled.log]
} -returnCodes error -match glob -result "the failures line 'failures = 0 checks' is not *"

test logic-garbled-reset "an unknown_outputs line without a count fails" -body {
    ::logic::read_count [logic_case logic_reset_garbled.log] unknown_outputs
} -returnCodes error -match glob -result "the unknown_outputs line 'unknown_outputs = x' is not *"

test logic-negative "a negative count fails" -body {
    ::logic::read_failures "failures = -1\n"
} -returnCodes error -match glob -result "*is not 'failures = N' with N a count"

test logic-other-separator "a failures line in another form fails" -body {
    ::logic::read_failures "gain_register_tb: 2105 rising edges checked\nfailures: 0\n"
} -returnCodes error -match glob -result "the failures line 'failures: 0' is not *"

test logic-uncounted "FAIL lines that the count leaves out fail" -body {
    ::logic::read_failures [logic_case logic_uncounted.log]
} -returnCodes error -result "1 FAIL lines against 0 failed checks counted"

# Whole runs

test logic-real "the register passes every check and leaves no output unknown in reset" -body {
    lassign [logic_run $root real_run] status output
    set figures [logic_figures $output]
    list $status [dict get $figures failures] [dict get $figures unknown_outputs]
} -result {0 0 0}

test logic-planted "the reversed fine1 thermometer fails checks" -body {
    set folder [logic_copy planted]
    exec patch -d $folder -p1 -i [file join $root tests faults logic_fine1_order.patch]
    lassign [logic_run $folder planted_run] status output
    set figures [logic_figures $output]
    list $status [expr {[dict get $figures failures] > 0}] [dict get $figures unknown_outputs] \
        [string match "*are not a one-hot tap and a thermometer fine1*" $output]
} -result {0 1 0 1}

test logic-compile-error "a register that does not compile fails the bench" -body {
    set folder [logic_copy broken]
    set channel [open [file join $folder logic gain_register.sv] a]
    puts $channel "module broken ("
    close $channel
    lassign [logic_run $folder broken_run] status output
    list $status [string match "*iverilog failed on gain_register_tb*" $output] [dict size [logic_figures $output]]
} -result {1 1 0}

test logic-no-final-line "a testbench that ends without its final line fails the bench" -body {
    set folder [logic_copy silent]
    set path [file join $folder tests logic gain_register_tb.sv]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string map {{$display("failures = %0d", failures);} {}} $text]
    close $channel
    lassign [logic_run $folder silent_run] status output
    list $status [string match "*expected one failures line, found 0*" $output] [dict size [logic_figures $output]]
} -result {1 1 0}

test logic-no-simulator "the bench fails where iverilog is not found" -body {
    lassign [logic_run [logic_copy no_simulator] no_simulator_run PATH=[file join $scratch empty]] status output
    list $status [string match "*iverilog failed on gain_register_tb*" $output] [dict size [logic_figures $output]]
} -result {1 1 0}

file delete -force $scratch
cleanupTests
