# Stand-in for signoff sim in the crossings tests

lassign $argv command config bench corner_flag corner at_flag at
set options [lrange $argv 11 end]
if {$command ne "sim" || $corner_flag ne "--corner" || $at_flag ne "--at" || [lrange $argv 7 8] ne {-j 1} || [lindex $argv 9] ne "--out" || $options ni {{} {--samples 0}}} {
    puts "unexpected arguments: $argv"
    exit 2
}
set samples [expr {$options eq ""}]

# Check that the configuration holds the crossing
set channel [open $config r]
set text [read $channel]
close $channel
if {![string match "*name = \"$corner\"*" $text]} {
    puts "no corner $corner in $config"
    exit 2
}

# Stand for an edit made while the runs go on
if {[info exists env(CROSSINGS_TOUCH)]} {
    close [open $env(CROSSINGS_TOUCH) w]
}

# Print what signoff prints for each case
set where "$corner $at"
switch -- $bench {
    chain {
        puts "row function, met on the schematic: 31 steps (at least 31) at $where"
        if {$samples} {
            puts "row steps_mismatch, missed on the schematic: 30 steps (at least 31) at $where sample 7; 10 values from 30 to 31, 1 outside"
            exit 1
        }
    }
    offset {
        if {!$samples} {
            puts "offset $where: no row left to run"
            exit 1
        }
        puts "row offset, missed on the schematic: 2.102471 mV (at most 2) at $corner, sigma of 30 samples"
        exit 1
    }
    ac31 {
        puts "ac31 $where: mid_db=14.117, bw_mhz=163.4"
        puts "row bandwidth, met on the schematic: 163.4 MHz (at least 60) at $where"
        puts "Not a sign-off. Schematic of bias, ladder; runs in [lindex $argv 10]/spec"
    }
    hd3 {
        if {$at eq "vcm=1.0"} {
            puts "row hd3, missed on the schematic: -44.75 dBc (at most -45) at $where"
            puts "row hd3_common_mode, missed on the schematic: -44.75 dBc (at most -45) at $where"
            exit 1
        }
        puts "row hd3, met on the schematic: -54.84 dBc (at most -45) at $where"
        puts "row hd3_common_mode, met on the schematic: -54.84 dBc (at most -45) at $where"
    }
    noise31 {
        puts "row noise, not measured: 1 of 1 runs gave no value: at $where, no line 'vn_nv = number' was printed (only: none); see run.log"
        exit 1
    }
    power {
        puts "row power, met on the schematic: nan mW (at most 12) at $where"
    }
    loop {
        puts "Traceback (most recent call last):"
        exit 2
    }
    startup {
        puts "row startup, met on the schematic: 1.004 us (at most 10) at $where"
    }
}
exit 0
