# Offset correction held through a long power-down, from the pd_hold bench

source [file join [file dirname [file normalize [info script]]] dft.tcl]
source [file join [file dirname [file normalize [info script]]] run.tcl]

namespace eval ::pd_hold {
    # Output offset band around its value before pd rose
    variable offset_band 0.001

    # The reference is the mean offset over this time before pd rises, and
    # every sample in it must lie within half of the band of that mean
    variable reference_time 2e-6

    # The band is only taken as held when the run stays inside it for at
    # least this long after the settling time
    variable hold_time 20e-6

    variable columns {pins offset held held_common core_rb}
    variable setup_names {core_min pd_rise pd_fall stop max_step}
}

proc ::pd_hold::fail {message} {
    puts stderr "pd_hold: $message"
    exit 1
}

proc ::pd_hold::mean {values} {
    if {[llength $values] == 0} {
        error "mean of no samples"
    }
    return [expr {[::tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Indices of the samples from start (inclusive) to stop (exclusive)
proc ::pd_hold::indices {times start stop} {
    set result {}
    set index 0
    foreach time $times {
        if {$time >= $start && $time < $stop} {
            lappend result $index
        }
        incr index
    }
    return $result
}

# Value of a column at a time, interpolated between the samples around it
proc ::pd_hold::at {table name time} {
    set times [dict get $table time]
    set values [dict get $table $name]
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "no $name sample around [expr {$time * 1e6}] us"
    }
    set index 0
    while {[lindex $times [expr {$index + 1}]] < $time} {
        incr index
    }
    set time_0 [lindex $times $index]
    set time_1 [lindex $times [expr {$index + 1}]]
    set value_0 [lindex $values $index]
    set value_1 [lindex $values [expr {$index + 1}]]
    return [expr {$value_0 + ($value_1 - $value_0) * ($time - $time_0) / ($time_1 - $time_0)}]
}

# Check the data against the timing that the deck wrote beside it
proc ::pd_hold::check_timing {table setup} {
    variable reference_time
    variable hold_time
    set times [dict get $table time]
    dict with setup {}
    if {!($pd_rise >= $reference_time && $pd_rise < $pd_fall && $pd_fall + $hold_time < $stop)} {
        error "pd from $pd_rise to $pd_fall s leaves no reference or no hold time in a run to $stop s"
    }
    if {[lindex $times end] < $stop * (1 - 1e-9)} {
        error "data ends at [lindex $times end] s, before the run's end at $stop s"
    }
    set previous [lindex $times 0]
    foreach time [lrange $times 1 end] {
        if {$time - $previous > $max_step * (1 + 1e-6)} {
            error "step of [expr {$time - $previous}] s at $time s, over max_step $max_step s"
        }
        set previous $time
    }
}

# Judge a run: the figures and the reasons for any left out
proc ::pd_hold::judge_run {table setup} {
    variable offset_band
    variable reference_time
    variable hold_time
    check_timing $table $setup
    dict with setup {}
    set times [dict get $table time]
    set offsets [dict get $table offset]

    # Core running before pd rises and at the end
    set reasons {}
    set before [indices $times [expr {$pd_rise - $reference_time}] $pd_rise]
    if {[llength $before] < 10} {
        error "only [llength $before] samples in the reference time before pd rises"
    }
    set cores [lmap index $before {lindex [dict get $table core_rb] $index}]
    if {[::tcl::mathfunc::min {*}$cores] < $core_min} {
        lappend reasons [format "V(core_rb) falls below core_min %g V before pd rises" $core_min]
    }
    if {[lindex [dict get $table core_rb] end] < $core_min} {
        lappend reasons [format "V(core_rb) ends below core_min %g V, the core did not start again" $core_min]
    }

    # Reference offset before pd, and a steady loop
    set reference [mean [lmap index $before {lindex $offsets $index}]]
    foreach index $before {
        if {abs([lindex $offsets $index] - $reference) > $offset_band / 2.0} {
            lappend reasons [format "output offset moves %.3f mV at %.3f us before pd rises" \
                [expr {1e3 * ([lindex $offsets $index] - $reference)}] [expr {1e6 * ($pd_rise - [lindex $times $index])}]]
            break
        }
    }

    set figures [dict create]
    dict set figures reference_offset [expr {1e3 * $reference}]
    dict set figures pins_mv [expr {1e3 * [mean [lmap index $before {lindex [dict get $table pins] $index}]]}]
    dict set figures held_start [expr {1e3 * [at $table held $pd_rise]}]
    dict set figures held_end [expr {1e3 * [at $table held $pd_fall]}]
    dict set figures held_common_end [at $table held_common $pd_fall]
    if {[llength $reasons] > 0} {
        return [list $figures $reasons]
    }

    # Last sample after the fall outside the band, and the crossing after it
    set after [indices $times $pd_fall [expr {$stop + 1.0}]]
    set outside {}
    foreach index $after {
        if {abs([lindex $offsets $index] - $reference) > $offset_band} {
            set outside $index
        }
    }
    if {$outside eq ""} {
        set settled $pd_fall
    } elseif {$outside == [lindex $after end]} {
        return [list $figures [list [format "the run ends %.3f mV from the reference offset" \
            [expr {1e3 * ([lindex $offsets end] - $reference)}]]]]
    } else {
        set next [expr {$outside + 1}]
        set error_0 [expr {abs([lindex $offsets $outside] - $reference)}]
        set error_1 [expr {abs([lindex $offsets $next] - $reference)}]
        set time_0 [lindex $times $outside]
        set time_1 [lindex $times $next]
        set settled [expr {$time_0 + ($time_1 - $time_0) * ($error_0 - $offset_band) / ($error_0 - $error_1)}]
    }
    if {$stop - $settled < $hold_time} {
        return [list $figures [list [format "the band is reached at %.3f us, less than %.0f us before the run ends" \
            [expr {1e6 * ($settled - $pd_fall)}] [expr {1e6 * $hold_time}]]]]
    }
    dict set figures pd_hold [expr {1e6 * ($settled - $pd_fall)}]
    return [list $figures {}]
}

if {[info script] eq $::argv0} {
    if {[catch {::run::folder $argv} folder]} {
        ::pd_hold::fail $folder
    }

    # Read the setup and the waveforms
    if {[catch {::run::read_setup [file join $folder pd_hold_setup.txt] $::pd_hold::setup_names} setup]} {
        ::pd_hold::fail $setup
    }
    if {[catch {::dft::read_table [file join $folder pd_hold_data.txt] $::pd_hold::columns} table]} {
        ::pd_hold::fail $table
    }
    set times [dict get $table time]
    puts [format "pd_hold: %d samples to %.3f ms, pd high from %.2f us for %.3f ms" [llength $times] \
        [expr {1e3 * [lindex $times end]}] [expr {1e6 * [dict get $setup pd_rise]}] \
        [expr {1e3 * ([dict get $setup pd_fall] - [dict get $setup pd_rise])}]]

    # Judge the run and print what it gives
    if {[catch {::pd_hold::judge_run $table $setup} result]} {
        ::pd_hold::fail $result
    }
    lassign $result figures reasons
    puts [format "pd_hold: pins at %.3f mV, output offset %.3f mV before pd" \
        [dict get $figures pins_mv] [dict get $figures reference_offset]]
    puts [format "pd_hold: integrator difference %.3f mV when pd rises, %.3f mV when it falls, common mode %.4f V" \
        [dict get $figures held_start] [dict get $figures held_end] [dict get $figures held_common_end]]
    foreach reason $reasons {
        puts "pd_hold: $reason"
    }
    foreach name {held_start held_end held_common_end} {
        puts [format "$name = %.6g" [dict get $figures $name]]
    }
    if {[dict exists $figures pd_hold]} {
        puts [format "pd_hold = %.3f" [dict get $figures pd_hold]]
    }
    if {[llength $reasons] > 0} {
        ::pd_hold::fail "[llength $reasons] check(s) left the figure out"
    }
}
