package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require terbik
# this file's own scratch folder, as the files run side by side
configure -tmpdir [file join $root build tests [file rootname [file tail [info script]]]]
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
    proc ::terbik::model::well {process sizes well {load ""} {boxes {}}} {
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

test threshold-6.1 {a hit on OUT flows from OUT into PW, a hit on OUTB from NW into OUTB, each after 1 mA out of NW sets the flag} -body {
    set out [terbik::threshold::hit_deck [setup hit] out 1e-4]
    set outb [terbik::threshold::hit_deck [setup hit] outb 1e-4]
    list [regexp {\niout OUT PW pulse\(0 0.0001 50n 0.1n 0.1n 60n 1\)\n} $out] [regexp {ioutb} $out] \
        [regexp {\nioutb NW OUTB pulse\(0 0.0001 50n 0.1n 0.1n 60n 1\)\n} $outb] [regexp {\niout } $outb] \
        [regexp {\niset NW VSS pulse\(0 0.001 25n 0.1n 0.1n 10n 1\)\n} $out] \
        [regexp {\niset NW VSS pulse\(0 0.001 25n 0.1n 0.1n 10n 1\)\n} $outb]
} -result {1 0 1 0 1 1}

test threshold-6.2 {a hit run reads OUT at 49 ns before the hit and at 210.2 ns after it} -body {
    set text [terbik::threshold::hit_deck [setup hit] out 1e-4]
    list [regexp {\nmeas tran out_set_v find v\(out\) at=49n\n} $text] \
        [regexp {\nmeas tran out_v find v\(out\) at=210.2n\n} $text] [regexp {\ntran 0.1n 211.2n\n} $text]
} -result {1 1 1}

test threshold-6.3 {a hit run places one isolbox for each box, and none without boxes} -body {
    set with [terbik::threshold::hit_deck [setup hit boxes {{l 26.85 w 18.52} {l 5 w 4}}] outb 1e-4]
    set without [terbik::threshold::hit_deck [setup hit] outb 1e-4]
    list [regexp {\nxbox1 PW NW 0 isolbox l=26.85u w=18.52u\nxbox2 PW NW 0 isolbox l=5u w=4u\n} $with] \
        [regexp {isolbox} $without]
} -result {1 0}

test threshold-6.4 {an unknown drain, a missing netlist and a well option beside --hit fail} -body {
    list [failure {terbik::threshold::hit_deck [setup hit] pw 1e-4}] \
        [failure {terbik::threshold::hit_sweep [setup hit] OUT}] \
        [failure [list terbik::threshold::main [list --hit in --netlist $::netlist]]] \
        [failure {terbik::threshold::main {--hit out --netlist /nonexistent/bbics.spice}}] \
        [failure [list terbik::threshold::main [list --hit out --well pw --netlist $::netlist]]]
} -match glob -result {{TERBIK {drain 'pw' is neither out nor outb}} {TERBIK {drain 'OUT' is neither out nor outb}} {TERBIK {drain 'in' is neither out nor outb}} {TERBIK {netlist '/nonexistent/bbics.spice' not found*}} {TERBIK {--well applies to the well runs, not to --hit}}}

test threshold-7.1 {OUT at 0.89 V after the hit reads as cleared, at 0.90 V and 0.91 V as held} -body {
    list [terbik::threshold::hit_cleared 1.2 0.89 1e-4] [terbik::threshold::hit_cleared 1.2 0.90 1e-4] \
        [terbik::threshold::hit_cleared 1.2 0.91 1e-4]
} -result {1 0 0}

test threshold-7.2 {a flag that was not set before the hit is an error, never a clear} -body {
    list [failure {terbik::threshold::hit_cleared 0.89 0.0 1e-4}] \
        [terbik::threshold::hit_cleared 0.90 0.0 1e-4] [terbik::threshold::hit_cleared 0.91 0.0 1e-4]
} -result {{TERBIK {OUT is 0.89 V at 49 ns, below the 0.9 V flag level, so the flag was not set before the 100 uA hit}} 1 1}

test threshold-7.3 {OUT that is no voltage before or after the hit fails} -body {
    list [lindex [failure {terbik::threshold::hit_cleared nan 1.2 1e-4}] 1] \
        [lindex [failure {terbik::threshold::hit_cleared 1.2 {} 1e-4}] 1] \
        [lindex [failure {terbik::threshold::hit_cleared 1.2 0.5V 1e-4}] 1]
} -result {{OUT before the hit is 'nan', not a voltage} {OUT after the hit is '', not a voltage} {OUT after the hit is '0.5V', not a voltage}}

test threshold-7.4 {the least clearing amplitude is the same whatever the order of the runs} -body {
    list [terbik::threshold::least_clearing {5e-5 0 1e-4 1 2e-4 1}] \
        [terbik::threshold::least_clearing {2e-4 1 1e-4 1 5e-5 0}] \
        [terbik::threshold::least_clearing {1e-5 1 2e-5 1}] \
        [terbik::threshold::least_clearing {2e-5 1 1e-5 1}]
} -result {{least 1e-4 cleared {1e-4 2e-4}} {least 1e-4 cleared {1e-4 2e-4}} {least 1e-5 cleared {1e-5 2e-5}} {least 1e-5 cleared {1e-5 2e-5}}}

test threshold-7.5 {a clearing that stops and starts again keeps its least and lists every clearing amplitude} -body {
    list [terbik::threshold::least_clearing {1e-4 1 2e-4 0 5e-4 1 1e-3 0}] \
        [terbik::threshold::least_clearing {1e-3 0 5e-4 1 2e-4 0 1e-4 0}] \
        [terbik::threshold::least_clearing {1e-4 0 2e-4 0}]
} -result {{least 1e-4 cleared {1e-4 5e-4}} {least 5e-4 cleared 5e-4} {least none cleared {}}}

test threshold-7.6 {missing or garbled hit results fail} -body {
    set result {}
    foreach results {{} 1e-4 {1e-4 1 1e-4 0} {1e-4 2} {1e-4 yes} {-1e-4 1} {0 1} {abc 1} {nan 1}} {
        lappend result [lindex [failure {terbik::threshold::least_clearing $results}] 1]
    }
    set result
} -result {{hit results '' are not a list of amplitudes and outcomes} {hit results '1e-4' are not a list of amplitudes and outcomes} {hit results '1e-4 1 1e-4 0' are not a list of amplitudes and outcomes} {hit outcome '2' at 1e-4 A is neither 1 (cleared) nor 0 (held)} {hit outcome 'yes' at 1e-4 A is neither 1 (cleared) nor 0 (held)} {hit amplitude '-1e-4' is not a positive current} {hit amplitude '0' is not a positive current} {hit amplitude 'abc' is not a positive current} {hit amplitude 'nan' is not a positive current}}

# The sweep with each run stubbed: ::hit_outcomes gives the outcome of each
# amplitude, and an amplitude it does not hold fails as an unset flag.
proc stub_sweep {outcomes script} {
    set ::hit_outcomes $outcomes
    rename ::terbik::threshold::hit_run ::terbik::threshold::real_hit_run
    proc ::terbik::threshold::hit_run {setup drain amplitude name} {
        if {![dict exists $::hit_outcomes $amplitude]} {
            terbik::fail "flag not set before the $name hit"
        }
        set cleared [dict get $::hit_outcomes $amplitude]
        return [dict create out_set_v 1.2 out_v [expr {$cleared ? 0.0 : 1.2}] cleared $cleared]
    }
    catch {uplevel 1 $script} message options
    rename ::terbik::threshold::hit_run {}
    rename ::terbik::threshold::real_hit_run ::terbik::threshold::hit_run
    return -options $options $message
}

test threshold-7.7 {the sweep runs every amplitude and reports the least and every clearing one} -body {
    set sweep [stub_sweep {1e-5 0 2e-5 1 5e-5 0 1e-4 1} {
        terbik::threshold::hit_sweep [setup sweep amplitudes {1e-5 2e-5 5e-5 1e-4}] out
    }]
    list [dict get $sweep least] [dict get $sweep cleared] [dict keys [dict get $sweep runs]]
} -result {2e-5 {2e-5 1e-4} {1e-5 2e-5 5e-5 1e-4}}

test threshold-7.8 {a sweep with a failed run fails and names it, though other runs cleared} -body {
    failure {stub_sweep {1e-5 0 5e-5 1} {
        terbik::threshold::hit_sweep [setup sweep amplitudes {1e-5 2e-5 5e-5}] outb
    }}
} -result {TERBIK {hit outb: 1 of 3 runs failed
20 uA: flag not set before the outb_20ua hit}}

test threshold-7.9 {terbik threshold --hit prints the least clearing current and every clearing one} -body {
    stub_sweep {1e-6 0 2e-6 0 5e-6 0 1e-5 0 2e-5 0 5e-5 0 1e-4 1 2e-4 0 5e-4 1 1e-3 1 2e-3 1 5e-3 0} {
        terbik::threshold::main [list --hit outb --netlist $::netlist --dir [scratch main]]
    }
} -match regexp -output {\nclear_outb_ua = 100\ncleared_outb_ua = 100 500 1000 2000\n$}

# a stub sensor whose OUT steps from set_v to hit_v at 100 ns
proc step_setup {name set_v hit_v} {
    set stub [file join [scratch ${name}_stub] step.spice]
    terbik::write_file $stub [join [list ".subckt bbics VDD VSS PW NW RST OUT OUTB" \
        "vstep OUT VSS pwl(0 {set_v} 100n {set_v} 100.1n {hit_v})" \
        "rpw PW VSS 1k" "rnw NW VDD 1k" "routb OUTB VSS 1meg" ".ends"] \n]\n
    return [stub_setup $name $stub [list set_v $set_v hit_v $hit_v]]
}

# The netlist form of the faults sense_short_lvs and sense_short_detect,
# whose strap signoff cannot extract: 1 mOhm from PW to VSS keeps PW at
# 5 uV at 5 mA, so the flag is never set, while the N-well still trips.
test threshold-9.1 {a P-well shorted to VSS sets no flag up to 5 mA, and the N-well side still detects} -body {
    set shorted [setup short shunt_ohm 0.001]
    list [terbik::threshold::flagged $shorted pw 5e-3 pw_high] \
        [terbik::threshold::flagged $shorted nw 5e-3 nw_high]
} -result {0 1}

test threshold-8.1 {a simulated hit that takes OUT from 0.91 V to 0.89 V clears the flag} -body {
    dict get [terbik::threshold::hit_run [step_setup step 0.91 0.89] out 1e-4 run] cleared
} -result 1

test threshold-8.2 {a simulated run whose OUT was 0.89 V before the hit fails, though OUT is low after it} -body {
    failure {terbik::threshold::hit_run [step_setup step 0.89 0.0] outb 1e-4 run}
} -result {TERBIK {OUT is 0.89 V at 49 ns, below the 0.9 V flag level, so the flag was not set before the 100 uA hit}}

if {$::tcltest::numTests(Failed) == 0} {
    foreach dir [glob -nocomplain -directory [temporaryDirectory] threshold_*] {
        file delete -force $dir
    }
}

cleanupTests
