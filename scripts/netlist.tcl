source [file join [file dirname [info script]] lib.tcl]

proc fail {msg} { puts stderr "netlist: $msg"; exit 1 }

set root [pwd]
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} { fail "PDK_ROOT is not set" }
set env(PDK) ihp-sg13g2
set rcfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc]
if {![file isfile $rcfile]} { fail "no xschemrc at $rcfile" }
if {![info exists env(HOME)] || $env(HOME) eq ""} { fail "HOME is not set" }
file mkdir [file join $env(HOME) .xschem]
# symbols of the project's own cells are found by name
set env(XSCHEM_USER_LIBRARY_PATH) [file join $root xschem]:$root

set cells {}
if {$argc > 0} {
    foreach cell $argv {
        foreach ext {sch sym} {
            if {![file isfile xschem/$cell.$ext]} { fail "missing file xschem/$cell.$ext" }
        }
        lappend cells $cell
    }
} else {
    foreach sch [lsort [glob -nocomplain -directory xschem *.sch]] {
        set cell [file rootname [file tail $sch]]
        if {[file isfile xschem/$cell.sym]} {
            lappend cells $cell
        } else {
            puts "netlist: skipped xschem/$cell.sch: no xschem/$cell.sym"
        }
    }
    # a subcircuit symbol needs its schematic
    foreach sym [lsort [glob -nocomplain -directory xschem *.sym]] {
        set cell [file rootname [file tail $sym]]
        if {![file isfile xschem/$cell.sch] && [lsearch -glob [read_lines $sym] "*type=subcircuit*"] >= 0} {
            fail "missing file xschem/$cell.sch for the subcircuit symbol $sym"
        }
    }
    if {![llength $cells]} { puts "netlist: no schematic with a symbol in xschem/" }
}

set outdir [file join $root build xschem]
file mkdir $outdir
set own [project_subckts $root]
set failed {}
foreach cell $cells {
    set out [file join $outdir $cell.spice]
    set log [file join $outdir $cell.log]
    file delete -force $out $log
    set cmd [list xschem -n -s -q -x -l $log \
        --tcl {set undo_type memory; set top_is_subckt 1} \
        --rcfile $rcfile -o $outdir -N $cell.spice [file join $root xschem $cell.sch]]
    set code 0
    if {[catch {exec {*}$cmd 2>@1} msg opts]} {
        set code 1
        lassign [dict get $opts -errorcode] kind pid status
        if {$kind eq "CHILDSTATUS"} { set code $status }
        if {$msg ne "" && ![string match "*child process exited abnormally" $msg]} { puts $msg }
    }
    set problems {}
    if {$code != 0} {
        lappend problems "xschem exited with $code"
        if {[file isfile $log]} {
            foreach line [read_lines $log] {
                if {[regexp -nocase {error|missing|not found|warning} $line]} { lappend problems "xschem: $line" }
            }
        }
    }
    lappend problems {*}[netlist_problems build/xschem/$cell.spice $cell $own]
    if {[llength $problems]} {
        puts stderr "netlist: FAILED xschem/$cell.sch (log: build/xschem/$cell.log)"
        foreach p $problems { puts stderr "  $p" }
        lappend failed $cell
    } else {
        puts "netlist: xschem/$cell.sch -> build/xschem/$cell.spice"
    }
}
if {[llength $failed]} { fail "[llength $failed] of [llength $cells] failed: $failed" }
