# Painting steps shared by the leaf scripts

namespace eval shapes {
    namespace export rect segment via1 mcon device port_pad
}

proc shapes::rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um \
        [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

# Paint a line of the given width centred on its end points
proc shapes::segment {layer x1 y1 x2 y2 {width 0.32}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

proc shapes::via1 {x y} {
    segment m1 $x $y $x $y
    segment m2 $x $y $x $y
    segment via1 $x $y $x $y 0.26
}

proc shapes::mcon {x y} {
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    segment mcon $x $y $x $y 0.17
}

# Generate a kit device at x, y, named after the calling leaf
proc shapes::device {name type x y args} {
    set leaf [namespace tail [uplevel 1 namespace current]]
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::$type $name {*}$args
    cellname rename [instance list celldef $name] ${leaf}_$name
}

proc shapes::port_pad {name x1 y1 x2 y2 index} {
    rect m2 $x1 $y1 $x2 $y2
    label $name c metal2
    port make $index
}
