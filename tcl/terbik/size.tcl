source [file join $terbik::here model.tcl]
source [file join $terbik::here threshold.tcl]
source [file join $terbik::here schematic.tcl]

namespace eval ::terbik::size {
    variable default_target 63.0
    variable typical tt

    # kit limits and drawing grid, um
    variable min_width 0.15
    variable min_length 0.13
    variable length_grid 0.01
    variable max_finger 5.0

    variable length 0.5

    # Overdrive of Mn1 and Mp0 at the trip, at tt. It sits inside the window
    # of the saturation fit in process.tcl, where the square law holds.
    variable overdrive 0.25

    # A 1 mA pulse from NW into PW, across the junction of the boxes, must
    # charge that junction by the sum of both wells' swings, so a large
    # region reaches the trip late. The switch of the well that trips
    # first on that path is then widened: its overdrive at tt steps down
    # this list until the junction pulse sets the flag within the target
    # at every corner on the schematic, with the region's loads and the
    # junction between the wells. A lower overdrive lowers the trip at
    # every corner, and at the hot ones the edges of a clocked region
    # lift PW by about 0.1 V for a few ns, which a 20 uA pulse then
    # carries past the trip (quiet_active_guard32 at ff_hot: Mn1 at
    # 0.105 V of overdrive set the flag, at 0.11 V it did not, and set it
    # with 21 uA). The last step is therefore 0.11 V.
    # The target leaves 0.5 ns of the delay rows' 5 ns for the wiring of
    # the sensor, which the schematic lacks, and for mismatch: at ss_cold
    # the extracted bbics_guard32 took 0.31 ns (Mn1 at 0.11 V) and
    # 0.32 ns (0.12 V) longer than its schematic, and the slowest of 50
    # mismatch samples 0.06 ns and 0.155 ns longer than the block.
    variable overdrives {0.25 0.2 0.16 0.13 0.11}
    variable delay_target_ns 4.5

    # Mn1's fingers: bbics_fe_guard32 is 4.93 um wide, and of the 8.11 um
    # of height that the specification's 40 um2 leave, Mp0's fingers, the
    # space between the wells and the wiring take 6.10 um (signoff run at
    # 91be094)
    variable switch_finger 2.0

    # A region is refused when, with both switches at the last overdrive,
    # the hand model's time for 1 mA to bring a well to its trip passes
    # this by any path at any corner: the delay rows' 5 ns less the 2.07 ns
    # that the latch of bbics_guard32 took after the hand trip at that
    # overdrive at ss_cold, the corner of the longest hand time (junction
    # pulse in signoff run at 91be094), and 0.1 ns for mismatch. The
    # sizing's simulated target still decides a region that passes.
    variable reach_limit_ns 2.8

    # The units that hold OUTB high (mpb) and OUT low (mna) are at minimum
    # width and twice the length of the others, to keep small the current
    # that Mn1 and Mp0 must overcome, and with it the area of Mp0, the
    # largest device. mpa and mnb hold the set flag and set no threshold.
    # They are wide enough that a hit on the latch's own drains (OUT into
    # PW, NW out of OUTB, up to 5 mA) cannot flip a set flag at any corner,
    # and Mn0 and Mp1 are wide enough that reset still wins against them.
    # The dummies stay at 0.6 um because their junctions load PW and NW.
    # The last four entries are the reset path.
    variable fixed {
        mna {w 0.15 l 1.0 nf 1}
        mpa {w 3.00 l 0.25 nf 1}
        mnb {w 2.00 l 0.5 nf 1}
        mpb {w 0.15 l 1.0 nf 1}
        mnd {w 0.15 l 1.0 nf 1}
        mpd {w 0.60 l 0.5 nf 1}
        mn0 {w 4.00 l 0.13 nf 1}
        mp1 {w 4.00 l 0.13 nf 1}
        mnr {w 0.30 l 0.13 nf 1}
        mpr {w 0.60 l 0.13 nf 1}
    }

    # the hand threshold of the rounded sizes must stay this close to the target
    variable tolerance 0.01

    # refinement by bisection on the schematic netlist at the typical corner
    variable rounds 6
    variable refine_tolerance 0.02

    # a charge floor this close to the target is refused
    variable floor_margin 0.20
}

proc ::terbik::size::usage {} {
    return "usage: terbik size ?--target UA? ?--pw-load PF? ?--nw-load PF? ?--region CELL? ?--design DIR? ?--work DIR? ?--boxes FILE? ?--hand-only?\n       (--boxes defaults to boxes.tcl in the design folder; --region reads regions/CELL.tcl there and writes bbics_CELL.tcl)"
}

proc ::terbik::size::main {argv} {
    variable default_target
    variable typical
    variable tolerance
    variable overdrives
    set options [terbik::options [dict create --target $default_target \
        --pw-load [dict get $terbik::model::loads pw] --nw-load [dict get $terbik::model::loads nw] \
        --design [file join $terbik::root design] --work [file join $terbik::root build size] \
        --boxes "" --region ""] $argv [usage] --hand-only]
    set target [check_target [dict get $options --target]]
    set region [dict get $options --region]
    set design [file normalize [dict get $options --design]]
    set work [file normalize [dict get $options --work]]
    set hand_only [dict get $options --hand-only]

    if {![file isdirectory $design]} {
        terbik::fail "design folder $design not found"
    }
    set region_boxes {}
    if {$region eq ""} {
        set loads {}
        foreach well {pw nw} {
            dict set loads $well [check_load --$well-load [dict get $options --$well-load]]
        }
        set output bbics.tcl
        set name "the region"
    } else {
        foreach option {--pw-load --nw-load} {
            if {$option in $argv} {
                terbik::fail "$option cannot be given with --region, whose loads come from its region file"
            }
        }
        source [file join $terbik::here region.tcl]
        set measured [terbik::region::read [file join $design regions $region.tcl]]
        set loads [dict get $measured loads]
        set region_boxes [dict get $measured boxes]
        set output bbics_$region.tcl
        set name "region $region"
    }
    set process [terbik::model::read_process [file join $design process.tcl]]

    # the box of the sensor as last drawn; its size follows the latch more
    # than the sense devices, so one layout pass is enough
    set boxes_path [dict get $options --boxes]
    if {$boxes_path eq ""} {
        set boxes_path [file join $design boxes.tcl]
    }
    set boxes [terbik::cell_boxes [terbik::read_boxes $boxes_path] bbics]

    check_floor [charge_floor $process [switch_sizes [dict get $process $typical]] $loads $boxes] $target $name
    check_reach [reach_table $process [switch_sizes [dict get $process $typical] \
        [lindex $overdrives end] [lindex $overdrives end]] $loads $boxes] $name
    set sizes [hand_sizes [dict get $process $typical] $target [load_at $loads $typical] $boxes]

    # checks
    terbik::check_sizes $sizes "sizing"
    set table [corner_table $process $sizes $loads $boxes]
    foreach well {pw nw} {
        set ith [dict get $table $typical $well ith_ua]
        if {abs($ith / $target - 1.0) > $tolerance} {
            terbik::fail [format "hand threshold of %s at %s is %.1f uA after rounding, target %.1f uA" \
                $well $typical $ith $target]
        }
    }

    set note "hand model only"
    if {!$hand_only} {
        lassign [widen $process $sizes $target $loads $work $boxes $region_boxes] sizes reached round widened
        terbik::check_sizes $sizes "refinement"
        set table [corner_table $process $sizes $loads $boxes]
        set note [format "refined in %d rounds to %.1f uA on PW and %.1f uA on NW at %s (schematic, 60 ns)" \
            $round [dict get $reached pw] [dict get $reached nw] $typical]
        append note "\n# " [delay_note $widened]
    }

    set path [file join $design $output]
    terbik::write_file $path [design_text $sizes $target [load_at $loads $typical] $hand_only $note $region]
    puts [format "loads %g pF on PW, %g pF on NW, and %d isolated P-well box(es)" \
        [dict get [load_at $loads $typical] pw] [dict get [load_at $loads $typical] nw] [llength $boxes]]
    puts "hand model at the final sizes:"
    puts [format_table $table]
    puts $note
    puts "wrote $path"
}

# The threshold grows with W/L of Mn2 (Mp2), but only slowly near the
# charge floor, where scaling W by target over threshold closes the gap by
# little more than floor/target a round. So W/L is solved by the secant
# method on log(W/L) against log(threshold): the first step takes the
# slope as one, every later one the slope of the last two rounds.
proc ::terbik::size::refine {sizes target loads work {boxes {}}} {
    variable rounds
    variable refine_tolerance
    variable typical
    set reached {}
    set history {pw {} nw {}}
    set pending {pw mn2 nw mp2}
    set tt_loads [load_at $loads $typical]
    for {set round 1} {$round <= $rounds} {incr round} {
        set dir [file join $work round$round]
        file delete -force $dir
        file mkdir $dir
        terbik::write_file [file join $dir bbics.tcl] [design_text $sizes $target $tt_loads 0 "round $round"]
        terbik::schematic::main [list --design [file join $dir bbics.tcl] --sheets [file join $dir xschem] \
            --netlists [file join $dir netlist] --benches [file join $dir benches]]
        set netlist [file join $dir netlist bbics.spice]

        set next {}
        foreach {well device} $pending {
            set setup [dict create netlist $netlist corner $typical loads $tt_loads boxes $boxes \
                dir [file join $dir $well]]
            set ith [expr {[terbik::threshold::find $setup $well] * 1e6}]
            dict set reached $well $ith
            puts [format "round %d: %s threshold %.2f uA with %s at %s/%s" $round $well $ith $device \
                [dict get $sizes $device w] [dict get $sizes $device l]]
            if {abs($ith / $target - 1.0) > $refine_tolerance} {
                set point [list [expr {log([terbik::model::ratio $sizes $device])}] [expr {log($ith / $target)}]]
                dict lappend history $well $point
                set ratio [expr {exp([secant_step [dict get $history $well]])}]
                dict set sizes $device [device_size $ratio 1]
                lappend next $well $device
            }
        }
        if {![llength $next]} {
            return [list $sizes $reached $round $netlist]
        }
        set pending $next
    }
    set misses {}
    dict for {well ith} $reached {
        lappend misses [format "%s %.1f uA" $well $ith]
    }
    terbik::fail [format "refinement missed %.1f uA within %g%% after %d rounds (%s); design left untouched" \
        $target [expr {100 * $refine_tolerance}] $rounds [join $misses {, }]]
}

# Next log(W/L) from the points {log(W/L) log(threshold/target)} so far.
# A slope that is not positive, or comes from two points of one size,
# falls back to one; a step is kept within a factor of four in W/L.
proc ::terbik::size::secant_step {points} {
    lassign [lindex $points end] x f
    set slope 1.0
    if {[llength $points] >= 2} {
        lassign [lindex $points end-1] x0 f0
        if {abs($x - $x0) > 1e-9} {
            set trial [expr {($f - $f0) / ($x - $x0)}]
            if {[terbik::finite $trial] && $trial > 0.02} {
                set slope $trial
            }
        }
    }
    set step [expr {-$f / $slope}]
    set limit [expr {log(4.0)}]
    return [expr {$x + max(-$limit, min($limit, $step))}]
}

# the loads of one corner, from a plain {pw C nw C} or from loads by corner
proc ::terbik::size::load_at {loads corner} {
    if {[dict exists $loads $corner]} {
        return [dict get $loads $corner]
    }
    return $loads
}

# The charge floor C V_trip / 60 ns of each well at the coldest corners,
# where V_trip is highest, with the box of the sensor in C. The largest is
# returned as {uA well corner}.
proc ::terbik::size::charge_floor {process sizes loads boxes} {
    set coldest [tcl::mathfunc::min {*}[lmap corner [dict keys $terbik::corners] {
        dict get $terbik::corners $corner temp
    }]]
    set worst {}
    foreach corner [dict keys $terbik::corners] {
        if {[dict get $terbik::corners $corner temp] != $coldest} continue
        set parameters [dict get $process $corner]
        foreach well {pw nw} {
            set vtrip [dict get [terbik::model::trip $parameters $sizes $well] vtrip]
            set load [dict get [load_at $loads $corner] $well]
            set box [terbik::model::box_load $boxes $well $vtrip [dict get $parameters vdd]]
            set floor [expr {1e6 * ($load + $box) * 1e-12 * $vtrip / ($terbik::model::pulse_ns * 1e-9)}]
            if {$worst eq {} || $floor > [lindex $worst 0]} {
                set worst [list $floor $well $corner]
            }
        }
    }
    return $worst
}

# A region whose floor comes within the margin of the target cannot be
# sensed by one front end; the count is the fewest that put each share of
# the region below the margin.
proc ::terbik::size::check_floor {floor target name} {
    variable floor_margin
    lassign $floor current well corner
    set allowed [expr {(1.0 - $floor_margin) * $target}]
    if {$current >= $allowed} {
        set count [expr {int(floor($current / $allowed)) + 1}]
        terbik::fail [format "%s is refused: the charge floor C V_trip / %g ns of %s at %s is %.1f uA,\
            within %.0f%% of the target %.1f uA. Split it among %d front ends (sensor grid)." \
            $name $terbik::model::pulse_ns [string toupper $well] $corner $current \
            [expr {100 * $floor_margin}] $target $count]
    }
}

proc ::terbik::size::check_target {value} {
    if {![terbik::finite $value] || $value <= 0} {
        terbik::fail "target '$value' is not a positive current in uA"
    }
    return [expr {double($value)}]
}

proc ::terbik::size::check_load {option value} {
    if {![terbik::finite $value] || $value <= 0} {
        terbik::fail "$option '$value' is not a positive capacitance in pF"
    }
    return [expr {double($value)}]
}

# Mn1 and Mp0 from the holding current of the latch, which set the trip,
# at the overdrive given for each (V at tt)
proc ::terbik::size::switch_sizes {process {pw_overdrive ""} {nw_overdrive ""}} {
    variable fixed
    variable overdrive
    variable switch_finger
    variable max_finger
    set sizes $fixed
    foreach {well device type} {pw mn1 nmos nw mp0 pmos} {
        set chosen [set ${well}_overdrive]
        if {$chosen eq ""} {
            set chosen $overdrive
        }
        if {![terbik::finite $chosen] || $chosen <= 0} {
            terbik::fail "overdrive '$chosen' of $device is not a positive voltage"
        }
        set hold [terbik::model::holding_current $process $sizes $well]
        set k [dict get $process $type k_sat]
        set most [expr {$device eq "mn1" ? $switch_finger : $max_finger}]
        dict set sizes $device [device_size [expr {2.0 * $hold / ($k * $chosen ** 2)}] 0 $most]
    }
    return $sizes
}

proc ::terbik::size::hand_sizes {process target {loads ""} {boxes {}} {pw_overdrive ""} {nw_overdrive ""}} {
    if {$loads eq ""} {
        set loads $terbik::model::loads
    }
    set sizes [switch_sizes $process $pw_overdrive $nw_overdrive]

    # Mn2 and Mp2 for the target threshold
    foreach {well device} {pw mn2 nw mp2} {
        dict set sizes $device [device_size [sense_ratio $process $sizes $well $device $target \
            [dict get $loads $well] $boxes] 1]
    }
    return $sizes
}

# The threshold grows monotonically with W/L of the sense device, from the
# charge floor C V_trip / 60 ns upwards, so a bisection on its logarithm is safe.
# The hand model linearises the sense device at the trip, so its own floor
# C (I / g) / 60 ns lies about 20% above the charge floor at tt.
proc ::terbik::size::sense_ratio {process sizes well device target load {boxes {}}} {
    variable length
    set low 1e-3
    set high 1e3
    foreach end {low high} {
        dict set sizes $device [list w [expr {[set $end] * $length}] l $length nf 1]
        set reach($end) [terbik::model::well $process $sizes $well $load $boxes]
    }
    set lowest [dict get $reach(low) ith_ua]
    set highest [dict get $reach(high) ith_ua]
    if {$target <= $lowest} {
        set floor [expr {1e3 * ($load + [dict get $reach(low) box_pf]) * [dict get $reach(low) vtrip] \
            / $terbik::model::pulse_ns}]
        set name [string toupper $well]
        terbik::fail [format "target %.3g uA is out of reach for %s with %g pF on %s.\
            The charge floor C V_trip / %g ns of %s is %.3g uA, and the hand model reaches no lower than %.3g uA.\
            A smaller region per sensor is needed (sensor grid)." \
            $target $device $load $name $terbik::model::pulse_ns $name $floor $lowest]
    }
    if {$target >= $highest} {
        terbik::fail [format "target %.3g uA is out of reach for %s (%.3g uA to %.3g uA)" \
            $target $device $lowest $highest]
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        dict set sizes $device [list w [expr {$middle * $length}] l $length nf 1]
        if {[dict get [terbik::model::well $process $sizes $well $load $boxes] ith_ua] < $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {sqrt($low * $high)}]
}

# Widths and lengths sit on a 10 nm grid, because Magic's device generator
# centres every device and would round a 5 nm step.
proc ::terbik::size::snap {value} {
    variable length_grid
    return [expr {round($value / $length_grid) * $length_grid}]
}

# W and L for a ratio at the standard length, lengthened below minimum
# width, in fingers of at most finger um (max_finger by default). With
# trim set, the width and length pair closest to the ratio is taken,
# since the rounding of the width alone would move a narrow sense device
# by more than 1%.
proc ::terbik::size::device_size {ratio {trim 0} {finger ""}} {
    variable min_width
    variable min_length
    variable length
    variable max_finger
    variable length_grid
    set most [expr {$finger eq "" ? $max_finger : $finger}]
    if {![terbik::finite $ratio] || $ratio <= 0} {
        terbik::fail "W/L '$ratio' is not a positive ratio"
    }
    set width [expr {max($ratio * $length, $min_width)}]
    set fingers [expr {max(1, int(ceil($width / $most - 1e-9)))}]
    set finger [expr {max($min_width, [snap [expr {$width / $fingers}]])}]
    set width [expr {$fingers * $finger}]
    set channel $length
    if {$ratio * $length < $min_width} {
        set channel [expr {max($min_length, round($width / $ratio / $length_grid) * $length_grid)}]
    } elseif {$trim && $fingers == 1} {
        # nearest length to the standard one whose pair is within 0.2%
        set best Inf
        set start [expr {round($length / $length_grid)}]
        foreach step {0 -1 1 -2 2 -3 3 -4 4 -5 5 -6 6 -7 7 -8 8 -9 9 -10 10} {
            set trial [expr {($start + $step) * $length_grid}]
            set trial_width [expr {max($min_width, [snap [expr {$ratio * $trial}]])}]
            set error [expr {abs($trial_width / $trial / $ratio - 1.0)}]
            if {$trial >= $min_length && $error < $best - 1e-12} {
                set best $error
                set width $trial_width
                set channel $trial
            }
            if {$best < 0.002} {
                break
            }
        }
    }
    return [list w [format %.3f $width] l [format %.3f $channel] nf $fingers]
}

# The hand model's times for 1 mA to bring a well to its trip, by each
# path at each corner: {corner {pw T nw T junction T junction_well W}}
proc ::terbik::size::reach_table {process sizes loads boxes} {
    set table [dict create]
    foreach corner [dict keys $terbik::corners] {
        dict set table $corner [terbik::model::reach [dict get $process $corner] $sizes \
            [load_at $loads $corner] $boxes]
    }
    return $table
}

# The slowest path and corner of a reach table, as {ns path corner}
proc ::terbik::size::slowest_reach {table} {
    set worst {}
    dict for {corner row} $table {
        foreach path {pw nw junction} {
            set time [dict get $row $path]
            if {$worst eq {} || $time > [lindex $worst 0]} {
                set worst [list $time $path $corner]
            }
        }
    }
    return $worst
}

# A region that even the widest switches cannot trip in time is refused.
proc ::terbik::size::check_reach {table name} {
    variable reach_limit_ns
    variable overdrives
    lassign [slowest_reach $table] time path corner
    if {$time > $reach_limit_ns} {
        set what [dict get {pw "from VDD into PW" nw "from NW to VSS" junction "from NW into PW"} $path]
        terbik::fail [format "%s is refused: with Mn1 and Mp0 at %g V of overdrive, 1 mA %s needs %.2f ns at %s\
            to bring a well to its trip, more than %g ns. Split it among several front ends (sensor grid)." \
            $name [lindex $overdrives end] $what $time $corner $reach_limit_ns]
    }
    return $time
}

# The well whose switch is widened: the one that the junction pulse
# brings to its trip first, at the corner where that takes longest.
proc ::terbik::size::leading_well {table} {
    set worst {}
    dict for {corner row} $table {
        if {$worst eq {} || [dict get $row junction] > [lindex $worst 0]} {
            set worst [list [dict get $row junction] [dict get $row junction_well]]
        }
    }
    return [lindex $worst 1]
}

# Steps the overdrive of the leading well's switch down the list until
# the junction pulse meets the target at every corner on the schematic.
# At each step Mn2 and Mp2 start from the hand model and are refined for
# the threshold, since the sense devices' currents move the wells too.
# Returns the sizes, the refined thresholds, the rounds taken and
# {well overdrive delays}.
proc ::terbik::size::widen {process sizes target loads work boxes region_boxes} {
    variable typical
    variable overdrives
    variable delay_target_ns
    set well [leading_well [reach_table $process $sizes $loads $boxes]]
    set tt_loads [load_at $loads $typical]
    set tried {}
    foreach chosen $overdrives {
        # the first step is the standard overdrive of the sizes given
        if {$chosen ne [lindex $overdrives 0]} {
            set pair [expr {$well eq "pw" ? [list $chosen ""] : [list "" $chosen]}]
            set sizes [hand_sizes [dict get $process $typical] $target $tt_loads $boxes {*}$pair]
            terbik::check_sizes $sizes "widening"
        }
        set dir [file join $work overdrive_$chosen]
        lassign [refine $sizes $target $loads $dir $boxes] refined reached round netlist
        set delays [junction_delays $netlist $loads $boxes $region_boxes [file join $dir junction]]
        lassign [slowest_delay $delays] time corner
        puts [format "widening: %s switch at %g V of overdrive, 1 mA from NW into PW sets the flag in %s at %s" \
            $well $chosen [format_delay $time] $corner]
        lappend tried [format "%g V: %s at %s" $chosen [format_delay $time] $corner]
        if {$time <= $delay_target_ns} {
            return [list $refined $reached $round [list $well $chosen $delays]]
        }
    }
    terbik::fail [format "no overdrive of the %s switch down to %g V sets the flag within %g ns of a 1 mA pulse from NW into PW at every corner (%s); split the region among several front ends (sensor grid)" \
        $well [lindex $overdrives end] $delay_target_ns [join $tried {, }]]
}

proc ::terbik::size::format_delay {time} {
    return [expr {[terbik::finite $time] ? [format "%.2f ns" $time] : "no flag"}]
}

# the slowest corner of {corner delay}, as {ns corner}
proc ::terbik::size::slowest_delay {delays} {
    if {![dict size $delays]} {
        terbik::fail "no junction delay to judge"
    }
    set worst {}
    dict for {corner time} $delays {
        if {$worst eq {} || [slower $time [lindex $worst 0]]} {
            set worst [list $time $corner]
        }
    }
    return $worst
}

# 1 when delay a is slower than b; a run that sets no flag (Inf) is
# slower than any time
proc ::terbik::size::slower {a b} {
    if {![terbik::finite $b]} {
        return 0
    }
    if {![terbik::finite $a]} {
        return 1
    }
    return [expr {$a > $b}]
}

# the junction pulse's delay at every corner, ns, with the sensor's box
# and the region's boxes
proc ::terbik::size::junction_delays {netlist loads boxes region_boxes dir} {
    set delays [dict create]
    foreach corner [dict keys $terbik::corners] {
        set setup [dict create netlist $netlist corner $corner loads [load_at $loads $corner] boxes $boxes \
            region_boxes $region_boxes dir [file join $dir $corner]]
        dict set delays $corner [terbik::threshold::junction_delay $setup]
    }
    return $delays
}

proc ::terbik::size::delay_note {widened} {
    variable overdrive
    lassign $widened well chosen delays
    lassign [slowest_delay $delays] time corner
    set levels [dict create pw $overdrive nw $overdrive]
    dict set levels $well $chosen
    return [format "1 mA from NW into PW sets the flag in %s at %s, the slowest corner (schematic, target %g ns), with Mn1 at %g V and Mp0 at %g V of overdrive at tt" \
        [format_delay $time] $corner $::terbik::size::delay_target_ns [dict get $levels pw] [dict get $levels nw]]
}

proc ::terbik::size::corner_table {process sizes loads {boxes {}}} {
    set table [dict create]
    foreach name [dict keys $terbik::corners] {
        foreach well {pw nw} {
            if {[catch {terbik::model::well [dict get $process $name] $sizes $well \
                    [dict get [load_at $loads $name] $well] $boxes} \
                    result options]} {
                if {[dict get $options -errorcode] ne "TERBIK"} {
                    return -options $options $result
                }
                terbik::fail "at $name: $result"
            }
            dict set table $name $well $result
        }
    }
    return $table
}

proc ::terbik::size::format_table {table} {
    set lines [list [format "%-8s %9s %9s %9s %9s" corner "vtrip_pw" "ith_pw" "vtrip_nw" "ith_nw"]]
    lappend lines [format "%-8s %9s %9s %9s %9s" "" V uA V uA]
    dict for {name row} $table {
        lappend lines [format "%-8s %9.3f %9.1f %9.3f %9.1f" $name \
            [dict get $row pw vtrip] [dict get $row pw ith_ua] \
            [dict get $row nw vtrip] [dict get $row nw ith_ua]]
    }
    return [join $lines \n]
}

proc ::terbik::size::design_text {sizes target loads {hand_only 0} {note ""} {region ""}} {
    set command "bin/terbik size --target [format %g $target]"
    if {$region ne ""} {
        append command " --region $region"
    } else {
        foreach well {pw nw} {
            if {[dict get $loads $well] != [dict get $terbik::model::loads $well]} {
                append command " --$well-load [format %g [dict get $loads $well]]"
            }
        }
    }
    if {$hand_only} {
        append command " --hand-only"
    }
    set lines [list "# generated by `terbik size`; remake with: $command"]
    if {$note ne ""} {
        lappend lines "# $note"
    }
    if {$region ne ""} {
        lappend lines "set region $region"
    }
    lappend lines "set target_ua [format %.1f $target]"
    lappend lines "set loads_pf {pw [format %g [dict get $loads pw]] nw [format %g [dict get $loads nw]]}"
    lappend lines "set sizes \{"
    foreach device $terbik::devices {
        dict with sizes $device {
            lappend lines [format "    %s {w %s l %s nf %d}" $device \
                [format %.3f $w] [format %.3f $l] $nf]
        }
    }
    lappend lines "\}"
    return [join $lines \n]\n
}
