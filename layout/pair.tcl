namespace eval pair {}

# Levels and clearances of the pair, in um, over tetra::rules
set pair::rules [dict merge $tetra::rules [dict create]]
dict set pair::rules w_min 4.0           ;# four buses cross every unit
dict set pair::rules l_min 0.5           ;# the kit's shortest g5v0d10v5 gate
dict set pair::rules l_max 8.0           ;# the longest L of the device tables
dict set pair::rules units_max 32        ;# 34 columns a row, 326 um long at L = 8 um
dict set pair::rules unit_gap 1.0        ;# between unit boxes, for the via1 columns of source and drain
dict set pair::rules unit_extra [dict create \
    sky130_fd_pr__nfet_g5v0d10v5 0.57 \
    sky130_fd_pr__pfet_g5v0d10v5 0.81]  ;# the kit's unit box is W plus this tall, checked when drawn
dict set pair::rules tail_level -1.35    ;# S/D and rail buses cross the diffusion, from the row centre
dict set pair::rules drain_level 0.45    ;# dinp below the centre in the lower row, above it in the upper
dict set pair::rules rail_level 1.35
dict set pair::rules gate_levels {0.615 1.415}  ;# gate buses above the unit box, A first in the lower row
dict set pair::rules tap_inner 2.615     ;# strip centre line from the unit box, past the gate buses
dict set pair::rules tap_outer 1.715     ;# ring centre line from the unit box, on the side without buses
dict set pair::rules spine_first 1.2     ;# array edge to the first metal3 spine
dict set pair::rules spine_pitch 1.4
dict set pair::rules ring_after_spine 1.4
dict set pair::rules strip_clearance 1.0 ;# middle tap strip to the ring's tap
dict set pair::rules outer_ring 2.2      ;# pfet pair, n+ ring to the p+ ring around it

# The pitch between tap centre lines holds the unit box and the taps above and below
# it, and the diffusion point farthest from both taps lies half of that from them.
proc pair::w_max {device} {
    set rules $pair::rules
    set reach [expr {[dict get $rules lu_reach] - [dict get $rules lu_margin]}]
    set span [expr {2.0 * ($reach + [dict get $rules tap_width] / 2.0)}]
    set extra [expr {[dict get $rules unit_extra $device] + [dict get $rules tap_inner] + [dict get $rules tap_outer]}]
    set size_grid [expr {2 * [dict get $rules grid]}]
    return [format %.3f [expr {floor(($span - $extra) / $size_grid + 1e-6) * $size_grid}]]
}

proc pair::defaults {} {
    return {device sky130_fd_pr__nfet_g5v0d10v5 w 10.0 l 2.0 nf 1 units 8}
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

    set rules $pair::rules
    set w [dict get $params w]
    set w_min [dict get $rules w_min]
    set w_max [expr {$device in [dict keys [dict get $rules unit_extra]] ? [pair::w_max $device] : 0}]
    if {$w < $w_min || $w > $w_max} {
        lappend errors "$name: w = $w um is outside $w_min to $w_max um"
    }
    set l [dict get $params l]
    set l_min [dict get $rules l_min]
    set l_max [dict get $rules l_max]
    if {$l < $l_min || $l > $l_max} {
        lappend errors "$name: l = $l um is outside $l_min to $l_max um"
    }
    # The kit draws a unit about its centre, so W and L must split into halves on the
    # 5 nm grid. An odd number of 5 nm steps is rounded by the kit's generator, which
    # then loses source and drain contacts.
    set size_grid [expr {2 * [dict get $rules grid]}]
    foreach key {w l} {
        set value [dict get $params $key]
        if {abs($value / $size_grid - round($value / $size_grid)) > 1e-6} {
            lappend errors "$name: $key = $value um is off the 10 nm grid"
        }
    }
    if {[dict get $params nf] != 1} {
        lappend errors "$name: nf = [dict get $params nf] can't be drawn, units are single-finger devices"
    }
    set units [dict get $params units]
    set units_max [dict get $rules units_max]
    if {$units < 4 || $units % 4 != 0} {
        lappend errors "$name: units = $units is not a positive multiple of 4, which ABBA over BAAB needs"
    } elseif {$units > $units_max} {
        lappend errors "$name: units = $units is more than $units_max"
    }
    return $errors
}

# Level of a net's bus in a row. The upper row takes the level of the other side's
# net, turned over.
proc pair::level {levels other row net} {
    if {$row == 0} {
        return [dict get $levels $net]
    }
    return [expr {-[dict get $levels [dict get $other $net]]}]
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
    set rules $pair::rules
    set device [dict get $params device]
    set w [dict get $params w]
    set l [dict get $params l]
    set units [dict get $params units]
    set pmos [string match *pfet* $device]

    # The upper row is the lower one turned by 180 degrees, with its gate contacts
    # below the unit, so the whole pair maps onto itself with A and B exchanged.
    set unitparams [list w $w l $l nf 1 m 1 guard 0 full_metal 1 viasrc 100 viadrn 100 viagate 100]
    set cellnames [list \
        [tetra::unit_cell $device [concat $unitparams {topc 1 botc 0}]] \
        [tetra::unit_cell $device [concat $unitparams {topc 0 botc 1}]]]

    # UNIT GRID
    # The pitch comes from the box of the drawn unit, so a change of the kit's
    # generator moves the grid with it.
    tetra::place [lindex $cellnames 0] probe 0 0
    lassign [tetra::instance_box probe] box_x0 box_y0 box_x1 box_y1
    select cell probe
    delete
    select clear
    set box_half [expr {($box_y1 - $box_y0) / 2.0}]
    set extra [dict get $rules unit_extra $device]
    if {abs(2.0 * $box_half - $w - $extra) > 0.001} {
        error "the kit's unit box is [expr {2.0 * $box_half}] um tall, not w + $extra"
    }
    set pitch_x [expr {$box_x1 - $box_x0 + [dict get $rules unit_gap]}]
    set tap_inner [expr {$box_half + [dict get $rules tap_inner]}]
    set tap_outer [expr {$box_half + [dict get $rules tap_outer]}]
    set pitch_y [expr {2.0 * $tap_inner}]
    set columns [expr {$units + 2}]
    set strip [expr {$l / 2.0 + 0.145}]   ;# gate centre to the centre of a source or drain strip
    set stub [expr {min(0.3, $l - 0.2)}]  ;# metal1 from gate head to gate bus, inside the gate length
    set left [expr {-$pitch_x / 2.0}]
    set right [expr {($columns - 0.5) * $pitch_x}]

    # Buses across each row, relative to the row centre and pointing away from the
    # lower row's ring. The upper row takes the levels of the other side's nets,
    # turned over.
    lassign [dict get $rules gate_levels] gate_low gate_high
    set levels [dict create \
        tail [dict get $rules tail_level] \
        dinp [expr {-[dict get $rules drain_level]}] \
        dinn [dict get $rules drain_level] \
        rail [dict get $rules rail_level] \
        inp [expr {$box_half + $gate_low}] \
        inn [expr {$box_half + $gate_high}]]
    set other [dict create tail tail rail rail dinp dinn dinn dinp inp inn inn inp]
    set gate_net [dict create A inp B inn]
    set drain_net [dict create A dinp B dinn]

    # Spines on metal3, mirrored on both sides of the array: dinp and inp on the
    # left, inn and dinn on the right, and the tail on both. Every bus runs the whole
    # width, so both drains have the same bus length and the same distance to the ring.
    set first [dict get $rules spine_first]
    set spine_pitch [dict get $rules spine_pitch]
    set spines [list]
    foreach net {tail inp dinp} index {0 1 2} {
        lappend spines [list $net [expr {$left - $first - $index * $spine_pitch}]]
    }
    foreach net {tail inn dinn} index {0 1 2} {
        lappend spines [list $net [expr {$right + $first + $index * $spine_pitch}]]
    }
    set bus_left [expr {$left - $first - 2 * $spine_pitch - 0.3}]
    set bus_right [expr {$right + $first + 2 * $spine_pitch + 0.3}]

    for {set row 0} {$row < 2} {incr row} {
        set y [expr {$row * $pitch_y}]
        set turn [expr {$row == 0 ? 1 : -1}]
        set column 0
        foreach kind [pair::pattern $units $row] {
            set x [expr {$column * $pitch_x}]
            tetra::place [lindex $cellnames $row] u${row}_${column} $x $y
            set source [expr {$x - $turn * $strip}]
            set drain [expr {$x + $turn * $strip}]
            set head [expr {$y + $turn * $w / 2.0}]

            if {$kind eq "D"} {
                # dummy: gate to its source strip, both strips to the rail bus
                tetra::rect metal1 [expr {$source - $turn * 0.115}] [expr {$head - $turn * 0.6}] \
                    [expr {$x - $turn * ($l / 2.0 - 0.2)}] [expr {$head + $turn * 0.2}]
                set rail_y [expr {$y + [pair::level $levels $other $row rail]}]
                tetra::via1 $source $rail_y
                tetra::via1 $drain $rail_y
            } else {
                tetra::via1 $source [expr {$y + [pair::level $levels $other $row tail]}]
                tetra::via1 $drain [expr {$y + [pair::level $levels $other $row [dict get $drain_net $kind]]}]
                set gate_y [expr {$y + [pair::level $levels $other $row [dict get $gate_net $kind]]}]
                tetra::vwire metal1 $x [expr {$head + $turn * 0.1}] [expr {$gate_y + $turn * 0.25}] $stub
                tetra::via1 $x $gate_y
            }
            incr column
        }

        # S/D buses and gate buses of this row
        foreach net {tail dinp dinn inp inn} {
            set width [expr {$net in {inp inn} ? 0.5 : 0.4}]
            tetra::hwire metal2 [expr {$y + [pair::level $levels $other $row $net]}] $bus_left $bus_right $width
        }
        foreach spine $spines {
            lassign $spine net x
            tetra::via2 $x [expr {$y + [pair::level $levels $other $row $net]}]
        }
    }

    # RINGS AND TAP STRIP
    # The rings run tap_outer beyond the rows and the tap strip between them, past
    # both rows' gate buses, so every row sits between two taps.
    set bottom [expr {-$tap_outer}]
    set top [expr {$pitch_y + $tap_outer}]
    set after [dict get $rules ring_after_spine]
    set ring_left [expr {$bus_left + 0.3 - $after}]
    set ring_right [expr {$bus_right - 0.3 + $after}]
    if {$pmos} {
        set outer [dict get $rules outer_ring]
        tetra::ring sky130_fd_pr__nfet_g5v0d10v5 [expr {$ring_left - $outer}] [expr {$bottom - $outer}] \
            [expr {$ring_right + $outer}] [expr {$top + $outer}] vss
        tetra::ring sky130_fd_pr__pfet_g5v0d10v5 $ring_left $bottom $ring_right $top well
    } else {
        tetra::ring sky130_fd_pr__nfet_g5v0d10v5 $ring_left $bottom $ring_right $top vss
    }
    set clearance [dict get $rules strip_clearance]
    tetra::tap_strip $device [expr {$ring_left + $clearance}] [expr {$ring_right - $clearance}] $tap_inner \
        $ring_left $ring_right

    # Rail buses run onto the inner ring at both ends
    for {set row 0} {$row < 2} {incr row} {
        set by [expr {$row * $pitch_y + [pair::level $levels $other $row rail]}]
        tetra::hwire metal2 $by $ring_left $ring_right 0.4
        tetra::via1 $ring_left $by
        tetra::via1 $ring_right $by
    }

    # The kit's ring generator leaves a fixed bounding box of its own on the cell.
    property FIXED_BBOX ""

    # SPINES AND PORTS
    set spine_bottom [expr {[dict get $levels tail] - 0.5}]
    set spine_top [expr {$pitch_y - [dict get $levels tail] + 0.5}]
    set labelled {}
    foreach spine $spines {
        lassign $spine net x
        tetra::vwire metal3 $x $spine_bottom $spine_top 0.8
        if {$net ni $labelled} {
            tetra::pin $net metal3 [expr {$x - 0.4}] $spine_bottom [expr {$x + 0.4}] [expr {$spine_bottom + 1.0}]
            lappend labelled $net
        }
    }
}
