source [file join $terbik::here model.tcl]

namespace eval ::terbik::readpath {
    # the bit's two states, Ohm, and the spread of every junction (sigma
    # over value)
    variable r_p 5000.0
    variable r_ap 12500.0
    variable spread 0.10

    # each state's margin to the trip point, in sigma of the combined
    # junction spread, at least
    variable min_margin_sigma 3.5

    # MnRd2 is set to this on-resistance at tt; both read devices keep
    # this length
    variable r_on2 1000.0
    variable read_length 0.5
    variable width_grid 0.01
    variable min_width 0.15

    # The bit branch carries the offset that puts the trip point below the
    # reference in two parts: a weaker MnRd1, whose on-resistance rises
    # with temperature, and the rhigh ROFF, whose resistance falls. The
    # split cancels the two between tt_cold and tt_hot.
    variable offset_width 2.0
    variable length_grid 0.005

    # rhigh as the kit models it (resistors_mod.lib and cornerRES.lib):
    # sheet resistance by res corner, 160 Ohm um of both heads over w, a
    # width short by 0.04 um in the subcircuit and again in the model, and
    # the temperature coefficients about 27 C
    variable rhigh {
        sheet {typ 1360.0 bcs 1020.0 wcs 1700.0}
        heads 160.0 narrowing 0.08 tc1 -2300e-6 tc2 2.1e-6 tnom 27.0
    }

    # The devices other than the read pair, which the sizing keeps. The
    # latch pairs and the precharge devices are long, because their
    # mismatch shifts the trip point, and with the shorter devices of the
    # first sizing 3 of 150 samples read a low-resistance bit wrong.
    variable fixed {
        mnl {w 2.000 l 0.500 nf 1}
        mpl {w 1.000 l 0.500 nf 1}
        mpc {w 2.000 l 0.500 nf 1}
        mni {w 0.300 l 0.130 nf 1}
        mpi {w 0.450 l 0.130 nf 1}
    }
    variable ports {VDD VSS RD PRE OUT OUTB BIT BITN REF REFN FLAG FLAGB}

    # The trim moves ROFF until the middle of the trip point's spread over
    # every corner and crossing, in the logarithm, lies within the
    # tolerance of the geometric mean of the two states.
    variable typical tt
    variable rounds 6
    variable refine_tolerance 0.005
    variable bisect_steps 12

    # RD rises at rd_ns and stays high for read_ns. PRE releases OUT and
    # OUTB pre_after_ns later, once the read devices are fully on, because
    # a latch released on RD's own edge decided while their on-resistance
    # still followed the edge (trip point 8.2 kOhm at 50 ps, 6.8 kOhm at
    # 300 ps, and a bit of R_P read wrong at 1 ns). The flag is sampled
    # sense_after_ns after RD crosses half supply.
    variable rd_ns 5.0
    variable pre_after_ns 1.0
    variable edge_ns 0.1
    variable read_ns 20.0
    variable sense_after_ns 5.0
    variable band 0.1

    variable sweep_ohm {5000 6000 7000 7500 7750 8000 8250 8500 9000 10000 12500}
}

proc ::terbik::readpath::usage {} {
    return "usage: terbik readpath ?--design FILE? ?--process FILE? ?--crossings-process FILE? ?--work DIR? ?--jobs N? ?--hand-only?\n       terbik readpath --trip NETLIST ?--corner NAME|all? ?--edge NS? ?--work DIR? ?--jobs N?   (the trip point of a netlist)\n       terbik readpath --bench   (the read bench under signoff)"
}

proc ::terbik::readpath::main {argv} {
    set options [terbik::options [dict create \
        --design [file join $terbik::root design rdsense.tcl] \
        --process [file join $terbik::root design process.tcl] \
        --crossings-process [file join $terbik::root design process_crossings.tcl] \
        --work [file join $terbik::root build readpath] --trip "" --corner tt --edge "" \
        --jobs [terbik::cores]] $argv [usage] {--bench --hand-only}]
    if {[dict get $options --bench]} {
        return [bench]
    }
    if {[dict get $options --edge] ne ""} {
        variable edge_ns
        set edge [dict get $options --edge]
        if {[dict get $options --trip] eq "" || ![terbik::finite $edge] || $edge <= 0} {
            terbik::fail "--edge takes a positive time in ns, with --trip"
        }
        set edge_ns $edge
    }
    set jobs [dict get $options --jobs]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        terbik::fail "--jobs '$jobs' is not a positive count"
    }
    if {[dict get $options --trip] ne "" && [dict get $options --corner] eq "all"} {
        return [print_corners [dict get $options --trip] [dict get $options --work] $jobs [dict get $options --edge]]
    }
    if {[dict get $options --trip] ne ""} {
        return [print_trip [dict get $options --trip] [dict get $options --corner] [dict get $options --work]]
    }
    size $options
}

proc ::terbik::readpath::reference_ohm {} {
    variable r_p
    variable r_ap
    # two series pairs of R_P and R_AP in parallel
    return [expr {($r_p + $r_ap) / 2.0}]
}

proc ::terbik::readpath::target_ohm {} {
    variable r_p
    variable r_ap
    return [expr {sqrt($r_p * $r_ap)}]
}

# sigma of ln(R_bit / R_ref) from the spread of the five junctions
proc ::terbik::readpath::sigma_log {} {
    variable r_p
    variable r_ap
    variable spread
    set pair [expr {hypot($spread * $r_p, $spread * $r_ap) / ($r_p + $r_ap)}]
    set reference [expr {$pair / sqrt(2.0)}]
    return [expr {hypot($spread, $reference)}]
}

# margins of both states to a trip point, in sigma
proc ::terbik::readpath::margins {trip} {
    variable r_p
    variable r_ap
    if {![terbik::finite $trip] || $trip <= 0} {
        terbik::fail "trip point '$trip' is not a resistance"
    }
    set sigma [sigma_log]
    return [dict create ap [expr {log($r_ap / $trip) / $sigma}] p [expr {log($trip / $r_p) / $sigma}]]
}

# every corner of the specification, then every crossing
proc ::terbik::readpath::corners {} {
    return [concat [dict keys $terbik::corners] [dict keys $terbik::crossings]]
}

# The least margin over the trip points of several corners, as
# {corner state sigma}. Of two equal margins the first found stays.
proc ::terbik::readpath::worst_margin {trips} {
    if {![dict size $trips]} {
        terbik::fail "no trip point to judge"
    }
    set worst {}
    dict for {corner trip} $trips {
        dict for {state margin} [margins $trip] {
            if {![llength $worst] || $margin < [lindex $worst 2]} {
                set worst [list $corner $state $margin]
            }
        }
    }
    return $worst
}

# The sizing's own check: the bit's read device is the weaker one, and
# the trip point of every corner and crossing leaves each state its
# margin.
proc ::terbik::readpath::check {sizes trips} {
    variable min_margin_sigma
    set bit [terbik::model::ratio $sizes mnrd1]
    set reference [terbik::model::ratio $sizes mnrd2]
    if {$bit >= $reference} {
        terbik::fail [format "MnRd1 (W/L %.3f) in the bit branch is not weaker than MnRd2 (W/L %.3f), which moves the trip point above the reference" \
            $bit $reference]
    }
    foreach corner [corners] {
        if {![dict exists $trips $corner]} {
            terbik::fail "no trip point at $corner"
        }
    }
    lassign [worst_margin $trips] corner state margin
    if {$margin < $min_margin_sigma} {
        terbik::fail [format "at %s the trip point %.0f Ohm leaves the %s state %.2f sigma, below the %.1f sigma required" \
            $corner [dict get $trips $corner] [string toupper $state] $margin $min_margin_sigma]
    }
}

# on-resistance near zero drain voltage, Ohm
proc ::terbik::readpath::on_resistance {parameters vdd ratio} {
    set overdrive [expr {$vdd - [dict get $parameters vt0]}]
    if {$overdrive <= 0} {
        terbik::fail "a read device is off at VDD = $vdd V"
    }
    return [expr {1e6 / ([dict get $parameters k_lin] * $ratio * $overdrive)}]
}

# resistance of an rhigh of size {w W l L} (um) at a corner, Ohm
proc ::terbik::readpath::resistor_ohm {size corner} {
    variable rhigh
    set parameters [terbik::corner $corner]
    set res [dict get $parameters res]
    if {![dict exists $rhigh sheet $res]} {
        terbik::fail "no rhigh sheet resistance for the res corner '$res' of $corner"
    }
    set w [dict get $size w]
    set l [dict get $size l]
    set delta [expr {[dict get $parameters temp] - [dict get $rhigh tnom]}]
    set scale [expr {1.0 + [dict get $rhigh tc1] * $delta + [dict get $rhigh tc2] * $delta ** 2}]
    return [expr {([dict get $rhigh heads] / $w + [dict get $rhigh sheet $res] * $l / ($w - [dict get $rhigh narrowing])) * $scale}]
}

# ROFF of the given resistance at tt, on the length grid
proc ::terbik::readpath::resistor_size {ohm} {
    variable rhigh
    variable offset_width
    variable length_grid
    set body [expr {$ohm - [dict get $rhigh heads] / $offset_width}]
    set length [expr {round($body * ($offset_width - [dict get $rhigh narrowing])
        / [dict get $rhigh sheet typ] / $length_grid) * $length_grid}]
    if {![terbik::finite $length] || $length < [dict get $terbik::rhigh_minimum l] - 1e-9} {
        terbik::fail [format "ROFF of %.0f Ohm needs an rhigh %.3f um long at %.1f um wide, below the kit's 0.5 um" \
            $ohm $length $offset_width]
    }
    return [list w [format %.3f $offset_width] l [format %.3f $length]]
}

# The bit branch wins where R_bit + R_off + R_on1 < R_ref + R_on2, so the
# trip point is R_ref + R_on2 - R_on1 - R_off. parameters are those of
# the process file at that corner.
proc ::terbik::readpath::hand_trip {parameters sizes corner} {
    set nmos [dict get $parameters nmos]
    set vdd [dict get $parameters vdd]
    return [expr {[reference_ohm] + [on_resistance $nmos $vdd [terbik::model::ratio $sizes mnrd2]]
        - [on_resistance $nmos $vdd [terbik::model::ratio $sizes mnrd1]] - [resistor_ohm [dict get $sizes roff] $corner]}]
}

# the hand trip point at every corner and crossing
proc ::terbik::readpath::hand_trips {process sizes} {
    set trips [dict create]
    foreach corner [corners] {
        if {![dict exists $process $corner]} {
            terbik::fail "the process parameters have no corner $corner"
        }
        dict set trips $corner [hand_trip [dict get $process $corner] $sizes $corner]
    }
    return $trips
}

# the process files of the corners and of the crossings, each of which
# must hold every one of its own
proc ::terbik::readpath::read_corners {path crossings_path} {
    return [dict merge [terbik::model::read_process $path] \
        [terbik::model::read_process $crossings_path [dict keys $terbik::crossings]]]
}

proc ::terbik::readpath::read_size {ratio} {
    variable read_length
    variable width_grid
    variable min_width
    if {![terbik::finite $ratio] || $ratio <= 0} {
        terbik::fail "W/L '$ratio' is not a positive ratio"
    }
    set width [expr {max($min_width, round($ratio * $read_length / $width_grid) * $width_grid)}]
    return [list w [format %.3f $width] l [format %.3f $read_length] nf 1]
}

# MnRd2 at its on-resistance. The offset R_ref minus the target is split
# between MnRd1 and ROFF in the ratio of their rise and fall from tt_cold
# to tt_hot, so that the trip point keeps its place over temperature.
proc ::terbik::readpath::hand_sizes {process} {
    variable r_on2
    variable fixed
    variable offset_width
    set unit [dict create]
    foreach corner {tt tt_cold tt_hot} {
        if {![dict exists $process $corner]} {
            terbik::fail "the process parameters have no corner $corner"
        }
        set parameters [dict get $process $corner]
        dict set unit $corner [on_resistance [dict get $parameters nmos] [dict get $parameters vdd] 1.0]
    }
    set rise [expr {([dict get $unit tt_hot] - [dict get $unit tt_cold]) / [dict get $unit tt]}]
    set probe [list w $offset_width l 1.0]
    set fall [expr {([resistor_ohm $probe tt_cold] - [resistor_ohm $probe tt_hot]) / [resistor_ohm $probe tt]}]
    if {!($rise > 0 && $fall > 0)} {
        terbik::fail [format "no split of the offset cancels over temperature: MnRd1 rises by %.3f and ROFF falls by %.3f" $rise $fall]
    }
    set total [expr {[reference_ohm] - [target_ohm]}]
    set mos [expr {$total * $fall / ($rise + $fall)}]
    return [dict merge $fixed [dict create \
        mnrd1 [read_size [expr {[dict get $unit tt] / ($r_on2 + $mos)}]] \
        mnrd2 [read_size [expr {[dict get $unit tt] / $r_on2}]] \
        roff [resistor_size [expr {$total - $mos}]]]]
}

# One read of the bit in one state. With spread on, each of the five
# junctions is drawn by agauss from the run's seed in the same order for
# both states, so that the two reads of a sample see the same chip.
proc ::terbik::readpath::deck {setup state spread} {
    variable r_p
    variable r_ap
    variable ports
    variable rd_ns
    variable pre_after_ns
    variable edge_ns
    variable read_ns
    variable sense_after_ns
    variable band
    variable spread_value
    if {$state ni {p ap}} {
        terbik::fail "state '$state' is neither p nor ap"
    }
    set rbit [expr {[dict exists $setup rbit] ? [dict get $setup rbit] : ($state eq "p" ? $r_p : $r_ap)}]
    set vdd [dict get $setup vdd]
    set lines [list [format "* read of a bit of %g Ohm (%s state)%s" $rbit [string toupper $state] \
        [expr {$spread ? ", junctions spread" : ""}]]]
    if {[dict exists $setup header]} {
        lappend lines ".include [dict get $setup header]"
    } else {
        set corner [dict get $setup corner]
        lappend lines [terbik::model_lines $corner] ".param vdd=[dict get [terbik::corner $corner] vdd]"
    }
    lappend lines ".include [dict get $setup netlist]" \
        "xdut $ports rdsense" \
        "vdd VDD 0 {vdd}" "vss VSS 0 0" \
        [format "vrd RD 0 pulse(0 {vdd} %gn %gn %gn %gn 1)" $rd_ns $edge_ns $edge_ns $read_ns] \
        [format "vpre PRE 0 pulse(0 {vdd} %gn %gn %gn %gn 1)" [expr {$rd_ns + $pre_after_ns}] $edge_ns $edge_ns \
            [expr {$read_ns - $pre_after_ns}]]
    if {$spread} {
        lappend lines [format ".param rbit='agauss(%g, %g, 1)'" $rbit [expr {$spread_value * $rbit}]]
        foreach pair {1 2} {
            lappend lines [format ".param rp%d='agauss(%g, %g, 1)' rap%d='agauss(%g, %g, 1)'" \
                $pair $r_p [expr {$spread_value * $r_p}] $pair $r_ap [expr {$spread_value * $r_ap}]]
        }
    } else {
        lappend lines [format ".param rbit=%g rp1=%g rap1=%g rp2=%g rap2=%g" $rbit $r_p $r_ap $r_p $r_ap]
    }
    set half [expr {$rd_ns + $edge_ns / 2.0}]
    set sense [expr {$half + $sense_after_ns}]
    set end [expr {$rd_ns + $edge_ns + $read_ns}]
    set level [expr {$state eq "p" ? (1.0 - $band) * $vdd : $band * $vdd}]
    lappend lines "rbit BIT BITN {rbit}" \
        "rref_p1 REF ref1 {rp1}" "rref_ap1 ref1 REFN {rap1}" \
        "rref_p2 REF ref2 {rp2}" "rref_ap2 ref2 REFN {rap2}" \
        ".control" \
        [format "tran 10p %gn" [expr {$end + 1.0}]] \
        [format "meas tran flag_v find v(flag) at=%gn" $sense] \
        [format "meas tran out_v find v(out) at=%gn" $sense] \
        [format "meas tran outb_v find v(outb) at=%gn" $sense] \
        [format "let outside = time * (v(flag) %s %g)" [expr {$state eq "p" ? "lt" : "gt"}] $level] \
        [format "meas tran last_s max outside from=%gn to=%gn" $half $end] \
        [format "meas tran top_v max v(flag) from=%gn to=%gn" $half $end] \
        [format "if top_v > %g" $level] \
        [format "meas tran settle_s when v(flag)=%g cross=last from=%gn to=%gn" $level $half $end] \
        "else" "let settle_s = 0" "print settle_s" "end" \
        "print @rbit\[r\] @rref_p1\[r\] @rref_ap1\[r\] @rref_p2\[r\] @rref_ap2\[r\]" \
        ".endc" ".end"
    return [join $lines \n]\n
}

namespace eval ::terbik::readpath {
    variable spread_value $spread
}

# Figures of one read: whether the flag reads the state, the differential
# of the latch at the sense instant (positive where it leans the right
# way, mV), and the time from RD at half supply until the flag settles in
# the band of its rail (ns). A flag that never left its band settled at 0.
proc ::terbik::readpath::read_figures {output state vdd} {
    variable band
    variable rd_ns
    variable edge_ns
    variable read_ns
    set figures [terbik::read_figures $output {flag_v out_v outb_v}]
    dict with figures {}
    if {$state eq "p"} {
        set ok [expr {$flag_v >= (1.0 - $band) * $vdd}]
        set dv [expr {($outb_v - $out_v) * 1e3}]
    } else {
        set ok [expr {$flag_v <= $band * $vdd}]
        set dv [expr {($out_v - $outb_v) * 1e3}]
    }
    set half [expr {$rd_ns + $edge_ns / 2.0}]
    set end [expr {$rd_ns + $edge_ns + $read_ns}]
    set times [terbik::read_figures $output {last_s settle_s}]
    # the last crossing into the band, 0 where the flag never left it
    set t_ns [expr {max(0.0, [dict get $times settle_s] * 1e9 - $half)}]
    if {[dict get $times last_s] * 1e9 >= $end - 0.011} {
        # still outside at the end of the read
        set t_ns $read_ns
    }
    return [dict create ok $ok dv_mv $dv t_ns $t_ns flag_v $flag_v]
}

proc ::terbik::readpath::run {setup state spread name} {
    set dir [file join [dict get $setup dir] $name]
    file delete -force $dir
    file mkdir $dir
    # under signoff the seed comes from the header's .option seed
    terbik::write_spiceinit $dir [expr {[dict exists $setup header] ? "none" : ""}]
    set path [file join $dir run.sp]
    terbik::write_file $path [deck $setup $state $spread]
    return [read_figures [terbik::ngspice $path] $state [dict get $setup vdd]]
}

# 1 where a bit of R_bit reads as the low-resistance state (flag high)
proc ::terbik::readpath::reads_low {setup rbit name} {
    set figures [run [dict merge $setup [dict create rbit $rbit]] p 0 $name]
    return [dict get $figures ok]
}

# Trip point by bisection of the bit resistance on its logarithm, between
# the two states, which must read as themselves first.
proc ::terbik::readpath::trip {setup} {
    variable r_p
    variable r_ap
    variable bisect_steps
    file mkdir [dict get $setup dir]
    if {![reads_low $setup $r_p low]} {
        terbik::fail [format "a bit of %g Ohm does not read as the low-resistance state" $r_p]
    }
    if {[reads_low $setup $r_ap high]} {
        terbik::fail [format "a bit of %g Ohm reads as the low-resistance state" $r_ap]
    }
    set lower $r_p
    set upper $r_ap
    for {set step 1} {$step <= $bisect_steps} {incr step} {
        set middle [expr {sqrt($lower * $upper)}]
        if {[reads_low $setup $middle [format step%02d $step]]} {
            set lower $middle
        } else {
            set upper $middle
        }
    }
    return [expr {sqrt($lower * $upper)}]
}

proc ::terbik::readpath::sweep {setup} {
    variable sweep_ohm
    set rows {}
    foreach rbit $sweep_ohm {
        set figures [run [dict merge $setup [dict create rbit $rbit]] p 0 sweep_$rbit]
        lappend rows [list $rbit [dict get $figures flag_v]]
    }
    return $rows
}

# The schematic netlist of trial sizes
proc ::terbik::readpath::schematic_netlist {sizes dir} {
    source [file join $terbik::here schematic.tcl]
    set design [trial_design $sizes $dir]
    terbik::schematic::main [list --design $design --boxes [file join $dir design boxes.tcl] \
        --sheets [file join $dir xschem] --netlists [file join $dir netlist] --benches [file join $dir benches]]
    return [file join $dir netlist rdsense.spice]
}

# The extracted layout of trial sizes. signoff holds the layout to the
# schematic netlist in build/netlist, so both are written there.
proc ::terbik::readpath::extracted_netlist {sizes dir} {
    source [file join $terbik::here schematic.tcl]
    source [file join $terbik::here layout.tcl]
    set design [trial_design $sizes $dir]
    terbik::schematic::main [list --design $design --boxes [file join $dir design boxes.tcl] \
        --sheets [file join $dir xschem] --benches [file join $dir benches]]
    terbik::layout::main [list --design $design --cells rdsense \
        --scripts [file join $dir layout] --boxes [file join $dir design boxes.tcl]]
    set path [file join $dir rdsense.spice]
    file copy -force [terbik::extract rdsense signoff/readpath.toml] $path
    return $path
}

# the design files beside the trial sizes, in a folder of the trial's own
proc ::terbik::readpath::trial_design {sizes dir} {
    file delete -force $dir
    file mkdir [file join $dir design]
    foreach path [glob [file join $terbik::root design *.tcl]] {
        file copy $path [file join $dir design]
    }
    terbik::write_file [file join $dir design rdsense.tcl] [design_text $sizes {}]
    return [file join $dir design bbics.tcl]
}

# The trip point of a netlist at every corner and crossing, each bisected
# by a terbik process of its own in its own folder, jobs at a time
proc ::terbik::readpath::corner_trips {netlist work jobs {edge ""}} {
    set tool [file join $terbik::root bin terbik]
    set commands [dict create]
    foreach corner [corners] {
        set command [list $tool readpath --trip $netlist --corner $corner --work $work]
        if {$edge ne ""} {
            lappend command --edge $edge
        }
        dict set commands $corner $command
    }
    set lines {}
    set trips [dict create]
    set results [terbik::run_commands $commands $jobs]
    foreach corner [corners] {
        lassign [dict get $results $corner] status output
        if {$status} {
            lappend lines "$corner: $output"
        } elseif {[catch {terbik::read_figures $output trip_ohm} figures]} {
            lappend lines "$corner: $figures in: [string trim $output]"
        } else {
            dict set trips $corner [dict get $figures trip_ohm]
        }
    }
    if {[llength $lines]} {
        terbik::fail "the trip point of $netlist failed\n[join $lines \n]"
    }
    return $trips
}

# the middle of the trip points' spread, in the logarithm
proc ::terbik::readpath::centre {trips} {
    set values [dict values $trips]
    return [expr {sqrt([tcl::mathfunc::min {*}$values] * [tcl::mathfunc::max {*}$values])}]
}

# Next resistance of ROFF from the points {R_off centre} so far. The trip
# point falls by about one ohm for each ohm of ROFF, which is the slope
# until two points of different resistance give a secant between -3 and
# -0.3; a step is kept within 500 Ohm.
proc ::terbik::readpath::trim_step {points target} {
    lassign [lindex $points end] x f
    set slope -1.0
    if {[llength $points] >= 2} {
        lassign [lindex $points end-1] x0 f0
        if {abs($x - $x0) > 1e-6} {
            set trial [expr {double($f - $f0) / ($x - $x0)}]
            if {[terbik::finite $trial] && $trial > -3.0 && $trial < -0.3} {
                set slope $trial
            }
        }
    }
    set step [expr {($target - $f) / $slope}]
    return [expr {$x + max(-500.0, min(500.0, $step))}]
}

# Trims ROFF until the middle of the trip points over every corner and
# crossing of the netlist that maker writes lies within the tolerance of
# the geometric mean of the two states.
proc ::terbik::readpath::refine {sizes work maker label jobs} {
    variable rounds
    variable refine_tolerance
    set target [target_ohm]
    set history {}
    for {set round 1} {$round <= $rounds} {incr round} {
        set dir [file join $work $label$round]
        set path [$maker $sizes $dir]
        set trips [corner_trips $path [file join $dir trips] $jobs]
        set middle [centre $trips]
        lassign [worst_margin $trips] corner state margin
        puts [format "%s round %d: trip points %.0f to %.0f Ohm, middle %.0f Ohm, least margin %.2f sigma (%s, %s), roff %s/%s" \
            $label $round [tcl::mathfunc::min {*}[dict values $trips]] [tcl::mathfunc::max {*}[dict values $trips]] \
            $middle $margin [string toupper $state] $corner [dict get $sizes roff w] [dict get $sizes roff l]]
        if {abs($middle / $target - 1.0) <= $refine_tolerance} {
            return [dict create sizes $sizes trips $trips round $round netlist $path]
        }
        set ohm [resistor_ohm [dict get $sizes roff] tt]
        lappend history [list $ohm $middle]
        dict set sizes roff [resistor_size [trim_step $history $target]]
    }
    terbik::fail [format "the %s missed the middle %.0f Ohm within %g%% after %d rounds; design left untouched" \
        $label $target [expr {100 * $refine_tolerance}] $rounds]
}

proc ::terbik::readpath::design_text {sizes notes} {
    variable r_p
    variable r_ap
    set lines [list "# generated by `terbik readpath`; remake with: bin/terbik readpath"]
    foreach note $notes {
        lappend lines "# $note"
    }
    lappend lines "set r_p_ohm [format %g $r_p]" "set r_ap_ohm [format %g $r_ap]" "set sizes \{"
    dict for {device size} $sizes {
        lappend lines "    $device [list $size]"
    }
    lappend lines "\}"
    return [join $lines \n]\n
}

proc ::terbik::readpath::size {options} {
    variable typical
    set process [read_corners [dict get $options --process] [dict get $options --crossings-process]]
    set sizes [hand_sizes $process]
    set hand [hand_trips $process $sizes]
    puts [format "hand: mnrd1 %s/%s, mnrd2 %s/%s, roff %s/%s, trip point %.0f Ohm at %s, %.0f to %.0f Ohm over the corners" \
        [dict get $sizes mnrd1 w] [dict get $sizes mnrd1 l] [dict get $sizes mnrd2 w] [dict get $sizes mnrd2 l] \
        [dict get $sizes roff w] [dict get $sizes roff l] [dict get $hand $typical] $typical \
        [tcl::mathfunc::min {*}[dict values $hand]] [tcl::mathfunc::max {*}[dict values $hand]]]
    set notes [list [format "hand trip point %.0f Ohm at %s, %.0f to %.0f Ohm over the corners and crossings" \
        [dict get $hand $typical] $typical [tcl::mathfunc::min {*}[dict values $hand]] [tcl::mathfunc::max {*}[dict values $hand]]]]
    set trips $hand
    if {![dict get $options --hand-only]} {
        set jobs [dict get $options --jobs]
        set result [refine $sizes [dict get $options --work] schematic_netlist schematic $jobs]
        set sizes [dict get $result sizes]
        lappend notes [format "trimmed in %d rounds to a middle of %.0f Ohm (schematic)" \
            [dict get $result round] [centre [dict get $result trips]]]

        # The wiring of the layout couples PRE and RD unequally into the
        # two sides and moves the trip point, so ROFF is trimmed again on
        # the layout drawn and extracted for each trial.
        set result [refine $sizes [dict get $options --work] extracted_netlist layout $jobs]
        set sizes [dict get $result sizes]
        set trips [dict get $result trips]
        lappend notes [format "trimmed in %d rounds to a middle of %.0f Ohm (extracted layout)" \
            [dict get $result round] [centre $trips]]
        set setup [dict create netlist [dict get $result netlist] corner $typical \
            vdd [dict get [terbik::corner $typical] vdd] dir [file join [dict get $options --work] sweep]]
        set rows [sweep $setup]
        terbik::write_file [file join [dict get $options --work] sweep.tsv] \
            [join [concat [list "# r_bit_ohm flag_v"] [lmap row $rows {join $row " "}]] \n]\n
        terbik::write_file [file join [dict get $options --work] corners.tsv] [corners_text $trips]
    }
    check $sizes $trips
    lassign [worst_margin $trips] corner state margin
    lappend notes [format "trip point %.0f Ohm at %s; least margin %.2f sigma to R_%s at %s (sigma of ln R %.4f)" \
        [dict get $trips $typical] $typical $margin [string toupper $state] $corner [sigma_log]]
    terbik::write_file [dict get $options --design] [design_text $sizes $notes]
    puts "wrote [dict get $options --design]"
}

# one line for each corner: trip point and both margins
proc ::terbik::readpath::corners_text {trips} {
    set lines [list "# corner trip_ohm margin_ap_sigma margin_p_sigma"]
    dict for {corner trip} $trips {
        set margins [margins $trip]
        lappend lines [format "%s %.0f %.2f %.2f" $corner $trip [dict get $margins ap] [dict get $margins p]]
    }
    return [join $lines \n]\n
}

# The read bench under signoff: one read in each state, with the
# junctions spread only where the header brings the kit's mismatch.
proc ::terbik::readpath::bench {} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            terbik::fail "$name is not set; the read bench runs under signoff"
        }
    }
    set vdd $::env(SIGNOFF_VDD)
    if {![terbik::finite $vdd] || $vdd <= 0} {
        terbik::fail "SIGNOFF_VDD is '$vdd', not a supply"
    }
    set header [terbik::read_file $::env(SIGNOFF_HEADER)]
    set spread [regexp {_mismatch\M} $header]
    set setup [dict create header $::env(SIGNOFF_HEADER) netlist $::env(SIGNOFF_NETLIST) vdd $vdd \
        dir [file join $::env(SIGNOFF_DIR) read]]
    set runs [dict create]
    foreach state {ap p} {
        dict set runs $state [run $setup $state $spread $state]
    }
    print_figures $runs
}

proc ::terbik::readpath::print_figures {runs} {
    foreach state {ap p} {
        puts [format "ok_%s = %d" $state [dict get $runs $state ok]]
    }
    foreach state {ap p} {
        puts [format "dv_%s_mv = %.1f" $state [dict get $runs $state dv_mv]]
    }
    set slowest [expr {max([dict get $runs ap t_ns], [dict get $runs p t_ns])}]
    puts [format "t_read_ns = %.4g" $slowest]
}

proc ::terbik::readpath::print_trip {netlist corner work} {
    if {![file exists $netlist]} {
        terbik::fail "netlist $netlist not found"
    }
    set vdd [dict get [terbik::corner $corner] vdd]
    set setup [dict create netlist [file normalize $netlist] corner $corner vdd $vdd \
        dir [file join $work trip_$corner]]
    set trip [trip $setup]
    set margins [margins $trip]
    puts [format "trip_ohm = %.0f" $trip]
    puts [format "margin_ap_sigma = %.2f" [dict get $margins ap]]
    puts [format "margin_p_sigma = %.2f" [dict get $margins p]]
}

# The trip point and both margins of a netlist at every corner and
# crossing, and the least margin. It fails where that is below the
# sizing's margin.
proc ::terbik::readpath::print_corners {netlist work jobs edge} {
    variable min_margin_sigma
    if {![file exists $netlist]} {
        terbik::fail "netlist $netlist not found"
    }
    set trips [corner_trips [file normalize $netlist] $work $jobs $edge]
    puts -nonewline [corners_text $trips]
    lassign [worst_margin $trips] corner state margin
    puts [format "least margin %.2f sigma to R_%s at %s" $margin [string toupper $state] $corner]
    if {$margin < $min_margin_sigma} {
        terbik::fail [format "at %s the trip point leaves the %s state %.2f sigma, below the %.1f sigma required" \
            $corner [string toupper $state] $margin $min_margin_sigma]
    }
}
