# rdrive: reset driver with its RC one-shot, its anode detector and DONE
# latch, 5 V domain, and two down-shifting inverters on VDD (xschem/rdrive.sch).
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/rdrive.tcl
# Writes build/layout/rdrive.mag (+ the generated device cells) and rdrive.gds.
#
# Floorplan (x to the right, um): the one-shot capacitor C1 (a 5 V nfet MOS
# capacitor from the kit's generator, 10 fingers of 14 x 4, gate contacts on
# top facing the VC strip, source/drain strips down to the bottom VSS rail,
# its p+ ring on VSUB through a metal2 jumper to R1's ring) along the bottom;
# above it R1 (res_high_po 0.35 x 62 as four 15.5 um
# segments in series) at the left, then the transistors in columns, pfets in
# one n-well row on top, nfets in a p+-ringed row below, gates facing a
# routing channel between the rows (metal2 stubs down, metal3 lanes across).
#   B: MPRC/MNDIS (INBO)  A: MP0/MN0 (IN)  C: MPOS/MNOS (VC)  D: MPC/MNC (OSOK)
#   E: MPB/MNB (IN)       F: MPA/MNA (GQ)  G: MPG/MNG (Z)     Z: MZP/MZD (DONEB)
#   H: RSW (GR)
# RSW is the right-most device: the cell's right edge faces ANODE.
# The anode detector, the DONE latch, REAV's gates and the down-shifters
# lie left of x = 0 (in the top, which places this cell mirrored, on the
# side away from the ANODE bus): the top reads GQ, GR, IN, VSUB and the
# rails at fixed points of this frame (the rails from x = 0), so the cell
# grows on its left side only and keeps those points. There, the same two
# rows carry ten columns (right to left):
#   1: MD4/MD1 (IN)  2: MD7/MD8 (DONEB)  3: MD6/MD3 (DONE)  4: MD10/MD9 (GR)
#   5: MD5/MD2 (AL)  6: MHP/MHN (AL)     7: MAP/MAN (ANODE)  8: MR4/MR2 (AH)
#   9: MR3/MR1 (DONE)  10: MR5/MR6 (REAVB)
# (MAN in 7 fingers of 3 um: columns 8-10 sit 1.58 um further left than
# with 5 fingers, in the room that the left edge had; MD9 and MD2, 4 um
# single fingers, only reach further down into the nfet row)
# and under them, left of C1, a lower tier with the VDD-powered inverters
# MLRP/MLRN (REAV) and MLDP/MLDN (DONE): their pfets in their own n-well on
# VDD (n-tap rings on VDD, far from every VQ well), their nfets' sources on
# their p+ rings (VSUB). Between the two parts: DONEB in the channel
# (lanes L4 and L2) to column Z; IN and GR on metal 3 over the pfet rows,
# dropped onto their columns' stubs; ANODE down the right edge and on metal
# 3 over C1 to column 7. AL, the node on the release path, crosses the
# channel once, next to MAN, and reaches its four gates by their straps.
# The wiring costs the release (the anode -> GR row, release_delay in
# signoff/rdrive.toml) 0.10-0.15 ns over the schematic; AL, DONEB and Z
# carry 8.5, 16 and 12 fF extracted. DONE also reaches MNZK, under MZD on
# the right: up from lane L2 at x = -5, along y = 41.1 on metal 3 (inside
# the VQ rail's edge, above GR's lane), down beside MZD; N1 comes to it on
# metal 2 under MNG. MNZK's ring is joined to the nfet rings' top metal (VSUB).
# MNGK (RHB: holds GR low while no reset is asked) stands over RSW, in the
# room right of the pfet row: its drain down on metal 2 to GR's bar at
# RSW's gate strap, its source on metal 3 down between MZD's and RSW's
# rings to the VSS rail, its ring's bottom side on the nfet rings' top
# metal (VSUB), its gate up on metal 3 to RHB's lane over the VQ rail.
# REAV rises to its lane at the left edge (x = -33.55), clear of column
# 10's REAVB lane.
# The ports REAV, DONELB, REAVLB (metal 3) and VDD (metal 2) are at the
# left edge, away from ANODE; RHB (metal 3) is on the top edge at x = 13,
# over the VQ rail, where the top comes down to it beside qdrive.
# Rails: VQ (metal1, top), VSS (metal1, under the nfet row, and under C1 for
# its source/drain strips), VSUB on metal1 along the nfet rings' top side and R1's ring:
# VSUB is the only net that taps the substrate; VDD (metal 1) over the lower
# tier's pfets.
# Every device keeps the schematic's W, L and nf.

set out build/layout
file mkdir $out
cd $out
# start from an empty cell: an old rdrive.mag would be loaded and added to
file delete -force rdrive.mag
drc off
snap internal
load rdrive
units microns

proc f {v} {return [format %.3f $v]}
proc rect {layer x1 y1 x2 y2} {
    box values [f $x1]um [f $y1]um [f $x2]um [f $y2]um
    paint $layer
}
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
# One 5 V device from the kit's generator (see layout/qdrive.tcl).
# kind p: gate contacts below the body, ybase = the ring's bottom centre line;
# kind n: gate contacts above the body, ybase = the ring's top centre line.
proc mos {name kind nf w l xc ybase {ex {}}} {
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
        {*}$opts viagt 100 viagb 0 viagl 0 viagr 0 {*}$ex
    set sx {}
    for {set i 0} {$i <= $nf} {incr i} {lappend sx [expr $xc + ($i - $nf/2.0)*$p]}
    set gx {}
    for {set j 0} {$j < $nf} {incr j} {lappend gx [expr $xc + ($j - $nf/2.0 + 0.5)*$p]}
    return [dict create sx $sx yb $yb hw [expr $w/2.0] gx $gx plo $plo phi $phi \
                hx $hx top [expr $yc+$hr] bot [expr $yc-$hr] kind $kind \
                gh [expr $l/2.0 - 0.02]]
}
# Gate strap over the gate pads (metal1), extended to cover via x list vx;
# returns the via's y.
proc gate {d vx} {
    set gx [dict get $d gx]
    set gh [dict get $d gh]
    set a [expr [lindex $gx 0] - $gh]
    set b [expr [lindex $gx end] + $gh]
    foreach x $vx {
        if {$x - 0.16 < $a} {set a [expr $x - 0.16]}
        if {$x + 0.16 > $b} {set b [expr $x + 0.16]}
    }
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
proc strap {d idx y} {
    set yb [dict get $d yb]
    foreach i $idx {
        set x [lindex [dict get $d sx] $i]
        if {$y > $yb} {rect m1 [expr $x-0.115] $yb [expr $x+0.115] $y} \
        else {rect m1 [expr $x-0.115] $y [expr $x+0.115] $yb}
    }
}
# via1 on strips idx at y = body bottom + dy (dy > 0) or body top + dy (dy < 0)
proc sdvia {d idx dy} {
    set yb [dict get $d yb]; set hw [dict get $d hw]
    if {$dy >= 0} {set y [expr $yb - $hw + $dy]} else {set y [expr $yb + $hw + $dy]}
    foreach i $idx {v1 [lindex [dict get $d sx] $i] $y}
    return $y
}
proc sx {d i} {return [lindex [dict get $d sx] $i]}
# metal2/metal3 wires between two centre points, ends squared off by half a width
proc hbar {x1 x2 y {h 0.3} {layer m2}} {
    if {$x1 > $x2} {set t $x1; set x1 $x2; set x2 $t}
    rect $layer [expr $x1-$h/2.0] [expr $y-$h/2.0] [expr $x2+$h/2.0] [expr $y+$h/2.0]
}
proc vbar {x y1 y2 {layer m2}} {
    if {$layer == "m2"} {set h 0.15} else {set h 0.165}
    if {$y1 > $y2} {set t $y1; set y1 $y2; set y2 $t}
    rect $layer [expr $x-$h] [expr $y1-$h] [expr $x+$h] [expr $y2+$h]
}

# ---- vertical plan
set capy 0.6         ;# bottom VSS rail 0 - capy, under C1's source/drain strips
set capx 1.5
set capw 44.65       ;# the cell's width (the device rows above set it)
set yCt 16.62        ;# C1's ring top line (ring bottom line at 1.0)
set yvc0 [expr $yCt + 0.5]   ;# VC strip (metal1) above C1's ring
set yvc1 [expr $yvc0 + 0.8]
set yvcm [expr $yvc0 + 0.55]
set yvss0 [expr $yvc1 + 0.35] ;# VSS rail (0.35 above the VC strip)
set yvss1 [expr $yvss0 + 0.8]
set yNt [expr $yvss0 + 12.87] ;# nfet rings' top line (MNDIS, the tallest, ends 0.3 above the rail)
set yPb [expr $yNt + 4.6]   ;# pfet rings' bottom line
set yvq0 [expr $yPb + 5.67 + 0.45]
set yvq1 [expr $yvq0 + 1.0]
set xr [expr $capx + $capw]   ;# right edge
set xl -34.4                  ;# left edge (the columns left of x = 0)

# ---- columns
set xR 3.5
set cB [expr $xR + 1.985 + 1.46 + 2.0]
set cA [expr $cB + 3.215]
set cC [expr $cA + 3.57]
set cD [expr $cC + 3.965]
set cE [expr $cD + 3.61]
set cF [expr $cE + 3.61]
set cG [expr $cF + 3.61]
set cH [expr $xr - 1.4 - 2.25]
set cZ [expr $cG + 4.4]        ;# MZD (4 fingers) between MNG and RSW

# pfets (name kind nf w l x)
set mprc [mos MPRC p 1 2 0.5 $cB $yPb]
set mp0  [mos MP0  p 1 4 0.5 $cA $yPb]
set mpos [mos MPOS p 1 1 2   $cC $yPb]
set mpc  [mos MPC  p 1 1 0.5 $cD $yPb]
set mpb  [mos MPB  p 1 2 0.5 $cE $yPb]
set mpa  [mos MPA  p 2 3 0.5 $cF $yPb]
set mpg  [mos MPG  p 2 4 0.5 $cG $yPb]
set mzp  [mos MZP  p 2 4 0.5 $cZ $yPb]
# one n-well over the whole pfet row (every pfet body is VQ)
rect nwell [expr $cB-1.54] [expr $yPb-0.475] [expr $cZ+1.54] [expr $yPb+5.67+0.475]
# nfets
set mndis [mos MNDIS n 2 10 0.5 $cB $yNt]
set mn0  [mos MN0  n 1 2 0.5 $cA $yNt]
set mnos [mos MNOS n 1 0.42 1 $cC $yNt]
set mnc  [mos MNC  n 2 4 0.5 $cD $yNt]
set mnb  [mos MNB  n 2 2 0.5 $cE $yNt]
set mna  [mos MNA  n 2 2 0.5 $cF $yNt]
set mng  [mos MNG  n 2 8 0.5 $cG $yNt]
set mzd  [mos MZD  n 4 2 0.5 $cZ $yNt]
set rsw  [mos MRSW n 4 6 0.5 $cH $yNt]
# MNZK (DONE: holds N1 at VSS while DONE is set) under MZD, gate contact at
# xzk; its ring (VSUB) joined by metal 2 at xzv to the nfet rings' top metal
set xzk 36.6
set xzv 37.45
set yzr [expr [dict get $mzd bot] - 0.69]
set mnzk [mos MNZK n 1 2 0.5 [expr $xzk-0.55] $yzr]
rect m1 [expr $xzk-0.55] [expr $yzr-0.115] [expr $xzv+0.16] [expr $yzr+0.115]
v1 $xzv $yzr h
v1 $xzv $yNt h
vbar $xzv $yzr $yNt
# MNGK (RHB: holds GR low while no reset is asked) over RSW, in the room
# right of the pfet row, its ring 0.69 above the nfet rings' (3.62: its
# ring's height), metal on its ring's bottom side too (joined to VSUB below)
set xgk 41.5
set mngk [mos MNGK n 1 2 0.5 $xgk [expr $yNt + 0.69 + 3.62] {viagb 100}]
# C1: the MOS capacitor, 10 fingers of W 14 L 4 (schematic W=140 nf=10)
set cC1 [expr $capx + 22.12 + 0.1]
set c1 [mos C1 n 10 14 4 $cC1 $yCt]

# R1: four 15.5 um segments (series, 62 um), p+ guard ring with metal on its right side
set yRb [dict get $mndis bot]
box values [f [expr $xR-2.045]]um [f $yRb]um [f [expr $xR-2.045]]um [f $yRb]um
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 R1 w 0.35 l 15.5 nx 4 \
    guard 1 hv_guard 1 viagr 100 viagl 0 viagt 0 viagb 0
select cell R1
set rb [box values]
puts "rdrive: R1 bbox $rb"
set xRc [expr ([lindex $rb 0]+[lindex $rb 2])/2.0]
set yRc [expr ([lindex $rb 1]+[lindex $rb 3])/2.0]
set rs {}
foreach k {-1.245 -0.415 0.415 1.245} {lappend rs [expr $xRc + $k]}
set rtop0 [expr $yRc + 7.695]; set rtop1 [expr $yRc + 9.8]
set rbot0 [expr $yRc - 9.8];   set rbot1 [expr $yRc - 7.695]
# zigzag: 0-1 at the top, 1-2 at the bottom, 2-3 at the top; ends at the bottom
rect m1 [expr [lindex $rs 0]-0.125] [expr $rtop0+0.6] [expr [lindex $rs 1]+0.125] [expr $rtop1-0.6]
rect m1 [expr [lindex $rs 1]-0.125] [expr $rbot0+0.6] [expr [lindex $rs 2]+0.125] [expr $rbot1-0.6]
rect m1 [expr [lindex $rs 2]-0.125] [expr $rtop0+0.6] [expr [lindex $rs 3]+0.125] [expr $rtop1-0.6]

# C1's ring (VSUB): metal2 jumper from its top metal1 to R1's ring (right side)
set xj [expr $xRc + 2.045]
v1 $xj $yCt h
v1 $xj [expr $yRc - 10.0]
vbar $xj $yCt [expr $yRc - 10.0]

# ---- rails
rect m1 $xl $yvq0 $xr $yvq1
rect m1 $xl $yvss0 $xr $yvss1
rect m1 $xl 0 $xr $capy         ;# VSS under C1, its source/drain strips come down to it
rect m1 0 0 0.8 $yvss1          ;# joins the two
set ym [expr ($yvq0+$yvq1)/2.0]
strap $mprc {0} $ym
strap $mp0 {1} $ym
strap $mpos {1} $ym
strap $mpc {0} $ym
strap $mpb {1} $ym
strap $mpa {0 2} $ym
strap $mpg {0 2} $ym
strap $mzp {0 2} $ym
set ys [expr ($yvss0+$yvss1)/2.0]
strap $mndis {0 2} $ys
strap $mn0 {1} $ys
strap $mnos {1} $ys
strap $mnc {0 2} $ys
strap $mng {0 2} $ys
strap $rsw {0 2 4} $ys
strap $c1 {0 1 2 3 4 5 6 7 8 9 10} [expr $capy/2.0]
# VSUB: nfet rings' top metal along the row, out to R1's ring (right side)
rect m1 [expr $xRc+2.045-0.115] [expr $yNt-0.115] [expr $cH+[dict get $rsw hx]-0.025] [expr $yNt+0.115]

# ---- gates: straps, stubs across the channel (metal2)
set ysp [expr $yPb + 0.635]
set ysn [expr $yNt - 0.63]
proc col {pd nd x} {
    global ysp ysn
    if {$pd != {}} {gate $pd $x}
    if {$nd != {}} {gate $nd $x}
    vbar $x $ysn $ysp
}
col $mprc $mndis [expr $cB+0.55]     ;# INBO
col $mp0 $mn0 [expr $cA+0.55]        ;# IN
col $mpos $mnos [expr $cC+0.55]      ;# VC
col $mpc $mnc [expr $cD+0.55]        ;# OSOK
col $mpb $mnb [expr $cE+0.55]        ;# IN
col $mpa $mna [expr $cF-0.55]        ;# GQ
col $mpg $mng [expr $cG-1.0]         ;# Z (0.7 um from GR's link at cG)
col $mzp $mzd [expr $cZ-0.55]        ;# DONEB
gate $rsw [dict get $rsw gx]         ;# GR

# channel lanes (metal3)
set L1 [expr $ysn + 0.8]; set L2 [expr $ysn + 1.6]; set L3 [expr $ysn + 2.4]
set L4 [expr $ysn + 3.2]; set L5 [expr $ysn + 4.0]

# ---- INBO: MP0 strip 0 and MN0 strip 0 (link at cA-0.395), to column B's gates
set xa [sx $mp0 0]
set y1 [sdvia $mp0 {0} 0.3]
set y2 [sdvia $mn0 {0} -0.3]
vbar $xa $y2 $y1
v2 $xa $L1
v2 [expr $cB+0.55] $L1
hbar [expr $cB+0.55] $xa $L1 0.33 m3

# ---- IN: column A and column E gates
v2 [expr $cA+0.55] $L3
v2 [expr $cE+0.55] $L3
hbar [expr $cA+0.55] [expr $cE+0.55] $L3 0.33 m3

# ---- VC: MNDIS centre strip, C1's C0 bar, R1's segment 0, column C's gates
set yv [dict get $mndis yb]
v1 $cB $yv
v2 [expr $cB-0.25] $yv
set xv [expr $cB-0.25]
rect m1 [expr [lindex $rs 0]-0.3] $yvc0 [expr $xv+0.2] $yvc1
v1 $xv $yvcm h
v2 $xv $yvcm
vbar $xv $yvcm $L2 m3
v2 [expr $cC+0.55] $L2
hbar $xv [expr $cC+0.55] $L2 0.33 m3
set yrt [expr $yRc - 8.75]
v1 [lindex $rs 0] $yrt
v1 [lindex $rs 0] $yvcm h
vbar [lindex $rs 0] $yvcm $yrt
# C1's gate strap (VC) up across its ring onto the VC strip (metal2 stubs)
set yg [gate $c1 {3.4 7.4}]
foreach x {3.4 7.4} {
    v1 $x $yvcm h
    vbar $x $yg $yvcm
}

# ---- RT: R1's segment 3 to MPRC strip 1 (metal3)
v1 [lindex $rs 3] $yrt
v2 [lindex $rs 3] $yrt
set yq [dict get $mprc yb]
v1 [sx $mprc 1] $yq
v2 [sx $mprc 1] $yq
vbar [lindex $rs 3] $yrt $yq m3
hbar [lindex $rs 3] [sx $mprc 1] $yq 0.33 m3

# ---- OSOK: MPOS strip 0, MNOS strip 0 (jog at L5), column D's gates.
# On lane L5, not L4: beside IN's lane L3 (0.8 um) it took 0.88 fF from IN,
# whose fall at a RESET's end kicked OSOK to -0.15 V (5.44 V on MPC at ff_cold).
set xo1 [sx $mpos 0]; set xo2 [sx $mnos 0]
set y1 [sdvia $mpos {0} 0.5]
set y2 [expr [dict get $mnos yb]]
v1 $xo2 $y2
vbar $xo1 $L5 $y1
hbar $xo1 $xo2 $L5
vbar $xo2 $y2 $L5
v2 $xo2 $L5
v2 [expr $cD+0.55] $L5
hbar $xo2 [expr $cD+0.55] $L5 0.33 m3

# ---- Z: MPC strip 1, MPB strip 0, MPA strip 1 (bar), down to lane L5 at cF,
# column G's gates, MZD's and MZP's drains (MNA's drain is NZ, below)
set yz [sdvia $mpc {1} 0.5]
sdvia $mpb {0} 0.5
sdvia $mpa {1} 0.5
hbar [sx $mpc 1] [sx $mpa 1] $yz
vbar $cF $L5 $yz
v2 $cF $L5
v2 [expr $cG-1.0] $L5
# MZD's drain: strips 1 and 3 (a bar at the body's foot), up on metal 3 at
# strip 3 through lane L5 to MZP's strip 1 (its drain), 1.3 um from
# column Z's DONEB stub
set xzr [sx $mzd 3]
hbar $cF $xzr $L5 0.33 m3
set yzd [sdvia $mzd {1 3} 0.4]
hbar [sx $mzd 1] [sx $mzd 3] $yzd
v2 $xzr $yzd
sdvia $mzp {1} 0.5
hbar [sx $mzp 1] $xzr $yz
v2 $xzr $yz
vbar $xzr $yzd $yz m3

# ---- NZ: MNA strip 1 (the NAND4's stack, GQ's nfet) to MZD's strips 0 2 4
# (DONEB's nfet, next to Z), at mid body: under GR's link at cG and above N1
set ynz [sdvia $mna {1} 1.0]
sdvia $mzd {0 2 4} 1.0
hbar $cF [sx $mzd 4] $ynz

# ---- N1 (MNB outer strips, MNA outer strips) and N2 (MNC centre, MNB centre)
set yn1 [sdvia $mnb {0 2} 0.4]
sdvia $mna {0 2} 0.4
hbar [sx $mnb 0] [sx $mna 2] $yn1
set yn2 [sdvia $mnc {1} -0.4]
sdvia $mnb {1} -0.4
hbar [sx $mnc 1] [sx $mnb 1] $yn2

# ---- GR: MPG strip 1, MNG strip 1 (link at cG), RSW's gate strap
set y1 [sdvia $mpg {1} 0.3]
set y2 [sdvia $mng {1} -0.3]
vbar $cG $y2 $y1
# MNG strip 1's foot to RSW's gate strap, round column Z's DONEB stub:
# metal 2 under MZD, up at xgr between MZD and RSW
set xgr [expr $cH - 3.8]
set ygr [sdvia $mng {1} 0.4]
hbar $cG $xgr $ygr
vbar $xgr $ygr $ysn
hbar $xgr [expr [lindex [dict get $rsw gx] end]+0.16] $ysn

# ---- ANODE: RSW's odd strips, three metal2 bars joined at the right edge
set xa0 [expr $cH + [dict get $rsw hx] + 0.4]
set yrb [dict get $rsw yb]
foreach dy {-2.0 0 2.0} {
    set y [expr $yrb+$dy]
    foreach i {1 3} {v1 [sx $rsw $i] $y}
    rect m2 [sx $rsw 1] [expr $y-0.25] $xr [expr $y+0.25]
}
rect m2 $xa0 [expr $yrb-2.25] $xr [expr $yrb+2.25]

# ================= left of x = 0: detector, DONE latch, REAV, down-shifters
# ten columns in the same two rows (pfets on yPb, nfets on yNt, the same
# channel and lanes), right to left, 2.82 apart for single fingers
set k1 -2.0
set k2 [expr $k1 - 2.82]
set k3 [expr $k2 - 2.82]
set k4 [expr $k3 - 2.82]
set k5 [expr $k4 - 2.82]
set k6 [expr $k5 - 2.82]
set k7 [expr $k6 - 5.19]      ;# MAN: 7 fingers
set k8 [expr $k7 - 5.19]
set k9 [expr $k8 - 2.82]
set k10 [expr $k9 - 2.82]
# the lower tier (VDD), left of C1, and the cell's left edge
set yNt2 5.2                  ;# lower nfets' ring top line
set yPb2 [expr $yNt2 + 4.6]   ;# lower pfets' ring bottom line
set l1 -32.37                 ;# MLRP/MLRN (REAV)
set l2 [expr $l1 + 2.82]      ;# MLDP/MLDN (DONE)

# pfets (VQ well): latch pull-ups, detector, REAV's NAND and inverter
set md4  [mos MD4  p 1 1 0.5 $k1 $yPb]
set md7  [mos MD7  p 1 2 0.5 $k2 $yPb]
set md6  [mos MD6  p 1 1 0.5 $k3 $yPb]
set md10 [mos MD10 p 1 1 0.5 $k4 $yPb]
set md5  [mos MD5  p 1 1 0.5 $k5 $yPb]
set mhp  [mos MHP  p 1 1 0.5 $k6 $yPb]
set map  [mos MAP  p 1 2.1 1 $k7 $yPb]
set mr4  [mos MR4  p 1 1 0.5 $k8 $yPb]
set mr3  [mos MR3  p 1 1 0.5 $k9 $yPb]
set mr5  [mos MR5  p 1 4 0.5 $k10 $yPb]
rect nwell [expr $k10-1.54] [expr $yPb-0.475] [expr $k1+1.54] [expr $yPb+5.67+0.475]
# nfets
set md1  [mos MD1  n 1 1 0.5 $k1 $yNt]
set md8  [mos MD8  n 1 1 0.5 $k2 $yNt]
set md3  [mos MD3  n 1 1 0.5 $k3 $yNt]
set md9  [mos MD9  n 1 4 0.5 $k4 $yNt]
set md2  [mos MD2  n 1 4 0.5 $k5 $yNt]
set mhn  [mos MHN  n 1 1 0.5 $k6 $yNt]
set man  [mos MAN  n 7 3 0.5 $k7 $yNt]
set mr2  [mos MR2  n 1 1 0.5 $k8 $yNt]
set mr1  [mos MR1  n 1 1 0.5 $k9 $yNt]
set mr6  [mos MR6  n 1 3 0.5 $k10 $yNt]
# lower tier: pfets in their own n-well on VDD; nfets with metal on their
# rings' bottom side too, where their sources (VSUB) end
set mlrp [mos MLRP p 1 2 0.5 $l1 $yPb2]
set mldp [mos MLDP p 1 2 0.5 $l2 $yPb2]
rect nwell [expr $l1-1.54] [expr $yPb2-0.475] [expr $l2+1.54] [expr $yPb2+3.67+0.475]
set mlrn [mos MLRN n 1 2 0.5 $l1 $yNt2 {viagb 100}]
set mldn [mos MLDN n 1 2 0.5 $l2 $yNt2 {viagb 100}]

# ---- supplies
strap $md7 {1} $ym
strap $md10 {0} $ym
strap $md5 {0} $ym
strap $mhp {1} $ym
strap $map {0} $ym
strap $mr4 {1} $ym
strap $mr3 {1} $ym
strap $mr5 {1} $ym
# MD6's source is ND2: its n-tap ring to the VQ rail
rect m1 [expr $k3-0.2] [expr [dict get $md6 top]-0.1] [expr $k3+0.2] $ym
strap $md8 {1} $ys
strap $md3 {0} $ys
strap $md2 {0} $ys
strap $mhn {1} $ys
strap $man {0 2 4 6} $ys
strap $mr2 {1} $ys
strap $mr6 {1} $ys
# VSUB: these nfet rings' top metal joined to the row's, across R1
rect m1 [expr $k10-1.2] [expr $yNt-0.115] [expr $xRc+2.045] [expr $yNt+0.115]
# VDD rail over the lower pfets, their sources up to it
set yvd0 [expr $yPb2 + 3.67 + 0.45]
set yvd1 [expr $yvd0 + 0.8]
set yvdm [expr ($yvd0+$yvd1)/2.0]
rect m1 $xl $yvd0 [expr $l2+1.3] $yvd1
strap $mlrp {1} $yvdm
strap $mldp {1} $yvdm
# lower nfets' sources down to their rings' bottom (VSUB); their rings' top
# joined and taken by metal 2 to C1's ring (VSUB) at its top left corner
set yrb2 [expr $yNt2 - 2*(1.0+0.81)]
strap $mlrn {1} $yrb2
strap $mldn {1} $yrb2
set xvs2 -27.6
rect m1 [expr $l1-1.2] [expr $yNt2-0.115] [expr $xvs2+0.2] [expr $yNt2+0.115]
v1 $xvs2 $yNt2 h
vbar $xvs2 $yNt2 $yCt
hbar $xvs2 2.0 $yCt
v1 2.0 $yCt h

# ---- gates: straps and stubs (upper rows: the channel's ysn/ysp)
col $md4 $md1 [expr $k1+0.55]       ;# IN
col $md7 $md8 [expr $k2+0.55]       ;# DONEB
col $md6 $md3 [expr $k3+0.55]       ;# DONE
col $md10 $md9 [expr $k4+0.55]      ;# GR
col $map $man [expr $k7-2.59]       ;# ANODE (at MAN's left end, away from AL's bar)
# AL, the node on the release path (its pull-up MAP is weak on purpose):
# one crossing of the channel, xal, just right of MAN, which carries the
# drains of MAN and MAP and, by gate straps run on along each row, the
# gates of MHN and MD2 (nfet row) and of MHP and MD5 (pfet row): no stubs,
# no lane
set xal [expr $k7 + 3.29]
gate $md2 [list $xal]
gate $md5 [list $xal]
col $mr4 $mr2 [expr $k8+0.55]       ;# AH
col $mr3 $mr1 [expr $k9+0.55]       ;# DONE
col $mr5 $mr6 [expr $k10+0.55]      ;# REAVB
set ysn2 [gate $mlrn [expr $l1+0.55]]
set ysp2 [gate $mlrp [expr $l1+0.55]]
vbar [expr $l1+0.55] $ysn2 $ysp2    ;# REAV
gate $mldn [expr $l2+0.55]
gate $mldp [expr $l2+0.55]
vbar [expr $l2+0.55] $ysn2 $ysp2    ;# DONE

# ---- drains: an nfet's strip to the pfet's strip above, metal 2 across the channel
proc link {pd nd i} {
    set x [sx $pd $i]
    set y1 [sdvia $nd [list $i] -0.25]
    set y2 [sdvia $pd [list $i] 0.25]
    vbar $x $y1 $y2
}
link $md4 $md1 0          ;# DONEB
link $md7 $md8 0          ;# DONE
link $mhp $mhn 0          ;# AH
link $mr5 $mr6 0          ;# REAV
link $mlrp $mlrn 0        ;# REAVLB
link $mldp $mldn 0        ;# DONELB
# AL: MAN strips 1 3 5 7 (a bar at the body's top), MAP strip 1, to xal
set y1 [sdvia $man {1 3 5 7} -0.25]
hbar [sx $man 1] $xal $y1
set y2 [sdvia $map {1} 0.25]
hbar [sx $map 1] $xal $y2
vbar $xal $y1 $y2
# in the nfet bodies: ND1 (MD1, MD3: the hold term), ND3 (MD9, MD2: the
# set term), NR1 (MR1, MR2); MD9's strip 0 (DONEB) up to lane L1
set ynd1 29.4; set ynd3 28.6
foreach {d i} [list $md1 1 $md3 1] {v1 [sx $d $i] $ynd1}
hbar [sx $md3 1] [sx $md1 1] $ynd1
foreach {d i} [list $md9 1 $md2 1] {v1 [sx $d $i] $ynd3}
hbar [sx $md2 1] [sx $md9 1] $ynd3
set y1 [sdvia $md9 {0} -0.25]
vbar [sx $md9 0] $y1 $L1
foreach {d i} [list $mr1 1 $mr2 0] {v1 [sx $d $i] $ynd1}
hbar [sx $mr1 1] [sx $mr2 0] $ynd1
# in the pfet bodies: ND2 (MD6, MD10, MD5, MD4), REAVB (MR3, MR4; MR1 below)
set ynd2 37.5
foreach {d i} [list $md4 1 $md6 1 $md10 1 $md5 1 $mr3 0 $mr4 0] {v1 [sx $d $i] $ynd2}
hbar [sx $md5 1] [sx $md4 1] $ynd2
hbar [sx $mr3 0] [sx $mr4 0] $ynd2
set y1 [sdvia $mr1 {0} -0.25]
vbar [sx $mr1 0] $y1 $ynd2
# MD6's drain (DONEB) down into the channel
set y2 [sdvia $md6 {0} 0.25]
vbar [sx $md6 0] $L1 $y2

# ---- lanes (metal 3)
# L1 DONEB: MD4/MD1's drains, column 2's gates, MD6's drain, MD9's drain
foreach x [list [sx $md4 0] [expr $k2+0.55] [sx $md6 0] [sx $md9 0]] {v2 $x $L1}
hbar [sx $md9 0] [sx $md4 0] $L1 0.33 m3
# L2 DONE: MD7/MD8's drains, columns 3 and 9, down to MLDP/MLDN at xdn
set xdn [expr $l2+0.55]
foreach x [list [sx $md7 0] [expr $k3+0.55] [expr $k9+0.55]] {v2 $x $L2}
set xdr -5.0                  ;# DONE's riser to MNZK (below)
hbar $xdn $xdr $L2 0.33 m3
# L3 REAVB: MR1/MR3's drains, column 10
foreach x [list [sx $mr1 0] [expr $k10+0.55]] {v2 $x $L3}
hbar [expr $k10+0.55] [sx $mr1 0] $L3 0.33 m3
# L5 AH: MHP/MHN's drains, column 8 (L5, not L4: 1.6 um from AL's lane,
# which falls as AH rises)
foreach x [list [sx $mhp 0] [expr $k8+0.55]] {v2 $x $L5}
hbar [sx $mhp 0] [expr $k8+0.55] $L5 0.33 m3
# L5 REAV: MR5/MR6's drains, out to the left edge, down to MLRP/MLRN at xrv
set xrv [expr $l1+0.55]
v2 [sx $mr5 0] $L5
hbar [expr $xl+0.165] [sx $mr5 0] $L5 0.33 m3
# the lower gates, landed from above on their stubs' tops
set yland [expr $ysp2 - 0.3]
vbar $xdn $yland $L2 m3
v2 $xdn $yland
# REAV up at the left edge (xrr), clear of column 10's REAVB lane (L3)
set xrr -33.55
vbar $xrr $yland $L5 m3
hbar $xrr $xrv $yland 0.33 m3
v2 $xrv $yland
# lower outputs to the left edge: REAVLB on lane ysn2+1.6, DONELB on ysn2+3.2
set yrl [expr $ysn2 + 1.6]; set ydl [expr $ysn2 + 3.2]
v2 [sx $mlrp 0] $yrl
hbar [expr $xl+0.165] [sx $mlrp 0] $yrl 0.33 m3
v2 [sx $mldp 0] $ydl
hbar [expr $xl+0.165] [sx $mldp 0] $ydl 0.33 m3

# ================= from the right-hand columns to the left-hand ones
# DONEB from column 2 to column Z (about 40 um): lane L4, under metal 2
# for a step where R1's RT riser (metal 3) crosses the channel, then down
# (metal 2) at xj3 to lane L2, free from there on (L4 would run beside Z's
# lane L5, which rises as DONEB falls)
set xj1 4.0; set xj2 5.5; set xj3 17.5
v2 [expr $k2+0.55] $L4
hbar [expr $k2+0.55] $xj1 $L4 0.33 m3
v2 $xj1 $L4
hbar $xj1 $xj2 $L4
v2 $xj2 $L4
hbar $xj2 $xj3 $L4 0.33 m3
v2 $xj3 $L4
vbar $xj3 $L2 $L4
v2 $xj3 $L2
hbar $xj3 [expr $cZ-0.55] $L2 0.33 m3
v2 [expr $cZ-0.55] $L2
# IN and GR over the pfet rows on metal 3 (free there above the bodies'
# via bars), each dropped onto its column's stub from above: IN from
# column A's stub at yin, GR from its link at column G at ygt
set yst [expr $ysp - 0.3]     ;# landing on a column's stub from above
set yin [expr $yvq0 - 2.36]
set ygt [expr $yvq0 - 1.56]
v2 [expr $cA+0.55] $yst
vbar [expr $cA+0.55] $yst $yin m3
hbar [expr $cA+0.55] [expr $k1+0.55] $yin 0.33 m3
vbar [expr $k1+0.55] $yst $yin m3
v2 [expr $k1+0.55] $yst
set y1 [sdvia $mpg {1} 0.3]
v2 $cG $y1
vbar $cG $y1 $ygt m3
hbar $cG [expr $k4+0.55] $ygt 0.33 m3
vbar [expr $k4+0.55] $yst $ygt m3
v2 [expr $k4+0.55] $yst
# ANODE on metal 3 over C1 (its poly under metal 1 takes the field: its
# 1.7 pF does not notice it): the right edge's metal 2 down from RSW's
# drain block to yan, left under everything, up beside MAN (so as not to
# cross AL's bar in MAN's body) and across to column 7's stub
set yan 3.0
set yld [expr $ysn + 0.3]     ;# landing on a column's stub from below
set xan [expr $xr - 0.4]
set xau [expr $k7 - 4.2]
rect m2 [expr $xr-0.8] [expr $yan-0.2] $xr [expr $yrb-2.25]
v2 $xan $yan
hbar $xan $xau $yan 0.33 m3
vbar $xau $yan $yld m3
hbar $xau [expr $k7-2.59] $yld 0.33 m3
v2 [expr $k7-2.59] $yld

# ---- MNZK: source to VSS, drain to N1 (MNA's strip 2, down and along
# under MNG and MZD), gate to DONE: from lane L2's right end (xdr) up on
# metal 3, over GR's lane on metal 2, along y = ydk on metal 3 over the VQ
# rail's inner side (above GR's and IN's lanes), down at xzk beside MZD
strap $mnzk {0} $ys
set yzk [dict get $mnzk yb]
v1 [sx $mnzk 1] $yzk
vbar [sx $mna 2] $yzk $yn1
hbar [sx $mna 2] [sx $mnzk 1] $yzk
set vzk [gate $mnzk [list $xzk]]
set ydk [expr $yvq0 - 0.76]
set ydh [expr $ygt - 0.7]
vbar $xdr $L2 $ydh m3
v2 $xdr $ydh
vbar $xdr $ydh $ydk
v2 $xdr $ydk
hbar $xdr $xzk $ydk 0.33 m3
vbar $xzk $vzk $ydk m3
v2 $xzk $vzk

# ---- MNGK: drain (strip 1) down on metal 2 to GR's bar at ysn; source
# (strip 0) on metal 3 left to xks, down between MZD's and RSW's rings to
# the VSS rail; its ring's bottom side (VSUB) joined by metal 1 to the nfet
# rings' top metal below; gate (RHB) from its strap, run on right over its
# ring to xkg, up on metal 3 to lane yrh over the VQ rail and left to the
# port at xrh on the top edge, where the top comes down to it (clear of
# qdrive and of the top's GQ and GR, 5.3 um from its drop of IN)
set ykm [dict get $mngk yb]
v1 [sx $mngk 1] $ykm
vbar [sx $mngk 1] $ykm $ysn
set xks 39.3
v1 [sx $mngk 0] $ykm
v2 [sx $mngk 0] $ykm
hbar $xks [sx $mngk 0] $ykm 0.33 m3
vbar $xks $ys $ykm m3
v2 $xks $ys
v1 $xks $ys
set ykb [dict get $mngk bot]
rect m1 [expr $xgk-0.9] $yNt [expr $xgk+0.9] $ykb
set xkg [expr $xgk + 0.7]
set xrh 13.0
set yrh [expr $yvq1 - 0.36]
set vgk [gate $mngk [list $xkg]]
v2 $xkg $vgk
vbar $xkg $vgk $yrh m3
hbar $xkg $xrh $yrh 0.33 m3
rect m3 [expr $xrh-0.3] [expr $yrh-0.165] [expr $xrh+0.3] $yvq1

# ---- ports, in the schematic's order: IN GQ GR ANODE VQ VSS VSUB REAV DONELB REAVLB VDD RHB
# (REAV to VDD at the left edge, RHB on the top edge)
pin IN m2 [expr $cA+0.4] [expr $L2-0.15] [expr $cA+0.7] [expr $L2+0.15] 1
pin GQ m2 [expr $cF-0.7] [expr $L3-0.15] [expr $cF-0.4] [expr $L3+0.15] 2
pin GR m2 [expr $cH-1.5] [expr $ysn-0.15] [expr $cH-1.0] [expr $ysn+0.15] 3
pin ANODE m2 $xa0 [expr $yrb-1.0] $xr [expr $yrb+1.0] 4
pin VQ m1 0 $yvq0 1.0 $yvq1 5
pin VSS m1 0 $yvss0 0.8 $yvss1 6
pin VSUB m1 [expr $xRc+2.045-0.115] [expr $yNt-0.115] [expr $xRc+2.5] [expr $yNt+0.115] 7
pin REAV m3 $xl [expr $L5-0.165] [expr $xl+0.6] [expr $L5+0.165] 8
pin DONELB m3 $xl [expr $ydl-0.165] [expr $xl+0.6] [expr $ydl+0.165] 9
pin REAVLB m3 $xl [expr $yrl-0.165] [expr $xl+0.6] [expr $yrl+0.165] 10
rect m2 $xl $yvd0 [expr $xl+1.2] $yvd1
v1 [expr $xl+0.35] $yvdm h
v1 [expr $xl+0.85] $yvdm h
pin VDD m2 $xl $yvd0 [expr $xl+1.2] $yvd1 11
pin RHB m3 [expr $xrh-0.3] [expr $yvq1-0.6] [expr $xrh+0.3] $yvq1 12

# ---- check and write
select top cell
drc style drc(full)
drc on
drc check
drc catchup
set n [drc listall count total]
puts "rdrive: magic DRC count: $n"
foreach {why boxes} [drc listall why] {puts "DRC: $why : [llength $boxes] : [lrange $boxes 0 2]"}
puts "rdrive: bbox [box values]"
# save this cell and its generated devices only (nothing of the kit's)
foreach c [cellname list children rdrive] {
    if {![string match sky130_fd_pr__*_g5v0d10v5_* $c] && ![string match sky130_fd_pr__res_high_po_* $c]} continue
    load $c
    save $c
}
load rdrive
save rdrive
gds write rdrive
quit -noprompt
