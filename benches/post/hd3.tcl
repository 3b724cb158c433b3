# Third harmonic from the hd3 bench

source [file join [file dirname [file normalize [info script]]] dft.tcl]
source [file join [file dirname [file normalize [info script]]] run.tcl]

proc fail {message} {
    puts stderr "hd3: $message"
    exit 1
}

# Third harmonic relative to the fundamental, in dBc, both over the
# same whole periods of the fundamental
proc hd3_dbc {times values start stop frequency} {
    lassign [::dft::window $times $start $stop $frequency] first count
    set fundamental [::dft::bin $times $values $first $count $frequency]
    set third [::dft::bin $times $values $first $count [expr {3.0 * $frequency}]]
    if {[::dft::magnitude $fundamental] < 1e-9} {
        error "no fundamental at $frequency Hz"
    }
    return [expr {[::dft::db $third] - [::dft::db $fundamental]}]
}

# Peak-to-peak swing of the fundamental alone
proc swing_vpp {times values start stop frequency} {
    return [expr {2.0 * [::dft::magnitude [::dft::phasor $times $values $start $stop $frequency]]}]
}

# Reason why a swing is off its target, or empty where it is within tolerance
proc swing_error {swing target tolerance} {
    set deviation [expr {$swing / $target - 1.0}]
    if {abs($deviation) > $tolerance} {
        return [format "fundamental %.4f Vpp is %+.2f%% from %.4g Vpp, outside %.2g%%" \
            $swing [expr {100.0 * $deviation}] $target [expr {100.0 * $tolerance}]]
    }
    return {}
}

if {[info script] eq $::argv0} {
    if {[catch {::run::folder $argv} folder]} {
        fail $folder
    }

    # Read the window, the target and the output
    set required {frequency start stop swing_target swing_tolerance amplitude runs converged}
    if {[catch {::run::read_setup [file join $folder hd3_setup.txt] $required} setup]} {
        fail $setup
    }
    foreach name $required {
        set $name [dict get $setup $name]
    }
    if {[catch {::dft::read_table [file join $folder hd3_out.txt] {out_diff}} table]} {
        fail $table
    }
    set times [dict get $table time]
    set values [dict get $table out_diff]
    puts "hd3: [llength $times] samples, window [expr {$start * 1e9}] to [expr {$stop * 1e9}] ns"
    puts "hd3: [format %.6g $amplitude] V per side after [expr {int($runs)}] runs, converged $converged in the deck"

    # Judge the swing again here, then take both bins
    if {[catch {swing_vpp $times $values $start $stop $frequency} swing]} {
        fail $swing
    }
    puts "hd3: fundamental [format %.4f $swing] Vpp differential"
    set reason [swing_error $swing $swing_target $swing_tolerance]
    if {$reason ne ""} {
        puts "hd3: $reason, no hd3_dbc"
        exit 0
    }
    if {[catch {hd3_dbc $times $values $start $stop $frequency} result]} {
        fail $result
    }
    puts "hd3_dbc = [format %.2f $result]"
}
