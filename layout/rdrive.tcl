# rdrive: reset driver with its RC one-shot, 5 V domain only (xschem/rdrive.sch).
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
#   E: MPB/MNB (IN)       F: MPA/MNA (GQ)  G: MPG/MNG (Z)     H: RSW (GR)
# RSW is the right-most device: the cell's right edge faces ANODE.
# Rails: VQ (metal1, top), VSS (metal1, under the nfet row, and under C1 for
# its source/drain strips), VSUB on metal1 along the nfet rings' top side and R1's ring:
# VSUB is the only net that taps the substrate.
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
proc mos {name kind nf w l xc ybase} {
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

# pfets (name kind nf w l x)
set mprc [mos MPRC p 1 2 0.5 $cB $yPb]
set mp0  [mos MP0  p 1 4 0.5 $cA $yPb]
set mpos [mos MPOS p 1 1 2   $cC $yPb]
set mpc  [mos MPC  p 1 1 0.5 $cD $yPb]
set mpb  [mos MPB  p 1 2 0.5 $cE $yPb]
set mpa  [mos MPA  p 2 3 0.5 $cF $yPb]
set mpg  [mos MPG  p 2 4 0.5 $cG $yPb]
# one n-well over the whole pfet row (every pfet body is VQ)
rect nwell [expr $cB-1.54] [expr $yPb-0.475] [expr $cG+1.935] [expr $yPb+5.67+0.475]
# nfets
set mndis [mos MNDIS n 2 10 0.5 $cB $yNt]
set mn0  [mos MN0  n 1 2 0.5 $cA $yNt]
set mnos [mos MNOS n 1 0.42 1 $cC $yNt]
set mnc  [mos MNC  n 2 4 0.5 $cD $yNt]
set mnb  [mos MNB  n 2 2 0.5 $cE $yNt]
set mna  [mos MNA  n 2 2 0.5 $cF $yNt]
set mng  [mos MNG  n 2 8 0.5 $cG $yNt]
set rsw  [mos MRSW n 4 6 0.5 $cH $yNt]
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
rect m1 0 $yvq0 $xr $yvq1
rect m1 0 $yvss0 $xr $yvss1
rect m1 0 0 $xr $capy           ;# VSS under C1, its source/drain strips come down to it
rect m1 0 0 0.8 $yvss1          ;# joins the two
set ym [expr ($yvq0+$yvq1)/2.0]
strap $mprc {0} $ym
strap $mp0 {1} $ym
strap $mpos {1} $ym
strap $mpc {0} $ym
strap $mpb {1} $ym
strap $mpa {0 2} $ym
strap $mpg {0 2} $ym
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
col $mpg $mng [expr $cG-0.55]        ;# Z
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

# ---- Z: MPC strip 1, MPB strip 0, MPA strip 1 (bar), MNA strip 1 (link), column G's gates
set yz [sdvia $mpc {1} 0.5]
sdvia $mpb {0} 0.5
sdvia $mpa {1} 0.5
hbar [sx $mpc 1] [sx $mpa 1] $yz
set y2 [sdvia $mna {1} -0.3]
vbar $cF $y2 $yz
v2 $cF $L5
v2 [expr $cG-0.55] $L5
hbar $cF [expr $cG-0.55] $L5 0.33 m3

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
hbar $cG [expr [lindex [dict get $rsw gx] end]+0.16] $ysn

# ---- ANODE: RSW's odd strips, three metal2 bars joined at the right edge
set xa0 [expr $cH + [dict get $rsw hx] + 0.4]
set yrb [dict get $rsw yb]
foreach dy {-2.0 0 2.0} {
    set y [expr $yrb+$dy]
    foreach i {1 3} {v1 [sx $rsw $i] $y}
    rect m2 [sx $rsw 1] [expr $y-0.25] $xr [expr $y+0.25]
}
rect m2 $xa0 [expr $yrb-2.25] $xr [expr $yrb+2.25]

# ---- ports, in the schematic's order: IN GQ GR ANODE VQ VSS VSUB
pin IN m2 [expr $cA+0.4] [expr $L2-0.15] [expr $cA+0.7] [expr $L2+0.15] 1
pin GQ m2 [expr $cF-0.7] [expr $L3-0.15] [expr $cF-0.4] [expr $L3+0.15] 2
pin GR m2 [expr $cH-1.5] [expr $ysn-0.15] [expr $cH-1.0] [expr $ysn+0.15] 3
pin ANODE m2 $xa0 [expr $yrb-1.0] $xr [expr $yrb+1.0] 4
pin VQ m1 0 $yvq0 1.0 $yvq1 5
pin VSS m1 0 $yvss0 0.8 $yvss1 6
pin VSUB m1 [expr $xRc+2.045-0.115] [expr $yNt-0.115] [expr $xRc+2.5] [expr $yNt+0.115] 7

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
