# Bias settling time from the startup bench

source [file join [file dirname [file normalize [info script]]] dft.tcl]
source [file join [file dirname [file normalize [info script]]] run.tcl]

# Settling band and the largest start-up current left at the end, both
# relative to the final core current
set band 0.01
set start_limit 0.01

proc fail {message} {
    puts stderr "startup: $message"
    exit 1
}

# Read core_min from the setup file that the deck writes
proc read_setup {path} {
    if {![file readable $path]} {
        error "no setup file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\s*core_min\s+(\S+)\s*$} $text -> core_min] || ![string is double -strict $core_min]} {
        error "$path: no numeric core_min"
    }
    return $core_min
}

# Time after which every sample stays within band of the last one. The crossing
# out of the band is interpolated between the last sample outside and the next.
proc settle_time {times values band} {
    set final [lindex $values end]
    set limit [expr {$band * abs($final)}]
    set last_out -1
    set index 0
    foreach value $values {
        if {abs($value - $final) > $limit} {
            set last_out $index
        }
        incr index
    }
    if {$last_out < 0} {
        return [lindex $times 0]
    }
    set time_out [lindex $times $last_out]
    set time_in [lindex $times [expr {$last_out + 1}]]
    set error_out [expr {abs([lindex $values $last_out] - $final)}]
    set error_in [expr {abs([lindex $values [expr {$last_out + 1}]] - $final)}]
    return [expr {$time_out + ($time_in - $time_out) * ($error_out - $limit) / ($error_out - $error_in)}]
}

# Judge one run: a list of the figure (or empty) and the reason for no figure
proc judge {times core start core_min} {
    global band start_limit
    set final [lindex $core end]
    if {$final < $core_min} {
        return [list {} "final V(core_rb) [format %.4g $final] V is below core_min $core_min V, the core did not start"]
    }
    set ratio [expr {abs([lindex $start end]) / $final}]
    if {$ratio > $start_limit} {
        return [list {} "the start-up branch still carries [format %.2f [expr {100.0 * $ratio}]]% of the core current"]
    }
    return [list [settle_time $times $core $band] {}]
}

if {[info script] eq $::argv0} {
    if {[catch {::run::folder $argv} folder]} {
        fail $folder
    }

    # Read the setup and the waveforms
    if {[catch {read_setup [file join $folder startup_setup.txt]} core_min]} {
        fail $core_min
    }
    if {[catch {::dft::read_table [file join $folder startup_data.txt] {core_rb start_rb}} table]} {
        fail $table
    }
    set times [dict get $table time]
    set core [dict get $table core_rb]
    set start [dict get $table start_rb]
    puts "startup: [llength $times] samples to [format %.2f [expr {[lindex $times end] * 1e6}]] us"
    puts "startup: final V(core_rb) [format %.4f [lindex $core end]] V, core_min $core_min V"

    # Print the figure, or say why there is none
    lassign [judge $times $core $start $core_min] settle reason
    if {$settle eq ""} {
        puts "startup: no settle_us, $reason"
        exit 0
    }
    puts "startup: start-up branch at [format %.4f [expr {100.0 * abs([lindex $start end]) / [lindex $core end]}]]% of the core current"
    puts "settle_us = [format %.3f [expr {$settle * 1e6}]]"
}
