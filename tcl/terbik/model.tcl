namespace eval ::terbik::model {
    variable pulse_ns 60.0

    # the pulse of the delay rows, mA
    variable delay_current_ma 1.0
    variable loads $terbik::bench_loads

    # per well: device type, sense device, switch device, latch unit that
    # holds the node the switch pulls, and the type of that unit
    variable wells {
        pw {type nmos sense mn2 switch mn1 hold mpb hold_type pmos}
        nw {type pmos sense mp2 switch mp0 hold mna hold_type nmos}
    }

    # latch inverters A and B are each two units in parallel
    variable units 2

    variable keys {vt0 body k_sat k_lin k_on}

    # Depletion capacitance of the kit's isolbox (diodes.lib) at 27 C, per
    # um2 and um: the P-well to N-well junction on the inner area (w-2.1)(l-2.1)
    # and the inner perimeter 2(w+l)-11.4, the N-well to substrate junction on
    # the whole area and perimeter, and its corners (14.4 um of perimeter).
    variable isolbox {
        pwnw_area  {c 967.2e-18 m 0.3436 v 0.7312}
        pwnw_edge  {c 436e-18   m 0.3234 v 0.7036}
        nwsub_area {c 70.13e-18 m 0.3874 v 0.3357}
        nwsub_edge {c 471.3e-18 m 0.2843 v 0.6372}
        nwsub_corner {c 389.8e-18 m 0.3029 v 0.51}
    }
}

# design/process.tcl, read in a safe interpreter like design/bbics.tcl
proc ::terbik::model::read_process {path {names ""}} {
    variable keys
    if {![llength $names]} {
        set names [dict keys $terbik::corners]
    }
    if {![file exists $path]} {
        terbik::fail "$path not found (run terbik process)"
    }
    set text [terbik::read_file $path]
    set child [interp create -safe]
    set status [catch {$child eval $text} message]
    if {$status} {
        interp delete $child
        terbik::fail "cannot read $path: $message"
    }
    set process [dict create]
    foreach name $names {
        if {![$child eval [list info exists $name]]} {
            interp delete $child
            terbik::fail "$path has no corner $name"
        }
        if {[catch {$child eval [list set $name]} parameters]} {
            interp delete $child
            terbik::fail "cannot read corner $name of $path: $parameters"
        }
        dict set process $name $parameters
    }
    interp delete $child

    dict for {name parameters} $process {
        if {[catch {dict size $parameters}]} {
            terbik::fail "$path: corner $name is not a list of keys and values"
        }
        foreach key {vdd temp} {
            set value ""
            if {[dict exists $parameters $key]} {
                set value [dict get $parameters $key]
            }
            if {![terbik::finite $value]} {
                terbik::fail "$path: corner $name has no number for $key"
            }
        }
        if {!([dict get $parameters vdd] > 0)} {
            terbik::fail "$path: corner $name has vdd '[dict get $parameters vdd]'"
        }
        foreach type {nmos pmos} {
            if {![dict exists $parameters $type]} {
                terbik::fail "$path: corner $name has no $type parameters"
            }
            if {[catch {dict size [dict get $parameters $type]}]} {
                terbik::fail "$path: corner $name $type is not a list of keys and values"
            }
            foreach key $keys {
                if {![dict exists $parameters $type $key]} {
                    terbik::fail "$path: corner $name has no $type $key"
                }
                # the body slope alone may be zero or negative
                set value [dict get $parameters $type $key]
                if {![terbik::finite $value] || ($key ne "body" && $value <= 0)} {
                    terbik::fail "$path: corner $name $type $key is '$value'"
                }
            }
        }
    }
    return $process
}

proc ::terbik::model::ratio {sizes device} {
    if {![dict exists $sizes $device w] || ![dict exists $sizes $device l]} {
        terbik::fail "no size for $device"
    }
    return [expr {double([dict get $sizes $device w]) / [dict get $sizes $device l]}]
}

# V_T at a forward source-body bias, as a magnitude
proc ::terbik::model::threshold {parameters bias} {
    return [expr {[dict get $parameters vt0] - [dict get $parameters body] * $bias}]
}

# saturation current of one latch inverter holding its output, uA
proc ::terbik::model::holding_current {process sizes well} {
    variable wells
    variable units
    set hold [dict get $wells $well hold]
    set parameters [dict get $process [dict get $wells $well hold_type]]
    set vdd [dict get $process vdd]
    set overdrive [expr {$vdd - [dict get $parameters vt0]}]
    if {$overdrive <= 0} {
        terbik::fail "$hold is off at VDD = $vdd V"
    }
    return [expr {[dict get $parameters k_on] / 2.0 * $units * [ratio $sizes $hold] * $overdrive ** 2}]
}

# The switch and the sense device share the well as body, so both
# thresholds drop with the trip voltage. With a linear body effect the
# fixed point V = V_T0 - body V + dV has the closed form below.
proc ::terbik::model::trip {process sizes well} {
    variable wells
    set parameters [dict get $process [dict get $wells $well type]]
    set switch [dict get $wells $well switch]
    set hold_ua [holding_current $process $sizes $well]
    set overdrive [expr {sqrt(2.0 * $hold_ua / ([dict get $parameters k_sat] * [ratio $sizes $switch]))}]
    set vtrip [expr {([dict get $parameters vt0] + $overdrive) / (1.0 + [dict get $parameters body])}]
    return [dict create vtrip $vtrip overdrive $overdrive \
        vt_switch [threshold $parameters $vtrip] ihold_ua $hold_ua]
}

# Current of the sense device in triode at V_DS = V, with its body on the
# well, and the incremental conductance that the well node sees. The
# zero-drain-voltage on-resistance is not used, because at the trip the
# device is close to saturation.
proc ::terbik::model::sense {process sizes well voltage} {
    variable wells
    set parameters [dict get $process [dict get $wells $well type]]
    set device [dict get $wells $well sense]
    set vdd [dict get $process vdd]
    set scale [expr {[dict get $parameters k_lin] * [ratio $sizes $device]}]
    set vt [threshold $parameters $voltage]
    set edge [expr {$vdd - $vt}]
    if {$voltage >= $edge} {
        terbik::fail [format "%s leaves triode at %.3f V (VDD - V_T = %.3f V)" $device $voltage $edge]
    }
    set current [expr {$scale * ($edge * $voltage - $voltage ** 2 / 2.0)}]
    set conductance [expr {$scale * ($edge + [dict get $parameters body] * $voltage - $voltage)}]
    if {$conductance <= 0} {
        terbik::fail [format "%s has no positive conductance at %.3f V" $device $voltage]
    }
    return [list $current $conductance]
}

proc ::terbik::model::junction {part size reverse} {
    variable isolbox
    set model [dict get $isolbox $part]
    if {$reverse < 0} {
        terbik::fail [format "isolbox junction forward-biased by %.3f V" [expr {-$reverse}]]
    }
    return [expr {[dict get $model c] * $size / (1.0 + $reverse / [dict get $model v]) ** [dict get $model m]}]
}

# Capacitance of one isolbox {l L w W} (um) in pF: pwnw at the reverse bias
# NW - PW, nwsub at NW over the substrate.
proc ::terbik::model::box_capacitance {box pwnw_v nwsub_v} {
    foreach key {l w} {
        if {![dict exists $box $key] || ![terbik::finite [dict get $box $key]] || [dict get $box $key] <= 2.1} {
            terbik::fail "box '$box' has no $key above 2.1 um"
        }
    }
    set l [dict get $box l]
    set w [dict get $box w]
    set inner [expr {($w - 2.1) * ($l - 2.1)}]
    set edge [expr {2.0 * ($w + $l) - 11.4}]
    set pwnw [expr {[junction pwnw_area $inner $pwnw_v] + [junction pwnw_edge $edge $pwnw_v]}]
    set nwsub [expr {[junction nwsub_area [expr {$w * $l}] $nwsub_v] \
        + [junction nwsub_edge [expr {2.0 * ($w + $l)}] $nwsub_v] \
        + [junction nwsub_corner 14.4 $nwsub_v]}]
    return [dict create pwnw [expr {$pwnw * 1e12}] nwsub [expr {$nwsub * 1e12}]]
}

# Load that the boxes add to a well at its trip, pF. The other well is held
# at its rail by its sense device, so the P-well to N-well junction loads
# both wells and the N-well to substrate junction only NW.
proc ::terbik::model::box_load {boxes well vtrip vdd} {
    set total 0.0
    foreach box $boxes {
        if {$well eq "pw"} {
            set parts [box_capacitance $box [expr {$vdd - $vtrip}] $vdd]
            set total [expr {$total + [dict get $parts pwnw]}]
        } else {
            set nw [expr {$vdd - $vtrip}]
            set parts [box_capacitance $box $nw $nw]
            set total [expr {$total + [dict get $parts pwnw] + [dict get $parts nwsub]}]
        }
    }
    return $total
}

# Threshold current of one well, uA. The load is in pF, and the boxes,
# each {l L w W} in um, add their junctions at the trip voltage.
proc ::terbik::model::well {process sizes well {load ""} {boxes {}}} {
    variable wells
    variable loads
    variable pulse_ns
    if {![dict exists $wells $well]} {
        terbik::fail "unknown well '$well' (known: [join [dict keys $wells] {, }])"
    }
    if {$load eq ""} {
        set load [dict get $loads $well]
    }
    if {![string is double -strict $load] || $load <= 0} {
        terbik::fail "load of $well is '$load', not a positive capacitance in pF"
    }
    set result [trip $process $sizes $well]
    set vtrip [dict get $result vtrip]
    lassign [sense $process $sizes $well $vtrip] current_ua conductance
    set box_pf [box_load $boxes $well $vtrip [dict get $process vdd]]
    set load [expr {$load + $box_pf}]
    dict set result box_pf $box_pf

    # uA/V to kOhm, and kOhm times pF gives ns
    set r_kohm [expr {1e3 / $conductance}]
    set tau_ns [expr {$r_kohm * $load}]
    set settle [expr {1.0 - exp(-$pulse_ns / $tau_ns)}]

    dict set result vt_sense [threshold [dict get $process [dict get $wells $well type]] $vtrip]
    dict set result isense_ua $current_ua
    dict set result r_kohm $r_kohm
    dict set result tau_ns $tau_ns
    dict set result settle $settle
    dict set result ith_ua [expr {$current_ua / $settle}]
    return $result
}

proc ::terbik::model::pwell {process sizes {load ""} {boxes {}}} {
    return [well $process $sizes pw $load $boxes]
}

proc ::terbik::model::nwell {process sizes {load ""} {boxes {}}} {
    return [well $process $sizes nw $load $boxes]
}

# The capacitance matrix of the wells at the trips of one corner, pF:
# pw and nw each with the other well held, and pwnw the junction between
# them, which both hold. A load without pwnw (the bench's capacitors to
# ground) has none but that of the boxes.
proc ::terbik::model::matrix {process sizes load boxes} {
    set vdd [dict get $process vdd]
    set result [dict create pw [dict get $load pw] nw [dict get $load nw] \
        pwnw [expr {[dict exists $load pwnw] ? [dict get $load pwnw] : 0.0}]]
    set pw_reverse [expr {$vdd - [dict get [trip $process $sizes pw] vtrip]}]
    set nw_reverse [expr {$vdd - [dict get [trip $process $sizes nw] vtrip]}]
    foreach box $boxes {
        set junction [dict get [box_capacitance $box $pw_reverse $nw_reverse] pwnw]
        set substrate [dict get [box_capacitance $box $nw_reverse $nw_reverse] nwsub]
        dict set result pw [expr {[dict get $result pw] + $junction}]
        dict set result nw [expr {[dict get $result nw] + $junction + $substrate}]
        dict set result pwnw [expr {[dict get $result pwnw] + $junction}]
    }
    return $result
}

# Time for a current of the delay rows to bring a well to its trip, ns,
# by each of three paths: from VDD into PW, from NW to VSS, and from NW
# into PW across the junction of the boxes. The node equations
# C dV/dt = I of the matrix give the slope of each well; a rail path
# moves the other well the same way across the junction, the junction
# path moves the wells apart, and that path's time is the sooner of the
# two wells. The sense devices' currents, a few percent of 1 mA, are left
# out. Returns {pw T nw T junction T junction_well pw|nw}.
proc ::terbik::model::reach {process sizes load boxes} {
    variable delay_current_ma
    set c [matrix $process $sizes $load $boxes]
    set a [dict get $c pw]
    set b [dict get $c nw]
    set j [dict get $c pwnw]
    set det [expr {$a * $b - $j * $j}]
    if {!($det > 0)} {
        terbik::fail [format "the well capacitance (PW %.4g pF, NW %.4g pF, between them %.4g pF) is not a capacitance matrix" $a $b $j]
    }
    foreach well {pw nw} {
        set vtrip($well) [dict get [trip $process $sizes $well] vtrip]
    }
    set current $delay_current_ma
    set result [dict create \
        pw [expr {$vtrip(pw) * $det / ($current * $b)}] \
        nw [expr {$vtrip(nw) * $det / ($current * $a)}]]
    set times [dict create \
        pw [expr {$b > $j ? $vtrip(pw) * $det / ($current * ($b - $j)) : Inf}] \
        nw [expr {$a > $j ? $vtrip(nw) * $det / ($current * ($a - $j)) : Inf}]]
    set first [expr {[dict get $times pw] <= [dict get $times nw] ? "pw" : "nw"}]
    dict set result junction [dict get $times $first]
    dict set result junction_well $first
    return $result
}
