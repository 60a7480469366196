source [file join [file dirname [info script]] lib.tcl]

set passed 0
set failed 0
set files [lsort [glob -nocomplain -directory tests test_*.tcl]]
foreach file $files {
    catch {exec [info nameofexecutable] $file 2>@1} out
    puts [regsub {\n?child process exited abnormally$} $out ""]
    if {[catch {tcltest_counts $out} counts]} {
        puts "test: $file gave no tcltest summary; counted as one failure"
        incr failed
        continue
    }
    lassign $counts total p skipped f
    incr passed $p
    incr failed $f
}
if {![llength $files]} { puts "test: no tests/test_*.tcl" }
puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
