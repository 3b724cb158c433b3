# Stage 2 layout

source [file join [file dirname [info script]] place.tcl]
pieces_folder stage2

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
    xstep_p1   src_p     step_p1
    xstep_p2   step_p2   step_p1
    xload_pa1  vdd       load_pa_1
    xload_pa2  load_pa_2 load_pa_1
    xload_pa3  load_pa_2 out_p
    xstep_p3   step_p2   step_p
    xstep_p4   step_p2   step_p3
    xbase_1    src_p     base_1
    xload_pb1  vdd       load_pb_1
    xload_pb2  load_pb_2 load_pb_1
    xload_pb3  load_pb_2 out_p
    xbase_2    base_2    base_1
    xbase_5    base_2    base_3
    xstep_p5   step_p3   step_p
    xstep_p6   step_p3   step_p
    xload_pc1  vdd       load_pc_1
    xload_pc2  load_pc_2 load_pc_1
    xload_pc3  load_pc_2 out_p
    xstep_p7   step_p3   step_p
    xbase_6    base_4    base_3
    xbase_7    base_4    base_5
    xbase_8    base_6    base_5
    xbase_9    base_6    base_7
    xstep_n7   step_n3   step_n
    xload_nc3  load_nc_2 out_n
    xload_nc2  load_nc_2 load_nc_1
    xload_nc1  vdd       load_nc_1
    xstep_n6   step_n3   step_n
    xstep_n5   step_n3   step_n
    xbase_10   src_n     base_7
    xbase_3    base_2    src_n
    xload_nb3  load_nb_2 out_n
    xload_nb2  load_nb_2 load_nb_1
    xload_nb1  vdd       load_nb_1
    xbase_4    base_2    src_n
    xstep_n4   step_n2   step_n3
    xstep_n3   step_n2   step_n
    xload_na3  load_na_2 out_n
    xload_na2  load_na_2 load_na_1
    xload_na1  vdd       load_na_1
    xstep_n2   step_n2   step_n1
    xstep_n1   src_n     step_n1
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
    pair_p  {cell pair   drain out_p  source src_p  gate in_p         body src_p}
    pair_n  {cell pair   drain out_n  source src_n  gate in_n         body src_n}
    tail_p  {cell tail   drain src_p  source tail_p gate ntail_stage2 body vss}
    tail_n  {cell tail   drain src_n  source tail_n gate ntail_stage2 body vss}
    bleed_p {cell bleed  drain out_p  source vdd    gate pbleed       body vdd}
    bleed_n {cell bleed  drain out_n  source vdd    gate pbleed       body vdd}
    switch  {cell switch drain step_p source step_n gate fine2        body vss}
}

# Channel trunks, inner to outer, mirrored on the right. The inputs sit where
# stage 1 has its outputs, and the rails where stage 1 has its rails, so that
# the macro joins the two stages with straight routes.
set trunks {{out_p out_n} {tail_p tail_n} {src_p src_n} {in_p in_n} {vss vss} {vdd vdd}}
set trunk_width 1.0
set trunk_pitch 1.6
set track_pitch 0.9
set track_width 0.5

# Half-width of stage 1's core, which its 70-unit array sets
set stage1_core_half 68.24

# Pieces
set geometry [dict create]
dict set geometry pair [piece pair sky130_fd_pr__nfet_01v8 {w 3.6 l 0.5 nf 80}]
dict set geometry tail [piece tail sky130_fd_pr__nfet_01v8 {w 7 l 1 nf 40}]
dict set geometry bleed [piece bleed sky130_fd_pr__pfet_01v8 {w 16 l 2 nf 20}]
dict set geometry switch [piece switch sky130_fd_pr__nfet_01v8 {w 10 l 0.15 nf 4}]
dict set geometry comp [piece comp sky130_fd_pr__cap_mim_m3_1 {w 4 l 4}]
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
set core_half [expr {max($core_half, $stage1_core_half)}]

set index 0
foreach pair $trunks {
    set x [expr {$core_half + $trunk_width / 2.0 + $index * $trunk_pitch}]
    spine [lindex $pair 0] -$x $trunk_width
    spine [lindex $pair 1] $x $trunk_width
    incr index
}
set edge [expr {$x + $trunk_width / 2.0 + 0.6}]

set join_x [expr {-$switch_width / 2.0 - 5.0}]
set gate_x [dict create pbleed 0 ntail_stage2 0 fine2 $join_x]
dict set gate_x in_p [lindex [dict keys [dict get $spines in_p]] 0]
dict set gate_x in_n [lindex [dict keys [dict get $spines in_n]] 0]
spine pbleed 0 0.6
spine ntail_stage2 0 0.6
set gate_lines {}
set port_boxes {}

load stage2_build -silent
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
set y [crossed_rows $y $column {tail_p tail_n} 2 {src_p src_n tail_p tail_n vss}]

# Input trunks run down to the ground rail, the edge that faces stage 1
foreach net {in_p in_n} {
    set x [lindex [dict keys [dict get $spines $net]] 0]
    reach $net $x [expr {$rail + 0.6}] [expr {$rail + 0.6}]
}

# Input pair, rows A B B A, each device in its own p-well island in one deep n-well
set y [pair_rows $y]

# Step switch on the axis
set y [expr {$island_top + 2.4 + 2.0}]
set switch_bottom $y
set switch_half [expr {$switch_width / 2.0}]
set riser [expr {$switch_half + 1.0}]
spine step_p -$riser 0.5
spine step_n $riser 0.5
set y [row $y {switch 0} {step_p step_n vss}]

# Gate bars of the switches joined at the left and run out to the edge
switch_gate_bars $join_x $edge

# Compensation capacitor beside the switch, top plate to out_p
lassign [dict get $geometry comp bbox] cx1 cy1 cx2 cy2
set comp_x [expr {$riser + 1.5 - $cx1}]
set comp_y [expr {($switch_bottom + $y) / 2.0}]
place comp $comp_x $comp_y
set out_n_x [lindex [dict keys [dict get $spines out_n]] 0]
paint_box metal3 [expr {$comp_x + $cx2 - 0.5}] [expr {$comp_y - 1.0}] $out_n_x [expr {$comp_y + 1.0}]
reach out_n $out_n_x [expr {$comp_y - 1.0}] [expr {$comp_y + 1.0}]

# The top plate crosses the step risers on metal4 and drops to metal3 left of them
set drop_x [expr {-$riser - 1.5}]
set out_p_x [lindex [dict keys [dict get $spines out_p]] 0]
paint_box metal4 [expr {$drop_x - 0.5}] [expr {$comp_y - 1.0}] [expr {$comp_x + $cx1 + 1.5}] [expr {$comp_y + 1.0}]
via3 $drop_x $comp_y 0.6 1.6
paint_box metal3 $out_p_x [expr {$comp_y - 1.0}] $drop_x [expr {$comp_y + 1.0}]
reach out_p $out_p_x [expr {$comp_y - 1.0}] [expr {$comp_y + 1.0}]

# Resistor array between its two banks of tracks
set y [resistor_array $y]

# Bleed transistors, two columns crossed row by row
set y [expr {$y + 3.0}]
set bleed_bottom $y
set column [expr {$bleed_width / 2.0 + $column_gap / 2.0}]
set y [crossed_rows $y $column {bleed_p bleed_n} 1 {out_p out_n vdd}]
set bleed_top $y

# Output trunks run up to the top of the bleeds, the edge that faces the buffer
foreach net {out_p out_n} {
    set x [lindex [dict keys [dict get $spines $net]] 0]
    reach $net $x $bleed_top $bleed_top
}

# Supply rail
set y [expr {$y + 1.5}]
paint_box metal3 -$edge $y $edge [expr {$y + $rail}]
foreach x [dict keys [dict get $spines vdd]] {
    reach vdd $x $y [expr {$y + $rail}]
}
set cell_top [expr {$y + $rail}]

# Paint the spines and contacts, then flatten
flatten_block stage2

# Deep n-well and its tap ring, with both islands cut out of its n-well
pair_wells

# One n-well over both bleed columns
set bleed_half [expr {$bleed_width + $column_gap / 2.0}]
paint_box nwell -$bleed_half $bleed_bottom $bleed_half $bleed_top

# Ports, the inputs at the ground rail and the outputs at the supply rail
port_label vss metal3 -$edge 0 $edge $rail
port_label vdd metal3 -$edge [expr {$cell_top - $rail}] $edge $cell_top
foreach net {in_p in_n} {
    set x [lindex [dict keys [dict get $spines $net]] 0]
    lassign [dict get $spines $net $x] width low high
    port_label $net metal3 [expr {$x - 0.5}] $low [expr {$x + 0.5}] [expr {$low + 1.0}]
}
foreach net {out_p out_n} {
    set x [lindex [dict keys [dict get $spines $net]] 0]
    lassign [dict get $spines $net $x] width low high
    port_label $net metal3 [expr {$x - 0.5}] [expr {$high - 1.0}] [expr {$x + 0.5}] $high
}
foreach net {pbleed ntail_stage2} {
    lassign [dict get $spines $net 0] width low high
    port_label $net metal3 -0.3 $low 0.3 [expr {$low + 0.6}]
}
foreach {gate layer rect} $port_boxes {
    paint_box metal1 [lindex $rect 0] [lindex $rect 1] $join_x [lindex $rect 3]
    port_label $gate $layer {*}$rect
}

# Outputs
finish stage2
quit -noprompt
