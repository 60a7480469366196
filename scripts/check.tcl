source [file join [file dirname [info script]] lib.tcl]

set configs {}
foreach toml [lsort [glob -nocomplain -directory signoff *.toml]] {
    if {![string match *.limits.toml $toml]} { lappend configs $toml }
}
if {![llength $configs]} { puts stderr "check: no configuration signoff/*.toml"; exit 1 }

# SIGNOFF RUNS
# Each run's exit status is its result, so a run that can't start counts as a failure.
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
    } else {
        set code [lindex $result 0]
    }
    lappend results $config $code
}

# PENDING LIST
puts ""
puts "== pending (signoff/pending)"
if {[file isfile signoff/pending]} {
    foreach line [read_lines signoff/pending] { if {$line ne ""} { puts $line } }
} else {
    puts "(no signoff/pending)"
}

# SUMMARY
puts ""
puts "== check"
set bad 0
foreach {config code} $results {
    puts [format "%-32s exit %s%s" $config $code [expr {$code == 0 ? "" : "  FAILED"}]]
    if {$code != 0} { incr bad }
}
if {$bad} { puts stderr "check: $bad of [llength $configs] signoff run(s) failed"; exit 1 }
