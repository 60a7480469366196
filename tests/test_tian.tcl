package require tcltest
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set deck $here/cases/tian_known_loop.sp

source [file join $here deck_lib.tcl]

# A copy of the known-loop deck with each {old new} line replaced.
proc variant {changes} {
    deck_variant $::deck $changes tian
}

# The deck's figures; a missing gain or margin is an error.
proc figures {path} {
    set result [deck_figures $path]
    foreach name {gain_1hz_db phase_margin_deg} {
        if {![dict exists $result $name]} { error "$path: no figure $name" }
    }
    return $result
}

# The loop gain T0 / prod(1 + j f/pole) at frequency f: {magnitude phase_deg}.
proc known_loop {gain poles f} {
    set magnitude $gain
    set phase 0.0
    foreach pole $poles {
        set magnitude [expr {$magnitude / hypot(1.0, $f / $pole)}]
        set phase [expr {$phase - atan($f / $pole) * 180 / acos(-1)}]
    }
    return [list $magnitude $phase]
}

# The phase margin of that loop: its unity-gain frequency by bisection, then 180 plus the phase there.
proc known_margin {gain poles} {
    set low 1.0
    set high 1e9
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[lindex [known_loop $gain $poles $middle] 0] > 1} { set low $middle } else { set high $middle }
    }
    return [expr {180 + [lindex [known_loop $gain $poles $low] 1]}]
}

proc close_to {value target tolerance} {
    expr {abs($value - $target) <= $tolerance}
}

# --- the known loop: gain 50, poles at 10 kHz and 1 MHz
test tian-gain {the gain at 1 Hz is the known loop's within 0.1 dB} -body {
    set want [expr {20 * log10([lindex [known_loop 50 {1e4 1e6} 1.0] 0])}]
    close_to [dict get [figures $deck] gain_1hz_db] $want 0.1
} -result 1
test tian-margin {the phase margin is the known loop's within 1 degree} -body {
    close_to [dict get [figures $deck] phase_margin_deg] [known_margin 50 {1e4 1e6}] 1
} -result 1

# --- three poles at 100 kHz: the phase passes -180 degrees before unity gain
test tian-wrapped {a margin below zero is measured through the wrapped phase} -body {
    set path [variant {
        "c1 pole1 0 15.9155n" "c1 pole1 0 1.59155n"
        "c2 pole2 0 159.155p" "c2 pole2 0 1.59155n"
        "ebuffer out 0 pole2 0 1" "g3 0 pole3 pole2 0 1m\nr3 pole3 0 1k\nc3 pole3 0 1.59155n\nebuffer out 0 pole3 0 1"
    }]
    set margin [dict get [figures $path] phase_margin_deg]
    list [close_to $margin [known_margin 50 {1e5 1e5 1e5}] 1] [expr {$margin < 0}]
} -cleanup { file delete -force $path } -result {1 1}

# --- faults
test tian-positive {a positive loop gets no positive margin} -body {
    set path [variant {"g2 0 pole2 pole1 0 10m" "g2 pole2 0 pole1 0 10m"}]
    expr {[dict get [figures $path] phase_margin_deg] <= 0}
} -cleanup { file delete -force $path } -result 1
test tian-no-crossing {a loop gain below 1 gets no positive margin} -body {
    set path [variant {"r1 pole1 0 1k" "r1 pole1 0 10"}]
    expr {[dict get [figures $path] phase_margin_deg] <= 0}
} -cleanup { file delete -force $path } -result 1
test tian-missing {a missing deck fails} -body {
    figures $here/cases/no_such_deck.sp
} -returnCodes error -match glob -result {*no_such_deck.sp: no such deck}

# --- the bench measures as this deck does
proc tian_section {path} {
    set text [slurp $path]
    set from [string first "* LOOP GAIN BY TIAN\n" $text]
    set to [string first "* FIGURES\n" $text]
    if {$from < 0 || $to < $from} { error "$path: no section from '* LOOP GAIN BY TIAN' to '* FIGURES'" }
    return [string range $text $from [expr {$to - 1}]]
}
test tian-same-section {benches/stability.sp holds the tested section unchanged} -body {
    string equal [tian_section $root/benches/stability.sp] [tian_section $deck]
} -result 1

# TOP LEVEL COPY
# The stability deck breaks the loop in its own copy of the top level, so that copy must follow spice/hogtide.spice.
proc instance_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^x\S+} [string trim $line]]} { lappend lines [regexp -all -inline {\S+} $line] }
    }
    return $lines
}

test tian-top-copy {the stability deck instantiates every block of the top level on the same nets} -body {
    set top [instance_lines [slurp $root/spice/hogtide.spice]]
    set copy [instance_lines [slurp $root/benches/stability.sp]]
    set missing {}
    foreach words $top {
        set expected {}
        foreach word $words {
            if {$word eq "vss"} { set word 0 }
            lappend expected $word
        }
        if {[lindex $expected end] eq "error_amp"} {
            set expected [lreplace $expected 5 5 in_vfb]
        }
        if {[lindex $expected end] eq "pass_device"} {
            set expected [lreplace $expected 2 2 in_gate]
        }
        if {$expected ni $copy} { lappend missing $expected }
    }
    list [llength $top] [llength $copy] $missing
} -result {6 6 {}}

cleanupTests
