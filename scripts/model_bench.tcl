# ----------------------------------------------------------------------------
# model_bench.tcl  Fits the real-number model and runs it
# ----------------------------------------------------------------------------
# Runs from the project's root with the corner's SIGNOFF_ variables set. The
# transistor runs are made here, at this corner, on its own netlists, and
# nothing is taken from another bench or an earlier run.

set root [pwd]
source [file join $root scripts model_fit.tcl]

proc fail {message} {
    puts stderr "model_bench: $message"
    exit 1
}

proc env_value {name} {
    if {![info exists ::env($name)] || $::env($name) eq {}} {
        fail "$name is not set"
    }
    return $::env($name)
}

set run_dir [env_value SIGNOFF_DIR]
set header  [env_value SIGNOFF_HEADER]
set netlist [env_value SIGNOFF_NETLIST]
set pin_dbm [env_value SIGNOFF_PIN_DBM]
set freq    915e6

# ----------------------------------------------------------------------------
# Transistor runs
# ----------------------------------------------------------------------------
# The corner's header and cells go after the deck's title line, and the
# deck's own includes are made absolute, because the run folder is elsewhere.
proc compose {deck target} {
    global header netlist
    set channel [open $deck]
    set lines [split [read $channel] \n]
    close $channel

    set base [file dirname [file normalize $deck]]
    set out [list [lindex $lines 0] ".include \"$header\"" ".include \"$netlist\""]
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

proc simulate {name deck} {
    global run_dir
    compose $deck [file join $run_dir $name.sp]
    set log [file join $run_dir $name.log]
    if {[catch {exec ngspice -b $name.sp >$log 2>@1} message]} {
        fail "ngspice run $name failed: $message (see $log)"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {[regexp -line {^.*(Error|error:).*$} $text line]} {
        fail "ngspice run $name reported '$line'"
    }
    return $text
}

cd $run_dir
set channel [open .spiceinit w]
puts $channel "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
close $channel

simulate held [file join $root benches model_held.sp]
simulate draw [file join $root benches model_draw.sp]
set thresholds [simulate thresholds [file join $root benches thresholds.sp]]

# the thresholds deck names its points wake0_v and so on
set channel [open monitor.log w]
foreach name {wake0 sleep0 wake1 sleep1} {
    if {![regexp -line "^${name}_v = (\\S+)\\s*$" $thresholds -> volts]} {
        fail "the thresholds run printed no ${name}_v"
    }
    puts $channel "$name = $volts"
}
close $channel

# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------
if {[catch {exec tclsh [file join $root scripts model_fit.tcl] $run_dir model.params} output]} {
    fail "fit failed: $output"
}
if {![regexp -line {^judged_ua = (\S+)$} $output -> transistor_ua]} {
    fail "the fit printed no judged current"
}

# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------
set sources [list [file join $root model nunrect.sv] [file join $root model nunrect_bench.sv]]
if {[catch {exec iverilog -g2012 -o model.vvp {*}$sources 2>@1} message]} {
    fail "iverilog failed: $message"
}
if {[catch {exec vvp -n model.vvp +params=model.params +pin_dbm=$pin_dbm +freq=$freq \
        +vheld=1.2 +cstore=100e-12 +trace=model_trace.txt} output]} {
    fail "the model run failed: $output"
}
set channel [open model.log w]
puts $channel $output
close $channel

foreach name {charge_ua enable_us enabled} {
    if {![regexp -line "^$name = (\\S+)\\s*$" $output -> value]} {
        fail "the model printed no $name"
    }
    set model($name) $value
}

puts "enable_us = $model(enable_us)"
puts "charge_error_pct = [model_fit::error_pct $model(charge_ua) $transistor_ua]"
puts "model_charge_ua = $model(charge_ua)"
puts "transistor_charge_ua = $transistor_ua"
