# ----------------------------------------------------------------------------
# held_bench.test  Sums and figures of a held bench run as two halves
# ----------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts held_bench.tcl]

# ----------------------------------------------------------------------------
# Window lines
# ----------------------------------------------------------------------------
test held-1.1 {window lines are read by name among other log lines} -body {
    held::windows "Circuit: eff\nwindow main 1.25e-05\nnote: x\nwindow early -2E-07\n" front
} -result {main 1.25e-05 early -2E-07}

test held-1.2 {a garbled current fails} -body {
    held::windows "window main 1.2e-05\nwindow early nan\n" house
} -returnCodes error -result {garbled window line in the house half: 'window early nan'}

test held-1.3 {a half that logs no window fails} -body {
    held::windows "Error: Transient op failed\n" front
} -returnCodes error -result {the front half logged no window}

test held-1.4 {an infinite current fails} -body {
    held::windows "window main inf\n" front
} -returnCodes error -result {garbled window line in the front half: 'window main inf'}

# ----------------------------------------------------------------------------
# Sums
# ----------------------------------------------------------------------------
test held-2.1 {each window is the sum of its halves} -body {
    held::add {main 12e-6 early 11e-6} {early -0.5e-6 main -0.2e-6}
} -result {main 1.18e-5 early 1.05e-5}

test held-2.2 {halves with different windows fail} -body {
    held::add {main 12e-6 early 11e-6} {main -0.2e-6}
} -returnCodes error -match glob -result {the halves logged different windows: *}

# ----------------------------------------------------------------------------
# Figures from known currents
# ----------------------------------------------------------------------------
# 12.5 uA into 1.2 V from -10 dBm (100 uW) is 15%; the early window's 0.5 uA
# less gives a drift of +0.6 point, and the sign follows the order.
test held-3.1 {efficiency and drift from the summed windows} -body {
    held::figures efficiency {main 12.5e-6 early 12e-6} 1.2 -10
} -result {{efficiency_pct = 15} {drift_pct = 0.6}}

test held-3.2 {a falling window gives a negative drift} -body {
    held::figures efficiency {main 12e-6 early 12.5e-6} 1.2 -10
} -result {{efficiency_pct = 14.4} {drift_pct = -0.6}}

test held-3.3 {doubling the available power halves the efficiency} -body {
    lindex [held::figures efficiency {main 12.5e-6 early 12.5e-6} 1.2 [expr {-10 + 10*log10(2)}]] 0
} -result {efficiency_pct = 7.5}

test held-3.4 {charge in nA} -body {
    held::figures charge {main 8.85e-08}
} -result {{charge_na = 88.5}}

test held-3.5 {crossing between the holds around zero, holds in any order} -body {
    lindex [held::figures crossing {1.6 20e-9 1.4 100e-9 1.8 -60e-9}] end
} -result {vstore_v = 1.6500}

test held-3.6 {an efficiency without its early window fails} -body {
    held::figures efficiency {main 12.5e-6} 1.2 -10
} -returnCodes error -result {no window named early}

test held-3.7 {an unknown kind fails} -body {
    held::figures power {main 1e-6}
} -returnCodes error -result {unknown kind 'power'}

cleanupTests
