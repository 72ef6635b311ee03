namespace eval terbik::layout {
    # Columns hold an NMOS item below and a PMOS item above. A device item
    # is {NAME SIZE DRAIN GATE SOURCE}; {tap NET} is a well tap and - is empty.
    # Every NMOS body is the substrate, which is PW, so there is no VSS tap.
    # Drain and source are the even and odd contacts of a device; the two
    # are the same terminal to the models and to LVS. The front end is drawn
    # by a procedure of its own from the same items (style frontend).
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
            ports {VDD VSS PW RST OUT OUTB}
            columns {
                {{tap PW} {tap VDD}}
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
    }
    variable tops {
        bbics {
            ports {VDD VSS PW NW RST OUT OUTB}
            parts {bbics_fe bbics_latch}
            gap 1.5
        }
    }
    variable magicrc {ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc}
}

proc terbik::layout::usage {} {
    return "usage: terbik layout ?--design FILE? ?--scripts DIR? ?--gds DIR? ?--cells LIST?"
}

proc terbik::layout::main {arguments} {
    variable cells
    variable tops
    set options [terbik::options [dict create \
        --design [file join $terbik::root design bbics.tcl] \
        --scripts [file join $terbik::root layout] \
        --gds [file join $terbik::root build gds] \
        --cells [concat [dict keys $cells] [dict keys $tops]]] $arguments [usage]]
    foreach cell [dict get $options --cells] {
        if {![dict exists $cells $cell] && ![dict exists $tops $cell]} {
            terbik::fail "unknown cell '$cell'"
        }
    }
    set sizes [dict get [terbik::read_design [dict get $options --design]] sizes]
    set scripts [dict get $options --scripts]
    set wanted [needed [dict get $options --cells]]

    foreach cell $wanted {
        terbik::write_file [file join $scripts $cell.tcl] [script $cell $sizes]
    }
    run $wanted $scripts [dict get $options --gds]
}

# a top cell needs its parts drawn in the same Magic run
proc terbik::layout::needed {names} {
    variable cells
    variable tops
    set order {}
    foreach name [concat [dict keys $cells] [dict keys $tops]] {
        set take [expr {$name in $names}]
        dict for {top body} $tops {
            if {$top in $names && $name in [dict get $body parts]} {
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
    lassign $item name key drain gate source
    set type [expr {$side eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    set size [terbik::device_size $sizes $key]
    return [list mos $name $type [dict get $size w] [dict get $size l] [dict get $size nf] \
        $drain $gate $source]
}

# the dff takes its sizes from its own table, every other cell from the design
proc terbik::layout::origin {cell} {
    variable cells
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
        lappend lines [list draw::top $cell [dict get $body parts] [dict get $body ports] [dict get $body gap]]
    }
    return [join $lines \n]\n
}

# One Magic run draws every cell asked for and writes the GDS of each, in a
# work folder beside the GDS folder. Nothing is copied to the GDS folder
# unless every cell was written.
proc terbik::layout::run {names scripts gds} {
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
    set body [list "source [list [file join $terbik::here magic draw.tcl]]"]
    foreach name $names {
        lappend body "source [list [file normalize [file join $scripts $name.tcl]]]"
    }
    foreach name $names {
        lappend body "draw::write $name [list $dir]"
    }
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
    file mkdir $gds
    foreach name $names {
        set path [file join $dir $name.gds]
        if {![file exists $path]} {
            terbik::fail "Magic wrote no $name.gds"
        }
        file copy -force $path [file join $gds $name.gds]
    }
    puts "layouts written to $gds: [join $names {, }]"
}
