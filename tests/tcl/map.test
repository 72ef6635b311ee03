package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require terbik
configure -tmpdir [file join $root build tests [file rootname [file tail [info script]]]]
source [file join $root tcl terbik map.tcl]

proc failure {script} {
    set status [catch {uplevel 1 $script} message options]
    if {!$status} {
        return "no error"
    }
    return [list [dict get $options -errorcode] $message]
}

proc with_coefficients {table script} {
    set saved $::terbik::map::coefficients
    set ::terbik::map::coefficients $table
    set status [catch {uplevel 1 $script} message options]
    set ::terbik::map::coefficients $saved
    return -options $options $message
}

proc near {a b {tolerance 1e-9}} {
    expr {abs($a - $b) <= $tolerance}
}

test map-1.1 {alpha at the spot is 0.2566, as published} -body {
    format %.4f [terbik::map::alpha 0]
} -result 0.2566

test map-1.2 {alpha at the map's reach is given, just past it fails} -body {
    list [expr {[terbik::map::alpha 150.0] > 0}] [failure {terbik::map::alpha 150.001}]
} -result {1 {TERBIK {distance 150.001 um lies past the 150.0 um that the map reaches}}}

test map-1.3 {a negative or non-numeric distance fails} -body {
    list [failure {terbik::map::alpha -0.001}] [failure {terbik::map::alpha 3um}] [failure {terbik::map::alpha nan}]
} -match glob -result {{TERBIK {distance '-0.001' is not*}} {TERBIK {distance '3um' is not*}} {TERBIK {distance 'nan' is not*}}}

test map-1.4 {a coefficient table with a term missing fails} -body {
    with_coefficients {{0.5527 -2.16 4.396} {-0.4933 -2.448 4.297} {0.07375 -1.335 54.43}} {
        failure {terbik::map::alpha 1}
    }
} -match glob -result {TERBIK {the coefficient table holds no four terms*}}

test map-1.5 {a garbled coefficient or a zero width fails} -body {
    list [with_coefficients {{0.5527 -2.16 4.396} {-0.4933 -2.448 4.297} {0.07375 -1.335 5x4.43} {0.1064 -1.117 11.03}} {
        failure {terbik::map::alpha 1}
    }] [with_coefficients {{0.5527 -2.16 4.396} {-0.4933 -2.448 0} {0.07375 -1.335 54.43} {0.1064 -1.117 11.03}} {
        failure {terbik::map::alpha 1}
    }] [with_coefficients {{0.5527 -2.16} {-0.4933 -2.448 4.297} {0.07375 -1.335 54.43} {0.1064 -1.117 11.03}} {
        failure {terbik::map::alpha 1}
    }]
} -match glob -result {{TERBIK {coefficient '5x4.43' *}} {TERBIK {*width c that is not positive}} {TERBIK {coefficient term '0.5527 -2.16' is not a, b and c}}}

test map-1.6 {the sum at a spot weighs each face by alpha at the patch's distance} -body {
    set patches {{3.0 4.0 1.0 2.0} {0.0 -1.0 0.5 0.0}}
    lassign [terbik::map::sums $patches 0.0 0.0] pw substrate left
    list [near $pw [expr {[terbik::map::alpha 5] + 0.5 * [terbik::map::alpha 1]}]] \
        [near $substrate [expr {2.0 * [terbik::map::alpha 5]}]] $left
} -result {1 1 0.0}

test map-1.7 {a patch beyond the reach is left out and its area counted} -body {
    lassign [terbik::map::sums {{200.0 0.0 1.0 1.5} {1.0 0.0 1.0 1.0}} 0.0 0.0] pw substrate left
    list [near $pw [terbik::map::alpha 1]] [near $substrate [terbik::map::alpha 1]] $left
} -result {1 1 2.5}

test map-2.1 {a box of 10 by 4 um with a ring of 1 um and an inner N-well} -body {
    set body {buried {{0 0 10 4}} wells {{0 0 10 1} {0 3 10 4} {0 1 1 3} {9 1 10 3} {4 1 6 3}}}
    set patches [terbik::map::patches $body 1.0]
    set pw 0.0
    set substrate 0.0
    set largest 0.0
    foreach patch $patches {
        set pw [expr {$pw + [lindex $patch 2]}]
        set substrate [expr {$substrate + [lindex $patch 3]}]
    }
    foreach piece [terbik::map::pieces {0 0 10 4} 1.0] {
        set largest [expr {max($largest, [terbik::map::overlap $piece $piece])}]
    }
    list [format %.3f $pw] [format %.3f $substrate] [llength $patches] [format %.3f $largest]
} -result {16.000 64.000 40 1.000}

test map-2.2 {N-well outside every box feeds the substrate alone} -body {
    set patches [terbik::map::patches {buried {{0 0 4 4}} wells {{6 0 8 1.5}}} 0.5]
    set outside [lsearch -all -inline -index 0 -real -glob $patches *]
    set pw 0.0
    set substrate 0.0
    foreach patch $patches {
        if {[lindex $patch 0] > 5} {
            set pw [expr {$pw + [lindex $patch 2]}]
            set substrate [expr {$substrate + [lindex $patch 3]}]
        }
    }
    list [format %.3f $pw] [format %.3f $substrate]
} -result {0.000 3.000}

test map-2.3 {a piece is never larger than the patch, even for a thin strip} -body {
    set pieces [terbik::map::pieces {0 0 2.5 0.2} 1.0]
    list [llength $pieces] [lmap value [lindex $pieces end] {format %.4f $value}]
} -result {3 {1.6667 0.0000 2.5000 0.2000}}

test map-2.4 {boxes whose buried layers touch fail} -body {
    failure {terbik::map::patches {buried {{0 0 4 4} {4 0 8 4}} wells {}} 0.85}
} -match glob -result {TERBIK {the buried layer at 0.00,0.00 touches another piece*}}

test map-2.5 {a ring width that is no positive length fails} -body {
    failure {terbik::map::patches {buried {{0 0 4 4}} wells {}} 0}
} -match glob -result {TERBIK {ring width '0' is not a positive length}}

test map-3.1 {the flattened layout's buried layer and N-well, scaled to um} -body {
    set text "magic\ntech ihp-sg13g2\n<< dnwell >>\nrect -264 -628 5082 3076\n<< nwell >>\nrect -264 2906 5082 3076\n<< pwell >>\nrect 0 0 10 10\n<< end >>\n"
    set body [terbik::map::parse_mag $text 0.005 flat.mag]
    lmap rect [concat [dict get $body buried] [dict get $body wells]] {lmap value $rect {format %.2f $value}}
} -result {{-1.32 -3.14 25.41 15.38} {-1.32 14.53 25.41 15.38}}

test map-3.2 {a bipolar base, a garbled rectangle or a layout without a buried layer fails} -body {
    list [failure {terbik::map::parse_mag "<< dnwell >>\nrect 0 0 10 10\n<< nbase >>\nrect 0 0 1 1\n" 0.005 flat.mag}] \
        [failure {terbik::map::parse_mag "<< dnwell >>\nrect 0 0 10 x\n" 0.005 flat.mag}] \
        [failure {terbik::map::parse_mag "<< nwell >>\nrect 0 0 10 10\n" 0.005 flat.mag}] \
        [failure {terbik::map::parse_mag "<< dnwell >>\nrect 0 0 10 10\n" 0 flat.mag}]
} -match glob -result {{TERBIK {flat.mag: the layout holds nbase*}} {TERBIK {flat.mag: unreadable dnwell line 'rect 0 0 10 x'}} {TERBIK {flat.mag: no buried layer*}} {TERBIK {flat.mag: scale '0'*}}}

test map-3.3 {a missing layout fails} -body {
    failure {terbik::map::read_body [file join [temporaryDirectory] none.gds] bbics_guard8 [temporaryDirectory]}
} -match glob -result {TERBIK {layout *none.gds not found}}

# The body that Magic reads from the built block against the boxes that
# the layout writer recorded: the buried layer of each box is l by w, and
# the ring takes a band of its width along the edge.
test map-3.4 {the built bbics_guard8 holds the recorded boxes, and its faces add up by hand} -body {
    set body [terbik::map::read_body [file join $root build gds bbics_guard8.gds] bbics_guard8 \
        [file join [temporaryDirectory] body]]
    set boxes [terbik::cell_boxes [terbik::read_boxes [file join $root design boxes.tcl]] bbics_guard8]
    set recorded 0.0
    set band 0.0
    set ring [terbik::map::ring_width]
    foreach box $boxes {
        set l [dict get $box l]
        set w [dict get $box w]
        set recorded [expr {$recorded + $l * $w}]
        set band [expr {$band + 2.0 * ($l + $w) * $ring - 4.0 * $ring ** 2}]
    }
    set drawn 0.0
    foreach rect [dict get $body buried] {
        lassign $rect x1 y1 x2 y2
        set drawn [expr {$drawn + ($x2 - $x1) * ($y2 - $y1)}]
    }
    set pw 0.0
    set substrate 0.0
    foreach patch [terbik::map::patches $body $ring] {
        set pw [expr {$pw + [lindex $patch 2]}]
        set substrate [expr {$substrate + [lindex $patch 3]}]
    }
    list [llength [dict get $body buried]] [expr {abs($drawn / $recorded - 1) < 1e-3}] \
        [expr {abs($pw / ($recorded - $band) - 1) < 1e-3}] [expr {abs($substrate / ($recorded + $band) - 1) < 1e-3}]
} -cleanup {
    file delete -force [file join [temporaryDirectory] body]
} -result {2 1 1 1}

test map-4.1 {the grid over guard8's box and 10 um keeps 360 spots for 400 and 100 for 100} -body {
    set box {29.28 -1.24 147.52 7.75}
    set full [terbik::map::grid $box 10 400]
    set short [terbik::map::grid $box 10 100]
    list [dict get $full step] [dict get $full nx] [dict get $full ny] [llength [dict get $full spots]] \
        [dict get $short step] [dict get $short nx] [dict get $short ny] [llength [dict get $short spots]]
} -result {3.5 40 9 360 7.0 20 5 100}

test map-4.2 {a limit just under the count that a step gives takes the next step} -body {
    set box {29.28 -1.24 147.52 7.75}
    set grid [terbik::map::grid $box 10 99]
    list [dict get $grid step] [llength [dict get $grid spots]]
} -result {7.5 76}

test map-4.3 {spots sit at the cell centres, inside the outline} -body {
    set grid [terbik::map::grid {0 0 10 2} 1 12]
    list [dict get $grid step] [lindex [dict get $grid spots] 0] [lindex [dict get $grid spots] end] [dict get $grid outline]
} -result {2.0 {0.0 0.0} {10.0 2.0} {-1 -1 11 3}}

test map-4.4 {a spot limit that is no positive count fails} -body {
    list [failure {terbik::map::grid {0 0 10 2} 1 0}] [failure {terbik::map::grid {0 0 10 2} 1 many}]
} -match glob -result {{TERBIK {spot limit '0'*}} {TERBIK {spot limit 'many'*}}}

test map-4.5 {the region's box is the one of its size, and none or two fail} -body {
    set buried {{0 0 26.73 18.52} {30 0 148.24 8.99}}
    list [terbik::map::region_box $buried {l 118.240 w 8.990}] \
        [failure {terbik::map::region_box $buried {l 118.250 w 8.990}}] \
        [failure {terbik::map::region_box [concat $buried {{200 0 318.24 8.99}}] {l 118.240 w 8.990}}]
} -match glob -result {{30 0 148.24 8.99} {TERBIK {0 boxes of the block measure*}} {TERBIK {2 boxes of the block measure*}}}

test map-4.6 {the spots compared lie at the centre, over the ring and at the margin's edge} -body {
    terbik::map::compare_spots {0 0 10 4} 1.0 10
} -result {centre {5.0 2.0} ring {5.0 0.5} outside {5.0 -10}}

set setup [dict create cell bbics_guard8 netlist /nowhere/bbics_guard8.spice corner tt dir [temporaryDirectory] \
    ports {VDD VSS PW NW RST OUT OUTB CLK Q0} boxes {{l 26.730 w 18.520} {l 118.240 w 8.990}}]

test map-5.1 {a run draws its currents out of NW into PW and into the substrate for 60 ns} -body {
    set text [terbik::map::deck $setup 2e-5 3e-5 "test"]
    list [regexp {\nipw NW PW pulse\(0 2e-05 25n 0.1n 0.1n 60n 1\)\n} $text] \
        [regexp {\nisub NW 0 pulse\(0 3e-05 25n 0.1n 0.1n 60n 1\)\n} $text] \
        [regexp {\nmeas tran out_v find v\(out\) at=185.2n\n} $text] \
        [regexp {\nxbox2 PW NW 0 isolbox l=118.240u w=8.990u\n} $text] \
        [regexp {\nrtie_CLK CLK VSS 10k\n} $text] [regexp {rtie_OUT } $text]
} -result {1 1 1 1 1 0}

test map-5.2 {a negative or garbled current fails} -body {
    list [failure {terbik::map::deck $setup -1e-6 0 t}] [failure {terbik::map::deck $setup 0 1uA t}]
} -match glob -result {{TERBIK {current into PW '-1e-6'*}} {TERBIK {current into the substrate '1uA'*}}}

test map-6.1 {the flag is set at 0.9 V and not just below} -body {
    list [terbik::map::flag_of "out_v = 0.9\n" 0] [terbik::map::flag_of "out_v = 0.8999\n" 0]
} -result {1 0}

test map-6.2 {a voided, failed or silent run is an error, never a quiet spot} -body {
    list [failure {terbik::map::flag_of "doAnalyses: TRAN:  Timestep too small; time = 4e-08\nout_v = 0.1\n" 0}] \
        [failure {terbik::map::flag_of "out_v = 0.1\n" 1}] \
        [failure {terbik::map::flag_of "no figures\n" 0}] \
        [failure {terbik::map::flag_of "out_v = nan\n" 0}]
} -match glob -result {{TERBIK {ngspice reported: doAnalyses: TRAN:  Timestep too small*}} {TERBIK {ngspice failed*}} {TERBIK {figure out_v is missing*}} {TERBIK {figure out_v is not a finite number*}}}

test map-7.1 {a direct run agrees with the bracket on each side, in both orders} -body {
    set bracket {between 2.0 2.1}
    list [terbik::map::agrees $bracket 3 1] [terbik::map::agrees $bracket 3 0] \
        [terbik::map::agrees $bracket 1 0] [terbik::map::agrees $bracket 1 1] \
        [terbik::map::agrees $bracket 2.05 0] [terbik::map::agrees $bracket 2.05 1]
} -result {1 0 1 0 1 1}

test map-7.2 {a bisection that ends below or above its range} -body {
    list [terbik::map::agrees {below 0.25} 1 1] [terbik::map::agrees {below 0.25} 1 0] \
        [terbik::map::agrees {above 40.0} 10 0] [terbik::map::agrees {above 40.0} 10 1]
} -result {1 0 1 0}

test map-7.3 {a garbled bisection result, a falling bracket or a garbled flag fails} -body {
    list [failure {terbik::map::agrees {between 2.1 2.0} 1 1}] [failure {terbik::map::agrees {near 2} 1 1}] \
        [failure {terbik::map::agrees {between 2.0 2.1} 1 yes}] [failure {terbik::map::agrees {between 2.0 2.1} 0 1}]
} -match glob -result {{TERBIK {*not a rising pair}} {TERBIK {*none of below, above or between}} {TERBIK {flag 'yes'*}} {TERBIK {strength '0'*}}}

# The pool is replaced, so that each run's flag comes from a threshold
# given here and the bisection's own steps can be followed.
proc drive {threshold low high steps} {
    set ::submitted {}
    rename ::terbik::map::pool::submit ::saved_submit
    proc ::terbik::map::pool::submit {dir deck callback {first 0}} {
        lappend ::submitted $callback
    }
    set ::terbik::map::bisections {}
    set status [catch {
        terbik::map::bisect_start spot $::setup 1e-5 1e-5 $low $high $steps
        while {[llength $::submitted]} {
            set callback [lindex $::submitted 0]
            set ::submitted [lrange $::submitted 1 end]
            set scale [lindex $callback end]
            {*}$callback [expr {$scale >= $threshold}]
        }
        terbik::map::bisect_result spot
    } result options]
    rename ::terbik::map::pool::submit {}
    rename ::saved_submit ::terbik::map::pool::submit
    return -options $options $result
}

test map-8.1 {the bisection's last bracket holds the threshold and spans its step} -body {
    lassign [drive 3.0 0.25 40.0 8] kind lower upper
    list $kind [expr {$lower < 3.0 && 3.0 <= $upper}] [expr {$upper / $lower < 1.021}]
} -result {between 1 1}

test map-8.2 {a threshold below or above the range ends after one or two runs} -body {
    list [drive 0.1 0.25 40.0 8] [drive 50 0.25 40.0 8]
} -result {{below 0.25} {above 40.0}}

test map-8.3 {an unfinished bisection fails} -body {
    set ::terbik::map::bisections {}
    failure {terbik::map::bisect_result spot}
} -result {TERBIK {bisection spot did not finish}}

test map-9.1 {the share counts the grid's spots, and a missing flag fails} -body {
    set geometry [dict create grid [dict create spots {{0 0} {1 0} {2 0} {3 0}}]]
    set result [dict create flags {s000/1 1 s001/1 0 s002/1 1 s003/1 1 centre/1 0}]
    list [terbik::map::share $result $geometry 1] \
        [failure {terbik::map::share [dict create flags {s000/1 1}] $geometry 1}]
} -result {75.0 {TERBIK {spot s001/1 has no flag}}}

test map-9.2 {the bench refuses to run outside signoff} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    set answer [failure {terbik::map::bench}]
    array set ::env $saved
    set answer
} -match glob -result {TERBIK {SIGNOFF_HEADER is not set*}}

test map-9.4 {a run is taken again only with the same deck and an output that gives a flag} -body {
    set dir [file join [temporaryDirectory] reuse]
    file mkdir $dir
    terbik::write_file [file join $dir run.sp] "deck one\n"
    terbik::write_file [file join $dir run.out] "out_v = 1.1\n"
    set same [terbik::map::pool::reusable $dir "deck one\n"]
    set other [terbik::map::pool::reusable $dir "deck two\n"]
    terbik::write_file [file join $dir run.out] "Error: Could not find include file x.spice\n"
    set failed [terbik::map::pool::reusable $dir "deck one\n"]
    terbik::write_file [file join $dir run.out] "no figure\n"
    set silent [terbik::map::pool::reusable $dir "deck one\n"]
    file delete [file join $dir run.out]
    set missing [terbik::map::pool::reusable $dir "deck one\n"]
    list $same $other $failed $silent $missing
} -cleanup {
    file delete -force [file join [temporaryDirectory] reuse]
} -result {1 0 0 0 0}

test map-9.5 {a voided run counts neither flagged nor quiet, and a strength that voided everywhere fails} -body {
    set geometry [dict create grid [dict create spots {{0 0} {1 0} {2 0} {3 0}}]]
    set result [dict create flags {s000/1 1 s001/1 void s002/1 0 s003/1 1}]
    set all [dict create flags {s000/1 void s001/1 void s002/1 void s003/1 void}]
    list [format %.2f [terbik::map::share $result $geometry 1]] [terbik::map::count $result $geometry 1] \
        [failure {terbik::map::share $all $geometry 1}]
} -result {66.67 {2 3 s001} {TERBIK {every run at 1 times the map strength voided}}}

test map-9.6 {a voided run ends a bisection as voided} -body {
    set ::terbik::map::bisections {}
    rename ::terbik::map::pool::submit ::saved_submit
    proc ::terbik::map::pool::submit {dir deck callback {first 0}} {}
    terbik::map::bisect_start spot $::setup 1e-5 1e-5 0.25 40.0 8
    terbik::map::bisect_step spot 0.25 void
    rename ::terbik::map::pool::submit {}
    rename ::saved_submit ::terbik::map::pool::submit
    list [terbik::map::bisect_result spot] [terbik::map::describe [terbik::map::bisect_result spot]]
} -result {{void 0.25} {voided at 0.25 K0}}

test map-9.7 {the bench stops on a voided run, the full map records it} -body {
    set ::got {}
    set output "doAnalyses: TRAN:  Timestep too small; time = 4.5e-08\n"
    set ::terbik::map::pool::failures {}
    set ::terbik::map::pool::running 1
    set ::terbik::map::pool::voids_recorded 0
    terbik::map::pool::finish run1 {lappend ::got} $output 0 0
    set strict [llength $::terbik::map::pool::failures]
    set ::terbik::map::pool::running 1
    set ::terbik::map::pool::voids_recorded 1
    terbik::map::pool::finish run2 {lappend ::got} $output 0 0
    set ::terbik::map::pool::voids_recorded 0
    list $strict [llength $::terbik::map::pool::failures] $::got
} -result {1 1 void}

# A compared spot is run again at 0.7 and 1.4 times its own threshold.
# A direct run whose currents were halved or doubled lands on the wrong
# side there, while at 1 K0 against a threshold of 1.362 K0 (the outside
# spot of the committed map) a halved one agrees.
test map-10.1 {the check runs sit at 0.7 and 1.4 times each bracketed threshold} -body {
    set ::terbik::map::bisections [dict create centre {result {between 1.0 1.02}} ring {result {between 2.0 2.04}}]
    set around [terbik::map::check_times {centre ring} three]
    lmap key {centre ring} {
        lmap times [dict get $around $key] {format %.4f $times}
    }
} -result [list [list [format %.4f [expr {0.7 * sqrt(1.02)}]] [format %.4f [expr {1.4 * sqrt(1.02)}]]] \
    [list [format %.4f [expr {0.7 * sqrt(2.0 * 2.04)}]] [format %.4f [expr {1.4 * sqrt(2.0 * 2.04)}]]]]

test map-10.2 {a spot whose threshold lies outside the range fails the bench's check and is passed over in the full map} -body {
    set ::terbik::map::bisections [dict create centre {result {between 1.0 1.02}} outside {result {above 40.0}}]
    list [failure {terbik::map::check_times {centre outside} three}] \
        [dict keys [terbik::map::check_times {centre outside} all]]
} -match glob -result {{TERBIK {the threshold at spot outside lies above 40.0 K0, so it cannot be checked at 0.7 and 1.4 times itself}} centre}

test map-10.3 {a direct run with its currents halved or doubled disagrees at one of the check strengths, while at 1 K0 a halved one agrees} -body {
    set result {between 1.35 1.375}
    set threshold [expr {sqrt(1.35 * 1.375)}]
    set found {}
    foreach scale {1.0 0.5 2.0} {
        set row {}
        foreach times [list [expr {0.7 * $threshold}] [expr {1.4 * $threshold}] 1.0] {
            # the flag of a run that draws scale times the currents it should
            lappend row [terbik::map::agrees $result $times [expr {$scale * $times >= $threshold}]]
        }
        lappend found $row
    }
    set found
} -result {{1 1 1} {1 0 1} {0 1 0}}

test map-10.4 {the table gives each compared spot's threshold as the middle of its bracket, or outside the range} -body {
    list [terbik::map::threshold_text {between 1.0 1.21}] [terbik::map::threshold_text {above 40.0}] \
        [terbik::map::threshold_text {below 0.25}] [failure {terbik::map::threshold_text {near 1}}]
} -result {1.1 >40.0 <0.25 {TERBIK {bisection result 'near 1' is none of below, above, between or void}}}

set cases [file join $root tests cases map]

test map-11.1 {the thresholds put a spot under or over a strength, and one whose last bracket holds it is unsure} -body {
    set rows [terbik::map::read_spots [file join $cases spots.tsv]]
    list [terbik::map::threshold_count $rows 1] [terbik::map::threshold_count $rows 0.3] [terbik::map::threshold_count $rows 50]
} -result {{2 2 1} {1 4 0} {4 0 1}}

test map-11.2 {a row short of a column, a garbled threshold or a missing table fails} -body {
    list [failure {terbik::map::read_spots [file join $cases short_row.tsv]}] \
        [failure {terbik::map::threshold_count [terbik::map::read_spots [file join $cases garbled.tsv]] 1}] \
        [failure {terbik::map::read_spots [file join $cases none.tsv]}]
} -match glob -result {{TERBIK {*short_row.tsv line 2: 6 columns, not the header's 7}} {TERBIK {spot s000 has the threshold 'half'*}} {TERBIK {*none.tsv not found}}}

# The committed map's share at 1 K0 against the count that its own
# bisected thresholds give: every spot the thresholds put under K0 must
# be flagged and every one they put over it quiet, the unsure ones aside.
test map-11.3 {the committed map's flagged spots at 1 K0 agree with the count from its thresholds} -body {
    set rows [terbik::map::read_spots [file join $root doc laser_map.tsv]]
    lassign [terbik::map::threshold_count $rows 1] under over unsure
    set flagged 0
    set spots 0
    foreach row $rows {
        if {![regexp {^s[0-9]+$} [dict get $row spot]]} continue
        incr spots
        incr flagged [dict get $row flag_x1]
    }
    set share [expr {100.0 * $flagged / $spots}]
    regexp {1 x K0\n\s+- [0-9.]+\n\s+- ([0-9]+) of ([0-9]+)\n\s+- ([0-9.]+)} [terbik::read_file [file join $root doc laser_map.rst]] -> page_flagged page_spots page_share
    list [expr {$flagged >= $under && $flagged <= $under + $unsure}] [expr {$under + $over + $unsure == $spots}] \
        [expr {$page_flagged == $flagged && $page_spots == $spots}] [expr {abs($page_share - $share) < 0.05}]
} -result {1 1 1 1}

test map-9.3 {alpha from the command line, and none given fails} -body {
    list [exec [file join $root bin terbik] map alpha 0 1] \
        [catch {exec [file join $root bin terbik] map alpha} message] [string match "*no distance given*" $message]
} -result [list "0 0.256587398\n1 0.246729371" 1 1]

cleanupTests
