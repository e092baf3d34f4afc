# Bias line capacitor layout

source layout/shapes.tcl

namespace eval supply_caps {
    namespace import ::shapes::*

    # Capacitor units of 100 um2 on each bias line
    variable units
    array set units {BIASP 4 BIASC 1 RAIL 1}

    # BIASP units beyond this count go to supply_caps_right, which the core sets beside supply_caps
    variable left_limit 16

    # Generator geometry of a w = 10, l = 10 array, two fingers a row, from its boundary's lower left corner
    variable size 10
    variable centre 10.86
    variable row_pitch 11.18
    variable first_diff 0.83
    variable frame 0.48
    variable ring_x {0 21.72}
    variable strip_x {-10.29 10.29}
    variable finger_gap 0.33
    variable well_edge 0.265

    # Space between the wells' boundaries, which leaves the wells themselves 1.37 um apart
    variable well_gap 1.9

    # Trunks over the fingers on metal2, from the centre line
    # BIASP runs over the left fingers and BIASC and RAIL over the right. A supply's spine runs
    # on metal3 alone, for the core's supply run to drop onto, so that BIASP can pass under it
    # on metal2 to the right cell.
    variable trunk_x
    array set trunk_x {BIASP -7.0 VDD -4.0 BIASC 3.0 RAIL 7.0}
    variable pin_low -1.4
}

# Rows of two fingers for the given nets and unit counts, in order
# A dummy finger fills a net's odd place, on the side away from the net's trunk, with its gate
# tied to the supply strip beside it.
proc supply_caps::rows {args} {
    variable trunk_x
    set rows {}
    foreach {net count} $args {
        for {set remaining $count} {$remaining >= 2} {incr remaining -2} {
            lappend rows [list $net $net]
        }
        if {$count % 2} {
            lappend rows [expr {$trunk_x($net) < 0 ? [list $net dummy] : [list dummy $net]}]
        }
    }
    return $rows
}

# Each cell's wells from the bottom, with the well's supply and its rows, left finger first
# BIASP has the lower well of supply_caps, nearest the channel that feeds the trunks.
proc supply_caps::plan {} {
    variable units
    variable left_limit
    set left [expr {min($units(BIASP), $left_limit)}]
    set cells [dict create]
    foreach {cell supply rows} [list \
            supply_caps VDD [rows BIASP $left] \
            supply_caps VDD [rows BIASC $units(BIASC) RAIL $units(RAIL)] \
            supply_caps_right VDD [rows BIASP [expr {$units(BIASP) - $left}]]] {
        if {[llength $rows]} { dict lappend cells $cell $supply $rows }
    }
    return $cells
}

proc supply_caps::draw {} {
    variable size
    variable centre
    variable row_pitch
    variable first_diff
    variable frame
    variable ring_x
    variable strip_x
    variable finger_gap
    variable well_edge
    variable well_gap
    variable trunk_x
    variable pin_low

    set index 0
    dict for {cell wells} [plan] {
        cellname create $cell
        load $cell

        set reach [dict create]
        set base 0.0
        foreach {supply rows} $wells {
            # Place the well's fingers in one guard ring
            device well$index sky130_fd_pr__pfet_01v8_lvt 0 $base w $size l $size nf 2 m [llength $rows] guard 1

            set row 0
            foreach nets $rows {
                set diff_low [expr {$base + $first_diff + $row * $row_pitch}]
                set gate_y [expr {$diff_low - 0.32}]
                set middle [expr {$diff_low + $size / 2.0}]

                # Tie sources, drains and the ring to the supply across the row's middle
                lassign $ring_x left right
                segment m1 $left $middle $right $middle 0.4
                mcon $left $middle
                mcon $right $middle
                via1 [expr {$centre + $trunk_x($supply)}] $middle
                dict lappend reach $supply $middle

                # Take each gate from its lower contact strip to its trunk, or a dummy's to its outer strip
                if {[lindex $nets 0] eq [lindex $nets 1]} {
                    segment m1 [expr {$centre - $finger_gap}] $gate_y [expr {$centre + $finger_gap}] $gate_y 0.23
                }
                foreach net $nets side {0 1} {
                    if {$net eq "dummy"} {
                        set x [expr {$centre + [lindex $strip_x $side]}]
                        rect m1 [expr {$x - 0.3}] [expr {$gate_y - 0.115}] [expr {$x + 0.3}] [expr {$diff_low + 0.3}]
                        continue
                    }
                    via1 [expr {$centre + $trunk_x($net)}] $gate_y
                    dict lappend reach $net $gate_y
                }
                incr row
            }
            set top [expr {$base + [llength $rows] * $row_pitch + $frame}]
            set base [expr {$top + $well_gap}]
            incr index
        }

        # Fill the gaps between the wells and the strip under the pins with n-well
        # The gate trunks cross these on their way to the pins, and over bare substrate they would
        # count to VSS, against the ripple ratio.
        lassign $ring_x left right
        rect nwell [expr {$left - $well_edge}] $pin_low [expr {$right + $well_edge}] [expr {$top + $well_edge}]

        # Run each supply's spine from its lowest row to its highest, with a via2 at each row
        dict for {net ys} $reach {
            if {$net in {BIASP BIASC RAIL}} continue
            set x [expr {$centre + $trunk_x($net)}]
            set low [tcl::mathfunc::min {*}$ys]
            set high [tcl::mathfunc::max {*}$ys]
            foreach y $ys {
                rect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
            }
            rect m3 [expr {$x - 0.3}] [expr {$low - 0.3}] [expr {$x + 0.3}] [expr {$high + 0.3}]
            label $net c metal3
            port make
        }

        # Run each gate trunk from a pin below the wells up to the cell's top edge, where the core takes it on
        foreach net {BIASP BIASC RAIL} {
            if {![dict exists $reach $net]} continue
            set x [expr {$centre + $trunk_x($net)}]
            segment m2 $x $pin_low $x [expr {$top + $well_edge - 0.2}] 0.4
            rect m2 [expr {$x - 0.2}] $pin_low [expr {$x + 0.2}] [expr {$pin_low + 0.6}]
            label $net c metal2
            port make
        }
    }
}

supply_caps::draw
