# ----------------------------------------------------------------------------
# model_fit.tcl  Real-number model parameters from transistor-run logs
# ----------------------------------------------------------------------------
# A run folder holds three logs: held.log (VSTORE held in a staircase with RF
# on), draw.log (RF-off sweep of the storage draw) and monitor.log (the four
# thresholds). Currents are logged in nA, and the parameter file is in SI
# units.

namespace eval model_fit {
    variable names {
        freq0 pin0_dbm vrf0 g_in c_in voc_high rout_high voc_low rout_low
        v_bias ihk0 ghk v_clamp i_clamp v_slope wake0 sleep0 wake1 sleep1
    }
    variable thresholds {wake0 sleep0 wake1 sleep1}
    variable judged_volts 1.2
    # holds of the compensated line, either side of the judged point and
    # close to it, since the held current bends over 1.0 to 1.4 V at the
    # slow corner; and the one hold of the uncompensated region
    variable high_holds   {1.1 1.3}
    variable low_hold     0.3
    variable hold_match   1e-3
    variable draw_rows    10
    variable i_clamp      1e-6
    variable i_slope      1e-5
}

# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------
proc model_fit::is_number {value} {
    expr {[string is double -strict $value] && $value == $value && abs($value) < Inf}
}

# Returns {volts inet_na vrf_v gin_s cin_f} a hold, lowest hold first.
proc model_fit::parse_held {text} {
    set holds {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] ne "point"} continue
        if {[llength $fields] != 6} {
            error "garbled point line: '$line'"
        }
        foreach value [lrange $fields 1 end] {
            if {![is_number $value]} {
                error "garbled point line: '$line'"
            }
        }
        lappend holds [lrange $fields 1 end]
    }
    return [lsort -real -index 0 $holds]
}

# Returns {volts idraw_na} a row, lowest voltage first.
proc model_fit::parse_draw {text} {
    variable draw_rows
    set rows {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] ne "draw"} continue
        lassign $fields tag volts current
        if {[llength $fields] != 3 || ![is_number $volts] || ![is_number $current]} {
            error "garbled draw line: '$line'"
        }
        lappend rows [list $volts $current]
    }
    if {[llength $rows] < $draw_rows} {
        error "need at least $draw_rows draw lines, found [llength $rows]"
    }

    set rows [lsort -real -index 0 $rows]
    for {set index 1} {$index < [llength $rows]} {incr index} {
        if {[lindex $rows $index 0] <= [lindex $rows [expr {$index - 1}] 0]} {
            error "draw voltages are not strictly increasing at [lindex $rows $index 0] V"
        }
    }
    return $rows
}

proc model_fit::parse_monitor {text} {
    variable thresholds
    set values {}
    foreach line [split $text \n] {
        if {![regexp {^\s*(wake[01]|sleep[01])\s*=(.*)$} $line -> name value]} continue
        set value [string trim $value]
        if {![is_number $value]} {
            error "garbled monitor value: '$line'"
        }
        dict set values $name $value
    }
    foreach name $thresholds {
        if {![dict exists $values $name]} {
            error "no $name in the monitor log"
        }
    }
    return $values
}

# ----------------------------------------------------------------------------
# Table look-ups
# ----------------------------------------------------------------------------
proc model_fit::hold {holds volts} {
    variable hold_match
    foreach hold $holds {
        if {abs([lindex $hold 0] - $volts) <= $hold_match} {
            return $hold
        }
    }
    error "no hold at $volts V"
}

proc model_fit::interpolate {rows volts} {
    set low  [lindex $rows 0 0]
    set high [lindex $rows end 0]
    if {$volts < $low || $volts > $high} {
        error "$volts V is outside the draw table ($low to $high V)"
    }
    for {set index 1} {$index < [llength $rows]} {incr index} {
        lassign [lindex $rows [expr {$index - 1}]] v0 i0
        lassign [lindex $rows $index] v1 i1
        if {$volts <= $v1} {
            return [expr {$i0 + ($i1 - $i0) * ($volts - $v0) / ($v1 - $v0)}]
        }
    }
}

# Lowest voltage where the excess over the housekeeping line reaches level.
proc model_fit::excess_voltage {rows ihk0 ghk level} {
    set previous {}
    foreach row $rows {
        lassign $row volts current
        set excess [expr {$current - $ihk0 - $ghk * $volts}]
        if {$excess >= $level} {
            if {$previous eq {}} {
                return $volts
            }
            lassign $previous v0 e0
            return [expr {$v0 + ($volts - $v0) * ($level - $e0) / ($excess - $e0)}]
        }
        set previous [list $volts $excess]
    }
    error "excess draw never reaches [format %g [expr {$level * 1e6}]] uA in the draw table"
}

# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------
# Returns {voc rout} through two holds given as {volts amps}.
proc model_fit::line {name first second} {
    lassign $first va ia
    lassign $second vb ib
    if {$ia > $ib} {
        set rout [expr {($vb - $va) / ($ia - $ib)}]
    } else {
        set rout 0
    }
    if {!($rout > 0 && $rout < Inf)} {
        error "current does not fall with voltage on the $name line ($va to $vb V)"
    }
    return [list [expr {$va + $ia * $rout}] $rout]
}

proc model_fit::fit {held_text draw_text monitor_text args} {
    variable names
    variable thresholds
    variable i_clamp
    variable i_slope
    variable high_holds
    variable low_hold
    lassign $high_holds v1 v2

    set options {-v_bias 0.8 -freq0 915e6 -pin0_dbm -10}
    foreach {option value} $args {
        if {![dict exists $options $option]} {
            error "unknown option $option"
        }
        if {![is_number $value]} {
            error "option $option needs a number, got '$value'"
        }
        dict set options $option $value
    }

    set holds   [parse_held $held_text]
    set rows    [lmap row [parse_draw $draw_text] {
        list [lindex $row 0] [expr {[lindex $row 1] * 1e-9}]
    }]
    set monitor [parse_monitor $monitor_text]

    # Multiplier current at the fit holds
    # The 1.2 V hold is never looked up here, because it is the point the model
    # is judged at and a fit through it would agree by construction.
    foreach volts [list $low_hold $v1 $v2] {
        lassign [hold $holds $volts] hold_volts inet vrf gin cin
        set amps [expr {$inet * 1e-9 + [interpolate $rows $hold_volts]}]
        set fit_point($volts) [list $hold_volts $amps $vrf $gin $cin]
    }

    # Output lines
    # Below the bias's least supply the multiplier runs uncompensated. Its
    # resistance is taken as the compensated one's, and the single low hold
    # sets its open-circuit voltage, because the onset of the feed bias
    # between 0.6 and 1.0 V bends any line drawn through two low holds.
    lassign [line high $fit_point($v1) $fit_point($v2)] p(voc_high) p(rout_high)
    set p(rout_low) $p(rout_high)
    lassign $fit_point($low_hold) low_volts low_amps
    set p(voc_low) [expr {$low_volts + $low_amps * $p(rout_low)}]

    # Input at the fit point
    foreach name {vrf0 g_in c_in} column {2 3 4} {
        set p($name) [expr {([lindex $fit_point($v1) $column] + [lindex $fit_point($v2) $column]) / 2.0}]
    }

    # Housekeeping line
    set d10 [interpolate $rows 1.0]
    set d14 [interpolate $rows 1.4]
    set p(ghk)  [expr {($d14 - $d10) / 0.4}]
    set p(ihk0) [expr {$d10 - $p(ghk) * 1.0}]

    # Limiter
    set p(i_clamp) $i_clamp
    set p(v_clamp) [excess_voltage $rows $p(ihk0) $p(ghk) $i_clamp]
    set v_high     [excess_voltage $rows $p(ihk0) $p(ghk) $i_slope]
    set p(v_slope) [expr {($v_high - $p(v_clamp)) / log($i_slope / $i_clamp)}]

    # Options and monitor
    foreach name {v_bias freq0 pin0_dbm} {
        set p($name) [dict get $options -$name]
    }
    foreach name $thresholds {
        set p($name) [dict get $monitor $name]
    }

    set params {}
    foreach name $names {
        dict set params $name $p($name)
    }
    return $params
}

# ----------------------------------------------------------------------------
# Judged point
# ----------------------------------------------------------------------------
proc model_fit::judged {held_text} {
    variable judged_volts
    set inet [lindex [hold [parse_held $held_text] $judged_volts] 1]
    return [expr {$inet / 1000.0}]
}

proc model_fit::error_pct {model transistor} {
    if {![is_number $model]} {
        error "model value is not a number: '$model'"
    }
    if {![is_number $transistor]} {
        error "transistor value is not a number: '$transistor'"
    }
    if {$transistor == 0} {
        error "transistor value is zero"
    }
    return [expr {100.0 * abs($model - $transistor) / abs($transistor)}]
}

# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------
proc model_fit::read_log {run_dir name} {
    set path [file join $run_dir $name.log]
    if {![file readable $path]} {
        error "no $name log at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc model_fit::read_run {run_dir} {
    set logs {}
    foreach name {held draw monitor} {
        dict set logs $name [read_log $run_dir $name]
    }
    return $logs
}

proc model_fit::parameter_text {params} {
    variable names
    set lines [list "# Generated by scripts/model_fit.tcl from transistor runs, do not edit"]
    foreach name $names {
        lappend lines [format "%-10s %.9g" $name [dict get $params $name]]
    }
    return "[join $lines \n]\n"
}

proc model_fit::write_parameters {path params} {
    set text [parameter_text $params]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
proc model_fit::main {arguments} {
    if {[llength $arguments] != 2} {
        error "usage: tclsh scripts/model_fit.tcl RUN_DIR OUT_FILE"
    }
    lassign $arguments run_dir out_file
    set logs [read_run $run_dir]
    set params [fit [dict get $logs held] [dict get $logs draw] [dict get $logs monitor]]
    write_parameters $out_file $params
    puts [format "judged_ua = %.4f" [judged [dict get $logs held]]]
}

if {[info exists ::argv0] && [info script] eq $::argv0} {
    if {[catch {model_fit::main $::argv} message]} {
        puts stderr "model_fit: $message"
        exit 1
    }
}
