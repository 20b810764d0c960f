# ============================================================================
# run_tests.tcl  Runs every tcltest file under tests
# ============================================================================

package require tcltest 2

set folder [file dirname [file normalize [info script]]]
set failed 0
set total  0

foreach path [lsort [glob -nocomplain -directory $folder *.test]] {
    puts "== [file tail $path]"

    # each file runs in its own interpreter, so results cannot leak across
    set status [catch {exec [info nameofexecutable] $path 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> count passed skipped failures]} {
        puts "no tcltest summary from [file tail $path]"
        incr failed
        continue
    }
    incr total $count
    if {$status || $failures > 0 || $skipped > 0} {
        incr failed
    }
}

if {$total == 0} {
    puts "no tests ran"
    exit 1
}
if {$failed} {
    puts "FAILED: $failed test file(s)"
    exit 1
}
puts "all $total tests passed"
