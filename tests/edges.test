# ----------------------------------------------------------------------------
# edges.test  EN edges counted in the edges bench's trace
# ----------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts edges.tcl]

# A trace of 1 us points on a 1.5 V storage, counted from the first point.
# Each argument is EN at one point.
proc levels {args} {
    set lines [list " time              v(en)             v(vstore)         counted"]
    set time 0
    foreach en $args {
        lappend lines [format " %.10e %.10e %.10e %.10e" [expr {$time * 1e-6}] $en 1.5 1]
        incr time
    }
    return [join $lines \n]
}

proc tally {text} {
    edges::count [edges::parse $text]
}

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
test edges-1.1 {one clean rise} -body {
    tally [levels 0 0 0.2 1.5 1.5 1.5]
} -result {1 0}

test edges-1.2 {chatter at the wake point} -body {
    tally [levels 0 1.5 0 1.5 0 1.5 1.5]
} -result {3 2}

test edges-1.3 {a fall alone counts as a fall} -body {
    tally [levels 1.5 1.5 0 0]
} -result {0 1}

test edges-1.4 {EN is high above half of VSTORE} -body {
    list [tally [levels 0 0.8 0]] [tally [levels 0 0.7 0]]
} -result {{1 1} {0 0}}

test edges-1.5 {the threshold follows VSTORE} -body {
    set text " time v(en) v(vstore) counted\n0 0.0 1.0 1\n1e-6 0.6 1.0 1\n2e-6 0.6 1.4 1"
    tally $text
} -result {1 1}

test edges-1.6 {changes before the count starts are left out} -body {
    set text " time v(en) v(vstore) counted\n0 0 1.5 0\n1e-6 1.5 1.5 0\n2e-6 0 1.5 0\n3e-6 0 1.5 1\n4e-6 1.5 1.5 1"
    tally $text
} -result {1 0}

test edges-1.7 {the trailing spaces of wrdata are read} -body {
    tally " time v(en) v(vstore) counted \n 0 0 1.5 1 \n 1e-6 1.5 1.5 1 \n"
} -result {1 0}

# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------
test edges-2.1 {an empty trace fails} -body {
    tally ""
} -returnCodes error -result {no trace header: ''}

test edges-2.2 {a trace without a header fails} -body {
    tally "0 0 1.5 1\n1e-6 1.5 1.5 1"
} -returnCodes error -result {no trace header: '0 0 1.5 1'}

test edges-2.3 {a line with a missing column fails} -body {
    tally " time v(en) v(vstore) counted\n0 0 1.5 1\n1e-6 1.5 1"
} -returnCodes error -result {garbled trace line: '1e-6 1.5 1'}

test edges-2.4 {a value that is not a number fails} -body {
    tally " time v(en) v(vstore) counted\n0 0 1.5 1\n1e-6 nan 1.5 1"
} -returnCodes error -result {garbled trace line: '1e-6 nan 1.5 1'}

test edges-2.5 {a word in place of a number fails} -body {
    tally " time v(en) v(vstore) counted\n0 0 1.5 1\n1e-6 high 1.5 1"
} -returnCodes error -result {garbled trace line: '1e-6 high 1.5 1'}

test edges-2.6 {a header with one point fails} -body {
    tally " time v(en) v(vstore) counted\n0 0 1.5 1"
} -returnCodes error -result {need at least two time points, found 1}

test edges-2.7 {a missing trace file fails the post-processing} -body {
    set folder [makeDirectory edges_missing]
    set script [file join [file dirname [file normalize [info script]]] .. scripts edges.tcl]
    set env(SIGNOFF_DIR) $folder
    catch {exec [info nameofexecutable] $script} message
    string match "*couldn't open*edges.dat*" $message
} -cleanup {
    removeDirectory edges_missing
    unset env(SIGNOFF_DIR)
} -result 1

cleanupTests
