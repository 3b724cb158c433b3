# Offset-loop gain and phase margin at both fine2 settings

source [file join [file dirname [file normalize [info script]]] run.tcl]
source [file join [file dirname [file normalize [info script]]] loop.tcl]
source [file join [file dirname [file normalize [info script]]] oc_table.tcl]

namespace eval ::oc_loop {
    variable codes {27 31}
    variable low_code 27
    variable low_frequency 10.0
    variable columns {drive_re drive_im load_re load_im into_drive_re into_drive_im}

    # The integrator output drives the auxiliary gates from an impedance
    # about a hundred times lower than theirs, so up to the crossover the
    # voltage injection alone must give nearly the combined loop gain. A
    # larger difference means that the two injections do not see one loop.
    variable agreement 0.1

    # Largest error of the 1 V differential voltage injection
    variable probe_tolerance 1e-6
}

proc ::oc_loop::fail {message} {
    puts stderr "oc_loop: $message"
    exit 1
}

proc ::oc_loop::divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0.0} {
        error "division by zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

proc ::oc_loop::multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

# Loop gain of one setting from its two injections. tv = -drive / load from
# the voltage run, ti = into_drive / (1 - into_drive) from the current run,
# and T = (tv ti - 1) / (tv + ti + 2). Returns the frequencies, the real and
# imaginary parts of T and those of tv.
proc ::oc_loop::combine {table} {
    variable probe_tolerance
    set reals {}
    set imaginaries {}
    set voltage_reals {}
    set voltage_imaginaries {}
    foreach frequency [dict get $table frequency] \
            drive_re [dict get $table drive_re] drive_im [dict get $table drive_im] \
            load_re [dict get $table load_re] load_im [dict get $table load_im] \
            into_re [dict get $table into_drive_re] into_im [dict get $table into_drive_im] {
        set probe [expr {hypot($load_re - $drive_re - 1.0, $load_im - $drive_im)}]
        if {$probe > $probe_tolerance} {
            error [format "the probe carries %.6g%+.6gj V at %.4g Hz, not 1 V" \
                [expr {$load_re - $drive_re}] [expr {$load_im - $drive_im}] $frequency]
        }
        set tv [divide [list [expr {-$drive_re}] [expr {-$drive_im}]] [list $load_re $load_im]]
        set ti [divide [list $into_re $into_im] [list [expr {1.0 - $into_re}] [expr {-$into_im}]]]
        lassign [multiply $tv $ti] product_re product_im
        lassign $tv tv_re tv_im
        lassign $ti ti_re ti_im
        lassign [divide [list [expr {$product_re - 1.0}] $product_im] \
            [list [expr {$tv_re + $ti_re + 2.0}] [expr {$tv_im + $ti_im}]]] loop_re loop_im
        lappend reals $loop_re
        lappend imaginaries $loop_im
        lappend voltage_reals $tv_re
        lappend voltage_imaginaries $tv_im
    }
    return [list [dict get $table frequency] $reals $imaginaries $voltage_reals $voltage_imaginaries]
}

# Largest |tv / T - 1| up to the frequency given
proc ::oc_loop::disagreement {frequencies reals imaginaries voltage_reals voltage_imaginaries up_to} {
    set worst 0.0
    foreach frequency $frequencies real $reals imaginary $imaginaries \
            voltage_real $voltage_reals voltage_imaginary $voltage_imaginaries {
        if {$frequency > $up_to} {
            break
        }
        lassign [divide [list $voltage_real $voltage_imaginary] [list $real $imaginary]] ratio_re ratio_im
        set worst [expr {max($worst, hypot($ratio_re - 1.0, $ratio_im))}]
    }
    return $worst
}

# Judge one setting: a dict of its margin, crossover, low-frequency gain and
# injection disagreement
proc ::oc_loop::judge_setting {table} {
    variable agreement
    variable low_frequency
    lassign [combine $table] frequencies reals imaginaries voltage_reals voltage_imaginaries
    lassign [::loop::margin $frequencies $reals $imaginaries] pm crossover count
    set difference [disagreement $frequencies $reals $imaginaries $voltage_reals $voltage_imaginaries $crossover]
    if {$difference > $agreement} {
        error [format "the voltage injection alone differs from the combined loop gain by %.3g below the crossover, more than %g" \
            $difference $agreement]
    }
    lassign [::loop::bode $reals $imaginaries] magnitudes phases
    set low [::oc::at_frequency $frequencies $magnitudes $low_frequency]
    return [dict create pm $pm crossover $crossover count $count low_db $low disagreement $difference]
}

# Judge both settings: figures in print order and the reasons for any left out
proc ::oc_loop::judge {rows tables core_min} {
    variable codes
    variable low_code
    set figures [dict create]
    set reasons {}
    foreach code $codes {
        set core [dict get $rows $code core_rb]
        if {$core < $core_min} {
            lappend reasons [format "code %s: V(core_rb) %.4g V, below core_min %g V" $code $core $core_min]
        }
    }
    if {[llength $reasons] > 0} {
        return [list $figures $reasons]
    }

    set margins {}
    foreach code $codes {
        if {[catch {judge_setting [dict get $tables $code]} result]} {
            lappend reasons "code $code: $result"
            continue
        }
        dict set figures pm_code${code}_deg [dict get $result pm]
        dict set figures crossover_code${code}_khz [expr {[dict get $result crossover] / 1e3}]
        dict set figures gain_low_code${code}_db [dict get $result low_db]
        dict set figures disagreement_code${code} [dict get $result disagreement]
        lappend margins [dict get $result pm]
    }
    if {[llength $reasons] > 0} {
        return [list $figures $reasons]
    }
    dict set figures pm_deg [::tcl::mathfunc::min {*}$margins]
    dict set figures gain_low_db [dict get $figures gain_low_code${low_code}_db]
    return [list $figures $reasons]
}

if {[info script] eq $::argv0} {
    if {[catch {::run::folder $argv} folder]} {
        ::oc_loop::fail $folder
    }

    # Read the operating points and both settings' injections
    if {[catch {::run::read_setup [file join $folder oc_loop_setup.txt] {core_min}} setup]} {
        ::oc_loop::fail $setup
    }
    if {[catch {::oc::read_rows [file join $folder oc_loop_data.txt] {code core_rb int_p int_n} $::oc_loop::codes} rows]} {
        ::oc_loop::fail $rows
    }
    set tables [dict create]
    foreach code $::oc_loop::codes {
        if {[catch {::oc::read_table [file join $folder oc_loop_code$code.txt] frequency $::oc_loop::columns} table]} {
            ::oc_loop::fail $table
        }
        dict set tables $code $table
        puts [format "oc_loop: code %s, integrator outputs %.4f V and %.4f V, %d points from %g to %g Hz" \
            $code [dict get $rows $code int_p] [dict get $rows $code int_n] [llength [dict get $table frequency]] \
            [lindex [dict get $table frequency] 0] [lindex [dict get $table frequency] end]]
    }

    # Judge and print
    lassign [::oc_loop::judge $rows $tables [dict get $setup core_min]] figures reasons
    foreach reason $reasons {
        puts "oc_loop: $reason"
    }
    dict for {name value} $figures {
        if {[string match disagreement_* $name]} {
            puts [format "%s = %.3e" $name $value]
        } else {
            puts [format "%s = %.3f" $name $value]
        }
    }
    if {[llength $reasons] > 0} {
        ::oc_loop::fail "[llength $reasons] check(s) left figures out"
    }
}
