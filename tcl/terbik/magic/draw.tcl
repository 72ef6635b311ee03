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

    variable devices {}
    variable terminals {}
    variable rows {}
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

# Tap of the given kind (psd in the substrate, nsd in an N-well) drawn into
# the current cell, centred at x y; returns its box.
proc ::draw::tap {kind x y} {
    set contact [expr {$kind eq "psd" ? "psc" : "nsc"}]
    square $kind $x $y 0.23
    square $contact $x $y 0.13
    return [list [expr {$x - 0.23}] [expr {$y - 0.23}] [expr {$x + 0.23}] [expr {$y + 0.23}]]
}

# Places the two rows of a cell. Each column holds an NMOS item below and a
# PMOS item above, either of which may be "-". An item is
#   {mos NAME TYPE W L NF DRAIN GATE SOURCE}  or  {tap NET}
# NMOS gates face up and PMOS gates face down, into the channel between the
# rows. Drains are the even contacts of a device, sources the odd ones.
proc ::draw::cell {cell columns ports} {
    variable device_gap
    variable track_pitch
    variable track_clear
    variable spine_pitch
    variable stub
    variable pad

    # devices, each in a cell of its own
    set drawn {}
    set index 0
    foreach column $columns {
        foreach side {n p} item $column {
            if {[lindex $item 0] ne "mos"} {
                continue
            }
            lassign $item kind name type w l nf drain gate source
            set facing [expr {$side eq "n" ? "top" : "bottom"}]
            dict set drawn $name [transistor ${cell}_$name $type $w $l $nf $facing]
        }
    }

    load $cell -silent

    # column widths
    set widths {}
    foreach column $columns {
        set width 0.0
        foreach item $column {
            switch -- [lindex $item 0] {
                mos {
                    lassign [dict get $drawn [lindex $item 1] box] x1 y1 x2 y2
                    set width [expr {max($width, $x2 - $x1)}]
                }
                tap {
                    set width [expr {max($width, 0.46)}]
                }
            }
        }
        lappend widths $width
    }

    # NMOS row sits on y = 0 with its gates up
    set nmos_top 0.0
    set pmos_height 0.0
    foreach column $columns {
        lassign $column nitem pitem
        if {[lindex $nitem 0] eq "mos"} {
            lassign [dict get $drawn [lindex $nitem 1] box] x1 y1 x2 y2
            set nmos_top [expr {max($nmos_top, $y2 - $y1)}]
        }
        if {[lindex $pitem 0] eq "mos"} {
            lassign [dict get $drawn [lindex $pitem 1] box] x1 y1 x2 y2
            set pmos_height [expr {max($pmos_height, $y2 - $y1)}]
        }
    }

    # terminals: net, x, y, group (below, nchannel, pchannel, above)
    set terminals {}
    set x 0.0
    set placed {}
    set taps {}
    foreach column $columns width $widths {
        set centre [expr {$x + $width / 2.0}]
        foreach side {n p} item $column {
            switch -- [lindex $item 0] {
                mos {
                    lassign $item kind name type w l nf drain gate source
                    lappend placed [list $name $side $centre]
                }
                tap {
                    lappend taps [list $side $centre [lindex $item 1]]
                }
            }
        }
        set x [expr {$x + $width + $device_gap}]
    }
    set right [expr {$x - $device_gap}]
    dict set ::draw::rows $cell columns $columns

    # channel: gate tracks of the NMOS row, then of the PMOS row
    set groups {below {} nchannel {} pchannel {} above {}}
    foreach column $columns {
        foreach side {n p} item $column {
            if {[lindex $item 0] eq "mos"} {
                lassign $item kind name type w l nf drain gate source
                set group [expr {$side eq "n" ? "nchannel" : "pchannel"}]
                if {$gate ni [dict get $groups $group]} {
                    dict lappend groups $group $gate
                }
                set group [expr {$side eq "n" ? "below" : "above"}]
                foreach net [list $drain $source] {
                    if {$net ni [dict get $groups $group]} {
                        dict lappend groups $group $net
                    }
                }
            } elseif {[lindex $item 0] eq "tap"} {
                set group [expr {$side eq "n" ? "below" : "above"}]
                set net [lindex $item 1]
                if {$net ni [dict get $groups $group]} {
                    dict lappend groups $group $net
                }
            }
        }
    }

    # every port gets a spine, so it needs a track somewhere
    set track_y {}
    set y [expr {-$track_clear}]
    foreach net [dict get $groups below] {
        dict set track_y below $net $y
        set y [expr {$y - $track_pitch}]
    }
    set bottom [expr {$y + $track_pitch - $pad}]
    set y [expr {$nmos_top + $track_clear}]
    foreach group {nchannel pchannel} {
        foreach net [dict get $groups $group] {
            dict set track_y $group $net $y
            set y [expr {$y + $track_pitch}]
        }
    }
    set pmos_bottom [expr {$y - $track_pitch + $track_clear}]
    set pmos_top [expr {$pmos_bottom + $pmos_height}]
    set y [expr {$pmos_top + $track_clear}]
    foreach net [dict get $groups above] {
        dict set track_y above $net $y
        set y [expr {$y + $track_pitch}]
    }
    set top [expr {$y - $track_pitch + $pad}]

    # instances and their terminals
    set points {}
    foreach entry $placed {
        lassign $entry name side centre
        set info [dict get $drawn $name]
        lassign [dict get $info box] x1 y1 x2 y2
        if {$side eq "n"} {
            set origin_y [expr {-$y1}]
        } else {
            set origin_y [expr {$pmos_bottom - $y1}]
        }
        set origin_x [expr {$centre - ($x1 + $x2) / 2.0}]
        box values 0 0 0 0
        getcell ${cell}_$name child 0 0 parent [snap $origin_x]um [snap $origin_y]um

        foreach column $columns {
            foreach item $column {
                if {[lindex $item 0] eq "mos" && [lindex $item 1] eq $name} {
                    lassign $item kind name type w l nf drain gate source
                }
            }
        }
        set i 0
        foreach point [dict get $info contacts] {
            lassign $point px py
            set net [expr {$i % 2 == 0 ? $drain : $source}]
            set group [expr {$side eq "n" ? "below" : "above"}]
            lappend points [list $net $group [expr {$origin_x + $px}] [expr {$origin_y + $py}]]
            incr i
        }
        foreach point [dict get $info gates] {
            lassign $point px py
            set group [expr {$side eq "n" ? "nchannel" : "pchannel"}]
            lappend points [list $gate $group [expr {$origin_x + $px}] [expr {$origin_y + $py}]]
        }
    }
    foreach entry $taps {
        lassign $entry side centre net
        if {$side eq "n"} {
            tap psd $centre 0.23
            lappend points [list $net below $centre 0.23]
        } else {
            tap nsd $centre [expr {$pmos_bottom + 0.55}]
            lappend points [list $net above $centre [expr {$pmos_bottom + 0.55}]]
        }
    }

    # N-well over the PMOS row, with room for the N-well tap
    rect nwell -0.31 $pmos_bottom [expr {$right + 0.31}] $pmos_top

    # stubs from every terminal to its track
    set reach {}
    foreach point $points {
        lassign $point net group px py
        set ty [dict get $track_y $group $net]
        rect metal1 [expr {$px - $stub}] $py [expr {$px + $stub}] $ty
        via 1 $px $ty
        dict lappend reach $net $group $px
    }

    # spines join the groups of a net and carry its port
    set spine_x 0.0
    set spines {}
    foreach net [lsort -unique [concat $ports [dict keys $reach]]] {
        set groups_of [dict keys [dict get $reach $net]]
        if {[llength [lsort -unique $groups_of]] < 2 && $net ni $ports} {
            continue
        }
        dict set spines $net $spine_x
        set spine_x [expr {$spine_x + $spine_pitch}]
        if {$spine_x > $right} {
            error "$cell has too many spines for its width"
        }
    }

    # tracks
    dict for {group nets} $track_y {
        dict for {net ty} $nets {
            set xs {}
            foreach {g px} [dict get $reach $net] {
                if {$g eq $group} {
                    lappend xs $px
                }
            }
            if {[dict exists $spines $net]} {
                lappend xs [dict get $spines $net]
            }
            set low [expr {[tcl::mathfunc::min {*}$xs] - $pad}]
            set high [expr {[tcl::mathfunc::max {*}$xs] + $pad}]
            rect metal2 $low [expr {$ty - $pad}] $high [expr {$ty + $pad}]
        }
    }

    # spines run the full height, so the level above can reach them anywhere
    dict for {net sx} $spines {
        rect metal3 [expr {$sx - $pad}] $bottom [expr {$sx + $pad}] $top
        dict for {group nets} $track_y {
            if {[dict exists $nets $net]} {
                via 2 $sx [dict get $nets $net]
            }
        }
    }

    # ports on their spines
    set number 1
    foreach net $ports {
        if {![dict exists $spines $net]} {
            error "$cell: port $net has no terminal"
        }
        set sx [dict get $spines $net]
        set ly [expr {($bottom + $top) / 2.0}]
        box values [snap [expr {$sx - 0.1}]]um [snap [expr {$ly - 0.1}]]um \
            [snap [expr {$sx + 0.1}]]um [snap [expr {$ly + 0.1}]]um
        label $net c metal3
        port make $number
        incr number
    }

    dict set ::draw::rows $cell spines $spines
    dict set ::draw::rows $cell height [list $bottom $top]
    dict set ::draw::rows $cell width $right
    return [dict get $::draw::rows $cell]
}

# Places subcells left to right on a common bottom and joins equal ports
# with Metal4 bars across their spines.
proc ::draw::top {cell parts ports gap} {
    load $cell -silent
    set x 0.0
    set spans {}
    set low -1e9
    set high 1e9
    foreach part $parts {
        set info [dict get $::draw::rows $part]
        lassign [dict get $info height] bottom top
        box values 0 0 0 0
        getcell $part child 0 0 parent [snap $x]um 0um
        dict for {net sx} [dict get $info spines] {
            dict lappend spans $net [expr {$x + $sx}]
        }
        set low [expr {max($low, $bottom)}]
        set high [expr {min($high, $top)}]
        set x [expr {$x + [dict get $info width] + $gap}]
    }

    set y [expr {$low + 0.3}]
    set number 1
    foreach net $ports {
        if {![dict exists $spans $net]} {
            error "$cell: port $net is on no part"
        }
        set xs [dict get $spans $net]
        foreach sx $xs {
            via 3 $sx $y
        }
        # a bar on one spine still needs the Metal4 minimum area
        rect metal4 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$y - 0.15}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$y + 0.15}]
        set sx [lindex $xs 0]
        box values [snap [expr {$sx - 0.1}]]um [snap [expr {$y - 0.1}]]um \
            [snap [expr {$sx + 0.1}]]um [snap [expr {$y + 0.1}]]um
        label $net c metal4
        port make $number
        incr number
        set y [expr {$y + 0.6}]
        if {$y > $high - 0.3} {
            error "$cell: no room for the bar of $net"
        }
    }
}

proc ::draw::write {cell dir} {
    load $cell
    select top cell
    gds write [file join $dir $cell.gds]
}
