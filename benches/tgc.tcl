# Time-gain-compensation record on the model

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches logic_model.tcl]

set frequency 5e6
set period 20e-9
set decay 0.385
set step_db 0.75
set first_db -9.25
set hold 2e-6
set settle 200e-9

proc fail {message} {
    puts stderr "tgc: $message"
    exit 1
}

# Clock cycle at whose start each code is applied. Code k follows once the echo
# has lost k - 1/2 steps, so the error stays within half a step of the ramp.
proc code_cycles {decay step_db period} {
    set cycles {}
    for {set code 0} {$code < 32} {incr code} {
        set time [expr {$code == 0 ? 0.0 : ($code - 0.5) * $step_db / $decay * 1e-6}]
        lappend cycles [expr {int(ceil($time / $period - 1e-9))}]
    }
    return $cycles
}

# PWL sources of the code bits, each change a quarter period before the edge that takes it
proc code_sources {cycles period vdd} {
    for {set code 1} {$code < [llength $cycles]} {incr code} {
        if {[lindex $cycles $code] <= [lindex $cycles $code-1]} {
            error "code $code is applied at cycle [lindex $cycles $code], not after cycle [lindex $cycles $code-1]"
        }
    }
    set lines {}
    foreach bit {0 1 2 3 4} {
        set points [list 0 0]
        set previous 0
        set code 0
        foreach cycle $cycles {
            set level [expr {($code >> $bit) & 1}]
            if {$level != $previous} {
                set time [expr {($cycle + 0.25) * $period}]
                lappend points [format %.6g $time] [expr {$previous ? $vdd : 0}] \
                    [format %.6g [expr {$time + 100e-12}]] [expr {$level ? $vdd : 0}]
                set previous $level
            }
            incr code
        }
        lappend lines "vcode$bit code$bit 0 pwl([join $points { }])"
    }
    return [join $lines \n]
}

# Gain, output amplitude and ramp error of every whole echo period
proc envelope {table frequency decay first_db start} {
    set times [dict get $table time]
    set inputs [dict get $table input]
    set outputs [dict get $table output]
    set length [expr {1.0 / $frequency}]
    set rows {}
    for {set begin $start} {$begin + $length <= [lindex $times end] + 1e-15} {set begin [expr {$begin + $length}]} {
        set stop [expr {$begin + $length}]
        set pins [dft::phasor $times $inputs $begin $stop $frequency]
        set output [dft::phasor $times $outputs $begin $stop $frequency]
        set gain [dft::db [dft::ratio $output $pins]]
        set middle [expr {0.5 * ($begin + $stop)}]
        set ideal [expr {$first_db + $decay * $middle * 1e6}]
        lappend rows [list $middle [dft::magnitude $output] $gain [expr {$gain - $ideal}]]
    }
    if {[llength $rows] == 0} {
        error "no whole period after [format %.3g $start] s"
    }
    return $rows
}

# Worst and rms ramp error, and the output amplitude range
proc summary {rows} {
    set worst 0.0
    set squares 0.0
    set low Inf
    set high -Inf
    foreach row $rows {
        lassign $row time amplitude gain error
        set worst [expr {max($worst, abs($error))}]
        set squares [expr {$squares + $error * $error}]
        set low [expr {min($low, $amplitude)}]
        set high [expr {max($high, $amplitude)}]
    }
    return [list $worst [expr {sqrt($squares / [llength $rows])}] $low $high]
}

# Mean ramp error and output amplitude over each code's dwell
proc per_code {rows cycles period} {
    set result {}
    set bounds [list {*}[lrange $cycles 1 end] Inf]
    for {set code 0} {$code < 32} {incr code} {
        set begin [expr {[lindex $cycles $code] * $period}]
        set end [expr {[lindex $bounds $code] * $period}]
        set count 0
        set error_sum 0.0
        set amplitude_sum 0.0
        foreach row $rows {
            lassign $row time amplitude gain error
            if {$time > $begin && $time < $end} {
                incr count
                set error_sum [expr {$error_sum + $error}]
                set amplitude_sum [expr {$amplitude_sum + $amplitude}]
            }
        }
        if {$count == 0} {
            error "no echo period inside the dwell of code $code"
        }
        lappend result [list $code $begin [expr {$amplitude_sum / $count}] [expr {$error_sum / $count}]]
    }
    return $result
}

if {[info script] eq $::argv0} {
    if {[llength $argv] != 2} {
        fail "usage: tclsh benches/tgc.tcl MODEL_CARD FOLDER"
    }
    lassign $argv card folder
    set card [file normalize $card]
    set folder [file normalize $folder]
    if {![file readable $card]} {
        fail "no model card $card"
    }
    file mkdir $folder

    if {[catch {
        # Run the code ramp with this card
        set cycles [code_cycles $decay $step_db $period]
        set stop [expr {[lindex $cycles end] * $period + $hold}]
        set channel [open [file join $root benches tgc.sp] r]
        set body [read $channel]
        close $channel
        set channel [open $card r]
        set parameters [read $channel]
        close $channel

        puts "tgc: simulating [format %.1f [expr {$stop * 1e6}]] us of one receive line"
        set table [::logic_model::transient $folder tgc $body "* Code ramp\n[code_sources $cycles $period 1.8]\n$parameters" 2n $stop]

        # Measure the envelope period by period
        set rows [envelope $table $frequency $decay $first_db $settle]
        lassign [summary $rows] worst rms low high
        set codes [per_code $rows $cycles $period]
    } message]} {
        fail $message
    }

    # Write the envelope for the plot
    set channel [open [file join $folder tgc_envelope.txt] w]
    foreach row $rows {
        lassign $row time amplitude gain error
        puts $channel [format "%.6g %.6g %.6g %.6g" [expr {$time * 1e6}] [expr {$amplitude * 1e3}] $gain $error]
    }
    close $channel
    puts [format "tgc: ramp error %.3f dB worst, %.3f dB rms, output %.1f to %.1f mV" $worst $rms [expr {$low * 1e3}] [expr {$high * 1e3}]]

    # Draw the envelope and the error
    set png [file join $root doc tgc.png]
    set plot [join [list \
        "set terminal pngcairo size 640,480 font 'sans,9'" \
        "set output '$png'" \
        "set multiplot layout 2,1" \
        "set grid" \
        "unset key" \
        "set title 'Differential output amplitude, model at tt'" \
        "set ylabel 'mV'" \
        "set xrange \[0:[format %.1f [expr {[lindex $rows end 0] * 1e6}]]\]" \
        "plot '[file join $folder tgc_envelope.txt]' using 1:2 with lines lw 1.5" \
        "set title 'Gain minus the ideal ramp'" \
        "set ylabel 'dB'" \
        "set xlabel 'Time after the transmit pulse (us)'" \
        "plot '[file join $folder tgc_envelope.txt]' using 1:4 with lines lw 1.5" \
        "unset multiplot"] \n]
    if {[catch {exec gnuplot << $plot 2>@1} message]} {
        fail "gnuplot: $message"
    }

    # Write the record
    set channel [open $card r]
    set card_text [string trim [read $channel]]
    close $channel
    set lines {}
    lappend lines "# Time-gain-compensation record" ""
    lappend lines "This file is generated by `make tgc` (benches/tgc.tcl). Do not edit it by hand." ""
    lappend lines "The record runs the gain register and the Verilog-A model through one receive line in ngspice. The echo is a 5 MHz burst at the IP's pins whose amplitude falls by [format %.3f $decay] dB/us, the round-trip loss of tissue at 0.5 dB/cm/MHz and 1540 m/s. The register takes a new code on the 50 MHz ADC sample clock each time the echo has lost another 0.75 dB, from code 0 at the transmit pulse to code 31 at [format %.1f [expr {[lindex $cycles end] * $period * 1e6}]] us. The gain is measured over each whole echo period against the pins and compared with the ideal ramp of -9.25 dB + [format %.3f $decay] dB/us." ""
    lappend lines "The model parameters are those that the model bench extracted at the tt corner from the transistor chain (stage 1 extracted, the other blocks as schematics):" ""
    lappend lines "```" $card_text "```" ""
    lappend lines "## Result" ""
    lappend lines "| Figure | Value |" "|---|---|"
    lappend lines [format "| Worst gain error against the ramp | %.3f dB |" $worst]
    lappend lines [format "| RMS gain error against the ramp | %.3f dB |" $rms]
    lappend lines [format "| Output amplitude, differential | %.1f to %.1f mV |" [expr {$low * 1e3}] [expr {$high * 1e3}]]
    lappend lines [format "| Output level variation | %.2f dB |" [expr {20.0 * log10($high / $low)}]] ""
    lappend lines "The stepped gain leaves a sawtooth of half a step (0.375 dB) about the ramp. The rest of the error is the distance of each code's gain from the nominal law." ""
    lappend lines {![Output envelope and gain error over one receive line](tgc.png)} ""
    lappend lines "## Codes" ""
    lappend lines "| Code | Applied at (us) | Mean output (mV) | Mean gain error (dB) |" "|---|---|---|---|"
    foreach row $codes {
        lassign $row code begin amplitude error
        lappend lines [format "| %d | %.2f | %.1f | %+.3f |" $code [expr {$begin * 1e6}] [expr {$amplitude * 1e3}] $error]
    }
    set channel [open [file join $root doc tgc.md] w]
    puts $channel [join $lines \n]
    close $channel
    puts "tgc: wrote doc/tgc.md and doc/tgc.png"
}
