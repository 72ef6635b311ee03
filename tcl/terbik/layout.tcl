namespace eval terbik::layout {
    # Columns hold an NMOS item below and a PMOS item above. A device item
    # is {NAME SIZE DRAIN GATE SOURCE}; {tap NET} is a well tap and - is empty.
    # {rhigh NAME SIZE TOP BOTTOM} is a kit rhigh in the NMOS row, sized by
    # the w and l of SIZE, with its top end on a channel track.
    # In the sensor's cells every NMOS body is PW and every PMOS body NW, so
    # they have no tap on VSS or VDD. The top cell puts its parts in one
    # isolated P-well box. The read path's rdsense sits in the substrate,
    # with its taps on VSS and VDD, and takes its sizes from its own design
    # file. Drain and source are the even and odd contacts of a device; the
    # two are the same terminal to the models and to LVS. The front end is
    # drawn by a procedure of its own from the same items (style frontend).
    variable cells {
        bbics_fe {
            ports {VDD VSS PW NW OUT OUTB}
            style frontend
            columns {
                {{tap PW} {tap NW}}
                {{mn2 mn2 PW VDD VSS} {mp2 mp2 NW VSS VDD}}
                {{mn1 mn1 VSS PW OUTB} {mp0 mp0 VDD NW OUT}}
            }
        }
        bbics_latch {
            ports {VDD VSS PW NW RST OUT OUTB}
            columns {
                {{tap PW} {tap NW}}
                {{mnd1 mnd PW PW PW} {mpd1 mpd VDD VDD VDD}}
                {{mna1 mna OUT OUTB VSS} {mpa1 mpa OUT OUTB VDD}}
                {{mnb1 mnb OUTB OUT VSS} {mpb1 mpb OUTB OUT VDD}}
                {{mnb2 mnb OUTB OUT VSS} {mpb2 mpb OUTB OUT VDD}}
                {{mna2 mna OUT OUTB VSS} {mpa2 mpa OUT OUTB VDD}}
                {{mnd2 mnd PW PW PW} {mpd2 mpd VDD VDD VDD}}
                {{mn0 mn0 OUT RST VSS} {mp1 mp1 OUTB RSTB VDD}}
                {{mnr mnr RSTB RST VSS} {mpr mpr RSTB RST VDD}}
            }
        }
        dff {
            ports {VDD VSS PW NW CLK D Q}
            options {wells {PW NW} packed 1 gap -0.3}
            columns {
                {{mncb dff_clock_n CLKB CLK VSS} {mpcb dff_clock_p CLKB CLK VDD}}
                {{mnci dff_clock_n CLKI CLKB VSS} {mpci dff_clock_p CLKI CLKB VDD}}
                {{mntm dff_pass_n D CLKB M} {mptm dff_pass_p D CLKI M}}
                {{mnm dff_forward_n VSS M MB} {mpm dff_forward_p VDD M MB}}
                {{mnfm2 dff_feedback_n VSS MB MFN} {mpfm2 dff_feedback_p VDD MB MFP}}
                {{mnfm1 dff_feedback_n MFN CLKI M} {mpfm1 dff_feedback_p MFP CLKB M}}
                {{mnts dff_pass_n MB CLKI S} {mpts dff_pass_p MB CLKB S}}
                {{mns dff_forward_n VSS S SB} {mps dff_forward_p VDD S SB}}
                {{mnfs2 dff_feedback_n VSS SB SFN} {mpfs2 dff_feedback_p VDD SB SFP}}
                {{mnfs1 dff_feedback_n SFN CLKB S} {mpfs1 dff_feedback_p SFP CLKI S}}
                {{mnq dff_output_n VSS S Q} {mpq dff_output_p VDD S Q}}
            }
        }
        gtap {
            ports {PW NW}
            style welltap
            like dff
            columns {{{tap PW} {tap NW}}}
        }
        rdsense {
            ports {VDD VSS RD PRE OUT OUTB BIT BITN REF REFN FLAG FLAGB}
            design rdsense
            options {packed 1}
            columns {
                {{tap VSS} {tap VDD}}
                {{mnf mni FLAG OUT VSS} {mpf mpi FLAG OUT VDD}}
                {{rhigh roff roff BITN BITD} -}
                {{mnrd1 mnrd1 BITD RD VSS} {mpc1 mpc OUT PRE VDD}}
                {{mna mnl OUT OUTB BIT} {mpa mpl OUT OUTB VDD}}
                {{mnb mnl REF OUT OUTB} {mpb mpl VDD OUT OUTB}}
                {{mnrd2 mnrd2 VSS RD REFN} {mpc2 mpc VDD PRE OUTB}}
                {{mnfb mni VSS OUTB FLAGB} {mpfb mpi VDD OUTB FLAGB}}
            }
        }
    }

    # A part is a cell, or a cell and a map of its ports to the top's. gap
    # is one spacing or one per joint in a row, boxed 1 or groups of part
    # indices for one isolated P-well box each, slots puts ports of
    # different parts on one bar height, and rows starts further rows
    # (draw::top). A cell with a region takes its sizes from that region's
    # design file.
    variable tops {
        bbics {
            ports {VDD VSS PW NW RST OUT OUTB}
            parts {bbics_fe bbics_latch}
            gap 1.5
            boxed 1
        }
    }

    # a guarded region's rows of dff, with a well tap cell before, between
    # every two and after, all 0.6 um apart so their N-wells merge
    variable row_gap 0.6
    # nBuLay of two boxes 3.2 um apart (NBL.c) with the rings' 1.3 um each
    variable box_gap 6.5
    variable magicrc {ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc}
    # the Magic writer in tcl/terbik/magic, sourced in this order
    variable magic_files {primitives.tcl router.tcl cell.tcl frontend.tcl top.tcl box.tcl}
    variable implants_script {klayout implants.py}
}

proc terbik::layout::region_rows {region} {
    set shape [terbik::region $region]
    set per_row [expr {[dict get $shape bits] / [dict get $shape rows]}]
    set rows {}
    for {set row 0} {$row < [dict get $shape rows]} {incr row} {
        set parts [list gtap]
        for {set column 0} {$column < $per_row} {incr column} {
            set bit [expr {$row * $per_row + $column}]
            lappend parts [list dff [list D D$bit Q Q$bit]]
            if {$column % 2 == 1 || $column == $per_row - 1} {
                lappend parts gtap
            }
        }
        lappend rows $parts
    }
    return $rows
}

# The rows in one list of parts from index first on, and the row starts of
# draw::top: every row after the first starts under the region's first part.
proc terbik::layout::join_rows {rows first} {
    set parts {}
    set starts {}
    foreach row $rows {
        if {[llength $parts]} {
            lappend starts [list [expr {$first + [llength $parts]}] $first]
        }
        lappend parts {*}$row
    }
    return [list $parts $starts]
}

proc terbik::layout::bit_ports {bits} {
    set ports {}
    foreach name {D Q} {
        for {set bit 0} {$bit < $bits} {incr bit} {
            lappend ports $name$bit
        }
    }
    return $ports
}

proc terbik::layout::bit_slots {bits start} {
    set slots {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        dict set slots D$bit $start
        dict set slots Q$bit [expr {$start + 1}]
    }
    return $slots
}

# For every region R: its front end bbics_fe_R, drawn from the block's own
# design, the region cell R and the block bbics_R, the sensor's parts in
# one box beside the region's box.
proc terbik::layout::add_regions {} {
    variable cells
    variable tops
    variable row_gap
    variable box_gap
    set sensor [dict get $tops bbics]
    dict for {region shape} $terbik::regions {
        set rows [region_rows $region]
        set bits [dict get $shape bits]
        dict set cells bbics_fe_$region [dict merge [dict get $cells bbics_fe] [list region $region]]

        # NW's bar sits above the bit lines, where it crosses the sides of
        # the rings of both boxes
        lassign [join_rows $rows 0] parts starts
        set body [dict create ports [concat {VDD VSS PW NW CLK} [bit_ports $bits]] \
            parts $parts gap $row_gap boxed 1 \
            slots [dict merge {VDD 0 VSS 1 CLK 2 PW 3 NW 6} [bit_slots $bits 4]]]
        if {[llength $starts]} {
            dict set body rows $starts
        }
        dict set tops $region $body

        set front [lmap part [dict get $sensor parts] {
            expr {$part eq "bbics_fe" ? "bbics_fe_$region" : $part}
        }]
        set first [llength $front]
        lassign [join_rows $rows $first] parts starts
        set joints [expr {[llength $parts] - 1 - [llength $starts]}]
        set gaps [concat [dict get $sensor gap] $box_gap [lrepeat $joints $row_gap]]
        set groups {}
        foreach {low count} [list 0 $first $first [llength $parts]] {
            set group {}
            for {set index $low} {$index < $low + $count} {incr index} {
                lappend group $index
            }
            lappend groups $group
        }
        set body [dict create ports [concat [dict get $sensor ports] CLK [bit_ports $bits]] \
            parts [concat $front $parts] gap $gaps boxed $groups \
            slots [dict merge {VDD 0 VSS 1 RST 2 CLK 2 PW 3 OUT 4 OUTB 5 NW 6} [bit_slots $bits 4]] \
            region $region]
        if {[llength $starts]} {
            dict set body rows $starts
        }
        dict set tops bbics_$region $body
    }
}
terbik::layout::add_regions

proc terbik::layout::usage {} {
    return "usage: terbik layout ?--design FILE? ?--scripts DIR? ?--gds DIR? ?--boxes FILE? ?--cells LIST?"
}

proc terbik::layout::main {arguments} {
    variable cells
    variable tops
    set options [terbik::options [dict create \
        --design [file join $terbik::root design bbics.tcl] \
        --scripts [file join $terbik::root layout] \
        --gds [file join $terbik::root build gds] \
        --boxes [file join $terbik::root design boxes.tcl] \
        --cells {}] $arguments [usage]]
    foreach cell [dict get $options --cells] {
        if {![dict exists $cells $cell] && ![dict exists $tops $cell]} {
            terbik::fail "unknown cell '$cell'"
        }
    }
    set design [dict get $options --design]
    set sizes [dict get [terbik::read_design $design] sizes]
    set scripts [dict get $options --scripts]

    set asked [dict get $options --cells]
    if {![llength $asked]} {
        set asked [default_cells $design]
    }
    set wanted [needed $asked]

    set region_sizes {}
    set read_sizes {}
    foreach cell $wanted {
        set region [region_of $cell]
        if {$region ne "" && ![dict exists $region_sizes $region]} {
            dict set region_sizes $region [terbik::region_sizes $design $region $sizes]
        }
        if {[design_of $cell] eq "rdsense" && ![dict size $read_sizes]} {
            set path [terbik::rdsense_path $design]
            if {![file exists $path]} {
                terbik::fail "$cell needs its design file $path, which is not there (bin/terbik readpath writes it)"
            }
            set read_sizes [terbik::read_rdsense_sizes $path]
        }
    }
    foreach cell $wanted {
        set region [region_of $cell]
        set own [expr {$region eq "" ? $sizes : [dict get $region_sizes $region]}]
        if {[design_of $cell] eq "rdsense"} {
            set own $read_sizes
        }
        terbik::write_file [file join $scripts $cell.tcl] [script $cell $own]
    }
    run $wanted $scripts [dict get $options --gds] [dict get $options --boxes]
}

# every cell, less the blocks whose design file is missing and rdsense
# without its own, each named in a line
proc terbik::layout::default_cells {design} {
    variable cells
    variable tops
    set present [terbik::regions_with_designs $design]
    set read [terbik::rdsense_present $design]
    set names {}
    foreach name [concat [dict keys $cells] [dict keys $tops]] {
        if {[design_of $name] eq "rdsense" && !$read} continue
        if {[region_of $name] in [concat {{}} $present]} {
            lappend names $name
        }
    }
    return $names
}

# the region whose design sizes a cell, or none
proc terbik::layout::region_of {name} {
    variable cells
    variable tops
    foreach table [list $cells $tops] {
        if {[dict exists $table $name region]} {
            return [dict get $table $name region]
        }
    }
    return ""
}

# the cell sized by a design file of its own beside the sensor's, or none
proc terbik::layout::design_of {name} {
    variable cells
    if {[dict exists $cells $name design]} {
        return [dict get $cells $name design]
    }
    return ""
}

# a top cell needs its parts drawn in the same Magic run
proc terbik::layout::needed {names} {
    variable cells
    variable tops
    set order {}
    foreach name [concat [dict keys $cells] [dict keys $tops]] {
        set take [expr {$name in $names}]
        dict for {top body} $tops {
            if {$top in $names && $name in [lmap part [dict get $body parts] {lindex $part 0}]} {
                set take 1
            }
        }
        if {$take} {
            lappend order $name
        }
    }
    return $order
}

proc terbik::layout::item {item side sizes} {
    if {$item eq "-"} {
        return -
    }
    if {[lindex $item 0] eq "tap"} {
        return [list tap [lindex $item 1]]
    }
    if {[lindex $item 0] eq "rhigh"} {
        lassign $item kind name key top bottom
        if {![dict exists $sizes $key]} {
            terbik::fail "resistor $name has no size $key"
        }
        foreach dimension {w l} {
            if {![dict exists $sizes $key $dimension]} {
                terbik::fail "resistor $name: size $key has no $dimension"
            }
        }
        return [list res $name rhigh [dict get $sizes $key w] [dict get $sizes $key l] $top $bottom]
    }
    lassign $item name key drain gate source
    set type [expr {$side eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    set size [terbik::device_size $sizes $key]
    return [list mos $name $type [dict get $size w] [dict get $size l] [dict get $size nf] \
        $drain $gate $source]
}

# the dff takes its sizes from its own table, a block and its front end
# from the block's design, rdsense from its own, every other cell from
# the sensor's
proc terbik::layout::origin {cell} {
    variable cells
    set region [region_of $cell]
    if {$region ne ""} {
        return design/bbics_$region.tcl
    }
    if {[design_of $cell] ne ""} {
        return design/[design_of $cell].tcl
    }
    if {![dict exists $cells $cell columns]} {
        return design/bbics.tcl
    }
    foreach column [dict get $cells $cell columns] {
        foreach item $column {
            if {[lindex $item 0] ni {tap -} && ![dict exists $terbik::dff_sizes [lindex $item 1]]} {
                return design/bbics.tcl
            }
        }
    }
    return "terbik::dff_sizes in tcl/terbik/common.tcl"
}

proc terbik::layout::script {cell sizes} {
    variable cells
    variable tops
    set lines [list "# generated by `terbik layout` from [origin $cell]; remake with: bin/terbik layout"]
    if {[dict exists $cells $cell]} {
        set body [dict get $cells $cell]
        if {[dict exists $body style] && [dict get $body style] eq "welltap"} {
            lappend lines [list draw::well_tap $cell [dict get $body like] [dict get $body ports]]
            return [join $lines \n]\n
        }
        if {[dict exists $body style] && [dict get $body style] eq "frontend"} {
            lappend lines "draw::frontend $cell \{"
            foreach column [dict get $body columns] {
                foreach side {n p} entry $column {
                    if {[lindex $entry 0] ni {tap -}} {
                        lappend lines "    [list [item $entry $side $sizes]]"
                    }
                }
            }
        } else {
            lappend lines "draw::cell $cell \{"
            foreach column [dict get $body columns] {
                lassign $column nmos pmos
                lappend lines "    \{[list [item $nmos n $sizes] [item $pmos p $sizes]]\}"
            }
        }
        set tail [list [list [dict get $body ports]]]
        if {[dict exists $body options]} {
            lappend tail [list [dict get $body options]]
        }
        lappend lines "\} [join $tail]"
    } else {
        set body [dict get $tops $cell]
        set options {}
        foreach key {boxed slots rows} {
            if {[dict exists $body $key]} {
                dict set options $key [dict get $body $key]
            }
        }
        lappend lines [list draw::top $cell [dict get $body parts] [dict get $body ports] [dict get $body gap] $options]
    }
    return [join $lines \n]\n
}

# a source command for each file of the Magic writer
proc terbik::layout::magic_sources {} {
    variable magic_files
    return [lmap name $magic_files {
        list source [file join $terbik::here magic $name]
    }]
}

# One Magic run draws every cell asked for and writes the GDS of each, in a
# work folder beside the GDS folder. Nothing is copied to the GDS folder
# unless every cell was written. The boxes drawn replace those of the same
# cells in the boxes file, which the benches read.
proc terbik::layout::run {names scripts gds boxes} {
    variable magicrc
    set rc [file join [terbik::pdk_dir] {*}[lrange $magicrc 1 end]]
    if {![file exists $rc]} {
        terbik::fail "Magic setup $rc not found"
    }
    if {[auto_execok magic] eq ""} {
        terbik::fail "magic is not on PATH"
    }
    set dir [file join [file dirname [file normalize $gds]] layout]
    file delete -force $dir
    file mkdir $dir
    set body [magic_sources]
    foreach name $names {
        lappend body "source [list [file normalize [file join $scripts $name.tcl]]]"
    }
    foreach name $names {
        lappend body "draw::write $name [list $dir]"
    }
    lappend body "draw::write_boxes [list [file join $dir boxes.txt]]"
    lappend body "draw::write_rhigh_cells [list [file join $dir rhigh_cells.txt]]"
    lappend body "puts {terbik: layout done}"
    set lines [list "if \{\[catch \{" {*}$body "\} message\]\} \{" \
        "    puts \"terbik: layout error: \$::errorInfo\"" "\}" quit]
    terbik::write_file [file join $dir run.tcl] [join $lines \n]\n

    set status [catch {
        exec magic -dnull -noconsole -rcfile $rc [file join $dir run.tcl] \
            < /dev/null > [file join $dir magic.log] 2>@1
    } message]
    set log [terbik::read_file [file join $dir magic.log]]
    if {$status || ![string match "*terbik: layout done*" $log]} {
        set tail [join [lrange [split [string trim $log] \n] end-15 end] \n]
        terbik::fail "Magic failed in $dir\n$tail"
    }
    foreach name $names {
        if {![file exists [file join $dir $name.gds]]} {
            terbik::fail "Magic wrote no $name.gds"
        }
    }
    add_implants $dir
    file mkdir $gds
    foreach name $names {
        file copy -force [file join $dir $name.gds] [file join $gds $name.gds]
    }
    puts "layouts written to $gds: [join $names {, }]"
    write_boxes $names [file join $dir boxes.txt] $boxes
}

# KLayout adds the nSD and EXTBlock that Magic leaves out of a kit rhigh to
# the GDS in the work folder. A run without an rhigh does not need KLayout.
proc terbik::layout::add_implants {dir} {
    variable implants_script
    if {![llength [terbik::read_file [file join $dir rhigh_cells.txt]]]} {
        return
    }
    if {[auto_execok klayout] eq ""} {
        terbik::fail "klayout is not on PATH"
    }
    set script [file join $terbik::here {*}$implants_script]
    set log [file join $dir klayout.log]
    if {[catch {exec klayout -b -r $script -rd folder=$dir > $log 2>@1}]} {
        set tail [join [lrange [split [string trim [terbik::read_file $log]] \n] end-5 end] \n]
        terbik::fail "KLayout failed to add the rhigh implants in $dir\n$tail"
    }
}

proc terbik::layout::write_boxes {names drawn path} {
    variable tops
    set boxed {}
    foreach name $names {
        if {[dict exists $tops $name boxed] && [dict get $tops $name boxed] ne "0"} {
            lappend boxed $name
        }
    }
    if {$boxed eq {}} {
        return
    }
    set found {}
    foreach line [split [string trim [terbik::read_file $drawn]] \n] {
        dict set found {*}$line
    }
    set boxes {}
    if {[file exists $path]} {
        set boxes [terbik::read_boxes $path]
    }
    foreach name $boxed {
        if {![dict exists $found $name]} {
            terbik::fail "Magic drew no box for $name"
        }
        dict set boxes $name [dict get $found $name]
    }
    set text "# generated by `terbik layout` from the boxes it drew; remake with: bin/terbik layout\n"
    append text "set boxes [list $boxes]\n"
    set draft [file join [file dirname $drawn] boxes.tcl]
    terbik::write_file $draft $text
    terbik::read_boxes $draft
    terbik::write_file $path $text
    puts "boxes written to $path"
}
