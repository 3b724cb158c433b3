# Placement procedures shared by the layout scripts

snap internal
set out build/layout

# Start each block from an empty pieces folder of its own, because load would
# read a piece left by an earlier run and the generator would then draw over it
proc pieces_folder {block} {
    set folder $::out/pieces/$block
    file delete -force $folder
    file mkdir $folder
    addpath $folder
    set ::pieces $folder
}

# Microns to internal units, and painting in microns
proc u {x} {expr {int(round($x * 200.0))}}

proc paint_box {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

# Contacts are painted last, so that no wire painted later replaces them
set cuts {}
proc cut {layer x1 y1 x2 y2} {lappend ::cuts [list $layer $x1 $y1 $x2 $y2]}

proc via1 {x y w h} {
    set dx [expr {$w / 2.0}]
    set dy [expr {$h / 2.0}]
    paint_box metal1 [expr {$x - $dx - 0.04}] [expr {$y - $dy - 0.04}] [expr {$x + $dx + 0.04}] [expr {$y + $dy + 0.04}]
    paint_box metal2 [expr {$x - $dx - 0.04}] [expr {$y - $dy - 0.04}] [expr {$x + $dx + 0.04}] [expr {$y + $dy + 0.04}]
    cut via1 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

proc via2 {x y w h} {
    set dx [expr {$w / 2.0}]
    set dy [expr {$h / 2.0}]
    paint_box metal2 [expr {$x - $dx - 0.05}] [expr {$y - $dy - 0.05}] [expr {$x + $dx + 0.05}] [expr {$y + $dy + 0.05}]
    cut via2 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

proc via3 {x y w h} {
    set dx [expr {$w / 2.0}]
    set dy [expr {$h / 2.0}]
    paint_box metal3 [expr {$x - $dx - 0.06}] [expr {$y - $dy - 0.06}] [expr {$x + $dx + 0.06}] [expr {$y + $dy + 0.06}]
    paint_box metal4 [expr {$x - $dx - 0.065}] [expr {$y - $dy - 0.065}] [expr {$x + $dx + 0.065}] [expr {$y + $dy + 0.065}]
    cut via3 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

proc mcon {x y} {
    paint_box metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    cut viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Draw one device with the kit's generator and read its geometry back
proc piece {name device params} {
    load $name -silent
    box values 0 0 0 0
    sky130::${device}_draw [dict merge [sky130::${device}_defaults] $params]
    save $::pieces/$name
    set geometry [dict create strips {} gates {} ends {}]
    set bbox {1e9 1e9 -1e9 -1e9}
    set file [open $::pieces/$name.mag]
    foreach line [split [read $file] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            dict set geometry ring [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
        }
        if {![regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2] || $layer eq "checkpaint"} continue
        set rect [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
        set bbox [list [expr {min([lindex $bbox 0], [lindex $rect 0])}] [expr {min([lindex $bbox 1], [lindex $rect 1])}] \
            [expr {max([lindex $bbox 2], [lindex $rect 2])}] [expr {max([lindex $bbox 3], [lindex $rect 3])}]]
        switch $layer {
            ndiffc - pdiffc {dict lappend geometry strips $rect}
            polycont {dict lappend geometry gates $rect}
            xpolycontact {dict lappend geometry ends $rect}
        }
    }
    close $file
    dict set geometry bbox $bbox
    dict set geometry strips [lsort -real -index 0 [dict get $geometry strips]]
    dict set geometry ends [lsort -real -index 0 [dict get $geometry ends]]
    return $geometry
}

proc place {cell x y} {
    box values [u $x] [u $y] [u $x] [u $y]
    getcell $cell child 0 0
}

# Spines are vertical metal3 wires that grow to cover every via put on them
set spines {}
proc spine {net x width} {
    dict set ::spines $net $x [list $width 1e9 -1e9]
}

proc reach {net x y1 y2} {
    lassign [dict get $::spines $net $x] width low high
    dict set ::spines $net $x [list $width [expr {min($low, $y1)}] [expr {max($high, $y2)}]]
}

# Run a metal2 wire over x1..x2 at y1..y2 out to the spines of its net, on one side or both
proc connect {net x1 y1 x2 y2 {side 0}} {
    set left [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    if {[dict exists $::spines $net]} {
        dict for {x entry} [dict get $::spines $net] {
            if {$x * $side < 0} continue
            set width [lindex $entry 0]
            set left [expr {min($left, $x - $width / 2.0)}]
            set right [expr {max($right, $x + $width / 2.0)}]
            via2 $x [expr {($y1 + $y2) / 2.0}] [expr {$width - 0.2}] [expr {$y2 - $y1 - 0.1}]
            reach $net $x $y1 $y2
        }
    }
    paint_box metal2 $left $y1 $right $y2
}

# Strap one row of pieces: strips to their bands, rings to the body band, gates to the gate spine
proc row {y pieces bands} {
    global geometry devices
    set cell [dict get $devices [lindex $pieces 0] cell]
    set shape [dict get $geometry $cell]
    lassign [dict get $shape bbox] bx1 by1 bx2 by2
    set y0 [expr {$y - $by1}]
    set strip [lindex [dict get $shape strips] 0]
    set low [expr {$y0 + [lindex $strip 1] + 0.3}]
    set high [expr {$y0 + [lindex $strip 3] - 0.3}]
    set count [llength $bands]
    set gap 0.3
    set height [expr {($high - $low - ($count - 1) * $gap) / $count}]
    set band_y {}
    set index 0
    foreach net $bands {
        set top [expr {$high - $index * ($height + $gap)}]
        dict set band_y $net [list [expr {$top - $height}] $top]
        incr index
    }
    set row_left 1e9
    set row_right -1e9
    foreach {device x} $pieces {
        set info [dict get $devices $device]
        place $cell $x $y0
        set row_left [expr {min($row_left, $x + $bx1)}]
        set row_right [expr {max($row_right, $x + $bx2)}]

        # source and drain strips, even strips are sources
        set index 0
        foreach rect [dict get $shape strips] {
            set net [dict get $info [expr {$index % 2 ? "drain" : "source"}]]
            lassign [dict get $band_y $net] b1 b2
            set sx [expr {$x + ([lindex $rect 0] + [lindex $rect 2]) / 2.0}]
            via1 $sx [expr {($b1 + $b2) / 2.0}] 0.26 [expr {$b2 - $b1 - 0.1}]
            incr index
        }

        # guard ring sides to the body band
        lassign [dict get $shape ring] rx1 ry1 rx2 ry2
        lassign [dict get $band_y [dict get $info body]] b1 b2
        foreach rx [list $rx1 $rx2] {
            set by [expr {($b1 + $b2) / 2.0}]
            mcon [expr {$x + $rx}] $by
            via1 [expr {$x + $rx}] $by 0.26 0.26
        }

        # gate contacts, one bar above and one below the channel
        set gate [dict get $info gate]
        foreach side {1 -1} {
            set left 1e9
            set right -1e9
            set ylow 1e9
            set yhigh -1e9
            foreach rect [dict get $shape gates] {
                lassign $rect gx1 gy1 gx2 gy2
                if {($gy1 + $gy2) * $side < 0} continue
                set left [expr {min($left, $gx1)}]
                set right [expr {max($right, $gx2)}]
                set ylow [expr {min($ylow, $gy1)}]
                set yhigh [expr {max($yhigh, $gy2)}]
            }
            if {$left > $right} continue
            set g1 [expr {$y0 + $ylow - 0.03}]
            set g2 [expr {$y0 + $yhigh + 0.03}]
            set left [expr {$x + $left - 0.06}]
            set right [expr {$x + $right + 0.06}]
            set gx [dict get $::gate_x $gate]
            paint_box metal1 [expr {min($left, $gx)}] $g1 [expr {max($right, $gx)}] $g2
            if {[dict exists $::spines $gate]} {
                set gy [expr {($g1 + $g2) / 2.0}]
                via1 $gx $gy 0.26 0.26
                via2 $gx $gy 0.28 0.28
                reach $gate $gx [expr {$gy - 0.2}] [expr {$gy + 0.2}]
            } else {
                lappend ::gate_lines $gate $g1 $g2
            }
        }
    }
    foreach net $bands {
        lassign [dict get $band_y $net] b1 b2
        connect $net $row_left $b1 $row_right $b2
    }
    return [expr {$y + $by2 - $by1}]
}

proc size {cell} {
    lassign [dict get $::geometry $cell bbox] x1 y1 x2 y2
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}


# Pack tracks whose spans do not meet into shared lanes, first fit from the left
proc lanes {xs_by_net} {
    set spans {}
    dict for {net xs} $xs_by_net {
        set left 1e9
        set right -1e9
        foreach x $xs {
            set left [expr {min($left, $x - 0.3)}]
            set right [expr {max($right, $x + 0.3)}]
        }
        if {[dict exists $::spines $net]} {
            dict for {x entry} [dict get $::spines $net] {
                set left [expr {min($left, $x - [lindex $entry 0] / 2.0)}]
                set right [expr {max($right, $x + [lindex $entry 0] / 2.0)}]
            }
        }
        lappend spans [list $net $left $right]
    }
    set lane_right {}
    set lane_of {}
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net left right
        set chosen -1
        for {set lane 0} {$lane < [llength $lane_right]} {incr lane} {
            if {[lindex $lane_right $lane] + 1.0 < $left} {
                set chosen $lane
                break
            }
        }
        if {$chosen < 0} {
            lappend lane_right $right
            set chosen [expr {[llength $lane_right] - 1}]
        } else {
            lset lane_right $chosen $right
        }
        dict set lane_of $net $chosen
    }
    return $lane_of
}

# Stubs from unit ends down or up to their net's track
proc bank {xs_by_net lane_of first_y step pad_y} {
    global track_width
    set away [expr {$step > 0 ? 1 : -1}]
    dict for {net xs} $xs_by_net {
        set ty [expr {$first_y + [dict get $lane_of $net] * $step}]
        foreach x $xs {
            paint_box metal1 [expr {$x - 0.25}] $pad_y [expr {$x + 0.25}] [expr {$ty + $away * $track_width / 2.0}]
            via1 $x $ty 0.26 [expr {$track_width - 0.1}]
        }
        if {$xs eq ""} {
            set xs [dict keys [dict get $::spines $net]]
        }
        connect $net [tcl::mathfunc::min {*}$xs] [expr {$ty - $track_width / 2.0}] \
            [tcl::mathfunc::max {*}$xs] [expr {$ty + $track_width / 2.0}]
    }
}

# Contacts at the upper and the lower ends of the Ru array's units, each list
# in placement order
proc array_ends {} {
    set upper_ends {}
    set lower_ends {}
    foreach rect [dict get $::geometry array ends] {
        if {[lindex $rect 1] > 0} {lappend upper_ends $rect} else {lappend lower_ends $rect}
    }
    return [list [lsort -real -index 0 $upper_ends] [lsort -real -index 0 $lower_ends]]
}

# Place the Ru array above y between its two banks of tracks, tie its guard ring
# to ground, and return the top of the upper bank
proc resistor_array {y {lower_nets {}}} {
    global array geometry spines track_pitch
    lassign [array_ends] upper_ends lower_ends
    lassign [lindex $upper_ends 0] x1 upper_pad x2 y2
    set upper_pad [expr {($upper_pad + $y2) / 2.0}]
    lassign [lindex $lower_ends 0] x1 lower_pad x2 y2
    set lower_pad [expr {($lower_pad + $y2) / 2.0}]

    # Unit x of every net on each bank, with the nets that have no unit on the lower bank
    set upper_x {}
    set lower_x {}
    set index 0
    foreach {unit upper lower} $array {
        lassign [lindex $upper_ends $index] x1 y1 x2 y2
        dict lappend upper_x $upper [expr {($x1 + $x2) / 2.0}]
        lassign [lindex $lower_ends $index] x1 y1 x2 y2
        dict lappend lower_x $lower [expr {($x1 + $x2) / 2.0}]
        incr index
    }

    foreach net $lower_nets {
        if {![dict exists $lower_x $net]} {dict set lower_x $net {}}
    }

    # A net on both banks with no spine of its own gets a jumper beside its first
    # unit, kept clear of the switch risers near the axis
    dict for {net xs} $upper_x {
        if {[dict exists $lower_x $net] && ![dict exists $spines $net]} {
            set jx [expr {[lindex $xs 0] - 0.945}]
            if {abs($jx) < 6.0} {set jx [expr {$jx > 0 ? $jx + 6.0 : $jx - 6.0}]}
            spine $net $jx 0.6
        }
    }

    set upper_lanes [lanes $upper_x]
    set lower_lanes [lanes $lower_x]
    set upper_count [expr {[tcl::mathfunc::max {*}[dict values $upper_lanes]] + 1}]
    set lower_count [expr {[tcl::mathfunc::max {*}[dict values $lower_lanes]] + 1}]
    set array_bottom [expr {$y + 1.0 + $lower_count * $track_pitch + 0.8}]
    set array_y [expr {$array_bottom - [lindex [dict get $geometry array bbox] 1]}]
    set array_top [expr {$array_y + [lindex [dict get $geometry array bbox] 3]}]
    place array 0 $array_y
    bank $lower_x $lower_lanes [expr {$array_bottom - 0.8}] -$track_pitch [expr {$array_y + $lower_pad}]
    bank $upper_x $upper_lanes [expr {$array_top + 0.8}] $track_pitch [expr {$array_y + $upper_pad}]
    set y [expr {$array_top + 0.8 + $upper_count * $track_pitch}]
    puts "array lanes: $lower_count lower, $upper_count upper"

    # Array guard ring to ground on both sides
    lassign [dict get $geometry array ring] rx1 ry1 rx2 ry2
    foreach rx [list $rx1 $rx2] side {-1 1} {
        mcon $rx $array_y
        via1 $rx $array_y 0.26 0.26
        connect vss $rx [expr {$array_y - 0.2}] $rx [expr {$array_y + 0.2}] $side
    }
    return $y
}
# Paint the spines and the contacts, then flatten the block, since the wells
# drawn next would clash with the pieces' own wells in a hierarchy
proc flatten_block {block} {
    dict for {net entries} $::spines {
        dict for {x entry} $entries {
            lassign $entry width low high
            if {$low > $high} continue
            paint_box metal3 [expr {$x - $width / 2.0}] [expr {$low - 0.05}] [expr {$x + $width / 2.0}] [expr {$high + 0.05}]
        }
    }
    foreach entry $::cuts {
        paint_box {*}$entry
    }
    flatten $block
    load $block
}

# Deep n-well over a box of p-well islands, with its n-well and tap ring
proc deep_nwell {left bottom right top} {
    paint_box dnwell [expr {$left - 2.0}] [expr {$bottom - 2.0}] [expr {$right + 2.0}] [expr {$top + 2.0}]
    paint_box nwell [expr {$left - 2.4}] [expr {$bottom - 2.4}] [expr {$right + 2.4}] [expr {$top + 2.4}]
    set r1 [expr {$left - 1.085}]
    set r2 [expr {$right + 0.915}]
    set s1 [expr {$bottom - 1.085}]
    set s2 [expr {$top + 0.915}]
    foreach {x1 y1 x2 y2} [list $r1 $s1 [expr {$r2 + 0.17}] [expr {$s1 + 0.17}] \
            $r1 $s2 [expr {$r2 + 0.17}] [expr {$s2 + 0.17}] \
            $r1 $s1 [expr {$r1 + 0.17}] [expr {$s2 + 0.17}] \
            $r2 $s1 [expr {$r2 + 0.17}] [expr {$s2 + 0.17}]] {
        paint_box nsubdiff $x1 $y1 $x2 $y2
        paint_box locali $x1 $y1 $x2 $y2
        paint_box nsubdiffcont [expr {min($x1 + 0.3, $x2)}] [expr {min($y1 + 0.3, $y2)}] [expr {max($x2 - 0.3, $x1)}] [expr {max($y2 - 0.3, $y1)}]
    }
}

# Rows of two devices in columns either side of the axis, their order crossed
# from row to row, starting at y; return the top of the last row
proc crossed_rows {y column devices count bands} {
    lassign $devices first second
    foreach order [lrepeat $count [list $first $second] [list $second $first]] {
        set y [row $y [list [lindex $order 0] -$column [lindex $order 1] $column] $bands]
    }
    return $y
}

# Input pair of a stage in rows A B B A above y, each side in its own p-well
# island, with the deep n-well tied to vdd on both sides below the first row.
# The row edges are kept for pair_wells.
proc pair_rows {y} {
    global well_gap island_half island_bottom island_top row1_top row2_bottom row3_top row4_bottom
    set island_bottom [expr {$y + 3.0 + 2.4}]
    set y $island_bottom
    set y [row $y {pair_p 0} {out_p src_p}]
    set row1_top $y
    set y [expr {$y + $well_gap}]
    set row2_bottom $y
    set y [row $y {pair_n 0} {out_n src_n}]
    set y [row $y {pair_n 0} {out_n src_n}]
    set row3_top $y
    set y [expr {$y + $well_gap}]
    set row4_bottom $y
    set y [row $y {pair_p 0} {out_p src_p}]
    set island_top $y

    set tie_y [expr {$island_bottom - 0.5}]
    foreach side {-1 1} {
        set tx [expr {$side * ($island_half + 1.0)}]
        mcon $tx $tie_y
        via1 $tx $tie_y 0.26 0.26
        connect vdd $tx [expr {$tie_y - 0.2}] $tx [expr {$tie_y + 0.2}] $side
    }
    return $y
}

# Deep n-well under the pair rows, with both islands cut out of its n-well as
# interleaved combs
proc pair_wells {} {
    global well_gap island_half island_bottom island_top row1_top row2_bottom row3_top row4_bottom pair_width
    set pair_half [expr {$pair_width / 2.0}]
    set island_left [expr {-$island_half}]
    set island_right $island_half
    deep_nwell $island_left $island_bottom $island_right $island_top
    set spine_left [expr {-$pair_half - $well_gap}]
    paint_box pwell $island_left $island_bottom $spine_left $island_top
    paint_box pwell $spine_left $island_bottom $pair_half $row1_top
    paint_box pwell $spine_left $row4_bottom $pair_half $island_top
    paint_box pwell [expr {-$spine_left}] $island_bottom $island_right $island_top
    paint_box pwell -$pair_half $row2_bottom [expr {-$spine_left}] $row3_top
}

# Join the gate bars of each switch at join_x and run them out to the west edge
proc switch_gate_bars {join_x edge} {
    set gate_spans [dict create]
    foreach {gate g1 g2} $::gate_lines {
        dict lappend gate_spans $gate $g1 $g2
    }
    dict for {gate span} $gate_spans {
        set top [tcl::mathfunc::max {*}$span]
        set bottom [tcl::mathfunc::min {*}$span]
        paint_box metal1 $join_x $bottom [expr {$join_x + 0.4}] $top
        lappend ::port_boxes $gate metal1 [list -$edge [expr {$top - 0.29}] [expr {-$edge + 0.5}] $top]
    }
}

# Port labels on metal
proc port_label {name layer x1 y1 x2 y2} {
    paint_box $layer $x1 $y1 $x2 $y2
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    label $name c $layer
}

# Report the size and Magic's DRC, then write the GDS
proc finish {block} {
    select top cell
    set area [box values]
    puts "$block size [expr {([lindex $area 2] - [lindex $area 0]) / 200.0}] x [expr {([lindex $area 3] - [lindex $area 1]) / 200.0}] um"
    drc catchup
    drc count total
    foreach {why boxes} [drc listall why] {
        puts "drc: $why, [llength $boxes] places, first at [lrange [lindex $boxes 0] 0 1] (internal units)"
    }
    gds write $::out/$block.gds
}
