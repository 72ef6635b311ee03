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

# A second method for the P-well threshold at tt: PW is ramped slowly by a
# source until OUT flips, and the current the source gives then is what Mn2
# (and the junctions on PW) take at the trip. The 1 pF load settles within
# 60 ns here, so the two must agree within the bisection's own spread.
proc ramp_threshold {} {
    set dir [scratch ramp]
    terbik::write_spiceinit $dir
    set lines [list "* P-well trip by a slow ramp" [terbik::model_lines tt] ".param vdd=1.2" \
        ".include $::netlist" \
        "xdut VDD VSS PW NW RST OUT OUTB bbics" \
        "vdd VDD 0 1.2" "vss VSS 0 0" "vrst RST 0 pulse(1.2 0 20n 100p 100p 1 2)" \
        "vnw NW 0 1.2" "vpw PW 0 pwl(0 0 1u 0 21u 0.8)" "cout OUT 0 10f" \
        ".control" "tran 5n 21u" \
        "meas tran t_trip when v(out)=0.6 cross=1" \
        "meas tran v_trip find v(pw) at=t_trip" \
        "meas tran i_trip find i(vpw) at=t_trip" \
        ".endc" ".end"]
    set deck [file join $dir ramp.sp]
    terbik::write_file $deck [join $lines \n]\n
    set figures [terbik::read_figures [terbik::ngspice $deck] {v_trip i_trip}]
    return [expr {abs([dict get $figures i_trip]) * 1e6}]
}

test threshold-3.1 {the bisected P-well threshold at tt agrees with a slow ramp within 10%} -body {
    set bisected [expr {[terbik::threshold::find [setup bisect] pw] * 1e6}]
    set ramp [ramp_threshold]
    set ratio [expr {$bisected / $ramp}]
    list [expr {abs($ratio - 1.0) < 0.10}] [expr {abs(2 * $ratio - 1.0) < 0.10}] \
        [expr {abs($ratio / 2 - 1.0) < 0.10}]
} -result {1 0 0}

if {$::tcltest::numTests(Failed) == 0} {
    foreach dir [glob -nocomplain -directory [temporaryDirectory] threshold_*] {
        file delete -force $dir
    }
}

cleanupTests
