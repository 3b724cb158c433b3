# Chain gain and steps per code

source [file join [file dirname [file normalize [info script]]] dft.tcl]
source [file join [file dirname [file normalize [info script]]] run.tcl]

# Steps counted in steps_ok, the nominal step and end gains, in dB and degrees
set step_low 0.45
set step_high 1.05
set step_nominal 0.75
set phase_limit 10.0
set nominal_gain0 -9.25
set nominal_gain31 14.0

proc fail {message} {
    puts stderr "chain: $message"
    exit 1
}

# Locate the run folder and read the timing that the deck wrote there
if {[catch {::run::folder $argv} folder]} {
    fail $folder
}
if {[catch {::run::read_setup [file join $folder chain_setup.txt] {frequency start dwell settle codes core_min}} setup]} {
    fail $setup
}
foreach name {frequency start dwell settle core_min} {
    set $name [dict get $setup $name]
}
set codes [expr {int([dict get $setup codes])}]
set periods [expr {($dwell - $settle) * $frequency}]
if {$codes != 32 || abs($periods - round($periods)) > 1e-6 || round($periods) < 1} {
    fail "setup holds $codes codes and [format %.6g $periods] periods per dwell"
}

if {[catch {dft::read_table [file join $folder chain_data.txt] {pins output core_rb}} table]} {
    fail $table
}
set times [dict get $table time]
puts "chain: read [llength $times] samples from $folder"

# Give no figure while the bias core is off
set core_rb [lindex [dict get $table core_rb] end]
if {$core_rb < $core_min} {
    puts "chain: core off, V(core_rb) [format %.4f $core_rb] V is below [format %.4f $core_min] V, no figures"
    exit 0
}

# Refer each code's output phasor to the pin phasor over the settled part of its
# dwell. The output is fitted with a line beside the sine, because the offset
# loop is still taking up each code's new offset while the code is measured.
for {set code 0} {$code < $codes} {incr code} {
    set stop [expr {$start + ($code + 1) * $dwell}]
    set begin [expr {$stop - $dwell + $settle}]
    if {[catch {
        set pins [dft::phasor $times [dict get $table pins] $begin $stop $frequency]
        set output [dft::phasor_drift $times [dict get $table output] $begin $stop $frequency]
        set gain [dft::ratio $output $pins]
        set gain_db($code) [dft::db $gain]
    } message]} {
        fail "code $code: $message"
    }
    set phase($code) [dft::phase_deg $gain]
    puts [format "code %d: gain %.3f dB, phase %.1f deg" $code $gain_db($code) $phase($code)]
}

# Judge each step on its size and on both phases against the top code
set top [expr {$codes - 1}]
set steps_ok 0
set reversals 0
set step_min Inf
set step_max -Inf
set step_error 0.0
for {set code 0} {$code < $top} {incr code} {
    set next [expr {$code + 1}]
    set step [expr {$gain_db($next) - $gain_db($code)}]
    set step_min [expr {min($step_min, $step)}]
    set step_max [expr {max($step_max, $step)}]
    set step_error [expr {max($step_error, abs($step - $step_nominal))}]
    if {$step < 0} {
        incr reversals
    }
    set offset [dft::wrap_deg [expr {$phase($code) - $phase($top)}]]
    set offset_next [dft::wrap_deg [expr {$phase($next) - $phase($top)}]]
    if {$step >= $step_low && $step <= $step_high
            && abs($offset) <= $phase_limit && abs($offset_next) <= $phase_limit} {
        incr steps_ok
    } else {
        puts [format "step %d to %d missed: %.3f dB, phases %.1f and %.1f deg from code %d" \
            $code $next $step $offset $offset_next $top]
    }
}

set error0 [expr {abs($gain_db(0) - $nominal_gain0)}]
set error31 [expr {abs($gain_db($top) - $nominal_gain31)}]

puts "steps_ok = $steps_ok"
puts [format "span_db = %.4f" [expr {$gain_db($top) - $gain_db(0)}]]
puts [format "step_min_db = %.4f" $step_min]
puts [format "step_max_db = %.4f" $step_max]
puts [format "step_error_db = %.4f" $step_error]
puts "reversals = $reversals"
puts [format "gain0_db = %.4f" $gain_db(0)]
puts [format "gain31_db = %.4f" $gain_db($top)]
puts [format "nominal_error_db = %.4f" [expr {max($error0, $error31)}]]
