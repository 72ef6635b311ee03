package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require terbik
# this file's own scratch folder, as the files run side by side
configure -tmpdir [file join $root build tests [file rootname [file tail [info script]]]]
source [file join $root tcl terbik layout.tcl]
source [file join $root tcl terbik schematic.tcl]

proc failure {script} {
    set status [catch {uplevel 1 $script} message options]
    if {!$status} {
        return "no error"
    }
    return [list [dict get $options -errorcode] $message]
}

proc scratch {name} {
    set dir [file join [temporaryDirectory] layout_$name]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

set design [file join $root design bbics.tcl]
set sizes [dict get [terbik::read_design $design] sizes]

proc items {cell side} {
    set index [expr {$side eq "n" ? 0 : 1}]
    lmap column [dict get $terbik::layout::cells $cell columns] {lindex $column $index}
}

test layout-1.1 {the script takes every size from the design file} -body {
    set text [terbik::layout::script bbics_fe $sizes]
    set missing {}
    foreach {name key} {mn2 mn2 mn1 mn1 mp2 mp2 mp0 mp0} {
        dict with sizes $key {
            if {![string match "*mos $name sg13_lv_?mos $w $l $nf *" $text]} {
                lappend missing $name
            }
        }
    }
    set missing
} -result {}

test layout-1.2 {a doubled width in the design reaches the script} -body {
    set wide $sizes
    dict set wide mn2 w [format %.3f [expr {2 * [dict get $sizes mn2 w]}]]
    set text [terbik::layout::script bbics_fe $wide]
    string match "*mos mn2 sg13_lv_nmos [dict get $wide mn2 w] *" $text
} -result 1

test layout-2.1 {no tap of the sensor's cells ties a well to VSS or VDD: NMOS taps are on PW, PMOS taps on NW} -body {
    set taps {}
    dict for {cell body} $terbik::layout::cells {
        # the read path sits in the substrate, with its taps on the rails
        if {[terbik::layout::design_of $cell] eq "rdsense"} continue
        foreach column [dict get $body columns] {
            lassign $column nmos pmos
            if {[lindex $nmos 0] eq "tap"} {
                lappend taps $cell:n:[lindex $nmos 1]
            }
            if {[lindex $pmos 0] eq "tap"} {
                lappend taps $cell:p:[lindex $pmos 1]
            }
        }
    }
    set taps
} -result {bbics_fe:n:PW bbics_fe:p:NW bbics_latch:n:PW bbics_latch:p:NW gtap:n:PW gtap:p:NW bbics_fe_guard8:n:PW bbics_fe_guard8:p:NW bbics_fe_guard32:n:PW bbics_fe_guard32:p:NW}

test layout-2.2 {latch units sit dummy A B B A dummy in both wells} -body {
    set order {}
    foreach side {n p} {
        set names {}
        foreach item [items bbics_latch $side] {
            if {[lindex $item 0] ne "tap"} {
                lappend names [lindex $item 1]
            }
        }
        lappend order [lrange $names 0 5]
    }
    set order
} -result {{mnd mna mnb mnb mna mnd} {mpd mpa mpb mpb mpa mpd}}

test layout-2.3 {dummies tie drain, gate and source to the body of their well} -body {
    lmap item [concat [items bbics_latch n] [items bbics_latch p]] {
        if {[string match m?d* [lindex $item 0]]} {
            lrange $item 2 4
        } else {
            continue
        }
    }
} -result {{PW PW PW} {PW PW PW} {VDD VDD VDD} {VDD VDD VDD}}

# The layout tables repeat the wiring of the schematic tables in their own
# order; drain and source may swap, as they do for LVS, and so may the two
# ends of a resistor, whose body the layout does not name.
proc wiring_of_layout {cell} {
    set list {}
    foreach column [dict get $terbik::layout::cells $cell columns] {
        foreach item $column {
            if {[lindex $item 0] eq "rhigh"} {
                lassign $item kind name key top bottom
                lappend list [list $key {} [lsort [list $top $bottom]]]
            } elseif {[lindex $item 0] ni {tap -}} {
                lassign $item name key drain gate source
                lappend list [list $key $gate [lsort [list $drain $source]]]
            }
        }
    }
    return [lsort $list]
}

proc wiring_of_schematic {cell} {
    set list {}
    foreach {instance type key nets} [dict get $terbik::schematic::cells $cell devices] {
        if {$type eq "rhigh"} {
            lassign $nets plus minus
            lappend list [list $key {} [lsort [list $plus $minus]]]
            continue
        }
        lassign $nets drain gate source
        lappend list [list $key $gate [lsort [list $drain $source]]]
    }
    return [lsort $list]
}

test layout-2.4 {every cell wires the same devices as its schematic} -body {
    lmap cell {bbics_fe bbics_latch dff rdsense} {
        expr {[wiring_of_layout $cell] eq [wiring_of_schematic $cell]}
    }
} -result {1 1 1 1}

# roff sized apart from the design file, so that a size taken from
# elsewhere shows
set read_sizes [dict merge [terbik::read_rdsense_sizes [file join $root design rdsense.tcl]] \
    {roff {w 1.880 l 0.990}}]

test layout-2.5 {the rdsense script puts the resistor with its size in a column of its own beside mnrd1} -body {
    set lines [split [terbik::layout::script rdsense $read_sizes] \n]
    set index [lsearch -glob $lines "*res roff *"]
    list [string trim [lindex $lines $index]] [string match "*mos mnrd1 *" [lindex $lines $index+1]]
} -result {{{{res roff rhigh 1.880 0.990 BITN BITD} -}} 1}

test layout-2.6 {a resistor without its size, or without a length in it, fails with its name} -body {
    list [failure {terbik::layout::item {rhigh rx roff A B} n {mnrd1 {w 1.0 l 0.5 nf 1}}}] \
        [failure {terbik::layout::item {rhigh rx roff A B} n {roff {w 2.000}}}]
} -result {{TERBIK {resistor rx has no size roff}} {TERBIK {resistor rx: size roff has no l}}}

test layout-3.1 {an unknown cell fails} -body {
    failure {terbik::layout::main {--cells nosuch}}
} -match glob -result {TERBIK {unknown cell 'nosuch'}}

test layout-3.2 {a missing design file fails} -body {
    failure {terbik::layout::main [list --design [file join [scratch missing] bbics.tcl]]}
} -match glob -result {TERBIK {*not found}}

test layout-3.3 {a garbled design file fails and writes no script} -body {
    set dir [scratch garbled]
    terbik::write_file [file join $dir bbics.tcl] "set sizes \{mn2 \{w 0.3 l\n"
    list [failure {terbik::layout::main [list --design [file join $dir bbics.tcl] --scripts $dir]}] \
        [glob -nocomplain -directory $dir *.tcl]
} -match glob -result [list {TERBIK {cannot read*}} [list [file join [temporaryDirectory] layout_garbled bbics.tcl]]]

test layout-3.4 {an option without its value fails} -body {
    failure {terbik::layout::main {--gds}}
} -match glob -result {TERBIK {unknown option or missing value '--gds'*}}

test layout-3.5 {without magic on PATH the run fails} -body {
    set dir [scratch nomagic]
    set saved $env(PATH)
    set env(PATH) $dir
    array unset ::auto_execs
    set result [failure {terbik::layout::main [list --scripts $dir --gds $dir --cells bbics_fe]}]
    set env(PATH) $saved
    array unset ::auto_execs
    set result
} -match glob -result {TERBIK {magic is not on PATH}}

test layout-3.6 {a top cell brings its parts into the same run} -body {
    terbik::layout::needed {bbics}
} -result {bbics_fe bbics_latch bbics}

test layout-4.1 {Magic draws every cell and top cell} -body {
    set dir [scratch run]
    terbik::layout::main [list --scripts [file join $dir scripts] --gds [file join $dir gds] \
        --boxes [file join $dir boxes.tcl]]
    lsort [lmap path [glob -directory [file join $dir gds] *.gds] {file tail $path}]
} -output "*layouts written*" -match glob -result {bbics.gds bbics_fe.gds bbics_fe_guard32.gds bbics_fe_guard8.gds bbics_guard32.gds bbics_guard8.gds bbics_latch.gds dff.gds gtap.gds guard32.gds guard8.gds rdsense.gds}

# The sensor's box holds the latch (about 20 um wide) and the front end
# beside it; guard8's holds eight dff of about 13.6 um and five taps.
# guard32's box is as long and holds four rows 11.8 um apart. Each block
# draws its two boxes again, the same size.
test layout-4.4 {the run records one box for bbics and each region, and both for each block, whose sensor box differs from bbics' only by its front end} -body {
    set boxes [terbik::read_boxes [file join [temporaryDirectory] layout_run boxes.tcl]]
    set sensor [lindex [dict get $boxes bbics] 0]
    set region [lindex [dict get $boxes guard8] 0]
    set large [lindex [dict get $boxes guard32] 0]
    list [lsort [dict keys $boxes]] [llength [dict get $boxes bbics]] [llength [dict get $boxes guard8]] \
        [llength [dict get $boxes guard32]] \
        [expr {[dict get $sensor l] > 20 && [dict get $sensor l] < 40}] \
        [expr {[dict get $sensor w] > 10 && [dict get $sensor w] < 30}] \
        [expr {[dict get $region l] > 8 * 13.6 && [dict get $region l] < 8 * 13.6 + 15}] \
        [expr {[dict get $large l] == [dict get $region l]}] \
        [expr {abs([dict get $large w] - [dict get $region w] - 3 * 11.83) < 0.01}] \
        [expr {[lindex [dict get $boxes bbics_guard8] 1] eq $region}] \
        [expr {[lindex [dict get $boxes bbics_guard32] 1] eq $large}] \
        [lmap block {bbics_guard8 bbics_guard32} {
            set own [lindex [dict get $boxes $block] 0]
            # a wider Mn1 makes the front end of bbics_guard32 taller
            expr {abs([dict get $own l] - [dict get $sensor l]) < 2.0 && abs([dict get $own w] - [dict get $sensor w]) < 5.0}
        }]
} -result {{bbics bbics_guard32 bbics_guard8 guard32 guard8} 1 1 1 1 1 1 1 1 1 1 {1 1}}

test layout-4.5 {a run keeps the boxes of other cells and replaces those of the cells it drew} -body {
    set dir [scratch boxes]
    set drawn [file join $dir boxes.txt]
    terbik::write_file $drawn "bbics {{l 30.000 w 20.000}}\n"
    set path [file join $dir boxes.tcl]
    terbik::write_file $path "set boxes {other {{l 5.0 w 5.0}} bbics {{l 9.0 w 9.0}}}\n"
    terbik::layout::write_boxes {bbics_fe bbics} $drawn $path
    terbik::read_boxes $path
} -output "boxes written*" -match glob -result {other {{l 5.0 w 5.0}} bbics {{l 30.000 w 20.000}}}

test layout-4.6 {a boxed top cell that Magic drew no box for fails, and the boxes file stays} -body {
    set dir [scratch nobox]
    set drawn [file join $dir boxes.txt]
    terbik::write_file $drawn ""
    set path [file join $dir boxes.tcl]
    terbik::write_file $path "set boxes {bbics {{l 9.0 w 9.0}}}\n"
    list [failure {terbik::layout::write_boxes {bbics} $drawn $path}] [terbik::read_boxes $path]
} -result {{TERBIK {Magic drew no box for bbics}} {bbics {{l 9.0 w 9.0}}}}

test layout-4.2 {a Magic error stops the run, names the folder and copies no GDS} -body {
    set dir [scratch broken]
    terbik::write_file [file join $dir bbics_fe.tcl] "draw::cell bbics_fe {{{mos mn2}}} {VDD}\n"
    list [failure {terbik::layout::run {bbics_fe} $dir [file join $dir gds] [file join $dir boxes.tcl]}] \
        [file exists [file join $dir gds bbics_fe.gds]]
} -match glob -result {{TERBIK {Magic failed in *layout_broken/layout*}} 0}

test layout-4.3 {the front end refuses devices wired otherwise than it is drawn for} -body {
    set dir [scratch rewired]
    set text [terbik::layout::script bbics_fe $sizes]
    terbik::write_file [file join $dir bbics_fe.tcl] [string map {{PW VDD VSS} {VSS VDD PW}} $text]
    lassign [failure {terbik::layout::run {bbics_fe} $dir [file join $dir gds] [file join $dir boxes.tcl]}] code message
    list $code [string match "Magic failed in *mn2 is wired VSS VDD PW*" $message] \
        [string match "*draw::frontend bbics_fe*" $text]
} -result {TERBIK 1 1}

# Guards of the Magic writer, each tried in turn in one Magic run. The
# stand-in generators label only the terminals they are given, since the
# kit's own generators label every terminal.
set guard_script {
    proc stand_in {type labels} {
        proc ::sg13g2::${type}_defaults {} {return {}}
        proc ::sg13g2::${type}_draw {parameters} [list apply {{labels} {
            set x 0.0
            foreach label $labels {
                draw::square metal1 $x 0.0 0.1
                label $label c metal1
                set x [expr {$x + 0.5}]
            }
        }} $labels]
    }
    stand_in labels_ds {D S}
    stand_in labels_d0g0 {D0 G0}

    proc try_case {name script} {
        if {[catch {uplevel #0 $script} message]} {
            puts "case $name: [lindex [split $message \n] 0]"
        } else {
            puts "case $name: ok"
        }
    }
}

proc frontend_items {mn2_length {mn1 {0.760 1}}} {
    lassign $mn1 mn1_width mn1_fingers
    return [list \
        [list mos mn2 sg13_lv_nmos 0.340 $mn2_length 1 PW VDD VSS] \
        {mos mp2 sg13_lv_pmos 1.140 0.500 1 NW VSS VDD} \
        [list mos mn1 sg13_lv_nmos $mn1_width 0.500 $mn1_fingers VSS PW OUTB] \
        {mos mp0 sg13_lv_pmos 8.960 0.500 2 VDD NW OUT}]
}

# A bar cell is 0.6 um plus its device's height tall. Its nets A, B and C
# and the tall cell's D and E make five bars on the bar cell's span, which
# need 3.0 um, reached by a device 0.35 um wide.
proc bar_cell {name width} {
    return [list draw::cell $name [list {{tap A} {tap B}} \
        [list [list mos m1 sg13_lv_nmos $width 0.13 1 A C A] -] {{tap A} -}] {A B C}]
}

set guard_cases [list \
    label_g {draw::transistor guard_g labels_ds 0.5 0.5 1 top} \
    label_s1 {draw::transistor guard_s1 labels_d0g0 1.0 0.5 2 top} \
    label_kit {draw::transistor guard_kit sg13_lv_nmos 1.0 0.5 2 top} \
    cell_port {draw::cell guard_port {{{tap A} {tap B}}} {A FOO}} \
    spines_fit {draw::cell guard_fit {{{tap A} {tap B}} {{tap C} {tap D}} {{tap E} {tap F}}} {A B C D}} \
    spines_past {draw::cell guard_past {{{tap A} {tap B}} {{tap C} {tap D}}} {A B C}} \
    top_port {draw::cell guard_part {{{tap A} {tap B}}} {A}; draw::top guard_top_port {guard_part} {A FOO} 1.5} \
    bar_tall {draw::cell guard_tall {{{tap D} {tap G1}} {{tap E} {tap G2}} {- {tap G3}} {- {tap G4}} {- {tap G5}}} {D E}} \
    bar_cell_fit [bar_cell guard_bar_fit 0.35] \
    bar_cell_past [bar_cell guard_bar_past 0.34] \
    bars_fit {draw::top guard_top_fit {guard_bar_fit guard_tall} {A B C D E} 1.5} \
    bars_past {draw::top guard_top_past {guard_bar_past guard_tall} {A B C D E} 1.5} \
    fe_missing [list draw::frontend guard_fe_missing [lrange [frontend_items 0.510] 0 2] {VDD}] \
    fe_port [list draw::frontend guard_fe_port [frontend_items 0.510] {VDD FOO}] \
    fe_spacing_fit [list draw::frontend guard_fe_fit [frontend_items 0.24] {VDD VSS PW NW OUT OUTB}] \
    fe_spacing_past [list draw::frontend guard_fe_past [frontend_items 0.23] {VDD VSS PW NW OUT OUTB}] \
    fe_fingers_fit [list draw::frontend guard_fe_fingers [frontend_items 0.510 {2.400 2}] {VDD VSS PW NW OUT OUTB}] \
    fe_fingers_three [list draw::frontend guard_fe_three [frontend_items 0.510 {3.600 3}] {VDD VSS PW NW OUT OUTB}] \
    fe_fingers_past [list draw::frontend guard_fe_narrow [frontend_items 0.510 {2.380 2}] {VDD VSS PW NW OUT OUTB}] \
    box_no_nw {draw::cell guard_box_part {{{tap A} {tap B}}} {A}; draw::top guard_box_no_nw {guard_box_part} {A} 1.5 1} \
    box_no_active {draw::isolation_box guard_box_empty {} {} 0.0} \
    box_tap_fit {draw::isolation_box guard_box_fit {{0 0 4 4}} {} 0.21} \
    box_tap_past {draw::isolation_box guard_box_past {{0 0 4 4}} {} 0.20} \
    slot_part {draw::cell guard_slot_part {{{tap A} {tap B}} {{tap A} {tap B}}} {A B}} \
    top_gaps {draw::top guard_top_gaps {guard_slot_part guard_slot_part} {A} {1.5 1.5}} \
    slots_meet {draw::top guard_slots_meet {guard_slot_part} {A B} 1.5 {slots {A 0 B 0}}} \
    slots_apart {draw::top guard_slots_apart {guard_slot_part {guard_slot_part {A A1 B B1}}} {A A1 B} 1.5 {slots {A 0 A1 0}}} \
    rows_start {draw::top guard_rows_start {guard_slot_part guard_slot_part} {A B} 1.5 {rows {{1 1}}}} \
    rows_gaps {draw::top guard_rows_gaps {guard_slot_part guard_slot_part guard_slot_part} {A} {1.5 1.5} {rows {{2 0}}}} \
    rows_join {draw::top guard_rows_join {guard_slot_part guard_slot_part guard_slot_part} {A B} 1.5 {rows {{1 0} {2 0}}}} \
    rows_apart {draw::top guard_rows_apart {guard_slot_part {guard_slot_part {A B B A}}} {A B} 1.5 {rows {{1 0}}}} \
    well_tap_ports {draw::well_tap guard_well_tap guard_slot_part {PW}} \
    resistor_pmos {draw::cell guard_resistor_pmos {{{tap A} {res r1 rhigh 2.0 0.67 A B}}} {A B}} \
    resistor_label {draw::resistor guard_resistor_label labels_ds 2.0 0.67} \
    gap_kept {
        draw::cell guard_gap_own {{{tap A} {tap B}} {{tap A} {tap B}}} {A B} {gap 1.0}
        set width [dict get [draw::cell guard_gap_after {{{tap A} {tap B}} {{tap A} {tap B}}} {A B}] width]
        if {abs($width - 1.32) > 1e-6} {
            error "the cell after is $width um wide"
        }
    } \
    box_thin {draw::isolation_box guard_box_thin {{0 0 4 1} {0 2 4 3}} {{0 1.5 4 1.6}} 1.0}]

# the results of every case, from one Magic run shared by the tests below
proc guards {} {
    global guard_results guard_script guard_cases
    if {[info exists guard_results]} {
        return $guard_results
    }
    set dir [scratch guards]
    set rc [file join [terbik::pdk_dir] {*}[lrange $terbik::layout::magicrc 1 end]]
    set lines [concat [terbik::layout::magic_sources] [list $guard_script]]
    foreach {name script} $guard_cases {
        lappend lines [list try_case $name $script]
    }
    lappend lines quit
    terbik::write_file [file join $dir guards.tcl] [join $lines \n]\n
    exec magic -dnull -noconsole -rcfile $rc [file join $dir guards.tcl] \
        < /dev/null > [file join $dir magic.log] 2>@1
    set guard_results [dict create]
    foreach line [split [terbik::read_file [file join $dir magic.log]] \n] {
        if {[regexp {^case (\S+): (.*)$} $line -> name result]} {
            dict set guard_results $name $result
        }
    }
    return $guard_results
}

proc guard {name} {
    set results [guards]
    if {![dict exists $results $name]} {
        return "case $name did not run"
    }
    return [dict get $results $name]
}

test layout-5.1 {a generator that leaves out the gate label is refused} -body {
    guard label_g
} -result {generator gave guard_g no label G}

test layout-5.2 {a multi-finger generator that leaves out S1 is refused, and the kit's passes} -body {
    list [guard label_s1] [guard label_kit]
} -result {{generator gave guard_s1 no label S1} ok}

test layout-5.3 {a port of a row cell with no terminal fails by name} -body {
    guard cell_port
} -result {guard_port: port FOO has no terminal}

# Three tap columns are 2.18 um wide and take a fourth spine at 2.10 um,
# two are 1.32 um wide and refuse a third at 1.40 um.
test layout-5.4 {spines up to the cell's width pass, one past it fails} -body {
    list [guard spines_fit] [guard spines_past]
} -result {ok {guard_past has too many spines for its width}}

test layout-5.5 {a top port on no part fails by name} -body {
    guard top_port
} -result {guard_top_port: port FOO is on no part}

test layout-5.6 {bars that just fit the common span pass, 10 nm less span fails} -body {
    list [guard bar_tall] [guard bar_cell_fit] [guard bar_cell_past] [guard bars_fit] [guard bars_past]
} -result {ok ok ok ok {guard_top_past: no room for the bar of E}}

test layout-5.7 {a front end without one of its devices fails by name} -body {
    guard fe_missing
} -result {guard_fe_missing: no mp0}

test layout-5.8 {a front-end port with no spine fails by name} -body {
    guard fe_port
} -result {guard_fe_port: port FOO has no spine}

# The VDD spine sits on the gate of Mn2 and moves 5 nm for every 10 nm of
# its length. At L = 0.24 um it lies exactly 0.51 um from the NW spine.
test layout-5.9 {front-end spines 0.51 um apart pass, 5 nm closer fail} -body {
    list [guard fe_spacing_fit] [guard fe_spacing_past]
} -result {ok {guard_fe_past: spines at 0.73 and 1.235 are too close}}

# Mn1 of several fingers joins its outer contacts on VSS and its inner ones
# on OUTB with two Metal2 bars 0.35 um inside the ends of its contacts,
# which need 0.5 um between them.
test layout-5.21 {a Mn1 of two or three fingers of 1.2 um is drawn, fingers of 1.19 um fail} -body {
    list [guard fe_fingers_fit] [guard fe_fingers_three] [guard fe_fingers_past]
} -result {ok ok {Mn1's fingers of 1.19 um leave no room for its two Metal2 bars}}

test layout-5.10 {a boxed top cell without an NW port for its ring fails by name} -body {
    guard box_no_nw
} -result {guard_box_no_nw: a boxed cell needs an NW port for its ring}

test layout-5.11 {a box around no P-well active fails by name} -body {
    guard box_no_active
} -result {guard_box_empty: no P-well active to put in a box}

# An active from 0 to 4 um puts the ring's inner edge at -0.39 um, so the
# 1 um tap strip fits from y = 0.21 um, 0.6 um clear of the ring's corner.
test layout-5.12 {a ring tap 0.6 um clear of the ring's corner passes, 10 nm closer fails} -body {
    list [guard box_tap_fit] [guard box_tap_past]
} -result {ok {guard_box_past: ring tap at y 0.20 is off the ring's sides}}

test layout-5.13 {a top cell with a gap count that does not fit its parts fails} -body {
    list [guard slot_part] [guard top_gaps]
} -result {ok {guard_top_gaps: 2 gaps for 2 parts}}

# Two spines 0.7 um apart cannot carry bars at one height, while renamed
# copies on parts 2.82 um apart can.
test layout-5.14 {bars that share a height must keep apart, and renamed ports of copies may share one} -body {
    list [guard slots_meet] [guard slots_apart]
} -result {{guard_slots_meet: the bars of A and B share a height and meet} ok}

test layout-5.17 {a row start that is no later part fails, and so does a gap count that does not fit the rows} -body {
    list [guard rows_start] [guard rows_gaps]
} -result {{guard_rows_start: row start '1 1' is not a part and an earlier part} {guard_rows_gaps: 2 gaps for 3 parts in 2 rows}}

# The swapped copy carries A on the spine where the first row carries B,
# so no Metal5 vertical can join the two bars of A.
test layout-5.18 {rows on the same spines are joined, rows that share no spine of a port fail by name} -body {
    list [guard rows_join] [guard rows_apart]
} -result {ok {guard_rows_apart: the rows of A share no spine for a Metal5 join}}

test layout-5.15 {a well tap cell with other ports than PW and NW fails} -body {
    guard well_tap_ports
} -result {guard_well_tap: a well tap cell has the ports PW NW, not PW}

test layout-5.20 {a resistor in the PMOS row fails by name, and so does a generator that leaves out an end's label} -body {
    list [guard resistor_pmos] [guard resistor_label]
} -result {{guard_resistor_pmos: resistor r1 is not in the NMOS row} {generator gave guard_resistor_label no label R1}}

# Two tap columns 0.4 um apart are 1.32 um wide, whatever gap the cell
# drawn before them took.
test layout-5.19 {the gap of one cell does not carry over to the next} -body {
    guard gap_kept
} -result ok

# An N-well 0.1 um tall between two actives 1 um apart has no room to grow
# to 2.4 um clear of them.
test layout-5.16 {a thin N-well inside a box that cannot grow clear of the P-well actives fails} -body {
    guard box_thin
} -result {guard_box_thin: an N-well 0.100 um tall cannot grow clear of the P-well actives}

if {$::tcltest::numTests(Failed) == 0} {
    foreach dir [glob -nocomplain -directory [temporaryDirectory] layout_*] {
        file delete -force $dir
    }
}

cleanupTests