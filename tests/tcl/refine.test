package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require terbik
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
source [file join $root tcl terbik size.tcl]
source [file join $root tcl terbik threshold.tcl]
source [file join $root tcl terbik schematic.tcl]

proc failure {script} {
    set status [catch {uplevel 1 $script} message options]
    if {!$status} {
        return "no error"
    }
    return [list [dict get $options -errorcode] $message]
}

proc scratch {name} {
    set dir [file join [temporaryDirectory] refine_$name]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

set process [terbik::model::read_process [file join $root design process.tcl]]
set loads {pw 1 nw 0.2}
set hand [terbik::size::hand_sizes [dict get $process tt] 63.0 $loads]

# first guess with Mn2 and Mp2 off by the given factor in W/L, which moves
# the threshold by about the same factor
proc guess {factor} {
    set sizes $::hand
    foreach device {mn2 mp2} {
        set ratio [expr {[terbik::model::ratio $sizes $device] * $factor}]
        dict set sizes $device [terbik::size::device_size $ratio 1]
    }
    return $sizes
}

proc converge {factor name} {
    lassign [terbik::size::refine [guess $factor] 63.0 $::loads [scratch $name]] sizes reached round
    list [expr {abs([dict get $reached pw] / 63.0 - 1) <= 0.02}] \
        [expr {abs([dict get $reached nw] / 63.0 - 1) <= 0.02}] [expr {$round <= 6}]
}

test refine-1.1 {a first guess 30% above the target converges within 2%} -body {
    converge 1.3 high
} -output "*round*" -match glob -result {1 1 1}

test refine-1.2 {a first guess 30% below the target converges within 2%} -body {
    converge 0.7 low
} -output "*round*" -match glob -result {1 1 1}

test refine-1.3 {a refinement that runs out of rounds fails and leaves bbics.tcl untouched} -body {
    set dir [scratch rounds]
    file copy [file join $root design process.tcl] $dir
    terbik::write_file [file join $dir bbics.tcl] "set sizes {}\n"
    set saved $terbik::size::rounds
    set terbik::size::rounds 1
    set result [failure {terbik::size::main [list --design $dir --work [file join $dir work] \
        --target 63 --pw-load 1 --nw-load 0.2]}]
    set terbik::size::rounds $saved
    list $result [terbik::read_file [file join $dir bbics.tcl]]
} -output "*round 1*" -match glob -result [list {TERBIK {refinement missed 63.0 uA within 2% after 1 rounds*design left untouched}} "set sizes {}\n"]

if {$::tcltest::numTests(Failed) == 0} {
    foreach dir [glob -nocomplain -directory [temporaryDirectory] refine_*] {
        file delete -force $dir
    }
}

cleanupTests
