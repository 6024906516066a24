# ----------------------------------------------------------------------------
# plot_curves.tcl  Generates the datasheet's performance plots
# ----------------------------------------------------------------------------
# Usage: tclsh scripts/plot_curves.tcl CURVES_DIR DOC_DIR [SIGNOFF_DIR]
#
# Reads the run folders that make curves leaves in CURVES_DIR and writes
# three generated pictures to DOC_DIR: efficiency against frequency at each
# corner, efficiency against available power at typical, and the charge of
# an empty 100 pF to EN, the model against the transistors. Each is drawn by
# ImageMagick's convert. A point whose run printed
# no figure stops the script with its path; no curve is drawn with a gap.
# SIGNOFF_DIR, the folder of a whole signoff run of signoff/nunrect.toml
# (build/signoff/nunrect), adds that run's eff points (860, 915 and 960 MHz
# at each corner) where make curves has none.

proc fail {message} {
    puts stderr "plot_curves: $message"
    exit 1
}

if {[llength $argv] ni {2 3}} {
    fail "usage: tclsh scripts/plot_curves.tcl CURVES_DIR DOC_DIR \[SIGNOFF_DIR\]"
}
lassign $argv curves doc signoff_dir

proc read_file {path} {
    if {[catch {open $path} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# the one run log under a run folder, and the figure that it printed
proc run_figure {folder pattern name} {
    set logs [glob -nocomplain -directory $folder -- spec/*/*/$pattern]
    if {[llength $logs] != 1} {
        fail "expected one $pattern under $folder, found [llength $logs]"
    }
    set text [read_file [lindex $logs 0]]
    if {![regexp -line "^$name = (\\S+)\\s*$" $text -> value] || ![string is double -strict $value]} {
        fail "no $name in [lindex $logs 0]"
    }
    return $value
}

# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------
# A plot is a dict: title, xlabel, ylabel, xmin xmax xstep, ymin ymax ystep,
# series (list of {label colour dashed points marks}), band ({} or
# {x0 x1 text}) and, optionally, legend ("top left"). It is written as ImageMagick's vector graphics (MVG) and
# drawn to PNG by convert.
set W 640
set H 420
set L 70
set R 20
set T 40
set B 60

proc px {x xmin xmax} {
    global W L R
    return [format %.1f [expr {$L + ($x - $xmin) / double($xmax - $xmin) * ($W - $L - $R)}]]
}
proc py {y ymin ymax} {
    global H T B
    return [format %.1f [expr {$H - $B - ($y - $ymin) / double($ymax - $ymin) * ($H - $T - $B)}]]
}

# text at x,y with an anchor of start, middle or end
proc label {x y text {anchor start} {size 13}} {
    set text [string map {' {\'}} $text]
    return "push graphic-context\nfont-size $size\nfill black\nstroke none\ntext-anchor $anchor\ntext $x,$y '$text'\npop graphic-context"
}

proc draw_plot {plot path} {
    global W H L R T B
    dict with plot {}
    set out [list "viewbox 0 0 $W $H" "font DejaVu-Sans" "stroke none" "fill white" \
                 "rectangle 0,0 $W,$H"]
    if {$band ne {}} {
        lassign $band x0 x1 text
        set a [px $x0 $xmin $xmax]
        set b [px $x1 $xmin $xmax]
        lappend out "fill '#eef3fb'" "rectangle $a,$T $b,[expr {$H - $B}]"
        lappend out [label [expr {($a + $b) / 2}] [expr {$T + 16}] $text middle]
    }
    # grid and ticks
    lappend out "fill none" "stroke '#dddddd'" "stroke-width 1"
    for {set x $xmin} {$x <= $xmax + 1e-9} {set x [expr {$x + $xstep}]} {
        set X [px $x $xmin $xmax]
        lappend out "line $X,$T $X,[expr {$H - $B}]"
    }
    for {set y $ymin} {$y <= $ymax + 1e-9} {set y [expr {$y + $ystep}]} {
        set Y [py $y $ymin $ymax]
        lappend out "line $L,$Y [expr {$W - $R}],$Y"
    }
    lappend out "stroke black" "rectangle $L,$T [expr {$W - $R}],[expr {$H - $B}]"
    for {set x $xmin} {$x <= $xmax + 1e-9} {set x [expr {$x + $xstep}]} {
        lappend out [label [px $x $xmin $xmax] [expr {$H - $B + 18}] [format %g $x] middle]
    }
    for {set y $ymin} {$y <= $ymax + 1e-9} {set y [expr {$y + $ystep}]} {
        lappend out [label [expr {$L - 8}] [expr {[py $y $ymin $ymax] + 4}] [format %g $y] end]
    }
    lappend out [label [expr {$W / 2}] 22 $title middle 15]
    lappend out [label [expr {($W + $L - $R) / 2}] [expr {$H - 18}] $xlabel middle]
    lappend out "push graphic-context" "translate 20,[expr {($H + $T - $B) / 2}]" "rotate -90" \
                [label 0 0 $ylabel middle] "pop graphic-context"
    # series and legend
    set row 0
    foreach s $series {
        lassign $s name colour dashed points marks
        set coords {}
        foreach {x y} $points {
            lappend coords "[px $x $xmin $xmax],[py $y $ymin $ymax]"
        }
        lappend out "push graphic-context" "fill none" "stroke '$colour'" "stroke-width 2"
        if {$dashed} {
            lappend out "stroke-dasharray 6 4"
        }
        lappend out "polyline [join $coords { }]"
        if {[info exists legend] && $legend eq "top left"} {
            set ly [expr {$T + 20 + 18 * $row}]
            set lx [expr {$L + 12}]
        } else {
            set ly [expr {$H - $B - 14 - 18 * [llength $series] + 18 * $row}]
            set lx [expr {$W - $R - 230}]
        }
        lappend out "line $lx,[expr {$ly - 4}] [expr {$lx + 24}],[expr {$ly - 4}]" "pop graphic-context"
        if {$marks} {
            lappend out "push graphic-context" "stroke none" "fill '$colour'"
            foreach c $coords {
                lassign [split $c ,] cx cy
                lappend out "circle $cx,$cy [expr {$cx + 3}],$cy"
            }
            lappend out "pop graphic-context"
        }
        lappend out [label [expr {$lx + 30}] $ly $name]
        incr row
    }

    set mvg [file rootname $path].mvg
    set channel [open $mvg w]
    puts $channel [join $out \n]
    close $channel
    if {[catch {exec convert mvg:$mvg -strip $path} message]} {
        fail "convert failed on $mvg: $message"
    }
    file delete $mvg
    puts "wrote $path"
}

# ----------------------------------------------------------------------------
# Efficiency against frequency, three corners
# ----------------------------------------------------------------------------
set colours {tt #1f4e9c ss_cold #2a8a3a ff_hot #c0392b}
set series {}
foreach {corner colour} $colours {
    # every point that make curves ran at this corner, then the signoff
    # run's where the sweep has none, in frequency order
    set figures [dict create]
    foreach folder [glob -nocomplain -types d -directory [file join $curves freq] -- ${corner}_*_-10] {
        if {![regexp "^${corner}_(\\S+)_-10$" [file tail $folder] -> f]} continue
        dict set figures [expr {double($f) / 1e6}] \
            [run_figure $folder run.log efficiency_pct]
    }
    if {$signoff_dir ne {}} {
        set pattern ${corner}_freq_*_pin_dbm_-10{,.0}_range_1{,.0}_vhold_1.2
        foreach folder [glob -nocomplain -types d -directory [file join $signoff_dir spec eff] -- $pattern] {
            regexp "^${corner}_freq_(\[0-9.\]+)_" [file tail $folder] -> f
            set mhz [expr {double($f) / 1e6}]
            if {[dict exists $figures $mhz]} continue
            set log [file join $folder run.log]
            set text [read_file $log]
            if {![regexp -line {^efficiency_pct = (\S+)\s*$} $text -> value]} {
                fail "no efficiency_pct in $log"
            }
            dict set figures $mhz $value
        }
    }
    if {[dict size $figures] < 3} {
        fail "fewer than three frequency points at $corner"
    }
    set points {}
    foreach mhz [lsort -real [dict keys $figures]] {
        lappend points $mhz [dict get $figures $mhz]
    }
    lappend series [list $corner $colour 0 $points 1]
}
draw_plot [dict create \
    title  "Efficiency against frequency, -10 dBm, VSTORE held at 1.2 V (extracted)" \
    xlabel "Frequency (MHz)" ylabel "Efficiency (%)" \
    xmin 840 xmax 980 xstep 20 ymin 0 ymax 20 ystep 2 \
    series $series band {860 960 "860 to 960 MHz band"}] \
    [file join $doc eff_frequency.png]

# ----------------------------------------------------------------------------
# Efficiency against available power, typical
# ----------------------------------------------------------------------------
set points {}
foreach dbm {-16 -10 -4} {
    if {$dbm == -10} {
        set folder [file join $curves freq tt_915e6_-10]
    } else {
        set folder [file join $curves power tt_915e6_$dbm]
    }
    lappend points $dbm [run_figure $folder run.log efficiency_pct]
}
draw_plot [dict create \
    title  "Efficiency against available power, 915 MHz, 1.2 V held, tt (extracted)" \
    xlabel "Available power (dBm)" ylabel "Efficiency (%)" \
    xmin -16 xmax -4 xstep 2 ymin -5 ymax 30 ystep 5 \
    series [list [list tt #1f4e9c 0 $points 1]] band {}] \
    [file join $doc eff_power.png]

# ----------------------------------------------------------------------------
# Charge from an empty 100 pF, model against transistors, typical
# ----------------------------------------------------------------------------
# wrdata writes "time v(vstore) time v(en)" on each line
set traces [glob -nocomplain -directory [file join $curves empty tt_915e6_-10] -- spec/*/*/charge_empty.txt]
if {[llength $traces] != 1} {
    fail "expected one charge_empty.txt under $curves/empty"
}
set transistor_v {}
set transistor_en {}
foreach line [split [read_file [lindex $traces 0]] \n] {
    if {[string trim $line] eq {}} continue
    if {[llength $line] != 4 || ![string is double -strict [lindex $line 1]]} {
        fail "unparsed line in [lindex $traces 0]: $line"
    }
    lassign $line t v t2 en
    lappend transistor_v [expr {$t * 1e6}] $v
    lappend transistor_en [expr {$t * 1e6}] $en
}
set traces [glob -nocomplain -directory [file join $curves model tt_915e6_-10] -- spec/model/*/model_trace.txt]
if {[llength $traces] != 1} {
    fail "expected one model_trace.txt under $curves/model"
}
set model_v {}
set model_en {}
foreach line [split [read_file [lindex $traces 0]] \n] {
    if {[string trim $line] eq {} || [string index $line 0] eq "#"} continue
    if {[llength $line] != 3 || ![string is double -strict [lindex $line 1]]} {
        fail "unparsed line in [lindex $traces 0]: $line"
    }
    lassign $line t v en
    lappend model_v $t $v
    lappend model_en $t [expr {$en ? 1.2 : 0.0}]
}
draw_plot [dict create \
    title  "Charge of an empty 100 pF, -10 dBm, 915 MHz, range 0, tt" \
    xlabel "Time after RF start (us)" ylabel "VSTORE and EN (V)" \
    xmin 0 xmax 22 xstep 2 ymin 0 ymax 2 ystep 0.25 \
    series [list \
        [list "VSTORE, transistors (extracted)" #1f4e9c 0 $transistor_v 0] \
        [list "EN, transistors" #7fa7e0 0 $transistor_en 0] \
        [list "VSTORE, model" #c0392b 1 $model_v 0] \
        [list "EN, model" #e8a090 1 $model_en 0]] band {} legend "top left"] \
    [file join $doc charge_empty.png]
