# Reference capacitor layout

source layout/shapes.tcl

namespace eval reference_cap {
    namespace import ::shapes::*

    # Unit size, and the generator's plates from its lower left corner
    variable size 20
    variable top_plate {0.395 0.395 20.005 20.005}
    variable bottom_plate {0 0 21.86 20.4}
}

proc reference_cap::draw {} {
    variable size
    variable top_plate
    variable bottom_plate

    cellname create reference_cap
    load reference_cap
    device unit sky130_fd_pr__cap_mim_m3_1 0 0 w $size l $size

    # Label each plate over its whole area, so that the core can join units edge to edge
    rect m4 {*}$top_plate
    label TOP c metal4
    port make 1
    rect m3 {*}$bottom_plate
    label VSS c metal3
    port make 2
}

reference_cap::draw
