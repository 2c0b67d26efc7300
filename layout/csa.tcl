# OLECS charge amplifier (olecs_csa), drawn with the kit's device generators

namespace eval olecs_csa {
    variable defs [dict create]
    variable lines {}
    variable kind {}
}

# geometry helpers

proc olecs_csa::snap {v} {
    return [format %.3f [expr {round($v / 0.005) * 0.005}]]
}

proc olecs_csa::rect {layer x1 y1 x2 y2} {
    variable scale
    box values {*}[lmap v [list $x1 $y1 $x2 $y2] {expr {round([snap $v] / $scale)}}]
    paint $layer
}

proc olecs_csa::via1 {x y1 y2} {
    rect m1 [expr {$x - 0.13}] [expr {$y1 - 0.03}] [expr {$x + 0.13}] [expr {$y2 + 0.03}]
    rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

proc olecs_csa::um {internal} {
    variable scale
    return [expr {$internal * $scale}]
}

# bounding box of one layer inside the loaded cell, in um
proc olecs_csa::layerbox {bb layer} {
    box values {*}$bb
    select clear
    select area $layer
    if {[catch {select bbox} sel] || [llength $sel] != 4} {
        select clear
        return {}
    }
    select clear
    return [lmap v $sel {um $v}]
}

# generate one device cell and measure it
proc olecs_csa::device {type args} {
    variable defs
    set key [list $type {*}$args]
    if {[dict exists $defs $key]} {
        return [dict get $defs $key]
    }
    box values 0 0 0 0
    magic::gencell sky130::$type csa_scratch {*}$args
    set def [instance list celldef csa_scratch]
    select cell csa_scratch
    delete
    select clear

    load $def
    select top cell
    set bb [box values]
    set info [dict create def $def bbox [lmap v $bb {um $v}]]
    foreach layer {pdiff ndiff mvndiff xpolycontact mimcap metal3 locali} {
        dict set info $layer [layerbox $bb $layer]
    }
    load olecs_csa
    dict set defs $key $info
    return $info
}

proc olecs_csa::place {def x y} {
    box values 0 0 0 0
    getcell $def child 0 0 parent [snap $x]um [snap $y]um
    select clear
}

# p-tap (kind n) or n-tap in n-well (kind p) ring, outer box given
proc olecs_csa::ring {kind x1 y1 x2 y2 {bottommetal 1}} {
    if {$kind eq "n"} {
        set diff psd; set cont psc
    } else {
        set diff nsd; set cont nsc
    }
    set t 0.41
    set sides [list \
        [list $x1 $y1 $x2 [expr {$y1 + $t}]] \
        [list $x1 [expr {$y2 - $t}] $x2 $y2] \
        [list $x1 $y1 [expr {$x1 + $t}] $y2] \
        [list [expr {$x2 - $t}] $y1 $x2 $y2]]
    foreach s $sides {
        lassign $s a b c d
        rect $diff $a $b $c $d
    }
    foreach s $sides {
        lassign $s a b c d
        rect $cont [expr {$a + 0.12}] [expr {$b + 0.12}] [expr {$c - 0.12}] [expr {$d - 0.12}]
    }
    foreach s $sides {
        lassign $s a b c d
        rect li [expr {$a + 0.04}] [expr {$b + 0.04}] [expr {$c - 0.04}] [expr {$d - 0.04}]
        if {!$bottommetal && $s eq [lindex $sides 0]} continue
        rect mcon [expr {$a + 0.12}] [expr {$b + 0.12}] [expr {$c - 0.12}] [expr {$d - 0.12}]
        rect m1 [expr {$a + 0.03}] [expr {$b + 0.03}] [expr {$c - 0.03}] [expr {$d - 0.03}]
    }
    if {$kind eq "p"} {
        rect nwell [expr {$x1 - 0.25}] [expr {$y1 - 0.25}] [expr {$x2 + 0.25}] [expr {$y2 + 0.25}]
    }
}

# record a met2 line that the channel or the east edge picks up
# The row kind (p, n, none, r or m) says what lies under the line where it leaves its row.
proc olecs_csa::line {net y1 y2 xwest xeast {dir w}} {
    variable lines
    variable kind
    lappend lines [list $net $y1 $y2 $xwest $xeast $dir $kind]
}

# MOS row
# Each unit is {type w l nf gate gate_side drain drain_side source}.
# A side is t or b (a rail above or below the row) or s (a met2 stripe over
# the diffusion). Stripes are {net y1 y2} about the row's centre line. Shields are {net y1 y2} met2
# lines across the whole row with no via of their own, to keep a stripe off its neighbours.
proc olecs_csa::mosrow {x0 y0 ringkind ringnet units stripes tops bots {east {}} {gap 0.6} {shields {}}} {
    variable kind
    set kind $ringkind
    set level 0.8
    set genring [expr {$ringkind eq "none"}]
    set base [expr {$genring ? 1.8 : 1.0}]

    # device cells
    set infos {}
    set hmax 0
    foreach u $units {
        lassign $u type w l nf g gs d ds s
        set topc [expr {$gs eq "t"}]
        set botc [expr {$gs eq "b"}]
        set info [device $type w $w l $l nf $nf guard $genring topc $topc botc $botc]
        lappend infos $info
        set dt [expr {[string match *pfet* $type] ? "pdiff" : ([string match *nvt* $type] ? "mvndiff" : "ndiff")}]
        set db [dict get $info $dt]
        set hmax [expr {max($hmax, ([lindex $db 3] - [lindex $db 1]) / 2.0)}]
    }

    # vertical plan
    set ntop [llength $tops]
    set nbot [llength $bots]
    set below [expr {$nbot > 0 ? $base + ($nbot - 1) * $level + 0.8 : $base}]
    set above [expr {$ntop > 0 ? $base + ($ntop - 1) * $level + 0.8 : $base}]
    set yc [expr {$y0 + 0.41 + $below + $hmax}]
    set ytop {}
    for {set k 0} {$k < $ntop} {incr k} {
        lappend ytop [expr {$yc + $hmax + $base + $k * $level}]
    }
    set ybot {}
    for {set k 0} {$k < $nbot} {incr k} {
        lappend ybot [expr {$yc - $hmax - $base - $k * $level}]
    }

    # placement and wiring, unit by unit
    set x [expr {$x0 + 0.41 + 1.0}]
    set reach [dict create]
    set prev ""
    foreach u $units info $infos {
        lassign $u type w l nf g gs d ds s
        set bb [dict get $info bbox]
        set dt [expr {[string match *pfet* $type] ? "pdiff" : ([string match *nvt* $type] ? "mvndiff" : "ndiff")}]
        set db [dict get $info $dt]
        if {$prev ne "" && $prev ne $type} {
            set x [expr {$x + 0.8}]
        }
        set prev $type
        set ox [expr {$x - [lindex $bb 0]}]
        set oy [expr {$yc - ([lindex $db 1] + [lindex $db 3]) / 2.0}]
        set ox [snap $ox]
        set oy [snap $oy]
        place [dict get $info def] $ox $oy
        set x [expr {$ox + [lindex $bb 2] + $gap}]

        set cx [expr {$ox + ([lindex $db 0] + [lindex $db 2]) / 2.0}]
        set dy1 [expr {$oy + [lindex $db 1]}]
        set dy2 [expr {$oy + [lindex $db 3]}]
        set p [expr {$l + 0.29}]
        set gtp [expr {[string match *pfet* $type] ? 0.32 : 0.275}]

        # source and drain columns
        for {set j 0} {$j <= $nf} {incr j} {
            set colx [expr {$cx + ($j - $nf / 2.0) * $p}]
            if {$j % 2 == 0} {
                set net $d; set side $ds
            } else {
                set net $s; set side s
            }
            if {$side eq "s"} {
                set found 0
                foreach st $stripes {
                    lassign $st snet sy1 sy2
                    if {$snet eq $net} {
                        set found 1
                        via1 $colx [expr {$yc + $sy1}] [expr {$yc + $sy2}]
                        dict lappend reach stripe:$net $colx
                    }
                }
                if {!$found} {error "no stripe for $net"}
            } else {
                if {$side eq "t"} {
                    set yl [lindex $ytop [lsearch -exact $tops $net]]
                    rect m1 [expr {$colx - 0.115}] [expr {$dy2 - 0.1}] [expr {$colx + 0.115}] [expr {$yl + 0.18}]
                } else {
                    set yl [lindex $ybot [lsearch -exact $bots $net]]
                    rect m1 [expr {$colx - 0.115}] [expr {$yl - 0.18}] [expr {$colx + 0.115}] [expr {$dy1 + 0.1}]
                }
                via1 $colx [expr {$yl - 0.13}] [expr {$yl + 0.13}]
                dict lappend reach $side:$net $colx
            }
        }

        # gate bar and its rail
        set gx0 [expr {$cx - ($nf - 1) / 2.0 * $p - $l / 2.0 + 0.02}]
        set gx1 [expr {$cx + ($nf - 1) / 2.0 * $p + $l / 2.0 - 0.02}]
        if {$gs eq "t"} {
            set yp [expr {$dy2 + $gtp}]
            set yl [lindex $ytop [lsearch -exact $tops $g]]
            rect m1 $gx0 [expr {$yp - 0.115}] $gx1 [expr {$yp + 0.115}]
            rect m1 [expr {$cx - 0.15}] $yp [expr {$cx + 0.15}] [expr {$yl + 0.18}]
        } else {
            set yp [expr {$dy1 - $gtp}]
            set yl [lindex $ybot [lsearch -exact $bots $g]]
            rect m1 $gx0 [expr {$yp - 0.115}] $gx1 [expr {$yp + 0.115}]
            rect m1 [expr {$cx - 0.15}] [expr {$yl - 0.18}] [expr {$cx + 0.15}] $yp
        }
        via1 $cx [expr {$yl - 0.13}] [expr {$yl + 0.13}]
        dict lappend reach $gs:$g $cx

        # the generator's own ring, tied down to the vss rail
        if {$genring} {
            set lb [dict get $info locali]
            set ry [expr {$oy + [lindex $lb 1]}]
            rect mcon [expr {$cx - 0.5}] $ry [expr {$cx + 0.5}] [expr {$ry + 0.17}]
            rect m1 [expr {$cx - 0.56}] [expr {$ry - 0.03}] [expr {$cx + 0.56}] [expr {$ry + 0.2}]
            set yl [lindex $ybot [lsearch -exact $bots $ringnet]]
            set rx [expr {$cx + 0.4}]
            rect m1 [expr {$rx - 0.15}] [expr {$yl - 0.18}] [expr {$rx + 0.15}] $ry
            via1 $rx [expr {$yl - 0.13}] [expr {$yl + 0.13}]
            dict lappend reach b:$ringnet $rx
        }
    }
    set xend [expr {$x - $gap + 1.0}]
    foreach sh $shields {
        lassign $sh net sy1 sy2
        line $net [expr {$yc + $sy1}] [expr {$yc + $sy2}] [expr {$x0 + 0.41}] [expr {$xend - 0.5}]
    }

    # ring
    set yr1 $y0
    set yr2 [expr {$yc + $hmax + $above + 0.41}]
    if {!$genring} {
        ring $ringkind $x0 $yr1 [expr {$xend + 0.41}] $yr2
        line $ringnet [expr {$y0 + 0.03}] [expr {$y0 + 0.38}] $x0 [expr {$x0 + 0.41}]
        via1 [expr {$x0 + 0.205}] [expr {$y0 + 0.075}] [expr {$y0 + 0.335}]
    }

    # stripes and rails
    dict for {key xs} $reach {
        lassign [split $key :] kind net
        set xw [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        set xe [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        set dir [expr {[lsearch -exact $east $net] >= 0 ? "e" : "w"}]
        switch $kind {
            stripe {
                foreach st $stripes {
                    lassign $st snet sy1 sy2
                    if {$snet eq $net} {
                        line $net [expr {$yc + $sy1}] [expr {$yc + $sy2}] $xw $xe $dir
                    }
                }
            }
            t {
                set yl [lindex $ytop [lsearch -exact $tops $net]]
                line $net [expr {$yl - 0.2}] [expr {$yl + 0.2}] $xw $xe $dir
            }
            b {
                set yl [lindex $ybot [lsearch -exact $bots $net]]
                line $net [expr {$yl - 0.2}] [expr {$yl + 0.2}] $xw $xe $dir
            }
        }
    }
    return [list [expr {$xend + 0.41}] $yr2]
}

# poly resistors, one ring per {a b well type length legs}
# A chain from a to b is one snake of even leg count, both ends at the bottom. A bank with a on
# vdd is legs in parallel: their top contacts join the ring of its n-well, which is vdd, and
# their bottom contacts go down to b, so that no bend adds to a short resistor's length.
proc olecs_csa::resrow {x0 y0 chains levels} {
    variable kind
    set kind r
    set level 0.8
    set n [llength $levels]
    set ylev {}
    for {set k 0} {$k < $n} {incr k} {
        lappend ylev [expr {$y0 + 0.4 + ($n - 1 - $k) * $level}]
    }
    set ybase [expr {$y0 + 0.4 + ($n - 1) * $level + 1.5}]
    set x $x0
    set ytop $ybase
    set reach [dict create]
    foreach c $chains {
        lassign $c a b well type length legs
        set w [expr {$type eq "1p41" ? 1.41 : 0.35}]
        set bank [expr {$a eq "vdd"}]
        if {$bank && $well ne "vdd"} {error "resistor bank from vdd needs its body on vdd"}
        if {!$bank && $legs % 2} {error "snake $a-$b needs an even leg count"}
        set info [device sky130_fd_pr__res_high_po_$type w $w l $length nx $legs \
            snake [expr {!$bank}] guard 0]
        set bb [dict get $info bbox]
        set ox [snap [expr {$x + 1.41 - [lindex $bb 0]}]]
        set oy [snap [expr {$ybase + 1.41 - [lindex $bb 1]}]]
        place [dict get $info def] $ox $oy
        set rx1 $x
        set ry1 $ybase
        set rx2 [expr {$ox + [lindex $bb 2] + 1.41}]
        set ry2 [expr {$oy + [lindex $bb 3] + 1.41}]
        set x [expr {$rx2 + 2.5}]
        set ytop [expr {max($ytop, $ry2)}]
        set tb [dict get $info xpolycontact]
        set ty1 [expr {$oy + [lindex $tb 1]}]
        set ty2 [expr {$oy + [lindex $tb 3]}]
        set lx1 [expr {$ox + [lindex $tb 0]}]
        set lx2 [expr {$ox + [lindex $tb 2]}]

        if {$bank} {
            # bars across the legs' contacts, the top bar up into the ring
            rect m1 [expr {$lx1 + 0.03}] [expr {$ty1 + 0.14}] [expr {$lx2 - 0.03}] [expr {$ty1 + 1.96}]
            rect m1 [expr {$lx1 + 0.03}] [expr {$ty2 - 1.96}] [expr {$lx2 - 0.03}] [expr {$ty2 - 0.14}]
            set cx [expr {($lx1 + $lx2) / 2.0}]
            rect m1 [expr {$cx - 0.3}] [expr {$ty2 - 1.0}] [expr {$cx + 0.3}] [expr {$ry2 - 0.1}]
            set tx [expr {$lx1 + $w / 2.0}]
            set yl [lindex $ylev [lsearch -exact $levels $b]]
            rect m1 [expr {$tx - 0.15}] [expr {$yl - 0.18}] [expr {$tx + 0.15}] [expr {$ty1 + 0.3}]
            via1 $tx [expr {$yl - 0.13}] [expr {$yl + 0.13}]
            dict lappend reach $b $tx
        } else {
            # terminals at the two outer legs
            set ends [list [list $a [expr {$lx1 + 0.175}]] [list $b [expr {$lx2 - 0.175}]]]
            foreach e $ends {
                lassign $e net tx
                rect mcon [expr {$tx - 0.085}] [expr {$ty1 + 0.2}] [expr {$tx + 0.085}] [expr {$ty2 - 0.2}]
                rect m1 [expr {$tx - 0.175}] [expr {$ty1 + 0.14}] [expr {$tx + 0.175}] [expr {$ty2 - 0.14}]
                set yl [lindex $ylev [lsearch -exact $levels $net]]
                rect m1 [expr {$tx - 0.15}] [expr {$yl - 0.18}] [expr {$tx + 0.15}] [expr {$ty1 + 0.3}]
                via1 $tx [expr {$yl - 0.13}] [expr {$yl + 0.13}]
                dict lappend reach $net $tx
            }
        }
        set rx [expr {$rx2 - 0.8}]

        # guard ring, over an n-well for a body on vdd
        # The bottom side carries no met1, because the terminal straps cross it.
        ring [expr {$well eq "vdd" ? "p" : "n"}] $rx1 $ry1 $rx2 $ry2 0
        set ry [expr {$ry1 + 0.12}]
        rect mcon [expr {$rx - 0.3}] $ry [expr {$rx + 0.3}] [expr {$ry + 0.17}]
        rect m1 [expr {$rx - 0.4}] [expr {$ry - 0.03}] [expr {$rx2 - 0.03}] [expr {$ry + 0.2}]
        set yl [lindex $ylev [lsearch -exact $levels $well]]
        rect m1 [expr {$rx - 0.15}] [expr {$yl - 0.18}] [expr {$rx + 0.15}] $ry
        via1 $rx [expr {$yl - 0.13}] [expr {$yl + 0.13}]
        dict lappend reach $well $rx
    }
    dict for {net xs} $reach {
        set yl [lindex $ylev [lsearch -exact $levels $net]]
        line $net [expr {$yl - 0.2}] [expr {$yl + 0.2}] [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    }
    return [list $x [expr {$ytop + 0.25}]]
}

# contact coverage for a top-plate strip of the given width on the west side
# Magic counts met4 over met3 across the whole plate, so a full-width top contact
# would add a wiring capacitance that the capm plate in fact shields.
proc olecs_csa::ccov {size strip} {
    return +[format %.2f [expr {100.0 * $strip / ($size - 0.4)}]]
}

# MIM capacitors, one per {top bottom size}
proc olecs_csa::mimrow {x0 y0 caps levels strip} {
    variable kind
    set kind m
    set level 0.8
    set n [llength $levels]
    set ylev {}
    for {set k 0} {$k < $n} {incr k} {
        lappend ylev [expr {$y0 + 0.4 + ($n - 1 - $k) * $level}]
    }
    set ybase [expr {$y0 + 0.4 + ($n - 1) * $level + 3.2}]
    set x $x0
    set reach [dict create]
    set ytop $ybase
    foreach c $caps {
        lassign $c top bottom size
        set info [device sky130_fd_pr__cap_mim_m3_1 w $size l $size ccov [ccov $size $strip]]
        set bb [dict get $info bbox]
        set ox [snap [expr {$x - [lindex $bb 0]}]]
        set oy [snap [expr {$ybase - [lindex $bb 1]}]]
        place [dict get $info def] $ox $oy
        set x [expr {$ox + [lindex $bb 2] + 2.0}]
        set ytop [expr {max($ytop, $oy + [lindex $bb 3])}]

        set cb [dict get $info mimcap]
        set pb [dict get $info metal3]
        set cx1 [expr {$ox + [lindex $cb 0]}]
        set cy1 [expr {$oy + [lindex $cb 1]}]
        set py1 [expr {$oy + [lindex $pb 1]}]

        # top plate, met4 down past the bottom plate
        set tx [expr {$cx1 + 0.2 + $strip / 2.0}]
        set yl [lindex $ylev [lsearch -exact $levels $top]]
        rect m4 [expr {$tx - 0.4}] [expr {$py1 - 2.3}] [expr {$tx + 0.4}] [expr {$cy1 + 1.0}]
        rect via3 [expr {$tx - 0.25}] [expr {$py1 - 2.25}] [expr {$tx + 0.25}] [expr {$py1 - 1.75}]
        rect m3 [expr {$tx - 0.35}] [expr {$yl - 0.2}] [expr {$tx + 0.35}] [expr {$py1 - 1.7}]
        rect via2 [expr {$tx - 0.2}] [expr {$yl - 0.15}] [expr {$tx + 0.2}] [expr {$yl + 0.15}]
        dict lappend reach $top $tx

        # bottom plate, a met3 tab
        set bx [expr {$cx1 + 6.0}]
        set yl [lindex $ylev [lsearch -exact $levels $bottom]]
        rect m3 [expr {$bx - 0.35}] [expr {$yl - 0.2}] [expr {$bx + 0.35}] [expr {$py1 + 0.1}]
        rect via2 [expr {$bx - 0.2}] [expr {$yl - 0.15}] [expr {$bx + 0.2}] [expr {$yl + 0.15}]
        dict lappend reach $bottom $bx
    }
    dict for {net xs} $reach {
        set yl [lindex $ylev [lsearch -exact $levels $net]]
        line $net [expr {$yl - 0.2}] [expr {$yl + 0.2}] [expr {[tcl::mathfunc::min {*}$xs] - 0.45}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.45}]
    }
    return [list $x $ytop]
}

# n-well tap under a met2 line
proc olecs_csa::welltap {x y} {
    rect nsd [expr {$x - 0.205}] [expr {$y - 0.5}] [expr {$x + 0.205}] [expr {$y + 0.5}]
    rect nsc [expr {$x - 0.085}] [expr {$y - 0.38}] [expr {$x + 0.085}] [expr {$y + 0.38}]
    rect li [expr {$x - 0.165}] [expr {$y - 0.46}] [expr {$x + 0.165}] [expr {$y + 0.46}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.38}] [expr {$x + 0.085}] [expr {$y + 0.38}]
    rect m1 [expr {$x - 0.175}] [expr {$y - 0.47}] [expr {$x + 0.175}] [expr {$y + 0.47}]
    via1 $x [expr {$y - 0.13}] [expr {$y + 0.13}]
}

proc olecs_csa::build {} {
    variable lines
    variable scale
    set lines {}
    box 0 0 100um 100um
    set scale [expr {100.0 / [lindex [box values] 2]}]
    if {abs($scale - 0.005) > 1e-9} {
        error "olecs_csa expects the 5 nm internal grid, found $scale um"
    }

    # device sizes in um: finger width, length, fingers per unit, units per side
    set pair_w 25;     set pair_l 0.8;    set pair_units 20
    set tail_w 24;     set tail_l 2;      set tail_nf 60
    set tcasc_w 24;    set tcasc_l 2;     set tcasc_nf 80
    set sink_w 20.75;  set sink_l 6;      set sink_units 4
    set cn_w 10;       set cn_l 1;        set cn_units 2
    set boost_w 10;    set boost_l 2;     set boost_units 8
    set bcap_w 10;     set bcap_l 20;     set bcap_nf 2
    set load_w 10;     set load_l 2;      set load_units 4
    set cp_w 15;       set cp_l 1.2;      set cp_units 8
    set bsrc_w 9.6;    set bsrc_l 4;      set bsrc_units 4
    set bdiode_w 9.6;  set bdiode_l 4;    set bdiode_nf 8
    set fsrc_w 10.2;   set fsrc_l 4;      set fsrc_nf 4
    set pdiode_w 12;   set pdiode_l 2;    set pdiode_nf 24
    set pbdiode_w 6.15; set pbdiode_l 2;  set pbdiode_nf 2
    set cnsrc_w 6.15;  set cnsrc_l 2;     set cnsrc_nf 2
    set tcsrc_w 1;     set tcsrc_l 2;     set tcsrc_nf 1
    set ref_w 10;      set ref_l 6;       set ref_nf 1
    set refp_w 10;     set refp_l 6;      set refp_nf 3
    set refc_w 10;     set refc_l 3;      set refc_nf 6
    set pbsink_w 2.5;  set pbsink_l 6;    set pbsink_nf 1
    set tcsink_w 2.5;  set tcsink_l 6;    set tcsink_nf 1
    set bsink_w 8;     set bsink_l 6;     set bsink_nf 1
    set bsinkc_w 10;   set bsinkc_l 1;    set bsinkc_nf 1
    set cndiode_w 1;   set cndiode_l 10;  set cndiode_nf 1
    set fdiode_w 10;   set fdiode_l 1;    set fdiode_nf 2
    set fsink_w 10;    set fsink_l 1;     set fsink_nf 4
    set fcasc_w 10;    set fcasc_l 0.9;   set fcasc_nf 2
    set follow_w 1.5;  set follow_l 0.9;  set follow_nf 1
    set pccap_w 20;    set pccap_nf 2
    set tccap_w 25;    set tccap_nf 8
    set nbcap_w 20;    set nbcap_nf 4
    set nccap_w 25;    set nccap_nf 8
    set cap_l 20
    set comp_size 19.93; set comp_count 6; set mim_strip 1.6

    set pfet sky130_fd_pr__pfet_01v8_lvt
    set nlvt sky130_fd_pr__nfet_01v8_lvt
    set nfet sky130_fd_pr__nfet_01v8
    set nvt sky130_fd_pr__nfet_03v3_nvt

    set x0 41.0
    set gap 2.6
    set y 6.0

    # compensation capacitors
    set caps {}
    for {set k 0} {$k < $comp_count} {incr k} {
        lappend caps [list high vss $comp_size]
    }
    set r [mimrow $x0 $y $caps {high vss} $mim_strip]
    set xmax [lindex $r 0]
    set y [expr {[lindex $r 1] + $gap}]

    # bias resistors: those with a body on vdd to the west, the NMOS gate filters to the east
    # The level lines of the nets that follow vdd sit next to the rings, vss between the groups.
    # Legs are {length count}. Magic extracts a snake about 4 um shorter than its legs (the end
    # contacts) and 0.12 um longer for each bend, so XRpb's 46 um is two legs of 25 um.
    set chains {
        {tcdiode tcasc vdd 0p35 50 20}
        {pbx pcasc vdd 0p35 25 2}
        {vdd tcs vdd 0p35 12 1}
        {vdd psrc vdd 1p41 6.7 1}
        {vdd ts1 vdd 1p41 6.7 5}
        {vdd ts2 vdd 1p41 6.7 5}
        {ibias nbias vss 0p35 50 40}
        {ncdiode ncasc vss 0p35 50 20}
    }
    set r [resrow $x0 $y $chains {tcdiode tcasc pbx pcasc tcs psrc ts1 ts2 vdd vss ibias nbias ncdiode ncasc}]
    set xmax [expr {max($xmax, [lindex $r 0])}]
    set y [expr {[lindex $r 1] + $gap}]

    # NMOS gate filter capacitors to vss
    set units [list \
        [list $nfet $nbcap_w $cap_l $nbcap_nf nbias t vss s vss] \
        [list $nfet $nccap_w $cap_l $nccap_nf ncasc t vss s vss]]
    set r [mosrow $x0 $y n vss $units {{vss -1.5 1.5}} {nbias ncasc} {}]
    set xmax [expr {max($xmax, [lindex $r 0])}]
    set y [expr {[lindex $r 1] + $gap}]

    # PMOS cascode gate filter capacitors to vdd
    set units [list \
        [list $pfet $pccap_w $cap_l $pccap_nf pcasc t vdd s vdd] \
        [list $pfet $tccap_w $cap_l $tccap_nf tcasc t vdd s vdd]]
    set r [mosrow $x0 $y p vdd $units {{vdd -1.5 1.5}} {pcasc tcasc} {}]
    set xmax [expr {max($xmax, [lindex $r 0])}]
    set y [expr {[lindex $r 1] + $gap}]

    # boost loads, their diode and the follower source, all on bbias
    set units {}
    foreach side {out ref ref out} {
        for {set k 0} {$k < $bsrc_units / 2} {incr k} {
            lappend units [list $pfet $bsrc_w $bsrc_l 2 bbias t gate_$side s vdd]
        }
    }
    lappend units [list $pfet $bdiode_w $bdiode_l $bdiode_nf bbias t bbias b vdd]
    lappend units [list $pfet $fsrc_w $fsrc_l $fsrc_nf bbias t fbias b vdd]
    # the two boost outputs side by side in the middle, each with one vdd stripe beyond it
    set stripes {{vdd -3.4 -2.6} {gate_out -1.6 -0.8} {gate_ref 0.8 1.6} {vdd 2.6 3.4}}
    set r [mosrow $x0 $y p vdd $units $stripes {bbias} {bbias fbias}]
    set xmax [expr {max($xmax, [lindex $r 0])}]
    set y [expr {[lindex $r 1] + $gap}]

    # tail replica, cascode bias diodes and the tail cascode's diode
    # tcs is narrowest, so its stripe sits on the centre line and the others clear it.
    set units [list \
        [list $pfet $pdiode_w $pdiode_l $pdiode_nf pbias t pbias b psrc] \
        [list $pfet $pbdiode_w $pbdiode_l $pbdiode_nf pbx t pbx b vdd] \
        [list $pfet $cnsrc_w $cnsrc_l $cnsrc_nf pbx t ncdiode b vdd] \
        [list $pfet $tcsrc_w $tcsrc_l $tcsrc_nf tcdiode t tcdiode b tcs]]
    set stripes {{psrc -5.0 -1.2} {tcs -0.3 0.3} {vdd 0.8 2.6}}
    set r [mosrow $x0 $y p vdd $units $stripes {pbias pbx tcdiode} {pbias pbx ncdiode tcdiode}]
    set xmax [expr {max($xmax, [lindex $r 0])}]
    set y [expr {[lindex $r 1] + $gap}]

    # cascoded mirror load, the cascodes at the channel end
    # high runs only over the cascodes, at the edge of their wider diffusion and between two vss
    # shields, because every other net of this row follows vdd: 24 fF from high to mirror and
    # 12 fF to load_ref beside it had cost 1.5 dB of rejection. The cascodes' drains take the
    # middle column of each unit, so that no drain of one side stands beside one of the other.
    set units {}
    for {set k 0} {$k < $cp_units / 2} {incr k} {
        foreach side {out ref ref out} {
            set drain [expr {$side eq "out" ? "high" : "mirror"}]
            lappend units [list $pfet $cp_w $cp_l 2 pcasc b load_$side s $drain]
        }
    }
    for {set k 0} {$k < $load_units / 2} {incr k} {
        foreach side {out ref ref out} {
            lappend units [list $pfet $load_w $load_l 2 mirror t load_$side s vdd]
        }
    }
    set stripes {{high -6.6 -5.8} {vdd -4.0 -2.8} {load_out -2.3 -1.1} {load_ref -0.6 0.6} {mirror 1.1 2.3}}
    set shields {{vss -7.35 -7.0} {vss -5.4 -5.05}}
    set r [mosrow $x0 $y p vdd $units $stripes {mirror} {pcasc} {} 0.6 $shields]
    set xmax [expr {max($xmax, [lindex $r 0])}]
    set y [expr {[lindex $r 1] + $gap}]
    set yout [expr {$y - $gap / 2.0}]

    # native follower and its cascode
    set units {}
    lappend units [list $nvt $fcasc_w $fcasc_l $fcasc_nf ncasc t vdd s fdrain]
    lappend units [list $nvt $follow_w $follow_l $follow_nf high t fdrain s out]
    set stripes {{fdrain -0.65 -0.1} {out 0.1 0.65} {vdd 2.0 4.5}}
    set r [mosrow $x0 $y none vss $units $stripes {ncasc high} {vss} {} 1.5]
    set xmax [expr {max($xmax, [lindex $r 0])}]
    set y [expr {[lindex $r 1] + $gap}]

    # NMOS references, bias sinks and the follower sink
    set units {}
    lappend units [list $nlvt $ref_w $ref_l $ref_nf ibias b ibias t vss]
    lappend units [list $nlvt $refp_w $refp_l $refp_nf nbias b refc s vss]
    lappend units [list $nfet $refc_w $refc_l $refc_nf ncasc b pbias t refc]
    lappend units [list $nlvt $pbsink_w $pbsink_l $pbsink_nf nbias b pcasc t vss]
    lappend units [list $nlvt $tcsink_w $tcsink_l $tcsink_nf nbias b tcdiode t vss]
    lappend units [list $nlvt $bsink_w $bsink_l $bsink_nf nbias b bsc s vss]
    lappend units [list $nfet $bsinkc_w $bsinkc_l $bsinkc_nf ncasc b bbias t bsc]
    lappend units [list $nfet $cndiode_w $cndiode_l $cndiode_nf ncdiode b ncdiode t vss]
    lappend units [list $nfet $fdiode_w $fdiode_l $fdiode_nf fbias b fbias t vss]
    lappend units [list $nfet $fsink_w $fsink_l $fsink_nf fbias b out t vss]
    set r [mosrow $x0 $y n vss $units {{bsc -2.5 -1.5} {vss -0.3 0.3} {refc 1.5 2.5}} \
        {ibias pbias pcasc tcdiode bbias ncdiode fbias out} {ibias nbias ncasc ncdiode fbias}]
    set xmax [expr {max($xmax, [lindex $r 0])}]
    set y [expr {[lindex $r 1] + $gap}]

    # regulated cascodes, their boosts and the boost gate capacitors
    # The cascodes' drains take the middle column of each unit, as in the mirror load.
    set units {}
    for {set k 0} {$k < $cn_units / 2} {incr k} {
        lappend units [list $nfet $cn_w $cn_l 2 gate_out b fold_out s high]
        lappend units [list $nfet $cn_w $cn_l 2 gate_ref t fold_ref s mirror]
        lappend units [list $nfet $cn_w $cn_l 2 gate_ref t fold_ref s mirror]
        lappend units [list $nfet $cn_w $cn_l 2 gate_out b fold_out s high]
    }
    for {set k 0} {$k < $boost_units / 2} {incr k} {
        lappend units [list $nlvt $boost_w $boost_l 2 fold_out b gate_out s vss]
        lappend units [list $nlvt $boost_w $boost_l 2 fold_ref t gate_ref s vss]
        lappend units [list $nlvt $boost_w $boost_l 2 fold_ref t gate_ref s vss]
        lappend units [list $nlvt $boost_w $boost_l 2 fold_out b gate_out s vss]
    }
    lappend units [list $nfet $bcap_w $bcap_l $bcap_nf gate_out b vss s vss]
    lappend units [list $nfet $bcap_w $bcap_l $bcap_nf gate_ref t vss s vss]
    set stripes {{high -4.35 -3.45} {fold_out -3.05 -2.15} {gate_out -1.75 -0.85} {vss -0.45 0.45}
                 {gate_ref 0.85 1.75} {fold_ref 2.15 3.05} {mirror 3.45 4.35}}
    set r [mosrow $x0 $y n vss $units $stripes {gate_ref fold_ref} {gate_out fold_out}]
    set xmax [expr {max($xmax, [lindex $r 0])}]
    set y [expr {[lindex $r 1] + $gap}]

    # fold sinks
    set units {}
    for {set k 0} {$k < $sink_units / 2} {incr k} {
        foreach side {out ref ref out} {
            lappend units [list $nlvt $sink_w $sink_l 2 nbias b fold_$side s vss]
        }
    }
    set h [expr {$sink_w / 2.0}]
    set stripes [list [list fold_out [expr {0.5 - $h}] [expr {3.5 - $h}]] {vss -1.5 1.5} \
        [list fold_ref [expr {$h - 3.5}] [expr {$h - 0.5}]]]
    set r [mosrow $x0 $y n vss $units $stripes {} {nbias}]
    set xmax [expr {max($xmax, [lindex $r 0])}]
    set y [expr {[lindex $r 1] + $gap}]

    # input pair, one row with a dummy at each end, n-well on the tail
    set units [list [list $pfet $pair_w $pair_l 2 tail t tail s tail]]
    for {set k 0} {$k < $pair_units / 2} {incr k} {
        lappend units [list $pfet $pair_w $pair_l 2 in b fold_out s tail]
        lappend units [list $pfet $pair_w $pair_l 2 vref_csa t fold_ref s tail]
        lappend units [list $pfet $pair_w $pair_l 2 vref_csa t fold_ref s tail]
        lappend units [list $pfet $pair_w $pair_l 2 in b fold_out s tail]
    }
    lappend units [list $pfet $pair_w $pair_l 2 tail t tail s tail]
    set h [expr {$pair_w / 2.0}]
    set stripes [list [list fold_out [expr {0.5 - $h}] [expr {3.5 - $h}]] {tail -1.5 1.5} \
        [list fold_ref [expr {$h - 3.5}] [expr {$h - 0.5}]]]
    set r [mosrow $x0 $y p tail $units $stripes {vref_csa tail} {in} {in}]
    set xmax [expr {max($xmax, [lindex $r 0])}]
    set y [expr {[lindex $r 1] + $gap + 0.4}]

    # tail cascode, its gate rail at the bottom and away from pbias
    set units [list [list $pfet $tcasc_w $tcasc_l $tcasc_nf tcasc b tail s tail_top]]
    set h [expr {$tcasc_w / 2.0}]
    set stripes [list [list tail [expr {0.5 - $h}] [expr {3.5 - $h}]] {tail_top -1.5 1.5}]
    set r [mosrow $x0 $y p vdd $units $stripes {} {tcasc}]
    set xmax [expr {max($xmax, [lindex $r 0])}]
    set y [expr {[lindex $r 1] + $gap}]

    # tail in two halves, each on its own degeneration
    set units [list \
        [list $pfet $tail_w $tail_l $tail_nf pbias t tail_top s ts1] \
        [list $pfet $tail_w $tail_l $tail_nf pbias t tail_top s ts2]]
    set h [expr {$tail_w / 2.0}]
    set stripes [list [list tail_top [expr {0.5 - $h}] [expr {3.5 - $h}]] {ts1 -1.5 1.5} \
        [list ts2 [expr {$h - 3.5}] [expr {$h - 0.5}]]]
    set r [mosrow $x0 $y p vdd $units $stripes {pbias} {}]
    set xmax [expr {max($xmax, [lindex $r 0])}]
    set ytop [lindex $r 1]

    # outline
    set xeast [snap [expr {$xmax + 3.0}]]
    set height [snap [expr {$ytop + 3.0 + 4.0}]]
    rect m3 0 0 $xeast 4.0
    rect m3 0 [expr {$height - 4.0}] $xeast $height

    # nets carried by the channel
    set count [dict create]
    foreach ln $lines {
        dict incr count [lindex $ln 0]
    }
    # The nets that follow vdd come next to vdd and run over an n-well; those referred to vss
    # come after vss, over the substrate.
    set shielded {pbias psrc ts1 ts2 tcs tcdiode tcasc pbx pcasc bbias}
    # A vss shield (|) stands between the high-impedance nets and beside each side's own nets,
    # because 0.4 um from its neighbour a track couples some 0.1 fF/um to it.
    set order [list vdd {*}$shielded vss nbias ncasc ncdiode ibias vref_csa | high out | gate_out | \
        gate_ref | fold_out | fold_ref | tail |]
    foreach ln $lines {
        lassign $ln net y1 y2 xw xe dir
        if {$dir eq "w" && [dict get $count $net] > 1 && [lsearch -exact $order $net] < 0} {
            lappend order $net
        }
    }
    set tracks [lsearch -all -inline -not -exact $order |]
    set pitch 1.0
    set tx0 2.0
    set ymin [dict create]
    set ymax [dict create]
    set xtrack [dict create]
    set shields {}
    set k 0
    foreach net $order {
        if {$net eq "|"} {
            lappend shields [list [expr {$tx0 + $k * $pitch}] [lindex $order [expr {$k - 1}]] \
                [lindex $order [expr {$k + 1}]]]
        } else {
            dict set xtrack $net [expr {$tx0 + $k * $pitch}]
        }
        incr k
    }
    if {$tx0 + $k * $pitch > $x0 - 1.0} {
        error "channel needs [expr {$tx0 + $k * $pitch}] um"
    }
    puts "olecs_csa channel tracks, west to east: $order"

    # lines into the channel or out to the east edge
    foreach ln $lines {
        lassign $ln net y1 y2 xw xe dir
        if {$dir eq "e"} {
            rect m2 $xw $y1 $xeast $y2
            set inline [list $y1 $y2]
            continue
        }
        if {[lsearch -exact $tracks $net] < 0} {
            rect m2 $xw $y1 $xe $y2
            continue
        }
        set tx [dict get $xtrack $net]
        rect m2 [expr {$tx - 0.3}] $y1 $xe $y2
        set vy [expr {($y2 - $y1) > 0.5 ? 0.06 : ($y2 - $y1 - 0.28) / 2.0}]
        rect via2 [expr {$tx - 0.2}] [expr {$y1 + $vy}] [expr {$tx + 0.2}] [expr {$y2 - $vy}]
        if {![dict exists $ymin $net] || $y1 < [dict get $ymin $net]} {dict set ymin $net $y1}
        if {![dict exists $ymax $net] || $y2 > [dict get $ymax $net]} {dict set ymax $net $y2}
    }

    # out leaves the channel between the load and the follower rows
    set tx [dict get $xtrack out]
    rect m2 [expr {$tx - 0.3}] [expr {$yout - 0.3}] $xeast [expr {$yout + 0.3}]
    rect via2 [expr {$tx - 0.2}] [expr {$yout - 0.2}] [expr {$tx + 0.2}] [expr {$yout + 0.2}]
    if {$yout < [dict get $ymin out]} {dict set ymin out $yout}
    if {$yout > [dict get $ymax out]} {dict set ymax out $yout}

    # channel tracks
    foreach net $tracks {
        set tx [dict get $xtrack $net]
        set t1 [expr {[dict get $ymin $net] - 0.3}]
        set t2 [expr {[dict get $ymax $net] + 0.3}]
        switch $net {
            vss {set t1 0}
            vdd {set t2 $height}
            ibias - vref_csa {set t1 4.6}
        }
        rect m3 [expr {$tx - 0.3}] $t1 [expr {$tx + 0.3}] $t2
    }

    # vss shields from the vss rail up past their neighbours
    foreach sh $shields {
        lassign $sh tx west east
        set t2 [tcl::mathfunc::max {*}[lmap net [list $west $east] {
            expr {[dict exists $ymax $net] ? [dict get $ymax $net] : 0}}]]
        rect m3 [expr {$tx - 0.3}] 0 [expr {$tx + 0.3}] [expr {$t2 + 0.3}]
    }

    # internal nets named on their tracks, so that the extracted netlist keeps the schematic's names
    foreach net $tracks {
        if {[lsearch -exact {vdd vss ibias vref_csa out in} $net] >= 0} continue
        set tx [dict get $xtrack $net]
        set ty [expr {([dict get $ymin $net] + [dict get $ymax $net]) / 2.0}]
        box values {*}[lmap v [list [expr {$tx - 0.2}] [expr {$ty - 0.2}] [expr {$tx + 0.2}] [expr {$ty + 0.2}]] \
            {expr {round([snap $v] / $scale)}}]
        label $net c metal3
    }

    # n-well under the tracks of the nets that follow vdd, tied to vdd where vdd lines cross
    set xs [lmap net $shielded {dict get $xtrack $net}]
    set wx1 [expr {[tcl::mathfunc::min {*}$xs] - 0.4}]
    set wx2 [expr {[tcl::mathfunc::max {*}$xs] + 0.4}]
    set wy1 [expr {[tcl::mathfunc::min {*}[lmap net $shielded {dict get $ymin $net}]] - 0.3}]
    set wy2 [expr {[tcl::mathfunc::max {*}[lmap net $shielded {dict get $ymax $net}]] + 0.3}]
    rect nwell $wx1 $wy1 $wx2 $wy2
    foreach ln $lines {
        lassign $ln net y1 y2
        if {$net eq "vdd" && $y2 - $y1 >= 1.0 && $y1 > $wy1 + 1.0 && $y2 < $wy2 - 1.0} {
            welltap [expr {($wx1 + $wx2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
        }
    }

    # and under their lines from the channel into the PMOS rows, whose well it joins
    foreach ln $lines {
        lassign $ln net y1 y2 xw xe dir kind
        if {$kind eq "p" && [lsearch -exact $shielded $net] >= 0} {
            rect nwell [expr {$wx2 - 0.1}] [expr {$y1 - 0.6}] [expr {$x0 + 0.1}] [expr {$y2 + 0.6}]
        }
    }

    # bias inputs leave through the south edge under the vss rail
    foreach net {vref_csa ibias} {
        set tx [dict get $xtrack $net]
        rect via2 [expr {$tx - 0.2}] 4.7 [expr {$tx + 0.2}] 5.1
        rect m2 [expr {$tx - 0.3}] 0 [expr {$tx + 0.3}] 5.2
    }

    # ports
    set ports [list \
        vdd m3 [list [expr {$xeast - 2.0}] [expr {$height - 4.0}] $xeast $height] \
        vss m3 [list [expr {$xeast - 2.0}] 0 $xeast 4.0] \
        in m2 [list [expr {$xeast - 1.0}] [lindex $inline 0] $xeast [lindex $inline 1]] \
        out m2 [list [expr {$xeast - 1.0}] [expr {$yout - 0.3}] $xeast [expr {$yout + 0.3}]] \
        vref_csa m2 [list [expr {[dict get $xtrack vref_csa] - 0.3}] 0 [expr {[dict get $xtrack vref_csa] + 0.3}] 1.0] \
        ibias m2 [list [expr {[dict get $xtrack ibias] - 0.3}] 0 [expr {[dict get $xtrack ibias] + 0.3}] 1.0]]
    set index 1
    foreach {name layer r} $ports {
        lassign $r x1 y1 x2 y2
        box values {*}[lmap v [list $x1 $y1 $x2 $y2] {expr {round([snap $v] / $scale)}}]
        label $name c $layer
        port make $index
        incr index
    }
    select clear
}

# build the cell, then hand the caller back its own cell
set olecs_csa::caller [cellname list self]
set olecs_csa::snapping [snap]
snap internal
load olecs_csa
olecs_csa::build
snap $olecs_csa::snapping
if {$olecs_csa::caller ne "" && $olecs_csa::caller ne "(UNNAMED)" && $olecs_csa::caller ne "olecs_csa"} {
    load $olecs_csa::caller
}
