package require tcltest
namespace import tcltest::*

# A file's text.
proc slurp {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

# A copy of $deck with each {old new} line replaced, in the temporary folder; returns its path.
# A line that is not found is an error, so the copy can't silently equal the original.
proc deck_variant {deck changes prefix} {
    set text [slurp $deck]
    foreach {old new} $changes {
        set at [string first "\n$old\n" $text]
        if {$at < 0} { error "variant: no line '$old' in $deck" }
        set text [string replace $text [expr {$at + 1}] [expr {$at + [string length $old]}] $new]
    }
    set tmp [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set path [file join $tmp $prefix-test-[pid]-[incr ::deck_count].sp]
    set f [open $path w]; puts -nonewline $f $text; close $f
    return $path
}
set deck_count 0

# A copy of the test's known-loop deck, $::deck, with each {old new} line replaced.
proc known_variant {changes} {
    deck_variant $::deck $changes $::deck_prefix
}

# The instance lines of a netlist's text, each as its list of words.
proc instance_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^x\S+} [string trim $line]]} { lappend lines [regexp -all -inline {\S+} $line] }
    }
    return $lines
}

# The text of a deck from the line $first up to the line $last; an error if either is missing.
proc deck_section {path first last} {
    set text [slurp $path]
    set from [string first "$first\n" $text]
    set to [string first "\n$last\n" $text $from]
    if {$from < 0 || $to < 0} { error "$path: no section from '$first' to '$last'" }
    return [string range $text $from $to]
}

# The counts of instance lines in the top level and in a bench's own copy, and the top level's lines that
# the copy lacks, with vss as 0.
# breaks maps a cell to {position net}, the word that the bench moves onto its break.
proc missing_instances {top copy breaks} {
    set copied [instance_lines [slurp $copy]]
    set lines [instance_lines [slurp $top]]
    set missing {}
    foreach words $lines {
        set expected {}
        foreach word $words {
            if {$word eq "vss"} { set word 0 }
            lappend expected $word
        }
        set cell [lindex $expected end]
        if {[dict exists $breaks $cell]} {
            lassign [dict get $breaks $cell] position net
            set expected [lreplace $expected $position $position $net]
        }
        if {$expected ni $copied} { lappend missing $expected }
    }
    return [list [llength $lines] [llength $copied] $missing]
}

# Runs ngspice on a deck; returns its figures as a dict.
# A figure is a line starting 'name = number', as echo and meas print them.
# A missing deck or a failed run is an error.
proc deck_figures {path} {
    if {![file isfile $path]} { error "$path: no such deck" }
    if {[catch {exec ngspice -b $path 2>@1} out]} { error "ngspice failed on $path: $out" }
    set result {}
    foreach line [split $out \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)(\s|$)} $line -> name value] && [string is double -strict $value]} {
            dict set result $name $value
        }
    }
    return $result
}
