namespace eval bias {}

proc bias::via_stack {x y} {
    draw::cut m2 $x $y 0.3 0.5
    draw::cut via1 $x $y
    draw::cut via2 $x $y
}

proc bias::pin {name x1 y1 x2 y2} {
    draw::rect m3 $x1 $y1 $x2 $y2
    label $name c m3
    port make
}

proc bias::hbt {x y} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell npn13G2 child 0 0

    # the kit ring has no contacts: run psc strips down its middle, kept
    # apart at the corners so that no two cut arrays meet
    set left [expr {$x - 3.05}]
    set right [expr {$x + 3.05}]
    set bottom [expr {$y - 3.03}]
    set top [expr {$y + 3.48}]
    draw::rect m1 $left $bottom [expr {$x - 2.75}] $top
    draw::rect m1 [expr {$x + 2.75}] $bottom $right $top
    draw::rect m1 $left $bottom $right [expr {$y - 2.73}]
    draw::rect m1 $left [expr {$y + 3.18}] $right $top
    draw::rect psc $left $bottom $right [expr {$y - 2.73}]
    draw::rect psc $left [expr {$y + 3.18}] $right $top
    draw::rect psc $left [expr {$y - 2.53}] [expr {$x - 2.75}] [expr {$y + 2.98}]
    draw::rect psc [expr {$x + 2.75}] [expr {$y - 2.53}] $right [expr {$y + 2.98}]

    # collector and base cuts
    draw::rect via1 [expr {$x - 0.6}] [expr {$y + 1.03}] [expr {$x + 0.6}] [expr {$y + 1.33}]
    draw::rect via1 [expr {$x - 0.6}] [expr {$y - 1.33}] [expr {$x + 0.6}] [expr {$y - 1.03}]
}

# the collector and base rails keep 0.24 um from the emitter pad, the
# wide-metal space of M2.e, and carry via2 at y +-1.18
proc bias::collector_rail {y x1 x2} { draw::rect m2 $x1 [expr {$y + 1.03}] $x2 [expr {$y + 1.33}] }
proc bias::emitter_rail {y x1 x2} { draw::rect m2 $x1 [expr {$y - 0.5}] $x2 [expr {$y + 0.5}] }
proc bias::base_rail {y x1 x2} { draw::rect m2 $x1 [expr {$y - 1.33}] $x2 [expr {$y - 1.03}] }

# mim top plate: topmetal1 tab to a metal5 island beside the plate, then
# down to metal3; side is w, e, n or s
proc bias::cap_top {cx cy size side} {
    set half [expr {$size / 2.0}]
    set plate [expr {$half + 0.6}]
    set inner [expr {$half - 0.2}]
    switch $side {
        w {
            set x [expr {$cx - $plate - 1.6}]
            set y $cy
            draw::rect m6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$cx - $inner + 1.0}] [expr {$y + 1.0}]
        }
        e {
            set x [expr {$cx + $plate + 1.6}]
            set y $cy
            draw::rect m6 [expr {$cx + $inner - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
        }
        s {
            set x $cx
            set y [expr {$cy - $plate - 1.6}]
            draw::rect m6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$cy - $inner + 1.0}]
        }
        n {
            set x $cx
            set y [expr {$cy + $plate + 1.6}]
            draw::rect m6 [expr {$x - 1.0}] [expr {$cy + $inner - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
        }
    }
    draw::cut m5 $x $y 2.0 2.0
    foreach layer {via5 via4 via3} { draw::cut $layer $x $y 1.0 1.0 }
}

# mim bottom plate: a metal5 tab whose via4 stays over 0.81 um from the
# mim (MIM.i); side is n or s
proc bias::cap_bottom {cx cy size side} {
    set plate [expr {$size / 2.0 + 0.6}]
    if {$side eq "s"} {
        set y [expr {$cy - $plate - 0.9}]
        draw::rect m5 [expr {$cx - 2.0}] [expr {$y - 0.9}] [expr {$cx + 2.0}] [expr {$cy - $plate + 0.1}]
    } else {
        set y [expr {$cy + $plate + 0.9}]
        draw::rect m5 [expr {$cx - 2.0}] [expr {$cy + $plate - 0.1}] [expr {$cx + 2.0}] [expr {$y + 0.9}]
    }
    draw::cut via4 $cx $y 1.0 1.0
    draw::cut via3 $cx $y 1.0 1.0
}

proc draw_bias {} {
    load bias
    snap internal
    drc off

    # supply straps
    draw::rect m3 -44.5 1.4 -43.0 79.5
    draw::rect m3 43.0 1.4 46.0 79.5
    draw::rect m3 -42.5 3.5 -41.0 79.5
    draw::rect m3 41.0 3.5 42.5 79.5
    draw::rect m2 -44.5 1.4 44.5 2.6
    draw::cut via2 -43.75 2.0 1.1 1.1
    draw::cut via2 43.75 2.0 1.1 1.1

    # range pulldown
    # long rhigh runs as 20 um segments in series, which lvs sums
    foreach x {-38.5 -36.2 -33.9} index {1 2 3} {
        draw::device rhigh xrpd$index $x 16.0 w 0.5 l 20 bar 0
    }
    draw::rect m2 -38.68 5.575 -36.02 5.945
    draw::rect m2 -36.38 26.055 -33.72 26.425
    draw::rect m2 -34.08 5.45 -33.72 6.0
    draw::cut via2 -33.9 5.76
    draw::rect m3 -34.15 2.0 -33.65 5.95
    draw::cut via2 -33.9 2.3

    # range and rng
    draw::device rppd xrrg -29.0 9.0 w 1 l 4 bar 0
    draw::rect m2 -46.0 25.99 -38.32 26.49
    draw::cut via2 -45.5 26.24
    draw::cut via2 -38.5 26.24
    draw::rect m3 -38.75 26.09 -38.25 28.5
    draw::rect m3 -38.75 28.0 -28.75 28.5
    draw::rect m3 -29.25 11.09 -28.75 28.5
    draw::cut via2 -29.0 11.24
    draw::cut via2 -29.0 6.76
    draw::rect m3 -29.25 1.0 -28.75 6.91

    # tail reference
    bias::hbt 0.0 12.0
    bias::collector_rail 12.0 -3.2 2.5
    bias::base_rail 12.0 -3.2 2.5
    bias::emitter_rail 12.0 -0.9 6.5
    draw::device rppd xrt 6.0 14.5 w 2 l 3.55 bar 0
    # no guard ring on the rsil: the generator puts its pSD 0.2 um from
    # the extblock, under EXTB.c
    draw::device rsil xrnt -2.9 6.0 w 1 l 1 bar 0 guard 0
    draw::rect m3 -3.15 6.55 -2.65 53.1
    foreach y {13.18 10.82 6.7} { draw::cut via2 -2.9 $y }
    draw::cut via2 -2.9 5.3
    draw::rect m3 -3.15 1.0 -2.65 5.45
    bias::via_stack 0.0 9.12

    # tail reference leads
    draw::rect m2 -3.2 13.03 2.5 13.8
    draw::rect m3 -3.15 13.03 -2.0 13.8
    draw::cut via2 -2.575 13.415 1.05 0.67
    draw::cut via2 6.0 16.515 1.8 0.37
    draw::rect m3 5.5 1.7 6.5 16.7
    draw::rect m3 5.45 1.7 6.55 2.6
    draw::cut via2 6.0 2.15 1.1 0.8

    draw::device cap_cmim xcnt -15.0 15.0 w 12 l 12
    bias::cap_top -15.0 15.0 12 e
    draw::rect m3 -7.3 14.75 -2.65 15.25
    bias::cap_bottom -15.0 15.0 12 s
    draw::rect m3 -15.25 2.0 -14.75 7.6
    draw::cut via2 -15.0 2.3

    # widlar emitter resistor
    draw::device rppd xrw 0.0 28.0 w 1 l 1.96 bar 0
    draw::cut via2 0.0 29.22
    draw::rect m3 -0.25 29.05 0.25 42.21
    draw::cut via2 0.0 26.78
    draw::rect m3 -0.25 2.0 0.25 26.95
    draw::cut via2 0.0 2.3

    # driver base level
    bias::hbt 20.0 12.0
    bias::collector_rail 12.0 19.5 20.5
    bias::base_rail 12.0 19.5 20.5
    bias::emitter_rail 12.0 19.0 26.5
    draw::device rppd xrvb 26.0 19.44 w 1 l 14.4 bar 0
    draw::device rppd xrfa 29.5 15.0 w 1 l 21 bar 0
    draw::rect m3 19.75 1.0 20.25 40.71
    foreach y {4.26 10.82 13.18 40.53} { draw::cut via2 20.0 $y }
    draw::rect m2 19.75 4.075 29.93 4.445
    draw::cut via2 26.0 26.88
    draw::rect m3 25.75 2.0 26.25 27.05
    draw::cut via2 26.0 2.3
    bias::via_stack 22.9 9.55
    draw::rect m3 22.75 9.3 26.25 9.8
    draw::rect m2 29.07 25.5 42.5 26.0
    draw::cut via2 41.75 25.75 1.0 0.4

    draw::device cap_cmim xcvb 32.0 38.5 w 12 l 12
    bias::cap_top 32.0 38.5 12 w
    draw::rect m3 19.75 38.25 24.3 38.75
    bias::cap_bottom 32.0 38.5 12 s
    draw::rect m3 31.75 2.0 32.25 31.0
    draw::cut via2 32.0 2.3

    # driver cascode divider
    draw::device rppd xrba1 33.5 12.5 w 1 l 15.5 bar 0
    draw::device rppd xrba2 36.3 12.5 w 1 l 15.5 bar 0
    draw::device rppd xrta 39.1 7.375 w 1 l 5.25 bar 0
    draw::rect m2 33.07 20.305 36.73 20.675
    draw::rect m2 35.87 4.325 39.53 4.695
    draw::cut via2 36.3 4.51
    draw::rect m3 36.05 1.0 36.55 4.7
    draw::cut via2 33.5 4.51
    draw::rect m3 33.25 2.0 33.75 4.7
    draw::cut via2 33.5 2.3
    draw::rect m2 38.67 10.0 42.5 10.5
    draw::cut via2 41.75 10.25 1.0 0.4

    # widlar rows
    set ya 35.5
    set yb 41.71
    foreach y [list $ya $yb] {
        foreach x {-11.6 -5.8 0.0 5.8 11.6} { bias::hbt $x $y }
        bias::emitter_rail $y -12.6 12.6
        bias::collector_rail $y -12.6 14.4
        bias::base_rail $y -14.4 12.6
        draw::cut via2 0.0 $y
    }
    draw::rect m2 -14.4 34.17 -13.9 40.68
    draw::rect m2 13.9 36.53 14.4 43.04

    # reference diode and iref
    bias::hbt -20.0 35.5
    bias::collector_rail 35.5 -21.0 -19.0
    bias::emitter_rail 35.5 -23.2 -19.0
    draw::rect m2 -46.0 34.17 -14.4 34.47
    draw::cut via2 -45.5 34.32
    draw::rect m3 -20.25 34.17 -19.75 36.83
    draw::cut via2 -20.0 34.32
    draw::cut via2 -20.0 36.68
    bias::via_stack -22.9 35.5
    draw::rect m3 -23.15 2.0 -22.65 35.75
    draw::cut via2 -22.9 2.3
    draw::rect m1 -17.1 37.9 -14.5 38.2

    # widlar cascode
    bias::hbt 20.0 41.71
    bias::collector_rail 41.71 19.5 20.5
    bias::base_rail 41.71 19.5 20.5
    draw::rect m2 13.9 41.3 19.5 41.8
    draw::rect m1 14.5 39.5 17.1 39.8
    draw::cut via2 20.0 42.89
    draw::rect m3 19.75 42.74 20.25 47.2
    draw::rect m2 -0.3 46.7 20.25 47.2
    draw::cut via2 20.0 46.95
    draw::cut via2 0.2 46.95

    # keep-alive
    foreach x {-38.5 -36.2 -33.9 -31.6 -29.3 -27.0} index {1 2 3 4 5 6} {
        draw::device rhigh xrka$index $x 46.0 w 0.5 l 20 bar 0
    }
    draw::rect m2 -38.68 56.055 -36.02 56.425
    draw::rect m2 -34.08 56.055 -31.42 56.425
    draw::rect m2 -29.48 56.055 -26.82 56.425
    draw::rect m2 -36.38 35.575 -33.72 35.945
    draw::rect m2 -31.78 35.575 -29.12 35.945
    draw::rect m2 -42.5 35.575 -38.32 35.945
    draw::cut via2 -41.75 35.76 1.0 0.3
    draw::rect m2 -27.18 35.45 -26.82 36.0
    draw::cut via2 -27.0 35.76
    draw::rect m3 -27.25 34.17 -26.75 35.95
    draw::cut via2 -27.0 34.32

    # reference cap
    draw::device cap_cmim xcr -17.0 56.1 w 15 l 15
    bias::cap_top -17.0 56.1 15 s
    draw::rect m3 -17.25 34.17 -16.75 47.0
    draw::cut via2 -17.0 34.32
    bias::cap_bottom -17.0 56.1 15 n
    draw::cut via2 -17.0 64.95 0.8 0.4
    draw::rect m2 -44.5 64.7 -16.5 65.2
    draw::cut via2 -43.75 64.95 1.2 0.4

    # pmos mirror
    # one row of fifteen fingers, dummies at both ends; drains from the
    # left: rt rt vb_fd rt pg rt rt vb_fd, sources on vcc
    set my 53.0
    draw::device sg13_hv_pmos xm 0.0 $my w 5 l 0.5 nf 15 guard 1 viagate 0
    draw::rect m3 -42.5 53.6 42.5 54.1
    draw::rect m3 -42.5 53.35 -8.5 54.35
    draw::rect m3 12.5 53.35 42.5 54.35
    draw::rect m3 -4.99 52.6 4.11 53.1
    draw::rect m3 -3.23 54.6 11.85 55.1
    foreach region {0 1 3 5 7 9 11 13} {
        draw::cut via2 [expr {-6.6 + 0.88 * $region}] 53.85
    }
    foreach region {2 6 10 12} {
        draw::cut via2 [expr {-6.6 + 0.88 * $region}] 52.85
    }
    foreach region {4 14 15} {
        draw::cut via2 [expr {-6.6 + 0.88 * $region}] 54.85
    }
    foreach x {-7.11 7.11} { bias::via_stack $x 53.85 }

    # vcc band on metal4
    # the metal3 band through the row is 0.5 um between the drain rails, so
    # a metal4 band over it feeds the dividers and drops onto each source
    draw::rect m4 -42.5 53.0 42.5 55.0
    foreach x {-41.75 41.75} { draw::cut via3 $x 54.0 1.4 1.9 }
    foreach region {1 3 5 7 9 11 13} {
        draw::cut via3 [expr {-6.6 + 0.88 * $region}] 53.85
    }

    # gate straps
    # no gate vias from the generator: its metal2 gate pads fall under the
    # M2.d minimum area, so one gate gets a cut of its own
    draw::rect m1 -5.495 [expr {$my + 2.615}] 5.495 [expr {$my + 2.825}]
    draw::rect m1 -5.495 [expr {$my - 2.825}] 5.495 [expr {$my - 2.615}]
    draw::rect via1 -0.15 [expr {$my - 2.82}] 0.15 [expr {$my - 2.62}]
    draw::rect m2 -0.15 [expr {$my - 3.3}] 0.15 [expr {$my - 2.62}]
    draw::cut via2 0.0 [expr {$my - 3.1}]
    draw::cut via2 0.44 [expr {$my - 1.95}]
    draw::rect m3 -0.3 46.7 0.7 [expr {$my - 1.6}]

    # each end dummy takes the net of its outer diffusion, so that lvs
    # drops it as a shorted device: vcc on the left, vb_fd on the right
    foreach x {-6.1 6.1} {
        set outer [expr {$x < 0 ? -6.75 : 6.75}]
        foreach y1 {2.43 -2.43} {
            set y2 [expr {$y1 < 0 ? -2.825 : 2.825}]
            draw::rect m1 [expr {min($x, $outer)}] [expr {$my + min($y1, $y2)}] \
                [expr {max($x, $outer)}] [expr {$my + max($y1, $y2)}]
        }
    }

    # doubler base level cap
    draw::device cap_cmim xcfb 20.0 57.0 w 12 l 12
    bias::cap_top 20.0 57.0 12 w
    bias::cap_bottom 20.0 57.0 12 s
    draw::rect m3 19.5 48.0 20.5 49.0
    draw::cut via2 20.0 48.25 0.8 0.4
    draw::rect m2 19.5 48.0 44.5 48.5
    draw::cut via2 43.75 48.25 1.2 0.4
    draw::rect m3 11.35 54.6 11.85 77.04

    # doubler base level diodes
    set fa 69.5
    set fb 75.71
    foreach y [list $fa $fb] {
        foreach x {-20.3 -14.5 -8.7 -2.9 2.9 8.7 14.5 20.3} { bias::hbt $x $y }
        bias::collector_rail $y -21.0 21.0
        bias::base_rail $y -21.0 21.0
        bias::emitter_rail $y -44.5 23.35
        foreach x {-23.2 -17.4 -11.6 -5.8 0.0 5.8 11.6 17.4 23.2} { draw::cut via1 $x $y }
        draw::cut via2 -43.75 $y 1.2 0.8
    }
    foreach x {-11.6 11.6} {
        draw::rect m3 [expr {$x - 0.25}] [expr {$fa - 1.33}] [expr {$x + 0.25}] [expr {$fb + 1.33}]
    }
    draw::rect m3 -0.25 [expr {$fa - 1.33}] 0.25 81.0
    foreach x {-11.6 0.0 11.6} {
        foreach y [list $fa $fb] {
            draw::cut via2 $x [expr {$y - 1.18}]
            draw::cut via2 $x [expr {$y + 1.18}]
        }
    }

    # doubler cascode divider
    draw::device rppd xrbf 31.0 63.5 w 1 l 30 bar 0
    draw::device rppd xrtf 33.8 74.55 w 1 l 7.9 bar 0
    draw::rect m2 30.57 78.555 34.23 78.925
    draw::cut via2 32.4 78.74
    draw::rect m3 32.15 78.59 32.65 81.0
    draw::rect m2 33.37 70.1 42.5 70.6
    draw::cut via2 41.75 70.35 1.0 0.4

    # ports
    bias::pin nt -3.4 0.0 -2.4 1.2
    bias::pin rng -29.5 0.0 -28.5 1.2
    bias::pin vb_da 19.5 0.0 20.5 1.2
    bias::pin vcas_da 35.8 0.0 36.8 1.2
    bias::pin vb_fd -0.5 79.8 0.5 81.0
    bias::pin vcas_fd 31.9 79.8 32.9 81.0
    bias::pin iref -46.0 33.85 -45.0 34.85
    bias::pin range -46.0 25.74 -45.0 26.74
    bias::pin gnd -44.5 40.0 -43.0 42.0
    bias::pin vcc -42.5 40.0 -41.0 42.0

    # inner nets named for probes on the extraction
    foreach {net x1 y1 x2 y2} {
        rt -1.0 13.03 1.0 13.33
        et 3.0 11.6 5.0 12.4
        evb 22.0 11.6 24.0 12.4
        ew 4.0 35.1 6.0 35.9
        pc 4.0 36.53 6.0 36.83
        pg 5.0 46.75 7.0 47.15
    } {
        draw::rect m2 $x1 $y1 $x2 $y2
        label $net c m2
    }
}
