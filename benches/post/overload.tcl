# Output offset recovery after an overload at code 31

source [file join [file dirname [file normalize [info script]]] run.tcl]
source [file join [file dirname [file normalize [info script]]] oc_table.tcl]

namespace eval ::overload {
    variable value_names {
        core_min full_scale overload_ratio overload_start overload_length stop step
        core_op offset_op int_p int_n gain pin_share pin_peak
    }
    variable stimuli {burst pulse}
    variable columns {pins offset core_rb}

    # Recovery band around the offset before the overload, which is the mean
    # over reference_time before the overload starts
    variable band 2e-3
    variable reference_time 0.5e-6

    # The offset must stay in its band for this long before the run ends
    variable hold 2e-6

    # Largest error of the peak pin input against its target
    variable peak_tolerance 0.05
}

proc ::overload::fail {message} {
    puts stderr "overload: $message"
    exit 1
}

proc ::overload::mean {values} {
    if {[llength $values] == 0} {
        error "mean of no samples"
    }
    return [expr {[::tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Check the pin input of one stimulus: the burst swings both ways to the
# target peak, the pulse goes positive to it and stays on its side.
# Returns the reason for no figure, or empty.
proc ::overload::check_input {table stimulus target} {
    variable peak_tolerance
    set pins [dict get $table pins]
    set high [::tcl::mathfunc::max {*}$pins]
    set low [::tcl::mathfunc::min {*}$pins]
    if {abs($high - $target) > $peak_tolerance * $target} {
        return [format "the pins reach %.4f V, not %.4f V" $high $target]
    }
    if {$stimulus eq "burst"} {
        if {abs($low + $target) > $peak_tolerance * $target} {
            return [format "the pins fall to %.4f V, not %.4f V" $low [expr {-$target}]]
        }
    } elseif {$low < -$peak_tolerance * $target} {
        return [format "the pins fall to %.4f V, but the pulse must keep one polarity" $low]
    }
    return {}
}

# Judge one stimulus: a dict of its recovery time, largest excursion and
# reference offset
proc ::overload::judge_stimulus {table setup stimulus} {
    variable band
    variable reference_time
    variable hold
    dict with setup {}
    set times [dict get $table time]
    set offsets [dict get $table offset]
    if {[lindex $times end] < $stop * (1.0 - 1e-6)} {
        error [format "the transient ends at %.4g us, before %.4g us" [expr {[lindex $times end] * 1e6}] [expr {$stop * 1e6}]]
    }
    set reason [check_input $table $stimulus $pin_peak]
    if {$reason ne ""} {
        error $reason
    }

    # Offset before the overload
    set before {}
    foreach time $times offset $offsets {
        if {$time >= $overload_start - $reference_time && $time < $overload_start} {
            lappend before $offset
        }
    }
    set reference [mean $before]

    # Recovery from the end of the overload
    set end [expr {$overload_start + $overload_length}]
    set settled [::oc::settle_time $times $offsets $reference $band $end $hold]
    set excursion 0.0
    foreach offset $offsets {
        set excursion [expr {max($excursion, abs($offset))}]
    }
    return [dict create recovery [expr {$settled - $end}] excursion $excursion reference $reference]
}

# Judge both stimuli: figures in print order and the reasons for any left out.
# tables maps each stimulus to its waveform table.
proc ::overload::judge {setup tables} {
    variable stimuli
    set figures [dict create]
    set reasons {}

    # Check the core in the operating point and both transients
    set core_min [dict get $setup core_min]
    set core_low [dict get $setup core_op]
    foreach stimulus $stimuli {
        set core_low [expr {min($core_low, [::oc::lowest [dict get $tables $stimulus core_rb]])}]
    }
    if {$core_low < $core_min} {
        return [list $figures [list [format "V(core_rb) falls to %.4g V, below core_min %g V" $core_low $core_min]]]
    }

    set recoveries {}
    set excursions {}
    foreach stimulus $stimuli {
        if {[catch {judge_stimulus [dict get $tables $stimulus] $setup $stimulus} result]} {
            lappend reasons "$stimulus: $result"
            continue
        }
        dict set figures recovery_${stimulus}_us [expr {1e6 * [dict get $result recovery]}]
        dict set figures excursion_${stimulus}_v [dict get $result excursion]
        dict set figures reference_${stimulus}_mv [expr {1e3 * [dict get $result reference]}]
        lappend recoveries [dict get $result recovery]
        lappend excursions [dict get $result excursion]
    }
    if {[llength $reasons] > 0} {
        return [list $figures $reasons]
    }
    dict set figures recovery_us [expr {1e6 * [::tcl::mathfunc::max {*}$recoveries]}]
    dict set figures excursion_v [::tcl::mathfunc::max {*}$excursions]
    return [list $figures $reasons]
}

if {[info script] eq $::argv0} {
    if {[catch {::run::folder $argv} folder]} {
        ::overload::fail $folder
    }

    # Read the operating point, the gain and both transients
    if {[catch {::oc::read_values [file join $folder overload_values.txt] $::overload::value_names} setup]} {
        ::overload::fail $setup
    }
    set tables [dict create]
    foreach stimulus $::overload::stimuli {
        if {[catch {::oc::read_table [file join $folder overload_$stimulus.txt] time $::overload::columns} table]} {
            ::overload::fail $table
        }
        dict set tables $stimulus $table
    }
    puts [format "overload: code-31 gain %.4f at 5 MHz, %.4f V peak at the pins, from %.2f to %.2f us" \
        [dict get $setup gain] [dict get $setup pin_peak] [expr {[dict get $setup overload_start] * 1e6}] \
        [expr {([dict get $setup overload_start] + [dict get $setup overload_length]) * 1e6}]]
    puts [format "overload: integrator outputs %.4f V and %.4f V, output offset %.4f mV at the operating point" \
        [dict get $setup int_p] [dict get $setup int_n] [expr {1e3 * [dict get $setup offset_op]}]]

    # Judge and print
    if {[catch {::overload::judge $setup $tables} result]} {
        ::overload::fail $result
    }
    lassign $result figures reasons
    foreach reason $reasons {
        puts "overload: $reason"
    }
    dict for {name value} $figures {
        puts [format "%s = %.4g" $name $value]
    }
    if {[llength $reasons] > 0} {
        ::overload::fail "[llength $reasons] check(s) left figures out"
    }
}
