# Runs inside Magic with the kit's magicrc. Coordinates are in um.

namespace eval ::draw {
    variable grid 0.005

    # routing pitch and clearances
    variable track_pitch 0.55
    variable track_clear 0.45
    variable spine_pitch 0.70
    variable pad 0.15
    variable stub 0.13
    variable device_gap 0.40
    # Metal2 space between two nets on one packed track
    variable track_space 0.25

    # spines, height and width of each drawn cell, for the level above
    variable rows {}
    # cells of kit rhigh resistors, whose GDS lacks two implant layers
    variable rhigh_cells {}
}

proc ::draw::snap {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc ::draw::rect {layer x1 y1 x2 y2} {
    set coords {}
    foreach value [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
            [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]] {
        lappend coords "[snap $value]um"
    }
    box values {*}$coords
    paint $layer
}

proc ::draw::square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via between metal n and n+1, with a pad on both metals
proc ::draw::via {level x y} {
    variable pad
    square metal$level $x $y $pad
    square metal[expr {$level + 1}] $x $y $pad
    square via$level $x $y 0.1
}

proc ::draw::bbox {} {
    select top cell
    set values {}
    foreach value [box values] {
        lappend values [expr {double([string map {um {}} $value])}]
    }
    return $values
}

# Draws one transistor into a cell of its own, centred on the origin, and
# returns its bounding box with the centres of its contacts and gate
# contacts. The generator labels only some of the contacts of a multi-finger
# device, so the others are found from the pitch. Its labels are erased
# afterwards to keep the cell's port list to the top cell's.
proc ::draw::transistor {name type w l nf gate} {
    load $name -silent
    box values 0 0 0 0
    set finger [expr {double($w) / $nf}]
    set parameters [dict merge [sg13g2::${type}_defaults] \
        {viasrc 0 viadrn 0 viagate 0 guard 0 doports 1} \
        [list w [snap $finger] l $l nf $nf \
            topc [expr {$gate eq "top"}] botc [expr {$gate eq "bottom"}]]]
    sg13g2::${type}_draw $parameters

    set labels [findlabel -glob *]
    set position {}
    foreach label $labels {
        findlabel $label
        lassign [box values] x1 y1 x2 y2
        dict set position $label [list [expr {double([string map {um {}} $x1])}] \
            [expr {double([string map {um {}} $y1])}]]
    }
    if {$nf == 1} {
        foreach label {D S G} {
            if {![dict exists $position $label]} {
                error "generator gave $name no label $label"
            }
        }
        set contacts [list [dict get $position D] [dict get $position S]]
        set gates [list [dict get $position G]]
    } else {
        foreach label {D0 S1 G0} {
            if {![dict exists $position $label]} {
                error "generator gave $name no label $label"
            }
        }
        lassign [dict get $position D0] x0 y0
        set pitch [expr {[lindex [dict get $position S1] 0] - $x0}]
        lassign [dict get $position G0] gx gy
        set contacts {}
        for {set i 0} {$i <= $nf} {incr i} {
            lappend contacts [list [expr {$x0 + $i * $pitch}] $y0]
        }
        set gates {}
        for {set i 0} {$i < $nf} {incr i} {
            lappend gates [list [expr {$gx + $i * $pitch}] $gy]
        }
    }
    set box [bbox]
    erase labels
    return [dict create box $box contacts $contacts gates $gates]
}

# Draws one kit resistor of one segment into a cell of its own, centred on
# the origin, and returns its bounding box with the centres of its bottom
# and top contacts. The top contact stands in the place of a gate, so that
# draw::cell routes it to a channel track above the row; a stub down to a
# track below would cross the bottom contact. bar 0 draws single contacts,
# because the generator's contact bars fail CntB.h1 in the kit's deck.
proc ::draw::resistor {name type w l} {
    variable rhigh_cells
    load $name -silent
    box values 0 0 0 0
    set parameters [dict merge [sg13g2::${type}_defaults] \
        {guard 0 bar 0 vias 0 doports 1 nx 1 m 1} [list w $w l $l]]
    sg13g2::${type}_draw $parameters

    set ends {}
    foreach label {R1 R2} {
        if {![llength [findlabel -glob $label]]} {
            error "generator gave $name no label $label"
        }
        findlabel $label
        lassign [box values] x1 y1
        lappend ends [list [expr {double([string map {um {}} $x1])}] \
            [expr {double([string map {um {}} $y1])}]]
    }
    lassign [lsort -real -index 1 $ends] bottom top
    set box [bbox]
    erase labels
    if {$type eq "rhigh"} {
        lappend rhigh_cells $name
    }
    return [dict create box $box contacts [list $bottom] gates [list $top]]
}

# Tap of the given kind (psd in the substrate, nsd in an N-well) drawn into
# the current cell, centred at x y; returns its box.
proc ::draw::tap {kind x y} {
    set contact [expr {$kind eq "psd" ? "psc" : "nsc"}]
    square $kind $x $y 0.23
    square $contact $x $y 0.13
    return [list [expr {$x - 0.23}] [expr {$y - 0.23}] [expr {$x + 0.23}] [expr {$y + 0.23}]]
}

# Via stack from Metal1 up to Metal3 at x y. The Metal2 between the two
# vias is drawn long enough for the Metal2 minimum area.
proc ::draw::stack {x y} {
    via 1 $x $y
    via 2 $x $y
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
}

# a port label 0.2 um square at x y, on the given layer
proc ::draw::port_label {net layer x y number} {
    box values [snap [expr {$x - 0.1}]]um [snap [expr {$y - 0.1}]]um \
        [snap [expr {$x + 0.1}]]um [snap [expr {$y + 0.1}]]um
    label $net c $layer
    port make $number
}

# what the level above needs of a drawn cell
proc ::draw::record {cell spines height width nwells pwell_active} {
    dict set ::draw::rows $cell spines $spines
    dict set ::draw::rows $cell height $height
    dict set ::draw::rows $cell width $width
    dict set ::draw::rows $cell nwells $nwells
    dict set ::draw::rows $cell pwell_active $pwell_active
    return [dict get $::draw::rows $cell]
}

proc ::draw::write_rhigh_cells {path} {
    variable rhigh_cells
    set channel [open $path w]
    foreach name [lsort -unique $rhigh_cells] {
        puts $channel $name
    }
    close $channel
}

proc ::draw::write {cell dir} {
    load $cell
    select top cell
    gds write [file join $dir $cell.gds]
}
