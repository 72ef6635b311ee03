source [file join $terbik::here model.tcl]

namespace eval ::terbik::threshold {
    # amplitude range in A, searched on its logarithm
    variable low 1e-6
    variable high 5e-3
    variable steps 12

    variable pulse_ns 60.0
    variable delay_ns 100.0
    variable edge_ns 0.1
    variable read_after_ns 100.0
    variable flag_v 0.9
    variable out_load 10f
}

proc ::terbik::threshold::usage {} {
    return "usage: terbik threshold --netlist FILE --corner NAME --well pw|nw ?--cell NAME? ?--pulse NS? ?--shunt OHM? ?--dir DIR? ?--design FILE? ?--boxes FILE?\n       (a --cell other than bbics is a block, whose wells carry no bench load)\n       terbik threshold --hit out|outb --netlist FILE --corner NAME ?--dir DIR? ?--design FILE? ?--boxes FILE?\n       terbik threshold --bench   (the thr bench under signoff)"
}

proc ::terbik::threshold::main {argv} {
    set options [terbik::options [dict create --netlist "" --corner tt --well "" --hit "" --pulse "" \
        --dir "" --shunt "" --cell bbics --design [file join $terbik::root design bbics.tcl] \
        --boxes [file join $terbik::root design boxes.tcl]] $argv [usage] --bench]
    if {[dict get $options --bench]} {
        return [bench [dict get $options --design]]
    }

    set netlist [dict get $options --netlist]
    if {$netlist eq "" || ![file exists $netlist]} {
        terbik::fail "netlist '$netlist' not found\n[usage]"
    }
    if {[dict get $options --hit] ne ""} {
        return [hit_main $options]
    }
    set well [dict get $options --well]
    check_well $well
    set setup [run_setup $options $well]
    if {[dict get $options --pulse] ne ""} {
        set pulse [dict get $options --pulse]
        if {![string is double -strict $pulse] || $pulse <= 0} {
            terbik::fail "pulse length '$pulse' is not a positive time in ns"
        }
        dict set setup pulse_ns $pulse
    }
    set shunt [dict get $options --shunt]
    if {$shunt ne "" && $shunt ne "open"} {
        if {![string is double -strict $shunt] || $shunt <= 0} {
            terbik::fail "shunt '$shunt' is not a positive resistance in Ohm or 'open'"
        }
        dict set setup shunt_ohm $shunt
    }
    set ith [find $setup $well]
    puts [format "ith_%s_ua = %.4g" $well [expr {$ith * 1e6}]]
}

# netlist, corner, design loads, boxes and run folder of a command line
proc ::terbik::threshold::run_setup {options name} {
    set corner [dict get $options --corner]
    terbik::corner $corner
    set design [terbik::read_design [dict get $options --design]]
    set dir [dict get $options --dir]
    if {$dir eq ""} {
        set dir [file join $terbik::root build threshold ${corner}_$name]
    }
    set cell [dict get $options --cell]
    set boxes [terbik::cell_boxes [terbik::read_boxes [dict get $options --boxes]] $cell]
    set netlist [file normalize [dict get $options --netlist]]
    set setup [dict create netlist $netlist corner $corner \
        loads [terbik::design_loads $design] boxes $boxes dir $dir]
    if {$cell ne "bbics"} {
        if {![llength $boxes]} {
            terbik::fail "[dict get $options --boxes] holds no isolated P-well box for $cell"
        }
        dict set setup cell $cell
        dict set setup ports [cell_ports $netlist $cell]
        dict set setup loads {}
    }
    return $setup
}

# ports of a block, which must hold those of the sensor
proc ::terbik::threshold::cell_ports {netlist cell} {
    set ports {}
    foreach line [split [terbik::read_file $netlist] \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name rest] && $name eq $cell} {
            set ports [regexp -all -inline {\S+} $rest]
            break
        }
    }
    if {![llength $ports]} {
        terbik::fail "$netlist holds no subcircuit $cell"
    }
    foreach port {VDD VSS PW NW RST OUT OUTB} {
        if {$port ni $ports} {
            terbik::fail "$cell in $netlist has no port $port"
        }
    }
    return $ports
}

proc ::terbik::threshold::check_well {well} {
    if {$well ni {pw nw}} {
        terbik::fail "well '$well' is neither pw nor nw"
    }
}

# Title, models or the signoff header, the sensor and its supplies, and
# RST released at 20 ns, or at rst_ns of the setup
proc ::terbik::threshold::deck_head {setup title} {
    set lines [list $title]
    if {[dict exists $setup header]} {
        lappend lines ".include [dict get $setup header]"
    } else {
        set corner [dict get $setup corner]
        lappend lines [terbik::model_lines $corner] ".param vdd=[dict get [terbik::corner $corner] vdd]"
    }
    lappend lines ".include [dict get $setup netlist]"
    if {[dict exists $setup cell]} {
        # the region idles: its inputs low, its outputs loaded lightly; a
        # block solves with KLU, as its bench does
        lappend lines ".option klu" "xdut [dict get $setup ports] [dict get $setup cell]"
        foreach port [dict get $setup ports] {
            if {$port ni {VDD VSS PW NW RST OUT OUTB}} {
                lappend lines "rtie_$port $port VSS 10k"
            }
        }
    } else {
        lappend lines "xdut VDD VSS PW NW RST OUT OUTB bbics"
    }
    # the operating point seeded with the flag clear, as in the benches
    lappend lines "vdd VDD 0 {vdd}" \
        "vss VSS 0 0" \
        [format "vrst RST 0 pulse({vdd} 0 %gn 100p 100p 1 2)" \
            [expr {[dict exists $setup rst_ns] ? [dict get $setup rst_ns] : 20}]] \
        [terbik::nodeset_line]
    return $lines
}

# One transient with a pulse of the given amplitude (A). The setup names
# the netlist and either a header file with models and VDD, or a corner.
proc ::terbik::threshold::deck {setup well amplitude} {
    variable pulse_ns
    variable delay_ns
    variable edge_ns
    variable read_after_ns
    set width [expr {[dict exists $setup pulse_ns] ? [dict get $setup pulse_ns] : $pulse_ns}]
    set read [expr {$delay_ns + 2 * $edge_ns + $width + $read_after_ns}]
    set where [expr {$well eq "pw" ? "into the P-well" : "out of the N-well"}]

    set lines [deck_head $setup [format "* threshold run, %g ns pulse of %.6g A %s" $width $amplitude $where]]
    set pulse [format "pulse(0 %.6g %gn %gn %gn %gn 1)" $amplitude $delay_ns $edge_ns $edge_ns $width]
    if {$well eq "pw"} {
        lappend lines "ipulse VDD PW $pulse"
    } else {
        lappend lines "ipulse NW VSS $pulse"
    }
    # the substrate path to the VSS taps of other blocks, which extraction
    # does not see
    if {[dict exists $setup shunt_ohm]} {
        lappend lines [format "rshunt PW VSS %g" [dict get $setup shunt_ohm]]
    }
    lappend lines {*}[deck_loads $setup] \
        ".control" \
        [format "tran 0.1n %gn" [expr {$read + 1.0}]] \
        [format "meas tran out_v find v(out) at=%gn" $read] \
        ".endc" ".end"
    return [join $lines \n]\n
}

namespace eval ::terbik::threshold {
    # the pulse of the delay rows, from NW into PW across the junction of
    # the boxes, and the window after its onset in which OUT must rise
    variable junction_amplitude 1e-3
    variable junction_window_ns 30.0
}

# One transient with the delay rows' pulse from NW into PW. The wells are
# loaded as the region loads them: the junction between them across
# them, and each to ground by its own capacitance less that junction.
# The region's boxes (region_boxes of the setup) are the kit's isolbox,
# whose junction grows as the wells move towards each other, and only
# the rest of the region's loads is linear.
proc ::terbik::threshold::junction_deck {setup} {
    variable delay_ns
    variable edge_ns
    variable pulse_ns
    variable junction_amplitude
    variable junction_window_ns
    set lines [deck_head $setup [format "* junction run, %g ns pulse of %.6g A from the N-well into the P-well" \
        $pulse_ns $junction_amplitude]]
    lappend lines [format "ijunction NW PW pulse(0 %.6g %gn %gn %gn %gn 1)" $junction_amplitude \
        $delay_ns $edge_ns $edge_ns $pulse_ns]
    set loads [dict get $setup loads]
    set junction [expr {[dict exists $loads pwnw] ? [dict get $loads pwnw] : 0.0}]
    set own [dict create pw [expr {[dict get $loads pw] - $junction}] nw [expr {[dict get $loads nw] - $junction}]]
    foreach well {pw nw} {
        if {!([dict get $own $well] > 0)} {
            terbik::fail [format "the load of %s (%g pF) is not larger than the junction between the wells (%g pF)" \
                [string toupper $well] [dict get $loads $well] $junction]
        }
    }
    set region_boxes [expr {[dict exists $setup region_boxes] ? [dict get $setup region_boxes] : {}}]
    if {[llength $region_boxes]} {
        set vdd [dict get [terbik::corner [dict get $setup corner]] vdd]
        foreach key {pw_v nw_v} {
            if {![dict exists $loads $key]} {
                terbik::fail "the region's loads hold no $key, the bias of their measurement"
            }
        }
        set pw_reverse [expr {$vdd - [dict get $loads pw_v]}]
        set nw_reverse [expr {$vdd - [dict get $loads nw_v]}]
        foreach box $region_boxes {
            set junction [expr {$junction - [dict get [terbik::model::box_capacitance $box $pw_reverse $pw_reverse] pwnw]}]
            dict set own nw [expr {[dict get $own nw] - [dict get [terbik::model::box_capacitance $box $nw_reverse $nw_reverse] nwsub]}]
        }
        # the measured junction and the isolbox's own differ by the wiring
        # between the wells and by rounding, which may leave a little below zero
        set junction [expr {max($junction, 0.0)}]
        if {!([dict get $own nw] > 0)} {
            terbik::fail [format "the load of NW (%g pF) is smaller than the region's boxes alone" [dict get $loads nw]]
        }
    }
    foreach well {pw nw} {
        lappend lines [format "c%s %s 0 %.6gp" $well [string toupper $well] [dict get $own $well]]
    }
    if {$junction > 0} {
        lappend lines [format "cpwnw PW NW %.6gp" $junction]
    }
    set boxes [expr {[dict exists $setup boxes] ? [dict get $setup boxes] : {}}]
    dict set setup boxes [concat $boxes $region_boxes]
    lappend lines {*}[box_lines $setup] "cout OUT 0 $::terbik::threshold::out_load" \
        ".control" \
        [format "tran 0.1n %gn" [expr {$delay_ns + $junction_window_ns}]] \
        [format "let since_onset_ns = time * 1e9 - %g" $delay_ns] \
        [format "meas tran out_peak_v max v(out) from=%gn to=%gn" $delay_ns [expr {$delay_ns + $junction_window_ns}]] \
        "if out_peak_v >= $::terbik::threshold::flag_v" \
        [format "meas tran t_junction_ns find since_onset_ns when v(out)=%g rise=1 from=%gn" \
            $::terbik::threshold::flag_v $delay_ns] \
        "end" \
        ".endc" ".end"
    return [join $lines \n]\n
}

# Delay from the onset of the junction pulse until OUT reaches 0.9 V, ns,
# or Inf when OUT does not reach it within the window. An ngspice error
# fails.
proc ::terbik::threshold::junction_delay {setup} {
    set dir [dict get $setup dir]
    file delete -force $dir
    file mkdir $dir
    terbik::write_spiceinit $dir
    set path [file join $dir run.sp]
    terbik::write_file $path [junction_deck $setup]
    return [read_junction_delay [terbik::ngspice $path]]
}

# the delay from a junction run's output, Inf when OUT stayed below the
# flag level; a missing or garbled figure fails
proc ::terbik::threshold::read_junction_delay {output} {
    set peak [dict get [terbik::read_figures $output out_peak_v] out_peak_v]
    if {$peak < $::terbik::threshold::flag_v} {
        return Inf
    }
    return [dict get [terbik::read_figures $output t_junction_ns] t_junction_ns]
}

# The junctions of each isolated P-well box, which extraction leaves out:
# one kit isolbox between PW, NW and the substrate. Under signoff its header
# brings diodes.lib already.
proc ::terbik::threshold::box_lines {setup} {
    if {![dict exists $setup boxes] || ![llength [dict get $setup boxes]]} {
        return {}
    }
    set lines {}
    if {![dict exists $setup header]} {
        lappend lines ".include [file join [terbik::model_dir] diodes.lib]"
    }
    set number 0
    foreach box [dict get $setup boxes] {
        lappend lines [format "xbox%d PW NW 0 isolbox l=%su w=%su" [incr number] \
            [dict get $box l] [dict get $box w]]
    }
    return $lines
}

# the boxes and the bench loads of PW, NW and OUT; a block's wells carry
# its region and no bench load
proc ::terbik::threshold::deck_loads {setup} {
    variable out_load
    set lines [box_lines $setup]
    if {[dict size [dict get $setup loads]]} {
        lappend lines "cpw PW 0 [dict get $setup loads pw]p" "cnw NW 0 [dict get $setup loads nw]p"
    }
    return [concat $lines [list "cout OUT 0 $out_load"]]
}

# 1 when the flag is set, 0 when not. A failed run or a missing value is
# an error, never an unflagged run.
proc ::terbik::threshold::flagged {setup well amplitude name} {
    variable flag_v
    set dir [file join [dict get $setup dir] $name]
    file delete -force $dir
    file mkdir $dir
    terbik::write_spiceinit $dir
    set path [file join $dir run.sp]
    terbik::write_file $path [deck $setup $well $amplitude]
    set output [terbik::ngspice $path]
    set out [dict get [terbik::read_figures $output out_v] out_v]
    return [expr {$out >= $flag_v}]
}

# Bisection on the logarithm of the amplitude; returns the threshold in A.
proc ::terbik::threshold::find {setup well} {
    variable low
    variable high
    variable steps
    check_well $well
    file mkdir [dict get $setup dir]
    set lower [expr {[dict exists $setup low] ? [dict get $setup low] : $low}]
    set upper [expr {[dict exists $setup high] ? [dict get $setup high] : $high}]

    if {[flagged $setup $well $lower ${well}_low]} {
        terbik::fail [format "%s: %.3g uA already sets the flag, so the range does not bracket the threshold" \
            $well [expr {$lower * 1e6}]]
    }
    if {![flagged $setup $well $upper ${well}_high]} {
        terbik::fail [format "%s: %.3g uA does not set the flag, so the range does not bracket the threshold" \
            $well [expr {$upper * 1e6}]]
    }
    for {set step 1} {$step <= $steps} {incr step} {
        set middle [expr {sqrt($lower * $upper)}]
        if {[flagged $setup $well $middle [format %s_%02d $well $step]]} {
            set upper $middle
        } else {
            set lower $middle
        }
    }
    return [expr {sqrt($lower * $upper)}]
}

# distance of the hand model from the bisection, in % of the latter
proc ::terbik::threshold::error_pct {hand simulated} {
    foreach {name value} [list hand $hand simulated $simulated] {
        if {![terbik::finite $value] || $value <= 0} {
            terbik::fail "$name threshold '$value' is not a positive number"
        }
    }
    return [expr {abs(double($hand) - $simulated) / $simulated * 100.0}]
}

# The process table holds each corner at its own supply and temperature
# only, so a run that signoff moves off them (--at vdd=..., temp=...) is
# refused rather than judged against the corner's hand figure.
proc ::terbik::threshold::check_run_corner {parameters corner} {
    foreach {key name} {vdd SIGNOFF_VDD temp SIGNOFF_TEMP} {
        set given $::env($name)
        if {![terbik::finite $given]} {
            terbik::fail "$name is '$given', not a number"
        }
        set expected [dict get $parameters $key]
        if {abs($given - $expected) > 1e-6} {
            terbik::fail "run at $key $given, but the process table holds corner $corner at $key $expected only, so the hand model has no figure for this run"
        }
    }
}

# the corners' process table beside the design, or the crossings' one
proc ::terbik::threshold::process_table {design_path corner} {
    set folder [file dirname $design_path]
    if {[terbik::is_crossing $corner]} {
        return [terbik::model::read_process [file join $folder process_crossings.tcl] \
            [dict keys $terbik::crossings]]
    }
    return [terbik::model::read_process [file join $folder process.tcl]]
}

# The thr bench: both thresholds on the netlist that signoff hands over,
# and the distance of the hand model from each.
proc ::terbik::threshold::bench {design_path} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            terbik::fail "$name is not set; the thr bench runs under signoff"
        }
    }
    set corner $::env(SIGNOFF_CORNER)
    set design [terbik::read_design $design_path]
    set process [process_table $design_path $corner]
    if {![dict exists $process $corner]} {
        terbik::fail "no process parameters for corner $corner"
    }
    check_run_corner [dict get $process $corner] $corner
    set loads [terbik::design_loads $design]
    set boxes [terbik::cell_boxes [terbik::read_boxes [file join [file dirname $design_path] boxes.tcl]] bbics]
    set setup [dict create header $::env(SIGNOFF_HEADER) netlist $::env(SIGNOFF_NETLIST) \
        corner $corner loads $loads boxes $boxes dir [file join $::env(SIGNOFF_DIR) threshold]]
    foreach well {pw nw} {
        set ith [expr {[find $setup $well] * 1e6}]
        set hand [dict get [terbik::model::well [dict get $process $corner] \
            [dict get $design sizes] $well [dict get $loads $well] $boxes] ith_ua]
        puts [format "ith_%s_ua = %.5g" $well $ith]
        puts [format "hand_%s_ua = %.5g" $well $hand]
        puts [format "err_%s_pct = %.4g" $well [error_pct $hand $ith]]
    }
}

namespace eval ::terbik::threshold {
    # Every hit is run, without bisection, because the clearing is not
    # monotonic in the amplitude.
    variable hit_amplitudes {1e-6 2e-6 5e-6 1e-5 2e-5 5e-5 1e-4 2e-4 5e-4 1e-3 2e-3 5e-3}
    variable hit_ns 50.0
    variable set_ns 25.0
    variable set_width_ns 10.0
    variable set_amplitude 1e-3
    variable set_read_ns 49.0
}

proc ::terbik::threshold::check_drain {drain} {
    if {$drain ni {out outb}} {
        terbik::fail "drain '$drain' is neither out nor outb"
    }
}

# One transient on a set flag: 1 mA out of NW sets it, then a 60 ns hit
# flows into OUT's N+ drain (OUT to PW) or out of OUTB's P+ drain (NW to
# OUTB). Both push the latch towards a cleared flag.
proc ::terbik::threshold::hit_deck {setup drain amplitude} {
    variable pulse_ns
    variable edge_ns
    variable read_after_ns
    variable hit_ns
    variable set_ns
    variable set_width_ns
    variable set_amplitude
    variable set_read_ns
    check_drain $drain
    set read [expr {$hit_ns + 2 * $edge_ns + $pulse_ns + $read_after_ns}]
    set where [expr {$drain eq "out" ? "into the N+ drains on OUT" : "out of the P+ drains on OUTB"}]

    set lines [deck_head $setup [format "* hit run on a set flag, %g ns of %.6g A %s" $pulse_ns $amplitude $where]]
    lappend lines [format "iset NW VSS pulse(0 %.6g %gn %gn %gn %gn 1)" $set_amplitude $set_ns $edge_ns $edge_ns $set_width_ns]
    set hit [format "pulse(0 %.6g %gn %gn %gn %gn 1)" $amplitude $hit_ns $edge_ns $edge_ns $pulse_ns]
    if {$drain eq "out"} {
        lappend lines "iout OUT PW $hit"
    } else {
        lappend lines "ioutb NW OUTB $hit"
    }

    lappend lines {*}[deck_loads $setup] \
        ".control" \
        [format "tran 0.1n %gn" [expr {$read + 1.0}]] \
        [format "meas tran out_set_v find v(out) at=%gn" $set_read_ns] \
        [format "meas tran out_v find v(out) at=%gn" $read] \
        ".endc" ".end"
    return [join $lines \n]\n
}

# 1 when the hit cleared the flag, 0 when the flag held. A flag that was
# not set before the hit says nothing about the hit, so it is an error.
proc ::terbik::threshold::hit_cleared {set_v out_v amplitude} {
    variable flag_v
    variable set_read_ns
    foreach {name value} [list "OUT before the hit" $set_v "OUT after the hit" $out_v] {
        if {![terbik::finite $value]} {
            terbik::fail "$name is '$value', not a voltage"
        }
    }
    if {$set_v < $flag_v} {
        terbik::fail [format "OUT is %.4g V at %g ns, below the %g V flag level, so the flag was not set before the %.4g uA hit" \
            $set_v $set_read_ns $flag_v [expr {$amplitude * 1e6}]]
    }
    return [expr {$out_v < $flag_v}]
}

proc ::terbik::threshold::hit_run {setup drain amplitude name} {
    set dir [file join [dict get $setup dir] $name]
    file delete -force $dir
    file mkdir $dir
    terbik::write_spiceinit $dir
    set path [file join $dir run.sp]
    terbik::write_file $path [hit_deck $setup $drain $amplitude]
    set figures [terbik::read_figures [terbik::ngspice $path] {out_set_v out_v}]
    dict set figures cleared [hit_cleared [dict get $figures out_set_v] [dict get $figures out_v] $amplitude]
    return $figures
}

# The least of the amplitudes (A) that cleared the flag, or none, and every
# one that cleared, from a dict of amplitude and 1 (cleared) or 0 (held).
proc ::terbik::threshold::least_clearing {results} {
    if {[catch {dict size $results} size] || $size == 0 || [llength $results] != 2 * $size} {
        terbik::fail "hit results '$results' are not a list of amplitudes and outcomes"
    }
    set cleared {}
    dict for {amplitude outcome} $results {
        if {![terbik::finite $amplitude] || $amplitude <= 0} {
            terbik::fail "hit amplitude '$amplitude' is not a positive current"
        }
        if {$outcome ni {0 1}} {
            terbik::fail "hit outcome '$outcome' at $amplitude A is neither 1 (cleared) nor 0 (held)"
        }
        if {$outcome} {
            lappend cleared $amplitude
        }
    }
    set cleared [lsort -real $cleared]
    set least none
    if {[llength $cleared]} {
        set least [lindex $cleared 0]
    }
    return [dict create least $least cleared $cleared]
}

# Every amplitude is run before a failed run is reported, so that one
# report names each run that failed. The result holds the least clearing
# amplitude, every clearing one and the figures of each run.
proc ::terbik::threshold::hit_sweep {setup drain} {
    variable hit_amplitudes
    check_drain $drain
    file mkdir [dict get $setup dir]
    set amplitudes [expr {[dict exists $setup amplitudes] ? [dict get $setup amplitudes] : $hit_amplitudes}]

    set runs [dict create]
    set failures {}
    foreach amplitude $amplitudes {
        set name [format "%s_%gua" $drain [expr {$amplitude * 1e6}]]
        if {[catch {hit_run $setup $drain $amplitude $name} figures options]} {
            if {[dict get $options -errorcode] ne "TERBIK"} {
                return -options $options $figures
            }
            lappend failures [format "%g uA: %s" [expr {$amplitude * 1e6}] $figures]
            continue
        }
        dict set runs $amplitude $figures
    }
    if {[llength $failures]} {
        terbik::fail "hit $drain: [llength $failures] of [llength $amplitudes] runs failed\n[join $failures \n]"
    }

    set outcomes [dict create]
    dict for {amplitude figures} $runs {
        dict set outcomes $amplitude [dict get $figures cleared]
    }
    return [dict merge [least_clearing $outcomes] [dict create runs $runs]]
}

proc ::terbik::threshold::hit_main {options} {
    set drain [dict get $options --hit]
    check_drain $drain
    foreach option {--well --pulse --shunt} {
        if {[dict get $options $option] ne ""} {
            terbik::fail "$option applies to the well runs, not to --hit"
        }
    }
    set setup [run_setup $options hit_$drain]

    set result [hit_sweep $setup $drain]
    puts [format "%-8s %10s %8s  %s" hit_ua out_set_v out_v cleared]
    dict for {amplitude figures} [dict get $result runs] {
        puts [format "%-8g %10.4f %8.4f  %s" [expr {$amplitude * 1e6}] [dict get $figures out_set_v] \
            [dict get $figures out_v] [expr {[dict get $figures cleared] ? "yes" : "no"}]]
    }
    set least [dict get $result least]
    if {$least ne "none"} {
        set least [format %g [expr {$least * 1e6}]]
    }
    set cleared {}
    foreach amplitude [dict get $result cleared] {
        lappend cleared [format %g [expr {$amplitude * 1e6}]]
    }
    if {![llength $cleared]} {
        set cleared none
    }
    puts "clear_${drain}_ua = $least"
    puts "cleared_${drain}_ua = [join $cleared]"
}
