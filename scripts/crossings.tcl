source [file join [file dirname [info script]] lib.tcl]

set config benches/crossings.toml
set note doc/crossings.rst
set outroot build/signoff/crossings
set sweep {--at vdd=1.5,2.0 --at temp=-20,85}

# The line step's deck steps its input to 2.0 V, so it has no step from a resting input of 2.0 V.
set own_sweep {line_step {--at vdd=1.5 --at temp=-20,85}}

# bench, and the block that it is the shortest bench of
set benches {
    regulation "pass device and divider"
    psr        "error amplifier and booster"
    stability  "the loop"
    startup    "bias and its start-up"
    load_step  "the load step"
    dynamic_bias     "the driver's dynamic-bias loop"
    dropout_recovery "the booster's anti-windup"
    line_step        "the line step"
    power_up         "power-up with en tied to the input"
}

# Cores for each signoff sim call, CROSSINGS_CORES in the environment or 2.
set cores [expr {[info exists env(CROSSINGS_CORES)] ? $env(CROSSINGS_CORES) : 2}]
if {![string is integer -strict $cores] || $cores < 1} { puts stderr "crossings: CROSSINGS_CORES must be a whole number of cores, not '$cores'"; exit 1 }

# corner, transistors, resistors and capacitors, bipolars, and the file that defines the corner
set cases {
    ss_cold ss wcs wcs signoff/hogtide.limits.toml
    ss_hot  ss bcs wcs signoff/hogtide.limits.toml
    ff_hot  ff bcs bcs signoff/hogtide.limits.toml
    ff_wcs  ff wcs bcs benches/crossings.toml
    tt_wcs  tt wcs typical benches/crossings.toml
    tt_bcs  tt bcs typical benches/crossings.toml
}

proc fail {msg} { puts stderr "crossings: $msg"; exit 1 }

# READERS

# The rows of signoff's spec/table.md as {row limit worst unit where least greatest status}.
proc read_table {path} {
    set rows {}
    set n 0
    foreach line [read_lines $path] {
        incr n
        set line [string trim $line]
        if {$line eq "" || [string match {|---*} $line] || [string match {| Row |*} $line]} continue
        if {![string match {|*|} $line]} { error "$path:$n: not a table line: $line" }
        set fields {}
        foreach field [split [string range $line 1 end-1] |] { lappend fields [string trim $field] }
        if {[llength $fields] != 8} { error "$path:$n: expected 8 columns, found [llength $fields]: $line" }
        lappend rows $fields
    }
    return $rows
}

# A where string "CORNER name=value ..." as a dict, with the corner under "corner".
proc parse_where {where} {
    set words [split $where " "]
    set result [dict create corner [lindex $words 0]]
    foreach word [lrange $words 1 end] {
        if {![regexp {^([^=]+)=(.+)$} $word -> name value]} { error "unparsed where '$where'" }
        dict set result $name $value
    }
    return $result
}

# The load of a where dict, in mA where the row sets iload.
proc load_text {where} {
    set parts {}
    dict for {name value} $where {
        if {$name in {corner vdd temp}} continue
        if {$name eq "iload" && [string is double -strict $value]} {
            lappend parts "[format %g [expr {$value * 1000}]] mA"
        } else {
            lappend parts "$name=$value"
        }
    }
    if {![llength $parts]} { return "the bench's own" }
    return [join $parts ", "]
}

# Lines that a bench deck echoes about itself in one run's log.
proc bench_messages {log bench} {
    set found {}
    foreach line [read_lines $log] {
        if {[string match "$bench: *" $line] || [string match "loop gain at *" $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# The bytes of the files that every call reads, to tell whether they changed during the run.
proc design_text {} {
    global config
    set paths [glob -nocomplain build/xschem/*.spice build/layout/*.gds spice/*.spice benches/*.sp signoff/hogtide*.toml]
    lappend paths $config
    set text {}
    foreach path [lsort -unique $paths] {
        set f [open $path rb]
        append text $path\n[read $f]\n
        close $f
    }
    return $text
}

# The cells that a configuration gives a layout key, as "CELL (PATH)", or "every cell (PATH)" under [library].
proc layout_keys {path} {
    set keys {}
    set section ""
    set cell ""
    foreach line [read_lines $path] {
        if {[regexp {^\s*\[+([^\]]+)\]+} $line -> section]} { set cell ""; continue }
        if {$section eq "cell" && [regexp {^\s*name\s*=\s*"([^"]*)"} $line -> name]} { set cell $name }
        if {[regexp {^\s*layout\s*=\s*"([^"]*)"} $line -> layout]} {
            if {$section eq "library"} {
                lappend keys "every cell ($layout)"
            } else {
                lappend keys "[expr {$cell eq "" ? "a cell" : $cell}] ($layout)"
            }
        }
    }
    return $keys
}

# ONE CALL

# Runs one bench at one corner; returns a dict of its rows, view and messages, or an error.
proc run_case {bench corner} {
    global config sweep outroot
    set out $outroot/$corner.$bench
    set log $outroot/$corner.$bench.log
    set at [expr {[dict exists $::own_sweep $bench] ? [dict get $::own_sweep $bench] : $sweep}]
    set cmd [list signoff sim $config $bench --corner $corner {*}$at -j $::cores --out $out]
    lappend ::commands [join $cmd]
    puts "== [join $cmd]"
    flush stdout

    file delete -force $out $log
    lassign [run_logged $cmd $log] code output

    # signoff sim exits 1 when a row misses, and higher when it can't run
    if {$code ni {0 1}} { error "signoff sim exited with $code (log $log)" }
    set last ""
    foreach line $output { if {[string trim $line] ne ""} { set last [string trim $line] } }
    if {![regexp {^Not a sign-off\. (.+); runs in \S+$} $last -> view]} {
        error "no closing line naming the view (log $log): '$last'"
    }
    set csv $out/spec/values.csv
    set md $out/spec/table.md
    if {![file isfile $csv]} { error "no values.csv in $out/spec (log $log)" }
    set values [read_values $csv]
    if {![llength $values]} { error "$csv holds no values" }
    set table [read_table $md]

    # table.md names rows by their text, so its lines are matched in order to values.csv's rows
    set names {}
    foreach summary [summarise $values] { lappend names [lindex $summary 0] }
    if {[llength $names] != [llength $table]} {
        error "$md has [llength $table] rows, $csv has [llength $names]"
    }
    # signoff's own line for each row, which counts the figures outside the limit
    foreach line $output {
        if {[regexp {^row (\S+), [^:]+: .*; (\d+ values? from .+)$} $line -> name spread]} {
            set spreads($name) $spread
        }
    }
    set rows {}
    set missed 0
    foreach name $names line $table {
        if {![info exists spreads($name)]} { error "no line for row $name in the output (log $log)" }
        lassign $line text limit worst unit where least greatest status
        set found 0
        foreach value $values {
            lassign $value row at figure
            if {$row eq $name && $at eq $where && abs($figure - $worst) <= 1e-3 * abs($figure) + 1e-12} {
                set found 1
            }
        }
        if {!$found} { error "$md: the worst $worst at '$where' is not a figure of row $name in $csv" }
        if {![string match "met*" $status]} { set missed 1 }
        lappend rows [dict create row $name limit $limit worst $worst unit $unit \
            where [parse_where $where] status $status spread $spreads($name)]
    }
    if {$code == 1 && !$missed} { error "signoff sim exited with 1 and every row met (log $log)" }

    # signoff names the schematic cells, and its netlists folder tells extracted from schematic
    set extracted {}
    set schematics {}
    foreach path [lsort [glob -nocomplain -directory $out/netlists *.spice]] {
        set tail [file tail $path]
        if {[string match *.schematic.spice $tail]} {
            lappend schematics [file rootname [file rootname $tail]]
        } else {
            lappend extracted [file rootname $tail]
        }
    }
    if {![llength $extracted] && ![llength $schematics]} { error "no netlists in $out/netlists" }

    set messages {}
    foreach run [lsort [glob -nocomplain -directory $out/spec/$bench -type d *]] {
        set runlog $run/run.log
        if {![file isfile $runlog]} { error "no run.log in $run" }
        foreach message [bench_messages $runlog $bench] {
            lappend messages [list [file tail $run] $message]
        }
    }
    return [dict create rows $rows view $view messages $messages \
        netlists [list [join $extracted ", "] [join $schematics ", "]]]
}

# RUNS

if {![file isfile $config]} { fail "missing $config" }
if {![llength [glob -nocomplain build/xschem/*.spice]]} { fail "no netlists in build/xschem, run make netlists first" }
if {[catch {exec git rev-parse --short HEAD} commit]} { fail "git rev-parse: $commit" }
if {[catch {exec git status --porcelain -- xschem spice layout {benches/*.sp} signoff} status]} { fail "git status: $status" }
set changed {}
foreach line [split $status \n] {
    if {[string trim $line] eq ""} continue
    lappend changed "[string range $line 3 end] ([string trim [string range $line 0 1]])"
}
set drawn [layout_keys signoff/hogtide.toml]
foreach sch [glob -nocomplain xschem/*.sch] {
    set netlist build/xschem/[file rootname [file tail $sch]].spice
    if {[file isfile $netlist] && [file mtime $netlist] < [file mtime $sch]} {
        fail "$netlist is older than $sch, run make netlists first"
    }
}
set design [design_text]
file mkdir $outroot
set commands {}
set problems {}
set started [clock seconds]
foreach {bench block} $benches {
    if {![file isfile benches/$bench.sp]} { fail "missing bench deck benches/$bench.sp" }
    foreach {corner process passives hbt defined} $cases {
        if {[catch {run_case $bench $corner} result]} {
            puts stderr "crossings: $bench at $corner: $result"
            lappend problems "$bench at $corner: $result"
        } else {
            set results($bench,$corner) $result
        }
    }
}
if {[design_text] ne $design} {
    lappend problems "a netlist, layout, deck or configuration changed during the run, so its figures mix two designs"
}
set minutes [expr {max(1, ([clock seconds] - $started + 30) / 60)}]
if {[llength $problems]} {
    puts stderr "crossings: [llength $problems] problem(s), $note not written:"
    foreach problem $problems { puts stderr "  $problem" }
    exit 1
}

# THE NOTE

set views {}
foreach key [array names results] { lappend views [dict get $results($key) view] }
set views [lsort -unique $views]

proc cell {text} { return "     - $text" }
set lines {}
proc add {args} { foreach line $args { lappend ::lines $line } }

add "Crossings of the specification's ranges" "=======================================" ""
add "This note is written by scripts/crossings.tcl (\`make crossings\`), so edit the script and not the note." ""
add "We ran the shortest bench of each block once, outside CI, at the crossings that the specification's ranges allow. Each bench ran at six cases of transistor and passive corners, and in each case at an input of 1.5 and 2.0 V (line_step at 1.5 V only, since its deck steps the input to 2.0 V) and at -20 and 85 C, through \`signoff sim\` of the configuration $config. The named corners leave these cases out, so we run them once to find any case where a block stops working or misses a row. The calls took about $minutes [expr {$minutes == 1 ? "minute" : "minutes"}] on $cores [expr {$cores == 1 ? "core" : "cores"}]." ""
if {[llength $changed]} {
    add "The run used commit $commit with these uncommitted changes in xschem/, spice/, layout/, signoff/ and the bench decks:" ""
    foreach line $changed { add "- $line" }
    add ""
} else {
    add "The run used commit $commit, with no uncommitted change in xschem/, spice/, layout/, signoff/ or the bench decks." ""
}
add "The netlists were no older than their schematics, and the netlists, layouts, top level, decks and configurations were the same at the end of the run as at its start." ""
add ".. list-table::" "   :header-rows: 1" "" "   * - Bench" [cell Block]
foreach {bench block} $benches { add "   * - $bench" [cell $block] }
add ""
set netlists {}
foreach key [array names results] { lappend netlists [dict get $results($key) netlists] }
foreach pair [lsort -unique $netlists] {
    lassign $pair extracted schematics
    if {$extracted eq ""} {
        add "The figures are from the schematic view of every cell ($schematics)."
    } else {
        add "The figures are from the extracted layouts of $extracted (netlists that signoff extracted, in each run's netlists folder) with the schematics of $schematics."
    }
}
add "" "signoff printed this view for the calls:" ""
foreach view $views { add "- $view" }
add ""
if {[llength $drawn]} {
    add "At the time of the run signoff/hogtide.toml gave a layout key to [join $drawn {, }]. The line above is the view as signoff printed it." ""
} else {
    add "At the time of the run no cell of signoff/hogtide.toml had a layout key, so no extracted netlist was simulated." ""
}

add "Cases" "-----" ""
add "The corners ss_cold, ss_hot and ff_hot are the specification's, and ff_wcs, tt_wcs and tt_bcs are added in $config, which includes signoff/hogtide.toml. Each corner's own input and temperature are replaced by the sweep." ""
add ".. list-table::" "   :header-rows: 1" "" "   * - Corner" [cell Transistors] [cell "Resistors and capacitors"] [cell Bipolars] [cell "Defined in"]
foreach {corner process passives hbt defined} $cases {
    add "   * - $corner" [cell $process] [cell $passives] [cell $hbt] [cell $defined]
}
add ""

add "How the sweep meets the rows" "----------------------------" ""
add "- \`--at vdd=1.5,2.0 --at temp=-20,85\` replaces the corner's input and temperature and also a row's own. The rows that fix the input at 1.5 V in their \`at\` (psr_100k, undershoot, their stretch rows and the edge rows dropout_recovery, power_up_time and power_up_overshoot) therefore ran and were judged at 2.0 V as well, outside the condition that the specification states for them. At 2.0 V dropout_recovery dips from 2.0 to 1.25 V and back, and power_up ramps the input from 0 to 2.0 V in 10 us."
add "- \`--corner\` replaces each row's corners, so regulation_tt, which the specification holds at tt alone, ran at every case."
add "- The loads are the rows' own. Rows with \`iload\` in their \`at\` ran at each of those loads, and load_step runs its own 0.1 to 10 mA program."
add "- A stretch row gates nothing and is printed for reference." ""

add "Results" "-------" ""
add "Each table gives a row's worst figure over the four crossings of input and temperature (and over the row's loads) at each corner, where it fell, the row's limit and signoff's verdict. Run CORNER of bench BENCH is in $outroot/CORNER.BENCH, with its output in $outroot/CORNER.BENCH.log." ""
set misses {}
foreach {bench block} $benches {
    add $bench [string repeat ~ [string length $bench]] ""
    add ".. list-table::" "   :header-rows: 1" "" "   * - Corner" [cell Row] [cell Worst] [cell "vdd (V)"] [cell "temp (C)"] [cell Load] [cell Limit] [cell Verdict]
    foreach {corner process passives hbt defined} $cases {
        foreach row [dict get $results($bench,$corner) rows] {
            set name [dict get $row row]
            set where [dict get $row where]
            set figure "[dict get $row worst] [dict get $row unit]"
            set limit [dict get $row limit]
            set status [dict get $row status]
            set vdd [expr {[dict exists $where vdd] ? [dict get $where vdd] : "not given"}]
            set temp [expr {[dict exists $where temp] ? [dict get $where temp] : "not given"}]
            set load [load_text $where]
            add "   * - $corner" [cell $name] [cell $figure] [cell $vdd] [cell $temp] [cell $load] [cell $limit] [cell $status]
            if {![string match "met*" $status]} {
                lappend misses "$corner, $bench, $name: $figure at $vdd V, $temp C, load $load, against $limit ($status, [dict get $row spread])"
            }
        }
    }
    add ""
}

add "Misses" "------" ""
if {[llength $misses]} {
    add "Each miss gives the row's worst figure at its corner." ""
    foreach miss $misses { add "- $miss" }
} else {
    add "No row missed at any case."
}
add ""

add "Bench messages" "--------------" ""
set any 0
foreach {bench block} $benches {
    foreach {corner process passives hbt defined} $cases {
        foreach item [dict get $results($bench,$corner) messages] {
            lassign $item run message
            add "- $bench, $run: $message"
            set any 1
        }
    }
}
if {!$any} { add "No bench printed a message about a failed window, operating point or loop in any run." }
add ""

add "Commands" "--------" ""
add "The note was made by \`make netlists\` and then \`make crossings\`, which ran these calls:" "" "::" ""
foreach command $commands { add "   $command" }

set f [open $note w]
puts $f [join $lines \n]
close $f
puts "crossings: wrote $note, [llength $misses] miss(es)"
