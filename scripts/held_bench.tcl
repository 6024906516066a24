# ----------------------------------------------------------------------------
# held_bench.tcl  Runs a held-storage bench as its two halves
# ----------------------------------------------------------------------------
# Usage: tclsh scripts/held_bench.tcl DECK KIND, from the project's root with
# the corner's SIGNOFF_ variables set (a command bench of signoff).
#
# With VSTORE held by an ideal source, the match and multiplier share only
# VSTORE and ground with the housekeeping, so the held source's current is
# the sum of the two halves' currents at every instant. The deck is run
# twice: once with benches/common/front.inc at the RF step, once with
# benches/common/house.inc at 10 ns, where no carrier needs resolving. The
# halves must start from the same state as the whole would, so each held
# deck brings the storage up from 0 V by a ramp with RF off: an operating
# point at the held voltage is not unique for the multiplier's bias, and the
# whole IP and the multiplier alone find different ones.
#
# The deck logs "window NAME AMPS" for each of its windows: the mean current
# into the held storage over that window. Both halves must log the same
# names. KIND turns the sums into the bench's figures:
#   efficiency  windows main and early; prints efficiency_pct and drift_pct
#   charge      window main; prints charge_na
#   crossing    one window a hold, named by its voltage; prints vstore_v
#               where the net current falls through zero (scripts/crossing.tcl)

namespace eval held {}

# A current must be a finite number; Tcl reads "nan" and "inf" as doubles.
proc held::finite {value} {
    return [expr {[string is double -strict $value]
        && ![catch {expr {abs($value) < 1e300}} small] && $small}]
}

# Windows logged by one half, as a dict NAME -> AMPS.
proc held::windows {text half} {
    set windows [dict create]
    foreach line [split $text \n] {
        if {![string match "window *" [string trim $line]]} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3 || ![finite [lindex $fields 2]]} {
            error "garbled window line in the $half half: '$line'"
        }
        dict set windows [lindex $fields 1] [lindex $fields 2]
    }
    if {[dict size $windows] == 0} {
        error "the $half half logged no window"
    }
    return $windows
}

# Sum of the two halves, window by window.
proc held::add {front house} {
    if {[lsort [dict keys $front]] ne [lsort [dict keys $house]]} {
        error "the halves logged different windows: [dict keys $front] and [dict keys $house]"
    }
    set held [dict create]
    dict for {name amps} $front {
        dict set held $name [expr {$amps + [dict get $house $name]}]
    }
    return $held
}

proc held::window {held name} {
    if {![dict exists $held $name]} {
        error "no window named $name"
    }
    return [dict get $held $name]
}

# The bench's figures as printed lines. VOLTS is the held voltage and DBM the
# available power, for an efficiency.
proc held::figures {kind held {volts {}} {dbm {}}} {
    switch -- $kind {
        efficiency {
            set pavail [expr {1e-3 * pow(10, $dbm / 10.0)}]
            set main   [window $held main]
            set early  [window $held early]
            return [list \
                [format "efficiency_pct = %.6g" [expr {100 * $main * $volts / $pavail}]] \
                [format "drift_pct = %.6g" [expr {100 * ($main - $early) * $volts / $pavail}]]]
        }
        charge {
            return [list [format "charge_na = %.6g" [expr {1e9 * [window $held main]}]]]
        }
        crossing {
            set lines {}
            dict for {hold amps} $held {
                lappend lines [format "point %s %.6g" $hold [expr {1e9 * $amps}]]
            }
            lassign [crossing::find [crossing::parse [join $lines \n]]] volts where
            switch -- $where {
                above { lappend lines "note: current still positive at the highest hold, so the figure is a lower bound" }
                below { lappend lines "note: current negative at every hold, so the figure is extrapolated" }
            }
            lappend lines [format "vstore_v = %.4f" $volts]
            return $lines
        }
    }
    error "unknown kind '$kind'"
}

proc held::main {deck kind} {
    global root
    if {$kind ni {efficiency charge crossing}} {
        fail "unknown kind '$kind'"
    }
    set deck [file join $root $deck]
    if {![file readable $deck]} {
        fail "no deck at $deck"
    }
    set volts {}
    set dbm {}
    if {$kind eq "efficiency"} {
        set volts [env_value SIGNOFF_VHOLD]
        set dbm   [env_value SIGNOFF_PIN_DBM]
    }
    enter_run_dir
    foreach half {front house} {
        set text [simulate $half $deck [list [file join $root benches common $half.inc]]]
        if {[catch {windows $text $half} windows($half)]} {
            fail $windows($half)
        }
    }
    if {[catch {add $windows(front) $windows(house)} held]} {
        fail $held
    }
    dict for {name amps} $held {
        puts "window $name front [dict get $windows(front) $name] house [dict get $windows(house) $name]"
    }
    if {[catch {figures $kind $held $volts $dbm} lines]} {
        fail $lines
    }
    puts [join $lines \n]
}

source [file join [file dirname [file normalize [info script]]] crossing.tcl]

if {[info exists argv0] && [file tail $argv0] eq "held_bench.tcl"} {
    set root [pwd]
    set bench_name held_bench
    source [file join $root scripts spice_runs.tcl]
    if {[llength $argv] != 2} {
        fail "usage: held_bench.tcl DECK KIND"
    }
    held::main {*}$argv
}
