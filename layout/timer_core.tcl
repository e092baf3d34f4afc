# Timer core layout

source layout/shapes.tcl
foreach leaf {trim_mirror ramp_ota ramp_switch ramp_cap comparator supply_caps reference_cap} {
    source layout/$leaf.tcl
}

namespace eval timer_core {
    namespace import ::shapes::rect ::shapes::segment

    # Row spacing and wire sizes, in microns
    variable gap 8.0
    variable wire 0.5
    variable strap 1.0
    variable ports {VDD VSS IREF VREF VTH GATE START BUSY T5 T4 T3 T2 T1 T0 RAMP FB COMP FLAG BIASP BIASC RAIL}
}

# Convert internal units to microns
proc timer_core::microns {values} {
    box values 0 0 1um 1um
    set scale [lindex [box values] 2]
    set result {}
    foreach value $values {
        lappend result [expr {double($value) / $scale}]
    }
    return $result
}

# Box of a leaf's port
proc timer_core::area {name} {
    goto $name
    return [microns [box values]]
}

# Centre of a leaf's port
proc timer_core::pin {name} {
    lassign [area $name] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
}

# Place a leaf with its lower left corner at x, y
proc timer_core::place {leaf instance x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $leaf
    identify $instance
    select clear
}

proc timer_core::bounds {instance} {
    select cell $instance
    set result [microns [box values]]
    select clear
    return $result
}

# Vias from metal2 to metal3 and from metal3 to metal4, with landing pads
proc timer_core::via2 {x y} {
    rect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

proc timer_core::via3 {x y} {
    rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

# Lift a port's pad to metal4 through a via 1 um above or below it
# The via stays off the pad, because Magic's LEF takes a pin from the plain metal3 under its label.
proc timer_core::lift {x y offset} {
    variable wire
    set half [expr {$wire / 2.0}]
    rect m3 [expr {$x - $half}] [expr {min($y, $y + $offset)}] [expr {$x + $half}] [expr {max($y, $y + $offset)}]
    via3 $x [expr {$y + $offset}]
    return [expr {$y + $offset}]
}

# Wire through a list of corners: metal3 horizontally, metal4 vertically, a via3 at each bend
proc timer_core::run {width args} {
    set half [expr {$width / 2.0}]
    for {set index 2} {$index < [llength $args]} {incr index 2} {
        lassign [lrange $args [expr {$index - 2}] [expr {$index + 1}]] xa ya xb yb
        set layer [expr {$ya == $yb ? "m3" : "m4"}]
        rect $layer [expr {min($xa, $xb) - $half}] [expr {min($ya, $yb) - $half}] \
            [expr {max($xa, $xb) + $half}] [expr {max($ya, $yb) + $half}]
        if {$index > 2} {
            via3 $xa $ya
        }
    }
}

# Join a metal3 strap from x1 to x2 to a leaf's metal2 strap, with vias over the leaf's instance
proc timer_core::stitch {x1 x2 y instance} {
    variable strap
    rect m3 $x1 [expr {$y - $strap / 2}] $x2 [expr {$y + $strap / 2}]
    lassign [bounds $instance] left - right
    for {set x [expr {max($x1, $left) + 1.0}]} {$x < min($x2, $right) - 1.0} {set x [expr {$x + 4.0}]} {
        rect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}

# Label a metal3 pad in the top cell, as a port in the schematic's order
proc timer_core::tag {name x y {port 1}} {
    variable ports
    box values [expr {$x - 0.3}]um [expr {$y - 0.3}]um [expr {$x + 0.3}]um [expr {$y + 0.3}]um
    label $name c m3
    if {$port} {
        port make [expr {[lsearch $ports $name] + 1}]
    }
}

# A port that reaches one leaf's metal2 pin
proc timer_core::pad {name pin} {
    lassign [pin $pin] x y
    via2 $x $y
    tag $name $x $y
}

proc timer_core::draw {} {
    variable gap
    variable wire
    variable strap

    cellname create timer_core
    load timer_core

    # Place the array, the follower row under it and the comparator beside it
    place trim_mirror xmirror 0 0
    lassign [bounds xmirror] - - mirror_right
    set row_top [expr {-$gap}]
    foreach {leaf instance space} {ramp_ota xota 0 ramp_switch xswitch 6.0 ramp_cap xcap 8.0} {
        load $leaf
        select top cell
        lassign [microns [box values]] x1 y1 x2 y2
        load timer_core
        set x [expr {[info exists right] ? $right + $space : 0}]
        place $leaf $instance $x [expr {$row_top - ($y2 - $y1)}]
        lassign [bounds $instance] - - right
    }
    lassign [bounds xcap] cap_left - cap_right

    # Set the comparator's bias pins 6 um above the array's
    # Take the room for its pbias capacitor out of the gap to the RAMP lane.
    lassign [pin xmirror/CTAIL] ctail_x ctail_y
    place comparator xcomp [expr {$mirror_right + 10.0 - $::comparator::cap_room}] 0
    lassign [pin xcomp/CTAIL] - comp_ctail_y
    select cell xcomp
    move 0 [expr {$ctail_y + 6.0 - $comp_ctail_y}]um
    select clear
    lassign [bounds xcomp] - - comp_right

    # TAIL straight down on metal2, to keep it light
    lassign [pin xmirror/TAIL] x1 y1
    lassign [pin xota/TAIL] x2 y2
    rect m2 [expr {min($x1, $x2) - 0.6}] [expr {$y2 - 0.6}] [expr {max($x1, $x2) + 0.6}] [expr {$y2 + 0.6}]
    rect m2 [expr {$x1 - 0.6}] [expr {$y2 - 0.6}] [expr {$x1 + 0.6}] [expr {$y1 + 0.6}]

    # RAMP from the follower to the switch, the capacitor and the comparator
    lassign [pin xota/OUT] out_x out_y
    lassign [pin xswitch/RAMP] switch_x switch_y
    lassign [pin xcap/RAMP] cap_x cap_y
    lassign [pin xcomp/INP] inp_x inp_y
    set jog [expr {$out_x + 2.0}]
    set riser [expr {$cap_left - 3.0}]
    set lane [expr {$mirror_right + 6.8}]
    set channel [expr {-2.0}]
    via2 $out_x $out_y
    run $wire $out_x $out_y $jog $out_y $jog $cap_y $cap_x $cap_y
    via3 $cap_x $cap_y
    via2 $switch_x $switch_y
    via3 $switch_x $switch_y
    run $wire $switch_x $switch_y $switch_x $cap_y
    via3 $switch_x $cap_y
    via3 $riser $cap_y
    run $wire $riser $cap_y $riser $channel $lane $channel $lane $inp_y $inp_x $inp_y
    via2 $inp_x $inp_y
    tag RAMP [expr {($riser + $switch_x) / 2}] $cap_y

    # Comparator bias currents from the array
    lassign [pin xmirror/CBIAS] cbias_x cbias_y
    lassign [pin xcomp/CTAIL] comp_ctail_x comp_ctail_y
    lassign [pin xcomp/CBIAS] comp_cbias_x comp_cbias_y
    foreach {from_x from_y to_x to_y turn} [list $ctail_x $ctail_y $comp_ctail_x $comp_ctail_y [expr {$mirror_right + 2.3}] \
                                            $cbias_x $cbias_y $comp_cbias_x $comp_cbias_y [expr {$mirror_right + 4.3}]] {
        via2 $from_x $from_y
        run $wire $from_x $from_y $turn $from_y $turn $to_y $to_x $to_y
        via2 $to_x $to_y
    }

    # BUSY from the switch along the channel to the comparator
    lassign [pin xswitch/BUSY] busy_x busy_y
    lassign [pin xcomp/BUSY] comp_busy_x comp_busy_y
    set busy_lane [expr {$comp_right + 3.0}]
    via2 $busy_x $busy_y
    via3 $busy_x $busy_y
    run $wire $busy_x $busy_y $busy_x [expr {$channel - 2.0}] $busy_lane [expr {$channel - 2.0}] \
        $busy_lane $comp_busy_y $comp_busy_x $comp_busy_y
    via2 $comp_busy_x $comp_busy_y
    tag BUSY $busy_x $busy_y

    # VDD over the array's top strap, down the left side to the switch and down to the comparator
    lassign [pin xmirror/VDD] - vdd_y
    lassign [pin xswitch/VDD] - switch_vdd_y
    lassign [bounds xswitch] switch_left - switch_right
    lassign [pin xcomp/VDD] comp_vdd_x comp_vdd_y
    stitch 0.5 [expr {$mirror_right - 0.5}] $vdd_y xmirror
    set left -3.0
    run $strap 0.5 $vdd_y $left $vdd_y $left $switch_vdd_y [expr {$switch_right - 0.5}] $switch_vdd_y
    stitch [expr {$switch_left + 0.5}] [expr {$switch_right - 0.5}] $switch_vdd_y xswitch
    run $strap [expr {$mirror_right - 0.5}] $vdd_y $comp_vdd_x $vdd_y $comp_vdd_x $comp_vdd_y
    via3 $comp_vdd_x $comp_vdd_y
    via2 $comp_vdd_x $comp_vdd_y
    tag VDD [expr {$mirror_right / 2}] $vdd_y

    # VSS under the array, down between the follower and the switch, and along the capacitor's plate
    lassign [pin xmirror/VSS] mirror_vss_x vss_y
    lassign [pin xota/VSS] - ota_vss_y
    lassign [pin xswitch/VSS] - switch_vss_y
    lassign [pin xcap/VSS] - cap_vss_y
    lassign [pin xcomp/VSS] comp_vss_x comp_vss_y
    lassign [bounds xmirror] mirror_left
    lassign [bounds xota] ota_left - ota_right
    set drop [expr {($ota_right + $switch_left) / 2}]
    set vss_left [expr {$mirror_vss_x - ($mirror_right - $mirror_vss_x) + 0.5}]
    stitch [expr {max($vss_left, $drop - 0.5)}] [expr {$mirror_right - 0.5}] $vss_y xmirror
    run $strap [expr {$mirror_right - 0.5}] $vss_y $comp_vss_x $vss_y $comp_vss_x $comp_vss_y
    via3 $comp_vss_x $comp_vss_y
    via2 $comp_vss_x $comp_vss_y
    run $strap $drop $vss_y $drop $cap_vss_y [expr {$cap_left + 4.0}] $cap_vss_y
    via3 $drop $vss_y
    stitch [expr {$ota_left + 0.5}] $drop $ota_vss_y xota
    via3 $drop $ota_vss_y
    stitch $drop [expr {$switch_right - 0.5}] $switch_vss_y xswitch
    via3 $drop $switch_vss_y
    tag VSS [expr {($cap_left + $cap_right) / 2}] $cap_vss_y

    # Ports that reach one leaf
    foreach {name pin} {IREF xmirror/IREF T5 xmirror/T5 T4 xmirror/T4 T3 xmirror/T3 T2 xmirror/T2 T1 xmirror/T1
                        T0 xmirror/T0 VREF xota/INP FB xota/INN GATE xswitch/GATE START xswitch/START
                        VTH xcomp/INN COMP xcomp/COMP FLAG xcomp/FLAG} {
        pad $name $pin
    }

    # Place the bias lines' capacitors over the comparator, with their VDD spine under the VDD run
    lassign [bounds xcomp] - - - comp_top
    place supply_caps xcaps $mirror_right [expr {$comp_top + 2.55}]
    lassign [pin xcaps/VDD] spine_x
    select cell xcaps
    move [expr {$comp_vdd_x - $spine_x}]um 0
    select clear
    lassign [area xcaps/VDD] - spine_low - spine_high
    for {set y [expr {$spine_low + 0.5}]} {$y < $spine_high} {set y [expr {$y + 5.0}]} {
        via3 $comp_vdd_x $y
    }

    # Take the bias lines from the array's pads to the capacitors' trunks on metal2, in the channel over the comparator
    # BIASP has the highest pad and lane and the riser nearest the array, so that no two lines cross
    # and BIASP spends the least length off the capacitors' wells.
    set index 0
    foreach net {BIASP BIASC RAIL} {
        lassign [pin xmirror/$net] pad_x pad_y
        via2 $pad_x $pad_y
        set riser [expr {$mirror_right + 0.6 + 0.8 * $index}]
        set lane [expr {$comp_top + 2.15 - 0.8 * $index}]
        incr index
        if {$::supply_caps::units($net) == 0} continue
        lassign [pin xcaps/$net] trunk_x trunk_y
        foreach {xa ya xb yb} [list $pad_x $pad_y $riser $pad_y  $riser $pad_y $riser $lane \
                                   $riser $lane $trunk_x $lane  $trunk_x $lane $trunk_x $trunk_y] {
            segment m2 $xa $ya $xb $yb 0.4
        }
    }

    # Name the comparator's load bias in the top cell, for the benches' probes
    lassign [area xcomp/PBIAS] x1 y1 x2 y2
    rect m2 $x1 $y1 $x2 $y2
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label PBIAS c metal2

    # Shield BIASP's riser, lane and trunk with n-well, joined to the array's well and the capacitors' wells
    # BIASP must hold 300 times more capacitance to VDD than to VSS, and over bare substrate these wires
    # would count to VSS. The well stays left of the comparator and fills the gap beside the capacitors.
    if {$::supply_caps::units(BIASP) > 0} {
        lassign [pin xmirror/BIASP] - pad_y
        lassign [pin xcaps/BIASP] trunk_x
        lassign [area xcaps/BIASP] - pin_low
        lassign [bounds xcaps] caps_left - - caps_top
        rect nwell [expr {$mirror_right - 0.5}] [expr {$pad_y - 0.9}] [expr {$trunk_x + 1.0}] [expr {$pin_low + 0.5}]
        rect nwell [expr {$mirror_right - 0.5}] $pin_low [expr {$caps_left + 0.5}] $caps_top
    }

    # Stack the threshold capacitors over the comparator's right end, and join their plates
    set right_edge [expr {$busy_lane + 0.3}]
    load reference_cap
    select top cell
    lassign [microns [box values]] x1 y1 x2 y2
    load timer_core
    set unit_width [expr {$x2 - $x1}]
    set unit_height [expr {$y2 - $y1}]
    set column [expr {$right_edge - $unit_width}]
    place reference_cap xcth1 $column [expr {$comp_top + 1.35}]
    place reference_cap xcth2 $column [expr {$comp_top + 1.35 + $unit_height + 1.2}]
    foreach {plate layer} {TOP m4 VSS m3} {
        lassign [area xcth1/$plate] x1 - x2 gap_low
        lassign [area xcth2/$plate] - gap_high
        rect $layer $x1 $gap_low $x2 $gap_high
    }

    # Place the rest of BIASP's capacitor over the threshold capacitors, against the core's right edge
    if {$::supply_caps::units(BIASP) > $::supply_caps::left_limit} {
        load supply_caps_right
        select top cell
        lassign [microns [box values]] x1 y1 x2 y2
        load timer_core
        lassign [bounds xcth2] - - - cap_top
        place supply_caps_right xcaps_right [expr {$right_edge - ($x2 - $x1)}] [expr {$cap_top + 4.0}]

        # Join the BIASP trunks at the right cell's pin
        # BIASP passes under the left cell's supply spine on metal2, and over its BIASC and RAIL trunks on metal3.
        lassign [pin xcaps/BIASP] left_x
        lassign [pin xcaps/BIASC] biasc_x
        lassign [pin xcaps_right/BIASP] right_x link_y
        set turn [expr {$biasc_x - 2.0}]
        segment m2 $left_x $link_y $turn $link_y 0.4
        via2 $turn $link_y
        run $wire $turn $link_y $right_x $link_y
        via2 $right_x $link_y

        # Join the right cell's VDD spine to the left one's across the left cell
        lassign [pin xcaps/VDD] left_x
        lassign [pin xcaps_right/VDD] right_x spine_y
        run $strap $left_x $spine_y $right_x $spine_y
    }

    # Take the bias lines from the capacitors' trunks over their top to pads on the core's right edge
    # BIASP's trunk is the leftmost, so it turns highest and no two lines cross.
    lassign [bounds xcaps] - - - caps_top
    set floor $caps_top
    if {$::supply_caps::units(BIASP) > $::supply_caps::left_limit} {
        lassign [bounds xcaps_right] - - - right_top
        set floor [expr {max($floor, $right_top)}]
    }
    set edge_x [expr {$right_edge - 0.3}]
    set index 0
    foreach net {RAIL BIASC BIASP} {
        lassign [pin xcaps/$net] trunk_x
        set y [expr {$floor + 1.0 + 1.6 * $index}]
        segment m2 $trunk_x [expr {$caps_top - 0.5}] $trunk_x $y 0.4
        segment m2 $trunk_x $y $edge_x $y 0.4
        via2 $edge_x $y
        tag $net $edge_x $y
        incr index
    }

    # Shield the three runs with n-well, joined to the array's well and the capacitors' upper well
    # Over bare substrate BIASP's run would count to VSS, like the rest of its wiring. The well reaches
    # 8.5 um above it, past the extraction's 8 um fringe halo, since a 1 um margin left most of the run's
    # upper fringe to VSS. Below it the other two runs and the capacitors' well take the fringe.
    rect nwell [expr {$mirror_right - 0.5}] [expr {$caps_top - 0.5}] $right_edge [expr {$y + 8.5}]

    # VTH up into the lower unit's top plate
    lassign [pin xcomp/INN] vth_x vth_y
    lassign [area xcth1/TOP] - plate_low
    run $wire $vth_x [lift $vth_x $vth_y 1.0] $vth_x [expr {$plate_low + 0.5}]

    # VSS up past the comparator and along under the units' bottom plates
    run $strap $comp_vss_x $comp_vss_y $comp_vss_x [expr {$comp_top + 1.15}] [expr {$column + 1.0}] [expr {$comp_top + 1.15}]

    # Place the VREF capacitor under the follower, its bottom plate's contact strip on the VSS drop
    # It sits on top of the VSS run, not over it, so that the strip's vias clear the run's corner via.
    place reference_cap xcref [expr {$drop + 0.5 - $unit_width}] [expr {$cap_vss_y + $strap / 2}]
    lassign [pin xota/INP] vref_x vref_y
    lassign [area xcref/TOP] - - - plate_high
    run $wire $vref_x [lift $vref_x $vref_y -1.0] $vref_x [expr {$plate_high - 0.5}]
    select top cell
}

timer_core::draw
