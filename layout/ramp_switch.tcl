# Ramp reset switch layout

source layout/shapes.tcl

namespace eval ramp_switch {
    namespace import ::shapes::*
    # Reset switch width, one finger
    variable switch_width 7

    # Columns, left to right: pull-up, pull-down and the pull-down's source strip
    # The switch stands alone in the last column, beside the RAMP port.
    variable columns {
        busy_inv  XM2  1   XM1  0.65 right
        start_a   XM5  1   XM3  1    none
        start_b   XM6  1   XM4  1    right
        gate_a    XM9  1   XM7  1    none
        gate_b    XM10 1   XM8  1    right
        merge_a   XM13 1.5 XM11 1    none
        merge_b   XM14 1.5 XM12 1    right
        drive     XM16 3   XM15 2    right
    }
    lappend columns switch {} 0 XM17 $switch_width left

    # Generator geometry of a one-finger l = 0.15 device with its ring
    variable device_width 1.58
    variable strip_x
    array set strip_x {left 0.57 right 1.01}
    variable pad_x 0.79
    variable pad_inset 0.515
    variable p_diff_low 0.835
    variable p_extra 1.31
    variable n_diff_low 0.475
    variable n_extra 1.26

    # Floorplan, with the channel between the rows
    variable column_pitch 2.78
    variable first_column 6.0
    variable p_bottom 0.0
    variable gate_via_gap 0.55
    variable track_pitch 0.6
    variable first_track -1.15
    variable tracks {DRIVE SEL GATEN STARTN BUSYB GATE START BUSY}
    variable n_top [expr {$first_track - $track_pitch * [llength $tracks] - $gate_via_gap}]
}

proc ramp_switch::track_y {net} {
    variable tracks
    variable first_track
    variable track_pitch
    return [expr {$first_track - $track_pitch * [lsearch $tracks $net]}]
}

# Take a drain on metal2 to a vertical at x
proc ramp_switch::drain_stub {column y x} {
    variable column_x
    variable strip_x
    set strip [expr {$column_x($column) + $strip_x(left)}]
    via1 $strip $y
    segment m2 $strip $y $x $y
}

# Join a gate output on a vertical in the gap left of its first column
proc ramp_switch::output {net pull_ups pull_downs} {
    variable column_x
    variable p_mid
    variable n_mid
    variable p_bottom
    variable n_top
    variable output_x

    set x [expr {$column_x([lindex $pull_ups 0]) - 0.6}]
    set high $p_bottom
    foreach column $pull_ups {
        set y $p_mid($column)
        set high [expr {max($high, $y)}]
        drain_stub $column $y $x
    }
    set low $n_top
    foreach column $pull_downs {
        set y $n_mid($column)
        set low [expr {min($low, $y)}]
        drain_stub $column $y $x
    }
    segment m2 $x $high $x $low
    set output_x($net) $x
}

# Run a channel track on metal1 between two verticals
proc ramp_switch::run {net from to} {
    set y [track_y $net]
    segment m1 $from $y $to $y 0.3
    via1 $from $y
    via1 $to $y
}

proc ramp_switch::draw {} {
    variable switch_width
    variable columns
    variable device_width
    variable strip_x
    variable pad_x
    variable pad_inset
    variable p_diff_low
    variable p_extra
    variable n_diff_low
    variable n_extra
    variable column_pitch
    variable first_column
    variable p_bottom
    variable gate_via_gap
    variable n_top
    variable column_x
    variable p_mid
    variable n_mid
    variable output_x
    array unset column_x
    array unset p_mid
    array unset n_mid
    array unset output_x

    cellname create ramp_switch
    load ramp_switch

    # Place the devices, pull-ups above the channel and pull-downs below
    set index 0
    set p_top $p_bottom
    set n_bottom $n_top
    foreach {column p_name p_width n_name n_width n_source} $columns {
        set x [expr {$first_column + $index * $column_pitch}]
        set column_x($column) $x
        if {$p_name ne ""} {
            device $p_name sky130_fd_pr__pfet_01v8 $x $p_bottom \
                w $p_width l 0.15 nf 1 guard 1 topc 0 botc 1
            set p_mid($column) [expr {$p_bottom + $p_diff_low + $p_width / 2.0}]
            set p_ring($column) [expr {$p_bottom + $p_width + $p_extra}]
            set p_top [expr {max($p_top, $p_ring($column))}]
        }
        set n_ring($column) [expr {$n_top - $n_width - $n_extra}]
        device $n_name sky130_fd_pr__nfet_01v8 $x $n_ring($column) \
            w $n_width l 0.15 nf 1 guard 1 topc 1 botc 0
        set n_mid($column) [expr {$n_ring($column) + $n_diff_low + $n_width / 2.0}]
        set n_bottom [expr {min($n_bottom, $n_ring($column))}]
        incr index
    }

    # Merge the pull-up wells
    rect nwell [expr {$first_column - 0.6}] [expr {$p_bottom - 0.265}] \
        [expr {$column_x(drive) + $device_width + 0.6}] [expr {$p_top + 0.265}]

    # Tie sources and rings to the rails
    set vdd_y [expr {$p_top + 1.1}]
    set vss_y [expr {$n_bottom - 1.1}]
    foreach {column p_name p_width n_name n_width n_source} $columns {
        set pad [expr {$column_x($column) + $pad_x}]
        if {$p_name ne ""} {
            set ring $p_ring($column)
            set strip [expr {$column_x($column) + $strip_x(right)}]
            rect li [expr {$strip - 0.085}] [expr {$ring - 0.5}] [expr {$strip + 0.085}] $ring
            mcon $pad $ring
            segment m1 $pad $ring $pad $vdd_y 0.29
            via1 $pad $vdd_y
        }
        set ring $n_ring($column)
        if {$n_source ne "none"} {
            set strip [expr {$column_x($column) + $strip_x($n_source)}]
            rect li [expr {$strip - 0.085}] $ring [expr {$strip + 0.085}] [expr {$ring + 0.5}]
        }
        mcon $pad $ring
        segment m1 $pad $ring $pad $vss_y 0.29
        via1 $pad $vss_y
    }

    # Join the stacked pull-downs at their middle node
    foreach {upper lower} {start_a start_b gate_a gate_b merge_a merge_b} {
        set y $n_mid($upper)
        segment m1 [expr {$column_x($upper) + $strip_x(right)}] $y \
            [expr {$column_x($lower) + $strip_x(left)}] $y 0.26
    }

    # Bring each gate into the channel
    foreach {column p_name p_width n_name n_width n_source} $columns {
        set pad [expr {$column_x($column) + $pad_x}]
        set low_via [expr {$n_top + $gate_via_gap}]
        rect m1 [expr {$pad - 0.16}] [expr {$n_top - $pad_inset}] [expr {$pad + 0.16}] $low_via
        via1 $pad $low_via
        if {$p_name ne ""} {
            set high_via [expr {$p_bottom - $gate_via_gap}]
            rect m1 [expr {$pad - 0.16}] [expr {$p_bottom + $pad_inset}] [expr {$pad + 0.16}] $high_via
            via1 $pad $high_via
        } else {
            set high_via [track_y DRIVE]
        }
        segment m2 $pad $high_via $pad $low_via
        set gate_x($column) $pad
    }

    # Join the drains of each gate
    output BUSYB busy_inv busy_inv
    output STARTN {start_a start_b} start_a
    output GATEN {gate_a gate_b} gate_a
    output SEL {merge_a merge_b} merge_a
    output DRIVE drive drive

    # Route the channel
    run BUSYB $output_x(BUSYB) $gate_x(gate_b)
    run STARTN $output_x(STARTN) $gate_x(merge_a)
    run GATEN $output_x(GATEN) $gate_x(merge_b)
    run SEL $output_x(SEL) $gate_x(drive)
    run DRIVE $output_x(DRIVE) $gate_x(switch)

    # Bring the inputs in from the left
    foreach {net port_x targets index} {
        GATE  0.0 {gate_a}             3
        START 1.6 {start_a}            4
        BUSY  3.2 {busy_inv start_b}   5
    } {
        set y [track_y $net]
        run $net [expr {$port_x + 0.6}] $gate_x([lindex $targets end])
        foreach target $targets {via1 $gate_x($target) $y}
        port_pad $net $port_x [expr {$y - 0.6}] [expr {$port_x + 1.2}] [expr {$y + 0.6}] $index
    }

    # Take RAMP from the switch drain to the right edge
    set drain_x [expr {$column_x(switch) + $strip_x(right)}]
    set drain_low [expr {$n_ring(switch) + $n_diff_low}]
    set via_count [expr {max(1, int(($switch_width - 0.1) / 0.6))}]
    set via_step [expr {$switch_width / $via_count}]
    for {set step 0} {$step < $via_count} {incr step} {
        via1 $drain_x [expr {$drain_low + $via_step * ($step + 0.5)}]
    }
    set right_edge [expr {$column_x(switch) + $device_width + 1.4}]
    set ramp_high [expr {$drain_low + max($switch_width, 1.2)}]
    rect m2 [expr {$drain_x - 0.16}] $drain_low [expr {$right_edge - 1.2}] $ramp_high
    port_pad RAMP [expr {$right_edge - 1.2}] $drain_low $right_edge [expr {$drain_low + 1.2}] 6

    # Label the rails
    port_pad VDD 0.0 [expr {$vdd_y - 0.6}] $right_edge [expr {$vdd_y + 0.6}] 1
    port_pad VSS 0.0 [expr {$vss_y - 0.6}] $right_edge [expr {$vss_y + 0.6}] 2
}

ramp_switch::draw
