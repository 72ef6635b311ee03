package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require terbik
# this file's own scratch folder, as the files run side by side
configure -tmpdir [file join $root build tests [file rootname [file tail [info script]]]]
source [file join $root tcl terbik region.tcl]

proc failure {script} {
    set status [catch {uplevel 1 $script} message options]
    if {!$status} {
        return "no error"
    }
    return [list [dict get $options -errorcode] $message]
}

proc scratch {name} {
    set dir [file join [temporaryDirectory] region_$name]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

# A copy of the project with the built guard8, to be broken; its own
# bin/terbik works on the copy.
proc project_copy {name} {
    set dir [scratch $name]
    foreach folder {bin tcl design regions signoff tests} {
        file copy [file join $::root $folder] $dir
    }
    foreach folder {gds netlist} {
        file mkdir [file join $dir build $folder]
        foreach path [glob -directory [file join $::root build $folder] guard8.*] {
            file copy $path [file join $dir build $folder]
        }
    }
    return $dir
}

# runs region on the copy with a region file already in its output folder
proc refused {dir {arguments {}}} {
    set out [file join $dir out]
    file mkdir $out
    terbik::write_file [file join $out guard8.tcl] "earlier\n"
    set status [catch {exec tclsh [file join $dir bin terbik] region guard8 --out $out {*}$arguments 2>@1} output]
    set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] "child process exited abnormally"]
    return [list $status [lindex $lines end] [string trim [terbik::read_file [file join $out guard8.tcl]]]]
}

test region-1.1 {a missing layout stops it and names the file} -body {
    set dir [project_copy no_layout]
    file delete [file join $dir build gds guard8.gds]
    refused $dir
} -match glob -result {1 {terbik region: layout */build/gds/guard8.gds of region guard8 not found*} earlier}

test region-1.2 {a missing schematic netlist stops it} -body {
    set dir [project_copy no_schematic]
    file delete [file join $dir build netlist guard8.spice]
    refused $dir
} -match glob -result {1 {terbik region: schematic netlist */guard8.spice of region guard8 not found*} earlier}

test region-1.3 {a region whose wells are not PW and NW stops it} -body {
    set dir [project_copy other_wells]
    set path [file join $dir build netlist guard8.spice]
    set text [terbik::read_file $path]
    regsub {(\.subckt guard8 VDD VSS) PW} $text {\1 PSUB} text
    terbik::write_file $path $text
    refused $dir
} -match glob -result {1 {terbik region: region guard8 has no port PW: its guarded wells must be PW and NW*} earlier}

test region-1.4 {a region drawn in no box stops it} -body {
    set dir [project_copy no_box]
    terbik::write_file [file join $dir design boxes.tcl] "set boxes {bbics {{l 26.730 w 18.520}}}\n"
    refused $dir
} -match glob -result {1 {terbik region: region guard8 lies in no isolated P-well box*} earlier}

test region-1.5 {a garbled layout stops it at the extraction} -body {
    set dir [project_copy garbled]
    terbik::write_file [file join $dir build gds guard8.gds] "not a layout\n"
    refused $dir
} -match glob -result {1 {*signoff extract of region guard8 failed*} earlier}

test region-1.6 {a tap on VSS inside the box stops it and names the rail} -body {
    set dir [project_copy rail_tap]
    exec patch -d $dir -p1 -s < [file join $root tests faults vss_tap_in_guard.patch]
    exec tclsh [file join $dir bin terbik] layout --cells guard8
    refused $dir
} -match glob -result {1 {terbik region: region guard8 has a tap on a rail inside its box: the extraction shorts PW to VSS} earlier}

test region-1.7 {no cell name stops it} -body {
    failure {terbik::region::main {--out x}}
} -match glob -result {TERBIK {no region cell given*}}

# Capacitors stand in for a region: the AC run must return them, so a
# lost 2 pi, a wrong sign or a well swapped shows. A region always has the
# junction of its boxes between its wells; one without fails.
test region-2.1 {the AC run gives back 1 pF on PW and 0.5 pF on NW, and fails on a region with no junction between them} -body {
    set dir [scratch capacitors]
    set netlist [file join $dir fake.spice]
    terbik::write_file $netlist ".subckt fake VDD VSS PW NW CLK\nc1 PW VSS 1p\nc2 NW VDD 0.5p\nc3 PW NW 1f\nr1 CLK VSS 1k\n.ends\n"
    set result [terbik::region::measure {ports {VDD VSS PW NW CLK}} $netlist fake {} tt \
        {vdd 1.2 pw 0.4 nw 0.45} [file join $dir run]]
    set open [file join $dir open.spice]
    terbik::write_file $open ".subckt fake VDD VSS PW NW CLK\nc1 PW VSS 1p\nc2 NW VDD 0.5p\nr1 CLK VSS 1k\n.ends\n"
    list [format %.4f [dict get $result pw]] [format %.4f [dict get $result nw]] \
        [failure {terbik::region::measure {ports {VDD VSS PW NW CLK}} $open fake {} tt \
            {vdd 1.2 pw 0.4 nw 0.45} [file join $dir run_open]}]
} -result {1.0010 0.5010 {TERBIK {fake at tt: the capacitance of the junction between PW and NW is '0.000000e+00', not positive}}}

test region-2.2 {guard8 at tt lies within 20% of the hand sum of its extracted devices and its box, and every corner is written} -body {
    set dir [scratch guard8]
    terbik::region::main [list guard8 --out $dir --work [file join $dir work]]
    set region [terbik::region::read [file join $dir guard8.tcl]]
    set text [terbik::read_file [file join $dir guard8.tcl]]
    regexp {set hand_tt_pf \{pw ([0-9.]+) nw ([0-9.]+) pwnw ([0-9.]+)\}} $text -> hand_pw hand_nw hand_pwnw
    set tt [dict get $region loads tt]
    list [string match "# generated by `terbik region guard8`*" $text] \
        [expr {abs([dict get $tt pw] / $hand_pw - 1) < 0.2}] [expr {abs([dict get $tt nw] / $hand_nw - 1) < 0.2}] \
        [expr {abs([dict get $tt pwnw] / $hand_pwnw - 1) < 0.2}] \
        [lsort [dict keys [dict get $region loads]]] [llength [dict get $region boxes]] \
        [expr {[dict get $region junctions pw count] > 0}]
} -output "*wrote*" -match glob -result {1 1 1 1 {ff_cold ff_hot ss_cold ss_hot tt tt_cold tt_hot} 1 1}

test region-2.3 {a hand sum half the measured figure fails} -body {
    failure {terbik::region::compare {pw 1.0 nw 1.0 pwnw 0.5} {pw 0.5 nw 1.0 pwnw 0.5}}
} -result {TERBIK {PW at tt: 1.000 pF measured against 0.500 pF by the hand sum (+100%, more than 20%)}}

test region-2.4 {21% off fails and 19% off passes, on each well} -body {
    list [failure {terbik::region::compare {pw 1.21 nw 1.0 pwnw 0.5} {pw 1.0 nw 1.0 pwnw 0.5}}] \
        [failure {terbik::region::compare {pw 1.0 nw 0.79 pwnw 0.5} {pw 1.0 nw 1.0 pwnw 0.5}}] \
        [terbik::region::compare {pw 1.19 nw 0.81 pwnw 0.5} {pw 1.0 nw 1.0 pwnw 0.5}]
} -match glob -result {{TERBIK {PW at tt: 1.210 pF*}} {TERBIK {NW at tt: 0.790 pF*}} {}}

proc region_file {name text} {
    set path [file join [scratch $name] guard8.tcl]
    terbik::write_file $path $text
    return $path
}

test region-3.1 {the committed region file of guard8 reads} -body {
    dict get [terbik::region::read [file join $root design regions guard8.tcl]] region
} -result guard8

test region-3.2 {a region file without a corner, with a garbled load or with a script error fails} -body {
    set good [terbik::read_file [file join $root design regions guard8.tcl]]
    list [failure {terbik::region::read [region_file no_corner [regsub -line {^\s*ss_hot .*$} $good {}]]}] \
        [failure {terbik::region::read [region_file garbled_load [regsub {(tt +.pw )[0-9.]+} $good {\1abc}]]}] \
        [failure {terbik::region::read [region_file script "set loads \{\n"]}] \
        [failure {terbik::region::read [file join [scratch missing] guard8.tcl]}]
} -match glob -result {{TERBIK {*has no loads at ss_hot}} {TERBIK {*the pw load at tt is not a positive capacitance in pF}} {TERBIK {cannot read *}} {TERBIK {*guard8.tcl not found}}}

if {$::tcltest::numTests(Failed) == 0} {
    foreach dir [glob -nocomplain -directory [temporaryDirectory] region_*] {
        file delete -force $dir
    }
}

cleanupTests
