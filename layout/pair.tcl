namespace eval pair {}

proc pair::defaults {} {
    return {device sky130_fd_pr__nfet_g5v0d10v5 w 10.0 l 2.0 nf 1 units 8 gap 1.0}
}

# Returns a list of reasons why the parameters can't be drawn, empty when they can.
proc pair::check {name params} {
    set errors {}
    foreach key {device w l nf units} {
        if {![dict exists $params $key]} {
            lappend errors "$name: '$key' is missing"
        }
    }
    if {[llength $errors]} {return $errors}

    set device [dict get $params device]
    if {$device ni {sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__pfet_g5v0d10v5}} {
        lappend errors "$name: device '$device' is not a g5v0d10v5 fet"
    }
    foreach key {w l} {
        if {![string is double -strict [dict get $params $key]]} {
            lappend errors "$name: '$key' is not a number"
        }
    }
    foreach key {nf units} {
        if {![string is integer -strict [dict get $params $key]]} {
            lappend errors "$name: '$key' is not an integer"
        }
    }
    if {[llength $errors]} {return $errors}

    # Four buses cross each unit, and the kit's bins end at 100 um of width.
    set w [dict get $params w]
    if {$w < 4.0 || $w > 100.0} {
        lappend errors "$name: w = $w um is outside 4 to 100 um"
    }
    set l [dict get $params l]
    if {$l < 0.5 || $l > 20.0} {
        lappend errors "$name: l = $l um is outside 0.5 to 20 um"
    }
    foreach key {w l} {
        set value [dict get $params $key]
        if {abs($value / 0.005 - round($value / 0.005)) > 1e-6} {
            lappend errors "$name: $key = $value um is off the 5 nm grid"
        }
    }
    if {[dict get $params nf] != 1} {
        lappend errors "$name: nf = [dict get $params nf] can't be drawn, units are single-finger devices"
    }
    set units [dict get $params units]
    if {$units < 4 || $units % 4 != 0} {
        lappend errors "$name: units = $units is not a positive multiple of 4, which ABBA over BAAB needs"
    }
    return $errors
}

# Row patterns: ABBA repeated on the lower row, BAAB on the upper one, so both
# sides share one centroid. D is a dummy at each end.
proc pair::pattern {units row} {
    set blocks [expr {$units / 4}]
    set line D
    for {set i 0} {$i < $blocks} {incr i} {
        append line [expr {$row == 0 ? "ABBA" : "BAAB"}]
    }
    append line D
    return [split $line ""]
}

# Draws the pair into the current cell. Ports: inp inn dinp dinn tail, the inner
# ring's net (vss for NMOS, well for PMOS) and vss.
proc pair::draw {params} {
    set device [dict get $params device]
    set w [dict get $params w]
    set l [dict get $params l]
    set units [dict get $params units]
    set gap [dict get $params gap]
    set pmos [string match *pfet* $device]
    set rail [expr {$pmos ? "well" : "vss"}]

    set unitparams [list w $w l $l nf 1 m 1 guard 0 topc 1 botc 0 full_metal 1 \
        viasrc 100 viadrn 100 viagate 100]
    set cellname [tetra::unit_cell $device $unitparams]

    # UNIT GRID
    set pitch_x [expr {$l + 0.58 + $gap}]
    set pitch_y [expr {$w + 3.0}]
    set columns [expr {$units + 2}]
    set strip [expr {$l / 2.0 + 0.145}]
    set stub [expr {min(0.3, $l - 0.2)}]
    set left [expr {-$pitch_x / 2.0}]
    set right [expr {($columns - 0.5) * $pitch_x}]

    # Buses across each row, relative to the row centre. The upper row swaps the
    # two drain buses and the two gate buses, so each side sees the same neighbours
    # and the same coupling to them.
    set tail_y -1.35
    set rail_y 1.35
    set gate_low [expr {$w / 2.0 + 0.9}]
    set gate_high [expr {$w / 2.0 + 1.7}]
    set row_buses [list \
        [dict create tail $tail_y dinp -0.45 dinn 0.45 rail $rail_y] \
        [dict create tail $tail_y dinp 0.45 dinn -0.45 rail $rail_y]]
    set row_gates [list [dict create A $gate_low B $gate_high] [dict create A $gate_high B $gate_low]]
    set gate_net [dict create A inp B inn]
    set drain_net [dict create A dinp B dinn]

    # Spines on metal3, right of the array
    set spine_x [dict create]
    set index 0
    foreach net {dinp inp tail inn dinn} {
        dict set spine_x $net [expr {$right + 1.2 + $index * 1.4}]
        incr index
    }

    for {set row 0} {$row < 2} {incr row} {
        set y [expr {$row * $pitch_y}]
        set column 0
        set bus_y [lindex $row_buses $row]
        set gate_y [lindex $row_gates $row]
        foreach kind [pair::pattern $units $row] {
            set x [expr {$column * $pitch_x}]
            tetra::place $cellname u${row}_${column} $x $y
            set source [expr {$x - $strip}]
            set drain [expr {$x + $strip}]

            if {$kind eq "D"} {
                # dummy: gate to its source strip, both strips to the rail bus
                tetra::rect metal1 [expr {$source - 0.115}] [expr {$y + $w / 2.0 - 0.6}] \
                    [expr {$x - $l / 2.0 + 0.2}] [expr {$y + $w / 2.0 + 0.2}]
                tetra::via1 $source [expr {$y + [dict get $bus_y rail]}]
                tetra::via1 $drain [expr {$y + [dict get $bus_y rail]}]
            } else {
                tetra::via1 $source [expr {$y + [dict get $bus_y tail]}]
                tetra::via1 $drain [expr {$y + [dict get $bus_y [dict get $drain_net $kind]]}]
                set top [expr {$y + [dict get $gate_y $kind] + 0.25}]
                tetra::vwire metal1 $x [expr {$y + $w / 2.0 + 0.1}] $top $stub
                tetra::via1 $x [expr {$y + [dict get $gate_y $kind]}]
            }
            incr column
        }

        # S/D buses and gate buses of this row
        foreach net {tail dinp dinn} {
            set by [expr {$y + [dict get $bus_y $net]}]
            tetra::hwire metal2 $by [expr {$left + 0.3}] [expr {[dict get $spine_x $net] + 0.3}] 0.4
            tetra::via2 [dict get $spine_x $net] $by
        }
        foreach kind {A B} {
            set net [dict get $gate_net $kind]
            set by [expr {$y + [dict get $gate_y $kind]}]
            tetra::hwire metal2 $by [expr {$left + 0.3}] [expr {[dict get $spine_x $net] + 0.3}] 0.5
            tetra::via2 [dict get $spine_x $net] $by
        }
    }

    # RINGS
    set bottom [expr {-$w / 2.0 - 2.0}]
    set top [expr {$pitch_y + $gate_high + 1.2}]
    set ring_left [expr {$left - 1.6}]
    set ring_right [expr {[dict get $spine_x dinn] + 1.4}]
    if {$pmos} {
        set outer 2.2
        tetra::ring sky130_fd_pr__nfet_g5v0d10v5 [expr {$ring_left - $outer}] [expr {$bottom - $outer}] \
            [expr {$ring_right + $outer}] [expr {$top + $outer}] vss
        tetra::ring sky130_fd_pr__pfet_g5v0d10v5 $ring_left $bottom $ring_right $top well
    } else {
        tetra::ring sky130_fd_pr__nfet_g5v0d10v5 $ring_left $bottom $ring_right $top vss
    }

    # rail buses run left onto the inner ring
    for {set row 0} {$row < 2} {incr row} {
        set by [expr {$row * $pitch_y + $rail_y}]
        tetra::hwire metal2 $by $ring_left [expr {$right - 0.3}] 0.4
        tetra::via1 $ring_left $by
    }

    # The kit's ring generator leaves a fixed bounding box of its own on the cell.
    property FIXED_BBOX ""

    # SPINES AND PORTS
    set spine_bottom [expr {$tail_y - 0.5}]
    set spine_top [expr {$pitch_y + $gate_high + 0.5}]
    foreach net {tail dinp dinn inp inn} {
        set x [dict get $spine_x $net]
        tetra::vwire metal3 $x $spine_bottom $spine_top 0.8
        tetra::pin $net metal3 [expr {$x - 0.4}] $spine_bottom [expr {$x + 0.4}] [expr {$spine_bottom + 1.0}]
    }
}
