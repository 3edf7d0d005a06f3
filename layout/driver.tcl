# at these pitches neighbouring npn13G2 rings share one bar
namespace eval ::driver {
    variable pitch 6.3
    variable row 6.71
    variable kinds {n p p n p n n p}
}

proc ::driver::um {value} {
    return [format %.3fum $value]
}

proc ::driver::rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc ::driver::stack {low high x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    for {set level $low} {$level <= $high} {incr level} {
        rect m$level $x1 $y1 $x2 $y2
    }
    for {set level $low} {$level < $high} {incr level} {
        rect via$level [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    }
}

# contacted substrate bar
proc ::driver::tie {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

proc ::driver::ring {x1 y1 x2 y2} {
    tie $x1 $y1 $x2 [expr {$y1 + 0.5}]
    tie $x1 [expr {$y2 - 0.5}] $x2 $y2
    tie $x1 $y1 [expr {$x1 + 0.5}] $y2
    tie [expr {$x2 - 0.5}] $y1 $x2 $y2
}

proc ::driver::npn {x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell npn13G2 child 0 0
}

# generated cells are symmetric about their origin, so their bounding box is centred
proc ::driver::centre {name x y} {
    select cell $name
    lassign [select bbox] x1 y1 x2 y2
    box [um $x1] [um $y1] [um $x2] [um $y2]
    move to [um [expr {$x - ($x2 - $x1) / 2.0}]] [um [expr {$y - ($y2 - $y1) / 2.0}]]
    select clear
}

proc ::driver::resistor {name w l x y} {
    box 0 0 0 0
    magic::gencell sg13g2::rppd $name w $w l $l bar 0
    centre $name $x $y
}

proc ::driver::pin {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

# side 1 draws at x, side -1 at the mirror image
proc ::driver::mrect {side layer x1 y1 x2 y2} {
    rect $layer [expr {$side * $x1}] $y1 [expr {$side * $x2}] $y2
}

# one side's two track rows, in that side's own x: the high row runs west, the
# low row east. Both rows carry on past the axis, the p side on metal1 under the
# n side's metal2 in the high row and the other way round in the low row, so
# that each side crosses the other once on each metal.
proc ::driver::tracks {side high low west east} {
    lassign $high h1 h2
    lassign $low l1 l2
    set reach 0.55
    set pad [expr {$reach + 0.6}]
    set m1top [expr {$h1 - 0.18}]
    set m2top [expr {$h1 - 0.21}]
    set m1bottom [expr {$l2 + 0.18}]
    set m2bottom [expr {$l2 + 0.21}]
    if {$side > 0} {
        mrect $side m1 $west $h1 $reach $h2
        mrect $side m1 0.15 $m1bottom 0.55 $h2
        mrect $side m2 0.15 $l1 0.55 $m2top
        mrect $side via1 0.2 [expr {$m1bottom + 0.05}] 0.5 [expr {$m2top - 0.05}]
        mrect $side m2 -$reach $l1 $pad $l2
        mrect $side via1 [expr {$reach + 0.25}] [expr {$l1 + 0.1}] [expr {$pad - 0.05}] [expr {$l2 - 0.1}]
        mrect $side m1 [expr {$reach + 0.2}] $l1 $east $l2
    } else {
        mrect $side m1 $west $h1 [expr {-$reach - 0.2}] $h2
        mrect $side via1 [expr {-$pad + 0.05}] [expr {$h1 + 0.1}] [expr {-$reach - 0.25}] [expr {$h2 - 0.1}]
        mrect $side m2 -$pad $h1 $reach $h2
        mrect $side m2 0.15 $m2bottom 0.55 $h2
        mrect $side m1 0.15 $l1 0.55 $m1top
        mrect $side via1 0.2 [expr {$m2bottom + 0.05}] 0.5 [expr {$m1top - 0.05}]
        mrect $side m1 -$reach $l1 $east $l2
    }
}

# metal2 onto an HBT base or collector bar, which is only 0.24 um high
proc ::driver::barvia {x y} {
    rect via1 [expr {$x - 0.4}] [expr {$y + 0.02}] [expr {$x + 0.4}] [expr {$y + 0.22}]
}

# pair collector bar lengthened for five via1 cuts
proc ::driver::collectorvia {x y} {
    rect m1 [expr {$x - 1.1}] $y [expr {$x + 1.1}] [expr {$y + 0.24}]
    rect m2 [expr {$x - 1.1}] [expr {$y + 0.02}] [expr {$x + 1.1}] [expr {$y + 0.34}]
    rect via1 [expr {$x - 1.02}] [expr {$y + 0.02}] [expr {$x + 1.02}] [expr {$y + 0.22}]
}

# topvia1 box with its topmetal1 enclosure
proc ::driver::topvia {x1 y1 x2 y2} {
    rect m5 $x1 $y1 $x2 $y2
    rect m6 [expr {$x1 - 0.32}] [expr {$y1 - 0.32}] [expr {$x2 + 0.32}] [expr {$y2 + 0.32}]
    rect via5 $x1 $y1 $x2 $y2
}

# cascode collector bar raised for four via1 cuts, riser to metal5 at lane height
proc ::driver::riser {x ybar y {top 1} {dx 0}} {
    rect m1 [expr {$x - 0.925}] $ybar [expr {$x + 0.925}] [expr {$ybar + 0.68}]
    rect m2 [expr {$x - 0.4}] [expr {$ybar + 0.035}] [expr {$x + 0.4}] [expr {$ybar + 0.68}]
    rect via1 [expr {$x - 0.35}] [expr {$ybar + 0.04}] [expr {$x + 0.35}] [expr {$ybar + 0.66}]
    set x [expr {$x + $dx}]
    rect m2 [expr {$x - 0.4}] [expr {$ybar + 0.035}] [expr {$x + 0.4}] [expr {$y + 0.45}]
    stack 2 5 [expr {$x - 0.7}] [expr {$y - 0.45}] [expr {$x + 0.7}] [expr {$y + 0.45}]
    if {$top} {
        topvia [expr {$x - 0.73}] [expr {$y - 0.31}] [expr {$x + 0.73}] [expr {$y + 0.31}]
    }
}

proc draw_driver {} {
    namespace upvar ::driver pitch pitch row row kinds kinds
    load driver
    snap internal
    box 0 0 0 0

    set top 59.53
    set ypair 44.22
    set ycasc [expr {$ypair + $row}]
    set yswitched 21.47
    set ytail [list [expr {$yswitched + 2 * $row}] [expr {$yswitched + $row}] $yswitched]
    set yswitch 6.3
    set yrts 12.36
    set yrtf 16.25
    set edge 31.0

    set columns {}
    for {set k 0} {$k < 8} {incr k} {
        lappend columns [expr {-3.5 * $pitch + $k * $pitch}]
    }
    set outer [expr {[lindex $columns 7] + 3.15}]

    # pair and cascode rows
    foreach x $columns {
        ::driver::npn $x $ypair
        ::driver::npn $x $ycasc
    }
    ::driver::ring [expr {-$outer}] [expr {$ypair - 3.13}] $outer [expr {$ycasc + 3.58}]

    # tail rows
    set tailcolumns {}
    for {set k -2} {$k <= 2} {incr k} {
        lappend tailcolumns [expr {$k * $pitch}]
    }
    set tailouter [expr {2 * $pitch + 3.15}]
    foreach y $ytail {
        foreach x $tailcolumns {
            ::driver::npn $x $y
        }
    }
    ::driver::ring [expr {-$tailouter}] [expr {$yswitched - 3.13}] $tailouter [expr {[lindex $ytail 0] + 3.58}]

    # pair tail band, tapered, with each half's plate where its tail column leaves
    set plate [list 5.8 10.3]
    foreach side {1 -1} {
        ::driver::mrect $side m2 4.075 [expr {$ypair - 0.38}] [lindex $plate 0] [expr {$ypair + 0.38}]
        ::driver::mrect $side m2 [lindex $plate 0] [expr {$ypair - 0.785}] 8.525 [expr {$ypair + 0.77}]
        ::driver::mrect $side m2 10.375 [expr {$ypair - 0.75}] 14.825 [expr {$ypair + 0.75}]
        ::driver::mrect $side m2 16.675 [expr {$ypair - 0.38}] 21.125 [expr {$ypair + 0.38}]
        ::driver::mrect $side m3 [lindex $plate 0] [expr {$ypair - 0.8}] [lindex $plate 1] [expr {$ypair + 0.77}]
        ::driver::mrect $side via2 [expr {[lindex $plate 0] + 0.05}] [expr {$ypair - 0.735}] [expr {[lindex $plate 1] - 0.05}] [expr {$ypair + 0.72}]
    }

    # cascode base band
    ::driver::rect m1 [expr {[lindex $columns 0] - 0.95}] [expr {$ycasc - 1.5}] [expr {[lindex $columns 7] + 0.95}] [expr {$ycasc - 1.02}]

    # track rows, high then low
    set rows(in) [list [list [expr {$ypair - 4.04}] [expr {$ypair - 3.44}]] [list [expr {$ypair - 5.44}] [expr {$ypair - 4.84}]]]
    set rows(ce) [list [list [expr {$ypair + 3.1}] [expr {$ypair + 3.7}]] [list [expr {$ypair + 1.7}] [expr {$ypair + 2.3}]]]
    set span [expr {[lindex $columns 7] + 0.55}]
    set inputx 24.6
    set lane [list [expr {$ycasc + 1.92}] [expr {$ycasc + 5.02}]]
    foreach side {1 -1} {
        ::driver::tracks $side {*}$rows(in) -$inputx $span
        ::driver::tracks $side {*}$rows(ce) [expr {-2.5 * $pitch - 0.55}] $span
    }

    # pair and cascode units
    foreach x $columns kind $kinds {
        set side [expr {$kind eq "p" ? 1 : -1}]
        set own [expr {$side * $x < 0 ? 0 : 1}]
        foreach net {in ce} {
            set track($net) [lindex $rows($net) $own]
        }

        ::driver::barvia $x [expr {$ypair - 1.26}]
        ::driver::collectorvia $x [expr {$ypair + 1.01}]
        ::driver::rect m2 [expr {$x - 0.4}] [lindex $track(in) 0] [expr {$x + 0.4}] [expr {$ypair - 1.04}]
        ::driver::rect m2 [expr {$x - 0.45}] [expr {$ypair + 1.03}] [expr {$x + 0.45}] [expr {$ycasc - 0.6}]
        foreach net {in ce} {
            lassign $track($net) y1 y2
            ::driver::rect via1 [expr {$x - 0.3}] [expr {$y1 + 0.1}] [expr {$x + 0.3}] [expr {$y2 - 0.1}]
        }
        # inner risers stand off cb and its stub, which couple strongly to the output
        set centre [expr {abs($x) < $pitch}]
        ::driver::riser $x [expr {$ycasc + 1.01}] [lindex $lane $own] [expr {!$own}] [expr {$centre ? 0.7 * $x / abs($x) : 0}]
    }

    # output lanes: topmetal1 over each side's own half, metal5 over the far half.
    # topmetal1 stops short of the bias strap, so the sides cross below it on three
    # bands, p rising on metal4 under n's middle one
    set ya [expr {$ycasc + 1.52}]
    set yb [lindex $lane 1]
    set ym [expr {($ya + $yb) / 2.0}]
    set yt [lindex $lane 0]
    set band 0.75
    set inner 3.0
    set far [expr {[lindex $columns 7] + 1.05}]
    foreach side {1 -1} {
        ::driver::mrect $side m6 -29.0 [expr {$yt - 0.82}] -$inner [expr {$yt + 0.82}]
        ::driver::mrect $side m5 5.72 [expr {$yb - 0.4}] $far [expr {$yb + 0.4}]
    }
    ::driver::topvia -5.72 [expr {$yt - 0.31}] -3.32 [expr {$yt + 0.31}]
    ::driver::topvia 5.0 [expr {$yt - 0.31}] 7.4 [expr {$yt + 0.31}]

    # p
    ::driver::rect m5 -5.72 [expr {$ya - $band}] 4.5 [expr {$ya + $band}]
    ::driver::rect m4 3.0 [expr {$ya - 0.25}] 4.5 [expr {$yb + 0.25}]
    ::driver::rect m5 3.0 [expr {$yb - $band}] 5.72 [expr {$yb + $band}]
    ::driver::rect via4 3.0 [expr {$ya - 0.2}] 4.5 [expr {$ya + 0.72}]
    ::driver::rect via4 3.0 [expr {$yb - 0.72}] 4.5 [expr {$yb + 0.4}]

    # n
    ::driver::rect m5 5.0 [expr {$ya - $band}] 7.4 [expr {$ya + $band}]
    ::driver::rect m5 5.0 [expr {$ya - $band}] 6.5 [expr {$ym + $band}]
    ::driver::rect m5 -4.5 [expr {$ym - $band}] 6.5 [expr {$ym + $band}]
    ::driver::rect m5 -4.5 [expr {$ym - $band}] -3.0 [expr {$yb + $band}]
    ::driver::rect m5 -5.72 [expr {$yb - $band}] -3.0 [expr {$yb + $band}]

    # tail row bands
    set tailspan [expr {2 * $pitch + 0.95}]
    foreach y $ytail {
        ::driver::rect m1 -$tailspan [expr {$y - 1.5}] $tailspan [expr {$y - 1.02}]
        ::driver::rect m1 -$tailspan [expr {$y + 1.01}] $tailspan [expr {$y + 1.45}]
        ::driver::rect m2 -$tailspan [expr {$y - 0.35}] $tailspan [expr {$y + 0.35}]
    }

    # tail column beside each row's second unit, a row's share narrower after each tap.
    # the taps stand above the collector band, clear of the emitter bands
    lassign $ytail y0 y1 y2
    foreach side {1 -1} {
        foreach y $ytail {
            ::driver::mrect $side m1 7.2 [expr {$y + 1.01}] 8.6 [expr {$y + 2.61}]
            ::driver::mrect $side m1 8.6 [expr {$y + 1.01}] 11.7 [expr {$y + 1.81}]
            ::driver::mrect $side m2 7.4 [expr {$y + 1.7}] 8.6 [expr {$y + 2.61}]
            ::driver::mrect $side m3 7.4 [expr {$y + 1.7}] 8.6 [expr {$y + 2.61}]
            ::driver::mrect $side via1 7.45 [expr {$y + 1.75}] 8.55 [expr {$y + 2.56}]
            ::driver::mrect $side via2 7.45 [expr {$y + 1.75}] 8.55 [expr {$y + 2.56}]
        }
        ::driver::mrect $side m3 5.8 [expr {$y0 + 1.7}] 8.8 $ypair
        ::driver::mrect $side m3 7.0 [expr {$y1 + 1.7}] 9.0 [expr {$y0 + 2.61}]
        ::driver::mrect $side m3 7.5 [expr {$y2 + 1.7}] 8.5 [expr {$y1 + 2.61}]
    }

    # fixed segment taps and columns
    foreach side {1 -1} {
        foreach y [list $y0 $y1] {
            ::driver::mrect $side m2 3.35 [expr {$y - 0.45}] 5.375 [expr {$y + 0.45}]
            ::driver::mrect $side m3 1.2 [expr {$y - 0.45}] 3.35 [expr {$y + 0.45}]
            ::driver::mrect $side via2 1.25 [expr {$y - 0.34}] 3.3 [expr {$y + 0.34}]
        }
        ::driver::mrect $side m3 1.2 [expr {$yrtf - 0.2}] 3.35 [expr {$y1 + 0.45}]
        ::driver::mrect $side m3 1.2 [expr {$y1 - 0.45}] 2.3 [expr {$y0 + 0.45}]
        ::driver::mrect $side via2 1.25 [expr {$yrtf - 0.15}] 3.3 [expr {$yrtf + 0.97}]
    }
    # the head's metal2 runs down over the resistor body for three rows of via2
    ::driver::rect m2 -5.93 [expr {$yrtf - 0.2}] 5.93 [expr {$yrtf + 1.02}]

    # switched segment taps and columns, in on metal2 below the fixed resistor
    foreach side {1 -1} {
        ::driver::mrect $side m3 4.6 [expr {$yrts + 0.72}] 5.6 [expr {$y2 + 0.35}]
        ::driver::mrect $side m3 4.4 [expr {$y2 - 0.35}] 5.6 [expr {$y2 + 0.35}]
        ::driver::mrect $side via2 4.45 [expr {$y2 - 0.34}] 5.55 [expr {$y2 + 0.34}]
        ::driver::mrect $side m2 1.0 [expr {$yrts + 0.72}] 5.6 [expr {$yrts + 1.95}]
        ::driver::mrect $side via2 4.65 [expr {$yrts + 0.77}] 5.55 [expr {$yrts + 1.9}]
    }

    # metal3 columns; vb and cb are narrow between their pins to keep their coupling to
    # their neighbours small, cb most of all where the output bands cross it
    set yjog [expr {$yswitch + 2.2}]
    ::driver::rect m3 -0.5 0 0.5 1.2
    ::driver::rect m3 -0.2 0 0.2 $top
    ::driver::rect m3 -0.5 [expr {$top - 1.2}] 0.5 $top
    ::driver::rect m3 -1.7 [expr {$ycasc - 1.5}] -1.3 $top
    ::driver::rect m3 -2.0 [expr {$top - 1.2}] -1.0 $top

    # nt and rng step out to midway between units across the cascodes, so that they pass
    # over both sides alike, and run between the fixed and switched taps below the pair
    set ystep [list [expr {$ypair + 1.28}] [expr {$ycasc + 5.97}]]
    foreach side {1 -1} ybottom [list [expr {$y2 - 1.5}] $yjog] {
        ::driver::mrect $side m3 3.7 $ybottom 4.1 [expr {[lindex $ystep 0] + 0.4}]
        ::driver::mrect $side m3 3.7 [lindex $ystep 0] 6.8 [expr {[lindex $ystep 0] + 0.4}]
        ::driver::mrect $side m3 5.8 [lindex $ystep 0] 6.8 [expr {[lindex $ystep 1] + 0.4}]
        ::driver::mrect $side m3 3.0 [lindex $ystep 1] 6.8 [expr {[lindex $ystep 1] + 0.4}]
        ::driver::mrect $side m3 3.0 [lindex $ystep 1] 4.0 $top
    }

    # a cb stub at the mirror place of the cb column, so that both output
    # sides run under the same metal3
    ::driver::rect m3 1.3 [expr {$ycasc - 1.5}] 1.7 [expr {[lindex $ystep 1] + 0.4}]

    # column taps
    foreach y $ytail {
        ::driver::stack 1 3 3.7 [expr {$y - 1.5}] 4.1 [expr {$y - 1.02}]
    }
    foreach x1 {-2.0 1.0} {
        ::driver::stack 1 3 $x1 [expr {$ycasc - 1.5}] [expr {$x1 + 1.0}] [expr {$ycasc - 1.02}]
    }

    # tail resistors and switch
    ::driver::resistor rtf 12.0 1.19 0 $yrtf
    ::driver::resistor rts 6.0 1.33 0 $yrts
    box 0 0 0 0
    magic::gencell sg13g2::sg13_hv_nmos msw w 5.0 l 0.45 nf 20 guard 0 topc 1 botc 1 conn_gates 1 viagate 0
    ::driver::centre msw 0 $yswitch

    # ground from the fixed tail resistor on metal2 and metal3 to wide spines
    foreach side {-1 1} {
        ::driver::stack 2 3 [expr {$side * 8.0}] [expr {$yrts + 0.64}] [expr {$side * 18.5}] [expr {$yrtf - 0.45}]
        ::driver::rect m3 [expr {$side * 14.5}] [expr {$yswitch - 4.9}] [expr {$side * 18.5}] [expr {$yrtf - 0.45}]
    }

    # switch drains, sources and gate
        for {set k 0} {$k <= 10} {incr k} {
        set x [expr {-8.3 + 1.66 * $k}]
        ::driver::rect m2 [expr {$x - 0.1}] [expr {$yswitch + 2.4}] [expr {$x + 0.1}] [expr {$yswitch + 4.9}]
    }
    for {set k 0} {$k < 10} {incr k} {
        set x [expr {-7.47 + 1.66 * $k}]
        ::driver::rect m2 [expr {$x - 0.1}] [expr {$yswitch - 4.9}] [expr {$x + 0.1}] [expr {$yswitch - 2.4}]
    }
    ::driver::rect m2 -8.5 [expr {$yswitch + 4.3}] 8.5 [expr {$yswitch + 4.9}]
    ::driver::rect m2 -2.93 [expr {$yswitch + 4.3}] 2.93 [expr {$yrts - 0.72}]
    ::driver::rect m1 -8.3 [expr {$yswitch + 2.64}] -10.2 [expr {$yswitch + 2.80}]
    ::driver::stack 1 3 -11.2 [expr {$yswitch + 2.2}] -10.2 [expr {$yswitch + 3.2}]
    ::driver::rect m3 -11.2 $yjog -3.7 [expr {$yswitch + 3.2}]

    # switch ring, open where the gate leaves
    ::driver::tie -9.8 [expr {$yswitch - 3.9}] 9.8 [expr {$yswitch - 3.4}]
    ::driver::tie -9.8 [expr {$yswitch + 3.4}] 9.8 [expr {$yswitch + 3.9}]
    ::driver::tie 9.3 [expr {$yswitch - 3.9}] 9.8 [expr {$yswitch + 3.9}]
    ::driver::tie -9.8 [expr {$yswitch - 3.9}] -9.3 [expr {$yswitch + 2.2}]
    ::driver::rect psd -9.8 [expr {$yswitch + 2.2}] -9.3 [expr {$yswitch + 3.9}]

    # ground spines
    set spine 18.5
    ::driver::rect m2 -$spine [expr {$yswitch - 4.9}] $spine [expr {$yswitch - 3.45}]
    ::driver::rect m1 -9.8 [expr {$yswitch - 4.3}] 9.8 [expr {$yswitch - 3.4}]
    ::driver::rect via1 -9.0 [expr {$yswitch - 4.25}] 9.0 [expr {$yswitch - 3.95}]
    foreach side {-1 1} {
        ::driver::rect m1 [expr {$side * 3.1}] [expr {$yswitch + 3.8}] [expr {$side * 3.5}] [expr {$yrts - 1.6}]
        ::driver::rect m1 [expr {$side * 3.1}] [expr {$yrts + 1.6}] [expr {$side * 3.5}] [expr {$yrtf - 1.6}]
        set x1 [expr {$side * 16.5}]
        set x2 [expr {$side * $spine}]
        ::driver::rect m3 $x1 [expr {$yswitch - 4.9}] $x2 [expr {$ypair - 2.63}]
        ::driver::stack 2 3 $x1 [expr {$yswitch - 4.9}] $x2 [expr {$yswitch - 3.45}]
        ::driver::rect m2 [expr {$side * 5.9}] [expr {$yrtf - 1.02}] $x2 [expr {$yrtf - 0.65}]
        ::driver::rect m2 [expr {$side * 6.8}] [expr {$yrtf - 1.25}] $x2 [expr {$yrtf - 0.45}]
        ::driver::stack 1 2 [expr {$side * 6.5}] [expr {$yrtf - 1.25}] [expr {$side * 7.4}] [expr {$yrtf - 0.45}]
        ::driver::stack 2 3 $x1 [expr {$yrtf - 1.25}] $x2 [expr {$yrtf - 0.45}]
        foreach y $ytail {
            ::driver::rect m1 [expr {$side * ($tailouter - 0.25)}] [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
            ::driver::stack 1 3 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
        }
        ::driver::stack 1 3 $x1 [expr {$ypair - 3.13}] $x2 [expr {$ypair - 2.63}]
    }

    # input damping
    set yrip 3.1
    ::driver::resistor rip 2.0 1.0 -21.3 $yrip
    ::driver::resistor rin 2.0 1.0 21.3 $yrip
    ::driver::rect m1 -21.8 0.4 21.8 1.0
    ::driver::stack 1 3 -0.5 0.4 0.5 1.0
    set row [lindex $rows(in) 0]
    foreach side {-1 1} {
        ::driver::rect m2 [expr {$side * 21.8}] 0.4 [expr {$side * 20.8}] [expr {$yrip - 0.555}]
        ::driver::rect via1 [expr {$side * 21.7}] 0.45 [expr {$side * 20.9}] 0.95
        ::driver::rect m2 [expr {$side * 22.2}] [expr {$yrip + 0.555}] [expr {$side * 23.4}] [expr {$yrip + 0.925}]
        ::driver::stack 2 3 [expr {$side * 23.4}] [expr {$yrip + 0.3}] [expr {$side * $inputx}] [expr {$yrip + 1.1}]
        ::driver::rect m2 [expr {$side * 23.1}] [expr {$yrip + 0.3}] [expr {$side * 23.4}] [expr {$yrip + 1.1}]
        ::driver::rect m3 [expr {$side * 23.4}] 0 [expr {$side * $inputx}] [lindex $row 1]
        ::driver::stack 1 3 [expr {$side * 23.4}] [lindex $row 0] [expr {$side * $inputx}] [lindex $row 1]
        ::driver::rect m1 [expr {$side * 19.8}] [expr {$yrip - 0.3}] [expr {$side * 16.5}] [expr {$yrip + 0.3}]
        ::driver::stack 1 3 [expr {$side * 16.5}] [expr {$yrip - 0.3}] [expr {$side * $spine}] [expr {$yrip + 0.3}]
    }

    # output damping and vcc
    set yrop [expr {$ycasc + 2.12}]
    ::driver::resistor rop 2.0 1.5 -27.6 $yrop
    ::driver::resistor ron 2.0 1.5 27.6 $yrop
    set vcc [list [expr {$ycasc + 6.6}] [expr {$ycasc + 7.8}]]
    ::driver::rect m2 -28.0 [lindex $vcc 0] 28.0 [lindex $vcc 1]
    foreach side {-1 1} {
        ::driver::rect m2 [expr {$side * 28.0}] [expr {$yrop + 0.805}] [expr {$side * 27.2}] [lindex $vcc 0]
        ::driver::rect m2 [expr {$side * 27.6}] [expr {$yrop - 1.175}] [expr {$side * 29.4}] [expr {$yrop - 0.805}]
        ::driver::rect m2 [expr {$side * 29.3}] [expr {$ycasc + 0.7}] [expr {$side * $edge}] [expr {$ycasc + 1.5}]
        ::driver::stack 2 3 [expr {$side * 29.8}] [expr {$ycasc + 0.7}] [expr {$side * $edge}] [expr {$ycasc + 1.5}]
        # output port up to the near lane
        set x1 [expr {$side * 28.9}]
        set x2 [expr {$side * 32.0}]
        ::driver::stack 3 5 [expr {min($x1, $x2)}] [expr {$ycasc + 0.02}] [expr {max($x1, $x2)}] [expr {$ycasc + 2.82}]
        ::driver::rect m6 [expr {min($x1, $x2)}] [expr {$ycasc + 0.02}] [expr {max($x1, $x2)}] [expr {$ycasc + 2.82}]
        ::driver::rect via5 [expr {min($x1, $x2) + 0.32}] [expr {$ycasc + 0.34}] [expr {max($x1, $x2) - 0.32}] [expr {$ycasc + 2.5}]
        ::driver::rect m1 [expr {$side * 26.1}] [expr {$yrop - 0.3}] [expr {$side * 24.75}] [expr {$yrop + 0.3}]
        ::driver::stack 2 3 [expr {$side * 22.0}] [lindex $vcc 0] [expr {$side * 6.0}] [lindex $vcc 1]
    }

    # ports
    ::driver::pin in_p m3 -$inputx 0 -23.4 1.2
    ::driver::pin in_n m3 23.4 0 $inputx 1.2
    ::driver::pin out_p m3 -$edge [expr {$ycasc + 0.5}] -29.8 [expr {$ycasc + 1.7}]
    ::driver::pin out_n m3 29.8 [expr {$ycasc + 0.5}] $edge [expr {$ycasc + 1.7}]
    ::driver::pin cb m3 -2.0 [expr {$top - 1.2}] -1.0 $top
    ::driver::pin nt m3 3.0 [expr {$top - 1.2}] 4.0 $top
    ::driver::pin rng m3 -4.0 [expr {$top - 1.2}] -3.0 $top
    ::driver::pin vb m3 -0.5 0 0.5 1.2
    ::driver::pin vb m3 -0.5 [expr {$top - 1.2}] 0.5 $top
    ::driver::pin vcc m3 -22.0 [lindex $vcc 0] -6.0 [lindex $vcc 1]
    ::driver::pin vcc m3 6.0 [lindex $vcc 0] 22.0 [lindex $vcc 1]
    ::driver::pin gnd m3 -$spine [expr {$yswitch - 4.9}] -16.5 [expr {$ypair - 2.63}]
    ::driver::pin gnd m3 16.5 [expr {$yswitch - 4.9}] $spine [expr {$ypair - 2.63}]
    select clear

    # inner nets named for probes on the extraction
    foreach {net layer x1 y1 x2 y2} {
        ce_p m1 -13.6 47.32 -11.6 47.92
        ce_n m1 -13.6 45.92 -11.6 46.52
        tail m2 -20.0 43.9 -18.0 44.5
        etf m2 -8.0 34.6 -6.5 35.2
        ets m2 -8.0 21.2 -6.5 21.8
    } {
        ::driver::rect $layer $x1 $y1 $x2 $y2
        label $net c $layer
    }
}
