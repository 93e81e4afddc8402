# SETUP
drc off
crashbackups stop
snap internal
set out_dir build/layout
if {[info exists env(CSA_LAYOUT_DIR)]} { set out_dir $env(CSA_LAYOUT_DIR) }
file mkdir $out_dir
load csa -silent

# GEOMETRY HELPERS
proc grid {v} { expr {round($v * 200.0) / 200.0} }

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

set width(m1) 0.23
set width(m2) 0.4
set width(m3) 0.5
set width(m4) 0.5
set width(m5) 3.0

proc hline {layer y x1 x2 {w {}}} {
    if {$w eq {}} { set w $::width($layer) }
    rect $layer [expr {min($x1, $x2) - $w / 2.0}] [expr {$y - $w / 2.0}] [expr {max($x1, $x2) + $w / 2.0}] [expr {$y + $w / 2.0}]
}

proc vline {layer x y1 y2 {w {}}} {
    if {$w eq {}} { set w $::width($layer) }
    rect $layer [expr {$x - $w / 2.0}] [expr {min($y1, $y2) - $w / 2.0}] [expr {$x + $w / 2.0}] [expr {max($y1, $y2) + $w / 2.0}]
}

proc square {x y size} {
    set h [expr {$size / 2.0}]
    box values [grid [expr {$x - $h}]]um [grid [expr {$y - $h}]]um [grid [expr {$x + $h}]]um [grid [expr {$y + $h}]]um
}

# Via1 with both metals stretched along dir, so a via on a 0.23 um stripe or line keeps clear of its neighbours.
proc via1 {x y {dir v}} {
    square $x $y 0.26
    paint via1
    if {$dir eq "v"} { box grow n 0.05um; box grow s 0.05um } else { box grow e 0.05um; box grow w 0.05um }
    paint m1
    paint m2
}

proc via2 {x y} { square $x $y 0.28; sky130::via2_draw }
proc via3 {x y} { square $x $y 0.32; sky130::via3_draw }
proc via4 {x y} { square $x $y 1.18; sky130::via4_draw }

# Stacked vias from metal lo to metal hi, with pads on the upper metals for their minimum area.
proc stack {x y lo hi {dir h}} {
    for {set level $lo} {$level < $hi} {incr level} {
        switch $level { 1 { via1 $x $y $dir } 2 { via2 $x $y } 3 { via3 $x $y } 4 { via4 $x $y } }
        if {$level + 1 == 3 || $level + 1 == 4} { square $x $y 0.6; paint m[expr {$level + 1}] }
    }
}

proc label_pin {name layer x y} {
    square $x $y 0.3
    label $name c $layer
    port make
}

# DEVICES
# Kinds n, nl (low threshold) and p. Each kind of device is drawn once by the kit's generator, with
# its guard ring and an m1 strip on the ring's lower side, and placed by its centre.
set generator(n) sky130_fd_pr__nfet_01v8
set generator(nl) sky130_fd_pr__nfet_01v8_lvt
set generator(p) sky130_fd_pr__pfet_01v8

proc device_cell {kind w l nf} {
    set generator $::generator($kind)
    set cell [string map {. p} "csa_[string range $generator 14 end]_w${w}_l${l}_nf${nf}"]
    if {[cellname list exists $cell] eq 0} {
        load $cell -silent
        box values 0 0 0 0
        sky130::${generator}_draw [dict merge [sky130::${generator}_defaults] \
            [list w $w l $l nf $nf guard 1 viagb 100]]
        load csa
    }
    return $cell
}

proc ring_half {cell} {
    load $cell
    set ring [property FIXED_BBOX]
    load csa
    return [list [expr {([lindex $ring 2] - [lindex $ring 0]) * 0.0025}] \
        [expr {([lindex $ring 3] - [lindex $ring 1]) * 0.0025}]]
}

# One instance of a generated cell at (x, y), named as in the schematic
proc put_instance {cell name x y} {
    box values 0 0 0 0
    set instance [getcell $cell child 0 0 parent [grid $x]um [grid $y]um]
    select cell $instance
    identify $name
    select clear
}

proc place {name kind w l nf x y} {
    set cell [device_cell $kind $w $l $nf]
    lassign [ring_half $cell] rx ry
    put_instance $cell $name $x $y
    set ::dev($name) [dict create kind $kind w $w l $l nf $nf x [grid $x] y [grid $y] rx $rx ry $ry \
        gpc [expr {$kind eq "p" ? 0.32 : 0.275}]]
    # A minimum-length gate's contact pads are under the m1 minimum area on their own.
    if {$l < 0.3} { gate_line $name top; gate_line $name bottom }
}

# Outer half sizes (implant or well edge) of a device not yet placed.
proc size_of {kind w l nf} {
    lassign [ring_half [device_cell $kind $w $l $nf]] rx ry
    return [list [expr {$rx + 0.265}] [expr {$ry + 0.265}]]
}

proc field {name key} { dict get $::dev($name) $key }
proc left {name} { expr {[field $name x] - [field $name rx] - 0.265} }
proc right {name} { expr {[field $name x] + [field $name rx] + 0.265} }
proc top {name} { expr {[field $name y] + [field $name ry] + 0.265} }
proc bottom {name} { expr {[field $name y] - [field $name ry] - 0.265} }

proc stripe {name k} {
    grid [expr {[field $name x] + ($k - [field $name nf] / 2.0) * ([field $name l] + 0.29)}]
}

proc finger {name i} {
    grid [expr {[field $name x] + ($i - ([field $name nf] - 1) / 2.0) * ([field $name l] + 0.29)}]
}

proc stripes {name parity} {
    set xs {}
    for {set k 0} {$k <= [field $name nf]} {incr k} {
        if {$parity eq "all" || $k % 2 == $parity} { lappend xs [stripe $name $k] }
    }
    return $xs
}

proc gate_y {name side} {
    set s [expr {$side eq "top" ? 1 : -1}]
    grid [expr {[field $name y] + $s * ([field $name w] / 2.0 + [field $name gpc])}]
}

proc tie_y {name} { grid [expr {[field $name y] - [field $name ry]}] }

# Joins the gate contacts of one side on m1, across the outer stripes too.
proc gate_line {name side} {
    set y [gate_y $name $side]
    hline m1 $y [stripe $name 0] [stripe $name [field $name nf]]
    return $y
}

# Source or drain stripes of one parity onto an m2 strap at dy from the centre.
proc strap {name parity dy {xa {}} {xb {}}} {
    set y [grid [expr {[field $name y] + $dy}]]
    set xs [stripes $name $parity]
    foreach x $xs { via1 $x $y v }
    set x1 [lindex $xs 0]
    set x2 [lindex $xs end]
    if {$xa ne {}} { set x1 [expr {min($x1, $xa)}] }
    if {$xb ne {}} { set x2 [expr {max($x2, $xb)}] }
    hline m2 $y $x1 $x2
    return $y
}

# Vias on chosen stripes only, or on all of one parity, for a strap drawn by the caller.
proc taps {name ks dy} {
    set y [grid [expr {[field $name y] + $dy}]]
    foreach k $ks { via1 [stripe $name $k] $y v }
    return $y
}

proc parity_taps {name parity dy} {
    set y [grid [expr {[field $name y] + $dy}]]
    foreach x [stripes $name $parity] { via1 $x $y v }
}

# Narrow devices get vias at the stripe centres and m2 stubs out to a strap at dy beyond the gate line.
proc stubs {name parity dy {xa {}} {xb {}}} {
    set y0 [field $name y]
    set y [grid [expr {$y0 + $dy}]]
    set xs [stripes $name $parity]
    foreach x $xs {
        via1 $x $y0 v
        vline m2 $x $y0 $y 0.26
    }
    set x1 [lindex $xs 0]
    set x2 [lindex $xs end]
    if {$xa ne {}} { set x1 [expr {min($x1, $xa)}] }
    if {$xb ne {}} { set x2 [expr {max($x2, $xb)}] }
    hline m2 $y $x1 $x2
    return $y
}

# Via on one stripe at dy, giving the point.
proc pin {name k {dy 0}} {
    set x [stripe $name $k]
    set y [grid [expr {[field $name y] + $dy}]]
    via1 $x $y v
    list $x $y
}

# Via on a gate line at x, giving the point.
proc gate_pin {name side x} {
    set y [gate_y $name $side]
    hline m1 $y [expr {min($x, [stripe $name 0])}] [expr {max($x, [stripe $name [field $name nf]])}]
    via1 $x $y h
    list $x $y
}

# Stripes of one parity extended on m1 into the gate line of one side.
proc diode {name parity side} {
    set s [expr {$side eq "top" ? 1 : -1}]
    set y0 [expr {[field $name y] + $s * ([field $name w] / 2.0 - 0.05)}]
    foreach x [stripes $name $parity] { vline m1 $x $y0 [gate_y $name $side] 0.23 }
}

# Gate, source and drain all onto the ring, whose m1 strip goes to the rail.
proc dummy {name} {
    gate_line $name bottom
    diode $name all bottom
    vline m1 [finger $name 0] [gate_y $name bottom] [tie_y $name] 0.23
}

# m1 between the ring strips of two neighbours of equal height.
proc tie_bridge {a b} {
    hline m1 [tie_y $a] [expr {[field $a x] + [field $a rx] - 0.2}] [expr {[field $b x] - [field $b rx] + 0.2}]
}

# A row of devices left to right from x0, centred on y, with gap between outer edges.
# Each entry is {name kind w l nf}.
proc row {x0 y entries {gap 0.5}} {
    set x $x0
    foreach entry $entries {
        lassign $entry name kind w l nf
        lassign [size_of $kind $w $l $nf] hx hy
        place $name $kind $w $l $nf [expr {$x + $hx}] $y
        set x [expr {$x + 2 * $hx + $gap}]
    }
    return [expr {$x - $gap}]
}

proc row_width {entries {gap 0.5}} {
    set total [expr {-$gap}]
    foreach entry $entries {
        lassign $entry name kind w l nf
        lassign [size_of $kind $w $l $nf] hx hy
        set total [expr {$total + 2 * $hx + $gap}]
    }
    return $total
}

proc row_height {entries} {
    set h 0
    foreach entry $entries {
        lassign $entry name kind w l nf
        lassign [size_of $kind $w $l $nf] hx hy
        set h [expr {max($h, 2 * $hy)}]
    }
    return $h
}

# RESISTORS
# A res_high_po_0p35 is drawn as straight bars joined in series by m1 at alternate ends, so each bar
# extracts with its exact length and LVS adds them up.
set bar_pitch 0.83

# A body on vdd puts the bars over an n-well with an n-tap ring (the generator's n_guard).
proc resistor_cell {bars bar_l {body vss}} {
    set well [expr {$body eq "vdd" ? 1 : 0}]
    set cell [string map {. p} "csa_res_high_po_0p35_l${bar_l}_nx${bars}_[expr {$well ? "nw" : "sub"}]"]
    if {[cellname list exists $cell] eq 0} {
        load $cell -silent
        box values 0 0 0 0
        sky130::sky130_fd_pr__res_high_po_0p35_draw [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] \
            [list l $bar_l nx $bars guard 1 n_guard $well viagb 100 viagt 100]]
        load csa
    }
    return $cell
}

# The first jumper joins the ends on side first; with an even count both free ends then sit on the other side.
proc resistor {name bars bar_l x y {body vss} {first top}} {
    set cell [resistor_cell $bars $bar_l $body]
    lassign [ring_half $cell] rx ry
    put_instance $cell $name $x $y
    set ::dev($name) [dict create kind r bars $bars l $bar_l x [grid $x] y [grid $y] rx $rx ry $ry]
    set head [expr {([field $name l] - 0.16) / 2.0}]
    for {set k 0} {$k < $bars - 1} {incr k} {
        set s [expr {($k % 2 == 0) == ($first eq "top") ? 1 : -1}]
        rect m1 [expr {[bar_x $name $k] - 0.125}] [expr {$y + $s * ($head + 0.025)}] \
            [expr {[bar_x $name [expr {$k + 1}]] + 0.125}] [expr {$y + $s * ($head + 2.13)}]
    }
}

proc bar_x {name k} { grid [expr {[field $name x] + ($k - ([field $name bars] - 1) / 2.0) * $::bar_pitch}] }

# End pad centre of a bar, on the side given.
proc bar_end {name k side} {
    set s [expr {$side eq "top" ? 1 : -1}]
    list [bar_x $name $k] [grid [expr {[field $name y] + $s * (([field $name l] - 0.16) / 2.0 + 1.0775)}]]
}

# An end pad taken on m2 to an m3 line at x.
proc pad_link {px y x} {
    via1 $px $y v
    hline m2 $y $px $x
    via2 $x $y
}

proc res_half {bars bar_l {body vss}} {
    lassign [ring_half [resistor_cell $bars $bar_l $body]] rx ry
    list [expr {$rx + 0.35}] [expr {$ry + 0.35}]
}

# MIM CAPACITORS
proc mim {name w l x y} {
    set cell [string map {. p} "csa_cap_mim_m3_1_w${w}_l${l}"]
    if {[cellname list exists $cell] eq 0} {
        load $cell -silent
        box values 0 0 0 0
        sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $w l $l]]
        load csa
    }
    put_instance $cell $name $x $y
    set ::dev($name) [dict create kind c w $w l $l x [grid $x] y [grid $y]]
}

# Top plate (m4 over the cap) and bottom plate (m4 strip on the right) reach points.
proc mim_top {name} { list [grid [expr {[field $name x] - 0.73}]] [field $name y] }
proc mim_bottom {name} { list [grid [expr {[field $name x] + [field $name w] / 2.0 + 0.67}]] [field $name y] }
proc mim_half {w l} { list [expr {$w / 2.0 + 0.93}] [expr {$l / 2.0 + 0.2}] }

# INPUT DEVICE
# XMin1..15 are drawn as rows of one wide device each, since LVS merges their parallel fingers.
set in_rows 3
set in_nf 50
set in_w 10
set in_l 1
set in_dummy_nf 2
set in_strap 2.5

set in_entry [list nl $in_w $in_l $in_nf]
set in_dummy [list nl $in_w $in_l $in_dummy_nf]
set in_height [row_height [list [list x {*}$in_entry]]]
for {set r 0} {$r < $in_rows} {incr r} {
    set entries [list [list Din${r}l {*}$in_dummy] [list Min$r {*}$in_entry] [list Din${r}r {*}$in_dummy]]
    set y [expr {$r * ($in_height + 0.5) + $in_height / 2.0}]
    row [expr {-[row_width $entries] / 2.0}] $y $entries
    set in_gate($r) [gate_line Min$r top]
    set in_nd($r) [strap Min$r 1 $in_strap]
    set in_vss($r) [strap Min$r 0 -$in_strap]
    foreach side {l r} { dummy Din$r$side }
    tie_bridge Din${r}l Min$r
    tie_bridge Min$r Din${r}r
}
set in_top [top Min[expr {$in_rows - 1}]]
set in_left [left Din0l]
set in_right [right Din0r]

# Tracks on m3 over the array, at finger centres so they clear the strap vias.
proc in_track {i} { finger Min0 [expr {($::in_nf - 1) / 2.0 + $i}] }
set nd_tracks [lmap i {-12 -4 4 12} { in_track $i }]
set vss_tracks [lmap i {-23 -16 -8 8 16 23} { in_track $i }]

# INPUT CASCODE
# XMc1..5 (w=100 nf=10 each) as one device of 50 fingers.
set casc_nf 50
set casc_w 10
set casc_l 0.5
set casc_dummy_nf 2
set casc_strap 2.5

set entries [list [list Dcl n $casc_w $casc_l $casc_dummy_nf] [list Mc n $casc_w $casc_l $casc_nf] \
    [list Dcr n $casc_w $casc_l $casc_dummy_nf]]
set casc_y [expr {$in_top + 1.0 + [row_height $entries] / 2.0}]
row [expr {-[row_width $entries] / 2.0}] $casc_y $entries
set casc_gate [gate_line Mc bottom]
set casc_nd [strap Mc 0 -$casc_strap]
set casc_fold [strap Mc 1 $casc_strap]
foreach name {Dcl Dcr} { dummy $name }
tie_bridge Dcl Mc
tie_bridge Mc Dcr

foreach x $nd_tracks {
    vline m3 $x $in_nd(0) $casc_nd
    for {set r 0} {$r < $in_rows} {incr r} { via2 $x $in_nd($r) }
    via2 $x $casc_nd
}

# FOLDING SOURCE
# Rows of two halves of XMp1 fingers around a centre unit. The diode XMp0 takes the centre of the
# middle row, so it sits on the centroid of the sources, and the copy XMp3 the row below it. The
# other centres are dummies. The centre units are taller, so each half's gate line stops at its own end.
set fold_units 48
set fold_unit_nf 5
set fold_w 9
set fold_l 1
set fold_rows 5
set fold_dummy_nf 2
set diode_w 10
set diode_l 1
set diode_nf 5
set fold_strap 2.25
set fold_gap 3.0

set fold_half [expr {$fold_units * $fold_unit_nf / (2 * $fold_rows)}]
set fold_entry [list p $fold_w $fold_l $fold_half]
set fold_dummy [list p $fold_w $fold_l $fold_dummy_nf]
set centre_entry [list p $diode_w $diode_l $diode_nf]
set fold_height [row_height [list [list x {*}$fold_entry] [list x {*}$centre_entry]]]
set fold_base [expr {[top Mc] + $fold_gap}]
set fold_middle [expr {$fold_rows / 2}]
for {set r 0} {$r < $fold_rows} {incr r} {
    set centre [expr {$r == $fold_middle ? "XMp0" : ($r == $fold_middle - 1 ? "XMp3" : "Dpc$r")}]
    set entries [list [list Dp${r}l {*}$fold_dummy] [list Mp${r}l {*}$fold_entry] [list $centre {*}$centre_entry] \
        [list Mp${r}r {*}$fold_entry] [list Dp${r}r {*}$fold_dummy]]
    set y [expr {$fold_base + $r * ($fold_height + 0.5) + $fold_height / 2.0}]
    row [expr {-[row_width $entries] / 2.0}] $y $entries
    set fold_gate($r) [gate_line Mp${r}l top]
    gate_line Mp${r}r top
    set fold_fold($r) [strap Mp${r}l 1 -$fold_strap {} [stripe Mp${r}r 0]]
    strap Mp${r}r 1 -$fold_strap
    set fold_vdd($r) [strap Mp${r}l 0 $fold_strap {} [stripe Mp${r}r 0]]
    strap Mp${r}r 0 $fold_strap
    parity_taps $centre 0 $fold_strap
    foreach side {l r} { dummy Dp$r$side }
    tie_bridge Dp${r}l Mp${r}l
    tie_bridge Mp${r}r Dp${r}r
    if {[string match Dpc* $centre]} { dummy $centre }
}
set fold_last [expr {$fold_rows - 1}]
gate_line XMp0 top
diode XMp0 1 top
gate_line XMp3 top
set vbn2r_strap [strap XMp3 1 -0.6]
set fold_top [top Mp${fold_last}l]
set fold_left [left Dp0l]
set fold_right [right Dp0r]

foreach x $nd_tracks {
    vline m3 $x $casc_fold $fold_fold($fold_last)
    via2 $x $casc_fold
    for {set r 0} {$r < $fold_rows} {incr r} { via2 $x $fold_fold($r) }
}

# BIAS FILTER OF THE FOLDING SOURCE
# XRbf runs from its top right end (vbp1f, beside the folding source) to its bottom left end (ibp),
# over its own n-well on vdd.
set rbf_bars 129
set rbf_bar_l 77.75
set cbf_units 20
set cbf_nf 5
set cbf_w 20
set cbf_l 20

set left_edge [expr {min($in_left, $fold_left) - 4.0}]
lassign [res_half $rbf_bars $rbf_bar_l vdd] hx hy
resistor XRbf $rbf_bars $rbf_bar_l [expr {$left_edge - $hx}] [expr {$fold_top - $hy}] vdd
set rbf_vbp1f [bar_end XRbf [expr {$rbf_bars - 1}] top]
set rbf_ibp [bar_end XRbf 0 bottom]
set outer_x [expr {[field XRbf x] - $hx - 1.5}]
set rbf_bottom [expr {[field XRbf y] - $hy}]
set rbf_ties [list [expr {[field XRbf x] - 30.0}] [expr {[field XRbf x] + 30.0}]]

# RESET RESISTOR
# XRrst sits beside the input array: its top right end meets an m4 branch of in, its bottom left end
# (rst_mid) runs round to the reset switch.
set rrst_bars 97
set rrst_bar_l 51.7
lassign [res_half $rrst_bars $rrst_bar_l] rx ry
resistor XRrst $rrst_bars $rrst_bar_l [expr {$left_edge - $rx}] [expr {$rbf_bottom - 2.5 - $ry}]
set rrst_in [bar_end XRrst [expr {$rrst_bars - 1}] top]
set rrst_mid [bar_end XRrst 0 bottom]
set rrst_bottom [expr {[field XRrst y] - $ry}]

set cbf_rows [expr {$cbf_units / $cbf_nf}]
lassign [size_of p $cbf_w $cbf_l $cbf_nf] cx cy
set cbf_right $left_edge
for {set r 0} {$r < $cbf_rows} {incr r} {
    place Cbf$r p $cbf_w $cbf_l $cbf_nf [expr {$cbf_right - $cx}] \
        [expr {$rrst_bottom - 2.5 - $cy - $r * (2 * $cy + 0.5)}]
    set cbf_gate($r) [gate_line Cbf$r top]
    hline m1 $cbf_gate($r) [stripe Cbf$r $cbf_nf] [expr {$cbf_right + 1.9}]
    set cbf_vdd($r) [strap Cbf$r all 0]
    foreach k {0 2 4} {
        set x [expr {([stripe Cbf$r $k] + [stripe Cbf$r [expr {$k + 1}]]) / 2.0}]
        vline m2 $x $cbf_vdd($r) [tie_y Cbf$r]
        via1 $x [tie_y Cbf$r] h
    }
}
set cbf_bottom [bottom Cbf[expr {$cbf_rows - 1}]]
rect nwell [expr {[left Cbf0] - 0.2}] [expr {$cbf_bottom - 0.2}] [expr {[right Cbf0] + 0.2}] [expr {[top Cbf0] + 0.2}]

set vbp1f_drop [expr {$cbf_right + 1.9}]

# CORE WIRING
set vss_mid [expr {[top Mc] + $fold_gap / 2.0}]
set vdd_top [expr {$fold_top + 4.0}]
set ibp_track [expr {[field XMp0 x] + 1.6}]
set vbn2r_track [expr {[field XMp0 x] - 1.6}]
set ibp_y [expr {$fold_top + 1.0}]
set vbn2r_y [expr {$fold_top + 2.2}]
set vdd_tracks [lmap i {-22 -16 -8 8 16 22} { in_track $i }]
set vbp1f_tracks [list [expr {[stripe Mp0l 0] + 0.6}] [expr {[stripe Mp0r $fold_half] - 0.6}]]

foreach x $vss_tracks {
    vline m3 $x [tie_y Min0] $vss_mid
    stack $x $vss_mid 3 5
    for {set r 0} {$r < $in_rows} {incr r} {
        via2 $x $in_vss($r)
        stack $x [tie_y Min$r] 1 3
    }
    if {abs($x) < [field Mc rx]} { stack $x [tie_y Mc] 1 3 }
}

foreach x $vdd_tracks {
    vline m3 $x [tie_y Mp0l] $vdd_top
    stack $x $vdd_top 3 5
    for {set r 0} {$r < $fold_rows} {incr r} {
        via2 $x $fold_vdd($r)
        stack $x [tie_y Mp${r}l] 1 3
    }
}

lassign $rbf_vbp1f x y
foreach track $vbp1f_tracks {
    vline m3 $track $fold_gate(0) [expr {max($fold_gate($fold_last), $y)}]
    for {set r 0} {$r < $fold_rows} {incr r} { stack $track $fold_gate($r) 1 3 }
    stack $track $y 3 4
}
stack $x $y 1 4 v
hline m4 $y $x [lindex $vbp1f_tracks 1]
stack $vbp1f_drop $y 3 4
vline m3 $vbp1f_drop $y $cbf_gate([expr {$cbf_rows - 1}])
for {set r 0} {$r < $cbf_rows} {incr r} { stack $vbp1f_drop $cbf_gate($r) 1 3 }
foreach x $rbf_ties {
    set y [expr {[field XRbf y] + [field XRbf ry]}]
    stack $x $y 1 3
    vline m3 $x $y $vdd_top
    stack $x $vdd_top 3 5
}

stack $ibp_track [gate_y XMp0 top] 1 3
stack $ibp_track [gate_y XMp3 top] 1 3
vline m3 $ibp_track [gate_y XMp3 top] $ibp_y
via3 $ibp_track $ibp_y

via2 $vbn2r_track $vbn2r_strap
vline m3 $vbn2r_track $vbn2r_strap $vbn2r_y
via3 $vbn2r_track $vbn2r_y

for {set r 0} {$r < $in_rows} {incr r} { stack 0 $in_gate($r) 1 4 }
vline m4 0 $in_gate([expr {$in_rows - 1}]) $in_gate(0)
lassign $rrst_in x y
stack $x $y 1 4 v
hline m4 $y $x 0

set vbn2_x [expr {[stripe Mc $casc_nf] - 0.4}]
stack $vbn2_x $casc_gate 1 4

# OUTPUT BRANCH
# XMp2 sits at the end of the lowest folding-source row and takes fold from that row's strap.
set p2_w 15
set p2_l 2
set p2_nf 12
set p4 {p 10 4 1}
set right_edge [expr {max($in_right, $fold_right) + 4.0}]

lassign [size_of p $p2_w $p2_l $p2_nf] hx hy
set p2_y [expr {[field Mp0l y] - [field Mp0l ry] + $hy}]
place XMp2 p $p2_w $p2_l $p2_nf [expr {[right Dp0r] + 0.5 + $hx}] $p2_y
parity_taps XMp2 1 [expr {$fold_fold(0) - $p2_y}]
hline m2 $fold_fold(0) [lindex [stripes Mp0r 1] end] [lindex [stripes XMp2 1] end]
set p2_out [strap XMp2 0 $fold_strap]
set p2_gate [gate_line XMp2 top]
lassign [size_of {*}$p4] hx4 hy4
place XMp4 {*}$p4 [expr {[right XMp2] + 0.5 + $hx4}] [expr {[bottom XMp2] + $hy4}]
gate_line XMp4 top
diode XMp4 1 top

# Sink mirror, two rows of equal units with dummies at the ends. The three XMn1 units sit around the
# diode XMn0 on the top row's centre column, the copy XMn4 beside XMn1_3 below. The wide cascode
# XMn2 stands beside both rows.
set sink {n 4 2 1}
set n2 {n 12 1 1}
set n3 {n 2 4 1}
set sink_top {Dn0 XMn1_1 XMn0 XMn1_2 Dn1}
set sink_bottom {Dn2 XMn4 XMn1_3 Dn3}
lassign [size_of {*}$sink] sx sy
set sink_yt [expr {[top Mc] - $sy}]
set sink_yb [expr {$sink_yt - 2 * $sy - 0.6}]
row $right_edge $sink_yt [lmap name $sink_top { list $name {*}$sink }]
row $right_edge $sink_yb [lmap name $sink_bottom { list $name {*}$sink }]
for {set c 0} {$c < 5} {incr c} { set col($c) [field [lindex $sink_top $c] x] }
foreach name {Dn0 Dn1 Dn2 Dn3} { dummy $name }
foreach names [list $sink_top $sink_bottom] {
    foreach a [lrange $names 0 end-1] b [lrange $names 1 end] { tie_bridge $a $b }
}
set gap_x(0) [expr {$col(0) + $sx + 0.25}]
set gap_x(2) [expr {$col(2) + $sx + 0.25}]
set gap_x(3) [expr {$col(3) + $sx + 0.25}]
lassign [size_of {*}$n2] hx2 hy2
place XMn2 {*}$n2 [expr {[right Dn1] + 0.5 + $hx2}] [expr {($sink_yt + $sink_yb) / 2.0}]
lassign [size_of {*}$n3] hx3 hy3
place XMn3 {*}$n3 [expr {[right XMn2] + 0.5 + $hx3}] $sink_yt

# top row
taps XMn1_1 0 -1.2
taps XMn0 0 -1.2
taps XMn1_2 1 -1.2
set sink_vss_t [grid [expr {$sink_yt - 1.2}]]
hline m2 $sink_vss_t $gap_x(0) $gap_x(3)
taps XMn1_1 1 1.2
taps XMn1_2 0 1.2
set sink_nx_t [grid [expr {$sink_yt + 1.2}]]
hline m2 $sink_nx_t [stripe XMn1_1 1] [stripe XMn1_2 0]
foreach name {XMn1_1 XMn0 XMn1_2} { gate_line $name top }
diode XMn0 1 top
set vbn1_y [gate_y XMn1_1 top]
via1 [expr {$col(1) - 0.3}] $vbn1_y h
via1 [expr {$col(3) + 0.3}] $vbn1_y h
hline m2 $vbn1_y [expr {$col(1) - 0.3}] [expr {$col(3) + 0.3}] 0.3
taps XMn0 1 0
hline m2 $sink_yt [stripe XMn0 1] [expr {$col(2) + 0.55}] 0.3

# bottom row
taps XMn4 0 -1.2
taps XMn1_3 0 -1.2
set sink_vss_b [grid [expr {$sink_yb - 1.2}]]
hline m2 $sink_vss_b $gap_x(0) [stripe XMn1_3 0]
taps XMn1_3 1 1.2
taps XMn2 0 [expr {$sink_yb + 1.2 - [field XMn2 y]}]
set sink_nx_b [grid [expr {$sink_yb + 1.2}]]
hline m2 $sink_nx_b [stripe XMn1_3 1] [stripe XMn2 0]
gate_line XMn1_3 top
gate_line XMn4 bottom
set vbp2r_x [stripe XMn4 1]
taps XMn4 1 0
via2 $vbp2r_x $sink_yb
set out_x [stripe XMn2 1]
taps XMn2 1 0
via2 $out_x [field XMn2 y]

# sink mirror wiring
vline m3 $gap_x(2) $sink_nx_b $sink_nx_t
via2 $gap_x(2) $sink_nx_b
via2 $gap_x(2) $sink_nx_t
set vbn1_x [expr {$col(2) - 0.55}]
stack $vbn1_x [gate_y XMn1_3 top] 1 3
via2 $vbn1_x $vbn1_y
vline m3 $vbn1_x [gate_y XMn1_3 top] $vbn1_y
set ibn_x [expr {$col(2) + 0.55}]
via2 $ibn_x $sink_yt
set ibn_low [gate_y XMn4 bottom]
via2 $ibn_x $ibn_low
hline m2 $ibn_low [expr {$col(1) + 0.3}] $ibn_x 0.3
via1 [expr {$col(1) + 0.3}] $ibn_low h
set vbn2_xr [expr {[field XMn2 x] - 0.9}]
hline m1 [gate_y XMn2 top] $vbn2_xr [stripe XMn2 0]
gate_line XMn2 top
stack $vbn2_xr [gate_y XMn2 top] 1 3
foreach x [list $gap_x(0) $gap_x(3)] {
    vline m3 $x [tie_y Dn2] $vss_mid
    stack $x [tie_y Dn0] 1 3
    stack $x $vss_mid 3 5
}
stack $gap_x(0) [tie_y Dn2] 1 3
via2 $gap_x(0) $sink_vss_b
via2 $gap_x(0) $sink_vss_t
via2 $gap_x(3) $sink_vss_t

# output and cascode gate
vline m3 $out_x [field XMn2 y] $p2_out
via2 $out_x $p2_out
hline m2 $p2_out [lindex [stripes XMp2 0] end] $out_x
vline m3 $vbn2_xr $casc_gate [gate_y XMn2 top]
via3 $vbn2_xr $casc_gate
hline m4 $casc_gate $vbn2_x $vbn2_xr

# BIAS FILTERS OF THE OUTPUT BRANCH
# Gate capacitors as one device of two fingers each, resistors as bars like XRbf, XRfp over its own
# n-well. The nets leave on m3 verticals below the sink mirror.
set fcap {20 20 2}
set rf_bars 13
set rf_bar_l 77.15
set channel_x [expr {($fold_right + $right_edge) / 2.0}]
set column_lines [list [expr {$right_edge + 15.5}] [expr {$right_edge + 36.0}]]

lassign [size_of p {*}$fcap] cx cy
place XCfp p {*}$fcap [expr {$right_edge + $cx}] [expr {[top XMp2] + 0.5 + $cy}]
set cfp_gate [gate_line XCfp bottom]
set cfp_vdd [strap XCfp all 0]
rect nwell [expr {$fold_left - 0.2}] [expr {$fold_base - 0.2}] [expr {[right XMp4] + 0.2}] [expr {$fold_top + 0.2}]
rect nwell [expr {[left XCfp] - 0.2}] [expr {[bottom XCfp] - 0.2}] [expr {[right XCfp] + 0.2}] [expr {[top XCfp] + 0.2}]
rect nwell [expr {$fold_right}] [expr {[bottom XMp2] - 0.2}] [expr {[right XMp4] + 0.2}] [expr {[top XCfp] + 0.2}]

gate_line XMn3 top
diode XMn3 1 top

place XCfn n {*}$fcap [expr {$right_edge + $cx}] [expr {min([bottom Dn2], [bottom XMn2]) - 0.5 - $cy}]
place XCfs n {*}$fcap [expr {$right_edge + $cx}] [expr {[bottom XCfn] - 0.5 - $cy}]
foreach name {XCfn XCfs} {
    set cap_gate($name) [gate_line $name top]
    set cap_vss($name) [strap $name all 0]
}

set x $right_edge
foreach name {XRfn XRfs XRfp} body {vss vss vdd} {
    lassign [res_half $rf_bars $rf_bar_l $body] rhx rhy
    if {$body eq "vdd"} { set x [expr {$x + 1.5}] }
    resistor $name $rf_bars $rf_bar_l [expr {$x + $rhx}] [expr {[bottom XCfs] - 1.0 - $rhy}] $body
    set x [expr {$x + 2 * $rhx + 0.5}]
}

# output branch bias wiring
set bar_last [expr {$rf_bars - 1}]
set vbn2r_x [expr {[field XMn3 x] + 1.4}]
set vbp2_x $channel_x
lassign [bar_end XRfn 0 bottom] rfn_ax ay
lassign [bar_end XRfn $bar_last top] rfn_bx by
lassign [bar_end XRfs 0 bottom] rfs_ax ay
lassign [bar_end XRfs $bar_last top] rfs_bx by
lassign [bar_end XRfp 0 bottom] rfp_ax ay
lassign [bar_end XRfp $bar_last top] rfp_bx by

# resistor ends on m2 across the bars, each net at its own height on the end pads
pad_link $rfn_bx $by $vbn2_xr
pad_link $rfs_bx [expr {$by - 0.7}] $vbn1_x
pad_link $rfp_bx [expr {$by + 0.7}] $vbp2_x
pad_link $rfn_ax [expr {$ay + 0.75}] $vbn2r_x
pad_link $rfp_ax $ay $vbp2r_x
pad_link $rfs_ax [expr {$ay - 0.75}] $ibn_x
set ibn_bottom [expr {$ay - 0.75}]

vline m3 $vbn2_xr $by $casc_gate
stack $vbn2_xr $cap_gate(XCfn) 1 3
hline m1 $cap_gate(XCfn) [stripe XCfn 2] $vbn2_xr
vline m3 $vbn1_x [expr {$by - 0.7}] [gate_y XMn1_3 top]
stack $vbn1_x $cap_gate(XCfs) 1 3
vline m3 $vbp2_x [expr {$by + 0.7}] $cfp_gate
hline m1 $cfp_gate $vbp2_x [stripe XCfp 0]
stack $vbp2_x $cfp_gate 1 3
stack $vbp2_x $p2_gate 1 3
vline m3 $ibn_x $sink_yt $ibn_bottom

set p4_gate [gate_y XMp4 bottom]
gate_line XMp4 bottom
vline m3 $vbp2r_x [expr {$ay}] $p4_gate
stack $vbp2r_x $p4_gate 3 4
hline m4 $p4_gate $vbp2r_x [field XMp4 x]
stack [field XMp4 x] $p4_gate 1 4

vline m3 $vbn2r_x $vbn2r_y [expr {$ay + 0.75}]
stack $vbn2r_x [gate_y XMn3 top] 1 3
hline m1 [gate_y XMn3 top] [stripe XMn3 1] $vbn2r_x
via3 $vbn2r_x $vbn2r_y
hline m4 $vbn2r_y $vbn2r_track $vbn2r_x

# supplies of the right column
set p4_vdd [stripe XMp4 0]
taps XMp4 0 0
via2 $p4_vdd [field XMp4 y]
vline m3 $p4_vdd [field XMp4 y] $vdd_top
stack $p4_vdd $vdd_top 3 5
foreach x $column_lines {
    via2 $x $cfp_vdd
    vline m3 $x $cfp_vdd $vdd_top
    stack $x $vdd_top 3 5
    vline m3 $x $cap_vss(XCfs) $vss_mid
    via2 $x $cap_vss(XCfs)
    via2 $x $cap_vss(XCfn)
    stack $x $vss_mid 3 5
}
foreach name {XCfp XCfn XCfs} {
    set y [expr {$name eq "XCfp" ? $cfp_vdd : $cap_vss($name)}]
    foreach k {0 1} {
        set x [expr {([stripe $name $k] + [stripe $name [expr {$k + 1}]]) / 2.0}]
        vline m2 $x $y [tie_y $name]
        via1 $x [tie_y $name] h
    }
}
set n3_vss [stripe XMn3 0]
taps XMn3 0 0
via2 $n3_vss [field XMn3 y]
stack $n3_vss [tie_y XMn3] 1 3
vline m3 $n3_vss [tie_y XMn3] $vss_mid
stack $n3_vss $vss_mid 3 5
set rfp_tie [expr {[field XRfp x] + 4.0}]
stack $rfp_tie [expr {[field XRfp y] + [field XRfp ry]}] 1 3

# FEEDBACK
# C_f sits beside the input spine with its bottom plate towards it, the reset switch on its far side.
# rst_mid leaves the switch westwards on m2, csa_rst from its upper gate line, fb upwards to C_f's plate.
set cf_w 3.8
set cf_l 3.8
lassign [mim_half $cf_w $cf_l] chx chy
set fb_top [expr {[bottom Min0] - 1.5}]
set cf_y [expr {$fb_top - $chy}]
mim XCf $cf_w $cf_l [expr {-1.0 - $cf_w / 2.0 - 0.67}] $cf_y
lassign [mim_bottom XCf] x y
hline m4 $y $x 0
vline m4 0 $in_gate(0) $y

# C_z under C_f, its bottom plate on the input spine as well
set cz_w 5.5
set cz_l 5.5
lassign [mim_half $cz_w $cz_l] zhx zhy
set cz_y [expr {$fb_top - 2 * $chy - 1.5 - $zhy}]
mim XCz $cz_w $cz_l [expr {-1.0 - $cz_w / 2.0 - 0.67}] $cz_y
lassign [mim_bottom XCz] x y
hline m4 $y $x 0
lassign [size_of n 0.42 0.15 1] hx hy
place XMrst n 0.42 0.15 1 [expr {[field XCf x] - $chx - 1.5 - $hx}] $cf_y
lassign [pin XMrst 1] fb_x y
set fb_y [expr {$y + 1.0}]
vline m2 $fb_x $y $fb_y 0.26
stack $fb_x $fb_y 2 4
lassign [mim_top XCf] x y
hline m4 $fb_y $fb_x $x
set csa_rst_x [expr {[field XMrst x] - 1.3}]
hline m1 [gate_y XMrst top] [stripe XMrst 0] $csa_rst_x
stack $csa_rst_x [gate_y XMrst top] 1 4
lassign [pin XMrst 0] x y
set rst_mid_x [expr {[field XMrst x] - 2.5}]
hline m2 $y $x $rst_mid_x 0.26
stack $rst_mid_x $y 2 4
set rst_mid_up [expr {$left_edge + 0.9}]
hline m4 $y $rst_mid_x $rst_mid_up
lassign $rrst_mid x y1
set y2 [expr {$rrst_bottom - 1.25}]
stack $x $y1 1 4 v
vline m4 $x $y1 $y2
hline m4 $y2 $x $rst_mid_up
vline m4 $rst_mid_up $y2 $y

# rst_mid reaches C_z's top plate on m5, over the csa_rst line
lassign [mim_top XCz] x2 y2
stack $rst_mid_x $y 4 5
vline m5 $rst_mid_x $y $y2 1.6
hline m5 $y2 $rst_mid_x $x2 1.6
via4 $x2 $y2

# REPLICA OF M_F
# Four rows of XMfr fingers on common columns, so single m3 lines collect each net. M_f closes the
# second row with a dummy after it and free room beyond for a matched pole-zero network.
set rep_w 1
set rep_l 4
set rep_rows {11 10 10 11}
set rep_gap 1.0
set rep_x0 [expr {$in_left - 0.2}]
set rep_strap 1.6

lassign [size_of n $rep_w $rep_l 1] ux uy
set y [expr {$cz_y - $zhy - 1.5 - $uy}]
foreach nf $rep_rows r {0 1 2 3} {
    set entries [list [list Dr${r}l n $rep_w $rep_l 1] [list XMfr$r n $rep_w $rep_l $nf]]
    if {$r == 1} { lappend entries [list XMf n $rep_w $rep_l 1] }
    lappend entries [list Dr${r}r n $rep_w $rep_l 1]
    row $rep_x0 $y $entries
    set rep_y($r) $y
    gate_line XMfr$r top
    set rep_frm($r) [stubs XMfr$r 1 $rep_strap]
    set rep_inrep($r) [stubs XMfr$r 0 -$rep_strap]
    foreach side {l r} { dummy Dr$r$side }
    set names [lmap entry $entries { lindex $entry 0 }]
    foreach a [lrange $names 0 end-1] b [lrange $names 1 end] { tie_bridge $a $b }
    set y [expr {$y - 2 * $uy - $rep_gap}]
}
set frm_x [finger XMfr0 1]
set vgr_x [finger XMfr0 3]
set inrep_x [finger XMfr0 4]
set inrep2_x [finger XMfr0 7]
foreach r {0 1 2 3} {
    via2 $frm_x $rep_frm($r)
    stack $vgr_x [gate_y XMfr$r top] 1 3
    via2 $inrep_x $rep_inrep($r)
    via2 $inrep2_x $rep_inrep($r)
}

# M_f has its source on the input spine, its drain down to its self-cascode and its gate on the vg line.
lassign [pin XMf 0] x y
stack $x $y 2 4
hline m4 $y 0 $x
vline m4 0 $cf_y $y
set mf1_x [stripe XMf 1]
pin XMf 1
via2 $mf1_x $y
set vg_x [field XMf x]
gate_line XMf top
gate_pin XMf top $vg_x
via2 $vg_x [gate_y XMf top]

# Self-cascode replica XMfrc (diode) with XMfc beside it, and the input replica XMinr.
set frc_nf 10
set frc_w 16
set frc_l 1
lassign [size_of n $frc_w $frc_l $frc_nf] fx fy
set frc_y [expr {$rep_y(3) - $uy - 1.0 - $fy}]
place XMfrc n $frc_w $frc_l $frc_nf [expr {($frm_x + $vgr_x) / 2.0}] $frc_y
gate_line XMfrc top
diode XMfrc 1 top
set frc_frm [strap XMfrc 0 -4.0]
via2 $frm_x $frc_frm
stack $vgr_x [gate_y XMfrc top] 1 3
vline m3 $frm_x $rep_frm(0) $frc_frm
vline m3 $vgr_x [gate_y XMfr0 top] [gate_y XMfrc top]

place XMfc n 4 1 1 [expr {$mf1_x + 0.645}] $frc_y
lassign [pin XMfc 0 1.0] x y
via2 $x $y
vline m3 $mf1_x $rep_y(1) $y
lassign [pin XMfc 1 -1.0] x y
hline m2 $y $x [expr {$x + 0.9}] 0.26
stack [expr {$x + 0.9}] $y 2 4
hline m4 $y [expr {$x + 0.9}] $fb_x
gate_line XMfc top
hline m1 [gate_y XMfc top] $vg_x [stripe XMfc 0]
stack $vg_x [gate_y XMfc top] 1 3

place XMinr nl 9 1 1 [expr {$inrep2_x - 5.0}] $frc_y
gate_line XMinr top
diode XMinr 1 top
hline m1 [gate_y XMinr top] [stripe XMinr 1] $inrep2_x
stack $inrep2_x [gate_y XMinr top] 1 3

# LEAKAGE LOOP
# The pair puts XMka between two halves of the ten XMkb, on the replica's columns.
set pair_w 0.42
set pair_l 4
set pair_half 5
set pair_strap 1.35
lassign [size_of n $pair_w $pair_l 1] px py
set pair_y [expr {[bottom XMfrc] - 1.0 - $py}]
set entries [list [list Dka n $pair_w $pair_l 1] [list XMkb_a n $pair_w $pair_l $pair_half] \
    [list XMka n $pair_w $pair_l 1] [list XMkb_b n $pair_w $pair_l $pair_half] [list Dkb n $pair_w $pair_l 1]]
row $rep_x0 $pair_y $entries
foreach name {Dka Dkb} { dummy $name }
set names [lmap entry $entries { lindex $entry 0 }]
foreach a [lrange $names 0 end-1] b [lrange $names 1 end] { tie_bridge $a $b }
foreach name {XMkb_a XMkb_b} { gate_line $name top }
set pair_vg [stubs XMkb_a 1 $pair_strap {} [stripe XMkb_b [expr {$pair_half}]]]
stubs XMkb_b 1 $pair_strap
set pair_kt [stubs XMkb_a 0 -$pair_strap {} [stripe XMkb_b [expr {$pair_half - 1}]]]
stubs XMkb_b 0 -$pair_strap
stubs XMka 0 -$pair_strap
stack $inrep_x [gate_y XMkb_a top] 1 3
stack $inrep2_x [gate_y XMkb_b top] 1 3
vline m3 $inrep_x $rep_inrep(0) [gate_y XMkb_a top]
via2 $vg_x $pair_vg
gate_line XMka bottom
stack [field XMka x] [gate_y XMka bottom] 1 4
hline m4 [gate_y XMka bottom] [field XMka x] $fb_x
vline m4 $fb_x $fb_y [gate_y XMka bottom]
set ka_x [stripe XMka 1]
pin XMka 1
via2 $ka_x $pair_y

# The current chain holds XMs1 from ibn, the reset inverter's NMOS, the tail switch, the tail XMkt and
# the nA stage XMs4. XMbfsw, which shorts XRbf in reset, sits at the left end beside the vbp1f drop.
set chain_y [expr {$pair_y - $py - 1.0 - 1.55}]
set entries {{XMbfsw n 1 0.15 1} {XMs1 n 1 20 1} {XMrbn n 0.42 0.15 1} {XMktsw n 0.42 0.5 1} {XMkt n 1 20 1} {XMs4 n 1 2 1}}
row $rep_x0 $chain_y $entries
set chain_vss [grid [expr {$chain_y - 1.5}]]
foreach {name k} {XMs1 0 XMrbn 0 XMktsw 0 XMs4 0} {
    lassign [pin $name $k] x y
    vline m2 $x $y $chain_vss 0.26
}
hline m2 $chain_vss [field Dka x] [stripe XMs4 0]
foreach name {XMs1 XMrbn XMktsw XMs4} { via1 [stripe $name 0] [tie_y $name] h }
set x [expr {[field XMkt x] - 3.0}]
via1 $x [tie_y XMkt] h
vline m2 $x [tie_y XMkt] $chain_vss 0.26
foreach name {XMs1 XMkt XMs4} { gate_line $name top }
hline m1 [gate_y XMs4 top] [stripe XMkt 1] [stripe XMs4 0]
diode XMs4 1 top
set kt_x [stripe XMkt 1]
pin XMkt 1
via2 $kt_x $chain_y
vline m3 $kt_x $chain_y $pair_kt
via2 $kt_x $pair_kt
lassign [pin XMkt 0] x1 y
lassign [pin XMktsw 1] x2 y
hline m2 $y $x1 $x2 0.26

# rst_b from the inverter's output to the switch's gate, on m2 above the row
set rstb_x [stripe XMrbn 1]
pin XMrbn 1
gate_line XMktsw top
lassign [gate_pin XMktsw top [expr {[stripe XMktsw 1] + 0.3}]] x y
hline m2 $y $x $rstb_x 0.26
vline m2 $rstb_x $chain_y $y 0.26
via2 $rstb_x $chain_y
hline m1 [gate_y XMrbn bottom] [stripe XMrbn 1] $csa_rst_x
stack $csa_rst_x [gate_y XMrbn bottom] 1 4
vline m4 $csa_rst_x [gate_y XMrst top] [gate_y XMrbn bottom]

set bfsw_gate_x [expr {[left XMbfsw] - 0.6}]
hline m1 [gate_y XMbfsw top] [stripe XMbfsw 0] $bfsw_gate_x
stack $bfsw_gate_x [gate_y XMbfsw top] 1 3
lassign [pin XMbfsw 1] x y
set y2 [expr {$chain_y + 1.6}]
# The m2 line keeps clear of the C_bf gate stacks on the same m3 drop.
for {set r 0} {$r < $cbf_rows} {incr r} {
    if {abs($y2 - $cbf_gate($r)) < 1.0} { set y2 [expr {$cbf_gate($r) + 1.0}] }
}
vline m2 $x $y $y2 0.26
hline m2 $y2 $x $vbp1f_drop
via2 $vbp1f_drop $y2
vline m3 $vbp1f_drop $cbf_gate([expr {$cbf_rows - 1}]) $y2
set ibp_x [stripe XMbfsw 0]
lassign [pin XMbfsw 0] x y
set ibp_stub [expr {$chain_y - 2.0}]
vline m2 $x $y $ibp_stub 0.26
via2 $x $ibp_stub
set ibn_gate_x [expr {[field XMs1 x] - 5.0}]
stack $ibn_gate_x [gate_y XMs1 top] 1 3
set ns1_x [stripe XMs1 1]
pin XMs1 1
via2 $ns1_x $chain_y

# PMOS of the loop and the preset share one well below the chain. The first row holds the ns1 mirror
# with the replica source XMps2 and the pair's mirror, with XMpr in the gap between them. The second
# holds the nA cascode pair XMs3a/XMs3b, the inverter's PMOS and the preset buffer's load.
set mirror_unit {p 1 2 1}
set mirror_names {Dq0 XMs2a XMps2 XMs2b XMs2c Dq1}
set kp_unit {p 0.42 4 1}
set kp_names {Dk0 XMkpb XMkpa Dk1}
set pr {p 6 1 2}
set pmos_gap 2.0
set pmos_strap 1.65

lassign [size_of {*}$pr] prx pry
set p1_y [expr {$chain_y - 1.55 - $pmos_gap - $pry}]
set p2_y [expr {$p1_y - 6.5}]
lassign [size_of {*}$mirror_unit] mx my
set x0 [expr {$vgr_x - 1.145 - $mx - 2 * (2 * $mx + 0.5)}]
row $x0 $p1_y [lmap name $mirror_names { list $name {*}$mirror_unit }]
lassign [size_of {*}$kp_unit] kx ky
row [expr {$vg_x + 2.145 - $kx - (2 * $kx + 0.5)}] $p1_y [lmap name $kp_names { list $name {*}$kp_unit }]
place XMpr {*}$pr $inrep2_x $p1_y
foreach name {Dq0 Dq1 Dk0 Dk1} { dummy $name }
foreach name {XMs2a XMps2 XMs2b XMs2c XMkpb XMkpa} { gate_line $name top }
hline m1 [gate_y XMs2a top] [stripe XMs2a 1] [stripe XMs2c 0]
hline m1 [gate_y XMkpb top] [stripe XMkpb 1] [stripe XMkpa 0]
foreach name {XMs2a XMs2b XMs2c XMkpa} { diode $name 1 top }
set p1_vdd [grid [expr {$p1_y - $pmos_strap}]]
foreach {name k} {XMs2a 0 XMps2 0 XMs2b 0 XMs2c 0 XMkpb 1 XMkpa 0} {
    lassign [pin $name $k] x y
    vline m2 $x $y $p1_vdd 0.26
    via1 $x [tie_y $name] h
}
foreach name {Dq0 Dq1 Dk0 Dk1} {
    via1 [field $name x] [tie_y $name] h
    vline m2 [field $name x] [tie_y $name] $p1_vdd 0.26
}
parity_taps XMpr 0 -$pmos_strap
hline m2 $p1_vdd [field Dq0 x] [field Dk1 x]
lassign [pin XMps2 1] x y
via2 $x $y
lassign [pin XMkpb 0] x y
via2 $x $y
stack $ns1_x [gate_y XMps2 top] 1 3
set kp_gate_x [expr {[stripe XMkpa 0] + 0.5}]
stack $kp_gate_x [gate_y XMkpa top] 1 3
set ka_y [expr {$chain_y - 2.3}]
vline m3 $ka_x $pair_y $ka_y
via3 $ka_x $ka_y
hline m4 $ka_y $ka_x $kp_gate_x
via3 $kp_gate_x $ka_y
vline m3 $kp_gate_x $ka_y [gate_y XMkpa top]
lassign [pin XMpr 1 2.0] x y
via2 $x $y
vline m3 $inrep2_x $rep_inrep(0) $y
gate_line XMpr bottom

set entries {{XMs3a p 1 20 1} {XMs3b p 1 20 1} {XMrbp p 1 0.15 1} {XMprpu p 0.42 0.5 1} {XMprl1 p 4 2 1} {XMprl2 p 4 2 1}}
row $rep_x0 $p2_y $entries
foreach name {XMs3a XMs3b} { gate_line $name top }
hline m1 [gate_y XMs3a top] [stripe XMs3a 1] [stripe XMs3b 0]
stack $ns1_x [gate_y XMs3b top] 1 3
vline m3 $ns1_x $chain_y [gate_y XMs3b top]
lassign [pin XMs3a 1] x1 y
lassign [pin XMs3b 0] x2 y
hline m2 $y $x1 $x2 0.26
set ns3_x [stripe XMs3b 1]
pin XMs3b 1
via2 $ns3_x $p2_y
stack $ns3_x [gate_y XMkt top] 1 3
vline m3 $ns3_x $p2_y [gate_y XMkt top]
set p2_vdd [grid [expr {$p2_y - $pmos_strap}]]
foreach {name k} {XMs3a 0 XMrbp 1 XMprpu 0 XMprl1 1 XMprl2 0} {
    lassign [pin $name $k] x y
    vline m2 $x $y $p2_vdd 0.26
    via1 $x [tie_y $name] h
}
hline m2 $p2_vdd [stripe XMs3a 0] [stripe XMprl2 0]
foreach x [list [field Dq0 x] [field Dq1 x]] {
    via2 $x $p1_vdd
    via2 $x $p2_vdd
    vline m3 $x $p2_vdd $p1_vdd
}

# preset buffer load, with XMprl1 as the diode and XMprpu holding pr_m up outside reset
foreach name {XMprl1 XMprl2} { gate_line $name top }
hline m1 [gate_y XMprl1 top] [stripe XMprl1 1] [stripe XMprl2 0]
diode XMprl1 0 top
lassign [pin XMprpu 1] x1 y
set prm_x [stripe XMprl1 0]
pin XMprl1 0
hline m2 $y $x1 $prm_x 0.26
via2 $prm_x $p2_y
set lkz_x [stripe XMprl2 1]
pin XMprl2 1
via2 $lkz_x $p2_y
set prpu_gate_x [expr {[left XMprpu] + 0.05}]
gate_line XMprpu bottom
hline m1 [gate_y XMprpu bottom] $prpu_gate_x [stripe XMprpu 0]
stack $prpu_gate_x [gate_y XMprpu bottom] 1 4

set p2_bottom [tcl::mathfunc::min {*}[lmap entry $entries { bottom [lindex $entry 0] }]]
rect nwell [expr {$rep_x0 - 0.2}] [expr {$p2_bottom - 0.2}] [expr {[right Dk1] + 0.2}] [expr {[top XMpr] + 0.2}]

# rst_b and vgr across the gap between the PMOS rows
set rstb_y [expr {$p2_y + 2.0}]
set vgr_y [expr {$p2_y + 2.8}]
vline m3 $rstb_x $chain_y $rstb_y
via3 $rstb_x $rstb_y
set rbp_x [stripe XMrbp 0]
pin XMrbp 0
via2 $rbp_x $p2_y
vline m3 $rbp_x $p2_y $rstb_y
via3 $rbp_x $rstb_y
hline m4 $rstb_y $rstb_x $rbp_x
vline m3 $vgr_x [gate_y XMfrc top] $vgr_y
via3 $vgr_x $vgr_y

# PRESET BUFFER
# The pair below its load, each drain straight under its load's stripe; the tail and its switch follow.
set buffer_unit {n 4 2 1}
set buffer_names {Dpa XMpra XMprb Dpb XMprt}
set buffer_gap 2.0
lassign [size_of {*}$buffer_unit] bx by
set q_y [expr {$p2_bottom - 0.2 - $buffer_gap - $by}]
row [expr {$prm_x + 1.145 - $bx - (2 * $bx + 0.5)}] $q_y [lmap name $buffer_names { list $name {*}$buffer_unit }]
lassign [size_of n 0.42 1 1] wx wy
place XMprsw n 0.42 1 1 [expr {[right XMprt] + 0.5 + $wx}] $q_y
foreach name {Dpa Dpb} { dummy $name }
foreach a [lrange $buffer_names 0 end-1] b [lrange $buffer_names 1 end] { tie_bridge $a $b }
pin XMpra 0
via2 $prm_x $q_y
vline m3 $prm_x $q_y $p2_y
pin XMprb 1
via2 $lkz_x $q_y
gate_line XMprb top
diode XMprb 1 top
set tail_y [grid [expr {$q_y - 1.2}]]
taps XMpra 1 -1.2
taps XMprb 0 -1.2
taps XMprt 0 -1.2
hline m2 $tail_y [stripe XMpra 1] [stripe XMprt 0]
lassign [pin XMprt 1] x1 y
lassign [pin XMprsw 0] x2 y
hline m2 $y $x1 $x2 0.26
gate_line XMpra top
stack [field XMpra x] [gate_y XMpra top] 1 3
vline m3 [field XMpra x] [gate_y XMpra top] $vgr_y
via3 [field XMpra x] $vgr_y
hline m4 $vgr_y $vgr_x [field XMpra x]
gate_line XMprt bottom
set prt_gate_x [field XMprt x]
stack $prt_gate_x [gate_y XMprt bottom] 1 3
gate_line XMprsw bottom
set prsw_gate_x [field XMprsw x]
stack $prsw_gate_x [gate_y XMprsw bottom] 1 3
set q_vss [grid [expr {$q_y - $by - 0.4}]]
lassign [pin XMprsw 1] x y
vline m2 $x $y $q_vss 0.26
foreach name [concat $buffer_names XMprsw] {
    set x [expr {$name eq "XMprsw" ? [stripe XMprsw 1] : [field $name x]}]
    via1 $x [tie_y $name] h
    vline m2 $x [tie_y $name] $q_vss 0.26
}
hline m2 $q_vss [field Dpa x] [stripe XMprsw 1]

# csa_rst, ibn, vg and ibp along the bottom of the block
set csa_rst_y [expr {$q_vss - 1.3}]
set ibn_y [expr {$csa_rst_y - 0.9}]
set ibp_y2 [expr {$ibn_y - 0.9}]
set vg_y [expr {$ibp_y2 - 0.9}]
vline m3 $csa_rst_x [gate_y XMrbn bottom] $csa_rst_y
via3 $csa_rst_x $csa_rst_y
vline m3 $bfsw_gate_x [gate_y XMbfsw top] $csa_rst_y
via3 $bfsw_gate_x $csa_rst_y
set rbp_gate_x [expr {[left XMrbp] - 0.25}]
hline m1 [gate_y XMrbp bottom] $rbp_gate_x [stripe XMrbp 0]
stack $rbp_gate_x [gate_y XMrbp bottom] 1 4
foreach x [list $rbp_gate_x $prpu_gate_x] { vline m4 $x [gate_y XMrbp bottom] $csa_rst_y }
vline m3 $prsw_gate_x [gate_y XMprsw bottom] $csa_rst_y
via3 $prsw_gate_x $csa_rst_y
hline m4 $csa_rst_y $bfsw_gate_x $prsw_gate_x
vline m3 $ibn_gate_x [gate_y XMs1 top] $ibn_y
via3 $ibn_gate_x $ibn_y
vline m3 $prt_gate_x [gate_y XMprt bottom] $ibn_y
via3 $prt_gate_x $ibn_y
via3 $ibn_x $ibn_y
hline m4 $ibn_y $ibn_gate_x $ibn_x
vline m3 $ibp_x $ibp_stub $ibp_y2
via3 $ibp_x $ibp_y2
set pr_gate_x [expr {[stripe XMpr 2] + 0.55}]
hline m1 [gate_y XMpr bottom] [stripe XMpr 2] $pr_gate_x
stack $pr_gate_x [gate_y XMpr bottom] 1 3
vline m3 $pr_gate_x [gate_y XMpr bottom] $ibp_y2
via3 $pr_gate_x $ibp_y2

# LEAKAGE INTEGRATOR
# XRlz runs from vg to the integrator plate lkz with both ends on top. The two halves of the
# integrator lie over it, their top plates joined above them and their bottom plates (in_rep) below.
set rlz_bars 98
set rlz_bar_l 40.94
set clk_w 35
set clk_l 35
lassign [res_half $rlz_bars $rlz_bar_l] zx zy
set rlz_top [expr {$vg_y - 1.8}]
resistor XRlz $rlz_bars $rlz_bar_l [expr {$right_edge - 2.0 - $zx}] [expr {$rlz_top - $zy}] vss bottom
set rlz_vg [bar_end XRlz 0 top]
set rlz_lkz [bar_end XRlz [expr {$rlz_bars - 1}] top]
vline m3 $lkz_x $p2_y [lindex $rlz_lkz 1]
lassign $rlz_lkz x y
pad_link $x $y $lkz_x
vline m3 $vg_x [gate_y XMf top] $vg_y
via3 $vg_x $vg_y
lassign $rlz_vg x y
stack $x $y 1 4 v
vline m4 $x $y $vg_y
hline m4 $vg_y $x $vg_x

lassign [mim_half $clk_w $clk_l] mhx mhy
set clk_y [expr {[field XRlz y]}]
mim XClk $clk_w $clk_l [expr {$mhx + 2.0}] $clk_y
mim XClkd $clk_w $clk_l [expr {-$mhx - 2.0}] $clk_y
set plate_top [expr {$clk_y + $mhy + 2.0}]
set plate_bottom [expr {$clk_y - $mhy - 2.0}]
foreach name {XClk XClkd} {
    lassign [mim_top $name] x y
    vline m4 $x $y $plate_top 1.0
    lassign [mim_bottom $name] x y
    vline m4 $x $y $plate_bottom 0.48
}
hline m4 $plate_top [lindex [mim_top XClkd] 0] $lkz_x 1.0
hline m4 $plate_bottom [lindex [mim_bottom XClkd] 0] [lindex [mim_bottom XClk] 0] 1.0
vline m3 $lkz_x [lindex $rlz_lkz 1] $plate_top
via3 $lkz_x $plate_top

# in_rep comes down from XMpr and through the gap between the two halves to their bottom plates.
set inrep_jog [expr {$vg_y - 0.8}]
vline m3 $inrep2_x [expr {$p1_y + 2.0}] $inrep_jog
via3 $inrep2_x $inrep_jog
hline m4 $inrep_jog $inrep2_x 0
via3 0 $inrep_jog
vline m3 0 $inrep_jog $plate_bottom
via3 0 $plate_bottom

# ibp down the left edge
lassign $rbf_ibp x y
pad_link $x $y $outer_x
via3 $outer_x $ibp_y
hline m4 $ibp_y $outer_x $ibp_track
vline m3 $outer_x $ibp_y2 $ibp_y
via3 $outer_x $ibp_y2
hline m4 $ibp_y2 $outer_x $pr_gate_x

# SUPPLIES
# Horizontal m5 bars across the whole block; each group reaches one from its own m3 lines.
set bar_left [expr {$outer_x + 1.2}]
set bar_right [expr {[right XCfs] + 2.5}]
set vss_fb [expr {$frc_y - 3.0}]
set vdd_fb $p1_vdd
set vss_q $q_vss

set x [field Dr0l x]
vline m3 $x [tie_y XMfr0] $chain_vss
foreach name {XMfr0 XMfr1 XMfr2 XMfr3 XMkb_a} { stack $x [tie_y $name] 1 3 }
via2 $x $chain_vss
stack $x $vss_fb 3 5
lassign [pin XMinr 0 -3.0] x y
stack $x $vss_fb 2 5
vline m2 $x $vss_fb [tie_y XMinr] 0.26
via1 $x [tie_y XMinr] h
foreach x [list [field XMs2a x] [field Dk0 x]] { stack $x $vdd_fb 2 5 }
stack [expr {[field Dpb x] + 0.5}] $vss_q 2 5
set cbf_link [expr {[left Cbf0] + 6.0}]
vline m3 $cbf_link $cbf_vdd([expr {$cbf_rows - 1}]) $cbf_vdd(0)
for {set r 0} {$r < $cbf_rows} {incr r} { via2 $cbf_link $cbf_vdd($r) }
stack $cbf_link $vdd_fb 3 5
vline m3 $rfp_tie [expr {[field XRfp y] + [field XRfp ry]}] $vdd_fb
stack $rfp_tie $vdd_fb 3 5

foreach y [list $vdd_top $vss_mid $vss_fb $vdd_fb $vss_q] { hline m5 $y $bar_left $bar_right }

# bars of one net joined on m4 down the right edge
foreach {x ys} [list [expr {$bar_right + 0.6}] [list $vdd_top $vdd_fb] [expr {$bar_right - 1.0}] [list $vss_mid $vss_fb $vss_q]] {
    vline m4 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 1.2
    foreach y $ys { via4 $x $y }
}

# PINS
label_pin vdd m5 $bar_left $vdd_top
label_pin vss m5 $bar_left $vss_mid
label_pin in m4 0 $in_gate(0)
label_pin fb m4 $fb_x [gate_y XMka bottom]
label_pin csa_out m3 $out_x [field XMn2 y]
label_pin csa_rst m4 $bfsw_gate_x $csa_rst_y
label_pin ibp m3 $outer_x [expr {$ibp_y2 + 2.0}]
label_pin ibn m3 $ibn_x $ibn_bottom

# OUTPUT
gds write $out_dir/csa.gds
puts "wrote $out_dir/csa.gds"
quit -noprompt
