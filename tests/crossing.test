# ----------------------------------------------------------------------------
# crossing.test  Zero crossing of the light bench's net charge current
# ----------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts crossing.tcl]

proc points {args} {
    set lines {}
    foreach {volts current} $args {
        lappend lines "point $volts $current"
    }
    return [join $lines \n]
}

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
test crossing-1.1 {interpolates between the holds around zero} -body {
    lassign [crossing::find [crossing::parse [points 1.4 100 1.6 20 1.8 -60]]] volts kind
    list [format %.4f $volts] $kind
} -result {1.6500 crossing}

test crossing-1.2 {a doubled current moves the crossing} -body {
    lassign [crossing::find [crossing::parse [points 1.4 100 1.6 40 1.8 -60]]] volts
    format %.4f $volts
} -result {1.6800}

test crossing-1.3 {a current rising with voltage is refused} -body {
    crossing::find [crossing::parse [points 1.4 -100 1.6 -20 1.8 60]]
} -returnCodes error -result {current does not fall with voltage below 1.600 V}

test crossing-1.4 {log lines between points are skipped} -body {
    set text "Circuit: light\npoint 1.4 50\nNo. of Data Rows : 12\npoint 1.6 -50\n"
    lassign [crossing::find [crossing::parse $text]] volts
    format %.4f $volts
} -result {1.5000}

# ----------------------------------------------------------------------------
# Order of the holds
# ----------------------------------------------------------------------------
test crossing-2.1 {holds logged high to low give the same crossing} -body {
    lassign [crossing::find [crossing::parse [points 1.8 -60 1.6 20 1.4 100]]] volts
    format %.4f $volts
} -result {1.6500}

test crossing-2.2 {holds logged out of order give the same crossing} -body {
    lassign [crossing::find [crossing::parse [points 1.6 20 1.8 -60 1.4 100]]] volts
    format %.4f $volts
} -result {1.6500}

# ----------------------------------------------------------------------------
# Ends of the range
# ----------------------------------------------------------------------------
test crossing-3.1 {positive at every hold reads the highest hold} -body {
    crossing::find [crossing::parse [points 1.4 300 1.6 200 1.8 90]]
} -result {1.8 above}

test crossing-3.2 {negative at every hold extrapolates below the lowest} -body {
    lassign [crossing::find [crossing::parse [points 1.4 -10 1.6 -30 1.8 -90]]] volts kind
    list [format %.4f $volts] $kind
} -result {1.3000 below}

# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------
test crossing-4.1 {no points fails} -body {
    crossing::parse "Circuit: light\nno points here\n"
} -returnCodes error -result {need at least two held points, found 0}

test crossing-4.2 {one point fails} -body {
    crossing::parse [points 1.4 100]
} -returnCodes error -result {need at least two held points, found 1}

test crossing-4.3 {a garbled current fails} -body {
    crossing::parse "point 1.4 100\npoint 1.6 nan?\n"
} -returnCodes error -result {garbled point line: 'point 1.6 nan?'}

test crossing-4.4 {a short line fails} -body {
    crossing::parse "point 1.4 100\npoint 1.6\n"
} -returnCodes error -result {garbled point line: 'point 1.6'}

cleanupTests
