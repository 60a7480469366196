package require tcltest
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases $here/cases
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
