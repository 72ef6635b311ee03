package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require terbik
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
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

test layout-2.1 {no tap anywhere ties a well to VSS, and the NMOS taps are on PW} -body {
    set taps {}
    dict for {cell body} $terbik::layout::cells {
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
} -result {bbics_fe:n:PW bbics_fe:p:NW bbics_latch:n:PW bbics_latch:p:VDD}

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
# order; drain and source may swap, as they do for LVS.
proc wiring_of_layout {cell} {
    set list {}
    foreach column [dict get $terbik::layout::cells $cell columns] {
        foreach item $column {
            if {[lindex $item 0] ni {tap -}} {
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
        lassign $nets drain gate source
        lappend list [list $key $gate [lsort [list $drain $source]]]
    }
    return [lsort $list]
}

test layout-2.4 {every cell wires the same devices as its schematic} -body {
    lmap cell {bbics_fe bbics_latch} {
        expr {[wiring_of_layout $cell] eq [wiring_of_schematic $cell]}
    }
} -result {1 1}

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

test layout-4.1 {Magic draws the three cells} -body {
    set dir [scratch run]
    terbik::layout::main [list --scripts [file join $dir scripts] --gds [file join $dir gds]]
    lsort [lmap path [glob -directory [file join $dir gds] *.gds] {file tail $path}]
} -output "*layouts written*" -match glob -result {bbics.gds bbics_fe.gds bbics_latch.gds}

test layout-4.2 {a Magic error stops the run, names the folder and copies no GDS} -body {
    set dir [scratch broken]
    terbik::write_file [file join $dir bbics_fe.tcl] "draw::cell bbics_fe {{{mos mn2}}} {VDD}\n"
    list [failure {terbik::layout::run {bbics_fe} $dir [file join $dir gds]}] \
        [file exists [file join $dir gds bbics_fe.gds]]
} -match glob -result {{TERBIK {Magic failed in *layout_broken/layout*}} 0}

test layout-4.3 {the front end refuses devices wired otherwise than it is drawn for} -body {
    set dir [scratch rewired]
    set text [terbik::layout::script bbics_fe $sizes]
    terbik::write_file [file join $dir bbics_fe.tcl] [string map {{PW VDD VSS} {VSS VDD PW}} $text]
    lassign [failure {terbik::layout::run {bbics_fe} $dir [file join $dir gds]}] code message
    list $code [string match "Magic failed in *mn2 is wired VSS VDD PW*" $message] \
        [string match "*draw::frontend bbics_fe*" $text]
} -result {TERBIK 1 1}

if {$::tcltest::numTests(Failed) == 0} {
    foreach dir [glob -nocomplain -directory [temporaryDirectory] layout_*] {
        file delete -force $dir
    }
}

cleanupTests
