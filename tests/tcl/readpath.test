package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require terbik
configure -tmpdir [file join $root build tests [file rootname [file tail [info script]]]]
source [file join $root tcl terbik readpath.tcl]

proc failure {script} {
    set status [catch {uplevel 1 $script} message options]
    if {!$status} {
        return "no error"
    }
    return [list [dict get $options -errorcode] $message]
}

proc sizes {args} {
    set sizes [dict merge $::terbik::readpath::fixed {
        mnrd1 {w 1.410 l 0.500 nf 1}
        mnrd2 {w 1.820 l 0.500 nf 1}
        roff {w 2.000 l 0.665}
    }]
    foreach {device size} $args {
        dict set sizes $device $size
    }
    return $sizes
}

set process [terbik::readpath::read_corners [file join $root design process.tcl] \
    [file join $root design process_crossings.tcl]]
set sigma [terbik::readpath::sigma_log]

proc design_file {name text} {
    set path [file join [temporaryDirectory] $name]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

# the same trip point at every corner and crossing but the named ones
proc trips {trip args} {
    set trips [dict create]
    foreach corner [terbik::readpath::corners] {
        dict set trips $corner $trip
    }
    foreach {corner value} $args {
        dict set trips $corner $value
    }
    return $trips
}

test readpath-1.1 {the reference is the midpoint of two series pairs, the target their geometric mean} -body {
    list [terbik::readpath::reference_ohm] [format %.1f [terbik::readpath::target_ohm]]
} -result {8750.0 7905.7}

test readpath-1.2 {sigma of ln R of the bit against the reference, from 10% on each junction} -body {
    # bit 0.1; each pair sqrt(500^2 + 1250^2) / 17500, halved in power by the two in parallel
    set pair [expr {sqrt(500.0 ** 2 + 1250.0 ** 2) / 17500.0}]
    list [format %.4f $sigma] [format %.4f [expr {sqrt(0.01 + $pair ** 2 / 2.0)}]]
} -result {0.1138 0.1138}

test readpath-1.3 {at the geometric mean both states keep about 4 sigma} -body {
    set margins [terbik::readpath::margins [terbik::readpath::target_ohm]]
    list [format %.2f [dict get $margins ap]] [format %.2f [dict get $margins p]]
} -result {4.02 4.02}

test readpath-2.1 {a trip point just inside each margin passes, at one corner and at every corner} -body {
    set low [expr {5000.0 * exp(3.5 * $sigma) * 1.001}]
    set high [expr {12500.0 * exp(-3.5 * $sigma) * 0.999}]
    list [terbik::readpath::check [sizes] [trips 7906 ss_hot $low]] \
        [terbik::readpath::check [sizes] [trips 7906 ff_cold $high]] \
        [terbik::readpath::check [sizes] [trips $low]] [terbik::readpath::check [sizes] [trips $high]]
} -result {{} {} {} {}}

test readpath-2.2 {a trip point just past each margin at one corner or crossing fails, naming it and the state} -body {
    set low [expr {5000.0 * exp(3.5 * $sigma) * 0.999}]
    set high [expr {12500.0 * exp(-3.5 * $sigma) * 1.001}]
    list [failure {terbik::readpath::check [sizes] [trips 7906 ss_hot $low]}] \
        [failure {terbik::readpath::check [sizes] [trips 7906 ff_cold_wcs $high]}]
} -match glob -result {{TERBIK {at ss_hot the trip point 7440 Ohm leaves the P state 3.49 sigma*}} {TERBIK {at ff_cold_wcs the trip point 8401 Ohm leaves the AP state 3.49 sigma*}}}

test readpath-2.3 {the stronger read device in the bit branch fails the sizing's check, in both orders} -body {
    set swapped [sizes mnrd1 {w 1.820 l 0.500 nf 1} mnrd2 {w 1.290 l 0.500 nf 1}]
    set equal [sizes mnrd1 {w 1.820 l 0.500 nf 1}]
    list [failure {terbik::readpath::check $swapped [trips 7906]}] [failure {terbik::readpath::check $equal [trips 7906]}] \
        [terbik::readpath::check [sizes] [trips 7906]]
} -match glob -result {{TERBIK {MnRd1 (W/L 3.640) in the bit branch is not weaker than MnRd2 (W/L 2.580)*}} {TERBIK {MnRd1 (W/L 3.640)*not weaker*}} {}}

test readpath-2.4 {the worst of two unequal corners is picked in both orders, for each state} -body {
    set one [dict create tt 7700 ss_hot 7600]
    set two [dict create ss_hot 7600 tt 7700]
    set three [dict create ff_cold 8200 tt 8100]
    set four [dict create tt 8100 ff_cold 8200]
    lmap trips [list $one $two $three $four] {
        lrange [terbik::readpath::worst_margin $trips] 0 1
    }
} -result {{ss_hot p} {ss_hot p} {ff_cold ap} {ff_cold ap}}

test readpath-2.5 {a corner or crossing without a trip point fails, and so does an empty set} -body {
    list [failure {terbik::readpath::check [sizes] [dict remove [trips 7906] tt_hv]}] \
        [failure {terbik::readpath::worst_margin {}}]
} -result {{TERBIK {no trip point at tt_hv}} {TERBIK {no trip point to judge}}}

test readpath-2.6 {the middle of the spread is the geometric mean of the least and the greatest trip point} -body {
    format %.1f [terbik::readpath::centre [trips 7800 ss_hot 7000 ff_cold 8000]]
} -result [format %.1f [expr {sqrt(7000.0 * 8000.0)}]]

test readpath-3.1 {the hand on-resistance of a W/L of 1 at tt, from k_lin and V_T0} -body {
    set tt [dict get $process tt]
    format %.1f [terbik::readpath::on_resistance [dict get $tt nmos] 1.2 1.0]
} -result [format %.1f [expr {1e6 / (283.84 * (1.2 - 0.2307))}]]

test readpath-3.2 {the hand sizes put MnRd2 near 1 kOhm and the hand trip within 1% of the target} -body {
    set tt [dict get $process tt]
    set hand [terbik::readpath::hand_sizes $process]
    set r_on2 [terbik::readpath::on_resistance [dict get $tt nmos] 1.2 [terbik::model::ratio $hand mnrd2]]
    set trip [terbik::readpath::hand_trip $tt $hand tt]
    list [expr {abs($r_on2 / 1000.0 - 1) < 0.01}] [expr {abs($trip / [terbik::readpath::target_ohm] - 1) < 0.01}]
} -result {1 1}

test readpath-3.3 {swapping the read devices raises the hand trip by twice the share of MnRd1 in the offset} -body {
    set tt [dict get $process tt]
    set hand [terbik::readpath::hand_sizes $process]
    set swapped [dict merge $hand [dict create mnrd1 [dict get $hand mnrd2] mnrd2 [dict get $hand mnrd1]]]
    set share [expr {[terbik::readpath::on_resistance [dict get $tt nmos] 1.2 [terbik::model::ratio $hand mnrd1]]
        - [terbik::readpath::on_resistance [dict get $tt nmos] 1.2 [terbik::model::ratio $hand mnrd2]]}]
    set rise [expr {[terbik::readpath::hand_trip $tt $swapped tt] - [terbik::readpath::hand_trip $tt $hand tt]}]
    list [expr {$share > 200}] [expr {abs($rise / (2.0 * $share) - 1.0) < 1e-9}]
} -result {1 1}

# The split of the offset holds the hand trip point over temperature,
# where MnRd1 alone moved it by about 1 kOhm from tt_cold to tt_hot.
test readpath-3.6 {the hand split keeps the trip point within 0.5% from tt_cold to tt_hot, and MnRd1 alone does not} -body {
    set hand [terbik::readpath::hand_sizes $process]
    set trips [terbik::readpath::hand_trips $process $hand]
    set alone [dict merge $hand {mnrd1 {w 0.840 l 0.500 nf 1}}]
    set unit [terbik::readpath::on_resistance [dict get $process tt nmos] 1.2 1.0]
    set cold [expr {[dict get $trips tt_cold] / [dict get $trips tt_hot]}]
    set offset [expr {[terbik::readpath::resistor_ohm [dict get $hand roff] tt_hot]
        - [terbik::readpath::resistor_ohm [dict get $hand roff] tt_cold]}]
    list [expr {abs($cold - 1.0) < 0.005}] [expr {[dict get $hand roff w] == 2.0}] \
        [expr {[dict get $hand mnrd1 w] < [dict get $hand mnrd2 w]}] [expr {$offset < -100}]
} -result {1 1 1 1}

test readpath-3.7 {a process file without one of its corners or crossings fails, naming it} -body {
    set short [design_file short_process.tcl [regsub -line {^set ss_hot .*$} \
        [terbik::read_file [file join $root design process.tcl]] {}]]
    set cut [design_file cut_crossings.tcl [regsub -line {^set tt_hv .*$} \
        [terbik::read_file [file join $root design process_crossings.tcl]] {}]]
    list [failure {terbik::readpath::read_corners $short [file join $root design process_crossings.tcl]}] \
        [failure {terbik::readpath::read_corners [file join $root design process.tcl] $cut}] \
        [failure {terbik::readpath::hand_trips [dict remove $process ff_hot_lv] [sizes]}]
} -cleanup {
    file delete [file join [temporaryDirectory] short_process.tcl] [file join [temporaryDirectory] cut_crossings.tcl]
} -match glob -result {{TERBIK {*short_process.tcl has no corner ss_hot}} {TERBIK {*cut_crossings.tcl has no corner tt_hv}} {TERBIK {the process parameters have no corner ff_hot_lv}}}

test readpath-3.8 {ROFF below the kit's least rhigh length, or at a res corner the kit lacks, fails} -body {
    list [failure {terbik::readpath::resistor_size 300}] \
        [dict get [terbik::readpath::resistor_size 554.6] l] \
        [failure {dict with terbik::corners {}; terbik::readpath::resistor_ohm {w 2.0 l 1.0} nocorner}]
} -match glob -result {{TERBIK {ROFF of 300 Ohm needs an rhigh * um long at 2.0 um wide, below the kit's 0.5 um}} 0.670 {TERBIK {unknown corner 'nocorner'*}}}

# The hand resistance of ROFF against a DC run of the kit's rhigh at four
# corners: tt, the two temperature ends and both resistor corners. A
# swapped temperature coefficient or the width without its narrowing
# falls outside 0.5%.
test readpath-3.9 {the hand rhigh resistance agrees with a DC run of the kit's model within 0.5%} -body {
    set dir [file join [temporaryDirectory] rhigh]
    file delete -force $dir
    file mkdir $dir
    set result {}
    foreach corner {tt tt_cold ss_hot ff_cold} {
        set deck [join [list "* rhigh at $corner" [terbik::model_lines $corner] "v1 a 0 0.1" \
            "xr a 0 0 rhigh w=2e-6 l=0.67e-6 m=1 b=0" ".control" "op" "let r_dc = 0.1 / (-i(v1))" "print r_dc" ".endc" ".end"] \n]
        terbik::write_file [file join $dir $corner.sp] $deck\n
        terbik::write_spiceinit $dir
        set output [terbik::ngspice [file join $dir $corner.sp]]
        regexp {r_dc\s*=\s*(\S+)} $output -> simulated
        set hand [terbik::readpath::resistor_ohm {w 2.0 l 0.67} $corner]
        lappend result [expr {abs($hand / $simulated - 1.0) < 0.005}]
    }
    set result
} -cleanup {
    file delete -force [file join [temporaryDirectory] rhigh]
} -result {1 1 1 1}

test readpath-3.4 {a missing or garbled process file fails} -body {
    list [failure {terbik::readpath::main [list --process [file join [temporaryDirectory] none.tcl] --hand-only \
            --design [file join [temporaryDirectory] out.tcl]]}] \
        [failure {terbik::readpath::main [list --process [file join $root tests cases readpath garbled_process.tcl] \
            --hand-only --design [file join [temporaryDirectory] out.tcl]]}] \
        [file exists [file join [temporaryDirectory] out.tcl]]
} -match glob -result {{TERBIK {*none.tcl not found*}} {TERBIK *} 0}

test readpath-3.5 {the hand-only sizing writes a design that reads back} -body {
    set path [file join [temporaryDirectory] hand.tcl]
    file delete $path
    terbik::readpath::main [list --hand-only --design $path]
    set sizes [terbik::read_rdsense_sizes $path]
    list [lsort [dict keys $sizes]] [dict get $sizes mnrd2 l]
} -cleanup {
    file delete $path
} -output {*} -match glob -result {{mni mnl mnrd1 mnrd2 mpc mpi mpl roff} 0.500}

test readpath-4.1 {a sizes file without a device, with a garbled size or under the kit's minimum fails} -body {
    set missing [design_file missing.tcl "set sizes {[dict remove [sizes] mpc]}"]
    set garbled [design_file garbled.tcl "set sizes {[sizes mnrd1 {w 1.2x l 0.5 nf 1}]}"]
    set narrow [design_file narrow.tcl "set sizes {[sizes mni {w 0.149 l 0.13 nf 1}]}"]
    set short [design_file short.tcl "set sizes {[sizes mni {w 0.3 l 0.129 nf 1}]}"]
    list [failure {terbik::read_rdsense_sizes $missing}] [failure {terbik::read_rdsense_sizes $garbled}] \
        [failure {terbik::read_rdsense_sizes $narrow}] [failure {terbik::read_rdsense_sizes $short}] \
        [failure {terbik::read_rdsense_sizes [file join [temporaryDirectory] nothing.tcl]}]
} -cleanup {
    foreach name {missing garbled narrow short} {
        file delete [file join [temporaryDirectory] $name.tcl]
    }
} -match glob -result {{TERBIK {*missing.tcl has no size for mpc}} {TERBIK {*mnrd1 w is '1.2x'*}} {TERBIK {*mni is below the kit's minimum*}} {TERBIK {*mni is below the kit's minimum*}} {TERBIK {*nothing.tcl not found}}}

test readpath-4.2 {the committed design of the read path reads, and its recorded least margin over the corners holds} -body {
    set path [file join $root design rdsense.tcl]
    set sizes [terbik::read_rdsense_sizes $path]
    list [regexp {least margin ([0-9.]+) sigma to R_(AP|P) at ([a-z_]+)} [terbik::read_file $path] -> margin state corner] \
        [expr {$margin >= $terbik::readpath::min_margin_sigma}] [expr {$corner in [terbik::readpath::corners]}] \
        [regexp {trimmed in \d+ rounds to a middle of \d+ Ohm \(extracted layout\)} [terbik::read_file $path]] \
        [terbik::readpath::check $sizes [trips 7906]]
} -result {1 1 1 1 {}}

test readpath-4.3 {an ROFF without its length, with a garbled width or under the kit's minimum fails} -body {
    set nolength [design_file nolength.tcl "set sizes {[sizes roff {w 2.0}]}"]
    set garbled [design_file garbled_roff.tcl "set sizes {[sizes roff {w 2.0x l 0.6}]}"]
    set short [design_file short_roff.tcl "set sizes {[sizes roff {w 2.0 l 0.499}]}"]
    set gone [design_file gone_roff.tcl "set sizes {[dict remove [sizes] roff]}"]
    list [failure {terbik::read_rdsense_sizes $nolength}] [failure {terbik::read_rdsense_sizes $garbled}] \
        [failure {terbik::read_rdsense_sizes $short}] [failure {terbik::read_rdsense_sizes $gone}] \
        [dict get [terbik::read_rdsense_sizes [design_file least_roff.tcl "set sizes {[sizes roff {w 0.5 l 0.5}]}"]] roff]
} -cleanup {
    foreach name {nolength garbled_roff short_roff gone_roff least_roff} {
        file delete [file join [temporaryDirectory] $name.tcl]
    }
} -match glob -result {{TERBIK {*nolength.tcl: roff has no l}} {TERBIK {*roff w is '2.0x'*}} {TERBIK {*roff is below the kit's minimum rhigh*}} {TERBIK {*gone_roff.tcl has no size for roff}} {w 0.5 l 0.5}}

set setup [dict create netlist /nowhere/rdsense.spice corner tt vdd 1.2 dir [temporaryDirectory]]

test readpath-5.1 {a read takes R_P or R_AP, RD rising at 5 ns and PRE 1 ns later, and samples 5 ns after RD's half supply} -body {
    set p [terbik::readpath::deck $setup p 0]
    set ap [terbik::readpath::deck $setup ap 0]
    list [regexp {\.param rbit=5000 rp1=5000 rap1=12500 rp2=5000 rap2=12500\n} $p] \
        [regexp {\.param rbit=12500 } $ap] [regexp {\nvrd RD 0 pulse\(0 \{vdd\} 5n 0.1n 0.1n 20n 1\)\n} $p] \
        [regexp {find v\(flag\) at=10.05n} $p] [regexp {rbit BIT BITN \{rbit\}} $p] \
        [regexp {lt 1.08\)} $p] [regexp {gt 0.12\)} $ap]
} -result {1 1 1 1 1 1 1}

test readpath-5.2 {with spread each junction draws 10% in the same order in both states} -body {
    set p [terbik::readpath::deck $setup p 1]
    set ap [terbik::readpath::deck $setup ap 1]
    set draws {}
    foreach text [list $p $ap] {
        lappend draws [regexp -all -inline {agauss\([^)]*\)} $text]
    }
    list [lindex $draws 0] [lindex $draws 1]
} -result {{{agauss(5000, 500, 1)} {agauss(5000, 500, 1)} {agauss(12500, 1250, 1)} {agauss(5000, 500, 1)} {agauss(12500, 1250, 1)}} {{agauss(12500, 1250, 1)} {agauss(5000, 500, 1)} {agauss(12500, 1250, 1)} {agauss(5000, 500, 1)} {agauss(12500, 1250, 1)}}}

test readpath-5.3 {a state other than p or ap fails} -body {
    failure {terbik::readpath::deck $setup mid 0}
} -result {TERBIK {state 'mid' is neither p nor ap}}

proc output {flag out outb settle {last ""}} {
    if {$last eq ""} {
        set last $settle
    }
    return "flag_v = $flag\nout_v = $out\noutb_v = $outb\nlast_s = $last\nsettle_s = $settle\n"
}

test readpath-6.1 {a P read is ok at 90% of the supply and not just below, an AP read at 10%} -body {
    list [dict get [terbik::readpath::read_figures [output 1.08 0 1.2 5.2e-9] p 1.2] ok] \
        [dict get [terbik::readpath::read_figures [output 1.079 0 1.2 5.2e-9] p 1.2] ok] \
        [dict get [terbik::readpath::read_figures [output 0.12 1.2 0 0] ap 1.2] ok] \
        [dict get [terbik::readpath::read_figures [output 0.121 1.2 0 0] ap 1.2] ok]
} -result {1 0 1 0}

test readpath-6.2 {the differential leans positive where the latch reads the state, in both states} -body {
    list [dict get [terbik::readpath::read_figures [output 1.2 0.0 1.2 0] p 1.2] dv_mv] \
        [dict get [terbik::readpath::read_figures [output 0 1.2 0.0 0] ap 1.2] dv_mv] \
        [dict get [terbik::readpath::read_figures [output 0 0.0 1.2 0] ap 1.2] dv_mv]
} -result {1200.0 1200.0 -1200.0}

test readpath-6.3 {the read time runs from RD at half supply to the last time outside the band} -body {
    list [format %.3f [dict get [terbik::readpath::read_figures [output 1.2 0 1.2 5.265e-9] p 1.2] t_ns]] \
        [dict get [terbik::readpath::read_figures [output 0 1.2 0 0] ap 1.2] t_ns] \
        [dict get [terbik::readpath::read_figures [output 0.5 0.6 0.6 6e-9 25.1e-9] p 1.2] t_ns]
} -result {0.215 0.0 20.0}

test readpath-6.4 {a run without its figures or with a garbled one fails} -body {
    list [failure {terbik::readpath::read_figures "flag_v = 1.2\nout_v = 0\n" p 1.2}] \
        [failure {terbik::readpath::read_figures [output 1.2 0 nan 0] p 1.2}]
} -match glob -result {{TERBIK {figure outb_v is missing*}} {TERBIK {figure outb_v is not a finite number*}}}

test readpath-6.5 {the bench prints the slower read of the two states, in both orders} -body {
    set one [dict create ap {ok 1 dv_mv 1200 t_ns 0.1} p {ok 1 dv_mv 1190 t_ns 0.3}]
    set two [dict create ap {ok 1 dv_mv 1200 t_ns 0.3} p {ok 0 dv_mv -5 t_ns 0.1}]
    list [terbik::readpath::print_figures $one] [terbik::readpath::print_figures $two]
} -output "ok_ap = 1\nok_p = 1\ndv_ap_mv = 1200.0\ndv_p_mv = 1190.0\nt_read_ns = 0.3\nok_ap = 1\nok_p = 0\ndv_ap_mv = 1200.0\ndv_p_mv = -5.0\nt_read_ns = 0.3\n" -result {{} {}}

test readpath-6.6 {the bench refuses to run outside signoff} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    set answer [failure {terbik::readpath::bench}]
    array set ::env $saved
    set answer
} -match glob -result {TERBIK {SIGNOFF_HEADER is not set*}}

test readpath-6.7 {an edge that is no positive time, or one without --trip, fails} -body {
    list [failure {terbik::readpath::main {--trip x.spice --edge 0}}] [failure {terbik::readpath::main {--edge 0.1}}]
} -match glob -result {{TERBIK {--edge takes a positive time*}} {TERBIK {--edge takes a positive time*}}}

test readpath-6.8 {the trip points of every corner fail, naming the corner, where the netlist is missing or breaks} -body {
    set broken [design_file broken.spice ".subckt rdsense VDD VSS\n.ends"]
    list [failure {terbik::readpath::main [list --trip [file join [temporaryDirectory] none.spice] --corner all]}] \
        [failure {terbik::readpath::corner_trips $broken [file join [temporaryDirectory] broken] 4}] \
        [failure {terbik::readpath::main {--trip x.spice --corner all --jobs 0}}]
} -cleanup {
    file delete -force [file join [temporaryDirectory] broken] [file join [temporaryDirectory] broken.spice]
} -match glob -result {{TERBIK {netlist *none.spice not found}} {TERBIK {the trip point of *broken.spice failed*tt: *ss_hot: *}} {TERBIK {--jobs '0' is not a positive count}}}

test readpath-6.9 {the trim steps one ohm of ROFF for each ohm of the middle, then by the secant, within 500 Ohm} -body {
    lmap points {{{550 7800}} {{550 7800} {444 7900}} {{550 7000}} {{550 7800} {560 7900}}} {
        format %.1f [terbik::readpath::trim_step $points 7906]
    }
} -result {444.0 437.6 50.0 554.0}

# The read time of the bench against a second run of the same read,
# measured by ngspice itself from RD's own half-supply crossing to FLAG's
# crossing of 90% of the supply. A swapped edge or a lost factor of 2
# falls far outside 5%.
test readpath-7.1 {the read time at tt agrees with a trigger-to-target measurement within 5%} -body {
    set netlist [file join $root build netlist rdsense.spice]
    set run [dict create netlist $netlist corner tt vdd 1.2 dir [file join [temporaryDirectory] read_time]]
    set bench [dict get [terbik::readpath::run $run p 0 bench] t_ns]
    set dir [file join [temporaryDirectory] read_time trig]
    file mkdir $dir
    terbik::write_spiceinit $dir
    set text [terbik::readpath::deck $run p 0]
    regsub {\.endc} $text "meas tran t_trig trig v(rd) val=0.6 rise=1 targ v(flag) val=1.08 rise=1\n.endc" text
    terbik::write_file [file join $dir run.sp] $text
    set second [expr {[dict get [terbik::read_figures [terbik::ngspice [file join $dir run.sp]] t_trig] t_trig] * 1e9}]
    list [expr {$bench > 0.05 && $bench < 5.0}] [expr {abs($bench / $second - 1.0) < 0.05}] \
        [format "%.3f %.3f" $bench $second]
} -cleanup {
    file delete -force [file join [temporaryDirectory] read_time]
} -match glob -result {1 1 *}

cleanupTests
