namespace eval tetra {}

# RULES
# Our own clearances and levels in um, on top of the kit's rules
set tetra::rules [dict create]
dict set tetra::rules grid 0.005          ;# manufacturing grid
dict set tetra::rules lu_reach 15.0       ;# Magic LU.2 and LU.3, diffusion to the nearest tap
dict set tetra::rules lu_margin 0.5       ;# kept inside lu_reach
dict set tetra::rules tap_width 0.29      ;# licon 0.17 with 0.06 of diffusion on each side, as the kit's ring
dict set tetra::rules tap_end 0.3         ;# licon row stops this short of a strip's end

# All coordinates are in um and snapped to the manufacturing grid.
proc tetra::snap {value} {
    set grid [dict get $tetra::rules grid]
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc tetra::rect {layer x0 y0 x1 y1} {
    set x0 [tetra::snap $x0]
    set y0 [tetra::snap $y0]
    set x1 [tetra::snap $x1]
    set y1 [tetra::snap $y1]
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# METAL AND VIAS

proc tetra::via1 {x y} {
    tetra::rect metal1 [expr {$x - 0.16}] [expr {$y - 0.2}] [expr {$x + 0.16}] [expr {$y + 0.2}]
    tetra::rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    tetra::rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc tetra::via2 {x y} {
    tetra::rect metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    tetra::rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    tetra::rect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc tetra::hwire {layer y x0 x1 width} {
    set half [expr {$width / 2.0}]
    tetra::rect $layer $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

proc tetra::vwire {layer x y0 y1 width} {
    set half [expr {$width / 2.0}]
    tetra::rect $layer [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

proc tetra::pin {name layer x0 y0 x1 y1} {
    tetra::rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

# DEVICES

# Creates one unit device with the kit's generator and returns its cell name.
# The instance made here is only a template and is deleted again.
proc tetra::unit_cell {device params} {
    set template tetra_template
    box 0um 0um 0um 0um
    magic::gencell sky130::$device $template {*}$params
    set cellname [instance list celldef $template]
    select cell $template
    delete
    select clear
    return $cellname
}

# Box of a placed instance as {x0 y0 x1 y1} in um.
proc tetra::instance_box {name} {
    select cell $name
    set box [box values]
    select clear
    # box values are internal units, and cif scale out gives um per unit
    set scale [cif scale out]
    return [lmap value $box {tetra::snap [expr {$value * $scale}]}]
}

# Places a unit with its gate centre at (x, y).
proc tetra::place {cellname name x y} {
    set x [tetra::snap $x]
    set y [tetra::snap $y]
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cellname child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

# TAPS

# A straight tap strip from x0 to x1 on the centre line y, contacted on li and
# metal1 along its length. The li and metal1 run on to x_li0 and x_li1, where
# they meet the ring.
proc tetra::tap_strip {device x0 x1 y x_li0 x_li1} {
    if {[string match *pfet* $device]} {
        set diffusion mvnsd
        set contact mvnsc
    } else {
        set diffusion mvpsd
        set contact mvpsc
    }
    set half [expr {[dict get $tetra::rules tap_width] / 2.0}]
    set end [dict get $tetra::rules tap_end]
    tetra::rect $diffusion $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
    tetra::rect $contact [expr {$x0 + $end}] [expr {$y - 0.085}] [expr {$x1 - $end}] [expr {$y + 0.085}]
    tetra::rect li $x_li0 [expr {$y - 0.085}] $x_li1 [expr {$y + 0.085}]
    tetra::rect mcon [expr {$x0 + $end}] [expr {$y - 0.085}] [expr {$x1 - $end}] [expr {$y + 0.085}]
    tetra::hwire metal1 $y $x_li0 $x_li1 0.34
}

# GUARD RINGS

# A closed tap ring drawn by the kit's ring generator, with mcon on every side and
# a continuous metal1 ring over the li ring. The ring centre line is the rectangle
# (x0, y0) to (x1, y1).
proc tetra::ring {device x0 y0 x1 y1 net} {
    set drawdict [dict merge $sky130::ruleset [sky130::${device}_defaults]]
    switch $device {
        sky130_fd_pr__nfet_g5v0d10v5 {
            dict set drawdict plus_diff_type mvpsd
            dict set drawdict plus_contact_type mvpsc
            dict set drawdict sub_type pwell
        }
        sky130_fd_pr__pfet_g5v0d10v5 {
            dict set drawdict plus_diff_type mvnsd
            dict set drawdict plus_contact_type mvnsc
            dict set drawdict sub_type nwell
            dict set drawdict guard_sub_surround 0.33
        }
    }
    dict set drawdict diff_surround 0.06
    set width [expr {$x1 - $x0}]
    set height [expr {$y1 - $y0}]

    # side contacts stop short of the corners, where they would meet the top and bottom rows
    dict set drawdict viagb 100
    dict set drawdict viagt 100
    set side [expr {100.0 * (1.0 - 1.2 / ($height - 0.17))}]
    dict set drawdict viagl $side
    dict set drawdict viagr $side
    set cx [tetra::snap [expr {($x0 + $x1) / 2.0}]]
    set cy [tetra::snap [expr {($y0 + $y1) / 2.0}]]
    box ${cx}um ${cy}um ${cx}um ${cy}um
    sky130::guard_ring $width $height $drawdict

    set half 0.17
    tetra::hwire metal1 $y0 [expr {$x0 - $half}] [expr {$x1 + $half}] 0.34
    tetra::hwire metal1 $y1 [expr {$x0 - $half}] [expr {$x1 + $half}] 0.34
    tetra::vwire metal1 $x0 [expr {$y0 - $half}] [expr {$y1 + $half}] 0.34
    tetra::vwire metal1 $x1 [expr {$y0 - $half}] [expr {$y1 + $half}] 0.34
    tetra::pin $net metal1 [expr {$x0 - $half}] [expr {$y0 - $half}] [expr {$x0 + $half}] [expr {$y0 + 2.0}]
}
