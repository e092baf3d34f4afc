# Trim mirror layout

# Keep the procedures and variables apart from the other leaves and from Magic's own commands
namespace eval trim_mirror {
    # Declare every namespace variable first, so that none falls through to a global of the same name
    variable name
    foreach name {saved_units branches centre_net array_columns array_rows bias_source_units rail_source_units rail_cascode_units rail_cap_units bias_cascode_units copy_width cascode_unit_width finger_limit bit unit_pitch unit_height track_pitch track_width trunk_pitch trunk_width device_gap row_gap pad_size shield_left geometry map unit half_x half_y array_entries most y entries nets x net interleaved lower_rows plans group kind left_nets right_nets gap_nets nf trunks main_left main_width item plan cell_width connections strap group_gap band_slots previous wells band_base baseline width x0 top cell_height well bottom pads slot tail_x ys tx index x1 y1 x2 y2} {
        variable $name
    }

    # Restore Magic's units at the end, because the kit's generator leaves them internal
    set saved_units [units]

    # Source array branches, one line each: branch, drain net, units, matching class
    set branches {
        {reference XREF 39 precise}
        {fixed     XF   58 precise}
        {bit5      X5   32 precise}
        {bit4      X4   16 precise}
        {bit3      X3    8 precise}
        {bit2      X2    4 precise}
        {bit1      X1    2 precise}
        {bit0      X0    1 precise}
        {ctail     XCT  51 outer}
        {cbias     XCB  8 outer}
    }
    set centre_net X0
    set array_columns 17
    set array_rows 15

    # Bias devices that may still be retuned
    set bias_source_units 2
    set rail_source_units 3
    set rail_cascode_units 20
    set rail_cap_units 2
    set bias_cascode_units 10

    # Lower widths of the NMOS copies, which differ from the diode's to make up for their drain voltages (um)
    set copy_width {NPSINK 2.01 NCSINK 2.15 NDSINK 2.15}

    # Cascode width per source unit, and the widest finger (um)
    set cascode_unit_width 0.5
    set finger_limit 8.0

    # Drawing pitches (um)
    set unit_pitch 4.9
    set unit_height 5.9
    set track_pitch 0.46
    set track_width 0.30
    set trunk_pitch 0.5
    set trunk_width 0.30
    set device_gap 0.4
    set row_gap 0.3
    set pad_size 1.2

    # Convert between um and Magic's internal units
    proc I {um} { expr {int(round($um * 200.0))} }
    proc U {internal} { expr {$internal / 200.0} }

    proc paint_rect {layer x1 y1 x2 y2} {
        box values [I [expr {min($x1,$x2)}]] [I [expr {min($y1,$y2)}]] [I [expr {max($x1,$x2)}]] [I [expr {max($y1,$y2)}]]
        paint $layer
    }

    proc mcon_at {x y} {
        paint_rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }

    proc via1_at {x y} {
        paint_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }

    # Common-centroid placement map
    # Positions pair up through the centre. The centre goes to bit 0, a precise branch with an odd
    # count takes one lone unit next to the centre and lends its mirror to the largest outer branch,
    # and the remaining pairs are dealt nearest first so that every branch spreads over all radii.
    proc deal {counts} {
        set total 0
        foreach {name n} $counts { incr total $n }
        set given [dict create]
        foreach {name n} $counts { dict set given $name 0 }
        set order {}
        for {set step 1} {$step <= $total} {incr step} {
            set best ""
            set best_gap -1e9
            foreach {name n} $counts {
                if {[dict get $given $name] >= $n} continue
                set gap [expr {double($n) * $step / $total - [dict get $given $name]}]
                if {$gap > $best_gap + 1e-9} { set best $name; set best_gap $gap }
            }
            dict incr given $best
            lappend order $best
        }
        return $order
    }

    proc placement_map {} {
        variable branches; variable centre_net; variable array_columns; variable array_rows; variable unit_pitch; variable unit_height
        set half_x [expr {$array_columns / 2}]
        set half_y [expr {$array_rows / 2}]
        set reps {}
        for {set y 0} {$y <= $half_y} {incr y} {
            for {set x -$half_x} {$x <= $half_x} {incr x} {
                if {$y == 0 && $x <= 0} continue
                set d [expr {pow($x * $unit_pitch, 2) + pow($y * $unit_height, 2)}]
                lappend reps [list $d $y $x]
            }
        }
        set reps [lsort -real -index 0 [lsort -integer -index 2 [lsort -integer -index 1 $reps]]]

        set remaining [dict create]
        set precise {}
        set outer {}
        foreach branch $branches {
            lassign $branch name net count class
            dict set remaining $net $count
            if {$class eq "precise"} { lappend precise $net } else { lappend outer $net }
        }
        set map [dict create]
        dict set map 0,0 $centre_net
        dict incr remaining $centre_net -1

        # Lone units of the precise branches
        set next 0
        foreach net $precise {
            if {[dict get $remaining $net] % 2 == 0} continue
            set lender [lindex [lsort -integer -decreasing -stride 2 -index 1 \
                [concat {*}[lmap n $outer {list $n [dict get $remaining $n]}]]] 0]
            lassign [lindex $reps $next] d y x
            dict set map $x,$y $net
            dict set map [expr {-$x}],[expr {-$y}] $lender
            dict incr remaining $net -1
            dict incr remaining $lender -1
            incr next
        }

        # Precise pairs, then outer pairs, split pairs and spare pairs
        set spares [expr {$array_columns * $array_rows - 1 - 2 * $next}]
        foreach net [concat $precise $outer] { incr spares -[dict get $remaining $net] }
        dict set remaining dummy $spares
        set counts {}
        foreach net $precise { lappend counts $net [expr {[dict get $remaining $net] / 2}] }
        set sequence [deal $counts]
        set counts {}
        set lone {}
        foreach net [concat $outer dummy] {
            if {$net ne "dummy"} { lappend counts $net [expr {[dict get $remaining $net] / 2}] }
            if {[dict get $remaining $net] % 2} { lappend lone $net }
        }
        lappend sequence {*}[deal $counts]
        foreach {first second} $lone { lappend sequence [list $first $second] }
        for {set k 0} {$k < $spares / 2} {incr k} { lappend sequence dummy }
        foreach entry $sequence {
            lassign [lindex $reps $next] d y x
            set mirror [lindex $entry end]
            dict set map $x,$y [lindex $entry 0]
            dict set map [expr {-$x}],[expr {-$y}] $mirror
            incr next
        }
        return $map
    }

    # Device cells
    # Each generated device is made once and queried for its diffusion, contact columns and gate pads.
    set geometry [dict create]

    proc device {model w l nf} {
        variable geometry
        set kind [string index $model 0]
        set flavour [expr {[string match *_lvt $model] ? "lvt" : ""}]
        set cell [string map {. p} trim_mirror_${kind}${flavour}_w${w}_l${l}_nf${nf}]
        if {[dict exists $geometry $cell]} { return $cell }
        set made [magic::gencell_makecell sky130::sky130_fd_pr__${model} w $w l $l nf $nf \
            guard 0 topc 1 botc 0 full_metal 0 viasrc 0 viadrn 0 viagate 0]
        cellname rename $made $cell
        load $cell
        set diff [expr {$kind eq "p" ? "pdiff" : "ndiff"}]
        set info [dict create]
        foreach {key layer} [list diff $diff contact ${diff}c pad polycont] {
            select top cell
            select clear
            select area $layer
            dict set info $key [lmap v [select bbox] {U $v}]
        }
        select clear
        lassign [dict get $info contact] cx1 cy1 cx2 cy2
        set first [expr {$cx1 + 0.085}]
        set last [expr {$cx2 - 0.085}]
        set columns {}
        for {set k 0} {$k <= $nf} {incr k} { lappend columns [expr {$first + ($last - $first) * $k / $nf}] }
        dict set info columns $columns
        dict set info kind $kind
        dict set geometry $cell $info
        return $cell
    }

    # Side of a net's trunk, or "" for a net that stays within its row
    proc side {net} {
        variable left_nets; variable right_nets; variable gap_nets
        if {$net in $left_nets} { return left }
        if {$net in [concat $gap_nets $right_nets]} { return right }
        return ""
    }

    # Rows
    # A row holds devices on one baseline (the bottom of their diffusion). Gate nets run on metal1
    # tracks at and above the gate pads, source and drain nets on tracks below, and a tap strip under
    # the last track carries the row's supply. Each entry is: cell, gate net ("" for a dummy), one
    # net for each contact column. A style of "n shared" or "p shared" lets nets share a track.
    proc row_plan {style entries {tracks 0}} {
        variable geometry; variable device_gap; variable track_pitch
        lassign $style kind sharing
        set x 0.0
        set placed {}
        set gate_nets {}
        set drain_nets {}
        set spans [dict create]
        set pad_top 0.0
        set top 0.0
        set supply [expr {$kind eq "p" ? "VDD" : "VSS"}]
        foreach entry $entries {
            lassign $entry cell gate nets
            set info [dict get $geometry $cell]
            lassign [dict get $info diff] dx1 dy1 dx2 dy2
            lassign [dict get $info pad] px1 py1 px2 py2
            set ox [expr {$x - $dx1}]
            set oy [expr {-$dy1}]
            lappend placed [list $cell $gate $nets $ox $oy]
            set pad_top [expr {max($pad_top, ($py1 + $py2) / 2.0 - $dy1)}]
            set top [expr {max($top, $py2 - $dy1 + 0.165)}]
            if {$gate ne "" && [lsearch $gate_nets $gate] < 0} { lappend gate_nets $gate }
            foreach net $nets column [dict get $info columns] {
                if {$gate eq "" || $net eq $supply} continue
                if {[lsearch $drain_nets $net] < 0} { lappend drain_nets $net }
                dict lappend spans $net [expr {$ox + $column}]
            }
            set x [expr {$x + $dx2 - $dx1 + $device_gap}]
        }

        # Give each source and drain net a track, nearest the devices first
        # In a shared row, nets whose spans out to their trunks lie at least 0.6 um apart take one
        # track, which leaves their metal1 ends 0.2 um apart.
        set order {}
        foreach net $drain_nets {
            set low [tcl::mathfunc::min {*}[dict get $spans $net]]
            set high [tcl::mathfunc::max {*}[dict get $spans $net]]
            switch [side $net] {
                left { set low -1e9 }
                right { set high 1e9 }
            }
            lappend order [list $net $low $high]
        }
        if {$sharing eq "shared"} { set order [lsort -real -index 1 $order] }
        set slots [dict create]
        set ends {}
        foreach span $order {
            lassign $span net low high
            set k [llength $ends]
            if {$sharing eq "shared"} {
                for {set k 0} {$k < [llength $ends] && [lindex $ends $k] + 0.6 > $low} {incr k} {}
            }
            if {$k == [llength $ends]} { lappend ends $high } else { lset ends $k $high }
            dict set slots $net $k
        }
        set count [expr {max($tracks, [llength $ends])}]
        set tap [expr {-0.35 - $track_pitch * $count - 0.1}]
        set top [expr {max($top, $pad_top + $track_pitch * max(0, [llength $gate_nets] - 1) + 0.15)}]

        # Add a second tap strip above tall devices, which would otherwise lie too far from a tap
        set taps [list $tap]
        if {$pad_top > 10.0} {
            lappend taps [expr {$top + 0.5}]
            set top [expr {$top + 0.705}]
        }
        return [dict create kind $kind placed $placed gates $gate_nets drains $drain_nets slots $slots \
            gate_y $pad_top tap $tap taps $taps width [expr {$x - $device_gap}] \
            below [expr {-$tap + 0.205}] above $top supply $supply]
    }

    proc track_y {plan side net} {
        variable track_pitch
        if {$side eq "gate"} {
            return [expr {[dict get $plan gate_y] + $track_pitch * [lsearch [dict get $plan gates] $net]}]
        }
        if {[dict exists $plan slots $net]} { return [expr {-0.35 - $track_pitch * [dict get $plan slots $net]}] }
        return [dict get $plan tap]
    }

    proc row_draw {plan x0 y0} {
        variable geometry; variable trunks; variable track_width; variable connections
        set supply [dict get $plan supply]
        set tap [expr {$y0 + [dict get $plan tap]}]
        set reach [dict create]
        foreach item [dict get $plan placed] {
            lassign $item cell gate nets ox oy
            set info [dict get $geometry $cell]
            set ox [expr {$x0 + $ox}]
            set oy [expr {$y0 + $oy}]
            box 0 0 0 0
            getcell $cell child 0 0 parent [I $ox] [I $oy]
            lassign [dict get $info contact] cx1 cy1 cx2 cy2
            lassign [dict get $info pad] px1 py1 px2 py2
            set columns [lmap c [dict get $info columns] {expr {$ox + $c}}]
            set contact_low [expr {$oy + $cy1}]

            # Tie a dummy's gate, source and drain together
            if {$gate eq ""} {
                paint_rect locali [expr {$ox + $cx1}] $contact_low [expr {$ox + $cx2}] [expr {$oy + $py2}]
                set nets [lrepeat [llength $columns] $supply]
            } else {
                paint_rect locali [expr {$ox + $px1}] [expr {$oy + $py1}] [expr {$ox + $px2}] [expr {$oy + $py2}]
                set gx [expr {$ox + ($px1 + $px2) / 2.0}]
                set gy [expr {$y0 + [track_y $plan gate $gate]}]
                paint_rect locali [expr {$gx - 0.085}] [expr {$oy + $py1}] [expr {$gx + 0.085}] [expr {$gy + 0.085}]
                mcon_at $gx $gy
                dict lappend reach [list gate $gate] $gx
            }

            # Drop each contact column to its track
            foreach cx $columns net $nets {
                if {$net eq $supply} {
                    paint_rect locali [expr {$cx - 0.085}] $tap [expr {$cx + 0.085}] [expr {$contact_low + 0.1}]
                } else {
                    set ty [expr {$y0 + [track_y $plan drain $net]}]
                    paint_rect locali [expr {$cx - 0.085}] [expr {$ty - 0.085}] [expr {$cx + 0.085}] [expr {$contact_low + 0.1}]
                    mcon_at $cx $ty
                    dict lappend reach [list drain $net] $cx
                }
            }
        }

        # Tap strips
        set left [expr {$x0 - 0.3}]
        set right [expr {$x0 + [dict get $plan width] + 0.3}]
        if {[dict get $plan kind] eq "p"} { set diff nsubdiff; set contact nsubdiffcont } else { set diff psubdiff; set contact psubdiffcont }
        foreach strip [dict get $plan taps] {
            set ty [expr {$y0 + $strip}]
            paint_rect $diff $left [expr {$ty - 0.205}] $right [expr {$ty + 0.205}]
            paint_rect $contact [expr {$left + 0.12}] [expr {$ty - 0.085}] [expr {$right - 0.12}] [expr {$ty + 0.085}]
            paint_rect locali [expr {$left + 0.04}] [expr {$ty - 0.085}] [expr {$right - 0.04}] [expr {$ty + 0.085}]
            for {set x [expr {$left + 0.4}]} {$x < $right - 0.3} {set x [expr {$x + 2.0}]} {
                mcon_at $x $ty
                dict lappend reach [list tap $supply $strip] $x
            }
        }

        # Metal1 tracks, out to the trunks
        dict for {key xs} $reach {
            lassign $key side net strip
            if {$side eq "tap"} { set y [expr {$y0 + $strip}] } else { set y [expr {$y0 + [track_y $plan $side $net]}] }
            if {[dict exists $trunks $net]} {
                set tx [dict get $trunks $net]
                lappend xs $tx
                via1_at $tx $y
                dict lappend connections $net $y
            }
            set xs [lsort -real $xs]
            paint_rect metal1 [expr {[lindex $xs 0] - 0.2}] [expr {$y - $track_width / 2}] \
                [expr {[lindex $xs end] + 0.2}] [expr {$y + $track_width / 2}]
        }
    }

    # Entry builders
    proc branch_units {net} {
        variable branches
        foreach branch $branches {
            if {[lindex $branch 1] eq $net} { return [lindex $branch 2] }
        }
    }

    proc fingers {model w l nf gate source drain} {
        set nets {}
        for {set k 0} {$k <= $nf} {incr k} { lappend nets [expr {$k % 2 ? $drain : $source}] }
        return [list [list [device $model $w $l $nf] $gate $nets]]
    }

    proc singles {count model w l gate source drain} {
        lrepeat $count [list [device $model $w $l 1] $gate [list $source $drain]]
    }

    # Split a cascode of the given units into the fewest fingers under the limit
    # Short gates get one device a finger, because the generator staggers their gate contacts
    # top and bottom, and the bottom ones would meet the drain columns.
    proc cascode {units l gate source drain} {
        variable cascode_unit_width; variable finger_limit
        set width [expr {$cascode_unit_width * $units}]
        set nf [expr {int(ceil($width / $finger_limit - 1e-9))}]
        set finger [format %g [expr {round($width / $nf * 200.0) / 200.0}]]
        if {$l < 0.5} { return [singles $nf pfet_01v8 $finger $l $gate $source $drain] }
        fingers pfet_01v8 $finger $l $nf $gate $source $drain
    }

    # Array rows from the placement map, with a ring of dummies
    set map [placement_map]
    set unit [device pfet_01v8 1 4 1]
    set half_x [expr {$array_columns / 2 + 1}]
    set half_y [expr {$array_rows / 2 + 1}]
    set array_entries {}
    set most 0
    for {set y -$half_y} {$y <= $half_y} {incr y} {
        set entries {}
        set nets {}
        for {set x -$half_x} {$x <= $half_x} {incr x} {
            set net dummy
            if {[dict exists $map $x,$y]} { set net [dict get $map $x,$y] }
            if {$net eq "dummy"} {
                lappend entries [list $unit "" {VDD VDD}]
            } else {
                lappend entries [list $unit BIASP [list VDD $net]]
                if {[lsearch $nets $net] < 0} { lappend nets $net }
            }
        }
        set most [expr {max($most, [llength $nets])}]
        lappend array_entries $entries
    }

    # Give the ring's lower right unit to the bias of the BIASP sink's cascode, nearest that sink
    # It is a unit like its neighbours, so the array's edge is unchanged.
    lset array_entries 0 end [list $unit BIASC {VDD NCAS}]

    # Reference diode and its NMOS copy, fingers ABBA about the row's centre
    # The copy is wider than the diode, so each run of fingers is a device of its own, and a run of
    # two shares its drain.
    set interleaved {}
    foreach {net nf} {NREF 1 NPSINK 2 NREF 2 NPSINK 2 NREF 2 NPSINK 2 NREF 2 NPSINK 2 NREF 2 NPSINK 2 NREF 1} {
        set width [expr {$net eq "NREF" ? 2 : [dict get $copy_width NPSINK]}]
        if {$nf == 1 && [llength $interleaved]} {
            lappend interleaved {*}[fingers nfet_01v8 $width 4 1 IREF $net VSS]
        } else {
            lappend interleaved {*}[fingers nfet_01v8 $width 4 $nf IREF VSS $net]
        }
    }

    # Trunks, left and right of the rows
    # NCAS takes the free pitch between the rows and the right trunks, so it widens nothing.
    set left_nets {VDD IREF T5 T4 T3 T2 T1 T0 NREF NPSINK GT5 GT4 GT3 GT2 GT1 GT0 X0 X1 X2 X3 X4 X5 XF XREF TAIL}
    set right_nets {XCT XCB BIASP BIASC RAIL GV5 GV4 GV3 GV2 GV1 GV0 NCSINK NDSINK CTAIL CBIAS VSS}
    set gap_nets {NCAS}

    # Rows under the array, bottom to top, by well
    # The TAIL cascodes come first, next to the TAIL pad, to keep that node light. The bias
    # generators and the rail capacitor share the row, which leaves the upper well to the array.
    # The reference cascode comes last, beside the right trunks, so that BIASP's track is short and
    # lies far below VSS's. In the sink row each copy's cascode follows its upper devices, and BIASP's
    # comes last for the same reason, because that stub is BIASP's only wire over bare substrate.
    set lower_rows [list \
        lower_well p [concat \
            [cascode [branch_units XF] 0.5 BIASC XF TAIL] \
            {*}[lmap bit {5 4 3 2 1 0} {cascode [branch_units X$bit] 0.5 GT$bit X$bit TAIL}] \
            {*}[lmap bit {5 4 3 2 1 0} {cascode [branch_units X$bit] 0.5 GV$bit X$bit VSS}] \
            [cascode [branch_units XCT] 0.25 BIASC XCT CTAIL] \
            [cascode [branch_units XCB] 0.25 BIASC XCB CBIAS] \
            [fingers pfet_01v8 1 4 $bias_source_units BIASC VDD YCAS] \
            [cascode $bias_cascode_units 0.5 BIASC YCAS BIASC] \
            [fingers pfet_01v8 1 4 $rail_source_units RAIL VDD YRAIL] \
            [cascode $rail_cascode_units 0.5 RAIL YRAIL RAIL] \
            [fingers pfet_01v8 10 10 $rail_cap_units RAIL VDD VDD] \
            [cascode [branch_units XREF] 0.5 BIASC XREF BIASP]] \
        port_band - {} \
        substrate n [concat {*}[lmap bit {5 4 3 2 1 0} {concat \
            [singles 1 nfet_01v8 0.42 0.15 T$bit RAIL GT$bit] \
            [singles 1 nfet_01v8 0.42 0.15 GT$bit RAIL GV$bit]}]] \
        substrate n [concat \
            [fingers nfet_01v8 [dict get $copy_width NDSINK] 4 4 IREF VSS NDSINK] \
            [fingers nfet_01v8 [dict get $copy_width NCSINK] 4 2 IREF VSS NCSINK]] \
        substrate n $interleaved \
        substrate {n shared} [concat \
            [fingers nfet_01v8 24 2 10 IREF NREF IREF] \
            [fingers nfet_01v8 24 2 2 IREF NCSINK NCCAS] \
            [fingers nfet_01v8_lvt 2 0.5 1 IREF NCCAS BIASC] \
            [fingers nfet_01v8 24 2 4 IREF NDSINK NDCAS] \
            [fingers nfet_01v8_lvt 4 0.5 1 IREF NDCAS RAIL] \
            [fingers nfet_01v8 0.42 15 1 NCAS VSS YK] \
            [fingers nfet_01v8 0.42 1 1 NCAS YK NCAS] \
            [fingers nfet_01v8 24 2 10 IREF NPSINK NPCAS] \
            [fingers nfet_01v8 2 0.5 1 NCAS NPCAS BIASP]] \
        upper_well p [concat {*}[lmap bit {5 4 3 2 1 0} {concat \
            [singles 1 pfet_01v8 0.42 0.15 T$bit VDD GT$bit] \
            [singles 1 pfet_01v8 0.42 0.15 GT$bit VDD GV$bit]}]]]

    load trim_mirror

    # Plan every row
    set plans {}
    foreach {group kind entries} $lower_rows {
        if {$group eq "port_band"} { lappend plans [list port_band {}]; continue }
        lappend plans [list $group [row_plan $kind $entries]]
    }
    foreach entries $array_entries {
        lappend plans [list upper_well [row_plan p $entries $most]]
    }

    # Place the trunks
    set trunks [dict create]
    set x [expr {$pad_size + 0.8}]
    foreach net $left_nets { dict set trunks $net $x; set x [expr {$x + $trunk_pitch}] }
    set main_left [expr {$x + 1.0}]
    set main_width 0.0
    foreach item $plans {
        lassign $item group plan
        if {$group ne "port_band"} { set main_width [expr {max($main_width, [dict get $plan width])}] }
    }
    dict set trunks NCAS [expr {$main_left + $main_width + $trunk_pitch}]
    set x [expr {$main_left + $main_width + 1.0}]
    foreach net $right_nets { dict set trunks $net $x; set x [expr {$x + $trunk_pitch}] }
    set cell_width [expr {$x + 0.8 + $pad_size}]

    # Stack the rows and draw them
    set connections [dict create]
    set strap 1.5
    set y [expr {$strap + 1.0}]
    set group_gap 2.0
    set band_slots 7
    set previous ""
    set wells {}
    foreach item $plans {
        lassign $item group plan
        if {$group ne $previous && $previous ne ""} { set y [expr {$y + $group_gap}] }
        if {$group eq "port_band"} {
            set band_base $y
            set y [expr {$y + 1.6 * $band_slots}]
            set previous $group
            continue
        }
        set baseline [expr {$y + [dict get $plan below]}]
        set width [dict get $plan width]
        set x0 [expr {$main_left + ($main_width - $width) / 2.0}]

        # Start the cascode row at the left trunks, beside TAIL
        if {$group eq "lower_well"} { set x0 $main_left }

        # Set the sink row against the right trunks, to keep BIASP's track from its cascode short
        if {"BIASP" in [dict get $plan drains] && [dict get $plan kind] eq "n"} {
            set x0 [expr {$main_left + $main_width - $width}]
        }
        row_draw $plan $x0 $baseline
        set top [expr {$baseline + [dict get $plan above]}]
        if {[dict get $plan kind] eq "p"} {
            if {$group ne $previous} { lappend wells [list $y $top] } else { lset wells end 1 $top }
        }
        set y [expr {$top + $row_gap}]
        set previous $group
    }

    # Keep the VDD strap 0.18 um over the top well, which holds the core's 275 um outline
    set cell_height [expr {$y + 0.18 + $strap}]

    # N-wells of the PMOS groups
    foreach well $wells {
        lassign $well bottom top
        paint_rect nwell [expr {$main_left - 0.8}] [expr {$bottom - 0.3}] [expr {$main_left + $main_width + 0.8}] [expr {$top + 0.3}]
    }

    # Shield the bias trunks right of the array with n-well, joined to the array's wells
    # Over bare substrate BIASP's trunk would count to VSS, and BIASP must hold 300 times more
    # capacitance to VDD than to VSS. The shield stops short of CTAIL and CBIAS.
    set shield_left [expr {$main_left + $main_width + 0.8}]
    paint_rect nwell $shield_left [expr {[lindex $wells 0 0] - 0.3}] \
        [expr {[dict get $trunks RAIL] + 0.65}] [expr {[lindex $wells end 1] + 0.3}]

    # Edge pads, each joined to its trunk by a metal1 stub in the port band
    proc edge_pad {net side slot} {
        variable band_base; variable pad_size; variable cell_width; variable trunks; variable connections
        set y [expr {$band_base + 0.6 + 1.6 * $slot}]
        if {$side eq "left"} { set x 0.0 } else { set x [expr {$cell_width - $pad_size}] }
        set cx [expr {$x + $pad_size / 2}]
        paint_rect metal2 $x [expr {$y - $pad_size / 2}] [expr {$x + $pad_size}] [expr {$y + $pad_size / 2}]
        via1_at $cx $y
        set tx [dict get $trunks $net]
        via1_at $tx $y
        paint_rect metal1 [expr {min($cx, $tx) - 0.2}] [expr {$y - 0.15}] [expr {max($cx, $tx) + 0.2}] [expr {$y + 0.15}]
        dict lappend connections $net $y
        return [list $x [expr {$y - $pad_size / 2}] [expr {$x + $pad_size}] [expr {$y + $pad_size / 2}]]
    }

    set pads [dict create]
    set slot 0
    foreach net {IREF T5 T4 T3 T2 T1 T0} { dict set pads $net [edge_pad $net left $slot]; incr slot }

    # Keep the bias lines' pads at the top of the band, nearest their capacitors above the comparator
    foreach {net slot} {CTAIL 0 CBIAS 1 RAIL 4 BIASC 5 BIASP 6} { dict set pads $net [edge_pad $net right $slot] }

    # Widen the shield to the cell's edge above CTAIL and CBIAS, under the bias lines' pads
    # The core's shield joins it there, and the wider well keeps BIASP's fringe off the substrate.
    lassign [dict get $pads RAIL] - y1
    paint_rect nwell $shield_left [expr {$y1 - 0.3}] $cell_width [expr {[lindex $wells end 1] + 0.3}]

    # Supply straps and the TAIL pad
    set tail_x [dict get $trunks TAIL]
    paint_rect metal2 0 [expr {$cell_height - $strap}] $cell_width $cell_height
    dict lappend connections VDD [expr {$cell_height - $strap / 2}]
    dict set pads VDD [list 0 [expr {$cell_height - $strap}] $cell_width $cell_height]
    paint_rect metal2 [expr {$tail_x + $pad_size / 2 + 0.6}] 0 $cell_width $strap
    dict lappend connections VSS [expr {$strap / 2}]
    dict set pads VSS [list [expr {$tail_x + $pad_size / 2 + 0.6}] 0 $cell_width $strap]
    paint_rect metal2 [expr {$tail_x - $pad_size / 2}] 0 [expr {$tail_x + $pad_size / 2}] $pad_size
    dict lappend connections TAIL [expr {$pad_size / 2}]
    dict set pads TAIL [list [expr {$tail_x - $pad_size / 2}] 0 [expr {$tail_x + $pad_size / 2}] $pad_size]

    # Metal2 trunks
    dict for {net ys} $connections {
        if {![dict exists $trunks $net]} continue
        set ys [lsort -real $ys]
        set tx [dict get $trunks $net]
        paint_rect metal2 [expr {$tx - $trunk_width / 2}] [expr {[lindex $ys 0] - 0.2}] \
            [expr {$tx + $trunk_width / 2}] [expr {[lindex $ys end] + 0.2}]
    }

    # Labels
    set index 0
    foreach net {VDD VSS IREF T5 T4 T3 T2 T1 T0 TAIL CTAIL CBIAS} {
        lassign [dict get $pads $net] x1 y1 x2 y2
        box values [I $x1] [I $y1] [I $x2] [I $y2]
        label $net c metal2
        port make [incr index]
    }
    foreach net {BIASP BIASC RAIL} {
        lassign [dict get $pads $net] x1 y1 x2 y2
        box values [I $x1] [I $y1] [I $x2] [I $y2]
        label $net c metal2
    }

    units {*}$saved_units
}
