source [file join [file dirname [info script]] lib.tcl]

set config signoff/hogtide.toml
set benches {regulation psr stability load_step load_reg output_error quiescent startup}
if {$argc > 0} { set benches $argv }
if {![file isfile $config]} { puts stderr "sim: missing $config"; exit 1 }

set problems {}
set table {}
foreach bench $benches {
    if {![file isfile benches/$bench.sp]} {
        puts stderr "sim: missing bench deck benches/$bench.sp"
        lappend problems "$bench: no deck benches/$bench.sp"
        continue
    }
    set pattern build/signoff/*.sim.$bench/spec/values.csv
    foreach old [glob -nocomplain $pattern] { file delete $old }
    puts "== signoff sim $config $bench --corner tt"
    flush stdout
    set code 0
    if {[catch {exec signoff sim $config $bench --corner tt >@ stdout 2>@ stderr} msg opts]} {
        set code 1
        lassign [dict get $opts -errorcode] kind pid status
        if {$kind eq "CHILDSTATUS"} { set code $status } else { puts stderr "sim: $msg" }
    }
    if {$code != 0} { lappend problems "$bench: signoff sim exited with $code" }
    set csv [lindex [glob -nocomplain $pattern] 0]
    if {$csv eq ""} {
        lappend problems "$bench: no values.csv"
        continue
    }
    if {[catch {summarise [read_values $csv]} rows]} {
        lappend problems "$bench: $rows"
        continue
    }
    if {![llength $rows]} { lappend problems "$bench: no figures in $csv" }
    foreach r $rows { lappend table [linsert $r 0 $bench] }
}

puts ""
puts "hogtide at the typical corner (tt)"
set fmt "%-11s %-20s %4s %12s %12s  %s"
puts [format $fmt bench row runs least greatest unit]
foreach r $table {
    lassign $r bench row n lo hi unit
    puts [format $fmt $bench $row $n [format %.5g $lo] [format %.5g $hi] $unit]
}
if {[llength $problems]} {
    puts stderr "sim: [llength $problems] problem(s):"
    foreach p $problems { puts stderr "  $p" }
    exit 1
}
