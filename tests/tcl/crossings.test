package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require terbik
configure -tmpdir [file join $root build tests [file rootname [file tail [info script]]]]
source [file join $root tcl terbik crossings.tcl]

proc failure {script} {
    set status [catch {uplevel 1 $script} message options]
    if {!$status} {
        return "no error"
    }
    return [list [dict get $options -errorcode] $message]
}

proc scratch_file {name text} {
    set path [file join [temporaryDirectory] crossings_$name]
    file mkdir [file dirname $path]
    terbik::write_file $path $text
    return $path
}

set design [file join $root design bbics.tcl]
set tsv [file join $root doc crossings.tsv]
set header "bench\tcorner\tfigure\tvalue\truns"

# corners and crossings

test crossings-1.1 {a crossing is found beside the corners, an unknown name fails} -body {
    list [dict get [terbik::corner ss_cold_hv] vdd] [terbik::is_crossing ss_cold_hv] \
        [terbik::is_crossing ss_cold] [failure {terbik::corner nosuch}]
} -match glob -result {1.32 1 0 {TERBIK {unknown corner 'nosuch'*ss_cold_hv*}}}

test crossings-1.2 {every crossing lies in the specification's ranges and differs from each corner} -body {
    set bad {}
    dict for {name parameters} $terbik::crossings {
        set vdd [dict get $parameters vdd]
        set temp [dict get $parameters temp]
        if {$vdd < 1.08 || $vdd > 1.32 || $temp < -40 || $temp > 125} {
            lappend bad "$name out of range"
        }
        dict for {corner locked} $terbik::corners {
            set same 1
            foreach key {process vdd temp res} {
                if {[dict get $locked $key] != [dict get $parameters $key]} {
                    set same 0
                }
            }
            if {$same} {
                lappend bad "$name equals $corner"
            }
        }
    }
    list [dict size $terbik::crossings] $bad
} -result {10 {}}

# configurations

test crossings-2.1 {the sensor's configuration adds the ten crossings only} -body {
    set text [terbik::crossings::config_text bbics]
    list [regexp {include = "signoff/bbics.toml"} $text] [regexp -all {\[\[corner\]\]} $text] \
        [regexp {name = "ss_cold"} $text] [regexp {name = "ff_hot_wcs"} $text]
} -result {1 10 0 1}

# the read path names tt, ss_cold and ff_hot in its limits and ss_hot in
# its own configuration, so 13 of the 17 are added
test crossings-2.2 {the read path's configuration adds the sensor's other corners and the crossings} -body {
    set text [terbik::crossings::config_text readpath]
    list [regexp -all {\[\[corner\]\]} $text] [regexp {name = "tt_hot"} $text] [regexp {name = "ff_hot"} $text] \
        [regexp {name = "ss_hot"} $text]
} -result {13 1 0 0}

test crossings-2.3 {the flip-flop's configuration holds every corner and its function row} -body {
    set text [terbik::crossings::config_text dff]
    list [regexp -all {\[\[corner\]\]} $text] [regexp {figure = "dff.fails"} $text] \
        [regexp {command = "bin/terbik dff-check --bench"} $text]
} -result {17 1 1}

test crossings-2.4 {an unknown configuration fails} -body {
    failure {terbik::crossings::config_text nokit}
} -result {TERBIK {unknown configuration 'nokit'}}

# values of signoff sim

test crossings-3.1 {values with samples are read with their corner and sample} -body {
    set path [scratch_file values.csv "row,where,value,unit,netlist\nread_ap,tt_lv,1.0,,layout\nread_ap_mc,tt_lv sample 3,0.0,,layout\n"]
    lmap entry [terbik::crossings::read_values $path] {list [dict get $entry corner] [dict get $entry sample] [dict get $entry value]}
} -result {{tt_lv {} 1.0} {tt_lv 3 0.0}}

test crossings-3.2 {a missing file, a wrong header and a garbled line fail} -body {
    list [failure {terbik::crossings::read_values [file join [temporaryDirectory] none.csv]}] \
        [failure {terbik::crossings::read_values [scratch_file header.csv "row,value\nread_ap,1\n"]}] \
        [failure {terbik::crossings::read_values [scratch_file garbled.csv "row,where,value,unit,netlist\nread_ap,tt,one,,layout\n"]}]
} -match glob -result {{TERBIK {*none.csv not found*}} {TERBIK {*not the header*}} {TERBIK {*line 2*not a row*}}}

test crossings-3.3 {a run that voids is named by its first failing line} -body {
    list [terbik::crossings::void_line "x = 1\ndoAnalyses: TRAN:  Timestep too small; time = 1e-9\n"] \
        [terbik::crossings::void_line "x = 1\n"]
} -result {{doAnalyses: TRAN:  Timestep too small; time = 1e-9} {}}

# limits and the worst value

set above {name detect min 0.9 unit V}
set below {name delay max 5 unit ns}
set both {name quiet min -0.3 max 0.3 unit V}

test crossings-4.1 {a value just past each limit misses it, one on it meets it} -body {
    list [terbik::crossings::met $above 0.8999] [terbik::crossings::met $above 0.9] \
        [terbik::crossings::met $below 5.0001] [terbik::crossings::met $below 5] \
        [terbik::crossings::met $both -0.3001] [terbik::crossings::met $both 0.3001]
} -result {0 1 0 1 0 0}

test crossings-4.2 {the worst is the least margin, in both orders} -body {
    list [terbik::crossings::worst $above {1.0 0.95}] [terbik::crossings::worst $above {0.95 1.0}] \
        [terbik::crossings::worst $below {4 2}] [terbik::crossings::worst $below {2 4}] \
        [terbik::crossings::worst $both {0.1 -0.2}] [terbik::crossings::worst $both {-0.2 0.1}] \
        [terbik::crossings::worst {name thr} {60 40}] [terbik::crossings::worst {name thr} {40 60}]
} -result {0.95 0.95 4 4 -0.2 -0.2 40 40}

test crossings-4.3 {a printed figure's worst follows its sense, in both orders} -body {
    set figures [list [dict create figure dv corner tt value 900] [dict create figure dv corner tt value 1100] \
        [dict create figure dv corner ss_cold value 1000]]
    set reversed [lreverse $figures]
    list [terbik::crossings::extra_worst $figures dv least tt] [terbik::crossings::extra_worst $reversed dv least tt] \
        [terbik::crossings::extra_worst $figures dv greatest tt] [terbik::crossings::extra_worst $reversed dv greatest tt] \
        [terbik::crossings::extra_worst $figures dv least ff_hot]
} -result {900 900 1100 1100 {}}

test crossings-4.4 {the summary gives the least and greatest with their corners, in both orders} -body {
    set row [dict create name delay_pw min 0 max 5 unit ns corners [terbik::crossings::all_corners]]
    set values [list [dict create row delay_pw corner tt sample "" value 1.5] \
        [dict create row delay_pw corner ss_hot sample "" value 2.0] \
        [dict create row delay_pw corner tt_lv sample "" value 1.7] \
        [dict create row delay_pw corner ss_hot_hv sample "" value 1.6]]
    set result [dict create rows [list $row] values $values]
    set reversed [dict create rows [list $row] values [lreverse $values]]
    list [terbik::crossings::summary_rows pulse $result] [terbik::crossings::summary_rows pulse $reversed]
} -result [lrepeat 2 {{delay_pw {at least 0, at most 5 ns} {1.5 at tt} {2 at ss_hot} {1.6 at ss_hot_hv} {1.7 at tt_lv} met}}]

test crossings-4.5 {a value past its limit at a crossing is listed as a miss} -body {
    set row [dict create name detect_pw min 0.9 unit V corners {tt tt_lv}]
    set values [list [dict create row detect_pw corner tt sample "" value 1.2] \
        [dict create row detect_pw corner tt_lv sample "" value 0.85]]
    terbik::crossings::misses [dict create pulse [dict create rows [list $row] values $values]]
} -result {{row detect_pw at tt_lv: 0.85 V (at least 0.9)}}

# crossings.tsv

test crossings-5.1 {a missing, headless or garbled table fails} -body {
    list [failure {terbik::crossings::read_tsv [file join [temporaryDirectory] none.tsv]}] \
        [failure {terbik::crossings::read_tsv [scratch_file headless.tsv "# only a comment\n"]}] \
        [failure {terbik::crossings::read_tsv [scratch_file garbled.tsv "$header\nthr\ttt\tthreshold_pw\tsixty\t1\n"]}]
} -match glob -result {{TERBIK {*none.tsv not found*}} {TERBIK {*has no header}} {TERBIK {*line 2*not a bench*}}}

# the hand threshold at a crossing against its bisection

test crossings-6.1 {the hand thresholds at ss_cold_hv lie within the tolerance of the bisection} -body {
    set checked [terbik::crossings::hand_check $tsv $design ss_cold_hv]
    lmap entry $checked {expr {abs([lindex $entry 3]) <= $terbik::crossings::hand_tolerance_pct}}
} -result {1 1}

test crossings-6.2 {the supply taken in the wrong sense fails the check} -body {
    set parameters [dict get [terbik::model::read_process [file join $root design process.tcl]] ss_cold]
    failure {terbik::crossings::hand_check $tsv $design ss_cold_hv $parameters}
} -match glob -result {TERBIK {hand pw threshold at ss_cold_hv is * from the bisected *}}

# a table whose bisected thresholds are the hand ones times FACTOR
proc scaled_table {name factor} {
    global design header
    set lines [list $header]
    foreach well {pw nw} {
        set hand [terbik::crossings::hand_threshold $design ss_cold_hv $well]
        lappend lines [join [list thr ss_cold_hv threshold_$well [expr {$hand * $factor}] 1] \t]
    }
    return [scratch_file $name [join $lines \n]\n]
}

test crossings-6.3 {a bisection twice or half the hand figure fails} -body {
    list [failure {terbik::crossings::hand_check [scaled_table double.tsv 2.0] $design ss_cold_hv}] \
        [failure {terbik::crossings::hand_check [scaled_table half.tsv 0.5] $design ss_cold_hv}]
} -match glob -result {{TERBIK {*-50.0% from*}} {TERBIK {*+100.0% from*}}}

test crossings-6.4 {a distance just past the tolerance fails, one just inside passes} -body {
    # hand = bisected (1 + error), so the bisection is hand / (1 + error)
    set past [expr {1.0 / 1.151}]
    set inside [expr {1.0 / 1.149}]
    list [failure {terbik::crossings::hand_check [scaled_table past.tsv $past] $design ss_cold_hv}] \
        [llength [terbik::crossings::hand_check [scaled_table inside.tsv $inside] $design ss_cold_hv]]
} -match glob -result {{TERBIK {*+15.1% from*}} 2}

test crossings-6.5 {a crossing missing from the table fails} -body {
    failure {terbik::crossings::hand_check [scaled_table one.tsv 1.0] $design tt_lv}
} -match glob -result {TERBIK {*has no threshold_pw at tt_lv}}

cleanupTests
