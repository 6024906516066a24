# ----------------------------------------------------------------------------
# model_fit.test  Model parameter fit from the transistor-run logs
# ----------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
set script [file join [file dirname [file normalize [info script]]] .. scripts model_fit.tcl]
source $script

# Known harvester
array set known {
    voc_high   2.3
    rout_high  90e3
    voc_low    1.2
    rout_low   90e3
    ihk0       150e-9
    ghk        100e-9
    v_clamp    1.8
}
set known(v_slope) [expr {0.05 / log(10)}]

# Input at every hold: volts vrf gin cin
set hold_inputs {
    0.3  0.70  1.0e-4  1.0e-12
    1.1  0.90  2.0e-4  1.4e-12
    1.2  1.50  9.0e-4  9.0e-12
    1.3  1.10  3.0e-4  1.8e-12
}

set monitor_log "wake0               =  1.620000e+00\nsleep0 = 1.35\nwake1 = 1.78\nsleep1 = 1.5\n"

proc draw_amps {volts {limiter 1.0}} {
    global known
    expr {$known(ihk0) + $known(ghk) * $volts
          + $limiter * 1e-6 * exp(($volts - $known(v_clamp)) / $known(v_slope))}
}

proc multiplier_amps {volts} {
    global known
    set side [expr {$volts >= 1.0 ? "high" : "low"}]
    expr {($known(voc_$side) - $volts) / $known(rout_$side)}
}

proc arrange {lines order} {
    switch -- $order {
        reversed { set lines [lreverse $lines] }
        shuffled {
            set count [llength $lines]
            set lines [lmap step [lsearch -all $lines *] {
                lindex $lines [expr {($step * 3 + 1) % $count}]
            }]
        }
    }
    join $lines \n
}

# Draw sweep from 0 to 1.95 V in 50 mV steps
proc draw_log {{order increasing} {limiter 1.0}} {
    set lines {}
    for {set step 0} {$step < 40} {incr step} {
        set volts [expr {$step * 0.05}]
        lappend lines [format "draw %.2f %.12g" $volts [expr {[draw_amps $volts $limiter] * 1e9}]]
    }
    arrange $lines $order
}

# Options: -order, -skip (hold voltages), -inet (dict of volts and logged nA)
proc held_log {args} {
    global hold_inputs
    set options [dict merge {-order increasing -skip {} -inet {}} $args]
    set lines {}
    foreach {volts vrf gin cin} $hold_inputs {
        if {$volts in [dict get $options -skip]} continue
        if {[dict exists $options -inet $volts]} {
            set inet [dict get $options -inet $volts]
        } else {
            set inet [expr {([multiplier_amps $volts] - [draw_amps $volts]) * 1e9}]
        }
        lappend lines [format "point %s %.12g %s %s %s" $volts $inet $vrf $gin $cin]
    }
    set body [arrange $lines [dict get $options -order]]
    return "Circuit: nunrect model fit\nDoing analysis at TEMP = 27.000000\n$body\nNo. of Data Rows : 5012\n"
}

proc fitted {names params} {
    lmap name $names {format %.6g [dict get $params $name]}
}

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
test model_fit-1.1 {holds on known lines give the output lines back} -body {
    set params [model_fit::fit [held_log] [draw_log] $monitor_log]
    fitted {voc_high rout_high voc_low rout_low} $params
} -result {2.3 90000 1.2 90000}

test model_fit-1.10 {the low hold moves only the low open-circuit voltage} -body {
    set base  [model_fit::fit [held_log] [draw_log] $monitor_log]
    set moved [model_fit::fit [held_log -inet {0.3 4000}] [draw_log] $monitor_log]
    list [fitted {voc_high rout_high rout_low} $moved] \
         [expr {[dict get $moved voc_low] < [dict get $base voc_low]}]
} -result {{2.3 90000 90000} 1}

test model_fit-1.2 {the housekeeping line comes from the draw at 1.0 and 1.4 V} -body {
    set params [model_fit::fit [held_log] [draw_log] $monitor_log]
    fitted {ihk0 ghk} $params
} -result {1.5e-07 1e-07}

test model_fit-1.3 {the limiter's knee and slope come back} -body {
    set params [model_fit::fit [held_log] [draw_log] $monitor_log]
    fitted {v_clamp i_clamp v_slope} $params
} -result {1.8 1e-06 0.0217147}

test model_fit-1.4 {input figures are the means over the high line's holds} -body {
    set params [model_fit::fit [held_log] [draw_log] $monitor_log]
    fitted {vrf0 g_in c_in} $params
} -result {1 0.00025 1.6e-12}

test model_fit-1.5 {defaults and monitor thresholds are written through} -body {
    set params [model_fit::fit [held_log] [draw_log] $monitor_log]
    lmap name {freq0 pin0_dbm v_bias wake0 sleep0 wake1 sleep1} {dict get $params $name}
} -result {915e6 -10 0.8 1.620000e+00 1.35 1.78 1.5}

test model_fit-1.6 {options replace the defaults} -body {
    set params [model_fit::fit [held_log] [draw_log] $monitor_log \
                    -v_bias 0.75 -freq0 868e6 -pin0_dbm -14]
    lmap name {freq0 pin0_dbm v_bias} {dict get $params $name}
} -result {868e6 -14 0.75}

test model_fit-1.7 {an unknown option fails} -body {
    model_fit::fit [held_log] [draw_log] $monitor_log -vbias 0.75
} -returnCodes error -result {unknown option -vbias}

test model_fit-1.8 {the judged point is the net current at 1.2 V in uA} -body {
    list [format %.4f [model_fit::judged [held_log]]] \
         [format %.4f [model_fit::judged [held_log -inet {1.2 -2500}]]]
} -result {11.9522 -2.5000}

test model_fit-1.9 {the parameter file has its header and every name in order} -setup {
    set path [makeFile {} model_fit.par]
    set order {
        freq0 pin0_dbm vrf0 g_in c_in voc_high rout_high voc_low rout_low
        v_bias ihk0 ghk v_clamp i_clamp v_slope wake0 sleep0 wake1 sleep1
    }
} -body {
    set params [model_fit::fit [held_log] [draw_log] $monitor_log]
    model_fit::write_parameters $path $params
    set lines [split [viewFile model_fit.par] \n]
    set names [lmap line [lrange $lines 1 end] {lindex $line 0}]
    set values [lmap line [lrange $lines 1 end] {format %.6g [lindex $line 1]}]
    list [string match "# Generated by scripts/model_fit.tcl*do not edit" [lindex $lines 0]] \
         [expr {$names eq [join $order]}] \
         [expr {$values eq [fitted $order $params]}] \
         [lindex $lines 1]
} -cleanup {
    removeFile model_fit.par
} -result {1 1 1 {freq0      915000000}}

# ----------------------------------------------------------------------------
# Judged hold and order
# ----------------------------------------------------------------------------
test model_fit-2.1 {the current at the judged hold changes no parameter} -body {
    set reference [model_fit::fit [held_log] [draw_log] $monitor_log]
    lmap current {0 5000 -5000 1e6} {
        expr {[model_fit::fit [held_log -inet [list 1.2 $current]] [draw_log] $monitor_log] eq $reference}
    }
} -result {1 1 1 1}

test model_fit-2.2 {holds and draw lines logged high to low give the same fit} -body {
    set reference [model_fit::fit [held_log] [draw_log] $monitor_log]
    expr {[model_fit::fit [held_log -order reversed] [draw_log reversed] $monitor_log] eq $reference}
} -result 1

test model_fit-2.3 {holds and draw lines logged out of order give the same fit} -body {
    set reference [model_fit::fit [held_log] [draw_log] $monitor_log]
    set shuffled [model_fit::fit [held_log -order shuffled] [draw_log shuffled] $monitor_log]
    list [string match "point 1.1*" [lindex [split [held_log -order shuffled] \n] 2]] \
         [expr {$shuffled eq $reference}]
} -result {1 1}

test model_fit-2.4 {a model above the transistor value} -body {
    format %.4f [model_fit::error_pct 12.0 10.0]
} -result {20.0000}

test model_fit-2.5 {a model below the transistor value} -body {
    list [format %.4f [model_fit::error_pct 10.0 12.0]] [format %.4f [model_fit::error_pct 8.0 10.0]]
} -result {16.6667 20.0000}

test model_fit-2.6 {a negative transistor value gives a positive error} -body {
    format %.4f [model_fit::error_pct -9.0 -10.0]
} -result {10.0000}

# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------
test model_fit-3.1 {a non-number in a point line fails} -body {
    model_fit::fit "[held_log]\npoint 1.1 nan 1.0 2e-4 1e-12\n" [draw_log] $monitor_log
} -returnCodes error -result {garbled point line: 'point 1.1 nan 1.0 2e-4 1e-12'}

test model_fit-3.2 {a short point line fails} -body {
    model_fit::parse_held "point 1.3 10000 1.1 3e-4\n"
} -returnCodes error -result {garbled point line: 'point 1.3 10000 1.1 3e-4'}

test model_fit-3.3 {a missing 1.3 V hold fails} -body {
    model_fit::fit [held_log -skip 1.3] [draw_log] $monitor_log
} -returnCodes error -result {no hold at 1.3 V}

test model_fit-3.4 {a current rising on the high line fails} -body {
    model_fit::fit [held_log -inet {1.3 20000}] [draw_log] $monitor_log
} -returnCodes error -result {current does not fall with voltage on the high line (1.1 to 1.3 V)}

test model_fit-3.5 {a missing 0.3 V hold fails} -body {
    model_fit::fit [held_log -skip 0.3] [draw_log] $monitor_log
} -returnCodes error -result {no hold at 0.3 V}

test model_fit-3.6 {a draw that never reaches 10 uA of excess fails} -body {
    model_fit::fit [held_log] [draw_log increasing 0.005] $monitor_log
} -returnCodes error -result {excess draw never reaches 10 uA in the draw table}

test model_fit-3.7 {a hold outside the draw table fails} -body {
    set draw [join [lrange [split [draw_log] \n] 10 end] \n]
    model_fit::fit [held_log] $draw $monitor_log
} -returnCodes error -result {0.3 V is outside the draw table (0.50 to 1.95 V)}

test model_fit-3.8 {fewer than ten draw lines fail} -body {
    model_fit::parse_draw [join [lrange [split [draw_log] \n] 0 8] \n]
} -returnCodes error -result {need at least 10 draw lines, found 9}

test model_fit-3.9 {a repeated draw voltage fails} -body {
    model_fit::parse_draw "[draw_log]\ndraw 1.00 250\n"
} -returnCodes error -match glob -result {draw voltages are not strictly increasing at 1.00 V}

test model_fit-3.10 {a missing monitor value fails} -body {
    model_fit::fit [held_log] [draw_log] "wake0 = 1.62\nsleep0 = 1.35\nwake1 = 1.78\n"
} -returnCodes error -result {no sleep1 in the monitor log}

test model_fit-3.11 {a garbled monitor value fails} -body {
    model_fit::parse_monitor "wake0 = failed\nsleep0 = 1.35\nwake1 = 1.78\nsleep1 = 1.5\n"
} -returnCodes error -result {garbled monitor value: 'wake0 = failed'}

test model_fit-3.12 {a missing judged hold fails} -body {
    model_fit::judged [held_log -skip 1.2]
} -returnCodes error -result {no hold at 1.2 V}

test model_fit-3.13 {a zero transistor value fails} -body {
    model_fit::error_pct 1.0 0
} -returnCodes error -result {transistor value is zero}

test model_fit-3.14 {a transistor value that is not a number fails} -body {
    model_fit::error_pct 1.0 n/a
} -returnCodes error -result {transistor value is not a number: 'n/a'}

test model_fit-3.15 {a missing log file fails} -setup {
    set run [makeDirectory model_fit_run]
    makeFile [held_log] held.log $run
    makeFile $monitor_log monitor.log $run
} -body {
    model_fit::read_run $run
} -cleanup {
    removeDirectory model_fit_run
} -returnCodes error -match glob -result {no draw log at */model_fit_run/draw.log}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
test model_fit-4.1 {a good run folder writes the file and prints the judged current} -setup {
    set run [makeDirectory model_fit_run]
    makeFile [held_log] held.log $run
    makeFile [draw_log] draw.log $run
    makeFile $monitor_log monitor.log $run
    set out [file join $run model.par]
} -body {
    set code [catch {exec [info nameofexecutable] $script $run $out} printed]
    list $code $printed [file exists $out] [lindex [split [viewFile model.par $run] \n] 6]
} -cleanup {
    removeDirectory model_fit_run
} -result {0 {judged_ua = 11.9522} 1 {voc_high   2.3}}

test model_fit-4.2 {a missing log exits 1 with the reason on stderr} -setup {
    set run [makeDirectory model_fit_run]
    makeFile [held_log] held.log $run
    makeFile $monitor_log monitor.log $run
    set errors [file join $run stderr.txt]
    set out [file join $run model.par]
} -body {
    catch {exec [info nameofexecutable] $script $run $out 2> $errors} printed options
    list [lindex [dict get $options -errorcode] 0] [lindex [dict get $options -errorcode] 2] \
         [string trim [viewFile stderr.txt $run]] [file exists $out]
} -cleanup {
    removeDirectory model_fit_run
} -match glob -result {CHILDSTATUS 1 {model_fit: no draw log at */draw.log} 0}

cleanupTests
