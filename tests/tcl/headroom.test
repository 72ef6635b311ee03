package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require terbik
# this file's own scratch folder, as the files run side by side
configure -tmpdir [file join $root build tests [file rootname [file tail [info script]]]]
source [file join $root tcl terbik headroom.tcl]

proc failure {script} {
    set status [catch {uplevel 1 $script} message options]
    if {!$status} {
        return "no error"
    }
    return [list [dict get $options -errorcode] $message]
}

proc near {value expected tolerance} {
    return [expr {abs($value / $expected - 1.0) <= $tolerance}]
}

proc scratch {name} {
    set dir [file join [temporaryDirectory] headroom_$name]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

# a small block in the extraction's format, with lines swapped in by key
proc small_netlist {name {changes {}}} {
    set lines [dict create \
        head ".subckt blk VDD VSS PW NW A Y" \
        n1 "X0 Y A VSS PW sg13_lv_nmos ad=0.2p pd=1.8u as=0.1p ps=1.3u w=0.3u l=0.13u pre_layout=0" \
        n2 "X1 PW PW PW PW sg13_lv_nmos ad=0.1p pd=1.3u as=5p ps=40u w=0.15u l=1u pre_layout=0" \
        p1 "X2 Y A VDD NW sg13_lv_pmos ad=0.3p pd=2.1u" \
        p1more "+ as=0.15p ps=1.6u w=0.45u l=0.13u pre_layout=0" \
        p2 "X3 VDD VDD VDD NW sg13_lv_pmos ad=0.204p pd=1.88u as=0 ps=0 w=0.6u l=0.5u pre_layout=0" \
        c1 "C0 PW VSS 2.5f" \
        c2 "C1 NW untied_substrate 1.5e-15" \
        c3 "C2 A Y 0.3f" \
        r1 "Rsubstrate untied_substrate 0 1m" \
        tail ".ends blk"]
    set lines [dict merge $lines $changes]
    set path [file join [scratch $name] blk.spice]
    terbik::write_file $path "* blk, extracted by Magic\n[join [lmap line [dict values $lines] {if {$line eq {}} continue; set line}] \n]\n"
    return $path
}

proc row {corner well ratio} {
    return [dict create corner $corner well $well vtrip 0.4 ith 50e-6 current [expr {$ratio * 50e-6}] \
        ratio $ratio bound $ratio largest {}]
}

proc rows_with {ratio} {
    set rows {}
    foreach corner [dict keys $terbik::corners] {
        foreach well {pw nw} {
            lappend rows [row $corner $well 0.001]
        }
    }
    lset rows 9 [row ss_hot nw $ratio]
    return $rows
}

# the extracted block, made once for the tests that need it
set block ""
proc block {} {
    global block
    if {$block eq ""} {
        set block [terbik::extract bbics_guard8]
    }
    return $block
}

proc design_inputs {} {
    global root
    set sizes [dict get [terbik::read_design [file join $root design bbics.tcl]] sizes]
    set process [terbik::model::read_process [file join $root design process.tcl]]
    set boxes [terbik::cell_boxes [terbik::read_boxes [file join $root design boxes.tcl]] bbics_guard8]
    return [list $sizes $process $boxes]
}

test headroom-1.1 {SPICE numbers with their scale, and text that is none} -body {
    set numbers [lmap text {1.34u 0.39096m 5.1768p 1e-18 2.5F 1Meg 0} {
        format %.6g [terbik::headroom::number $text]
    }]
    list $numbers [lmap text {abc 1.2x u1 1e nan inf ""} {terbik::headroom::number $text}]
} -result {{1.34e-06 0.00039096 5.1768e-12 1e-18 2.5e-15 1e+06 0} {{} {} {} {} {} {} {}}}

test headroom-1.2 {devices and capacitors of one subcircuit, a continued line, and the kit's diffusion where as is 0} -body {
    set circuit [terbik::headroom::read_netlist [small_netlist read] blk]
    set devices [dict get $circuit devices]
    set p1 [lindex $devices 2]
    set p2 [lindex $devices 3]
    list [llength $devices] [dict get $circuit ports] \
        [lmap key {as ps w l ng} {format %.4g [dict get $p1 $key]}] \
        [lmap key {as ad ps pd} {format %.4g [dict get $p2 $key]}] \
        [lmap capacitor [dict get $circuit capacitors] {format %.3g [lindex $capacitor 2]}]
} -result {4 {VDD VSS PW NW A Y} {0.15 1.6 0.45 0.13 1} {0.204 0.204 1.88 1.88} {2.5 1.5 0.3}}

test headroom-1.3 {the kit's diffusion of two and three fingers where as is 0} -body {
    set two [terbik::headroom::read_device {X9 a g b NW sg13_lv_pmos as=0 w=2u l=0.5u ng=2} \
        {sg13_lv_pmos pmos} here]
    set three [terbik::headroom::read_device {X9 a g b PW sg13_lv_nmos w=1.5u l=0.5u ng=3} \
        {sg13_lv_nmos nmos} here]
    list [lmap key {as ad ps pd} {format %.4g [dict get $two $key]}] \
        [lmap key {as ad ps pd} {format %.4g [dict get $three $key]}]
} -result {{0.68 0.38 5.36 2.76} {0.36 0.36 3.44 3.44}}

test headroom-1.4 {a missing netlist, a missing subcircuit or .ends and a missing port fail} -body {
    set dir [scratch missing]
    list [lindex [failure {terbik::headroom::read_netlist [file join $dir none.spice] blk}] 0] \
        [lindex [failure {terbik::headroom::read_netlist [small_netlist other] other}] 1] \
        [lindex [failure {terbik::headroom::read_netlist [small_netlist open {tail {}}] blk}] 1] \
        [lindex [failure {terbik::headroom::read_netlist [small_netlist port {head ".subckt blk VDD VSS PW A Y"}] blk}] 1]
} -match glob -result {TERBIK {*holds no subcircuit other} {*subcircuit blk has no .ends} {*blk has no port NW}}

test headroom-1.5 {a garbled device, capacitor or other element fails the read} -body {
    set cases {
        {n1 "X0 Y A VSS PW sg13_lv_nmos ad=0.2p pd=1.8u as=0.1p ps=1.3u w=abc l=0.13u"}
        {n1 "X0 Y A VSS PW sg13_lv_nmos ad=0.2p pd=1.8u as=0.1p ps=1.3u l=0.13u"}
        {n1 "X0 Y A VSS PW sg13_lv_nmos ad=-0.2p pd=1.8u as=0.1p ps=1.3u w=0.3u l=0.13u"}
        {n1 "X0 Y A VSS sg13_lv_nmos w=0.3u l=0.13u"}
        {n1 "X0 Y A VSS PW sg13_hv_nmos w=0.3u l=0.45u"}
        {n1 "X0 Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u"}
        {n1 "X0 Y A VSS PW sg13_lv_nmos w=0.3u l=0.13u m=2"}
        {n1 "X0 Y A VSS PW sg13_lv_nmos w=0.3u l=0.13u ng=1.5"}
        {c1 "C0 PW VSS two"}
        {c1 "D0 VSS PW dantenna"}
        {p1 "" p1more "" p2 ""}
    }
    set index 0
    lmap changes $cases {
        set path [small_netlist garbled[incr index] $changes]
        set result [failure {terbik::headroom::read_netlist $path blk}]
        regsub {^.*blk\.spice: } [lindex $result 1] {} message
        list [lindex $result 0] $message
    }
} -result {{TERBIK {X0 has w 'abc', not a length, area or count}} {TERBIK {X0 has no w}} {TERBIK {X0 has ad '-0.2p', not a length, area or count}} {TERBIK {X0 has 3 nodes, not drain, gate, source and body}} {TERBIK {X0 is a 'sg13_hv_nmos', not one of sg13_lv_nmos, sg13_lv_pmos}} {TERBIK {X0 has its body on VSS, not on PW}} {TERBIK {X0 has m=2.0, which the extraction never writes and this read does not take}} {TERBIK {X0 has ng '1.5', not a whole number of fingers}} {TERBIK {cannot read capacitor 'C0 PW VSS two'}} {TERBIK {'D0 VSS PW dantenna' is neither a kit transistor, a capacitor nor a resistor}} {TERBIK {blk has no sg13_lv_pmos on NW}}}

test headroom-1.6 {junctions leave out those on the well itself, and the rail junctions are those on VSS and VDD} -body {
    set circuit [terbik::headroom::read_netlist [small_netlist junctions] blk]
    set describe {junction {format "%s.%s.%s" [dict get $junction device] [dict get $junction terminal] [dict get $junction node]}}
    list [lmap junction [terbik::headroom::junctions $circuit pw] {apply $describe $junction}] \
        [lmap junction [terbik::headroom::rail_junctions $circuit pw] {apply $describe $junction}] \
        [lmap junction [terbik::headroom::rail_junctions $circuit nw] {apply $describe $junction}]
} -result {{X0.d.Y X0.s.VSS} X0.s.VSS {X2.s.VDD X3.d.VDD X3.s.VDD}}

test headroom-2.1 {a share just past 10% fails the sizing, just under and exactly 10% pass} -body {
    list [lindex [failure {terbik::headroom::verdict [rows_with 0.1001]}] 0] \
        [format %.4f [terbik::headroom::verdict [rows_with 0.0999]]] \
        [format %.4f [terbik::headroom::verdict [rows_with 0.1]]] \
        [lindex [failure {terbik::headroom::verdict [rows_with 0.1001]}] 1]
} -result {TERBIK 0.0999 0.1000 {the junction current passes 10 % of the threshold at
ss_hot NW: 10.01 % of the threshold}}

test headroom-2.2 {the worst row is the largest share, in both orders} -body {
    set low [row tt_hot pw 0.002]
    set high [row ss_hot nw 0.004]
    list [dict get [terbik::headroom::worst [list $low $high]] corner] \
        [dict get [terbik::headroom::worst [list $high $low]] corner] \
        [dict get [terbik::headroom::worst [list [row ff_hot nw 0.003] $low $high [row tt nw 0.001]]] well]
} -result {ss_hot ss_hot nw}

test headroom-2.3 {no rows, or a share that is not a number, fail} -body {
    set garbled [dict replace [row tt pw 0.001] ratio NaN]
    list [lindex [failure {terbik::headroom::worst {}}] 0] \
        [lindex [failure {terbik::headroom::worst [list $garbled]}] 0] \
        [lindex [failure {terbik::headroom::verdict [list [row tt nw 0.001] $garbled]}] 0]
} -result {TERBIK TERBIK TERBIK}

# reference currents of a junction with the given terms (A per um2, um, um, finger)
proc reference_figures {prefix area perimeter width finger} {
    set figures {}
    dict for {name size} $terbik::headroom::references {
        dict set figures ${prefix}_$name [expr {[dict get $size as] * $area + [dict get $size ps] * $perimeter \
            + [dict get $size w] * $width + $finger}]
    }
    return $figures
}

test headroom-3.1 {the four reference currents give back the terms of the junction} -body {
    set figures [dict merge [reference_figures n 2e-12 3e-13 -1e-13 4e-15] [reference_figures p 5e-12 1e-12 2e-13 -1e-15]]
    list [lmap {key value} [terbik::headroom::coefficients $figures nmos] {format %.3g $value}] \
        [lmap {key value} [terbik::headroom::coefficients $figures pmos] {format %.3g $value}]
} -result {{2e-12 3e-13 -1e-13 4e-15} {5e-12 1e-12 2e-13 -1e-15}}

test headroom-3.2 {garbled or missing reference currents fail} -body {
    set good [reference_figures n 2e-12 3e-13 -1e-13 4e-15]
    set output "n_base = nan\nn_area = 1e-12\nn_edge = 1e-12\nn_width = 1e-12\n"
    list [lindex [failure {terbik::read_figures $output {n_base n_area n_edge n_width}}] 1] \
        [lindex [failure {terbik::read_figures "n_base = 1e-12\n" {n_base n_area}}] 1] \
        [lindex [failure {terbik::headroom::coefficients [dict replace $good n_base -1e-12] nmos}] 0] \
        [lindex [failure {terbik::headroom::coefficients [dict replace $good n_area [dict get $good n_base]] nmos}] 0] \
        [lindex [failure {terbik::headroom::coefficients [dict remove $good n_edge] nmos}] 0]
} -result {{figure n_base is not a finite number: 'nan'} {figure n_area is missing from the simulator output} TERBIK TERBIK TERBIK}

test headroom-3.3 {the reference deck holds each N-channel body at the P-well trip and each P-channel body that far below 0 V} -body {
    set deck [terbik::headroom::reference_deck ss_hot 0.36 0.4]
    list [regexp -line {^vpw pw 0 0.36$} $deck] [regexp -line {^vnw nw 0 -0.4$} $deck] \
        [regexp -all -line {^xn_\w+ 0 0 0 bn_\w+ sg13_lv_nmos } $deck] \
        [regexp -all -line {^xp_\w+ 0 0 0 bp_\w+ sg13_lv_pmos } $deck] \
        [regexp -line {^\.lib .*cornerMOSlv.lib mos_ss$} $deck] [regexp -line {^\.temp 125$} $deck]
} -result {1 1 4 4 1 1}

test headroom-4.1 {hand junction current of the extracted block at ss_hot against its operating point within 20%, a factor of 2 outside} -body {
    lassign [design_inputs] sizes process boxes
    set netlist [block]
    set circuit [terbik::headroom::read_netlist $netlist bbics_guard8]
    set capacitance [dict create]
    foreach well {pw nw} {
        dict set capacitance $well [terbik::headroom::hand_capacitance $circuit $well $boxes 1.2]
    }
    set rows [terbik::headroom::rows $circuit $process $sizes $boxes $capacitance [scratch rows]]
    set checked [terbik::headroom::check_block $circuit $netlist $rows ss_hot [scratch block]]
    set result {}
    foreach well {pw nw} {
        set hand [dict get $checked $well hand]
        set simulated [dict get $checked $well simulated]
        lappend result [near $hand $simulated 0.2] [near [expr {2 * $hand}] $simulated 0.2] \
            [near [expr {$hand / 2}] $simulated 0.2]
    }
    set result
} -result {1 0 0 1 0 0}

test headroom-4.2 {a hand current twice or half the block's, or a block without forward current, fails} -body {
    set row [dict create pw [row ss_hot pw 0.001] nw [row ss_hot nw 0.002]]
    set pw [dict get $row pw current]
    set nw [dict get $row nw current]
    list [lindex [failure {terbik::headroom::compare_block $row [dict create pw_junction $pw nw_junction $nw] ss_hot}] 0] \
        [lindex [failure {terbik::headroom::compare_block $row [dict create pw_junction [expr {$pw / 2}] nw_junction $nw] ss_hot}] 0] \
        [lindex [failure {terbik::headroom::compare_block $row [dict create pw_junction $pw nw_junction [expr {$nw * 2}]] ss_hot}] 0] \
        [lindex [failure {terbik::headroom::compare_block $row [dict create pw_junction $pw nw_junction 0.0] ss_hot}] 0]
} -result {no TERBIK TERBIK TERBIK}

test headroom-5.1 {the bench line of signoff sim gives both capacitances, and a garbled one fails} -body {
    set line "pulse_block tt: c_pw_pf=1.0673, c_nw_pf=1.2923, out_pw200_v=1.2"
    list [terbik::headroom::read_bench "SIGNOFF\n$line\nrow detect_pw_block, met"] \
        [lindex [failure {terbik::headroom::read_bench "row detect_pw_block, met"}] 1] \
        [lindex [failure {terbik::headroom::read_bench "pulse_block tt: c_pw_pf=1.0673, out_pw200_v=1.2"}] 1] \
        [lindex [failure {terbik::headroom::read_bench "pulse_block tt: c_pw_pf=nan, c_nw_pf=1.2923"}] 1] \
        [lindex [failure {terbik::headroom::read_bench "pulse_block tt: c_pw_pf=-1.0, c_nw_pf=1.2923"}] 1] \
        [lindex [failure {terbik::headroom::read_bench "$line\n$line"}] 1]
} -result {{pw 1.0673 nw 1.2923} {signoff sim printed no figures of pulse_block at tt} {figure c_nw_pf is missing from the simulator output} {figure c_pw_pf is not a finite number: 'nan'} {pulse_block gives c_pw_pf = -1.0, not a capacitance} {signoff sim printed pulse_block tt twice}}

test headroom-5.2 {the capacitance comparison passes within 20% and fails at twice and half the bench} -body {
    set capacitance [dict create pw {box 0.9 junctions 0.03 wiring 0.1 substrate 0.001 gates 0.006 region 0.136 total 1.036} \
        nw {box 1.1 junctions 0.09 wiring 0.06 substrate 0.003 gates 0.02 region 0.17 total 1.27}]
    list [dict get [terbik::headroom::compare_capacitance $capacitance {pw 1.067 nw 1.292}] pw bench] \
        [lindex [failure {terbik::headroom::compare_capacitance $capacitance {pw 2.072 nw 1.292}}] 0] \
        [lindex [failure {terbik::headroom::compare_capacitance $capacitance {pw 1.067 nw 0.635}}] 0]
} -result {1.067 TERBIK TERBIK}

test headroom-5.3 {hand capacitance of PW and NW at tt against the pulse_block bench within 20%, a factor of 2 outside} -body {
    lassign [design_inputs] sizes process boxes
    set circuit [terbik::headroom::read_netlist [block] bbics_guard8]
    set bench [terbik::headroom::bench_capacitance "" [file join [scratch bench] bench.log]]
    set result {}
    foreach well {pw nw} {
        set hand [dict get [terbik::headroom::hand_capacitance $circuit $well $boxes [dict get $process tt vdd]] total]
        set measured [dict get $bench $well]
        lappend result [near $hand $measured 0.2] [near [expr {2 * $hand}] $measured 0.2] \
            [near [expr {$hand / 2}] $measured 0.2]
    }
    set result
} -result {1 0 0 1 0 0}

test headroom-6.1 {the table says it is generated and holds every corner and well, and both capacitances} -body {
    set largest {device X1 terminal s node VDD area 1.0 perimeter 4.0 width 1.0 fingers 1 current 5e-8}
    set rows [lmap row [rows_with 0.002] {dict replace $row largest $largest}]
    set checked {corner ss_hot pw {hand 1e-8 simulated 1e-8 ratio 1.0} nw {hand 1e-7 simulated 1e-7 ratio 1.0}}
    set item {box 0.9 junctions 0.03 wiring 0.1 substrate 0.001 gates 0.006 region 0.136 total 1.036 bench 1.067 ratio 0.971}
    set text [terbik::headroom::table $rows $checked [dict create pw $item nw $item] build/extracted/bbics_guard8.spice]
    list [string match ".. generated by `terbik headroom`*" $text] \
        [regexp -all -line {^   \* - (tt|tt_cold|tt_hot|ss_cold|ss_hot|ff_cold|ff_hot)$} $text] \
        [regexp -all -line {^     - 1\.067$} $text] [regexp {the source of X1} $text]
} -result {1 14 2 1}

test headroom-6.2 {an unknown option or corner, a missing process table or netlist, fail before any run} -body {
    set dir [scratch main]
    list [lindex [failure {terbik::headroom::main {--bogus 1}}] 0] \
        [lindex [failure {terbik::headroom::main {--check nokit_corner}}] 1] \
        [lindex [failure {terbik::headroom::main [list --process [file join $dir none.tcl] --work $dir]}] 1] \
        [lindex [failure {terbik::headroom::main [list --netlist [file join $dir none.spice] --work $dir]}] 1]
} -match glob -result {TERBIK {unknown corner 'nokit_corner'*} {*none.tcl not found (run terbik process)} {*none.spice not found}}

cleanupTests
