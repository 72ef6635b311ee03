namespace eval ::draw {
    # half width of a diffusion around its outer contacts
    variable diffusion_edge 0.15
    variable tap_half 0.23
    variable tap_gap 0.35
    # space between the front end's devices
    variable frontend_gap 0.30
}

# The front end drawn for its four devices, in place of the rows and
# channel of draw::cell, which spend half the height on tracks. Mp0 and Mp2
# share one N-well with its tap on NW, Mp2 on the left with its gate up.
# Mn2 and Mn1 sit below the N-well with their gates down, and the PW tap on
# their left. Every port gets a full-height Metal3 spine, as in draw::cell.
# The items are the {mos NAME TYPE W L NF DRAIN GATE SOURCE} of draw::cell.
proc ::draw::frontend {cell items ports} {
    variable pad
    set devices [frontend_devices $cell $items]
    load $cell -silent
    set places [frontend_places $devices]
    set pins {}
    foreach name {mp2 mp0 mn2 mn1} {
        lassign [dict get $places $name] x y
        box values 0 0 0 0
        getcell ${cell}_$name child 0 0 parent [snap $x]um [snap $y]um
        lassign [placed [dict get $devices $name info] $x $y] contacts gates
        dict set pins $name [dict create contacts $contacts gates $gates]
    }

    set nwell [frontend_nwell $places]
    set pwell_active [frontend_pwell $devices $places $pins $nwell]
    set vdd_y [frontend_vdd $devices $places $pins]
    set nw_landing [frontend_nw $places $pins]
    lassign [frontend_vss $devices $pins] vss_landing jog_y
    set pw_landing [frontend_pw $places $pins]

    # spines: x of each port's landing, and the level it lands on
    set out_point [lindex [dict get $pins mp0 contacts] 1]
    set out_y [expr {[dict get $devices mp0 finger] * 0.75}]
    set outb_landing [frontend_outb $devices $pins]
    set mn2_gate [lindex [dict get $pins mn2 gates] 0]
    set spines [dict create \
        PW $pw_landing \
        NW $nw_landing \
        VDD [list [lindex $mn2_gate 0] [expr {[lindex $mn2_gate 1] - 0.07}] 1] \
        VSS $vss_landing \
        OUT [list [lindex $out_point 0] $out_y 1] \
        OUTB $outb_landing]

    # The VDD spine also lands on the Metal2 bar over Mp0, which reaches
    # over to it, and the VSS spine on the jog from the gate of Mp2.
    set mp0_last [lindex [dict get $pins mp0 contacts] end]
    rect metal2 [expr {[lindex $mn2_gate 0] - $pad}] [expr {$vdd_y - $pad}] \
        [expr {[lindex $mp0_last 0] + $pad}] [expr {$vdd_y + $pad}]
    via 2 [lindex $mn2_gate 0] $vdd_y
    via 2 [lindex $vss_landing 0] $jog_y

    set bottom [expr {[lindex $pw_landing 1] - $pad}]
    set top_y [expr {$jog_y + $pad}]
    frontend_spines $cell $spines $bottom $top_y
    frontend_ports $cell $ports $spines $bottom $top_y

    select top cell
    lassign [bbox] x1 y1 x2 y2
    set spine_x {}
    dict for {net spec} $spines {
        dict set spine_x $net [lindex $spec 0]
    }
    return [record $cell $spine_x [list $bottom $top_y] [expr {$x2}] [list $nwell] $pwell_active]
}

# The four devices, each in a cell of its own, by name with its finger
# width; they must be wired as the front end is drawn.
proc ::draw::frontend_devices {cell items} {
    set wanted {}
    foreach item $items {
        dict set wanted [lindex $item 1] [lrange $item 2 end]
    }
    set devices {}
    foreach name {mn2 mn1 mp2 mp0} {
        if {![dict exists $wanted $name]} {
            error "$cell: no $name"
        }
        lassign [dict get $wanted $name] type w l nf drain gate source
        set facing [expr {$name eq "mp2" ? "top" : "bottom"}]
        dict set devices $name info [transistor ${cell}_$name $type $w $l $nf $facing]
        dict set devices $name finger [expr {double($w) / $nf}]
        dict set devices $name wiring [list $drain $gate $source]
    }
    foreach {name expected} {mn2 {PW VDD VSS} mn1 {VSS PW OUTB} mp2 {NW VSS VDD} mp0 {VDD NW OUT}} {
        set wiring [dict get $devices $name wiring]
        if {$wiring ne $expected} {
            error "$cell: $name is wired $wiring, the front end is drawn for $expected"
        }
    }
    return $devices
}

# The x and y of every device and of the N-well tap, and the lines they
# are placed on: the x of the PW tap, the top of the PMOS diffusions, the
# bottom of Mp2's and the right end of Mp0's.
proc ::draw::frontend_places {devices} {
    variable diffusion_edge
    variable tap_half
    variable tap_gap
    variable frontend_gap
    foreach name {mp2 mp0 mn2 mn1} {
        set finger($name) [dict get $devices $name finger]
    }

    # PMOS part, diffusion bottom of Mp0 on y = 0
    set tap_x 0.0
    set mp2_left [expr {$tap_x + $tap_half + $tap_gap}]
    lassign [dict get $devices mp2 info contacts] c0 c1
    set mp2_x [expr {$mp2_left + $diffusion_edge - [lindex $c0 0]}]
    set mp2_right [expr {$mp2_x + [lindex $c1 0] + $diffusion_edge}]
    set top $finger(mp0)
    set mp2_y [expr {$top - $finger(mp2) / 2.0 - [lindex $c0 1]}]
    set mp0_left [expr {$mp2_right + $frontend_gap}]
    set contacts0 [dict get $devices mp0 info contacts]
    set mp0_x [expr {$mp0_left + $diffusion_edge - [lindex $contacts0 0 0]}]
    set mp0_y [expr {$finger(mp0) / 2.0 - [lindex $contacts0 0 1]}]
    set mp0_right [expr {$mp0_x + [lindex $contacts0 end 0] + $diffusion_edge}]

    # NMOS part below the N-well, diffusion tops on one line
    set shift 0.2
    set ntop [expr {-0.31 - 0.31 - 0.15}]
    set ptap_x [expr {$tap_x + $shift}]
    lassign [dict get $devices mn2 info contacts] c0 c1
    set mn2_left [expr {$ptap_x + $tap_half + $tap_gap}]
    set mn2_x [expr {$mn2_left + $diffusion_edge - [lindex $c0 0]}]
    set mn2_y [expr {$ntop - $finger(mn2) / 2.0 - [lindex $c0 1]}]
    set mn2_right [expr {$mn2_x + [lindex $c1 0] + $diffusion_edge}]
    lassign [dict get $devices mn1 info contacts] d0 d1
    set mn1_left [expr {$mn2_right + $frontend_gap}]
    set mn1_x [expr {$mn1_left + $diffusion_edge - [lindex $d0 0]}]
    set mn1_y [expr {$ntop - $finger(mn1) / 2.0 - [lindex $d0 1]}]

    # the N-well tap level with the middle of Mp2
    set mp2_bottom [expr {$top - $finger(mp2)}]
    set ntap_y [expr {$mp2_bottom + $finger(mp2) / 2.0}]
    return [dict create mp2 [list $mp2_x $mp2_y] mp0 [list $mp0_x $mp0_y] \
        mn2 [list $mn2_x $mn2_y] mn1 [list $mn1_x $mn1_y] \
        nw_tap [list $tap_x $ntap_y] pw_tap $ptap_x \
        top $top mp2_bottom $mp2_bottom right $mp0_right]
}

# N-well and its tap on NW
proc ::draw::frontend_nwell {places} {
    variable tap_half
    lassign [dict get $places nw_tap] tap_x ntap_y
    tap nsd $tap_x $ntap_y
    set nwell [list [expr {$tap_x - $tap_half - 0.24}] -0.31 [expr {[dict get $places right] + 0.31}] \
        [expr {[dict get $places top] + 0.31}]]
    rect nwell {*}$nwell
    return $nwell
}

# PW tap beside Mn2, kept 0.4 um below the N-well (nmosi.c) when a
# narrow Mn2 would lift it; returns the P-well actives
proc ::draw::frontend_pwell {devices places pins nwell} {
    variable tap_half
    set mn2_cy [lindex [dict get $pins mn2 contacts] 0 1]
    set ptap_y [expr {min($mn2_cy, [lindex $nwell 1] - 0.40 - $tap_half)}]
    set pwell_active [list [tap psd [dict get $places pw_tap] $ptap_y]]
    foreach name {mn2 mn1} {
        lassign [dict get $devices $name info box] x1 y1 x2 y2
        lassign [dict get $places $name] x y
        lappend pwell_active [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
    }
    return $pwell_active
}

# VDD: Mp2 source to the outer contacts of Mp0, which a Metal2 bar joins;
# returns the bar's y
proc ::draw::frontend_vdd {devices places pins} {
    set mp0_contacts [dict get $pins mp0 contacts]
    set mp2_source [lindex [dict get $pins mp2 contacts] 1]
    set mp0_first [lindex $mp0_contacts 0]
    set bar_y [expr {[dict get $places top] - [dict get $devices mp2 finger] / 2.0}]
    rect metal1 [lindex $mp2_source 0] [expr {$bar_y - 0.1}] [lindex $mp0_first 0] [expr {$bar_y + 0.1}]
    set vdd_y [expr {[dict get $devices mp0 finger] * 0.25}]
    set i 0
    foreach point $mp0_contacts {
        if {$i % 2 == 0} {
            via 1 [lindex $point 0] $vdd_y
        }
        incr i
    }
    return $vdd_y
}

# NW: tap to the drain of Mp2, down its left side and along the gates of
# Mp0; returns the landing of its spine
proc ::draw::frontend_nw {places pins} {
    lassign [dict get $places nw_tap] tap_x ntap_y
    set mp2_bottom [dict get $places mp2_bottom]
    set mp0_gates [dict get $pins mp0 gates]
    set mp2_drain [lindex [dict get $pins mp2 contacts] 0]
    rect metal1 $tap_x [expr {$ntap_y - 0.1}] [lindex $mp2_drain 0] [expr {$ntap_y + 0.1}]
    set gate_y [lindex $mp0_gates 0 1]
    rect metal1 [expr {[lindex $mp2_drain 0] - 0.13}] [expr {$gate_y - 0.08}] \
        [expr {[lindex $mp2_drain 0] + 0.13}] [lindex $mp2_drain 1]
    rect metal1 [expr {[lindex $mp2_drain 0] - 0.13}] [expr {$gate_y - 0.08}] \
        [lindex $mp0_gates end 0] [expr {$gate_y + 0.08}]
    return [list [lindex $mp2_drain 0] [expr {($gate_y + $mp2_bottom) / 2.0}] 1]
}

# The heights, near the lower and the upper end of Mn1's contacts, of the
# Metal2 bars that join its outer contacts on VSS and lead its inner one
# on OUTB out, when it has more than one finger
proc ::draw::frontend_mn1_bars {devices pins} {
    set half [expr {[dict get $devices mn1 finger] / 2.0 - 0.35}]
    if {$half < 0.25} {
        error "Mn1's fingers of [dict get $devices mn1 finger] um leave no room for its two Metal2 bars"
    }
    set centre [lindex [dict get $pins mn1 contacts] 0 1]
    return [list [expr {$centre - $half}] [expr {$centre + $half}]]
}

# VSS: sources of Mn2 and Mn1, and the gate of Mp2 through a Metal2 jog;
# Mn1's further sources, every second contact, join on a Metal2 bar near
# their lower end; returns the landing of its spine and the jog's y
proc ::draw::frontend_vss {devices pins} {
    variable pad
    set mn2_source [lindex [dict get $pins mn2 contacts] 1]
    set mn1_contacts [dict get $pins mn1 contacts]
    set mn1_source [lindex $mn1_contacts 0]
    set vss_x [expr {([lindex $mn2_source 0] + [lindex $mn1_source 0]) / 2.0}]
    set vss_y [lindex $mn2_source 1]
    rect metal1 [lindex $mn2_source 0] [expr {$vss_y - 0.15}] [lindex $mn1_source 0] [expr {$vss_y + 0.15}]
    if {[llength $mn1_contacts] > 2} {
        set bar_y [lindex [frontend_mn1_bars $devices $pins] 0]
        set last [expr {[llength $mn1_contacts] - 1 - ([llength $mn1_contacts] - 1) % 2}]
        for {set i 0} {$i <= $last} {incr i 2} {
            via 1 [lindex $mn1_contacts $i 0] $bar_y
        }
        rect metal2 [expr {[lindex $mn1_source 0] - $pad}] [expr {$bar_y - $pad}] \
            [expr {[lindex $mn1_contacts $last 0] + $pad}] [expr {$bar_y + $pad}]
    }
    set mp2_gate [lindex [dict get $pins mp2 gates] 0]
    set jog_y [expr {[lindex $mp2_gate 1] + 0.07}]
    via 1 [lindex $mp2_gate 0] $jog_y
    rect metal2 [expr {min([lindex $mp2_gate 0], $vss_x) - $pad}] [expr {$jog_y - $pad}] \
        [expr {max([lindex $mp2_gate 0], $vss_x) + $pad}] [expr {$jog_y + $pad}]
    return [list [list $vss_x $vss_y 1] $jog_y]
}

# PW: tap to the drain of Mn2, and to the gate of Mn1 on a Metal2 line
# below; returns the landing of its spine
proc ::draw::frontend_pw {places pins} {
    variable pad
    set ptap_x [dict get $places pw_tap]
    set mn2_contacts [dict get $pins mn2 contacts]
    set mn2_cy [lindex $mn2_contacts 0 1]
    set mn2_drain [lindex $mn2_contacts 0]
    rect metal1 $ptap_x [expr {$mn2_cy - 0.1}] [lindex $mn2_drain 0] [expr {$mn2_cy + 0.1}]
    set mn2_gate [lindex [dict get $pins mn2 gates] 0]
    set mn1_gate [lindex [dict get $pins mn1 gates] 0]
    set pw_y [expr {min([lindex $mn2_gate 1] - 0.07 - 0.61, [lindex $mn1_gate 1] - 0.04)}]
    rect metal1 [expr {$ptap_x - 0.13}] $pw_y [expr {$ptap_x + 0.13}] $mn2_cy
    via 1 $ptap_x $pw_y
    # as wide as the gate contact's Metal1, which leaves no notch
    foreach gate [dict get $pins mn1 gates] {
        rect metal1 [expr {[lindex $gate 0] - 0.23}] [expr {$pw_y - 0.15}] \
            [expr {[lindex $gate 0] + 0.23}] [lindex $gate 1]
    }
    # the gates of a Mn1 of several fingers join along the PW line
    set last_gate [lindex [dict get $pins mn1 gates] end]
    rect metal1 [expr {[lindex $mn1_gate 0] - 0.23}] [expr {$pw_y - 0.15}] \
        [expr {[lindex $last_gate 0] + 0.23}] [expr {$pw_y + 0.15}]
    via 1 [lindex $mn1_gate 0] $pw_y
    rect metal2 [expr {$ptap_x - $pad}] [expr {$pw_y - $pad}] [expr {[lindex $mn1_gate 0] + $pad}] [expr {$pw_y + $pad}]
    return [list $ptap_x $pw_y 2]
}

# OUTB lands 0.6 um right of Mn1's first drain, clear of the OUT spine
# above it; with several fingers its drains join on a Metal2 bar near
# their upper end, on which it lands
proc ::draw::frontend_outb {devices pins} {
    variable pad
    set contacts [dict get $pins mn1 contacts]
    lassign [lindex $contacts 1] outb_x outb_y
    if {[llength $contacts] == 2} {
        set outb_point [list [expr {$outb_x + 0.6}] $outb_y]
        rect metal1 $outb_x [expr {$outb_y - 0.1}] [lindex $outb_point 0] [expr {$outb_y + 0.1}]
        return [list [lindex $outb_point 0] [lindex $outb_point 1] 1]
    }
    set bar_y [lindex [frontend_mn1_bars $devices $pins] 1]
    for {set i 1} {$i < [llength $contacts]} {incr i 2} {
        via 1 [lindex $contacts $i 0] $bar_y
    }
    set landing_x [expr {$outb_x + 0.6}]
    set last [expr {[llength $contacts] - 1 - [llength $contacts] % 2}]
    rect metal2 [expr {$outb_x - $pad}] [expr {$bar_y - $pad}] \
        [expr {max($landing_x, [lindex $contacts $last 0]) + $pad}] [expr {$bar_y + $pad}]
    return [list $landing_x $bar_y 2]
}

proc ::draw::frontend_spines {cell spines bottom top} {
    variable pad
    set xs [lsort -real [lmap {net spec} $spines {lindex $spec 0}]]
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        if {$b - $a < 0.51} {
            error "$cell: spines at $a and $b are too close"
        }
    }
    dict for {net spec} $spines {
        lassign $spec sx sy level
        if {$level == 1} {
            stack $sx $sy
        } else {
            via 2 $sx $sy
        }
        rect metal3 [expr {$sx - $pad}] $bottom [expr {$sx + $pad}] $top
    }
}

proc ::draw::frontend_ports {cell ports spines bottom top} {
    set number 1
    set middle [expr {($bottom + $top) / 2.0}]
    foreach net $ports {
        if {![dict exists $spines $net]} {
            error "$cell: port $net has no spine"
        }
        port_label $net metal3 [lindex [dict get $spines $net] 0] $middle $number
        incr number
    }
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
