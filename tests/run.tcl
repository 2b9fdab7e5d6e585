# Project test runner

set folder [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set broken {}

# Run each test file and read its closing count
foreach path [lsort [glob -directory $folder test_*.tcl]] {
    set name [file tail $path]
    puts "== $name"
    flush stdout
    set status [catch {exec tclsh $path 2>@1} output]
    puts $output
    if {[regexp {Total\s+\d+\s+Passed\s+(\d+)\s+Skipped\s+\d+\s+Failed\s+(\d+)} $output -> good bad]
        || [regexp -line {^(\d+) passed, (\d+) failed} $output -> good bad]} {
        incr passed $good
        incr failed $bad
        if {$status && $bad == 0} {
            lappend broken "$name exited with an error"
        }
    } else {
        lappend broken "$name printed no closing count"
    }
}

# Report the sum
foreach problem $broken {
    puts "broken: $problem"
}
incr failed [llength $broken]
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
