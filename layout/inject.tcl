# OLECS charge injection (olecs_inject) from the kit's device generators

source [file join [file dirname [info script]] paint.tcl]

namespace eval olecs_inject {
    namespace import ::olecs_paint::*

    # strobe buffer
    variable inverter_n_w 0.42
    variable inverter_p_w 0.84
    variable inverter_l 0.15

    # bottom plate switches
    variable switch_w 1
    variable switch_l 0.15

    # injection capacitor, square, with its top plate contact a narrow strip on the in side
    # Magic counts the met4 over a MIM against the bottom plate as well, so a full
    # contact would add about 3 fF to Cinj in the extraction.
    variable cinj_size 5
    variable cinj_contact 7

    variable column_pitch 3.0
    variable devices [dict create]
}

# Devices from the kit's generators, placed by their own origin

proc olecs_inject::device {name generator kind x y parameters {orient {}}} {
    variable devices
    box 0 0 0 0
    magic::gencell sky130::$generator ${name}_new {*}$parameters
    set definition [instance list celldef ${name}_new]
    select cell ${name}_new
    delete
    place $definition $name $x $y $orient
    dict set devices $name [dict merge [dict create kind $kind x $x y $y orient $orient] $parameters]
}

proc olecs_inject::parameter {name key} {
    variable devices
    return [dict get $devices $name $key]
}

# MOS geometry for nf 1, topc 1, botc 0, guard 1, relative to the placed origin.
# The generator lowers the channel so that the gate contact sits on top; a
# device placed with orient v has its gate contact underneath instead.

proc olecs_inject::offsets {name} {
    if {[parameter $name kind] eq "p"} {return {0.18 0.235 0.655}}
    return {0.155 0.19 0.63}
}

proc olecs_inject::side {name} {
    return [expr {[parameter $name orient] eq "v" ? -1 : 1}]
}

proc olecs_inject::pad_x {name k} {
    set offset [expr {[parameter $name l] / 2.0 + 0.145}]
    return [expr {[parameter $name x] + ($k == 0 ? -$offset : $offset)}]
}

# y of the channel end next to the gate contact, and of the far end
proc olecs_inject::pad_near {name} {
    lassign [offsets $name] shift
    return [expr {[parameter $name y] + [side $name] * ([parameter $name w] / 2.0 - $shift)}]
}

proc olecs_inject::pad_far {name} {
    lassign [offsets $name] shift
    return [expr {[parameter $name y] - [side $name] * ([parameter $name w] / 2.0 + $shift)}]
}

proc olecs_inject::pad_middle {name} {
    return [expr {([pad_near $name] + [pad_far $name]) / 2.0}]
}

proc olecs_inject::gate_y {name} {
    lassign [offsets $name] shift gate
    return [expr {[pad_near $name] + [side $name] * ($gate + 0.085)}]
}

proc olecs_inject::ring_half_y {name} {
    lassign [offsets $name] shift gate ring
    return [expr {[parameter $name w] / 2.0 + $ring}]
}

proc olecs_inject::ring_half_x {name} {
    return [expr {[parameter $name l] / 2.0 + 0.715}]
}

# met1 contact on a stretch of a horizontal guard ring strip (li)
proc olecs_inject::ring_tap_h {y x1 x2} {
    rect viali $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect metal1 [expr {$x1 - 0.06}] [expr {$y - 0.115}] [expr {$x2 + 0.06}] [expr {$y + 0.115}]
}

# li from the west source/drain strip to the ring, so that the well or the
# substrate tap sits on that terminal
proc olecs_inject::tie_west_to_ring {name} {
    set y1 [expr {min([pad_near $name], [pad_far $name]) + 0.06}]
    set y2 [expr {max([pad_near $name], [pad_far $name]) - 0.06}]
    rect locali [expr {[parameter $name x] - [ring_half_x $name] - 0.085}] $y1 [pad_x $name 0] $y2
}

# met1 stub from the far end of a source/drain strip to a rail at y
proc olecs_inject::pad_to_rail {name k y} {
    set far [pad_far $name]
    vwire metal1 [pad_x $name $k] $y [expr {$far + [side $name] * 0.2}] 0.23
}

# source/drain strip to a vertical met3 line at x_line, through via1, a met2 jog and via2
proc olecs_inject::pad_to_line {name k y x_line} {
    set x [pad_x $name $k]
    via1 $x $y
    hwire metal2 $y $x $x_line 0.32
    via2 $x_line $y
}

proc olecs_inject::build {} {
    variable inverter_n_w
    variable inverter_p_w
    variable inverter_l
    variable switch_w
    variable switch_l
    variable cinj_size
    variable cinj_contact
    variable column_pitch
    variable devices
    set devices [dict create]

    cellname create olecs_inject
    load olecs_inject
    box 0 0 0 0

    # columns: buffer inverters, then the vinj_hi and vinj_lo switches
    set inverter1_x 2.0
    set inverter2_x [expr {$inverter1_x + $column_pitch}]
    set high_x [expr {$inverter2_x + $column_pitch}]
    set low_x [expr {$high_x + $column_pitch}]
    set plate_x [expr {($high_x + $low_x) / 2.0}]

    # Cinj on the south edge, turned so that its bottom plate contact faces north
    set half [expr {$cinj_size / 2.0}]
    set cinj_y [expr {0.3 + $half + 0.93}]
    device XCinj sky130_fd_pr__cap_mim_m3_1 c $plate_x $cinj_y \
        [list w $cinj_size l $cinj_size ccov +$cinj_contact] 270
    set plate_top [expr {$cinj_y + $half + 0.93}]
    set strip_top [expr {$cinj_y - 0.73 - $half + 0.2 + ($cinj_size - 0.4) * $cinj_contact / 100.0 + 0.005}]
    set strip_half [expr {$half - 0.195}]

    # vss shield between Cinj and the switches, and the NMOS rail
    set shield_bottom [expr {$plate_top + 0.45}]
    set rail_y [expr {$shield_bottom + 1.3}]
    set nmos_ring_bottom [expr {$rail_y + 0.8}]

    # NMOS row, gates on top
    set nmos_y [expr {$nmos_ring_bottom + $switch_w / 2.0 + 0.63}]
    device XMinv1n sky130_fd_pr__nfet_01v8 n $inverter1_x $nmos_y \
        [list w $inverter_n_w l $inverter_l nf 1 guard 1 topc 1 botc 0]
    device XMinv2n sky130_fd_pr__nfet_01v8 n $inverter2_x $nmos_y \
        [list w $inverter_n_w l $inverter_l nf 1 guard 1 topc 1 botc 0]
    device XMhin sky130_fd_pr__nfet_01v8 n $high_x $nmos_y \
        [list w $switch_w l $switch_l nf 1 guard 1 topc 1 botc 0]
    device XMlon sky130_fd_pr__nfet_01v8 n $low_x $nmos_y \
        [list w $switch_w l $switch_l nf 1 guard 1 topc 1 botc 0]

    # gate buses between the rows
    set select_bus [expr {$nmos_y + $switch_w / 2.0 + 0.63 + 0.75}]
    set strobe_b_bus [expr {$select_bus + 1.0}]

    # PMOS row, turned over so that its gates face the NMOS gates
    set pmos_ring_bottom [expr {$strobe_b_bus + 0.8}]
    set pmos_y [expr {$pmos_ring_bottom + $switch_w / 2.0 + 0.655}]
    device XMinv1p sky130_fd_pr__pfet_01v8 p $inverter1_x $pmos_y \
        [list w $inverter_p_w l $inverter_l nf 1 guard 1 topc 1 botc 0] v
    device XMinv2p sky130_fd_pr__pfet_01v8 p $inverter2_x $pmos_y \
        [list w $inverter_p_w l $inverter_l nf 1 guard 1 topc 1 botc 0] v
    device XMhip sky130_fd_pr__pfet_01v8 p $high_x $pmos_y \
        [list w $switch_w l $switch_l nf 1 guard 1 topc 1 botc 0] v
    device XMlop sky130_fd_pr__pfet_01v8 p $low_x $pmos_y \
        [list w $switch_w l $switch_l nf 1 guard 1 topc 1 botc 0] v
    set pmos_ring_top [expr {$pmos_y + $switch_w / 2.0 + 0.655}]
    rect nwell [expr {$inverter1_x - [ring_half_x XMinv1p] - 0.265}] [expr {$pmos_ring_bottom - 0.265}] \
        [expr {$low_x + [ring_half_x XMlop] + 0.265}] [expr {$pmos_ring_top + 0.265}]

    # outline
    set vdd_rail [expr {$pmos_ring_top + 0.9}]
    set height [snap [expr {$vdd_rail + 0.4}]]
    set width [snap [expr {max($low_x + 2.0, $plate_x + $half + 0.5)}]]

    # rails
    rect metal1 0 [expr {$rail_y - 0.4}] $width [expr {$rail_y + 0.4}]
    rect metal1 0 [expr {$vdd_rail - 0.4}] $width $height

    # shield: met4 band on vss over the plate line, stitched to the rail at the west end
    rect metal4 0 $shield_bottom $width [expr {$rail_y + 0.4}]
    via1 0.6 $rail_y
    via2 0.6 $rail_y
    via3 0.6 $rail_y

    # in: Cinj top plate down to the south edge
    label_port in metal4 [expr {$plate_x - $strip_half}] 0 [expr {$plate_x + $strip_half}] $strip_top

    # vss guard beside the in strip, up both sides of Cinj to the shield
    # Magic books the fringe of a lone met4 edge over a MIM against the bottom plate, so the
    # strip's inner edge gets a neighbour at the wide-metal spacing.
    set guard_half [expr {$half + 0.75}]
    rect metal4 [expr {$plate_x - $guard_half}] [expr {$strip_top + 0.4}] \
        [expr {$plate_x + $guard_half}] [expr {$strip_top + 0.7}]
    foreach side {-1 1} {
        set x [expr {$plate_x + $side * ($half + 0.6)}]
        vwire metal4 $x [expr {$strip_top + 0.55}] $shield_bottom 0.3
    }

    # rings: inverters through their sources, switches tapped to the rails
    foreach name {XMinv1n XMinv2n XMinv1p XMinv2p} {
        tie_west_to_ring $name
    }
    foreach name {XMhin XMlon} {
        set x [parameter $name x]
        set ring_y [expr {[parameter $name y] - [ring_half_y $name]}]
        ring_tap_h $ring_y [expr {$x - 0.3}] [expr {$x + 0.3}]
        vwire metal1 $x $rail_y $ring_y 0.3
    }
    foreach name {XMhip XMlop} {
        set x [parameter $name x]
        set ring_y [expr {[parameter $name y] + [ring_half_y $name]}]
        ring_tap_h $ring_y [expr {$x - 0.3}] [expr {$x + 0.3}]
        vwire metal1 $x $ring_y $vdd_rail 0.3
    }

    # inverter sources to the rails
    foreach name {XMinv1n XMinv2n} {pad_to_rail $name 0 $rail_y}
    foreach name {XMinv1p XMinv2p} {pad_to_rail $name 0 $vdd_rail}

    # inverter outputs: strobe_b and select on met3, dropped onto their buses
    set strobe_b_x [expr {$inverter1_x + 0.9}]
    set select_x [expr {$inverter2_x + 0.9}]
    foreach {n p x bus} [list XMinv1n XMinv1p $strobe_b_x $strobe_b_bus XMinv2n XMinv2p $select_x $select_bus] {
        pad_to_line $n 1 [pad_middle $n] $x
        pad_to_line $p 1 [pad_middle $p] $x
        vwire metal3 $x [pad_middle $n] [pad_middle $p] 0.3
        via2 $x $bus
    }

    # switches: vinj_hi and vinj_lo lines to the north edge, plate line down to Cinj
    set high_line [expr {$high_x - 0.9}]
    set low_line [expr {$low_x + 0.9}]
    foreach name {XMhin XMlon} {
        set lower [expr {[pad_middle $name] - 0.27}]
        set upper [expr {[pad_middle $name] + 0.27}]
        if {$name eq "XMhin"} {
            pad_to_line $name 0 $lower $high_line
            pad_to_line $name 1 $upper $plate_x
        } else {
            pad_to_line $name 0 $lower $plate_x
            pad_to_line $name 1 $upper $low_line
        }
    }
    foreach name {XMhip XMlop} {
        set lower [expr {[pad_middle $name] - 0.27}]
        set upper [expr {[pad_middle $name] + 0.27}]
        if {$name eq "XMhip"} {
            pad_to_line $name 0 $upper $high_line
            pad_to_line $name 1 $lower $plate_x
        } else {
            pad_to_line $name 0 $lower $plate_x
            pad_to_line $name 1 $upper $low_line
        }
    }
    vwire metal3 $plate_x [expr {$plate_top - 0.3}] [expr {[pad_middle XMhip] + 0.27}] 0.5
    vwire metal3 $high_line [expr {[pad_middle XMhin] - 0.27}] [expr {$height - 0.15}] 0.3
    vwire metal3 $low_line [expr {[pad_middle XMlon] + 0.27}] [expr {$height - 0.15}] 0.3
    label_port vinj_hi metal3 [expr {$high_line - 0.15}] [expr {$height - 0.5}] [expr {$high_line + 0.15}] $height
    label_port vinj_lo metal3 [expr {$low_line - 0.15}] [expr {$height - 0.5}] [expr {$low_line + 0.15}] $height

    # gates: inverter pairs joined, switches to their buses
    foreach {n p} {XMinv1n XMinv1p XMinv2n XMinv2p} {
        vwire metal1 [parameter $n x] [gate_y $n] [gate_y $p] 0.23
    }
    via1 $inverter2_x $strobe_b_bus
    hwire metal2 $strobe_b_bus $strobe_b_x [expr {$low_x - 0.25}] 0.4
    hwire metal2 $select_bus $select_x [expr {$low_x + 0.25}] 0.4
    vwire metal1 $high_x [gate_y XMhin] $select_bus 0.23
    via1 $high_x $select_bus
    vwire metal1 $high_x [gate_y XMhip] $strobe_b_bus 0.23
    via1 $high_x $strobe_b_bus
    foreach {name x bus} [list XMlon [expr {$low_x - 0.25}] $strobe_b_bus XMlop [expr {$low_x + 0.25}] $select_bus] {
        set y [gate_y $name]
        rect metal1 [expr {min($x, $low_x) - 0.115}] [expr {$y - 0.115}] [expr {max($x, $low_x) + 0.115}] [expr {$y + 0.115}]
        vwire metal1 $x $y $bus 0.23
        via1 $x $bus
    }

    # strobe from the north edge to the first inverter's gates
    set strobe_x [expr {$inverter1_x - 0.9}]
    set strobe_y [expr {($select_bus + $strobe_b_bus) / 2.0}]
    vwire metal3 $strobe_x $strobe_y [expr {$height - 0.15}] 0.3
    via2 $strobe_x $strobe_y
    via1 $strobe_x $strobe_y
    hwire metal1 $strobe_y $strobe_x $inverter1_x 0.23
    label_port strobe metal3 [expr {$strobe_x - 0.15}] [expr {$height - 0.5}] [expr {$strobe_x + 0.15}] $height

    # supply ports
    label_port vss metal1 0 [expr {$rail_y - 0.4}] 0.5 [expr {$rail_y + 0.4}]
    label_port vdd metal1 [expr {$width - 0.5}] [expr {$vdd_rail - 0.4}] $width $height

    select clear
    box 0 0 0 0
}

set olecs_inject::caller [cellname list self]
olecs_inject::build
if {$olecs_inject::caller ne "" && $olecs_inject::caller ne "(UNNAMED)" && $olecs_inject::caller ne "olecs_inject"} {
    load $olecs_inject::caller
}
