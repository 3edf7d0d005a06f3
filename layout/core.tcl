drc off
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

set here [file dirname [file normalize [info script]]]
foreach block {draw driver bias doubler} {
    source [file join $here $block.tcl]
}

namespace eval core {
    variable bias_y 68.0
    variable doubler_y 153.0
    variable edge 52.0
}

proc core::cut {layer x y {width 1.0} {height 1.0}} {
    draw::cut $layer $x $y $width $height
}

proc core::pin {name layer x1 y1 x2 y2} {
    draw::rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc core::place {cell name x y} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
    identify $name
    select clear
}

# metal3 column from y1 to y2 with a via3 to a metal4 track at y2
proc core::drop {x y1 y2} {
    draw::rect m3 [expr {$x - 0.5}] [expr {min($y1, $y2)}] [expr {$x + 0.5}] [expr {max($y1, $y2)}]
    core::cut via3 $x $y2 0.6 0.6
}

proc core::track {y x1 x2} {
    draw::rect m4 [expr {min($x1, $x2) - 0.5}] [expr {$y - 0.4}] [expr {max($x1, $x2) + 0.5}] [expr {$y + 0.4}]
}

# two block pins joined by metal3 drops onto one metal4 track
proc core::join {xa ya xb yb ytrack} {
    core::drop $xa $ya $ytrack
    core::drop $xb $yb $ytrack
    core::track $ytrack $xa $xb
}

# mim plates: topmetal1 tab to a metal5 island, or a metal5 tab, each down to metal4
proc core::cap_top {cx cy size dx} {
    set inner [expr {$size / 2.0 - 0.2}]
    set x [expr {$cx + $dx * ($size / 2.0 + 2.2)}]
    draw::rect m6 [expr {min($x, $cx + $dx * $inner) - 1.0}] [expr {$cy - 1.0}] [expr {max($x, $cx + $dx * $inner) + 1.0}] [expr {$cy + 1.0}]
    core::cut m5 $x $cy 2.0 2.0
    foreach layer {via5 via4} { core::cut $layer $x $cy }
    return $x
}

proc core::cap_bottom {cx cy size dy} {
    set plate [expr {$size / 2.0 + 0.6}]
    set y [expr {$cy + $dy * ($plate + 0.9)}]
    draw::rect m5 [expr {$cx - 2.0}] [expr {min($y, $cy + $dy * ($plate - 0.1)) - 0.9}] [expr {$cx + 2.0}] [expr {max($y, $cy + $dy * ($plate - 0.1)) + 0.9}]
    core::cut via4 $cx $y
    return $y
}

# via2 onto a resistor's metal2 pad, then a metal3 column to a metal4 track
proc core::pad {x y ytrack} {
    core::cut via2 $x $y 0.5 0.25
    core::drop $x $y $ytrack
}

proc draw_core {} {
    namespace upvar ::core bias_y bias_y doubler_y doubler_y edge edge
    draw_driver
    draw_bias
    draw_doubler

    load core
    snap internal
    core::place driver xdrv 0 0
    core::place bias xbias 0 $bias_y
    core::place doubler xdbl 0 $doubler_y
    set top [expr {$doubler_y + 20.4}]

    # driver to bias
    core::join -3.5 59.53 -29.0 $bias_y 60.6
    core::join 3.5 59.53 -2.9 $bias_y 61.8
    core::join 0.0 59.53 20.0 $bias_y 63.0

    # driver cascode base feed at the row, bypass on the bias side
    draw::device rppd xrfda -8.0 63.9 w 1.0 l 2.0 bar 0 guard 0
    core::pad -8.0 62.66 64.4
    core::drop -1.5 59.53 64.4
    core::track 64.4 -8.0 -1.5
    core::pad -8.0 65.14 66.6
    core::drop 36.3 $bias_y 66.6
    core::track 66.6 -8.0 36.3
    # the bypass sits on the axis, so both sides see it alike. It stays below the tail
    # rows, over the tail resistors and the switch, because its ground plate over the
    # tail columns cost the driver's K
    draw::device cap_cmim xcbda 0.0 10.6 w 20.0 l 20.0
    draw::rect m6 -1.0 18.0 1.0 67.6
    core::cut m5 0.0 66.6 2.0 2.0
    foreach layer {via5 via4} { core::cut $layer 0.0 66.6 }

    # plate ground on a track over the switch's ground bar
    set yground 2.0
    core::cut via4 0.0 $yground
    core::track $yground -17.5 17.5
    foreach side {-1 1} { core::cut via3 [expr {$side * 17.5}] $yground 0.6 0.6 }

    # doubler cascode base feed, its bypass and the damping resistor above the row
    set ycb [expr {$top + 1.6}]
    set yfeed [expr {$top + 5.0}]
    set yvcas [expr {$top + 7.6}]
    core::drop 32.4 [expr {$bias_y + 81.0}] 151.0
    core::track 151.0 32.4 49.0
    draw::rect m4 48.5 150.6 49.5 $yvcas
    core::track $yvcas 8.0 49.0
    draw::device rppd xrffd 8.0 $yfeed w 1.0 l 2.0 bar 0 guard 0
    core::pad 8.0 [expr {$yfeed + 1.24}] $yvcas
    core::pad 8.0 [expr {$yfeed - 1.24}] $ycb
    core::drop -3.0 $top $ycb
    set capy [expr {$top + 14.0}]
    draw::device cap_cmim xcbfd -17.0 $capy w 20.0 l 20.0
    set xtop [core::cap_top -17.0 $capy 20.0 1]
    core::track $ycb $xtop 8.0
    draw::rect m4 [expr {$xtop - 0.5}] $ycb [expr {$xtop + 0.5}] [expr {$capy + 0.5}]
    set ybottom [core::cap_bottom -17.0 $capy 20.0 1]
    draw::device rsil xrdfd -32.0 [expr {$ybottom - 3.0}] w 2.0 l 1.0 bar 0 guard 0
    core::track $ybottom -32.0 -17.0
    core::pad -32.0 [expr {$ybottom - 2.3}] $ybottom
    core::pad -32.0 [expr {$ybottom - 3.7}] [expr {$ybottom - 5.5}]
    core::track [expr {$ybottom - 5.5}] -50.5 -32.0

    # ground: rails at both edges, the doubler's strip, taps to the blocks' straps
    set gnd_top [expr {$ybottom - 4.5}]
    draw::rect m5 [expr {-$edge}] $doubler_y $edge [expr {$doubler_y + 5.25}]
    core::cut via4 -50.5 [expr {$ybottom - 5.5}]
    foreach side {-1 1} railtop [list $gnd_top [expr {$doubler_y + 5.25}]] {
        # rail: metal5 under topmetal1, topvia1 all along
        set inner [expr {$side * ($edge - 3.0)}]
        set outer [expr {$side * $edge}]
        set x1 [expr {min($inner, $outer)}]
        set x2 [expr {max($inner, $outer)}]
        foreach layer {m5 m6} { draw::rect $layer $x1 0 $x2 $railtop }
        draw::rect via5 [expr {$x1 + 0.32}] 0.32 [expr {$x2 - 0.32}] [expr {$railtop - 0.32}]

        # driver tap
        set spine [expr {$side * 16.5}]
        draw::rect m4 [expr {min($spine, $outer)}] 7.5 [expr {max($spine, $outer)}] 12.5
        draw::rect via4 [expr {$x1 + 0.06}] 7.56 [expr {$x2 - 0.06}] 12.44

        # metal4 and via3 follow the spine up to the fixed tail resistor's ground at 15 um,
        # whose 4 mA a side would otherwise load the spine's 2 um of metal3
        set x1 [expr {min($spine, $side * 18.5)}]
        set x2 [expr {max($spine, $side * 18.5)}]
        draw::rect m4 $x1 1.4 $x2 16.0
        draw::rect via3 [expr {$x1 + 0.06}] 1.46 [expr {$x2 - 0.06}] 15.94

        set ytap [expr {$bias_y + 40.0}]
        core::track $ytap [expr {$side * 43.75}] [expr {$side * 50.5}]

        # the bias cell's ground strap takes a via3 array from a 4 um plate
        set x1 [expr {min($side * 43.0, $side * 46.0)}]
        set x2 [expr {max($side * 43.0, $side * 46.0)}]
        draw::rect m4 $x1 [expr {$ytap - 2.0}] $x2 [expr {$ytap + 2.0}]
        set x1 [expr {min($side * 43.1, $side * 44.4)}]
        set x2 [expr {max($side * 43.1, $side * 44.4)}]
        draw::rect via3 $x1 [expr {$ytap - 1.9}] $x2 [expr {$ytap + 1.9}]
        core::cut via4 [expr {$side * 50.5}] $ytap
    }

    # supply: the driver's and the bias cell's straps joined on the left
    draw::rect m4 [expr {-$edge}] 57.7 -40.8 60.7
    draw::rect m4 -41.0 57.7 -22.0 58.7
    draw::rect m4 -42.5 57.7 -41.0 76.0
    draw::rect via3 -42.4 72.0 -41.1 75.9

    # the driver's right vcc band gets the same metal4 and via3 as the left, so that
    # da_out_p and da_out_n see the same metal above them
    foreach x {-22.0 6.0} {
        draw::rect m4 $x 57.53 [expr {$x + 16.0}] 58.73
        draw::rect via3 [expr {$x + 0.06}] 57.73 [expr {$x + 15.94}] 58.53
    }

    # core ports
    core::pin vcc m4 [expr {-$edge}] 57.7 [expr {-$edge + 1.0}] 60.7
    foreach layer {m5 m6} {
        core::pin gnd $layer [expr {-$edge}] 0 [expr {-$edge + 3.0}] 5.0
    }
    core::pin da_in_p m3 -24.6 0 -23.4 1.2
    core::pin da_in_n m3 23.4 0 24.6 1.2
    core::pin vb_da m3 -0.5 0 0.5 1.2
    draw::rect m3 [expr {-$edge}] 50.95 -29.8 53.75
    draw::rect m3 29.8 50.95 $edge 53.75
    core::pin da_out_p m3 [expr {-$edge}] 50.95 [expr {-$edge + 1.2}] 53.75
    core::pin da_out_n m3 [expr {$edge - 1.2}] 50.95 $edge 53.75
    set yin [expr {$doubler_y + 7.125}]
    draw::rect m3 [expr {-$edge}] $yin -46.5 [expr {$yin + 1.0}]
    draw::rect m3 46.5 $yin $edge [expr {$yin + 1.0}]
    core::pin fd_in_p m3 [expr {-$edge}] $yin [expr {-$edge + 1.2}] [expr {$yin + 1.0}]
    core::pin fd_in_n m3 [expr {$edge - 1.2}] $yin $edge [expr {$yin + 1.0}]
    foreach {name y} [list iref [expr {$bias_y + 33.85}] range [expr {$bias_y + 25.74}]] {
        draw::rect m3 [expr {-$edge}] $y -45.0 [expr {$y + 1.0}]
        core::pin $name m3 [expr {-$edge}] $y [expr {-$edge + 1.2}] [expr {$y + 1.0}]
    }
    core::drop 0.0 [expr {$bias_y + 81.0}] 151.0
    core::track 151.0 [expr {0.5 - $edge}] 0.0
    core::pin vb_fd m4 [expr {-$edge}] 150.6 [expr {-$edge + 1.0}] 151.4
    set ceiling [expr {$ybottom + 1.5}]
    # fd_out carries the doubler's whole current, 13 mA at ff_hot: 6.8 um of metal 3
    draw::rect m3 -2.0 [expr {$top - 2.8}] 4.8 $ceiling
    core::pin fd_out m3 -2.0 [expr {$ceiling - 1.2}] 4.8 $ceiling
}

draw_core
select top cell
puts "core bbox [select bbox]"
select clear
set root [file dirname $here]
file mkdir [file join $root build layout]
gds write [file join $root build layout core_raw.gds]
quit -noprompt
