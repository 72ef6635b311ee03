source [file join $terbik::here threshold.tcl]

namespace eval ::terbik::map {
    # a, b and c of the four terms of the Psub-Nwell topology factor, Table I
    # of "Laser attacks on integrated circuits: from CMOS to FD-SOI"
    variable coefficients {
        {0.5527  -2.16  4.396}
        {-0.4933 -2.448 4.297}
        {0.07375 -1.335 54.43}
        {0.1064  -1.117 11.03}
    }

    # Patches farther than this from a spot are left out. The factor there
    # is below 1.2e-4 of its peak.
    variable reach_um 150.0

    variable patch_um 1.0
    variable margin_um 10.0
    # At most 400 spots in the full map (finding R10). The bench's limit
    # of 40 keeps its 84 runs near 6 minutes on two cores.
    variable spots 400
    variable bench_spots 40
    variable grid_steps_um 0.5
    variable strengths {1 3 10}

    # the second method's bracket around the map strength, and its steps
    variable bracket {0.25 40.0}
    variable bisect_steps 8

    # Each compared spot is also run directly at these multiples of its own
    # bisected threshold. A direct run whose currents were halved or
    # doubled lands on the wrong side of the threshold at one of them.
    variable check_factors {0.7 1.4}

    # the NW threshold that sets the map strength, in A
    variable threshold_range {1e-5 1e-3}
    variable threshold_steps 10

    # timing as in the pulse benches
    variable rst_ns 5.0
    variable pulse_at_ns 25.0
    variable pulse_ns 60.0
    variable edge_ns 0.1
    variable read_after_ns 100.0
    variable flag_v 0.9
    variable out_load 10f

    variable magicrc {libs.tech magic ihp-sg13g2.magicrc}
}

proc ::terbik::map::usage {} {
    return "usage: terbik map ?--region NAME? ?--corner NAME? ?--spots N? ?--compare all|three? ?--jobs N? ?--work DIR? ?--doc DIR? ?--resume?\n       terbik map --bench   (the map bench under signoff: one strength, three spots compared)\n       terbik map alpha DISTANCE...   (the topology factor at each distance in um)"
}

proc ::terbik::map::main {argv} {
    if {[lindex $argv 0] eq "alpha"} {
        set distances [lrange $argv 1 end]
        if {![llength $distances]} {
            terbik::fail "no distance given\n[usage]"
        }
        foreach distance $distances {
            puts [format "%s %.9f" $distance [alpha $distance]]
        }
        return
    }
    set options [terbik::options [dict create --region guard8 --corner tt --spots "" --compare all \
        --jobs [terbik::cores] --work [file join $terbik::root build map] --doc ""] $argv [usage] {--bench --resume}]
    if {[dict get $options --bench]} {
        return [bench]
    }
    full $options
}

# the coefficient table, checked before any use
proc ::terbik::map::terms {} {
    variable coefficients
    if {[catch {llength $coefficients} count] || $count != 4} {
        terbik::fail "the coefficient table holds no four terms: '$coefficients'"
    }
    foreach term $coefficients {
        if {[catch {llength $term} size] || $size != 3} {
            terbik::fail "coefficient term '$term' is not a, b and c"
        }
        foreach value $term {
            if {![terbik::finite $value]} {
                terbik::fail "coefficient '$value' in term '$term' is not a number"
            }
        }
        if {[lindex $term 2] <= 0} {
            terbik::fail "coefficient term '$term' has a width c that is not positive"
        }
    }
    return $coefficients
}

proc ::terbik::map::check_distance {x} {
    variable reach_um
    if {![terbik::finite $x] || $x < 0} {
        terbik::fail "distance '$x' is not a length of 0 um or more"
    }
    if {$x > $reach_um} {
        terbik::fail "distance $x um lies past the $reach_um um that the map reaches"
    }
}

proc ::terbik::map::alpha {x} {
    check_distance $x
    set sum 0.0
    foreach term [terms] {
        lassign $term a b c
        set sum [expr {$sum + $a * exp(-((($x - $b) / $c) ** 2))}]
    }
    return $sum
}

# The N-type body of a cell from its GDS, flattened by Magic: the buried
# layer (Magic's dnwell) and the N-well, as lists of rectangles in um.
proc ::terbik::map::read_body {gds cell work} {
    variable magicrc
    if {![file exists $gds]} {
        terbik::fail "layout $gds not found"
    }
    if {[auto_execok magic] eq ""} {
        terbik::fail "magic is not on PATH"
    }
    set rc [file join [terbik::pdk_dir] {*}$magicrc]
    if {![file exists $rc]} {
        terbik::fail "Magic setup $rc not found"
    }
    file mkdir $work
    set flat [file join [file normalize $work] ${cell}_flat]
    file delete -force $flat.mag
    set script [list "gds read [list [file normalize $gds]]" "load [list $cell]" \
        "select top cell" "expand" "flatten ${cell}_flat" "load ${cell}_flat" \
        "puts \"terbik: scale \[cif scale out\]\"" "save [list $flat]" "quit -noprompt"]
    set path [file join $work body.tcl]
    terbik::write_file $path [join $script \n]\n
    set log [file join $work magic.log]
    set status [catch {exec magic -dnull -noconsole -rcfile $rc $path < /dev/null > $log 2>@1} message]
    set text [terbik::read_file $log]
    if {$status || ![regexp {terbik: scale ([0-9.eE+-]+)} $text -> scale] || ![file exists $flat.mag]} {
        terbik::fail "Magic could not flatten $cell from $gds (see $log)"
    }
    return [parse_mag [terbik::read_file $flat.mag] $scale $flat.mag]
}

# Rectangles of the layers in a saved .mag, scaled to um. A base of a
# bipolar device on the well plane is N-type body that the map would
# miss, so it is refused.
proc ::terbik::map::parse_mag {text scale source} {
    if {![terbik::finite $scale] || $scale <= 0} {
        terbik::fail "$source: scale '$scale' is not a positive length"
    }
    set layer ""
    set body [dict create buried {} wells {}]
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} {
            if {$layer in {nbase pbase}} {
                terbik::fail "$source: the layout holds $layer, a bipolar base in the well, which the map does not model"
            }
            continue
        }
        if {![string match "rect *" $line] || $layer ni {dnwell nwell}} {
            continue
        }
        set values [lrange $line 1 end]
        if {[llength $values] != 4 || [llength [lmap value $values {expr {[string is integer -strict $value] ? $value : [continue]}}]] != 4} {
            terbik::fail "$source: unreadable $layer line '$line'"
        }
        set rect [lmap value $values {expr {$value * $scale}}]
        dict lappend body [expr {$layer eq "dnwell" ? "buried" : "wells"}] $rect
    }
    if {![llength [dict get $body buried]]} {
        terbik::fail "$source: no buried layer, so the cell has no isolated P-well box"
    }
    return $body
}

proc ::terbik::map::overlap {one two} {
    lassign $one a1 b1 a2 b2
    lassign $two c1 d1 c2 d2
    set dx [expr {min($a2, $c2) - max($a1, $c1)}]
    set dy [expr {min($b2, $d2) - max($b1, $d1)}]
    if {$dx <= 0 || $dy <= 0} {
        return 0.0
    }
    return [expr {$dx * $dy}]
}

proc ::terbik::map::touch {one two} {
    lassign $one a1 b1 a2 b2
    lassign $two c1 d1 c2 d2
    return [expr {min($a2, $c2) >= max($a1, $c1) && min($b2, $d2) >= max($b1, $d1)}]
}

# a rectangle cut into equal pieces no larger than size by size
proc ::terbik::map::pieces {rect size} {
    lassign $rect x1 y1 x2 y2
    set nx [expr {max(1, int(ceil(($x2 - $x1) / $size - 1e-9)))}]
    set ny [expr {max(1, int(ceil(($y2 - $y1) / $size - 1e-9)))}]
    set dx [expr {($x2 - $x1) / $nx}]
    set dy [expr {($y2 - $y1) / $ny}]
    set list {}
    for {set i 0} {$i < $nx} {incr i} {
        for {set j 0} {$j < $ny} {incr j} {
            lappend list [list [expr {$x1 + $i * $dx}] [expr {$y1 + $j * $dy}] \
                [expr {$x1 + ($i + 1) * $dx}] [expr {$y1 + ($j + 1) * $dy}]]
        }
    }
    return $list
}

# Each box's buried layer must be one rectangle apart from every other,
# as the layout writer draws it, so that its ring lies along its edge.
proc ::terbik::map::check_boxes {buried} {
    set count [llength $buried]
    for {set i 0} {$i < $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            if {[touch [lindex $buried $i] [lindex $buried $j]]} {
                terbik::fail "the buried layer at [format %.2f,%.2f {*}[lrange [lindex $buried $i] 0 1]] touches another piece, so it is no single rectangular box"
            }
        }
    }
}

# Patches of at most patch_um squared, each with the area whose current
# flows into PW and the area whose current flows into the substrate. In a
# box, the buried layer's bottom faces the substrate everywhere. Its top
# faces PW, directly or through the sides of the N-wells that stand on it,
# except under the ring, whose outer side faces the substrate. N-well
# outside every box faces the substrate.
proc ::terbik::map::patches {body ring_um} {
    variable patch_um
    set buried [dict get $body buried]
    set wells [dict get $body wells]
    check_boxes $buried
    if {![terbik::finite $ring_um] || $ring_um <= 0} {
        terbik::fail "ring width '$ring_um' is not a positive length"
    }
    set list {}
    foreach box $buried {
        lassign $box x1 y1 x2 y2
        set inner [list [expr {$x1 + $ring_um}] [expr {$y1 + $ring_um}] \
            [expr {$x2 - $ring_um}] [expr {$y2 - $ring_um}]]
        foreach piece [pieces $box $patch_um] {
            set area [overlap $piece $piece]
            set clipped [clip $piece $inner]
            set ring 0.0
            foreach well $wells {
                set ring [expr {$ring + [overlap $piece $well]}]
                if {[llength $clipped]} {
                    set ring [expr {$ring - [overlap $clipped $well]}]
                }
            }
            lappend list [patch $piece [expr {$area - $ring}] [expr {$area + $ring}]]
        }
    }
    foreach well $wells {
        foreach piece [pieces $well $patch_um] {
            set outside [overlap $piece $piece]
            foreach box $buried {
                set outside [expr {$outside - [overlap $piece $box]}]
            }
            if {$outside > 1e-9} {
                lappend list [patch $piece 0.0 $outside]
            }
        }
    }
    return $list
}

proc ::terbik::map::clip {one two} {
    lassign $one a1 b1 a2 b2
    lassign $two c1 d1 c2 d2
    set rect [list [expr {max($a1, $c1)}] [expr {max($b1, $d1)}] [expr {min($a2, $c2)}] [expr {min($b2, $d2)}]]
    if {[lindex $rect 2] <= [lindex $rect 0] || [lindex $rect 3] <= [lindex $rect 1]} {
        return {}
    }
    return $rect
}

proc ::terbik::map::patch {piece pw substrate} {
    lassign $piece x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] \
        [expr {max($pw, 0.0)}] [expr {max($substrate, 0.0)}]]
}

# Sums of area times topology factor (um2) into PW and into the substrate
# at a spot, and the area left out beyond the map's reach.
proc ::terbik::map::sums {patches x y} {
    variable reach_um
    set terms [terms]
    lassign [lindex $terms 0] a1 b1 c1
    lassign [lindex $terms 1] a2 b2 c2
    lassign [lindex $terms 2] a3 b3 c3
    lassign [lindex $terms 3] a4 b4 c4
    set pw 0.0
    set substrate 0.0
    set left 0.0
    foreach patch $patches {
        lassign $patch px py apw asub
        set d [expr {hypot($px - $x, $py - $y)}]
        if {$d > $reach_um} {
            set left [expr {$left + $apw + $asub}]
            continue
        }
        set f [expr {$a1 * exp(-((($d - $b1) / $c1) ** 2)) + $a2 * exp(-((($d - $b2) / $c2) ** 2))
            + $a3 * exp(-((($d - $b3) / $c3) ** 2)) + $a4 * exp(-((($d - $b4) / $c4) ** 2))}]
        set pw [expr {$pw + $apw * $f}]
        set substrate [expr {$substrate + $asub * $f}]
    }
    return [list $pw $substrate $left]
}

# The box of the block whose size is that of the region's own box
proc ::terbik::map::region_box {buried box} {
    set found {}
    foreach rect $buried {
        lassign $rect x1 y1 x2 y2
        if {abs(($x2 - $x1) - [dict get $box l]) < 0.006 && abs(($y2 - $y1) - [dict get $box w]) < 0.006} {
            lappend found $rect
        }
    }
    if {[llength $found] != 1} {
        terbik::fail "[llength $found] boxes of the block measure [dict get $box l] by [dict get $box w] um, the region's own box; the map needs exactly one"
    }
    return [lindex $found 0]
}

# Spots at the centres of equal cells over the region and its margin, at
# the finest step (a multiple of grid_steps_um) that keeps at most limit
# spots.
proc ::terbik::map::grid {region margin limit} {
    variable grid_steps_um
    if {![string is integer -strict $limit] || $limit < 1} {
        terbik::fail "spot limit '$limit' is not a positive count"
    }
    lassign $region x1 y1 x2 y2
    set x0 [expr {$x1 - $margin}]
    set y0 [expr {$y1 - $margin}]
    set width [expr {$x2 - $x1 + 2 * $margin}]
    set height [expr {$y2 - $y1 + 2 * $margin}]
    for {set n 1} {1} {incr n} {
        set step [expr {$n * $grid_steps_um}]
        set nx [expr {int(ceil($width / $step - 1e-9))}]
        set ny [expr {int(ceil($height / $step - 1e-9))}]
        if {$nx * $ny <= $limit} {
            break
        }
    }
    set spots {}
    for {set j 0} {$j < $ny} {incr j} {
        for {set i 0} {$i < $nx} {incr i} {
            lappend spots [list [expr {$x0 + ($i + 0.5) * $width / $nx}] [expr {$y0 + ($j + 0.5) * $height / $ny}]]
        }
    }
    return [dict create step $step nx $nx ny $ny spots $spots outline [list $x0 $y0 [expr {$x0 + $width}] [expr {$y0 + $height}]]]
}

# the region's centre, the middle of its ring's lower side, and a spot at
# the margin's edge below the centre
proc ::terbik::map::compare_spots {region ring_um margin} {
    lassign $region x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    return [list centre [list $x [expr {($y1 + $y2) / 2.0}]] \
        ring [list $x [expr {$y1 + $ring_um / 2.0}]] \
        outside [list $x [expr {$y1 - $margin}]]]
}

proc ::terbik::map::ring_width {} {
    set text [terbik::read_file [file join $terbik::here magic box.tcl]]
    if {![regexp {variable ring_width ([0-9.]+)} $text -> width]} {
        terbik::fail "no ring_width in the box writer"
    }
    return $width
}

# One run: the currents of a spot, out of NW into PW and into the
# substrate, for one pulse, with the flag read as in the pulse benches.
proc ::terbik::map::deck {setup pw_a substrate_a title} {
    variable rst_ns
    variable pulse_at_ns
    variable pulse_ns
    variable edge_ns
    variable read_after_ns
    variable out_load
    foreach {name value} [list "current into PW" $pw_a "current into the substrate" $substrate_a] {
        if {![terbik::finite $value] || $value < 0} {
            terbik::fail "$name '$value' is not a current of 0 A or more"
        }
    }
    set read [expr {$pulse_at_ns + 2 * $edge_ns + $pulse_ns + $read_after_ns}]
    set lines [terbik::threshold::deck_head [dict merge $setup [dict create rst_ns $rst_ns]] "* $title"]
    set pulse [format "%gn %gn %gn %gn 1" $pulse_at_ns $edge_ns $edge_ns $pulse_ns]
    lappend lines [format "ipw NW PW pulse(0 %.6g %s)" $pw_a $pulse] \
        [format "isub NW 0 pulse(0 %.6g %s)" $substrate_a $pulse] \
        {*}[terbik::threshold::box_lines $setup] \
        "cout OUT 0 $out_load" \
        ".control" \
        [format "tran 0.1n %gn" [expr {$read + 0.8}]] \
        [format "meas tran out_v find v(out) at=%gn" $read] \
        ".endc" ".end"
    return [join $lines \n]\n
}

# netlist, models, ports and boxes of a block for the runs
proc ::terbik::map::setup {cell netlist boxes_path header corner dir} {
    set boxes [terbik::cell_boxes [terbik::read_boxes $boxes_path] $cell]
    if {![llength $boxes]} {
        terbik::fail "$boxes_path holds no isolated P-well box for $cell"
    }
    set setup [dict create cell $cell netlist [file normalize $netlist] boxes $boxes dir $dir \
        ports [terbik::threshold::cell_ports $netlist $cell]]
    if {$header ne ""} {
        dict set setup header $header
    } else {
        terbik::corner $corner
        dict set setup corner $corner
    }
    return $setup
}

# A pool of ngspice runs, each in its own folder with one thread. A run's
# callback gets its flag and may queue more runs, which go ahead of those
# waiting, so that a bisection never waits behind the whole map.
namespace eval ::terbik::map::pool {
    variable queue {}
    variable running 0
    variable failures {}
    variable outputs
    variable done 0
    variable resume 0
    variable reused 0
    variable voids_recorded 0
}

proc ::terbik::map::pool::submit {dir deck callback {first 0}} {
    variable queue
    set job [list $dir $deck $callback]
    if {$first} {
        set queue [linsert $queue 0 $job]
    } else {
        lappend queue $job
    }
}

proc ::terbik::map::pool::run {jobs} {
    variable queue
    variable running
    variable failures
    variable done
    set running 0
    set failures {}
    while {[llength $queue] || $running} {
        while {[llength $queue] && $running < $jobs} {
            set queue [lassign $queue job]
            start {*}$job
        }
        vwait ::terbik::map::pool::done
    }
    if {[llength $failures]} {
        set shown [lrange $failures 0 9]
        terbik::fail "[llength $failures] map runs failed\n[join $shown \n]"
    }
}

proc ::terbik::map::pool::start {dir deck callback} {
    variable running
    variable outputs
    variable resume
    if {$resume && [reusable $dir $deck]} {
        incr running
        after 0 [list ::terbik::map::pool::finish $dir $callback [terbik::read_file [file join $dir run.out]] 0 1]
        return
    }
    file delete -force $dir
    file mkdir $dir
    terbik::write_spiceinit $dir
    terbik::write_file [file join $dir run.sp] $deck
    set ::env(OMP_NUM_THREADS) 1
    set channel [open [list | sh -c {cd "$1" && exec ngspice -b run.sp 2>&1} sh $dir] r]
    fconfigure $channel -blocking 0
    set outputs($channel) ""
    fileevent $channel readable [list ::terbik::map::pool::collect $channel $dir $callback]
    incr running
}

# A run of a map cut short is taken again where its folder holds the same
# deck and an output that gives a flag.
proc ::terbik::map::pool::reusable {dir deck} {
    set path [file join $dir run.out]
    if {![file exists [file join $dir run.sp]] || ![file exists $path]} {
        return 0
    }
    if {[terbik::read_file [file join $dir run.sp]] ne $deck} {
        return 0
    }
    return [expr {![catch {::terbik::map::flag_of [terbik::read_file $path] 0}]}]
}

proc ::terbik::map::pool::collect {channel dir callback} {
    variable outputs
    append outputs($channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set output $outputs($channel)
    unset outputs($channel)
    set status [catch {close $channel} message]
    terbik::write_file [file join $dir run.out] $output
    finish $dir $callback $output $status 0
}

proc ::terbik::map::pool::finish {dir callback output status reuse} {
    variable running
    variable failures
    variable done
    variable reused
    variable voids_recorded
    incr running -1
    incr reused $reuse
    # a run voided by a time step too small stays a failed run; the full
    # map records it as such in its results instead of stopping
    if {$voids_recorded && [regexp -nocase {timestep too small} $output]} {
        if {[catch {uplevel #0 [list {*}$callback void]} message]} {
            lappend failures "$dir: $message"
        }
        incr done
        return
    }
    if {[catch {::terbik::map::flag_of $output $status} flag]} {
        lappend failures "$dir: $flag"
    } elseif {[catch {uplevel #0 [list {*}$callback $flag]} message]} {
        lappend failures "$dir: $message"
    }
    incr done
}

# 1 when the flag is set, 0 when not; a failed or voided run is an error
proc ::terbik::map::flag_of {output status} {
    variable flag_v
    if {$status} {
        terbik::fail "ngspice failed: [lindex [split [string trim $output] \n] end]"
    }
    foreach line [split $output \n] {
        if {[regexp -nocase {timestep too small|^\s*error\M|fatal|no such (vector|device)} $line]} {
            terbik::fail "ngspice reported: [string trim $line]"
        }
    }
    set out [dict get [terbik::read_figures $output out_v] out_v]
    return [expr {$out >= $flag_v}]
}

# A bisection on the logarithm of a scale of the spot's currents. Its
# state holds the bracket, the steps left and the outcome: below (the low
# end sets the flag), above (the high end does not) or the last bracket.
namespace eval ::terbik::map {
    variable bisections
}

proc ::terbik::map::bisect_start {key setup pw substrate low high steps} {
    variable bisections
    dict set bisections $key [dict create setup $setup pw $pw substrate $substrate \
        low $low high $high steps $steps left $steps state low result {}]
    bisect_submit $key $low low 1
}

proc ::terbik::map::bisect_submit {key scale name first} {
    variable bisections
    set state [dict get $bisections $key]
    set setup [dict get $state setup]
    set dir [file join [dict get $setup dir] bisect [string map {/ _} $key] $name]
    set pw [expr {$scale * [dict get $state pw]}]
    set substrate [expr {$scale * [dict get $state substrate]}]
    set title [format "bisection %s, scale %.6g: %.6g A into PW, %.6g A into the substrate" $key $scale $pw $substrate]
    pool::submit $dir [deck $setup $pw $substrate $title] [list ::terbik::map::bisect_step $key $scale] $first
}

proc ::terbik::map::bisect_step {key scale flag} {
    variable bisections
    set state [dict get $bisections $key]
    if {$flag eq "void"} {
        dict set bisections $key result [list void $scale]
        return
    }
    switch -- [dict get $state state] {
        low {
            if {$flag} {
                dict set bisections $key result [list below [dict get $state low]]
                return
            }
            dict set bisections $key state high
            bisect_submit $key [dict get $state high] high 1
            return
        }
        high {
            if {!$flag} {
                dict set bisections $key result [list above [dict get $state high]]
                return
            }
            dict set bisections $key state steps
        }
        steps {
            if {$flag} {
                dict set bisections $key high $scale
            } else {
                dict set bisections $key low $scale
            }
            dict set bisections $key left [expr {[dict get $state left] - 1}]
        }
    }
    set state [dict get $bisections $key]
    if {[dict get $state left] == 0} {
        dict set bisections $key result [list between [dict get $state low] [dict get $state high]]
        return
    }
    set middle [expr {sqrt([dict get $state low] * [dict get $state high])}]
    bisect_submit $key $middle [format step%02d [expr {[dict get $state steps] - [dict get $state left] + 1}]] 1
}

proc ::terbik::map::bisect_result {key} {
    variable bisections
    if {![dict exists $bisections $key] || ![llength [dict get $bisections $key result]]} {
        terbik::fail "bisection $key did not finish"
    }
    return [dict get $bisections $key result]
}

# Whether a direct run at a strength agrees with the bisected threshold
# for the same split: above the upper end it must set the flag, below the
# lower end it must not, and inside the last bracket either holds.
proc ::terbik::map::agrees {result strength flag} {
    if {$flag ni {0 1}} {
        terbik::fail "flag '$flag' is neither 1 nor 0"
    }
    if {![terbik::finite $strength] || $strength <= 0} {
        terbik::fail "strength '$strength' is not positive"
    }
    switch -- [lindex $result 0] {
        below {
            set lower 0.0
            set upper [lindex $result 1]
        }
        above {
            set lower [lindex $result 1]
            set upper Inf
        }
        between {
            lassign [lrange $result 1 2] lower upper
            if {![terbik::finite $lower] || ![terbik::finite $upper] || $lower >= $upper} {
                terbik::fail "bisection bracket '$result' is not a rising pair"
            }
        }
        default {
            terbik::fail "bisection result '$result' is none of below, above or between"
        }
    }
    if {$strength >= $upper} {
        return [expr {$flag == 1}]
    }
    if {$strength <= $lower} {
        return [expr {$flag == 0}]
    }
    return 1
}

proc ::terbik::map::record {key flag} {
    variable flags
    dict set flags $key $flag
}

# The geometry: patches of the block, the region's box and the grid
proc ::terbik::map::geometry {region cell work limit} {
    variable margin_um
    set boxes_path [file join $terbik::root design boxes.tcl]
    set boxes [terbik::read_boxes $boxes_path]
    set own [terbik::cell_boxes $boxes $region]
    if {[llength $own] != 1} {
        terbik::fail "$boxes_path holds [llength $own] boxes for region $region, not one"
    }
    set body [read_body [file join $terbik::root build gds $cell.gds] $cell $work]
    set ring [ring_width]
    set patches [patches $body $ring]
    set box [region_box [dict get $body buried] [lindex $own 0]]
    set grid [grid $box $margin_um $limit]
    return [dict create region $region body $body ring $ring patches $patches box $box grid $grid \
        compare [compare_spots $box $ring $margin_um] boxes_path $boxes_path]
}

# The whole map: the N-well threshold of the block, the map strength
# that makes the centre spot carry it, then every spot at each strength
# and the second method at the spots to compare.
proc ::terbik::map::map {setup geometry strengths compare jobs} {
    variable flags
    variable bisections
    variable threshold_range
    variable threshold_steps
    variable bracket
    variable bisect_steps
    variable check_factors
    set flags [dict create]
    set bisections [dict create]
    set dir [dict get $setup dir]

    lassign $threshold_range low high
    bisect_start threshold $setup 0.0 1.0 $low $high $threshold_steps
    pool::run $jobs
    set result [bisect_result threshold]
    if {[lindex $result 0] ne "between"} {
        terbik::fail "the N-well threshold of [dict get $setup cell] lies [lindex $result 0] [lindex $result 1] A, outside the range searched"
    }
    set threshold [expr {sqrt([lindex $result 1] * [lindex $result 2])}]
    set patches [dict get $geometry patches]
    lassign [dict get $geometry compare centre] cx cy
    lassign [sums $patches $cx $cy] cpw csub
    set strength [expr {$threshold / ($cpw + $csub)}]

    set spots [dict create]
    set index 0
    foreach spot [dict get [dict get $geometry grid] spots] {
        dict set spots [format s%03d $index] $spot
        incr index
    }
    set compared [dict get $geometry compare]
    dict for {name spot} $compared {
        dict set spots $name $spot
    }
    set currents [dict create]
    dict for {key spot} $spots {
        dict set currents $key [sums $patches {*}$spot]
    }

    set checked [expr {$compare eq "all" ? [dict keys $spots] : [dict keys $compared]}]
    lassign $bracket below above
    foreach key $checked {
        lassign [dict get $currents $key] pw substrate
        bisect_start $key $setup [expr {$pw * $strength}] [expr {$substrate * $strength}] \
            $below $above $bisect_steps
    }
    foreach times $strengths {
        dict for {key spot} $spots {
            direct_submit $setup $key $spot [dict get $currents $key] $strength $times x$times $times
        }
    }
    pool::run $jobs

    # every compared spot whose threshold the bisection bracketed, once
    # more just under and over that threshold
    set around [check_times $checked $compare]
    dict for {key times_list} $around {
        foreach times $times_list factor $check_factors {
            direct_submit $setup $key [dict get $spots $key] [dict get $currents $key] $strength $times t$factor t$factor
        }
    }
    pool::run $jobs

    set disagree {}
    foreach key $checked {
        set result [bisect_result $key]
        set runs {}
        foreach times $strengths {
            lappend runs $times $times
        }
        if {[dict exists $around $key]} {
            foreach times [dict get $around $key] factor $check_factors {
                lappend runs t$factor $times
            }
        }
        foreach {tag times} $runs {
            if {![dict exists $flags $key/$tag] || [dict get $flags $key/$tag] eq "void"
                    || [lindex $result 0] eq "void"} {
                continue
            }
            if {![agrees $result $times [dict get $flags $key/$tag]]} {
                lappend disagree [list $key $times [dict get $flags $key/$tag] $result]
            }
        }
    }
    return [dict create threshold $threshold strength $strength spots $spots currents $currents \
        flags $flags checked $checked results [dict filter $bisections script {key value} {expr {$key in $checked}}] \
        around $around disagree $disagree]
}

# One direct run of a spot at times the map strength, its flag recorded
# under the spot and tag. Every direct run of the map goes through here.
proc ::terbik::map::direct_submit {setup key spot currents strength times folder tag} {
    lassign $currents pw substrate
    set k [expr {$strength * $times}]
    set title [format "map spot %s at %.3f, %.3f um, %g times the map strength: %.6g A into PW, %.6g A into the substrate" \
        $key {*}$spot $times [expr {$k * $pw}] [expr {$k * $substrate}]]
    pool::submit [file join [dict get $setup dir] spots ${key}_$folder] \
        [deck $setup [expr {$k * $pw}] [expr {$k * $substrate}] $title] [list ::terbik::map::record $key/$tag]
}

# The strengths, in multiples of the map strength, at check_factors times
# the threshold of each compared spot. A spot whose bisection did not
# bracket its threshold has none, and with three spots compared, as in
# the bench, that fails, because its check could not run.
proc ::terbik::map::check_times {checked compare} {
    variable check_factors
    set around [dict create]
    foreach key $checked {
        set result [bisect_result $key]
        if {[lindex $result 0] ne "between"} {
            if {$compare eq "three"} {
                terbik::fail "the threshold at spot $key lies [describe $result], so it cannot be checked at [join $check_factors { and }] times itself"
            }
            continue
        }
        set threshold [expr {sqrt([lindex $result 1] * [lindex $result 2])}]
        dict set around $key [lmap factor $check_factors {expr {$factor * $threshold}}]
    }
    return $around
}

# share of grid spots flagged at one strength, in %
proc ::terbik::map::share {result geometry times} {
    lassign [count $result $geometry $times] flagged ran
    if {$ran == 0} {
        terbik::fail "every run at $times times the map strength voided"
    }
    return [expr {100.0 * $flagged / $ran}]
}

# spots flagged, spots whose run did not void, and the voided ones
proc ::terbik::map::count {result geometry times} {
    set total [llength [dict get [dict get $geometry grid] spots]]
    set flagged 0
    set voided {}
    for {set index 0} {$index < $total} {incr index} {
        set key [format s%03d/%s $index $times]
        if {![dict exists $result flags $key]} {
            terbik::fail "spot $key has no flag"
        }
        set flag [dict get $result flags $key]
        if {$flag eq "void"} {
            lappend voided [format s%03d $index]
            continue
        }
        incr flagged $flag
    }
    return [list $flagged [expr {$total - [llength $voided]}] $voided]
}

# the map bench under signoff: the first strength on at most bench_spots
# spots, and the second method at the centre, over the ring and outside
proc ::terbik::map::bench {} {
    variable bench_spots
    variable strengths
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            terbik::fail "$name is not set; the map bench runs under signoff"
        }
    }
    set work [file join $::env(SIGNOFF_DIR) map]
    set geometry [geometry guard8 bbics_guard8 $work $bench_spots]
    set setup [setup bbics_guard8 $::env(SIGNOFF_NETLIST) [dict get $geometry boxes_path] \
        $::env(SIGNOFF_HEADER) "" $work]
    set times [lindex $strengths 0]
    set result [map $setup $geometry [list $times] three [terbik::cores]]
    write_table [file join $work spots.tsv] $result $geometry [list $times]
    print_figures $result $geometry [list $times]
}

proc ::terbik::map::print_figures {result geometry strengths} {
    puts [format "spots = %d" [llength [dict get [dict get $geometry grid] spots]]]
    puts [format "step_um = %g" [dict get [dict get $geometry grid] step]]
    puts [format "ith_nw_ua = %.5g" [expr {[dict get $result threshold] * 1e6}]]
    puts [format "strength_na_um2 = %.5g" [expr {[dict get $result strength] * 1e9}]]
    foreach times $strengths {
        puts [format "flagged_x%s_pct = %.4g" $times [share $result $geometry $times]]
        set voided [lindex [count $result $geometry $times] 2]
        if {[llength $voided]} {
            puts [format "voided_x%s = %d" $times [llength $voided]]
        }
    }
    dict for {key state} [dict get $result results] {
        set outcome [dict get $state result]
        switch -- [lindex $outcome 0] {
            below {puts "# threshold at $key below [lindex $outcome 1] times the map strength"}
            above {puts "# threshold at $key above [lindex $outcome 1] times the map strength"}
            default {puts [format "threshold_%s_x = %.4g" $key [expr {sqrt([lindex $outcome 1] * [lindex $outcome 2])}]]}
        }
    }
    dict for {key times_list} [dict get $result around] {
        puts [format "# spot %s also run at %s times the map strength, %s times its threshold" \
            $key [join [lmap times $times_list {format %.4g $times}] " and "] [join $terbik::map::check_factors " and "]]
    }
    foreach miss [dict get $result disagree] {
        lassign $miss key times flag outcome
        puts "# disagreement: spot $key at $times times the map strength [expr {$flag ? {set} : {did not set}}] the flag, with the bisected threshold [describe $outcome]"
    }
    puts "disagree = [llength [dict get $result disagree]]"
}

proc ::terbik::map::write_table {path result geometry strengths} {
    set lines [list "# spot x_um y_um pw_um2 substrate_um2 threshold_x [join [lmap times $strengths {set _ flag_x$times}]]"]
    dict for {key spot} [dict get $result spots] {
        lassign [dict get $result currents $key] pw substrate
        set threshold -
        if {[dict exists $result results $key]} {
            set threshold [threshold_text [dict get $result results $key result]]
        }
        set line [format "%s %.3f %.3f %.5g %.5g %s" $key {*}$spot $pw $substrate $threshold]
        foreach times $strengths {
            append line " " [expr {[dict exists $result flags $key/$times] ? [dict get $result flags $key/$times] : "-"}]
        }
        lappend lines $line
    }
    terbik::write_file $path [join $lines \n]\n
}

# make map: every strength on the full grid, compared with the second
# method at every spot, into the map's document and picture
proc ::terbik::map::full {options} {
    variable spots
    variable strengths
    set region [dict get $options --region]
    terbik::region $region
    set cell bbics_$region
    set limit [dict get $options --spots]
    if {$limit eq ""} {
        set limit $spots
    }
    set compare [dict get $options --compare]
    if {$compare ni {all three}} {
        terbik::fail "--compare '$compare' is neither all nor three"
    }
    set jobs [dict get $options --jobs]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        terbik::fail "--jobs '$jobs' is not a positive count"
    }
    set work [dict get $options --work]
    set pool::resume [dict get $options --resume]
    set pool::reused 0
    set pool::voids_recorded 1
    set started [clock seconds]
    set name [terbik::run_name]
    set geometry [geometry $region $cell $work $limit]
    # a copy of its own, since every later extraction rewrites build/extracted
    set netlist [file join $work $cell.spice]
    file mkdir $work
    file copy -force [terbik::extract $cell] $netlist
    set setup [setup $cell $netlist [dict get $geometry boxes_path] "" [dict get $options --corner] $work]
    set result [map $setup $geometry $strengths $compare $jobs]
    set seconds [expr {[clock seconds] - $started}]
    write_table [file join $work spots.tsv] $result $geometry $strengths
    print_figures $result $geometry $strengths
    puts "map_seconds = $seconds"
    puts "map_runs_reused = $pool::reused"
    if {[dict get $options --doc] ne ""} {
        write_doc [dict get $options --doc] $result $geometry $strengths \
            [dict create name $name seconds $seconds jobs $jobs corner [dict get $options --corner] \
                region $region cell $cell compare $compare work $work limit $limit reused $pool::reused]
    }
    set voided 0
    foreach times $strengths {
        incr voided [llength [lindex [count $result $geometry $times] 2]]
    }
    dict for {key state} [dict get $result results] {
        incr voided [expr {[lindex [dict get $state result] 0] eq "void"}]
    }
    if {$voided} {
        terbik::fail "$voided map runs voided with a time step too small; the map counts the spots that ran and lists the others"
    }
}

# doc/laser_map.rst and its picture, from a full map
proc ::terbik::map::write_doc {dir result geometry strengths run} {
    file mkdir $dir
    set png [file join $dir laser_map.png]
    plot [file join [dict get $run work] plot] $png $result $geometry $strengths
    terbik::write_file [file join $dir laser_map.rst] [doc_text $result $geometry $strengths $run]
    set table [file join $dir laser_map.tsv]
    write_table $table $result $geometry $strengths
    terbik::write_file $table "# generated by `terbik map --doc [file tail $dir]`; remake with: make map\n[terbik::read_file $table]"
    puts "wrote [file join $dir laser_map.rst], $table and $png"
}

# The rows of a spot table as write_table writes it, each a dict of its
# columns. A line with the wrong count of columns fails.
proc ::terbik::map::read_spots {path} {
    set header ""
    set rows {}
    set number 0
    foreach line [split [terbik::read_file $path] \n] {
        incr number
        if {[regexp {^# spot } $line]} {
            set header [lrange $line 1 end]
            continue
        }
        if {[regexp {^\s*(#.*)?$} $line]} continue
        if {$header eq ""} {
            terbik::fail "$path line $number: a spot before the header"
        }
        if {[llength $line] != [llength $header]} {
            terbik::fail "$path line $number: [llength $line] columns, not the header's [llength $header]"
        }
        set row [dict create]
        foreach name $header value $line {
            dict set row $name $value
        }
        lappend rows $row
    }
    if {![llength $rows]} {
        terbik::fail "$path holds no spot"
    }
    return $rows
}

# The grid spots (s000 on) that their bisected thresholds put under times
# the map strength and those that they put over it, as {flagged quiet
# unsure}. A spot whose last bracket, one step wide, holds times is unsure,
# and one without a threshold fails.
proc ::terbik::map::threshold_count {rows times} {
    variable bracket
    variable bisect_steps
    set step [expr {([lindex $bracket 1] / [lindex $bracket 0]) ** (1.0 / 2 ** $bisect_steps)}]
    set flagged 0
    set quiet 0
    set unsure 0
    foreach row $rows {
        if {![regexp {^s[0-9]+$} [dict get $row spot]]} continue
        set text [dict get $row threshold_x]
        if {[regexp {^<(.*)$} $text -> bound] && [terbik::finite $bound]} {
            if {$bound <= $times} {incr flagged} else {incr unsure}
        } elseif {[regexp {^>(.*)$} $text -> bound] && [terbik::finite $bound]} {
            if {$bound >= $times} {incr quiet} else {incr unsure}
        } elseif {[terbik::finite $text] && $text > 0} {
            if {$text * sqrt($step) < $times} {
                incr flagged
            } elseif {$text / sqrt($step) > $times} {
                incr quiet
            } else {
                incr unsure
            }
        } else {
            terbik::fail "spot [dict get $row spot] has the threshold '$text', not one that a bisection gives"
        }
    }
    return [list $flagged $quiet $unsure]
}

proc ::terbik::map::plot {work png result geometry strengths} {
    if {[auto_execok gnuplot] eq ""} {
        terbik::fail "gnuplot not found on PATH (apt-get install gnuplot-nox)"
    }
    file mkdir $work
    set grid [dict get $geometry grid]
    lassign [dict get $grid outline] x0 y0 x1 y1
    set body [dict get $geometry body]
    set lines [list "set terminal pngcairo size 1400,[expr {260 * [llength $strengths] + 60}] noenhanced font ',10'" \
        "set output '$png'" "set multiplot layout [llength $strengths],1 title 'bbics_[dict get $geometry region] laser map (terbik map)'" \
        "set size ratio -1" "set xrange \[[expr {$x0 - 25}]:[expr {$x1 + 2}]\]" "set yrange \[[expr {$y0 - 2}]:[expr {$y1 + 2}]\]" \
        "set xlabel 'x (um)'" "set ylabel 'y (um)'" "set key outside right top"]
    lappend lines [format "set object 1 rect from %.3f,%.3f to %.3f,%.3f fs empty border lc rgb 'gray50' dt 2" $x0 $y0 $x1 $y1]
    set number 2
    foreach rect [dict get $body buried] {
        lappend lines [format "set object %d rect from %.3f,%.3f to %.3f,%.3f fs empty border lc rgb 'black' lw 1.5" \
            $number {*}$rect]
        incr number
    }
    foreach rect [dict get $body wells] {
        lappend lines [format "set object %d rect from %.3f,%.3f to %.3f,%.3f fs solid 0.25 noborder fc rgb 'royalblue'" \
            $number {*}$rect]
        incr number
    }
    foreach times $strengths {
        set data [file join $work x$times.dat]
        set rows {}
        set count [llength [dict get $grid spots]]
        for {set index 0} {$index < $count} {incr index} {
            set key [format s%03d $index]
            set flag [dict get $result flags $key/$times]
            lappend rows [format "%.3f %.3f %d" {*}[dict get $result spots $key] [expr {$flag eq "void" ? 2 : $flag}]]
        }
        terbik::write_file $data [join $rows \n]\n
        lappend lines [format "set title '%s times the map strength, %.4g %% of the spots that ran flagged'" \
            $times [share $result $geometry $times]] \
            "plot '$data' using 1:(\$3 == 1 ? \$2 : 1/0) with points pt 7 ps 1.2 lc rgb 'red' title 'flagged', '$data' using 1:(\$3 == 0 ? \$2 : 1/0) with points pt 6 ps 1.2 lc rgb 'dark-green' title 'quiet', '$data' using 1:(\$3 == 2 ? \$2 : 1/0) with points pt 2 ps 1.2 lc rgb 'black' title 'voided'"
    }
    lappend lines "unset multiplot"
    set script [file join $work map.gp]
    terbik::write_file $script [join $lines \n]\n
    if {[catch {exec gnuplot $script 2>@1} message]} {
        terbik::fail "gnuplot failed: $message"
    }
}

proc ::terbik::map::doc_text {result geometry strengths run} {
    variable reach_um
    variable patch_um
    variable margin_um
    variable bracket
    variable bisect_steps
    variable threshold_steps
    variable pulse_ns
    set grid [dict get $geometry grid]
    set count [llength [dict get $grid spots]]
    set cell [dict get $run cell]
    set region [dict get $run region]
    set runline [format "``make map`` at %s, %d s on %d cores at %s" [dict get $run name] \
        [dict get $run seconds] [dict get $run jobs] [dict get $run corner]]
    if {[dict exists $run reused] && [dict get $run reused] > 0} {
        set runline [format "``bin/terbik map --doc doc --resume`` at %s, %d s on %d cores at %s, which took %d runs from the folders of an earlier run" \
            [dict get $run name] [dict get $run seconds] [dict get $run jobs] [dict get $run corner] [dict get $run reused]]
    }
    lassign [dict get $geometry box] bx1 by1 bx2 by2
    set area_pw 0.0
    set area_sub 0.0
    foreach patch [dict get $geometry patches] {
        set area_pw [expr {$area_pw + [lindex $patch 2]}]
        set area_sub [expr {$area_sub + [lindex $patch 3]}]
    }
    lassign $bracket below above
    set step_pct [expr {100.0 * (pow($above / $below, 1.0 / (1 << $bisect_steps)) - 1.0)}]

    set text [list ".. generated by `terbik map --doc doc`; remake with: make map" "" \
        "Laser map of $cell" [string repeat = [string length "Laser map of $cell"]] ""]
    lappend text "The map asks where a laser spot over the guarded region $region sets the flag of $cell. Every spot of a grid is simulated on the extracted block, with the photocurrent that the spot would draw from the N-type body of the layout." ""
    lappend text "Photocurrent model" "------------------" ""
    lappend text "The photocurrent of a junction is the product of a laser strength K (A per um2), the junction's area and the topology factor alpha(x), the Gaussian sum of Eq. 2 in \"Laser attacks on integrated circuits: from CMOS to FD-SOI\" (section III.C) with the coefficients of its Table I, where x is the distance in um from the spot to the junction. The factor is used as published, with alpha(0) = [format %.4f [alpha 0]]. It falls to half of that at [format %.1f [half_distance]] um and keeps a long tail, so that alpha(20) = [format %.4f [alpha 20]] and alpha(60) = [format %.4f [alpha 60]]. Patches farther than $reach_um um from a spot are left out, where alpha is below 1.2e-4 of its peak." ""
    lappend text "``terbik map`` flattens the block's GDS in Magic and reads the buried layer (nBuLay) of every isolated P-well box and every N-well. It cuts them into patches of at most $patch_um um by $patch_um um. A patch's current flows out of NW into the P-side of its junction, as the table gives. The top-view area of a patch stands for each face." ""
    lappend text ".. list-table:: Faces of a patch" "   :header-rows: 1" "" \
        "   * - patch" "     - into PW" "     - into the substrate (VSS)" \
        "   * - buried layer under PW or under an N-well inside the ring" "     - its top face, or the sides of the N-well on it" "     - its bottom face" \
        "   * - buried layer under the ring" "     - none" "     - its bottom face and the ring's outer side" \
        "   * - N-well outside every box" "     - none" "     - its junction with the substrate" ""
    lappend text [format "On $cell the patches hold %.1f um2 that feed PW and %.1f um2 that feed the substrate. The ring is %.2f um wide, as the box writer draws it. At a spot, the current into PW is K times the sum of area times alpha over the patches, and likewise into the substrate. Both flow as one %g ns pulse, from NW into PW and from NW into the substrate, on the extracted netlist with the kit's isolbox for each box, the region idle, and the flag read 100 ns after the pulse ends, as in the pulse benches. One ngspice thread serves each run." \
        $area_pw $area_sub [dict get $geometry ring] $pulse_ns] ""
    lappend text "Grid and strength" "-----------------" ""
    lappend text [format "The grid covers the box of $region (%.2f um by %.2f um) and %g um around it, in %d by %d cells of %g um or less, one spot at each cell's centre (%d spots). The step is the finest multiple of 0.5 um that keeps at most %s spots." \
        [expr {$bx2 - $bx1}] [expr {$by2 - $by1}] $margin_um [dict get $grid nx] [dict get $grid ny] [dict get $grid step] $count [dict get $run limit]] ""
    lassign [dict get $geometry compare centre] cx cy
    lassign [sums [dict get $geometry patches] $cx $cy] cpw csub
    lappend text [format "The map strength K0 makes the spot at the centre of $region draw the N-well threshold of the block, the smallest %g ns pulse out of NW that sets the flag, bisected in %d steps on the same netlist: %.4g uA. The centre spot sums %.2f um2 into PW and %.2f um2 into the substrate, so K0 = %.4g uA/um2. The maps run at 1, 3 and 10 times K0 (%s)." \
        $pulse_ns $threshold_steps [expr {[dict get $result threshold] * 1e6}] $cpw $csub \
        [expr {[dict get $result strength] * 1e6}] $runline] ""
    lappend text "Results" "-------" ""
    lappend text ".. list-table:: Spots that set the flag ($runline)" "   :header-rows: 1" "" \
        "   * - strength" "     - K (uA/um2)" "     - spots flagged" "     - share (%)" "     - runs voided"
    set voids {}
    foreach times $strengths {
        lassign [count $result $geometry $times] flagged ran voided
        lappend text "   * - $times x K0" [format "     - %.4g" [expr {$times * [dict get $result strength] * 1e6}]] \
            [format "     - %d of %d" $flagged $ran] [format "     - %.1f" [share $result $geometry $times]] \
            "     - [llength $voided]"
        if {[llength $voided]} {
            lappend voids [format "%d at %s times K0 (%s)" [llength $voided] $times [join $voided {, }]]
        }
    }
    lappend text "" ".. image:: laser_map.png" "   :alt: flagged and quiet spots at each strength over the outline of the boxes (black) and N-wells (blue)" ""
    if {[llength $voids]} {
        lappend text "Runs voided by a time step too small are failed runs. Their spots are neither flagged nor quiet, the shares count the spots that ran, the second method is not compared there, and ``terbik map`` ends with an error after writing this page. Voided runs: [join $voids {; }]." ""
    }
    lappend text "Second method" "-------------" ""
    set checked [dict get $result checked]
    lappend text [format "At %s, the strength that just sets the flag for the spot's own split of currents is bisected on its logarithm, from %g to %g times K0 in %d steps, so that the last bracket spans %.1f %%. A direct run above the bracket must set the flag and one below it must not. Inside the bracket either outcome agrees. The comparison covers %d spots at each strength (%s)." \
        [expr {[dict get $run compare] eq "all" ? "every spot of the grid and at the three named below" : "three spots"}] $below $above $bisect_steps $step_pct [llength $checked] $runline] ""
    set around [dict get $result around]
    lappend text [format "Each of the %d spots whose threshold the bisection bracketed is also run directly at %s times that threshold, where a direct run that drew half or twice its currents would land on the wrong side. The %d spots left out have a threshold above %g K0 or below %g K0." \
        [dict size $around] [join $terbik::map::check_factors " and "] [expr {[llength $checked] - [dict size $around]}] $above $below] ""
    set named {}
    foreach {key words} {centre "at the centre" ring "over the ring" outside "outside, at the margin's edge"} {
        if {[dict exists $result results $key]} {
            set outcome [dict get $result results $key result]
            switch -- [lindex $outcome 0] {
                below {lappend named "below [lindex $outcome 1] K0 $words"}
                above {lappend named "above [lindex $outcome 1] K0 $words"}
                default {lappend named [format "%.3f K0 %s" [expr {sqrt([lindex $outcome 1] * [lindex $outcome 2])}] $words]}
            }
        }
    }
    if {[llength $named]} {
        lassign [dict get $geometry compare ring] rx ry
        lassign [dict get $geometry compare outside] ox oy
        lappend text [format "The threshold lies at %s. The spot over the ring is at %.2f, %.2f um and the one outside at %.2f, %.2f um, %g um below the box." \
            [join $named {, }] $rx $ry $ox $oy $margin_um] ""
    }
    set misses [dict get $result disagree]
    if {![llength $misses]} {
        lappend text "No spot disagrees." ""
    } else {
        lappend text ".. list-table:: Spots where the two methods disagree" "   :header-rows: 1" "" \
            "   * - spot" "     - strength" "     - direct run" "     - bisection"
        foreach miss $misses {
            lassign $miss key times flag outcome
            lappend text "   * - $key" "     - $times x K0" "     - [expr {$flag ? {flagged} : {quiet}}]" "     - [describe $outcome]"
        }
        lappend text ""
    }
    lappend text "What the model leaves out" "-------------------------" ""
    lappend text "The N-well and the buried layer are one node, so the well resistance between a patch and the front end's Mp2, and the voltage it would drop, are left out. The current follows the pulse at once, without the time that carriers take to diffuse to a junction, which spreads and delays the current of a distant patch. The faces of a junction are weighed by their top-view area, and the junctions of the drains in PW and NW, which would return current to the rails through the region's devices, are not sources. The factor was fitted on a Psub-Nwell junction of another process and is taken to hold for every junction here." ""
    return [join $text \n]
}

# the distance at which alpha falls to half its value at 0, to 0.1 um
proc ::terbik::map::half_distance {} {
    set half [expr {[alpha 0] / 2.0}]
    for {set x 0.0} {$x <= 100.0} {set x [expr {$x + 0.1}]} {
        if {[alpha $x] <= $half} {
            return $x
        }
    }
    terbik::fail "alpha does not fall to half within 100 um"
}

# a spot's bisected threshold in multiples of the map strength, as the
# table gives it: the middle of the last bracket, or <X and >X outside it
proc ::terbik::map::threshold_text {outcome} {
    switch -- [lindex $outcome 0] {
        below {return "<[lindex $outcome 1]"}
        above {return ">[lindex $outcome 1]"}
        between {return [format %.5g [expr {sqrt([lindex $outcome 1] * [lindex $outcome 2])}]]}
        void {return void}
    }
    terbik::fail "bisection result '$outcome' is none of below, above, between or void"
}

proc ::terbik::map::describe {outcome} {
    switch -- [lindex $outcome 0] {
        below {return "below [lindex $outcome 1] K0"}
        above {return "above [lindex $outcome 1] K0"}
        between {return [format "between %.4g and %.4g K0" {*}[lrange $outcome 1 2]]}
        void {return "voided at [lindex $outcome 1] K0"}
    }
    return $outcome
}
