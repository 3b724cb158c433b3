# Bias settling time from the startup bench

source [file join [file dirname [file normalize [info script]]] dft.tcl]
source [file join [file dirname [file normalize [info script]]] run.tcl]

# Settling bands. The core keeps 1% of its final current, as every tail and
# bleed current is a copy of it. The voltage lines settle to 5 mV, 1% of the
# 0.5 Vpp output swing.
set band 0.01
set line_band 0.005

# Largest start-up current left at the end, relative to the final core current
set start_limit 0.01

# Largest distance of a stage-output common mode from rep_ref at the end. The
# closed loop holds both within 20 mV at the four corners from -40 to 125 C,
# and an open loop moves at least one by 0.1 V or more.
set reference_limit 0.05

# Voltage lines judged beside the core, and their operating-point names
set lines {pbleed ntail_stage1 ntail_stage2 stage1_cm stage2_cm}
set columns [list supply core_rb start_rb {*}$lines rep_ref]

proc fail {message} {
    puts stderr "startup: $message"
    exit 1
}

# Time after which every sample stays within limit of the last one. The
# crossing out of the band is interpolated between the last sample outside
# and the next.
proc settle_within {times values limit} {
    set final [lindex $values end]
    set last_out -1
    set index 0
    foreach value $values {
        if {abs($value - $final) > $limit} {
            set last_out $index
        }
        incr index
    }
    if {$last_out < 0} {
        return [lindex $times 0]
    }
    set time_out [lindex $times $last_out]
    set time_in [lindex $times [expr {$last_out + 1}]]
    set error_out [expr {abs([lindex $values $last_out] - $final)}]
    set error_in [expr {abs([lindex $values [expr {$last_out + 1}]] - $final)}]
    return [expr {$time_out + ($time_in - $time_out) * ($error_out - $limit) / ($error_out - $error_in)}]
}

# Settling within a band relative to the final value
proc settle_time {times values band} {
    return [settle_within $times $values [expr {$band * abs([lindex $values end])}]]
}

# Judge the core alone: a list of its settling time (or empty) and the reason
# for no figure
proc judge {times core start core_min} {
    global band start_limit
    set final [lindex $core end]
    if {$final < $core_min} {
        return [list {} "final V(core_rb) [format %.4g $final] V is below core_min $core_min V, the core did not start"]
    }
    set ratio [expr {abs([lindex $start end]) / $final}]
    if {$ratio > $start_limit} {
        return [list {} "the start-up branch still carries [format %.2f [expr {100.0 * $ratio}]]% of the core current"]
    }
    return [list [settle_time $times $core $band] {}]
}

# Judge the whole run from its waveform table and setup. Returns the latest
# settling time (or empty), the reasons for no figure, and each node's time.
proc judge_run {table setup} {
    global band line_band reference_limit lines
    set times [dict get $table time]
    set reasons {}

    # Check the core and its start-up branch
    lassign [judge $times [dict get $table core_rb] [dict get $table start_rb] [dict get $setup core_min]] core_settle reason
    if {$core_settle eq ""} {
        return [list {} [list $reason] {}]
    }

    # Compare every final value with the operating point at the full supply.
    # The tolerance is the node's own settling band, so that a node settled to
    # its final value has also settled to its operating point.
    set limits [dict create supply $line_band core_rb [expr {$band * abs([dict get $setup op_core_rb])}]]
    foreach line $lines {
        dict set limits $line $line_band
    }
    dict for {name limit} $limits {
        set final [lindex [dict get $table $name] end]
        set expected [dict get $setup [expr {$name eq "supply" ? "op_vdd" : "op_$name"}]]
        if {abs($final - $expected) > $limit && $name eq "supply"} {
            lappend reasons [format "the operating point is at a %.4f V supply, the run ends at %.4f V" $expected $final]
        } elseif {abs($final - $expected) > $limit} {
            lappend reasons [format "final %s %.4f V is off its operating point %.4f V" $name $final $expected]
        }
    }

    # Hold the stage-output common modes to the replica reference
    set reference [lindex [dict get $table rep_ref] end]
    foreach name {stage1_cm stage2_cm} {
        set final [lindex [dict get $table $name] end]
        if {abs($final - $reference) > $reference_limit} {
            lappend reasons [format "final %s %.4f V is %.1f mV from rep_ref %.4f V" \
                $name $final [expr {1e3 * ($final - $reference)}] $reference]
        }
    }
    if {[llength $reasons] > 0} {
        return [list {} $reasons {}]
    }

    # Take the latest settling of the core and the lines
    set settled [dict create core_rb $core_settle]
    set latest $core_settle
    foreach line $lines {
        set time [settle_within $times [dict get $table $line] $line_band]
        dict set settled $line $time
        set latest [expr {max($latest, $time)}]
    }
    return [list $latest {} $settled]
}

if {[info script] eq $::argv0} {
    if {[catch {::run::folder $argv} folder]} {
        fail $folder
    }

    # Read the setup and the waveforms
    set required {core_min op_vdd op_core_rb}
    foreach line $lines {
        lappend required op_$line
    }
    if {[catch {::run::read_setup [file join $folder startup_setup.txt] $required} setup]} {
        fail $setup
    }
    if {[catch {::dft::read_table [file join $folder startup_data.txt] $columns} table]} {
        fail $table
    }
    set times [dict get $table time]
    puts "startup: [llength $times] samples to [format %.2f [expr {[lindex $times end] * 1e6}]] us"
    puts "startup: final V(core_rb) [format %.4f [lindex [dict get $table core_rb] end]] V, core_min [dict get $setup core_min] V"

    # Print each node's settling and the figure, or say why there is none
    lassign [judge_run $table $setup] settle reasons settled
    if {$settle eq ""} {
        foreach reason $reasons {
            puts "startup: $reason"
        }
        puts "startup: no settle_us"
        exit 0
    }
    set core [lindex [dict get $table core_rb] end]
    puts "startup: start-up branch at [format %.4f [expr {100.0 * abs([lindex [dict get $table start_rb] end]) / $core}]]% of the core current"
    dict for {name time} $settled {
        puts [format "startup: %s settles at %.3f us to %.4f V" $name [expr {$time * 1e6}] [lindex [dict get $table $name] end]]
    }
    puts "settle_us = [format %.3f [expr {$settle * 1e6}]]"
}
