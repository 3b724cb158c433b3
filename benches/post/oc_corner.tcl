# High-pass corner and in-band gain change of the offset loop

source [file join [file dirname [file normalize [info script]]] run.tcl]
source [file join [file dirname [file normalize [info script]]] oc_table.tcl]

namespace eval ::oc_corner {
    variable codes {0 3 4 31}
    variable columns {code core_on core_off off_db}
    variable reference_frequency 1e6
}

proc ::oc_corner::fail {message} {
    puts stderr "oc_corner: $message"
    exit 1
}

# Lowest frequency where the gain (dB) comes within 3 dB of its value at the
# reference frequency, interpolated in log frequency. Returns the corner and
# the reference gain.
proc ::oc_corner::corner {frequencies gains} {
    variable reference_frequency
    set reference [::oc::at_frequency $frequencies $gains $reference_frequency]
    set target [expr {$reference - 3.0}]
    if {[lindex $gains 0] >= $target} {
        error [format "the gain at %g Hz is already within 3 dB of its %g Hz value" \
            [lindex $frequencies 0] $reference_frequency]
    }
    for {set index 1} {$index < [llength $frequencies]} {incr index} {
        set high [lindex $gains $index]
        if {$high >= $target} {
            set low [lindex $gains [expr {$index - 1}]]
            set fraction [expr {($target - $low) / ($high - $low)}]
            set log_low [expr {log10([lindex $frequencies [expr {$index - 1}]])}]
            set log_high [expr {log10([lindex $frequencies $index])}]
            return [list [expr {pow(10.0, $log_low + $fraction * ($log_high - $log_low))}] $reference]
        }
    }
    error "the gain never comes within 3 dB of its $reference_frequency Hz value"
}

# Judge the codes: figures in print order and the reasons for any left out.
# responses maps each code to its {frequencies gains} sweep.
proc ::oc_corner::judge {rows responses core_min} {
    variable codes
    set figures [dict create]
    set reasons {}

    # Check the bias core in every operating point
    foreach code $codes {
        foreach leg {core_on core_off} {
            set core [dict get $rows $code $leg]
            if {$core < $core_min} {
                lappend reasons [format "code %s: V(core_rb) %.4g V with the loop %s, below core_min %g V" \
                    $code $core [string range $leg 5 end] $core_min]
            }
        }
    }
    if {[llength $reasons] > 0} {
        return [list $figures $reasons]
    }

    # Corner and in-band change per code
    set corners {}
    set changes {}
    foreach code $codes {
        if {[catch {corner {*}[dict get $responses $code]} result]} {
            lappend reasons "code $code: $result"
            continue
        }
        lassign $result frequency on_db
        set change [expr {$on_db - [dict get $rows $code off_db]}]
        dict set figures corner_code${code}_khz [expr {$frequency / 1e3}]
        dict set figures inband_code${code}_db $change
        lappend corners $frequency
        lappend changes [expr {abs($change)}]
    }
    if {[llength $reasons] > 0} {
        return [list $figures $reasons]
    }
    dict set figures corner_min_khz [expr {[::tcl::mathfunc::min {*}$corners] / 1e3}]
    dict set figures corner_max_khz [expr {[::tcl::mathfunc::max {*}$corners] / 1e3}]
    dict set figures inband_db [::tcl::mathfunc::max {*}$changes]
    return [list $figures $reasons]
}

# Write the closed-loop responses side by side for the datasheet
proc ::oc_corner::write_response {path responses} {
    variable codes
    set frequencies [lindex [dict get $responses [lindex $codes 0]] 0]
    foreach code $codes {
        set other [lindex [dict get $responses $code] 0]
        if {[llength $other] != [llength $frequencies]} {
            error "code $code has [llength $other] frequencies, code [lindex $codes 0] has [llength $frequencies]"
        }
        foreach first $frequencies frequency $other {
            if {abs($frequency - $first) > 1e-9 * $first} {
                error "code $code is swept at $frequency Hz where code [lindex $codes 0] has $first Hz"
            }
        }
    }
    set channel [open $path w]
    set header frequency
    foreach code $codes {
        append header " code${code}_db"
    }
    puts $channel $header
    for {set index 0} {$index < [llength $frequencies]} {incr index} {
        set line [format %.6e [lindex $frequencies $index]]
        foreach code $codes {
            append line [format " %.5f" [lindex [dict get $responses $code] 1 $index]]
        }
        puts $channel $line
    }
    close $channel
}

if {[info script] eq $::argv0} {
    if {[catch {::run::folder $argv} folder]} {
        ::oc_corner::fail $folder
    }

    # Read the operating points, loop-off gains and closed-loop sweeps
    if {[catch {::run::read_setup [file join $folder oc_corner_setup.txt] {core_min}} setup]} {
        ::oc_corner::fail $setup
    }
    if {[catch {::oc::read_rows [file join $folder oc_corner_data.txt] \
            $::oc_corner::columns $::oc_corner::codes} rows]} {
        ::oc_corner::fail $rows
    }
    set responses [dict create]
    foreach code $::oc_corner::codes {
        if {[catch {::oc::read_table [file join $folder oc_corner_code$code.txt] frequency {gain_db}} table]} {
            ::oc_corner::fail $table
        }
        dict set responses $code [list [dict get $table frequency] [dict get $table gain_db]]
    }
    puts "oc_corner: read codes [join $::oc_corner::codes {, }] from $folder"

    # Keep the responses for the datasheet
    if {[catch {::oc_corner::write_response [file join $folder oc_corner_response.txt] $responses} message]} {
        ::oc_corner::fail $message
    }

    # Judge and print
    lassign [::oc_corner::judge $rows $responses [dict get $setup core_min]] figures reasons
    foreach code $::oc_corner::codes {
        if {[dict exists $figures corner_code${code}_khz]} {
            puts [format "oc_corner: code %d, corner %.2f kHz, 1 MHz gain %.4f dB on, %.4f dB off" \
                $code [dict get $figures corner_code${code}_khz] \
                [expr {[dict get $rows $code off_db] + [dict get $figures inband_code${code}_db]}] \
                [dict get $rows $code off_db]]
        }
    }
    foreach reason $reasons {
        puts "oc_corner: $reason"
    }
    dict for {name value} $figures {
        puts [format "%s = %.4f" $name $value]
    }
    if {[llength $reasons] > 0} {
        ::oc_corner::fail "[llength $reasons] check(s) left figures out"
    }
}
