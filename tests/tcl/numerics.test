package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require terbik
# this file's own scratch folder, as the files run side by side
configure -tmpdir [file join $root build tests [file rootname [file tail [info script]]]]
source [file join $root tcl terbik numerics.tcl]
set terbik::numerics::studies build/tests/numerics/studies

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

# a study folder with figures.tsv and voids.tsv of the lines given
proc study {name figures {voids {}}} {
    set dir [scratch $name]
    terbik::write_file [file join $dir figures.tsv] [join [lmap line $figures {string cat [join $line \t] \n}] ""]
    terbik::write_file [file join $dir voids.tsv] [join [lmap line $voids {string cat [join $line \t] \n}] ""]
    return $dir
}

proc verdicts {figure reference values} {
    lmap value $values {lindex [terbik::numerics::judge $figure $reference $value] 2}
}

test numerics-1.1 {1 % of a figure from 0.1 up, just inside and just past} -body {
    list [verdicts out_pw200_v 1.2 {1.2119 1.2121 1.1881 1.1879}]
} -result {{ok OUT ok OUT}}

test numerics-1.2 {1 mV for a figure under 0.1} -body {
    list [verdicts peak_pw20_v 0.01 {0.01099 0.01101 0.00901 0.00899}]
} -result {{ok OUT ok OUT}}

test numerics-1.3 {0.05 ns, or 1 % where that is more, for a _ns figure} -body {
    list [verdicts t_pw1m_ns 1.0 {1.049 1.051 0.951 0.949}] [verdicts t_pw1m_ns 10.0 {10.099 10.101 9.901 9.899}]
} -result {{ok OUT ok OUT} {ok OUT ok OUT}}

test numerics-1.4 {the ratio of the shift to its allowance} -body {
    lmap value [lrange [terbik::numerics::judge out_v 1.2 1.206] 0 1] {format %.4f $value}
} -result {0.0060 0.5000}

test numerics-2.1 {the worst of two runs, in either order of the lines} -body {
    set triples {{tt 1.2 1.205} {tt_sample_1 1.2 1.19}}
    lmap order [list $triples [lreverse $triples]] {
        set found [terbik::numerics::worst out_pw200_v $order]
        list [dict get $found run] [dict get $found value] [dict get $found verdict]
    }
} -result {{tt_sample_1 1.19 ok} {tt_sample_1 1.19 ok}}

test numerics-2.2 {the worst is by ratio, not by shift} -body {
    set found [terbik::numerics::worst peak_v {{tt 0.01 0.0105} {ss_cold 1.0 1.004}}]
    list [dict get $found run] [dict get $found verdict]
} -result {tt ok}

set log [join {
    "Circuit: * run at tt, 1.2 v, 27 c"
    "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"
    "No. of Data Rows : 2676"
    "out_pw200_v         =  1.199999e+00"
    "peak_pw20_v         =  2.05e-03 at=  2.6e-08"
    "  n.xdut.mn2 = 1.5e-06"
    "since_onset_ns = 1.577313e+00"
    "out_hit_v = 1.08"
    "Error: measure  out_pw60_v  find(AT) : out of interval"
    "peak_reset_v = nan"
} \n]\n

test numerics-3.1 {figures of a log: meas, at=, print and echo lines, and no device line or failed measure} -body {
    terbik::numerics::log_figures $log
} -result {out_pw200_v 1.199999e+00 peak_pw20_v 2.05e-03 since_onset_ns 1.577313e+00 out_hit_v 1.08}

test numerics-3.2 {a name printed again in one run is numbered in print order, and keeps its rule} -body {
    list [terbik::numerics::log_figures "hit_v = 1.19\nhit_v = 1.18\nt_ns = 1.0\nhit_v = 1.17\nt_ns = 1.2\n"] \
        [expr {[terbik::numerics::allowance t_ns#2 1.0] == 0.05}] [expr {[terbik::numerics::allowance hit_v#3 0.01] == 0.001}]
} -result {{hit_v 1.19 hit_v#2 1.18 t_ns 1.0 hit_v#3 1.17 t_ns#2 1.2} 1 1}

test numerics-3.3 {a failed measure voids the run} -body {
    terbik::numerics::void_line $log
} -result {Error: measure  out_pw60_v  find(AT) : out of interval}

test numerics-3.4 {a step too small, an error line and an aborted simulation void a run; warnings do not} -body {
    list [terbik::numerics::void_line "a = 1\ndoAnalyses: TRAN:  Timestep too small; time = 1.2e-07\n"] \
        [terbik::numerics::void_line "error: no such vector v(x)\n"] \
        [terbik::numerics::void_line "a = 1\nngspice: simulation(s) aborted\n"] \
        [terbik::numerics::void_line "Warning: singular matrix\na = 1\n"]
} -result {{doAnalyses: TRAN:  Timestep too small; time = 1.2e-07} {error: no such vector v(x)} {ngspice: simulation(s) aborted} {}}

test numerics-3.5 {the tables of three runs, one voided and one without a figure} -body {
    set dir [scratch logs]
    foreach {run text} [list tt "a_v = 1.2\nb_ns = 3\n" tt_sample_1 $log tt_sample_2 "Note: nothing\n"] {
        terbik::write_file [file join $dir $run run.log] $text
    }
    terbik::numerics::tables [terbik::numerics::run_logs $dir sim.log]
} -result [list [list "tt\ta_v\t1.2" "tt\tb_ns\t3" "tt_sample_1\tout_pw200_v\t1.199999e+00" "tt_sample_1\tpeak_pw20_v\t2.05e-03" \
    "tt_sample_1\tsince_onset_ns\t1.577313e+00" "tt_sample_1\tout_hit_v\t1.08"] \
    [list "tt_sample_1\tError: measure  out_pw60_v  find(AT) : out of interval" "tt_sample_2\trun.log holds no figure"]]

test numerics-3.6 {no run folder, or a run without run.log, fails} -body {
    set empty [scratch runs_none]
    set bare [scratch runs_bare]
    file mkdir [file join $bare tt]
    list [fails {terbik::numerics::run_logs $empty sim.log} "signoff sim left no run folder in *runs_none*"] \
        [fails {terbik::numerics::run_logs $bare sim.log} "run tt has no run.log in *runs_bare"]
} -result {ok ok}

test numerics-3.7 {runs and voids a corner, and CPU time a run} -body {
    terbik::numerics::summary_text smoke {--bench pulse --deck benches/pulse.spice --samples 2 --corner "" --edit {s/a/b/}} \
        "commit 0000000" 1 build/signoff/numerics-smoke.sim.pulse/spec/pulse {ss_cold ss_cold_sample_1 tt tt_sample_1 tt_sample_2} {tt_sample_2} 50
} -result {numerics smoke: bench pulse, deck benches/pulse.spice, 2 samples, the corners of signoff sim
made at commit 0000000
runs in build/signoff/numerics-smoke.sim.pulse/spec/pulse
edit s/a/b/
signoff sim exit status 1

corner       runs  voided
ss_cold         2       0
tt              3       1
all             5       1

CPU time 50.0 s in all, 10.0 s a run
}

test numerics-3.8 {CPU seconds from time's file, also under its line of a non-zero exit} -body {
    set dir [scratch time]
    terbik::write_file [file join $dir good.txt] "12.5 0.5\n"
    terbik::write_file [file join $dir exited.txt] "Command exited with non-zero status 1\n3.0 1.0\n"
    terbik::write_file [file join $dir bad.txt] "Command terminated by signal 9\n"
    list [terbik::numerics::read_cpu [file join $dir good.txt]] [terbik::numerics::read_cpu [file join $dir exited.txt]] \
        [fails {terbik::numerics::read_cpu [file join $dir bad.txt]} "*bad.txt: 'Command terminated by signal 9' is not user and system seconds"]
} -result {13.0 4.0 ok}

test numerics-4.1 {a missing figures file fails, naming it} -body {
    set dir [scratch missing]
    fails {terbik::numerics::read_figures [file join $dir figures.tsv]} "*missing/figures.tsv not found"
} -result ok

test numerics-4.2 {a line of two fields fails, naming the file and line} -body {
    set dir [study garbled {{tt a_v 1.2}}]
    terbik::write_file [file join $dir figures.tsv] "tt\ta_v\t1.2\ntt\tb_v\n"
    fails {terbik::numerics::read_figures [file join $dir figures.tsv]} "*garbled/figures.tsv line 2: 'tt\tb_v' is not 3 tab-separated fields"
} -result ok

test numerics-4.3 {a value that is no number fails, naming the file and line} -body {
    set dir [study word {{tt a_v 1.2} {tt b_v high}}]
    list [fails {terbik::numerics::read_figures [file join $dir figures.tsv]} "*word/figures.tsv line 2: 'high' is not a number"] \
        [fails {terbik::numerics::read_figures [file join [study nan {{tt a_v nan}}] figures.tsv]} "*nan/figures.tsv line 1: 'nan' is not a number"]
} -result {ok ok}

test numerics-4.4 {a voids line of three fields, and a figure given twice, fail} -body {
    set dir [study twice {{tt a_v 1.2} {tt a_v 1.3}} {{tt error one more}}]
    list [fails {terbik::numerics::read_figures [file join $dir figures.tsv]} "*twice/figures.tsv line 2: a_v of tt is given twice"] \
        [fails {terbik::numerics::read_voids [file join $dir voids.tsv]} "*twice/voids.tsv line 1: * is not 2 tab-separated fields"]
} -result {ok ok}

test numerics-4.5 {compare fails on a missing voids file of either study} -body {
    set reference [study reference_novoids {{tt a_v 1.2}}]
    file delete [file join $reference voids.tsv]
    fails {terbik::numerics::compare_dirs $reference [study name_novoids {{tt a_v 1.2}}]} "*reference_novoids/voids.tsv not found"
} -result ok

test numerics-5.1 {a figure missing in NAME counts as OUT} -body {
    set reference [study reference_missing {{tt a_v 1.2} {tt b_ns 2.0} {tt_sample_1 a_v 1.2} {tt_sample_1 b_ns 2.0}}]
    set name [study name_missing {{tt a_v 1.2} {tt b_ns 2.0} {tt_sample_1 a_v 1.2}}]
    lassign [terbik::numerics::compare_dirs $reference $name] report out count
    list $out $count [regexp -line {^b_ns +tt_sample_1 +2.0 +- +- +- +missing in 1 of 2 runs$} $report]
} -result {1 2 1}

test numerics-5.2 {a run voided in either is skipped, and the rest are within bounds} -body {
    set reference [study reference_voided {{tt a_v 1.2} {tt_sample_1 a_v 1.2} {tt_sample_2 a_v 1.2}} {{tt_sample_2 {Error: x}}}]
    set name [study name_voided {{tt a_v 1.205} {tt_sample_1 a_v 0.5}} {{tt_sample_1 {doAnalyses: TRAN:  Timestep too small}}}]
    lassign [terbik::numerics::compare_dirs $reference $name] report out count
    list $out $count [regexp -line {^a_v +tt +1.2 +1.205 +0.005 +0.012 +ok$} $report] \
        [regexp -line {^1 runs compared, skipped as voided: 1 of reference_voided, 1 of name_voided$} $report]
} -result {0 1 1 1}

test numerics-5.3 {a figure OUT fails the compare command} -body {
    study reference_out {{tt a_v 1.2} {tt b_v 0.05}}
    study name_out {{tt a_v 1.2} {tt b_v 0.052}}
    set terbik::numerics::studies build/tests/numerics
    set result [fails {terbik::numerics::main {compare reference_out name_out}} "1 of 2 figures OUT or missing"]
    set terbik::numerics::studies build/tests/numerics/studies
    set result
} -output {*b_v *OUT*} -match glob -result ok

test numerics-5.4 {every run voided leaves nothing to compare, which fails} -body {
    set reference [study reference_all {{tt a_v 1.2}} {{tt {Error: x}}}]
    fails {terbik::numerics::compare_dirs $reference [study name_all {{tt a_v 1.2}}]} "no run of reference_all with figures is left*"
} -result ok

test numerics-6.1 {the study configuration: includes, its name, its regions file, the one bench on the new deck and its two own rows} -body {
    set text [terbik::read_file [file join $root signoff bbics.toml]]
    set entry [terbik::numerics::bench_entry $text pulse signoff/bbics.toml]
    set study [regsub -line {^(\s*regions\s*=\s*)"[^"]*"} $text {\1"build/numerics/smoke/regions.toml"}]
    set config [terbik::numerics::config_text $study smoke $entry build/numerics/smoke/pulse.spice signoff/bbics.toml]
    set lines [split [string trim $config] \n]
    list [lrange $lines 0 1] [regexp {\n\[vars\]\nregions = "build/numerics/smoke/regions.toml"\n} $config] \
        [regexp -all {\[\[(bench|spec|fault)\]\]} $config] \
        [regexp {\[\[bench\]\]\nname = "pulse"\ndeck = "build/numerics/smoke/pulse.spice"\nmay_fail = \["t_pw1m_ns", "t_nw1m_ns", "t_j1m_ns"\]\ncell = "bbics"\n} $config] \
        [regexp -all {name = "delay_junction(_mc)?"} $config]
} -result {{{include = ["signoff/bbics.limits.toml", "$regions"]} {name = "numerics-smoke"}} 1 3 1 2}

test numerics-6.5 {a block bench is found in the regions file, with its own rows and no locked ones, guard8's with its junction and active rows alone} -body {
    set own {}
    foreach {path body} [terbik::config_files signoff/bbics.toml] {
        if {![string match *.limits.toml $path]} {
            append own $body \n
        }
    }
    set entry [terbik::numerics::bench_entry $own pulse_guard32 signoff/bbics.toml]
    list [dict get $entry cell] [lmap row [terbik::numerics::spec_entries $own pulse_guard32 signoff/bbics.toml] {dict get $row name}] \
        [llength [terbik::numerics::spec_entries $own pulse_block signoff/bbics.toml]]
} -result {{"bbics_guard32"} {{"detect_pw_guard32"} {"detect_nw_guard32"} {"quiet_pw_guard32"} {"quiet_nw_guard32"} {"quiet_reset_guard32"} {"delay_pw_guard32"} {"delay_nw_guard32"} {"delay_junction_guard32"} {"quiet_active_guard32"}} 2}

test numerics-6.2 {an unknown bench, a bench without a deck, and a bench key over two lines fail} -body {
    set text [terbik::read_file [file join $root signoff bbics.toml]]
    list [fails {terbik::numerics::bench_entry $text pulse_fast signoff/bbics.toml} "unknown bench 'pulse_fast' (signoff/bbics.toml has pulse, *)"] \
        [fails {terbik::numerics::bench_entry $text thr signoff/bbics.toml} "bench thr of signoff/bbics.toml has no deck to study"] \
        [fails {terbik::numerics::bench_entry "\[\[bench\]\]\nname = \"a\"\nmay_fail = \[\n  \"x\"\]\n" a own.toml} "own.toml line 4: *"]
} -result {ok ok ok}

test numerics-6.3 {edits apply in order; a failing expression and one that changes nothing fail, naming it} -body {
    set deck "tran 0.1n 265n\nmeas tran a find v(out) at=260n\n"
    list [terbik::numerics::edit_deck $deck {{s/^tran 0.1n/tran 1n/} {s/tran 1n/tran 2n/}}] \
        [fails {terbik::numerics::edit_deck $deck {{s/^tran 0.1n/}}} "sed fails on the edit 's/^tran 0.1n/': sed: *"] \
        [fails {terbik::numerics::edit_deck $deck {{s/^tran 0.5n/tran 1n/}}} "the edit 's/^tran 0.5n/tran 1n/' changes nothing in the deck"]
} -result {{tran 2n 265n
meas tran a find v(out) at=260n
} ok ok}

test numerics-6.4 {a committed deck is read as git shows it} -body {
    string equal [terbik::numerics::read_deck HEAD:benches/pulse.spice] [exec -keepnewline git -C $root show HEAD:benches/pulse.spice]
} -result 1

test numerics-7.1 {run with an unknown bench fails naming it, and writes nothing} -body {
    list [fails {terbik::numerics::main {run unknown --bench pulse_fast --deck benches/pulse.spice}} "unknown bench 'pulse_fast'*"] \
        [file exists [terbik::numerics::study_dir unknown]]
} -result {ok 0}

test numerics-7.2 {run with a REV:PATH that git cannot show fails, and writes nothing} -body {
    list [fails {terbik::numerics::main {run unshown --bench pulse --deck no_such_rev:benches/pulse.spice}} "git cannot show no_such_rev:benches/pulse.spice: *"] \
        [fails {terbik::numerics::main {run unshown --bench pulse --deck HEAD:benches/no_such.spice}} "git cannot show HEAD:benches/no_such.spice: *"] \
        [fails {terbik::numerics::main {run unshown --bench pulse --deck HEAD:benches}} "HEAD:benches is a tree, not a deck"] \
        [file exists [terbik::numerics::study_dir unshown]]
} -result {ok ok ok 0}

test numerics-7.3 {a name that is no plain word, a bad sample count or corner, and a missing deck option fail} -body {
    list [fails {terbik::numerics::main {run ../up --bench pulse --deck benches/pulse.spice}} "study name '../up' is not*"] \
        [fails {terbik::numerics::main {run a --bench pulse --deck benches/pulse.spice --samples many}} "--samples 'many' is not a whole number"] \
        [fails {terbik::numerics::main {run a --bench pulse --deck benches/pulse.spice --corner tt_warm}} "unknown corner 'tt_warm'*"] \
        [fails {terbik::numerics::main {run a --bench pulse}} "--deck is required*"] \
        [fails {terbik::numerics::main {run a --bench pulse --deck benches/pulse.spice --edit}} "unknown option or missing value '--edit'*"]
} -result {ok ok ok ok ok}

if {$::tcltest::numTests(Failed) == 0} {
    foreach dir [glob -nocomplain -directory [temporaryDirectory] *] {
        file delete -force $dir
    }
}

test numerics-3.9 {the rows of the bench under study come along, whichever bench's rows come first} -body {
    set hold {[[spec]]
name = "hold_set"
figure = "hold.out_hit_v"
min = 0.9}
    set pulse {[[spec]]
name = "detect_pw"
figure = "pulse.out_pw200_v"
min = 0.9}
    set bench "\[\[bench\]\]\nname = \"hold\"\ndeck = \"benches/hold.spice\""
    set rows {}
    foreach text [list "$bench\n$hold\n$pulse" "$bench\n$pulse\n$hold"] {
        lappend rows [lmap row [terbik::numerics::spec_entries $text hold source] {dict get $row name}]
    }
    set rows
} -result {{{"hold_set"}} {{"hold_set"}}}

test numerics-3.10 {a row line that is not one key fails with its line} -body {
    fails {terbik::numerics::spec_entries "\[\[spec\]\]\nname = \"a\"\nfigure" hold source} "source line 3: 'figure' is not one key of a row"
} -result ok

cleanupTests
