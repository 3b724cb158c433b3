# Output buffer layout

source [file join [file dirname [info script]] place.tcl]
pieces_folder buffer

# Place a one-finger piece and bring its source, joined to the ring, and its
# drain out sideways on metal1. Returns the stub x of both and the gate edges.
proc small {cell x y} {
    set shape [dict get $::geometry $cell]
    place $cell $x $y
    lassign [dict get $shape ring] rx1 ry1 rx2 ry2
    lassign [lindex [dict get $shape strips] 0] sx1 sy1 sx2 sy2
    lassign [lindex [dict get $shape strips] 1] dx1 dy1 dx2 dy2
    mcon [expr {$x + $rx1}] $y
    paint_box metal1 [expr {$x - 1.65}] [expr {$y - 0.3}] [expr {$x + $sx2}] [expr {$y + 0.3}]
    paint_box metal1 [expr {$x + $dx1}] [expr {$y - 0.3}] [expr {$x + 1.65}] [expr {$y + 0.3}]
    set top -1e9
    set bottom 1e9
    foreach rect [dict get $shape gates] {
        set top [expr {max($top, [lindex $rect 3])}]
        set bottom [expr {min($bottom, [lindex $rect 1])}]
    }
    return [list [expr {$x - 1.5}] [expr {$x + 1.5}] [expr {$y + $top + 0.03}] [expr {$y + $bottom - 0.03}]]
}

# Vertical metal1 from a terminal to a track, with its via
proc stub {x y1 y2} {
    global track_width
    set away [expr {$y2 > $y1 ? 1 : -1}]
    paint_box metal1 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] [expr {$y2 + $away * $track_width / 2.0}]
    via1 $x $y2 0.26 [expr {$track_width - 0.1}]
}

# Transistor pieces: drain, source, gate and body nets
set devices {
    follow_p {cell follower drain vdd   source out_p gate in_p  body out_p}
    follow_n {cell follower drain vdd   source out_n gate in_n  body out_n}
    sink_p   {cell sink     drain out_p source vss   gate nbias body vss}
    sink_n   {cell sink     drain out_n source vss   gate nbias body vss}
}

# Power-down pieces from west to east: piece, source and body net, drain, gate
set rest_devices {
    pd_invn  {cell inverter_n source vss drain pd_b  gate pd}
    pd_invp  {cell inverter_p source vdd drain pd_b  gate pd}
    pd_out_p {cell rest       source vdd drain out_p gate pd_b}
    pd_out_n {cell rest       source vdd drain out_n gate pd_b}
}

# Trunks from the core outwards: west net and width, east net and width
set trunks {
    vdd  1.0 vdd   1.0
    vss  1.0 vss   1.0
    in_n 1.0 out_n 2.0
    in_p 1.0 out_p 2.0
}
set trunk_gap 0.6
set track_pitch 0.9
set track_width 0.5

# Pieces, each follower and sink split in two rows of half its fingers
set geometry [dict create]
dict set geometry follower [piece follower sky130_fd_pr__nfet_01v8 {w 3.6 l 0.5 nf 40}]
dict set geometry sink [piece sink sky130_fd_pr__nfet_01v8 {w 7 l 2 nf 20}]
dict set geometry inverter_n [piece inverter_n sky130_fd_pr__nfet_01v8 {w 1 l 0.25 nf 1}]
dict set geometry inverter_p [piece inverter_p sky130_fd_pr__pfet_01v8 {w 2 l 0.25 nf 1}]
dict set geometry rest [piece rest sky130_fd_pr__pfet_01v8 {w 1 l 0.15 nf 1}]

# Floorplan: rows centred on x = 0, inputs west, outputs east
lassign [size follower] follower_width follower_height
lassign [size sink] sink_width sink_height
set well_gap 1.6
set island_half [expr {$follower_width / 2.0}]
set core_half [expr {max($sink_width / 2.0, $island_half + 2.4) + 1.5}]

set west $core_half
set east $core_half
foreach {west_net west_width east_net east_width} $trunks {
    spine $west_net [expr {-$west - $west_width / 2.0}] $west_width
    spine $east_net [expr {$east + $east_width / 2.0}] $east_width
    set west [expr {$west + $west_width + $trunk_gap}]
    set east [expr {$east + $east_width + $trunk_gap}]
}
set west_edge [expr {-$west}]
set east_edge $east

# Bias spine over the middle gate finger of the sinks, clear of their strips
set nbias_x 1e9
foreach rect [dict get $geometry sink gates] {
    set gx [expr {([lindex $rect 0] + [lindex $rect 2]) / 2.0}]
    if {abs($gx) < abs($nbias_x)} {set nbias_x $gx}
}
set gate_x [dict create nbias $nbias_x]
dict set gate_x in_p [lindex [dict keys [dict get $spines in_p]] 0]
dict set gate_x in_n [lindex [dict keys [dict get $spines in_n]] 0]
spine nbias $nbias_x 0.6
set gate_lines {}

load buffer_build -silent
box values 0 0 0 0

# Ground rail
set rail 2.0
paint_box metal3 $west_edge 0 $east_edge $rail
foreach x [dict keys [dict get $spines vss]] {
    reach vss $x 0 $rail
}

# Power-down row, pd on a track below it and the other nets on tracks above
set pd_y [expr {$rail + 4.0}]
set pd_track [expr {$rail + 0.8}]
set upper_track [expr {$pd_y + 2.1 + 0.8}]
set track_y [dict create]
foreach net {pd_b vdd out_n out_p} {
    dict set track_y $net $upper_track
    set upper_track [expr {$upper_track + $track_pitch}]
}
set rest_x 6.0
set rest_step 5.0
set track_xs [dict create]

# Pieces and their stubs
set x $rest_x
foreach {device info} $rest_devices {
    lassign [small [dict get $info cell] $x $pd_y] left right top bottom
    set source [dict get $info source]
    set gate [dict get $info gate]
    if {$source eq "vss"} {
        stub $left $pd_y [expr {$rail / 2.0}]
        via2 $left [expr {$rail / 2.0}] 0.28 0.28
    } else {
        stub $left $pd_y [dict get $track_y $source]
        dict lappend track_xs $source $left
    }
    stub $right $pd_y [dict get $track_y [dict get $info drain]]
    dict lappend track_xs [dict get $info drain] $right

    # Widen the unused gate contact, which alone is under metal1's minimum area
    if {$gate eq "pd"} {
        stub $x $bottom $pd_track
        paint_box metal1 [expr {$x - 0.15}] [expr {$top - 0.23}] [expr {$x + 0.15}] [expr {$top + 0.2}]
        dict lappend track_xs pd $x
    } else {
        stub $x $top [dict get $track_y $gate]
        paint_box metal1 [expr {$x - 0.15}] [expr {$bottom - 0.2}] [expr {$x + 0.15}] [expr {$bottom + 0.23}]
        dict lappend track_xs $gate $x
    }
    set x [expr {$x + $rest_step}]
}

# Tracks, out to the east trunks
dict for {net xs} $track_xs {
    set ty [expr {$net eq "pd" ? $pd_track : [dict get $track_y $net]}]
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
    connect $net $x1 [expr {$ty - $track_width / 2.0}] $x2 [expr {$ty + $track_width / 2.0}] 1
}
set pd_port_x [expr {$rest_x + $rest_step / 2.0}]
set pd_well_left [expr {$rest_x + $rest_step - 1.6}]
set pd_well_right [expr {$rest_x + 3 * $rest_step + 1.6}]
set pd_well_bottom [expr {$pd_y - 2.4}]
set pd_well_top [expr {$pd_y + 2.4}]

# Sinks of the n side
set y [expr {$upper_track + 1.0}]
foreach copy {1 2} {
    set y [row $y {sink_n 0} {out_n vss}]
}

# Followers, each in its own p-well island in one deep n-well, n below p
set island_bottom [expr {$y + 3.0 + 2.4}]
set y $island_bottom
foreach copy {1 2} {
    set y [row $y {follow_n 0} {vdd out_n}]
}
set n_island_top $y
set y [expr {$y + $well_gap}]
set p_island_bottom $y
foreach copy {1 2} {
    set y [row $y {follow_p 0} {vdd out_p}]
}
set island_top $y

# Deep n-well ties on both sides, below the first row
set tie_y [expr {$island_bottom - 0.5}]
foreach side {-1 1} {
    set tx [expr {$side * ($island_half + 1.0)}]
    mcon $tx $tie_y
    via1 $tx $tie_y 0.26 0.26
    connect vdd $tx [expr {$tie_y - 0.2}] $tx [expr {$tie_y + 0.2}] $side
}

# Sinks of the p side
set y [expr {$island_top + 2.4 + 3.0}]
foreach copy {1 2} {
    set y [row $y {sink_p 0} {out_p vss}]
}

# Supply rail
set y [expr {$y + 1.5}]
paint_box metal3 $west_edge $y $east_edge [expr {$y + $rail}]
foreach x [dict keys [dict get $spines vdd]] {
    reach vdd $x $y [expr {$y + $rail}]
}
set cell_top [expr {$y + $rail}]

# Bias and power-down lines out to the south edge, under the ground rail on metal2
set nbias_low [expr {$rail + 0.6}]
reach nbias $nbias_x $nbias_low [expr {$nbias_low + 0.4}]
via2 $nbias_x [expr {$nbias_low + 0.2}] 0.28 0.28
paint_box metal2 [expr {$nbias_x - 0.25}] 0 [expr {$nbias_x + 0.25}] [expr {$nbias_low + 0.2}]
paint_box metal2 [expr {$pd_port_x - 0.25}] 0 [expr {$pd_port_x + 0.25}] $pd_track

# Paint the spines and contacts, then flatten
flatten_block buffer

# Deep n-well and its tap ring, with both islands cut out of its n-well
set island_left [expr {-$island_half}]
set island_right $island_half
deep_nwell $island_left $island_bottom $island_right $island_top
paint_box pwell $island_left $island_bottom $island_right $n_island_top
paint_box pwell $island_left $p_island_bottom $island_right $island_top

# One n-well over the three PMOS of the power-down row
paint_box nwell $pd_well_left $pd_well_bottom $pd_well_right $pd_well_top

# Ports
port_label vss metal3 $west_edge 0 $east_edge $rail
port_label vdd metal3 $west_edge [expr {$cell_top - $rail}] $east_edge $cell_top
foreach net {in_p in_n out_p out_n} {
    set x [lindex [dict keys [dict get $spines $net]] 0]
    lassign [dict get $spines $net $x] width low high
    port_label $net metal3 [expr {$x - $width / 2.0}] $low [expr {$x + $width / 2.0}] [expr {$low + 2.0}]
}
port_label nbias metal2 [expr {$nbias_x - 0.25}] 0 [expr {$nbias_x + 0.25}] 0.5
port_label pd metal2 [expr {$pd_port_x - 0.25}] 0 [expr {$pd_port_x + 0.25}] 0.5

# Outputs
finish buffer
quit -noprompt
