# Places the two rows of a cell. Each column holds an NMOS item below and a
# PMOS item above, either of which may be "-". An item is
#   {mos NAME TYPE W L NF DRAIN GATE SOURCE},  {tap NET}  or
#   {res NAME TYPE W L TOP BOTTOM}, a kit resistor in the NMOS row
# NMOS gates face up and PMOS gates face down, into the channel between the
# rows. Drains are the even contacts of a device, sources the odd ones. A
# resistor's top end goes to a channel track, as a gate does.
# Options: wells {PWELL_NET NWELL_NET} labels the two wells with the body
# nets, which a cell without taps has as ports without a spine; packed 1
# puts each spine near its net and shares tracks between nets whose spans
# do not meet; gap sets the space between device boxes. A gap below zero
# lets the N-well margins of neighbouring device cells overlap, which is
# legal because the row's N-well joins them.
proc ::draw::cell {cell columns ports {options {}}} {
    variable device_gap
    set wells [expr {[dict exists $options wells] ? [dict get $options wells] : {}}]
    set packed [expr {[dict exists $options packed] && [dict get $options packed]}]
    # the gap of one cell leaves the default to the cells drawn after it
    set gap $device_gap
    if {[dict exists $options gap]} {
        set gap [dict get $options gap]
    }

    set drawn [cell_devices $cell $columns]
    load $cell -silent
    set widths [column_widths $columns $drawn]
    lassign [row_heights $columns $drawn] nmos_top pmos_height
    lassign [column_centres $columns $widths $gap] placed resistors taps right
    set groups [channel_groups $columns]
    set reach [terminal_reach [concat $placed $resistors] $taps $drawn]

    # spines join the groups of a net and carry its port
    set spines [spines $cell $reach $ports $wells $right $packed]

    # tracks, counted away from their row
    set spans [spans $reach $spines]
    set lanes {}
    foreach group {below nchannel pchannel above} {
        dict set lanes $group [lanes [dict get $groups $group] [dict get $spans $group] $packed]
    }
    lassign [track_heights $groups $lanes $nmos_top $pmos_height] track_y bottom top pmos_bottom pmos_top

    set points [place_devices $cell [concat $placed $resistors] $drawn $pmos_bottom]
    set pwell_active [nmos_actives $placed $drawn]
    lassign [row_taps $taps $pmos_bottom] tap_actives tap_points
    lappend pwell_active {*}$tap_actives
    lappend points {*}$tap_points

    # N-well over the PMOS row, with room for the N-well tap
    set nwell [list -0.31 $pmos_bottom [expr {$right + 0.31}] $pmos_top]
    rect nwell {*}$nwell

    paint_stubs $points $track_y
    paint_tracks $track_y $spans
    paint_spines $spines $track_y $bottom $top

    set well_labels [well_labels $cell $wells $placed $drawn $right $nmos_top $pmos_bottom $pmos_top]
    cell_ports $ports $spines $well_labels $bottom $top
    return [record $cell $spines [list $bottom $top] $right [list $nwell] $pwell_active]
}

# devices, each in a cell of its own
proc ::draw::cell_devices {cell columns} {
    set drawn {}
    foreach column $columns {
        foreach side {n p} item $column {
            switch -- [lindex $item 0] {
                mos {
                    lassign $item kind name type w l nf drain gate source
                    set facing [expr {$side eq "n" ? "top" : "bottom"}]
                    dict set drawn $name [transistor ${cell}_$name $type $w $l $nf $facing]
                }
                res {
                    lassign $item kind name type w l top bottom
                    if {$side ne "n"} {
                        error "$cell: resistor $name is not in the NMOS row"
                    }
                    dict set drawn $name [resistor ${cell}_$name $type $w $l]
                }
            }
        }
    }
    return $drawn
}

proc ::draw::column_widths {columns drawn} {
    set widths {}
    foreach column $columns {
        set width 0.0
        foreach item $column {
            switch -- [lindex $item 0] {
                mos - res {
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
    return $widths
}

# NMOS row sits on y = 0 with its gates up; returns its top and the
# height of the PMOS row
proc ::draw::row_heights {columns drawn} {
    set nmos_top 0.0
    set pmos_height 0.0
    foreach column $columns {
        lassign $column nitem pitem
        if {[lindex $nitem 0] in {mos res}} {
            lassign [dict get $drawn [lindex $nitem 1] box] x1 y1 x2 y2
            set nmos_top [expr {max($nmos_top, $y2 - $y1)}]
        }
        if {[lindex $pitem 0] eq "mos"} {
            lassign [dict get $drawn [lindex $pitem 1] box] x1 y1 x2 y2
            set pmos_height [expr {max($pmos_height, $y2 - $y1)}]
        }
    }
    return [list $nmos_top $pmos_height]
}

# Column centres of the transistors, resistors and taps, and the right end
# of the cell. A resistor is placed as a transistor whose drain is its
# bottom end and whose gate is its top end.
proc ::draw::column_centres {columns widths gap} {
    set x 0.0
    set placed {}
    set resistors {}
    set taps {}
    foreach column $columns width $widths {
        set centre [expr {$x + $width / 2.0}]
        foreach side {n p} item $column {
            switch -- [lindex $item 0] {
                mos {
                    lassign $item kind name type w l nf drain gate source
                    lappend placed [list $name $side $centre $drain $gate $source]
                }
                res {
                    lassign $item kind name type w l top bottom
                    lappend resistors [list $name $side $centre $bottom $top $bottom]
                }
                tap {
                    lappend taps [list $side $centre [lindex $item 1]]
                }
            }
        }
        set x [expr {$x + $width + $gap}]
    }
    return [list $placed $resistors $taps [expr {$x - $gap}]]
}

# channel: gate tracks of the NMOS row, then of the PMOS row
proc ::draw::channel_groups {columns} {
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
            } elseif {[lindex $item 0] eq "res"} {
                lassign $item kind name type w l top bottom
                if {$top ni [dict get $groups nchannel]} {
                    dict lappend groups nchannel $top
                }
                if {$bottom ni [dict get $groups below]} {
                    dict lappend groups below $bottom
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
    return $groups
}

# x of every terminal, by net and group
proc ::draw::terminal_reach {placed taps drawn} {
    set reach {}
    foreach entry $placed {
        lassign $entry name side centre drain gate source
        set info [dict get $drawn $name]
        lassign [dict get $info box] x1 y1 x2 y2
        set origin_x [expr {$centre - ($x1 + $x2) / 2.0}]
        set i 0
        foreach point [dict get $info contacts] {
            set net [expr {$i % 2 == 0 ? $drain : $source}]
            dict lappend reach $net [expr {$side eq "n" ? "below" : "above"}] [expr {$origin_x + [lindex $point 0]}]
            incr i
        }
        foreach point [dict get $info gates] {
            dict lappend reach $gate [expr {$side eq "n" ? "nchannel" : "pchannel"}] [expr {$origin_x + [lindex $point 0]}]
        }
    }
    foreach entry $taps {
        lassign $entry side centre net
        dict lappend reach $net [expr {$side eq "n" ? "below" : "above"}] $centre
    }
    return $reach
}

# The y of every track by group and net, the bottom and top of the cell,
# and the bottom and top of the PMOS row, which sits above the channel.
proc ::draw::track_heights {groups lanes nmos_top pmos_height} {
    variable track_pitch
    variable track_clear
    variable pad
    set track_y {}
    foreach net [dict get $groups below] {
        dict set track_y below $net [expr {-$track_clear - [dict get $lanes below $net] * $track_pitch}]
    }
    set bottom [expr {-$track_clear - ([lane_count [dict get $lanes below]] - 1) * $track_pitch - $pad}]
    set first [expr {$nmos_top + $track_clear}]
    set offset [lane_count [dict get $lanes nchannel]]
    foreach net [dict get $groups nchannel] {
        dict set track_y nchannel $net [expr {$first + [dict get $lanes nchannel $net] * $track_pitch}]
    }
    foreach net [dict get $groups pchannel] {
        dict set track_y pchannel $net [expr {$first + ($offset + [dict get $lanes pchannel $net]) * $track_pitch}]
    }
    set count [expr {$offset + [lane_count [dict get $lanes pchannel]]}]
    set pmos_bottom [expr {$first + ($count - 1) * $track_pitch + $track_clear}]
    set pmos_top [expr {$pmos_bottom + $pmos_height}]
    set first [expr {$pmos_top + $track_clear}]
    foreach net [dict get $groups above] {
        dict set track_y above $net [expr {$first + [dict get $lanes above $net] * $track_pitch}]
    }
    set top [expr {$first + ([lane_count [dict get $lanes above]] - 1) * $track_pitch + $pad}]
    return [list $track_y $bottom $top $pmos_bottom $pmos_top]
}

# instances and their terminals: net, group, x, y
proc ::draw::place_devices {cell placed drawn pmos_bottom} {
    set points {}
    foreach entry $placed {
        lassign $entry name side centre drain gate source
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
    return $points
}

proc ::draw::nmos_actives {placed drawn} {
    set pwell_active {}
    foreach entry $placed {
        lassign $entry name side centre
        if {$side eq "n"} {
            lassign [dict get $drawn $name box] x1 y1 x2 y2
            set half [expr {($x2 - $x1) / 2.0}]
            lappend pwell_active [list [expr {$centre - $half}] 0.0 [expr {$centre + $half}] [expr {$y2 - $y1}]]
        }
    }
    return $pwell_active
}

# Taps of both rows; returns the P+ taps' boxes and the terminals of all.
proc ::draw::row_taps {taps pmos_bottom} {
    set pwell_active {}
    set points {}
    foreach entry $taps {
        lassign $entry side centre net
        if {$side eq "n"} {
            lappend pwell_active [tap psd $centre 0.23]
            lappend points [list $net below $centre 0.23]
        } else {
            tap nsd $centre [expr {$pmos_bottom + 0.55}]
            lappend points [list $net above $centre [expr {$pmos_bottom + 0.55}]]
        }
    }
    return [list $pwell_active $points]
}

# stubs from every terminal to its track
proc ::draw::paint_stubs {points track_y} {
    variable stub
    foreach point $points {
        lassign $point net group px py
        set ty [dict get $track_y $group $net]
        rect metal1 [expr {$px - $stub}] $py [expr {$px + $stub}] $ty
        via 1 $px $ty
    }
}

proc ::draw::paint_tracks {track_y spans} {
    variable pad
    dict for {group nets} $track_y {
        dict for {net ty} $nets {
            lassign [dict get $spans $group $net] low high
            rect metal2 [expr {$low - $pad}] [expr {$ty - $pad}] [expr {$high + $pad}] [expr {$ty + $pad}]
        }
    }
}

# spines run the full height, so the level above can reach them anywhere
proc ::draw::paint_spines {spines track_y bottom top} {
    variable pad
    dict for {net sx} $spines {
        rect metal3 [expr {$sx - $pad}] $bottom [expr {$sx + $pad}] $top
        dict for {group nets} $track_y {
            if {[dict exists $nets $net]} {
                via 2 $sx [dict get $nets $net]
            }
        }
    }
}

# The P-well has no layer of its own in the GDS, only its label, which
# sits on the channel of the first NMOS, where a GDS reader finds the
# P-well again. The GDS writer keeps that label as plain text (40/25)
# only if it is no port and has no area, so the P-well net is a named
# net of the GDS and not one of its ports.
proc ::draw::well_labels {cell wells placed drawn right nmos_top pmos_bottom pmos_top} {
    set well_labels {}
    if {[llength $wells]} {
        lassign $wells pwell_net nwell_net
        set first_nmos [lsearch -inline -index 1 $placed n]
        if {$first_nmos eq ""} {
            error "$cell: a P-well label needs an NMOS"
        }
        lassign $first_nmos name side centre
        set info [dict get $drawn $name]
        set channel_y [expr {[lindex [dict get $info contacts] 0 1] - [lindex [dict get $info box] 1]}]
        rect pwell -0.31 0 [expr {$right + 0.31}] $nmos_top
        dict set well_labels $pwell_net [list pwell $centre $channel_y]
        dict set well_labels $nwell_net [list nwell [expr {$right / 2.0}] [expr {($pmos_bottom + $pmos_top) / 2.0}]]
    }
    return $well_labels
}

# ports on their spines, or on their wells
proc ::draw::cell_ports {ports spines well_labels bottom top} {
    set number 1
    foreach net $ports {
        if {[dict exists $spines $net]} {
            set layer metal3
            set sx [dict get $spines $net]
            set ly [expr {($bottom + $top) / 2.0}]
        } else {
            lassign [dict get $well_labels $net] layer sx ly
        }
        if {$layer eq "pwell"} {
            box values [snap $sx]um [snap $ly]um [snap $sx]um [snap $ly]um
            label $net c $layer
            continue
        }
        port_label $net $layer $sx $ly $number
        incr number
    }
}

# A cell of one P-well tap and one N-well tap for a row of copies of the
# cell "like": its N-well has the height of like's, so that the two merge
# when they sit 0.6 um apart, and its P+ tap sits level with like's NMOS.
# Both taps reach full-height Metal3 spines, as in draw::cell.
proc ::draw::well_tap {cell like ports} {
    if {$ports ne {PW NW}} {
        error "$cell: a well tap cell has the ports PW NW, not $ports"
    }
    set info [dict get $::draw::rows $like]
    lassign [dict get $info height] bottom top
    lassign [extent [dict get $info nwells]] wx1 wy1 wx2 wy2
    lassign [extent [dict get $info pwell_active]] ax1 ay1 ax2 ay2
    load $cell -silent

    set pw_x 0.0
    set nw_x 0.7
    set width [expr {$nw_x + 0.23}]
    set nw_y [expr {($wy1 + $wy2) / 2.0}]
    set pw_y [expr {($ay1 + $ay2) / 2.0}]
    set nwell [list -0.31 $wy1 [expr {$width + 0.31}] $wy2]
    rect nwell {*}$nwell
    set pwell_active [list [tap psd $pw_x $pw_y]]
    tap nsd $nw_x $nw_y

    set number 1
    foreach net {PW NW} sx [list $pw_x $nw_x] sy [list $pw_y $nw_y] {
        stack $sx $sy
        rect metal3 [expr {$sx - 0.15}] $bottom [expr {$sx + 0.15}] $top
        set middle [expr {($bottom + $top) / 2.0}]
        port_label $net metal3 $sx $middle $number
        incr number
    }
    return [record $cell [list PW $pw_x NW $nw_x] [list $bottom $top] $width [list $nwell] $pwell_active]
}
