namespace eval ::terbik::characterise {
    # PW-to-VSS resistors of the substrate sweep, Ohm
    variable shunts {1000 2000 3000 5000 10000 20000 50000 open}
    variable long_pulse_ns 600
    variable detect_ua 200.0
    variable quiet_ua 20.0
}

proc ::terbik::characterise::usage {} {
    return "usage: terbik characterise ?--jobs N? ?--netlist FILE? ?--design FILE? ?--out DIR? ?--name NAME? ?--only corners?"
}

proc ::terbik::characterise::main {argv} {
    set options [terbik::options [dict create --jobs [cores] --netlist "" --only all \
        --name characterisation --design [file join $terbik::root design bbics.tcl] \
        --out [file join $terbik::root doc] --work [file join $terbik::root build characterise]] \
        $argv [usage]]
    set jobs [dict get $options --jobs]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        terbik::fail "--jobs '$jobs' is not a positive count"
    }
    set only [dict get $options --only]
    if {$only ni {all corners}} {
        terbik::fail "--only '$only' is neither all nor corners"
    }
    set work [dict get $options --work]
    set netlist [dict get $options --netlist]
    if {$netlist eq ""} {
        set netlist [extract]
    }
    if {![file exists $netlist]} {
        terbik::fail "netlist $netlist not found"
    }
    file delete -force $work
    file mkdir $work

    set results [run [tasks $only] [file normalize $netlist] $work $jobs \
        [file normalize [dict get $options --design]]]
    set out [dict get $options --out]
    set rst [file join $out [dict get $options --name].rst]
    set label [string map [list $terbik::root/ {}] [file normalize $netlist]]
    terbik::write_file $rst [tables $results $only $label]
    puts "wrote $rst"
    if {$only eq "all"} {
        plot $results $work [file join $out bbics_thresholds.png]
        puts "wrote [file join $out bbics_thresholds.png]"
    }
}

proc ::terbik::characterise::cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count]} {
        return 1
    }
    return $count
}

# the flat netlist of the sensor as signoff extracts it from the layout
proc ::terbik::characterise::extract {} {
    if {[auto_execok signoff] eq ""} {
        terbik::fail "signoff not found on PATH"
    }
    set here [pwd]
    cd $terbik::root
    set status [catch {exec signoff extract signoff/bbics.toml bbics 2>@1} output]
    cd $here
    set path [file join $terbik::root build extracted bbics.spice]
    if {$status || ![file exists $path]} {
        terbik::fail "signoff extract failed: [string trim $output]"
    }
    return $path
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
proc ::terbik::characterise::run {tasks netlist work jobs {design ""}} {
    variable state
    variable outputs
    array unset outputs
    set state [dict create running 0 results {} failures {}]
    set queue $tasks
    set tool [file join $terbik::root bin terbik]
    while {[llength $queue] || [dict get $state running]} {
        while {[llength $queue] && [dict get $state running] < $jobs} {
            set queue [lassign $queue task]
            lassign $task key corner well pulse shunt own
            set dir [file join $work [string map {/ _} $key]]
            set command [list $tool threshold --netlist $netlist --corner $corner --well $well \
                --pulse $pulse --shunt $shunt --dir $dir]
            if {$own ne ""} {
                lappend command --design $own
            } elseif {$design ne ""} {
                lappend command --design $design
            }
            set channel [open "|[join [lmap word $command {list $word}] { }] 2>@1" r]
            fconfigure $channel -blocking 0
            set outputs($channel) ""
            fileevent $channel readable [list ::terbik::characterise::collect $channel $key $well]
            dict incr state running
        }
        vwait ::terbik::characterise::state
    }
    if {[dict size [dict get $state failures]]} {
        set lines {}
        dict for {key message} [dict get $state failures] {
            lappend lines "$key: $message"
        }
        terbik::fail "characterisation failed\n[join $lines \n]"
    }
    return [dict get $state results]
}

proc ::terbik::characterise::collect {channel key well} {
    variable state
    variable outputs
    append outputs($channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set output $outputs($channel)
    unset outputs($channel)
    set status [catch {close $channel} message]
    dict incr state running -1
    if {$status} {
        dict set state failures $key [string trim "$output $message"]
        return
    }
    if {![regexp "ith_${well}_ua = (\[0-9.eE+-\]+)" $output -> value] || ![string is double -strict $value]} {
        dict set state failures $key "no threshold in: [string trim $output]"
        return
    }
    dict set state results $key $value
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

proc ::terbik::characterise::tables {results {only all} {netlist build/extracted/bbics.spice}} {
    variable shunts
    variable long_pulse_ns
    variable detect_ua
    variable quiet_ua
    set corners [dict keys $terbik::corners]
    set lines [list ".. generated by `terbik characterise` on $netlist; do not edit" ""]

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
