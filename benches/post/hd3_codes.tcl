# Third harmonic over the codes of a gain ramp

source [file join [file dirname [file normalize [info script]]] hd3.tcl]

proc fail {message} {
    puts stderr "hd3_codes: $message"
    exit 1
}

namespace eval ::hd3_codes {
    variable codes {0 1 2 3 4 5 6 7 8 16 24}
}

# Worst (highest) figure of a dict of code and dBc, as a list of code and value
proc ::hd3_codes::worst {results} {
    if {[dict size $results] == 0} {
        error "no codes measured"
    }
    set worst_code {}
    set worst_value {}
    dict for {code value} $results {
        if {![string is double -strict $value]} {
            error "code $code has no figure: '$value'"
        }
        if {$worst_code eq {} || $value > $worst_value} {
            set worst_code $code
            set worst_value $value
        }
    }
    return [list $worst_code $worst_value]
}

# HD3 of one code from its output file, or an error with the reason
proc ::hd3_codes::measure {folder code setup} {
    foreach name [list amplitude_$code runs_$code converged_$code] {
        if {![dict exists $setup $name]} {
            error "code $code: no $name in the setup"
        }
    }
    set frequency [dict get $setup frequency]
    set start [dict get $setup start]
    set stop [dict get $setup stop]
    set table [::dft::read_table [file join $folder hd3_codes_out_$code.txt] {out_diff}]
    set times [dict get $table time]
    set values [dict get $table out_diff]

    # Judge the swing again here, then take both bins
    set swing [swing_vpp $times $values $start $stop $frequency]
    set reason [swing_error $swing [dict get $setup swing_target] [dict get $setup swing_tolerance]]
    if {$reason ne ""} {
        error "code $code: $reason"
    }
    set result [hd3_dbc $times $values $start $stop $frequency]
    puts [format "hd3_codes: code %2d at %.5g V per side, %.4f Vpp, %.2f dBc" \
        $code [dict get $setup amplitude_$code] $swing $result]
    return $result
}

if {[info script] eq $::argv0} {
    if {[catch {::run::folder $argv} folder]} {
        fail $folder
    }
    set required {frequency start stop swing_target swing_tolerance}
    if {[catch {::run::read_setup [file join $folder hd3_codes_setup.txt] $required} setup]} {
        fail $setup
    }

    # Measure every code, and print no worst figure if one is missing
    set results [dict create]
    foreach code $::hd3_codes::codes {
        if {[catch {::hd3_codes::measure $folder $code $setup} result]} {
            fail $result
        }
        dict set results $code $result
    }
    lassign [::hd3_codes::worst $results] code value
    puts "hd3_worst_dbc = [format %.2f $value]"
    puts "hd3_worst_code = $code"
}
