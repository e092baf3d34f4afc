# Ramp capacitor layout

source layout/shapes.tcl

namespace eval ramp_cap {
    namespace import ::shapes::rect

    # Unit size, pitch and the generator's plates relative to a unit
    variable unit 24.85
    variable pitch 28.5
    variable bottom_top 25.25
    variable bottom_right 26.71
    variable top_low 0.395
    variable top_high 24.855
}

proc ramp_cap::draw {} {
    variable unit
    variable pitch
    variable bottom_top
    variable bottom_right
    variable top_low
    variable top_high

    cellname create ramp_cap
    load ramp_cap

    # Place the four units, 2 x 2
    foreach {name column row} {c1 0 0  c2 1 0  c3 0 1  c4 1 1} {
        set x [expr {$column * $pitch}]
        set y [expr {$row * $pitch}]
        box values ${x}um ${y}um ${x}um ${y}um
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $unit l $unit
        cellname rename [instance list celldef $name] ramp_cap_$name
    }

    # Join the bottom plates on metal3
    # The rows meet only under each unit's contact strip, so that the
    # metal4 bar between the rows crosses little metal3.
    set right [expr {$pitch + $bottom_right}]
    rect m3 0 -3.0 $right 0
    foreach column {0 1} {
        set x [expr {$column * $pitch + $bottom_right}]
        rect m3 [expr {$x - 1.0}] $bottom_top $x $pitch
    }

    # Join the top plates on metal4 between the rows
    # Each unit's bottom-plate contact is a metal4 strip on its right edge,
    # so the bar keeps to the gap between the rows.
    set bar_low [expr {$bottom_top + 0.6}]
    set bar_high [expr {$pitch - 0.6}]
    rect m4 -3.0 $bar_low [expr {$pitch + $top_high}] $bar_high
    foreach column {0 1} {
        set x1 [expr {$column * $pitch + $top_low}]
        set x2 [expr {$column * $pitch + $top_high}]
        rect m4 $x1 $top_high $x2 $bar_high
        rect m4 $x1 $bar_low $x2 [expr {$pitch + $top_low}]
    }

    # Label the ports
    rect m4 -3.0 $bar_low -1.0 $bar_high
    label RAMP c metal4
    port make 1
    rect m3 0 -3.0 $right -1.0
    label VSS c metal3
    port make 2
}

ramp_cap::draw
