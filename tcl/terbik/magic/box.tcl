# Runs inside Magic after primitives.tcl. Coordinates are in um.

namespace eval ::draw {
    # kit rules nmosi.b, nmosi.c, nmosi.d and NW.e, with the probe's margins
    variable box_enclosure 1.24
    variable ring_space 0.39
    variable ring_width 0.85
    variable ring_tap_width 0.34

    # Magic reads N-well over nBuLay thinner than 2.28 um, with P+ in it, as
    # the kit's pnpMPA and loses the PMOS there, so thinner wells are grown
    variable thin_well 2.4
    # N-well space and notch (NW.b)
    variable well_space 0.62

    # l and w of every box drawn, by cell
    variable boxes {}
}

proc ::draw::extent {rects} {
    set x1 1e9
    set y1 1e9
    set x2 -1e9
    set y2 -1e9
    foreach rect $rects {
        lassign $rect a b c d
        set x1 [expr {min($x1, $a)}]
        set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]
        set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# Isolated P-well box around the given P-well actives: nBuLay under all of
# it and an N-well ring over its edge. The ring's inner edge keeps its
# distance from the actives, or moves out to meet an N-well inside that
# reaches further, so the two merge. It is painted as four rectangles
# because N-well painted over a device turns its diffusion. N+ taps sit on
# the left and right sides at height tap_y, under the NW bar; returns their x.
proc ::draw::isolation_box {cell actives nwells tap_y} {
    variable box_enclosure
    variable ring_space
    variable ring_width
    variable ring_tap_width
    variable boxes
    variable thin_well

    if {[llength $actives] == 0} {
        error "$cell: no P-well active to put in a box"
    }
    lassign [extent $actives] ax1 ay1 ax2 ay2

    # Wells lower than thin_well grow upwards, or else downwards. Their
    # widths are left, since the wells of a row merge into one.
    set grown {}
    foreach well $nwells {
        lassign $well x1 y1 x2 y2
        if {$y2 - $y1 < $thin_well} {
            set up [list $x1 $y1 $x2 [expr {$y1 + $thin_well}]]
            set down [list $x1 [expr {$y2 - $thin_well}] $x2 $y2]
            if {[clear $up $actives]} {
                set well $up
            } elseif {[clear $down $actives]} {
                set well $down
            } else {
                error "$cell: an N-well [format %.3f [expr {$y2 - $y1}]] um tall cannot grow clear of the P-well actives"
            }
            rect nwell {*}$well
        }
        lappend grown $well
    }
    set nwells $grown
    set inner [list [expr {$ax1 - $ring_space}] [expr {$ay1 - $ring_space}] \
        [expr {$ax2 + $ring_space}] [expr {$ay2 + $ring_space}]]
    lassign [extent [concat [list $inner] $nwells]] ix1 iy1 ix2 iy2
    set ox1 [expr {min($ix1 - $ring_width, $ax1 - $box_enclosure)}]
    set oy1 [expr {min($iy1 - $ring_width, $ay1 - $box_enclosure)}]
    set ox2 [expr {max($ix2 + $ring_width, $ax2 + $box_enclosure)}]
    set oy2 [expr {max($iy2 + $ring_width, $ay2 + $box_enclosure)}]

    rect dnwell $ox1 $oy1 $ox2 $oy2
    rect nwell $ox1 $oy1 $ix1 $oy2
    rect nwell $ix2 $oy1 $ox2 $oy2
    rect nwell $ix1 $oy1 $ix2 $iy1
    rect nwell $ix1 $iy2 $ix2 $oy2
    bridges $cell [list $ix1 $iy1 $ix2 $iy2] $nwells $actives

    if {$tap_y < $iy1 + 0.6 || $tap_y > $iy2 - 0.6} {
        error "$cell: ring tap at y $tap_y is off the ring's sides"
    }
    set half [expr {$ring_tap_width / 2.0}]
    set tap_xs [list [expr {($ox1 + $ix1) / 2.0}] [expr {($ix2 + $ox2) / 2.0}]]
    foreach x $tap_xs {
        rect nsd [expr {$x - $half}] [expr {$tap_y - 0.5}] [expr {$x + $half}] [expr {$tap_y + 0.5}]
        rect nsc [expr {$x - 0.085}] [expr {$tap_y - 0.3}] [expr {$x + 0.085}] [expr {$tap_y + 0.3}]
        stack $x $tap_y
        via 3 $x $tap_y
        # Metal3 minimum area
        rect metal3 [expr {$x - 0.15}] [expr {$tap_y - 0.25}] [expr {$x + 0.15}] [expr {$tap_y + 0.25}]
    }

    dict lappend boxes $cell [list l [format %.3f [expr {$ox2 - $ox1}]] w [format %.3f [expr {$oy2 - $oy1}]]]
    return $tap_xs
}

# 1 when a rectangle keeps the ring space from every P-well active
proc ::draw::clear {rect actives} {
    variable ring_space
    lassign $rect x1 y1 x2 y2
    foreach active $actives {
        lassign $active a1 b1 a2 b2
        set dx [expr {max($a1 - $x2, $x1 - $a2, 0.0)}]
        set dy [expr {max($b1 - $y2, $y1 - $b2, 0.0)}]
        if {hypot($dx, $dy) < $ring_space - 1e-6} {
            return 0
        }
    }
    return 1
}

# An N-well inside the box that ends less than the N-well space from the
# ring's inner edge is joined to it, where the join keeps clear of the
# P-well actives.
proc ::draw::bridges {cell inner nwells actives} {
    variable well_space
    lassign $inner ix1 iy1 ix2 iy2
    foreach well $nwells {
        lassign $well x1 y1 x2 y2
        set gaps [list \
            [expr {$x1 - $ix1}] [list $ix1 $y1 $x1 $y2] \
            [expr {$ix2 - $x2}] [list $x2 $y1 $ix2 $y2] \
            [expr {$y1 - $iy1}] [list $x1 $iy1 $x2 $y1] \
            [expr {$iy2 - $y2}] [list $x1 $y2 $x2 $iy2]]
        foreach {gap rect} $gaps {
            if {$gap > 1e-6 && $gap < $well_space - 1e-6} {
                if {![clear $rect $actives]} {
                    error "$cell: an N-well [format %.3f $gap] um inside the ring cannot be joined to it clear of the P-well actives"
                }
                rect nwell {*}$rect
            }
        }
    }
}

proc ::draw::write_boxes {path} {
    variable boxes
    set channel [open $path w]
    dict for {cell list} $boxes {
        puts $channel [list $cell $list]
    }
    close $channel
}
