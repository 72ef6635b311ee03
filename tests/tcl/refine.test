package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require terbik
# this file's own scratch folder, as the files run side by side
configure -tmpdir [file join $root build tests [file rootname [file tail [info script]]]]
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

proc within {ith} {
    expr {abs($ith / 63.0 - 1) <= 0.02}
}

proc converge {factor name} {
    lassign [terbik::size::refine [guess $factor] 63.0 $::loads [scratch $name]] sizes reached round
    list [within [dict get $reached pw]] [within [dict get $reached nw]] [expr {$round <= 6}]
}

# thresholds of the sizes that refine returns, bisected afresh on a
# netlist that the schematic writer builds from them in a scratch folder
proc rebisect {sizes name} {
    set dir [scratch $name]
    set design [file join $dir bbics.tcl]
    terbik::write_file $design [terbik::size::design_text $sizes 63.0 $::loads]
    terbik::schematic::main [list --design $design --sheets [file join $dir xschem] \
        --netlists [file join $dir netlist] --benches [file join $dir benches]]
    set figures {}
    foreach well {pw nw} {
        set setup [dict create netlist [file join $dir netlist bbics.spice] corner tt loads $::loads \
            dir [file join $dir $well]]
        dict set figures $well [expr {[terbik::threshold::find $setup $well] * 1e6}]
    }
    return $figures
}

test refine-1.1 {a first guess 30% above the target converges within 2%, and its sizes bisect afresh within 2%} -body {
    lassign [terbik::size::refine [guess 1.3] 63.0 $::loads [scratch high]] sizes reached round
    set fresh [rebisect $sizes high_fresh]
    list [within [dict get $reached pw]] [within [dict get $reached nw]] [expr {$round <= 6}] \
        [within [dict get $fresh pw]] [within [dict get $fresh nw]]
} -output "*round*" -match glob -result {1 1 1 1 1}

test refine-1.2 {a first guess 30% below the target converges within 2%} -body {
    converge 0.7 low
} -output "*round*" -match glob -result {1 1 1}

# Runs the script with the netlist writer and the bisection of the refine
# loop replaced. The writer does nothing, and the bisection runs the given
# body with the arguments setup and well and returns its figure in uA.
proc stub {body script} {
    rename ::terbik::schematic::main ::real_schematic
    rename ::terbik::threshold::find ::real_find
    proc ::terbik::schematic::main {arguments} {}
    set ::threshold [list {setup well} $body]
    proc ::terbik::threshold::find {setup well} {
        expr {[apply $::threshold $setup $well] * 1e-6}
    }
    try {
        uplevel 1 $script
    } finally {
        rename ::terbik::schematic::main {}
        rename ::terbik::threshold::find {}
        rename ::real_schematic ::terbik::schematic::main
        rename ::real_find ::terbik::threshold::find
    }
}

# each bisection of a well takes the next figure of its list in ::figures
proc stubbed {figures script} {
    set ::figures $figures
    uplevel 1 [list stub {
        set rest [lassign [dict get $::figures $well] ith]
        if {$ith eq ""} {
            error "no figure left for $well"
        }
        dict set ::figures $well $rest
        return $ith
    } $script]
}

# A threshold with a charge floor at 90% of the target, above which it
# grows linearly with W/L of the sense device, reaching the target at
# twice the hand size. The sizes are read from the round's design file.
proc floored {script} {
    uplevel 1 [list stub {
        set sizes [dict get [terbik::read_design [file join [file dirname [dict get $setup dir]] bbics.tcl]] sizes]
        set device [dict get {pw mn2 nw mp2} $well]
        set share [expr {[terbik::model::ratio $sizes $device] / (2.0 * [terbik::model::ratio $::hand $device])}]
        return [expr {63.0 * (0.9 + 0.1 * $share)}]
    } $script]
}

test refine-1.3 {a refinement that stays 30% off for 6 rounds fails and leaves bbics.tcl untouched} -body {
    set dir [scratch rounds]
    file copy [file join $root design process.tcl] [file join $root design boxes.tcl] $dir
    terbik::write_file [file join $dir bbics.tcl] "set sizes {}\n"
    set result [stubbed {pw {82 82 82 82 82 82} nw {82 82 82 82 82 82}} {
        failure {terbik::size::main [list --design $dir --work [file join $dir work] \
            --target 63 --pw-load 1 --nw-load 0.2]}
    }]
    list $result [terbik::read_file [file join $dir bbics.tcl]] $::figures
} -output "*round 6: pw threshold 82.00 uA*" -match glob -result [list {TERBIK {refinement missed 63.0 uA within 2% after 6 rounds (pw 82.0 uA, nw 82.0 uA); design left untouched}} "set sizes {}\n" {pw {} nw {}}]

# five rounds far off, then the given figure for the P-well
proc last_round {pw} {
    list pw [list 80 75 70 67 65 $pw] nw {63.0}
}

test refine-2.1 {a last round 2.1% above the target fails} -body {
    stubbed [last_round 64.323] {failure {terbik::size::refine $hand 63.0 $loads [scratch above_fail]}}
} -match glob -output "*round 6: pw threshold 64.32 uA*" -result {TERBIK {refinement missed 63.0 uA within 2% after 6 rounds (pw 64.3 uA, nw 63.0 uA); design left untouched}}

test refine-2.2 {a last round 2.1% below the target fails} -body {
    stubbed [last_round 61.677] {failure {terbik::size::refine $hand 63.0 $loads [scratch below_fail]}}
} -match glob -output "*round 6: pw threshold 61.68 uA*" -result {TERBIK {refinement missed 63.0 uA within 2% after 6 rounds (pw 61.7 uA, nw 63.0 uA); design left untouched}}

test refine-2.3 {a last round 1.9% above the target passes in round 6} -body {
    stubbed [last_round 64.197] {
        lassign [terbik::size::refine $hand 63.0 $loads [scratch above_pass]] sizes reached round
    }
    list $round [dict map {well ith} $reached {format %.3f $ith}] $::figures
} -match glob -output "*round 6: pw threshold 64.20 uA*" -result {6 {pw 64.197 nw 63.000} {pw {} nw {}}}

test refine-2.4 {a last round 1.9% below the target passes in round 6} -body {
    stubbed [last_round 61.803] {
        lassign [terbik::size::refine $hand 63.0 $loads [scratch below_pass]] sizes reached round
    }
    list $round [dict map {well ith} $reached {format %.3f $ith}] $::figures
} -match glob -output "*round 6: pw threshold 61.80 uA*" -result {6 {pw 61.803 nw 63.000} {pw {} nw {}}}

test refine-2.5 {an N-well 2.1% off in the last round fails while the P-well is on target} -body {
    stubbed {pw {63.0} nw {80 75 70 67 65 64.323}} {
        failure {terbik::size::refine $hand 63.0 $loads [scratch nwell_fail]}
    }
} -match glob -output "*round 6: nw threshold 64.32 uA*" -result {TERBIK {refinement missed 63.0 uA within 2% after 6 rounds (pw 63.0 uA, nw 64.3 uA); design left untouched}}

test refine-2.6 {with a charge floor at 90% of the target and a first guess at half the W/L, refine reaches 2% within 6 rounds} -body {
    floored {
        lassign [terbik::size::refine $hand 63.0 $loads [scratch floor]] sizes reached round
    }
    list [within [dict get $reached pw]] [within [dict get $reached nw]] [expr {$round <= 6}]
} -output "*round*" -match glob -result {1 1 1}

# plain scaling by target over threshold on the same floor, for comparison
test refine-2.7 {on that floor, scaling W/L by target over threshold is still more than 2% off after 6 rounds} -body {
    set ratio [terbik::model::ratio $hand mn2]
    for {set round 1} {$round <= 6} {incr round} {
        set ith [expr {63.0 * (0.9 + 0.1 * $ratio / (2.0 * [terbik::model::ratio $hand mn2]))}]
        set ratio [expr {$ratio * 63.0 / $ith}]
    }
    expr {$ith / 63.0 < 0.98}
} -result 1

test refine-3.1 {the first step takes the slope as one} -body {
    format %.4f [terbik::size::secant_step {{0.0 0.1}}]
} -result -0.1000

test refine-3.2 {a later step takes the slope of the last two points} -body {
    format %.4f [terbik::size::secant_step {{9.0 9.0} {0.0 -0.2} {1.0 0.3}}]
} -result 0.4000

test refine-3.3 {a slope that is not positive, or two points of one size, fall back to one} -body {
    list [format %.4f [terbik::size::secant_step {{0.0 -0.2} {1.0 -0.3}}]] \
        [format %.4f [terbik::size::secant_step {{1.0 -0.2} {1.0 0.1}}]]
} -result {1.3000 0.9000}

test refine-3.4 {a step is kept within a factor of four in W/L, each way} -body {
    list [format %.4f [expr {exp([terbik::size::secant_step {{0.0 -0.1} {0.01 -0.0995}}])}]] \
        [format %.4f [expr {exp([terbik::size::secant_step {{0.0 3.0}}])}]]
} -result {4.0402 0.2500}

# Finding T3 of the review: 8.5 pF on PW. At 63 uA such a region is
# refused, so the target is 100 uA, with the floor near 60% of it at tt.
# terbik size refuses it as well, because 1 mA from VDD takes too long to
# bring PW to its trip (refine-4.2), so the refinement runs alone here.
test refine-4.1 {a region of 8.5 pF on PW is sized on the schematic within 2% in at most 6 rounds} -body {
    set dir [scratch region85]
    set process [terbik::model::read_process [file join $root design process.tcl]]
    set boxes [terbik::cell_boxes [terbik::read_boxes [file join $root design boxes.tcl]] bbics]
    set loads {pw 8.5 nw 0.2}
    set sizes [terbik::size::hand_sizes [dict get $process tt] 100.0 $loads $boxes]
    lassign [terbik::size::refine $sizes 100.0 $loads $dir $boxes] sizes reached round
    list [expr {$round <= 6}] [expr {abs([dict get $reached pw] / 100.0 - 1) <= 0.02}] \
        [expr {abs([dict get $reached nw] / 100.0 - 1) <= 0.02}]
} -output "*round 1: pw threshold*" -match glob -result {1 1 1}

test refine-4.2 {terbik size refuses 8.5 pF on PW, which 1 mA from VDD takes over 2.8 ns to bring to its trip} -body {
    set dir [scratch region85_refused]
    file copy [file join $root design process.tcl] [file join $root design boxes.tcl] $dir
    terbik::write_file [file join $dir bbics.tcl] "set sizes {}\n"
    list [failure {terbik::size::main [list --design $dir --work [file join $dir work] --target 100 --pw-load 8.5]}] \
        [terbik::read_file [file join $dir bbics.tcl]]
} -match glob -result [list {TERBIK {the region is refused: with Mn1 and Mp0 at 0.11 V of overdrive, 1 mA from VDD into PW needs * ns at *_cold*}} "set sizes {}\n"]

if {$::tcltest::numTests(Failed) == 0} {
    foreach dir [glob -nocomplain -directory [temporaryDirectory] refine_*] {
        file delete -force $dir
    }
}

cleanupTests
