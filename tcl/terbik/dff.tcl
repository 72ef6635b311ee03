namespace eval ::terbik::dff {
    variable corners {tt ss_cold ff_hot}
    variable period_ns 10.0
    variable edge_ns 0.1
    variable load 5f

    # Q levels as fractions of VDD
    variable high_fraction 0.9
    variable low_fraction 0.1

    # The clock rises at 5 ns + k * 10 ns. D changes at least 1 ns away
    # from every clock edge, twice in each phase of the two hold windows.
    # A hold window starts 2 ns after its capture, because Q of the
    # extracted cell reaches 90% of VDD only about 1 ns after the edge at
    # ss_cold, and ends at the edge that captures the other value. Each
    # capture is read 0.5 ns before the next rising edge.
    variable d_changes {7 1  17.5 0  19 1  21 0  23 1  27.5 0  37.5 1  39 0  41 1  43 0  47.5 1}
    variable captures {q_high_v 24.5  q_low_v 44.5  q_again_v 64.5}
    variable holds {hold_high_min_v {min 17 35}  hold_low_max_v {max 37 55}}
    variable delays {t_rise_ns {rise 15}  t_fall_ns {fall 35}}
    variable stop_ns 65.0
}

proc ::terbik::dff::usage {} {
    return "usage: terbik dff-check ?--netlist FILE? ?--corners LIST? ?--dir DIR?\n       terbik dff-check --bench   (the function bench under signoff)"
}

proc ::terbik::dff::main {arguments} {
    variable corners
    set options [terbik::options [dict create \
        --netlist [file join $terbik::root build netlist dff.spice] \
        --corners $corners \
        --dir [file join $terbik::root build dff]] $arguments [usage] {--bench}]
    if {[dict get $options --bench]} {
        bench
        return
    }
    set failures [check [dict get $options --netlist] [dict get $options --corners] [dict get $options --dir]]
    if {[llength $failures]} {
        terbik::fail "dff fails its function bench:\n    [join $failures "\n    "]"
    }
    puts "dff: captures and holds 0 and 1 at [join [dict get $options --corners] {, }]"
}

proc ::terbik::dff::figure_names {} {
    variable captures
    variable holds
    variable delays
    return [concat [dict keys $captures] [dict keys $holds] [dict keys $delays]]
}

# D as a piecewise-linear source that starts low
proc ::terbik::dff::d_source {vdd} {
    variable d_changes
    variable edge_ns
    set points [list 0 0]
    set level 0
    foreach {time next} $d_changes {
        lappend points ${time}n [expr {$level * $vdd}] [expr {$time + $edge_ns}]n [expr {$next * $vdd}]
        set level $next
    }
    return "pwl([join $points])"
}

proc ::terbik::dff::deck {netlist corner} {
    set vdd [dict get [terbik::corner $corner] vdd]
    return [deck_text "* dff function bench at $corner" \
        [list [terbik::model_lines $corner] ".param vdd=$vdd" ".include $netlist"] $vdd]
}

# the bench after its title, models and netlist
proc ::terbik::dff::deck_text {title head vdd} {
    variable period_ns
    variable edge_ns
    variable load
    variable captures
    variable holds
    variable delays
    variable stop_ns
    set middle [expr {$vdd / 2.0}]
    set high [expr {$period_ns / 2.0 - $edge_ns}]

    set lines [list $title {*}$head]
    lappend lines \
        "xdut VDD VSS PW NW CLK D Q dff" \
        "vdd VDD 0 {vdd}" \
        "vss VSS 0 0" \
        "vpw PW VSS 0" \
        "vnw NW VDD 0" \
        [format "vclk CLK 0 pulse(0 {vdd} %gn %gn %gn %gn %gn)" \
            [expr {$period_ns / 2.0}] $edge_ns $edge_ns $high $period_ns] \
        "vd D 0 [d_source $vdd]" \
        "cq Q 0 $load" \
        ".control" \
        [format "tran 0.01n %gn" $stop_ns]
    dict for {name time} $captures {
        lappend lines "meas tran $name find v(q) at=${time}n"
    }
    dict for {name window} $holds {
        lassign $window kind from to
        lappend lines "meas tran $name $kind v(q) from=${from}n to=${to}n"
    }

    # from the clock's middle to Q's middle, in ns
    dict for {name spec} $delays {
        lassign $spec direction edge
        set after [expr {$edge - 1}]
        lappend lines "meas tran ${name}_s trig v(clk) val=$middle rise=1 td=${after}n targ v(q) val=$middle $direction=1 td=${after}n" \
            "let $name = ${name}_s * 1e9" "print $name"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

proc ::terbik::dff::simulate {netlist corner dir} {
    if {![file exists $netlist]} {
        terbik::fail "dff netlist $netlist not found; run bin/terbik schematic first"
    }
    set dir [file join $dir $corner]
    file delete -force $dir
    file mkdir $dir
    terbik::write_spiceinit $dir
    set path [file join $dir dff.sp]
    terbik::write_file $path [deck [file normalize $netlist] $corner]
    return [terbik::ngspice $path]
}

# Every level and delay that misses its limit, as one line each
proc ::terbik::dff::judge {corner figures {vdd ""}} {
    variable high_fraction
    variable low_fraction
    variable period_ns
    if {$vdd eq ""} {
        set vdd [dict get [terbik::corner $corner] vdd]
    }
    set high [expr {$high_fraction * $vdd}]
    set low [expr {$low_fraction * $vdd}]
    set failures {}
    foreach {name limit} [list q_high_v $high q_again_v $high hold_high_min_v $high] {
        set value [dict get $figures $name]
        if {$value < $limit} {
            lappend failures [format "%s: %s is %.4g V, below %.4g V" $corner $name $value $limit]
        }
    }
    foreach {name limit} [list q_low_v $low hold_low_max_v $low] {
        set value [dict get $figures $name]
        if {$value > $limit} {
            lappend failures [format "%s: %s is %.4g V, above %.4g V" $corner $name $value $limit]
        }
    }

    # Q must follow the rising edge before the clock falls
    foreach name {t_rise_ns t_fall_ns} {
        set value [dict get $figures $name]
        if {$value <= 0 || $value >= $period_ns / 2.0} {
            lappend failures [format "%s: %s is %.4g ns, outside 0 to %g ns" $corner $name $value [expr {$period_ns / 2.0}]]
        }
    }
    return $failures
}

proc ::terbik::dff::figures {text} {
    return [terbik::read_figures $text [figure_names]]
}

proc ::terbik::dff::check {netlist corners dir} {
    set failures {}
    foreach corner $corners {
        terbik::corner $corner
    }
    foreach corner $corners {
        set figures [figures [simulate $netlist $corner $dir]]
        puts [join [lmap name [figure_names] {format "%s %s = %.4g" $corner $name [dict get $figures $name]}] \n]
        lappend failures {*}[judge $corner $figures]
    }
    return $failures
}

# The function bench on the netlist that signoff hands over, at the run's
# corner: every figure, and the count of levels and delays that miss.
proc ::terbik::dff::bench {} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            terbik::fail "$name is not set; the dff bench runs under signoff"
        }
    }
    set vdd $::env(SIGNOFF_VDD)
    if {![terbik::finite $vdd] || $vdd <= 0} {
        terbik::fail "SIGNOFF_VDD is '$vdd', not a supply"
    }
    set corner $::env(SIGNOFF_CORNER)
    set dir [file join $::env(SIGNOFF_DIR) dff]
    file delete -force $dir
    file mkdir $dir
    terbik::write_spiceinit $dir
    set path [file join $dir dff.sp]
    set head [list ".include [file normalize $::env(SIGNOFF_HEADER)]" \
        ".include [file normalize $::env(SIGNOFF_NETLIST)]"]
    terbik::write_file $path [deck_text "* dff function bench at $corner" $head $vdd]
    set figures [figures [terbik::ngspice $path]]
    foreach name [figure_names] {
        puts [format "%s = %.5g" $name [dict get $figures $name]]
    }
    set failures [judge $corner $figures $vdd]
    foreach line $failures {
        puts "# $line"
    }
    puts "fails = [llength $failures]"
}
