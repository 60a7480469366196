source [file join [file dirname [info script]] lib.tcl]

set config signoff/hogtide.toml
if {![file isfile $config]} { puts stderr "sim: missing $config"; exit 1 }

# every bench of the configuration that is a deck
set benches {}
set name ""
set in_bench 0
foreach line [read_lines $config] {
    if {[regexp {^\s*\[} $line]} {
        set in_bench [expr {[string trim $line] eq {[[bench]]}}]
        set name ""
        continue
    }
    if {!$in_bench} continue
    regexp {^\s*name\s*=\s*"([^"]+)"} $line -> name
    if {$name ne "" && [regexp {^\s*deck\s*=} $line]} { lappend benches $name }
}
if {![llength $benches]} { puts stderr "sim: $config lists no bench deck"; exit 1 }
if {$argc > 0} { set benches $argv }
foreach bench $benches {
    if {![file isfile benches/$bench.sp]} { puts stderr "sim: missing bench deck benches/$bench.sp"; exit 1 }
}

set command [list signoff sim $config {*}$benches --corner tt]
puts "== $command"
flush stdout
if {[catch {exec {*}$command >@ stdout 2>@ stderr} message options]} {
    lassign [dict get $options -errorcode] kind pid status
    if {$kind eq "CHILDSTATUS"} { exit $status }
    puts stderr "sim: signoff sim did not run: $message"
    exit 1
}
