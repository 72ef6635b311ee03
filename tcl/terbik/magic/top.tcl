namespace eval ::draw {
    # space between the rows of a top cell
    variable row_space 0.6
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
    set groups [box_groups $cell $parts $ports $options]
    set starts [row_starts $cell $parts $options]
    set gap [joint_gaps $cell $parts $gap $starts]
    lassign [part_places $parts $gap $starts] xs ys rows_of

    load $cell -silent
    lassign [place_parts $parts $xs $ys $rows_of] spans actives nwells lows highs
    set slot [bar_slots $ports $options]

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
                    lappend ends {*}[group_box $cell $group $actives $nwells $y]
                    incr boxes_drawn
                }
            }
            set bars [port_bar $cell $net [list $row [dict get $slot $net]] $ends $y $bars]
            dict set levels $row [list $y $spine_xs]
        }
        if {![dict size $levels]} {
            error "$cell: port $net is on no part"
        }
        if {[dict size $levels] > 1} {
            join_bars $cell $net $levels
        }
        lassign [lindex [dict values $levels] 0] y spine_xs
        port_label $net metal4 [lindex $spine_xs 0] $y $number
        incr number
    }
    if {$boxes_drawn != [llength $groups]} {
        error "$cell: a box has no NW bar in its lowest row for its ring taps"
    }
}

# the groups of part indices that get a box each
proc ::draw::box_groups {cell parts ports options} {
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
    return $groups
}

# the part under which each later row starts, by its first part
proc ::draw::row_starts {cell parts options} {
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
    return $starts
}

# one gap for every joint within a row
proc ::draw::joint_gaps {cell parts gap starts} {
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
    return $gap
}

# x, y and row of every part
proc ::draw::part_places {parts gap starts} {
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
    return [list $xs $ys $rows_of]
}

# The parts placed as instances. Returns the spine xs of every net and
# row, the P-well actives and N-wells of every part by its index, and the
# lowest and highest y that the bars of each row may take.
proc ::draw::place_parts {parts xs ys rows_of} {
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
    return [list $spans $actives $nwells $lows $highs]
}

# bar heights: the given slots first, the other ports after them
proc ::draw::bar_slots {ports options} {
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
    return $slot
}

# The isolated P-well box around the parts of one group, with its ring
# taps at height y; returns their x.
proc ::draw::group_box {cell group actives nwells y} {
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
    return [isolation_box $cell $box_actives $box_nwells $y]
}

# The Metal4 bar of a net at height y across the given ends, which must
# not meet a bar of another net at its level; returns the bars drawn.
proc ::draw::port_bar {cell net level ends y bars} {
    # a bar on one spine still needs the Metal4 minimum area
    set left [expr {[tcl::mathfunc::min {*}$ends] - 0.3}]
    set right [expr {[tcl::mathfunc::max {*}$ends] + 0.3}]
    if {[dict exists $bars $level]} {
        foreach {other a b} [dict get $bars $level] {
            if {$left < $b + 0.3 && $right > $a - 0.3} {
                error "$cell: the bars of $other and $net share a height and meet"
            }
        }
    }
    dict lappend bars $level $net $left $right
    rect metal4 $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
    return $bars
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
