package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require terbik
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
source [file join $root tcl terbik characterise.tcl]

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

if {$::tcltest::numTests(Failed) == 0} {
    foreach dir [glob -nocomplain -directory [temporaryDirectory] characterise_*] {
        file delete -force $dir
    }
}

cleanupTests
