# Stage 1 layout

source [file join [file dirname [info script]] place.tcl]
pieces_folder stage1

# Ru array in placement order, left to right: unit, net at its upper end, net at its lower end
set array {
    dummy      vss       vss
    xtail_rp1  tail_p    vss
    xtail_rp2  tail_p    vss
    xtail_rp3  tail_p    vss
    xtail_rp4  tail_p    vss
    xtail_rp5  tail_p    vss
    xtail_rp6  tail_p    vss
    xtail_rp7  tail_p    vss
    xtail_rp8  tail_p    vss
    xf0_p1     f0_a      src_p
    xf0_p2     f0_a      f0_p
    xf0_p3     f0_a      f0_p
    xload_pa1  vdd       load_pa_1
    xload_pa2  load_pa_2 load_pa_1
    xload_pa3  load_pa_2 out_p
    xf2_p1     f2_a      src_p
    xf2_p2     f2_a      f2_p
    xf2_p3     f2_a      f2_p
    xf2_p4     f2_c      src_p
    xbase_a    src_p     src_n
    xload_pb1  vdd       load_pb_1
    xload_pb2  load_pb_2 load_pb_1
    xload_pb3  load_pb_2 out_p
    xbase_c    src_p     base_mid
    xf2_p5     f2_c      f2_d
    xf2_p6     f2_e      f2_d
    xf2_p7     f2_e      f2_p
    xload_pc1  vdd       load_pc_1
    xload_pc2  load_pc_2 load_pc_1
    xload_pc3  load_pc_2 out_p
    xf1_p1     f1_a      src_p
    xf1_p2     f1_a      f1_p
    xf1_p3     f1_a      f1_p
    xf1_p4     f1_a      f1_p
    xf1_p5     f1_a      f1_p
    xf1_n5     f1_b      f1_n
    xf1_n4     f1_b      f1_n
    xf1_n3     f1_b      f1_n
    xf1_n2     f1_b      f1_n
    xf1_n1     f1_b      src_n
    xload_nc3  load_nc_2 out_n
    xload_nc2  load_nc_2 load_nc_1
    xload_nc1  vdd       load_nc_1
    xf2_n7     f2_h      f2_n
    xf2_n6     f2_h      f2_g
    xf2_n5     f2_f      f2_g
    xbase_d    src_n     base_mid
    xload_nb3  load_nb_2 out_n
    xload_nb2  load_nb_2 load_nb_1
    xload_nb1  vdd       load_nb_1
    xbase_b    src_n     src_p
    xf2_n4     f2_f      src_n
    xf2_n3     f2_b      f2_n
    xf2_n2     f2_b      f2_n
    xf2_n1     f2_b      src_n
    xload_na3  load_na_2 out_n
    xload_na2  load_na_2 load_na_1
    xload_na1  vdd       load_na_1
    xf0_n3     f0_b      f0_n
    xf0_n2     f0_b      f0_n
    xf0_n1     f0_b      src_n
    xtail_rn8  tail_n    vss
    xtail_rn7  tail_n    vss
    xtail_rn6  tail_n    vss
    xtail_rn5  tail_n    vss
    xtail_rn4  tail_n    vss
    xtail_rn3  tail_n    vss
    xtail_rn2  tail_n    vss
    xtail_rn1  tail_n    vss
    dummy      vss       vss
}

# Transistor pieces: drain, source, gate and body nets
set devices {
    pair_p   {cell pair   drain out_p source src_p  gate in_p         body src_p}
    pair_n   {cell pair   drain out_n source src_n  gate in_n         body src_n}
    tail_p   {cell tail   drain src_p source tail_p gate ntail_stage1 body vss}
    tail_n   {cell tail   drain src_n source tail_n gate ntail_stage1 body vss}
    bleed_p  {cell bleed  drain out_p source vdd    gate pbleed       body vdd}
    bleed_n  {cell bleed  drain out_n source vdd    gate pbleed       body vdd}
    switch_0 {cell switch drain f0_p  source f0_n   gate fine1_0      body vss}
    switch_1 {cell switch drain f1_p  source f1_n   gate fine1_1      body vss}
    switch_2 {cell switch drain f2_p  source f2_n   gate fine1_2      body vss}
}

# Channel trunks, inner to outer, mirrored on the right
set trunks {{in_p in_n} {tail_p tail_n} {src_p src_n} {out_p out_n} {vss vss} {vdd vdd}}
set trunk_width 1.0
set trunk_pitch 1.6
set track_pitch 0.9
set track_width 0.5

# Pieces
set geometry [dict create]
dict set geometry pair [piece pair sky130_fd_pr__nfet_01v8 {w 3.6 l 0.5 nf 80}]
dict set geometry tail [piece tail sky130_fd_pr__nfet_01v8 {w 7 l 2 nf 20}]
dict set geometry bleed [piece bleed sky130_fd_pr__pfet_01v8 {w 16 l 2 nf 20}]
dict set geometry switch [piece switch sky130_fd_pr__nfet_01v8 {w 6 l 0.15 nf 4}]
set unit_count [expr {[llength $array] / 3}]
dict set geometry array [piece array sky130_fd_pr__res_high_po_1p41 [list w 1.41 l 3.2 nx $unit_count]]

# Floorplan: every block is centred on the axis x = 0
lassign [size pair] pair_width pair_height
lassign [size tail] tail_width tail_height
lassign [size bleed] bleed_width bleed_height
lassign [size switch] switch_width switch_height
lassign [size array] array_width array_height
set well_gap 1.6
set island_spine 2.0
set column_gap 3.0
set island_half [expr {$pair_width / 2.0 + $well_gap + $island_spine}]
set core_half [expr {max($tail_width + $column_gap / 2.0, $bleed_width + $column_gap / 2.0, \
    $island_half + 2.4, $array_width / 2.0) + 1.5}]

set index 0
foreach pair $trunks {
    set x [expr {$core_half + $trunk_width / 2.0 + $index * $trunk_pitch}]
    spine [lindex $pair 0] -$x $trunk_width
    spine [lindex $pair 1] $x $trunk_width
    incr index
}
set edge [expr {$x + $trunk_width / 2.0 + 0.6}]

set join_x [expr {-$switch_width / 2.0 - 5.0}]
set gate_x [dict create pbleed 0 ntail_stage1 0 fine1_0 $join_x fine1_1 $join_x fine1_2 $join_x]
dict set gate_x in_p [lindex [dict keys [dict get $spines in_p]] 0]
dict set gate_x in_n [lindex [dict keys [dict get $spines in_n]] 0]
spine pbleed 0 0.6
spine ntail_stage1 0 0.6
set gate_lines {}
set port_boxes {}

load stage1_build -silent
box values 0 0 0 0

# Ground rail
set rail 2.0
paint_box metal3 -$edge 0 $edge $rail
foreach x [dict keys [dict get $spines vss]] {
    reach vss $x 0 $rail
}

# Tail transistors, two columns crossed row by row
set y [expr {$rail + 1.5}]
set column [expr {$tail_width / 2.0 + $column_gap / 2.0}]
set y [crossed_rows $y $column {tail_p tail_n} 4 {src_p src_n tail_p tail_n vss}]

# Input pair, rows A B B A, each device in its own p-well island in one deep n-well
set y [pair_rows $y]

# Degeneration switches stacked on the axis, fine1_0 nearest the array
set y [expr {$island_top + 2.4 + 2.0}]
set switch_half [expr {$switch_width / 2.0}]
foreach device {switch_2 switch_1 switch_0} k {2 1 0} {
    set offset [expr {$switch_half + 1.0 + $k * 1.0}]
    spine [dict get $devices $device drain] -$offset 0.5
    spine [dict get $devices $device source] $offset 0.5
    set bands [list [dict get $devices $device drain] [dict get $devices $device source] vss]
    set y [row $y [list $device 0] $bands]
}

# Gate bars of the switches joined at the left and run out to the edge
switch_gate_bars $join_x $edge

# Resistor array between its two banks of tracks
set y [resistor_array $y {f0_p f0_n f1_p f1_n f2_p f2_n}]

# Bleed transistors, two columns crossed row by row
set y [expr {$y + 3.0}]
set bleed_bottom $y
set column [expr {$bleed_width / 2.0 + $column_gap / 2.0}]
set y [crossed_rows $y $column {bleed_p bleed_n} 1 {out_p out_n vdd}]
set bleed_top $y

# Supply rail
set y [expr {$y + 1.5}]
paint_box metal3 -$edge $y $edge [expr {$y + $rail}]
foreach x [dict keys [dict get $spines vdd]] {
    reach vdd $x $y [expr {$y + $rail}]
}
set cell_top [expr {$y + $rail}]

# Paint the spines and contacts, then flatten
flatten_block stage1

# Deep n-well and its tap ring, with both islands cut out of its n-well
pair_wells

# One n-well over both bleed columns
set bleed_half [expr {$bleed_width + $column_gap / 2.0}]
paint_box nwell -$bleed_half $bleed_bottom $bleed_half $bleed_top

port_label vss metal3 -$edge 0 $edge $rail
port_label vdd metal3 -$edge [expr {$cell_top - $rail}] $edge $cell_top
foreach net {in_p in_n out_p out_n} {
    set x [lindex [dict keys [dict get $spines $net]] 0]
    lassign [dict get $spines $net $x] width low high
    port_label $net metal3 [expr {$x - 0.5}] $low [expr {$x + 0.5}] [expr {$low + 1.0}]
}
foreach net {pbleed ntail_stage1} {
    lassign [dict get $spines $net 0] width low high
    port_label $net metal3 -0.3 $low 0.3 [expr {$low + 0.6}]
}
foreach {gate layer rect} $port_boxes {
    paint_box metal1 [lindex $rect 0] [lindex $rect 1] $join_x [lindex $rect 3]
    port_label $gate $layer {*}$rect
}

# Outputs
finish stage1
quit -noprompt
