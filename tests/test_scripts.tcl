package require tcltest
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases $here/cases
set env(PATH) $cases/stub:$env(PATH)
set tmp [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set count 0

# A scratch project with the files given as {path text ...}; returns its folder.
proc project {files} {
    set dir [file join $::tmp hogtide-test-[pid]-[incr ::count]]
    file delete -force $dir
    file mkdir $dir
    foreach {path text} $files {
        file mkdir [file dirname $dir/$path]
        set f [open $dir/$path w]; puts -nonewline $f $text; close $f
    }
    return $dir
}
# Runs scripts/SCRIPT in DIR; returns {exit-code output}.
proc run {dir script args} {
    set here [pwd]
    cd $dir
    set code [catch {exec [info nameofexecutable] $::root/scripts/$script {*}$args 2>@1} out opts]
    cd $here
    if {$code} {
        set code 1
        lassign [dict get $opts -errorcode] kind pid status
        if {$kind eq "CHILDSTATUS"} { set code $status }
        regsub {\n?child process exited abnormally$} $out "" out
    }
    return [list $code $out]
}
set configs {signoff/hogtide.toml "" signoff/hogtide.limits.toml "" signoff/pending "hogtide:spec:psr_100k  not yet\n"}

# --- check.tcl
foreach {name stub want} {
    pass "PASS 0" 0   open "OPEN 0" 0   fail "FAIL 1" 1   error "ERROR 2" 1
    fail-exit0 "FAIL 0" 1   pass-exit1 "PASS 1" 1   partial "PARTIAL 0" 1   no-verdict "none 0" 1
} {
    test check-$name "check.tcl with a run ending $stub exits $want" -setup {
        set env(STUB_SIGNOFF) $stub
        set dir [project $configs]
    } -body {
        lassign [run $dir check.tcl] code out
        list $code [string match "*stub run signoff/hogtide.toml*== pending (signoff/pending)*hogtide:spec:psr_100k*" $out] \
            [file exists $dir/build/check/hogtide.log]
    } -cleanup {
        file delete -force $dir
    } -result [list $want 1 1]
}
test check-log {the log holds the run's output} -setup {
    set env(STUB_SIGNOFF) "OPEN 0"
    set dir [project $configs]
} -body {
    run $dir check.tcl
    string trim [read [set f [open $dir/build/check/hogtide.log]]][close $f]
} -cleanup { file delete -force $dir } -result "stub run signoff/hogtide.toml\nSIGNOFF OPEN"
test check-two {every configuration runs; one failing fails the check} -setup {
    set env(STUB_SIGNOFF) "FAIL 1"
    set dir [project [list {*}$configs signoff/other.toml ""]]
} -body {
    lassign [run $dir check.tcl] code out
    list $code [regexp -all {stub run} $out]
} -cleanup { file delete -force $dir } -result {1 2}
test check-none {no configuration fails} -setup {
    set dir [project {signoff/hogtide.limits.toml ""}]
} -body {
    run $dir check.tcl
} -cleanup { file delete -force $dir } -match glob -result {1 *no configuration*}

# --- sim.tcl
set decks {signoff/hogtide.toml "" benches/regulation.sp "" benches/quiescent.sp ""}
test sim-figures {the figures of each bench are tabled} -setup {
    set env(STUB_SIGNOFF) "PASS 0"
    set dir [project $decks]
} -body {
    run $dir sim.tcl regulation quiescent
} -cleanup { file delete -force $dir } -match regexp -result {^0 .*regulation +regulation_row +1 +1\.25 +1\.25 +V.*quiescent +quiescent_row}
test sim-missing-deck {a missing deck is an error after the others ran} -setup {
    set env(STUB_SIGNOFF) "PASS 0"
    set dir [project $decks]
} -body {
    lassign [run $dir sim.tcl psr regulation] code out
    list $code [regexp {missing bench deck benches/psr.sp.*regulation_row} $out]
} -cleanup { file delete -force $dir } -result {1 1}
test sim-signoff-fails {a failing signoff sim fails} -setup {
    set env(STUB_SIGNOFF) "PASS 1"
    set dir [project $decks]
} -body {
    lindex [run $dir sim.tcl regulation] 0
} -cleanup { file delete -force $dir } -result 1
test sim-no-figures {a bench without figures fails} -setup {
    set env(STUB_SIGNOFF) "none 0"
    set dir [project $decks]
} -body {
    run $dir sim.tcl regulation
} -cleanup { file delete -force $dir } -match glob -result {1 *regulation: no figures*}

# --- netlist.tcl, with the real xschem and kit
testConstraint kit [expr {[info exists env(PDK_ROOT)] && [file isdir $env(PDK_ROOT)/ihp-sg13g2] && [auto_execok xschem] ne ""}]
proc divider {} {
    set dir [project {}]
    file mkdir $dir/xschem
    file copy $::cases/xschem/divider.sch $::cases/xschem/divider.sym $dir/xschem
    return $dir
}
test netlist-divider {a schematic with a symbol becomes a subcircuit} -constraints kit -setup {
    set dir [divider]
} -body {
    lassign [run $dir netlist.tcl] code out
    set f [open $dir/build/xschem/divider.spice]; set text [read $f]; close $f
    list $code [regexp {\n\.subckt divider top bot mid\n.*\nXR1 top mid bot rhigh .*\n\.ends} $text]
} -cleanup { file delete -force $dir } -result {0 1}
test netlist-missing-symbol {a schematic whose device symbol is missing fails} -constraints kit -setup {
    set dir [divider]
    set f [open $dir/xschem/divider.sch]; set text [read $f]; close $f
    set f [open $dir/xschem/divider.sch w]; puts $f [string map {rhigh.sym nothere.sym} $text]; close $f
} -body {
    run $dir netlist.tcl
} -cleanup { file delete -force $dir } -match glob -result {1 *FAILED xschem/divider.sch*}
test netlist-missing-cell {a named cell without files fails} -setup {
    set dir [project {}]
} -body {
    run $dir netlist.tcl booster
} -cleanup { file delete -force $dir } -match glob -result {1 *missing file xschem/booster.sch*}

# --- test.tcl
set failing "package require tcltest\nnamespace import tcltest::*\ntest a {} {expr 1} 1\ntest b {} {expr 1} 2\ncleanupTests\n"
test runner-counts {passes and failures add up, a failure fails} -setup {
    set dir [project [list tests/test_a.tcl $failing tests/test_b.tcl "error broken\n"]]
} -body {
    lassign [run $dir test.tcl] code out
    list $code [lindex [split [string trim $out] \n] end]
} -cleanup { file delete -force $dir } -result {1 {tests: 1 passed, 2 failed}}
test runner-none {no test fails} -setup {
    set dir [project {}]
} -body {
    lassign [run $dir test.tcl] code out
    list $code [lindex [split [string trim $out] \n] end]
} -cleanup { file delete -force $dir } -result {1 {tests: 0 passed, 0 failed}}

cleanupTests
