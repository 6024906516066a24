# ----------------------------------------------------------------------------
# crossing.tcl  Storage voltage where the net charge current crosses zero
# ----------------------------------------------------------------------------
# The light bench holds VSTORE at a few voltages in turn; for each hold
# scripts/held_bench.tcl writes one line, "point VHOLD INET", with INET the
# net charge current in nA. The output under light load is where INET falls
# through zero.

namespace eval crossing {}

# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------
proc crossing::parse {text} {
    set points {}
    foreach line [split $text \n] {
        if {![string match "point*" [string trim $line]]} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3} {
            error "garbled point line: '$line'"
        }
        lassign $fields tag volts current
        if {![string is double -strict $volts] || ![string is double -strict $current]} {
            error "garbled point line: '$line'"
        }
        lappend points [list $volts $current]
    }
    if {[llength $points] < 2} {
        error "need at least two held points, found [llength $points]"
    }
    return [lsort -real -index 0 $points]
}

# ----------------------------------------------------------------------------
# Zero crossing
# ----------------------------------------------------------------------------
# Returns {volts kind}. Kind is "crossing" for an interpolated zero, "above"
# when the current is still positive at the highest hold (the figure is then
# that hold, a lower bound) and "below" when it is already negative at the
# lowest hold (a straight line through the two lowest holds, an estimate).
proc crossing::find {points} {
    for {set index 1} {$index < [llength $points]} {incr index} {
        lassign [lindex $points [expr {$index - 1}]] v0 i0
        lassign [lindex $points $index] v1 i1
        if {$i0 > 0 && $i1 <= 0} {
            return [list [expr {$v0 + ($v1 - $v0) * $i0 / ($i0 - $i1)}] crossing]
        }
    }

    lassign [lindex $points 0] v0 i0
    lassign [lindex $points 1] v1 i1
    if {$i0 <= 0} {
        if {$i1 >= $i0} {
            error "current does not fall with voltage below [format %.3f $v1] V"
        }
        return [list [expr {$v0 + ($v1 - $v0) * $i0 / ($i0 - $i1)}] below]
    }
    if {[lindex $points end 1] > 0} {
        return [list [lindex $points end 0] above]
    }
    error "no single fall through zero in the held points"
}
