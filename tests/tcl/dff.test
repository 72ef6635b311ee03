package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require terbik
# this file's own scratch folder, as the files run side by side
configure -tmpdir [file join $root build tests [file rootname [file tail [info script]]]]
source [file join $root tcl terbik dff.tcl]
source [file join $root tcl terbik schematic.tcl]
source [file join $root tcl terbik layout.tcl]

proc failure {script} {
    set status [catch {uplevel 1 $script} message options]
    if {!$status} {
        return "no error"
    }
    return [list [dict get $options -errorcode] $message]
}

proc scratch {name} {
    set dir [file join [temporaryDirectory] dff_$name]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

set netlist [file join $root build netlist dff.spice]
set gds [file join $root build gds dff.gds]

# figures of a good run at tt, each just clear of its limit
set good {q_high_v 1.2 q_low_v 0 q_again_v 1.2 hold_high_min_v 1.19 hold_low_max_v 0.01
    t_rise_ns 0.2 t_fall_ns 0.2}

proc judged {args} {
    return [terbik::dff::judge tt [dict merge $::good $args]]
}

# a copy of the netlist with CLKB and CLKI swapped on the given devices
proc swapped {name pattern} {
    set lines {}
    foreach line [split [terbik::read_file $::netlist] \n] {
        if {[regexp $pattern [lindex $line 0]]} {
            set line [string map {CLKB CLKI CLKI CLKB} $line]
        }
        lappend lines $line
    }
    set path [file join [scratch $name] dff.spice]
    terbik::write_file $path [join $lines \n]
    return $path
}

test dff-1.1 {every size lies between the kit's minimum width and 0.6 um, at L = 0.13 um and one finger} -body {
    set outside {}
    dict for {key size} $terbik::dff_sizes {
        dict with size {
            if {$w < 0.15 - 1e-9 || $w > 0.6 + 1e-9 || abs($l - 0.13) > 1e-9 || $nf != 1} {
                lappend outside $key
            }
        }
    }
    set outside
} -result {}

test dff-1.2 {the schematic and the layout take every size from the flip-flop's own table} -body {
    set keys {}
    foreach {name kind key nets} [dict get $terbik::schematic::cells dff devices] {
        lappend keys $key
    }
    foreach column [dict get $terbik::layout::cells dff columns] {
        foreach item $column {
            lappend keys [lindex $item 1]
        }
    }
    lmap key [lsort -unique $keys] {
        if {[dict exists $terbik::dff_sizes $key]} continue
        set key
    }
} -result {}

test dff-1.3 {every NMOS body is PW and every PMOS body NW, and the layout draws no tap} -body {
    set bodies {}
    foreach {name kind key nets} [dict get $terbik::schematic::cells dff devices] {
        dict lappend bodies $kind [lindex $nets 3]
    }
    set taps [lmap column [dict get $terbik::layout::cells dff columns] {
        if {"tap" ni [lmap item $column {lindex $item 0}]} continue
        set column
    }]
    list [lsort -unique [dict get $bodies nmos]] [lsort -unique [dict get $bodies pmos]] $taps
} -result {PW NW {}}

test dff-1.4 {the netlist holds eleven NMOS and eleven PMOS of the kit, on PW and NW} -body {
    set found {}
    foreach line [split [terbik::read_file $netlist] \n] {
        if {[string match X* $line]} {
            dict incr found "[lindex $line 5] [lindex $line 4]"
        }
    }
    set found
} -result {{sg13_lv_nmos PW} 11 {sg13_lv_pmos NW} 11}

test dff-2.1 {the deck holds PW at VSS and NW at VDD, and clocks at 10 ns with 100 ps edges} -body {
    set text [terbik::dff::deck $netlist tt]
    list [regexp {\nvpw PW VSS 0\n} $text] [regexp {\nvnw NW VDD 0\n} $text] \
        [regexp {\nvclk CLK 0 pulse\(0 \{vdd\} 5n 0.1n 0.1n 4.9n 10n\)\n} $text] \
        [regexp {\nxdut VDD VSS PW NW CLK D Q dff\n} $text] [regexp {\n\.param vdd=1.2\n} $text]
} -result {1 1 1 1 1}

test dff-2.2 {D changes at least 1 ns away from every clock edge} -body {
    set close {}
    foreach {time level} $terbik::dff::d_changes {
        set phase [expr {fmod($time, 5.0)}]
        if {$phase < 1.0 - 1e-9 || $phase > 4.0 + 1e-9} {
            lappend close $time
        }
    }
    set close
} -result {}

# a hold window must see D change in the clock-high and in the clock-low phase
test dff-2.3 {D changes in both clock phases of each hold window} -body {
    lmap {name window} $terbik::dff::holds {
        lassign $window kind from to
        set phases {}
        foreach {time level} $terbik::dff::d_changes {
            if {$time > $from && $time < $to} {
                dict incr phases [expr {fmod($time - 5.0, 10.0) < 5.0 ? "high" : "low"}]
            }
        }
        list $name [dict get $phases high] [dict get $phases low]
    }
} -result {{hold_high_min_v 3 2} {hold_low_max_v 3 2}}

test dff-3.1 {high levels 1 mV above 90% of VDD pass, 1 mV below fail} -body {
    list [judged q_high_v 1.081 q_again_v 1.081 hold_high_min_v 1.081] \
        [llength [judged q_high_v 1.079 q_again_v 1.079 hold_high_min_v 1.079]]
} -result {{} 3}

test dff-3.2 {low levels 1 mV below 10% of VDD pass, 1 mV above fail} -body {
    list [judged q_low_v 0.119 hold_low_max_v 0.119] [judged q_low_v 0.121 hold_low_max_v 0.121]
} -result {{} {{tt: q_low_v is 0.121 V, above 0.12 V} {tt: hold_low_max_v is 0.121 V, above 0.12 V}}}

test dff-3.3 {a delay just inside half the period passes, one just past it or below zero fails} -body {
    list [judged t_rise_ns 4.999 t_fall_ns 0.001] [llength [judged t_rise_ns 5.001 t_fall_ns -0.001]]
} -result {{} 2}

test dff-3.4 {a missing netlist fails by name} -body {
    failure {terbik::dff::check [file join [scratch missing] dff.spice] tt [scratch missing_run]}
} -match glob -result {TERBIK {dff netlist */dff_missing/dff.spice not found*}}

test dff-3.5 {a garbled figure fails, and so does a missing one} -body {
    set text "q_high_v = 1.2\nq_low_v = 0\nq_again_v = 1.2\nhold_high_min_v = 1.19\nhold_low_max_v = 0.01\nt_rise_ns = 0.2\nt_fall_ns = 0.2\n"
    list [failure {terbik::dff::figures [string map {"t_rise_ns = 0.2" "t_rise_ns = 0.2x"} $text]}] \
        [failure {terbik::dff::figures [string map {"t_fall_ns = 0.2\n" ""} $text]}] \
        [dict size [terbik::dff::figures $text]]
} -result {{TERBIK {figure t_rise_ns is not a number: '0.2x'}} {TERBIK {figure t_fall_ns is missing from the simulator output}} 7}

test dff-3.6 {an unknown corner fails before any run} -body {
    set dir [scratch corner]
    list [failure {terbik::dff::check $netlist {tt nosuch} $dir}] [glob -nocomplain -directory $dir *]
} -match glob -result {{TERBIK {unknown corner 'nosuch'*}} {}}

test dff-4.1 {the built dff captures and holds 0 and 1 at tt, ss_cold and ff_hot} -body {
    terbik::dff::check $netlist {tt ss_cold ff_hot} [scratch corners]
} -match glob -output "*ff_hot t_fall_ns = *" -result {}

# With the slave's clocks swapped, both latches are open while the clock is
# low, so Q follows D there.
test dff-4.2 {a copy with the slave's clocks swapped fails both holds and both delays} -body {
    set failures [terbik::dff::check [swapped slave {^XM[NP](TS|FS1)$}] tt [scratch slave_run]]
    lmap line $failures {lindex $line 1}
} -match glob -output "*tt t_fall_ns = *" -result {hold_high_min_v hold_low_max_v t_rise_ns t_fall_ns}

# With both latches' clocks swapped it is a falling-edge flip-flop, which
# leaves no falling Q in the window of the fall delay.
test dff-4.3 {a copy with both latches' clocks swapped fails} -body {
    failure {terbik::dff::check [swapped falling {^XM[NP](T|F)}] tt [scratch falling_run]}
} -match glob -result {TERBIK {ngspice reported an error on *: Error: measure  t_fall_ns_s *}}

proc magic_run {dir script} {
    set rc [file join [terbik::pdk_dir] {*}[lrange $terbik::layout::magicrc 1 end]]
    terbik::write_file [file join $dir run.tcl] $script
    exec magic -dnull -noconsole -rcfile $rc [file join $dir run.tcl] < /dev/null > [file join $dir magic.log] 2>@1
    return [terbik::read_file [file join $dir magic.log]]
}

test dff-5.1 {Magic finds no DRC error in the dff but the missing taps} -body {
    if {![file exists $gds]} {
        error "$gds not built"
    }
    set log [magic_run [scratch drc] [join [list "gds read [list $gds]" "load dff" "select top cell" "drc style drc(full)" \
        "drc check" "drc catchup" \
        {foreach {reason boxes} [drc listall why] {puts "reason: $reason"}} "quit -noprompt"] \n]]
    lsort [regexp -all -inline -line {^reason: .*$} $log]
} -result {{reason: N-diff distance to P-tap must be < 20.0um (LU.b)} {reason: P-diff distance to N-tap must be < 20.0um (LU.a)}}

# The GDS keeps the P-well label as plain text, not as a port, so PW is
# added to the extracted port list before netgen compares the two.
test dff-5.2 {netgen matches the extracted dff with its schematic, sizes included} -body {
    set dir [scratch lvs]
    if {![file exists $gds]} {
        error "$gds not built"
    }
    set extracted [file join $dir dff_extracted.spice]
    magic_run $dir [join [list "gds read [list $gds]" "load dff" "select top cell" \
        "extract path [list $dir]" "extract all" "ext2spice lvs" "ext2spice hierarchy off" \
        "ext2spice subcircuit top on" "ext2spice -p [list $dir] -o [list $extracted]" "quit -noprompt"] \n]
    set text [terbik::read_file $extracted]
    regsub -line {^\.subckt dff VDD VSS NW } $text {.subckt dff VDD VSS PW NW } text
    terbik::write_file $extracted $text
    set setup [file join [terbik::pdk_dir] libs.tech netgen ihp-sg13g2_setup.tcl]
    set report [file join $dir lvs.out]
    exec netgen -batch lvs [list $extracted dff] [list $netlist dff] $setup $report > [file join $dir netgen.log] 2>@1
    set text [terbik::read_file $report]
    list [regexp -line {^Netlists match uniquely\.$} $text] [regexp -nocase {property errors} $text]
} -result {1 0}

# Guards of the options of draw::cell that the dff takes, in one Magic run
proc guard_results {} {
    set dir [scratch guards]
    set lines [concat [terbik::layout::magic_sources] [list {
        proc try_case {name script} {
            if {[catch {uplevel #0 $script} message]} {
                puts "case $name: [lindex [split $message \n] 0]"
            } else {
                puts "case $name: ok"
            }
        }
    }]]
    foreach {name script} {
        packed_fit {draw::cell guard_packed_fit {{{tap A} {tap B}} {{tap C} {tap D}} {{tap E} {tap F}}} {A B C D} {packed 1}}
        packed_past {draw::cell guard_packed_past {{{tap A} {tap B}} {{tap C} {tap D}}} {A B C} {packed 1}}
        well_nmos {draw::cell guard_well {{- {tap A}}} {A PW} {wells {PW NW}}}
    } {
        lappend lines [list try_case $name $script]
    }
    lappend lines "quit -noprompt"
    set results {}
    foreach line [split [magic_run $dir [join $lines \n]] \n] {
        if {[regexp {^case (\S+): (.*)$} $line -> name result]} {
            dict set results $name $result
        }
    }
    return $results
}
set guards [guard_results]

# Three tap columns are 2.18 um wide and have four places for spines, two
# are 1.32 um wide and have two.
test dff-6.1 {packed spines up to the places of the cell's width pass, one more fails} -body {
    list [dict get $guards packed_fit] [dict get $guards packed_past]
} -result {ok {guard_packed_past has too many spines for its width}}

test dff-6.2 {well labels on a cell without an NMOS fail by name} -body {
    dict get $guards well_nmos
} -result {guard_well: a P-well label needs an NMOS}

if {$::tcltest::numTests(Failed) == 0} {
    foreach dir [glob -nocomplain -directory [temporaryDirectory] dff_*] {
        file delete -force $dir
    }
}

cleanupTests
