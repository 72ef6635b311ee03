source [file join $terbik::here model.tcl]
source [file join $terbik::here headroom.tcl]

namespace eval ::terbik::region {
    # small-signal frequency of the well measurement, Hz
    variable frequency 1e6

    # other ports of the region are held at VSS through this, so that an
    # input is low and an output can still drive
    variable tie_ohm 10e3

    # measured capacitance at tt against the hand sum of the extraction
    variable tolerance 0.20

    variable supplies {VDD VSS PW NW}
}

proc ::terbik::region::usage {} {
    return "usage: terbik region CELL ?--config FILE? ?--gds DIR? ?--netlists DIR? ?--design FILE? ?--boxes FILE? ?--process FILE? ?--out DIR? ?--work DIR? ?--netlist FILE?"
}

proc ::terbik::region::main {argv} {
    if {![llength $argv] || [string match --* [lindex $argv 0]]} {
        terbik::fail "no region cell given\n[usage]"
    }
    set argv [lassign $argv cell]
    set options [terbik::options [dict create \
        --config [file join $terbik::root signoff bbics.toml] \
        --gds [file join $terbik::root build gds] \
        --netlists [file join $terbik::root build netlist] \
        --design [file join $terbik::root design bbics.tcl] \
        --boxes [file join $terbik::root design boxes.tcl] \
        --process [file join $terbik::root design process.tcl] \
        --out [file join $terbik::root design regions] \
        --work [file join $terbik::root build region $cell] \
        --netlist ""] $argv [usage]]

    set layout [file join [dict get $options --gds] $cell.gds]
    if {![file exists $layout]} {
        terbik::fail "layout $layout of region $cell not found (terbik layout draws it)"
    }
    set schematic [file join [dict get $options --netlists] $cell.spice]
    check_ports $schematic $cell
    set boxes [terbik::cell_boxes [terbik::read_boxes [dict get $options --boxes]] $cell]
    if {![llength $boxes]} {
        terbik::fail "region $cell lies in no isolated P-well box ([dict get $options --boxes] holds none for it)"
    }
    set process [terbik::model::read_process [dict get $options --process]]
    set sizes [dict get [terbik::read_design [dict get $options --design]] sizes]

    set netlist [dict get $options --netlist]
    if {$netlist eq ""} {
        set netlist [extract $cell [dict get $options --config]]
    }
    set netlist [file normalize $netlist]
    set circuit [terbik::headroom::read_netlist $netlist $cell]
    set junctions [source_areas $circuit]

    set work [dict get $options --work]
    file delete -force $work
    file mkdir $work
    set loads [dict create]
    foreach corner [dict keys $terbik::corners] {
        set bias [trip_bias [dict get $process $corner] $sizes]
        dict set loads $corner [measure $circuit $netlist $cell $boxes $corner $bias [file join $work $corner]]
    }

    set vdd [dict get $process tt vdd]
    set hand [dict create]
    foreach well {pw nw} {
        set shift [dict get $loads tt ${well}_v]
        dict set hand $well [dict get [terbik::headroom::hand_capacitance $circuit $well $boxes $vdd $shift] total]
    }
    dict set hand pwnw [hand_junction $circuit $boxes [expr {$vdd - [dict get $loads tt pw_v]}]]
    compare [dict get $loads tt] $hand

    set path [file join [dict get $options --out] $cell.tcl]
    set label [string map [list $terbik::root/ {}] $netlist]
    terbik::write_file $path [region_text $cell $label $boxes $loads $junctions $hand]
    puts [format_loads $loads]
    puts [format "hand sum at tt: %.3f pF on PW, %.3f pF on NW, %.3f pF between them" \
        [dict get $hand pw] [dict get $hand nw] [dict get $hand pwnw]]
    puts "wrote $path"
}

# the schematic's ports must hold both guarded wells and both rails
proc ::terbik::region::check_ports {path cell} {
    variable supplies
    if {![file exists $path]} {
        terbik::fail "schematic netlist $path of region $cell not found (terbik schematic writes it)"
    }
    set ports ""
    foreach line [split [terbik::read_file $path] \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name rest] && $name eq $cell} {
            set ports [regexp -all -inline {\S+} $rest]
            break
        }
    }
    if {$ports eq ""} {
        terbik::fail "$path holds no subcircuit $cell"
    }
    set missing [lmap net $supplies {expr {$net in $ports ? [continue] : $net}}]
    if {[llength $missing]} {
        terbik::fail "region $cell has no port [join $missing { or }]: its guarded wells must be PW and NW (ports: $ports)"
    }
    return $ports
}

# A tap on a rail inside a box shorts that rail to the well, which the
# extraction reports as two ports shorted.
proc ::terbik::region::extract {cell config} {
    if {[auto_execok signoff] eq ""} {
        terbik::fail "signoff not found on PATH"
    }
    set here [pwd]
    cd $terbik::root
    set status [catch {exec signoff extract $config $cell 2>@1} output]
    cd $here
    set path [file join $terbik::root build extracted $cell.spice]
    if {[regexp {ports (\S+) and (\S+) are shorted} $output -> one two]} {
        set pair [lsort [list $one $two]]
        if {[llength [lsearch -all -inline -regexp $pair {^(PW|NW)$}]] == 1
                && [llength [lsearch -all -inline -regexp $pair {^(VDD|VSS)$}]] == 1} {
            terbik::fail "region $cell has a tap on a rail inside its box: the extraction shorts [join $pair { to }]"
        }
        terbik::fail "region $cell: the extraction shorts the ports $one and $two"
    }
    if {$status || ![file exists $path]} {
        terbik::fail "signoff extract of region $cell failed: [string trim $output]"
    }
    return $path
}

# Well voltages near the trip: PW raised by the hand trip voltage with NW
# at VDD, and NW lowered by its own with PW at VSS.
proc ::terbik::region::trip_bias {parameters sizes} {
    set bias [dict create vdd [dict get $parameters vdd]]
    foreach well {pw nw} {
        dict set bias $well [dict get [terbik::model::trip $parameters $sizes $well] vtrip]
    }
    return $bias
}

# junctions on the far rail of each well, which forward-bias first
proc ::terbik::region::source_areas {circuit} {
    set result [dict create]
    foreach well {pw nw} {
        set area 0.0
        set perimeter 0.0
        set count 0
        foreach junction [terbik::headroom::rail_junctions $circuit $well] {
            set area [expr {$area + [dict get $junction area]}]
            set perimeter [expr {$perimeter + [dict get $junction perimeter]}]
            incr count
        }
        dict set result $well [dict create area_um2 $area perimeter_um $perimeter count $count]
    }
    return $result
}

proc ::terbik::region::deck {ports netlist cell boxes corner bias well} {
    variable frequency
    variable tie_ohm
    variable supplies
    set vdd [dict get $bias vdd]
    set pw_v [expr {$well eq "pw" ? [dict get $bias pw] : 0.0}]
    set nw_v [expr {$well eq "nw" ? $vdd - [dict get $bias nw] : $vdd}]
    set lines [list [format "* %s capacitance of %s at %s, PW %.4f V and NW %.4f V" \
        [string toupper $well] $cell $corner $pw_v $nw_v] \
        [terbik::model_lines $corner] \
        ".include [file join [terbik::model_dir] diodes.lib]" \
        ".include $netlist" \
        "xregion $ports $cell" \
        "vdd VDD 0 $vdd" \
        "vss VSS 0 0" \
        [format "vpw PW 0 dc %.6g ac %d" $pw_v [expr {$well eq "pw"}]] \
        [format "vnw NW 0 dc %.6g ac %d" $nw_v [expr {$well eq "nw"}]]]
    foreach port $ports {
        if {$port ni $supplies} {
            lappend lines "rtie_$port $port VSS $tie_ohm"
        }
    }
    set number 0
    foreach box $boxes {
        lappend lines [format "xbox%d PW NW 0 isolbox l=%su w=%su" [incr number] [dict get $box l] [dict get $box w]]
    }
    # The source's current flows out of its positive node into the well.
    # With PW driven, the current that reaches NW's source, which holds NW
    # still, crosses the junction between the wells.
    lappend lines ".control" \
        [format "ac lin 1 %g %g" $frequency $frequency] \
        [format "let c_%s = -imag(i(v%s)) / (2 * pi * %g)" $well $well $frequency] \
        "print c_$well"
    if {$well eq "pw"} {
        lappend lines [format "let c_pwnw = imag(i(vnw)) / (2 * pi * %g)" $frequency] "print c_pwnw"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# Capacitance of PW and NW at the trip bias of one corner, each with the
# other well held, and of the junction between them (pwnw, taken in the
# run of PW), pF
proc ::terbik::region::measure {circuit netlist cell boxes corner bias dir} {
    set ports [dict get $circuit ports]
    set result [dict create pw_v [dict get $bias pw] nw_v [dict get $bias nw]]
    foreach well {pw nw} {
        set run [file join $dir $well]
        file mkdir $run
        terbik::write_spiceinit $run
        set path [file join $run ac.sp]
        terbik::write_file $path [deck $ports $netlist $cell $boxes $corner $bias $well]
        set names [expr {$well eq "pw" ? {c_pw c_pwnw} : {c_nw}}]
        set figures [terbik::read_figures [terbik::ngspice $path] $names]
        foreach name $names {
            set value [dict get $figures $name]
            set label [dict get {c_pw PW c_nw NW c_pwnw "the junction between PW and NW"} $name]
            if {![terbik::finite $value] || $value <= 0} {
                terbik::fail "$cell at $corner: the capacitance of $label is '$value', not positive"
            }
            dict set result [string range $name 2 end] [expr {$value * 1e12}]
        }
    }
    return [check_junction $result "$cell at $corner"]
}

# The junction lies inside each well's own capacitance, so it is smaller
# than either; otherwise the wells' matrix is not a capacitance.
proc ::terbik::region::check_junction {loads label} {
    set junction [dict get $loads pwnw]
    foreach well {pw nw} {
        if {$junction >= [dict get $loads $well]} {
            terbik::fail [format "%s: the junction between PW and NW (%.4f pF) is not smaller than the capacitance of %s (%.4f pF)" \
                $label $junction [string toupper $well] [dict get $loads $well]]
        }
    }
    return $loads
}

# The P-well to N-well junction of the region's boxes, from the kit's
# isolbox at the reverse bias given, and the extracted wiring between PW
# and NW, pF
proc ::terbik::region::hand_junction {circuit boxes reverse} {
    set total 0.0
    foreach box $boxes {
        set total [expr {$total + [dict get [terbik::model::box_capacitance $box $reverse $reverse] pwnw]}]
    }
    foreach capacitor [dict get $circuit capacitors] {
        lassign $capacitor one two value
        if {[lsort [list $one $two]] eq {NW PW}} {
            set total [expr {$total + $value * 1e-3}]
        }
    }
    return $total
}

proc ::terbik::region::compare {measured hand} {
    variable tolerance
    foreach well {pw nw pwnw} {
        set error [expr {[dict get $measured $well] / [dict get $hand $well] - 1.0}]
        if {abs($error) > $tolerance} {
            set label [dict get {pw PW nw NW pwnw "the junction between PW and NW"} $well]
            terbik::fail [format "%s at tt: %.3f pF measured against %.3f pF by the hand sum (%+.0f%%, more than %.0f%%)" \
                $label [dict get $measured $well] [dict get $hand $well] \
                [expr {100 * $error}] [expr {100 * $tolerance}]]
        }
    }
}

# design/regions/CELL.tcl, read by terbik size --region
proc ::terbik::region::region_text {cell netlist boxes loads junctions hand} {
    set lines [list "# generated by `terbik region $cell`; remake with: bin/terbik region $cell" \
        "# well capacitance by a 1 MHz AC run of $netlist with one kit isolbox per box, near the hand trip voltage;" \
        "# pwnw is the junction between the wells, which pw and nw each hold as well" \
        "set region $cell" \
        "set boxes [list $boxes]" \
        "set loads \{"]
    dict for {corner row} $loads {
        lappend lines [format "    %-8s {pw %.4f nw %.4f pwnw %.4f pw_v %.4f nw_v %.4f}" $corner \
            [dict get $row pw] [dict get $row nw] [dict get $row pwnw] [dict get $row pw_v] [dict get $row nw_v]]
    }
    lappend lines "\}"
    lappend lines "# N+ on VSS in PW and P+ on VDD in NW: area um2, perimeter um and count"
    lappend lines "set junctions \{"
    foreach well {pw nw} {
        set row [dict get $junctions $well]
        lappend lines [format "    %s {area_um2 %.3f perimeter_um %.3f count %d}" $well \
            [dict get $row area_um2] [dict get $row perimeter_um] [dict get $row count]]
    }
    lappend lines "\}"
    lappend lines [format "set hand_tt_pf {pw %.4f nw %.4f pwnw %.4f}" [dict get $hand pw] [dict get $hand nw] \
        [dict get $hand pwnw]]
    return [join $lines \n]\n
}

proc ::terbik::region::format_loads {loads} {
    set lines [list [format "%-8s %8s %8s %8s %8s %8s" corner C_PW C_NW C_PWNW V_PW V_NW] \
        [format "%-8s %8s %8s %8s %8s %8s" "" pF pF pF V V]]
    dict for {corner row} $loads {
        lappend lines [format "%-8s %8.3f %8.3f %8.3f %8.3f %8.3f" $corner [dict get $row pw] [dict get $row nw] \
            [dict get $row pwnw] [dict get $row pw_v] [dict get $row nw_v]]
    }
    return [join $lines \n]
}

# design/regions/CELL.tcl, read in a safe interpreter
proc ::terbik::region::read {path} {
    set text [terbik::read_file $path]
    set child [interp create -safe]
    set status [catch {$child eval $text} message]
    set region [dict create]
    if {!$status} {
        foreach name {region boxes loads junctions} {
            if {![$child eval [list info exists $name]]} {
                set status 1
                set message "it sets no $name"
                break
            }
            dict set region $name [$child eval [list set $name]]
        }
        if {!$status && [$child eval {info exists hand_tt_pf}]} {
            dict set region hand_tt_pf [$child eval {set hand_tt_pf}]
        }
    }
    interp delete $child
    if {$status} {
        terbik::fail "cannot read $path: $message"
    }
    set loads [dict get $region loads]
    if {[catch {dict size $loads}]} {
        terbik::fail "$path: loads is not a list of corners"
    }
    foreach corner [dict keys $terbik::corners] {
        if {![dict exists $loads $corner]} {
            terbik::fail "$path has no loads at $corner"
        }
        foreach key {pw nw pwnw} {
            if {[catch {dict get [dict get $loads $corner] $key} value] || ![terbik::finite $value] || $value <= 0} {
                terbik::fail "$path: the $key load at $corner is not a positive capacitance in pF"
            }
        }
        check_junction [dict get $loads $corner] "$path at $corner"
    }
    return $region
}
