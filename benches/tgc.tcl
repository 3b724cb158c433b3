# Time-gain-compensation record on the model

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches logic_model.tcl]
source [file join $root benches model.tcl]

set frequency 5e6
set period 20e-9
set decay 0.385
set step_db 0.75
set first_db -9.25
set hold 2e-6
set settle 200e-9

# Mismatch sample of the die whose offsets the record carries
set seed 1

# Codes at which fine2 rises, the offset limit after a rise, and the times
# before and after a rise at which the offset step is read
set rises {4 12 20 28}
set offset_limit 1e-3
set before_rise 10e-9
set after_rise 20e-9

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

# Numbers of a model card, each given exactly once as "+ name = value"
proc card_values {text names} {
    global number
    set values {}
    foreach name $names {
        set found [regexp -all -inline -line "^\\+\\s*$name\\s*=\\s*(\\S+)\\s*\$" $text]
        if {[llength $found] != 2} {
            error "expected one $name in the model card, found [expr {[llength $found] / 2}]"
        }
        set value [lindex $found 1]
        if {![regexp $number $value]} {
            error "$name in the model card is '$value', not a number"
        }
        dict set values $name $value
    }
    return $values
}

# Schematics of the leaf cells that a configuration lists
proc schematic_cells {path} {
    if {![file readable $path]} {
        error "no configuration $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set cells {}
    foreach {line cell} [regexp -all -inline -line {^schematic\s*=\s*"([^"]+)"\s*$} $text] {
        lappend cells $cell
    }
    if {[llength $cells] == 0} {
        error "$path lists no schematic"
    }
    return $cells
}

# Deck of the transistor chain at tt with one mismatch sample, which prints the
# stage-1, stage-2 and output offsets at codes 3 and 4 with the loop off
proc offset_deck {pdk seed cells} {
    global root
    set lines [list "* gainstep stage offsets, tt mismatch sample of seed $seed" \
        ".lib [file join $pdk sky130A libs.tech combined sky130.lib.spice] tt_mm" \
        ".option seed=$seed" ".temp 27" ".param vdd=1.8"]
    foreach cell $cells {
        lappend lines ".include [file join $root $cell]"
    }
    lappend lines ".include [file join $root cells gainstep.spice]" [body model_chain.sp] \
        ".control" "set num_threads = 1" "set numdgt = 10" "alter voc_en dc = 0"
    foreach code {3 4} {
        lappend lines "" "* code $code" [code_lines $code 1.8] [core_check]
        foreach {name plus minus} {stage1 xdut.xcore.s1_p xdut.xcore.s1_n stage2 xdut.xcore.s2_p xdut.xcore.s2_n open out_p out_n} {
            lappend lines "let value = v($plus) - v($minus)" "echo \"${name}_code$code = \$&value\""
        }
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# Offsets at the stage-1 and stage-2 outputs that give the model the open
# output offsets of codes 3 (fine2 = 0) and 4 (fine2 = 1) with its own gains
proc stage_offsets {open3 open4 stage2_db0 stage2_db1 buffer_db} {
    set low [expr {10 ** ($stage2_db0 / 20.0)}]
    set high [expr {10 ** ($stage2_db1 / 20.0)}]
    set buffer [expr {10 ** ($buffer_db / 20.0)}]
    if {abs($high - $low) < 1e-6 * $low} {
        error "the two stage-2 gains are equal, so the offsets cannot be told apart"
    }
    set stage1 [expr {($open4 - $open3) / ($buffer * ($high - $low))}]
    set stage2 [expr {$open3 / $buffer - $low * $stage1}]
    return [list offset_stage1 $stage1 offset_stage2 $stage2]
}

# Value of a column at a time, interpolated in the table
proc value_at {times values time} {
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "no data at [format %.4g $time] s"
    }
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set share [expr {$t1 > $t0 ? ($time - $t0) / ($t1 - $t0) : 0.0}]
    return [expr {[lindex $values $low] + $share * ([lindex $values $high] - [lindex $values $low])}]
}

# Offset just before a rise and its step across the rise
proc offset_step {times offsets rise} {
    global before_rise after_rise
    set before [value_at $times $offsets [expr {$rise - $before_rise}]]
    set after [value_at $times $offsets [expr {$rise + $after_rise}]]
    return [list $before [expr {$after - $before}]]
}

# Time from start until the offset stays within the limit up to stop. Zero when
# it never leaves the limit, and empty when it is still beyond it at stop.
proc settle_time {times offsets start stop limit} {
    if {$stop > [lindex $times end] || $start < [lindex $times 0] || $stop <= $start} {
        error "no data from [format %.4g $start] to [format %.4g $stop] s"
    }
    set last {}
    set next {}
    foreach time $times value $offsets {
        if {$time < $start} {
            continue
        }
        if {$time > $stop} {
            break
        }
        if {abs($value) > $limit} {
            set last [list $time [expr {abs($value)}]]
            set next {}
        } elseif {$last ne {} && $next eq {}} {
            set next [list $time [expr {abs($value)}]]
        }
    }
    if {$last eq {}} {
        return 0.0
    }
    if {$next eq {}} {
        return {}
    }
    lassign $last t0 v0
    lassign $next t1 v1
    set crossing [expr {$t0 + ($v0 - $limit) / ($v0 - $v1) * ($t1 - $t0)}]
    return [expr {$crossing - $start}]
}

# Settling time in us as the record shows it
proc settle_text {back end} {
    if {$back eq {}} {
        return [format "not by the next fine2 change at %.2f us" [expr {$end * 1e6}]]
    }
    if {$back == 0.0} {
        return "never beyond 1 mV"
    }
    return [format "%.2f us" [expr {$back * 1e6}]]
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
    if {![info exists env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    file mkdir $folder

    if {[catch {
        set channel [open $card r]
        set card_text [string trim [read $channel]]
        close $channel
        set gains [card_values $card_text {stage2_db0 stage2_db1 buffer_db hp1_hz}]

        # Measure the die's offsets on the transistors, loop off, inputs at common mode
        set channel [open [file join $folder offsets.sp] w]
        puts $channel [offset_deck $env(PDK_ROOT) $seed [schematic_cells [file join $root signoff gainstep.toml]]]
        close $channel
        puts "tgc: simulating the stage offsets of mismatch sample $seed at tt"
        set readings [read_values [::ngspice::run $folder offsets] \
            {stage1_code3 stage2_code3 open_code3 stage1_code4 stage2_code4 open_code4}]
        set offsets [stage_offsets [dict get $readings open_code3] [dict get $readings open_code4] \
            [dict get $gains stage2_db0] [dict get $gains stage2_db1] [dict get $gains buffer_db]]
        puts [format "tgc: output offsets %.3f mV at code 3 and %.3f mV at code 4, loop off" \
            [expr {[dict get $readings open_code3] * 1e3}] [expr {[dict get $readings open_code4] * 1e3}]]
        puts [format "tgc: offset_stage1 %.3f mV, offset_stage2 %.3f mV" \
            [expr {[dict get $offsets offset_stage1] * 1e3}] [expr {[dict get $offsets offset_stage2] * 1e3}]]
        set die_card $card_text
        dict for {name value} $offsets {
            append die_card "\n+ $name = [format %.6g $value]"
        }

        # Run the code ramp with the die's card
        set cycles [code_cycles $decay $step_db $period]
        set stop [expr {[lindex $cycles end] * $period + $hold}]
        set channel [open [file join $root benches tgc.sp] r]
        set body [read $channel]
        close $channel
        set ramp "* Code ramp\n[code_sources $cycles $period 1.8]\n$die_card"
        puts "tgc: simulating [format %.1f [expr {$stop * 1e6}]] us of one receive line"
        set table [::logic_model::transient $folder tgc $body $ramp 2n $stop]

        # Measure the envelope period by period
        set rows [envelope $table $frequency $decay $first_db $settle]
        lassign [summary $rows] worst rms low high
        set codes [per_code $rows $cycles $period]

        # Run the line again without the echo, so that the output is the offset alone
        if {![regsub -line {^\.param echo_start = \S+$} $body ".param echo_start = 0" quiet]} {
            error "tgc.sp has no echo_start parameter"
        }
        puts "tgc: simulating the same line with the inputs at common mode"
        set quiet_table [::logic_model::transient $folder tgc_offset $quiet $ramp 10n $stop]
        set times [dict get $quiet_table time]
        set offset [dict get $quiet_table output]

        # Read the step at each fine2 rise and its settling up to the next fine2 change.
        # The register takes a code on the clock edge half a period into its cycle.
        set steps {}
        foreach code $rises {
            set rise [expr {([lindex $cycles $code] + 0.5) * $period}]
            set end [expr {$code + 4 < [llength $cycles] ? ([lindex $cycles $code+4] + 0.5) * $period : [lindex $times end]}]
            lassign [offset_step $times $offset $rise] before step
            set back [settle_time $times $offset $rise $end $offset_limit]
            lappend steps [list $code $rise $before $step $back $end]
            puts [format "tgc: rise to code %d at %.2f us, offset %.3f mV before, step %.3f mV, settling %s" \
                $code [expr {$rise * 1e6}] [expr {$before * 1e3}] [expr {$step * 1e3}] [settle_text $back $end]]
        }
    } message]} {
        fail $message
    }

    # Write the envelope and the offset for the plot
    set channel [open [file join $folder tgc_envelope.txt] w]
    foreach row $rows {
        lassign $row time amplitude gain error
        puts $channel [format "%.6g %.6g %.6g %.6g" [expr {$time * 1e6}] [expr {$amplitude * 1e3}] $gain $error]
    }
    close $channel
    set channel [open [file join $folder tgc_offset.txt] w]
    foreach time $times value $offset {
        puts $channel [format "%.6g %.6g" [expr {$time * 1e6}] [expr {$value * 1e3}]]
    }
    close $channel
    puts [format "tgc: ramp error %.3f dB worst, %.3f dB rms, output %.1f to %.1f mV" $worst $rms [expr {$low * 1e3}] [expr {$high * 1e3}]]

    # Draw the envelope, the error and the offset
    set png [file join $root doc tgc.png]
    set plot [join [list \
        "set terminal pngcairo size 640,720 font 'sans,9'" \
        "set output '$png'" \
        "set multiplot layout 3,1" \
        "set grid" \
        "unset key" \
        "set xrange \[0:[format %.1f [expr {[lindex $rows end 0] * 1e6}]]\]" \
        "set title 'Differential output amplitude, model at tt'" \
        "set ylabel 'mV'" \
        "plot '[file join $folder tgc_envelope.txt]' using 1:2 with lines lw 1.5" \
        "set title 'Gain minus the ideal ramp'" \
        "set ylabel 'dB'" \
        "plot '[file join $folder tgc_envelope.txt]' using 1:4 with lines lw 1.5" \
        "set title 'Output offset of the die, inputs at common mode, offset loop on'" \
        "set ylabel 'mV'" \
        "set xlabel 'Time after the transmit pulse (us)'" \
        "plot '[file join $folder tgc_offset.txt]' using 1:2 with lines lw 1.5" \
        "unset multiplot"] \n]
    if {[catch {exec gnuplot << $plot 2>@1} message]} {
        fail "gnuplot: $message"
    }

    # Write the record
    set low_gain [expr {10 ** ([dict get $gains stage2_db0] / 20.0)}]
    set high_gain [expr {10 ** ([dict get $gains stage2_db1] / 20.0)}]
    set buffer_gain [expr {10 ** ([dict get $gains buffer_db] / 20.0)}]
    set predicted [expr {$buffer_gain * [dict get $offsets offset_stage2] * (1.0 - $high_gain / $low_gain)}]
    set tau [expr {1.0 / (2.0 * acos(-1) * [dict get $gains hp1_hz])}]
    set lines {}
    lappend lines "# Time-gain-compensation record" ""
    lappend lines "This file is generated by `make tgc` (benches/tgc.tcl). Do not edit it by hand." ""
    lappend lines "The record runs the gain register and the Verilog-A model through one receive line in ngspice, with the offset loop on (oc_en high) and pd low. The echo is a 5 MHz burst at the IP's pins whose amplitude falls by [format %.3f $decay] dB/us, the round-trip loss of tissue at 0.5 dB/cm/MHz and 1540 m/s. The register takes a new code on the 50 MHz ADC sample clock each time the echo has lost another 0.75 dB, from code 0 at the transmit pulse to code 31 at [format %.1f [expr {[lindex $cycles end] * $period * 1e6}]] us. The gain is measured over each whole echo period against the pins and compared with the ideal ramp of -9.25 dB + [format %.3f $decay] dB/us." ""
    lappend lines "The model parameters are those that the model bench extracted at the tt corner from the transistor chain (stage 1 extracted, the other blocks as schematics), with the offset loop corners hp0_hz and hp1_hz from its oc_corner run. The two stage offsets at the end are those of one die, described below." ""
    lappend lines "```" $die_card "```" ""
    lappend lines "## Result" ""
    lappend lines "| Figure | Value |" "|---|---|"
    lappend lines [format "| Worst gain error against the ramp | %.3f dB |" $worst]
    lappend lines [format "| RMS gain error against the ramp | %.3f dB |" $rms]
    lappend lines [format "| Output amplitude, differential | %.1f to %.1f mV |" [expr {$low * 1e3}] [expr {$high * 1e3}]]
    lappend lines [format "| Output level variation | %.2f dB |" [expr {20.0 * log10($high / $low)}]]
    set largest 0.0
    set longest 0.0
    set unsettled {}
    foreach row $steps {
        lassign $row code rise before step back end
        set largest [expr {max($largest, abs($step))}]
        if {$back eq {}} {
            lappend unsettled $end
        } elseif {$back > $longest} {
            set longest $back
        }
    }
    if {[llength $unsettled]} {
        set shown [settle_text {} [lindex $unsettled 0]]
    } else {
        set shown [settle_text $longest 0.0]
    }
    lappend lines [format "| Largest output offset step at a fine2 rise | %.3f mV |" [expr {$largest * 1e3}]]
    lappend lines "| Longest time back within 1 mV after a fine2 rise | $shown |" ""
    lappend lines "The stepped gain leaves a sawtooth of half a step (0.375 dB) about the ramp. The rest of the error is the distance of each code's gain from the nominal law." ""
    lappend lines {![Output envelope, gain error and output offset over one receive line](tgc.png)} ""
    lappend lines "## Offset at the fine2 rises" ""
    lappend lines [format "The die is mismatch sample %d of the transistor circuit at tt (the kit's tt_mm models with `.option seed=%d`, 27 C, 1.8 V, every block as its schematic). Its offsets are read from an operating point with the offset loop off (oc_en low) and the inputs at common mode, at code 3 and code 4, the two sides of the first fine2 rise. The table gives the differential voltages at the stage outputs and at the pins." $seed $seed] ""
    lappend lines "| Code | Stage-1 output (mV) | Stage-2 output (mV) | Output (mV) |" "|---|---|---|---|"
    set own {}
    foreach code {3 4} gain [list $low_gain $high_gain] {
        lappend lines [format "| %d | %+.3f | %+.3f | %+.3f |" $code [expr {[dict get $readings stage1_code$code] * 1e3}] \
            [expr {[dict get $readings stage2_code$code] * 1e3}] [expr {[dict get $readings open_code$code] * 1e3}]]
        lappend own [expr {([dict get $readings stage2_code$code] - $gain * [dict get $readings stage1_code$code]) * 1e3}]
    }
    lappend lines "" [format "Stage 2's own offset changes with fine2 in the transistor circuit, because its degeneration does (%+.3f mV at its output at code 3 and %+.3f mV at code 4, with the stage-1 reading taken through the model's stage-2 gain). The model holds one offset_stage2, so offset_stage1 and offset_stage2 are fitted to give the model the open output offsets of the transistors at both codes with its own stage-2 and buffer gains. The step at the rise from code 3 to code 4 then matches that of the transistors for a loop that settles to zero." {*}$own]
    lappend lines "" "| Parameter | Value |" "|---|---|"
    lappend lines [format "| offset_stage1 | %+.3f mV |" [expr {[dict get $offsets offset_stage1] * 1e3}]]
    lappend lines [format "| offset_stage2 | %+.3f mV |" [expr {[dict get $offsets offset_stage2] * 1e3}]] ""
    lappend lines [format "The output offset is taken from a second run of the same line with the inputs at common mode. Before a fine2 rise the loop has cancelled the offset at the low stage-2 gain. The rise multiplies what reaches stage 2 by the ratio of the two gains, so the output offset steps by offset_stage2 times the buffer gain times (1 - A1/A0), where A1/A0 = %.4f is the ratio of the two stage-2 gains. That is %+.3f mV for this die, and the loop then takes it up with the corner at fine2 = 1 (hp1_hz, a time constant of %.2f us). The step is read from %.0f ns before the rise to %.0f ns after it. The settling time runs from the rise until the offset stays within 1 mV of zero, where the model's loop settles, up to the next fine2 change. The falls at the coarse steps (codes 7 to 8, 15 to 16 and 23 to 24) step the offset back, and what is left of them is the offset that the later rises start from. The loop of the transistors settles to its own residual rather than to zero, which the model leaves out." \
        [expr {$high_gain / $low_gain}] [expr {$predicted * 1e3}] [expr {$tau * 1e6}] [expr {$before_rise * 1e9}] [expr {$after_rise * 1e9}]] ""
    lappend lines "| Rise | At (us) | Offset before (mV) | Step (mV) | Back within 1 mV after |" "|---|---|---|---|---|"
    foreach row $steps {
        lassign $row code rise before step back end
        set shown [settle_text $back $end]
        lappend lines [format "| %d to %d | %.2f | %+.3f | %+.3f | %s |" [expr {$code - 1}] $code [expr {$rise * 1e6}] \
            [expr {$before * 1e3}] [expr {$step * 1e3}] $shown]
    }
    lappend lines ""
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
