package require tcltest
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set cases $here/cases
source [file join $here .. scripts lib.tcl]

# --- values.csv
test values-good {a known values.csv reads as its rows} -body {
    read_values $cases/values_good.csv
} -result {{regulation_tt {tt iload=0 vdd=1.5} 1.201 V} {regulation_tt {tt iload=0.01 vdd=1.5} 1.187 V} {regulation_tt {tt iload=0 vdd=2.0} 1.2105 V} {quiescent tt 95.5 uA}}
test values-summary {rows are summarised by count, least and greatest} -body {
    summarise [read_values $cases/values_good.csv]
} -result {{regulation_tt 3 1.187 1.2105 V} {quiescent 1 95.5 95.5 uA}}
test values-header-only {a header alone is no figure} -body {
    read_values $cases/values_header_only.csv
} -result {}
test values-bad-header {another header fails} -body {
    read_values $cases/values_bad_header.csv
} -returnCodes error -match glob -result {*unexpected header*}
test values-bad-number {a garbled number fails} -body {
    read_values $cases/values_bad_number.csv
} -returnCodes error -match glob -result {*values_bad_number.csv:2: no row or no number*}
test values-bad-fields {a short line fails} -body {
    read_values $cases/values_bad_fields.csv
} -returnCodes error -match glob -result {*expected 5 fields, found 3*}
test values-missing {a missing file fails} -body {
    read_values $cases/no_such_values.csv
} -returnCodes error -match glob -result {*no_such_values.csv: no such file}

# --- netlists
set own {divider error_amp}
test netlist-good {a subcircuit with kit devices' m= and a child passes} -body {
    netlist_problems $cases/netlist_good.spice booster $own
} -result {}
test netlist-m-own {m= on an own subcircuit fails} -body {
    netlist_problems $cases/netlist_m_own.spice booster $own
} -match glob -result {*m= on an instance of the project's own subcircuit divider*}
test netlist-m-continued {m= on a continued line of an own subcircuit fails} -body {
    netlist_problems $cases/netlist_m_continued.spice booster $own
} -match glob -result {*own subcircuit error_amp*}
test netlist-no-subckt {a commented .subckt fails} -body {
    netlist_problems $cases/netlist_no_subckt.spice booster $own
} -match glob -result {*has no '.subckt booster'*}
test netlist-wrong-name {a .subckt of another name fails} -body {
    netlist_problems $cases/netlist_good.spice pass_device $own
} -match glob -result {*has no '.subckt pass_device'*}
test netlist-no-ends {a missing .ends fails} -body {
    netlist_problems $cases/netlist_no_ends.spice booster $own
} -match glob -result {*has no '.ends' for booster*}
test netlist-empty-subckt {a subcircuit without devices fails} -body {
    netlist_problems $cases/netlist_empty_subckt.spice booster $own
} -match glob -result {*subcircuit booster is empty*}
test netlist-missing-symbol {a missing symbol fails} -body {
    netlist_problems $cases/netlist_missing_symbol.spice booster $own
} -match glob -result {*a symbol is missing*}
test netlist-zero-bytes {an empty file fails} -body {
    netlist_problems $cases/netlist_zero_bytes.spice booster $own
} -match glob -result {*is empty*}
test netlist-not-written {a missing file fails} -body {
    netlist_problems $cases/no_such.spice booster $own
} -match glob -result {*was not written*}
test project-subckts {own names come from xschem/*.sym and spice/*.spice} -body {
    project_subckts $cases/project
} -result {booster divider error_amp hogtide}

# --- noise breakdown
# A copy of the known breakdown with each {old new} line replaced, in the temporary folder.
proc breakdown_variant {changes} {
    set text [string map $changes [read [set f [open $::cases/noise_breakdown_good.txt]]][close $f]]
    set path [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] breakdown-test-[pid].txt]
    set f [open $path w]; puts -nonewline $f $text; close $f
    return $path
}
test breakdown-good {sources add by device, the largest first, and the devices' own totals are skipped} -body {
    noise_breakdown $cases/noise_breakdown_good.txt
} -result {xdivider.xrb2 1.6e-11 xerror.xmi1 9e-12 rload 0.0}
test breakdown-other-order {the larger device listed second still comes first} -body {
    set path [breakdown_variant {"body thermal noise = 4.0e-06" "body thermal noise = 1.0e-06"
        "pmos_igig = 1.0e-06" "pmos_igig = 4.0e-06"}]
    lmap {device power} [noise_breakdown $path] { list $device [format %.3g $power] }
} -cleanup { file delete -force $path } -result {{xerror.xmi1 2.4e-11} {xdivider.xrb2 1e-12} {rload 0}}
test breakdown-short {sources that fall short of the total fail} -body {
    set path [breakdown_variant {"onoise_total = 5.0e-06" "onoise_total = 6.0e-06"}]
    noise_breakdown $path
} -cleanup { file delete -force $path } -returnCodes error -match glob -result {*the sources add up to 5e-06 V, the total is 6.0e-06 V}
test breakdown-garbled {an unreadable value fails} -body {
    set path [breakdown_variant {"pmos_idid = 2.0e-06" "pmos_idid = nan(ind)"}]
    noise_breakdown $path
} -cleanup { file delete -force $path } -returnCodes error -match glob -result {*:7: unreadable line:*}
test breakdown-no-total {a summary without the total fails} -body {
    set path [breakdown_variant {"onoise_total = 5.0e-06" ""}]
    noise_breakdown $path
} -cleanup { file delete -force $path } -returnCodes error -match glob -result {*no onoise_total line}
test breakdown-missing {a missing file fails} -body {
    noise_breakdown $cases/no_such_breakdown.txt
} -returnCodes error -match glob -result {*no_such_breakdown.txt: no such file}

# --- tcltest summaries
test counts-good {} -body {
    tcltest_counts "x\ntest_a.tcl:\tTotal\t7\tPassed\t6\tSkipped\t0\tFailed\t1\n"
} -result {7 6 0 1}
test counts-none {output without a summary fails} -body {
    tcltest_counts "error in test file"
} -returnCodes error -result {no tcltest summary line}

cleanupTests
