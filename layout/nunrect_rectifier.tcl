# ----------------------------------------------------------------------------
# nunrect_rectifier.tcl  Magic drawing of the six-stage multiplier core
# ----------------------------------------------------------------------------
# Run from the project root; the cells are written to build/layout. Lengths
# are in um. The generators take w per finger, so the schematic's w=14 nf=2
# is drawn as w 7 nf 2.

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------
array set size {
    diode          {w 7    l 0.2  nf 2}
    replica        {w 0.42 l 0.2  nf 1}
    aux_diode      {w 7    l 0.5  nf 2}
    pump           {w 20   l 20}
    coupling       {w 14   l 14}
    bypass         {w 5    l 5}
    hold           {w 14   l 14}
    aux_coupling   {w 12   l 12}
    aux_hold       {w 12   l 12}
    kick           {w 3    l 3}
    nbr_kick       {w 10   l 10}
    stage_res      {l 100  segment 25}
    aux_res        {l 200  segment 25}
    bias_res       {l 800  segment 25}
}

# bias devices: name, device, w, l, well, drain gate source
set bias_pfets {
    MP1    pfet_01v8_lvt  2     2    VSTORE  {NBR    PBR     VSTORE}
    MP2    pfet_01v8_lvt  2     2    VSTORE  {PBR    PBR     VSTORE}
    MPS    pfet_01v8_lvt  1     8    VSTORE  {PBS    PBS     VSTORE}
    MF1    pfet_01v8_lvt  1     2    VSTORE  {G1     PBS     VSTORE}
    MF2    pfet_01v8_lvt  1     2    VSTORE  {G2     PBS     VSTORE}
    MF3    pfet_01v8_lvt  1     2    VSTORE  {G3     PBS     VSTORE}
    MF4    pfet_01v8_lvt  1     2    VSTORE  {G4     PBS     VSTORE}
    MSU    pfet_01v8      0.42  0.5  VSTORE  {ST     VSTORE  VSTORE}
    MPD    pfet_01v8_lvt  1     8    VAUX    {PBA    PBA     VAUX}
    MF5    pfet_01v8_lvt  1     2    VAUX    {G5     PBA     VAUX}
    MF6    pfet_01v8_lvt  1     2    VAUX    {G6     PBA     VAUX}
    MSF5   pfet_01v8_lvt  1     2    VAUX    {G5     VSTORE  VAUX}
    MSF6   pfet_01v8_lvt  1     2    VAUX    {G6     VSTORE  VAUX}
}
set bias_nfets {
    MN1    nfet_01v8         4     2    VSS     {NBR    NBR     VSS}
    MN2A   nfet_01v8         4     2    VSS     {PBR    NBR     NR}
    MN2B   nfet_01v8         4     2    VSS     {PBR    NBR     NR}
    MKL    nfet_01v8         1     0.5  VSS     {ST     NBR     VSS}
    MST    nfet_01v8_lvt     0.42  0.5  VSS     {PBR    ST      VSS}
    MKD    nfet_01v8_lvt     0.42  0.5  VSS     {KN     KN      NBR}
    MT     nfet_01v8         2     2    VSS     {TAIL   NBR     VSS}
    MTB    nfet_01v8         2     0.5  VSS     {TAIL   ST      VSS}
    MTS    nfet_01v8         3     2    VSS     {TAILS  NBR     VSS}
    MTBS   nfet_01v8         2     0.5  VSS     {TAILS  ST      VSS}
    MGA    nfet_g5v0d10v5    1     1    VSS     {PBA    VAUX    TAIL}
    MGB    nfet_g5v0d10v5    4     1    VSS     {VSTORE VSTORE  TAIL}
    MGAS   nfet_g5v0d10v5    0.5   1    VSS     {PBS    VAUX    TAILS}
    MGBS   nfet_g5v0d10v5    16    1    VSS     {VSTORE VSTORE  TAILS}
}
set bias_resistors {
    RBM1   NR     NR1
    RBM2   NR1    NR2
    RBM3   NR2    NR3
    RBM4   NR3    VSS
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
set stages         6
set column         32.0
set column_left    12.0
set spine_top      247.0
set hold_top       161.0
set hold_tap       163.0
set track_pitch    0.7
set trunk_pitch    1.2
set trunk_left     3.0
set bias_left      18.0
set bias_bottom    3.0
set nbr_kick_y     110.0

# ----------------------------------------------------------------------------
# Painting helpers
# ----------------------------------------------------------------------------
proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc pad {layer x y width {height {}}} {
    if {$height eq {}} {set height $width}
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

array set wire_width {locali 0.17 metal1 0.3 metal2 0.3 metal3 0.5 metal4 0.5}

proc hwire {layer y x1 x2 {width {}}} {
    global wire_width
    if {$width eq {}} {set width $wire_width($layer)}
    set half [expr {$width / 2.0}]
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    rect $layer [expr {$x1 - $half}] [expr {$y - $half}] [expr {$x2 + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width {}}} {
    global wire_width
    if {$width eq {}} {set width $wire_width($layer)}
    set half [expr {$width / 2.0}]
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    rect $layer [expr {$x - $half}] [expr {$y1 - $half}] [expr {$x + $half}] [expr {$y2 + $half}]
}

# one contact between a layer and the next one up, with its enclosures
proc contact {lower x y} {
    switch $lower {
        locali {
            pad locali $x $y 0.33
            pad mcon   $x $y 0.17
            pad metal1 $x $y 0.3
        }
        metal1 {
            pad metal1 $x $y 0.32
            pad via1   $x $y 0.26
            pad metal2 $x $y 0.32
        }
        metal2 {
            pad metal2 $x $y 0.4
            pad via2   $x $y 0.28
            pad metal3 $x $y 0.5
        }
        metal3 {
            pad metal3 $x $y 0.5
            pad via3   $x $y 0.32
            pad metal4 $x $y 0.5
        }
    }
}

set metal_stack {locali metal1 metal2 metal3 metal4}

proc stack {x y from to} {
    global metal_stack
    set first [lsearch $metal_stack $from]
    set last  [lsearch $metal_stack $to]
    if {$first > $last} {lassign [list $last $first] first last}
    for {set i $first} {$i < $last} {incr i} {
        contact [lindex $metal_stack $i] $x $y
    }
}

proc label_net {name layer x y {index {}}} {
    box values [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um \
        [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $name c $layer
    if {$index ne {}} {port make $index}
}

# ----------------------------------------------------------------------------
# Generated devices
# ----------------------------------------------------------------------------
# The generator's geometry is read back from the written cell, so every
# terminal position follows the sizes above.
proc shapes {cell} {
    global shape_cache
    if {[info exists shape_cache($cell)]} {return $shape_cache($cell)}
    writeall force $cell
    set file [open $cell.mag]
    set result [dict create]
    set layer {}
    while {[gets $file line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend result $layer [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] \
                [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
        }
    }
    close $file
    set shape_cache($cell) $result
    return $result
}

proc bounds {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc make_cell {device args} {
    return [magic::gencell_makecell sky130::sky130_fd_pr__$device {*}$args]
}

proc place {cell x y} {
    select top cell
    getcell $cell child 0 0 parent [grid $x]um [grid $y]um
}

# MOS terminals relative to the device centre: sd (strip x, bottom, top),
# top and bottom gate pads (x y), ring (outer contact bounds), well bounds
proc mos_terminals {cell w} {
    set geometry [shapes $cell]
    set sd {}; set top {}; set bottom {}
    foreach r [dict get $geometry viali] {
        lassign $r x1 y1 x2 y2
        set xc [expr {($x1 + $x2) / 2.0}]
        set yc [expr {($y1 + $y2) / 2.0}]
        if {abs($yc) < $w / 2.0} {
            lappend sd [list $xc $y1 $y2]
        } elseif {$yc > 0} {
            lappend top [list $xc $yc]
        } else {
            lappend bottom [list $xc $yc]
        }
    }
    set ring {}
    foreach layer {psubdiffcont nsubdiffcont} {
        if {[dict exists $geometry $layer]} {set ring [bounds [dict get $geometry $layer]]}
    }
    set well {}
    foreach layer {pwell nwell} {
        if {[dict exists $geometry $layer]} {set well [bounds [dict get $geometry $layer]]}
    }
    return [dict create sd [lsort -real -index 0 $sd] top [lsort -real -index 0 $top] \
        bottom [lsort -real -index 0 $bottom] ring $ring well $well]
}

# MIM capacitor: plate (metal3 bounds), top (metal4 over the capacitor) and
# strip (metal4 on the bottom plate at the right edge), all absolute
proc mim {w l x y} {
    set cell [make_cell cap_mim_m3_1 w $w l $l]
    place $cell $x $y
    set geometry [shapes $cell]
    set shift [list $x $y $x $y]
    set absolute {}
    foreach {key layer} {plate metal3 top mimcapcontact strip via3} {
        set b [bounds [dict get $geometry $layer]]
        dict set absolute $key [lmap a $b s $shift {expr {$a + $s}}]
    }
    return $absolute
}

# MIM capacitor of size(key) right of the VAUX trunk, its plate wired to the
# trunk on metal3. The top lifts on metal4 to the line and runs along it to
# the trunk at target_x, so it crosses the metal3 trunks between.
proc vaux_mim {key y line target_x} {
    global size trunk_x
    lassign $size($key) - w - l
    set vaux_x [dict get $trunk_x VAUX]
    set cap [mim $w $l [expr {$vaux_x + 2.0 + $w / 2.0 + 0.93}] $y]
    hwire metal3 $y $vaux_x [lindex [dict get $cap plate] 0]
    set top [dict get $cap top]
    set lift_x [expr {([lindex $top 0] + [lindex $top 2]) / 2.0}]
    vwire metal4 $lift_x [expr {[lindex $top 3] - 0.3}] $line
    hwire metal4 $line $lift_x $target_x
    stack $target_x $line metal3 metal4
}

# res_high_po as series segments wired in metal1. The count is even, so both
# ends are at the top. Offsets are relative to the cell's centre.
proc resistor_cell {length segment} {
    set count [expr {max(2, int(ceil($length / double($segment))))}]
    if {$count % 2} {incr count}
    set cell [make_cell res_high_po_0p35 l [expr {$length / double($count)}] nx $count]
    set geometry [shapes $cell]
    set top {}; set bottom {}
    foreach r [dict get $geometry viali] {
        lassign $r x1 y1 x2 y2
        set point [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
        if {$y1 > 0} {lappend top $point} else {lappend bottom $point}
    }
    return [dict create cell $cell count $count top [lsort -real -index 0 $top] \
        bottom [lsort -real -index 0 $bottom] bounds [bounds [dict get $geometry pwell]]]
}

# places the resistor with its end pads at top_y; returns them (x y) absolute
proc resistor {length segment x top_y} {
    set r [resistor_cell $length $segment]
    set y [grid [expr {$top_y - [lindex [dict get $r top] 0 1]}]]
    place [dict get $r cell] $x $y
    set top [lmap p [dict get $r top] {list [expr {$x + [lindex $p 0]}] [expr {$y + [lindex $p 1]}]}]
    set bottom [lmap p [dict get $r bottom] {list [expr {$x + [lindex $p 0]}] [expr {$y + [lindex $p 1]}]}]
    for {set i 0} {$i < [dict get $r count] - 1} {incr i} {
        set ends [expr {$i % 2 ? $top : $bottom}]
        lassign [lindex $ends $i] xa ya
        lassign [lindex $ends [expr {$i + 1}]] xb yb
        hwire metal1 $ya $xa $xb 0.25
    }
    return [dict create a [lindex $top 0] b [lindex $top end]]
}

proc resistor_width {length segment} {
    lassign [dict get [resistor_cell $length $segment] bounds] x1 - x2
    return [expr {$x2 - $x1}]
}

# ----------------------------------------------------------------------------
# Doubler island
# ----------------------------------------------------------------------------
# D1 (and its replica) and D2 in one deep n-well island. With two p-wells an
# n-well bar splits the island, so D1 stands on the input held node and D2 on
# the output one. Returns the island's pins, all absolute.
proc island {x y diode replica split well_side} {
    lassign $diode w l nf
    set d1_cell [make_cell nfet_01v8_lvt w $w l $l nf $nf]
    set d1 [mos_terminals $d1_cell $w]
    lassign [dict get $d1 well] wx1 wy1 wx2 wy2
    set half_w $wx2
    set half_h $wy2
    set ring_top [lindex [dict get $d1 ring] 3]

    set ring_left [expr {$x + 1.5}]
    set inner [expr {$ring_left + 1.015}]
    if {$replica ne {}} {
        lassign $replica rw rl
        set rep_cell [make_cell nfet_01v8_lvt w $rw l $rl nf 1 botc 0]
        set rep [mos_terminals $rep_cell $rw]
        set rep_half [lindex [dict get $rep well] 2]
        set rep_x [expr {$inner + $rep_half}]
        set d1_x [expr {$rep_x + $rep_half + 1.2 + $half_w}]
        set g1_x [expr {$rep_x + [lindex [dict get $rep sd] 1 0]}]
    } else {
        set d1_x [expr {$inner + 1.2 + $half_w}]
        set g1_x [expr {$inner + 0.6}]
    }
    if {$split} {
        set bar_left [expr {$d1_x + $half_w + 0.3}]
        set d2_x [expr {$bar_left + 1.5 + 0.3 + $half_w}]
    } else {
        set d2_x [expr {$d1_x + 2 * $half_w + 1.2}]
    }
    set g2_x [expr {$d2_x - $half_w - 0.6}]
    set ring_right [expr {$d2_x + $half_w + 1.015}]
    set ring_half [expr {$half_h + 1.015}]

    # wells
    rect dnwell [expr {$ring_left - 0.315}] [expr {$y - $ring_half - 0.315}] \
        [expr {$ring_right + 0.315}] [expr {$y + $ring_half + 0.315}]
    rect pwell [expr {$ring_left + 0.715}] [expr {$y - $ring_half + 0.715}] \
        [expr {$ring_right - 0.715}] [expr {$y + $ring_half - 0.715}]
    if {$split} {
        rect nwell $bar_left [expr {$y - $ring_half}] [expr {$bar_left + 1.5}] [expr {$y + $ring_half}]
    }
    box values [grid [expr {($ring_left + $ring_right) / 2.0}]]um [grid $y]um \
        [grid [expr {($ring_left + $ring_right) / 2.0}]]um [grid $y]um
    set ring [dict merge $sky130::ruleset [dict create sub_type space guard_sub_type nwell \
        guard_sub_surround 0.63 plus_diff_type nsd plus_contact_type nsc]]
    sky130::guard_ring [expr {$ring_right - $ring_left}] [expr {2 * $ring_half}] $ring

    # devices
    place $d1_cell $d1_x $y
    place $d1_cell $d2_x $y
    if {$replica ne {}} {place $rep_cell $rep_x $y}

    set high [expr {$y + $w / 4.0}]
    set low  [expr {$y - $w / 4.0}]
    set loop_top [expr {$y + $ring_top + 0.45}]
    set loop_bottom [expr {$y - $ring_top - 0.45}]
    set edge [expr {$ring_half + 0.715}]

    # strips: outer ones of D1 on the input, middle on P; D2 the other way
    set sd [dict get $d1 sd]
    set index 0
    foreach strip $sd {
        set sx [lindex $strip 0]
        if {$index % 2 == 0} {
            stack [expr {$d1_x + $sx}] $high metal1 metal2
            stack [expr {$d2_x + $sx}] $low metal1 metal2
        } else {
            stack [expr {$d1_x + $sx}] $low metal1 metal2
            stack [expr {$d2_x + $sx}] $high metal1 metal2
        }
        incr index
    }
    set first [lindex $sd 0 0]
    set last [lindex $sd end 0]
    set p_right [expr {$x + 14.5}]
    hwire metal2 $high [expr {$x + 0.5}] [expr {$d1_x + $last}]
    hwire metal2 $high [expr {$d2_x + [lindex $sd 1 0]}] [expr {$x + 32.5}]
    hwire metal2 $low [expr {$d1_x + [lindex $sd 1 0]}] [expr {max($p_right, $d2_x + $last)}]

    # well ties
    set d1_ring [dict get $d1 ring]
    stack [expr {$d1_x + [lindex $d1_ring 0] + 0.085}] $high locali metal2
    if {$split} {
        stack [expr {$d2_x + [lindex $d1_ring 2] - 0.085}] $high locali metal2
    }
    if {$well_side eq "left"} {
        stack $ring_left $high locali metal2
    } else {
        stack $ring_right $high locali metal2
    }

    # replica: the vertical of the G1 loop lies on its drain strip
    if {$replica ne {}} {
        lassign [lindex [dict get $rep sd] 0] rs ry1 ry2
        set ry [expr {$y + ($ry1 + $ry2) / 2.0}]
        stack [expr {$rep_x + $rs}] $ry metal1 metal2
        vwire metal2 [expr {$rep_x + $rs}] $ry $high
    }

    # gate loops
    set g1_exit [expr {$y - $edge - 1.2}]
    foreach {gx device_x bottom_y} [list $g1_x $d1_x $g1_exit $g2_x $d2_x $loop_bottom] {
        vwire metal1 $gx $loop_top $bottom_y
        set top_end $gx
        set bottom_end [expr {$device_x - 0.245}]
        foreach gate [dict get $d1 top] {
            lassign $gate px py
            rect metal1 [expr {$device_x + $px - 0.145}] [expr {$y + $py}] \
                [expr {$device_x + $px + 0.145}] $loop_top
            set top_end [expr {max($top_end, $device_x + $px)}]
        }
        foreach gate [dict get $d1 bottom] {
            lassign $gate px py
            rect metal1 [expr {$device_x + $px - 0.145}] [expr {$y + $py}] \
                [expr {$device_x + $px + 0.145}] $loop_bottom
            set bottom_end [expr {max($bottom_end, $device_x + $px)}]
        }
        hwire metal1 $loop_top $gx $top_end
        hwire metal1 $loop_bottom $gx $bottom_end
    }
    stack $g1_x $g1_exit metal1 metal2
    stack $g2_x $loop_top metal1 metal3
    stack $bottom_end $loop_bottom metal1 metal2

    return [dict create high $high low $low p [list $p_right $low] \
        g1 [list $g1_x $g1_exit] g2_top [list $g2_x $loop_top] \
        g2_bottom [list $bottom_end $loop_bottom] \
        top [expr {$y + $edge}] bottom [expr {$y - $edge}] right [expr {$ring_right + 0.715}]]
}

# half height of an island, to the outer edge of its n-well ring
proc island_edge {diode} {
    lassign $diode - w - l - nf
    set cell [make_cell nfet_01v8_lvt w $w l $l nf $nf]
    set well [dict get [mos_terminals $cell $w] well]
    return [expr {[lindex $well 3] + 1.73}]
}

# ----------------------------------------------------------------------------
# Doubler column
# ----------------------------------------------------------------------------
# One stage (or the auxiliary doubler) below its pump capacitor on the RFIN
# spine. Every column is drawn in the same orientation.
proc doubler {x diode replica coupling bypass res split well_side} {
    global spine_top size
    set top_y [expr {$spine_top - 2.8}]

    # pump and coupling capacitors
    lassign $size(pump) - pw - pl
    set pump [mim $pw $pl [expr {$x + 12}] [expr {$top_y - $pl / 2.0 - 0.2}]]
    lassign $coupling - cw - cl
    set cb_y [expr {[lindex [dict get $pump plate] 1] - 1.5 - $cl / 2.0 - 0.2}]
    set cb [mim $cw $cl [expr {$x + 11}] $cb_y]
    lassign [dict get $cb strip] sx1 - sx2 sy2
    vwire metal4 [expr {($sx1 + $sx2) / 2.0}] [expr {$sy2 - 0.25}] \
        [expr {[lindex [dict get $pump top] 1] + 0.3}] [expr {$sx2 - $sx1}]

    # island
    set cb_bottom [lindex [dict get $cb plate] 1]
    set edge [island_edge $diode]
    set island_y [expr {$cb_bottom - 1.6 - $edge}]
    set dev [list [dict get $diode w] [dict get $diode l] [dict get $diode nf]]
    set rep {}
    if {$replica ne {}} {set rep [list [dict get $replica w] [dict get $replica l]]}
    set pins [island $x $island_y $dev $rep $split $well_side]

    # P from the coupling plate, G2 from its top plate
    lassign [dict get $pins p] px py
    vwire metal3 $px $cb_bottom $py 1.0
    stack $px $py metal2 metal3
    lassign [dict get $pins g2_top] gx gy
    set landing [expr {$cb_bottom - 1.6}]
    vwire metal4 $gx [expr {[lindex [dict get $cb top] 1] + 0.3}] $landing
    stack $gx $landing metal3 metal4
    vwire metal3 $gx $landing $gy

    # G1 line below the island, out to the feed trunk
    lassign [dict get $pins g1] g1x g1y
    if {$well_side eq "left"} {
        hwire metal2 $g1y $g1x [expr {$x + 32.5}]
    } else {
        hwire metal2 $g1y $g1x [expr {$x + 27}]
        stack [expr {$x + 27}] $g1y metal2 metal3
    }

    # bypass capacitor, top on G1 and bottom on the input held node
    if {$bypass ne {}} {
        lassign $bypass - bw - bl
        set bp_y [expr {$g1y - 1.6 - $bl / 2.0 - 0.2}]
        set bp [mim $bw $bl [expr {$x + 6}] $bp_y]
        vwire metal4 [expr {$x + 6}] [expr {[lindex [dict get $bp top] 3] - 0.3}] $g1y
        stack [expr {$x + 6}] $g1y metal2 metal4
        hwire metal3 $bp_y [expr {$x + 0.5}] [lindex [dict get $bp plate] 0]
        stack [expr {$x + 0.5}] $bp_y metal2 metal3
    }

    # resistor from G1 to G2, both ends at its top between the two lines
    lassign $res - length - segment
    set res_x [expr {[dict get $pins right] + 1.5 + [resistor_width $length $segment] / 2.0}]
    lassign [dict get $pins g2_bottom] g2x g2y
    set rb [resistor $length $segment $res_x [expr {$g2y - 0.5}]]
    lassign [dict get $rb a] ax ay
    lassign [dict get $rb b] bx by
    vwire metal1 $ax $ay $g1y 0.25
    stack $ax $g1y metal1 metal2
    vwire metal1 $bx $by $g2y 0.25
    stack $bx $g2y metal1 metal2
    hwire metal2 $g2y $g2x $bx

    return [dict merge $pins [dict create g1_line $g1y]]
}

# a stage: replica beside D1, bypass capacitor, islands tied to the output
proc stage {x} {
    global size
    return [doubler $x $size(diode) $size(replica) $size(coupling) $size(bypass) \
        $size(stage_res) 1 right]
}

# the auxiliary doubler on VSTORE: one p-well and island tied to its input
proc aux_doubler {x} {
    global size
    return [doubler $x $size(aux_diode) {} $size(aux_coupling) {} $size(aux_res) 0 left]
}

# ----------------------------------------------------------------------------
# Channel router of the bias block
# ----------------------------------------------------------------------------
# Each terminal drops a metal1 stub into the channel beside its row, where
# every net has one metal2 track. Nets in several channels, or leaving the
# block, join their tracks on metal3 trunks.
proc stub {channel net x y} {
    global stubs
    lappend stubs($channel) [list $net $x $y]
}

proc channel_nets {channel} {
    global stubs
    set nets {}
    foreach s $stubs($channel) {
        if {[lindex $s 0] ni $nets} {lappend nets [lindex $s 0]}
    }
    return $nets
}

proc route {channel base} {
    global stubs track_pitch tracks
    set i 0
    foreach net [channel_nets $channel] {
        set ty [expr {$base + ($i + 1) * $track_pitch}]
        dict lappend tracks $net [list $channel $ty]
        set xs {}
        foreach s $stubs($channel) {
            lassign $s n sx sy
            if {$n ne $net} continue
            vwire metal1 $sx $sy $ty 0.26
            stack $sx $ty metal1 metal2
            lappend xs $sx
        }
        incr i
    }
    return [expr {$base + ($i + 1) * $track_pitch}]
}

proc channel_height {channel} {
    global track_pitch
    return [expr {([llength [channel_nets $channel]] + 1) * $track_pitch}]
}

proc trunks {trunk_x trunk_end} {
    global tracks stubs
    dict for {net list} $tracks {
        if {![dict exists $trunk_x $net]} continue
        set xt [dict get $trunk_x $net]
        set ys {}
        foreach t $list {
            lassign $t channel ty
            set xs [list $xt]
            foreach s $stubs($channel) {
                if {[lindex $s 0] eq $net} {lappend xs [lindex $s 1]}
            }
            hwire metal2 $ty [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
            label_net $net metal2 [lindex $xs 1] $ty
            stack $xt $ty metal2 metal3
            lappend ys $ty
        }
        if {[dict exists $trunk_end $net]} {lappend ys {*}[dict get $trunk_end $net]}
        vwire metal3 $xt [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
    }
    dict for {net list} $tracks {
        if {[dict exists $trunk_x $net]} continue
        foreach t $list {
            lassign $t channel ty
            set xs {}
            foreach s $stubs($channel) {
                if {[lindex $s 0] eq $net} {lappend xs [lindex $s 1]}
            }
            hwire metal2 $ty [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
            label_net $net metal2 [lindex $xs 0] $ty
        }
    }
}

# ----------------------------------------------------------------------------
# Bias block
# ----------------------------------------------------------------------------
# Rows from the bottom: resistors, nfets in the substrate, pfets in one
# n-well for each body net. Gates have their contact on top only.
proc row_cells {devices} {
    set cells {}
    foreach {name device w l well nets} $devices {
        set cell [make_cell $device w $w l $l nf 1 botc 0]
        lappend cells [list $name $cell $w $well $nets [mos_terminals $cell $w]]
    }
    return $cells
}

proc place_row {cells y pitch_gap channel_gate channel_sd} {
    global bias_left
    set x $bias_left
    set previous {}
    set groups [dict create]
    foreach c $cells {
        lassign $c name cell w well nets t
        lassign [dict get $t well] wx1 wy1 wx2 wy2
        if {$previous ne {} && $previous ne $well} {set x [expr {$x + 3.0}]}
        set cx [expr {$x - $wx1}]
        place $cell $cx $y
        lassign $nets drain gate source
        set sd [dict get $t sd]
        stub $channel_sd $drain [expr {$cx + [lindex $sd 0 0]}] [expr {$y + [lindex $sd 0 1]}]
        stub $channel_sd $source [expr {$cx + [lindex $sd end 0]}] [expr {$y + [lindex $sd end 1]}]
        lassign [lindex [dict get $t top] 0] gx gy
        stub $channel_gate $gate [expr {$cx + $gx}] [expr {$y + $gy}]
        if {$well ne "VSS" && ![dict exists $groups $well]} {
            set rx [expr {$cx + [lindex [dict get $t ring] 0] + 0.085}]
            stack $rx $y locali metal1
            stub $channel_sd $well $rx $y
        }
        dict lappend groups $well [list [expr {$cx + $wx1}] [expr {$y + $wy1}] \
            [expr {$cx + $wx2}] [expr {$y + $wy2}]]
        set x [expr {$cx + $wx2 + $pitch_gap}]
        set previous $well
    }
    dict for {well list} $groups {
        if {$well ne "VSS"} {rect nwell {*}[bounds $list]}
    }
}

proc row_half {cells} {
    set low 0; set high 0
    foreach c $cells {
        set t [lindex $c 5]
        set low [expr {min($low, [lindex [dict get $t well] 1])}]
        set high [expr {max($high, [lindex [dict get $t well] 3])}]
    }
    return [list $low $high]
}

proc bias {trunk_x trunk_end} {
    global bias_pfets bias_nfets bias_resistors bias_bottom bias_left size stubs tracks
    set tracks [dict create]
    foreach channel {res nsd ngate psd pgate} {set stubs($channel) {}}
    set pcells [row_cells $bias_pfets]
    set ncells [row_cells $bias_nfets]
    lassign $size(bias_res) - length - segment

    # resistor row
    set r [resistor_cell $length $segment]
    lassign [dict get $r bounds] rx1 ry1 rx2 ry2
    set pad_top [expr {$bias_bottom - $ry1 + [lindex [dict get $r top] 0 1]}]
    set x $bias_left
    foreach {name a b} $bias_resistors {
        set placed [resistor $length $segment [expr {$x - $rx1}] $pad_top]
        stub res $a {*}[dict get $placed a]
        stub res $b {*}[dict get $placed b]
        set x [expr {$x + $rx2 - $rx1 + 1.0}]
    }
    set y [expr {$bias_bottom + $ry2 - $ry1 + 0.5}]

    # stubs of every row, placed once the channel heights are known
    lassign [row_half $ncells] nlow nhigh
    lassign [row_half $pcells] plow phigh
    foreach {cells channel_gate channel_sd} [list $ncells ngate nsd $pcells pgate psd] {
        foreach c $cells {
            lassign $c name cell w well nets t
            foreach net [lindex $nets 0] {stub $channel_sd $net 0 0}
            foreach net [lindex $nets 2] {stub $channel_sd $net 0 0}
            stub $channel_gate [lindex $nets 1] 0 0
            if {$well ne "VSS"} {stub $channel_sd $well 0 0}
        }
    }
    set heights [dict create]
    foreach channel {res nsd ngate psd pgate} {
        dict set heights $channel [channel_height $channel]
    }
    foreach channel {nsd ngate psd pgate} {set stubs($channel) {}}

    set res_base $y
    set nsd_base [expr {$res_base + [dict get $heights res]}]
    set n_y [expr {$nsd_base + [dict get $heights nsd] + 0.5 - $nlow}]
    set ngate_base [expr {$n_y + $nhigh + 0.5}]
    set psd_base [expr {$ngate_base + [dict get $heights ngate]}]
    set p_y [expr {$psd_base + [dict get $heights psd] + 0.5 - $plow}]
    set pgate_base [expr {$p_y + $phigh + 0.5}]

    place_row $ncells $n_y 1.0 ngate nsd
    place_row $pcells $p_y 1.0 pgate psd

    route res $res_base
    route nsd $nsd_base
    route ngate $ngate_base
    route psd $psd_base
    set top [route pgate $pgate_base]
    trunks $trunk_x $trunk_end
    return $top
}

# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------
file delete -force build/layout
file mkdir build/layout
cd build/layout
drc off
load nunrect_rectifier -silent
catch {cellname delete (UNNAMED)}
snap internal

# stages and the auxiliary doubler
set pins {}
for {set k 1} {$k <= $stages} {incr k} {
    lappend pins [stage [expr {$column_left + ($k - 1) * $column}]]
}
lappend pins [aux_doubler [expr {$column_left + $stages * $column}]]
set high [dict get [lindex $pins 0] high]
set g1_line [dict get [lindex $pins 0] g1_line]

# RFIN spine
set last_x [expr {$column_left + $stages * $column}]
hwire metal3 [expr {$spine_top - 1.5}] [expr {$column_left + 1.5}] [expr {$last_x + 22.5}] 3.0
label_net RFIN metal3 [expr {$column_left + 2}] [expr {$spine_top - 1.5}] 1

# held nodes down to the hold capacitors, bottoms on the VSS rail
set rail [expr {$hold_top - [lindex $size(hold) 3] - 1.8}]
set previous_high 0
for {set k 1} {$k <= $stages + 1} {incr k} {
    set x [expr {$column_left + ($k - 1) * $column}]
    set column_high [dict get [lindex $pins [expr {$k - 1}]] high]
    set left_end $hold_tap
    if {$k == 1} {set left_end $rail}
    vwire metal2 [expr {$x + 0.5}] [expr {max($column_high, $previous_high)}] $left_end
    set previous_high $column_high
    set node_x [expr {$x + 32.5}]
    if {$k == $stages} continue
    set cap $size(hold)
    if {$k > $stages} {set cap $size(aux_hold)}
    lassign $cap - hw - hl
    set hold [mim $hw $hl [expr {$x + 12}] [expr {$hold_top - $hl / 2.0 - 0.2}]]
    stack $node_x $hold_tap metal2 metal4
    vwire metal2 $node_x $column_high $hold_tap
    set tx [expr {[lindex [dict get $hold top] 2] - 1.0}]
    hwire metal4 $hold_tap $node_x $tx
    vwire metal4 $tx $hold_tap [expr {[lindex [dict get $hold top] 3] - 0.3}]
    lassign [dict get $hold strip] sx1 sy1 sx2
    vwire metal4 [expr {($sx1 + $sx2) / 2.0}] [expr {$sy1 + 0.3}] $rail [expr {$sx2 - $sx1}]
}
set first_x [expr {$column_left + 0.5}]
stack $first_x $rail metal2 metal4
stack $trunk_left $rail metal3 metal4
hwire metal4 $rail $trunk_left [expr {$last_x + 22.9}] 1.0
label_net VSS metal4 [expr {$trunk_left + 1}] $rail 3

# names of the held nodes
for {set k 1} {$k <= $stages + 1} {incr k} {
    set p [lindex $pins [expr {$k - 1}]]
    set node H$k
    if {$k == $stages} {set node VSTORE}
    if {$k > $stages} {set node VAUX}
    label_net $node metal2 [expr {$column_left + $k * $column}] [dict get $p high]
    if {$k <= $stages} {label_net G$k metal2 [expr {$column_left + ($k - 1) * $column + 26}] [dict get $p g1_line]}
}

# bias block
set trunk_x [dict create VSS $trunk_left]
set tap_y [expr {$bias_bottom - 1.5}]
set kick_y [expr {$bias_bottom + 4.0}]
set trunk_end [dict create VSS [list $rail $tap_y]]
set i 1
foreach net {NBR PBR PBS PBA NR KN} {
    dict set trunk_x $net [expr {$trunk_left + $i * $trunk_pitch}]
    incr i
}
for {set k 1} {$k <= $stages} {incr k} {
    dict set trunk_x G$k [expr {$column_left + ($k - 1) * $column + 27}]
    dict set trunk_end G$k $g1_line
}
dict set trunk_end KN [expr {$nbr_kick_y + [lindex $size(nbr_kick) 3] / 2.0 + 4.0}]
dict set trunk_x VSTORE [expr {$last_x + 0.5}]
dict set trunk_end VSTORE $hold_tap
dict set trunk_x VAUX [expr {$last_x + 32.5}]
dict set trunk_end VAUX [list $hold_tap $kick_y]
dict set trunk_x ST [expr {$last_x + 30.5}]
dict set trunk_end ST [expr {$kick_y + 3.5}]
stack [expr {$last_x + 0.5}] $hold_tap metal2 metal3
stack [expr {$last_x + 32.5}] $hold_tap metal2 metal3
set bias_top [bias $trunk_x $trunk_end]
label_net VSTORE metal2 [expr {$last_x + 0.5}] [expr {$hold_tap + 2}] 2

# start-up coupling capacitor beside the VAUX trunk, top on ST
vaux_mim kick $kick_y [dict get $trunk_end ST] [dict get $trunk_x ST]

# NBR's start capacitor right of the VAUX trunk, plate on VAUX; its top
# (KN) crosses the core on metal4 to KN's trunk, which rises to meet it
vaux_mim nbr_kick $nbr_kick_y [dict get $trunk_end KN] [dict get $trunk_x KN]

# substrate tap
pad psubdiff $trunk_left $tap_y 0.6
pad psubdiffcont $trunk_left $tap_y 0.17
stack $trunk_left $tap_y locali metal3
label_net VSS metal1 $trunk_left $tap_y

select top cell
catch {property FIXED_BBOX {}}
writeall force
quit -noprompt
