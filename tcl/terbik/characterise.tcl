source [file join $terbik::here threshold.tcl]

namespace eval ::terbik::characterise {
    # PW-to-VSS resistors of the substrate sweep, Ohm
    variable shunts {1000 2000 3000 5000 10000 20000 50000 open}
    variable long_pulse_ns 600
    variable detect_ua 200.0
    variable quiet_ua 20.0

    variable box_hz 1e6
    variable excursion_ma {1 5}
    variable choices {all corners box excursion}
}

proc ::terbik::characterise::usage {} {
    return "usage: terbik characterise ?--jobs N? ?--netlist FILE? ?--design FILE? ?--boxes FILE? ?--process FILE? ?--out DIR? ?--name NAME? ?--only all|corners|box|excursion?"
}

proc ::terbik::characterise::main {argv} {
    variable choices
    set options [terbik::options [dict create --jobs [terbik::cores] --netlist "" --only all \
        --name characterisation --design [file join $terbik::root design bbics.tcl] \
        --boxes [file join $terbik::root design boxes.tcl] \
        --process [file join $terbik::root design process.tcl] \
        --out [file join $terbik::root doc] --work [file join $terbik::root build characterise]] \
        $argv [usage]]
    set jobs [dict get $options --jobs]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        terbik::fail "--jobs '$jobs' is not a positive count"
    }
    set only [dict get $options --only]
    if {$only ni $choices} {
        terbik::fail "--only '$only' is none of [join $choices {, }]"
    }
    set work [dict get $options --work]
    set design [file normalize [dict get $options --design]]
    set boxes [file normalize [dict get $options --boxes]]

    # the box table runs the kit's isolbox alone, without the sensor
    set netlist ""
    set label [string map [list $terbik::root/ {}] $boxes]
    if {$only ne "box"} {
        set netlist [dict get $options --netlist]
        if {$netlist eq ""} {
            set netlist [terbik::extract bbics]
        }
        if {![file exists $netlist]} {
            terbik::fail "netlist $netlist not found"
        }
        set netlist [file normalize $netlist]
        set label [string map [list $terbik::root/ {}] $netlist]
    }
    file delete -force $work
    file mkdir $work

    # short runs first, to fail before the bisections start
    set results {}
    if {$only in {all box excursion}} {
        set process ""
        if {$only ne "excursion"} {
            set process [file normalize [dict get $options --process]]
        }
        set setup [bench_setup $design $boxes $process $netlist]
        if {$only in {all box}} {
            set results [dict merge $results [box_runs $setup [file join $work box]]]
        }
        if {$only in {all excursion}} {
            set results [dict merge $results [excursion_runs $setup [file join $work excursion]]]
        }
    }
    if {$only in {all corners}} {
        set results [dict merge $results [run [tasks $only] $netlist $work $jobs $design $boxes]]
    }

    set out [dict get $options --out]
    set rst [file join $out [dict get $options --name].rst]
    terbik::write_file $rst [tables $results $only $label]
    puts "wrote $rst"
    if {$only eq "all"} {
        plot $results $work [file join $out bbics_thresholds.png]
        puts "wrote [file join $out bbics_thresholds.png]"
    }
}

# one bisection each: key, corner, well, pulse in ns, shunt
proc ::terbik::characterise::tasks {{only all}} {
    variable shunts
    variable long_pulse_ns
    set list {}
    foreach corner [dict keys $terbik::corners] {
        foreach well {pw nw} {
            lappend list [list $corner/$well/60/open $corner $well 60 open]
        }
        if {$only eq "corners"} {
            continue
        }
        foreach shunt $shunts {
            if {$shunt ne "open"} {
                lappend list [list $corner/pw/60/$shunt $corner pw 60 $shunt]
            }
        }
    }
    if {$only eq "all"} {
        foreach well {pw nw} {
            lappend list [list tt/$well/$long_pulse_ns/open tt $well $long_pulse_ns open]
        }
    }
    return $list
}

# Runs the bisections as separate terbik processes, a few at a time, each
# in its own folder. A task may name its own design file after the shunt,
# in place of the common one. Any failure stops the whole characterisation.
proc ::terbik::characterise::run {tasks netlist work jobs {design ""} {boxes ""} {extra {}}} {
    set tool [file join $terbik::root bin terbik]
    set commands [dict create]
    set wells [dict create]
    foreach task $tasks {
        lassign $task key corner well pulse shunt own
        set dir [file join $work [string map {/ _} $key]]
        set command [list $tool threshold --netlist $netlist --corner $corner --well $well \
            --pulse $pulse --shunt $shunt --dir $dir]
        if {$own ne ""} {
            lappend command --design $own
        } elseif {$design ne ""} {
            lappend command --design $design
        }
        if {$boxes ne ""} {
            lappend command --boxes $boxes
        }
        lappend command {*}$extra
        dict set commands $key $command
        dict set wells $key $well
    }
    set results [dict create]
    set failures [dict create]
    dict for {key result} [terbik::run_commands $commands $jobs] {
        lassign $result status output
        set well [dict get $wells $key]
        if {$status} {
            dict set failures $key $output
        } elseif {![regexp "ith_${well}_ua = (\[0-9.eE+-\]+)" $output -> value] || ![string is double -strict $value]} {
            dict set failures $key "no threshold in: [string trim $output]"
        } else {
            dict set results $key $value
        }
    }
    if {[dict size $failures]} {
        set lines {}
        dict for {key message} $failures {
            lappend lines "$key: $message"
        }
        terbik::fail "characterisation failed\n[join $lines \n]"
    }
    return $results
}

proc ::terbik::characterise::value {results key} {
    if {![dict exists $results $key]} {
        terbik::fail "no result for $key"
    }
    return [dict get $results $key]
}

proc ::terbik::characterise::smallest_shunt {results corner} {
    variable shunts
    variable detect_ua
    set smallest ""
    foreach shunt [lreverse $shunts] {
        if {$shunt eq "open"} {
            continue
        }
        if {[value $results $corner/pw/60/$shunt] <= $detect_ua} {
            set smallest $shunt
        } else {
            break
        }
    }
    return $smallest
}

# The loads and boxes of the benches, and with a process table the hand
# V_trip of each well at each corner.
proc ::terbik::characterise::bench_setup {design_path boxes_path process_path netlist} {
    set design [terbik::read_design $design_path]
    set sizes [dict get $design sizes]
    set loads [terbik::design_loads $design]
    set boxes [terbik::cell_boxes [terbik::read_boxes $boxes_path] bbics]
    set setup [dict create netlist $netlist loads $loads boxes $boxes boxes_path $boxes_path]
    if {$process_path eq ""} {
        return $setup
    }
    set process [terbik::model::read_process $process_path]
    foreach corner [dict keys $terbik::corners] {
        set parameters [dict get $process $corner]
        dict set setup vdd $corner [dict get $parameters vdd]
        foreach well {pw nw} {
            dict set setup vtrip $corner $well [dict get [terbik::model::well $parameters $sizes $well \
                [dict get $loads $well] $boxes] vtrip]
        }
    }
    return $setup
}

# Two copies of the boxes, one with PW swung about the P-well trip and NW
# at VDD, one with NW swung about the N-well trip and PW at 0 V. Both
# capacitances come from the imaginary part of the current of the swung source.
proc ::terbik::characterise::box_deck {boxes corner vdd pw_v nw_v} {
    variable box_hz
    set temp [dict get [terbik::corner $corner] temp]
    set lines [list [format "* isolbox capacitance at %s, %g C, %g MHz" $corner $temp [expr {$box_hz / 1e6}]] \
        ".include [file join [terbik::model_dir] diodes.lib]" ".temp $temp" \
        [format "vpw_swing pa 0 dc %.6g ac 1" $pw_v] \
        [format "vnw_held na 0 dc %.6g" $vdd] \
        [format "vnw_swing nb 0 dc %.6g ac 1" $nw_v] \
        "vpw_held pb 0 dc 0"]
    set number 0
    foreach box $boxes {
        incr number
        foreach {side pw nw} {a pa na b pb nb} {
            lappend lines [format "xbox%s%d %s %s 0 isolbox l=%su w=%su" $side $number $pw $nw \
                [dict get $box l] [dict get $box w]]
        }
    }
    lappend lines ".control" [format "ac lin 1 %g %g" $box_hz $box_hz] \
        [format "let box_pw_pf = -imag(i(vpw_swing)) / (2 * pi * %g) * 1e12" $box_hz] \
        [format "let box_nw_pf = -imag(i(vnw_swing)) / (2 * pi * %g) * 1e12" $box_hz] \
        "print box_pw_pf" "print box_nw_pf" ".endc" ".end"
    return [join $lines \n]\n
}

proc ::terbik::characterise::box_run {setup corner dir} {
    set boxes [dict get $setup boxes]
    set vdd [dict get $setup vdd $corner]
    set bias [dict create pw [dict get $setup vtrip $corner pw] \
        nw [expr {$vdd - [dict get $setup vtrip $corner nw]}]]
    file delete -force $dir
    file mkdir $dir
    terbik::write_spiceinit $dir
    set deck [file join $dir run.sp]
    terbik::write_file $deck [box_deck $boxes $corner $vdd [dict get $bias pw] [dict get $bias nw]]
    set figures [terbik::read_figures [terbik::ngspice $deck] {box_pw_pf box_nw_pf}]
    set results {}
    foreach well {pw nw} {
        set ac [dict get $figures box_${well}_pf]
        if {$ac <= 0} {
            terbik::fail [format "%s: the box adds %.4g pF to %s, not a positive capacitance" $corner $ac $well]
        }
        dict set results box/$corner/$well/bias [dict get $bias $well]
        dict set results box/$corner/$well/ac $ac
        dict set results box/$corner/$well/hand [terbik::model::box_load $boxes $well \
            [dict get $setup vtrip $corner $well] $vdd]
    }
    return $results
}

# Every corner is run before a failure is reported, and the report names
# each failed run.
proc ::terbik::characterise::box_runs {setup work {corners ""}} {
    if {$corners eq ""} {
        set corners [dict keys $terbik::corners]
    }
    if {![llength [dict get $setup boxes]]} {
        terbik::fail "[dict get $setup boxes_path] holds no isolated P-well box for bbics"
    }
    set results [dict create boxes [dict get $setup boxes]]
    set failures {}
    foreach corner $corners {
        if {[catch {box_run $setup $corner [file join $work $corner]} figures options]} {
            if {[dict get $options -errorcode] ne "TERBIK"} {
                return -options $options $figures
            }
            lappend failures "box/$corner: $figures"
            continue
        }
        set results [dict merge $results $figures]
    }
    if {[llength $failures]} {
        terbik::fail "box capacitance failed\n[join $failures \n]"
    }
    return $results
}

# The threshold bench at a fixed amplitude (A), read for the highest PW
# and the lowest NW from the start of the pulse to the end of its fall.
proc ::terbik::characterise::excursion_deck {setup corner well amplitude} {
    terbik::threshold::check_well $well
    set width $terbik::threshold::pulse_ns
    set delay $terbik::threshold::delay_ns
    set edge $terbik::threshold::edge_ns
    set end [expr {$delay + 2 * $edge + $width}]
    set where [expr {$well eq "pw" ? "into the P-well" : "out of the N-well"}]
    set lines [list [format "* excursion run at %s, %g ns pulse of %.6g A %s" $corner $width $amplitude $where] \
        [terbik::model_lines $corner] ".param vdd=[dict get [terbik::corner $corner] vdd]" \
        ".include [dict get $setup netlist]" \
        "xdut VDD VSS PW NW RST OUT OUTB bbics" \
        "vdd VDD 0 {vdd}" \
        "vss VSS 0 0" \
        "vrst RST 0 pulse({vdd} 0 20n 100p 100p 1 2)"]
    set pulse [format "pulse(0 %.6g %gn %gn %gn %gn 1)" $amplitude $delay $edge $edge $width]
    if {$well eq "pw"} {
        lappend lines "ipulse VDD PW $pulse"
    } else {
        lappend lines "ipulse NW VSS $pulse"
    }
    lappend lines {*}[terbik::threshold::box_lines $setup]
    lappend lines "cpw PW 0 [dict get $setup loads pw]p" \
        "cnw NW 0 [dict get $setup loads nw]p" \
        "cout OUT 0 $terbik::threshold::out_load" \
        ".control" \
        [format "tran 0.1n %gn" [expr {$end + 1.0}]] \
        [format "meas tran pw_max max v(pw) from=%gn to=%gn" $delay $end] \
        [format "meas tran nw_min min v(nw) from=%gn to=%gn" $delay $end] \
        ".endc" ".end"
    return [join $lines \n]\n
}

proc ::terbik::characterise::excursion_runs {setup work {corners ""}} {
    variable excursion_ma
    if {$corners eq ""} {
        set corners [dict keys $terbik::corners]
    }
    set results {}
    set failures {}
    foreach corner $corners {
        dict set results excursion/$corner/vdd [dict get [terbik::corner $corner] vdd]
        foreach well {pw nw} {
            foreach ma $excursion_ma {
                set key excursion/$corner/$well/$ma
                set dir [file join $work ${corner}_${well}_${ma}ma]
                set status [catch {
                    file delete -force $dir
                    file mkdir $dir
                    terbik::write_spiceinit $dir
                    set deck [file join $dir run.sp]
                    terbik::write_file $deck [excursion_deck $setup $corner $well [expr {$ma * 1e-3}]]
                    terbik::read_figures [terbik::ngspice $deck] {pw_max nw_min}
                } figures options]
                if {$status} {
                    if {[dict get $options -errorcode] ne "TERBIK"} {
                        return -options $options $figures
                    }
                    lappend failures "$key: $figures"
                    continue
                }
                dict set results $key/pw_max [dict get $figures pw_max]
                dict set results $key/nw_min [dict get $figures nw_min]
            }
        }
    }
    if {[llength $failures]} {
        terbik::fail "excursion failed\n[join $failures \n]"
    }
    return $results
}

proc ::terbik::characterise::figure {results key} {
    set number [value $results $key]
    if {![terbik::finite $number]} {
        terbik::fail "result for $key is '$number', not a number"
    }
    return $number
}

# The largest forward bias on a source junction at one corner, over every
# excursion run: PW above VSS (the N-channel sources) or VDD above NW (the
# P-channel sources).
proc ::terbik::characterise::forward_bias {results corner} {
    variable excursion_ma
    set vdd [figure $results excursion/$corner/vdd]
    set largest ""
    foreach well {pw nw} {
        foreach ma $excursion_ma {
            set key excursion/$corner/$well/$ma
            foreach junction {pw nw} {
                if {$junction eq "pw"} {
                    set volts [figure $results $key/pw_max]
                } else {
                    set volts [expr {$vdd - [figure $results $key/nw_min]}]
                }
                if {$largest eq "" || $volts > [dict get $largest volts]} {
                    set largest [dict create volts $volts junction $junction well $well ma $ma corner $corner]
                }
            }
        }
    }
    return $largest
}

proc ::terbik::characterise::largest_forward {results corners} {
    set largest ""
    foreach corner $corners {
        set bias [forward_bias $results $corner]
        if {$largest eq "" || [dict get $bias volts] > [dict get $largest volts]} {
            set largest $bias
        }
    }
    return $largest
}

proc ::terbik::characterise::describe_bias {bias} {
    set junction [expr {[dict get $bias junction] eq "pw" ? "PW above VSS" : "VDD above NW"}]
    set run [expr {[dict get $bias well] eq "pw" ? "into PW" : "out of NW"}]
    return "$junction, [dict get $bias ma] mA $run"
}

# signed, and without the minus of a figure that rounds to zero
proc ::terbik::characterise::percent {value} {
    set text [format "%+.1f" $value]
    if {$text in {-0.0 +0.0}} {
        set text 0.0
    }
    return "$text %"
}

proc ::terbik::characterise::box_table {results} {
    variable box_hz
    set corners [dict keys $terbik::corners]
    set boxes [value $results boxes]
    set lines [list "Isolated P-well box" "-------------------" ""]
    lappend lines [format "The kit's isolbox is run alone in a small-signal analysis at %g MHz and at the temperature of each corner. For the P-well load PW is held at the corner's hand V_trip of PW and NW at VDD, and for the N-well load NW is held at VDD less the hand V_trip of NW and PW at 0 V. The hand figure is that of box_load, whose junction parameters are those at 27 C, so it drifts from the simulation at -40 C and 125 C." [expr {$box_hz / 1e6}]] ""
    lappend lines ".. list-table:: Boxes of bbics" "   :header-rows: 1" "" \
        "   * - box" "     - l (um)" "     - w (um)" "     - area (um2)"
    set number 0
    foreach box $boxes {
        set l [dict get $box l]
        set w [dict get $box w]
        lappend lines "   * - [incr number]" [format "     - %.3f" $l] [format "     - %.3f" $w] \
            [format "     - %.1f" [expr {$l * $w}]]
    }
    lappend lines ""
    lappend lines [format ".. list-table:: Capacitance that the boxes add to each well at %g MHz (fF)" [expr {$box_hz / 1e6}]] \
        "   :header-rows: 1" "" "   * - corner" "     - temperature (C)" \
        "     - PW at (V)" "     - PW, AC" "     - PW, hand" "     - PW, hand against AC" \
        "     - NW at (V)" "     - NW, AC" "     - NW, hand" "     - NW, hand against AC"
    foreach corner $corners {
        lappend lines "   * - $corner" "     - [dict get [terbik::corner $corner] temp]"
        foreach well {pw nw} {
            set ac [figure $results box/$corner/$well/ac]
            set hand [figure $results box/$corner/$well/hand]
            lappend lines [format "     - %.3f" [figure $results box/$corner/$well/bias]] \
                [format "     - %.1f" [expr {$ac * 1e3}]] [format "     - %.1f" [expr {$hand * 1e3}]] \
                "     - [percent [expr {($hand - $ac) / $ac * 100.0}]]"
        }
    }
    lappend lines ""
    return $lines
}

proc ::terbik::characterise::excursion_table {results} {
    variable excursion_ma
    set corners [dict keys $terbik::corners]
    set width $terbik::threshold::pulse_ns
    set lines [list "Well excursion" "--------------" ""]
    set header [list "   * - corner"]
    foreach ma $excursion_ma {
        lappend header "     - highest PW, $ma mA into PW"
    }
    foreach ma $excursion_ma {
        lappend header "     - lowest NW, $ma mA out of NW"
    }
    lappend header "     - largest forward bias" "     - junction and run"
    lappend lines [format ".. list-table:: Well voltages during a %g ns pulse, with the bench loads and the isolbox (V)" $width] \
        "   :header-rows: 1" "" {*}$header
    foreach corner $corners {
        lappend lines "   * - $corner"
        foreach ma $excursion_ma {
            lappend lines [format "     - %.3f" [figure $results excursion/$corner/pw/$ma/pw_max]]
        }
        foreach ma $excursion_ma {
            lappend lines [format "     - %.3f" [figure $results excursion/$corner/nw/$ma/nw_min]]
        }
        set bias [forward_bias $results $corner]
        lappend lines [format "     - %.3f" [dict get $bias volts]] "     - [describe_bias $bias]"
    }
    set largest [largest_forward $results $corners]
    lappend lines "" [format "The largest forward bias on a source junction is %.3f V at %s (%s)." \
        [dict get $largest volts] [dict get $largest corner] [describe_bias $largest]] ""
    return $lines
}

proc ::terbik::characterise::tables {results {only all} {netlist build/extracted/bbics.spice}} {
    variable shunts
    variable long_pulse_ns
    variable detect_ua
    variable quiet_ua
    variable choices
    if {$only ni $choices} {
        terbik::fail "no tables for '$only' (known: [join $choices {, }])"
    }
    set corners [dict keys $terbik::corners]
    set lines [list ".. generated by `terbik characterise` on $netlist; do not edit" ""]
    if {$only eq "box"} {
        return [join [concat $lines [box_table $results]] \n]\n
    }
    if {$only eq "excursion"} {
        return [join [concat $lines [excursion_table $results]] \n]\n
    }

    lappend lines "Thresholds over corners" "-----------------------" ""
    lappend lines ".. list-table:: Smallest 60 ns pulse that sets the flag, by bisection (uA)" \
        "   :header-rows: 1" "" "   * - corner" "     - P-well" "     - N-well" \
        "     - margin to 20 uA" "     - margin to 200 uA"
    foreach corner $corners {
        set pw [value $results $corner/pw/60/open]
        set nw [value $results $corner/nw/60/open]
        set low [expr {min($pw, $nw)}]
        set high [expr {max($pw, $nw)}]
        lappend lines "   * - $corner" [format "     - %.1f" $pw] [format "     - %.1f" $nw] \
            [format "     - %.2f x" [expr {$low / $quiet_ua}]] \
            [format "     - %.2f x" [expr {$detect_ua / $high}]]
    }
    lappend lines ""
    if {$only eq "corners"} {
        return [join $lines \n]\n
    }

    lappend lines "Substrate path" "--------------" ""
    set header [list "   * - corner"]
    foreach shunt $shunts {
        lappend header [expr {$shunt eq "open" ? "     - open" : [format "     - %g k" [expr {$shunt / 1000.0}]]}]
    }
    lappend header "     - smallest R for 200 uA"
    lappend lines ".. list-table:: P-well threshold (uA) with a resistor from PW to VSS" \
        "   :header-rows: 1" "" {*}$header
    foreach corner $corners {
        set row [list "   * - $corner"]
        foreach shunt $shunts {
            lappend row [format "     - %.1f" [value $results $corner/pw/60/$shunt]]
        }
        set smallest [smallest_shunt $results $corner]
        lappend row [expr {$smallest eq "" ? "     - none in the sweep" : [format "     - %g kOhm" [expr {$smallest / 1000.0}]]}]
        lappend lines {*}$row
    }
    lappend lines ""

    lappend lines "Pulse length" "------------" ""
    lappend lines ".. list-table:: Threshold at tt against the pulse length (uA)" \
        "   :header-rows: 1" "" "   * - well" "     - 60 ns" [format "     - %d ns" $long_pulse_ns] "     - ratio"
    foreach well {pw nw} {
        set short [value $results tt/$well/60/open]
        set long [value $results tt/$well/$long_pulse_ns/open]
        lappend lines "   * - $well" [format "     - %.1f" $short] [format "     - %.1f" $long] \
            [format "     - %.3f" [expr {$short / $long}]]
    }
    lappend lines "" {*}[box_table $results] {*}[excursion_table $results]
    return [join $lines \n]\n
}

proc ::terbik::characterise::plot {results work png} {
    if {[auto_execok gnuplot] eq ""} {
        terbik::fail "gnuplot not found on PATH (apt-get install gnuplot-nox)"
    }
    set data {}
    set index 0
    foreach corner [dict keys $terbik::corners] {
        lappend data [format "%d %s %.4g %.4g" $index $corner \
            [value $results $corner/pw/60/open] [value $results $corner/nw/60/open]]
        incr index
    }
    set path [file join $work thresholds.dat]
    terbik::write_file $path [join $data \n]\n
    set script [list "set terminal pngcairo size 800,500 noenhanced" "set output '$png'" \
        "set title 'bbics, extracted layout (terbik characterise)'" \
        "set logscale y" "set yrange \[10:400\]" "set ytics (10, 20, 50, 100, 200, 400)" \
        "set ylabel 'threshold of a 60 ns pulse (uA)'" \
        "set xrange \[-0.5:[expr {$index - 0.5}]\]" "set grid ytics" "set key top left" \
        "set arrow from -0.5,20 to [expr {$index - 0.5}],20 nohead dt 2" \
        "set arrow from -0.5,200 to [expr {$index - 0.5}],200 nohead dt 2" \
        "plot '$path' using 1:3:xtic(2) with linespoints title 'P-well', '' using 1:4 with linespoints title 'N-well'"]
    terbik::write_file [file join $work thresholds.gp] [join $script \n]\n
    if {[catch {exec gnuplot [file join $work thresholds.gp] 2>@1} message]} {
        terbik::fail "gnuplot failed: $message"
    }
}
