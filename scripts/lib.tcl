package require csv

# A file's lines; an error names the file if it can't be read.
proc read_lines {path} {
    if {![file isfile $path]} { error "$path: no such file" }
    set f [open $path r]
    set text [read $f]
    close $f
    return [split $text \n]
}

# Runs a command with its output shown, kept in a log and returned as {code lines}.
# A command that can't be started or is killed is an error.
proc run_logged {command logpath} {
    set log [open $logpath w]
    set pipe [open |[concat $command [list 2>@1]] r]
    set lines {}
    while {[gets $pipe line] >= 0} {
        puts $line
        flush stdout
        puts $log $line
        lappend lines $line
    }
    set code 0
    if {[catch {close $pipe} message options]} {
        lassign [dict get $options -errorcode] kind pid status
        if {$kind ne "CHILDSTATUS"} {
            close $log
            error "[lindex $command 0] did not run: $message"
        }
        set code $status
    }
    close $log
    return [list $code $lines]
}

# NETLISTS

# Names of the project's own subcircuits: the symbols in xschem/ and every
# .subckt in spice/*.spice.
proc project_subckts {root} {
    set names {}
    foreach sym [glob -nocomplain -directory [file join $root xschem] *.sym] {
        lappend names [string tolower [file rootname [file tail $sym]]]
    }
    foreach sp [glob -nocomplain -directory [file join $root spice] *.spice] {
        foreach line [read_lines $sp] {
            if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
                lappend names [string tolower $name]
            }
        }
    }
    return [lsort -unique $names]
}

# The problems of the netlist $path of cell $cell, one string each; none if it is fine.
# $own: the project's own subcircuit names, which must not carry m= on an instance.
proc netlist_problems {path cell own} {
    if {![file isfile $path]} { return [list "$path was not written"] }
    if {[file size $path] == 0} { return [list "$path is empty"] }
    # join continuation lines
    set lines {}
    foreach line [read_lines $path] {
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set problems {}
    set open 0; set top 0; set ended 0; set devices 0
    set own [string tolower $own]
    foreach line $lines {
        set l [string trim $line]
        if {[string match -nocase "*IS MISSING*" $l]} {
            lappend problems "$path: a symbol is missing: $l"
        }
        if {$l eq "" || [string match {[*;]*} $l]} continue
        set words [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $l =]]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set open 1
            if {[string equal -nocase [lindex $words 1] $cell]} { set top 1 }
            continue
        }
        if {$first eq ".ends"} {
            if {$top && !$ended} { set ended 1 }
            set open 0
            continue
        }
        if {$open && $top && !$ended} { incr devices }
        if {[string match x* $first]} {
            set sub ""
            foreach w [lrange $words 1 end] {
                if {[string first = $w] < 0} { set sub [string tolower $w] }
            }
            if {$sub in $own && [lsearch -regexp -nocase $words {^m=}] >= 0} {
                lappend problems "$path: m= on an instance of the project's own subcircuit $sub (repeat the instance instead): $l"
            }
        }
    }
    if {!$top} {
        lappend problems "$path has no '.subckt $cell'"
    } elseif {!$ended} {
        lappend problems "$path has no '.ends' for $cell"
    } elseif {$devices == 0} {
        lappend problems "$path: subcircuit $cell is empty"
    }
    return $problems
}

# FIGURES

# Reads signoff's spec/values.csv (row,where,value,unit,netlist) into a list of
# {row where value unit}. Errors on a missing file, a wrong header or a garbled line.
proc read_values {path} {
    set lines [read_lines $path]
    set header [string trim [lindex $lines 0]]
    if {$header ne "row,where,value,unit,netlist"} {
        error "$path: unexpected header '$header'"
    }
    set values {}
    set n 1
    foreach line [lrange $lines 1 end] {
        incr n
        if {[string trim $line] eq ""} continue
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            error "$path:$n: expected 5 fields, found [llength $fields]: $line"
        }
        lassign $fields row where value unit
        if {$row eq "" || ![string is double -strict $value]} {
            error "$path:$n: no row or no number: $line"
        }
        lappend values [list $row $where $value $unit]
    }
    return $values
}

# Per row, in order of first appearance: {row count least greatest unit}.
proc summarise {values} {
    set order {}
    foreach v $values {
        lassign $v row where value unit
        if {![info exists lo($row)]} {
            lappend order $row
            set lo($row) $value; set hi($row) $value; set n($row) 0; set u($row) $unit
        }
        incr n($row)
        if {$value < $lo($row)} { set lo($row) $value }
        if {$value > $hi($row)} { set hi($row) $value }
    }
    set out {}
    foreach row $order { lappend out [list $row $n($row) $lo($row) $hi($row) $u($row)] }
    return $out
}

# NOISE BREAKDOWN

# The output noise power of each device (V^2 over the sweep) from the noise bench's
# noise_breakdown.txt, ngspice's summary of the integrated noise of every source, as
# {device power ...} with the largest first. A device is named by its instance path
# below xdut (xerror.xmi1), or by its own name outside it.
# The per-device totals are skipped, since those of the kit's compiled models are not the
# output's, and the sources' powers must add up to the total within 1 %.
proc noise_breakdown {path} {
    set values [dict create]
    set total ""
    set n 0
    foreach line [read_lines $path] {
        incr n
        if {![string match onoise_total* $line]} continue
        if {![regexp {^onoise_total(?:_(.*\S))?\s*=\s*(\S+)\s*$} $line -> name value] || ![string is double -strict $value]} {
            error "$path:$n: unreadable line: $line"
        }
        # a model may name two sources alike, so their powers add
        if {$name eq ""} {
            set total $value
        } else {
            if {![dict exists $values $name]} { dict set values $name 0.0 }
            dict set values $name [expr {[dict get $values $name] + $value * $value}]
        }
    }
    if {$total eq ""} { error "$path: no onoise_total line" }

    # a name that is a prefix of another, up to an underscore, is that device's total
    set owner [dict create]
    dict for {name value} $values {
        set at [string length $name]
        while {[set at [string last _ $name [expr {$at - 1}]]] > 0} {
            set prefix [string range $name 0 [expr {$at - 1}]]
            if {[dict exists $values $prefix]} {
                dict set owner $name $prefix
                break
            }
        }
    }
    set totals [lsort -unique [dict values $owner]]

    set power [dict create]
    set sum 0.0
    dict for {name value} $values {
        if {$name in $totals} continue
        set device [expr {[dict exists $owner $name] ? [dict get $owner $name] : $name}]
        regexp {^\w\.xdut\.(.+)\.[^.]+$} $device -> device
        if {![dict exists $power $device]} { dict set power $device 0.0 }
        dict set power $device [expr {[dict get $power $device] + $value}]
        set sum [expr {$sum + $value}]
    }
    set expected [expr {$total * $total}]
    if {$expected <= 0 || abs($sum - $expected) > 0.01 * $expected} {
        error "$path: the sources add up to [format %.4g [expr {sqrt($sum)}]] V, the total is $total V"
    }
    set pairs {}
    dict for {device value} $power { lappend pairs [list $device $value] }
    return [concat {*}[lsort -real -decreasing -index 1 $pairs]]
}

# TCLTEST

# The counts {total passed skipped failed} from a test file's output (tcltest's
# cleanupTests summary line); an error if there is none.
proc tcltest_counts {text} {
    foreach line [split $text \n] {
        if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line -> t p s f]} {
            return [list $t $p $s $f]
        }
    }
    error "no tcltest summary line"
}
