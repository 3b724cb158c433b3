# Gain register driving the model in ngspice

source [file join [file dirname [file normalize [info script]]] post dft.tcl]
source [file join [file dirname [file normalize [info script]]] post ngspice.tcl]

namespace eval ::logic_model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable period 12.5e-9
    variable cycles 4
    variable tolerance 0.3

    # Drive this code while rst_n is low, so that a check sees the reset and not the code
    variable reset_code 21

    # One code per segment of four clocks, and "reset" for a segment with rst_n low
    variable sequence [list reset reset]
    for {set code 0} {$code < 32} {incr code} {
        lappend sequence $code
    }
    for {set code 31} {$code >= 0} {incr code -1} {
        lappend sequence $code
    }
    lappend sequence 31 0 16 15 8 7 24 23 1 30 reset 5 27 12
}

# Nominal gain of a code in dB
proc ::logic_model::law_db {code} {
    return [expr {-9.25 + 0.75 * $code}]
}

# Start, rst_n level, driven code, check time and expected code of every segment.
# Segments start half a clock ahead of a rising edge. A code is taken on the first
# edge, or on the third after a reset, once the two-stage synchroniser has let go,
# and is checked one clock later.
proc ::logic_model::schedule {sequence period cycles} {
    variable reset_code
    set result {}
    set after_reset 0
    set index 0
    foreach entry $sequence {
        set start [expr {$index * $cycles * $period}]
        if {$entry eq "reset"} {
            lappend result [list $start 0 $reset_code [expr {$start + 1.5 * $period}] 0]
            set after_reset 1
        } else {
            if {![string is integer -strict $entry] || $entry < 0 || $entry > 31} {
                error "sequence entry '$entry' is not a code or reset"
            }
            set take [expr {$after_reset ? 2.5 : 0.5}]
            if {$take + 1.0 > $cycles} {
                error "a segment of $cycles clocks is too short for the check"
            }
            lappend result [list $start 1 $entry [expr {$start + ($take + 1.0) * $period}] $entry]
            set after_reset 0
        }
        incr index
    }
    return $result
}

# PWL sources for rst_n and the code bits, with 100 ps edges at the segment starts
proc ::logic_model::sources {schedule vdd} {
    set edge 100e-12
    set lines {}
    foreach {name bit} {rst_n reset code0 0 code1 1 code2 2 code3 3 code4 4} {
        set points {}
        set previous {}
        foreach segment $schedule {
            lassign $segment start rst_n code
            set level [expr {$bit eq "reset" ? $rst_n : ($code >> $bit) & 1}]
            set volts [expr {$level ? $vdd : 0}]
            if {$previous eq {}} {
                lappend points 0 $volts
            } elseif {$volts != $previous} {
                lappend points [format %.6g $start] $previous [format %.6g [expr {$start + $edge}]] $volts
            }
            set previous $volts
        }
        lappend lines "v$name $name 0 pwl([join $points { }])"
    }
    return [join $lines \n]
}

# PWL source of the input polarity. The input is positive for the first half of
# each segment and negative for the second, so that the offset loop integrates
# almost nothing over a segment and no correction builds up from code to code.
# It starts at zero so that the first operating point leaves the correction at zero.
proc ::logic_model::input_sources {schedule period cycles} {
    set edge 100e-12
    set half [expr {0.5 * $cycles * $period}]
    set clear [expr {0.499 * $period}]
    set points [list 0 0 [format %.6g $edge] 1]
    foreach segment $schedule {
        lassign $segment start rst_n code check
        set flip [expr {$start + $half}]

        # Keep each check half a clock clear of the polarity edges
        if {abs($check - $flip) < $clear || $check - $start < $clear || $start + 2 * $half - $check < $clear} {
            error "the check at [format %.4g $check] s is within half a clock of a polarity edge"
        }
        if {$start > 0} {
            lappend points [format %.6g $start] -1 [format %.6g [expr {$start + $edge}]] 1
        }
        lappend points [format %.6g $flip] 1 [format %.6g [expr {$flip + $edge}]] -1
    }
    return "vpolarity polarity 0 pwl([join $points { }])"
}

# Gain in dB at a time, interpolated in the written table
proc ::logic_model::gain_at {times inputs outputs time} {
    set count [llength $times]
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "no data at [format %.4g $time] s"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set share [expr {$t1 > $t0 ? ($time - $t0) / ($t1 - $t0) : 0.0}]
    set input [expr {[lindex $inputs $low] + $share * ([lindex $inputs $high] - [lindex $inputs $low])}]
    set output [expr {[lindex $outputs $low] + $share * ([lindex $outputs $high] - [lindex $outputs $low])}]
    if {$input == 0.0} {
        error "no input at [format %.4g $time] s"
    }

    # Count no output, or an inverted one, as no gain at all
    if {$output / $input <= 0.0} {
        return -Inf
    }
    return [expr {20.0 * log10($output / $input)}]
}

# Count the checks whose gain is off the law, printing one FAIL line each
proc ::logic_model::count_failures {schedule table tolerance} {
    set times [dict get $table time]
    set inputs [dict get $table input]
    set outputs [dict get $table output]
    set failures 0
    foreach segment $schedule {
        lassign $segment start rst_n code check expected
        set gain [gain_at $times $inputs $outputs $check]
        set error [expr {$gain - [law_db $expected]}]
        if {abs($error) > $tolerance} {
            incr failures
            puts [format "FAIL model gain %.3f dB at %.2f ns, expected code %d (%.2f dB)" \
                $gain [expr {$check * 1e9}] $expected [law_db $expected]]
        }
    }
    return $failures
}

# Compile the register for d_cosim and the model into a folder
proc ::logic_model::build {folder} {
    variable root
    set image [file join $folder gain_register_cosim.vvp]
    exec iverilog -g2012 -Wall -s gain_register_cosim -o $image \
        [file join $root logic gain_register.sv] [file join $root logic gain_register_cosim.sv] 2>@1
    set osdi [file join $folder gainstep.osdi]
    exec openvaf [file join $root models gainstep.va] -o $osdi 2>@1
    return [list $image $osdi]
}

# Run a transient of a bench body with the register and the model, and read
# the differential input and output at a uniform step
proc ::logic_model::transient {folder name body lines step stop} {
    lassign [build $folder] image osdi
    set deck [file join $folder $name.sp]
    set data [file join $folder $name.txt]
    set channel [open $deck w]
    puts $channel $body
    puts $channel $lines
    puts $channel ".model gain_register d_cosim simulation = \"ivlng\" sim_args = \[\"$image\"\]"
    puts $channel ".control"
    puts $channel "set num_threads = 1"
    puts $channel "pre_osdi $osdi"
    puts $channel "save in_p in_n out_p out_n"
    puts $channel "tran $step [format %.6g $stop] 0 $step"
    puts $channel "linearize"
    puts $channel "let input = v(in_p) - v(in_n)"
    puts $channel "let output = v(out_p) - v(out_n)"
    puts $channel "set wr_singlescale"
    puts $channel "set wr_vecnames"
    puts $channel "wrdata $data input output"
    puts $channel ".endc"
    puts $channel ".end"
    close $channel

    ::ngspice::run $folder $name
    return [dft::read_table $data {input output}]
}

# Run the code sequence and count the failed checks
proc ::logic_model::run {folder} {
    variable root
    variable sequence
    variable period
    variable cycles
    variable tolerance

    set plan [schedule $sequence $period $cycles]
    set stop [expr {[llength $sequence] * $cycles * $period}]
    set channel [open [file join $root benches logic_model.sp] r]
    set body [read $channel]
    close $channel

    puts "logic: simulating the register and the model over [llength $sequence] segments"
    set lines [join [list "* Reset, code sequence and input polarity" [sources $plan 1.8] [input_sources $plan $period $cycles]] \n]
    set table [transient $folder logic_model $body $lines 0.1n $stop]
    set failures [count_failures $plan $table $tolerance]
    puts "logic: model run, [llength $plan] checks, $failures failed"
    return $failures
}
