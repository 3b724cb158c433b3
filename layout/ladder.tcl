# Ladder layout

source [file join [file dirname [info script]] place.tcl]
pieces_folder ladder

# Ru array from north to south: unit, net at its west end, net at its east end.
# Each section's series pair sits beside its shunt, and the n half mirrors the p
# half about the axis.
set array {
    dummy   vss      vss
    xsh0a   in_p     sh0_mid
    xrs1bp  in_p     n1_p
    xrs1ap  in_p     n1_p
    xsh1a   sh1_mid  n1_p
    xrs2bp  n2_p     n1_p
    xrs2ap  n2_p     n1_p
    xsh2a   n2_p     sh2_mid
    xrs3bp  n2_p     n3_p
    xrs3ap  n2_p     n3_p
    xsh3a   sh3_mid  n3_p
    xtm3a   tm3_mid  n3_p
    xtm3b   tm3_mid  n3_n
    xsh3b   sh3_mid  n3_n
    xrs3an  n2_n     n3_n
    xrs3bn  n2_n     n3_n
    xsh2b   n2_n     sh2_mid
    xrs2an  n2_n     n1_n
    xrs2bn  n2_n     n1_n
    xsh1b   sh1_mid  n1_n
    xrs1an  in_n     n1_n
    xrs1bn  in_n     n1_n
    xsh0b   in_n     sh0_mid
    dummy   vss      vss
}

# Lanes beside the array, counted outwards, the pins on the outer west lane
set west_lanes {tm3_mid 0 n2_p 0 n2_n 0 sh3_mid 1 sh1_mid 2 in_p 3 in_n 3}
set east_lanes {n1_p 0 n3_p 0 n3_n 0 n1_n 0 sh2_mid 1 sh0_mid 2}

# Links to the switches: tap net, bank and the unit that carries the link
set links {
    in_p west 2  n1_p east 4  n2_p west 7  n3_p east 10
    in_n west 21 n1_n east 19 n2_n west 16 n3_n east 13
}

# Transistor pieces: drain, source, gate and body nets
set devices {
    tgn0_p    {cell tgn0    drain g_p     source in_p  gate tap0   body vss}
    tgp0_p    {cell tgp0    drain g_p     source in_p  gate tap0_b body well0_p}
    tgn1_p    {cell tgn1    drain g_p     source n1_p  gate tap1   body vss}
    tgp1_p    {cell tgp1    drain g_p     source n1_p  gate tap1_b body n1_p}
    tgn2_p    {cell tgn2    drain g_p     source n2_p  gate tap2   body vss}
    tgp2_p    {cell tgp2    drain g_p     source n2_p  gate tap2_b body n2_p}
    tgn3_p    {cell tgn1    drain g_p     source n3_p  gate tap3   body vss}
    tgp3_p    {cell tgp1    drain g_p     source n3_p  gate tap3_b body n3_p}
    tgn0_n    {cell tgn0    drain g_n     source in_n  gate tap0   body vss}
    tgp0_n    {cell tgp0    drain g_n     source in_n  gate tap0_b body well0_n}
    tgn1_n    {cell tgn1    drain g_n     source n1_n  gate tap1   body vss}
    tgp1_n    {cell tgp1    drain g_n     source n1_n  gate tap1_b body n1_n}
    tgn2_n    {cell tgn2    drain g_n     source n2_n  gate tap2   body vss}
    tgp2_n    {cell tgp2    drain g_n     source n2_n  gate tap2_b body n2_n}
    tgn3_n    {cell tgn1    drain g_n     source n3_n  gate tap3   body vss}
    tgp3_n    {cell tgp1    drain g_n     source n3_n  gate tap3_b body n3_n}
    well_tap_p {cell small_p drain well0_p source in_p gate tap0_b body well0_p}
    well_vdd_p {cell tiny_p  drain well0_p source vdd  gate tap0   body vdd}
    well_tap_n {cell small_p drain well0_n source in_n gate tap0_b body well0_n}
    well_vdd_n {cell tiny_p  drain well0_n source vdd  gate tap0   body vdd}
    inv_n0    {cell tiny_n  drain tap0_b  source vss   gate tap0   body vss}
    inv_p0    {cell small_p drain tap0_b  source vdd   gate tap0   body vdd}
    inv_n1    {cell tiny_n  drain tap1_b  source vss   gate tap1   body vss}
    inv_p1    {cell small_p drain tap1_b  source vdd   gate tap1   body vdd}
    inv_n2    {cell tiny_n  drain tap2_b  source vss   gate tap2   body vss}
    inv_p2    {cell small_p drain tap2_b  source vdd   gate tap2   body vdd}
    inv_n3    {cell tiny_n  drain tap3_b  source vss   gate tap3   body vss}
    inv_p3    {cell small_p drain tap3_b  source vdd   gate tap3   body vdd}
}

# Pieces. The switches use fingers of 5 um, because a narrower strip has no
# room for a via on each of its row's three or four bands.
set geometry [dict create]
dict set geometry tgn0 [piece tgn0 sky130_fd_pr__nfet_01v8 {w 5 l 0.15 nf 12}]
dict set geometry tgn1 [piece tgn1 sky130_fd_pr__nfet_01v8 {w 5 l 0.15 nf 8}]
dict set geometry tgn2 [piece tgn2 sky130_fd_pr__nfet_01v8 {w 5 l 0.15 nf 6}]
dict set geometry tgp0 [piece tgp0 sky130_fd_pr__pfet_01v8 {w 5 l 0.15 nf 60}]
dict set geometry tgp1 [piece tgp1 sky130_fd_pr__pfet_01v8 {w 5 l 0.15 nf 40}]
dict set geometry tgp2 [piece tgp2 sky130_fd_pr__pfet_01v8 {w 5 l 0.15 nf 30}]
dict set geometry tiny_n [piece tiny_n sky130_fd_pr__nfet_01v8 {w 2 l 0.15 nf 1}]
dict set geometry tiny_p [piece tiny_p sky130_fd_pr__pfet_01v8 {w 2 l 0.15 nf 1}]
dict set geometry small_p [piece small_p sky130_fd_pr__pfet_01v8 {w 4 l 0.15 nf 1}]
set unit_count [expr {[llength $array] / 3}]
dict set geometry array [piece array sky130_fd_pr__res_high_po_1p41 [list w 1.41 l 3.2 nx $unit_count]]

# Floorplan, west to east: pin lanes, array, tap spines, gate column, switches,
# inverted gate column, outputs, with the axis at y = 0
set track_width 0.5
set track_pitch 0.9
set array_half [lindex [dict get $geometry array bbox] 3]
set array_x [expr {$track_width / 2.0 + 3 * $track_pitch + 0.8 + $array_half}]
set west_x {}
set east_x {}
foreach lane {0 1 2 3} {
    lappend west_x [expr {$array_x - $array_half - 0.8 - $lane * $track_pitch}]
    lappend east_x [expr {$array_x + $array_half + 0.8 + $lane * $track_pitch}]
}
set edge_west [expr {[lindex $west_x 3] - $track_width / 2.0}]

set tap_spine_x {}
set x [expr {[lindex $east_x 2] + $track_width / 2.0 + 1.6}]
foreach k {0 1 2 3} {
    lappend tap_spine_x $x
    set x [expr {$x + 1.4}]
}
set vss_x [expr {$x + 0.9}]
set gate_x [dict create]
set x [expr {$vss_x + 1.4}]
foreach k {0 1 2 3} {
    dict set gate_x tap$k $x
    set x [expr {$x + 1.2}]
}
set nmos_left [expr {$x + 1.2}]
set nmos_width [lindex [size tgn0] 0]
set pmos_left [expr {$nmos_left + $nmos_width + 2.0}]
set pmos_width [lindex [size tgp0] 0]
set x [expr {$pmos_left + $pmos_width + 1.8}]
foreach k {0 1 2 3} {
    dict set gate_x tap${k}_b $x
    set x [expr {$x + 1.2}]
}
set vdd_x [expr {$x + 0.3}]
set out_x [expr {$vdd_x + 2.0}]
set edge_east [expr {$out_x + 0.5}]
set well_x [expr {$pmos_left + $pmos_width / 2.0}]

foreach side {p n} {
    foreach k {0 1 2 3} {
        set tap [expr {$k == 0 ? "in_$side" : "n${k}_$side"}]
        spine $tap [lindex $tap_spine_x $k] 0.8
    }
    spine g_$side $out_x 1.0
    spine well0_$side $well_x 0.6
}
spine vss $vss_x 1.0
spine vdd $vdd_x 1.0
dict for {gate x} $gate_x {
    spine $gate $x 0.6
}
set gate_lines {}
set port_boxes {}

load ladder_build -silent
box values 0 0 0 0

# Place one piece as a row, centred at yc with its left edge at left
proc place_row {device left yc bands} {
    lassign [dict get $::geometry [dict get $::devices $device cell] bbox] x1 y1 x2 y2
    return [row [expr {$yc + $y1}] [list $device [expr {$left - $x1}]] $bands]
}

# Turn a band list upside down for the n half
proc bands_for {side bands} {
    return [expr {$side eq "p" ? $bands : [lreverse $bands]}]
}

# Control inverters on the axis, one row each. The NMOS drain band runs on over
# the PMOS to the east, where it lies inside the PMOS drain band.
set row_gap 1.6
set inverter_pitch [expr {[lindex [size small_p] 1] + 1.4}]
foreach k {0 1 2 3} yc [list [expr {1.5 * $inverter_pitch}] [expr {0.5 * $inverter_pitch}] \
        [expr {-0.5 * $inverter_pitch}] [expr {-1.5 * $inverter_pitch}]] {
    place_row inv_n$k $nmos_left $yc [list tap${k}_b vss]
    place_row inv_p$k $pmos_left $yc [list tap${k}_b vdd]
}
set inverter_top [expr {1.5 * $inverter_pitch + [lindex [size small_p] 1] / 2.0}]

# Tap switches, tap 3 nearest the axis, NMOS and PMOS of a tap on one set of bands
set switch_height [lindex [size tgp0] 1]
foreach side {p n} sign {1 -1} {
    set yc [expr {$inverter_top + $row_gap + $switch_height / 2.0}]
    foreach k {3 2 1 0} {
        set tap [expr {$k == 0 ? "in_$side" : "n${k}_$side"}]
        set bands [expr {$k == 0 ? [list $tap g_$side well0_$side vss] : [list $tap g_$side vss]}]
        set bands [bands_for $side $bands]
        place_row tgn${k}_$side $nmos_left [expr {$sign * $yc}] $bands
        place_row tgp${k}_$side $pmos_left [expr {$sign * $yc}] $bands
        set yc [expr {$yc + $switch_height + $row_gap}]
    }
    set row_y [expr {$yc - $switch_height / 2.0}]

    # Well switches of tap 0
    set height [lindex [size small_p] 1]
    set yc [expr {$row_y + $height / 2.0}]
    place_row well_tap_$side $nmos_left [expr {$sign * $yc}] [bands_for $side [list in_$side well0_$side]]
    set row_y [expr {$yc + $height / 2.0 + $row_gap}]
    set height [lindex [size tiny_p] 1]
    set yc [expr {$row_y + $height / 2.0}]
    place_row well_vdd_$side $nmos_left [expr {$sign * $yc}] [bands_for $side [list well0_$side vdd]]
    set row_y [expr {$yc + $height / 2.0}]
}

# Rails
set rail 2.0
set rail_low [expr {$row_y + 1.5}]
set rail_high [expr {$rail_low + $rail}]
paint_box metal3 $edge_west $rail_low $edge_east $rail_high
paint_box metal3 $edge_west -$rail_high $edge_east -$rail_low
reach vdd $vdd_x $rail_low $rail_high
reach vss $vss_x -$rail_high -$rail_low

# Resistor array on the axis, turned a quarter clockwise so that its units run
# west to east and the upper end of each unit lands on the east bank
set array_y 0
box values [u $array_x] [u $array_y] [u $array_x] [u $array_y]
getcell array 90 child 0 0
lassign [array_ends] upper_ends lower_ends

# Unit heights and end positions of every net on each bank
set unit_y {}
set west_ends {}
set east_ends {}
set index 0
foreach {unit west east} $array {
    lassign [lindex $upper_ends $index] x1 y1 x2 y2
    set y [expr {$array_y - ($x1 + $x2) / 2.0}]
    lappend unit_y $y
    dict lappend east_ends $east [list [expr {$array_x + ($y1 + $y2) / 2.0}] $y]
    lassign [lindex $lower_ends $index] x1 y1 x2 y2
    dict lappend west_ends $west [list [expr {$array_x + ($y1 + $y2) / 2.0}] $y]
    incr index
}

# Stubs from unit ends out to their lanes, the dummies to the guard ring
set ring_y [lindex [dict get $geometry array ring] 2]
foreach ends [list $west_ends $east_ends] lanes [list $west_lanes $east_lanes] lane_x [list $west_x $east_x] {
    dict for {net points} $ends {
        if {$net eq "vss"} {
            foreach point $points {
                lassign $point x y
                set ry [expr {$y > 0 ? $array_y + $ring_y : $array_y - $ring_y}]
                paint_box metal1 [expr {$x - 0.25}] $y [expr {$x + 0.25}] $ry
                mcon $x $ry
            }
            continue
        }
        set lx [lindex $lane_x [dict get $lanes $net]]
        set low 1e9
        set high -1e9
        foreach point $points {
            lassign $point x y
            paint_box metal1 $x [expr {$y - 0.25}] $lx [expr {$y + 0.25}]
            via1 $lx $y 0.4 0.26
            set low [expr {min($low, $y)}]
            set high [expr {max($high, $y)}]
        }
        paint_box metal2 [expr {$lx - $track_width / 2.0}] [expr {$low - 0.25}] \
            [expr {$lx + $track_width / 2.0}] [expr {$high + 0.25}]
        dict set track_span $net [list $lx $low $high]
    }
}

# Links from the lanes over the array to the tap spines
foreach {net bank index} $links {
    set lanes [expr {$bank eq "west" ? $west_lanes : $east_lanes}]
    set lane_x [expr {$bank eq "west" ? $west_x : $east_x}]
    set lx [lindex $lane_x [dict get $lanes $net]]
    set y [lindex $unit_y $index]
    set sx [lindex [dict keys [dict get $spines $net]] 0]
    via2 $lx $y 0.28 0.28
    paint_box metal3 [expr {$lx - 0.25}] [expr {$y - 0.3}] $sx [expr {$y + 0.3}]
    reach $net $sx [expr {$y - 0.3}] [expr {$y + 0.3}]
}

# Array guard ring down to the ground rail
set ry [expr {$array_y - $ring_y}]
mcon $array_x $ry
via1 $array_x $ry 0.26 0.26
via2 $array_x $ry 0.28 0.28
paint_box metal3 [expr {$array_x - 0.5}] -$rail_high [expr {$array_x + 0.5}] [expr {$ry + 0.2}]

# Tap inputs under the ground rail to the south edge
foreach k {0 1 2 3} {
    set gx [dict get $gate_x tap$k]
    set py [expr {-$rail_low + 0.8}]
    reach tap$k $gx [expr {$py - 0.2}] [expr {$py + 0.2}]
    via2 $gx $py 0.28 0.28
    paint_box metal2 [expr {$gx - 0.3}] -$rail_high [expr {$gx + 0.3}] [expr {$py + 0.2}]
    lappend port_boxes tap$k metal2 [list [expr {$gx - 0.3}] -$rail_high [expr {$gx + 0.3}] [expr {-$rail_high + 0.6}]]
}

# Paint the spines and contacts, then flatten
flatten_block ladder

# Ports
port_label vss metal3 $edge_west -$rail_high $edge_east -$rail_low
port_label vdd metal3 $edge_west $rail_low $edge_east $rail_high
foreach net {in_p in_n} {
    lassign [dict get $track_span $net] lx low high
    port_label $net metal2 [expr {$lx - $track_width / 2.0}] [expr {$low - 0.25}] [expr {$lx + $track_width / 2.0}] [expr {$high + 0.25}]
}
foreach net {g_p g_n} {
    lassign [dict get $spines $net $out_x] width low high
    set y [expr {($low + $high) / 2.0}]
    port_label $net metal3 [expr {$out_x - 0.5}] [expr {$y - 0.5}] $edge_east [expr {$y + 0.5}]
}
foreach {net layer rect} $port_boxes {
    port_label $net $layer {*}$rect
}

finish ladder
quit -noprompt
