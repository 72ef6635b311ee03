namespace eval ::terbik::numerics {
    variable config signoff/bbics.toml
    # under the project's root, as the study's configuration names its deck
    variable studies build/numerics
    variable samples 50

    # allowed shift of a figure from its reference
    variable fraction 0.01
    variable small_volts 0.1
    variable volts_floor 1e-3
    variable nanoseconds_floor 0.05
}

proc ::terbik::numerics::usage {} {
    return [join {
        "usage: terbik numerics run NAME --bench BENCH --deck DECK|REV:PATH ?--edit SED?... ?--samples N? ?--corner C?"
        "       terbik numerics compare REF NAME"
    } \n]
}

proc ::terbik::numerics::main {arguments} {
    set arguments [lassign $arguments command]
    switch -- $command {
        run {
            if {![llength $arguments] || [string match --* [lindex $arguments 0]]} {
                terbik::fail "no study name given\n[usage]"
            }
            study {*}$arguments
        }
        compare {
            if {[llength $arguments] != 2} {
                terbik::fail "compare takes two study names\n[usage]"
            }
            lassign $arguments reference name
            compare $reference $name
        }
        "" {
            terbik::fail "no subcommand given\n[usage]"
        }
        default {
            terbik::fail "unknown subcommand '$command'\n[usage]"
        }
    }
}

proc ::terbik::numerics::study_dir {name} {
    variable studies
    return [file join $terbik::root $studies $name]
}

# the name becomes a folder and part of signoff's run name
proc ::terbik::numerics::check_name {name} {
    if {![regexp {^[A-Za-z0-9][A-Za-z0-9_-]*$} $name]} {
        terbik::fail "study name '$name' is not letters, digits, '_' and '-'"
    }
}

# options of run, with --edit taken as often as given
proc ::terbik::numerics::run_options {arguments} {
    variable samples
    set options [dict create --bench "" --deck "" --samples $samples --corner "" --edit {}]
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        if {![dict exists $options $option] || ![llength $arguments]} {
            terbik::fail "unknown option or missing value '$option'\n[usage]"
        }
        set arguments [lassign $arguments value]
        if {$option eq "--edit"} {
            dict lappend options --edit $value
        } else {
            dict set options $option $value
        }
    }

    foreach option {--bench --deck} {
        if {[dict get $options $option] eq ""} {
            terbik::fail "$option is required\n[usage]"
        }
    }
    set count [dict get $options --samples]
    if {![string is integer -strict $count] || $count < 0} {
        terbik::fail "--samples '$count' is not a whole number"
    }
    if {[dict get $options --corner] ne ""} {
        terbik::corner [dict get $options --corner]
    }
    return $options
}

# the keys of the [[bench]] entry named BENCH
proc ::terbik::numerics::bench_entry {text bench source} {
    set known {}
    foreach keys [terbik::toml_entries $text bench bench $source] {
        if {![dict exists $keys name] || ![regexp {^"([^"]*)"} [dict get $keys name] -> found]} continue
        lappend known $found
        if {$found ne $bench} continue
        if {![dict exists $keys deck]} {
            terbik::fail "bench $bench of $source has no deck to study"
        }
        return $keys
    }
    terbik::fail "unknown bench '$bench' ($source has [join $known {, }])"
}

# The [[spec]] entries of the source whose figure the bench prints, in
# their order. The locked limits hold the rows of the pulse, static and
# thr benches, the source the rest (hold, region and the block benches),
# which a study of those benches would otherwise run at tt alone.
proc ::terbik::numerics::spec_entries {text bench source} {
    set entries {}
    foreach keys [terbik::toml_entries $text spec row $source] {
        if {[dict exists $keys figure] && [string match "\"$bench.*" [dict get $keys figure]]} {
            lappend entries $keys
        }
    }
    return $entries
}

# The configuration up to its first bench, named after the study, and the
# one bench on the study's deck with the rows of the source that read it.
# The name must come before the first table, so it follows the include
# line.
proc ::terbik::numerics::config_text {text name entry deck source {rows ""}} {
    if {$rows eq ""} {
        set rows $text
    }
    set lines {}
    set named 0
    set tables 0
    foreach line [split $text \n] {
        if {[regexp {^\s*\[\[bench\]\]} $line]} break
        if {[regexp {^\s*\[} $line]} {
            set tables 1
        }
        lappend lines $line
        if {!$named && !$tables && [regexp {^\s*include\s*=} $line]} {
            lappend lines "name = \"numerics-$name\""
            set named 1
        }
    }
    if {!$named} {
        terbik::fail "$source has no include line before its first table"
    }

    lappend lines {[[bench]]}
    dict for {key value} $entry {
        if {$key eq "deck"} {
            set value "\"$deck\""
        }
        lappend lines "$key = $value"
    }
    foreach row [spec_entries $rows [string trim [dict get $entry name] \"] $source] {
        lappend lines {} {[[spec]]}
        dict for {key value} $row {
            lappend lines "$key = $value"
        }
    }
    return [join $lines \n]\n
}

# what a failed exec printed, without Tcl's own line
proc ::terbik::numerics::child_output {message} {
    regsub {\n?child process exited abnormally$} [string trim $message] "" message
    return [string trim $message]
}

# a file, or REV:PATH from git
proc ::terbik::numerics::read_deck {deck} {
    if {[string first : $deck] < 0} {
        return [terbik::read_file $deck]
    }
    if {[catch {exec git -C $terbik::root cat-file -t $deck 2>@1} kind]} {
        terbik::fail "git cannot show $deck: [child_output $kind]"
    }
    if {$kind ne "blob"} {
        terbik::fail "$deck is a $kind, not a deck"
    }
    if {[catch {exec -keepnewline git -C $terbik::root show $deck 2>@1} text]} {
        terbik::fail "git cannot show $deck: [child_output $text]"
    }
    return $text
}

# An edit that changes nothing fails, because its study would carry the
# name of settings it never ran.
proc ::terbik::numerics::edit_deck {text edits} {
    foreach expression $edits {
        if {[catch {exec -keepnewline sed -e $expression << $text} edited]} {
            terbik::fail "sed fails on the edit '$expression': [child_output $edited]"
        }
        if {$edited eq $text} {
            terbik::fail "the edit '$expression' changes nothing in the deck"
        }
        set text $edited
    }
    return $text
}

# "name = number" at line start, as meas, print and echo write it; an
# at= after the number is the time of a max or min. A name printed again
# in one run (hold measures hit_v once a hit) is numbered in print order
# from the second, hit_v#2 and on, so that each print is compared.
proc ::terbik::numerics::log_figures {text} {
    set figures {}
    set printed [dict create]
    foreach line [split $text \n] {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $line -> figure value]
                && [terbik::finite $value]} {
            dict incr printed $figure
            set count [dict get $printed $figure]
            if {$count > 1} {
                append figure #$count
            }
            lappend figures $figure $value
        }
    }
    return $figures
}

# the first line that voids a run, empty for none
proc ::terbik::numerics::void_line {text} {
    foreach line [split $text \n] {
        if {[string match "*Timestep too small*" $line] || [regexp {^\s*(Error|error:)} $line]
                || [string match "*simulation(s) aborted*" $line]} {
            return [string trim [string map {\t " "} $line]]
        }
    }
    return ""
}

proc ::terbik::numerics::run_corner {run} {
    regsub {_sample_[0-9]+$} $run "" corner
    return $corner
}

proc ::terbik::numerics::validate {config} {
    set here [pwd]
    cd $terbik::root
    set status [catch {exec signoff validate $config 2>@1} output]
    cd $here
    if {$status} {
        terbik::fail "signoff validate fails on $config:\n[child_output $output]"
    }
}

# signoff sim under /usr/bin/time, whose figure covers ngspice too; its
# exit status, since a run that voids makes it fail
proc ::terbik::numerics::simulate {config bench options log times} {
    set command [list signoff sim $config $bench --samples [dict get $options --samples]]
    if {[dict get $options --corner] ne ""} {
        lappend command --corner [dict get $options --corner]
    }
    set here [pwd]
    cd $terbik::root
    set status [catch {exec /usr/bin/time -f "%U %S" -o $times {*}$command >& $log} message details]
    cd $here
    if {!$status} {
        return 0
    }
    set code [dict get $details -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        terbik::fail "signoff sim did not run: $message"
    }
    return [lindex $code 2]
}

# user and system seconds; time puts a line on a non-zero exit above them
proc ::terbik::numerics::read_cpu {path} {
    set lines [split [string trim [terbik::read_file $path]] \n]
    set last [lindex $lines end]
    if {[llength $last] != 2 || ![terbik::finite [lindex $last 0]] || ![terbik::finite [lindex $last 1]]} {
        terbik::fail "$path: '$last' is not user and system seconds"
    }
    return [expr {[lindex $last 0] + [lindex $last 1]}]
}

# the run folders of signoff sim, a corner or a sample each
proc ::terbik::numerics::run_logs {folder output} {
    set runs [lsort -dictionary [glob -nocomplain -types d -directory $folder *]]
    if {![llength $runs]} {
        terbik::fail "signoff sim left no run folder in $folder (its output is in $output)"
    }
    set logs [dict create]
    foreach run $runs {
        set log [file join $run run.log]
        if {![file exists $log]} {
            terbik::fail "run [file tail $run] has no run.log in $folder"
        }
        dict set logs [file tail $run] $log
    }
    return $logs
}

# figures and voids of every run, as the lines of figures.tsv and voids.tsv
proc ::terbik::numerics::tables {logs} {
    set figures {}
    set voids {}
    dict for {run log} $logs {
        set text [terbik::read_file $log]
        set found [log_figures $text]
        foreach {figure value} $found {
            lappend figures [join [list $run $figure $value] \t]
        }
        set line [void_line $text]
        if {$line eq "" && ![llength $found]} {
            set line "run.log holds no figure"
        }
        if {$line ne ""} {
            lappend voids [join [list $run $line] \t]
        }
    }
    return [list $figures $voids]
}

proc ::terbik::numerics::summary_text {name options made status where runs voided cpu} {
    set deck [dict get $options --deck]
    set corner [dict get $options --corner]
    set corners [expr {$corner eq "" ? "the corners of signoff sim" : "corner $corner"}]
    set lines [list "numerics $name: bench [dict get $options --bench], deck $deck, [dict get $options --samples] samples, $corners"]
    lappend lines "made at $made" "runs in $where"
    foreach expression [dict get $options --edit] {
        lappend lines "edit $expression"
    }
    lappend lines "signoff sim exit status $status" ""

    set counts [dict create]
    foreach run $runs {
        dict incr counts [run_corner $run]
    }
    set voids [dict create]
    foreach run $voided {
        dict incr voids [run_corner $run]
    }
    lappend lines [format "%-10s %6s %7s" corner runs voided]
    foreach corner [lsort -dictionary [dict keys $counts]] {
        set count [expr {[dict exists $voids $corner] ? [dict get $voids $corner] : 0}]
        lappend lines [format "%-10s %6d %7d" $corner [dict get $counts $corner] $count]
    }
    lappend lines [format "%-10s %6d %7d" all [llength $runs] [llength $voided]] ""
    lappend lines [format "CPU time %.1f s in all, %.1f s a run" $cpu [expr {$cpu / [llength $runs]}]]
    return [join $lines \n]\n
}

proc ::terbik::numerics::study {name args} {
    variable config
    variable studies
    check_name $name
    set options [run_options $args]
    set bench [dict get $options --bench]
    set made [terbik::run_name]
    set text [terbik::read_file [file join $terbik::root $config]]
    # the block benches and their rows sit in the regions file
    set own {}
    foreach {path body} [terbik::config_files $config] {
        if {![string match *.limits.toml $path]} {
            append own $body \n
        }
    }
    set entry [bench_entry $own $bench $config]
    set deck [edit_deck [read_deck [dict get $options --deck]] [dict get $options --edit]]
    if {[auto_execok signoff] eq ""} {
        terbik::fail "signoff not found on PATH"
    }
    if {![file executable /usr/bin/time]} {
        terbik::fail "/usr/bin/time not found, which gives the CPU time"
    }

    # files of the study
    set folder $studies/$name
    set dir [study_dir $name]
    file delete -force $dir
    terbik::write_file [file join $dir $bench.spice] $deck
    set study_config $folder/signoff.toml
    source [file join $terbik::here config.tcl]
    terbik::write_file [file join $terbik::root $folder regions.toml] \
        [terbik::config::text [dict keys $terbik::regions] benches 0]
    set study_text [regsub -line {^(\s*regions\s*=\s*)"[^"]*"} $text "\\1\"$folder/regions.toml\""]
    terbik::write_file [file join $terbik::root $study_config] \
        [config_text $study_text $name $entry $folder/$bench.spice $config $own]
    validate $study_config

    # a stale run folder of the same study would add its runs
    set runs_dir [file join $terbik::root build signoff numerics-$name.sim.$bench]
    file delete -force $runs_dir
    puts "signoff sim of $bench into $folder/sim.log"
    set status [simulate $study_config $bench $options [file join $dir sim.log] [file join $dir time.txt]]
    set cpu [read_cpu [file join $dir time.txt]]
    set logs [run_logs [file join $runs_dir spec $bench] $folder/sim.log]

    lassign [tables $logs] figures voids
    terbik::write_file [file join $dir figures.tsv] [join [lmap line $figures {string cat $line \n}] ""]
    terbik::write_file [file join $dir voids.tsv] [join [lmap line $voids {string cat $line \n}] ""]
    set voided [lmap line $voids {lindex [split $line \t] 0}]
    set where build/signoff/numerics-$name.sim.$bench/spec/$bench
    set summary [summary_text $name $options $made $status $where [dict keys $logs] $voided $cpu]
    terbik::write_file [file join $dir summary.txt] $summary
    puts -nonewline $summary
}

# Lines of exactly COUNT non-empty tab-separated fields, each with its line
# number. An empty file has no lines.
proc ::terbik::numerics::read_table {path count} {
    set text [terbik::read_file $path]
    if {[string index $text end] eq "\n"} {
        set text [string range $text 0 end-1]
    }
    set rows {}
    if {$text eq ""} {
        return $rows
    }
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [split $line \t]
        if {[llength $fields] != $count || "" in $fields} {
            terbik::fail "$path line $number: '$line' is not $count tab-separated fields"
        }
        lappend rows $number $fields
    }
    return $rows
}

# run, figure and value
proc ::terbik::numerics::read_figures {path} {
    set figures [dict create]
    foreach {number fields} [read_table $path 3] {
        lassign $fields run figure value
        if {![terbik::finite $value]} {
            terbik::fail "$path line $number: '$value' is not a number"
        }
        if {[dict exists $figures $run $figure]} {
            terbik::fail "$path line $number: $figure of $run is given twice"
        }
        dict set figures $run $figure $value
    }
    return $figures
}

# run and the line that voided it
proc ::terbik::numerics::read_voids {path} {
    set voids [dict create]
    foreach {number fields} [read_table $path 2] {
        lassign $fields run line
        if {[dict exists $voids $run]} {
            terbik::fail "$path line $number: run $run is given twice"
        }
        dict set voids $run $line
    }
    return $voids
}

proc ::terbik::numerics::allowance {figure reference} {
    variable fraction
    variable small_volts
    variable volts_floor
    variable nanoseconds_floor
    set scaled [expr {$fraction * abs($reference)}]
    regsub {#[0-9]+$} $figure "" figure
    if {[string match *_ns $figure]} {
        return [expr {max($scaled, $nanoseconds_floor)}]
    }
    if {abs($reference) < $small_volts} {
        return $volts_floor
    }
    return $scaled
}

# shift, its ratio to the allowance, and ok or OUT
proc ::terbik::numerics::judge {figure reference value} {
    set shift [expr {$value - $reference}]
    set allowed [allowance $figure $reference]
    set verdict [expr {abs($shift) <= $allowed ? "ok" : "OUT"}]
    return [list $shift [expr {abs($shift) / $allowed}] $verdict]
}

# The run of the largest ratio among {run reference value} triples. The
# runs are taken in name order, so a tie goes to the same run whatever
# the order of the lines.
proc ::terbik::numerics::worst {figure triples} {
    set found {}
    foreach triple [lsort -dictionary -index 0 $triples] {
        lassign $triple run reference value
        lassign [judge $figure $reference $value] shift ratio verdict
        if {$found eq "" || $ratio > [dict get $found ratio]} {
            set found [dict create run $run reference $reference value $value shift $shift ratio $ratio verdict $verdict]
        }
    }
    return $found
}

# The lines of the comparison of two study folders and the number of
# figures OUT or missing. A run voided in either is left out.
proc ::terbik::numerics::compare_dirs {reference_dir name_dir} {
    set reference [read_figures [file join $reference_dir figures.tsv]]
    set reference_voids [read_voids [file join $reference_dir voids.tsv]]
    set figures [read_figures [file join $name_dir figures.tsv]]
    set voids [read_voids [file join $name_dir voids.tsv]]
    set reference_name [file tail $reference_dir]
    set name [file tail $name_dir]

    set triples [dict create]
    set missing [dict create]
    set compared 0
    foreach run [lsort -dictionary [dict keys $reference]] {
        if {[dict exists $reference_voids $run] || [dict exists $voids $run]} continue
        incr compared
        dict for {figure value} [dict get $reference $run] {
            if {[dict exists $figures $run $figure]} {
                dict lappend triples $figure [list $run $value [dict get $figures $run $figure]]
            } else {
                dict lappend missing $figure $run
            }
        }
    }
    if {!$compared} {
        terbik::fail "no run of $reference_name with figures is left once the voided runs of both are skipped"
    }

    set lines [list [format "%-16s %-16s %14s %14s %11s %10s  %s" figure run $reference_name $name shift allowed verdict]]
    set out 0
    set names [lsort -dictionary [lsort -unique [concat [dict keys $triples] [dict keys $missing]]]]
    foreach figure $names {
        if {[dict exists $missing $figure]} {
            set runs [dict get $missing $figure]
            set reference_value [dict get $reference [lindex $runs 0] $figure]
            lappend lines [format "%-16s %-16s %14s %14s %11s %10s  %s" $figure [lindex $runs 0] \
                $reference_value - - - "missing in [llength $runs] of $compared runs"]
            incr out
            continue
        }
        set found [worst $figure [dict get $triples $figure]]
        lappend lines [format "%-16s %-16s %14s %14s %11.3g %10.3g  %s" $figure [dict get $found run] \
            [dict get $found reference] [dict get $found value] [dict get $found shift] \
            [allowance $figure [dict get $found reference]] [dict get $found verdict]]
        if {[dict get $found verdict] ne "ok"} {
            incr out
        }
    }
    lappend lines "" "$compared runs compared, skipped as voided: [dict size $reference_voids] of $reference_name, [dict size $voids] of $name"
    return [list [join $lines \n] $out [llength $names]]
}

proc ::terbik::numerics::compare {reference name} {
    check_name $reference
    check_name $name
    lassign [compare_dirs [study_dir $reference] [study_dir $name]] report out count
    puts $report
    if {$out} {
        terbik::fail "$out of $count figures OUT or missing"
    }
}
