# Power-down current and wake-up from the powerdown bench

source [file join [file dirname [file normalize [info script]]] dft.tcl]
source [file join [file dirname [file normalize [info script]]] run.tcl]

namespace eval ::powerdown {
    # Settling bands of the wake-up figures
    variable gain_band_db 0.1
    variable common_band 0.010
    variable offset_band 0.001

    # The reference is the mean of the whole periods in the last microsecond
    # before pd rises. Each of them must lie within half of every band of that
    # mean, or the amplifier was still settling when pd rose.
    variable reference_time 1e-6

    # A band is only taken as held when the run goes on inside it for at
    # least this long after the settling time
    variable hold_time 1e-6

    # Supply current and rest levels are averaged over the last microsecond
    # of power-down
    variable rest_time 1e-6

    variable columns {pins out_p out_n supply_current core_rb}
    variable setup_names {core_min tone_frequency pd_rise pd_fall stop step}
}

proc ::powerdown::fail {message} {
    puts stderr "powerdown: $message"
    exit 1
}

proc ::powerdown::mean {values} {
    if {[llength $values] == 0} {
        error "mean of no samples"
    }
    return [expr {[::tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Values of one column at the samples from start (inclusive) to stop (exclusive)
proc ::powerdown::slice {table name start stop} {
    set result {}
    foreach time [dict get $table time] value [dict get $table $name] {
        if {$time >= $start && $time < $stop} {
            lappend result $value
        }
    }
    if {[llength $result] == 0} {
        error "no $name samples from $start to $stop s"
    }
    return $result
}

# Check the data against the timing that the deck wrote beside it
proc ::powerdown::check_timing {table setup} {
    set times [dict get $table time]
    set count [llength $times]
    set step [expr {([lindex $times end] - [lindex $times 0]) / ($count - 1)}]
    if {abs($step - [dict get $setup step]) > 1e-3 * [dict get $setup step]} {
        error "data step is $step s, the deck asked for [dict get $setup step] s"
    }
    if {[lindex $times end] < [dict get $setup stop] - $step} {
        error "data ends at [lindex $times end] s, before the run's end at [dict get $setup stop] s"
    }
    if {!([dict get $setup pd_rise] < [dict get $setup pd_fall])} {
        error "pd falls at [dict get $setup pd_fall] s, not after it rises at [dict get $setup pd_rise] s"
    }
}

# Lowest core voltage before pd rises and the last one. Empty when the core
# runs in both places, else the reason for no figure.
proc ::powerdown::core_check {table setup} {
    variable reference_time
    set core_min [dict get $setup core_min]
    set rise [dict get $setup pd_rise]
    set before [::tcl::mathfunc::min {*}[slice $table core_rb [expr {$rise - $reference_time}] $rise]]
    set last [lindex [dict get $table core_rb] end]
    if {$before < $core_min} {
        return [format "V(core_rb) falls to %.4g V before pd rises, below core_min %g V" $before $core_min]
    }
    if {$last < $core_min} {
        return [format "V(core_rb) ends at %.4g V, below core_min %g V, the core did not start again" $last $core_min]
    }
    return {}
}

# Mean supply current (A) and output levels (V) over the last rest_time of power-down
proc ::powerdown::rest_levels {table setup} {
    variable rest_time
    set fall [dict get $setup pd_fall]
    set start [expr {$fall - $rest_time}]
    if {$start < [dict get $setup pd_rise]} {
        error "power-down is shorter than [expr {$rest_time * 1e6}] us"
    }
    set result [dict create]
    foreach name {supply_current out_p out_n} {
        dict set result $name [mean [slice $table $name $start $fall]]
    }
    return $result
}

# Gain, output common mode and output offset over each whole period of the
# tone, counted from the first sample. The gain is the output tone over the
# pin tone, both taken as one-bin DFTs of that period.
proc ::powerdown::period_table {table frequency} {
    set times [dict get $table time]
    lassign [::dft::window $times [lindex $times 0] [lindex $times end] $frequency] first count
    set step [expr {([lindex $times end] - [lindex $times 0]) / ([llength $times] - 1)}]
    set per_period [expr {int(round(1.0 / ($frequency * $step)))}]

    set difference {}
    set common {}
    foreach positive [dict get $table out_p] negative [dict get $table out_n] {
        lappend difference [expr {$positive - $negative}]
        lappend common [expr {($positive + $negative) / 2.0}]
    }

    set periods {}
    for {set index $first} {$index + $per_period <= $first + $count} {incr index $per_period} {
        set last [expr {$index + $per_period - 1}]
        set pin [::dft::bin $times [dict get $table pins] $index $per_period $frequency]
        set out [::dft::bin $times $difference $index $per_period $frequency]
        lappend periods [dict create \
            start [lindex $times $index] \
            end [expr {[lindex $times $index] + $per_period * $step}] \
            gain [::dft::magnitude [::dft::ratio $out $pin]] \
            common [mean [lrange $common $index $last]] \
            offset [mean [lrange $difference $index $last]]]
    }
    return $periods
}

# Reference gain, common mode and offset from the periods before pd rises.
# Returns the reference and the reasons that it cannot serve.
proc ::powerdown::reference {periods rise} {
    variable reference_time
    variable gain_band_db
    variable common_band
    variable offset_band
    set chosen {}
    foreach period $periods {
        if {[dict get $period start] >= $rise - $reference_time - 1e-12 && [dict get $period end] <= $rise + 1e-12} {
            lappend chosen $period
        }
    }
    if {[llength $chosen] == 0} {
        return [list {} [list "no whole period of the tone lies before pd rises"]]
    }

    set result [dict create]
    foreach name {gain common offset} {
        set values {}
        foreach period $chosen {
            lappend values [dict get $period $name]
        }
        dict set result $name [mean $values]
    }

    # Check that the amplifier was steady
    set reasons {}
    foreach period $chosen {
        set start [format %.3f [expr {[dict get $period start] * 1e6}]]
        if {!([dict get $period gain] > 0.0)} {
            lappend reasons "no output tone in the period at $start us before pd rises"
            continue
        }
        set gain_error [expr {20.0 * log10([dict get $period gain] / [dict get $result gain])}]
        if {abs($gain_error) > $gain_band_db / 2.0} {
            lappend reasons [format "gain moves %.3f dB in the period at %s us before pd rises" $gain_error $start]
        }
        set common_error [expr {[dict get $period common] - [dict get $result common]}]
        if {abs($common_error) > $common_band / 2.0} {
            lappend reasons [format "output common mode moves %.2f mV in the period at %s us before pd rises" [expr {1e3 * $common_error}] $start]
        }
        set offset_error [expr {[dict get $period offset] - [dict get $result offset]}]
        if {abs($offset_error) > $offset_band / 2.0} {
            lappend reasons [format "output offset moves %.3f mV in the period at %s us before pd rises" [expr {1e3 * $offset_error}] $start]
        }
    }
    return [list $result $reasons]
}

# Whether a period lies inside the bands of one wake figure
proc ::powerdown::inside {period reference figure} {
    variable gain_band_db
    variable common_band
    variable offset_band
    if {$figure eq "wake_offset"} {
        return [expr {abs([dict get $period offset] - [dict get $reference offset]) <= $offset_band}]
    }
    set gain [dict get $period gain]
    if {!($gain > 0.0)} {
        return 0
    }
    set gain_error [expr {20.0 * log10($gain / [dict get $reference gain])}]
    set common_error [expr {[dict get $period common] - [dict get $reference common]}]
    return [expr {abs($gain_error) <= $gain_band_db && abs($common_error) <= $common_band}]
}

# Time from pd falling to the end of the last period after it that lies
# outside the bands. Returns the time (or empty) and the reason for none.
# The figure is rounded up to a whole period.
proc ::powerdown::wake_time {periods reference fall figure} {
    variable hold_time
    set after {}
    foreach period $periods {
        if {[dict get $period start] >= $fall - 1e-12} {
            lappend after $period
        }
    }
    if {[llength $after] == 0} {
        return [list {} "no whole period of the tone lies after pd falls"]
    }

    set settled $fall
    foreach period $after {
        if {![inside $period $reference $figure]} {
            set settled [dict get $period end]
        }
    }
    set last [dict get [lindex $after end] end]
    if {$settled >= $last} {
        return [list {} [format "%s: the run ends outside the band at %.3f us" $figure [expr {$last * 1e6}]]]
    }
    if {$last - $settled < $hold_time - 1e-12} {
        return [list {} [format "%s: the band is reached at %.3f us, less than %.1f us before the run ends" \
            $figure [expr {($settled - $fall) * 1e6}] [expr {$hold_time * 1e6}]]]
    }
    return [list [expr {$settled - $fall}] {}]
}

# Judge a run: the figures in print order and the reasons for any left out
proc ::powerdown::judge_run {table setup} {
    check_timing $table $setup
    set reason [core_check $table $setup]
    if {$reason ne ""} {
        return [list {} [list $reason]]
    }

    # Rest in power-down
    set figures [dict create]
    set rest [rest_levels $table $setup]
    dict set figures pd_current [expr {1e6 * [dict get $rest supply_current]}]
    dict set figures rest_out_p [dict get $rest out_p]
    dict set figures rest_out_n [dict get $rest out_n]
    dict set figures rest_difference [expr {1e3 * ([dict get $rest out_p] - [dict get $rest out_n])}]

    # Wake-up against the periods before pd rose
    set periods [period_table $table [dict get $setup tone_frequency]]
    lassign [reference $periods [dict get $setup pd_rise]] reference reasons
    if {[llength $reasons] > 0} {
        return [list $figures $reasons]
    }
    foreach figure {wake wake_offset} {
        lassign [wake_time $periods $reference [dict get $setup pd_fall] $figure] time reason
        if {$time eq ""} {
            lappend reasons $reason
        } else {
            dict set figures $figure [expr {1e6 * $time}]
        }
    }
    dict set figures reference_gain_db [expr {20.0 * log10([dict get $reference gain])}]
    dict set figures reference_common [dict get $reference common]
    dict set figures reference_offset [expr {1e3 * [dict get $reference offset]}]
    return [list $figures $reasons]
}

if {[info script] eq $::argv0} {
    if {[catch {::run::folder $argv} folder]} {
        ::powerdown::fail $folder
    }

    # Read the setup and the waveforms
    if {[catch {::run::read_setup [file join $folder powerdown_setup.txt] $::powerdown::setup_names} setup]} {
        ::powerdown::fail $setup
    }
    if {[catch {::dft::read_table [file join $folder powerdown_data.txt] $::powerdown::columns} table]} {
        ::powerdown::fail $table
    }
    set times [dict get $table time]
    puts "powerdown: [llength $times] samples to [format %.2f [expr {[lindex $times end] * 1e6}]] us"
    puts [format "powerdown: pd high from %.2f to %.2f us, pins at %.3f mV DC" \
        [expr {[dict get $setup pd_rise] * 1e6}] [expr {[dict get $setup pd_fall] * 1e6}] \
        [expr {1e3 * [::powerdown::mean [::powerdown::slice $table pins 0 [dict get $setup pd_rise]]]}]]

    # Judge the run and print what it gives
    if {[catch {::powerdown::judge_run $table $setup} result]} {
        ::powerdown::fail $result
    }
    lassign $result figures reasons
    if {[dict exists $figures reference_gain_db]} {
        puts [format "powerdown: before pd, gain %.3f dB, output common mode %.4f V, output offset %.3f mV" \
            [dict get $figures reference_gain_db] [dict get $figures reference_common] [dict get $figures reference_offset]]
    }
    if {[dict exists $figures pd_current]} {
        puts [format "powerdown: in power-down, out_p %.4f V, out_n %.4f V" \
            [dict get $figures rest_out_p] [dict get $figures rest_out_n]]
    }
    foreach reason $reasons {
        puts "powerdown: $reason"
    }
    if {[dict exists $figures pd_current]} {
        puts [format "pd_current = %.4g" [dict get $figures pd_current]]
        puts [format "rest_out_p = %.4f" [dict get $figures rest_out_p]]
        puts [format "rest_out_n = %.4f" [dict get $figures rest_out_n]]
        puts [format "rest_difference = %.3f" [dict get $figures rest_difference]]
    }
    foreach name {wake wake_offset} {
        if {[dict exists $figures $name]} {
            puts [format "$name = %.3f" [dict get $figures $name]]
        }
    }
    if {[llength $reasons] > 0} {
        ::powerdown::fail "[llength $reasons] check(s) left figures out"
    }
}
