package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require terbik
# this file's own scratch folder, as the files run side by side
configure -tmpdir [file join $root build tests [file rootname [file tail [info script]]]]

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

test corner-known {the typical corner} -body {
    dict get [terbik::corner ss_hot] vdd
} -result 1.08

test corner-unknown {an unknown corner fails} -body {
    fails {terbik::corner tt_warm} "unknown corner 'tt_warm'*"
} -result ok

test kit-wrong {a kit other than the project's fails} -body {
    fails {terbik::check_kit nokit} "kit 'nokit' is not supported*"
} -result ok

test kit-right {the project's kit passes} -body {
    terbik::check_kit ihp-sg13g2
} -result {}

test figures-read {figures as ngspice prints them} -body {
    terbik::read_figures "out_pw200_v         =  1.199997e+00\npeak_pw20_v = 6.4e-05 at= 1.0e-07\n" {out_pw200_v peak_pw20_v}
} -result {out_pw200_v 1.199997e+00 peak_pw20_v 6.4e-05}

test figures-missing {a figure absent from the output fails} -body {
    fails {terbik::read_figures "out_pw200_v = 1.2\n" {out_pw200_v t_pw1m_ns}} "figure t_pw1m_ns is missing*"
} -result ok

test figures-garbled {a figure that is no number fails} -body {
    fails {terbik::read_figures "t_pw1m_ns = 1.6.2e-9\n" {t_pw1m_ns}} "figure t_pw1m_ns is not a number*"
} -result ok

test figures-empty {empty simulator output fails} -body {
    fails {terbik::read_figures "" {idd_ua}} "figure idd_ua is missing*"
} -result ok

test figures-not-finite {nan and inf, which pass as doubles, fail} -body {
    set result {}
    foreach value {nan -nan NaN inf -inf 1e400} {
        lappend result [fails [list terbik::read_figures "out_v = $value\n" out_v] "figure out_v is not a finite number*"]
    }
    set result
} -result {ok ok ok ok ok ok}

test figures-finite-edges {the largest double and an underflow to zero still read} -body {
    terbik::read_figures "big = 1.7976931348623157e308\nsmall = 1e-400\n" {big small}
} -result {big 1.7976931348623157e308 small 1e-400}

test figures-twice {a name printed twice fails, in either order of its values} -body {
    list [fails {terbik::read_figures "out_v = 0\nout_v = 1.2\n" out_v} "figure out_v is printed twice: '0' and '1.2'"] \
        [fails {terbik::read_figures "out_v = 1.2\nout_v = 0\n" out_v} "figure out_v is printed twice: '1.2' and '0'"]
} -result {ok ok}

test figures-twice-other {a name printed twice that was not asked for is ignored} -body {
    terbik::read_figures "vdd = 1.2\nvdd = 1.08\nidd_ua = 3.5\n" idd_ua
} -result {idd_ua 3.5}

proc deck_dir {name} {
    set dir [file join [temporaryDirectory] ngspice_$name]
    file delete -force $dir
    file mkdir $dir
    terbik::write_spiceinit $dir
    return $dir
}

# ngspice prints a failed measure as an error line and still exits 0
test ngspice-error-line {an error line in the output fails a run that exits 0} -body {
    set deck [file join [deck_dir error] error.sp]
    terbik::write_file $deck [join {
        "* measure of a node that does not exist"
        "vdd vdd 0 1.2" "rload vdd 0 1k"
        ".control" "tran 1n 10n" "meas tran level find v(nosuch) at=5n" ".endc" ".end"
    } \n]\n
    set here [pwd]
    cd [file dirname $deck]
    set status [catch {exec ngspice -b error.sp 2>@1} output]
    cd $here
    list $status [fails {terbik::ngspice $deck} "ngspice reported an error on *: Error: no such vector as v(nosuch)*"]
} -result {0 ok}

test ngspice-missing-deck {a deck that does not exist fails} -body {
    fails {terbik::ngspice [file join [temporaryDirectory] ngspice_none none.sp]} "deck *none.sp not found"
} -result ok

# in a fresh tclsh, since auto_execok keeps what it once found
test ngspice-not-on-path {ngspice missing from PATH fails} -body {
    set dir [deck_dir path]
    set deck [file join $dir run.sp]
    terbik::write_file $deck "* never run\nvdd vdd 0 1.2\nrload vdd 0 1k\n.op\n.end\n"
    set script [string map [list @ROOT [list [file join $root tcl]] @DECK [list $deck] @PATH [list $dir]] {
        set env(PATH) @PATH
        lappend auto_path @ROOT
        package require terbik
        catch {terbik::ngspice @DECK} message options
        puts [list [dict get $options -errorcode] $message]
    }]
    list [string trim [exec [info nameofexecutable] << $script]] [file exists [file join $dir run.out]]
} -result {{TERBIK {ngspice not found on PATH}} 0}

test design-missing {a missing sizes file fails} -body {
    fails {terbik::read_design [file join [temporaryDirectory] none.tcl]} "*none.tcl not found"
} -result ok

test design-garbled {a garbled sizes file fails} -setup {
    set path [makeFile "set sizes \{mn2 \{w 0.3 l" garbled.tcl]
} -body {
    fails {terbik::read_design $path} "cannot read *garbled.tcl*"
} -cleanup {
    removeFile garbled.tcl
} -result ok

test design-below-minimum {a width under the kit's minimum fails} -setup {
    set text [terbik::read_file [file join $root design bbics.tcl]]
    regsub {mn2 \{w [0-9.]+} $text "mn2 \{w 0.10" text
    set path [makeFile $text narrow.tcl]
} -body {
    fails {terbik::read_design $path} "*mn2 is below the kit's minimum*"
} -cleanup {
    removeFile narrow.tcl
} -result ok

test design-unsafe {a sizes file cannot run commands} -setup {
    set path [makeFile "exec touch [file join [temporaryDirectory] ran]\nset sizes {}" unsafe.tcl]
} -body {
    list [fails {terbik::read_design $path} "cannot read*"] [file exists [file join [temporaryDirectory] ran]]
} -cleanup {
    removeFile unsafe.tcl
} -result {ok 0}

test spiceinit-seed {each run folder gets one thread and the fixed seed, or the one given} -body {
    set dir [file join [temporaryDirectory] spiceinit]
    file delete -force $dir
    file mkdir $dir
    terbik::write_spiceinit $dir
    set fixed [terbik::read_file [file join $dir .spiceinit]]
    terbik::write_spiceinit $dir 7
    set given [terbik::read_file [file join $dir .spiceinit]]
    file delete -force $dir
    list [regexp {set num_threads=1\n} $fixed] [regexp "set rndseed=$terbik::seed\n" $fixed] \
        [regexp {set rndseed=7\n} $given] [regexp {osdi '[^']*/psp103.osdi'} $fixed]
} -result {1 1 1 1}

test options-parse {options over defaults, flags, and a bad or missing value that fails} -body {
    set parsed [terbik::options {--a 1 --b 2} {--b 5 --go} usage --go]
    list $parsed \
        [catch {terbik::options {--a 1} {--c 3} usage} message] $message \
        [catch {terbik::options {--a 1} {--a} usage} message] $message
} -result {{--a 1 --b 5 --go 1} 1 {unknown option or missing value '--c'
usage} 1 {unknown option or missing value '--a'
usage}}

# Each command file is loaded as bin/terbik loads it, in a fresh tclsh, and
# its entry and the procedures it calls across files must resolve.
test dispatch-load {every command loads through the dispatcher with its entry and helpers in place} -body {
    set script [string map [list @ROOT [list [file join $root tcl]]] {
        lappend auto_path @ROOT
        package require terbik
        set missing {}
        dict for {name spec} $terbik::commands {
            set entry [terbik::load $name]
            if {[info commands ::$entry] eq ""} {
                lappend missing $entry
            }
        }
        foreach helper {::terbik::schematic::main ::terbik::threshold::find ::terbik::model::well} {
            if {[info commands $helper] eq ""} {
                lappend missing $helper
            }
        }
        puts $missing
    }]
    string trim [exec tclsh << $script]
} -result {}

# A repository of its own with the Makefile, bin and tcl of this tree and a
# document under doc, committed. make block-run-name there writes the name
# that make block gives its run.
proc run_repository {name} {
    set dir [file join [temporaryDirectory] run_name_$name]
    file delete -force $dir
    file mkdir $dir
    foreach path {Makefile bin tcl} {
        file copy [file join $::root $path] $dir
    }
    terbik::write_file [file join $dir doc notes.rst] "Notes\n"
    exec git -C $dir init --quiet
    exec git -C $dir add .
    exec git -C $dir -c user.name=terbik -c user.email=terbik@localhost commit --quiet -m "run name test"
    return $dir
}

# the name with the commit shown as COMMIT, or the line that stops it
proc block_run_name {dir} {
    set path [file join $dir build block guard8 run_name.txt]
    file delete $path
    if {[catch {exec make -s -C $dir block-run-name REGION=guard8 2>@1} output]} {
        regexp -line {terbik run-name: .*} $output output
        return [list stopped $output]
    }
    set commit [exec git -C $dir rev-parse --short HEAD]
    return [string map [list $commit COMMIT] [string trim [terbik::read_file $path]]]
}

test run-name-clean {a clean tree names its run by the commit alone} -body {
    block_run_name [run_repository clean]
} -result {commit COMMIT}

test run-name-changes {one changed line in a committed file outside doc marks the run, staged or not; a document or an untracked file does not} -body {
    set dir [run_repository changes]
    set names {}
    terbik::write_file [file join $dir doc notes.rst] "Notes\nchanged\n"
    lappend names [block_run_name $dir]
    terbik::write_file [file join $dir tcl untracked.tcl] "# not committed\n"
    lappend names [block_run_name $dir]
    set makefile [file join $dir Makefile]
    terbik::write_file $makefile "[terbik::read_file $makefile]\n"
    lappend names [block_run_name $dir]
    exec git -C $dir add Makefile
    lappend names [block_run_name $dir]
} -result {{commit COMMIT} {commit COMMIT} {commit COMMIT with uncommitted changes} {commit COMMIT with uncommitted changes}}

test run-name-broken {no commit, a HEAD on a commit that is not there, or an argument stops it} -body {
    set empty [run_repository empty]
    file delete -force [file join $empty .git]
    exec git -C $empty init --quiet
    set garbled [run_repository garbled]
    terbik::write_file [file join $garbled .git HEAD] "[string repeat 0123456789 4]\n"
    set status [catch {exec tclsh [file join $root bin terbik] run-name extra 2>@1} output]
    list [block_run_name $empty] [block_run_name $garbled] $status [lindex [split $output \n] 0]
} -match glob -result {{stopped {terbik run-name: no git commit to name the run by: *}} {stopped {terbik run-name: git status failed on the tree: *bad object HEAD*}} 1 {terbik run-name: usage: terbik run-name}}

if {$::tcltest::numTests(Failed) == 0} {
    foreach dir [glob -nocomplain -directory [temporaryDirectory] ngspice_* run_name_*] {
        file delete -force $dir
    }
}

cleanupTests
