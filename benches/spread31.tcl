# Code-31 gain spread against the typical corner

set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "spread31: $message"
    exit 1
}

# Read the one gain31_db line of an ngspice log
proc read_gain {log} {
    set found [regexp -all -inline -line {^gain31_db = (\S+)\s*$} $log]
    if {[llength $found] != 2} {
        error "expected one gain31_db line, found [expr {[llength $found] / 2}]"
    }
    set value [lindex $found 1]
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        error "gain31_db is '$value', not a number"
    }
    return $value
}

# Distance of the corner's gain from the typical one, in dB
proc spread_db {corner typical} {
    return [expr {abs($corner - $typical)}]
}

# Write a deck from a header and the bench body, run it, and read its gain
proc simulate {folder name header} {
    global root
    set channel [open [file join $root benches spread31.sp] r]
    set body [read $channel]
    close $channel
    set body [regsub {^[^\n]*\n} $body ""]

    set deck [file join $folder $name.sp]
    set channel [open $deck w]
    puts $channel "* gainstep code 31 gain, $name"
    puts $channel $header
    puts $channel ".include $::env(SIGNOFF_NETLIST)"
    puts $channel ".include [file join $root cells gainstep.spice]"
    puts $channel $body
    close $channel

    puts "spread31: simulating $name"
    if {[catch {exec ngspice -b $deck 2>@1} log]} {
        set channel [open [file join $folder $name.log] w]
        puts $channel $log
        close $channel
        error "ngspice failed on $name.sp, see $name.log"
    }
    set channel [open [file join $folder $name.log] w]
    puts $channel $log
    close $channel
    return [read_gain $log]
}

if {[info script] eq $::argv0} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER PDK_ROOT} {
        if {![info exists env($name)]} {
            fail "$name is not set"
        }
    }
    set folder $env(SIGNOFF_DIR)

    # Simulate this corner with its own header, then the kit's typical corner
    set header ".include $env(SIGNOFF_HEADER)"
    set typical [join [list \
        ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" \
        ".temp 27" \
        ".param vdd=1.8"] \n]
    if {[catch {
        set gain_corner [simulate $folder corner $header]
        set gain_typical [simulate $folder typical $typical]
    } message]} {
        fail $message
    }

    puts "spread31: code 31 gain [format %.3f $gain_corner] dB at $env(SIGNOFF_CORNER), [format %.3f $gain_typical] dB at tt 27 C 1.8 V"
    puts "spread_db = [format %.3f [spread_db $gain_corner $gain_typical]]"
}
