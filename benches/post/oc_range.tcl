# Offset-loop range, settling and common-mode shift at code 27

source [file join [file dirname [file normalize [info script]]] run.tcl]
source [file join [file dirname [file normalize [info script]]] oc_table.tcl]

namespace eval ::oc_range {
    variable value_names {
        core_min range_input oc_rise stop
        pins_off core_off offset_off s1_cm_off s2_cm_off
        pins_on core_on offset_on s1_cm_on s2_cm_on int_p int_n
    }
    variable columns {offset control core_rb}

    # Settling band and the agreement that the end of the transient must
    # show with the closed-loop operating point
    variable band 1e-3
    variable end_limit 0.1e-3

    # The offset must stay in its band for this long before the run ends
    variable hold 10e-6

    # Largest error of the pin input against range_input
    variable pin_tolerance 0.01
}

proc ::oc_range::fail {message} {
    puts stderr "oc_range: $message"
    exit 1
}

# Check that oc_en is low before its rise and high from 1 ns after it
proc ::oc_range::check_control {table rise} {
    set high [lindex [dict get $table control] end]
    if {!($high > 0.0)} {
        return "oc_en ends at $high V, not high"
    }
    foreach time [dict get $table time] value [dict get $table control] {
        if {$time < $rise && $value > 0.1 * $high} {
            return [format "oc_en is at %.3g V at %.4g us, before it should rise" $value [expr {$time * 1e6}]]
        }
        if {$time > $rise + 1e-9 && $value < 0.9 * $high} {
            return [format "oc_en is at %.3g V at %.4g us, after it should have risen" $value [expr {$time * 1e6}]]
        }
    }
    return {}
}

# Judge a run: figures in print order and the reasons for any left out
proc ::oc_range::judge {values table} {
    variable band
    variable end_limit
    variable hold
    variable pin_tolerance
    dict with values {}
    set figures [dict create]
    set reasons {}

    # Check the core, the input and the control edge
    set times [dict get $table time]
    set offsets [dict get $table offset]
    set core_low [::tcl::mathfunc::min $core_off $core_on [::oc::lowest [dict get $table core_rb]]]
    if {$core_low < $core_min} {
        return [list $figures [list [format "V(core_rb) falls to %.4g V, below core_min %g V" $core_low $core_min]]]
    }
    foreach pins [list $pins_off $pins_on] {
        if {abs($pins - $range_input) > $pin_tolerance * $range_input} {
            lappend reasons [format "the pins carry %.4f mV, not %.4f mV" [expr {1e3 * $pins}] [expr {1e3 * $range_input}]]
        }
    }
    set reason [check_control $table $oc_rise]
    if {$reason ne ""} {
        lappend reasons $reason
    }
    if {[lindex $times end] < $stop * (1.0 - 1e-6)} {
        lappend reasons [format "the transient ends at %.4g us, before %.4g us" [expr {[lindex $times end] * 1e6}] [expr {$stop * 1e6}]]
    }
    if {[llength $reasons] > 0} {
        return [list $figures $reasons]
    }

    # Confirm the closed-loop operating point by the end of the transient
    set end_error [expr {[lindex $offsets end] - $offset_on}]
    if {abs($end_error) > $end_limit} {
        return [list $figures [list [format "the transient ends %.4f mV from the closed-loop operating point, more than %.2f mV" \
            [expr {1e3 * $end_error}] [expr {1e3 * $end_limit}]]]]
    }

    # Settling from the oc_en edge
    if {[catch {::oc::settle_time $times $offsets $offset_on $band $oc_rise $hold} settled]} {
        lappend reasons "settle_us: $settled"
    } else {
        dict set figures settle_us [expr {1e6 * ($settled - $oc_rise)}]
    }

    dict set figures range_offset_mv [expr {1e3 * abs($offset_on)}]
    dict set figures pins_mv [expr {1e3 * $pins_on}]
    dict set figures open_offset_mv [expr {1e3 * $offset_off}]
    dict set figures end_error_mv [expr {1e3 * $end_error}]
    dict set figures s1_cm_on $s1_cm_on
    dict set figures s1_cm_off $s1_cm_off
    dict set figures s2_cm_on $s2_cm_on
    dict set figures s2_cm_off $s2_cm_off
    dict set figures s1_cm_shift_mv [expr {1e3 * abs($s1_cm_on - $s1_cm_off)}]
    dict set figures s2_cm_shift_mv [expr {1e3 * abs($s2_cm_on - $s2_cm_off)}]
    return [list $figures $reasons]
}

if {[info script] eq $::argv0} {
    if {[catch {::run::folder $argv} folder]} {
        ::oc_range::fail $folder
    }

    # Read the operating points and the transient
    if {[catch {::oc::read_values [file join $folder oc_range_values.txt] $::oc_range::value_names} values]} {
        ::oc_range::fail $values
    }
    if {[catch {::oc::read_table [file join $folder oc_range_data.txt] time $::oc_range::columns} table]} {
        ::oc_range::fail $table
    }
    puts [format "oc_range: %d samples to %.2f us, oc_en rises at %.2f us" [llength [dict get $table time]] \
        [expr {[lindex [dict get $table time] end] * 1e6}] [expr {[dict get $values oc_rise] * 1e6}]]
    puts [format "oc_range: pins at %.4f mV, integrator outputs %.4f V and %.4f V with the loop on" \
        [expr {1e3 * [dict get $values pins_on]}] [dict get $values int_p] [dict get $values int_n]]

    # Judge and print
    if {[catch {::oc_range::judge $values $table} result]} {
        ::oc_range::fail $result
    }
    lassign $result figures reasons
    foreach reason $reasons {
        puts "oc_range: $reason"
    }
    dict for {name value} $figures {
        if {[string match *_mv $name] || [string match *_us $name]} {
            puts [format "%s = %.4f" $name $value]
        } else {
            puts [format "%s = %.6f" $name $value]
        }
    }
    if {[llength $reasons] > 0} {
        ::oc_range::fail "[llength $reasons] check(s) left figures out"
    }
}
