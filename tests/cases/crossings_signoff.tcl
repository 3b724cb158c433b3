# Stand-in for signoff sim in the crossings tests

# Read the arguments
set arguments [lassign $argv command config]
set benches {}
while {[llength $arguments] > 0 && ![string match -* [lindex $arguments 0]]} {
    set arguments [lassign $arguments bench]
    lappend benches $bench
}
if {$command ne "sim" || [llength $arguments] != 8 || [lindex $arguments 0] ne "--corner" || [lindex $arguments 2] ne "--at"
        || [lindex $arguments 4] ne "-j" || [lindex $arguments 6] ne "--out" || [llength $benches] == 0} {
    puts "unexpected arguments: $argv"
    exit 2
}
lassign $arguments - corner - at - jobs - out

# Check that the configuration holds the crossing and every bench
set channel [open $config r]
set text [read $channel]
close $channel
foreach name [list $corner {*}$benches] {
    if {![string match "*name = \"$name\"*" $text]} {
        puts "no $name in $config"
        exit 2
    }
}

# Stand for an edit made while the runs go on
if {[info exists env(CROSSINGS_TOUCH)]} {
    close [open $env(CROSSINGS_TOUCH) w]
}

# A crash leaves no values file
if {"loop" in $benches} {
    puts "Traceback (most recent call last):\n  KeyError: 'vcm'"
    exit 2
}

# Print and write what signoff gives for each case
set where "$corner $at"
set values [list "row,where,value,unit,netlist"]
set status 0
foreach bench $benches {
    switch -- $bench {
        ac31 {
            puts "row bandwidth, met on the schematic: 163.4 MHz (at least 60) at $where"
            lappend values "bandwidth,$where,163.4,MHz,schematic"
        }
        hd3 {
            if {$at eq "vcm=1.0"} {
                puts "row hd3, missed on the schematic: -44.75 dBc (at most -45) at $where"
                lappend values "hd3,$where,-44.75,dBc,schematic"
                set status 1
            } else {
                puts "row hd3, met on the schematic: -54.84 dBc (at most -45) at $where"
                lappend values "hd3,$where,-54.84,dBc,schematic"
            }
        }
        noise31 {
            puts "row noise, not measured: 1 of 1 runs gave no value: at $where, no line 'vn_nv = number' was printed (only: none); see run.log"
            set status 1
        }
        power {
            puts "row power, met on the schematic: 7.6 mW (at most 12) at $where"
        }
        offset {
            puts "row offset, missed on the schematic: 2.102471 mV (at most 2) at $where, sigma of 30 samples"
            lappend values "offset,\"$where, sigma of 30 samples\",2.102471,mV,schematic"
            set status 1
        }
        startup {
            puts "row startup, met on the schematic: 1.004 us (at most 10) at $where"
            lappend values "startup,$where,1.004,us,schematic"
        }
        spread31 {
            puts "row gain31_spread, met on the schematic: 0.1 dB (at most 1) at $where"
            lappend values "gain31_spread,$where,nan,dB,schematic"
        }
    }
}
puts "Not a sign-off. Schematic of bias, ladder; runs in $out/spec"
file mkdir [file join $out spec]
set channel [open [file join $out spec values.csv] w]
puts $channel [join $values \n]
close $channel
exit $status
