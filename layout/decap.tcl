# decap: the front end's supply decoupling (xschem/decap.sch), drawn.
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/decap.tcl
# Writes build/layout/decap.mag (+ the generated device cells) and decap.gds.
#
# Floorplan (um): thirteen pfet MOS capacitors CQ (W = 1000 in 100 fingers of
# 10 um, L = 2) in rows under one n-well, each inside its own n-tap ring; the
# rings and every source/drain strip are VQD on metal 1, the gates VSSQ on a
# metal-1 bar below each row, brought out on metal 2 to a VSSQ spine on the
# left. The 32 MIM units of CD (26 x 26 um, metal 3-4) lie above the rows:
# bottom plates VSS, top plates VDDD. RD (VQ to VQD) and RDD (VDD to VDDD),
# wide generic-poly resistors in p+ rings (the cell's substrate ties, VSS),
# stand on the right. Ports on metal in the top cell: VQ VDD VSS VSSQ.

set out build/layout
file mkdir $out
cd $out
# each run draws the cell anew (load would read the last run's .mag back)
file delete -force decap.mag
drc off
snap internal
load decap
units microns

proc f {v} {return [format %.3f $v]}
proc rect {layer x1 y1 x2 y2} {
    box values [f $x1]um [f $y1]um [f $x2]um [f $y2]um
    paint $layer
}
# via1 with its pads (on a horizontal bar)
proc v1 {x y} {
    rect m1 [expr $x-0.16] [expr $y-0.13] [expr $x+0.16] [expr $y+0.13]
    rect m2 [expr $x-0.16] [expr $y-0.13] [expr $x+0.16] [expr $y+0.13]
    rect via1 [expr $x-0.13] [expr $y-0.13] [expr $x+0.13] [expr $y+0.13]
}
proc v2 {x y} {
    rect m2 [expr $x-0.185] [expr $y-0.185] [expr $x+0.185] [expr $y+0.185]
    rect m3 [expr $x-0.165] [expr $y-0.165] [expr $x+0.165] [expr $y+0.165]
    rect via2 [expr $x-0.14] [expr $y-0.14] [expr $x+0.14] [expr $y+0.14]
}
proc v3 {x y} {
    rect m3 [expr $x-0.2] [expr $y-0.2] [expr $x+0.2] [expr $y+0.2]
    rect m4 [expr $x-0.2] [expr $y-0.2] [expr $x+0.2] [expr $y+0.2]
    rect via3 [expr $x-0.16] [expr $y-0.16] [expr $x+0.16] [expr $y+0.16]
}
proc pin {name layer x1 y1 x2 y2 idx} {
    box values [f $x1]um [f $y1]um [f $x2]um [f $y2]um
    label $name c $layer
    port make $idx
}

# ---- the VQ capacitors: pfet_g5v0d10v5 w = 10 (a finger) nf = 100 l = 2
set L 2.0
set W 10.0
set NF 100
set p [expr $L + 0.29]                  ;# finger pitch
set hx [expr $NF*$p/2.0 + 0.67]         ;# half width of the device's ring
set hr [expr $W/2.0 + 0.835]            ;# half height of the device's ring
set x0 20.0                             ;# left edge of the rows' rings
set xc [expr $x0 + $hx]
set pitch 13.2                          ;# row pitch (rings 1.5 um apart)
set y0 10.0                             ;# bottom ring line of row 0
set xs 12.0                             ;# VSSQ spine, metal 2, x0 - 8 .. x0 - 5.5
set xq [expr $xc + $hx + 2.0]           ;# VQD spine, metal 1, left edge

for {set k 0} {$k < 13} {incr k} {
    set yc [expr $y0 + $k*$pitch + $hr]
    set yb [expr $yc + 0.18]            ;# body centre
    box values [f [expr $xc-$hx]]um [f [expr $yc-$hr]]um [f [expr $xc-$hx]]um [f [expr $yc-$hr]]um
    magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 CQ$k w $W l $L nf $NF guard 1 \
        topc 0 botc 1 viagt 100 viagb 0 viagl 0 viagr 0
    # every source/drain strip up into the ring's top metal (VQD)
    for {set i 0} {$i <= $NF} {incr i} {
        set x [expr $xc + ($i - $NF/2.0)*$p]
        rect m1 [expr $x-0.115] $yb [expr $x+0.115] [expr $yc+$hr]
    }
    # the ring's top metal out to the VQD spine
    rect m1 [expr $xc+$hx-0.5] [expr $yc+$hr-0.115] [expr $xq+0.1] [expr $yc+$hr+0.115]
    # gates: a metal-1 bar over the bottom gate pads, vias to a metal-2 bar,
    # the metal-2 bar out to the VSSQ spine
    set plo [expr $yb - $W/2.0 - 0.435]
    set phi [expr $yb - $W/2.0 - 0.205]
    set ga [expr $xc + (0.5 - $NF/2.0)*$p - 0.23]
    set gb [expr $xc + ($NF/2.0 - 0.5)*$p + 0.23]
    rect m1 $ga [expr $plo-0.1] $gb $phi
    set vy [expr ($plo+$phi)/2.0 - 0.06]
    for {set j 0} {$j < $NF} {incr j 5} {
        v1 [expr $xc + ($j - $NF/2.0 + 0.5)*$p] $vy
    }
    rect m2 $xs [expr $vy-0.15] $gb [expr $vy+0.15]
}
set ytop [expr $y0 + 12*$pitch + 2*$hr]
# one n-well over the rows (the rings' wells merged)
rect nwell [expr $x0-0.5] [expr $y0-0.5] [expr $xc+$hx+0.5] [expr $ytop+0.5]
# spines
rect m2 $xs [expr $y0-2.0] [expr $xs+2.5] [expr $ytop]
rect m1 $xq [expr $y0] [expr $xq+2.5] [expr $ytop]

# ---- CD: 8 x 4 MIM units over the rows' upper part. The generator's
# array grows from its box towards -x, -y; the instance is then moved so
# that its bounding box starts at (x0, ymim).
set ymim [expr $ytop - 111.0]
box values [f [expr $x0+210]]um [f $ytop]um [f [expr $x0+210]]um [f $ytop]um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 CD w 26 l 26 nx 8 ny 4
select cell CD
set bb [box values]
move e [f [expr $x0 - [lindex $bb 0]]]um
select cell CD
set bb [box values]
move n [f [expr $ymim - [lindex $bb 1]]]um
select cell CD
set bb [box values]
lassign $bb mx0 my0 mx1 my1
puts "decap: CD bbox $bb"
# a unit's plates about its centre: bottom plate (metal 3) +-13.93 x +-13.2,
# top plate (metal 4) -13.535..12.075 x +-12.8, the bottom plate's pickup
# strip (metal 4) at x 13.43..13.91; the top-right and the bottom-left units
set ucx [expr $mx1 - 13.93]
set ucy [expr $my1 - 13.2]
set lcx [expr $mx0 + 13.93]
set lcy [expr $my0 + 13.2]

# The generator joins each column's units; the columns are joined here, on
# metal 4 (metal 3 beside a MIM must keep 1.34 um from it): top plates by a
# stub up from each column's top unit to a bus above the array, bottom
# plates by a stub down from each bottom unit's pickup strip to a bus below.
set ux 29.06
for {set c 0} {$c < 8} {incr c} {
    set x [expr $mx0 + 13.93 + $c*$ux - 8.0]
    rect m4 $x $ucy [expr $x+2.9] [expr $my1+2.0]
    set xp [expr $mx0 + 13.93 + $c*$ux + 13.43]
    rect m4 $xp [expr $my0-2.0] [expr $xp+0.48] [expr $lcy]
}
rect m4 $mx0 [expr $my1+1.0] $mx1 [expr $my1+2.0]
rect m4 4.0 [expr $my0-2.0] $mx1 [expr $my0-1.0]

# ---- RD (VQ -> VQD) and RDD (VDD -> VDDD): res_generic_po, l = 1.65. Each
# is placed and read back: heads (metal 1) at +-(0.88..2.925) in y about its
# centre, +-(w/2 - 0.02) in x; its p+ ring (local interconnect) at
# +-(w/2 + 0.65) in x, +-3.625 in y.
proc placeres {name w x y} {
    box values [f $x]um [f $y]um [f $x]um [f $y]um
    magic::gencell sky130::sky130_fd_pr__res_generic_po $name w $w l 1.65
    select cell $name
    set b [box values]
    return [list [expr ([lindex $b 0]+[lindex $b 2])/2.0] [expr ([lindex $b 1]+[lindex $b 3])/2.0]]
}
set xr [expr $xq + 16.0]
lassign [placeres RD 22 $xr [expr $y0 + 20.0]] rdx rdy
lassign [placeres RDD 24 $xr [expr $ytop + 8.0]] rddx rddy
set hrd 10.98; set hrdd 11.98
set xe [expr $rddx + $hrdd + 8.0]            ;# the cell's right edge

# RD: bottom head to the VQD spine; top head VQ, out to the right edge
rect m1 $xq [expr $rdy-2.925] [expr $rdx-$hrd+1.0] [expr $rdy-1.9]
rect m1 [expr $rdx+$hrd-1.0] [expr $rdy+0.88] $xe [expr $rdy+2.925]
# RDD: top head VDD, out to the right edge; bottom head VDDD, a metal-1 bar
# left to a via stack down... up to metal 4, onto the top plate of CD's
# top-right unit
rect m1 [expr $rddx+$hrdd-1.0] [expr $rddy+0.88] $xe [expr $rddy+2.925]
set xv [expr $ucx - 8.0]
set yv [expr $rddy - 1.9]
rect m1 $xv [expr $rddy-2.925] [expr $rddx-$hrdd+1.0] [expr $rddy-0.88]
for {set i 0} {$i < 4} {incr i} {
    set x [expr $xv + 0.4 + $i*0.7]
    v1 $x $yv
    v2 $x $yv
    v3 $x $yv
}
rect m2 $xv [expr $yv-0.185] [expr $xv+2.9] [expr $yv+0.185]
rect m3 $xv [expr $yv-0.2] [expr $xv+2.9] [expr $yv+0.2]
rect m4 $xv [expr $ucy] [expr $xv+2.9] [expr $yv+0.2]

# ---- VSS: the resistors' p+ rings (the cell's substrate ties) and CD's
# bottom plates. Each ring gets a contact on its left side up to metal 1;
# a metal-3 line joins them with CD's bottom-left unit's bottom plate.
proc ringtie {cx cy w} {
    set x [expr $cx - $w/2.0 - 0.565]
    rect li [expr $x-0.085] [expr $cy-0.5] [expr $x+0.085] [expr $cy+0.5]
    rect mcon [expr $x-0.085] [expr $cy-0.085] [expr $x+0.085] [expr $cy+0.085]
    rect m1 [expr $x-0.3] [expr $cy-0.3] [expr $x+0.3] [expr $cy+0.3]
    v1 $x $cy
    v2 $x $cy
    return $x
}
set trd [ringtie $rdx $rdy 22]
set trdd [ringtie $rddx $rddy 24]
# metal 3: from each tie left... the RD tie up to the RDD tie's height,
# then left above the rows to x = 4, down to CD's bottom-left unit's height
set yvs [expr $ytop + 3.0]
rect m3 [expr $trd-0.3] [expr $rdy-0.3] [expr $trd+0.3] [expr $rddy+0.3]
rect m3 [expr $trdd-0.3] [expr $rddy-0.3] [expr $trd+0.3] [expr $rddy+0.3]
rect m3 [expr $trdd-0.3] [expr $yvs-0.5] [expr $trdd+0.3] [expr $rddy+0.3]
rect m3 4.0 [expr $yvs-0.5] [expr $trdd+0.3] [expr $yvs+0.5]
rect m3 4.0 [expr $my0-2.0] 5.0 [expr $yvs+0.5]
v3 4.5 [expr $my0-1.5]

# ---- ports, in the schematic's order: VQ VDD VSS VSSQ
pin VQ m1 [expr $xe-1.0] [expr $rdy+0.88] $xe [expr $rdy+2.925] 1
pin VDD m1 [expr $xe-1.0] [expr $rddy+0.88] $xe [expr $rddy+2.925] 2
pin VSS m3 4.0 [expr $yvs-0.5] 5.0 [expr $yvs+0.5] 3
pin VSSQ m2 $xs [expr $y0-2.0] [expr $xs+2.5] [expr $y0-1.0] 4

# ---- check and write (only this script's own cells)
select top cell
drc style drc(full)
drc on
drc check
drc catchup
set n [drc listall count total]
puts "decap: magic DRC count: $n"
puts "decap: bbox [box values]"
save decap
foreach c [cellname list children decap] {
    if {[string match "sky130_fd_pr__*" $c]} {
        load $c
        save $c
    }
}
load decap
gds write decap.gds
quit -noprompt
