package require tcltest
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts model_fit.tcl]

set omega [expr {2 * $pi * 1e5}]

proc close_to {value target tolerance} {
    expr {abs($value - $target) <= $tolerance * abs($target)}
}

# The booster's gate current per volt of ve at frequency f for known parameters.
proc booster_at {f dc hf pole driver} {
    set booster [cdiv [list [expr {$dc - $hf}] 0.0] [list 1.0 [expr {$f / $pole}]]]
    set sum [list [expr {$hf + [re $booster]}] [im $booster]]
    cdiv $sum [list 1.0 [expr {$f / $driver}]]
}

# Cc's pin current and the gate's current per volt of vout for known parameters.
proc buffer_at {cc pole share cgd} {
    set pin [cdiv [list 0.0 [expr {$::omega * $cc}]] [list 1.0 [expr {1e5 / $pole}]]]
    set gate [list [expr {$share * [re $pin]}] [expr {$share * [im $pin] + $::omega * $cgd}]]
    list $pin $gate
}

# BOOSTER FIT
test booster-known "the booster's pole, level and driver pole come back from three points" -body {
    set fit [booster_fit [re [booster_at 10 4.6e-3 80e-6 2.3e3 5e6]] [booster_at 1e5 4.6e-3 80e-6 2.3e3 5e6] [booster_at 1e7 4.6e-3 80e-6 2.3e3 5e6]]
    list [close_to [dict get $fit booster_pole] 2.3e3 0.02] [close_to [dict get $fit booster_hf] 80e-6 0.02] \
        [close_to [dict get $fit driver_pole] 5e6 0.05] [close_to [dict get $fit booster_dc] 4.6e-3 0.01]
} -result {1 1 1 1}

test booster-double-pole "a pole twice as high is told apart" -body {
    set fit [booster_fit [re [booster_at 10 4.6e-3 80e-6 4.6e3 5e6]] [booster_at 1e5 4.6e-3 80e-6 4.6e3 5e6] [booster_at 1e7 4.6e-3 80e-6 4.6e3 5e6]]
    list [close_to [dict get $fit booster_pole] 4.6e3 0.02] [close_to [dict get $fit booster_pole] 2.3e3 0.2]
} -result {1 0}

test booster-lead "a driver that leads at 10 MHz is an error" -body {
    booster_fit 4.6e-3 {8e-5 -1e-4} {2e-5 4e-5}
} -returnCodes error -match glob -result "*phase at 10 MHz*"

test booster-no-pole "a transadmittance with no lag at 100 kHz is an error" -body {
    booster_fit 4.6e-3 {4.6e-3 1e-9} {2e-5 -4e-5}
} -returnCodes error -match glob -result "*no booster pole*"

# BUFFER FIT
test buffer-known "Cc, the buffer's pole and its share come back" -body {
    lassign [buffer_at 10e-12 5e6 0.9 0.4e-12] pin gate
    set fit [buffer_fit $pin $gate 0.4e-12 $omega]
    list [close_to [dict get $fit compensation_capacitance] 10e-12 0.001] [close_to [dict get $fit buffer_pole] 5e6 0.001] \
        [close_to [dict get $fit buffer_gain] 0.9 0.001]
} -result {1 1 1}

test buffer-lead "a pin current that leads is an error" -body {
    buffer_fit {-1e-7 6e-6} {1e-7 6e-6} 0.4e-12 $omega
} -returnCodes error -match glob -result "*does not lag*"

# PASS DEVICE AND CAPACITOR
test pass-known "gm, gds, Cgd and Cdb from the drain's admittances" -body {
    set fit [pass_fit [list -11e-3 [expr {$omega * 0.4e-12}]] [list -0.2e-3 [expr {-$omega * 0.65e-12}]] $omega]
    list [close_to [dict get $fit gm] 11e-3 1e-9] [close_to [dict get $fit gds] 0.2e-3 1e-9] \
        [close_to [dict get $fit cgd] 0.4e-12 1e-6] [close_to [dict get $fit cdb] 0.25e-12 1e-6]
} -result {1 1 1 1}

test capacitor-known "200 pF behind 100 ohm" -body {
    set fit [capacitor_fit [list 100.0 [expr {-1.0 / ($omega * 200e-12)}]] $omega]
    list [close_to [dict get $fit load_capacitance] 200e-12 1e-9] [close_to [dict get $fit damping_resistance] 100.0 1e-9]
} -result {1 1}

test capacitor-inductive "an impedance that is not capacitive is an error" -body {
    capacitor_fit {100.0 50.0} $omega
} -returnCodes error -match glob -result "*not capacitive*"

# SOFT START
test ramp-known "a ramp of 24 us from 0.2 us after en" -body {
    set tau 24e-6
    set low [expr {1.05e-6 + 0.2e-6 - $tau * log(1 - 0.1 / 1.5)}]
    set high [expr {1.05e-6 + 0.2e-6 - $tau * log(1 - 0.3 / 1.5)}]
    set fit [ramp_fit $low $high 1.5 1.05e-6]
    list [close_to [dict get $fit ramp_time_constant] $tau 1e-6] [close_to [dict get $fit ramp_delay] 0.2e-6 1e-6]
} -result {1 1}

test ramp-swapped "crossings in the wrong order are an error" -body {
    ramp_fit 6e-6 3e-6 1.5 1.05e-6
} -returnCodes error -match glob -result "*before*"

# AGREEMENT
test worst-both-orders "the largest difference wherever it lies" -body {
    list [worst_difference {-47.0 -40.0} {-46.0 -42.5}] [worst_difference {-40.0 -47.0} {-42.5 -46.0}]
} -result {2.5 2.5}

test worst-garbled "a figure that is not a number is an error" -body {
    worst_difference {-47.0 abc} {-46.0 -42.0}
} -returnCodes error -match glob -result "*not a number*"

test worst-short "lists of different length are an error" -body {
    worst_difference {-47.0} {-46.0 -42.0}
} -returnCodes error -match glob -result "*differ*"

# FIGURES
test figures-missing "a needed figure that a log lacks is an error" -body {
    figures_of {"gate = 0.77" "drain = oops"} {gate drain}
} -returnCodes error -match glob -result "*drain*"

# RIPPLE BENCH
# The model is replaced by a stand-in with a known gain from vin to vout.
set work [file join [tcltest::temporaryDirectory] ripple_bench]
file mkdir $work
set f [open $work/parameters.svh w]
puts $f ".time_step(1.0e-9)"
close $f
set built [expr {![catch {exec iverilog -g2012 -I $work -o $work/ripple.vvp $here/cases/model_stub.sv $root/model/ripple.sv 2>@1} message]}]
if {!$built} { puts "ripple bench did not build: $message" }

proc ripple {args} {
    set out ""
    catch {exec vvp -n $::work/ripple.vvp +periods=4 {*}$args 2>@1} out
    if {[regexp {psr_db = (\S+)} $out -> value]} { return $value }
    return "none"
}

test ripple-known "a gain of 0.01 reads -40 dB" -body {
    if {!$built} { error "ripple bench did not build" }
    expr {abs([ripple +stub_gain=0.01] + 40.0) < 0.05}
} -result 1

test ripple-double "a gain of 0.02 reads 6 dB higher" -body {
    if {!$built} { error "ripple bench did not build" }
    expr {abs([ripple +stub_gain=0.02] + 33.98) < 0.05}
} -result 1

test ripple-still "a vout that does not move gives no figure" -body {
    if {!$built} { error "ripple bench did not build" }
    ripple +stub_still
} -result none

test ripple-sign-delay "an inverted and delayed gain keeps its magnitude" -body {
    if {!$built} { error "ripple bench did not build" }
    expr {abs([ripple +stub_gain=-0.01 +stub_delay=700] + 40.0) < 0.05}
} -result 1

test ripple-undriven "an undriven vout, left at 0 V, gives no figure" -body {
    if {!$built} { error "ripple bench did not build" }
    ripple +stub_gain=0
} -result none

# MODEL TESTBENCH
# A model that ignores en and the load must fail the testbench's checks.
test testbench-stub "the model testbench fails a stand-in that ignores en" -body {
    exec iverilog -g2012 -o $work/testbench.vvp $here/cases/model_stub.sv $root/model/testbench.sv 2>@1
    catch {exec vvp -n $work/testbench.vvp +stub_still 2>@1} out
    regexp {model testbench: (\d+) checks, (\d+) failed} $out -> checks failed
    expr {$checks >= 8 && $failed >= 2}
} -result 1

file delete -force $work
cleanupTests
