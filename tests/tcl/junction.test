package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require terbik
# this file's own scratch folder, as the files run side by side
configure -tmpdir [file join $root build tests [file rootname [file tail [info script]]]]
source [file join $root tcl terbik size.tcl]
source [file join $root tcl terbik region.tcl]
source [file join $root tcl terbik config.tcl]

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
    set dir [file join [temporaryDirectory] junction $name]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

# made-up process of model.test: latch units give I_hold 32.51 uA on the
# P-well side and 48.6 uA on the N-well side
#   V_trip,PW = (0.30 + sqrt(2 * 32.51 / (200 * 4))) / 1.20  = 0.4876 V
#   V_trip,NW = (0.35 + sqrt(2 * 48.6 / (60 * 10))) / 1.25   = 0.6020 V
set made_up {
    vdd 1.2 temp 27
    nmos {vt0 0.30 body 0.20 k_sat 200 k_lin 250 k_on 240}
    pmos {vt0 0.35 body 0.25 k_sat 60 k_lin 80 k_on 90}
}
set made_up_sizes {
    mn2 {w 0.50 l 0.50 nf 1}
    mn1 {w 2.00 l 0.50 nf 1}
    mpb {w 0.25 l 0.50 nf 1}
    mp2 {w 2.00 l 0.50 nf 1}
    mp0 {w 5.00 l 0.50 nf 1}
    mna {w 0.25 l 1.00 nf 1}
}

# PW 4 pF and NW 5 pF, each with the other held, 3 pF between them, so
# det = 4 * 5 - 3^2 = 11 pF^2 and, with 1 mA:
#   from VDD into PW:  0.4876 * 11 / 5        = 1.0727 ns
#   from NW to VSS:    0.6020 * 11 / 4        = 1.6555 ns
#   from NW into PW:   PW 0.4876 * 11 / (5 - 3) = 2.6818 ns, NW 0.6020 * 11 / (4 - 3) = 6.622 ns
test junction-1.1 {the times of the three paths against a hand calculation, PW first on the junction path} -body {
    set result [terbik::model::reach $made_up $made_up_sizes {pw 4 nw 5 pwnw 3} {}]
    list [near [dict get $result pw] 1.0727 0.001] [near [dict get $result nw] 1.6555 0.001] \
        [near [dict get $result junction] 2.6818 0.001] [dict get $result junction_well]
} -result {1 1 1 pw}

# PW 5 pF, NW 4 pF, 3.5 pF between: det = 7.75, PW 0.4876 * 7.75 / 0.5 =
# 7.558 ns, NW 0.6020 * 7.75 / 1.5 = 3.110 ns
test junction-1.2 {NW first on the junction path when PW holds more to the rails} -body {
    set result [terbik::model::reach $made_up $made_up_sizes {pw 5 nw 4 pwnw 3.5} {}]
    list [near [dict get $result junction] 3.110 0.001] [dict get $result junction_well]
} -result {1 nw}

test junction-1.3 {a junction as large as both wells is no capacitance matrix and fails; a bench load without one has none} -body {
    list [failure {terbik::model::reach $made_up $made_up_sizes {pw 1 nw 1 pwnw 1} {}}] \
        [near [dict get [terbik::model::reach $made_up $made_up_sizes {pw 4 nw 5} {}] junction] [expr {0.4876 * 4}] 0.001]
} -match glob -result {{TERBIK {the well capacitance (PW 1 pF, NW 1 pF, between them 1 pF) is not a capacitance matrix}} 1}

# A second simulation of the same matrix: 1 pF from PW to ground, 2 pF
# from NW to ground and 3 pF across, driven by 1 mA from NW into PW.
test junction-1.4 {the junction path's time against an ngspice run of the same capacitors} -body {
    set dir [scratch linear]
    terbik::write_spiceinit $dir
    set deck [file join $dir run.sp]
    terbik::write_file $deck [join {
        "* 1 mA from NW into PW across 3 pF"
        "cpw PW 0 1p ic=0"
        "cnw NW 0 2p ic=1.2"
        "cpwnw PW NW 3p ic=-1.2"
        "rpw PW 0 1e15"
        "rnw NW 0 1e15"
        "ij NW PW pwl(0 0 1p 1m)"
        ".control"
        "tran 1p 5n uic"
        "meas tran t_pw find time when v(pw)=0.4876 rise=1"
        ".endc"
        ".end"
    } \n]\n
    set measured [dict get [terbik::read_figures [terbik::ngspice $deck] t_pw] t_pw]
    set hand [dict get [terbik::model::reach $made_up $made_up_sizes {pw 4 nw 5 pwnw 3} {}] junction]
    near [expr {$measured * 1e9}] $hand 0.005
} -result 1

test junction-2.1 {the slowest path and corner is picked in either order} -body {
    set one {tt {pw 1.0 nw 1.5 junction 2.5 junction_well pw} ss_cold {pw 1.1 nw 1.2 junction 2.9 junction_well pw}}
    set two {ss_cold {pw 1.1 nw 1.2 junction 2.9 junction_well pw} tt {pw 1.0 nw 1.5 junction 2.5 junction_well pw}}
    set rail {tt {pw 3.2 nw 1.5 junction 2.5 junction_well nw} ss_cold {pw 1.1 nw 1.2 junction 2.9 junction_well pw}}
    list [terbik::size::slowest_reach $one] [terbik::size::slowest_reach $two] [terbik::size::slowest_reach $rail]
} -result {{2.9 junction ss_cold} {2.9 junction ss_cold} {3.2 pw tt}}

test junction-2.2 {2.8 ns is admitted and 2.803 ns refused, naming the path and corner} -body {
    list [terbik::size::check_reach {tt {pw 1 nw 1 junction 2.8 junction_well pw}} "region r"] \
        [failure {terbik::size::check_reach {tt {pw 1 nw 1 junction 2.803 junction_well pw}} "region r"}] \
        [failure {terbik::size::check_reach {ff_hot {pw 1 nw 2.81 junction 2 junction_well pw}} "region r"}]
} -match glob -result {2.8 {TERBIK {region r is refused: with Mn1 and Mp0 at 0.11 V of overdrive, 1 mA from NW into PW needs 2.80 ns at tt*more than 2.8 ns*sensor grid*}} {TERBIK {*1 mA from NW to VSS needs 2.81 ns at ff_hot*}}}

test junction-2.3 {the leading well is that of the corner where the junction path takes longest, in either order} -body {
    list [terbik::size::leading_well {tt {junction 2.0 junction_well nw} ss_cold {junction 2.9 junction_well pw}}] \
        [terbik::size::leading_well {ss_cold {junction 2.9 junction_well pw} tt {junction 2.0 junction_well nw}}] \
        [terbik::size::leading_well {ss_cold {junction 1.9 junction_well pw} tt {junction 2.0 junction_well nw}}]
} -result {pw pw nw}

test junction-2.4 {the slowest delay is picked in either order, a run without a flag is slowest, and none fails} -body {
    list [terbik::size::slowest_delay {tt 4.1 ss_cold 4.5 ff_hot 3.0}] \
        [terbik::size::slowest_delay {ff_hot 3.0 ss_cold 4.5 tt 4.1}] \
        [terbik::size::slowest_delay {tt 4.1 ss_hot Inf ss_cold 4.5}] \
        [terbik::size::slowest_delay {ss_hot Inf tt 4.1}] \
        [failure {terbik::size::slowest_delay {}}]
} -result {{4.5 ss_cold} {4.5 ss_cold} {Inf ss_hot} {Inf ss_hot} {TERBIK {no junction delay to judge}}}

test junction-3.1 {the deck loads the wells by the matrix: each to ground less the junction, the junction across} -body {
    set deck [terbik::threshold::junction_deck [dict create netlist n.spice corner tt loads {pw 4 nw 5 pwnw 3} \
        boxes {} dir x]]
    list [regexp -line {^cpw PW 0 1p$} $deck] [regexp -line {^cnw NW 0 2p$} $deck] \
        [regexp -line {^cpwnw PW NW 3p$} $deck] [regexp -line {^ijunction NW PW pulse\(0 0.001 } $deck]
} -result {1 1 1 1}

test junction-3.2 {a region's box is the kit's isolbox, and its hand junctions leave the linear capacitors} -body {
    set box {l 20.0 w 10.0}
    set loads {pw 4 nw 5 pwnw 3 pw_v 0.4 nw_v 0.5}
    set deck [terbik::threshold::junction_deck [dict create netlist n.spice corner tt loads $loads \
        boxes {} region_boxes [list $box] dir x]]
    set parts [terbik::model::box_capacitance $box 0.8 0.8]
    set substrate [dict get [terbik::model::box_capacitance $box 0.7 0.7] nwsub]
    regexp -line {^cnw NW 0 ([0-9.e+-]+)p$} $deck -> nw
    regexp -line {^cpwnw PW NW ([0-9.e+-]+)p$} $deck -> across
    list [regexp -line {^xbox1 PW NW 0 isolbox l=20.0u w=10.0u$} $deck] [regexp -line {^cpw PW 0 1p$} $deck] \
        [near $nw [expr {2 - $substrate}] 1e-5] [near $across [expr {3 - [dict get $parts pwnw]}] 1e-5]
} -result {1 1 1 1}

test junction-3.3 {a load no larger than the junction fails, and a region's load without its bias fails} -body {
    list [failure {terbik::threshold::junction_deck [dict create netlist n.spice corner tt loads {pw 3 nw 5 pwnw 3} boxes {} dir x]}] \
        [failure {terbik::threshold::junction_deck [dict create netlist n.spice corner tt loads {pw 4 nw 5 pwnw 3} \
            boxes {} region_boxes {{l 20.0 w 10.0}} dir x]}]
} -match glob -result {{TERBIK {the load of PW (3 pF) is not larger than the junction between the wells (3 pF)}} {TERBIK {the region's loads hold no pw_v*}}}

test junction-3.4 {the delay is read when OUT reached the flag level, Inf when it did not, and a missing figure fails} -body {
    list [terbik::threshold::read_junction_delay "out_peak_v = 1.2 at= 1e-7\nt_junction_ns = 3.25\n"] \
        [terbik::threshold::read_junction_delay "out_peak_v = 0.89 at= 1e-7\n"] \
        [failure {terbik::threshold::read_junction_delay "t_junction_ns = 3.25\n"}] \
        [failure {terbik::threshold::read_junction_delay "out_peak_v = 0.91\n"}] \
        [failure {terbik::threshold::read_junction_delay "out_peak_v = abc\n"}]
} -match glob -result {3.25 Inf {TERBIK {figure out_peak_v is missing*}} {TERBIK {figure t_junction_ns is missing*}} {TERBIK {figure out_peak_v is not a number*}}}

test junction-4.1 {a junction just under each well's capacitance passes, and one as large fails} -body {
    list [dict get [terbik::region::check_junction {pw 1.0 nw 1.2 pwnw 0.999} here] pwnw] \
        [failure {terbik::region::check_junction {pw 1.0 nw 1.2 pwnw 1.0} here}] \
        [failure {terbik::region::check_junction {pw 1.3 nw 1.2 pwnw 1.2} here}]
} -match glob -result {0.999 {TERBIK {here: the junction between PW and NW (1.0000 pF) is not smaller than the capacitance of PW (1.0000 pF)}} {TERBIK {*capacitance of NW*}}}

test junction-4.2 {the junction 21% off its hand sum fails and 19% passes} -body {
    list [failure {terbik::region::compare {pw 1 nw 1 pwnw 0.605} {pw 1 nw 1 pwnw 0.5}}] \
        [terbik::region::compare {pw 1 nw 1 pwnw 0.595} {pw 1 nw 1 pwnw 0.5}]
} -match glob -result {{TERBIK {the junction between PW and NW at tt: 0.605 pF measured against 0.500 pF*}} {}}

test junction-4.3 {a region file without the junction, or with a garbled one, fails} -body {
    set good [terbik::read_file [file join $root design regions guard8.tcl]]
    set dir [scratch region_file]
    terbik::write_file [file join $dir none.tcl] [regsub {(tt +\{pw [0-9.]+ nw [0-9.]+) pwnw [0-9.]+} $good {\1}]
    terbik::write_file [file join $dir garbled.tcl] [regsub {(tt +\{pw [0-9.]+ nw [0-9.]+ pwnw )[0-9.]+} $good {\1x}]
    list [failure {terbik::region::read [file join $dir none.tcl]}] [failure {terbik::region::read [file join $dir garbled.tcl]}]
} -match glob -result {{TERBIK {*the pwnw load at tt is not a positive capacitance in pF}} {TERBIK {*the pwnw load at tt is not a positive capacitance in pF}}}

# Three capacitors stand in for a region: a lost 2 pi, a wrong sign or the
# junction counted in one well only shows.
test junction-4.4 {the AC run gives back 0.3 pF between the wells, inside 1.3 pF on PW and 0.8 pF on NW} -body {
    set dir [scratch capacitors]
    set netlist [file join $dir fake.spice]
    terbik::write_file $netlist ".subckt fake VDD VSS PW NW CLK\nc1 PW VSS 1p\nc2 NW VDD 0.5p\nc3 PW NW 0.3p\nr1 CLK VSS 1k\n.ends\n"
    set result [terbik::region::measure {ports {VDD VSS PW NW CLK}} $netlist fake {} tt \
        {vdd 1.2 pw 0.4 nw 0.45} [file join $dir run]]
    lmap key {pw nw pwnw} {format %.4f [dict get $result $key]}
} -result {1.3000 0.8000 0.3000}

test junction-4.5 {the hand junction of guard32 lies within 1% of its measured one at tt} -body {
    set region [terbik::region::read [file join $root design regions guard32.tcl]]
    near [dict get $region loads tt pwnw] [dict get $region hand_tt_pf pwnw] 0.01
} -result 1

test junction-5.1 {a switch at 0.1 V of overdrive has 6.25 times the W/L of one at 0.25 V, the other switch unchanged} -body {
    set process [dict get [terbik::model::read_process [file join $root design process.tcl]] tt]
    set standard [terbik::size::switch_sizes $process]
    set wide [terbik::size::switch_sizes $process 0.1]
    list [near [expr {[terbik::model::ratio $wide mn1] / [terbik::model::ratio $standard mn1]}] 6.25 0.02] \
        [expr {[dict get $wide mp0] eq [dict get $standard mp0]}] \
        [failure {terbik::size::switch_sizes $process 0}] [failure {terbik::size::switch_sizes $process "" abc}]
} -result {1 1 {TERBIK {overdrive '0' of mn1 is not a positive voltage}} {TERBIK {overdrive 'abc' of mp0 is not a positive voltage}}}

# guard32 with its three loads scaled: the scale at which its slowest
# path meets the limit, by bisection, then 1% either side
proc scaled_region {dir factor} {
    file mkdir [file join $dir regions]
    foreach name {process.tcl boxes.tcl bbics.tcl} {
        file copy -force [file join $::root design $name] $dir
    }
    set lines {}
    foreach line [split [terbik::read_file [file join $::root design regions guard32.tcl]] \n] {
        if {[regexp {^(\s*\S+\s+)\{pw ([0-9.]+) nw ([0-9.]+) pwnw ([0-9.]+)( .*)$} $line -> head pw nw pwnw tail]} {
            set line [format "%s\{pw %.6f nw %.6f pwnw %.6f%s" $head [expr {$pw * $factor}] [expr {$nw * $factor}] \
                [expr {$pwnw * $factor}] $tail]
        }
        lappend lines $line
    }
    terbik::write_file [file join $dir regions guard32.tcl] [join $lines \n]
    return $dir
}

proc slowest_at {factor} {
    set dir [scaled_region [scratch probe] $factor]
    set process [terbik::model::read_process [file join $dir process.tcl]]
    set loads [dict get [terbik::region::read [file join $dir regions guard32.tcl]] loads]
    set boxes [terbik::cell_boxes [terbik::read_boxes [file join $dir boxes.tcl]] bbics]
    set last [lindex $terbik::size::overdrives end]
    set sizes [terbik::size::switch_sizes [dict get $process tt] $last $last]
    return [lindex [terbik::size::slowest_reach [terbik::size::reach_table $process $sizes $loads $boxes]] 0]
}

test junction-5.2 {guard32 is admitted, a copy 1% under the limit is sized and one 1% over is refused} -body {
    set low 1.0
    set high 2.0
    for {set step 0} {$step < 30} {incr step} {
        set middle [expr {($low + $high) / 2}]
        if {[slowest_at $middle] < $terbik::size::reach_limit_ns} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set edge $low
    set under [scaled_region [scratch under] [expr {0.99 * $edge}]]
    set over [scaled_region [scratch over] [expr {1.01 * $edge}]]
    terbik::size::main [list --hand-only --design $under --region guard32]
    list [expr {[slowest_at 1.0] < $terbik::size::reach_limit_ns}] [expr {$edge > 1.0}] [file exists [file join $under bbics_guard32.tcl]] \
        [failure {terbik::size::main [list --hand-only --design $over --region guard32]}] \
        [file exists [file join $over bbics_guard32.tcl]]
} -output "*wrote*" -match glob -result {1 1 1 {TERBIK {region guard32 is refused: with Mn1 and Mp0 at 0.11 V of overdrive, 1 mA from NW into PW needs 2.8* ns at ss_cold*}} 0}

test junction-6.1 {the regions' configuration holds the junction row of each block: guard8's named as its locked rows} -body {
    set text [terbik::config::text {guard8 guard32} benches]
    list [regexp {name = "delay_junction_block"\nfigure = "pulse_block.t_j1m_ns"} $text] \
        [regexp {name = "delay_junction_guard32"\nfigure = "pulse_guard32.t_j1m_ns"\nmin = 0\nmax = 5} $text] \
        [regexp {name = "delay_pw_block"} $text] [regexp -all {"t_j1m_ns"\]} $text]
} -result {1 1 0 2}

if {$::tcltest::numTests(Failed) == 0} {
    file delete -force [file join [temporaryDirectory] junction]
}

cleanupTests
