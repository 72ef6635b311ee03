source [file join $terbik::here model.tcl]

namespace eval ::terbik::headroom {
    variable cell bbics_guard8
    variable bench pulse_block

    # largest junction current, as a share of the threshold
    variable limit 0.10

    # hand junction current against the extracted block
    variable agreement 0.20

    # hand capacitance against pulse_block at tt
    variable capacitance_tolerance 0.20

    # device, body and far-side rail of each well
    variable wells {
        pw {model sg13_lv_nmos type nmos body PW rail VSS}
        nw {model sg13_lv_pmos type pmos body NW rail VDD}
    }

    # Each reference differs from base in area, perimeter or width alone, so
    # the four currents give the four terms of the kit's junction (um, um2).
    variable references {
        base  {w 1.0 as 1.0 ps 4.0}
        area  {w 1.0 as 2.0 ps 4.0}
        edge  {w 1.0 as 1.0 ps 6.0}
        width {w 2.0 as 1.0 ps 4.0}
    }
    variable reference_length 0.5

    # JUNCAP2 capacitance of sg13g2_lv_nmos_psp and sg13g2_lv_pmos_psp in
    # sg13g2_moslv_parm.lib at TRJ = 21 C, where mos_tt leaves every factor
    # at one. The bottom c is in fF/um2 and the edges in fF/um. With swjuncap
    # 3 the gate edge is W long and the STI edge takes the rest of the perimeter.
    variable juncap {
        nmos {
            bot {c 0.97636 v 0.70829 m 0.31309}
            sti {c 0.025279 v 0.79368 m 0.27362}
            gat {c 0.03 v 2.0 m 0.5424}
        }
        pmos {
            bot {c 0.86306 v 0.7686 m 0.3618}
            sti {c 0.031915 v 1.7036 m 0.2548}
            gat {c 0.027474 v 1.399 m 0.6475}
        }
    }

    # toxo, lov at pre_layout=0 and nsubo of the same models (m, m^-3)
    variable gate {
        nmos {tox 2.2404e-9 overlap 2.0423e-8 doping 1.0483e23}
        pmos {tox 1.9704e-9 overlap 1.6404e-8 doping 4.6011e23}
    }

    # The kit's subcircuits replace as, ad, ps and pd by figures of w and ng
    # when as is zero (sg13g2_moslv_mod.lib), with these lengths in um.
    variable kit_diffusion {z1 0.34 z2 0.38 wmin 0.15}
}

proc ::terbik::headroom::usage {} {
    return "usage: terbik headroom ?--region NAME? ?--netlist FILE? ?--bench-output FILE? ?--check CORNER? ?--design FILE? ?--boxes FILE? ?--process FILE? ?--out FILE? ?--work DIR? ?--config FILE?\n       (the block is bbics_NAME, guard8 by default, with its design in design/bbics_NAME.tcl)"
}

proc ::terbik::headroom::main {argv} {
    variable cell
    variable bench
    set options [terbik::options [dict create --region guard8 --netlist "" --bench-output "" --check "" \
        --design "" --out "" \
        --boxes [file join $terbik::root design boxes.tcl] \
        --process [file join $terbik::root design process.tcl] \
        --config signoff/bbics.toml --work ""] $argv [usage]]
    set region [dict get $options --region]
    terbik::region $region
    set cell bbics_$region
    set bench [terbik::block_bench $region]
    foreach {key default} [list --design [file join $terbik::root design $cell.tcl] \
            --out [file join $terbik::root doc ${cell}_headroom.rst] --work [file join $terbik::root build headroom $region]] {
        if {[dict get $options $key] eq ""} {
            dict set options $key $default
        }
    }
    set check [dict get $options --check]
    if {$check ne ""} {
        terbik::corner $check
    }
    set sizes [dict get [terbik::read_design [dict get $options --design]] sizes]
    set process [terbik::model::read_process [dict get $options --process]]
    set boxes [terbik::cell_boxes [terbik::read_boxes [dict get $options --boxes]] $cell]
    if {![llength $boxes]} {
        terbik::fail "[dict get $options --boxes] holds no isolated P-well box for $cell"
    }
    set netlist [dict get $options --netlist]
    if {$netlist eq ""} {
        set netlist [terbik::extract $cell [dict get $options --config]]
    }
    set netlist [file normalize $netlist]
    set circuit [read_netlist $netlist $cell]

    set work [dict get $options --work]
    file delete -force $work
    file mkdir $work

    set capacitance [dict create]
    foreach well {pw nw} {
        dict set capacitance $well [hand_capacitance $circuit $well $boxes [dict get $process tt vdd]]
    }
    set rows [rows $circuit $process $sizes $boxes $capacitance $work]
    puts [report_rows $rows]
    if {$check eq ""} {
        set check [dict get [worst $rows] corner]
    }
    set checked [check_block $circuit $netlist $rows $check [file join $work block_$check]]
    puts [report_check $checked]

    set saved [dict get $options --bench-output]
    set figures [bench_capacitance $saved [file join $work bench.log] [dict get $options --config]]
    set run [terbik::run_name]
    set source [expr {$saved eq "" ? "run by ``signoff sim`` at $run" : "read from the saved output [file tail $saved]"}]
    set compared [compare_capacitance $capacitance $figures]
    puts [report_capacitance $compared]

    set label [string map [list $terbik::root/ {}] $netlist]
    verdict $rows
    set rst [dict get $options --out]
    terbik::write_file $rst [table $rows $checked $compared $label $run $source]
    puts "wrote $rst"
}

# SPICE number with its scale suffix
proc ::terbik::headroom::number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|mil|[tgkmunpfa])?$} \
            $text -> mantissa scale]} {
        return ""
    }
    set value [expr {double($mantissa)}]
    if {$scale ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $scale]]}]
    }
    if {![terbik::finite $value]} {
        return ""
    }
    return $value
}

# Devices (um, um2) and capacitors (fF) of one subcircuit. Any other line
# than a kit transistor, a capacitor or a resistor stops the read, because
# a junction left out would go unseen.
proc ::terbik::headroom::read_netlist {path cell} {
    variable wells
    set text [terbik::read_file $path]
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\+(.*)$} $line -> rest] && [llength $lines]} {
            lset lines end "[lindex $lines end] $rest"
        } else {
            lappend lines $line
        }
    }
    set models {}
    dict for {well info} $wells {
        dict set models [dict get $info model] [dict get $info type]
    }

    set inside 0
    set found 0
    set devices {}
    set capacitors {}
    set ports {}
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$first eq ".subckt" && [lindex $words 1] eq $cell} {
                set inside 1
                set found 1
                set ports [lrange $words 2 end]
            }
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            break
        }
        switch -glob -- $first {
            x* {
                lappend devices [read_device $words $models $path]
            }
            c* {
                if {[llength $words] != 4 || [set value [number [lindex $words 3]]] eq "" || $value < 0} {
                    terbik::fail "$path: cannot read capacitor '$line'"
                }
                lappend capacitors [list [lindex $words 1] [lindex $words 2] [expr {$value * 1e15}]]
            }
            r* {}
            default {
                terbik::fail "$path: '$line' is neither a kit transistor, a capacitor nor a resistor"
            }
        }
    }
    if {!$found} {
        terbik::fail "$path holds no subcircuit $cell"
    }
    if {$inside} {
        terbik::fail "$path: subcircuit $cell has no .ends"
    }
    foreach net {VDD VSS PW NW} {
        if {$net ni $ports} {
            terbik::fail "$path: $cell has no port $net"
        }
    }
    dict for {well info} $wells {
        set count 0
        foreach device $devices {
            if {[dict get $device type] ne [dict get $info type]} continue
            if {[dict get $device b] ne [dict get $info body]} {
                terbik::fail "$path: [dict get $device name] has its body on [dict get $device b], not on [dict get $info body]"
            }
            incr count
        }
        if {!$count} {
            terbik::fail "$path: $cell has no [dict get $info model] on [dict get $info body]"
        }
    }
    return [dict create ports $ports devices $devices capacitors $capacitors]
}

proc ::terbik::headroom::read_device {words models path} {
    variable kit_diffusion
    set name [lindex $words 0]
    set nodes {}
    set parameters [dict create]
    foreach word [lrange $words 1 end] {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.*)$} $word -> key value]} {
            dict set parameters [string tolower $key] $value
        } elseif {[dict size $parameters]} {
            terbik::fail "$path: $name has '$word' among its parameters"
        } else {
            lappend nodes $word
        }
    }
    set model [lindex $nodes end]
    if {![dict exists $models $model]} {
        terbik::fail "$path: $name is a '$model', not one of [join [dict keys $models] {, }]"
    }
    if {[llength $nodes] != 5} {
        terbik::fail "$path: $name has [expr {[llength $nodes] - 1}] nodes, not drain, gate, source and body"
    }
    set device [dict create name $name type [dict get $models $model]]
    foreach key {d g s b} node [lrange $nodes 0 3] {
        dict set device $key $node
    }

    # lengths in um, areas in um2
    foreach {key scale default} {w 1e6 "" l 1e6 "" as 1e12 0 ad 1e12 0 ps 1e6 0 pd 1e6 0 ng 1 1 m 1 1} {
        set text [expr {[dict exists $parameters $key] ? [dict get $parameters $key] : $default}]
        if {$text eq ""} {
            terbik::fail "$path: $name has no $key"
        }
        set value [number $text]
        if {$value eq "" || $value < 0} {
            terbik::fail "$path: $name has $key '$text', not a length, area or count"
        }
        dict set device $key [expr {$value * $scale}]
    }
    if {[dict get $device w] <= 0 || [dict get $device l] <= 0} {
        terbik::fail "$path: $name has no positive w and l"
    }
    set fingers [dict get $device ng]
    if {$fingers < 1 || $fingers != round($fingers)} {
        terbik::fail "$path: $name has ng '$fingers', not a whole number of fingers"
    }
    set fingers [expr {int(round($fingers))}]
    dict set device ng $fingers
    if {[dict get $device m] != 1} {
        terbik::fail "$path: $name has m=[dict get $device m], which the extraction never writes and this read does not take"
    }

    # the kit's own diffusion where as is zero
    if {[dict get $device as] * 1e-12 <= 1e-50} {
        set z1 [dict get $kit_diffusion z1]
        set z2 [dict get $kit_diffusion z2]
        set finger [expr {max([dict get $device w] / $fingers, [dict get $kit_diffusion wmin])}]
        if {$fingers % 2} {
            set half [expr {($fingers - 1) / 2.0}]
            dict set device as [expr {$finger * ($z1 + $half * $z2)}]
            dict set device ad [dict get $device as]
            dict set device ps [expr {2.0 * ($finger * ($half + 1) + $z1 + $half * $z2)}]
            dict set device pd [dict get $device ps]
        } else {
            set inner [expr {max($fingers - 2, 0) / 2.0}]
            dict set device as [expr {$finger * (2.0 * $z1 + $inner * $z2)}]
            dict set device ad [expr {$finger * $z2 / 2.0 * $fingers}]
            dict set device ps [expr {2.0 * ($finger * (2.0 + $inner) + 2.0 * $z1 + $inner * $z2)}]
            dict set device pd [expr {($finger + $z2) * $fingers}]
        }
    }
    return $device
}

# source and drain junctions off the well itself
proc ::terbik::headroom::junctions {circuit well} {
    variable wells
    set type [dict get $wells $well type]
    set body [dict get $wells $well body]
    set list {}
    foreach device [dict get $circuit devices] {
        if {[dict get $device type] ne $type} continue
        foreach terminal {d s} area {ad as} perimeter {pd ps} {
            set node [dict get $device $terminal]
            if {$node eq $body} continue
            lappend list [dict create device [dict get $device name] terminal $terminal node $node \
                area [dict get $device $area] perimeter [dict get $device $perimeter] \
                width [dict get $device w] fingers [dict get $device ng]]
        }
    }
    return $list
}

proc ::terbik::headroom::rail_junctions {circuit well} {
    variable wells
    set rail [dict get $wells $well rail]
    return [lmap junction [junctions $circuit $well] {
        if {[dict get $junction node] ne $rail} continue
        set junction
    }]
}

proc ::terbik::headroom::depletion {part reverse} {
    return [expr {[dict get $part c] / (1.0 + $reverse / [dict get $part v]) ** [dict get $part m]}]
}

# Capacitance of a well at rest (PW at 0 V, NW at VDD), or moved off its
# rail by shift volts, pF. A node off the rails counts at half VDD, since
# its logic state is not known here, and every other net, the far well
# too, is an AC ground at 1 MHz.
proc ::terbik::headroom::hand_capacitance {circuit well boxes vdd {shift 0.0}} {
    variable wells
    variable juncap
    variable gate
    set type [dict get $wells $well type]
    set body [dict get $wells $well body]
    set parameters [dict get $juncap $type]

    set junction_ff 0.0
    foreach junction [junctions $circuit $well] {
        set node [dict get $junction node]
        set level [expr {$node eq "VDD" ? $vdd : ($node eq "VSS" ? 0.0 : $vdd / 2.0)}]
        set reverse [expr {$well eq "pw" ? $level - $shift : $vdd - $shift - $level}]
        set width [dict get $junction width]
        set sti [expr {max([dict get $junction perimeter] - $width, 0.0)}]
        set junction_ff [expr {$junction_ff + [dict get $junction area] * [depletion [dict get $parameters bot] $reverse] \
            + $sti * [depletion [dict get $parameters sti] $reverse] \
            + $width * [depletion [dict get $parameters gat] $reverse]}]
    }

    set wiring_ff 0.0
    set substrate_ff 0.0
    foreach capacitor [dict get $circuit capacitors] {
        lassign $capacitor one two value
        if {($one eq $body) == ($two eq $body)} continue
        set wiring_ff [expr {$wiring_ff + $value}]
        if {[string match -nocase *substrate* "$one $two"]} {
            set substrate_ff [expr {$substrate_ff + $value}]
        }
    }

    # depletion at 2 phi_F under the oxide, and overlaps of gates on the well
    set gate_ff 0.0
    set q 1.602e-19
    set silicon 1.0359e-10
    set oxide 3.453e-11
    foreach device [dict get $circuit devices] {
        set device_type [dict get $device type]
        set model [dict get $gate $device_type]
        set cox [expr {$oxide / [dict get $model tox] * 1e3}]
        set doping [dict get $model doping]
        set surface [expr {2.0 * 0.025865 * log($doping / 1.0e16)}]
        set cdep [expr {sqrt($q * $silicon * $doping / (2.0 * $surface)) * 1e3}]
        set series [expr {$cox * $cdep / ($cox + $cdep)}]
        set area [expr {[dict get $device w] * [dict get $device l]}]
        set on_body [expr {[dict get $device b] eq $body}]
        set on_gate [expr {[dict get $device g] eq $body}]
        if {$on_body != $on_gate} {
            set gate_ff [expr {$gate_ff + $area * $series}]
        }
        if {$on_gate} {
            foreach terminal {d s} {
                if {[dict get $device $terminal] ne $body} {
                    set gate_ff [expr {$gate_ff + [dict get $device w] * $cox * [dict get $model overlap] * 1e6}]
                }
            }
        }
    }

    set box_pf [terbik::model::box_load $boxes $well $shift $vdd]
    set result [dict create box $box_pf junctions [expr {$junction_ff / 1e3}] \
        wiring [expr {$wiring_ff / 1e3}] substrate [expr {$substrate_ff / 1e3}] gates [expr {$gate_ff / 1e3}]]
    dict set result region [expr {[dict get $result junctions] + [dict get $result wiring] + [dict get $result gates]}]
    dict set result total [expr {$box_pf + [dict get $result region]}]
    return $result
}

# Drain, gate and source sit at 0 V, so the body current of a reference is
# twice that of one junction.
proc ::terbik::headroom::reference_deck {corner pw_v nw_v} {
    variable references
    variable reference_length
    set lines [list [format "* junction currents at %s, N+ at %.4f V and P+ at %.4f V forward" $corner $pw_v $nw_v] \
        [terbik::model_lines $corner] \
        [format "vpw pw 0 %.6g" $pw_v] \
        [format "vnw nw 0 %.6g" [expr {-$nw_v}]]]
    dict for {name size} $references {
        set geometry [format "w=%gu l=%gu as=%gp ad=%gp ps=%gu pd=%gu pre_layout=0" [dict get $size w] \
            $reference_length [dict get $size as] [dict get $size as] [dict get $size ps] [dict get $size ps]]
        lappend lines "vn_$name pw bn_$name 0" "xn_$name 0 0 0 bn_$name sg13_lv_nmos $geometry" \
            "vp_$name bp_$name nw 0" "xp_$name 0 0 0 bp_$name sg13_lv_pmos $geometry"
    }
    lappend lines ".control" "op"
    dict for {name size} $references {
        lappend lines "let n_$name = i(vn_$name) / 2" "let p_$name = i(vp_$name) / 2" "print n_$name p_$name"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# A per um2, per um of perimeter, per um of width and per finger
proc ::terbik::headroom::coefficients {figures type} {
    variable references
    set prefix [expr {$type eq "nmos" ? "n" : "p"}]
    foreach name [dict keys $references] {
        if {![dict exists $figures ${prefix}_$name] || ![terbik::finite [dict get $figures ${prefix}_$name]]} {
            terbik::fail "no current of the $type reference $name"
        }
        set current($name) [dict get $figures ${prefix}_$name]
    }
    if {!($current(base) > 0)} {
        terbik::fail [format "%s reference junction carries %g A, not a forward current" $type $current(base)]
    }
    set base [dict get $references base]
    set area [expr {($current(area) - $current(base)) / ([dict get $references area as] - [dict get $base as])}]
    set perimeter [expr {($current(edge) - $current(base)) / ([dict get $references edge ps] - [dict get $base ps])}]
    set width [expr {($current(width) - $current(base)) / ([dict get $references width w] - [dict get $base w])}]
    if {!($area > 0) || !($perimeter > 0)} {
        terbik::fail [format "%s junction current does not grow with area (%g A/um2) and perimeter (%g A/um)" \
            $type $area $perimeter]
    }
    set finger [expr {$current(base) - $area * [dict get $base as] - $perimeter * [dict get $base ps] \
        - $width * [dict get $base w]}]
    return [dict create area $area perimeter $perimeter width $width finger $finger]
}

proc ::terbik::headroom::junction_current {junction coefficients} {
    return [expr {[dict get $junction area] * [dict get $coefficients area] \
        + [dict get $junction perimeter] * [dict get $coefficients perimeter] \
        + [dict get $junction width] * [dict get $coefficients width] \
        + [dict get $junction fingers] * [dict get $coefficients finger]}]
}

# total current of a list of junctions, and the junction that carries most
proc ::terbik::headroom::sum_current {junctions coefficients} {
    set total 0.0
    set largest ""
    foreach junction $junctions {
        set current [junction_current $junction $coefficients]
        set total [expr {$total + $current}]
        if {$largest eq "" || $current > [dict get $largest current]} {
            set largest [dict merge $junction [dict create current $current]]
        }
    }
    return [list $total $largest]
}

proc ::terbik::headroom::run_references {corner pw_v nw_v dir} {
    variable references
    file delete -force $dir
    file mkdir $dir
    terbik::write_spiceinit $dir
    set deck [file join $dir junctions.sp]
    terbik::write_file $deck [reference_deck $corner $pw_v $nw_v]
    set names {}
    foreach name [dict keys $references] {
        lappend names n_$name p_$name
    }
    return [terbik::read_figures [terbik::ngspice $deck] $names]
}

# The threshold takes the region's own load from the hand sum at tt.
proc ::terbik::headroom::rows {circuit process sizes boxes capacitance work} {
    set rows {}
    foreach corner [dict keys $terbik::corners] {
        set parameters [dict get $process $corner]
        set trip [dict create]
        foreach well {pw nw} {
            set load [dict get $capacitance $well region]
            dict set trip $well [terbik::model::well $parameters $sizes $well $load $boxes]
        }
        set figures [run_references $corner [dict get $trip pw vtrip] [dict get $trip nw vtrip] \
            [file join $work $corner]]
        foreach well {pw nw} type {nmos pmos} {
            set coefficients [coefficients $figures $type]
            lassign [sum_current [rail_junctions $circuit $well] $coefficients] current largest
            if {$largest eq ""} {
                terbik::fail "no junction of [string toupper $well] sits on its rail"
            }
            set bound [lindex [sum_current [junctions $circuit $well] $coefficients] 0]
            set ith [expr {[dict get $trip $well ith_ua] * 1e-6}]
            lappend rows [dict create corner $corner well $well vtrip [dict get $trip $well vtrip] \
                ith $ith current $current ratio [expr {$current / $ith}] \
                bound [expr {$bound / $ith}] largest $largest coefficients $coefficients]
        }
    }
    return $rows
}

# the row of the largest ratio; the first of equal ones
proc ::terbik::headroom::worst {rows} {
    if {![llength $rows]} {
        terbik::fail "no headroom rows"
    }
    set worst ""
    foreach row $rows {
        set ratio [dict get $row ratio]
        if {![terbik::finite $ratio]} {
            terbik::fail "[dict get $row corner] [dict get $row well]: ratio '$ratio' is not a number"
        }
        if {$worst eq "" || $ratio > [dict get $worst ratio]} {
            set worst $row
        }
    }
    return $worst
}

proc ::terbik::headroom::verdict {rows} {
    variable limit
    set worst [worst $rows]
    set failed {}
    foreach row $rows {
        if {!([dict get $row ratio] <= $limit)} {
            lappend failed [format "%s %s: %.2f %% of the threshold" [dict get $row corner] \
                [string toupper [dict get $row well]] [expr {[dict get $row ratio] * 100}]]
        }
    }
    if {[llength $failed]} {
        terbik::fail [format "the junction current passes %g %% of the threshold at\n%s" \
            [expr {$limit * 100}] [join $failed \n]]
    }
    return [dict get $worst ratio]
}

# Only the rails and the wells are driven, and rshunt gives the floating
# inputs a level.
proc ::terbik::headroom::block_deck {circuit netlist corner pw_v nw_v cell} {
    variable wells
    set vdd [dict get [terbik::corner $corner] vdd]
    set lines [list "* junction currents of $cell at $corner" [terbik::model_lines $corner] \
        ".option rshunt=1e12" ".include $netlist" \
        "xdut [join [dict get $circuit ports]] $cell" \
        [format "vdd VDD 0 %.6g" $vdd] "vss VSS 0 0" \
        [format "vpw PW 0 %.6g" $pw_v] [format "vnw NW 0 %.6g" [expr {$vdd - $nw_v}]] \
        ".control" "op"]
    dict for {well info} $wells {
        lappend lines "let ${well}_junction = 0"
        foreach junction [rail_junctions $circuit $well] {
            # PSP swaps source and drain when the drain sits below the
            # source (sdint = -1), and its op values follow the swap.
            set device "@n.xdut.[string tolower [dict get $junction device]].n[dict get $info model]"
            set own [expr {[dict get $junction terminal] eq "d" ? "ijd" : "ijs"}]
            set other [expr {$own eq "ijd" ? "ijs" : "ijd"}]
            lappend lines "let ${well}_junction = ${well}_junction + (1 + $device\[sdint\]) / 2 * $device\[$own\] + (1 - $device\[sdint\]) / 2 * $device\[$other\]"
        }
        lappend lines "print ${well}_junction"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

proc ::terbik::headroom::check_block {circuit netlist rows corner dir} {
    variable cell
    set row [dict create]
    foreach candidate $rows {
        if {[dict get $candidate corner] eq $corner} {
            dict set row [dict get $candidate well] $candidate
        }
    }
    if {[dict size $row] != 2} {
        terbik::fail "no headroom rows at $corner"
    }
    file delete -force $dir
    file mkdir $dir
    terbik::write_spiceinit $dir
    set deck [file join $dir block.sp]
    terbik::write_file $deck [block_deck $circuit $netlist $corner [dict get $row pw vtrip] [dict get $row nw vtrip] $cell]
    set figures [terbik::read_figures [terbik::ngspice $deck] {pw_junction nw_junction}]
    return [compare_block $row $figures $corner]
}

proc ::terbik::headroom::compare_block {row figures corner} {
    variable agreement
    set checked [dict create corner $corner]
    set failed {}
    foreach well {pw nw} {
        set hand [dict get $row $well current]
        set simulated [dict get $figures ${well}_junction]
        if {!($simulated > 0)} {
            terbik::fail [format "%s %s: the block carries %g A on its rail junctions, not a forward current" \
                $corner [string toupper $well] $simulated]
        }
        set ratio [expr {$hand / $simulated}]
        dict set checked $well [dict create hand $hand simulated $simulated ratio $ratio]
        if {abs($ratio - 1.0) > $agreement} {
            lappend failed [format "%s: hand %.4g A, block %.4g A" [string toupper $well] $hand $simulated]
        }
    }
    if {[llength $failed]} {
        terbik::fail [format "the hand junction current at %s is more than %g %% from the extracted block\n%s" \
            $corner [expr {$agreement * 100}] [join $failed \n]]
    }
    return $checked
}

# c_pw_pf and c_nw_pf of the block's pulse bench at tt
proc ::terbik::headroom::bench_capacitance {saved log {config signoff/bbics.toml}} {
    variable bench
    if {$saved ne ""} {
        set output [terbik::read_file $saved]
    } else {
        if {[auto_execok signoff] eq ""} {
            terbik::fail "signoff not found on PATH"
        }
        set here [pwd]
        cd $terbik::root
        set status [catch {exec signoff sim $config $bench --corner tt 2>@1} output]
        cd $here
        terbik::write_file $log $output\n
        if {$status} {
            terbik::fail "signoff sim of $bench failed: [lindex [split [string trim $output] \n] end]"
        }
    }
    return [read_bench $output]
}

proc ::terbik::headroom::read_bench {output} {
    variable bench
    set found ""
    foreach line [split $output \n] {
        if {[regexp "^\\s*$bench tt:\\s*(.*)\$" $line -> figures]} {
            if {$found ne ""} {
                terbik::fail "signoff sim printed $bench tt twice"
            }
            set found $figures
        }
    }
    if {$found eq ""} {
        terbik::fail "signoff sim printed no figures of $bench at tt"
    }
    set lines [lmap item [split $found ,] {string trim $item}]
    set figures [terbik::read_figures [join $lines \n] {c_pw_pf c_nw_pf}]
    dict for {name value} $figures {
        if {!($value > 0)} {
            terbik::fail "$bench gives $name = $value, not a capacitance"
        }
    }
    return [dict create pw [dict get $figures c_pw_pf] nw [dict get $figures c_nw_pf]]
}

proc ::terbik::headroom::compare_capacitance {capacitance figures} {
    variable capacitance_tolerance
    variable bench
    set compared [dict create]
    set failed {}
    foreach well {pw nw} {
        set hand [dict get $capacitance $well total]
        set measured [dict get $figures $well]
        set ratio [expr {$hand / $measured}]
        dict set compared $well [dict merge [dict get $capacitance $well] [dict create bench $measured ratio $ratio]]
        if {abs($ratio - 1.0) > $capacitance_tolerance} {
            lappend failed [format "%s: hand %.4f pF, bench %.4f pF" [string toupper $well] $hand $measured]
        }
    }
    if {[llength $failed]} {
        terbik::fail [format "the hand capacitance at tt is more than %g %% from %s\n%s" \
            [expr {$capacitance_tolerance * 100}] $bench [join $failed \n]]
    }
    return $compared
}

proc ::terbik::headroom::describe_largest {row} {
    set largest [dict get $row largest]
    set name [expr {[dict get $largest terminal] eq "d" ? "drain" : "source"}]
    set share [expr {[dict get $row current] > 0 ? [dict get $largest current] / [dict get $row current] * 100 : 0.0}]
    return [format "the %s of %s (%.3g um2, %.3g um), with %.0f %% of the current" $name \
        [dict get $largest device] [dict get $largest area] [dict get $largest perimeter] $share]
}

proc ::terbik::headroom::report_rows {rows} {
    variable limit
    set lines [list [format "%-8s %-4s %8s %10s %12s %10s %10s" corner well vtrip ith junction share bound] \
        [format "%-8s %-4s %8s %10s %12s %10s %10s" "" "" V uA nA % %]]
    foreach row $rows {
        lappend lines [format "%-8s %-4s %8.3f %10.1f %12.4g %10.4f %10.4f" [dict get $row corner] \
            [dict get $row well] [dict get $row vtrip] [expr {[dict get $row ith] * 1e6}] \
            [expr {[dict get $row current] * 1e9}] [expr {[dict get $row ratio] * 100}] \
            [expr {[dict get $row bound] * 100}]]
    }
    set worst [worst $rows]
    lappend lines [format "largest share %.4f %% at %s on %s (limit %g %%), largest junction %s" \
        [expr {[dict get $worst ratio] * 100}] [dict get $worst corner] [string toupper [dict get $worst well]] \
        [expr {$limit * 100}] [describe_largest $worst]]
    return [join $lines \n]
}

proc ::terbik::headroom::report_check {checked} {
    set lines {}
    foreach well {pw nw} {
        set item [dict get $checked $well]
        lappend lines [format "%s at %s: hand %.4g nA, extracted block %.4g nA, ratio %.4f" [string toupper $well] \
            [dict get $checked corner] [expr {[dict get $item hand] * 1e9}] \
            [expr {[dict get $item simulated] * 1e9}] [dict get $item ratio]]
    }
    return [join $lines \n]
}

proc ::terbik::headroom::report_capacitance {compared} {
    variable bench
    set lines {}
    foreach well {pw nw} {
        set item [dict get $compared $well]
        lappend lines [format "%s at tt: $bench %.4f pF, hand %.4f pF (boxes %.4f, junctions %.4f, wiring %.4f, gates %.4f), ratio %.3f" \
            [string toupper $well] [dict get $item bench] [dict get $item total] [dict get $item box] \
            [dict get $item junctions] [dict get $item wiring] [dict get $item gates] [dict get $item ratio]]
    }
    return [join $lines \n]
}

proc ::terbik::headroom::table {rows checked compared netlist {run ""} {source ""}} {
    variable limit
    variable agreement
    variable capacitance_tolerance
    variable cell
    variable bench
    set at [expr {$run eq "" ? "" : " at $run"}]
    set lines [list ".. generated by `terbik headroom`$at on $netlist; remake with: bin/terbik headroom --region [string range $cell 6 end]" ""]
    lappend lines "Junction headroom" "-----------------" ""
    lappend lines [format "When a well moves to its trip voltage, the junctions on it whose other side sits at the rail are forward-biased, the N+ at VSS in PW and the P+ at VDD in NW. Their current is summed over the areas, perimeters and widths of the extracted %s. The kit's junction model gives the current per um2 of bottom, per um of STI edge, per um of gate edge and per finger, from an operating point of four reference devices at the trip voltage of each corner. The threshold is that of the hand model with the boxes of the block and the region's own capacitance at tt from the table below. The sizing fails where the junction current exceeds %g %% of the threshold." \
        $cell [expr {$limit * 100}]] ""
    lappend lines ".. list-table:: Junction current at the trip voltage against the threshold" \
        "   :header-rows: 1" "" "   * - corner" "     - well" "     - V_trip (V)" "     - threshold (uA)" \
        "     - junction current (nA)" "     - share of the threshold (%)"
    foreach row $rows {
        lappend lines "   * - [dict get $row corner]" "     - [string toupper [dict get $row well]]" \
            [format "     - %.3f" [dict get $row vtrip]] [format "     - %.1f" [expr {[dict get $row ith] * 1e6}]] \
            [format "     - %.3g" [expr {[dict get $row current] * 1e9}]] \
            [format "     - %.3g" [expr {[dict get $row ratio] * 100}]]
    }
    set worst [worst $rows]
    set corner [dict get $worst corner]
    set well [string toupper [dict get $worst well]]
    lappend lines "" [format "The largest share is %.3g %% at %s on %s. Its largest junction is %s. If every junction on the well were forward-biased, as a node that the logic holds at the rail would be, the share there would be %.3g %%." \
        [expr {[dict get $worst ratio] * 100}] $corner $well [describe_largest $worst] \
        [expr {[dict get $worst bound] * 100}]] ""
    lappend lines [format "An operating point of the extracted block at %s, with PW and NW held at their trips, gives %.3g nA on PW and %.3g nA on NW from the kit's own junction currents. The hand figures lie within %.1f %% and %.1f %% of these, and %g %% is allowed." \
        [dict get $checked corner] [expr {[dict get $checked pw simulated] * 1e9}] \
        [expr {[dict get $checked nw simulated] * 1e9}] \
        [expr {abs([dict get $checked pw ratio] - 1.0) * 100}] [expr {abs([dict get $checked nw ratio] - 1.0) * 100}] \
        [expr {$agreement * 100}]] ""

    lappend lines "Well capacitance" "----------------" ""
    set named [expr {$source eq "" ? $bench : "$bench, $source,"}]
    lappend lines [format "The bench $named gives the small-signal capacitance of PW and NW at 1 MHz on the extracted block at tt, with PW at 0 V and NW at VDD. The hand sum adds the isolbox of every box at that bias and the junctions of the devices on the well, with the kit's capacitance at 21 C and every node other than a rail at half VDD. It adds every extracted wiring capacitance of the well, because every other net is an AC ground at 1 MHz, and an estimate of the gates, which is the depletion layer under every gate over the well and the overlaps of every gate on it. The hand sum must lie within %g %% of the bench." \
        [expr {$capacitance_tolerance * 100}]] ""
    lappend lines ".. list-table:: Capacitance of the wells at tt (pF)" "   :header-rows: 1" "" \
        "   * - well" "     - $bench" "     - hand sum" "     - boxes" "     - junctions" \
        "     - wiring" "     - of it to the substrate" "     - gates" "     - hand against bench"
    foreach well {pw nw} {
        set item [dict get $compared $well]
        lappend lines "   * - [string toupper $well]" [format "     - %.3f" [dict get $item bench]] \
            [format "     - %.3f" [dict get $item total]] [format "     - %.3f" [dict get $item box]] \
            [format "     - %.4f" [dict get $item junctions]] [format "     - %.4f" [dict get $item wiring]] \
            [format "     - %.4f" [dict get $item substrate]] [format "     - %.4f" [dict get $item gates]] \
            "     - [format %+.1f [expr {([dict get $item ratio] - 1.0) * 100}]] %"
    }
    lappend lines ""
    return [join $lines \n]\n
}
