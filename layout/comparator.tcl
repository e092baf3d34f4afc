# Ramp comparator layout

namespace eval comparator {
    variable cell comparator

    # Finger sizes (um)
    variable pair_w 4
    variable pair_l 1
    variable mirror_w 0.75
    variable mirror_l 4
    variable driver_w 0.75
    variable driver_l 1
    variable load_w 1
    variable load_l 1
    variable bias_w 1
    variable bias_l 2
    variable logic_p_w 1.68
    variable logic_n_w 0.42
    variable cap_w 5
    variable cap_l 5

    # Fingers of the pbias capacitor
    variable cap_fingers 2

    # Room added at the left of the nfet row under the pbias capacitor, which sits left of the pair's dummy
    # It holds two fingers at most. The core places the comparator and the capacitors above it by this room.
    # The bias row's two risers pass up through it.
    variable cap_room 2.1

    # Spacing between neighbouring devices' outer contacts, and the channel's track pitch
    variable gap 0.6
    variable pitch 0.6

    # Channel tracks by net, 1 at the top
    # Keep preout on the lowest track, so the driver's gate stub stays short beside its drain.
    variable lane
    array set lane {ctail 1 flag 1 inp 2 sharp 2 cbias 3 pbias 3 busy 3 mirror 4 compb 4 gain 5 comp 5 preout 6}
    variable lanes 6

    # Rows and outline, set by floorplan
    # The load bias mirror has a row of its own under the nfet row, sharing its tap ring's lower edge.
    variable bias_bottom 0.5
    variable bias_edge
    variable sub_bottom
    variable sub_top
    variable well_bottom
    variable well_top
    variable nmos_edge
    variable pmos_edge
    variable pmos_top
    variable ring_left 1.8
    variable ring_right
    variable pad_left
    variable width
    variable height

    proc rect {layer x1 y1 x2 y2} {
        box values ${x1}um ${y1}um ${x2}um ${y2}um
        paint $layer
    }

    proc via1 {x y} {
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }

    proc mcon {x y} {
        rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    }

    proc vwire {layer x y1 y2 {w 0.23}} {
        set half [expr {$w / 2.0}]
        rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
    }

    # Height of a net's channel track
    proc track_y {net} {
        variable lane
        variable lanes
        variable pitch
        variable sub_top
        return [expr {$sub_top + 0.45 + ($lanes - $lane($net)) * $pitch}]
    }

    # Draw a net's metal2 track spanning the given columns
    proc track {net args} {
        set y [track_y $net]
        set xs [lsort -real $args]
        rect m2 [expr {[lindex $xs 0] - 0.16}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.16}] [expr {$y + 0.15}]
    }

    # Run a metal1 stub to a net's track
    proc stub {x from net} {
        set y [track_y $net]
        vwire m1 $x $from $y
        via1 $x $y
    }

    # Width of a strip from its first to its last contact
    proc span {l nf} {
        return [expr {$nf * ($l + 0.29)}]
    }

    # Centre the next strip of a row after the cursor, and move the cursor past it
    proc next {cursor_name l nf} {
        variable gap
        upvar $cursor_name cursor
        set half [expr {[span $l $nf] / 2.0}]
        set x [expr {$cursor + $half}]
        set cursor [expr {$x + $half + $gap}]
        return $x
    }

    # Diffusion edge of a row and the ring lines on either side
    # Row b is the load bias mirror's row under the nfet row. A pfet row's diffusion edge is its lower one.
    proc lines {row} {
        foreach name {pmos_edge nmos_edge bias_edge well_bottom well_top sub_bottom sub_top bias_bottom} {
            variable $name
        }
        switch $row {
            p {return [list $pmos_edge $well_bottom $well_top]}
            n {return [list $nmos_edge $sub_bottom $sub_top]}
            b {return [list $bias_edge $bias_bottom $sub_bottom]}
        }
    }

    # Generate a kit device with its diffusion edge at edge
    # A pfet row has its gate contacts below the diffusion and an nfet row above, and the generator
    # centres the cell on that lopsided outline, so the origin sits off the diffusion centre.
    proc device {name model w l nf row x edge} {
        variable cell
        switch $row {
            p {set contacts {topc 0 botc 1}; set y [expr {$edge + $w / 2.0 - 0.18}]}
            n - b {set contacts {topc 1 botc 0}; set y [expr {$edge - $w / 2.0 + 0.155}]}
            both {set contacts {topc 1 botc 1}; set y [expr {$edge + $w / 2.0}]}
        }
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$model scratch_$name w $w l $l nf $nf m 1 \
            guard 0 viagate 0 {*}$contacts
        cellname rename [instance list celldef scratch_$name] ${cell}_$name
        select cell scratch_$name
        delete
        getcell ${cell}_$name child 0 0 parent ${x}um ${y}um
        identify $name
        select clear
    }

    # Source and drain centres of a strip
    proc terminals {x l nf} {
        set pitch [expr {$l + 0.29}]
        set centres {}
        for {set k 0} {$k <= $nf} {incr k} {
            lappend centres [expr {$x + ($k - $nf / 2.0) * $pitch}]
        }
        return $centres
    }

    proc gates {x l nf} {
        set pitch [expr {$l + 0.29}]
        set centres {}
        for {set k 1} {$k <= $nf} {incr k} {
            lappend centres [expr {$x + ($k - 0.5 - $nf / 2.0) * $pitch}]
        }
        return $centres
    }

    # Join gate contacts in local interconnect
    proc strap {row x1 x2} {
        set edge [lindex [lines $row] 0]
        if {$row eq "p"} {
            rect li $x1 [expr {$edge - 0.535}] $x2 [expr {$edge - 0.235}]
        } else {
            rect li $x1 [expr {$edge + 0.19}] $x2 [expr {$edge + 0.535}]
        }
    }

    # Contact a gate strap to metal1
    proc gate_contact {row x} {
        set edge [lindex [lines $row] 0]
        set y [expr {$row eq "p" ? $edge - 0.45 : $edge + 0.45}]
        mcon $x $y
        return $y
    }

    # Tie a source to the row's ring
    proc to_ring {row x w} {
        lassign [lines $row] edge below above
        if {$row eq "p"} {
            vwire li $x [expr {$edge + $w}] [expr {$above - 0.07}] 0.17
        } else {
            vwire li $x [expr {$edge - $w}] [expr {$below + 0.07}] 0.17
        }
    }

    # Join a gate strap to its drain
    proc diode {row x} {
        set edge [lindex [lines $row] 0]
        set strap_y [expr {$row eq "p" ? $edge - 0.3 : $edge + 0.3}]
        vwire li $x $strap_y $edge 0.17
    }

    # Draw a dummy with every terminal on the row's supply
    proc dummy {name model w l row x} {
        lassign [lines $row] edge below above
        device $name $model $w $l 1 $row $x $edge
        foreach terminal [terminals $x $l 1] {to_ring $row $terminal $w}
        if {$row eq "p"} {
            rect li [expr {$x - 0.085}] [expr {$below + 0.05}] [expr {$x + 0.085}] [expr {$edge - 0.235}]
        } else {
            rect li [expr {$x - 0.085}] [expr {$edge + 0.19}] [expr {$x + 0.085}] [expr {$above - 0.05}]
        }
    }

    # Draw a tap ring on its centre line
    proc ring {x1 y1 x2 y2 diff contact} {
        foreach {a b c d} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
            rect li [expr {$a - 0.085}] $b [expr {$c + 0.085}] $d
            rect $diff [expr {$a - 0.085}] $b [expr {$c + 0.085}] $d
            rect $contact [expr {$a - 0.085}] [expr {$b + 0.3}] [expr {$c + 0.085}] [expr {$d - 0.3}]
        }
        foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
            rect li [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
            rect $diff [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
            rect $contact [expr {$a + 0.3}] [expr {$b - 0.085}] [expr {$c - 0.3}] [expr {$d + 0.085}]
        }
    }

    # Tie a ring to the supply strap above it
    proc strap_ties {y x1 x2} {
        for {set x $x1} {$x < $x2} {set x [expr {$x + 2.0}]} {
            mcon $x $y
            rect m1 [expr {$x - 0.145}] [expr {$y - 0.16}] [expr {$x + 0.61}] [expr {$y + 0.16}]
            via1 [expr {$x + 0.45}] $y
        }
    }

    proc port_pad {name x1 y1 x2 y2} {
        rect m2 $x1 $y1 $x2 $y2
        box values ${x1}um ${y1}um ${x2}um ${y2}um
        label $name c metal2
        port make
    }

    # Set the rows' heights from the widest fingers and the track count
    proc floorplan {} {
        foreach name {pair_w mirror_w driver_w load_w bias_w logic_p_w logic_n_w lanes pitch bias_bottom bias_edge sub_bottom sub_top well_bottom well_top nmos_edge pmos_edge pmos_top height} {
            variable $name
        }
        set bias_edge [expr {$bias_bottom + 0.5 + $bias_w}]
        set sub_bottom [expr {$bias_edge + 0.85}]
        set nmos_edge [expr {$sub_bottom + 0.5 + max($mirror_w, $driver_w, $logic_n_w)}]
        set sub_top [expr {$nmos_edge + 0.85}]
        set well_bottom [expr {$sub_top + 0.45 + ($lanes - 1) * $pitch + 0.35}]
        set pmos_edge [expr {$well_bottom + 0.85}]
        set pmos_top [expr {$pmos_edge + max($pair_w, $load_w, $logic_p_w)}]
        set well_top [expr {$pmos_top + 1.8}]
        set height [expr {$well_top + 0.7}]
    }

    proc draw {} {
        foreach name {cell pair_w pair_l mirror_w mirror_l driver_w driver_l load_w load_l bias_w bias_l logic_p_w logic_n_w cap_w cap_l cap_fingers cap_room gap bias_bottom bias_edge sub_bottom sub_top well_bottom well_top nmos_edge pmos_edge pmos_top ring_left ring_right pad_left width height} {
            variable $name
        }
        floorplan
        cellname create $cell
        load $cell

        # Place the nfet row: the mirror and the gain stage driver between the mirror's dummies
        set nmos [expr {$ring_left + 0.7 + $cap_room}]
        set mirror_dummy_left_x [next nmos $mirror_l 1]
        set mirror_x [next nmos $mirror_l 4]
        set driver_x [next nmos $driver_l 1]
        set mirror_dummy_right_x [next nmos $mirror_l 1]

        # Place the pfet row: the pair over the mirror, then the load
        # Set the pair's left preout drain over the mirror's, so that both take one stub.
        set pair_x [expr {$mirror_x + 2 * ($pair_l + 0.29)}]
        set pair_dummy_left_x [expr {$pair_x - ([span $pair_l 8] + [span $pair_l 1]) / 2.0 - $gap}]
        set pmos [expr {$pair_x + [span $pair_l 8] / 2.0 + $gap}]
        set pair_dummy_right_x [next pmos $pair_l 1]
        set load_x [next pmos $load_l 4]

        # Place the bias row from the left
        set bias [expr {$ring_left + 0.7}]
        set bias_dummy_left_x [next bias $bias_l 1]
        set bias_x [next bias $bias_l 2]
        set bias_dummy_right_x [next bias $bias_l 1]

        # Start the logic after the longer row
        set logic_left [expr {max($nmos, $pmos) + 0.05}]
        set ring_right [expr {$logic_left + 0.44 + 4 * 1.2 + 0.58}]
        set pad_left [expr {$ring_right + 0.6}]
        set width [expr {$ring_right + 1.8}]

        # Input pair, ABBA twice with XM1 outside
        device pair pfet_01v8_lvt $pair_w $pair_l 8 both $pair_x $pmos_edge
        lassign [terminals $pair_x $pair_l 8] p0 p1 p2 p3 p4 p5 p6 p7 p8
        lassign [gates $pair_x $pair_l 8] g1 g2 g3 g4 g5 g6 g7 g8
        dummy pair_dummy_left pfet_01v8_lvt $pair_w $pair_l p $pair_dummy_left_x
        dummy pair_dummy_right pfet_01v8_lvt $pair_w $pair_l p $pair_dummy_right_x
        foreach x [list $p0 $p4 $p8] {stub $x $pmos_edge mirror}
        foreach x [list $p1 $p3 $p5 $p7] {stub $x $pmos_edge ctail}
        foreach x [list $p2 $p6] {stub $x $pmos_edge preout}

        # INP from the XM1 fingers' lower contacts, at both ends and between the middle two
        set half_l [expr {$pair_l / 2.0}]
        set inp_left [expr {$p0 - 0.42}]
        set inp_right [expr {$p8 + 0.42}]
        strap p [expr {$inp_left - 0.085}] [expr {$g1 + $half_l}]
        strap p [expr {$g4 - $half_l}] [expr {$g5 + $half_l}]
        strap p [expr {$g8 - $half_l}] [expr {$inp_right + 0.085}]
        foreach x [list $inp_left $g4 $inp_right] {stub $x [gate_contact p $x] inp}

        # INN from the XM2 fingers' upper contacts
        set inn_y [expr {$pmos_top + 0.85}]
        foreach {x first second} [list $p2 $g2 $g3 $p6 $g6 $g7] {
            rect li [expr {$first - $half_l}] [expr {$pmos_top + 0.235}] [expr {$second + $half_l}] [expr {$pmos_top + 0.535}]
            mcon $x [expr {$pmos_top + 0.45}]
            vwire m1 $x [expr {$pmos_top + 0.45}] $inn_y
            via1 $x $inn_y
        }

        # pbias capacitor XMBC0 left of the pair's dummy, gates to the pbias track
        # Its 5 um diffusion stands 1 um above the row, which the ring above still clears.
        set pbias_columns {}
        if {$cap_fingers > 0} {
            set cap_x [expr {$pair_dummy_left_x - ([span $pair_l 1] + [span $cap_l $cap_fingers]) / 2.0 - $gap}]
            device pbias_cap pfet_01v8_lvt $cap_w $cap_l $cap_fingers p $cap_x $pmos_edge
            set cap_gates [gates $cap_x $cap_l $cap_fingers]
            set cap_gate [lindex $cap_gates end]
            strap p [expr {[lindex $cap_gates 0] - $cap_l / 2.0}] [expr {$cap_gate + $cap_l / 2.0}]
            foreach terminal [terminals $cap_x $cap_l $cap_fingers] {to_ring p $terminal $cap_w}
            stub $cap_gate [gate_contact p $cap_gate] pbias
            lappend pbias_columns $cap_gate
        }

        # Load bias diode XMB4 right of the three XMT2 fingers
        device load pfet_01v8 $load_w $load_l 4 p $load_x $pmos_edge
        lassign [terminals $load_x $load_l 4] t0 t1 t2 t3 t4
        lassign [gates $load_x $load_l 4] tg1
        strap p [expr {$tg1 - $load_l / 2.0}] [expr {$t4 + 0.085}]
        diode p $t4
        to_ring p $t1 $load_w
        to_ring p $t3 $load_w
        stub $t0 $pmos_edge gain
        stub $t2 $pmos_edge gain
        stub $t4 $pmos_edge pbias

        # Mirror load, ABBA with XM3 outside
        device mirror nfet_01v8_lvt $mirror_w $mirror_l 4 n $mirror_x $nmos_edge
        lassign [terminals $mirror_x $mirror_l 4] m0 m1 m2 m3 m4
        strap n [expr {$m0 - 0.085}] [expr {$m4 + 0.085}]
        diode n $m0
        diode n $m4
        to_ring n $m1 $mirror_w
        to_ring n $m3 $mirror_w
        stub $m0 $nmos_edge mirror
        stub $m2 $nmos_edge preout
        dummy mirror_dummy_left nfet_01v8_lvt $mirror_w $mirror_l n $mirror_dummy_left_x
        dummy mirror_dummy_right nfet_01v8_lvt $mirror_w $mirror_l n $mirror_dummy_right_x

        # Gain stage driver, drain on the mirror's side
        device driver nfet_01v8_lvt $driver_w $driver_l 1 n $driver_x $nmos_edge
        lassign [terminals $driver_x $driver_l 1] d0 d1
        strap n [expr {$driver_x - $driver_l / 2.0}] [expr {$driver_x + $driver_l / 2.0}]
        to_ring n $d1 $driver_w
        stub $d0 $nmos_edge gain
        stub $driver_x [gate_contact n $driver_x] preout

        # Load bias mirror, XMB2 left of XMB3
        device bias nfet_01v8 $bias_w $bias_l 2 b $bias_x $bias_edge
        lassign [terminals $bias_x $bias_l 2] b0 b1 b2
        lassign [gates $bias_x $bias_l 2] bg1 bg2
        strap b [expr {$b0 - 0.085}] [expr {$bg2 + $bias_l / 2.0}]
        diode b $b0
        to_ring b $b1 $bias_w
        dummy bias_dummy_left nfet_01v8 $bias_w $bias_l b $bias_dummy_left_x
        dummy bias_dummy_right nfet_01v8 $bias_w $bias_l b $bias_dummy_right_x

        # CBIAS and PBIAS up through the room left of the nfet row
        # PBIAS jogs above CBIAS, so that neither crosses the other.
        set cbias_x [expr {$ring_left + 0.6}]
        set pbias_x [expr {$ring_left + 1.8}]
        foreach {net x terminal rise} [list cbias $cbias_x $b0 0.35 pbias $pbias_x $b2 0.8] {
            set y [expr {$bias_edge + $rise}]
            vwire m1 $terminal $bias_edge $y
            rect m1 [expr {$x - 0.115}] [expr {$y - 0.115}] [expr {$terminal + 0.115}] [expr {$y + 0.115}]
            stub $x $y $net
        }

        # Logic columns, pfet above nfet
        # Each gate is contacted under its device's left terminal, a supply or the NOR's stack node,
        # so the gate and drain lines cross the channel straight.
        set x [expr {$logic_left + 0.22}]
        foreach {pname nname pw} [list xm7 xm6 0.84 xm9 xm8 0.84 xm11 xm10 0.84 xm14 xm13 $logic_p_w xm15 xm12 $logic_p_w] {
            device $pname pfet_01v8 $pw 0.15 1 p $x $pmos_edge
            device $nname nfet_01v8 $logic_n_w 0.15 1 n $x $nmos_edge
            set gate_x [expr {$x - 0.22}]
            strap p [expr {$gate_x - 0.085}] [expr {$x + 0.165}]
            strap n [expr {$gate_x - 0.085}] [expr {$x + 0.165}]
            vwire m1 $gate_x [gate_contact p $gate_x] [gate_contact n $gate_x]
            if {$pname ne "xm15"} {to_ring p $gate_x $pw}
            to_ring n $gate_x $logic_n_w
            set column($pname) [list $gate_x [expr {$x + 0.22}]]
            set x [expr {$x + 1.2}]
        }
        lassign $column(xm7) gain_gate sharp_drain
        lassign $column(xm9) sharp_gate compb_drain
        lassign $column(xm11) comp_gate comp_drain
        lassign $column(xm14) busy_gate nor_drain
        lassign $column(xm15) flag_gate flag_drain
        foreach x [list $sharp_drain $compb_drain $comp_drain $flag_drain] {
            vwire m1 $x $nmos_edge $pmos_edge
        }
        vwire m1 $nor_drain $nmos_edge [track_y flag]

        # NOR stack over the devices
        set stack_y [expr {$pmos_edge + $logic_p_w + 0.32}]
        rect li [expr {$nor_drain - 0.085}] [expr {$pmos_edge + $logic_p_w - 0.02}] [expr {$nor_drain + 0.085}] [expr {$stack_y + 0.17}]
        rect li [expr {$flag_gate - 0.085}] [expr {$pmos_edge + $logic_p_w - 0.02}] [expr {$flag_gate + 0.085}] [expr {$stack_y + 0.17}]
        rect li [expr {$nor_drain - 0.085}] $stack_y [expr {$flag_gate + 0.085}] [expr {$stack_y + 0.17}]

        # Channel tracks
        track ctail 0.16 $p1 $p3 $p5 $p7
        track inp 1.35 $inp_left $g4 $inp_right
        track cbias 0.16 $cbias_x
        track pbias $pbias_x {*}$pbias_columns $t4
        track mirror $p0 $p4 $p8 $m0
        track preout $p2 $p6 $driver_x
        track gain $d0 $t0 $t2 $gain_gate
        track flag $nor_drain $flag_drain $pad_left
        track sharp $sharp_drain $sharp_gate
        track busy $busy_gate $pad_left
        track compb $compb_drain $comp_gate $flag_gate
        track comp $comp_drain $pad_left
        rect m2 [expr {$p2 - 0.16}] [expr {$inn_y - 0.15}] [expr {$pad_left + 0.16}] [expr {$inn_y + 0.15}]
        via1 $gain_gate [track_y gain]
        foreach x [list $sharp_drain $sharp_gate] {via1 $x [track_y sharp]}
        foreach x [list $compb_drain $comp_gate $flag_gate] {via1 $x [track_y compb]}
        via1 $comp_drain [track_y comp]
        via1 $busy_gate [track_y busy]
        foreach x [list $nor_drain $flag_drain] {via1 $x [track_y flag]}

        # INP down the left edge to the bottom
        vwire m1 1.35 0.6 [track_y inp]
        via1 1.35 0.6
        via1 1.35 [track_y inp]

        # Tap rings, well and supply straps
        ring $ring_left $bias_bottom $ring_right $sub_bottom psd psc
        ring $ring_left $sub_bottom $ring_right $sub_top psd psc
        ring $ring_left $well_bottom $ring_right $well_top nsd nsc
        rect nwell [expr {$ring_left - 0.265}] [expr {$well_bottom - 0.265}] [expr {$ring_right + 0.265}] [expr {$well_top + 0.265}]
        rect m2 1.75 0 $width 1.0
        rect m2 0 [expr {$well_top - 0.3}] $width $height
        strap_ties $bias_bottom 2.5 $ring_right
        strap_ties $well_top 2.5 $ring_right

        # Ports
        port_pad VDD 0.2 [expr {$height - 1.0}] 1.2 $height
        port_pad VSS 2.2 0 3.2 1.0
        port_pad INP 0.3 0.1 1.51 1.1
        foreach {name net} {CTAIL ctail CBIAS cbias} {
            set y [track_y $net]
            port_pad $name 0 [expr {$y - 0.5}] 1.0 [expr {$y + 0.5}]
        }
        port_pad INN $pad_left [expr {$inn_y - 0.65}] [expr {$pad_left + 1.0}] [expr {$inn_y + 0.35}]
        foreach {name net} {FLAG flag BUSY busy COMP comp} {
            set y [track_y $net]
            port_pad $name $pad_left [expr {$y - 0.5}] [expr {$pad_left + 1.0}] [expr {$y + 0.5}]
        }

        # Name PBIAS on its own track between the bias mirror's riser and the load, for the core's label
        set label_x [expr {($pbias_x + $t4) / 2.0}]
        set y [track_y pbias]
        port_pad PBIAS [expr {$label_x - 0.3}] [expr {$y - 0.15}] [expr {$label_x + 0.3}] [expr {$y + 0.15}]
        select clear
    }
}

comparator::draw
