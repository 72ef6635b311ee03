package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require terbik
# this file's own scratch folder, as the files run side by side
configure -tmpdir [file join $root build tests [file rootname [file tail [info script]]]]
source [file join $root tcl terbik model.tcl]

set cases [file join $root tests cases inputs]

proc failure {script} {
    set status [catch {uplevel 1 $script} message options]
    if {!$status} {
        return "no error"
    }
    return [list [dict get $options -errorcode] $message]
}

proc scratch_file {name text} {
    set path [file join [temporaryDirectory] inputs $name]
    terbik::write_file $path $text
    return $path
}

# process files: the case file, and copies with one entry changed or removed
proc base_process {} {
    return [terbik::model::read_process [file join $::cases process.tcl]]
}

proc process_file {name process} {
    set lines {}
    dict for {corner parameters} $process {
        lappend lines [list set $corner $parameters]
    }
    return [scratch_file $name.tcl [join $lines \n]\n]
}

proc process_with {name keys value} {
    set process [base_process]
    dict set process {*}$keys $value
    return [failure {terbik::model::read_process [process_file $name $process]}]
}

proc process_without {name keys} {
    set process [base_process]
    dict unset process {*}$keys
    return [failure {terbik::model::read_process [process_file $name $process]}]
}

# design files in the same way
proc base_sizes {} {
    return [dict get [terbik::read_design [file join $::cases bbics.tcl]] sizes]
}

proc design_file {name sizes} {
    return [scratch_file $name.tcl "set target_ua 63.0\nset sizes [list $sizes]\n"]
}

proc design_with {name keys value} {
    set sizes [base_sizes]
    dict set sizes {*}$keys $value
    return [failure {terbik::read_design [design_file $name $sizes]}]
}

proc design_without {name keys} {
    set sizes [base_sizes]
    dict unset sizes {*}$keys
    return [failure {terbik::read_design [design_file $name $sizes]}]
}

test inputs-1.1 {the case process file is read with every corner} -body {
    set process [base_process]
    list [dict keys $process] [dict get $process ss_cold pmos k_lin]
} -result [list [dict keys $terbik::corners] 106]

test inputs-1.2 {a process file missing a key fails by name} -body {
    list [process_without no_k_lin {tt nmos k_lin}] \
        [process_without no_vdd {ss_hot vdd}] \
        [process_without no_pmos {ff_cold pmos}]
} -match glob -result {{TERBIK {*no_k_lin.tcl: corner tt has no nmos k_lin}} {TERBIK {*no_vdd.tcl: corner ss_hot has no number for vdd}} {TERBIK {*no_pmos.tcl: corner ff_cold has no pmos parameters}}}

test inputs-1.3 {a garbled process value fails by name} -body {
    list [process_with word {tt nmos k_sat} 2x4] \
        [process_with nan {tt_hot pmos vt0} nan] \
        [process_with inf {tt nmos k_on} Inf] \
        [process_with temp {tt_cold temp} cold]
} -match glob -result {{TERBIK {*word.tcl: corner tt nmos k_sat is '2x4'}} {TERBIK {*nan.tcl: corner tt_hot pmos vt0 is 'nan'}} {TERBIK {*inf.tcl: corner tt nmos k_on is 'Inf'}} {TERBIK {*temp.tcl: corner tt_cold has no number for temp}}}

test inputs-1.4 {a zero process value fails, except for the body slope and the temperature} -body {
    list [process_with zero_k {tt nmos k_on} 0] \
        [process_with zero_vt {ff_hot pmos vt0} 0] \
        [process_with zero_vdd {ss_cold vdd} 0] \
        [process_with zero_body {tt nmos body} 0] \
        [process_with zero_temp {tt temp} 0]
} -match glob -result {{TERBIK {*zero_k.tcl: corner tt nmos k_on is '0'}} {TERBIK {*zero_vt.tcl: corner ff_hot pmos vt0 is '0'}} {TERBIK {*zero_vdd.tcl: corner ss_cold has vdd '0'}} {no error} {no error}}

test inputs-1.5 {a process file with a corner that is no key-value list fails by name} -body {
    list [process_with odd {tt} {vdd 1.2 temp}] \
        [process_with odd_nmos {tt nmos} {vt0 0.23 body}]
} -match glob -result {{TERBIK {*odd.tcl: corner tt is not a list of keys and values}} {TERBIK {*odd_nmos.tcl: corner tt nmos is not a list of keys and values}}}

test inputs-1.6 {a process file that does not parse, lacks a corner or holds an array fails} -body {
    set text [terbik::read_file [file join $cases process.tcl]]
    set lines [split [string trim $text] \n]
    list [failure {terbik::model::read_process [scratch_file cut.tcl [string range $text 0 40]]}] \
        [failure {terbik::model::read_process [scratch_file short.tcl [join [lrange $lines 0 end-1] \n]\n]}] \
        [failure {terbik::model::read_process [scratch_file array.tcl "[join [lrange $lines 1 end] \n]\narray set tt {vdd 1.2}\n"]}] \
        [failure {terbik::model::read_process [file join [temporaryDirectory] inputs none.tcl]}]
} -match glob -result {{TERBIK {cannot read *cut.tcl: missing close-brace}} {TERBIK {*short.tcl has no corner ff_hot}} {TERBIK {cannot read corner tt of *array.tcl: can't read "tt": variable is array}} {TERBIK {*none.tcl not found (run terbik process)}}}

# a whole-number width must not be divided as an integer by its fingers
test inputs-2.1 {the case design is read, and sizes at the kit's minimum pass} -body {
    set sizes [base_sizes]
    dict set sizes mn2 {w 0.15 l 0.13 nf 1}
    dict set sizes mp0 {w 0.30 l 0.13 nf 2}
    dict set sizes mp1 {w 1 l 0.13 nf 2}
    list [dict get [terbik::read_design [file join $cases bbics.tcl]] target_ua] \
        [terbik::check_sizes $sizes limit] \
        [dict get [terbik::read_design [design_file limit $sizes]] sizes mp0]
} -result {63.0 {} {w 0.30 l 0.13 nf 2}}

test inputs-2.2 {a width of 0.14 um or a length of 0.12 um fails, per finger too} -body {
    list [design_with narrow {mn2 w} 0.14] \
        [design_with short {mn2 l} 0.12] \
        [design_with fingers {mp0} {w 0.28 l 0.5 nf 2}]
} -match glob -result {{TERBIK {*narrow.tcl: mn2 is below the kit's minimum of W 0.15 um per finger, L 0.13 um}} {TERBIK {*short.tcl: mn2 is below the kit's minimum of W 0.15 um per finger, L 0.13 um}} {TERBIK {*fingers.tcl: mp0 is below the kit's minimum of W 0.15 um per finger, L 0.13 um}}}

test inputs-2.3 {a design missing a device or a key fails by name} -body {
    list [design_without no_device {mpr}] [design_without no_nf {mn1 nf}] \
        [failure {terbik::read_design [scratch_file no_sizes.tcl "set target_ua 63.0\n"]}] \
        [failure {terbik::read_design [scratch_file array_sizes.tcl "array set sizes {mn2 {w 0.3}}\n"]}]
} -match glob -result {{TERBIK {*no_device.tcl has no size for mpr}} {TERBIK {*no_nf.tcl: mn1 has no nf}} {TERBIK {*no_sizes.tcl sets no sizes}} {TERBIK {*array_sizes.tcl sets no sizes}}}

test inputs-2.4 {a garbled size fails by name} -body {
    list [design_with unit {mn2 w} 0.34u] [design_with nan {mp2 l} nan] \
        [design_with half_finger {mp0 nf} 1.5] [design_with odd {mn1} {w 0.76 l}] \
        [failure {terbik::read_design [scratch_file odd_sizes.tcl "set sizes {mn2}\n"]}] \
        [failure {terbik::read_design [scratch_file cut_design.tcl "set sizes \{mn2 \{w 0.3 l\n"]}]
} -match glob -result {{TERBIK {*unit.tcl: mn2 w is '0.34u', not a positive number}} {TERBIK {*nan.tcl: mp2 l is 'nan', not a positive number}} {TERBIK {*half_finger.tcl: mp0 nf is '1.5', not a whole number of fingers}} {TERBIK {*odd.tcl: the size of mn1 is not a list of keys and values}} {TERBIK {*odd_sizes.tcl: the sizes are not a list of devices and sizes}} {TERBIK {cannot read *cut_design.tcl: missing close-brace}}}

test inputs-2.5 {a zero size fails by name} -body {
    list [design_with zero_w {mn2 w} 0] [design_with zero_l {mp2 l} 0.0] [design_with zero_nf {mp0 nf} 0]
} -match glob -result {{TERBIK {*zero_w.tcl: mn2 w is '0', not a positive number}} {TERBIK {*zero_l.tcl: mp2 l is '0.0', not a positive number}} {TERBIK {*zero_nf.tcl: mp0 nf is '0', not a positive number}}}

test inputs-2.6 {a missing design file fails by name} -body {
    failure {terbik::read_design [file join [temporaryDirectory] inputs none.tcl]}
} -match glob -result {TERBIK {*none.tcl not found}}

test inputs-3.1 {an unset or empty PDK_ROOT fails, also for the model lines} -setup {
    set saved [array get env PDK_ROOT]
} -body {
    unset -nocomplain env(PDK_ROOT)
    set unset [list [failure {terbik::pdk_dir}] [failure {terbik::model_lines tt}]]
    set env(PDK_ROOT) ""
    list {*}$unset [failure {terbik::pdk_dir}]
} -cleanup {
    unset -nocomplain env(PDK_ROOT)
    array set env $saved
} -result {{TERBIK {PDK_ROOT is not set}} {TERBIK {PDK_ROOT is not set}} {TERBIK {PDK_ROOT is not set}}}

test inputs-3.2 {a PDK_ROOT without the kit fails and names the folder} -setup {
    set saved [array get env PDK_ROOT]
    set empty [file join [temporaryDirectory] inputs nokit]
    file mkdir $empty
} -body {
    set env(PDK_ROOT) $empty
    expr {[failure {terbik::pdk_dir}] eq
        [list TERBIK "kit ihp-sg13g2 not found under PDK_ROOT ([file join $empty ihp-sg13g2])"]}
} -cleanup {
    unset -nocomplain env(PDK_ROOT)
    array set env $saved
} -result 1

test inputs-3.3 {the machine's PDK_ROOT holds the kit} -body {
    expr {[terbik::pdk_dir] eq [file join $env(PDK_ROOT) ihp-sg13g2]}
} -result 1

set option_defaults {--design bbics.tcl --gds build/gds}

test inputs-4.1 {options and flags over their defaults} -body {
    terbik::options $option_defaults {--gds out --force} usage --force
} -result {--design bbics.tcl --gds out --force 1}

test inputs-4.2 {an option at the end without its value fails by name} -body {
    failure {terbik::options $option_defaults {--gds out --design} usage}
} -result {TERBIK {unknown option or missing value '--design'
usage}}

test inputs-4.3 {an option followed by another option or a flag lacks its value and fails} -body {
    list [failure {terbik::options $option_defaults {--design --gds out} usage}] \
        [failure {terbik::options $option_defaults {--gds --force} usage --force}]
} -result {{TERBIK {unknown option or missing value '--design'
usage}} {TERBIK {unknown option or missing value '--gds'
usage}}}

test inputs-4.4 {an unknown option fails by name} -body {
    failure {terbik::options $option_defaults {--gsd out} usage}
} -result {TERBIK {unknown option or missing value '--gsd'
usage}}

# scratch files stay behind only when something failed
if {$::tcltest::numTests(Failed) == 0} {
    file delete -force [file join [temporaryDirectory] inputs]
}

cleanupTests
