set config signoff/hogtide.toml
set benches {regulation psr stability load_step load_reg output_error quiescent startup amplifier_offset divider_ratio noise}
if {$argc > 0} { set benches $argv }
if {![file isfile $config]} { puts stderr "sim: missing $config"; exit 1 }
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
