namespace eval terbik {
    variable kit ihp-sg13g2

    # name process vdd temp res, as in signoff/bbics.limits.toml
    variable corners {
        tt      {process tt vdd 1.2  temp 27  res typ}
        tt_cold {process tt vdd 1.2  temp -40 res typ}
        tt_hot  {process tt vdd 1.2  temp 125 res typ}
        ss_cold {process ss vdd 1.08 temp -40 res wcs}
        ss_hot  {process ss vdd 1.08 temp 125 res wcs}
        ff_cold {process ff vdd 1.32 temp -40 res bcs}
        ff_hot  {process ff vdd 1.32 temp 125 res bcs}
    }

    # Crossings that the specification's ranges allow beside its corners:
    # the other end of the supply, and the passives' corners against the
    # transistors'. They run outside CI (terbik crossings).
    variable crossings {
        ss_cold_hv  {process ss vdd 1.32 temp -40 res wcs cap wcs}
        ss_hot_hv   {process ss vdd 1.32 temp 125 res wcs cap wcs}
        ff_cold_lv  {process ff vdd 1.08 temp -40 res bcs cap bcs}
        ff_hot_lv   {process ff vdd 1.08 temp 125 res bcs cap bcs}
        ss_cold_bcs {process ss vdd 1.08 temp -40 res bcs cap bcs}
        ss_hot_bcs  {process ss vdd 1.08 temp 125 res bcs cap bcs}
        ff_cold_wcs {process ff vdd 1.32 temp -40 res wcs cap wcs}
        ff_hot_wcs  {process ff vdd 1.32 temp 125 res wcs cap wcs}
        tt_lv       {process tt vdd 1.08 temp 27  res typ cap typ}
        tt_hv       {process tt vdd 1.32 temp 27  res typ cap typ}
    }

    variable seed 20261222

    # front end, latch inverters A (drives OUT) and B (drives OUTB) and
    # their dummies, reset devices and the reset inverter
    variable devices {mn2 mp2 mn1 mp0 mna mpa mnb mpb mnd mpd mn0 mp1 mnr mpr}

    # The flip-flop dff keeps fixed sizes of its own, which the sizing never
    # changes: clock inverters, transmission gates, forward inverters,
    # clocked feedback and the Q inverter.
    variable dff_sizes {
        dff_clock_n    {w 0.30 l 0.13 nf 1}
        dff_clock_p    {w 0.45 l 0.13 nf 1}
        dff_pass_n     {w 0.30 l 0.13 nf 1}
        dff_pass_p     {w 0.30 l 0.13 nf 1}
        dff_forward_n  {w 0.30 l 0.13 nf 1}
        dff_forward_p  {w 0.45 l 0.13 nf 1}
        dff_feedback_n {w 0.15 l 0.13 nf 1}
        dff_feedback_p {w 0.15 l 0.13 nf 1}
        dff_output_n   {w 0.30 l 0.13 nf 1}
        dff_output_p   {w 0.45 l 0.13 nf 1}
    }

    # bench loads of PW and NW in pF, the specification's
    variable bench_loads {pw 1 nw 0.2}

    # Guarded regions, read from regions/*.tcl and from the file that
    # TERBIK_REGION_FILE names: rows of dff and their bits in all, and the
    # bench of the block bbics_REGION
    variable regions {}

    # the sensor's cells and the ports of its own that no region may take
    # as a name, in any case
    variable sensor_cells {bbics bbics_fe bbics_latch}
    variable sensor_ports {RST OUT OUTB}

    # the devices that a block's own design sizes; the latch is shared
    variable frontend_devices {mn2 mp2 mn1 mp0}

    # read devices, latch pairs, precharge devices and flag inverters of
    # the read path's sense amplifier rdsense
    variable rdsense_devices {mnrd1 mnrd2 mnl mpl mpc mni mpi}

    # rhigh resistors of rdsense, and the kit's least width and length
    # of one (um)
    variable rdsense_resistors {roff}
    variable rhigh_minimum {w 0.5 l 0.5}
}

# One region file NAME.tcl, read in a safe interpreter. It sets region to
# a drawn region {rows R bits B} or an outside one {gds PATH netlist PATH
# cell NAME}; returns {NAME SHAPE}.
proc terbik::read_region_file {path} {
    variable sensor_cells
    set name [file rootname [file tail $path]]
    if {[file extension $path] ne ".tcl" || ![regexp {^[a-z][a-z0-9_]*$} $name]} {
        fail "$path: a region file is NAME.tcl with a name of lower-case letters, digits and _ that starts with a letter"
    }
    foreach taken [concat $sensor_cells dff gtap rdsense] {
        if {[string equal -nocase $name $taken]} {
            fail "$path: the region's name $name is the name of the project's cell $taken"
        }
    }
    set shape [read_setting $path region]
    if {[catch {dict size $shape}] || [llength $shape] % 2} {
        fail "$path: region is not a list of keys and values"
    }
    if {[dict exists $shape gds] || [dict exists $shape netlist] || [dict exists $shape cell]} {
        set keys {gds netlist cell}
    } else {
        set keys {rows bits}
    }
    dict for {key value} $shape {
        if {$key ni $keys} {
            fail "$path: unknown key '$key' in region (a drawn region has rows and bits, an outside one gds, netlist and cell)"
        }
    }
    foreach key $keys {
        if {![dict exists $shape $key]} {
            fail "$path: region has no $key"
        }
    }
    if {$keys eq {rows bits}} {
        foreach key $keys {
            set value [dict get $shape $key]
            if {![string is integer -strict $value] || $value < 1} {
                fail "$path: region $key is '$value', not a whole number above 0"
            }
        }
        if {[dict get $shape bits] % [dict get $shape rows] != 0} {
            fail "$path: [dict get $shape bits] bits do not fill [dict get $shape rows] equal rows"
        }
    } else {
        fail "$path: $name is an outside region, which this version of the tool does not yet take"
    }
    return [list $name $shape]
}

# guard8's bench keeps the name that the locked rows give it
proc terbik::bench_name {region} {
    return [expr {$region eq "guard8" ? "pulse_block" : "pulse_$region"}]
}

# The regions of regions/ in dictionary order, then the one that
# TERBIK_REGION_FILE names
proc terbik::load_regions {} {
    variable regions
    variable root
    set paths [lsort -dictionary [glob -nocomplain -directory [file join $root regions] *.tcl]]
    if {[info exists ::env(TERBIK_REGION_FILE)] && $::env(TERBIK_REGION_FILE) ne ""} {
        set extra [file normalize $::env(TERBIK_REGION_FILE)]
        if {![file exists $extra]} {
            fail "TERBIK_REGION_FILE names $extra, which is not there"
        }
        if {$extra ni [lmap path $paths {file normalize $path}]} {
            lappend paths $extra
        }
    }
    set found [dict create]
    foreach path $paths {
        lassign [read_region_file $path] name shape
        if {[dict exists $found $name]} {
            fail "$path: a region named $name is given twice"
        }
        dict set found $name [dict merge $shape [dict create bench [bench_name $name]]]
    }
    set regions $found
}

# The pulse bench and the row names of a region's block. guard8's block
# keeps the bench and rows of the locked specification.
proc terbik::block_bench {region} {
    return [dict get [region $region] bench]
}

proc terbik::block_rows {region} {
    set suffix [expr {$region eq "guard8" ? "block" : $region}]
    return [lmap row {detect_pw detect_nw quiet_pw quiet_nw quiet_reset delay_pw delay_nw delay_junction quiet_active} {
        string cat $row _ $suffix
    }]
}

proc terbik::fail {message} {
    return -code error -errorcode TERBIK $message
}

proc terbik::corner {name} {
    variable corners
    variable crossings
    if {[dict exists $corners $name]} {
        return [dict get $corners $name]
    }
    if {[dict exists $crossings $name]} {
        return [dict get $crossings $name]
    }
    fail "unknown corner '$name' (known: [join [concat [dict keys $corners] [dict keys $crossings]] {, }])"
}

proc terbik::is_crossing {name} {
    variable crossings
    return [dict exists $crossings $name]
}

proc terbik::check_kit {name} {
    variable kit
    if {$name ne $kit} {
        fail "kit '$name' is not supported; Terbik designs on $kit only"
    }
}

proc terbik::pdk_dir {} {
    variable kit
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set"
    }
    set dir [file join $::env(PDK_ROOT) $kit]
    if {![file isdirectory $dir]} {
        fail "kit $kit not found under PDK_ROOT ($dir)"
    }
    return $dir
}

proc terbik::model_dir {} {
    return [file join [pdk_dir] libs.tech ngspice models]
}

proc terbik::model_lines {corner} {
    set parameters [corner $corner]
    set models [model_dir]
    set lines [list]
    lappend lines ".lib $models/cornerMOSlv.lib mos_[dict get $parameters process]"
    lappend lines ".lib $models/cornerRES.lib res_[dict get $parameters res]"
    lappend lines ".temp [dict get $parameters temp]"
    return [join $lines \n]
}

# The operating point that starts each run is seeded with the wells at
# their rails and the flag clear (or set). Unseeded, ngspice found points
# with PW near -4 V to -9 V and NW above VDD in 91 of 357 runs of the
# pulse bench (most at the cold corners), from which every transient had
# to recover first.
proc terbik::nodeset_line {{flag clear}} {
    if {$flag eq "set"} {
        return {.nodeset v(pw)=0 v(nw)={vdd} v(out)={vdd} v(outb)=0}
    }
    return {.nodeset v(pw)=0 v(nw)={vdd} v(out)=0 v(outb)={vdd}}
}

# The cores this process may run on. nproc also follows OMP_NUM_THREADS,
# which signoff sets to 1 for the command it starts.
proc terbik::cores {} {
    if {[catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} count]
            || ![string is integer -strict $count] || $count < 1} {
        return 1
    }
    return $count
}

# ngspice loads the compiled PSP and R3 models from .spiceinit, so every
# run folder gets its own copy with one thread and the fixed seed.
proc terbik::write_spiceinit {dir {seed ""}} {
    set osdi [file join [pdk_dir] libs.tech ngspice osdi]
    set lines [list "set num_threads=1"]
    # with seed none, the deck's own .option seed holds
    if {$seed ne "none"} {
        lappend lines "set rndseed=[expr {$seed eq {} ? $terbik::seed : $seed}]"
    }
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        lappend lines "osdi '$osdi/$model.osdi'"
    }
    write_file [file join $dir .spiceinit] [join $lines \n]\n
}

proc terbik::ngspice {deck} {
    set dir [file dirname [file normalize $deck]]
    if {![file exists $deck]} {
        fail "deck $deck not found"
    }
    if {[auto_execok ngspice] eq ""} {
        fail "ngspice not found on PATH"
    }
    if {![file exists [file join $dir .spiceinit]]} {
        write_spiceinit $dir
    }
    set ::env(OMP_NUM_THREADS) 1
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b [file tail $deck] 2>@1} output]
    cd $here
    write_file [file join $dir [file rootname [file tail $deck]].out] $output\n
    if {$status} {
        fail "ngspice failed on $deck: [lindex [split [string trim $output] \n] end]"
    }
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*error\M|fatal|could not find a valid modelname|no such (vector|device)} $line]} {
            fail "ngspice reported an error on $deck: [string trim $line]"
        }
    }
    return $output
}

# Runs commands, each a list of words keyed by a name, jobs at a time
# with their output collected, and returns each one's exit status and
# output by its name.
namespace eval ::terbik::commands {
    variable state
    variable outputs
}

proc terbik::run_commands {commands jobs} {
    upvar #0 ::terbik::commands::state state
    array unset ::terbik::commands::outputs
    set state [dict create running 0 done {}]
    set queue [dict keys $commands]
    while {[llength $queue] || [dict get $state running]} {
        while {[llength $queue] && [dict get $state running] < $jobs} {
            set queue [lassign $queue key]
            set command [dict get $commands $key]
            set channel [open "|[join [lmap word $command {list $word}] { }] 2>@1" r]
            fconfigure $channel -blocking 0
            set ::terbik::commands::outputs($channel) ""
            fileevent $channel readable [list ::terbik::collect_command $channel $key]
            dict incr state running
        }
        vwait ::terbik::commands::state
    }
    return [dict get $state done]
}

proc terbik::collect_command {channel key} {
    upvar #0 ::terbik::commands::state state
    upvar #0 ::terbik::commands::outputs outputs
    append outputs($channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set output $outputs($channel)
    unset outputs($channel)
    set status [catch {close $channel} message]
    if {$status} {
        set output [string trim "$output $message"]
    }
    dict set state done $key [list $status $output]
    dict incr state running -1
}

# the flat netlist of a cell as signoff extracts it from the layout
proc terbik::extract {cell {config signoff/bbics.toml}} {
    variable root
    if {[auto_execok signoff] eq ""} {
        fail "signoff not found on PATH"
    }
    set here [pwd]
    cd $root
    set status [catch {exec signoff extract $config $cell 2>@1} output]
    cd $here
    set path [file join $root build extracted $cell.spice]
    if {$status || ![file exists $path]} {
        fail "signoff extract failed: [string trim $output]"
    }
    return $path
}

# the commit the figures come from, marked when the tree differs from it
proc terbik::run_name {} {
    if {[catch {exec git -C $terbik::root rev-parse --short HEAD} commit]} {
        terbik::fail "no git commit to name the run by: $commit"
    }
    # the documents being written are no input of any figure
    if {[catch {exec git -C $terbik::root status --porcelain --untracked-files=no -- . :!doc} changes]} {
        terbik::fail "git status failed on the tree: $changes"
    }
    if {$changes ne ""} {
        append commit " with uncommitted changes"
    }
    return "commit $commit"
}

# bin/terbik run-name
proc terbik::print_run_name {arguments} {
    if {[llength $arguments]} {
        fail "usage: terbik run-name"
    }
    puts [run_name]
}

# a number that is neither NaN nor infinite: both pass "string is double",
# and NaN compares false against any limit
proc terbik::finite {value} {
    return [expr {[string is double -strict $value] && $value == $value && abs($value) < Inf}]
}

# "name = number" lines, as ngspice prints meas and echo results. nan, inf
# and a name printed twice, whose value is unclear, are refused.
proc terbik::read_figures {text names} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $line -> name value]} {
            if {$name ni $names} continue
            if {[dict exists $found $name]} {
                fail "figure $name is printed twice: '[dict get $found $name]' and '$value'"
            }
            if {![string is double -strict $value]} {
                fail "figure $name is not a number: '$value'"
            }
            if {![finite $value]} {
                fail "figure $name is not a finite number: '$value'"
            }
            dict set found $name $value
        }
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            fail "figure $name is missing from the simulator output"
        }
    }
    return $found
}

proc terbik::read_file {path} {
    if {![file exists $path]} {
        fail "$path not found"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# write beside the target and rename, so a failed run never leaves half a file
proc terbik::write_file {path text} {
    file mkdir [file dirname $path]
    set temporary $path.tmp[pid]
    set channel [open $temporary w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $path
}

# design/bbics.tcl holds "set NAME VALUE" lines only; it is read in a safe
# interpreter so that a damaged file cannot run anything.
proc terbik::read_design {path} {
    set text [read_file $path]
    set child [interp create -safe]
    set status [catch {$child eval $text} message]
    if {$status} {
        interp delete $child
        fail "cannot read $path: $message"
    }
    if {![$child eval {info exists sizes}]} {
        interp delete $child
        fail "$path sets no sizes"
    }
    set design [dict create]
    foreach name [$child eval {info globals}] {
        if {[$child eval [list array exists $name]] || $name in {tcl_version tcl_patchLevel tcl_interactive}} continue
        dict set design $name [$child eval [list set $name]]
    }
    interp delete $child
    if {![dict exists $design sizes]} {
        fail "$path sets no sizes"
    }
    check_sizes [dict get $design sizes] $path
    return $design
}

# One variable that a Tcl file sets, read in a safe interpreter so that
# a damaged file cannot run anything
proc terbik::read_setting {path name} {
    set text [read_file $path]
    set child [interp create -safe]
    set status [catch {$child eval $text} message]
    if {!$status && ![$child eval [list info exists $name]]} {
        set status 1
        set message "it sets no $name"
    }
    if {!$status && [$child eval [list array exists $name]]} {
        set status 1
        set message "its $name is an array"
    }
    if {!$status} {
        set value [$child eval [list set $name]]
    }
    interp delete $child
    if {$status} {
        fail "cannot read $path: $message"
    }
    return $value
}

# The sizes of rdsense from design/rdsense.tcl. Its other "set" lines
# belong to the read path's sizing and are not read here.
proc terbik::read_rdsense_sizes {path} {
    variable rdsense_devices
    set sizes [read_setting $path sizes]
    check_sizes $sizes $path $rdsense_devices
    check_resistors $sizes $path
    return $sizes
}

proc terbik::check_resistors {sizes source} {
    variable rdsense_resistors
    variable rhigh_minimum
    foreach name $rdsense_resistors {
        if {![dict exists $sizes $name]} {
            fail "$source has no size for $name"
        }
        if {[catch {dict size [dict get $sizes $name]}]} {
            fail "$source: the size of $name is not a list of keys and values"
        }
        foreach key {w l} {
            if {![dict exists $sizes $name $key]} {
                fail "$source: $name has no $key"
            }
            set value [dict get $sizes $name $key]
            if {![finite $value] || $value <= 0} {
                fail "$source: $name $key is '$value', not a positive number"
            }
            if {$value < [dict get $rhigh_minimum $key] - 1e-9} {
                fail "$source: $name is below the kit's minimum rhigh of W 0.5 um, L 0.5 um"
            }
        }
    }
}

# the read path's design file, beside the sensor's
proc terbik::rdsense_path {design} {
    return [file join [file dirname $design] rdsense.tcl]
}

# whether the writers can make rdsense; they leave it out with a line
# that names its design file where that is missing
proc terbik::rdsense_present {design} {
    set path [rdsense_path $design]
    if {[file exists $path]} {
        return 1
    }
    puts "rdsense left out: its design file $path is not there (bin/terbik readpath writes it)"
    return 0
}

# design/boxes.tcl, written by the layout writer, sets boxes to a dict of
# cell and list of {l L w W} in um, one for each isolated P-well box drawn.
# The kit's isolbox subtracts 2.1 um from each side length.
proc terbik::read_boxes {path} {
    set boxes [read_setting $path boxes]
    if {[catch {dict size $boxes}]} {
        fail "$path: boxes is not a list of cells and boxes"
    }
    dict for {cell list} $boxes {
        foreach box $list {
            if {[catch {dict size $box}]} {
                fail "$path: a box of $cell is not a list of keys and values"
            }
            foreach key {l w} {
                if {![dict exists $box $key]} {
                    fail "$path: a box of $cell has no $key"
                }
                set value [dict get $box $key]
                if {![finite $value] || $value <= 2.1} {
                    fail "$path: a box of $cell has $key '$value', not a length above 2.1 um"
                }
            }
        }
    }
    return $boxes
}

# the boxes of one cell, none for a cell drawn without
proc terbik::cell_boxes {boxes cell} {
    if {[dict exists $boxes $cell]} {
        return [dict get $boxes $cell]
    }
    return {}
}

# The kit's minimum width holds for each finger, and w is the total width.
# names lists the devices that must be sized, the sensor's by default.
proc terbik::check_sizes {sizes source {names {}}} {
    variable devices
    if {![llength $names]} {
        set names $devices
    }
    if {[catch {dict size $sizes}]} {
        fail "$source: the sizes are not a list of devices and sizes"
    }
    foreach device $names {
        if {![dict exists $sizes $device]} {
            fail "$source has no size for $device"
        }
        if {[catch {dict size [dict get $sizes $device]}]} {
            fail "$source: the size of $device is not a list of keys and values"
        }
        foreach key {w l nf} {
            if {![dict exists $sizes $device $key]} {
                fail "$source: $device has no $key"
            }
            set value [dict get $sizes $device $key]
            if {![finite $value] || $value <= 0} {
                fail "$source: $device $key is '$value', not a positive number"
            }
        }
        set fingers [dict get $sizes $device nf]
        if {![string is integer -strict $fingers]} {
            fail "$source: $device nf is '$fingers', not a whole number of fingers"
        }
        set finger [expr {double([dict get $sizes $device w]) / $fingers}]
        if {[dict get $sizes $device l] < 0.13 - 1e-9 || $finger < 0.15 - 1e-9} {
            fail "$source: $device is below the kit's minimum of W 0.15 um per finger, L 0.13 um"
        }
    }
}

proc terbik::region {name} {
    variable regions
    if {![dict exists $regions $name]} {
        fail "unknown region '$name' (known: [join [dict keys $regions] {, }])"
    }
    set shape [dict get $regions $name]
    foreach key {rows bits} {
        if {![dict exists $shape $key] || ![string is integer -strict [dict get $shape $key]]
                || [dict get $shape $key] < 1} {
            fail "region $name: $key is not a whole number above 0"
        }
    }
    if {[dict get $shape bits] % [dict get $shape rows] != 0} {
        fail "region $name: [dict get $shape bits] bits do not fill [dict get $shape rows] equal rows"
    }
    return $shape
}

# the design of the block bbics_REGION, beside the sensor's own
proc terbik::region_design_path {design region} {
    return [file join [file dirname $design] bbics_$region.tcl]
}

# The regions whose blocks the writers can make from the designs beside
# the sensor's; each block without its design file is named as left out.
proc terbik::regions_with_designs {design} {
    variable regions
    set found {}
    foreach region [dict keys $regions] {
        set path [region_design_path $design $region]
        if {[file exists $path]} {
            lappend found $region
        } else {
            puts "bbics_$region left out: its design file $path is not there (bin/terbik size --region $region writes it)"
        }
    }
    return $found
}

# The sizes of the block bbics_REGION from its own design file. Only the
# front end may differ from the sensor's sizes, because every block draws
# the one latch bbics_latch from those.
proc terbik::region_sizes {design region sizes} {
    variable devices
    variable frontend_devices
    region $region
    set path [region_design_path $design $region]
    if {![file exists $path]} {
        fail "bbics_$region needs its design file $path, which is not there (bin/terbik size --region $region writes it)"
    }
    set own [dict get [read_design $path] sizes]
    foreach device $devices {
        if {$device in $frontend_devices} continue
        foreach key {w l nf} {
            if {[dict get $own $device $key] != [dict get $sizes $device $key]} {
                fail "$path sizes $device otherwise than $design, whose latch bbics_$region shares"
            }
        }
    }
    return $own
}

# The well loads the sensor was sized for, which the benches take too:
# the bench loads unless the design names the region's own.
proc terbik::design_loads {design} {
    variable bench_loads
    set loads $bench_loads
    if {[dict exists $design loads_pf]} {
        set given [dict get $design loads_pf]
        foreach well {pw nw} {
            if {[catch {dict get $given $well} value] || ![string is double -strict $value] || $value <= 0} {
                fail "loads_pf in the design has no positive load for $well"
            }
            dict set loads $well $value
        }
    }
    return $loads
}

# the one place where the schematic and layout writers read a device's size
proc terbik::device_size {sizes device} {
    variable dff_sizes
    if {[dict exists $dff_sizes $device]} {
        return [dict get $dff_sizes $device]
    }
    if {![dict exists $sizes $device]} {
        fail "no size for $device"
    }
    return [dict get $sizes $device]
}

proc terbik::micron {value} {
    return [format %.3fu $value]
}

# "--name value" options over their defaults, and flags that take no value
proc terbik::options {defaults arguments usage {flags {}}} {
    set options $defaults
    foreach flag $flags {
        dict set options $flag 0
    }
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        if {$option in $flags} {
            dict set options $option 1
            continue
        }
        # a value that is itself an option name means the value was left out
        if {![dict exists $defaults $option] || ![llength $arguments]
                || [lindex $arguments 0] in [concat [dict keys $defaults] $flags]} {
            fail "unknown option or missing value '$option'\n$usage"
        }
        set arguments [lassign $arguments value]
        dict set options $option $value
    }
    return $options
}

# a reStructuredText list table, its header line first
proc terbik::list_table {title header rows} {
    set lines [list ".. list-table:: $title" "   :header-rows: 1" ""]
    foreach line [concat [list $header] $rows] {
        set first 1
        foreach cell $line {
            lappend lines [expr {$first ? "   * - $cell" : "     - $cell"}]
            set first 0
        }
    }
    lappend lines ""
    return $lines
}

proc terbik::heading {text mark} {
    return [list $text [string repeat $mark [string length $text]] ""]
}

# A signoff configuration and every file it includes, in that order, as
# path and text pairs. An include may be one path or a list, and a path
# may name a [vars] entry of the configuration ($NAME), which overrides
# gives in their place.
proc terbik::config_files {source {overrides {}}} {
    variable root
    set text [read_file [file join $root $source]]
    set vars [dict create]
    set inside 0
    foreach line [split $text \n] {
        if {[regexp {^\s*\[} $line]} {
            set inside [regexp {^\s*\[vars\]\s*$} $line]
            continue
        }
        if {$inside && [regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*"([^"]*)"} $line -> key value]} {
            dict set vars $key $value
        }
    }
    set vars [dict merge $vars $overrides]
    set files [list $source $text]
    if {[regexp -line {^\s*include\s*=\s*(.*)$} $text -> value]} {
        foreach path [regexp -all -inline {"[^"]*"} $value] {
            set path [string trim $path \"]
            if {[regexp {^\$([A-Za-z_][A-Za-z0-9_]*)$} $path -> name]} {
                if {![dict exists $vars $name]} {
                    fail "$source includes \$$name, which its \[vars\] do not set"
                }
                set path [dict get $vars $name]
            }
            lappend files {*}[config_files $path]
        }
    }
    return $files
}

# The keys of every [[TABLE]] entry of the text, in their order. A line
# of an entry that is not one key, such as an array over several lines,
# fails rather than being copied in part.
proc terbik::toml_entries {text table what source} {
    set entries {}
    set inside 0
    set number 0
    set keys [dict create]
    foreach line [concat [split $text \n] {[end]}] {
        incr number
        if {[regexp {^\s*\[} $line]} {
            if {$inside} {
                lappend entries $keys
            }
            set inside [regexp "^\\s*\\\[\\\[$table\\\]\\\]\\s*(#.*)?\$" $line]
            set keys [dict create]
            continue
        }
        if {!$inside || [regexp {^\s*(#.*)?$} $line]} continue
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$} $line -> key value]} {
            fail "$source line $number: '$line' is not one key of a $what"
        }
        dict set keys $key $value
    }
    return $entries
}

terbik::load_regions
