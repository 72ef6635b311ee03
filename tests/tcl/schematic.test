package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require terbik
# this file's own scratch folder, as the files run side by side
configure -tmpdir [file join $root build tests [file rootname [file tail [info script]]]]
source [file join $root tcl terbik schematic.tcl]

proc fails {script pattern} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    if {[dict get $options -errorcode] ne "TERBIK"} {
        return "unexpected error: $message"
    }
    if {![string match $pattern $message]} {
        return "message '$message'"
    }
    return ok
}

proc scratch {name} {
    set dir [file join [temporaryDirectory] $name]
    file delete -force $dir
    file mkdir $dir/sheets $dir/netlists $dir/benches
    return $dir
}

proc run_writer {dir design} {
    terbik::schematic::main [list --design $design --sheets $dir/sheets \
        --netlists $dir/netlists --benches $dir/benches]
}

test writer-missing-design {a missing sizes file fails and writes nothing} -setup {
    set dir [scratch missing]
} -body {
    list [fails {run_writer $dir $dir/none.tcl} "*none.tcl not found"] [glob -nocomplain $dir/sheets/* $dir/benches/*]
} -result {ok {}}

test writer-garbled-design {a garbled sizes file fails and writes nothing} -setup {
    set dir [scratch garbled]
    set design [makeFile "set sizes \{mn2 \{w 0.3 l 0.5 nf 1\}\}" garbled.tcl]
} -body {
    list [fails {run_writer $dir $design} "*has no size for mp2"] [glob -nocomplain $dir/sheets/* $dir/benches/*]
} -cleanup {
    removeFile garbled.tcl
} -result {ok {}}

test writer-option {an unknown option fails} -body {
    fails {terbik::schematic::main {--sheet x}} "unknown option*"
} -result ok

test writer-loads {the loads the sensor was sized for reach the pulse bench} -body {
    set text [terbik::schematic::bench_sheet pulse {pw 1.5 nw 0.3}]
    list [regexp {name=cpw value=1.5p } $text] [regexp {name=cnw value=0.3p } $text]
} -result {1 1}

test writer-loads-default {a design without loads gets the specification's 1 pF and 0.2 pF} -body {
    terbik::design_loads {sizes {}}
} -result {pw 1 nw 0.2}

test writer-loads-bad {a load that is no positive number fails} -body {
    list [fails {terbik::design_loads {loads_pf {pw 0 nw 0.2}}} "*no positive load for pw"] \
        [fails {terbik::design_loads {loads_pf {pw 1 nw abc}}} "*no positive load for nw"] \
        [fails {terbik::design_loads {loads_pf {pw 1}}} "*no positive load for nw"]
} -result {ok ok ok}

test bench-timing {detection is read 100 ns after the pulse ends, and every run covers its measure} -body {
    set control [terbik::schematic::control_pulse]
    set short {}
    set stop 0
    foreach line [split $control \n] {
        if {[regexp {^tran \S+ ([0-9.]+)n} $line -> stop]} {
            continue
        }
        if {[regexp {^meas tran (\S+) .*(?:at|to)=([0-9.]+)n} $line -> name end] && $end > $stop} {
            lappend short $name
        }
    }
    list $short [regexp {out_pw200_v find v\(out\) at=185.2n} $control] \
        [regexp {peak_pw20_v max v\(out\) from=25n to=285.2n} $control] \
        [regexp {pulse\(0 \\\{ipw\\\} 25n 100p 100p 60n 1\)} [terbik::schematic::bench_sheet pulse {pw 1 nw 0.2}]]
} -result {{} 1 1 1}

test bench-steps {a run that may set the flag steps 0.1 ns, and only the 20 uA and reset runs step 1 ns} -body {
    set coarse {}
    set read {}
    foreach line [split [terbik::schematic::control_pulse] \n] {
        if {[regexp {^tran (\S+) } $line -> step]} {
            continue
        }
        if {[regexp {^meas tran (\S+) } $line -> name] && $step ne "0.1n"} {
            lappend coarse $name
        }
    }
    set coarse
} -result {peak_pw20_v peak_nw20_v peak_rest_v}

test bench-nodeset {every bench seeds its operating point with the wells at their rails, the hold bench with the flag set} -body {
    set clear {.nodeset v(pw)=0 v(nw)={vdd} v(out)=0 v(outb)={vdd}}
    set set {.nodeset v(pw)=0 v(nw)={vdd} v(out)={vdd} v(outb)=0}
    list [string first $clear [terbik::schematic::control_pulse]] \
        [string first $clear [terbik::schematic::control_pulse_block]] \
        [string first $clear [terbik::schematic::control_static]] \
        [string first $set [terbik::schematic::control_hold]]
} -result {0 0 0 0}

test bench-region {the region bench swaps the P-well load and adds the substrate path, and prints its two rows} -body {
    set text [terbik::schematic::bench_sheet region {pw 1 nw 0.2}]
    list [regexp {name=cpw value="\\\{cpw\\\}"} $text] [regexp {name=rsub value="\\\{rsub\\\}"} $text] \
        [regexp {cpw=1p rsub=1e12} $text] [regexp {out_pw200_shunt3k_v} $text] [regexp {out_pw200_c30p_v} $text]
} -result {1 1 1 1 1}

set dir [scratch written]
run_writer $dir [file join $root design bbics.tcl]
set fe [terbik::read_file $dir/netlists/bbics_fe.spice]
set latch [terbik::read_file $dir/netlists/bbics_latch.spice]
set pulse [terbik::read_file $dir/benches/pulse.spice]

proc devices {text} {
    lmap line [split $text \n] {
        if {![regexp {^[A-Za-z]} $line] || [string match .* $line]} continue
        set line
    }
}

test netlist-kit-devices {cells hold only kit transistors} -body {
    lsort -unique [lmap line [devices $fe$latch] {lindex $line 5}]
} -result {sg13_lv_nmos sg13_lv_pmos}

test netlist-nmos-body {every NMOS body is PW} -body {
    lsort -unique [lmap line [devices $fe$latch] {
        if {[lindex $line 5] ne "sg13_lv_nmos"} continue
        lindex $line 4
    }]
} -result PW

test netlist-front-end {sense devices tie the wells to the rails} -body {
    lmap line [devices $fe] {lrange $line 0 4}
} -result {{XMN2 PW VDD VSS PW} {XMN1 OUTB PW VSS PW} {XMP2 NW VSS VDD NW} {XMP0 OUT NW VDD NW}}

test bench-loads {the pulse bench loads PW, NW and OUT} -body {
    lsort [lmap line [split $pulse \n] {
        if {![string match c* $line]} continue
        lrange $line 1 3
    }]
} -result {{NW 0 0.2p} {OUT 0 10f} {PW 0 1p}}

test bench-current-sense {P-well pulses flow from VDD into PW, N-well pulses from NW to VSS} -body {
    lmap line [split $pulse \n] {
        if {![regexp {^i(pw|nw) } $line]} continue
        lrange $line 0 2
    }
} -result {{ipw VDD PW} {inw NW VSS}}

test bench-figures {the pulse bench measures every figure of its rows} -body {
    set missing {}
    foreach figure {out_pw200_v out_nw200_v peak_pw20_v peak_nw20_v peak_reset_v t_pw1m_ns t_nw1m_ns out_pw60_v out_nw60_v} {
        if {![regexp "meas tran $figure " $pulse] && ![regexp "\nprint $figure\n" $pulse]} {
            lappend missing $figure
        }
    }
    set missing
} -result {}

foreach name {missing garbled written} {
    file delete -force [file join [temporaryDirectory] $name]
}
test schematic-9.1 {a bench part to replace that is not there fails by name, one that is goes} -body {
    set parts {vdd {vsource {VDD 0} {value=1}} cpw {capa {PW 0} {value=1p}}}
    list [dict keys [terbik::schematic::without $parts cpw]] \
        [catch {terbik::schematic::without $parts cnw} message] $message
} -result {vdd 1 {bench part cnw to replace is not there}}

cleanupTests
