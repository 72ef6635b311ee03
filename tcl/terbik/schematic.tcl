namespace eval terbik::schematic {
    variable version {v {xschem version=3.4.7 file_version=1.2}}

    # cell: ports, then instance name, device, size key and d g s b (an
    # rhigh's two ends and its body); design
    # names a design file of its own beside the sensor's
    variable cells {
        bbics_fe {
            ports {VDD VSS PW NW OUT OUTB}
            devices {
                MN2 nmos mn2 {PW VDD VSS PW}
                MN1 nmos mn1 {OUTB PW VSS PW}
                MP2 pmos mp2 {NW VSS VDD NW}
                MP0 pmos mp0 {OUT NW VDD NW}
            }
        }
        bbics_latch {
            ports {VDD VSS PW NW RST OUT OUTB}
            devices {
                MND1 nmos mnd {PW PW PW PW}
                MNA1 nmos mna {OUT OUTB VSS PW}
                MNB1 nmos mnb {OUTB OUT VSS PW}
                MNB2 nmos mnb {OUTB OUT VSS PW}
                MNA2 nmos mna {OUT OUTB VSS PW}
                MND2 nmos mnd {PW PW PW PW}
                MPD1 pmos mpd {VDD VDD VDD NW}
                MPA1 pmos mpa {OUT OUTB VDD NW}
                MPB1 pmos mpb {OUTB OUT VDD NW}
                MPB2 pmos mpb {OUTB OUT VDD NW}
                MPA2 pmos mpa {OUT OUTB VDD NW}
                MPD2 pmos mpd {VDD VDD VDD NW}
                MN0 nmos mn0 {OUT RST VSS PW}
                MP1 pmos mp1 {OUTB RSTB VDD NW}
                MNR nmos mnr {RSTB RST VSS PW}
                MPR pmos mpr {RSTB RST VDD NW}
            }
        }
        dff {
            ports {VDD VSS PW NW CLK D Q}
            devices {
                MNCB nmos dff_clock_n    {CLKB CLK VSS PW}
                MPCB pmos dff_clock_p    {CLKB CLK VDD NW}
                MNCI nmos dff_clock_n    {CLKI CLKB VSS PW}
                MPCI pmos dff_clock_p    {CLKI CLKB VDD NW}
                MNTM nmos dff_pass_n     {M CLKB D PW}
                MPTM pmos dff_pass_p     {M CLKI D NW}
                MNM  nmos dff_forward_n  {MB M VSS PW}
                MPM  pmos dff_forward_p  {MB M VDD NW}
                MNFM1 nmos dff_feedback_n {M CLKI MFN PW}
                MNFM2 nmos dff_feedback_n {MFN MB VSS PW}
                MPFM1 pmos dff_feedback_p {M CLKB MFP NW}
                MPFM2 pmos dff_feedback_p {MFP MB VDD NW}
                MNTS nmos dff_pass_n     {S CLKI MB PW}
                MPTS pmos dff_pass_p     {S CLKB MB NW}
                MNS  nmos dff_forward_n  {SB S VSS PW}
                MPS  pmos dff_forward_p  {SB S VDD NW}
                MNFS1 nmos dff_feedback_n {S CLKB SFN PW}
                MNFS2 nmos dff_feedback_n {SFN SB VSS PW}
                MPFS1 pmos dff_feedback_p {S CLKI SFP NW}
                MPFS2 pmos dff_feedback_p {SFP SB VDD NW}
                MNQ  nmos dff_output_n   {Q S VSS PW}
                MPQ  pmos dff_output_p   {Q S VDD NW}
            }
        }
        bbics {
            ports {VDD VSS PW NW RST OUT OUTB}
            instances {
                x1 bbics_fe {VDD VSS PW NW OUT OUTB}
                x2 bbics_latch {VDD VSS PW NW RST OUT OUTB}
            }
        }
        rdsense {
            ports {VDD VSS RD PRE OUT OUTB BIT BITN REF REFN FLAG FLAGB}
            design rdsense
            devices {
                MPC1  pmos mpc   {OUT PRE VDD VDD}
                MPC2  pmos mpc   {OUTB PRE VDD VDD}
                MPA   pmos mpl   {OUT OUTB VDD VDD}
                MPB   pmos mpl   {OUTB OUT VDD VDD}
                MNA   nmos mnl   {OUT OUTB BIT VSS}
                MNB   nmos mnl   {OUTB OUT REF VSS}
                ROFF  rhigh roff {BITN BITD VSS}
                MNRD1 nmos mnrd1 {BITD RD VSS VSS}
                MNRD2 nmos mnrd2 {REFN RD VSS VSS}
                MPF   pmos mpi   {FLAG OUT VDD VDD}
                MNF   nmos mni   {FLAG OUT VSS VSS}
                MPFB  pmos mpi   {FLAGB OUTB VDD VDD}
                MNFB  nmos mni   {FLAGB OUTB VSS VSS}
            }
        }
    }
    variable benches {pulse static region hold}

    # the cell under test of each bench, bbics where none is named
    variable bench_cells {}
}

# For every region R: the region cell R of dff on one clock with their
# wells on PW and NW, the front end bbics_fe_R sized by the block's own
# design, the block bbics_R of that front end, the latch and R, and the
# block's pulse bench.
proc terbik::schematic::add_regions {} {
    variable cells
    variable benches
    variable bench_cells
    dict for {region shape} $terbik::regions {
        set count [dict get [terbik::region $region] bits]
        set bits {}
        set instances {}
        foreach name {D Q} {
            for {set bit 0} {$bit < $count} {incr bit} {
                lappend bits $name$bit
            }
        }
        for {set bit 0} {$bit < $count} {incr bit} {
            lappend instances x$bit dff [list VDD VSS PW NW CLK D$bit Q$bit]
        }
        dict set cells $region [dict create ports [concat {VDD VSS PW NW CLK} $bits] instances $instances]
        dict set cells bbics_fe_$region [dict merge [dict get $cells bbics_fe] [list region $region]]
        dict set cells bbics_$region [dict create \
            ports [concat {VDD VSS PW NW RST OUT OUTB CLK} $bits] \
            instances [list x1 bbics_fe_$region {VDD VSS PW NW OUT OUTB} \
                x2 bbics_latch {VDD VSS PW NW RST OUT OUTB} \
                x3 $region [concat {VDD VSS PW NW CLK} $bits]] \
            region $region]
        set bench [dict get $shape bench]
        if {$bench ni $benches} {
            lappend benches $bench
        }
        dict set bench_cells $bench bbics_$region
    }
}
terbik::schematic::add_regions

# the region whose design sizes a cell or whose block a bench runs, or none
proc terbik::schematic::region_of {name} {
    variable cells
    variable bench_cells
    if {[dict exists $bench_cells $name]} {
        set name [dict get $bench_cells $name]
    }
    if {[dict exists $cells $name region]} {
        return [dict get $cells $name region]
    }
    return ""
}

proc terbik::schematic::dut {bench} {
    variable bench_cells
    if {[dict exists $bench_cells $bench]} {
        return [dict get $bench_cells $bench]
    }
    return bbics
}

# the cell sized by a design file of its own beside the sensor's, or none
proc terbik::schematic::design_of {name} {
    variable cells
    if {[dict exists $cells $name design]} {
        return [dict get $cells $name design]
    }
    return ""
}

# the cells and benches the writer makes, less those of blocks without
# their design file, and less rdsense unless read is 1
proc terbik::schematic::made {present {read 0}} {
    variable cells
    variable benches
    set names {}
    foreach name [concat [dict keys $cells] $benches] {
        if {[design_of $name] eq "rdsense" && !$read} continue
        if {[region_of $name] in [concat {{}} $present]} {
            lappend names $name
        }
    }
    return $names
}

proc terbik::schematic::main {arguments} {
    set usage "usage: terbik schematic ?--design FILE? ?--boxes FILE? ?--sheets DIR? ?--netlists DIR? ?--benches DIR? ?--netlist-only?"
    set options [terbik::options [dict create \
        --design [file join $terbik::root design bbics.tcl] \
        --boxes [file join $terbik::root design boxes.tcl] \
        --sheets [file join $terbik::root xschem] \
        --netlists [file join $terbik::root build netlist] \
        --benches [file join $terbik::root benches]] $arguments $usage --netlist-only]
    set netlist_only [dict get $options --netlist-only]
    set sheets [dict get $options --sheets]
    set path [dict get $options --design]
    set present [terbik::regions_with_designs $path]
    set read [terbik::rdsense_present $path]
    set names [made $present $read]
    if {!$netlist_only} {
        set design [terbik::read_design $path]
        set sizes [dict get $design sizes]
        set region_sizes {}
        foreach region $present {
            dict set region_sizes $region [terbik::region_sizes $path $region $sizes]
        }
        set read_sizes {}
        if {$read} {
            set read_sizes [terbik::read_rdsense_sizes [terbik::rdsense_path $path]]
        }
        set boxes [terbik::read_boxes [dict get $options --boxes]]
        write_all $names $sizes $region_sizes $sheets [terbik::design_loads $design] $boxes $read_sizes
    }
    netlist_all $names $sheets [dict get $options --netlists] [dict get $options --benches]
}

# The named cells and benches, with the sizes of each region's block in
# region_sizes and those of rdsense in read_sizes. boxes holds the boxes
# of every cell, as design/boxes.tcl does, and a bench whose cell has none
# there fails, because its wells would miss the load of the box.
proc terbik::schematic::write_all {names sizes region_sizes sheets loads {boxes {}} {read_sizes {}}} {
    variable cells
    variable benches
    set files [dict create]
    foreach cell [dict keys $cells] {
        if {$cell ni $names} continue
        set region [region_of $cell]
        set own [expr {$region eq "" ? $sizes : [dict get $region_sizes $region]}]
        if {[design_of $cell] eq "rdsense"} {
            if {![dict size $read_sizes]} {
                terbik::fail "rdsense is to be written without its sizes"
            }
            set own $read_sizes
        }
        set body [dict get $cells $cell]
        dict set files $cell.sym [symbol $cell [dict get $body ports]]
        dict set files $cell.sch [cell_sheet $cell $body $own]
    }
    foreach bench $benches {
        if {$bench ni $names} continue
        set dut [dut $bench]
        if {![llength [terbik::cell_boxes $boxes $dut]]} {
            terbik::fail "the boxes file holds no box of $dut, which bench $bench needs; run bin/terbik layout first"
        }
        dict set files $bench.sch [bench_sheet $bench $loads $boxes]
    }
    dict for {name text} $files {
        terbik::write_file [file join $sheets $name] $text
    }
    puts "schematics and symbols written to [file join $sheets]"
}

proc terbik::schematic::header {{kind {}}} {
    variable version
    return [join [list $version "G {}" "K {$kind}" "V {}" "S {}" "E {}"] \n]
}

# pins down the left side, 20 units apart
proc terbik::schematic::pin_place {index} {
    return [list -80 [expr {-10 * 0 + 20 * $index - 60}]]
}

proc terbik::schematic::symbol {cell ports} {
    set height [expr {20 * [llength $ports] + 20}]
    set kind "type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\""
    set lines [list [header $kind]]
    lappend lines "L 4 -60 -80 60 -80 {}" "L 4 60 -80 60 [expr {$height - 80}] {}" \
        "L 4 60 [expr {$height - 80}] -60 [expr {$height - 80}] {}" "L 4 -60 [expr {$height - 80}] -60 -80 {}"
    set index 0
    foreach port $ports {
        lassign [pin_place $index] x y
        lappend lines "L 7 $x $y -60 $y {}"
        lappend lines "B 5 [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}] {name=$port dir=inout}"
        lappend lines "T {$port} -55 [expr {$y - 6}] 0 0 0.2 0.2 {}"
        incr index
    }
    lappend lines "T {@symname} -55 -100 0 0 0.3 0.3 {}" "T {@name} -55 [expr {$height - 75}] 0 0 0.2 0.2 {}"
    return [join $lines \n]\n
}

proc terbik::schematic::label {x y net} {
    variable label_count
    incr label_count
    return "C {lab_pin.sym} $x $y 0 0 {name=l$label_count sig_type=std_logic lab=$net}"
}

proc terbik::schematic::ports {names} {
    set lines [list]
    set y -400
    foreach name $names {
        lappend lines "C {iopin.sym} -300 $y 0 0 {name=p_$name lab=$name}"
        incr y 20
    }
    return $lines
}

proc terbik::schematic::cell_sheet {cell body sizes} {
    variable label_count 0
    set lines [list [header]]
    lappend lines {*}[ports [dict get $body ports]]
    set index 0
    if {[dict exists $body devices]} {
        foreach {name kind size_key nets} [dict get $body devices] {
            set x [expr {200 * ($index % 6)}]
            set y [expr {250 * ($index / 6)}]
            set size [terbik::device_size $sizes $size_key]
            if {$kind eq "rhigh"} {
                lappend lines {*}[resistor_part $name $x $y $size $nets]
                incr index
                continue
            }
            set model sg13_lv_$kind
            set w [terbik::micron [dict get $size w]]
            set l [terbik::micron [dict get $size l]]
            set ng [dict get $size nf]
            lappend lines "C {sg13g2_pr/$model.sym} $x $y 0 0 {name=$name l=$l w=$w ng=$ng m=1 model=$model spiceprefix=X}"
            lassign $nets drain gate source body
            if {$kind eq "pmos"} {
                lassign [list $source $drain] drain source
            }
            # symbol pins: top (x+20,y-30), gate (x-20,y), bottom (x+20,y+30), body (x+20,y)
            lappend lines [label [expr {$x + 20}] [expr {$y - 30}] $drain]
            lappend lines [label [expr {$x - 20}] $y $gate]
            lappend lines [label [expr {$x + 20}] [expr {$y + 30}] $source]
            lappend lines [label [expr {$x + 20}] $y $body]
            incr index
        }
    }
    if {[dict exists $body instances]} {
        foreach {name child nets} [dict get $body instances] {
            set x [expr {400 * $index}]
            lappend lines "C {$child.sym} $x 0 0 0 {name=$name}"
            set pin 0
            foreach net $nets {
                lassign [pin_place $pin] px py
                lappend lines [label [expr {$x + $px}] $py $net]
                incr pin
            }
            incr index
        }
    }
    return [join $lines \n]\n
}

# The kit's rhigh symbol takes w and l in m and names its body net in an
# attribute; its ends are the pins P (top) and M (bottom).
proc terbik::schematic::resistor_part {name x y size nets} {
    lassign $nets plus minus body
    set w [format %.3fe-6 [dict get $size w]]
    set l [format %.3fe-6 [dict get $size l]]
    return [list "C {sg13g2_pr/rhigh.sym} $x $y 0 0 {name=$name w=$w l=$l model=rhigh body=$body spiceprefix=X b=0 m=1}" \
        [label $x [expr {$y - 30}] $plus] [label $x [expr {$y + 30}] $minus]]
}

# The benches load the wells with the capacitance the sensor was sized for.
# the bench parts without the named ones, each of which must be there
proc terbik::schematic::without {parts args} {
    foreach name $args {
        if {![dict exists $parts $name]} {
            terbik::fail "bench part $name to replace is not there"
        }
        set parts [dict remove $parts $name]
    }
    return $parts
}

proc terbik::schematic::bench_sheet {bench loads {all_boxes {}}} {
    variable label_count 0
    variable cells
    set dut [dut $bench]
    # every block's bench is pulse_block's on its own block
    set recipe [expr {[region_of $bench] eq "" ? $bench : "pulse_block"}]
    set boxes [terbik::cell_boxes $all_boxes $dut]
    set lines [list [header]]
    lappend lines "C {$dut.sym} 0 0 0 0 {name=xdut}"
    set pin 0
    foreach net [dict get $cells $dut ports] {
        # The block bench drives the region's clock, and every D from one
        # source, for the run with the region at work; the other benches
        # hold them at VSS.
        if {$recipe eq "pulse_block" && [regexp {^D[0-9]+$} $net]} {
            set net DATA
        } elseif {$recipe ne "pulse_block" && ($net eq "CLK" || [regexp {^D[0-9]+$} $net])} {
            set net VSS
        }
        lassign [pin_place $pin] px py
        lappend lines [label $px $py $net]
        incr pin
    }
    # name, then symbol, nets and attributes
    set parts {
        vdd  {vsource {VDD 0}  {value="\{vdd\}"}}
        vss  {vsource {VSS 0}  {value=0}}
        vrst {vsource {RST 0}  {value="pulse(\{vdd\} 0 5n 100p 100p 1 2)"}}
        ipw  {isource {VDD PW} {value="pulse(0 \{ipw\} 25n 100p 100p 60n 1)"}}
        inw  {isource {NW VSS} {value="pulse(0 \{inw\} 25n 100p 100p 60n 1)"}}
        cpw  {capa    {PW 0}   {value=@PWp m=1}}
        cnw  {capa    {NW 0}   {value=@NWp m=1}}
        cout {capa    {OUT 0}  {value=10f m=1}}
    }
    set parts [string map [list @PW [dict get $loads pw] @NW [dict get $loads nw]] $parts]

    # The hold bench starts from a set flag, hits the latch's own drains
    # from 5 ns, and pulses RST at trst.
    if {$bench eq "hold"} {
        set parts [without $parts ipw inw]
        dict set parts vrst [list vsource {RST 0} {value="pwl(0 0 \{trst\} 0 \{trst+0.1n\} \{vdd\} \{trst+20n\} \{vdd\} \{trst+20.1n\} 0)"}]
        dict set parts iout [list isource {OUT PW} {value="pulse(0 \{iout\} 5n 100p 100p 60n 1)"}]
        dict set parts ioutb [list isource {NW OUTB} {value="pulse(0 \{ioutb\} 5n 100p 100p 60n 1)"}]
    }

    # The pulse benches also drive the delay rows' pulse from NW into PW,
    # across the junction of the boxes.
    if {$recipe in {pulse pulse_block}} {
        dict set parts ij [list isource {NW PW} {value="pulse(0 \{ij\} 25n 100p 100p 60n 1)"}]
    }

    # The block bench loads the wells with the extracted block and its
    # boxes alone, and takes the small-signal load of each well first.
    if {$recipe eq "pulse_block"} {
        set parts [without $parts cpw cnw]
        dict set parts ipw [list isource {VDD PW} {value="dc 0 ac \{apw\} pulse(0 \{ipw\} \{tpw\} 100p 100p 60n 1)"}]
        dict set parts inw [list isource {NW VSS} {value="dc 0 ac \{anw\} pulse(0 \{inw\} 25n 100p 100p 60n 1)"}]
        # With act=1, CLK runs at 100 MHz and every D toggles once a cycle
        # on the clock's falling edge, 5 ns from either rising edge, where
        # the edges of both couple onto the wells at once. At act=0 both
        # sit at 0 V, as VSS.
        dict set parts vclk [list vsource {CLK 0} {value="pulse(0 \{act*vdd\} 2.5n 100p 100p 4.9n 10n)"}]
        dict set parts vdata [list vsource {DATA 0} {value="pulse(0 \{act*vdd\} 7.5n 100p 100p 9.9n 20n)"}]
    }

    # The region bench swaps the P-well load and adds the substrate path to
    # the VSS taps of other blocks, both as parameters of its runs.
    if {$bench eq "region"} {
        set parts [without $parts cpw]
        dict set parts cpw {capa {PW 0} {value="\{cpw\}" m=1}}
        dict set parts rsub {res {PW VSS} {value="\{rsub\}" m=1}}
    }
    set index 0
    dict for {name part} $parts {
        lassign $part symbol nets attributes
        set x [expr {300 + 150 * $index}]
        lappend lines "C {$symbol.sym} $x 300 0 0 {name=$name $attributes}"
        lappend lines [label $x 270 [lindex $nets 0]]
        lappend lines [label $x 330 [lindex $nets 1]]
        incr index
    }

    # one kit isolbox for each drawn box, between PW, NW and the substrate
    set number 0
    foreach box $boxes {
        set x [expr {300 + 150 * $index}]
        lappend lines [format "C {sg13g2_pr/isolbox.sym} %d 300 0 0 {name=box%d model=isolbox l=%su w=%su spiceprefix=X}" \
            $x [incr number] [dict get $box l] [dict get $box w]]
        lappend lines [label $x 240 PW] [label $x 300 NW] [label $x 360 0]
        incr index
    }
    set code [string map {\\ \\\\ \" \\\" \{ \\\{ \} \\\}} [control_$recipe $loads]]
    lappend lines "C {code_shown.sym} 0 500 0 0 {name=control only_toplevel=false value=\"$code\"}"
    return [join $lines \n]\n
}

# The pulses run one after another in one ngspice run, so that one
# mismatch sample serves every figure. RST is released at 5 ns and every
# pulse starts at 25 ns and lasts 60 ns.
# A run in which the latch may regenerate steps at most 0.1 ns. With
# coarser steps Newton stalls (timestep too small) in the isolbox diodes
# while the latch flips, in 1 of 357 runs at 0.2 ns and 17 to 49 of 357
# at 1 ns (doc/bench_numerics.rst). The 20 uA runs and the reset run set no flag
# and step 1 ns, and the edge of the reset is taken again at 0.1 ns,
# whose peak the 1 ns run misses by up to 3 mV.
# The delay is read off a time axis in ns from the onset, so that a pulse
# that never sets the flag leaves only its own figure missing.
proc terbik::schematic::control_pulse {{loads {}}} {
    return "[terbik::nodeset_line]
.param ipw=0 inw=0 ij=0
.control
[pulse_runs]
.endc"
}

proc terbik::schematic::pulse_runs {{amplitudes {200u 20u reset 60u 1m}}} {
    set runs {}
    foreach amplitude $amplitudes {
        if {$amplitude eq "1m"} {
            lappend runs [delay_runs]
        } else {
            lappend runs [dict get [pulse_run_texts] $amplitude]
        }
    }
    return [join $runs \n]
}

proc terbik::schematic::pulse_run_texts {} {
    return {
200u {alterparam ipw=200u
reset
tran 0.1n 186n
meas tran out_pw200_v find v(out) at=185.2n
alterparam ipw=0
alterparam inw=200u
reset
tran 0.1n 186n
meas tran out_nw200_v find v(out) at=185.2n
alterparam inw=0}
20u {alterparam ipw=20u
reset
tran 1n 286n
meas tran peak_pw20_v max v(out) from=25n to=285.2n
alterparam ipw=0
alterparam inw=20u
reset
tran 1n 286n
meas tran peak_nw20_v max v(out) from=25n to=285.2n
alterparam inw=0}
reset {reset
tran 0.1n 20n
meas tran peak_edge_v max v(out) from=5.2n to=20n
set peak_edge = $&peak_edge_v
reset
tran 1n 505.2n
meas tran peak_rest_v max v(out) from=20n to=505.2n
let peak_reset_v = peak_rest_v
if $peak_edge > peak_rest_v
  let peak_reset_v = $peak_edge
end
print peak_reset_v}
60u {alterparam ipw=60u
reset
tran 0.1n 186n
meas tran out_pw60_v find v(out) at=185.2n
alterparam ipw=0
alterparam inw=60u
reset
tran 0.1n 186n
meas tran out_nw60_v find v(out) at=185.2n
alterparam inw=0}
}
}

# The delay runs: 1 mA into PW, out of NW and from NW into PW, each read
# off a time axis in ns from the onset
proc terbik::schematic::delay_runs {} {
    set runs {}
    foreach {source figure} {ipw t_pw1m_ns inw t_nw1m_ns ij t_j1m_ns} {
        lappend runs "alterparam $source=1m
reset
tran 0.1n 55n
let since_onset_ns = time * 1e9 - 25
meas tran $figure find since_onset_ns when v(out)=0.9 rise=1 from=25n
alterparam $source=0"
    }
    return [join $runs \n]
}

# The pulse runs of the pulse bench but the 60 uA ones, whose stretch
# rows only the pulse bench holds, after an AC run at the rest point that
# gives the capacitance of each well: 1 uA into PW, then out of NW.
# The blocks use the KLU solver. With ngspice's default one, a 200 uA run
# out of NW of bbics_guard32 at ss_cold took 502 s against 26 s, with the
# same waveforms to ten digits.
proc terbik::schematic::control_pulse_block {{loads {}}} {
    return "[terbik::nodeset_line]
.option klu
.param ipw=0 inw=0 ij=0 apw=0 anw=0 act=0 tpw=25n
.control
alterparam apw=1
reset
ac lin 1 1meg 1meg
let c_pw_pf = imag(1 / v(pw)) / (2 * pi * 1e6) * 1e12
print c_pw_pf
alterparam apw=0
alterparam anw=1
reset
ac lin 1 1meg 1meg
let c_nw_pf = imag(-1 / v(nw)) / (2 * pi * 1e6) * 1e12
print c_nw_pf
alterparam anw=0
[pulse_runs {200u 20u reset 1m}]
[active_run]
.endc"
}

# 20 uA into PW from 200 ns, with the region at work from the start:
# the edges of its clock and data couple onto the wells through the
# junctions of its drains, and the 200 ns let the wells settle into
# their cycle. It sets no flag and steps 1 ns, as the other 20 uA runs;
# the sources' edges are breakpoints of the step.
proc terbik::schematic::active_run {} {
    return "alterparam act=1
alterparam ipw=20u
alterparam tpw=200n
reset
tran 1n 461n
meas tran peak_act20_v max v(out) from=200n to=460.2n
alterparam tpw=25n
alterparam ipw=0
alterparam act=0"
}

# 200 uA into the P-well with 3 kOhm from PW to VSS, then with 30 pF on PW
# and the path open: the two cases of the second review of the plan
proc terbik::schematic::control_region {loads} {
    return "[terbik::nodeset_line]
[string map [list @PW [dict get $loads pw]] {.param ipw=0 inw=0 cpw=@PWp rsub=1e12
.control
alterparam ipw=200u
alterparam rsub=3k
reset
tran 0.1n 186n
meas tran out_pw200_shunt3k_v find v(out) at=185.2n
alterparam rsub=1e12
alterparam cpw=30p
reset
tran 0.1n 186n
meas tran out_pw200_c30p_v find v(out) at=185.2n
.endc}]"
}

# Every hit from 10 uA to 5 mA, into OUT's drain and out of OUTB's, on a
# set flag; the lowest OUT 100 ns after the hit ends. Then a reset of the
# set flag by RST at 5 ns. The hits step 1 ns, because a latch that holds
# does not regenerate; the reset, which flips it, steps 0.1 ns.
proc terbik::schematic::control_hold {{loads {}}} {
    set runs {.param ipw=0 inw=0 iout=0 ioutb=0 trst=1
.control
set lowest = 10
foreach amplitude 10u 30u 100u 300u 1m 5m
  foreach source iout ioutb
    alterparam $source = $amplitude
    reset
    tran 1n 166n
    meas tran hit_v find v(out) at=165.2n
    if hit_v < $lowest
      set lowest = $&hit_v
    end
    alterparam $source = 0
  end
end
echo out_hit_v = $lowest
alterparam trst=5n
reset
tran 0.1n 66n
meas tran out_reset_v find v(out) at=65.2n
.endc}
    return "[terbik::nodeset_line set]\n$runs"
}

# the current at rest, 395 ns after the release of RST
proc terbik::schematic::control_static {{loads {}}} {
    return "[terbik::nodeset_line]
.param ipw=0 inw=0
.control
tran 1n 500n
meas tran idd_a avg i(vdd) from=400n to=500n
let idd_ua = -idd_a * 1e6
print idd_ua
.endc"
}

proc terbik::schematic::xschem_run {sheet netlist_dir top_is_subckt} {
    if {[auto_execok xschem] eq ""} {
        terbik::fail "xschem not found on PATH"
    }
    set rcfile [file join [terbik::pdk_dir] libs.tech xschem xschemrc]
    set home [file join $terbik::root build xschem_home]
    file mkdir [file join $home .xschem] $netlist_dir
    set library [file dirname $sheet]
    set script "set top_is_subckt $top_is_subckt; set undo_type memory; append XSCHEM_LIBRARY_PATH :$library"
    # xschem exits without a netlist where HOME has no .xschem, so it gets a home of its own
    set saved [array get ::env]
    set ::env(PDK) ihp-sg13g2
    set ::env(HOME) $home
    set status [catch {exec xschem --rcfile $rcfile -n -s -q -x -o $netlist_dir --tcl $script $sheet 2>@1} output]
    array unset ::env
    array set ::env $saved
    set netlist [file join $netlist_dir [file rootname [file tail $sheet]].spice]
    if {$status || ![file exists $netlist]} {
        terbik::fail "xschem did not netlist $sheet: [string trim $output]"
    }
    return $netlist
}

proc terbik::schematic::netlist_all {names sheets netlists benches_dir} {
    variable cells
    variable benches
    # one folder per process, since the tests run writers side by side
    set scratch [file join $terbik::root build xschem_out [pid]]
    file delete -force $scratch
    set made [dict create]
    foreach cell [dict keys $cells] {
        if {$cell in $names} {
            dict set made [file join $netlists $cell.spice] [xschem_run [file join $sheets $cell.sch] $scratch 1]
        }
    }
    foreach bench $benches {
        if {$bench in $names} {
            dict set made [file join $benches_dir $bench.spice] [xschem_run [file join $sheets $bench.sch] $scratch 0]
        }
    }
    dict for {target source} $made {
        terbik::write_file $target [tidy [terbik::read_file $source]]
    }
    file delete -force $scratch
    puts "netlists written to $netlists and $benches_dir"
}

# the title line carries the sheet's absolute path, which would differ on every clone
proc terbik::schematic::tidy {text} {
    return [string map [list "$terbik::root/" ""] $text]
}
