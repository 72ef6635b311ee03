package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require terbik
# this file's own scratch folder, as the files run side by side
configure -tmpdir [file join $root build tests [file rootname [file tail [info script]]]]
source [file join $root tcl terbik layout.tcl]
source [file join $root tcl terbik schematic.tcl]

proc failure {script} {
    set status [catch {uplevel 1 $script} message options]
    if {!$status} {
        return "no error"
    }
    return [list [dict get $options -errorcode] $message]
}

proc scratch {name} {
    set dir [file join [temporaryDirectory] regions_$name]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

set design [file join $root design bbics.tcl]
set sizes [dict get [terbik::read_design $design] sizes]

# a design folder with the sensor's design and, for each region given, a
# block design whose Mn2 and, where asked, Mna are twice as wide
proc designs {name regions {latch 0}} {
    global design
    set dir [scratch $name]
    set text [terbik::read_file $design]
    terbik::write_file [file join $dir bbics.tcl] $text
    set sizes [dict get [terbik::read_design $design] sizes]
    foreach region $regions {
        set own [string map [list "mn2 \{w [dict get $sizes mn2 w]" "mn2 \{w 0.760"] $text]
        if {$latch} {
            set own [string map [list "mna \{w [dict get $sizes mna w]" "mna \{w 0.300"] $own]
        }
        terbik::write_file [file join $dir bbics_$region.tcl] $own
    }
    return $dir
}

proc count {pattern names} {
    llength [lsearch -all -regexp $names $pattern]
}

# the registry

test regions-1.1 {the registry gives rows and bits of guard8 and guard32} -body {
    list [dict get [terbik::region guard8] rows] [dict get [terbik::region guard8] bits] \
        [dict get [terbik::region guard32] rows] [dict get [terbik::region guard32] bits]
} -result {1 8 4 32}

test regions-1.2 {an unknown region fails and names the known ones} -body {
    failure {terbik::region guard16}
} -result {TERBIK {unknown region 'guard16' (known: guard8, guard32)}}

test regions-1.3 {a region whose bits do not fill its rows, or with no rows, fails} -setup {
    set saved $terbik::regions
} -body {
    dict set terbik::regions odd {rows 3 bits 8 bench pulse_odd}
    dict set terbik::regions flat {rows 0 bits 8 bench pulse_flat}
    list [failure {terbik::region odd}] [failure {terbik::region flat}]
} -cleanup {
    set terbik::regions $saved
} -result {{TERBIK {region odd: 8 bits do not fill 3 equal rows}} {TERBIK {region flat: rows is not a whole number above 0}}}

test regions-1.4 {every region has its block and its bench in both writers} -body {
    set missing {}
    dict for {region shape} $terbik::regions {
        foreach cell [list $region bbics_fe_$region bbics_$region] {
            if {![dict exists $terbik::schematic::cells $cell]} {
                lappend missing schematic:$cell
            }
        }
        if {![dict exists $terbik::layout::cells bbics_fe_$region]} {
            lappend missing layout:bbics_fe_$region
        }
        foreach cell [list $region bbics_$region] {
            if {![dict exists $terbik::layout::tops $cell]} {
                lappend missing layout:$cell
            }
        }
        if {[terbik::schematic::dut [dict get $shape bench]] ne "bbics_$region"} {
            lappend missing bench:[dict get $shape bench]
        }
    }
    set missing
} -result {}

# the region's design

test regions-2.1 {a block's design file beside the sensor's sizes its front end} -body {
    set dir [designs own {guard32}]
    set own [terbik::region_sizes [file join $dir bbics.tcl] guard32 $sizes]
    list [dict get $own mn2 w] [expr {[dict get $own mna] eq [dict get $sizes mna]}]
} -result {0.760 1}

test regions-2.2 {a missing block design fails and names its file} -body {
    set dir [designs none {}]
    lassign [failure {terbik::region_sizes [file join $dir bbics.tcl] guard32 $sizes}] code message
    list $code [string match "bbics_guard32 needs its design file [file join $dir bbics_guard32.tcl], which is not there*" $message]
} -result {TERBIK 1}

test regions-2.3 {a block design that sizes the shared latch otherwise fails by name} -body {
    set dir [designs latch {guard32} 1]
    lassign [failure {terbik::region_sizes [file join $dir bbics.tcl] guard32 $sizes}] code message
    list $code [string match "*bbics_guard32.tcl sizes mna otherwise than *bbics.tcl, whose latch bbics_guard32 shares" $message]
} -result {TERBIK 1}

test regions-2.4 {the committed block designs pass, differ from the sensor's sizes in the front end alone, and say terbik size --region wrote them} -body {
    lmap region {guard8 guard32} {
        set path [terbik::region_design_path $design $region]
        set own [terbik::region_sizes $design $region $sizes]
        set differ [lmap device [dict keys $sizes] {
            expr {[dict get $own $device] eq [dict get $sizes $device] ? [continue] : $device}
        }]
        list [expr {[llength $differ] > 0 && [llength [lsearch -all -inline -not -regexp $differ {^(mn2|mp2|mn1|mp0)$}]] == 0}] \
            [string match "# generated by `terbik size`; remake with: bin/terbik size --target 63 --region $region" \
                [lindex [split [terbik::read_file $path] \n] 0]]
    }
} -result {{1 1} {1 1}}

# the layout writer

test regions-3.1 {guard32 has 32 D and 32 Q ports, in four rows of eight dff with five well taps each} -body {
    set body [dict get $terbik::layout::tops guard32]
    set rows [terbik::layout::region_rows guard32]
    list [count {^D[0-9]+$} [dict get $body ports]] [count {^Q[0-9]+$} [dict get $body ports]] \
        [llength $rows] [lsort -unique [lmap row $rows {count ^dff $row}]] \
        [lsort -unique [lmap row $rows {count ^gtap$ $row}]] [dict get $body rows] [dict get $body boxed]
} -result {32 32 4 8 5 {{13 0} {26 0} {39 0}} 1}

test regions-3.2 {every dff of a region sits beside a well tap cell} -body {
    set far {}
    foreach region [dict keys $terbik::regions] {
        foreach row [terbik::layout::region_rows $region] {
            set index 0
            foreach part $row {
                if {[lindex $part 0] eq "dff" && "gtap" ni [list [lindex $row $index-1] [lindex $row $index+1]]} {
                    lappend far $region:[lindex $part 1 1]
                }
                incr index
            }
        }
    }
    set far
} -result {}

test regions-3.3 {bits run along the rows: row two of guard32 starts at D8} -body {
    lindex [terbik::layout::region_rows guard32] 1 1
} -result {dff {D D8 Q Q8}}

test regions-3.4 {bbics_guard32 puts its own front end and the latch in one box and the region in the other} -body {
    set body [dict get $terbik::layout::tops bbics_guard32]
    set parts [dict get $body parts]
    lassign [dict get $body boxed] sensor region
    list [lrange $parts 0 1] $sensor [llength $region] [lindex $region 0] [lindex $region end] \
        [expr {[llength $parts] - 1}] [dict get $body rows] \
        [count {^D[0-9]+$} [dict get $body ports]] [count {^Q[0-9]+$} [dict get $body ports]]
} -result {{bbics_fe_guard32 bbics_latch} {0 1} 52 2 53 53 {{15 2} {28 2} {41 2}} 32 32}

test regions-3.5 {bbics_guard8 keeps one row and the gaps of its two boxes} -body {
    set body [dict get $terbik::layout::tops bbics_guard8]
    list [dict exists $body rows] [lrange [dict get $body gap] 0 2] [llength [dict get $body gap]] \
        [lindex [dict get $body parts] 0]
} -result {0 {1.5 6.5 0.6} 14 bbics_fe_guard8}

# Without magic on PATH the writer stops after the scripts, so the tests
# see what it would draw.
proc scripts_only {dir arguments} {
    global env
    set saved $env(PATH)
    set env(PATH) $dir
    array unset ::auto_execs
    try {
        set result [failure {terbik::layout::main [concat $arguments [list --scripts [file join $dir scripts] \
            --gds [file join $dir out gds] --boxes [file join $dir boxes.tcl]]]}]
    } finally {
        set env(PATH) $saved
        array unset ::auto_execs
    }
    return [list $result [lsort [lmap path [glob -nocomplain -directory [file join $dir scripts] *.tcl] {
        file rootname [file tail $path]
    }]]]
}

test regions-4.1 {a block asked for without its design file fails by the file's name and writes no script} -body {
    set dir [designs ask {guard8}]
    lassign [scripts_only $dir [list --design [file join $dir bbics.tcl] --cells {guard8 bbics_guard32}]] result scripts
    list [lindex $result 0] [string match "bbics_guard32 needs its design file [file join $dir bbics_guard32.tcl]*" [lindex $result 1]] $scripts
} -result {TERBIK 1 {}}

test regions-4.2 {the default set leaves out a block without its design file and says so} -body {
    set dir [designs default {guard8}]
    lassign [scripts_only $dir [list --design [file join $dir bbics.tcl]]] result scripts
    list $result [lsearch -all -inline -glob $scripts *guard*]
} -output "bbics_guard32 left out: its design file *bbics_guard32.tcl is not there*" -match glob \
    -result {{TERBIK {magic is not on PATH}} {bbics_fe_guard8 bbics_guard8 guard32 guard8}}

test regions-4.3 {a block's front end is drawn from its own design, the sensor's from the sensor's} -body {
    set dir [designs fronts {guard8 guard32}]
    scripts_only $dir [list --design [file join $dir bbics.tcl] --cells {bbics bbics_guard32}]
    set fe [terbik::read_file [file join $dir scripts bbics_fe.tcl]]
    set own [terbik::read_file [file join $dir scripts bbics_fe_guard32.tcl]]
    list [string match "*mos mn2 sg13_lv_nmos [dict get $sizes mn2 w] *" $fe] \
        [string match "*mos mn2 sg13_lv_nmos 0.760 *" $own] \
        [string match "*from design/bbics_guard32.tcl;*" $own]
} -result {1 1 1}

# the schematic writer

test regions-5.1 {the schematics of guard32 and its block carry 32 D and 32 Q ports} -body {
    lmap cell {guard32 bbics_guard32} {
        set ports [dict get $terbik::schematic::cells $cell ports]
        list [count {^D[0-9]+$} $ports] [count {^Q[0-9]+$} $ports]
    }
} -result {{32 32} {32 32}}

test regions-5.2 {bbics_guard32 holds its own front end, the latch and guard32, and guard32 32 dff} -body {
    set block [dict get $terbik::schematic::cells bbics_guard32 instances]
    set region [dict get $terbik::schematic::cells guard32 instances]
    list [lmap {name cell nets} $block {set cell}] [llength [lsearch -all [lmap {name cell nets} $region {set cell}] dff]]
} -result {{bbics_fe_guard32 bbics_latch guard32} 32}

test regions-5.3 {the writers give each cell of the regions the same ports} -body {
    set differ {}
    dict for {cell body} $terbik::layout::tops {
        if {[dict exists $terbik::schematic::cells $cell] && [dict get $body ports] ne [dict get $terbik::schematic::cells $cell ports]} {
            lappend differ $cell
        }
    }
    set differ
} -result {}

# signoff extracts every listed cell with the ports of its [[cell]] entry
test regions-5.4 {the generated signoff/regions.toml lists guard8, guard32 and their blocks with the writers' ports} -body {
    set text [terbik::read_file [file join $root signoff regions.toml]]
    lmap cell {guard8 bbics_guard8 guard32 bbics_guard32} {
        set found [regexp "\\nname = \"$cell\"\\nports = \"(\[^\"\]*)\"" $text -> ports]
        list $found [expr {$found && $ports eq [dict get $terbik::schematic::cells $cell ports]}] \
            [regexp "cells = \\\[\[^\\\]\]*\"$cell\"" $text]
    }
} -result {{1 1 1} {1 1 1} {1 1 1} {1 1 1}}

test regions-5.5 {a block's bench is pulse_block's on that block, with an isolbox for each of its boxes} -body {
    set boxes {bbics_guard32 {{l 26.7 w 18.5} {l 118.2 w 44.5}}}
    set text [terbik::schematic::bench_sheet pulse_guard32 {pw 1 nw 0.2} $boxes]
    list [regexp {C \{bbics_guard32.sym\} 0 0 0 0 \{name=xdut\}} $text] \
        [llength [regexp -all -inline {model=isolbox l=[0-9.]+u w=[0-9.]+u} $text]] \
        [regexp {l=118.2u w=44.5u} $text] [regexp {name=cpw } $text] [regexp {c_pw_pf} $text] \
        [regexp {t_nw1m_ns} $text]
} -result {1 2 1 0 1 1}

test regions-5.9 {a block's bench drives its clock and every D from one source for the active run, which the other benches hold at VSS} -body {
    set boxes {bbics_guard32 {{l 26.7 w 18.5} {l 118.2 w 44.5}} bbics {{l 26.7 w 18.5}}}
    set block [terbik::schematic::bench_sheet pulse_guard32 {pw 1 nw 0.2} $boxes]
    set sensor [terbik::schematic::bench_sheet pulse {pw 1 nw 0.2} $boxes]
    list [llength [regexp -all -inline {lab=DATA\}} $block]] [llength [regexp -all -inline {lab=CLK\}} $block]] \
        [regexp {name=vclk value="pulse\(0 \\\{act\*vdd\\\} 2.5n 100p 100p 4.9n 10n\)"} $block] \
        [regexp {name=vdata value="pulse\(0 \\\{act\*vdd\\\} 7.5n 100p 100p 9.9n 20n\)"} $block] \
        [regexp {meas tran peak_act20_v max v\(out\) from=200n to=460.2n} $block] \
        [regexp {vclk|vdata|peak_act20_v} $sensor]
} -result {33 2 1 1 1 0}

test regions-5.6 {a block's front end and schematic take the sizes of the block's own design} -body {
    set dir [designs sheets {guard8 guard32}]
    file mkdir [file join $dir sheets]
    set boxes [terbik::read_boxes [file join $root design boxes.tcl]]
    set names [terbik::schematic::made {guard8 guard32}]
    set region_sizes {}
    foreach region {guard8 guard32} {
        dict set region_sizes $region [terbik::region_sizes [file join $dir bbics.tcl] $region $sizes]
    }
    terbik::schematic::write_all $names $sizes $region_sizes [file join $dir sheets] {pw 1 nw 0.2} $boxes
    list [regexp {name=MN2 l=[0-9.]+u w=0.760u} [terbik::read_file [file join $dir sheets bbics_fe_guard32.sch]]] \
        [regexp {name=MN2 l=[0-9.]+u w=0.760u} [terbik::read_file [file join $dir sheets bbics_fe.sch]]] \
        [file exists [file join $dir sheets pulse_guard32.sch]]
} -output "schematics and symbols written*" -match glob -result {1 0 1}

test regions-5.7 {the writer leaves out a block without its design, with its front end and bench} -body {
    lsearch -all -inline -glob [terbik::schematic::made {guard8}] *32*
} -result {guard32}

test regions-5.8 {a bench whose block has no box in the boxes file fails by name} -body {
    set dir [scratch nobox]
    set names [terbik::schematic::made {guard8 guard32}]
    set region_sizes [dict create guard8 $sizes guard32 $sizes]
    set boxes [dict remove [terbik::read_boxes [file join $root design boxes.tcl]] bbics_guard32]
    list [failure {terbik::schematic::write_all $names $sizes $region_sizes $dir {pw 1 nw 0.2} $boxes}] \
        [glob -nocomplain -directory $dir *]
} -result {{TERBIK {the boxes file holds no box of bbics_guard32, which bench pulse_guard32 needs; run bin/terbik layout first}} {}}

if {$::tcltest::numTests(Failed) == 0} {
    foreach dir [glob -nocomplain -directory [temporaryDirectory] regions_*] {
        file delete -force $dir
    }
}

# region files
set cases [file join $root tests cases regions]

test regions-7.1 {the region files of regions/ give guard8 and guard32 with their benches, in order} -body {
    list [dict keys $terbik::regions] [dict get $terbik::regions guard8] [dict get $terbik::regions guard32]
} -result {{guard8 guard32} {rows 1 bits 8 bench pulse_block} {rows 4 bits 32 bench pulse_guard32}}

test regions-7.2 {a drawn region file reads with its name from the file} -body {
    terbik::read_region_file [file join $cases lab16.tcl]
} -result {lab16 {rows 2 bits 16}}

test regions-7.3 {a missing, unknown or garbled key, or bits that do not fill the rows, fail with the file and the key} -body {
    lmap name {nobits taps words uneven cut noregion} {
        failure {terbik::read_region_file [file join $cases $name.tcl]}
    }
} -match glob -result {{TERBIK {*nobits.tcl: region has no bits}} {TERBIK {*taps.tcl: unknown key 'taps' in region*}} {TERBIK {*words.tcl: region rows is 'two', not a whole number above 0}} {TERBIK {*uneven.tcl: 15 bits do not fill 2 equal rows}} {TERBIK {cannot read *cut.tcl:*}} {TERBIK {cannot read *noregion.tcl: it sets no region}}}

test regions-7.4 {a missing file, a name of the sensor's cells, a name with capitals and an outside region are refused} -body {
    list [failure {terbik::read_region_file [file join $cases none.tcl]}] \
        [failure {terbik::read_region_file [file join $cases bbics_latch.tcl]}] \
        [failure {terbik::read_region_file [file join $cases Guard9.tcl]}] \
        [failure {terbik::read_region_file [file join $cases outside.tcl]}]
} -match glob -result {{TERBIK {*none.tcl not found}} {TERBIK {*bbics_latch.tcl: the region's name bbics_latch is the name of the project's cell bbics_latch}} {TERBIK {*Guard9.tcl: a region file is NAME.tcl*}} {TERBIK {*outside.tcl: outside is an outside region, which this version of the tool does not yet take}}}

test regions-7.5 {TERBIK_REGION_FILE adds a region after those of regions/, and a missing one fails} -setup {
    set saved $terbik::regions
} -body {
    set ::env(TERBIK_REGION_FILE) [file join $cases lab16.tcl]
    terbik::load_regions
    set found [list [dict keys $terbik::regions] [dict get $terbik::regions lab16 bench]]
    set ::env(TERBIK_REGION_FILE) [file join $cases none.tcl]
    lappend found [failure {terbik::load_regions}]
} -cleanup {
    unset ::env(TERBIK_REGION_FILE)
    set terbik::regions $saved
} -match glob -result {{guard8 guard32 lab16} pulse_lab16 {TERBIK {TERBIK_REGION_FILE names *none.tcl, which is not there}}}

# the generated configuration
source [file join $root tcl terbik config.tcl]

test regions-8.1 {signoff/regions.toml is what bin/terbik config writes from the region files} -body {
    expr {[terbik::read_file [file join $root signoff regions.toml]] eq [terbik::config::text {guard8 guard32} benches]}
} -result 1

test regions-8.2 {a block of another region gets its bench, the nine rows of its bench and its front end's area row under its name, guard8 only its junction, active and area rows, named as its locked rows} -setup {
    set saved $terbik::regions
} -body {
    dict set terbik::regions lab16 {rows 2 bits 16 bench pulse_lab16}
    set text [terbik::config::text {guard8 lab16} build/block/lab16/benches]
    list [regexp -all {\[\[spec\]\]} $text] [regexp {name = "pulse_lab16"\ndeck = "build/block/lab16/benches/pulse_lab16.spice"} $text] \
        [regexp {name = "delay_nw_lab16"\nfigure = "pulse_lab16.t_nw1m_ns"\nmin = 0\nmax = 5} $text] \
        [regexp {cells = \["bbics_fe", "bbics_latch", "bbics", "guard8", "bbics_fe_guard8", "bbics_guard8", "lab16", "bbics_fe_lab16", "bbics_lab16"\]} $text] \
        [regexp -all {name = "(detect|quiet|delay|frontend)_[a-z]+_guard8"} $text] \
        [regexp {name = "delay_junction_block"\nfigure = "pulse_block.t_j1m_ns"} $text] \
        [regexp {name = "delay_junction_lab16"\nfigure = "pulse_lab16.t_j1m_ns"} $text] \
        [regexp {name = "quiet_active_block"\nfigure = "pulse_block.peak_act20_v"\nmin = -0.3\nmax = 0.3} $text] \
        [regexp {name = "quiet_active_lab16"\nfigure = "pulse_lab16.peak_act20_v"} $text] \
        [regexp {name = "frontend_area_block"\nfigure = "bbics_fe_guard8.area_um2"\nmax = 40\n} $text] \
        [regexp {name = "frontend_area_lab16"\nfigure = "bbics_fe_lab16.area_um2"\nmax = 40\n} $text] \
        [regexp {name = "bbics_fe_lab16"\nports = "VDD VSS PW NW OUT OUTB"} $text]
} -cleanup {
    set terbik::regions $saved
} -result {13 1 1 1 0 1 1 1 1 1 1 1}

test regions-8.3 {without benches only the library and the cells are written} -body {
    set text [terbik::config::text {guard8 guard32} benches 0]
    list [regexp -all {\[\[cell\]\]} $text] [regexp {\[\[(bench|spec)\]\]} $text]
} -result {9 0}

cleanupTests
