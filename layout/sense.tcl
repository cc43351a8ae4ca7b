# sense: protected voltage-mode sense stage, 5 V + 1.8 V (xschem/sense.sch).
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/sense.tcl
# Writes build/layout/sense.mag, its generated device cells (each saved by
# name) and sense.gds; prints Magic's DRC count. Nothing is written elsewhere.
#
# Floorplan (x to the right, um; the left edge faces the ANODE pad):
#   5 V area, in a p+ ring (VSS):
#     the cascodes MC + MC2, drawn as one 10-finger nfet_g5v0d10v5 (2 um
#     fingers, L = 0.5), in their own p-well (body = SENSE, tied by a p+
#     strip under the device) inside the kit's 5 V deep n-well with its
#     n-well ring (tie = VQ); the p-well (the ring's hole) is as small as
#     the 5 V spacing rules allow, since its junction is on SENSE;
#     MB (bleed, bottom) and MK (keeper, top) right of it, each in a p+ ring.
#   between: the 5 V p+ ring, a lane left free for the top's own rings
#     (layout/quench_fe.tcl draws its p+ ring and n-well ring round the whole
#     1.8 V area through it), then an n-well ring (VDD) round the 1.8 V area
#     (4.5 um or more from the deep n-well, as the kit's rule asks).
#   1.8 V area: an nfet row in a p+ ring (VSS) under a pfet row in one n-well
#     (joined to the n-well ring), columns A: ML, B: MP over MN (SENSE),
#     C: MP1 over MN1 (X), D: MP2 over MN2 (Y); gates on metal1 across the
#     channel between the rows, nets across on metal2 along the channel.
# Rails: VSS on metal1 along the bottom, VDD on metal1 along the top; VQ on
# metal1 from the n-well ring of the deep n-well to the left edge; ANODE on
# metal2 from the cascode drains to the left edge; DETB on metal2 at the
# right edge. Only VSS taps the substrate.
# Every device keeps the schematic's W and L (MC and MC2 are one device of the
# same total W and finger width; netgen merges the parallel pair).

set out build/layout
file mkdir $out
cd $out
# start from an empty cell: an old sense.mag would be loaded and added to
file delete -force sense.mag
drc off
snap internal
load sense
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
# li-to-metal1 contact on a ring's li, centred at x y, along a vertical (v) or
# horizontal (h) side
proc lic {x y {o h}} {
    if {$o == "h"} {set ax 0.25; set ay 0.085} else {set ax 0.085; set ay 0.25}
    rect li [expr $x-$ax] [expr $y-$ay] [expr $x+$ax] [expr $y+$ay]
    rect mcon [expr $x-$ax] [expr $y-$ay] [expr $x+$ax] [expr $y+$ay]
    rect m1 [expr $x-$ax-0.06] [expr $y-$ay-0.06] [expr $x+$ax+0.06] [expr $y+$ay+0.06]
}
# the kit's area helpers read the box in internal units
proc helper {cmd args} {
    units internal
    $cmd {*}$args
    units microns
}
proc pin {name layer x1 y1 x2 y2 idx} {
    box values [f $x1]um [f $y1]um [f $x2]um [f $y2]um
    label $name c $layer
    port make $idx
}

# One 5 V nfet from the kit's generator, its p+ ring with metal1 on the
# bottom side (viagb), gate contacts above the body; ybase = the ring's top
# centre line (as layout/qdrive.tcl). Returns strip x list, body centre y,
# gate x list, gate pad y range, ring lines.
proc mos5 {name nf w l xc ybase} {
    set p [expr $l + 0.29]
    set hx [expr $nf*$p/2.0 + 0.67]
    set hr [expr $w/2.0 + 0.81]
    set yc [expr $ybase - $hr]
    set yb [expr $yc - 0.155]
    box values [f [expr $xc-$hx]]um [f [expr $yc-$hr]]um [f [expr $xc-$hx]]um [f [expr $yc-$hr]]um
    magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 $name w $w l $l nf $nf \
        guard 1 topc 1 botc 0 viagb 100 viagt 0 viagl 0 viagr 0
    set sx {}
    for {set i 0} {$i <= $nf} {incr i} {lappend sx [expr $xc + ($i - $nf/2.0)*$p]}
    set gx {}
    for {set j 0} {$j < $nf} {incr j} {lappend gx [expr $xc + ($j - $nf/2.0 + 0.5)*$p]}
    return [dict create sx $sx yb $yb hw [expr $w/2.0] gx $gx \
                plo [expr $yb + $w/2.0 + 0.16] phi [expr $yb + $w/2.0 + 0.39] \
                left [expr $xc-$hx] right [expr $xc+$hx] \
                top $ybase bot [expr $yc-$hr]]
}
# One 1.8 V device, nf = 1, no ring of its own (the rows have theirs).
# nfet: diffusion top at yt, gate contact above it; pfet: diffusion bottom at
# yt, gate contact below it. Returns strip x (source 0, drain 1), diffusion
# y range, gate pad y range.
proc mos18 {name dev w l xc yt} {
    set hd [expr $l/2.0 + 0.29]
    if {[string match *pfet* $dev]} {
        set hx [expr $hd + 0.18]
        box values [f [expr $xc-$hx]]um [f [expr $yt-0.5]]um [f [expr $xc-$hx]]um [f [expr $yt-0.5]]um
        magic::gencell sky130::sky130_fd_pr__$dev $name w $w l $l nf 1 guard 0 topc 0 botc 1
        set d [dict create lo $yt hi [expr $yt+$w] plo [expr $yt-0.435] phi [expr $yt-0.205]]
    } else {
        box values [f [expr $xc-$hd]]um [f [expr $yt-$w-0.18]]um [f [expr $xc-$hd]]um [f [expr $yt-$w-0.18]]um
        magic::gencell sky130::sky130_fd_pr__$dev $name w $w l $l nf 1 guard 0 topc 1 botc 0
        set d [dict create lo [expr $yt-$w] hi $yt plo [expr $yt+0.16] phi [expr $yt+0.39]]
    }
    set s [expr $l/2.0 + 0.145]
    dict set d sx [list [expr $xc-$s] [expr $xc+$s]]
    dict set d xc $xc
    return $d
}
proc sx {d i} {return [lindex [dict get $d sx] $i]}
# metal1 on strip i of device d, from its diffusion to y
proc strap {d i y} {
    set x [sx $d $i]
    if {[dict exists $d lo]} {set yb [expr ([dict get $d lo]+[dict get $d hi])/2.0]} \
    else {set yb [dict get $d yb]}
    if {$y > $yb} {rect m1 [expr $x-0.115] $yb [expr $x+0.115] $y} \
    else {rect m1 [expr $x-0.115] $y [expr $x+0.115] $yb}
}

# ================= 5 V area =================
# deep n-well block. The cascode has no ring of its own: a p+ strip under it
# is its body tie (SENSE), and the p-well (the n-well ring's hole) is the
# device's diffusion plus 0.34 um (5 V n-diffusion to n-well) at the sides,
# plus 0.5 um over its gate contacts' side, and the strip plus 0.13 um
# (p+ tap to n-well) below. Diffusion to strip 0.51 um, as in the kit's ring.
set mcnf 10; set mcw 2.0; set mcl 0.5
set dxh [expr $mcnf*($mcl+0.29)/2.0 + 0.145]      ;# diffusion half width
set tgap 0.51
set pwx [expr 2*$dxh + 2*0.34]
set pwb [expr $tgap + 0.29 + 0.13]
set pwy [expr $pwb + $mcw + 0.5]
set nx0 1.8; set ny0 1.8                           ;# n-well ring's outer corner
set hx0 [expr $nx0 + 1.58]; set hy0 [expr $ny0 + 1.58]   ;# the hole's corner
set dx0 [expr $hx0 - 1.03]; set dy0 [expr $hy0 - 1.03]   ;# deep n-well box
set dx1 [expr $hx0 + $pwx + 1.03]; set dy1 [expr $hy0 + $pwy + 1.03]
set nx1 [expr $dx1 + 0.55]; set ny1 [expr $dy1 + 0.55]
box values [f $dx0]um [f $dy0]um [f $dx1]um [f $dy1]um
helper sky130::mvdeep_nwell_draw
rect pwell $hx0 $hy0 [expr $hx0+$pwx] [expr $hy0+$pwy]
set xmc [expr $hx0 + $pwx/2.0]
set ydb [expr $hy0 + $pwb]                         ;# diffusion bottom
box values [f [expr $xmc-$dxh]]um [f [expr $ydb-0.13]]um [f [expr $xmc-$dxh]]um [f [expr $ydb-0.13]]um
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 MC w $mcw l $mcl nf $mcnf \
    guard 0 topc 1 botc 0
select cell MC
set bbmc [box values]
set want [list [f [expr $xmc-$dxh]] [f [expr $ydb-0.13]] [f [expr $xmc+$dxh]] [f [expr $ydb+$mcw+0.44]]]
if {[lmap v $bbmc {f $v}] != $want} {puts "sense: MC placed at $bbmc, not $want"; quit -noprompt}
set sxl {}; set gxl {}
for {set i 0} {$i <= $mcnf} {incr i} {lappend sxl [expr $xmc + ($i - $mcnf/2.0)*($mcl+0.29)]}
for {set j 0} {$j < $mcnf} {incr j} {lappend gxl [expr $xmc + ($j - $mcnf/2.0 + 0.5)*($mcl+0.29)]}
set ytap [expr $ydb - $tgap - 0.145]               ;# the strip's centre line
set mc [dict create sx $sxl yb [expr $ydb+$mcw/2.0] hw [expr $mcw/2.0] gx $gxl \
            plo [expr $ydb+$mcw+0.16] phi [expr $ydb+$mcw+0.39] bot $ytap]
# the body tie: p+ strip, contacts, li and metal1 along it
set tx0 [expr $hx0+0.13]; set tx1 [expr $hx0+$pwx-0.13]
rect mvpsd $tx0 [expr $ytap-0.145] $tx1 [expr $ytap+0.145]
rect mvpsc [expr $tx0+0.3] [expr $ytap-0.085] [expr $tx1-0.3] [expr $ytap+0.085]
rect li [expr $tx0+0.22] [expr $ytap-0.085] [expr $tx1-0.22] [expr $ytap+0.085]
rect mcon [expr $tx0+0.3] [expr $ytap-0.085] [expr $tx1-0.3] [expr $ytap+0.085]
rect m1 [expr $tx0+0.24] [expr $ytap-0.145] [expr $tx1-0.24] [expr $ytap+0.145]

# MB (bleed) and MK (keeper): W = 0.42, L = 4, right of the deep n-well
set xk [expr $nx1 + 1.5 + 4.29/2.0 + 0.67]
set mb [mos5 MB 1 0.42 4 $xk 4.0]
set mk [mos5 MK 1 0.42 4 $xk 7.04]

# the 5 V area's p+ ring (VSS), ring centre lines
set r5x1 [expr [dict get $mk right] + 1.0]
set r5y1 [expr $ny1 + 1.0]
box values 0.6um 0.4um [f $r5x1]um [f $r5y1]um
helper sky130::mvsubconn_guard_draw
# its top side, which nothing else of 5 V flanks, widened so that the thick-oxide
# marker that Magic grows round it in the GDS is 0.6 um wide (hvi.1)
rect mvpsd 0.455 [expr $r5y1-0.145] [expr $r5x1+0.145] [expr $r5y1+0.3]

# ================= 1.8 V area =================
# the lane for the top's rings, centre lines: its p+ ring 1.3 um right of the
# 5 V ring (clear of the 0.58 um thick-oxide marker round the 5 V tap by
# 0.3 um), its n-well ring 1.0 um further (1.0 um of n-well, 0.13 um from the
# p+ tap, 0.7 um from the thick-oxide marker); this area's n-well ring 1.27 um
# (n-well spacing) from that n-well, plus 0.03 um
set xrp [expr $r5x1 + 1.3]
set xrn [expr $xrp + 1.0]
set x0 [expr $xrn + 0.5 + 1.3 + 0.5]   ;# n-well ring's left centre line
set xA [expr $x0 + 2.3]; set xB [expr $xA + 2.0]; set xC [expr $xB + 2.0]; set xD [expr $xC + 2.0]
set x1 [expr $xD + 2.6]         ;# n-well ring's right centre line
set pr0 [expr $x0 + 1.3]; set pr1 [expr $x1 - 1.3]; set pry0 1.7
set yDt [expr $pry0 + 0.6 + 6.7]    ;# nfet diffusion tops (MN is the tallest)
set yNt [expr $yDt + 0.9]           ;# nfet p+ ring's top line = the gate channel
set yDp [expr $yNt + 1.1]           ;# pfet diffusion bottoms
set ytop [expr $yDp + 2.0 + 0.8]    ;# n-well ring's top line (MP1 W = 2 is the tallest)

# n-well ring (VDD) round the 1.8 V area, its top side widened over the pfet row
foreach {a b c d} [list [expr $x0-0.5] -0.1 [expr $x0+0.5] [expr $ytop+0.5] \
                        [expr $x1-0.5] -0.1 [expr $x1+0.5] [expr $ytop+0.5] \
                        [expr $x0-0.5] -0.1 [expr $x1+0.5] 0.9 \
                        [expr $x0-0.5] [expr $yNt+0.5] [expr $x1+0.5] [expr $ytop+0.5]] {
    rect nwell $a $b $c $d
}
box values [f $x0]um 0.4um [f $x1]um [f $ytop]um
helper sky130::guard_ring_draw nsc nsd
# nfet row's p+ ring (VSS)
box values [f $pr0]um [f $pry0]um [f $pr1]um [f $yNt]um
helper sky130::subconn_guard_draw

# devices
set mn  [mos18 MN  nfet_01v8_lvt 6.7 0.15 $xB $yDt]
set mn1 [mos18 MN1 nfet_01v8     0.5 0.15 $xC $yDt]
set mn2 [mos18 MN2 nfet_01v8     2.0 0.15 $xD $yDt]
set ml  [mos18 ML  pfet_01v8     1.26 0.5 $xA $yDp]
set mp  [mos18 MP  pfet_01v8     0.84 0.15 $xB $yDp]
set mp1 [mos18 MP1 pfet_01v8     2.0 0.15 $xC $yDp]
set mp2 [mos18 MP2 pfet_01v8     1.0 0.15 $xD $yDp]

# the 1.8 V devices have no ring of their own: flattened into this cell, so
# that the rows' rings are their taps (a lone subcell fails the latch-up rule)
foreach i {MN MN1 MN2 ML MP MP1 MP2} {flatten -doinplace $i}

# ================= rails =================
set xr [expr $x1 + 0.7]
rect m1 0 0 $xr 0.8                                   ;# VSS
rect m1 [expr $xmc-1.0] [expr $ytop-0.4] $xr [expr $ytop+0.4]   ;# VDD
# VSS: the 5 V ring's bottom side, every nfet source, the p+ rings
foreach x [list 2.0 [expr $xmc] [expr $r5x1-1.5]] {lic $x 0.4}
foreach d [list $mn $mn1 $mn2] {strap $d 0 0.4; lic [sx $d 0] $pry0 v}
# MB's and MK's sources to their rings' bottom metal, the rings to the rail
strap $mb 1 [dict get $mb bot]
strap $mk 1 [dict get $mk bot]
set xkr [dict get $mk right]
rect m1 [expr $xkr-0.115] 0.4 [expr $xkr+0.115] [expr [dict get $mk bot]+0.5]
lic $xkr [expr [dict get $mk bot]+0.75] v
lic $xkr [expr [dict get $mb bot]+0.75] v
rect m1 [expr $xk-0.5] 0.4 [expr $xk+0.5] [expr [dict get $mb bot]+0.1]
# VDD: pfet sources up to the rail, the n-well ring's top side
strap $ml 0 $ytop; strap $mp1 0 $ytop; strap $mp2 0 $ytop
foreach x [list [expr $x0+0.6] [expr ($xB+$xC)/2.0] [expr $x1-0.6]] {lic $x $ytop}

# ================= 5 V wiring =================
set ybmc [dict get $mc yb]
# ANODE: the cascode's odd strips (drains) and MK's strip 0, metal2 to the left edge
foreach i {1 3 5 7 9} {v1 [sx $mc $i] $ybmc}
rect m2 0 [expr $ybmc-0.3] [expr [sx $mc 9]+0.16] [expr $ybmc+0.3]
rect m2 [sx $mc 9] [expr $ybmc-0.15] [expr [sx $mk 0]+0.16] [expr $ybmc+0.15]
v1 [sx $mk 0] [dict get $mk yb]
rect m2 [expr [sx $mk 0]-0.15] $ybmc [expr [sx $mk 0]+0.15] [dict get $mk yb]
# SENSE: even strips (sources) down to the body tie's metal,
# metal2 along that side to MB, then to the 1.8 V area
set ysn [dict get $mc bot]
foreach i {0 2 4 6 8 10} {strap $mc $i $ysn}
foreach i {0 4 8} {v1 [sx $mc $i] $ysn h}
set xsr [expr $r5x1 + 0.9]           ;# SENSE riser, between the rings
rect m2 [expr [sx $mc 0]] [expr $ysn-0.15] [expr $xsr+0.15] [expr $ysn+0.15]
# MB: drain (strip 0) and gate on SENSE
v1 [sx $mb 0] [dict get $mb yb]
rect m2 [expr [sx $mb 0]-0.15] [dict get $mb yb] [expr [sx $mb 0]+0.15] $ysn
set gb [lindex [dict get $mb gx] 0]
rect m1 [expr $gb-1.9] [dict get $mb plo] [expr $gb+1.9] [expr [dict get $mb phi]+0.1]
set vyb [expr ([dict get $mb plo]+[dict get $mb phi])/2.0+0.06]
v1 $gb $vyb h
rect m2 [expr $gb-0.16] $vyb [expr $gb+0.16] $ysn
# gates on VDD: MC's strap over its ten pads, MK's; metal2 up to the rail
set gx [dict get $mc gx]
rect m1 [expr [lindex $gx 0]-0.23] [dict get $mc plo] [expr [lindex $gx end]+0.23] [expr [dict get $mc phi]+0.1]
set vyc [expr ([dict get $mc plo]+[dict get $mc phi])/2.0+0.06]
v1 $xmc $vyc h
rect m2 [expr $xmc-0.15] $vyc [expr $xmc+0.15] $ytop
v1 $xmc $ytop h
set gk [lindex [dict get $mk gx] 0]
rect m1 [expr $gk-1.9] [dict get $mk plo] [expr $gk+1.9] [expr [dict get $mk phi]+0.1]
set vyk [expr ([dict get $mk plo]+[dict get $mk phi])/2.0+0.06]
v1 $gk $vyk h
rect m2 [expr $gk-0.15] $vyk [expr $gk+0.15] $ytop
v1 $gk $ytop h
# VQ: the deep n-well's n-well ring (left side) to the left edge
set xq [expr $dx0 - 0.03]
lic $xq 7.0 v
rect m1 0 6.8 [expr $xq+0.15] 7.2

# ================= 1.8 V wiring =================
set yv $yNt                          ;# the channel's metal2 lane
# gates: metal1 from the nfet's pad to the pfet's, a stub to a via at x - 0.6
foreach {n p} [list $mn $mp $mn1 $mp1 $mn2 $mp2] {
    set x [dict get $n xc]
    rect m1 [expr $x-0.145] [dict get $n plo] [expr $x+0.145] [dict get $p phi]
    rect m1 [expr $x-0.6] [expr $yv-0.13] $x [expr $yv+0.13]
    v1 [expr $x-0.6] $yv h
}
# ML's gate on VSS: down to the nfet ring's top side
rect m1 [expr $xA-0.145] [expr $yNt-0.2] [expr $xA+0.145] [dict get $ml phi]
lic $xA $yNt v
# drains up the columns on metal2: X (B), Y (C), DETB (D)
set ydn [expr $yDt - 0.25]; set ydp [expr $yDp + 0.42]
foreach {n p} [list $mn $mp $mn1 $mp1 $mn2 $mp2] {
    v1 [sx $n 1] $ydn; v1 [sx $p 1] $ydp
    rect m2 [expr [sx $n 1]-0.15] $ydn [expr [sx $n 1]+0.15] $ydp
}
# SENSE: riser, then along the lane to column B's gate
rect m2 [expr $xsr-0.15] $ysn [expr $xsr+0.15] $yv
rect m2 [expr $xsr-0.15] [expr $yv-0.15] [expr $xB-0.6] [expr $yv+0.15]
# X to column C, Y to column D, DETB to the right edge
rect m2 [sx $mn 1] [expr $yv-0.15] [expr $xC-0.6] [expr $yv+0.15]
rect m2 [sx $mn1 1] [expr $yv-0.15] [expr $xD-0.6] [expr $yv+0.15]
rect m2 [sx $mn2 1] [expr $yv-0.15] $xr [expr $yv+0.15]
# P: ML's drain to MP's source, metal1 over the pfets
set yP [expr $yDp + 1.26 + 0.35]
strap $ml 1 [expr $yP+0.115]; strap $mp 0 [expr $yP+0.115]
rect m1 [expr [sx $ml 1]-0.115] [expr $yP-0.115] [expr [sx $mp 0]+0.115] [expr $yP+0.115]

# the lane's centre lines (x in this cell's frame), read by the top
property top_ring_x "[f $xrp] [f $xrn]"

# ================= ports, in the schematic's order =================
pin ANODE m2 0 [expr $ybmc-0.3] 0.5 [expr $ybmc+0.3] 1
pin SENSE m2 [expr $xsr-0.15] [expr $yv-1.5] [expr $xsr+0.15] [expr $yv-1.0] 2
pin DETB m2 [expr $xr-0.5] [expr $yv-0.15] $xr [expr $yv+0.15] 3
pin VDD m1 [expr $xr-1.0] [expr $ytop-0.4] $xr [expr $ytop+0.4] 4
pin VSS m1 0 0 1.0 0.8 5
pin VQ m1 0 6.8 0.5 7.2 6

# ================= check and write =================
select top cell
drc style drc(full)
drc on
drc check
drc catchup
set n [drc listall count total]
puts "sense: magic DRC count: $n"
if {$n > 0} {
    foreach {why boxes} [drc listall why] {puts "sense: DRC: $why ([llength $boxes]) [lrange $boxes 0 24]"}
}
select top cell
set bb [box values]
puts "sense: bbox $bb"
puts "sense: p-well (hole of the deep n-well's ring) [f $pwx] x [f $pwy] um, A [f [expr $pwx*$pwy]] um2, P [f [expr 2*($pwx+$pwy)]] um"
# save only this cell and its generated devices, each by name
set kids [cellname list children sense]
foreach c $kids {load $c; save $c}
load sense
save sense
gds write sense
puts "sense: saved sense and $kids"
quit -noprompt
