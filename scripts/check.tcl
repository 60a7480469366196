source [file join [file dirname [info script]] lib.tcl]

set configs {}
foreach toml [lsort [glob -nocomplain -directory signoff *.toml]] {
    if {![string match *.limits.toml $toml]} { lappend configs $toml }
}
if {![llength $configs]} { puts stderr "check: no configuration signoff/*.toml"; exit 1 }

file mkdir build/check
set results {}
foreach config $configs {
    set name [file rootname [file tail $config]]
    set logfile build/check/$name.log
    puts "== signoff run $config (log: $logfile)"
    flush stdout
    if {[catch {run_logged [list signoff run $config] $logfile} result]} {
        puts stderr "check: $result"
        set code 1
        set lines {}
    } else {
        lassign $result code lines
    }
    set v [verdict $lines]
    if {$v eq ""} { set v "no verdict" }
    lappend results [list $config $v $code [run_ok $v $code]]
}

puts ""
puts "== pending (signoff/pending)"
if {[file isfile signoff/pending]} {
    foreach line [read_lines signoff/pending] { if {$line ne ""} { puts $line } }
} else {
    puts "(no signoff/pending)"
}

puts ""
puts "== check"
set bad 0
foreach r $results {
    lassign $r config v code ok
    puts [format "%-32s %-12s exit %s%s" $config $v $code [expr {$ok ? "" : "  FAILED"}]]
    if {!$ok} { incr bad }
}
if {$bad} { puts stderr "check: $bad of [llength $results] signoff run(s) failed"; exit 1 }
