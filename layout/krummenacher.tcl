# OLECS Krummenacher reset network (olecs_krummenacher) from the kit's device generators

source [file join [file dirname [info script]] paint.tcl]

namespace eval olecs_krummenacher {
    namespace import ::olecs_paint::*

    # pair: one row, common centroid, a1 is the finger with its drain on in
    variable pair_order {a2 b1 b2 a1 a3 b3 b4 a4 a5 b5}
    variable pair_w 2
    variable pair_l 8

    # tail and its gate filter
    variable tail_w 1
    variable tail_l 20
    variable stack_w 20
    variable stack_l 1
    variable filter_w 0.42
    variable filter_l 20
    variable cfilter_size 30
    variable cfilter_count 3
    variable cfilter_pitch 31.6
    variable cfilter_shield 3.0
    variable cfilter_contact 2

    # bias reference
    variable ref_w 1
    variable ref_l 8

    # slow mirror and its degeneration, the eight 323 um segments drawn as one snake
    # Magic counts the snake's bends, so it extracts about 0.4% longer than the chain
    # in the netlist, inside the LVS tolerance.
    variable mirror_w 8
    variable mirror_l 4
    variable degeneration_length 323
    variable degeneration_segments 8
    variable degeneration_legs 63

    # Ck, each 90/20 drawn as two 45/20 devices, so that every p-diffusion stays
    # within the 15 um latch-up reach of the ring tap
    variable ck_w 45
    variable ck_l 20
    variable ck_parts 2

    variable devices [dict create]
}

# Devices from the kit's generators, placed by their own origin

proc olecs_krummenacher::device {name generator kind x y parameters {orient {}}} {
    variable devices
    box 0 0 0 0
    magic::gencell sky130::$generator ${name}_new {*}$parameters
    set definition [instance list celldef ${name}_new]
    select cell ${name}_new
    delete
    place $definition $name $x $y $orient
    dict set devices $name [dict merge [dict create kind $kind x $x y $y nf 1] $parameters]
}

proc olecs_krummenacher::parameter {name key} {
    variable devices
    return [dict get $devices $name $key]
}

# MOS geometry for topc 1, botc 0, guard 1, relative to the placed origin.
# The generator lowers the channel so that the gate contact sits on top.

proc olecs_krummenacher::offsets {name} {
    if {[parameter $name kind] eq "p"} {return {0.18 0.235 0.655}}
    return {0.155 0.19 0.63}
}

proc olecs_krummenacher::pitch {name} {
    return [expr {[parameter $name l] + 0.29}]
}

# x of source/drain strip k, counted from the west (0 .. nf)
proc olecs_krummenacher::pad_x {name k} {
    set nf [parameter $name nf]
    return [expr {[parameter $name x] + ($k - $nf / 2.0) * [pitch $name]}]
}

proc olecs_krummenacher::pad_bottom {name} {
    lassign [offsets $name] shift
    return [expr {[parameter $name y] - [parameter $name w] / 2.0 - $shift}]
}

proc olecs_krummenacher::pad_top {name} {
    lassign [offsets $name] shift
    return [expr {[parameter $name y] + [parameter $name w] / 2.0 - $shift}]
}

proc olecs_krummenacher::gate_y {name} {
    lassign [offsets $name] shift gate
    return [expr {[pad_top $name] + $gate + 0.085}]
}

proc olecs_krummenacher::gate_x {name j} {
    set nf [parameter $name nf]
    return [expr {[parameter $name x] + ($j - ($nf - 1) / 2.0) * [pitch $name]}]
}

proc olecs_krummenacher::gate_half {name} {
    set half [expr {[parameter $name l] / 2.0 - 0.02}]
    if {$half < 0.145} {set half 0.145}
    return $half
}

proc olecs_krummenacher::ring_x {name} {
    return [expr {[parameter $name nf] * [pitch $name] / 2.0 + 0.57}]
}

proc olecs_krummenacher::ring_y {name} {
    lassign [offsets $name] shift gate ring
    return [expr {[parameter $name w] / 2.0 + $ring}]
}

proc olecs_krummenacher::ring_top {name} {
    return [expr {[parameter $name y] + [ring_y $name]}]
}

proc olecs_krummenacher::ring_bottom {name} {
    return [expr {[parameter $name y] - [ring_y $name]}]
}

proc olecs_krummenacher::ring_west {name} {
    return [expr {[parameter $name x] - [ring_x $name]}]
}

proc olecs_krummenacher::ring_east {name} {
    return [expr {[parameter $name x] + [ring_x $name]}]
}

# met1 contact on a stretch of a guard ring (li), horizontal or vertical
proc olecs_krummenacher::ring_tap_h {y x1 x2} {
    rect viali $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect metal1 [expr {$x1 - 0.06}] [expr {$y - 0.115}] [expr {$x2 + 0.06}] [expr {$y + 0.115}]
}

proc olecs_krummenacher::ring_tap_v {x y1 y2} {
    rect viali [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    rect metal1 [expr {$x - 0.115}] [expr {$y1 - 0.06}] [expr {$x + 0.115}] [expr {$y2 + 0.06}]
}

# li from a source/drain strip to the ring strip beside it, so that the well or
# the substrate tap sits on that terminal
proc olecs_krummenacher::tie_to_ring {name k} {
    set x [pad_x $name $k]
    set y1 [expr {[pad_bottom $name] + 0.06}]
    set y2 [expr {[pad_top $name] - 0.06}]
    if {$k == 0} {
        rect locali [expr {[ring_west $name] - 0.085}] $y1 $x $y2
    } else {
        rect locali $x $y1 [expr {[ring_east $name] + 0.085}] $y2
    }
}

# met1 stub from a source/drain strip down (or up) to a met2 bus at y
proc olecs_krummenacher::pad_to_bus {name k y} {
    set x [pad_x $name $k]
    if {$y < [pad_bottom $name]} {
        vwire metal1 $x $y [expr {[pad_bottom $name] + 0.2}] 0.23
    } else {
        vwire metal1 $x [expr {[pad_top $name] - 0.2}] $y 0.23
    }
    via1 $x $y
}

# met1 strip that joins every gate finger of a device
proc olecs_krummenacher::gate_bar {name {x1 {}} {x2 {}}} {
    set nf [parameter $name nf]
    set half [gate_half $name]
    if {$x1 eq {}} {set x1 [expr {[gate_x $name 0] - $half}]}
    if {$x2 eq {}} {set x2 [expr {[gate_x $name [expr {$nf - 1}]] + $half}]}
    set y [gate_y $name]
    rect metal1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
}

# drain strip k joined to the gate above it (diode)
proc olecs_krummenacher::diode {name k} {
    set x [pad_x $name $k]
    set inner [expr {$k == 0 ? $x + 0.45 : $x - 0.45}]
    rect metal1 [expr {$x - 0.115}] [expr {[pad_top $name] - 0.3}] [expr {$x + 0.115}] [expr {[gate_y $name] + 0.115}]
    rect metal1 $x [expr {[gate_y $name] - 0.115}] $inner [expr {[gate_y $name] + 0.115}]
}

proc olecs_krummenacher::build {} {
    variable pair_order
    variable pair_w
    variable pair_l
    variable tail_w
    variable tail_l
    variable stack_w
    variable stack_l
    variable filter_w
    variable filter_l
    variable cfilter_size
    variable cfilter_count
    variable cfilter_pitch
    variable cfilter_shield
    variable cfilter_contact
    variable ref_w
    variable ref_l
    variable mirror_w
    variable mirror_l
    variable degeneration_length
    variable degeneration_segments
    variable degeneration_legs
    variable ck_w
    variable ck_l
    variable ck_parts
    variable devices
    set devices [dict create]

    cellname create olecs_krummenacher
    load olecs_krummenacher
    box 0 0 0 0

    # degeneration snakes, Rd with its top end on the east leg and Rm mirrored
    set legs $degeneration_legs
    set leg_l [snap [expr {$degeneration_segments * $degeneration_length / double($legs)}]]
    set snake_x [expr {($legs - 1) * 0.83 / 2.0 + 0.74}]
    set snake_y [expr {$leg_l / 2.0 + 0.565}]
    set snake_base [expr {2.5 + $snake_y}]
    set rd_x [expr {1.5 + $snake_x}]
    set rm_x [expr {$rd_x + 2 * $snake_x + 2.0}]
    device rd sky130_fd_pr__res_high_po_0p35 r $rd_x $snake_base \
        [list l $leg_l nx $legs snake 1 guard 1]
    device rm sky130_fd_pr__res_high_po_0p35 r $rm_x $snake_base \
        [list l $leg_l nx $legs snake 1 guard 1] h
    set leg_offset [expr {($legs - 1) * 0.83 / 2.0}]
    set head_top [expr {$snake_base + $leg_l / 2.0}]
    set head_bottom [expr {$snake_base - $leg_l / 2.0}]
    set rd_top_x [expr {$rd_x + $leg_offset}]
    set rm_top_x [expr {$rm_x - $leg_offset}]
    set rd_bottom_x [expr {$rd_x - $leg_offset}]
    set rm_bottom_x [expr {$rm_x + $leg_offset}]

    # snake end contacts
    foreach x [list $rd_top_x $rm_top_x] {
        rect viali [expr {$x - 0.095}] [expr {$head_top - 2.075}] [expr {$x + 0.095}] [expr {$head_top - 0.085}]
        rect metal1 [expr {$x - 0.125}] [expr {$head_top - 2.135}] [expr {$x + 0.125}] [expr {$head_top - 0.025}]
    }
    foreach x [list $rd_bottom_x $rm_bottom_x] {
        rect viali [expr {$x - 0.095}] [expr {$head_bottom + 0.085}] [expr {$x + 0.095}] [expr {$head_bottom + 2.075}]
        rect metal1 [expr {$x - 0.125}] [expr {$head_bottom + 0.025}] [expr {$x + 0.125}] [expr {$head_bottom + 2.135}]
    }
    set snake_top [expr {$snake_base + $snake_y}]

    # slow mirror between Ck1 and Ck2, rings abutting
    set mirror_x [expr {($rd_top_x + $rm_top_x) / 2.0}]
    set mirror_ring_x [expr {$mirror_l / 2.0 + 0.715}]
    set mirror_ring_y [expr {$mirror_w / 2.0 + 0.63}]
    set ck_ring_x [expr {($ck_l + 0.29) / 2.0 + 0.57}]
    set ck_ring_y [expr {$ck_w / 2.0 + 0.655}]
    set ck_y [expr {$snake_top + 1.7 + $ck_ring_y}]
    set ck_top [expr {$ck_y + $ck_ring_y}]
    set mirror_y [expr {$ck_top - $mirror_ring_y}]
    set md_x [expr {$mirror_x - $mirror_ring_x}]
    set mm_x [expr {$mirror_x + $mirror_ring_x}]
    device XMd sky130_fd_pr__nfet_01v8_lvt n $md_x $mirror_y \
        [list w $mirror_w l $mirror_l nf 1 guard 1 topc 1 botc 0]
    device XMm sky130_fd_pr__nfet_01v8_lvt n $mm_x $mirror_y \
        [list w $mirror_w l $mirror_l nf 1 guard 1 topc 1 botc 0]
    set ck1_x [expr {$md_x - $mirror_ring_x - 1.8 - (2 * $ck_parts - 1) * $ck_ring_x}]
    set ck2_x [expr {$mm_x + $mirror_ring_x + 1.8 + $ck_ring_x}]
    foreach ck {1 2} start [list $ck1_x $ck2_x] {
        for {set part 0} {$part < $ck_parts} {incr part} {
            set name XCk${ck}_[expr {$part + 1}]
            device $name sky130_fd_pr__pfet_01v8 p [expr {$start + 2 * $part * $ck_ring_x}] $ck_y \
                [list w $ck_w l $ck_l nf 1 guard 1 topc 1 botc 0]
        }
    }
    set ck_west_last XCk1_$ck_parts
    set ck_east_last XCk2_$ck_parts

    # bus tracks between the mirror and the pair
    set in_track [expr {$ck_top + 1.3}]
    set vss_bus [expr {$in_track + 1.2}]
    set slow_bus [expr {$vss_bus + 1.0}]
    set source_bus [expr {$slow_bus + 1.0}]

    # pair row on one n-well, a1 drain straight above the sink's drain
    set in_x [pad_x XMm 1]
    set pair_pitch [expr {$pair_l + 1.43}]
    set pair_ring_y [expr {$pair_w / 2.0 + 0.655}]
    set pair_y [expr {$source_bus + 1.2 + $pair_ring_y}]
    set a1_index [lsearch $pair_order a1]
    if {$a1_index < 0} {error "olecs_krummenacher: pair_order has no a1"}
    set pair_start [expr {$in_x - ($pair_l / 2.0 + 0.145) - $a1_index * $pair_pitch}]
    set index 0
    foreach finger $pair_order {
        set x [expr {$pair_start + $index * $pair_pitch}]
        set name XM$finger
        device $name sky130_fd_pr__pfet_01v8_lvt p $x $pair_y \
            [list w $pair_w l $pair_l nf 1 guard 1 topc 1 botc 0]
        incr index
    }
    set first_name XM[lindex $pair_order 0]
    set last_name XM[lindex $pair_order end]

    # tail beside the pair, on its own n-well at vdd
    set tail_x [expr {[parameter $last_name x] + $pair_l / 2.0 + 0.98 + 1.4 + $tail_l / 2.0 + 0.98}]
    device XMtail sky130_fd_pr__pfet_01v8_lvt p $tail_x $pair_y \
        [list w $tail_w l $tail_l nf 1 guard 1 topc 1 botc 0]

    # gate buses above the pair
    set vref_bus [expr {max([ring_top XMtail], [ring_top $first_name]) + 1.1}]
    set out_bus [expr {$vref_bus + 1.0}]

    # bias level: filter capacitors, filter resistor, stack, replica and reference
    set tail_gate_drop [expr {$out_bus + 1.5}]
    set pdiode_bus [expr {$tail_gate_drop + 1.0}]
    set stack_bus [expr {$pdiode_bus + 1.0}]
    set bias_base [expr {$stack_bus + 1.2}]

    # filter capacitors: a row of MIMs over the bias level, bottom plate contacts south
    # The top plate contacts are narrow strips beside the bottom plate contacts, and the two
    # tail_gate drops rise east of the last MIM and in the first gap, never across a MIM.
    # Magic books met4 over a MIM to whatever lies below it, so every um of tail_gate met4
    # there would cost tens of aF to the substrate.
    set tail_gate_x [expr {[parameter XMtail x] - [parameter XMtail l] / 2.0 + 1.0}]
    set cfilter_half [expr {$cfilter_size / 2.0}]
    set cfilter_plate_half [expr {$cfilter_half - 0.195}]
    set cfilter_last_x [expr {$tail_gate_x - $cfilter_half - 0.75}]
    set cfilter_first_x [expr {$cfilter_last_x - ($cfilter_count - 1) * $cfilter_pitch}]
    set cfilter_bottom [expr {$tail_gate_drop + 1.5}]
    set cfilter_y [expr {$cfilter_bottom + $cfilter_half + 0.93}]
    set cfilter_strip [expr {max(0.32, ($cfilter_size - 0.4) * $cfilter_contact / 100.0) + 0.01}]
    set cfilter_strip_bottom [expr {$cfilter_y - $cfilter_half + 0.925}]
    set cfilter_strip_top [expr {$cfilter_strip_bottom + $cfilter_strip}]
    for {set index 1} {$index <= $cfilter_count} {incr index} {
        device XCfilter$index sky130_fd_pr__cap_mim_m3_1 c \
            [expr {$cfilter_first_x + ($index - 1) * $cfilter_pitch}] $cfilter_y \
            [list w $cfilter_size l $cfilter_size ccov -$cfilter_contact] 90
    }
    set filter_drain_x [expr {$cfilter_first_x + $cfilter_pitch / 2.0}]
    set filter_x [expr {$filter_drain_x + $filter_l / 2.0 + 0.145}]
    set filter_y [expr {$bias_base + $filter_w / 2.0 + 0.655}]
    device XMfilter sky130_fd_pr__pfet_01v8_lvt p $filter_x $filter_y \
        [list w $filter_w l $filter_l nf 1 guard 1 topc 1 botc 0]
    set stack_x [expr {[ring_east XMfilter] + 0.265 + 1.4 + 0.265 + $stack_l / 2.0 + 0.715}]
    set stack_y [expr {$bias_base + $stack_w / 2.0 + 0.655}]
    device XMstack sky130_fd_pr__pfet_01v8_lvt p $stack_x $stack_y \
        [list w $stack_w l $stack_l nf 1 guard 1 topc 1 botc 0]
    set diode_x [expr {[ring_east XMstack] + 0.265 + 1.4 + 0.265 + $tail_l / 2.0 + 0.715}]
    set diode_y [expr {$bias_base + $tail_w / 2.0 + 0.655}]
    device XMtail_diode sky130_fd_pr__pfet_01v8_lvt p $diode_x $diode_y \
        [list w $tail_w l $tail_l nf 1 guard 1 topc 1 botc 0]
    set ref_x [expr {[ring_east XMtail_diode] + 0.265 + 1.5 + $ref_l / 2.0 + 0.715}]
    set ref_y [expr {$bias_base + $ref_w / 2.0 + 0.63}]
    device XMref sky130_fd_pr__nfet_01v8 n $ref_x $ref_y \
        [list w $ref_w l $ref_l nf 1 guard 1 topc 1 botc 0]
    device XMsink sky130_fd_pr__nfet_01v8 n [expr {$ref_x + $ref_l + 1.43}] $ref_y \
        [list w $ref_w l $ref_l nf 1 guard 1 topc 1 botc 0]

    # outline
    set east_devices [list [expr {[ring_east XMtail] + 0.265}] [expr {[ring_east XMsink] + 0.1}] \
        [expr {[ring_east $ck_east_last] + 0.265}] [expr {$rm_x + $snake_x + 0.265}]]
    set strap_x [expr {[tcl::mathfunc::max {*}$east_devices] + 1.2}]
    set width [snap [expr {$strap_x + 0.8}]]
    set vdd_rail [expr {[ring_top XMstack] + 1.2}]
    set height [snap [expr {$vdd_rail + 0.6}]]

    # rails
    rect metal1 0 0 $width 1.2
    rect metal1 0 [expr {$vdd_rail - 0.6}] $width $height
    vwire metal1 $strap_x 0.6 [expr {[ring_top XMsink] + 1.0}] 1.0

    # snakes: ends, rings on vss
    vwire metal1 $rd_bottom_x 0.6 [expr {$head_bottom + 1.0}]
    vwire metal1 $rm_bottom_x 0.6 [expr {$head_bottom + 1.0}]
    foreach name {rd rm} {
        set x [parameter $name x]
        foreach offset {-0.4 0.4} {
            set tap_x [expr {$x + $offset * $snake_x}]
            ring_tap_h [expr {$snake_base - $snake_y}] [expr {$tap_x - 1.0}] [expr {$tap_x + 1.0}]
            vwire metal1 $tap_x 0.6 [expr {$snake_base - $snake_y}] 0.6
        }
    }

    # mirror sources down to the snakes
    set jog [expr {$snake_top + 0.8}]
    foreach head_x [list $rd_top_x $rm_top_x] pad_x [list [pad_x XMd 1] [pad_x XMm 0]] {
        vwire metal1 $head_x [expr {$head_top - 1.0}] $jog
        hwire metal1 $jog $head_x $pad_x
        vwire metal1 $pad_x $jog [expr {[pad_bottom XMd] + 0.3}] 0.23
    }

    # mirror gates and diode, rings to vss
    gate_bar XMd [expr {[gate_x XMd 0] - [gate_half XMd]}] [expr {[gate_x XMm 0] + [gate_half XMm]}]
    diode XMd 0
    set slow_x [expr {[gate_x XMd 0] - 0.8}]
    vwire metal1 $slow_x [gate_y XMd] $slow_bus 0.3
    via1 $slow_x $slow_bus
    set tap_x [expr {[gate_x XMd 0] + 0.6}]
    ring_tap_h [ring_top XMd] [expr {$tap_x - 0.4}] [expr {$tap_x + 0.4}]
    vwire metal1 $tap_x [ring_top XMd] $vss_bus 0.3
    via1 $tap_x $vss_bus

    # Ck: gates joined, source and drain with the well on vss
    foreach ck {1 2} {
        set first XCk${ck}_1
        set last XCk${ck}_$ck_parts
        gate_bar $first [expr {[gate_x $first 0] - [gate_half $first]}] [expr {[gate_x $last 0] + [gate_half $last]}]
        set ring [ring_bottom $first]
        rect metal1 [expr {[pad_x $first 0] - 0.115}] [expr {$ring - 0.115}] \
            [expr {[pad_x $last 1] + 0.115}] [expr {[pad_bottom $first] + 0.3}]
        for {set part 1} {$part <= $ck_parts} {incr part} {
            set name XCk${ck}_$part
            ring_tap_h $ring [expr {[pad_x $name 0] + 0.5}] [expr {[pad_x $name 1] - 0.5}]
        }
        set gate_stub [expr {[parameter $first x] - [ring_x $first] / 2.0}]
        vwire metal1 $gate_stub [gate_y $first] $slow_bus 0.3
        via1 $gate_stub $slow_bus
        set tap_x [expr {[parameter $last x] + [ring_x $last] / 2.0}]
        ring_tap_h [ring_top $last] [expr {$tap_x - 1.0}] [expr {$tap_x + 1.0}]
        vwire metal1 $tap_x [ring_top $last] $vss_bus 0.3
        via1 $tap_x $vss_bus
    }

    # in: sink drain, a1 drain and the track to the west edge
    # The sink's drain leaves on met2 from mid-strip, because its gate strip ends
    # 0.05 um from the top of the drain strip.
    set sink_mid [expr {([pad_top XMm] + [pad_bottom XMm]) / 2.0}]
    via1 $in_x $sink_mid
    vwire metal2 $in_x $sink_mid $in_track 0.32
    vwire metal1 $in_x $in_track [expr {[pad_bottom XMa1] + 0.3}] 0.23
    via1 $in_x $in_track
    via2 $in_x $in_track
    hwire metal3 $in_track 0.25 $in_x 0.5
    label_port in metal3 0 [expr {$in_track - 0.25}] 0.5 [expr {$in_track + 0.25}]

    # pair: sources and wells, drains, gates
    set first_x [parameter $first_name x]
    set last_x [parameter $last_name x]
    foreach finger $pair_order {
        set name XM$finger
        tie_to_ring $name 0
        pad_to_bus $name 0 $source_bus
        set gate_stub [parameter $name x]
        if {[string index $finger 0] eq "a"} {
            if {$finger ne "a1"} {pad_to_bus $name 1 $vss_bus}
            vwire metal1 $gate_stub [gate_y $name] $vref_bus 0.23
            via1 $gate_stub $vref_bus
        } else {
            pad_to_bus $name 1 $slow_bus
            vwire metal1 $gate_stub [gate_y $name] $out_bus 0.23
            via1 $gate_stub $out_bus
        }
    }
    hwire metal2 $source_bus [pad_x $first_name 0] [pad_x XMtail 0] 0.4
    set slow_east 0
    foreach finger $pair_order {
        if {[string index $finger 0] eq "b"} {set slow_east [expr {max($slow_east, [pad_x XM$finger 1])}]}
    }
    hwire metal2 $slow_bus [expr {[parameter XCk1_1 x] - [ring_x XCk1_1] / 2.0}] $slow_east 0.4
    set vss_west [expr {[parameter $ck_west_last x] + [ring_x $ck_west_last] / 2.0}]
    foreach finger $pair_order {
        if {[string index $finger 0] eq "a"} {set vss_west [expr {min($vss_west, [pad_x XM$finger 1])}]}
    }
    hwire metal2 $vss_bus $vss_west $strap_x 0.4
    via1 $strap_x $vss_bus
    hwire metal2 $vref_bus $first_x [expr {$width - 0.2}] 0.4
    label_port vref_krum metal2 [expr {$width - 0.5}] [expr {$vref_bus - 0.2}] $width [expr {$vref_bus + 0.2}]
    hwire metal2 $out_bus 0.2 $last_x 0.4
    label_port out metal2 0 [expr {$out_bus - 0.2}] 0.5 [expr {$out_bus + 0.2}]

    # tail: drain on the pair sources, source and well on vdd, gate to the filter
    pad_to_bus XMtail 0 $source_bus
    tie_to_ring XMtail 1
    set vdd_x [expr {[ring_east XMtail] - 0.7}]
    ring_tap_h [ring_top XMtail] [expr {$vdd_x - 0.3}] [expr {$vdd_x + 0.3}]
    vwire metal1 $vdd_x [ring_top XMtail] $vdd_rail 0.3
    vwire metal1 $tail_gate_x [gate_y XMtail] $tail_gate_drop 0.3

    # filter capacitors: one met3 bottom plate, on the vdd rail between the MIMs and at both
    # ends, because no via2 may sit under a MIM
    # The plate reaches past the MIMs and south towards the out bus, clear of the drops,
    # which takes a few tenths of a fF of tail_gate off the substrate in the extraction.
    set gap [expr {$cfilter_pitch - $cfilter_size}]
    set cfilter_west [expr {$cfilter_first_x - $cfilter_half - $cfilter_shield}]
    set cfilter_east [expr {$cfilter_last_x + $cfilter_half + $cfilter_shield}]
    set cfilter_top [expr {$cfilter_bottom + $cfilter_size + 1.86 + $cfilter_shield}]
    rect metal3 $cfilter_west $cfilter_bottom $cfilter_east $cfilter_top
    set apron_bottom [expr {$out_bus + 1.2}]
    set apron_west $cfilter_west
    foreach x [lsort -real [list $filter_drain_x $tail_gate_x]] {
        rect metal3 $apron_west $apron_bottom [expr {$x - 1.45}] $cfilter_bottom
        set apron_west [expr {$x + 1.45}]
    }
    rect metal3 $apron_west $apron_bottom $cfilter_east $cfilter_bottom
    for {set index 0} {$index <= $cfilter_count} {incr index} {
        set x [expr {$cfilter_first_x - $cfilter_half - $gap / 2.0 + $index * $cfilter_pitch}]
        via1 $x $vdd_rail
        via2 $x $vdd_rail
    }

    # top plate strips bridged on met4
    for {set index 1} {$index < $cfilter_count} {incr index} {
        set x [parameter XCfilter$index x]
        rect metal4 [expr {$x + $cfilter_plate_half - 1.0}] $cfilter_strip_bottom \
            [expr {$x + $cfilter_pitch - $cfilter_plate_half + 1.0}] $cfilter_strip_top
    }

    # vdd met4 on both sides of the strips
    # Magic books about 36 aF to the substrate for every um of a met4 edge with no met4
    # beside it, even over met3. The bottom plate contacts are widened up to the strips, and
    # a guard line north of them is tied to the bottom plate in the gaps, where via3 is allowed.
    for {set index 1} {$index <= $cfilter_count} {incr index} {
        set x [parameter XCfilter$index x]
        rect metal4 [expr {$x - $cfilter_half - 0.14}] [expr {$cfilter_y - $cfilter_half - 0.43}] \
            [expr {$x + $cfilter_half + 0.14}] [expr {$cfilter_strip_bottom - 0.3}]
    }
    set guard_west [expr {$cfilter_first_x - $cfilter_half - $gap / 2.0}]
    set guard_east [expr {$cfilter_last_x + $cfilter_half + $gap / 2.0}]
    rect metal4 [expr {$guard_west - 0.25}] [expr {$cfilter_strip_top + 0.3}] \
        [expr {$guard_east + 0.25}] [expr {$cfilter_strip_top + 0.6}]
    for {set index 0} {$index <= $cfilter_count} {incr index} {
        via3 [expr {$guard_west + $index * $cfilter_pitch}] [expr {$cfilter_strip_top + 0.55}]
    }

    # tail_gate: the tail's gate and the filter resistor's drain up to the strips
    foreach x [list $tail_gate_x $filter_drain_x] {
        via1 $x $tail_gate_drop
        via2 $x $tail_gate_drop
        via3 $x $tail_gate_drop
        vwire metal4 $x $tail_gate_drop [expr {$cfilter_strip_top - 0.25}] 0.5
    }
    rect metal4 [expr {$cfilter_last_x + $cfilter_plate_half - 1.0}] $cfilter_strip_bottom \
        [expr {$tail_gate_x + 0.25}] $cfilter_strip_top

    # filter resistor: drain tail_gate, gate stack, source and well pdiode
    pad_to_bus XMfilter 0 $tail_gate_drop
    tie_to_ring XMfilter 1
    pad_to_bus XMfilter 1 $pdiode_bus
    set y [gate_y XMfilter]
    rect metal1 [expr {[gate_x XMfilter 0] + [gate_half XMfilter] - 1.0}] [expr {$y - 0.115}] \
        [expr {[pad_x XMstack 0] + 0.115}] [expr {$y + 0.115}]

    # stack diode: drain and gate stack, source and well pdiode
    diode XMstack 0
    tie_to_ring XMstack 1
    pad_to_bus XMstack 0 $stack_bus
    pad_to_bus XMstack 1 $pdiode_bus

    # tail replica diode: drain and gate pdiode, source and well vdd
    diode XMtail_diode 0
    tie_to_ring XMtail_diode 1
    pad_to_bus XMtail_diode 0 $pdiode_bus
    hwire metal2 $pdiode_bus [pad_x XMfilter 1] [pad_x XMtail_diode 0] 0.4
    set x [parameter XMtail_diode x]
    ring_tap_h [ring_top XMtail_diode] [expr {$x - 1.0}] [expr {$x + 1.0}]
    vwire metal1 $x [ring_top XMtail_diode] $vdd_rail 0.3

    # reference and sink: ibias diode, sink drain on stack, sources and rings on vss
    gate_bar XMref [expr {[gate_x XMref 0] - [gate_half XMref]}] [expr {[gate_x XMsink 0] + [gate_half XMsink]}]
    diode XMref 0
    tie_to_ring XMref 1
    tie_to_ring XMsink 1
    pad_to_bus XMsink 0 $stack_bus
    hwire metal2 $stack_bus [pad_x XMstack 0] [pad_x XMsink 0] 0.4
    set ibias_x [expr {[gate_x XMsink 0] + 1.0}]
    set ibias_y [expr {[ring_top XMsink] + 0.6}]
    vwire metal1 $ibias_x [gate_y XMsink] $ibias_y 0.3
    via1 $ibias_x $ibias_y
    hwire metal2 $ibias_y $ibias_x [expr {$width - 0.2}] 0.4
    label_port ibias metal2 [expr {$width - 0.5}] [expr {$ibias_y - 0.2}] $width [expr {$ibias_y + 0.2}]
    set y [parameter XMsink y]
    ring_tap_v [ring_east XMsink] [expr {$y - 0.5}] [expr {$y + 0.5}]
    via1 [ring_east XMsink] $y
    hwire metal2 $y [ring_east XMsink] $strap_x 0.4
    via1 $strap_x $y

    # supply ports
    label_port vss metal1 0 0 0.5 1.2
    label_port vdd metal1 0 [expr {$vdd_rail - 0.6}] 0.5 $height

    select clear
    box 0 0 0 0
}

set olecs_krummenacher::caller [cellname list self]
olecs_krummenacher::build
if {$olecs_krummenacher::caller ne "" && $olecs_krummenacher::caller ne "(UNNAMED)" && $olecs_krummenacher::caller ne "olecs_krummenacher"} {
    load $olecs_krummenacher::caller
}
