# Ramp follower OTA layout

source layout/shapes.tcl

namespace eval ramp_ota {
    namespace import ::shapes::*
    variable gate
    variable drain

    # Pair gate nets
    # Each half of the input pair takes its gate net from here alone.
    set gate(XPP) INP
    set gate(XPN) INN
    set drain(XPP) MIR
    set drain(XPN) OUT

    # Pair fingers, one row each, dummies at the ends
    # The halves swap places between the rows, so both share one centroid.
    variable rows {
        {dummy XPP XPP XPN XPN dummy}
        {dummy XPN XPN XPP XPP dummy}
    }

    # Generator geometry of the pair, w = 10, l = 1
    variable finger_pitch 1.29
    variable strip_x 0.57
    variable pad_x 1.215
    variable row_pitch 11.18
    variable diff_low 0.83
    variable diff_high 10.83
    variable pad_low 0.51
    variable pad_high 22.33
    variable ring_right 8.88
    variable ring_top 22.84

    # Mirror load origin
    variable load_x 6.5
    variable load_y -5.0

    # Lines beside the pair
    variable line_x
    variable bus_y
    array set line_x {TAIL 9.6 MIR 10.5 OUT 11.4}
    array set bus_y {TAIL 1.8 MIR 4.8 OUT 7.8}
    variable trunk_low
    variable trunk_high
    variable spine_x
    array set trunk_low {INP -0.9 INN -1.5}
    array set trunk_high {INP 23.75 INN 24.35}
    array set spine_x {INP -1.5 INN -2.3}
    variable left_edge -4.6
    variable right_edge 12.8
}

proc ramp_ota::strip_nets {fingers} {
    variable drain
    set nets {}
    for {set strip 0} {$strip <= [llength $fingers]} {incr strip} {
        set left [lindex $fingers [expr {$strip - 1}]]
        set right [lindex $fingers $strip]
        if {$left eq $right && $left ne "dummy"} {
            lappend nets $drain($left)
        } else {
            lappend nets TAIL
        }
    }
    return $nets
}

# Wire one row of the pair
proc ramp_ota::pair_row {index fingers} {
    variable gate
    variable finger_pitch
    variable strip_x
    variable pad_x
    variable row_pitch
    variable diff_low
    variable diff_high
    variable pad_low
    variable pad_high
    variable ring_right
    variable ring_top
    variable line_x
    variable bus_y
    variable trunk_low
    variable trunk_high
    variable spine_x

    set dy [expr {$index * $row_pitch}]
    set strips [strip_nets $fingers]

    # Tie the outer strips to the ring
    set middle [expr {$dy + ($diff_low + $diff_high) / 2.0}]
    rect li 0 [expr {$middle - 0.3}] 0.6 [expr {$middle + 0.3}]
    rect li [expr {$ring_right - 0.6}] [expr {$middle - 0.3}] $ring_right [expr {$middle + 0.3}]

    # Collect the strips on one bus a net
    foreach net {TAIL MIR OUT} {
        set y [expr {$dy + $bus_y($net)}]
        set first ""
        for {set strip 0} {$strip < [llength $strips]} {incr strip} {
            if {[lindex $strips $strip] ne $net} continue
            set x [expr {$strip_x + $strip * $finger_pitch}]
            if {$first eq ""} {set first $x}
            via1 $x $y
        }
        segment m2 $first $y $line_x($net) $y 0.4
        via1 $line_x($net) $y
    }

    # Bring the gates out on the row's outer side
    if {$index == 0} {
        set pad_y $pad_low
        set ring_y 0
    } else {
        set pad_y $pad_high
        set ring_y $ring_top
    }
    set first 0
    while {$first < [llength $fingers]} {
        set name [lindex $fingers $first]
        set last $first
        while {[lindex $fingers [expr {$last + 1}]] eq $name} {incr last}
        set x1 [expr {$pad_x + $first * $finger_pitch}]
        set x2 [expr {$pad_x + $last * $finger_pitch}]
        set first [expr {$last + 1}]

        if {$name eq "dummy"} {
            rect li [expr {$x1 - 0.2}] $pad_y [expr {$x1 + 0.2}] $ring_y
            continue
        }
        set net $gate($name)
        if {$index == 0} {
            set trunk_y $trunk_low($net)
        } else {
            set trunk_y $trunk_high($net)
        }
        set x [expr {($x1 + $x2) / 2.0}]
        segment m1 $x1 $pad_y $x2 $pad_y 0.26
        via1 $x $pad_y
        segment m2 $x $pad_y $x $trunk_y
        via1 $x $trunk_y
        segment m1 $x $trunk_y $spine_x($net) $trunk_y 0.3
        via1 $spine_x($net) $trunk_y
    }
}

proc ramp_ota::draw {} {
    variable rows
    variable row_pitch
    variable bus_y
    variable line_x
    variable trunk_low
    variable trunk_high
    variable spine_x
    variable load_x
    variable load_y
    variable left_edge
    variable right_edge

    cellname create ramp_ota
    load ramp_ota

    # Place the pair in its own well and tap ring
    device pair sky130_fd_pr__pfet_01v8_lvt 0 0 w 10 l 1 nf 6 m 2 guard 1
    set index 0
    foreach fingers $rows {
        pair_row $index $fingers
        incr index
    }

    # Join the gate trunks on the left
    foreach net {INP INN} {
        segment m2 $spine_x($net) $trunk_low($net) $spine_x($net) $trunk_high($net)
    }

    # Place the mirror load below, shared source in the middle
    device load sky130_fd_pr__nfet_01v8 $load_x $load_y w 1 l 0.5 nf 2 guard 1 botc 0 topc 1
    set x $load_x
    set y $load_y

    # Join both gates to the diode drain
    rect m1 [expr {$x + 0.455}] [expr {$y + 1.475}] [expr {$x + 0.735}] [expr {$y + 1.865}]
    rect m1 [expr {$x + 0.735}] [expr {$y + 1.635}] [expr {$x + 1.985}] [expr {$y + 1.865}]
    rect m1 [expr {$x + 0.84}] [expr {$y + 1.635}] [expr {$x + 1.16}] -2.15
    segment m1 [expr {$x + 1.0}] -2.15 $line_x(MIR) -2.15
    segment m1 $line_x(MIR) -2.15 $line_x(MIR) [expr {$row_pitch + $bus_y(MIR)}]

    # Tie the shared source to the ring
    rect li [expr {$x + 1.275}] $y [expr {$x + 1.445}] [expr {$y + 0.5}]

    # Run the output drain up the right side
    set out_y [expr {$y + 0.975}]
    segment m1 [expr {$x + 2.15}] $out_y $line_x(OUT) $out_y
    segment m1 $line_x(OUT) $out_y $line_x(OUT) [expr {$row_pitch + $bus_y(OUT)}]

    # Run the tail line to the top
    segment m1 $line_x(TAIL) $bus_y(TAIL) $line_x(TAIL) 25.6

    # Tie the load ring to the VSS strap
    set tie_x [expr {$x + 1.36}]
    mcon $tie_x $y
    segment m1 $tie_x $y $tie_x -6.4
    via1 $tie_x -6.4

    # Label the ports
    port_pad VSS $left_edge -7.0 $right_edge -5.8 1
    via1 $spine_x(INP) 12.0
    segment m1 $spine_x(INP) 12.0 [expr {$left_edge + 0.6}] 12.0
    via1 [expr {$left_edge + 0.6}] 12.0
    port_pad INP $left_edge 11.4 [expr {$left_edge + 1.2}] 12.6 2
    segment m2 $spine_x(INN) 8.6 [expr {$left_edge + 0.6}] 8.6
    port_pad INN $left_edge 8.0 [expr {$left_edge + 1.2}] 9.2 3
    via1 $line_x(OUT) 4.0
    segment m2 $line_x(OUT) 4.0 [expr {$right_edge - 0.6}] 4.0
    port_pad OUT [expr {$right_edge - 1.2}] 3.4 $right_edge 4.6 4
    via1 $line_x(TAIL) 25.6
    port_pad TAIL [expr {$line_x(TAIL) - 0.6}] 25.0 [expr {$line_x(TAIL) + 0.6}] 26.2 5
}

ramp_ota::draw
