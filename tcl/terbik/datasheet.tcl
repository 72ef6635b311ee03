source [file join $terbik::here model.tcl]
source [file join $terbik::here region.tcl]
source [file join $terbik::here characterise.tcl]
package require json

namespace eval ::terbik::datasheet {
    # rows of the block's bench: figure, unit, scale and format
    variable columns {
        detect_pw  {label "OUT after 200 uA, PW" unit V scale 1 format %.2f}
        detect_nw  {label "OUT after 200 uA, NW" unit V scale 1 format %.2f}
        quiet_pw   {label "highest OUT, 20 uA PW" unit mV scale 1e3 format %.1f}
        quiet_nw   {label "highest OUT, 20 uA NW" unit mV scale 1e3 format %.1f}
        quiet_reset {label "highest OUT after reset" unit mV scale 1e3 format %.1f}
        delay_pw   {label "delay of 1 mA, PW" unit ns scale 1 format %.2f}
        delay_nw   {label "delay of 1 mA, NW" unit ns scale 1 format %.2f}
        delay_junction {label "delay of 1 mA, NW into PW" unit ns scale 1 format %.2f}
        quiet_active {label "highest OUT, 20 uA PW, region at work" unit mV scale 1e3 format %.1f}
    }
    variable sensor_ports {VDD VSS PW NW RST OUT OUTB}
}

proc ::terbik::datasheet::usage {} {
    return "usage: terbik datasheet REGION --region-check FILE --signoff-run TEXT ?--signoff DIR? ?--netlist FILE? ?--jobs N? ?--out FILE? ?--work DIR? ?--designs DIR? ?--headroom FILE? ?--config FILE?\n       (--signoff-run names the signoff run whose figures DIR holds, for example 'commit 7126c88')"
}

proc ::terbik::datasheet::main {argv} {
    if {![llength $argv] || [string match --* [lindex $argv 0]]} {
        terbik::fail "no region given\n[usage]"
    }
    set argv [lassign $argv region]
    set cell bbics_$region
    set options [terbik::options [dict create --region-check "" --signoff-run "" \
        --signoff [file join $terbik::root build signoff bbics] --netlist "" \
        --jobs [terbik::cores] \
        --designs [file join $terbik::root design] \
        --headroom [file join $terbik::root doc ${cell}_headroom.rst] \
        --config signoff/bbics.toml \
        --out [file join $terbik::root doc $cell.rst] \
        --work [file join $terbik::root build datasheet $region]] $argv [usage]]
    set jobs [dict get $options --jobs]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        terbik::fail "--jobs '$jobs' is not a positive count"
    }
    set check_path [dict get $options --region-check]
    if {$check_path eq ""} {
        terbik::fail "no --region-check output given; the datasheet prints the region check\n[usage]"
    }
    set check [region_check [terbik::read_file $check_path] $check_path]
    set signoff_run [string trim [dict get $options --signoff-run]]
    if {$signoff_run eq ""} {
        terbik::fail "no --signoff-run given; the datasheet names the run its rows come from\n[usage]"
    }

    # the bisections below run on the tree as it is now
    set run [terbik::run_name]

    set designs [dict get $options --designs]
    set design_path [file join $designs $cell.tcl]
    set design [terbik::read_design $design_path]
    set info [terbik::region::read [file join $designs regions $region.tcl]]
    set boxes [terbik::cell_boxes [terbik::read_boxes [file join $designs boxes.tcl]] $cell]
    if {![llength $boxes]} {
        terbik::fail "design/boxes.tcl holds no box for $cell"
    }
    set process [terbik::model::read_process [file join $designs process.tcl]]
    set headroom [headroom_body [dict get $options --headroom]]
    set signoff [dict get $options --signoff]
    set rows [read_rows [file join $signoff spec values.csv] $region]
    set area [read_area [file join $signoff report.json] $cell]
    set frontend_area [read_area [file join $signoff report.json] bbics_fe_$region]

    set netlist [dict get $options --netlist]
    if {$netlist eq ""} {
        set netlist [terbik::extract $cell [dict get $options --config]]
    }
    set netlist [file normalize $netlist]
    set ports [terbik::threshold::cell_ports $netlist $cell]
    set thresholds [thresholds $netlist $cell $design_path $jobs [dict get $options --work] [file join $designs boxes.tcl]]

    set sensor_boxes [terbik::cell_boxes [terbik::read_boxes [file join $designs boxes.tcl]] bbics]
    set hand [dict create]
    foreach corner [dict keys $terbik::corners] {
        foreach well {pw nw} {
            set load [dict get $info loads $corner $well]
            dict set hand $corner $well [dict get [terbik::model::well [dict get $process $corner] \
                [dict get $design sizes] $well $load $sensor_boxes] ith_ua]
        }
    }

    set text [document $region $cell $ports [list $area $frontend_area] $boxes $check $info $design $thresholds $hand $rows $headroom $run $signoff_run \
        [string map [list $terbik::root/ {}] $netlist]]
    terbik::write_file [dict get $options --out] $text
    puts [format_thresholds $thresholds $hand]
    puts "wrote [dict get $options --out]"
}

# the summary lines of the ring and tap checks, which must both be clean
proc ::terbik::datasheet::region_check {text path} {
    set lines {}
    foreach name {ring tap} {
        set found [regexp -all -inline -line "^$name check: \[0-9\]+ boxes.*\$" $text]
        if {[llength $found] != 1} {
            terbik::fail "$path holds [llength $found] summary lines of the $name check, not one"
        }
        set line [lindex $found 0]
        if {![regexp { 0 faults$} $line]} {
            terbik::fail "$path: the $name check found faults ($line)"
        }
        lappend lines $line
    }
    return $lines
}

# the body of the headroom report, from its first heading on
proc ::terbik::datasheet::headroom_body {path} {
    set text [terbik::read_file $path]
    set start [string first "Junction headroom\n" $text]
    if {$start < 0} {
        terbik::fail "$path has no section Junction headroom (run terbik headroom)"
    }
    return [string trimright [string range $text $start end]]
}

# row figures by corner from signoff's values.csv
proc ::terbik::datasheet::read_rows {path region} {
    variable columns
    set text [terbik::read_file $path]
    set wanted {}
    foreach row [terbik::block_rows $region] key [dict keys $columns] {
        dict set wanted $row $key
    }
    set rows [dict create]
    foreach line [lrange [split [string trim $text] \n] 1 end] {
        set fields [split $line ,]
        if {[llength $fields] < 3} {
            terbik::fail "$path: cannot read '$line'"
        }
        lassign $fields name corner value
        if {![dict exists $wanted $name]} continue
        if {![terbik::finite $value]} {
            terbik::fail "$path: $name at $corner is '$value', not a number"
        }
        dict set rows [dict get $wanted $name] $corner $value
    }
    dict for {row key} $wanted {
        foreach corner [dict keys $terbik::corners] {
            if {![dict exists $rows $key $corner]} {
                terbik::fail "$path has no figure of $row at $corner"
            }
        }
    }
    return $rows
}

proc ::terbik::datasheet::read_area {path cell} {
    set report [json::json2dict [terbik::read_file $path]]
    set key $cell.area_um2
    if {![dict exists $report figures $key] || ![terbik::finite [dict get $report figures $key]]} {
        terbik::fail "$path gives no area of $cell"
    }
    return [dict get $report figures $key]
}

# both thresholds at every corner on the extracted block, in uA
proc ::terbik::datasheet::thresholds {netlist cell design jobs work {boxes ""}} {
    set tasks [terbik::characterise::tasks corners]
    file delete -force $work
    file mkdir $work
    set results [terbik::characterise::run $tasks $netlist $work $jobs $design $boxes [list --cell $cell]]
    set table [dict create]
    foreach corner [dict keys $terbik::corners] {
        foreach well {pw nw} {
            dict set table $corner $well [terbik::characterise::value $results $corner/$well/60/open]
        }
    }
    return $table
}

proc ::terbik::datasheet::format_thresholds {thresholds hand} {
    set lines [list [format "%-8s %9s %9s %9s %9s" corner ith_pw hand_pw ith_nw hand_nw]]
    dict for {corner row} $thresholds {
        lappend lines [format "%-8s %9.1f %9.1f %9.1f %9.1f" $corner [dict get $row pw] \
            [dict get $hand $corner pw] [dict get $row nw] [dict get $hand $corner nw]]
    }
    return [join $lines \n]
}

proc ::terbik::datasheet::pin_rows {ports} {
    variable sensor_ports
    set bits [dict create D {} Q {}]
    set other {}
    foreach port $ports {
        if {[regexp {^([DQ])([0-9]+)$} $port -> kind index]} {
            dict lappend bits $kind $index
        } elseif {$port ni $sensor_ports} {
            lappend other $port
        }
    }
    set rows [list {"VDD, VSS" supply "1.2 V core supply, 1.08 V to 1.32 V"} \
        {"PW, NW" inout "the sense nets, the wells of the region and of the sensor"} \
        {RST input "active-high reset of the flag, which must be asserted after power-up and after any loss of supply"} \
        {"OUT, OUTB" output "flag and its complement"}]
    if {"CLK" in $other} {
        lappend rows {CLK input "clock of the flip-flops, rising edge"}
    }
    foreach {kind direction function} {D input "data of the flip-flops" Q output "outputs of the flip-flops"} {
        set indices [lsort -integer [dict get $bits $kind]]
        if {[llength $indices]} {
            lappend rows [list "$kind[lindex $indices 0] to $kind[lindex $indices end]" $direction $function]
        }
    }
    return $rows
}

proc ::terbik::datasheet::document {region cell ports area boxes check info design thresholds hand rows headroom run signoff_run netlist} {
    variable columns
    set flops [llength [lsearch -all -regexp $ports {^D[0-9]+$}]]
    set lines [list ".. generated by `terbik datasheet $region`; remake with: make block REGION=$region" ""]
    lappend lines {*}[terbik::heading "$cell, the sensor with its guarded region $region" =]
    lappend lines [format "%s is the sensor beside the guarded region %s, %d static master-slave flip-flops (dff) drawn by the project. The region's NMOS bodies are the P-well sense net PW and its PMOS bodies the N-well sense net NW, which reach the rails only through the sensor. The sensor and the region each sit in an isolated P-well box, and the Metal4 bars of PW and NW join the boxes in metal and to nothing else. The sensor is sized for the region's own well loads by ``terbik size --region %s``." \
        $cell $region $flops $region] ""

    lappend lines {*}[terbik::heading Pins -]
    lappend lines {*}[terbik::list_table "Pins of $cell" {pin direction function} [pin_rows $ports]]

    lappend lines {*}[terbik::heading Layout -]
    set sizes [lmap box $boxes {format "%.2f um by %.2f um" [dict get $box l] [dict get $box w]}]
    lassign $area block_area frontend_area
    lappend lines [format "The block measures %.1f um2 and its front end bbics_fe_%s %.1f um2, against the specification's 40 um2 for one well pair (``signoff run signoff/bbics.toml``, %s). Its boxes measure %s (design/boxes.tcl). The region check on the built block (``make check-region``) prints::" \
        $block_area $region $frontend_area $signoff_run [join $sizes { and }]] ""
    foreach line $check {
        lappend lines "    $line"
    }
    lappend lines ""

    lappend lines {*}[terbik::heading "Region loads" -]
    lappend lines [format "``terbik region %s`` measures the small-signal capacitance of PW and NW of the extracted region at 1 MHz, with one kit isolbox per box, with the well at the hand trip voltage of the corner and the other well at its rail, and the junction between the wells, which each well's figure holds as well. At tt the hand sum of the extracted devices and the isolbox gives %.3f pF on PW, %.3f pF on NW and %.3f pF between them. The N+ junctions on VSS in PW total %.2f um2 and the P+ junctions on VDD in NW %.2f um2." \
        $region [dict get [hand_sum $info] pw] [dict get [hand_sum $info] nw] [dict get [hand_sum $info] pwnw] \
        [dict get $info junctions pw area_um2] [dict get $info junctions nw area_um2]] ""
    set table_rows {}
    dict for {corner row} [dict get $info loads] {
        lappend table_rows [list $corner [format %.3f [dict get $row pw]] [format %.3f [dict get $row nw]] \
            [format %.3f [dict get $row pwnw]] [format %.3f [dict get $row pw_v]] [format %.3f [dict get $row nw_v]]]
    }
    lappend lines {*}[terbik::list_table "Well loads of $region" {corner "PW (pF)" "NW (pF)" "between the wells (pF)" "PW raised by (V)" "NW lowered by (V)"} $table_rows]

    lappend lines {*}[terbik::heading Sizes -]
    lappend lines [format "The sense devices Mn2 and Mp2 set the threshold, whose target is %.1f uA at tt. The switches Mn1 and Mp0 follow from the holding current of the latch, whose sizes are fixed and shared with bbics, at 0.25 V of overdrive at tt, or less for the switch that a 1 mA pulse from NW into PW would otherwise trip too late (design/%s.tcl records both overdrives and that pulse's slowest corner on the schematic)." \
        [dict get $design target_ua] $cell] ""
    set size_rows {}
    foreach device {mn2 mp2 mn1 mp0} {
        set size [dict get $design sizes $device]
        lappend size_rows [list $device [dict get $size w] [dict get $size l] [dict get $size nf]]
    }
    lappend lines {*}[terbik::list_table "Sense and switch devices" {device "W (um)" "L (um)" fingers} $size_rows]

    lappend lines {*}[terbik::heading "Thresholds on the extracted block" -]
    lappend lines [format "The threshold is the smallest 60 ns pulse that sets the flag, bisected on the extracted block (%s) by ``terbik threshold --cell %s``, with one kit isolbox per box, no load capacitor on the wells and the region idle (%s). The hand model takes the region's loads of the corner and the sensor's own box." \
        $netlist $cell $run] ""
    set table_rows {}
    dict for {corner row} $thresholds {
        lappend table_rows [list $corner [format %.1f [dict get $row pw]] [format %.1f [dict get $hand $corner pw]] \
            [format %.1f [dict get $row nw]] [format %.1f [dict get $hand $corner nw]]]
    }
    lappend lines {*}[terbik::list_table "Thresholds (uA)" {corner "PW, block" "PW, hand" "NW, block" "NW, hand"} $table_rows]

    lappend lines {*}[terbik::heading "Rows on the extracted block" -]
    lappend lines [format "The bench %s runs the pulses of the sensor's bench on the extracted block, with one kit isolbox per box and no load capacitor on the wells. The figures are those of ``signoff run signoff/bbics.toml`` at %s. The detection rows must reach 0.9 V, the quiet rows stay within 0.3 V and the delays within 5 ns, the last of them for 1 mA from NW into PW, across the junction of the boxes. The last quiet row has the region at work: CLK at 100 MHz and every D toggling on its falling edge, with 20 uA into PW from 200 ns." \
        [terbik::block_bench $region] $signoff_run] ""
    set header [list corner]
    dict for {key column} $columns {
        lappend header "[dict get $column label] ([dict get $column unit])"
    }
    set table_rows {}
    foreach corner [dict keys $terbik::corners] {
        set line [list $corner]
        dict for {key column} $columns {
            lappend line [format [dict get $column format] [expr {[dict get $rows $key $corner] * [dict get $column scale]}]]
        }
        lappend table_rows $line
    }
    lappend lines {*}[terbik::list_table "Rows of $cell" $header $table_rows]
    lappend lines $headroom ""
    return [join $lines \n]
}

proc ::terbik::datasheet::hand_sum {info} {
    if {![dict exists $info hand_tt_pf]} {
        terbik::fail "the region file of [dict get $info region] has no hand sum"
    }
    return [dict get $info hand_tt_pf]
}
