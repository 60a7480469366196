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
    set log [open $logfile w]
    set pipe [open [list | signoff run $config 2>@1] r]
    set lines {}
    while {[gets $pipe line] >= 0} {
        puts $line; flush stdout
        puts $log $line
        lappend lines $line
    }
    set code 0
    if {[catch {close $pipe} msg opts]} {
        set code 1
        lassign [dict get $opts -errorcode] kind pid status
        if {$kind eq "CHILDSTATUS"} { set code $status } else { puts $log $msg; puts stderr "check: $msg" }
    }
    close $log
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
