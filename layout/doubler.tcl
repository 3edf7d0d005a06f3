namespace eval doubler {
    variable pitch 5.8
    variable pair_y 4.5
    # the cascode cells' lower rings lie on the pair cells' upper rings
    variable cascode_y 11.16
    variable top_y 20.4
    variable edge_x 47.5
    variable pin_y 7.125
    variable riser_offset 1.35
    variable riser_half 0.1
    variable link_half 0.15

    # cn risers, the depth of the four gaps of the emitter band from the axis out, the outer buses
    variable cn_half 0.31
    variable inner_half 0.23
    variable band {0.45 0.8 1.15 1.5}
    variable outer_y 9.6
    variable outer_height 1.5

    # output stacks under the cascode collectors
    variable out_half 0.8
    variable out_low 9.0
    variable out_riser 0.5

    # the floor resistor sits this far above the cascode row, clear of the outer bus
    variable floor_lift 1.0

    # unit order, left to right: every unit faces one of the other side across the axis, and each side centres on x = 0
    variable order {n n p p p p n n p p n n n n p p}

    # base rows, bottom and top relative to the pair row
    # home: a side's tree on its own pin's half; away: its tree across the axis
    # the leaf rows clear the collector bars by 0.2 um
    variable track
    array set track {
        leaf {1.45 1.95}
        home {2.625 3.225}
        away {3.5 4.1}
    }
}

proc doubler::coord {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc doubler::place_box {x1 y1 x2 y2} {
    box [coord $x1] [coord $y1] [coord $x2] [coord $y2]
}

proc doubler::rect {layer x1 y1 x2 y2} {
    place_box $x1 $y1 $x2 $y2
    paint $layer
}

proc doubler::pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc doubler::npn {x y {orientation 0}} {
    place_box $x $y $x $y
    getcell npn13G2 $orientation child 0 0
}

proc doubler::track_y {name} {
    variable track
    variable pair_y
    lassign $track($name) bottom top
    return [list [expr {$pair_y + $bottom}] [expr {$pair_y + $top}]]
}

proc doubler::pair_x {index} {
    variable pitch
    return [expr {($index - 8.5) * $pitch}]
}

# via2 where a vertical metal2 strip of half width half at x crosses a track
proc doubler::track_via {x half name} {
    lassign [track_y $name] y1 y2
    rect via2 [expr {$x - $half + 0.05}] [expr {$y1 + 0.05}] [expr {$x + $half - 0.05}] [expr {$y2 - 0.05}]
}

# base bar to a metal2 riser beside it, on side +1 or -1; bar is the bar's lower edge
proc doubler::base_riser {x bar side top offset} {
    variable riser_half
    set xr [expr {$x + $side * $offset}]
    set inner [expr {$x + $side * 0.9}]
    set outer [expr {$xr + $side * ($riser_half + 0.05)}]
    rect m1 [expr {min($inner, $outer)}] $bar [expr {max($inner, $outer)}] [expr {$bar + 0.24}]
    rect m2 [expr {$xr - $riser_half}] [expr {$bar - 0.025}] [expr {$xr + $riser_half}] $top
    rect via1 [expr {$xr - 0.1}] [expr {$bar + 0.02}] [expr {$xr + 0.1}] [expr {$bar + 0.22}]
    return $xr
}

proc doubler::offset {index} {
    variable riser_offset
    if {$index == 3 || $index == 14} { return 2.1 }
    return $riser_offset
}

# units in pairs of neighbours, each pair one leaf of its side
proc doubler::leaves {} {
    variable order
    set result {}
    for {set a 1} {$a < 16} {incr a 2} {
        lappend result [list $a [expr {$a + 1}] [lindex $order [expr {$a - 1}]]]
    }
    return $result
}

# a leaf feeds the home row on its side's own half and the away row across the axis
proc doubler::leaf_row {side x} {
    if {($side eq "p") == ($x < 0)} { return home }
    return away
}

# contacted strip on a 0.5 um ring segment of the npn cells
proc doubler::ring_tie {x1 y1 x2 y2} {
    rect m1 $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
}

proc doubler::draw_pair {} {
    variable pair_y
    variable edge_x
    variable pitch
    set y $pair_y

    for {set i 1} {$i <= 16} {incr i} {
        npn [pair_x $i] $y
    }

    # ground strip: metal1 and metal2 below the base bars, metal3 to metal5 up over the emitters
    set strip_top [expr {$y - 1.5}]
    set plane_top [expr {$y + 0.75}]
    rect m1 -$edge_x 0 $edge_x $strip_top
    rect m2 -$edge_x 0 $edge_x $strip_top
    foreach layer {m3 m4 m5} {
        rect $layer -$edge_x 0 $edge_x $plane_top
    }
    set inner_x [expr {$edge_x - 0.06}]
    rect via1 -$inner_x 0.06 $inner_x [expr {$strip_top - 0.06}]
    rect via2 -$inner_x 0.06 $inner_x [expr {$strip_top - 0.06}]
    rect via3 -$inner_x 0.06 $inner_x [expr {$plane_top - 0.06}]
    rect via4 -$inner_x 0.06 $inner_x [expr {$plane_top - 0.06}]

    # emitters straight down into the strip and up into metal3
    for {set i 1} {$i <= 16} {incr i} {
        set x [pair_x $i]
        rect m2 [expr {$x - 0.925}] [expr {$strip_top - 0.01}] [expr {$x + 0.925}] [expr {$y - 0.785}]
        rect via2 [expr {$x - 0.86}] [expr {$y - 0.72}] [expr {$x + 0.86}] [expr {$y + 0.70}]
    }

    # substrate ties: bottom ring, fingers between cells, both ends, top ring beside the cascode
    # the fingers stop 1.5 um below the collector bars; run up to 0.2 um from them they added 1 fF to cn
    set ring_x [expr {7.5 * $pitch + 3.15}]
    ring_tie -$ring_x [expr {$y - 3.13}] $ring_x [expr {$y - 2.63}]
    for {set k -7} {$k <= 7} {incr k} {
        set b [expr {$k * $pitch}]
        ring_tie [expr {$b - 0.25}] [expr {$y - 3.13}] [expr {$b + 0.25}] [expr {$y - 0.5}]
    }
    foreach side {-1 1} {
        set x1 [expr {$side * ($ring_x - 0.5)}]
        set x2 [expr {$side * $ring_x}]
        ring_tie [expr {min($x1, $x2)}] [expr {$y - 3.13}] [expr {max($x1, $x2)}] [expr {$y + 3.58}]
        rect m1 [expr {min($x1, $x2)}] 0 [expr {max($x1, $x2)}] [expr {$y - 3.13}]
        set x1 [expr {$side * 25.85}]
        ring_tie [expr {min($x1, $x2)}] [expr {$y + 3.08}] [expr {max($x1, $x2)}] [expr {$y + 3.58}]
    }

    # bases: risers face the middle of their leaf
    # units 3 and 14 set their risers 0.75 um further in, 0.03 fF less on cn than the common offset
    lassign [track_y leaf] t1 t2
    foreach leaf [leaves] {
        lassign $leaf a b side
        set bar [expr {$y - 1.26}]
        set ra [base_riser [pair_x $a] $bar 1 $t2 [offset $a]]
        set rb [base_riser [pair_x $b] $bar -1 $t2 [offset $b]]
        rect m3 [expr {$ra - 0.15}] $t1 [expr {$rb + 0.15}] $t2
        track_via $ra 0.15 leaf
        track_via $rb 0.15 leaf
    }
}

# one link between two tracks at x, with its vias
proc doubler::link {x lower upper} {
    variable link_half
    lassign [track_y $lower] l1 l2
    lassign [track_y $upper] u1 u2
    rect m2 [expr {$x - $link_half}] [expr {min($l1, $u1)}] [expr {$x + $link_half}] [expr {max($l2, $u2)}]
    track_via $x $link_half $lower
    track_via $x $link_half $upper
}

proc doubler::draw_base_trees {} {
    variable edge_x
    variable link_half

    # links from leaf middles up to the rows
    set away_end 0
    foreach leaf [leaves] {
        lassign $leaf a b side
        set x [expr {([pair_x $a] + [offset $a] + [pair_x $b] - [offset $b]) / 2.0}]
        set row [leaf_row $side $x]
        link $x leaf $row
        if {$row eq "away"} {
            set away_end [expr {max($away_end, abs($x) + $link_half)}]
        }
    }

    # n rows, joined across the axis in metal3
    lassign [track_y home] h1 h2
    lassign [track_y away] a1 a2
    rect m3 -$link_half $h1 $edge_x $h2
    rect m3 -$away_end $a1 $link_half $a2
    rect m3 -$link_half $h1 $link_half $a2

    # p rows: the mirror of the n ones, joined in metal4 over the n join
    set gap 0.55
    set leg [expr {$gap + 0.3}]
    rect m3 -$edge_x $h1 -$gap $h2
    rect m3 $gap $a1 $away_end $a2
    rect m4 -$leg $h1 $link_half $h2
    rect m4 -$link_half $a1 $leg $a2
    rect m4 -$link_half $h1 $link_half $a2
    rect via3 [expr {0.05 - $leg}] [expr {$h1 + 0.05}] [expr {-$gap - 0.05}] [expr {$h2 - 0.05}]
    rect via3 [expr {$gap + 0.05}] [expr {$a1 + 0.05}] [expr {$leg - 0.05}] [expr {$a2 - 0.05}]
}

proc doubler::draw_pins {} {
    variable edge_x
    variable top_y
    variable pair_y
    variable pin_y
    pin in_p m3 -$edge_x $pin_y [expr {1.0 - $edge_x}] [expr {$pin_y + 1.0}]
    pin in_n m3 [expr {$edge_x - 1.0}] $pin_y $edge_x [expr {$pin_y + 1.0}]
    pin out m3 -0.75 [expr {$top_y - 1.0}] 0.75 $top_y
    pin cb m3 -3.5 [expr {$top_y - 1.0}] -2.5 $top_y
    pin gnd m5 -$edge_x 0 $edge_x [expr {$pair_y + 0.75}]
}

# metal1 up from a collector bar, six via1 cuts, a metal2 riser
# the cuts start 0.18 um above the bar so that the riser keeps 0.6 um from the grounded emitter pad below
proc doubler::collector_exit {x half top} {
    variable pair_y
    set low [expr {$pair_y + 1.43}]
    set high [expr {$low + 1.02}]
    rect m1 [expr {$x - 0.45}] [expr {$pair_y + 1.01}] [expr {$x + 0.45}] [expr {$high + 0.05}]
    rect via1 [expr {$x - 0.305}] $low [expr {$x + 0.305}] $high
    rect m2 [expr {$x - 0.31}] [expr {$low - 0.05}] [expr {$x + 0.31}] [expr {$high + 0.05}]
    rect m2 [expr {$x - $half}] $low [expr {$x + $half}] $top
}

proc doubler::draw_cn {} {
    variable pitch
    variable pair_y
    variable cascode_y
    variable cn_half
    variable inner_half
    variable band
    variable outer_y
    variable outer_height
    set pad_low [expr {$cascode_y - 0.77}]
    set pad_high [expr {$cascode_y + 0.785}]
    set outer_top [expr {$outer_y + $outer_height}]

    # inner units rise straight into the emitter band
    for {set i 5} {$i <= 12} {incr i} {
        collector_exit [pair_x $i] $inner_half [expr {$pad_low + 0.1}]
    }

    # emitter band: the pads, and the gaps between them only as deep as their current needs
    for {set k -4} {$k <= 4} {incr k} {
        set x [expr {$k * $pitch}]
        rect m2 [expr {$x - 0.925}] $pad_low [expr {$x + 0.925}] $pad_high
    }
    foreach side {-1 1} {
        for {set k 1} {$k <= 4} {incr k} {
            set x1 [expr {$side * (($k - 1) * $pitch + 0.925)}]
            set x2 [expr {$side * ($k * $pitch - 0.925)}]
            set depth [lindex $band [expr {$k - 1}]]
            rect m2 [expr {min($x1, $x2)}] $pad_low [expr {max($x1, $x2)}] [expr {$pad_low + $depth}]
        }

        # outer units rise to the outer bus
        for {set k 4} {$k <= 7} {incr k} {
            collector_exit [expr {$side * ($k + 0.5) * $pitch}] $cn_half [expr {$outer_y + 0.3}]
        }

        # the end pad and the block out past the first outer riser carry all the outer current: 1.8 um tall
        set x1 [expr {$side * (4 * $pitch - 0.925)}]
        set x2 [expr {$side * 26.7}]
        set x3 [expr {$side * 24.7}]
        set x4 [expr {$side * (7.5 * $pitch + $cn_half)}]
        rect m2 [expr {min($x1, $x2)}] [expr {$cascode_y - 0.91}] [expr {max($x1, $x2)}] [expr {$cascode_y + 0.89}]
        rect m2 [expr {min($x3, $x4)}] $outer_y [expr {max($x3, $x4)}] $outer_top
    }

    place_box -0.5 [expr {$cascode_y - 0.1}] 0.5 [expr {$cascode_y + 0.1}]
    label cn c m2
}

# cascode cells upside down, collectors below and bases above, so no base riser passes an emitter
# and cn runs in metal2 through the emitter pads
proc doubler::draw_cascode {} {
    variable pitch
    variable pair_y
    variable cascode_y
    variable top_y
    variable riser_offset
    variable out_half
    variable out_low
    variable out_riser
    set y $cascode_y

    for {set k -4} {$k <= 4} {incr k} {
        npn [expr {$k * $pitch}] $y v
    }

    # bases up to one track, which rises straight to the pin
    # the track sits 4.5 um above the emitters: nearer, it couples to cn
    set bar [expr {$y + 1.02}]
    set cb1 [expr {$y + 5.3}]
    set cb2 [expr {$y + 5.7}]
    set risers {}
    for {set k -4} {$k <= 4} {incr k} {
        set x [expr {$k * $pitch}]
        if {$k <= 0} { lappend risers [base_riser $x $bar 1 $cb2 $riser_offset] }
        if {$k >= 0} { lappend risers [base_riser $x $bar -1 $cb2 $riser_offset] }
    }
    set far [expr {4 * $pitch - $riser_offset + 0.15}]
    rect m3 -$far $cb1 $far $cb2
    foreach xr $risers {
        rect via2 [expr {$xr - 0.1}] [expr {$cb1 + 0.05}] [expr {$xr + 0.1}] [expr {$cb2 - 0.05}]
    }
    rect m3 -3.5 $cb2 -2.5 $top_y

    # output: a via stack under every collector, a metal5 riser over its emitter pad, one metal5 bus
    # the stacks sit 0.4 um above the away row and 0.67 um below the pads; lower, they couple out to the inputs
    set low $out_low
    set high [expr {$out_low + 0.72}]
    set bus_low [expr {$top_y - 3.5}]
    for {set k -4} {$k <= 4} {incr k} {
        set x [expr {$k * $pitch}]
        rect m1 [expr {$x - $out_half}] $low [expr {$x + $out_half}] [expr {$y - 1.01}]
        foreach layer {m2 m3 m4 m5} {
            rect $layer [expr {$x - $out_half}] $low [expr {$x + $out_half}] $high
        }
        set cut [expr {$out_half - 0.05}]
        foreach via {via1 via2 via3 via4} {
            rect $via [expr {$x - $cut}] [expr {$low + 0.05}] [expr {$x + $cut}] [expr {$high - 0.05}]
        }
        rect m5 [expr {$x - $out_riser}] $low [expr {$x + $out_riser}] [expr {$bus_low + 0.2}]
    }
    set end [expr {4 * $pitch + 0.5}]
    rect m5 -$end $bus_low $end $top_y

    # down to the pin through 14 by 6 cuts of via4 and of via3
    set drop_low [expr {$top_y - 2.8}]
    rect m4 -2.0 $drop_low 4.8 $top_y
    rect m3 -2.0 $drop_low 4.8 $top_y
    rect via4 -1.9 [expr {$drop_low + 0.1}] 4.7 [expr {$top_y - 0.1}]
    rect via3 -1.9 [expr {$drop_low + 0.1}] 4.7 [expr {$top_y - 0.1}]

    # substrate ties: ends joined to the pair row ties, and the top ring
    foreach side {-1 1} {
        set x1 [expr {$side * 25.85}]
        set x2 [expr {$side * 26.35}]
        set lo [expr {min($x1, $x2)}]
        set hi [expr {max($x1, $x2)}]
        ring_tie $lo [expr {$y - 3.58}] $hi [expr {$y + 3.13}]
        rect m1 $lo [expr {$pair_y + 3.08}] $hi [expr {$y - 3.58}]
    }
    ring_tie -26.35 [expr {$y + 2.63}] 26.35 [expr {$y + 3.13}]
}

proc doubler::draw_floor {} {
    variable pair_y
    variable pitch
    variable cascode_y
    variable outer_y
    variable outer_height
    variable floor_lift
    # floor resistor across the left ear, cn end on the right
    # the centre keeps its pSD 0.33 um off the end cell's; merged rings fail npnG2.c and CntB
    set xc -34.05
    set yc [expr {$cascode_y + $floor_lift}]
    place_box $xc $yc $xc $yc
    magic::gencell sg13g2::rhigh doubler_rfl w 0.5 l 12 bar 0
    select cell doubler_rfl
    rotate 90
    set bbox [select bbox]
    lassign $bbox bx1 by1 bx2 by2
    set dx [expr {$xc - ($bx1 + $bx2) / 2.0}]
    set dy [expr {$yc - ($by1 + $by2) / 2.0}]
    move [expr {$dx < 0 ? "w" : "e"}] [coord [expr {abs($dx)}]]
    move [expr {$dy < 0 ? "s" : "n"}] [coord [expr {abs($dy)}]]
    select clear

    # pads 6.24 um either side of the centre: cn end down to the outer bus, gnd end out to the guard ring
    set cn_x [expr {$xc + 6.24}]
    set gnd_x [expr {$xc - 6.24}]
    rect m2 [expr {$cn_x - 0.19}] [expr {$outer_y + $outer_height - 0.1}] [expr {$cn_x + 0.19}] [expr {$yc + 0.1}]
    rect m1 [expr {$gnd_x - 0.75}] [expr {$yc - 0.1}] [expr {$gnd_x - 0.1}] [expr {$yc + 0.1}]

    # the cell's own metal2 on the gnd pad is under the minimum area
    rect m2 [expr {$gnd_x - 0.2}] [expr {$yc - 0.2}] [expr {$gnd_x + 0.2}] [expr {$yc + 0.2}]
    rect m1 [expr {$xc - 0.25}] [expr {$pair_y + 3.5}] [expr {$xc + 0.25}] [expr {$yc - 0.75}]
}

proc draw_doubler {} {
    load doubler
    snap internal
    box 0 0 0 0
    doubler::draw_pair
    doubler::draw_base_trees
    doubler::draw_cn
    doubler::draw_cascode
    doubler::draw_floor
    doubler::draw_pins
}
