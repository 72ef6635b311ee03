package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require terbik
# this file's own scratch folder, as the files run side by side
configure -tmpdir [file join $root build tests [file rootname [file tail [info script]]]]
source [file join $root tcl terbik schematic.tcl]
source [file join $root tcl terbik layout.tcl]

proc fails {script pattern} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    if {[dict get $options -errorcode] ne "TERBIK"} {
        return "unexpected error: $message"
    }
    if {![string match $pattern $message]} {
        return "message '$message'"
    }
    return ok
}

proc scratch {name} {
    set dir [file join [temporaryDirectory] $name]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

# a design file in the form of design/rdsense.tcl, with its other lines
proc sizes_file {name sizes} {
    set path [file join [scratch $name] rdsense.tcl]
    terbik::write_file $path "set r_p_ohm 5000\nset sizes [list $sizes]\nset r_ap_ohm 12500\n"
    return $path
}

set sizes {
    mnrd1 {w 1.350 l 0.500 nf 1}
    mnrd2 {w 1.820 l 0.500 nf 1}
    mnl {w 1.000 l 0.250 nf 1}
    mpl {w 0.500 l 0.250 nf 1}
    mpc {w 0.500 l 0.130 nf 1}
    mni {w 0.300 l 0.130 nf 1}
    mpi {w 0.450 l 0.130 nf 1}
    roff {w 2.000 l 0.600}
}

# sizes reader
test rdsense-sizes-read {a valid file reads, and the committed one too} -body {
    list [expr {[terbik::read_rdsense_sizes [sizes_file valid $sizes]] eq $sizes}] \
        [lsort [dict keys [terbik::read_rdsense_sizes [file join $root design rdsense.tcl]]]]
} -result {1 {mni mnl mnrd1 mnrd2 mpc mpi mpl roff}}

test rdsense-sizes-minimum {sizes at the kit's minimum read} -body {
    set small $sizes
    dict set small mni {w 0.150 l 0.130 nf 1}
    dict set small mnl {w 0.300 l 0.130 nf 2}
    dict get [terbik::read_rdsense_sizes [sizes_file minimum $small]] mni
} -result {w 0.150 l 0.130 nf 1}

test rdsense-sizes-missing-file {a missing file fails by name} -body {
    fails {terbik::read_rdsense_sizes [file join [scratch none] rdsense.tcl]} "*none/rdsense.tcl not found"
} -result ok

test rdsense-sizes-missing-device {a file without a device fails with the file and the device} -body {
    set path [sizes_file nompi [dict remove $sizes mpi]]
    fails {terbik::read_rdsense_sizes $path} "$path has no size for mpi"
} -result ok

test rdsense-sizes-garbled {a garbled size, key or file fails with the file and, where there is one, the device} -body {
    set path [sizes_file garbled [dict replace $sizes mnl {w 1.0u l 0.25 nf 1}]]
    set nokey [sizes_file nokey [dict replace $sizes mpc {w 0.5 nf 1}]]
    set fingers [sizes_file fingers [dict replace $sizes mpl {w 0.5 l 0.25 nf 1.5}]]
    set cut [file join [scratch cut] rdsense.tcl]
    terbik::write_file $cut "set sizes \{mnrd1 \{w 1.35 l\n"
    set nosizes [file join [scratch nosizes] rdsense.tcl]
    terbik::write_file $nosizes "set r_p_ohm 5000\n"
    list [fails {terbik::read_rdsense_sizes $path} "$path: mnl w is '1.0u', not a positive number"] \
        [fails {terbik::read_rdsense_sizes $nokey} "$nokey: mpc has no l"] \
        [fails {terbik::read_rdsense_sizes $fingers} "$fingers: mpl nf is '1.5', not a whole number*"] \
        [fails {terbik::read_rdsense_sizes $cut} "cannot read $cut:*"] \
        [fails {terbik::read_rdsense_sizes $nosizes} "cannot read $nosizes: it sets no sizes"]
} -result {ok ok ok ok ok}

test rdsense-sizes-below-minimum {a width or length 1 nm under the kit's minimum fails with the file and the device} -body {
    set result {}
    foreach {name device size} {
        narrow mni {w 0.149 l 0.130 nf 1}
        short mpc {w 0.500 l 0.129 nf 1}
        finger mnl {w 0.299 l 0.250 nf 2}
    } {
        set path [sizes_file $name [dict replace $sizes $device $size]]
        lappend result [fails {terbik::read_rdsense_sizes $path} "$path: $device is below the kit's minimum*"]
    }
    set result
} -result {ok ok ok}

test rdsense-sizes-sensor {check_sizes still asks for the sensor's devices by default} -body {
    fails {terbik::check_sizes $sizes here} "here has no size for mn2"
} -result ok

# writers
test rdsense-left-out {without its design file the writers leave rdsense out with a line that names the file} -body {
    set dir [scratch absent]
    set design [file join $dir bbics.tcl]
    set schematic [terbik::schematic::made {} [terbik::rdsense_present $design]]
    set layout [terbik::layout::default_cells $design]
    list [expr {"rdsense" in $schematic}] [expr {"rdsense" in $layout}] [expr {"bbics_latch" in $layout}]
} -output "*rdsense left out: its design file */absent/rdsense.tcl is not there*" -match glob -result {0 0 1}

test rdsense-present {with its design file beside the sensor's both writers make rdsense} -body {
    set design [file join $root design bbics.tcl]
    list [expr {"rdsense" in [terbik::schematic::made {} [terbik::rdsense_present $design]]}] \
        [expr {"rdsense" in [terbik::layout::default_cells $design]}]
} -output "*" -match glob -result {1 1}

test rdsense-layout-asked {rdsense asked for without its design file fails with the file's name} -body {
    set dir [scratch asked]
    file copy [file join $root design bbics.tcl] $dir
    fails {terbik::layout::main [list --design [file join $dir bbics.tcl] --scripts $dir --cells rdsense]} \
        "rdsense needs its design file */asked/rdsense.tcl*"
} -result ok

test rdsense-layout-script {the layout script takes every size from the design file, and the taps are on VSS and VDD} -body {
    set text [terbik::layout::script rdsense $sizes]
    set missing {}
    foreach {name key} {mnrd1 mnrd1 mnrd2 mnrd2 mna mnl mnb mnl mpa mpl mpb mpl mpc1 mpc mpc2 mpc mnf mni mnfb mni mpf mpi mpfb mpi} {
        dict with sizes $key {
            if {![string match "*mos $name sg13_lv_?mos $w $l $nf *" $text]} {
                lappend missing $name
            }
        }
    }
    list $missing [lindex [dict get $terbik::layout::cells rdsense columns] 0] [string match "*from design/rdsense.tcl;*" $text]
} -result {{} {{tap VSS} {tap VDD}} 1}

# The netlist from a sizes dict whose devices all differ, so that a size
# taken from the wrong key shows.
set own {
    mnrd1 {w 1.110 l 0.510 nf 1}
    mnrd2 {w 1.220 l 0.520 nf 1}
    mnl {w 1.330 l 0.230 nf 1}
    mpl {w 0.440 l 0.240 nf 1}
    mpc {w 0.550 l 0.150 nf 1}
    mni {w 0.660 l 0.160 nf 1}
    mpi {w 0.770 l 0.170 nf 2}
    roff {w 1.880 l 0.990}
}
set dir [scratch netlist]
terbik::schematic::write_all {rdsense} {} {} $dir/sheets {pw 1 nw 0.2} {} $own
terbik::schematic::netlist_all {rdsense} $dir/sheets $dir/netlists $dir/benches
set netlist [terbik::read_file $dir/netlists/rdsense.spice]

test rdsense-netlist-ports {the subcircuit has its ports in their order} -body {
    regexp -inline -line {^\.subckt .*$} $netlist
} -result {{.subckt rdsense VDD VSS RD PRE OUT OUTB BIT BITN REF REFN FLAG FLAGB}}

test rdsense-netlist-devices {every device with its nets and size} -body {
    lmap line [split $netlist \n] {
        if {![string match X* $line]} continue
        set line
    }
} -result {{XMPC1 OUT PRE VDD VDD sg13_lv_pmos w=0.550u l=0.150u ng=1 m=1} {XMPC2 OUTB PRE VDD VDD sg13_lv_pmos w=0.550u l=0.150u ng=1 m=1} {XMPA OUT OUTB VDD VDD sg13_lv_pmos w=0.440u l=0.240u ng=1 m=1} {XMPB OUTB OUT VDD VDD sg13_lv_pmos w=0.440u l=0.240u ng=1 m=1} {XMNA OUT OUTB BIT VSS sg13_lv_nmos w=1.330u l=0.230u ng=1 m=1} {XMNB OUTB OUT REF VSS sg13_lv_nmos w=1.330u l=0.230u ng=1 m=1} {XROFF BITN BITD VSS rhigh w=1.880e-6 l=0.990e-6 m=1 b=0} {XMNRD1 BITD RD VSS VSS sg13_lv_nmos w=1.110u l=0.510u ng=1 m=1} {XMNRD2 REFN RD VSS VSS sg13_lv_nmos w=1.220u l=0.520u ng=1 m=1} {XMPF FLAG OUT VDD VDD sg13_lv_pmos w=0.770u l=0.170u ng=2 m=1} {XMNF FLAG OUT VSS VSS sg13_lv_nmos w=0.660u l=0.160u ng=1 m=1} {XMPFB FLAGB OUTB VDD VDD sg13_lv_pmos w=0.770u l=0.170u ng=2 m=1} {XMNFB FLAGB OUTB VSS VSS sg13_lv_nmos w=0.660u l=0.160u ng=1 m=1}}

test rdsense-netlist-only-kit {the cell holds kit transistors and the kit's rhigh and nothing else} -body {
    lmap line [split $netlist \n] {
        if {$line eq "" || [string match {[.*X]*} $line]} continue
        set line
    }
} -result {}

test rdsense-without-sizes {rdsense written without its sizes fails} -body {
    fails {terbik::schematic::write_all {rdsense} {} {} [file join [scratch nosizes_sheet] sheets] {pw 1 nw 0.2}} \
        "rdsense is to be written without its sizes"
} -result ok

if {$::tcltest::numTests(Failed) == 0} {
    file delete -force [temporaryDirectory]
}

cleanupTests
