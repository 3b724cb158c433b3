# Test-mode gain against normal-mode gain

source [file join [file dirname [file normalize [info script]]] run.tcl]

set columns {code gain_mag gain_phase_deg short plus minus core_rb}

proc fail {message} {
    puts stderr "testmode: $message"
    exit 1
}

# Read one row per code, each code exactly once
proc read_data {path codes} {
    global columns
    if {![file readable $path]} {
        fail "no data file $path"
    }
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne $columns} {
        fail "$path: header is '$header', expected '$columns'"
    }
    set rows [dict create]
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $columns]} {
            fail "$path: line $line_number has [llength $fields] fields, expected [llength $columns]"
        }
        foreach field $fields {
            if {![regexp $::run::number $field]} {
                fail "$path: line $line_number holds '$field', not a number"
            }
        }
        set code [lindex $fields 0]
        if {$code != int($code) || $code < 0 || $code >= $codes || [dict exists $rows [expr {int($code)}]]} {
            fail "$path: line $line_number has code $code out of range or repeated"
        }
        set row [dict create]
        foreach name $columns field $fields {
            dict set row $name $field
        }
        dict set rows [expr {int($code)}] $row
    }
    if {[dict size $rows] != $codes} {
        fail "$path: [dict size $rows] codes, expected $codes"
    }
    return $rows
}

# Locate the run folder and read the setup that the deck wrote there
if {[catch {::run::folder $argv} folder]} {
    fail $folder
}
if {[catch {::run::read_setup [file join $folder testmode_setup.txt] {vdd k_inj core_min codes pins_plus pins_minus}} setup]} {
    fail $setup
}
dict with setup {}
set codes [expr {int($codes)}]
if {$codes != 32 || $vdd <= 0 || $k_inj <= 0} {
    fail "setup holds $codes codes, vdd $vdd V and k_inj $k_inj"
}
set rows [read_data [file join $folder testmode_data.txt] $codes]
puts "testmode: read $codes codes from $folder"

# Give no figure while the bias core is off in any code
set core_low Inf
dict for {code row} $rows {
    set core_low [expr {min($core_low, [dict get $row core_rb])}]
}
if {$core_low < $core_min} {
    puts [format "testmode: core off, V(core_rb) %.4f V is below %.4f V, no figures" $core_low $core_min]
    exit 0
}

# Check the injection that the pins received
set kinj_measured [expr {($pins_plus - $pins_minus) / (2.0 * $vdd)}]
puts [format "testmode: pin injection %.6f of vdd against the design %.6f" $kinj_measured $k_inj]

# Compare the signed test gain with the normal gain magnitude per code
set worst 0.0
set worst_code -1
set wrong_sign {}
for {set code 0} {$code < $codes} {incr code} {
    set row [dict get $rows $code]
    set gain_mag [dict get $row gain_mag]
    set test_gain [expr {([dict get $row plus] - [dict get $row minus]) / (2.0 * $k_inj * $vdd)}]
    set offset_mv [expr {1000.0 * [dict get $row short]}]
    if {$gain_mag <= 0} {
        fail "code $code: normal gain magnitude $gain_mag"
    }
    set normal_db [expr {20.0 * log10($gain_mag)}]
    if {$test_gain <= 0} {
        puts [format "code %d: normal %.3f dB, phase %.1f deg, test gain %.4f is not positive, pad offset %.3f mV" \
            $code $normal_db [dict get $row gain_phase_deg] $test_gain $offset_mv]
        lappend wrong_sign $code
        continue
    }
    set test_db [expr {20.0 * log10($test_gain)}]
    set error [expr {abs($test_db - $normal_db)}]
    puts [format "code %d: normal %.3f dB, phase %.1f deg, test %.3f dB, difference %.3f dB, pad offset %.3f mV" \
        $code $normal_db [dict get $row gain_phase_deg] $test_db [expr {$test_db - $normal_db}] $offset_mv]
    if {$error > $worst} {
        set worst $error
        set worst_code $code
    }
}

puts [format "kinj_measured = %.6f" $kinj_measured]
if {[llength $wrong_sign] > 0} {
    puts "testmode: test gain not positive at codes [join $wrong_sign {, }], no error_db"
    exit 0
}
puts "testmode: worst code $worst_code"
puts [format "error_db = %.4f" $worst]
