# OLECS core layout (olecs_core): CSA, Krummenacher reset, Cf and injection

source [file join [file dirname [info script]] paint.tcl]

namespace eval olecs_core {
    namespace import ::olecs_paint::*

    variable cf_size 10
    variable cf_contact 5
    variable output build/layout/olecs_core.gds
}

# Block outlines and ports, in the block's own um

proc olecs_core::um {value} {
    return [expr {$value / 200.0}]
}

proc olecs_core::outline {cell} {
    load $cell
    select top cell
    set outline [lmap value [box values] {um $value}]
    select clear
    return $outline
}

# {x1 y1 x2 y2 layer} of a port's label
# findlabel quietly does nothing while the box still belongs to the cell loaded
# before, so the box is set in this cell first.
proc olecs_core::pin {cell name} {
    load $cell
    box 0 0 0 0
    if {[catch {findlabel $name}] || [lmap value [box values] {um $value}] eq {0.0 0.0 0.0 0.0}} {
        error "$cell has no label $name"
    }
    set area [lmap value [box values] {um $value}]
    select area labels
    set layer [lindex [setlabel layer] 0]
    select clear
    if {$layer eq ""} {
        error "label $name of $cell is on no layer"
    }
    return [list {*}$area $layer]
}

proc olecs_core::middle {area axis} {
    lassign $area x1 y1 x2 y2
    return [expr {$axis eq "x" ? ($x1 + $x2) / 2.0 : ($y1 + $y2) / 2.0}]
}

proc olecs_core::require {condition message} {
    if {![uplevel 1 [list expr $condition]]} {
        error "olecs_core floorplan: $message"
    }
}

# pin of a placed block (offset x, y) carried 1 um beyond the edge it touches
# and labelled there as a port of the core
proc olecs_core::bring_out {cell pin x y core_name} {
    lassign [pin $cell $pin] x1 y1 x2 y2 layer
    lassign [outline $cell] left bottom right top
    load olecs_core
    if {abs($y1 - $bottom) < 0.01} {
        set piece [list $x1 [expr {$y1 - 1.0}] $x2 $y1]
    } elseif {abs($y2 - $top) < 0.01} {
        set piece [list $x1 $y2 $x2 [expr {$y2 + 1.0}]]
    } elseif {abs($x1 - $left) < 0.01} {
        set piece [list [expr {$x1 - 1.0}] $y1 $x1 $y2]
    } else {
        set piece [list $x2 $y1 [expr {$x2 + 1.0}] $y2]
    }
    lassign $piece px1 py1 px2 py2
    label_port $core_name $layer [expr {$px1 + $x}] [expr {$py1 + $y}] [expr {$px2 + $x}] [expr {$py2 + $y}]
}

proc olecs_core::build {} {
    variable cf_size
    variable cf_contact
    variable output

    # blocks
    foreach script {layout/csa.tcl layout/krummenacher.tcl layout/inject.tcl} {
        uplevel #0 [list source $script]
    }

    lassign [outline olecs_csa] csa_left csa_bottom csa_width csa_height
    require {abs($csa_left) < 0.01 && abs($csa_bottom) < 0.01} "olecs_csa does not start at (0,0)"
    lassign [outline olecs_krummenacher] - - krum_width krum_height
    lassign [outline olecs_inject] - - inject_width inject_height

    set csa_in [pin olecs_csa in]
    set csa_out [pin olecs_csa out]
    set csa_vdd [pin olecs_csa vdd]
    set csa_vss [pin olecs_csa vss]
    foreach pin {csa_in csa_out csa_vdd csa_vss} {
        require {abs([lindex [set $pin] 2] - $csa_width) < 0.01} "olecs_csa pin $pin is not on the east edge"
    }
    set krum_in [pin olecs_krummenacher in]
    set krum_out [pin olecs_krummenacher out]
    set krum_vdd [pin olecs_krummenacher vdd]
    set krum_vss [pin olecs_krummenacher vss]
    set inject_in [pin olecs_inject in]
    set inject_vdd [pin olecs_inject vdd]
    set inject_vss [pin olecs_inject vss]

    # floorplan: the CSA at the origin, then a channel with Cf under the in bar and
    # the injection cell over it, then the Krummenacher network with its in on the bar
    set edge $csa_width
    set in_y [middle $csa_in y]
    set bar_half 0.4
    set riser_x [expr {$edge + 2.0}]
    set inject_x [expr {$edge + 4.0}]
    set inject_y [expr {$in_y + $bar_half}]
    set cf_x [expr {$inject_x + [middle $inject_in x]}]
    set cf_half [expr {$cf_size / 2.0}]
    set cf_y [expr {$in_y - $bar_half - 0.35 - $cf_half - 0.93}]
    set out_x [expr {max($cf_x + $cf_half + 1.7, $inject_x + $inject_width + 1.5)}]
    set krum_x [expr {$out_x + 2.5}]
    set krum_y [expr {$in_y - [middle $krum_in y]}]

    set out_y [middle $csa_out y]
    set krum_out_y [expr {$krum_y + [middle $krum_out y]}]
    set krum_vdd_y [expr {$krum_y + [middle $krum_vdd y]}]
    set krum_vss_y [expr {$krum_y + [middle $krum_vss y]}]
    set inject_vss_y [expr {$inject_y + [middle $inject_vss y]}]
    set inject_top [expr {$inject_y + $inject_height}]
    set csa_vdd_y [middle $csa_vdd y]
    set csa_vss_y [middle $csa_vss y]
    set plate_y [expr {$cf_y - $cf_half - 0.93 + 1.08}]
    require {$out_y < $cf_y - $cf_half - 2.0} "csa out must leave the CSA below Cf"
    require {$krum_out_y > $inject_y + 1.0} "the Krummenacher out must sit above the in bar"
    require {min($csa_vdd_y, $krum_vdd_y) > $inject_top + 1.5} "vdd must pass above the injection cell"
    require {$csa_vss_y < $plate_y - 2.0 && $krum_vss_y < $plate_y - 2.0} "vss must come from below Cf"

    cellname create olecs_core
    load olecs_core
    box 0 0 0 0
    place olecs_csa Xcsa 0 0
    place olecs_krummenacher Xkrum $krum_x $krum_y
    place olecs_inject Xinject $inject_x $inject_y

    # Cf, turned so that its bottom plate contact faces south, away from the in bar
    # Its top plate contact is a narrow strip on the in bar's side, because Magic counts
    # met4 over a MIM against the bottom plate as well and would add 10 fF to Cf.
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCf_new w $cf_size l $cf_size ccov +$cf_contact
    set cf_cell [instance list celldef XCf_new]
    select cell XCf_new
    delete
    place $cf_cell XCf $cf_x $cf_y 90

    # in: the CSA pin, the bar on met4 with both top plates on it, the Krummenacher pin
    set in_half [expr {min($bar_half, ([lindex $csa_in 3] - [lindex $csa_in 1]) / 2.0)}]
    foreach layer {metal2 metal3} {
        rect $layer $edge [expr {$in_y - $in_half}] [expr {$edge + 0.8}] [expr {$in_y + $in_half}]
    }
    via2 [expr {$edge + 0.5}] $in_y
    via3 [expr {$edge + 0.5}] $in_y
    rect metal4 [expr {$edge + 0.25}] [expr {$in_y - $bar_half}] [expr {$krum_x + 0.5}] [expr {$in_y + $bar_half}]
    via3 [expr {$krum_x + 0.25}] $in_y
    set strip_bottom [expr {$cf_y + 0.73 + $cf_half - 0.205 - ($cf_size - 0.4) * $cf_contact / 100.0}]
    set strip_half [expr {$cf_half - 0.195}]
    rect metal4 [expr {$cf_x - $strip_half}] $strip_bottom [expr {$cf_x + $strip_half}] $in_y
    label_port in metal4 [expr {$edge + 0.8}] [expr {$in_y - $bar_half}] [expr {$edge + 1.6}] [expr {$in_y + $bar_half}]

    # vss guard under Cf's in strip, west to the vss riser
    # Magic books the fringe of a lone met4 edge over a MIM against the bottom plate, so the
    # strip's inner edge gets a neighbour at the wide-metal spacing.
    set guard_y [expr {$strip_bottom - 0.55}]
    hwire metal4 $guard_y $riser_x [expr {$cf_x + $cf_half + 0.75}] 0.3
    via3 $riser_x $guard_y
    via2 $riser_x $guard_y
    via1 $riser_x $guard_y

    # csa_out: from the CSA pin east under Cf, up past the in bar to the Krummenacher pin
    # It crosses under the in bar once, on met2, two layers below the bar.
    set out_half [expr {min(0.3, ([lindex $csa_out 3] - [lindex $csa_out 1]) / 2.0)}]
    foreach layer {metal2 metal3} {
        rect $layer $edge [expr {$out_y - $out_half}] [expr {$edge + 0.8}] [expr {$out_y + $out_half}]
    }
    via2 [expr {$edge + 0.5}] $out_y
    hwire metal2 $out_y [expr {$edge + 0.5}] $out_x 0.6
    vwire metal2 $out_x $out_y $krum_out_y 0.6
    hwire metal2 $krum_out_y $out_x [expr {$krum_x + 0.3}] 0.4
    via2 [expr {$cf_x + $cf_half - 1.0}] $plate_y
    hwire metal2 $plate_y [expr {$cf_x + $cf_half - 1.0}] $out_x 0.4
    label_port csa_out metal2 [expr {$out_x - 0.3}] [expr {$out_y + 1.0}] [expr {$out_x + 0.3}] [expr {$out_y + 2.0}]

    # vss: from the CSA pin up a met1 riser to the Krummenacher network and the injection cell
    lassign $csa_vss - vss_y1 - vss_y2
    foreach layer {metal2 metal3} {
        rect $layer $edge $vss_y1 [expr {$riser_x + 0.8}] $vss_y2
    }
    via2 $riser_x $csa_vss_y
    via1 $riser_x $csa_vss_y
    vwire metal1 $riser_x $csa_vss_y $inject_vss_y 1.6
    hwire metal1 $krum_vss_y $riser_x [expr {$krum_x + 0.3}] 0.8
    hwire metal1 $inject_vss_y $riser_x [expr {$inject_x + 0.3}] 0.6
    label_port vss metal1 [expr {$riser_x - 0.8}] [expr {$csa_vss_y + 2.0}] [expr {$riser_x + 0.8}] [expr {$csa_vss_y + 3.0}]

    # vdd: from the CSA pin down a met2 riser, then on met1 to the Krummenacher network,
    # and down to the injection cell's rail
    lassign $csa_vdd - vdd_y1 - vdd_y2
    foreach layer {metal2 metal3} {
        rect $layer $edge $vdd_y1 [expr {$riser_x + 0.8}] $vdd_y2
    }
    via2 $riser_x $csa_vdd_y
    vwire metal2 $riser_x $csa_vdd_y $krum_vdd_y 1.6
    via1 $riser_x $krum_vdd_y
    hwire metal1 $krum_vdd_y $riser_x [expr {$krum_x + 0.3}] 0.8
    set inject_vdd_x [expr {$inject_x + [middle $inject_vdd x]}]
    vwire metal1 $inject_vdd_x [expr {$inject_top - 0.2}] $krum_vdd_y 0.5
    label_port vdd metal2 [expr {$riser_x - 0.8}] [expr {$csa_vdd_y - 3.0}] [expr {$riser_x + 0.8}] [expr {$csa_vdd_y - 2.0}]

    # test inputs: strobe and the injection levels straight up to the top edge
    set top [expr {max($csa_height, $krum_y + $krum_height) + 1.0}]
    foreach pin {strobe vinj_lo vinj_hi} {
        lassign [pin olecs_inject $pin] x1 - x2 - layer
        load olecs_core
        rect $layer [expr {$inject_x + $x1}] $inject_top [expr {$inject_x + $x2}] $top
        label_port $pin $layer [expr {$inject_x + $x1}] [expr {$top - 0.5}] [expr {$inject_x + $x2}] $top
    }

    # bias inputs
    bring_out olecs_csa vref_csa 0 0 vref_csa
    bring_out olecs_csa ibias 0 0 ibias_csa
    bring_out olecs_krummenacher vref_krum $krum_x $krum_y vref_krum
    bring_out olecs_krummenacher ibias $krum_x $krum_y ibias_krum

    load olecs_core
    select clear
    box 0 0 0 0
    file mkdir [file dirname $output]
    cif ostyle gdsii
    gds write $output
    if {![file exists $output] || [file size $output] == 0} {
        error "no GDS written to $output"
    }
}

drc off
if {[catch {olecs_core::build} message]} {
    puts stderr "olecs_core: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
