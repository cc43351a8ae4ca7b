# qdrive: quench driver, 5 V domain only (xschem/qdrive.sch).
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/qdrive.tcl
# Writes build/layout/qdrive.mag (+ the generated device cells) and qdrive.gds.
#
# Floorplan (x to the right, um): pfets in one n-well row on top (bottoms of
# their n-tap rings aligned), nfets in a p+-ringed row below (ring tops
# aligned), a routing channel between the rows where the gates face each
# other. QSW is the right-most device: the cell's right edge faces ANODE.
#   col 1: MP1 (GR) over MN2 (GR)   col 2: MP2 (IN) over MN1 (IN)
#   col 3: MP3 (X)  over MN3 (X)    col 4: QSW (GQ), ANODE strap at the edge
# Rails: VQ on metal1 along the top (pfet sources and n-well rings), VSS on
# metal1 along the bottom (nfet sources), VSUB on metal1 along the nfet rings'
# top side: VSUB is the only net that taps the substrate.
# Every device keeps the schematic's W and nf (the kit's 5 V nfet bins fail
# BSIM4's check at some finger widths, so the finger widths stay as simulated).

set out build/layout
file mkdir $out
cd $out
# start from an empty cell: an old qdrive.mag would be loaded and added to
file delete -force qdrive.mag
drc off
snap internal
load qdrive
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
proc v2 {x y} {
    rect m2 [expr $x-0.185] [expr $y-0.185] [expr $x+0.185] [expr $y+0.185]
    rect m3 [expr $x-0.165] [expr $y-0.165] [expr $x+0.165] [expr $y+0.165]
    rect via2 [expr $x-0.14] [expr $y-0.14] [expr $x+0.14] [expr $y+0.14]
}
proc pin {name layer x1 y1 x2 y2 idx} {
    box values [f $x1]um [f $y1]um [f $x2]um [f $y2]um
    label $name c $layer
    port make $idx
}

# One 5 V device from the kit's generator, L = 0.5.
# kind p: gate contacts below the body, ybase = the ring's bottom centre line;
# kind n: gate contacts above the body, ybase = the ring's top centre line.
# Returns: strip x list, body centre y, body half height, gate x list,
# gate pad y range (lo hi), ring centre x half width, ring top/bottom lines.
proc mos {name kind nf w xc ybase} {
    set p 0.79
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
    magic::gencell $dev $name w $w l 0.5 nf $nf guard 1 \
        {*}$opts viagt 100 viagb 0 viagl 0 viagr 0
    set sx {}
    for {set i 0} {$i <= $nf} {incr i} {lappend sx [expr $xc + ($i - $nf/2.0)*$p]}
    set gx {}
    for {set j 0} {$j < $nf} {incr j} {lappend gx [expr $xc + ($j - $nf/2.0 + 0.5)*$p]}
    return [dict create sx $sx yb $yb hw [expr $w/2.0] gx $gx plo $plo phi $phi \
                hx $hx top [expr $yc+$hr] bot [expr $yc-$hr] kind $kind]
}
# Gate strap over the gate pads (metal1), extended to x0 x1 if given, with a
# via1 at gate-via x vx; returns the via's y.
proc gate {d vx {x0 {}} {x1 {}}} {
    set gx [dict get $d gx]
    set a [expr [lindex $gx 0] - 0.23]
    set b [expr [lindex $gx end] + 0.23]
    if {$x0 != {} && $x0 < $a} {set a $x0}
    if {$x1 != {} && $x1 > $b} {set b $x1}
    set plo [dict get $d plo]; set phi [dict get $d phi]
    if {[dict get $d kind] == "p"} {
        rect m1 $a [expr $plo-0.1] $b $phi
        set vy [expr ($plo+$phi)/2.0 - 0.06]
    } else {
        rect m1 $a $plo $b [expr $phi+0.1]
        set vy [expr ($plo+$phi)/2.0 + 0.06]
    }
    foreach x $vx {v1 $x $vy h}
    return $vy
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
# via1 on the given strips at height y (relative to the body centre)
proc sdvia {d idx dy} {
    foreach i $idx {v1 [lindex [dict get $d sx] $i] [expr [dict get $d yb] + $dy]}
}
proc sx {d i} {return [lindex [dict get $d sx] $i]}

# ---- placement
set c1 2.5; set c2 6.11; set c3 9.72; set c4 15.70
set yNt 5.9          ;# nfet rings' top line
set yPb 9.3          ;# pfet rings' bottom line
set yVQ 21.5         ;# VQ rail bottom (above MP3's ring, the tallest)

# pfets: MP1 W=6 nf=2 (GR), MP2 W=6 nf=2 (IN), MP3 W=20 nf=2 (X), QSW W=64 nf=8 (GQ)
set mp1 [mos MP1 p 2 3 $c1 $yPb]
set mp2 [mos MP2 p 2 3 $c2 $yPb]
set mp3 [mos MP3 p 2 10 $c3 $yPb]
set qsw [mos MQSW p 8 8 $c4 $yPb]
# nfets: MN2 W=3 (GR), MN1 W=1.5 (IN), MN3 W=6 nf=2 (X)
set mn2 [mos MN2 n 1 3 $c1 $yNt]
set mn1 [mos MN1 n 1 1.5 $c2 $yNt]
set mn3 [mos MN3 n 2 3 $c3 $yNt]

set xr [expr $c4 + [dict get $qsw hx] + 1.4]   ;# right edge

# ---- rails
rect m1 0 $yVQ $xr [expr $yVQ+1.0]
rect m1 0 0 $xr 0.8
# VQ: pfet source strips (outer ones) up to the rail; MP2's ring by a stub
strap $mp1 {0 2} [expr $yVQ+0.5]
strap $mp3 {0 2} [expr $yVQ+0.5]
strap $qsw {0 2 4 6 8} [expr $yVQ+0.5]
rect m1 [expr $c2-0.5] [dict get $mp2 top] [expr $c2+0.5] [expr $yVQ+0.5]
# VSS: nfet sources down to the rail
strap $mn2 {1} 0.4
strap $mn1 {1} 0.4
strap $mn3 {0 2} 0.4
# VSUB: the nfet rings' top metal joined along the row
rect m1 0 [expr $yNt-0.115] [expr $c3+[dict get $mn3 hx]-0.025] [expr $yNt+0.115]

# ---- gates: straps and stubs across the channel (metal2)
set gvx -0.55
set ysp [gate $mp1 [expr $c1+$gvx]]
set ysn [gate $mn2 [expr $c1+$gvx] [expr $c1+$gvx-0.16]]
rect m2 [expr $c1+$gvx-0.15] $ysn [expr $c1+$gvx+0.15] $ysp             ;# GR
gate $mp2 [expr $c2+$gvx]
gate $mn1 [expr $c2+$gvx] [expr $c2+$gvx-0.16]
rect m2 [expr $c2+$gvx-0.15] $ysn [expr $c2+$gvx+0.15] $ysp             ;# IN
gate $mp3 [expr $c3+$gvx]
gate $mn3 [expr $c3+$gvx]
rect m2 [expr $c3+$gvx-0.15] $ysn [expr $c3+$gvx+0.15] $ysp             ;# X
set qg {}
foreach x [dict get $qsw gx] {lappend qg $x}
gate $qsw $qg

# ---- Y: MP1 drain (strip 1) to MP2 outer strips, metal2 bar in the bodies
set dyY 0.7
sdvia $mp1 {1} $dyY
sdvia $mp2 {0 2} $dyY
set yY [expr [dict get $mp1 yb]+$dyY]
rect m2 [sx $mp1 1] [expr $yY-0.15] [sx $mp2 2] [expr $yY+0.15]

# ---- X: MP2 strip 1, MN2 strip 0, MN1 strip 0, and the column-3 gate stub
set yXp [expr [dict get $mp2 yb]-0.7]
sdvia $mp2 {1} -0.7
v2 $c2 $yXp
set yXn [expr $yNt-0.965-0.5]
v1 [sx $mn2 0] $yXn
v1 [sx $mn1 0] $yXn
rect m2 [sx $mn2 0] [expr $yXn-0.15] $c2 [expr $yXn+0.15]
v2 $c2 $yXn
rect m3 [expr $c2-0.165] $yXn [expr $c2+0.165] $yXp
set yXc 7.6
v2 $c2 $yXc
rect m2 $c2 [expr $yXc-0.15] [expr $c3+$gvx] [expr $yXc+0.15]

# ---- GQ: MP3 strip 1, MN3 strip 1 (metal3 at x = c3), QSW's gate strap
set yGp [dict get $mp3 yb]
sdvia $mp3 {1} 0
v2 $c3 $yGp
set yGn [expr [dict get $mn3 yb]]
sdvia $mn3 {1} 0
v2 $c3 $yGn
rect m3 [expr $c3-0.165] $yGn [expr $c3+0.165] $yGp
v2 $c3 $ysp
rect m2 $c3 [expr $ysp-0.15] [expr [lindex $qg end]+0.16] [expr $ysp+0.15]

# ---- ANODE: QSW's odd strips, three metal2 bars joined at the right edge
set xa0 [expr $c4 + [dict get $qsw hx] + 0.4]
foreach dy {-2.6 0 2.6} {
    sdvia $qsw {1 3 5 7} $dy
    set y [expr [dict get $qsw yb]+$dy]
    rect m2 [sx $qsw 1] [expr $y-0.25] $xr [expr $y+0.25]
}
set yqb [dict get $qsw yb]
rect m2 $xa0 [expr $yqb-2.85] $xr [expr $yqb+2.85]

# ---- ports, in the schematic's order: IN GR GQ ANODE VQ VSS VSUB
pin IN m2 [expr $c2+$gvx-0.15] 7.0 [expr $c2+$gvx+0.15] 7.3 1
pin GR m2 [expr $c1+$gvx-0.15] 7.0 [expr $c1+$gvx+0.15] 7.3 2
pin GQ m2 [expr $c4-2.5] [expr $ysp-0.15] [expr $c4-2.0] [expr $ysp+0.15] 3
pin ANODE m2 $xa0 [expr $yqb-1.0] $xr [expr $yqb+1.0] 4
pin VQ m1 0 $yVQ 1.0 [expr $yVQ+1.0] 5
pin VSS m1 0 0 1.0 0.8 6
pin VSUB m1 0 [expr $yNt-0.115] 0.6 [expr $yNt+0.115] 7

# ---- check and write
select top cell
drc style drc(full)
drc on
drc check
drc catchup
set n [drc listall count total]
puts "qdrive: magic DRC count: $n"
set bb [box values]
puts "qdrive: bbox $bb"
# save only this script's own cells: the generated devices, then the cell
foreach c [cellname list children qdrive] {
    if {[string match "sky130_fd_pr__*_*" $c]} {
        load $c
        save $c
    }
}
load qdrive
save qdrive
gds write qdrive
quit -noprompt
