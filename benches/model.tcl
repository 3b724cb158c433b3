# Verilog-A model parameters and model against transistors

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches post dft.tcl]
source [file join $root benches post ngspice.tcl]

set number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}

# Bias core threshold, test frequency and the output amplitude of the cubic run
set core_min 0.017
set frequency 5e6
set hd3_target 0.25

# Sweep of the response at every code. It starts at the test frequency, so its
# first point is the gain that the model is judged on and the -3 dB reference.
set sweep_stop 3e9
set sweep_points 40

# Codes of the block runs and the parameters that each gives
set block_runs {
    0  {ladder_db3 ladder}
    8  {ladder_db2 ladder}
    16 {ladder_db1 ladder}
    24 {ladder_db0 ladder stage1_db0 stage1 stage2_db0 stage2 buffer_db buffer input_resistance input}
    25 {stage1_db1 stage1}
    26 {stage1_db2 stage1}
    27 {stage1_db3 stage1}
    28 {stage2_db1 stage2}
}

# Offset loop corners from the oc_corner run. The loop corner moves with fine2
# alone, so codes 0 and 3 (fine2 = 0) give hp0_hz and codes 4 and 31 (fine2 = 1)
# give hp1_hz, each the mean of its two codes.
set loop_codes {hp0_hz {0 3} hp1_hz {4 31}}

# Name of the pole factor of a code's tap and fine setting (code[2:0])
proc scale_name {code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 31} {
        error "code '$code' is not 0 to 31"
    }
    return pole_scale_tap[expr {3 - ($code >> 3)}]_fine[expr {$code & 7}]
}

# Every parameter that the model card must carry
set parameter_names {
    ladder_db0 ladder_db1 ladder_db2 ladder_db3
    stage1_db0 stage1_db1 stage1_db2 stage1_db3
    stage2_db0 stage2_db1 buffer_db
    hp0_hz hp1_hz
    pole1_hz pole2_hz hd3_dbc hd3_amplitude hd3_sign
    input_resistance output_cm supply_current
}
foreach tap {0 1 2 3} {
    for {set fine 0} {$fine < 8} {incr fine} {
        lappend parameter_names pole_scale_tap${tap}_fine$fine
    }
}

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

# Control levels of a code as 0 or 1, in the order of the IP's ports
proc controls {code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 31} {
        error "code '$code' is not 0 to 31"
    }
    set tap [expr {3 - ($code >> 3)}]
    set level [expr {$code & 3}]
    set result {}
    foreach index {0 1 2 3} {
        dict set result tap$index [expr {$index == $tap}]
    }
    foreach index {0 1 2} {
        dict set result fine1_$index [expr {$index < $level}]
    }
    dict set result fine2 [expr {($code >> 2) & 1}]
    return $result
}

# Control-section lines that set the control sources for a code
proc code_lines {code vdd} {
    set lines {}
    dict for {name bit} [controls $code] {
        lappend lines "alter v$name dc = [expr {$bit ? $vdd : 0}]"
    }
    return [join $lines \n]
}

# Read name = value lines of a log, each exactly once
proc read_values {log names} {
    global number
    set values {}
    foreach name $names {
        set found [regexp -all -inline -line "^[string map {. \\.} $name] = (\\S+)\\s*\$" $log]
        if {[llength $found] != 2} {
            error "expected one $name line, found [expr {[llength $found] / 2}]"
        }
        set value [lindex $found 1]
        if {![regexp $number $value]} {
            error "$name is '$value', not a number"
        }
        dict set values $name $value
    }
    return $values
}

# Read an AC table of frequency, gain in dB and phase in degrees
proc read_response {path} {
    global number
    if {![file readable $path]} {
        error "no response file $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne {frequency response_db response_deg}} {
        error "$path: header is '$header'"
    }
    set table {}
    set previous -Inf
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3} {
            error "$path: row '$line' has [llength $fields] fields"
        }
        foreach field $fields {
            if {![regexp $number $field]} {
                error "$path: row '$line' holds '$field', not a number"
            }
        }
        if {[lindex $fields 0] <= $previous} {
            error "$path: frequency does not rise at '$line'"
        }
        set previous [lindex $fields 0]
        lappend table $fields
    }
    if {[llength $table] < 3} {
        error "$path: fewer than three rows"
    }
    return $table
}

# Value of column at frequency, interpolated on a log frequency axis
proc interpolate {table frequency column} {
    set below {}
    foreach row $table {
        if {[lindex $row 0] >= $frequency} {
            if {$below eq {}} {
                if {[lindex $row 0] == $frequency} {
                    return [lindex $row $column]
                }
                error "[format %g $frequency] Hz is below the table"
            }
            set x0 [expr {log([lindex $below 0])}]
            set x1 [expr {log([lindex $row 0])}]
            set t [expr {(log($frequency) - $x0) / ($x1 - $x0)}]
            return [expr {[lindex $below $column] + $t * ([lindex $row $column] - [lindex $below $column])}]
        }
        set below $row
    }
    error "[format %g $frequency] Hz is above the table"
}

# First frequency where the gain falls 3 dB below its value in the first row
proc bandwidth {table} {
    set reference [lindex $table 0 1]
    set below {}
    foreach row $table {
        set drop [expr {$reference - [lindex $row 1]}]
        if {$drop >= 3.0} {
            lassign $below f0 g0
            lassign $row f1 g1
            set d0 [expr {$reference - $g0}]
            set t [expr {(3.0 - $d0) / ($drop - $d0)}]
            return [expr {exp(log($f0) + $t * (log($f1) - log($f0)))}]
        }
        set below $row
    }
    error "the gain never falls 3 dB"
}

# Phase at a frequency against the low-frequency phase, which is a whole number of half turns
proc lag {table frequency} {
    set start [lindex $table 0 2]
    set offset [expr {180.0 * round($start / 180.0)}]
    return [expr {[interpolate $table $frequency 2] - $offset}]
}

# Phase of two real poles at a frequency, in degrees
proc pole_phase {p1 p2 frequency} {
    set degrees [expr {180.0 / acos(-1)}]
    return [expr {-(atan($frequency / $p1) + atan($frequency / $p2)) * $degrees}]
}

# Two real poles that give the -3 dB frequency exactly and the phase lag at a test frequency.
# A lag beyond what two real poles give at that bandwidth gives two equal poles,
# and a smaller lag than one pole gives a single pole with the second far out.
proc fit_poles {f3 phase frequency} {
    if {$f3 <= 0 || $frequency <= 0 || $frequency >= $f3} {
        error "bandwidth [format %g $f3] Hz and test frequency [format %g $frequency] Hz do not fit two poles"
    }
    set equal [expr {$f3 / sqrt(sqrt(2.0) - 1.0)}]
    set low [expr {$f3 * (1.0 + 1e-9)}]
    set high $equal

    # Find the second pole from the first so that the gain is 3 dB down at f3
    set second [list apply {{p1 f3} {
        set x [expr {($f3 / $p1) ** 2}]
        set y [expr {2.0 / (1.0 + $x) - 1.0}]
        if {$y <= 1e-18} {
            return 1e30
        }
        return [expr {$f3 / sqrt($y)}]
    }}]

    if {$phase <= [pole_phase $equal $equal $frequency]} {
        return [list $equal $equal equal]
    }
    if {$phase >= [pole_phase $low [{*}$second $low $f3] $frequency]} {
        return [list $low [{*}$second $low $f3] single]
    }

    # Bisect on the first pole. The lag grows as the poles draw together.
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[pole_phase $middle [{*}$second $middle $f3] $frequency] > $phase} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set p1 [expr {0.5 * ($low + $high)}]
    return [list $p1 [{*}$second $p1 $f3] fitted]
}

# HD3 in dBc, its sign against a compressing cubic, and the fundamental amplitude
proc cubic_terms {first third} {
    set amplitude [dft::magnitude $first]
    if {$amplitude <= 0} {
        error "no fundamental"
    }
    set ratio [dft::ratio $third [list [expr {[lindex $first 0] ** 3 - 3 * [lindex $first 0] * [lindex $first 1] ** 2}] \
        [expr {3 * [lindex $first 0] ** 2 * [lindex $first 1] - [lindex $first 1] ** 3}]]]
    set sign [expr {[lindex $ratio 0] < 0 ? -1 : 1}]
    set hd3 [expr {20.0 * log10([dft::magnitude $third] / $amplitude)}]
    return [list $hd3 $sign $amplitude]
}

# Largest value of a list and its index, the code it belongs to
proc worst_of {values} {
    set worst 0.0
    set where 0
    set code 0
    foreach value $values {
        if {$value > $worst} {
            set worst $value
            set where $code
        }
        incr code
    }
    return [list $worst $where]
}

# Worst absolute difference of two gain lists, code by code
proc worst_error {model chain} {
    if {[llength $model] != [llength $chain] || [llength $model] == 0} {
        error "[llength $model] model gains against [llength $chain] chain gains"
    }
    return [worst_of [lmap a $model b $chain {expr {abs($a - $b)}}]]
}

# Largest distance of the model's bandwidths from the chain's, code by code, in percent
proc worst_distance {model chain} {
    if {[llength $model] != [llength $chain] || [llength $model] == 0} {
        error "[llength $model] model bandwidths against [llength $chain] chain bandwidths"
    }
    set code 0
    set distances {}
    foreach a $model b $chain {
        foreach value [list $a $b] {
            if {![string is double -strict $value] || !($value > 0)} {
                error "bandwidths '$a' and '$b' at code $code are not both positive numbers"
            }
        }
        lappend distances [expr {100.0 * abs($a - $b) / $b}]
        incr code
    }
    return [worst_of $distances]
}

# Pole factor of every tap and fine setting, the bandwidth of its code over that of code 31
proc pole_scales {bandwidths} {
    if {[llength $bandwidths] != 32} {
        error "[llength $bandwidths] bandwidths, not 32"
    }
    set code 0
    foreach value $bandwidths {
        if {![string is double -strict $value] || !($value > 0)} {
            error "bandwidth '$value' of code $code is not a positive number"
        }
        incr code
    }
    set scales {}
    set code 0
    foreach value $bandwidths {
        dict set scales [scale_name $code] [expr {$value / [lindex $bandwidths 31]}]
        incr code
    }
    return $scales
}

# -3 dB frequency of each code from the response tables of a sweep
proc code_bandwidths {folder prefix} {
    set bandwidths {}
    for {set code 0} {$code < 32} {incr code} {
        set table [read_response [file join $folder ${prefix}_code$code.txt]]
        if {[catch {bandwidth $table} value]} {
            error "code $code of $prefix: $value"
        }
        lappend bandwidths $value
    }
    return $bandwidths
}

# Model card line from a parameter dictionary
proc model_card {parameters} {
    global parameter_names
    set fields {}
    foreach name $parameter_names {
        if {![dict exists $parameters $name]} {
            error "parameter $name is missing"
        }
        lappend fields "+ $name = [format %.10g [dict get $parameters $name]]"
    }
    return ".model gainstep_model gainstep\n[join $fields \n]"
}

# Body of a bench deck without its title line
proc body {name} {
    global root
    set channel [open [file join $root benches $name] r]
    set text [read $channel]
    close $channel
    return [regsub {^[^\n]*\n} $text ""]
}

# Write a deck, run it, keep its log, and return the log
proc simulate {folder name text} {
    set deck [file join $folder $name.sp]
    set channel [open $deck w]
    puts $channel $text
    close $channel

    puts "model: simulating $name"
    return [::ngspice::run $folder $name]
}

# Deck of the transistor chain with a control section
proc chain_deck {title control} {
    global env root
    return [join [list "* $title" \
        ".include $env(SIGNOFF_HEADER)" \
        ".include $env(SIGNOFF_NETLIST)" \
        ".include [file join $root cells gainstep.spice]" \
        [body model_chain.sp] \
        ".control" "set num_threads = 1" "set numdgt = 10" $control ".endc" ".end"] \n]
}

# Deck of the oc_corner bench on this corner's header and netlist
proc loop_deck {title} {
    global env root
    set text [body oc_corner.sp]

    # Replace the bench's own include of the top level, which holds a path relative to benches/
    regsub -all -line {^\.include\s+\S*gainstep\.spice\s*$} $text "" text
    if {![regsub -line {^\.control\s*$} $text ".control\nset num_threads = 1" text]} {
        error "oc_corner.sp has no control section"
    }
    return [join [list "* $title" \
        ".include $env(SIGNOFF_HEADER)" \
        ".include $env(SIGNOFF_NETLIST)" \
        ".include [file join $root cells gainstep.spice]" \
        $text] \n]
}

# Run the oc_corner measurement on a folder and read the corner of each code in kHz
proc loop_corners {folder} {
    global root loop_codes
    set script [file join $root benches post oc_corner.tcl]
    set status [catch {exec [info nameofexecutable] $script $folder 2>@1} output]
    set channel [open [file join $folder oc_corner_post.log] w]
    puts $channel $output
    close $channel
    if {$status} {
        error "benches/post/oc_corner.tcl failed, see oc_corner_post.log"
    }
    set names {}
    foreach {name codes} $loop_codes {
        foreach code $codes {
            lappend names corner_code${code}_khz
        }
    }
    return [read_values $output $names]
}

# hp0_hz and hp1_hz from the corners of their codes in kHz
proc loop_parameters {corners} {
    global loop_codes
    set parameters {}
    foreach {name codes} $loop_codes {
        set sum 0.0
        foreach code $codes {
            if {![dict exists $corners corner_code${code}_khz]} {
                error "no loop corner for code $code"
            }
            set sum [expr {$sum + [dict get $corners corner_code${code}_khz]}]
        }
        dict set parameters $name [expr {1e3 * $sum / [llength $codes]}]
    }
    return $parameters
}

# Control lines that stop without figures when the bias core is off
proc core_check {} {
    global core_min
    return [join [list \
        "op" \
        "let core = v(xdut.xcore.xbias.core_rb)" \
        "if core < $core_min" \
        "  echo bias core off, v(core_rb) is \$&core V, no figures" \
        "  quit" \
        "end"] \n]
}

# Block gains at each block run and pins at code 31
proc block_control {vdd} {
    global block_runs frequency
    set nodes [dict create \
        ladder {xdut.xcore.g_p xdut.xcore.g_n in_p in_n} \
        stage1 {xdut.xcore.s1_p xdut.xcore.s1_n xdut.xcore.g_p xdut.xcore.g_n} \
        stage2 {xdut.xcore.s2_p xdut.xcore.s2_n xdut.xcore.s1_p xdut.xcore.s1_n} \
        buffer {out_p out_n xdut.xcore.s2_p xdut.xcore.s2_n}]
    set lines {}
    foreach {code printed} $block_runs {
        lappend lines "" "* code $code" [code_lines $code $vdd] [core_check] "ac lin 1 $frequency $frequency"
        foreach {name block} $printed {
            if {$block eq "input"} {
                lappend lines "let value = mag(v(in_p) - v(in_n)) / mag(i(vsig_p))"
            } else {
                lassign [dict get $nodes $block] out_p out_n in_p in_n
                lappend lines "let value = db((v($out_p) - v($out_n)) / (v($in_p) - v($in_n)))"
            }
            lappend lines "echo \"$name = \$&value\""
        }
    }

    # Pins at code 31
    lappend lines "" "* code 31" [code_lines 31 $vdd] [core_check] \
        "let value = (v(out_p) + v(out_n)) / 2" "echo \"output_cm = \$&value\"" \
        "let value = -i(vdd)" "echo \"supply_current = \$&value\""
    return [join $lines \n]
}

# Transient at code 31 for the cubic, written at a step that divides the third harmonic's period
proc distortion_control {vdd} {
    global frequency
    set step [format %.10g [expr {1.0 / (3.0 * $frequency * 256)}]]
    return [join [list [code_lines 31 $vdd] [core_check] \
        "save in_p in_n out_p out_n" \
        "tran $step 1.2u 0 $step" \
        "linearize" \
        "let pins = v(in_p) - v(in_n)" \
        "let output = v(out_p) - v(out_n)" \
        "set wr_singlescale" "set wr_vecnames" \
        "wrdata distortion.txt pins output"] \n]
}

# Response of every code from the test frequency up, written to PREFIX_codeN.txt,
# and its gain at the test frequency
proc sweep_control {vdd prefix} {
    global frequency sweep_stop sweep_points
    set lines [list "set wr_singlescale" "set wr_vecnames"]
    for {set code 0} {$code < 32} {incr code} {
        lappend lines "" [code_lines $code $vdd] "ac dec $sweep_points $frequency $sweep_stop" \
            "let response_db = db((v(out_p) - v(out_n)) / (v(in_p) - v(in_n)))" \
            "let response_deg = 180 / pi * cph((v(out_p) - v(out_n)) / (v(in_p) - v(in_n)))" \
            "let value = response_db\[0\]" \
            "echo \"gain_db$code = \$&value\"" \
            "wrdata ${prefix}_code$code.txt response_db response_deg"
    }
    return [join $lines \n]
}

if {[info script] eq $::argv0} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD} {
        if {![info exists env($name)]} {
            fail "$name is not set"
        }
    }
    set folder $env(SIGNOFF_DIR)
    set corner $env(SIGNOFF_CORNER)
    set vdd $env(SIGNOFF_VDD)
    cd $folder

    if {[catch {
        # Compile the model here, so that a stale build is never used
        puts "model: compiling models/gainstep.va"
        exec openvaf [file join $root models gainstep.va] -o [file join $folder gainstep.osdi] 2>@1

        # Measure each block on its own node pair inside the loaded chain
        set log [simulate $folder blocks [chain_deck "gainstep block gains, $corner" [block_control $vdd]]]
        set names {}
        foreach {code printed} $block_runs {
            foreach {name block} $printed {
                lappend names $name
            }
        }
        set parameters [read_values $log [list {*}$names output_cm supply_current]]

        # Sweep the transistor chain at every code
        set codes {}
        for {set code 0} {$code < 32} {incr code} {
            lappend codes gain_db$code
        }
        file delete {*}[glob -nocomplain [file join $folder chain_code*.txt]]
        set log [simulate $folder chain [chain_deck "gainstep chain at 32 codes, $corner" "[core_check]\n[sweep_control $vdd chain]"]]
        set chain_gains [dict values [read_values $log $codes]]
        set chain_bandwidths [code_bandwidths $folder chain]

        # Fit the poles to the code-31 response
        set response [read_response [file join $folder chain_code31.txt]]
        set f3 [lindex $chain_bandwidths 31]
        set phase [lag $response $frequency]
        lassign [fit_poles $f3 $phase $frequency] pole1 pole2 how
        puts "model: code 31 bandwidth [format %.1f [expr {$f3 / 1e6}]] MHz, phase [format %.2f $phase] deg at 5 MHz, poles $how at [format %.1f [expr {$pole1 / 1e6}]] and [format %.1f [expr {$pole2 / 1e6}]] MHz"
        dict set parameters pole1_hz $pole1
        dict set parameters pole2_hz $pole2

        # Scale both poles at each tap and fine setting to the bandwidth of its code
        set parameters [dict merge $parameters [pole_scales $chain_bandwidths]]

        # Take the loop corners from the oc_corner bench at this corner
        simulate $folder oc_corner [loop_deck "gainstep offset loop corners, $corner"]
        set corners [loop_corners $folder]
        set parameters [dict merge $parameters [loop_parameters $corners]]
        puts [format "model: offset loop corners %.2f and %.2f kHz at fine2 = 0 (codes 0, 3), %.2f and %.2f kHz at fine2 = 1 (codes 4, 31)" \
            {*}[dict values $corners]]

        # Size the input for 0.5 Vpp at the output and take the cubic from the harmonics
        set gain31 [interpolate $response $frequency 1]
        set pin_share [expr {[dict get $parameters input_resistance] / ([dict get $parameters input_resistance] + 100.0)}]
        set amplitude [expr {$hd3_target / (2.0 * $pin_share * 10 ** ($gain31 / 20.0))}]
        set text [chain_deck "gainstep code 31 distortion, $corner" [distortion_control $vdd]]
        if {![regsub -line {^\.param amplitude = \S+$} $text ".param amplitude = [format %.6g $amplitude]" text]} {
            error "model_chain.sp has no amplitude parameter"
        }
        simulate $folder distortion $text
        set table [dft::read_table [file join $folder distortion.txt] {pins output}]
        set times [dict get $table time]
        set first [dft::phasor $times [dict get $table output] 400e-9 1.2e-6 $frequency]
        set third [dft::phasor $times [dict get $table output] 400e-9 1.2e-6 [expr {3 * $frequency}]]
        lassign [cubic_terms $first $third] hd3 sign swing
        puts "model: code 31 HD3 [format %.2f $hd3] dBc at [format %.4f $swing] V, sign $sign"
        dict set parameters hd3_dbc $hd3
        dict set parameters hd3_sign $sign
        dict set parameters hd3_amplitude $swing

        # Write the parameters of this corner
        set card [model_card $parameters]
        set channel [open [file join $folder gainstep_model.spice] w]
        puts $channel "* gainstep model parameters at corner $corner, written by benches/model.tcl"
        puts $channel $card
        close $channel
        puts "model: parameters at $corner"
        puts $card

        # Sweep the model at every code with this corner's parameters
        file delete {*}[glob -nocomplain [file join $folder behavioural_code*.txt]]
        set text [join [list "* gainstep model at 32 codes, $corner" \
            ".param vdd = $vdd" \
            [body model_behavioural.sp] \
            $card \
            ".control" "set num_threads = 1" "set numdgt = 10" \
            "pre_osdi [file join $folder gainstep.osdi]" \
            [sweep_control $vdd behavioural] ".endc" ".end"] \n]
        set log [simulate $folder behavioural $text]
        set model_gains [dict values [read_values $log $codes]]
        set model_bandwidths [code_bandwidths $folder behavioural]

        lassign [worst_error $model_gains $chain_gains] worst where
        lassign [worst_distance $model_bandwidths $chain_bandwidths] bw_worst bw_where
    } message]} {
        fail $message
    }

    for {set code 0} {$code < 32} {incr code} {
        set a [lindex $model_gains $code]
        set b [lindex $chain_gains $code]
        puts [format "model: code %2d, model %8.3f dB, transistors %8.3f dB, difference %6.3f dB" $code $a $b [expr {$a - $b}]]
    }
    puts "model: worst difference at code $where"

    for {set code 0} {$code < 32} {incr code} {
        set a [expr {[lindex $model_bandwidths $code] / 1e6}]
        set b [expr {[lindex $chain_bandwidths $code] / 1e6}]
        puts [format "model: code %2d, -3 dB of the model %7.2f MHz, transistors %7.2f MHz, distance %6.2f %%" $code $a $b [expr {100.0 * ($a - $b) / $b}]]
    }
    puts "model: worst bandwidth distance at code $bw_where"

    puts "gain_error_db = [format %.4f $worst]"
    puts "bw_error_pct = [format %.3f $bw_worst]"
}
