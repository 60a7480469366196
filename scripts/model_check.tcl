source [file join [file dirname [info script]] lib.tcl]

set out build/model
file mkdir $out
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} { puts stderr "model: $tool is not installed"; exit 1 }
}

if {[catch {exec iverilog -g2012 -o $out/testbench.vvp model/hogtide.sv model/testbench.sv 2>@1} message]} {
    puts stderr "model: iverilog: $message"
    exit 1
}
lassign [run_logged [list vvp -n $out/testbench.vvp] $out/testbench.log] code lines

# The bench's last word is its count of checks and failures; without it the run counts as failed.
set summary ""
foreach line $lines {
    if {[regexp {^model testbench: (\d+) checks, (\d+) failed$} $line -> checks failed]} { set summary [list $checks $failed] }
}
if {$code != 0 || $summary eq ""} { puts stderr "model: the testbench stopped without its summary (exit $code)"; exit 1 }
lassign $summary checks failed
if {$checks == 0 || $failed > 0} { puts stderr "model: $failed of $checks checks failed"; exit 1 }
