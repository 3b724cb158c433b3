# Corrected output offset at codes 0 and 31

source [file join [file dirname [file normalize [info script]]] run.tcl]
source [file join [file dirname [file normalize [info script]]] oc_table.tcl]

namespace eval ::oc_residual {
    variable codes {0 31}
    variable row_names {code core_rb int_p int_n offset}
    variable columns {offset core_rb}

    # Largest move of the output offset over the transient that still
    # confirms the closed-loop operating point
    variable drift_limit 0.05e-3
}

proc ::oc_residual::fail {message} {
    puts stderr "oc_residual: $message"
    exit 1
}

# Judge one code: its offset at the end of the transient and its largest
# move from the operating point
proc ::oc_residual::judge_code {row table setup} {
    variable drift_limit
    set core_min [dict get $setup core_min]
    set core_low [expr {min([dict get $row core_rb], [::oc::lowest [dict get $table core_rb]])}]
    if {$core_low < $core_min} {
        error [format "V(core_rb) falls to %.4g V, below core_min %g V" $core_low $core_min]
    }
    set times [dict get $table time]
    set stop [dict get $setup stop]
    if {[lindex $times end] < $stop * (1.0 - 1e-6)} {
        error [format "the transient ends at %.4g us, before %.4g us" [expr {[lindex $times end] * 1e6}] [expr {$stop * 1e6}]]
    }
    set start [dict get $row offset]
    set drift 0.0
    foreach offset [dict get $table offset] {
        set drift [expr {max($drift, abs($offset - $start))}]
    }
    if {$drift > $drift_limit} {
        error [format "the output offset moves %.4f mV from the operating point in the transient, more than %.3f mV" \
            [expr {1e3 * $drift}] [expr {1e3 * $drift_limit}]]
    }
    return [dict create offset [lindex [dict get $table offset] end] drift $drift]
}

# Judge both codes: figures in print order and the reasons for any left out
proc ::oc_residual::judge {rows tables setup} {
    variable codes
    set figures [dict create]
    set reasons {}
    foreach code $codes {
        if {[catch {judge_code [dict get $rows $code] [dict get $tables $code] $setup} result]} {
            lappend reasons "code $code: $result"
            continue
        }
        dict set figures offset_code${code}_mv [expr {1e3 * [dict get $result offset]}]
        dict set figures drift_code${code}_mv [expr {1e3 * [dict get $result drift]}]
    }
    return [list $figures $reasons]
}

if {[info script] eq $::argv0} {
    if {[catch {::run::folder $argv} folder]} {
        ::oc_residual::fail $folder
    }

    # Read the operating points and the confirming transients
    if {[catch {::run::read_setup [file join $folder oc_residual_setup.txt] {core_min stop}} setup]} {
        ::oc_residual::fail $setup
    }
    if {[catch {::oc::read_rows [file join $folder oc_residual_data.txt] \
            $::oc_residual::row_names $::oc_residual::codes} rows]} {
        ::oc_residual::fail $rows
    }
    set tables [dict create]
    foreach code $::oc_residual::codes {
        if {[catch {::oc::read_table [file join $folder oc_residual_code$code.txt] time $::oc_residual::columns} table]} {
            ::oc_residual::fail $table
        }
        dict set tables $code $table
        puts [format "oc_residual: code %s, integrator outputs %.4f V and %.4f V, output offset %.4f mV at the operating point" \
            $code [dict get $rows $code int_p] [dict get $rows $code int_n] [expr {1e3 * [dict get $rows $code offset]}]]
    }

    # Judge and print
    lassign [::oc_residual::judge $rows $tables $setup] figures reasons
    foreach reason $reasons {
        puts "oc_residual: $reason"
    }
    dict for {name value} $figures {
        puts [format "%s = %.5f" $name $value]
    }
    if {[llength $reasons] > 0} {
        ::oc_residual::fail "[llength $reasons] check(s) left figures out"
    }
}
