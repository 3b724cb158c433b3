# Third harmonic from the hd3 bench

source [file join [file dirname [file normalize [info script]]] dft.tcl]
source [file join [file dirname [file normalize [info script]]] run.tcl]

# Window of whole periods after the input settles
set frequency 5e6
set start 400e-9
set stop 1200e-9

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

if {[info script] eq $::argv0} {
    if {[catch {::run::folder $argv} folder]} {
        fail $folder
    }

    # Read the output and take both bins
    if {[catch {::dft::read_table [file join $folder hd3_out.txt] {out_diff}} table]} {
        fail $table
    }
    set times [dict get $table time]
    set values [dict get $table out_diff]
    puts "hd3: [llength $times] samples, window [expr {$start * 1e9}] to [expr {$stop * 1e9}] ns"
    if {[catch {hd3_dbc $times $values $start $stop $frequency} result]} {
        fail $result
    }
    set swing [expr {2.0 * [::dft::magnitude [::dft::phasor $times $values $start $stop $frequency]]}]
    puts "hd3: fundamental [format %.4f $swing] Vpp differential"
    puts "hd3_dbc = [format %.2f $result]"
}
