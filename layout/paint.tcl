# Painting helpers shared by the core's layout scripts, in um

namespace eval olecs_paint {
    namespace export snap rect hwire vwire square via1 via2 via3 label_port place
}

proc olecs_paint::snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc olecs_paint::rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc olecs_paint::hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    rect $layer [expr {$x1 - $half}] [expr {$y - $half}] [expr {$x2 + $half}] [expr {$y + $half}]
}

proc olecs_paint::vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    rect $layer [expr {$x - $half}] [expr {$y1 - $half}] [expr {$x + $half}] [expr {$y2 + $half}]
}

proc olecs_paint::square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc olecs_paint::via1 {x y} {
    square metal1 $x $y 0.16
    square metal2 $x $y 0.16
    square via1 $x $y 0.13
}

proc olecs_paint::via2 {x y} {
    square metal2 $x $y 0.19
    square metal3 $x $y 0.25
    square via2 $x $y 0.14
}

proc olecs_paint::via3 {x y} {
    square metal3 $x $y 0.25
    square metal4 $x $y 0.25
    square via3 $x $y 0.16
}

proc olecs_paint::label_port {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# one instance of a cell, its origin at x y
proc olecs_paint::place {cell name x y {orient {}}} {
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    if {$orient eq {}} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orient child 0 0
    }
    identify $name
    select clear
}
