# ----------------------------------------------------------------------------
# spice_runs.tcl  Transistor runs of a command bench
# ----------------------------------------------------------------------------
# A command bench of signoff runs from the project's root with the corner's
# SIGNOFF_ variables set, composes its own decks from the corner's header
# and cells, and must fail, never print a figure, when a run fails. The
# bench sets ::bench_name, which prefixes its failure messages.

proc fail {message} {
    puts stderr "$::bench_name: $message"
    exit 1
}

proc env_value {name} {
    if {![info exists ::env($name)] || $::env($name) eq {}} {
        fail "$name is not set"
    }
    return $::env($name)
}

# The corner's header and cells go after the deck's title line, then any
# extra includes; the deck's own includes are made absolute, because the run
# folder is elsewhere.
proc compose {deck target {extra {}}} {
    set channel [open $deck]
    set lines [split [read $channel] \n]
    close $channel

    set base [file dirname [file normalize $deck]]
    set out [list [lindex $lines 0] \
        ".include \"[env_value SIGNOFF_HEADER]\"" \
        ".include \"[env_value SIGNOFF_NETLIST]\""]
    foreach path $extra {
        lappend out ".include \"[file normalize $path]\""
    }
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> path]} {
            set line ".include \"[file normalize [file join $base $path]]\""
        }
        lappend out $line
    }
    set channel [open $target w]
    puts $channel [join $out \n]
    close $channel
}

# Moves into the run folder and gives ngspice the settings that signoff's
# own decks run with.
proc enter_run_dir {} {
    cd [env_value SIGNOFF_DIR]
    set channel [open .spiceinit w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    close $channel
}

# Runs DECK as NAME.sp in the run folder and returns its log.
proc simulate {name deck {extra {}}} {
    compose $deck $name.sp $extra
    if {[catch {exec ngspice -b $name.sp >$name.log 2>@1} message]} {
        fail "ngspice run $name failed: $message (see $name.log)"
    }
    set channel [open $name.log]
    set text [read $channel]
    close $channel
    if {[regexp -line {^.*(Error|error:).*$} $text line]} {
        fail "ngspice run $name reported '$line'"
    }
    return $text
}
