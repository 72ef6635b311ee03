package require Tcl 8.6
package provide terbik 0.1

namespace eval terbik {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]
    variable commands {
        size       {size.tcl      terbik::size::main}
        process    {process.tcl   terbik::process::main}
        schematic  {schematic.tcl terbik::schematic::main}
        layout     {layout.tcl    terbik::layout::main}
        threshold  {threshold.tcl terbik::threshold::main}
        characterise {characterise.tcl terbik::characterise::main}
        dff-check  {dff.tcl       terbik::dff::main}
        headroom   {headroom.tcl  terbik::headroom::main}
        region     {region.tcl    terbik::region::main}
        datasheet  {datasheet.tcl terbik::datasheet::main}
        numerics   {numerics.tcl  terbik::numerics::main}
        map        {map.tcl       terbik::map::main}
        readpath   {readpath.tcl  terbik::readpath::main}
        crossings  {crossings.tcl terbik::crossings::main}
        config     {config.tcl    terbik::config::main}
        run-name   {common.tcl    terbik::print_run_name}
    }
}

source [file join $terbik::here common.tcl]

proc terbik::usage {} {
    variable commands
    return "usage: terbik COMMAND ?options?\ncommands: [join [dict keys $commands] {, }]"
}

proc terbik::load {name} {
    variable commands
    variable here
    lassign [dict get $commands $name] file entry
    # at global level, as the tests load them, so that every relative
    # namespace name in a stage file means the same
    uplevel #0 [list source [file join $here $file]]
    return $entry
}

proc terbik::main {argv} {
    variable commands
    if {[llength $argv] == 0 || [lindex $argv 0] in {help -h --help}} {
        puts [usage]
        return [expr {[llength $argv] == 0}]
    }
    set name [lindex $argv 0]
    if {![dict exists $commands $name]} {
        puts stderr "terbik: unknown command '$name'\n[usage]"
        return 2
    }
    if {[catch {
        set entry [load $name]
        $entry [lrange $argv 1 end]
    } message options]} {
        if {[dict get $options -errorcode] eq "TERBIK"} {
            puts stderr "terbik $name: $message"
        } else {
            puts stderr "terbik $name: [dict get $options -errorinfo]"
        }
        return 1
    }
    return 0
}
