# qdrive: quench driver, 5 V domain only (xschem/qdrive.sch).
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/qdrive.tcl
# Writes build/layout/qdrive.mag (+ the generated device cells) and qdrive.gds.
#
# Floorplan (x to the right, um): pfets in one n-well row on top (bottoms of
# their n-tap rings aligned), nfets in a p+-ringed row below (ring tops
# aligned), a routing channel between the rows where the gates face each
# other. QSW is the right-most device: the cell's right edge faces ANODE.
#   col r: MPR (REAV) over MNR (REAV)
#   col a: MPA (IN)  over MNA (IN)    col b: MPB (GRB) over MNB (GRB)
#   col 1: MPG (GR)  over MNG (GR)    col 2: MPX (NA)  over MNX (NA)
#   col 3: MP3 (X)   over MN3 (X)     col 4: QSW (GQ), ANODE strap at the edge
# Columns r, a and b (the NAND) lie left of x = 0: the top places this cell
# mirrored by its right edge and reads IN, GR, GQ and the rails at fixed
# points of this frame (IN's stub at x -4.875, GR's stub at x 1.95, GQ's bar
# at x 13.45, the rails from x = 0), so the cell grows on its left side only
# and keeps those points. MPR (REAV) is in series with MPA: MPA's source is
# VQ and its drain NP, MPR's outer strips; MPR's middle strip is NA; MNR
# (REAV) is beside MNA (NA to N1). REAV's port is on metal 3 at the left
# edge.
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
set ca -4.325; set cb -0.715
set cr [expr $ca - 3.61]
set c1 2.5; set c2 6.11; set c3 9.72; set c4 15.70
set xl [expr $cr - 2.275]   ;# left edge (the NAND's columns)
set yNt 5.9          ;# nfet rings' top line
set yPb 9.3          ;# pfet rings' bottom line
set yVQ 21.5         ;# VQ rail bottom (above MP3's ring, the tallest)

# pfets: MPR W=3 nf=2 (REAV), MPA W=2 (IN), MPB W=1 (GRB), MPG W=1 (GR),
# MPX W=8 nf=2 (NA), MP3 W=20 nf=2 (X), QSW W=64 nf=8 (GQ)
set mpr [mos MPR p 2 1.5 $cr $yPb]
set mpa [mos MPA p 1 2 $ca $yPb]
set mpb [mos MPB p 1 1 $cb $yPb]
set mpg [mos MPG p 1 1 $c1 $yPb]
set mpx [mos MPX p 2 4 $c2 $yPb]
set mp3 [mos MP3 p 2 10 $c3 $yPb]
set qsw [mos MQSW p 8 8 $c4 $yPb]
# nfets: MNR W=4 nf=2 (REAV), MNA W=4 nf=2 (IN), MNB W=4 nf=2 (GRB),
# MNG W=2 (GR), MNX W=4 nf=2 (NA), MN3 W=6 nf=2 (X)
set mnr [mos MNR n 2 2 $cr $yNt]
set mna [mos MNA n 2 2 $ca $yNt]
set mnb [mos MNB n 2 2 $cb $yNt]
set mng [mos MNG n 1 2 $c1 $yNt]
set mnx [mos MNX n 2 2 $c2 $yNt]
set mn3 [mos MN3 n 2 3 $c3 $yNt]

set xr [expr $c4 + [dict get $qsw hx] + 1.4]   ;# right edge
# one n-well under the small pfets: their own wells (nf = 1) stand 0.13-0.53 um
# apart, under the 5 V well's 2.0 um spacing; filled from MPR's well to MPX's
rect nwell [expr $cr-[dict get $mpr hx]-0.475] [expr $yPb-0.475] \
    [expr $c2+[dict get $mpx hx]+0.475] \
    [expr max([dict get $mpr top], [dict get $mpa top])+0.475]

# ---- rails
rect m1 $xl $yVQ $xr [expr $yVQ+1.0]
rect m1 $xl 0 $xr 0.8
# VQ: pfet source strips up to the rail (each crosses its own ring's top);
# MPR's strips are NP and NA, its ring is tied to the rail
rect m1 [expr $cr-0.2] [expr [dict get $mpr top]-0.1] [expr $cr+0.2] [expr $yVQ+0.5]
strap $mpa {1} [expr $yVQ+0.5]
strap $mpb {1} [expr $yVQ+0.5]
strap $mpg {0} [expr $yVQ+0.5]
strap $mpx {0 2} [expr $yVQ+0.5]
strap $mp3 {0 2} [expr $yVQ+0.5]
strap $qsw {0 2 4 6 8} [expr $yVQ+0.5]
# VSS: nfet sources down to the rail (MNA's sources are N1)
strap $mnb {0 2} 0.4
strap $mng {0} 0.4
strap $mnx {0 2} 0.4
strap $mn3 {0 2} 0.4
# VSUB: the nfet rings' top metal joined along the row
rect m1 $xl [expr $yNt-0.115] [expr $c3+[dict get $mn3 hx]-0.025] [expr $yNt+0.115]

# ---- gates: straps and stubs across the channel (metal2)
set gvx -0.55
foreach {p n c} [list $mpr $mnr $cr $mpa $mna $ca $mpb $mnb $cb $mpg $mng $c1 $mpx $mnx $c2 $mp3 $mn3 $c3] {
    set ysp [gate $p [expr $c+$gvx] [expr $c+$gvx-0.16]]
    set ysn [gate $n [expr $c+$gvx] [expr $c+$gvx-0.16]]
    rect m2 [expr $c+$gvx-0.15] $ysn [expr $c+$gvx+0.15] $ysp
}
set qg {}
foreach x [dict get $qsw gx] {lappend qg $x}
gate $qsw $qg

# ---- GRB: MPG and MNG drains (strip 1), metal-3 riser at x = strip 1,
# then metal 3 along y = 8.5 to column b's gate stub (clear of the top's
# GR via stack at x 1.95, y 7.15)
set xg [sx $mpg 1]
sdvia $mpg {1} 0
v2 $xg [dict get $mpg yb]
sdvia $mng {1} 0
v2 $xg [dict get $mng yb]
rect m3 [expr $xg-0.165] [dict get $mng yb] [expr $xg+0.165] [dict get $mpg yb]
set yGB 8.5
v2 $xg $yGB
v2 [expr $cb+$gvx] $yGB
rect m3 [expr $cb+$gvx] [expr $yGB-0.15] $xg [expr $yGB+0.15]

# ---- NA: MPR's middle strip and MPB strip 0 by a metal-2 bar in the pfet
# bodies (over MPA's strips), MNA's middle strip; metal-3 riser at MPA's
# strip 1's x (over that VQ strip, no via to it); metal 1 along the channel
# (y = 7.0) to column 2's gate stub
set xn [sx $mpa 1]
set yNp [dict get $mpb yb]
v1 [sx $mpr 1] $yNp
v1 [sx $mpb 0] $yNp
rect m2 [sx $mpr 1] [expr $yNp-0.15] [sx $mpb 0] [expr $yNp+0.15]
v2 $xn $yNp
set yNn [expr [dict get $mna yb]-0.5]
v1 $ca $yNn
v1 $cr $yNn
rect m2 $cr [expr $yNn-0.15] $xn [expr $yNn+0.15]
v2 $xn $yNn
rect m3 [expr $xn-0.165] $yNn [expr $xn+0.165] $yNp
set yNc 7.0
v2 $xn $yNc
v1 $xn $yNc h
rect m1 $xn [expr $yNc-0.15] [expr $c2+$gvx] [expr $yNc+0.15]
v1 [expr $c2+$gvx] $yNc h

# ---- N1: MNA's outer strips and MNB's middle strip, metal 2 in the bodies
set y1 [expr [dict get $mna yb]+0.5]
v1 [sx $mnr 0] $y1
v1 [sx $mnr 2] $y1
v1 [sx $mna 0] $y1
v1 [sx $mna 2] $y1
v1 [sx $mnb 1] $y1
rect m2 [sx $mnr 0] [expr $y1-0.15] [sx $mnb 1] [expr $y1+0.15]

# ---- X: MPX strip 1, MNX strip 1 (both at x = c2, joined by metal 3),
# column 3's gate stub
set yXp [expr [dict get $mpx yb]-0.7]
sdvia $mpx {1} -0.7
v2 $c2 $yXp
set yXn [expr [dict get $mnx yb]+0.5]
v1 [sx $mnx 1] $yXn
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

# ---- NP: MPR's outer strips to MPA's strip 0 (metal 2 in the bodies,
# above NA's bar and within MPR's shorter strips)
set yNP [expr [dict get $mpr yb]+0.4]
v1 [sx $mpr 0] $yNP
v1 [sx $mpr 2] $yNP
v1 [sx $mpa 0] $yNP
rect m2 [sx $mpr 0] [expr $yNP-0.15] [sx $mpa 0] [expr $yNP+0.15]

# ---- REAV: column r's gate stub out to the left edge on metal 3
set yRV 7.6
v2 [expr $cr+$gvx] $yRV
rect m3 $xl [expr $yRV-0.165] [expr $cr+$gvx] [expr $yRV+0.165]

# ---- ANODE: QSW's odd strips, three metal2 bars joined at the right edge
set xa0 [expr $c4 + [dict get $qsw hx] + 0.4]
foreach dy {-2.6 0 2.6} {
    sdvia $qsw {1 3 5 7} $dy
    set y [expr [dict get $qsw yb]+$dy]
    rect m2 [sx $qsw 1] [expr $y-0.25] $xr [expr $y+0.25]
}
set yqb [dict get $qsw yb]
rect m2 $xa0 [expr $yqb-2.85] $xr [expr $yqb+2.85]

# ---- ports, in the schematic's order: IN GR GQ ANODE VQ VSS VSUB REAV
pin IN m2 [expr $ca+$gvx-0.15] 7.0 [expr $ca+$gvx+0.15] 7.3 1
pin GR m2 [expr $c1+$gvx-0.15] 7.0 [expr $c1+$gvx+0.15] 7.3 2
pin GQ m2 [expr $c4-2.5] [expr $ysp-0.15] [expr $c4-2.0] [expr $ysp+0.15] 3
pin ANODE m2 $xa0 [expr $yqb-1.0] $xr [expr $yqb+1.0] 4
pin VQ m1 $xl $yVQ [expr $xl+1.0] [expr $yVQ+1.0] 5
pin VSS m1 $xl 0 [expr $xl+1.0] 0.8 6
pin VSUB m1 $xl [expr $yNt-0.115] [expr $xl+0.6] [expr $yNt+0.115] 7
pin REAV m3 $xl [expr $yRV-0.165] [expr $xl+0.6] [expr $yRV+0.165] 8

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
