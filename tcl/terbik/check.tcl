namespace eval terbik::check {}

proc terbik::check::main {arguments} {
    set only {}
    set configurations {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments argument]
        switch -glob -- $argument {
            --only {
                if {![llength $arguments]} {
                    terbik::fail "--only needs a list of checks"
                }
                set arguments [lassign $arguments only]
            }
            -* { terbik::fail "unknown option '$argument'" }
            default { lappend configurations $argument }
        }
    }
    if {![llength $configurations]} {
        set configurations [list signoff/bbics.toml]
    }
    if {[auto_execok signoff] eq ""} {
        terbik::fail "signoff not found on PATH"
    }
    cd $terbik::root
    set worst 0
    foreach configuration $configurations {
        if {![file exists $configuration]} {
            terbik::fail "configuration $configuration not found"
        }
        set command [list signoff run $configuration]
        if {$only ne ""} {
            lappend command --only $only
        }
        set status [catch {exec {*}$command >@stdout 2>@stderr}]
        set worst [expr {max($worst, $status)}]
    }
    if {$worst} {
        terbik::fail "signoff did not pass"
    }
}
