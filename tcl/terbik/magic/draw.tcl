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

    # space between the rows of a top cell
    variable row_space 0.6

    # spines, height and width of each drawn cell, for the level above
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

# Spine x of every net that needs one: each port that is not only a well,
# and each net with terminals in two groups. Spines sit on a pitch from
# x = 0 in the order of their names, or, packed, each on the free place
# nearest the median of its terminals.
proc ::draw::spines {cell reach ports wells right packed} {
    variable spine_pitch
    set wanted {}
    foreach net [lsort -unique [concat $ports [dict keys $reach]]] {
        if {![dict exists $reach $net]} {
            if {$net in $wells} {
                continue
            }
            error "$cell: port $net has no terminal"
        }
        set groups_of [lsort -unique [dict keys [dict get $reach $net]]]
        if {[llength $groups_of] < 2 && $net ni $ports} {
            continue
        }
        set xs [lsort -real [concat {*}[lmap {group x} [dict get $reach $net] {list $x}]]]
        lappend wanted $net [lindex $xs [expr {[llength $xs] / 2}]]
    }

    set spines {}
    if {!$packed} {
        set spine_x 0.0
        foreach {net median} $wanted {
            if {$spine_x > $right} {
                error "$cell has too many spines for its width"
            }
            dict set spines $net $spine_x
            set spine_x [expr {$spine_x + $spine_pitch}]
        }
        return $spines
    }
    set places [expr {int(floor($right / $spine_pitch + 1e-9)) + 1}]
    set taken {}
    foreach {net median} [concat {*}[lsort -real -index 1 [lmap {net median} $wanted {list $net $median}]]] {
        set best ""
        for {set place 0} {$place < $places} {incr place} {
            if {$place in $taken} {
                continue
            }
            if {$best eq "" || abs($place * $spine_pitch - $median) < abs($best * $spine_pitch - $median)} {
                set best $place
            }
        }
        if {$best eq ""} {
            error "$cell has too many spines for its width"
        }
        lappend taken $best
        dict set spines $net [expr {$best * $spine_pitch}]
    }
    return $spines
}

# Low and high x of every track, by group and net: its terminals and its
# spine, at least 0.25 um apart so that the Metal2 meets its minimum area.
proc ::draw::spans {reach spines} {
    set spans {below {} nchannel {} pchannel {} above {}}
    dict for {net pairs} $reach {
        foreach {group x} $pairs {
            dict lappend xs $group $x
        }
        dict for {group list} $xs {
            if {[dict exists $spines $net]} {
                lappend list [dict get $spines $net]
            }
            set low [tcl::mathfunc::min {*}$list]
            set high [tcl::mathfunc::max {*}$list]
            set short [expr {0.25 - ($high - $low)}]
            if {$short > 0} {
                set low [expr {$low - $short / 2.0}]
                set high [expr {$high + $short / 2.0}]
            }
            dict set spans $group $net [list $low $high]
        }
        unset xs
    }
    return $spans
}

# Track of each net of a group, counted away from the devices: one for each
# net in the order given, or, packed, the first track that is free over the
# net's span (left-edge packing).
proc ::draw::lanes {nets spans packed} {
    variable pad
    variable track_space
    set lanes {}
    if {!$packed} {
        set lane 0
        foreach net $nets {
            dict set lanes $net $lane
            incr lane
        }
        return $lanes
    }
    set ends {}
    set order [lsort -real -index 1 [lmap net $nets {list $net [lindex [dict get $spans $net] 0]}]]
    foreach pair $order {
        set net [lindex $pair 0]
        lassign [dict get $spans $net] low high
        set lane 0
        while {$lane < [llength $ends] && [lindex $ends $lane] + 2 * $pad + $track_space > $low + 1e-9} {
            incr lane
        }
        if {$lane < [llength $ends]} {
            lset ends $lane $high
        } else {
            lappend ends $high
        }
        dict set lanes $net $lane
    }
    return $lanes
}

proc ::draw::lane_count {lanes} {
    if {![dict size $lanes]} {
        return 0
    }
    return [expr {[tcl::mathfunc::max {*}[dict values $lanes]] + 1}]
}

# Places the two rows of a cell. Each column holds an NMOS item below and a
# PMOS item above, either of which may be "-". An item is
#   {mos NAME TYPE W L NF DRAIN GATE SOURCE}  or  {tap NET}
# NMOS gates face up and PMOS gates face down, into the channel between the
# rows. Drains are the even contacts of a device, sources the odd ones.
# Options: wells {PWELL_NET NWELL_NET} labels the two wells with the body
# nets, which a cell without taps has as ports without a spine; packed 1
# puts each spine near its net and shares tracks between nets whose spans
# do not meet; gap sets the space between device boxes. A gap below zero
# lets the N-well margins of neighbouring device cells overlap, which is
# legal because the row's N-well joins them.
proc ::draw::cell {cell columns ports {options {}}} {
    variable device_gap
    variable track_pitch
    variable track_clear
    variable spine_pitch
    variable stub
    variable pad
    set wells [expr {[dict exists $options wells] ? [dict get $options wells] : {}}]
    set packed [expr {[dict exists $options packed] && [dict get $options packed]}]
    # the gap of one cell leaves the default to the cells drawn after it
    set gap $device_gap
    if {[dict exists $options gap]} {
        set gap [dict get $options gap]
    }

    # devices, each in a cell of its own
    set drawn {}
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

    # column centres
    set x 0.0
    set placed {}
    set taps {}
    foreach column $columns width $widths {
        set centre [expr {$x + $width / 2.0}]
        foreach side {n p} item $column {
            switch -- [lindex $item 0] {
                mos {
                    lassign $item kind name type w l nf drain gate source
                    lappend placed [list $name $side $centre $drain $gate $source]
                }
                tap {
                    lappend taps [list $side $centre [lindex $item 1]]
                }
            }
        }
        set x [expr {$x + $width + $gap}]
    }
    set right [expr {$x - $gap}]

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

    # x of every terminal, by net and group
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

    # spines join the groups of a net and carry its port
    set spines [spines $cell $reach $ports $wells $right $packed]

    # tracks, counted away from their row
    set spans [spans $reach $spines]
    set lanes {}
    foreach group {below nchannel pchannel above} {
        dict set lanes $group [lanes [dict get $groups $group] [dict get $spans $group] $packed]
    }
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

    # instances and their terminals: net, group, x, y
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
    set pwell_active {}
    foreach entry $placed {
        lassign $entry name side centre
        if {$side eq "n"} {
            lassign [dict get $drawn $name box] x1 y1 x2 y2
            set half [expr {($x2 - $x1) / 2.0}]
            lappend pwell_active [list [expr {$centre - $half}] 0.0 [expr {$centre + $half}] [expr {$y2 - $y1}]]
        }
    }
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

    # N-well over the PMOS row, with room for the N-well tap
    set nwell [list -0.31 $pmos_bottom [expr {$right + 0.31}] $pmos_top]
    rect nwell {*}$nwell

    # stubs from every terminal to its track
    foreach point $points {
        lassign $point net group px py
        set ty [dict get $track_y $group $net]
        rect metal1 [expr {$px - $stub}] $py [expr {$px + $stub}] $ty
        via 1 $px $ty
    }

    # tracks
    dict for {group nets} $track_y {
        dict for {net ty} $nets {
            lassign [dict get $spans $group $net] low high
            rect metal2 [expr {$low - $pad}] [expr {$ty - $pad}] [expr {$high + $pad}] [expr {$ty + $pad}]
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

    # The P-well has no layer of its own in the GDS, only its label, which
    # sits on the channel of the first NMOS, where a GDS reader finds the
    # P-well again. The GDS writer keeps that label as plain text (40/25)
    # only if it is no port and has no area, so the P-well net is a named
    # net of the GDS and not one of its ports.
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

    # ports on their spines, or on their wells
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
        box values [snap [expr {$sx - 0.1}]]um [snap [expr {$ly - 0.1}]]um \
            [snap [expr {$sx + 0.1}]]um [snap [expr {$ly + 0.1}]]um
        label $net c $layer
        port make $number
        incr number
    }

    dict set ::draw::rows $cell spines $spines
    dict set ::draw::rows $cell height [list $bottom $top]
    dict set ::draw::rows $cell width $right
    dict set ::draw::rows $cell nwells [list $nwell]
    dict set ::draw::rows $cell pwell_active $pwell_active
    return [dict get $::draw::rows $cell]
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
        box values [snap [expr {$sx - 0.1}]]um [snap [expr {$middle - 0.1}]]um \
            [snap [expr {$sx + 0.1}]]um [snap [expr {$middle + 0.1}]]um
        label $net c metal3
        port make $number
        incr number
    }
    dict set ::draw::rows $cell spines [list PW $pw_x NW $nw_x]
    dict set ::draw::rows $cell height [list $bottom $top]
    dict set ::draw::rows $cell width $width
    dict set ::draw::rows $cell nwells [list $nwell]
    dict set ::draw::rows $cell pwell_active $pwell_active
    return [dict get $::draw::rows $cell]
}

# Places subcells left to right on a common bottom and joins equal ports
# with Metal4 bars across their spines. A part is a cell name, or a cell
# name and a map that renames its ports in this cell, so that copies of one
# cell can carry ports of their own. gap is one spacing or one per joint
# within a row. The options:
#   boxed  1 puts every part in one isolated P-well box; a list of part
#          index lists draws one box around each group
#   slots  a dict of port and bar index, so that ports on different parts
#          can share a bar height; the others follow in their order
#   rows   a list of {FIRST UNDER}: part FIRST starts a row above the parts
#          it overlaps, at the x of the earlier part UNDER. Each row has its
#          own bars, and Metal5 verticals join the bars of a port on several
#          rows on every spine that those rows share.
proc ::draw::top {cell parts ports gap {options {}}} {
    if {[string is integer -strict $options]} {
        set options [list boxed $options]
    }
    set boxed [expr {[dict exists $options boxed] ? [dict get $options boxed] : 0}]
    if {$boxed eq "1"} {
        set group {}
        for {set index 0} {$index < [llength $parts]} {incr index} {
            lappend group $index
        }
        set groups [list $group]
    } elseif {$boxed eq "0"} {
        set groups {}
    } else {
        set groups $boxed
    }
    if {[llength $groups] && "NW" ni $ports} {
        error "$cell: a boxed cell needs an NW port for its ring"
    }
    set starts {}
    if {[dict exists $options rows]} {
        foreach start [dict get $options rows] {
            lassign $start first under
            if {[llength $start] != 2 || ![string is integer -strict $first] || ![string is integer -strict $under]
                    || $under < 0 || $under >= $first || $first >= [llength $parts]} {
                error "$cell: row start '$start' is not a part and an earlier part"
            }
            dict set starts $first $under
        }
    }
    set joints [expr {[llength $parts] - 1 - [dict size $starts]}]
    if {[llength $gap] == 1} {
        set gap [lrepeat [expr {max(1, $joints)}] $gap]
    } elseif {[llength $gap] != $joints} {
        set message "$cell: [llength $gap] gaps for [llength $parts] parts"
        if {[dict size $starts]} {
            append message " in [expr {[dict size $starts] + 1}] rows"
        }
        error $message
    }

    # x and row of every part
    set xs {}
    set rows_of {}
    set row 0
    set x 0.0
    set joint 0
    set index 0
    foreach part $parts {
        set info [dict get $::draw::rows [lindex $part 0]]
        if {[dict exists $starts $index]} {
            incr row
            set x [lindex $xs [dict get $starts $index]]
        } elseif {$index > 0} {
            set x [expr {$x + $width + [lindex $gap $joint]}]
            incr joint
        }
        set width [dict get $info width]
        lappend xs $x
        lappend rows_of $row
        incr index
    }
    set ys [lrepeat [llength $parts] 0.0]
    for {set row 1} {$row <= [lindex $rows_of end]} {incr row} {
        set ys [row_height $parts $xs $ys $rows_of $row]
    }

    load $cell -silent
    set spans {}
    set actives {}
    set nwells {}
    set lows {}
    set highs {}
    set index 0
    foreach part $parts x $xs y $ys row $rows_of {
        lassign $part name map
        set info [dict get $::draw::rows $name]
        lassign [dict get $info height] bottom top
        box values 0 0 0 0
        getcell $name child 0 0 parent [snap $x]um [snap $y]um
        dict for {net sx} [dict get $info spines] {
            if {[dict exists $map $net]} {
                set net [dict get $map $net]
            }
            dict lappend spans [list $net $row] [expr {$x + $sx}]
        }
        foreach key {pwell_active nwells} list_name {actives nwells} {
            foreach rect [dict get $info $key] {
                lassign $rect x1 y1 x2 y2
                dict lappend $list_name $index [list [expr {$x + $x1}] [expr {$y + $y1}] \
                    [expr {$x + $x2}] [expr {$y + $y2}]]
            }
        }
        if {![dict exists $lows $row]} {
            dict set lows $row -1e9
            dict set highs $row 1e9
        }
        dict set lows $row [expr {max([dict get $lows $row], $y + $bottom)}]
        dict set highs $row [expr {min([dict get $highs $row], $y + $top)}]
        incr index
    }

    # bar heights: the given slots first, the other ports after them
    set slot {}
    set used {}
    if {[dict exists $options slots]} {
        set slot [dict get $options slots]
        set used [lsort -unique -integer [dict values $slot]]
    }
    set next 0
    foreach net $ports {
        if {![dict exists $slot $net]} {
            while {$next in $used} {
                incr next
            }
            dict set slot $net $next
            lappend used $next
        }
    }

    # a box's ring taps sit under the NW bar of its lowest row
    set box_rows [lmap group $groups {
        tcl::mathfunc::min {*}[lmap member $group {lindex $rows_of $member}]
    }]
    set number 1
    set bars {}
    set boxes_drawn 0
    set row_list [lsort -unique -integer $rows_of]
    foreach net $ports {
        set levels {}
        foreach row $row_list {
            if {![dict exists $spans [list $net $row]]} {
                continue
            }
            set y [expr {[dict get $lows $row] + 0.3 + 0.6 * [dict get $slot $net]}]
            if {$y > [dict get $highs $row] - 0.3} {
                error "$cell: no room for the bar of $net"
            }
            set spine_xs [dict get $spans [list $net $row]]
            foreach sx $spine_xs {
                via 3 $sx $y
            }
            set ends $spine_xs
            if {$net eq "NW"} {
                foreach group $groups box_row $box_rows {
                    if {$box_row != $row} {
                        continue
                    }
                    set box_actives {}
                    set box_nwells {}
                    foreach member $group {
                        if {[dict exists $actives $member]} {
                            lappend box_actives {*}[dict get $actives $member]
                        }
                        if {[dict exists $nwells $member]} {
                            lappend box_nwells {*}[dict get $nwells $member]
                        }
                    }
                    lappend ends {*}[isolation_box $cell $box_actives $box_nwells $y]
                    incr boxes_drawn
                }
            }
            # a bar on one spine still needs the Metal4 minimum area
            set left [expr {[tcl::mathfunc::min {*}$ends] - 0.3}]
            set right [expr {[tcl::mathfunc::max {*}$ends] + 0.3}]
            set level [list $row [dict get $slot $net]]
            if {[dict exists $bars $level]} {
                foreach {other a b} [dict get $bars $level] {
                    if {$left < $b + 0.3 && $right > $a - 0.3} {
                        error "$cell: the bars of $other and $net share a height and meet"
                    }
                }
            }
            dict lappend bars $level $net $left $right
            rect metal4 $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
            dict set levels $row [list $y $spine_xs]
        }
        if {![dict size $levels]} {
            error "$cell: port $net is on no part"
        }
        if {[dict size $levels] > 1} {
            join_bars $cell $net $levels
        }
        lassign [lindex [dict values $levels] 0] y spine_xs
        set sx [lindex $spine_xs 0]
        box values [snap [expr {$sx - 0.1}]]um [snap [expr {$y - 0.1}]]um \
            [snap [expr {$sx + 0.1}]]um [snap [expr {$y + 0.1}]]um
        label $net c metal4
        port make $number
        incr number
    }
    if {$boxes_drawn != [llength $groups]} {
        error "$cell: a box has no NW bar in its lowest row for its ring taps"
    }
}

# The y of every part once row sits row_space above the top of each part
# of the rows below whose width it overlaps.
proc ::draw::row_height {parts xs ys rows_of row} {
    variable row_space
    set members {}
    set lowest 1e9
    foreach part $parts x $xs row_of $rows_of {
        if {$row_of == $row} {
            set info [dict get $::draw::rows [lindex $part 0]]
            lappend members [list $x [expr {$x + [dict get $info width]}]]
            set lowest [expr {min($lowest, [lindex [dict get $info height] 0])}]
        }
    }
    set height 0.0
    foreach part $parts x $xs y $ys row_of $rows_of {
        if {$row_of >= $row} {
            continue
        }
        set info [dict get $::draw::rows [lindex $part 0]]
        set right [expr {$x + [dict get $info width]}]
        foreach member $members {
            lassign $member left end
            if {$left < $right + $row_space && $end > $x - $row_space} {
                set top [lindex [dict get $info height] 1]
                set height [expr {max($height, $y + $top + $row_space - $lowest)}]
            }
        }
    }
    set result {}
    foreach y $ys row_of $rows_of {
        lappend result [expr {$row_of == $row ? [snap $height] : $y}]
    }
    return $result
}

# Metal5 verticals from the bar of a net in each row to the others, on
# every spine x that all its rows share; levels holds the bar's y and the
# spine xs of each row.
proc ::draw::join_bars {cell net levels} {
    set rows [dict keys $levels]
    set common {}
    foreach sx [lindex [dict get $levels [lindex $rows 0]] 1] {
        set everywhere 1
        foreach row [lrange $rows 1 end] {
            set near 0
            foreach other [lindex [dict get $levels $row] 1] {
                if {abs($other - $sx) < 0.001} {
                    set near 1
                }
            }
            set everywhere [expr {$everywhere && $near}]
        }
        if {$everywhere} {
            lappend common $sx
        }
    }
    if {![llength $common]} {
        error "$cell: the rows of $net share no spine for a Metal5 join"
    }
    set bar_ys [lmap row $rows {lindex [dict get $levels $row] 0}]
    set low [tcl::mathfunc::min {*}$bar_ys]
    set high [tcl::mathfunc::max {*}$bar_ys]
    foreach sx $common {
        foreach y $bar_ys {
            via 4 $sx $y
        }
        rect metal5 [expr {$sx - 0.15}] [expr {$low - 0.15}] [expr {$sx + 0.15}] [expr {$high + 0.15}]
    }
}

proc ::draw::write {cell dir} {
    load $cell
    select top cell
    gds write [file join $dir $cell.gds]
}

# absolute contact and gate centres of a placed transistor
proc ::draw::placed {info x y} {
    set contacts [lmap point [dict get $info contacts] {
        list [expr {$x + [lindex $point 0]}] [expr {$y + [lindex $point 1]}]
    }]
    set gates [lmap point [dict get $info gates] {
        list [expr {$x + [lindex $point 0]}] [expr {$y + [lindex $point 1]}]
    }]
    return [list $contacts $gates]
}

# Via stack from Metal1 up to Metal3 at x y. The Metal2 between the two
# vias is drawn long enough for the Metal2 minimum area.
proc ::draw::stack {x y} {
    via 1 $x $y
    via 2 $x $y
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
}

# The front end drawn for its four devices, in place of the rows and
# channel of draw::cell, which spend half the height on tracks. Mp0 and Mp2
# share one N-well with its tap on NW, Mp2 on the left with its gate up.
# Mn2 and Mn1 sit below the N-well with their gates down, and the PW tap on
# their left. Every port gets a full-height Metal3 spine, as in draw::cell.
# The items are the {mos NAME TYPE W L NF DRAIN GATE SOURCE} of draw::cell.
proc ::draw::frontend {cell items ports} {
    variable pad
    set devices {}
    foreach item $items {
        dict set devices [lindex $item 1] [lrange $item 2 end]
    }
    foreach name {mn2 mn1 mp2 mp0} {
        if {![dict exists $devices $name]} {
            error "$cell: no $name"
        }
        lassign [dict get $devices $name] type w l nf drain gate source
        set facing [expr {$name eq "mp2" ? "top" : "bottom"}]
        set info($name) [transistor ${cell}_$name $type $w $l $nf $facing]
        set finger($name) [expr {double($w) / $nf}]
        set wiring($name) [list $drain $gate $source]
    }
    foreach {name expected} {mn2 {PW VDD VSS} mn1 {VSS PW OUTB} mp2 {NW VSS VDD} mp0 {VDD NW OUT}} {
        if {$wiring($name) ne $expected} {
            error "$cell: $name is wired $wiring($name), the front end is drawn for $expected"
        }
    }
    load $cell -silent

    # half width of a diffusion around its outer contacts
    set edge 0.15
    set tap_half 0.23
    set tap_gap 0.35
    set gap 0.30

    # PMOS part, diffusion bottom of Mp0 on y = 0
    set tap_x 0.0
    set mp2_left [expr {$tap_x + $tap_half + $tap_gap}]
    lassign [dict get $info(mp2) contacts] c0 c1
    set mp2_x [expr {$mp2_left + $edge - [lindex $c0 0]}]
    set mp2_right [expr {$mp2_x + [lindex $c1 0] + $edge}]
    set top $finger(mp0)
    set mp2_y [expr {$top - $finger(mp2) / 2.0 - [lindex $c0 1]}]
    set mp0_left [expr {$mp2_right + $gap}]
    set contacts0 [dict get $info(mp0) contacts]
    set mp0_x [expr {$mp0_left + $edge - [lindex $contacts0 0 0]}]
    set mp0_y [expr {$finger(mp0) / 2.0 - [lindex $contacts0 0 1]}]
    set mp0_right [expr {$mp0_x + [lindex $contacts0 end 0] + $edge}]
    lassign [placed $info(mp2) $mp2_x $mp2_y] mp2_contacts mp2_gates
    lassign [placed $info(mp0) $mp0_x $mp0_y] mp0_contacts mp0_gates

    # NMOS part below the N-well, diffusion tops on one line
    set shift 0.2
    set ntop [expr {-0.31 - 0.31 - 0.15}]
    set ptap_x [expr {$tap_x + $shift}]
    lassign [dict get $info(mn2) contacts] c0 c1
    set mn2_left [expr {$ptap_x + $tap_half + $tap_gap}]
    set mn2_x [expr {$mn2_left + $edge - [lindex $c0 0]}]
    set mn2_y [expr {$ntop - $finger(mn2) / 2.0 - [lindex $c0 1]}]
    set mn2_right [expr {$mn2_x + [lindex $c1 0] + $edge}]
    lassign [dict get $info(mn1) contacts] d0 d1
    set mn1_left [expr {$mn2_right + $gap}]
    set mn1_x [expr {$mn1_left + $edge - [lindex $d0 0]}]
    set mn1_y [expr {$ntop - $finger(mn1) / 2.0 - [lindex $d0 1]}]
    lassign [placed $info(mn2) $mn2_x $mn2_y] mn2_contacts mn2_gates
    lassign [placed $info(mn1) $mn1_x $mn1_y] mn1_contacts mn1_gates

    foreach name {mp2 mp0 mn2 mn1} {
        box values 0 0 0 0
        getcell ${cell}_$name child 0 0 parent [snap [set ${name}_x]]um [snap [set ${name}_y]]um
    }

    # N-well and its tap on NW, level with the middle of Mp2
    set mp2_bottom [expr {$top - $finger(mp2)}]
    set ntap_y [expr {$mp2_bottom + $finger(mp2) / 2.0}]
    tap nsd $tap_x $ntap_y
    set nwell [list [expr {$tap_x - $tap_half - 0.24}] -0.31 [expr {$mp0_right + 0.31}] [expr {$top + 0.31}]]
    rect nwell {*}$nwell

    # PW tap beside Mn2, kept 0.4 um below the N-well (nmosi.c) when a
    # narrow Mn2 would lift it
    set mn2_cy [lindex $mn2_contacts 0 1]
    set ptap_y [expr {min($mn2_cy, [lindex $nwell 1] - 0.40 - $tap_half)}]
    set pwell_active [list [tap psd $ptap_x $ptap_y]]
    foreach name {mn2 mn1} {
        lassign [dict get $info($name) box] x1 y1 x2 y2
        set x [set ${name}_x]
        set y [set ${name}_y]
        lappend pwell_active [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
    }

    # VDD: Mp2 source to the outer contacts of Mp0, which a Metal2 bar joins
    set mp2_source [lindex $mp2_contacts 1]
    set mp0_first [lindex $mp0_contacts 0]
    set mp0_last [lindex $mp0_contacts end]
    set bar_y [expr {$top - $finger(mp2) / 2.0}]
    rect metal1 [lindex $mp2_source 0] [expr {$bar_y - 0.1}] [lindex $mp0_first 0] [expr {$bar_y + 0.1}]
    set vdd_y [expr {$finger(mp0) * 0.25}]
    set i 0
    foreach point $mp0_contacts {
        if {$i % 2 == 0} {
            via 1 [lindex $point 0] $vdd_y
        }
        incr i
    }

    # NW: tap to the drain of Mp2, down its left side and along the gates of Mp0
    set mp2_drain [lindex $mp2_contacts 0]
    rect metal1 $tap_x [expr {$ntap_y - 0.1}] [lindex $mp2_drain 0] [expr {$ntap_y + 0.1}]
    set gate_y [lindex $mp0_gates 0 1]
    rect metal1 [expr {[lindex $mp2_drain 0] - 0.13}] [expr {$gate_y - 0.08}] \
        [expr {[lindex $mp2_drain 0] + 0.13}] [lindex $mp2_drain 1]
    rect metal1 [expr {[lindex $mp2_drain 0] - 0.13}] [expr {$gate_y - 0.08}] \
        [lindex $mp0_gates end 0] [expr {$gate_y + 0.08}]

    # VSS: sources of Mn2 and Mn1, and the gate of Mp2 through a Metal2 jog
    set mn2_source [lindex $mn2_contacts 1]
    set mn1_source [lindex $mn1_contacts 0]
    set vss_x [expr {([lindex $mn2_source 0] + [lindex $mn1_source 0]) / 2.0}]
    set vss_y [lindex $mn2_source 1]
    rect metal1 [lindex $mn2_source 0] [expr {$vss_y - 0.15}] [lindex $mn1_source 0] [expr {$vss_y + 0.15}]
    set mp2_gate [lindex $mp2_gates 0]
    set jog_y [expr {[lindex $mp2_gate 1] + 0.07}]
    via 1 [lindex $mp2_gate 0] $jog_y
    rect metal2 [expr {min([lindex $mp2_gate 0], $vss_x) - $pad}] [expr {$jog_y - $pad}] \
        [expr {max([lindex $mp2_gate 0], $vss_x) + $pad}] [expr {$jog_y + $pad}]

    # PW: tap to the drain of Mn2, and to the gate of Mn1 on a Metal2 line below
    set mn2_drain [lindex $mn2_contacts 0]
    rect metal1 $ptap_x [expr {$mn2_cy - 0.1}] [lindex $mn2_drain 0] [expr {$mn2_cy + 0.1}]
    set mn2_gate [lindex $mn2_gates 0]
    set mn1_gate [lindex $mn1_gates 0]
    set pw_y [expr {min([lindex $mn2_gate 1] - 0.07 - 0.61, [lindex $mn1_gate 1] - 0.12)}]
    rect metal1 [expr {$ptap_x - 0.13}] $pw_y [expr {$ptap_x + 0.13}] $mn2_cy
    via 1 $ptap_x $pw_y
    # as wide as the gate contact's Metal1, which leaves no notch
    rect metal1 [expr {[lindex $mn1_gate 0] - 0.23}] [expr {$pw_y - 0.15}] \
        [expr {[lindex $mn1_gate 0] + 0.23}] [lindex $mn1_gate 1]
    via 1 [lindex $mn1_gate 0] $pw_y
    rect metal2 [expr {$ptap_x - $pad}] [expr {$pw_y - $pad}] [expr {[lindex $mn1_gate 0] + $pad}] [expr {$pw_y + $pad}]

    # spines: x of each port's landing, and the level it lands on
    set out_point [lindex $mp0_contacts 1]
    set out_y [expr {$finger(mp0) * 0.75}]
    # OUTB lands beside Mn1, clear of the OUT spine above it
    lassign [lindex $mn1_contacts 1] outb_x outb_y
    set outb_point [list [expr {$outb_x + 0.6}] $outb_y]
    rect metal1 $outb_x [expr {$outb_y - 0.1}] [lindex $outb_point 0] [expr {$outb_y + 0.1}]
    set spines [dict create \
        PW [list $ptap_x $pw_y 2] \
        NW [list [lindex $mp2_drain 0] [expr {($gate_y + $mp2_bottom) / 2.0}] 1] \
        VDD [list [lindex $mn2_gate 0] [expr {[lindex $mn2_gate 1] - 0.07}] 1] \
        VSS [list $vss_x $vss_y 1] \
        OUT [list [lindex $out_point 0] $out_y 1] \
        OUTB [list [lindex $outb_point 0] [lindex $outb_point 1] 1]]

    # The VDD spine also lands on the Metal2 bar over Mp0, which reaches
    # over to it, and the VSS spine on the jog from the gate of Mp2.
    rect metal2 [expr {[lindex $mn2_gate 0] - $pad}] [expr {$vdd_y - $pad}] \
        [expr {[lindex $mp0_last 0] + $pad}] [expr {$vdd_y + $pad}]
    via 2 [lindex $mn2_gate 0] $vdd_y
    via 2 $vss_x $jog_y

    set xs [lsort -real [lmap {net spec} $spines {lindex $spec 0}]]
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        if {$b - $a < 0.51} {
            error "$cell: spines at $a and $b are too close"
        }
    }
    set bottom [expr {$pw_y - $pad}]
    set top_y [expr {$jog_y + $pad}]
    dict for {net spec} $spines {
        lassign $spec sx sy level
        if {$level == 1} {
            stack $sx $sy
        } else {
            via 2 $sx $sy
        }
        rect metal3 [expr {$sx - $pad}] $bottom [expr {$sx + $pad}] $top_y
    }

    set number 1
    set middle [expr {($bottom + $top_y) / 2.0}]
    foreach net $ports {
        if {![dict exists $spines $net]} {
            error "$cell: port $net has no spine"
        }
        set sx [lindex [dict get $spines $net] 0]
        box values [snap [expr {$sx - 0.1}]]um [snap [expr {$middle - 0.1}]]um \
            [snap [expr {$sx + 0.1}]]um [snap [expr {$middle + 0.1}]]um
        label $net c metal3
        port make $number
        incr number
    }

    select top cell
    lassign [bbox] x1 y1 x2 y2
    set spine_x {}
    dict for {net spec} $spines {
        dict set spine_x $net [lindex $spec 0]
    }
    dict set ::draw::rows $cell spines $spine_x
    dict set ::draw::rows $cell height [list $bottom $top_y]
    dict set ::draw::rows $cell width [expr {$x2}]
    dict set ::draw::rows $cell nwells [list $nwell]
    dict set ::draw::rows $cell pwell_active $pwell_active
    return [dict get $::draw::rows $cell]
}
