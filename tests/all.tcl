# ----------------------------------------------------------------------------
# all.tcl  Runs every Tcl test file of the project
# ----------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
foreach file [lsort [glob -directory $here *.test]] {
    set output [exec [info nameofexecutable] $file 2>@1]
    puts $output
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        incr passed $pass
        incr failed $fail
        if {$skip > 0} {
            puts "$file: $skip skipped"
            incr failed $skip
        }
    } else {
        puts "$file: no tcltest summary"
        incr failed
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
