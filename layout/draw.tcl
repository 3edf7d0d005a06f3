namespace eval draw {}

proc draw::rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc draw::cut {layer x y {width 0.3} {height 0.3}} {
    set dx [expr {$width / 2.0}]
    set dy [expr {$height / 2.0}]
    draw::rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

# generator cell centred on cx cy
proc draw::device {kind name cx cy args} {
    box 0 0 0 0
    magic::gencell sg13g2::$kind $name {*}$args
    select cell $name
    lassign [select bbox] x1 y1 x2 y2
    move to [expr {$cx - ($x2 - $x1) / 2.0}]um [expr {$cy - ($y2 - $y1) / 2.0}]um
    select clear
}
