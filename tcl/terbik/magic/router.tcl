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
