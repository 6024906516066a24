# ----------------------------------------------------------------------------
# edges.tcl  EN edges counted in the edges bench's trace
# ----------------------------------------------------------------------------
# The deck writes edges.dat with wrdata: a header line, then one line a time
# point, "time en vstore counted". EN is high while it is above half of
# VSTORE, and only changes at points with counted = 1 are counted.

namespace eval edges {}

# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------
# Plain decimal numbers only, since Tcl reads "nan" and "inf" as doubles.
proc edges::parse {text} {
    set lines [split [string trim $text] \n]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $header] != 4 || [lindex $header 0] ne "time"} {
        error "no trace header: '[lindex $lines 0]'"
    }
    set samples {}
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            error "garbled trace line: '$line'"
        }
        foreach field $fields {
            if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $field]} {
                error "garbled trace line: '$line'"
            }
        }
        lappend samples $fields
    }
    if {[llength $samples] < 2} {
        error "need at least two time points, found [llength $samples]"
    }
    return $samples
}

# ----------------------------------------------------------------------------
# Count
# ----------------------------------------------------------------------------
# Returns {rises falls}.
proc edges::count {samples} {
    set rises 0
    set falls 0
    set previous ""
    foreach sample $samples {
        lassign $sample time en vstore counted
        set high [expr {$en > 0.5 * $vstore}]
        if {$previous ne "" && $counted > 0.5 && $high != $previous} {
            if {$high} {incr rises} else {incr falls}
        }
        set previous $high
    }
    return [list $rises $falls]
}

# ----------------------------------------------------------------------------
# Post-processing of a bench run
# ----------------------------------------------------------------------------
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set path [file join $env(SIGNOFF_DIR) edges.dat]
    set channel [open $path]
    set text [read $channel]
    close $channel
    lassign [edges::count [edges::parse $text]] rises falls
    puts "rises = $rises"
    puts "falls = $falls"
    puts "edges = [expr {$rises + $falls}]"
}
