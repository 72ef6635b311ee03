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
        mnrd1 {w 1.290 l 0.500 nf 1}
        mnrd2 {w 1.820 l 0.500 nf 1}
    }]
    foreach {device size} $args {
        dict set sizes $device $size
    }
    return $sizes
}

set process [terbik::model::read_process [file join $root design process.tcl]]
set sigma [terbik::readpath::sigma_log]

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

test readpath-2.1 {a trip point just inside each margin passes} -body {
    set low [expr {5000.0 * exp(3.5 * $sigma) * 1.001}]
    set high [expr {12500.0 * exp(-3.5 * $sigma) * 0.999}]
    list [terbik::readpath::check [sizes] $low] [terbik::readpath::check [sizes] $high]
} -result {{} {}}

test readpath-2.2 {a trip point just past each margin fails, naming the state} -body {
    set low [expr {5000.0 * exp(3.5 * $sigma) * 0.999}]
    set high [expr {12500.0 * exp(-3.5 * $sigma) * 1.001}]
    list [failure {terbik::readpath::check [sizes] $low}] [failure {terbik::readpath::check [sizes] $high}]
} -match glob -result {{TERBIK {*leaves the P state 3.49 sigma*}} {TERBIK {*leaves the AP state 3.49 sigma*}}}

test readpath-2.3 {the stronger read device in the bit branch fails the sizing's check, in both orders} -body {
    set swapped [sizes mnrd1 {w 1.820 l 0.500 nf 1} mnrd2 {w 1.290 l 0.500 nf 1}]
    set equal [sizes mnrd1 {w 1.820 l 0.500 nf 1}]
    list [failure {terbik::readpath::check $swapped 7906}] [failure {terbik::readpath::check $equal 7906}] \
        [terbik::readpath::check [sizes] 7906]
} -match glob -result {{TERBIK {MnRd1 (W/L 3.640) in the bit branch is not weaker than MnRd2 (W/L 2.580)*}} {TERBIK {MnRd1 (W/L 3.640)*not weaker*}} {}}

test readpath-3.1 {the hand on-resistance of a W/L of 1 at tt, from k_lin and V_T0} -body {
    set tt [dict get $process tt]
    format %.1f [terbik::readpath::on_resistance [dict get $tt nmos] 1.2 1.0]
} -result [format %.1f [expr {1e6 / (283.84 * (1.2 - 0.2307))}]]

test readpath-3.2 {the hand sizes put MnRd2 near 1 kOhm and the hand trip within 1% of the target} -body {
    set tt [dict get $process tt]
    set hand [terbik::readpath::hand_sizes $tt]
    set r_on2 [terbik::readpath::on_resistance [dict get $tt nmos] 1.2 [terbik::model::ratio $hand mnrd2]]
    set trip [terbik::readpath::hand_trip $tt $hand]
    list [expr {abs($r_on2 / 1000.0 - 1) < 0.01}] [expr {abs($trip / [terbik::readpath::target_ohm] - 1) < 0.01}]
} -result {1 1}

test readpath-3.3 {swapping the read devices moves the hand trip above the reference} -body {
    set tt [dict get $process tt]
    set hand [terbik::readpath::hand_sizes $tt]
    set swapped [dict merge $hand [dict create mnrd1 [dict get $hand mnrd2] mnrd2 [dict get $hand mnrd1]]]
    expr {[terbik::readpath::hand_trip $tt $swapped] > [terbik::readpath::reference_ohm]}
} -result 1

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
} -output {*} -match glob -result {{mni mnl mnrd1 mnrd2 mpc mpi mpl} 0.500}

proc design_file {name text} {
    set path [file join [temporaryDirectory] $name]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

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

test readpath-4.2 {the committed design of the read path reads and passes its own check at its recorded trip} -body {
    set path [file join $root design rdsense.tcl]
    set sizes [terbik::read_rdsense_sizes $path]
    list [regexp {trimmed in \d+ rounds to a trip point of (\d+) Ohm} [terbik::read_file $path] -> recorded] \
        [terbik::readpath::check $sizes $recorded]
} -result {1 {}}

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
} -match glob -result {1 1 *}

cleanupTests
