# ----------------------------------------------------------------------------
# model_bench.tcl  Fits the real-number model and runs it
# ----------------------------------------------------------------------------
# Runs from the project's root with the corner's SIGNOFF_ variables set. The
# transistor runs are made here, at this corner, on its own netlists, and
# nothing is taken from another bench or an earlier run.

set root [pwd]
source [file join $root scripts model_fit.tcl]

set bench_name model_bench
source [file join $root scripts spice_runs.tcl]
source [file join $root scripts held_bench.tcl]

set run_dir [env_value SIGNOFF_DIR]
set pin_dbm [env_value SIGNOFF_PIN_DBM]
set freq    915e6

# ----------------------------------------------------------------------------
# Transistor runs
# ----------------------------------------------------------------------------
enter_run_dir

# The held staircase runs as the two halves of a held bench; the fit reads
# held.log, one line a hold: "point VHOLD INET_NA VRF_V GIN_S CIN_F", the net
# current from both halves and the input from the front half.
set common [file join $root benches common]
set deck   [file join $root benches model_held.sp]
set front_log [simulate held_front $deck [list [file join $common front.inc] [file join $common input_probe.inc]]]
set house_log [simulate held_house $deck [list [file join $common house.inc]]]
if {[catch {held::add [held::windows $front_log front] [held::windows $house_log house]} held]} {
    fail $held
}
set points {}
foreach line [split $front_log \n] {
    set fields [regexp -all -inline {\S+} $line]
    if {[lindex $fields 0] ne "probe"} continue
    if {[llength $fields] != 5} {
        fail "garbled probe line: '$line'"
    }
    lassign $fields - volts vrf gin cin
    if {![dict exists $held $volts]} {
        fail "no window for the probe at $volts V"
    }
    lappend points [format "point %s %.9g %s %s %s" $volts [expr {1e9 * [dict get $held $volts]}] $vrf $gin $cin]
}
if {[llength $points] != [dict size $held]} {
    fail "[llength $points] probe lines for [dict size $held] windows"
}
set channel [open held.log w]
puts $channel [join $points \n]
close $channel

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
