# lshift: 1.8-to-5 V level shifter (xschem/lshift.sch), 5 V devices only.
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/lshift.tcl
# Writes build/layout/lshift.mag (+ the generated device cells) and lshift.gds.
#
# Floorplan (x to the right, um; the latch is mirrored about x = 0):
#   | MPB1 | MP1   x=0   MP2 | MPB2 |   pfets, one n-well, n+ rings (VQ), gates down
#   |      |   routing channel  |      |   cross-coupling XA/XB, buffer taps
#   | MNB1 | MC1         MC2 | MNB2 |   nfets, p+ rings (VSUB), gates up (MC: VDD)
#   |      | MN1         MN2 |      |   gates up (IN, INB)
#   VSS rail (metal1) along the bottom, VQ rail (metal1) along the top.
# The left half (MP1, MC1, MN1: node XA) is the mirror image of the right
# half (MP2, MC2, MN2: node XB), wire for wire. Each latch node has one
# metal2 spine (its pfet's drain down to its cascode's drain) and reaches the
# other half's pfet gate through the same shapes: a metal1 gate strap of
# 2.4 um, a metal1 stub of 0.45 um (XA's up, XB's down, so the two metal2
# crossing bars sit 0.45 um either side of the gate straps) and a metal2 bar
# of 2.46 um. The output buffers (MPB1/MNB1 on XA, MPB2/MNB2 on XB, alike)
# sit at mirrored places and are reached by mirrored metal2 taps, so both
# latch nodes carry the same buffer wire and 3 um of buffer gate.
# MX, the power-up pull-down (drain XB, gate XA), is the one device off the
# mirror: it sits under MNB1 in the XA column, its gate on XA's buffer tap
# carried on down; its drain is reached by XB's buffer tap carried down the
# XB column, across the bottom and up beside MN1 (metal2). That wire (about
# 4 fF to ground) is left on XB on purpose: while VQ rises alone the two
# pfets charge XA and XB together and the lighter node wins, so XB must be
# the heavier one for MX to find XA high (on the first drawing, with the
# long wire on XA, the latch came up the wrong way, XA half-way, with
# 0.34 mA from VQ). MNB1's source strap jogs round MX to the VSS rail along
# the cell's left edge.
# VSUB is the nfets' ring (p+ substrate tap) and the only net that taps the
# substrate; VSS (the nfet sources) is a separate rail.
# Every device keeps the schematic's W and nf.

set out build/layout
file mkdir $out
cd $out
# start from an empty cell: an old lshift.mag would be loaded and added to
file delete -force lshift.mag
drc off
snap internal
load lshift
units microns

proc f {v} {return [format %.3f $v]}
proc rect {layer x1 y1 x2 y2} {
    box values [f $x1]um [f $y1]um [f $x2]um [f $y2]um
    paint $layer
}
# via1 with its pads; o = v (on a vertical strip) or h (on a horizontal strap)
proc v1 {x y {o v}} {
    if {$o == "v"} {set ax 0.13; set ay 0.16} else {set ax 0.16; set ay 0.13}
    rect m1 [expr $x-$ax] [expr $y-$ay] [expr $x+$ax] [expr $y+$ay]
    rect m2 [expr $x-0.16] [expr $y-0.13] [expr $x+0.16] [expr $y+0.13]
    rect via1 [expr $x-0.13] [expr $y-0.13] [expr $x+0.13] [expr $y+0.13]
}
proc pin {name layer x1 y1 x2 y2 idx} {
    box values [f $x1]um [f $y1]um [f $x2]um [f $y2]um
    label $name c $layer
    port make $idx
}

# One 5 V device from the kit's generator, L = 0.5, its own guard ring.
# kind p: gate contacts below the body, ybase = the ring's bottom centre line;
# kind n: gate contacts above the body, ybase = the ring's top centre line.
# Returns: strip x list, body centre y, gate x list, gate pad y range,
# ring half width, ring top and bottom lines.
proc mos {name kind nf w xc ybase {l 0.5}} {
    set p [expr $l + 0.29]
    set hx [expr $nf*$p/2.0 + 0.67]
    if {$kind == "p"} {
        set hr [expr $w/2.0 + 0.835]
        set yc [expr $ybase + $hr]
        set yb [expr $yc + 0.18]
        set plo [expr $yb - $w/2.0 - 0.435]
        set phi [expr $yb - $w/2.0 - 0.205]
        set dev sky130::sky130_fd_pr__pfet_g5v0d10v5
        set opts [list topc 0 botc 1]
    } else {
        set hr [expr $w/2.0 + 0.81]
        set yc [expr $ybase - $hr]
        set yb [expr $yc - 0.155]
        set plo [expr $yb + $w/2.0 + 0.16]
        set phi [expr $yb + $w/2.0 + 0.39]
        set dev sky130::sky130_fd_pr__nfet_g5v0d10v5
        set opts [list topc 1 botc 0]
    }
    box values [f [expr $xc-$hx]]um [f [expr $yc-$hr]]um [f [expr $xc-$hx]]um [f [expr $yc-$hr]]um
    magic::gencell $dev $name w $w l $l nf $nf guard 1 \
        {*}$opts viagt 100 viagb 0 viagl 0 viagr 0
    set sx {}
    for {set i 0} {$i <= $nf} {incr i} {lappend sx [expr $xc + ($i - $nf/2.0)*$p]}
    set gx {}
    for {set j 0} {$j < $nf} {incr j} {lappend gx [expr $xc + ($j - $nf/2.0 + 0.5)*$p]}
    return [dict create sx $sx yb $yb gx $gx plo $plo phi $phi \
                hx $hx top [expr $yc+$hr] bot [expr $yc-$hr] kind $kind]
}
# Gate strap over the gate pads (metal1), extended to x0 x1 if given, with a
# via1 at each x in vx; returns the strap's y range and the via's y.
proc gate {d vx {x0 {}} {x1 {}}} {
    set gx [dict get $d gx]
    set a [expr [lindex $gx 0] - 0.23]
    set b [expr [lindex $gx end] + 0.23]
    if {$x0 != {} && $x0 < $a} {set a $x0}
    if {$x1 != {} && $x1 > $b} {set b $x1}
    set plo [dict get $d plo]; set phi [dict get $d phi]
    if {[dict get $d kind] == "p"} {
        set lo [expr $plo-0.1]; set hi $phi
        set vy [expr ($plo+$phi)/2.0 - 0.06]
    } else {
        set lo $plo; set hi [expr $phi+0.1]
        set vy [expr ($plo+$phi)/2.0 + 0.06]
    }
    rect m1 $a $lo $b $hi
    foreach x $vx {v1 $x $vy h}
    return [list $lo $hi $vy]
}
# Extend the given strips (indices) on metal1 from the body centre to y.
proc strap {d idx y} {
    set yb [dict get $d yb]
    foreach i $idx {
        set x [lindex [dict get $d sx] $i]
        if {$y > $yb} {rect m1 [expr $x-0.115] $yb [expr $x+0.115] $y} \
        else {rect m1 [expr $x-0.115] $y [expr $x+0.115] $yb}
    }
}
# via1 on the given strips at height dy from the body centre
proc sdvia {d idx dy} {
    foreach i $idx {v1 [lindex [dict get $d sx] $i] [expr [dict get $d yb] + $dy]}
}
proc sx {d i} {return [lindex [dict get $d sx] $i]}

# ---- placement
set s 2.06           ;# core columns at x = -s (XA half) and +s (XB half)
set xb [expr $s + 1.46 + 0.6 + 1.065]  ;# buffer columns at x = -xb (XA) and +xb (XB)
set g 0.4            ;# cross-coupling stubs at x = +g (XA) and -g (XB)
set d 0.45           ;# crossing bars at the pfet gate straps' height +- d
set yNt 9.92         ;# MN rings' top line
set yCt [expr $yNt + 0.6 + 7.62]  ;# MC and buffer nfet rings' top line
set yPb [expr $yCt + 1.1]  ;# pfet rings' bottom line (routing channel 1.1 um)
set yVQ [expr $yPb + 4.07]   ;# VQ rail bottom (above MPB1's ring, the tallest)
set xr [expr $xb + 1.065 + 0.6]  ;# half width of the cell

# cascoded pull-downs (strip 1 = drain, strips 0 and 2 = source); vias
# near the bodies' facing ends keep NA, NB, XA and XB short
set mn1 [mos MN1 n 2 7 -$s $yNt]
set mn2 [mos MN2 n 2 7 $s $yNt]
set mc1 [mos MC1 n 2 6 -$s $yCt]
set mc2 [mos MC2 n 2 6 $s $yCt]
# cross-coupled loads, drain strip (the inner one) on the column line
set mp1 [mos MP1 p 1 1.5 [expr -$s-0.395] $yPb]
set mp2 [mos MP2 p 1 1.5 [expr $s+0.395] $yPb]
# buffers, alike: XA -> OUT (MPB1 W=2, MNB1 W=1), XB -> OUTB (MPB2 W=2, MNB2 W=1);
# drain on the outer strip, source on the inner one
set mpb1 [mos MPB1 p 1 2 -$xb $yPb]
set mnb1 [mos MNB1 n 1 1 -$xb $yCt]
set mpb2 [mos MPB2 p 1 2 $xb $yPb]
set mnb2 [mos MNB2 n 1 1 $xb $yCt]
# MX (W=0.42, L=0.5) under MNB1, its ring's top side on MNB1's ring's bottom
# side; drain on the inner strip, source on the outer one
set mx [mos MX n 1 0.42 -$xb [dict get $mnb1 bot]]

# one n-well over the pfet row (all VQ)
rect nwell [expr -$xr+0.1] [expr $yPb-0.475] [expr $xr-0.1] [expr $yPb+3.67+0.475]

# ---- rails
rect m1 -$xr $yVQ $xr [expr $yVQ+0.8]
rect m1 -$xr 0 $xr 0.8
# VQ: pfet sources (outer strip of MP1/MP2, inner strip of the buffers)
strap $mp1 {0} [expr $yVQ+0.4]
strap $mp2 {1} [expr $yVQ+0.4]
strap $mpb1 {1} [expr $yVQ+0.4]
strap $mpb2 {0} [expr $yVQ+0.4]
# VSS: MN sources (outer strips) and buffer nfet sources (inner strips)
strap $mn1 {0 2} 0.4
strap $mn2 {0 2} 0.4
# MNB1's source: down to a jog just under its body, left round MX and
# down the cell's left edge (x = -xj) to the rail; MX's source (outer
# strip) straight down
set yj [expr [dict get $mnb1 yb] - 0.77]   ;# 0.14 from MX ring's top metal and MNB1's drain strip
set xj [expr $xr - 0.35]
strap $mnb1 {1} [expr $yj-0.115]
rect m1 [expr -$xj-0.115] [expr $yj-0.115] [expr [sx $mnb1 1]+0.115] [expr $yj+0.115]
rect m1 [expr -$xj-0.115] 0.4 [expr -$xj+0.115] [expr $yj+0.115]
strap $mx {0} 0.4
strap $mnb2 {0} 0.4
# VSUB: the nfet rings' top metal, along the MC row and along the MN row,
# joined at x = 0 on metal2
rect m1 [expr -$xb-1.065] [expr $yCt-0.115] [expr $xb+1.065] [expr $yCt+0.115]
rect m1 [expr -$s-1.435] [expr $yNt-0.115] [expr $s+1.435] [expr $yNt+0.115]
v1 0 $yCt h
v1 0 $yNt h
rect m2 -0.15 $yNt 0.15 $yCt

# ---- VDD: both cascode gate straps, joined across the centre
set gc [gate $mc1 {} {} $s]
gate $mc2 {}

# ---- NA / NB: cascode sources (strips 0, 2, low in the body) to the
# pull-down's drain (strip 1, high in the body), metal2
foreach mc [list $mc1 $mc2] mn [list $mn1 $mn2] {
    sdvia $mc {0 2} -2.8
    set y [expr [dict get $mc yb]-2.8]
    rect m2 [sx $mc 0] [expr $y-0.15] [sx $mc 2] [expr $y+0.15]
    sdvia $mn {1} 3.3
    set x [sx $mc 1]
    rect m2 [expr $x-0.15] [expr [dict get $mn yb]+3.3] [expr $x+0.15] $y
}

# ---- inputs: the pull-down gate straps, each just out of its ring
set gi [gate $mn1 {} [expr -$s-1.8]]
gate $mn2 {} {} [expr $s+1.8]

# ---- latch nodes: spines (metal2) from the pfet drain to the cascode drain
foreach mp [list $mp1 $mp2] mc [list $mc1 $mc2] x [list -$s $s] {
    v1 $x [expr [dict get $mp yb]-0.5]
    v1 $x [expr [dict get $mc yb]+2.8]
    rect m2 [expr $x-0.15] [expr [dict get $mc yb]+2.8] [expr $x+0.15] [expr [dict get $mp yb]-0.5]
}
# cross-coupling: MP2's gate strap (XA) reaches x = +g, MP1's (XB) x = -g
set gp [gate $mp1 {} {} [expr -$g+0.13]]
gate $mp2 {} [expr $g-0.13]
set ygs [expr ([lindex $gp 0]+[lindex $gp 1])/2.0]
# XA: stub up at +g, bar at ygs + d to its spine at -s
rect m1 [expr $g-0.13] $ygs [expr $g+0.13] [expr $ygs+$d]
v1 $g [expr $ygs+$d] h
rect m2 -$s [expr $ygs+$d-0.15] $g [expr $ygs+$d+0.15]
# XB: stub down at -g, bar at ygs - d to its spine at +s
rect m1 [expr -$g-0.13] [expr $ygs-$d] [expr -$g+0.13] $ygs
v1 -$g [expr $ygs-$d] h
rect m2 -$g [expr $ygs-$d-0.15] $s [expr $ygs-$d+0.15]

# ---- buffers: gates joined across the channel at the inner side (metal2),
# tapped from the spine by a bar at yB; drains (outer strips) joined by a
# metal2 bar down through the channel
set yB [expr $yCt+0.5]
foreach mp [list $mpb1 $mpb2] mn [list $mnb1 $mnb2] sg {-1 1} {
    set xc [expr $sg*$xb]
    set xg [expr $xc - $sg*0.55]
    if {$sg < 0} {
        set yp [lindex [gate $mp $xg {} [expr $xg+0.16]] 2]
        set yn [lindex [gate $mn $xg {} [expr $xg+0.16]] 2]
        set io 0
    } else {
        set yp [lindex [gate $mp $xg [expr $xg-0.16]] 2]
        set yn [lindex [gate $mn $xg [expr $xg-0.16]] 2]
        set io 1
    }
    rect m2 [expr $xg-0.15] $yn [expr $xg+0.15] $yp
    set xs [expr $sg*$s]
    rect m2 [expr min($xg,$xs)] [expr $yB-0.15] [expr max($xg,$xs)] [expr $yB+0.15]
    sdvia $mp $io 0
    sdvia $mn $io 0
    set xo [sx $mp $io]
    rect m2 [expr $xo-0.15] [dict get $mn yb] [expr $xo+0.15] [dict get $mp yb]
    set ytap($sg) $yn
}
# ---- MX: XA from its buffer tap (x = -xb + 0.55) on down to MX's gate
# strap, extended right to it; XB from its buffer tap (x = xb - 0.55) down
# the XB column to yA, across the bottom and up at xB beside MN1 to a jog
# onto MX's drain (the inner strip) at its body
set xgB [expr $xb - 0.55]; set xgA [expr -$xb + 0.55]
set vyx [lindex [gate $mx $xgA {} [expr $xgA+0.16]] 2]
rect m2 [expr $xgA-0.15] $vyx [expr $xgA+0.15] $ytap(-1)
set yA 1.1
set xB [expr -$s - 1.94]
set xdm [sx $mx 1]
sdvia $mx 1 0
set ydm [dict get $mx yb]
rect m2 [expr $xgB-0.15] [expr $yA-0.15] [expr $xgB+0.15] $ytap(1)
rect m2 [expr $xB-0.15] [expr $yA-0.15] [expr $xgB+0.15] [expr $yA+0.15]
rect m2 [expr $xB-0.15] [expr $yA-0.15] [expr $xB+0.15] [expr $ydm+0.15]
rect m2 [expr $xdm-0.15] [expr $ydm-0.15] [expr $xB+0.15] [expr $ydm+0.15]

# ---- ports, in the schematic's order: IN INB OUT OUTB VDD VQ VSS VSUB
set xo1 [sx $mpb1 0]; set xo2 [sx $mpb2 1]
pin IN m1 [expr -$s-1.8] [lindex $gi 0] [expr -$s-1.5] [lindex $gi 1] 1
pin INB m1 [expr $s+1.5] [lindex $gi 0] [expr $s+1.8] [lindex $gi 1] 2
pin OUT m2 [expr $xo1-0.15] [expr $yB-0.15] [expr $xo1+0.15] [expr $yB+0.15] 3
pin OUTB m2 [expr $xo2-0.15] [expr $yB-0.15] [expr $xo2+0.15] [expr $yB+0.15] 4
pin VDD m1 -0.3 [lindex $gc 0] 0.3 [lindex $gc 1] 5
pin VQ m1 -$xr $yVQ [expr -$xr+1.0] [expr $yVQ+0.8] 6
pin VSS m1 -$xr 0 [expr -$xr+1.0] 0.8 7
pin VSUB m1 [expr -$xb-1.065] [expr $yCt-0.115] [expr -$xb-0.5] [expr $yCt+0.115] 8

# ---- check and write
select top cell
drc style drc(full)
drc on
drc check
drc catchup
set n [drc listall count total]
puts "lshift: magic DRC count: $n"
puts "lshift: bbox [box values]"
# save only this script's own cells: the generated devices, then the cell
foreach c [cellname list children lshift] {
    if {[string match "sky130_fd_pr__*_*" $c]} {
        load $c
        save $c
    }
}
load lshift
save lshift
gds write lshift
quit -noprompt
