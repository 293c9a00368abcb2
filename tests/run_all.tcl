#!/usr/bin/env tclsh
# ============================================================================
# run_all.tcl    Runs every test script and sums their results
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set passed 0
set failed 0
set scripts [lsort [glob -nocomplain tests/test_*.tcl]]
if {![llength $scripts]} {
    puts stderr "run_all: no test scripts found"
    exit 1
}

foreach script $scripts {
    puts "---- $script"
    set status [catch {exec [info nameofexecutable] $script 2>@1} output]
    puts $output
    set last [lindex [split [string trim $output] "\n"] end]
    if {![regexp {^(\d+) passed, (\d+) failed$} $last -> good bad]} {
        puts "run_all: $script ended without a result line"
        incr failed
        continue
    }
    incr passed $good
    incr failed $bad
    if {$status && !$bad} {
        puts "run_all: $script exited with an error"
        incr failed
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
