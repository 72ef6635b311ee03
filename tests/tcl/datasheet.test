package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require terbik
# this file's own scratch folder, as the files run side by side
configure -tmpdir [file join $root build tests [file rootname [file tail [info script]]]]
source [file join $root tcl terbik datasheet.tcl]

proc failure {script} {
    set status [catch {uplevel 1 $script} message options]
    if {!$status} {
        return "no error"
    }
    return [list [dict get $options -errorcode] $message]
}

proc scratch {name} {
    set dir [file join [temporaryDirectory] datasheet_$name]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

proc write {name text} {
    set path [file join [scratch $name] file]
    terbik::write_file $path $text
    return $path
}

# values.csv with every block row of guard8 at every corner, less any
# row and corner named in skip
proc values {{skip {}} {bad {}}} {
    set lines [list "row,where,value,unit,netlist"]
    foreach row [terbik::block_rows guard8] {
        foreach corner [dict keys $terbik::corners] {
            if {"$row $corner" eq $skip} continue
            set value 0.5
            if {"$row $corner" eq $bad} {
                set value nan
            }
            lappend lines "$row,$corner,$value,V,layout"
        }
    }
    return [join $lines \n]\n
}

test datasheet-1.1 {every row at every corner is read, under its column} -body {
    set rows [terbik::datasheet::read_rows [write values [values]] guard8]
    list [lsort [dict keys $rows]] [dict size [dict get $rows delay_nw]]
} -result {{delay_junction delay_nw delay_pw detect_nw detect_pw quiet_active quiet_nw quiet_pw quiet_reset} 7}

test datasheet-1.2 {a row missing at one corner, a value that is no number and a missing file fail} -body {
    list [failure {terbik::datasheet::read_rows [write skip [values {quiet_nw_block ss_hot}]] guard8}] \
        [failure {terbik::datasheet::read_rows [write nan [values {} {delay_pw_block tt}]] guard8}] \
        [failure {terbik::datasheet::read_rows [file join [scratch none] values.csv] guard8}]
} -match glob -result {{TERBIK {*has no figure of quiet_nw_block at ss_hot}} {TERBIK {*delay_pw_block at tt is 'nan', not a number}} {TERBIK {*values.csv not found}}}

test datasheet-1.3 {a second region's rows carry its own name} -body {
    terbik::block_rows guard32
} -result {detect_pw_guard32 detect_nw_guard32 quiet_pw_guard32 quiet_nw_guard32 quiet_reset_guard32 delay_pw_guard32 delay_nw_guard32 delay_junction_guard32 quiet_active_guard32}

test datasheet-2.1 {a clean region check gives both summary lines} -body {
    terbik::datasheet::region_check "ring check: 2 boxes, 0 faults\ntap check: 2 boxes, 18 taps, 0 faults\n" check
} -result {{ring check: 2 boxes, 0 faults} {tap check: 2 boxes, 18 taps, 0 faults}}

test datasheet-2.2 {one fault, a missing tap line and a doubled ring line fail} -body {
    list [failure {terbik::datasheet::region_check "ring check: 2 boxes, 0 faults\ntap check: 2 boxes, 18 taps, 1 faults\n" check}] \
        [failure {terbik::datasheet::region_check "ring check: 2 boxes, 0 faults\n" check}] \
        [failure {terbik::datasheet::region_check "ring check: 2 boxes, 0 faults\nring check: 1 boxes, 0 faults\ntap check: 2 boxes, 1 taps, 0 faults\n" check}]
} -result {{TERBIK {check: the tap check found faults (tap check: 2 boxes, 18 taps, 1 faults)}} {TERBIK {check holds 0 summary lines of the tap check, not one}} {TERBIK {check holds 2 summary lines of the ring check, not one}}}

test datasheet-3.1 {the area comes from the report, and a report without it fails} -body {
    list [terbik::datasheet::read_area [write report {{"figures": {"bbics_guard8.area_um2": 3046.75}}}] bbics_guard8] \
        [failure {terbik::datasheet::read_area [write other {{"figures": {"bbics.area_um2": 547.1}}}] bbics_guard8}]
} -match glob -result {3046.75 {TERBIK {*gives no area of bbics_guard8}}}

test datasheet-3.2 {the headroom body starts at its first heading, and a report without it fails} -body {
    list [terbik::datasheet::headroom_body [write headroom ".. generated\n\nJunction headroom\n-----------------\n\ntext\n"]] \
        [failure {terbik::datasheet::headroom_body [write empty "nothing\n"]}]
} -match glob -result {{Junction headroom
-----------------

text} {TERBIK {*has no section Junction headroom*}}}

test datasheet-4.1 {the ports of a block must hold the sensor's} -body {
    set good [write good ".subckt bbics_guard8 VDD VSS PW NW RST OUT OUTB CLK D0 Q0\n.ends\n"]
    set bad [write bad ".subckt bbics_guard8 VDD VSS PW NW OUT OUTB CLK\n.ends\n"]
    list [terbik::threshold::cell_ports $good bbics_guard8] [failure {terbik::threshold::cell_ports $bad bbics_guard8}] \
        [failure {terbik::threshold::cell_ports $good bbics_guard32}]
} -match glob -result {{VDD VSS PW NW RST OUT OUTB CLK D0 Q0} {TERBIK {bbics_guard8 in * has no port RST}} {TERBIK {* holds no subcircuit bbics_guard32}}}

test datasheet-4.2 {a block's threshold deck instantiates the block, ties its region's ports and has no well load} -body {
    set setup {netlist x.spice corner tt loads {} boxes {{l 20 w 10}} cell bbics_guard8 ports {VDD VSS PW NW RST OUT OUTB CLK D0 Q0}}
    set deck [terbik::threshold::deck $setup pw 1e-4]
    list [regexp -line {^xdut VDD VSS PW NW RST OUT OUTB CLK D0 Q0 bbics_guard8$} $deck] \
        [regexp -all -line {^rtie_(CLK|D0|Q0) } $deck] [regexp -line {^c(pw|nw) } $deck] \
        [regexp -line {^xbox1 PW NW 0 isolbox l=20u w=10u$} $deck]
} -result {1 3 0 1}

test datasheet-5.1 {the pins table groups the bits of the region} -body {
    terbik::datasheet::pin_rows {VDD VSS PW NW RST OUT OUTB CLK D0 D1 D2 Q0 Q1 Q2}
} -match glob -result {*{CLK input *} {{D0 to D2} input *} {{Q0 to Q2} output *}}

test datasheet-5.2 {no region, no region check, or no name of the signoff run stops it} -body {
    set check [write check "ring check: 2 boxes, 0 faults\ntap check: 2 boxes, 18 taps, 0 faults\n"]
    list [failure {terbik::datasheet::main {}}] [failure {terbik::datasheet::main {guard8}}] \
        [failure {terbik::datasheet::main [list guard8 --region-check $check]}]
} -match glob -result {{TERBIK {no region given*}} {TERBIK {no --region-check output given*}} {TERBIK {no --signoff-run given*}}}

if {$::tcltest::numTests(Failed) == 0} {
    foreach dir [glob -nocomplain -directory [temporaryDirectory] datasheet_*] {
        file delete -force $dir
    }
}

cleanupTests
