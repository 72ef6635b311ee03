package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require terbik
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
source [file join $root tcl terbik threshold.tcl]

proc failure {script} {
    set status [catch {uplevel 1 $script} message options]
    if {!$status} {
        return "no error"
    }
    return [list [dict get $options -errorcode] $message]
}

proc scratch {name} {
    set dir [file join [temporaryDirectory] threshold_$name]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

set netlist [file join $root build netlist bbics.spice]

proc setup {name args} {
    return [dict merge [dict create netlist $::netlist corner tt loads {pw 1 nw 0.2} \
        dir [scratch $name]] $args]
}

test threshold-1.1 {P-well pulses flow from VDD into PW, N-well pulses from NW to VSS} -body {
    set pw [terbik::threshold::deck [setup deck] pw 1e-4]
    set nw [terbik::threshold::deck [setup deck] nw 1e-4]
    list [regexp {\nipulse VDD PW pulse\(0 0.0001 100n 0.1n 0.1n 60n 1\)\n} $pw] \
        [regexp {\nipulse NW VSS pulse\(0 0.0001 } $nw]
} -result {1 1}

test threshold-1.2 {the flag is read 100 ns after the pulse ends, for 60 ns and 600 ns} -body {
    set short [terbik::threshold::deck [setup deck] pw 1e-4]
    set long [terbik::threshold::deck [dict merge [setup deck] {pulse_ns 600}] pw 1e-4]
    list [regexp {at=260.2n} $short] [regexp {at=800.2n} $long]
} -result {1 1}

test threshold-1.3 {the loads the sensor was sized for load the wells} -body {
    set text [terbik::threshold::deck [setup deck loads {pw 1.5 nw 0.3}] pw 1e-4]
    list [regexp {\ncpw PW 0 1.5p\n} $text] [regexp {\ncnw NW 0 0.3p\n} $text]
} -result {1 1}

test threshold-1.4 {a shunt from PW to VSS goes into the deck only when given} -body {
    set with [terbik::threshold::deck [setup deck shunt_ohm 3000] pw 1e-4]
    set without [terbik::threshold::deck [setup deck] pw 1e-4]
    list [regexp {\nrshunt PW VSS 3000\n} $with] [regexp {rshunt} $without]
} -result {1 0}

test threshold-1.5 {a shunt that is no positive resistance fails} -body {
    failure [list terbik::threshold::main [list --netlist $::netlist --well pw --shunt 0]]
} -match glob -result {TERBIK {shunt '0' is not a positive resistance*}}

test threshold-2.1 {a range whose low end already sets the flag fails and names it} -body {
    failure {terbik::threshold::find [setup low low 3e-4 high 5e-3] pw}
} -match glob -result {TERBIK {pw: 300 uA already sets the flag*}}

test threshold-2.2 {a range whose high end does not set the flag fails and names it} -body {
    failure {terbik::threshold::find [setup high low 1e-6 high 5e-6] nw}
} -match glob -result {TERBIK {nw: 5 uA does not set the flag*}}

test threshold-2.3 {a simulation that crashes is a failed run, not an unflagged one} -body {
    set dir [scratch crash]
    set broken [file join $dir broken.spice]
    terbik::write_file $broken ".subckt bbics VDD VSS PW NW RST OUT OUTB\nxm1 OUT PW VSS PW no_such_model w=1u l=1u\n.ends\n"
    failure {terbik::threshold::find [setup crash netlist $broken] pw}
} -match glob -result {TERBIK {ngspice *}}

test threshold-2.4 {an unknown well fails} -body {
    failure {terbik::threshold::find [setup well] xw}
} -match glob -result {TERBIK {well 'xw' is neither pw nor nw}}

test threshold-2.5 {a missing netlist, a bad pulse and an unknown corner fail} -body {
    list [failure {terbik::threshold::main {--netlist /nonexistent/bbics.spice --well pw}}] \
        [failure [list terbik::threshold::main [list --netlist $::netlist --well pw --pulse -5]]] \
        [failure [list terbik::threshold::main [list --netlist $::netlist --well pw --corner nosuch]]]
} -match glob -result {{TERBIK {netlist '/nonexistent/bbics.spice' not found*}} {TERBIK {pulse length '-5'*}} {TERBIK {unknown corner 'nosuch'*}}}

test threshold-2.6 {the thr bench refuses to run outside signoff} -body {
    set saved [array get ::env SIGNOFF_*]
    array unset ::env SIGNOFF_*
    set result [failure {terbik::threshold::main {--bench}}]
    array set ::env $saved
    set result
} -match glob -result {TERBIK {SIGNOFF_HEADER is not set*}}

# A second method for the threshold at tt: the well is ramped slowly by a
# source until OUT flips, and the current the source gives then is what Mn2
# or Mp2 (and the junctions on the well) take at the trip. The loads settle
# within 60 ns here, so the two must agree within the bisection's own spread.
proc ramp_threshold {well} {
    set dir [scratch ramp_$well]
    terbik::write_spiceinit $dir
    if {$well eq "pw"} {
        set sources [list "vnw NW 0 1.2" "vpw PW 0 pwl(0 0 1u 0 21u 0.8)"]
    } else {
        set sources [list "vpw PW 0 0" "vnw NW 0 pwl(0 1.2 1u 1.2 21u 0.4)"]
    }
    set lines [list "* $well trip by a slow ramp" [terbik::model_lines tt] ".param vdd=1.2" \
        ".include $::netlist" \
        "xdut VDD VSS PW NW RST OUT OUTB bbics" \
        "vdd VDD 0 1.2" "vss VSS 0 0" "vrst RST 0 pulse(1.2 0 20n 100p 100p 1 2)" \
        {*}$sources "cout OUT 0 10f" \
        ".control" "tran 5n 21u" \
        "meas tran t_trip when v(out)=0.6 cross=1" \
        "meas tran v_trip find v($well) at=t_trip" \
        "meas tran i_trip find i(v$well) at=t_trip" \
        ".endc" ".end"]
    set deck [file join $dir ramp.sp]
    terbik::write_file $deck [join $lines \n]\n
    set figures [terbik::read_figures [terbik::ngspice $deck] {v_trip i_trip}]
    return [expr {abs([dict get $figures i_trip]) * 1e6}]
}

test threshold-3.1 {the bisected P-well threshold at tt agrees with a slow ramp within 10%} -body {
    set bisected [expr {[terbik::threshold::find [setup bisect] pw] * 1e6}]
    set ramp [ramp_threshold pw]
    set ratio [expr {$bisected / $ramp}]
    list [expr {abs($ratio - 1.0) < 0.10}] [expr {abs(2 * $ratio - 1.0) < 0.10}] \
        [expr {abs($ratio / 2 - 1.0) < 0.10}]
} -result {1 0 0}

test threshold-3.2 {the bisected N-well threshold at tt agrees with a slow ramp within 10%} -body {
    set bisected [expr {[terbik::threshold::find [setup bisect_nw] nw] * 1e6}]
    set ramp [ramp_threshold nw]
    set ratio [expr {$bisected / $ramp}]
    list [expr {abs($ratio - 1.0) < 0.10}] [expr {abs(2 * $ratio - 1.0) < 0.10}] \
        [expr {abs($ratio / 2 - 1.0) < 0.10}]
} -result {1 0 0}

set cases [file join $root tests cases threshold]

# A run on a stub sensor from tests/cases/threshold. The header gives VDD,
# the stub's parameters and the ngspice variables that its control block reads.
proc stub_setup {name stub {parameters {}} {variables {}}} {
    set dir [scratch $name]
    set lines [list ".param vdd=1.2"]
    dict for {key value} $parameters {
        lappend lines ".param $key=$value"
    }
    if {[dict size $variables]} {
        lappend lines .control
        dict for {key value} $variables {
            lappend lines "set $key = $value"
        }
        lappend lines .endc
    }
    set header [file join $dir header.spice]
    terbik::write_file $header [join $lines \n]\n
    return [dict create netlist [file join $::cases $stub] header $header loads {pw 1 nw 0.2} dir $dir]
}

test threshold-4.1 {OUT held at 0.89 V reads as unflagged, at 0.90 V and 0.91 V as flagged} -body {
    set result {}
    foreach level {0.89 0.90 0.91} {
        lappend result [terbik::threshold::flagged [stub_setup level hold_out.spice [list hold_v $level]] pw 1e-5 run]
    }
    set result
} -result {0 1 1}

test threshold-4.2 {a run that prints out_v as nan or inf fails, never reads as unflagged} -body {
    list [failure {terbik::threshold::flagged [stub_setup nan out_nan.spice] pw 1e-5 run}] \
        [failure {terbik::threshold::flagged [stub_setup inf out_inf.spice] pw 1e-5 run}]
} -result {{TERBIK {figure out_v is not a finite number: 'nan'}} {TERBIK {figure out_v is not a finite number: 'inf'}}}

test threshold-4.3 {a run that prints out_v twice fails, whichever of the two is high} -body {
    list [failure {terbik::threshold::flagged [stub_setup twice out_twice.spice {hold_v 1.2} {echo_v 0}] pw 1e-5 run}] \
        [failure {terbik::threshold::flagged [stub_setup twice out_twice.spice {hold_v 0} {echo_v 1.2}] pw 1e-5 run}]
} -match glob -result {{TERBIK {figure out_v is printed twice: '0' and '1.2*'}} {TERBIK {figure out_v is printed twice: '1.2' and '0.0*'}}}

test threshold-5.1 {the error is |hand - bisected| over the bisected threshold} -body {
    list [terbik::threshold::error_pct 50 40] [terbik::threshold::error_pct 30 40] \
        [terbik::threshold::error_pct 40 50] [terbik::threshold::error_pct 40 40]
} -result {25.0 25.0 20.0 0.0}

test threshold-5.2 {an error against a bisected threshold that is no positive number fails} -body {
    set result {}
    foreach simulated {0 -40 nan inf abc {}} {
        lappend result [lindex [failure {terbik::threshold::error_pct 50 $simulated}] 1]
    }
    lappend result [lindex [failure {terbik::threshold::error_pct nan 40}] 1]
} -result {{simulated threshold '0' is not a positive number} {simulated threshold '-40' is not a positive number} {simulated threshold 'nan' is not a positive number} {simulated threshold 'inf' is not a positive number} {simulated threshold 'abc' is not a positive number} {simulated threshold '' is not a positive number} {hand threshold 'nan' is not a positive number}}

# The thr bench under the given signoff variables, with the bisection stubbed
# at 40 uA and the hand model at 50 uA. ::finds counts the bisections.
set finds 0
proc stub_bench {variables} {
    set saved [array get ::env SIGNOFF_*]
    array unset ::env SIGNOFF_*
    set dir [scratch bench]
    array set ::env [dict merge [dict create SIGNOFF_HEADER [file join $dir header.spice] \
        SIGNOFF_NETLIST [file join $dir cells.spice] SIGNOFF_DIR $dir] $variables]
    rename ::terbik::threshold::find ::terbik::threshold::real_find
    rename ::terbik::model::well ::terbik::model::real_well
    proc ::terbik::threshold::find {setup well} {
        incr ::finds
        return 40e-6
    }
    proc ::terbik::model::well {process sizes well {load ""}} {
        return {ith_ua 50.0}
    }
    catch {terbik::threshold::bench [file join $::root design bbics.tcl]} message options
    rename ::terbik::threshold::find {}
    rename ::terbik::threshold::real_find ::terbik::threshold::find
    rename ::terbik::model::well {}
    rename ::terbik::model::real_well ::terbik::model::well
    array unset ::env SIGNOFF_*
    array set ::env $saved
    return -options $options $message
}

test threshold-5.3 {the thr bench prints the error of the hand model at a corner's own supply and temperature} -body {
    set ::finds 0
    stub_bench {SIGNOFF_CORNER tt SIGNOFF_VDD 1.2 SIGNOFF_TEMP 27}
    stub_bench {SIGNOFF_CORNER ss_hot SIGNOFF_VDD 1.080 SIGNOFF_TEMP 125.0}
    set ::finds
} -output [string repeat "ith_pw_ua = 40\nhand_pw_ua = 50\nerr_pw_pct = 25\nith_nw_ua = 40\nhand_nw_ua = 50\nerr_nw_pct = 25\n" 2] -result 4

test threshold-5.4 {the thr bench refuses a run off its corner's supply or temperature before any simulation} -body {
    set ::finds 0
    list [failure {stub_bench {SIGNOFF_CORNER ss_hot SIGNOFF_VDD 1.32 SIGNOFF_TEMP 125}}] \
        [failure {stub_bench {SIGNOFF_CORNER tt SIGNOFF_VDD 1.2 SIGNOFF_TEMP 50.0}}] \
        [failure {stub_bench {SIGNOFF_CORNER tt SIGNOFF_VDD 1.2001 SIGNOFF_TEMP 27}}] $::finds
} -result {{TERBIK {run at vdd 1.32, but the process table holds corner ss_hot at vdd 1.08 only, so the hand model has no figure for this run}} {TERBIK {run at temp 50.0, but the process table holds corner tt at temp 27 only, so the hand model has no figure for this run}} {TERBIK {run at vdd 1.2001, but the process table holds corner tt at vdd 1.2 only, so the hand model has no figure for this run}} 0}

test threshold-5.5 {the thr bench fails on a missing or garbled supply or temperature} -body {
    set ::finds 0
    list [failure {stub_bench {SIGNOFF_CORNER tt SIGNOFF_TEMP 27}}] \
        [failure {stub_bench {SIGNOFF_CORNER tt SIGNOFF_VDD 1.2V SIGNOFF_TEMP 27}}] \
        [failure {stub_bench {SIGNOFF_CORNER tt SIGNOFF_VDD 1.2 SIGNOFF_TEMP nan}}] $::finds
} -result {{TERBIK {SIGNOFF_VDD is not set; the thr bench runs under signoff}} {TERBIK {SIGNOFF_VDD is '1.2V', not a number}} {TERBIK {SIGNOFF_TEMP is 'nan', not a number}} 0}

if {$::tcltest::numTests(Failed) == 0} {
    foreach dir [glob -nocomplain -directory [temporaryDirectory] threshold_*] {
        file delete -force $dir
    }
}

cleanupTests
