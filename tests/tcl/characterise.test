package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require terbik
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
source [file join $root tcl terbik characterise.tcl]
source [file join $root tcl terbik model.tcl]

proc failure {script} {
    set status [catch {uplevel 1 $script} message options]
    if {!$status} {
        return "no error"
    }
    return [list [dict get $options -errorcode] $message]
}

proc scratch {name} {
    set dir [file join [temporaryDirectory] characterise_$name]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

# schematic netlist and the design it was written from
set netlist [file join $root build netlist bbics.spice]
set design [file join $root design bbics.tcl]

# a full set of results with the given thresholds at tt
proc results {pw nw {shunts {}}} {
    set results {}
    foreach corner [dict keys $terbik::corners] {
        foreach well {pw nw} {
            dict set results $corner/$well/60/open 50.0
            dict set results $corner/$well/600/open 50.0
        }
        foreach shunt $terbik::characterise::shunts {
            dict set results $corner/pw/60/$shunt 100.0
        }
    }
    dict set results tt/pw/60/open $pw
    dict set results tt/nw/60/open $nw
    dict for {shunt value} $shunts {
        dict set results tt/pw/60/$shunt $value
    }
    return $results
}

proc row {text corner} {
    set lines [split $text \n]
    set index [lsearch -exact $lines "   * - $corner"]
    return [lmap line [lrange $lines $index+1 $index+4] {string trim [string range $line 6 end]}]
}

test characterise-1.1 {margins take the lower threshold to 20 uA and the higher to 200 uA, in both orders} -body {
    list [row [terbik::characterise::tables [results 40.0 80.0]] tt] \
        [row [terbik::characterise::tables [results 80.0 40.0]] tt]
} -result {{40.0 80.0 {2.00 x} {2.50 x}} {80.0 40.0 {2.00 x} {2.50 x}}}

test characterise-1.2 {the smallest resistor is the last of the sweep that keeps 200 uA} -body {
    set kept [results 50 50 {1000 450 2000 250 3000 199 5000 150}]
    set edge [results 50 50 {1000 450 2000 201 3000 200 5000 150}]
    list [terbik::characterise::smallest_shunt $kept tt] [terbik::characterise::smallest_shunt $edge tt]
} -result {3000 3000}

test characterise-1.3 {no resistor in the sweep keeps 200 uA} -body {
    set none [results 50 50 {1000 450 2000 400 3000 300 5000 250 10000 240 20000 230 50000 220}]
    terbik::characterise::smallest_shunt $none tt
} -result {}

test characterise-1.4 {a missing result fails the table} -body {
    set partial [results 50 50]
    dict unset partial ff_hot/nw/60/open
    failure {terbik::characterise::tables $partial}
} -result {TERBIK {no result for ff_hot/nw/60/open}}

test characterise-2.1 {a bisection that fails stops the characterisation and names the run} -body {
    set dir [scratch failing]
    set tasks {{tt/pw/60/open tt pw 60 open} {tt/nw/60/open tt nw 60 open}}
    failure {terbik::characterise::run $tasks [file join $dir none.spice] $dir 2}
} -match glob -result {TERBIK {characterisation failed*tt/*/60/open: *not found*}}

test characterise-2.4 {a task's own design file goes to its run in place of the common one} -body {
    set dir [scratch own_design]
    set tasks [list {common tt pw 60 open} [list own tt pw 60 open [file join $dir own.tcl]]]
    lassign [failure {terbik::characterise::run $tasks $netlist $dir 2 [file join $dir common.tcl]}] code message
    list $code [regexp {\ncommon: [^\n]*/common\.tcl not found} $message] \
        [regexp {\nown: [^\n]*/own\.tcl not found} $message]
} -result {TERBIK 1 1}

test characterise-2.2 {a bad job count and a missing netlist fail} -body {
    list [failure {terbik::characterise::main {--jobs 0}}] \
        [failure {terbik::characterise::main {--netlist /nonexistent/bbics.spice}}]
} -match glob -result {{TERBIK {--jobs '0' is not a positive count}} {TERBIK {netlist /nonexistent/bbics.spice not found}}}

test characterise-2.3 {without gnuplot the plot fails} -body {
    set dir [scratch plot]
    set saved $env(PATH)
    set env(PATH) $dir
    array unset ::auto_execs
    set result [failure {terbik::characterise::plot [results 50 50] $dir [file join $dir out.png]}]
    set env(PATH) $saved
    array unset ::auto_execs
    set result
} -match glob -result {TERBIK {gnuplot not found*}}

# runs of one column at tt, taken from the task list of `terbik characterise`
proc column {keys name} {
    set chosen {}
    foreach key $keys {
        set task [lsearch -inline -exact -index 0 [terbik::characterise::tasks] $key]
        if {$task eq ""} {
            error "no task $key"
        }
        lappend chosen $task
    }
    return [terbik::characterise::run $chosen $::netlist [scratch $name] 2 $::design]
}

# ratio within the tolerance, and the same with the ratio doubled and halved
proc bounds {ratio tolerance} {
    lmap factor {1 2 0.5} {expr {abs($factor * $ratio - 1.0) < $tolerance}}
}

# P-well trip by a slow ramp of PW, with the current the source gives at
# the trip (the DC limit of a long pulse)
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

test characterise-3.1 {3 kOhm from PW to VSS adds V_trip / 3 kOhm at tt, with V_trip of the hand model, within 5%} -body {
    set results [column {tt/pw/60/3000 tt/pw/60/open} shunt]
    set sizes [dict get [terbik::read_design $design] sizes]
    set process [terbik::model::read_process [file join $root design process.tcl]]
    set vtrip [dict get [terbik::model::trip [dict get $process tt] $sizes pw] vtrip]
    set added [expr {[dict get $results tt/pw/60/3000] - [dict get $results tt/pw/60/open]}]
    bounds [expr {$added / ($vtrip / 3000 * 1e6)}] 0.05
} -result {1 0 0}

test characterise-3.2 {the 600 ns P-well threshold at tt agrees with a slow ramp within 5%} -body {
    set results [column {tt/pw/600/open} long]
    bounds [expr {[dict get $results tt/pw/600/open] / [ramp_threshold]}] 0.05
} -result {1 0 0}

if {$::tcltest::numTests(Failed) == 0} {
    foreach dir [glob -nocomplain -directory [temporaryDirectory] characterise_*] {
        file delete -force $dir
    }
}

cleanupTests
