# quench_fe: the front end's top level (spice/quench_fe.spice), drawn.
# Run from the project root, after the leaves (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/quench_fe.tcl
# Reads build/layout/CELL.mag of the leaves; writes build/layout/quench_fe.mag
# (this cell only, by name) and quench_fe.gds; prints Magic's DRC count.
#
# Floorplan (x to the right, um; the ANODE pad is to the left):
#
#                  +- n-well ring (VDD) in p+ ring (VSS) -+
#   BUS | sense 5 V | sense 1.8 V  ch  latch                 | xlsq g xlsr | trunks | decap (mirrored)
#                  +--------------------------------------+
#   BUS | qdrive (mirrored)  -> shifter outputs come down on metal 4
#   BUS | rdrive (mirrored)
#
# - ANODE bus: metal 2, 4 um wide, along the left edge; qdrive and rdrive are
#   mirrored (sideways) so that QSW and RSW, their right edges, stand on it;
#   sense's ANODE edge is its left one and faces the bus unmirrored.
# - latch right of sense: DETB (sense's right edge) crosses the 4 um channel
#   ch on metal 2 and 3 into the latch's left edge, where REL, FORCE and RCH
#   leave on metal 3 to via stacks and go up on metal 4 to the top edge.
# - the two shifters right of the latch: its QIN/QINB/RIN/RINB tracks (metal 3)
#   run on over the shifters (which use metal 1-2 only) and drop to their
#   inputs, each lower track ending first (no crossing): xlsq is connected
#   swapped (IN = QINB, INB = QIN, OUTB = QH; lshift's power-up state is then
#   QSW on) and placed unmirrored, like xlsr, so that QINB, the lowest track,
#   drops to its left input.
#   The outputs QH (xlsq) and RH (xlsr) go up to metal 4, down over the
#   shifters and left, QH along the channel above qdrive, RH lower, right
#   of qdrive, to the drivers' IN; RHB (xlsr's OUTB) lower still, to
#   rdrive's RHB port on its top edge (its MNGK, which holds GR low).
# - GQ and GR between qdrive and rdrive on metal 4 over the cells, GQ crossing
#   GR on metal 3 in the channel between the two drivers.
# - rdrive's anode detector: its ports REAV, DONELB, REAVLB and VDD are on
#   its far edge (the right one, mirrored), and the wires leave it to the
#   right, in columns 0.75, 2.15 and 5.15 um off it, over nothing of the
#   top's but the metal-1 feeds and rdrive's VSUB (metal 2): REAV (5 V, the
#   in-RESET quench) all on metal 3, up beside rdrive and left over the
#   empty ground right of qdrive into its right edge (70 um, no via);
#   REAVLB and DONELB (1.8 V, the count of an avalanche in RESET) up, left
#   3 and 6 um over REAV and up on metal 3 into the latch's bottom pads,
#   crossing RH, QH (metal 4) and the two rings (metal 1) there: REAVLB
#   up and left on metal 4 (105 um), DONELB all on metal 3 (98 um, no via),
#   each its ports' distance and twice its column's offset. The pads are in
#   the reverse order of the ports, so DONELB's stub crosses REAVLB's
#   metal-4 column once; the two columns are 3 um apart (1.4 um apart on
#   one metal 4 they coupled 3.3 fF). rdrive's VDD (its down-shifters'
#   supply, metal 2) runs on on metal 2, 0.8 um wide, 82 um under the other
#   trunks to the VDD trunk, which comes down to it.
# - supplies: vertical metal-4 trunks VSS VSSQ VQ VDD between the circuit and
#   the decap; the drivers' and shifters' metal-1 rails run on right to them
#   (feeds on metal 1-3 cross the other trunks freely); the latch's and sense's
#   rails and the shifters' VDD reach them by metal-5 straps over the top row;
#   the VDD trunk runs down to rdrive's VDD feed (metal 2).
#   VSUB of the 5 V leaves is VSS (the netlist's rule), VSSQ taps no substrate.
# - decap mirrored, to the right: its VQ and VDD ports face the circuit; its
#   VSS (the metal-3 riser beside its resistors) and VSSQ (a gate bar carried
#   on on metal 2) are picked up on that side too, away from the MIM plates.
# Guard rings: every leaf rings its own 5 V and 1.8 V areas (5 V devices in
# their own p+ / n+ rings, the latch and sense rows in tap strips and rings),
# and the top separates the two domains: a continuous n-well ring (n+ taps,
# VDD) and, 1 um outside it, a continuous p+ ring (VSS) round the whole
# 1.8 V area (sense's 1.8 V part, the channel and the latch), between it and
# every 5 V leaf (lshift, qdrive, rdrive, sense's 5 V part, decap). Their
# left sides run through the lane that sense leaves between its 5 V ring and
# its 1.8 V area (the property top_ring_x of sense's cell); their right
# sides between the latch and xlsq. Each ring is li with contacts all round
# and metal 1 over it, cut only where a leaf's metal-1 rail of the other
# supply crosses it (sense's VDD rail the p+ ring, its VSS rail the n-well
# ring); metal-1 straps tie the n-well ring to the latch's and sense's VDD
# rails, metal-2 jumpers the p+ ring to their VSS rails. Every signal and
# supply into the 1.8 V area crosses the rings on metal 2 to 5. The latch's
# and sense's sizes are read from their cells, so a wider latch moves the
# rings' right sides, the shifters, the trunks and the decap to the right.
# Wires never pass over a leaf on a metal that leaf uses near the place: via
# stacks go down to a port only where the window around it is clear (checked
# against each leaf's GDS when the coordinates below were chosen).

set root [pwd]
set out [file normalize build/layout]
cd $out
file delete -force quench_fe.mag
drc off
snap internal
load quench_fe -silent
units microns

proc f {v} {return [format %.3f $v]}
proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {set t $x1; set x1 $x2; set x2 $t}
    if {$y1 > $y2} {set t $y1; set y1 $y2; set y2 $t}
    box values [f $x1]um [f $y1]um [f $x2]um [f $y2]um
    paint $layer
}
# a point on Magic's internal grid (0.005 um), so that via sizes stay exact
proc g {v} {return [expr {round($v*200.0)/200.0}]}
# wires: horizontal and vertical, centre line and width, ends squared out by w/2
# (so that two wires meeting at a corner overlap)
proc hw {layer x1 x2 y w} {
    set e [expr $w/2.0]
    rect $layer [expr min($x1,$x2)-$e] [expr $y-$e] [expr max($x1,$x2)+$e] [expr $y+$e]
}
proc vw {layer x y1 y2 w} {
    set e [expr $w/2.0]
    rect $layer [expr $x-$e] [expr min($y1,$y2)-$e] [expr $x+$e] [expr max($y1,$y2)+$e]
}
# single vias with their pads (sizes as in the leaves, pads up to minimum area)
proc v1 {x y} {
    set x [g $x]; set y [g $y]
    rect m1 [expr $x-0.16] [expr $y-0.13] [expr $x+0.16] [expr $y+0.13]
    rect m2 [expr $x-0.16] [expr $y-0.13] [expr $x+0.16] [expr $y+0.13]
    rect via1 [expr $x-0.13] [expr $y-0.13] [expr $x+0.13] [expr $y+0.13]
}
proc v2 {x y} {
    set x [g $x]; set y [g $y]
    rect m2 [expr $x-0.185] [expr $y-0.185] [expr $x+0.185] [expr $y+0.185]
    rect m3 [expr $x-0.2] [expr $y-0.2] [expr $x+0.2] [expr $y+0.2]
    rect via2 [expr $x-0.14] [expr $y-0.14] [expr $x+0.14] [expr $y+0.14]
}
# (metal 3 pad long in x, metal 4 pad long in y: 0.256 um2, over the minimum area)
proc v3 {x y} {
    set x [g $x]; set y [g $y]
    rect m3 [expr $x-0.32] [expr $y-0.2] [expr $x+0.32] [expr $y+0.2]
    rect m4 [expr $x-0.2] [expr $y-0.32] [expr $x+0.2] [expr $y+0.32]
    rect via3 [expr $x-0.16] [expr $y-0.16] [expr $x+0.16] [expr $y+0.16]
}
proc v4 {x y} {
    set x [g $x]; set y [g $y]
    rect m4 [expr $x-0.59] [expr $y-0.59] [expr $x+0.59] [expr $y+0.59]
    rect m5 [expr $x-0.8] [expr $y-0.8] [expr $x+0.8] [expr $y+0.8]
    rect via4 [expr $x-0.59] [expr $y-0.59] [expr $x+0.59] [expr $y+0.59]
}
# a via stack from metal a to metal b (1..5) at x y
proc stack {x y a b} {
    for {set k $a} {$k < $b} {incr k} {v$k $x $y}
}
# a row of n stacks along x (pitch p) on a rail
proc stackrow {x0 y n p a b} {
    for {set i 0} {$i < $n} {incr i} {stack [expr $x0+$i*$p] $y $a $b}
}
proc pin {name layer x1 y1 x2 y2 idx} {
    box values [f $x1]um [f $y1]um [f $x2]um [f $y2]um
    label $name c $layer
    port make $idx
}

# ---- leaves: place by coordinates, read their port rectangles from the .mag
# place: lower-left corner of the instance's bounding box at x y; orient
# "" or h (mirrored left to right). Keeps the transform for xy and port.
array set T {}
proc place {cell name orient x y} {
    global T
    load $cell -silent
    select top cell
    set lb [box values]
    load quench_fe
    box values [f $x]um [f $y]um [f $x]um [f $y]um
    if {$orient == ""} {set i [getcell $cell]} else {set i [getcell $cell $orient]}
    set T($name) [list $cell $orient $x $y {*}$lb]
    puts "quench_fe: $name ($cell $orient) at [box values]"
    return $i
}
# a point of instance name, from the leaf's own coordinates
proc xy {name lx ly} {
    global T
    lassign $T($name) cell o x y x0 y0 x1 y1
    if {$o == "h"} {set tx [expr $x + $x1 - $lx]} else {set tx [expr $x + $lx - $x0]}
    return [list $tx [expr $y + $ly - $y0]]
}
# a port's rectangle in the top (x1 y1 x2 y2), read from build/layout/CELL.mag
proc pport {name pname} {
    global T
    set cell [lindex $T($name) 0]
    set fh [open $cell.mag]; set txt [read $fh]; close $fh
    foreach line [split $txt "\n"] {
        if {[lindex $line 0] != "rlabel"} continue
        if {[lindex $line end] != $pname} continue
        lassign [lrange $line 2 5] a b c d
        lassign [xy $name [expr $a*0.005] [expr $b*0.005]] p q
        lassign [xy $name [expr $c*0.005] [expr $d*0.005]] r s
        return [list [expr min($p,$r)] [expr min($q,$s)] [expr max($p,$r)] [expr max($q,$s)]]
    }
    error "quench_fe.tcl: no port $pname in $cell.mag"
}
proc cx {r} {return [expr ([lindex $r 0]+[lindex $r 2])/2.0]}
proc cy {r} {return [expr ([lindex $r 1]+[lindex $r 3])/2.0]}

set have_sense [file exists sense.mag]

# ---- floorplan (um)
set xb1 4.0                  ;# ANODE bus 0 .. xb1
set yQ 45.36                 ;# qdrive bottom: 2.5 um channel over rdrive (42.86)
set yS 70.86                 ;# shifters' bottom: 3 um over qdrive (67.86)
set yL [expr $yS + 5.3]      ;# latch bottom: its output tracks just above the shifters' inputs
set xSe 7.0                  ;# sense left edge (3 um gap for its VQ tie)
set wSe 39.4; set hSe 14.2   ;# sense, until it is drawn
if {$have_sense} {
    load sense -silent
    select top cell
    lassign [box values] a b c d
    set wSe [expr $c-$a]; set hSe [expr $d-$b]
}
# the latch's size from its drawn cell (it grows by columns to the right:
# the shifters, trunks and decap follow)
load latch -silent
select top cell
lassign [box values] a b c d
set wL [expr $c-$a]; set hL [expr $d-$b]
set ySe [expr $yL + $hL - $hSe]    ;# sense top aligned with the latch top
set xL [expr $xSe + $wSe + 4.0]
set xLr [expr $xL + $wL]           ;# the latch's right edge
# 4.6 um from the latch to xlsq: the rings' right sides (below) and 2 um
# from their n-well to xlsq's 5 V n-well (nwell.8)
set xQ0 [expr $xLr + 4.6]
set xR0 [expr $xQ0 + 13.7 + 3.0]
set xt [expr $xR0 + 13.7 + 2.0]     ;# trunks: VSS, VSSQ, VQ, VDD, 2.8 wide, 4 pitch
set tw 2.8
foreach n {VSS VSSQ VQ VDD} k {0 1 2 3} {set tX($n) [expr $xt + 1.4 + 4.0*$k]}
set xD [expr $xt + 18.0]             ;# decap left edge
# the rings round the 1.8 V area (centre lines): the n-well ring (VDD)
# inside, the p+ ring (VSS) 1.0 um outside it. Their left sides run through
# the lane that sense leaves between its 5 V ring and its 1.8 V area (its
# property top_ring_x); the n-well ring's n-well (1.0 um wide) keeps 1.3 um
# from the latch's and sense's n-wells (nwell.2a) and 0.35 um from the
# latch's bottom tap strip.
set xrn1 [expr $xL - 5.0]; set xrp1 [expr $xL - 6.0]  ;# (no drawn sense: in the channel)
if {$have_sense} {
    set fh [open sense.mag]; set txt [read $fh]; close $fh
    if {![regexp {string top_ring_x ([0-9.]+) ([0-9.]+)} $txt -> lp ln]} {
        error "quench_fe.tcl: sense.mag gives no top_ring_x"
    }
    set xrp1 [expr $xSe + $lp]; set xrn1 [expr $xSe + $ln]
}
set xrn2 [expr $xLr + 1.8]; set xrp2 [expr $xrn2 + 1.0]
set yrn1 [expr min($yL - 0.2, $ySe - 1.3) - 0.5]; set yrp1 [expr $yrn1 - 1.0]
set yrn2 [expr max($yL + $hL, $ySe + $hSe) + 1.3 + 0.5]; set yrp2 [expr $yrn2 + 1.0]
# top edge: signal ports, over the shifters and the rings
set ytop [expr max($yS + 24.11 + 2.0, $yrp2 + 1.0)]

place rdrive xrd h $xb1 0
place qdrive xqd h $xb1 $yQ
place lshift xlsq "" $xQ0 $yS
place lshift xlsr "" $xR0 $yS
place latch xlatch "" $xL $yL
place decap xdc h $xD 0
if {$have_sense} {place sense xsense "" $xSe $ySe}
load quench_fe

# ================= guard rings round the 1.8 V area =================
# (the kit's ring helpers read the box in internal units)
proc helper {cmd args} {
    units internal
    $cmd {*}$args
    units microns
}
# metal 1 (0.29 um) with li-to-metal-1 contacts along one side of a ring
# (x1 y1 to x2 y2, centre line, horizontal or vertical), left out over the
# spans in gaps (intervals along the side), where a leaf's metal-1 rail of
# the other net crosses; contacts stop 0.4 um short of every end
proc rside {x1 y1 x2 y2 gaps} {
    set h [expr {$y1 == $y2}]
    if {$h} {set a [expr min($x1,$x2)]; set b [expr max($x1,$x2)]; set c $y1} \
    else {set a [expr min($y1,$y2)]; set b [expr max($y1,$y2)]; set c $x1}
    set pieces {}; set p [expr $a - 0.145]
    foreach gp [lsort -real -index 0 $gaps] {
        lassign $gp g1 g2
        if {$g1 > $p} {lappend pieces [list $p $g1]}
        set p [expr max($p, $g2)]
    }
    if {$b + 0.145 > $p} {lappend pieces [list $p [expr $b + 0.145]]}
    foreach pc $pieces {
        lassign $pc u v
        if {$h} {rect m1 $u [expr $c-0.145] $v [expr $c+0.145]} \
        else {rect m1 [expr $c-0.145] $u [expr $c+0.145] $v}
        if {$v - $u < 1.2} continue
        if {$h} {rect mcon [expr $u+0.4] [expr $c-0.085] [expr $v-0.4] [expr $c+0.085]} \
        else {rect mcon [expr $c-0.085] [expr $u+0.4] [expr $c+0.085] [expr $v-0.4]}
    }
}
# the gaps: sense's VDD rail crosses the p+ ring's left side, its VSS rail
# the n-well ring's (each rail's span plus 0.3 um: metal-1 spacing)
set gp {}; set gn {}
if {$have_sense} {
    set r [pport xsense VDD]
    set gp [list [list [expr [lindex $r 1]-0.3] [expr [lindex $r 3]+0.3]]]
    set r [pport xsense VSS]
    set gn [list [list [expr [lindex $r 1]-0.3] [expr [lindex $r 3]+0.3]]]
}
# n-well ring (VDD): its n-well, 1.0 um wide on the centre lines, n+ taps
foreach {a b c d} [list $xrn1 $yrn1 $xrn1 $yrn2  $xrn2 $yrn1 $xrn2 $yrn2 \
                        $xrn1 $yrn1 $xrn2 $yrn1  $xrn1 $yrn2 $xrn2 $yrn2] {
    rect nwell [expr $a-0.5] [expr $b-0.5] [expr $c+0.5] [expr $d+0.5]
}
box values [f $xrn1]um [f $yrn1]um [f $xrn2]um [f $yrn2]um
helper sky130::guard_ring_draw nsc nsd
rside $xrn1 $yrn1 $xrn1 $yrn2 $gn
rside $xrn2 $yrn1 $xrn2 $yrn2 {}
rside $xrn1 $yrn1 $xrn2 $yrn1 {}
rside $xrn1 $yrn2 $xrn2 $yrn2 {}
# p+ ring (VSS), 1.0 um outside it
box values [f $xrp1]um [f $yrp1]um [f $xrp2]um [f $yrp2]um
helper sky130::subconn_guard_draw
rside $xrp1 $yrp1 $xrp1 $yrp2 $gp
rside $xrp2 $yrp1 $xrp2 $yrp2 {}
rside $xrp1 $yrp1 $xrp2 $yrp1 {}
rside $xrp1 $yrp2 $xrp2 $yrp2 {}
# ties: besides the rails crossing in sense's lane (VSS joins the p+ ring's
# metal 1 there, VDD the n-well ring's), metal-1 straps from the latch's
# and sense's VDD rails up to the n-well ring's top side, and metal-2
# jumpers from their VSS rails down over the n-well ring to the p+ ring's
# bottom side, every 9 um along the latch (at its supply stacks below)
set r [pport xlatch VDD]; set yl1 [lindex $r 3]
set r [pport xlatch VSS]; set yl0 [cy $r]
set tiex {}
for {set x [expr $xL + 3.0]} {$x < $xLr - 1.0} {set x [expr $x + 9.0]} {lappend tiex $x}
if {$have_sense} {
    lappend tiex [lindex [xy xsense [expr $wSe-10.36] 0] 0] [lindex [xy xsense [expr $wSe-2.36] 0] 0]
}
foreach x $tiex {
    if {$x > $xL} {
        set yv1 $yl1; set yg0 $yl0
    } else {
        set yv1 [lindex [pport xsense VDD] 3]; set yg0 [cy [pport xsense VSS]]
    }
    rect m1 [expr $x-0.2] [expr $yv1-0.3] [expr $x+0.2] $yrn2
    v1 $x $yg0
    vw m2 $x $yg0 $yrp1 0.3
    v1 $x $yrp1
}

# ================= ANODE =================
set ytopbus [expr $have_sense ? $ySe + $hSe : $yQ + 22.5]
# the bus overlaps the drivers' edges by 0.1 um, over the whole height of
# their ANODE blocks (their only metal 2 at that edge)
rect m2 0 0 [expr $xb1+0.1] $ytopbus
if {$have_sense} {
    set r [pport xsense ANODE]
    rect m2 [expr $xb1-0.5] [lindex $r 1] [lindex $r 2] [lindex $r 3]
}

# ================= GQ and GR between the drivers =================
lassign [xy xqd 13.45 9.935] gqx1 gqy1    ;# qdrive: GQ bar to QSW's gates (clear of metal 3)
lassign [xy xrd 26.365 32.91] gqx2 gqy2   ;# rdrive: GQ column stub, at lane L3 (no metal 3 there)
lassign [xy xqd 1.95 7.15] grx1 gry1      ;# qdrive: GR column stub
lassign [xy xrd 41.25 30.51] grx2 gry2    ;# rdrive: GR bar to RSW's gates
set ygq 44.4; set ygr 43.4                ;# in the channel between the drivers
stack $gqx1 $gqy1 2 4
vw m4 $gqx1 $ygq $gqy1 0.4
v3 $gqx1 $ygq
hw m3 $gqx1 $gqx2 $ygq 0.4
v3 $gqx2 $ygq
vw m4 $gqx2 $gqy2 $ygq 0.4
stack $gqx2 $gqy2 2 4
stack $grx1 $gry1 2 4
vw m4 $grx1 $ygr $gry1 0.4
hw m4 $grx2 $grx1 $ygr 0.4
vw m4 $grx2 $gry2 $ygr 0.4
stack $grx2 $gry2 2 4

# ================= latch inputs and outputs =================
set tk {QINB 1 QIN 2 RIN 3 RINB 4 DETB 4 REL 5 FORCE 6 RCH 9 DOUT 10}
foreach {n k} $tk {set yt($n) [expr $yL + 4.3 + 0.68*$k]}
# shifter inputs: via1 on the gate strap, via2 up to metal 3
foreach {inst pn net} {xlsq IN QINB xlsq INB QIN xlsr IN RIN xlsr INB RINB} {
    set lx [expr {$pn == "IN" ? -3.2 : 3.2}]
    lassign [xy $inst $lx 9.28] x y
    stack $x $y 1 3
    set xin($net) $x; set yin $y
}
foreach net {QINB QIN RIN RINB} {
    hw m3 [expr $xLr-0.5] $xin($net) $yt($net) 0.3
    vw m3 $xin($net) $yin $yt($net) 0.33
}
# DOUT: right edge, up in the gap to the top edge
set xdo [expr $xLr + 1.5]
hw m3 [expr $xLr-0.5] $xdo $yt(DOUT) 0.3
v3 $xdo $yt(DOUT)
vw m4 $xdo $yt(DOUT) $ytop 0.4
set sigpins [list DOUT $xdo]
# REL FORCE RCH: left edge, staggered via3 in the channel, up to the top edge
foreach net {REL FORCE RCH} dx {0.8 1.8 2.8} {
    set x [expr $xL - $dx]
    hw m3 $x [expr $xL+0.5] $yt($net) 0.3
    v3 $x $yt($net)
    vw m4 $x $yt($net) $ytop 0.4
    lappend sigpins $net $x
}
# DETB: sense's right edge (metal 2) across the channel, metal 3 into the latch
if {$have_sense} {
    set r [pport xsense DETB]
    set xdv [expr $xL - 3.4]
    hw m2 [lindex $r 0] $xdv [cy $r] 0.3
    vw m2 $xdv [cy $r] $yt(DETB) 0.3
    v2 $xdv $yt(DETB)
    hw m3 $xdv [expr $xL+0.5] $yt(DETB) 0.3
}

# ================= shifter outputs to the drivers =================
# QH: xlsq OUTB (the shifter's fast edge: xlsq is connected swapped), at
# the same place as OUT of the mirrored cell before; down over xlsq, left along
# y = 70.4, down to qdrive's IN stub (its NAND column, left of the cell's
# old edge, 1.7 um clear of RH's riser).
# RH: xlsr OUT, down over xlsr, left along y = 66.6 (right of qdrive, over
# nothing), down to rdrive's IN lane (L3). The horizontals run 73 um side
# by side 3.4 um apart, the risers 14 um side by side 1.7 um apart: QH-RH
# 2.6 fF extracted (QHB-RH was 2.5 fF at 1.8 um over 62 um). 0.4 um apart a
# shifter output coupled 6 fF into RH, and QHB's fall at a quench pulled RH
# 0.28 V below ground, 5.53 V across rdrive's input pfet (ff_hot, extracted).
lassign [xy xlsq 5.58 18.64] qx qy
stack $qx $qy 2 4
set yqh 70.4
vw m4 $qx $yqh $qy 0.4
lassign [xy xqd -4.875 7.15] ix iy
stack $ix $iy 2 4
hw m4 $ix $qx $yqh 0.4
vw m4 $ix $iy $yqh 0.4
lassign [xy xlsr -5.58 18.64] rx ry
stack $rx $ry 2 4
set yrh 66.6
vw m4 $rx $yrh $ry 0.4
lassign [xy xrd 18.3 32.91] ix iy
v3 $ix $iy
hw m4 $ix $rx $yrh 0.4
vw m4 $ix $iy $yrh 0.4
# RHB: xlsr OUTB (its right side, where xlsq's OUTB gives QH), down over
# xlsr, left along y = 62.6 (4 um under RH, 3.6 um over DONELB's metal 3,
# REAVLB's metal 4 ending 6.6 um lower), down right of qdrive, 5.3 um from
# RH's drop, onto rdrive's RHB port (metal 3, its top edge, mirrored)
lassign [xy xlsr 5.58 18.64] bx by
stack $bx $by 2 4
set yrhb 62.6
vw m4 $bx $yrhb $by 0.4
set r [pport xrd RHB]
set bix [cx $r]; set biy [cy $r]
v3 $bix $biy
hw m4 $bix $bx $yrhb 0.4
vw m4 $bix $biy $yrhb 0.4

# ================= rdrive's anode detector: REAV, DONELB, REAVLB =================
# rdrive's new ports are on its left edge, in the top (mirrored) its right
# one, at x = xre; the wires leave it to the right (nothing of the top's
# there but the metal-1 feeds and rdrive's VSUB on metal 2), turn up in
# three columns side by side, innermost first, and turn left above qdrive's
# level, over nothing: each L is no longer than the ports' distance plus
# the few um of its column. REAV (5 V) into qdrive's right edge, all on
# metal 3 (no via): it is the innermost, lowest L. REAVLB and DONELB (1.8 V,
# to the latch's bottom pads), then up on metal 3 into the pads, crossing
# RH, QH (metal 4) and the two rings on metal 3: REAVLB up and left on
# metal 4, 3 um over REAV; DONELB all on metal 3, 3 um further out and up.
# Their pads lie in the reverse order of their ports (REAVLB is the lower
# port, the left pad), so the pair crosses once: DONELB's stub over
# REAVLB's metal-4 column.
set xre [lindex [pport xrd REAV] 2]
set r [pport xrd REAV]; set yra [cy $r]; set ra [expr [lindex $r 3]-[lindex $r 1]]
set r [pport xqd REAV]; set xqa [lindex $r 2]; set yqa [cy $r]
set xca [expr $xre + 0.75]                 ;# REAV's column (metal 3)
hw m3 [expr $xre-0.2] $xca $yra $ra
vw m3 $xca $yra $yqa 0.3
hw m3 $xca [expr $xqa-0.2] $yqa $ra
set r [pport xrd REAVLB]; set yrl [cy $r]
set r [pport xrd DONELB]; set ydl [cy $r]
set xcr [expr $xca + 1.4]                  ;# REAVLB's column (metal 4)
set xcd [expr $xcr + 3.0]                  ;# DONELB's column (metal 3, 3 um off REAVLB's)
set yhr [expr $yqa + 3.0]                  ;# REAVLB left, on metal 4
set yhd [expr $yhr + 3.0]                  ;# DONELB left, on metal 3
set r [pport xlatch REAVLB]; set xpr [cx $r]; set ypr [lindex $r 1]
set r [pport xlatch DONELB]; set xpd [cx $r]; set ypd [lindex $r 1]
hw m3 [expr $xre-0.2] $xcr $yrl $ra
v3 $xcr $yrl
vw m4 $xcr $yrl $yhr 0.4
hw m4 $xcr $xpr $yhr 0.4
v3 $xpr $yhr
vw m3 $xpr $yhr [expr $ypr+0.3] 0.3
hw m3 [expr $xre-0.2] $xcd $ydl $ra
vw m3 $xcd $ydl $yhd 0.3
hw m3 $xcd $xpd $yhd 0.3
vw m3 $xpd $yhd [expr $ypd+0.3] 0.3

# ================= supplies =================
set xte [expr $tX(VDD) + $tw/2.0]
proc trunk {net y1 y2} {
    global tX tw
    vw m4 $tX($net) $y1 $y2 $tw
}
# a feed on metal 1 from x to the net's trunk, with a stack up to metal 4 there
proc feed1 {net x y1 y2} {
    global tX tw
    set xe [expr $tX($net) + $tw/2.0 - 0.3]
    rect m1 $x $y1 $xe $y2
    set yc [expr ($y1+$y2)/2.0]
    foreach dx {-1.0 0 1.0} {stack [expr $tX($net)+$dx] $yc 1 4}
}
# rdrive: VQ top rail, VSSQ rails (middle and bottom), VSUB by metal 2
foreach {net ly1 ly2} {VQ 41.86 42.86 VSSQ 18.27 19.07 VSSQ 0 0.6} {
    lassign [xy xrd 0 $ly1] x y1; lassign [xy xrd 0 $ly2] x y2
    feed1 $net [expr $x-0.5] $y1 $y2
}
lassign [xy xrd 5.545 25.0] vx vy
v1 $vx $vy
hw m2 $vx [expr $tX(VSS)+1.0] $vy 0.4
foreach dx {-1.0 0 1.0} {stack [expr $tX(VSS)+$dx] $vy 2 4}
# qdrive: VQ top rail, VSSQ bottom rail, VSUB strip (all from its right edge)
foreach {net ly1 ly2} {VQ 21.5 22.5 VSSQ 0 0.8} {
    lassign [xy xqd 0 $ly1] x y1; lassign [xy xqd 0 $ly2] x y2
    feed1 $net [expr $x-0.5] $y1 $y2
}
lassign [xy xqd 0 5.785] x y1
feed1 VSS [expr $x-0.5] $y1 [expr $y1+0.5]
# rdrive's VDD (its down-shifters' supply, metal 2 on its far edge): carried
# on on metal 2 under the other trunks to the VDD trunk, which runs down to it
set r [pport xrd VDD]
set yvr [cy $r]
rect m2 [lindex $r 0] [lindex $r 1] [expr $tX(VDD)+1.2] [lindex $r 3]
foreach dx {-1.0 0 1.0} {stack [expr $tX(VDD)+$dx] $yvr 2 4}
# sense's VQ tie: metal 1 down the gap to qdrive's VQ rail
if {$have_sense} {
    set r [pport xsense VQ]
    lassign [xy xqd 0 21.5] x yqv
    rect m1 5.0 [lindex $r 1] [expr [lindex $r 0]+0.3] [lindex $r 3]
    rect m1 5.0 [expr $yqv+0.5] 6.0 [lindex $r 3]
}
# shifters: VQ and VSSQ rails bridged and run on right; VSUB strips joined in
# the gap and taken down to the VSS strap
foreach {net ly1 ly2} {VQ 23.31 24.11 VSSQ 0 0.8} {
    lassign [xy xlsq 0 $ly1] x y1; lassign [xy xlsq 0 $ly2] x y2
    feed1 $net [expr $xQ0+6.0] $y1 $y2
}
lassign [xy xlsq 5.9 18.025] a y1
lassign [xy xlsr -5.9 18.255] b y2
rect m1 $a $y1 $b $y2
set xvs [expr $xQ0 + 13.7 + 1.5]
rect m1 [expr $xvs-0.4] $y1 [expr $xvs+0.4] [expr $y2+0.2]
stack $xvs [expr $y1+0.2] 1 4
set yvsub [expr $y1+0.2]
# metal-5 straps over the top row: VSS (latch and sense bottom rails), VDD
# (latch and sense top rails, shifters' VDD)
set yvss1 $yL; set yvss2 [expr $yL + 0.8]
if {$have_sense} {set yvss2 [expr $ySe + 0.8]}
set ysb1 [expr min($yvss1, $yvss2 - 1.6)]
rect m5 $xSe $ysb1 $xte [expr max($yvss2, $ysb1+1.6)]
set yvs [expr ($ysb1 + max($yvss2, $ysb1+1.6))/2.0]
# latch VSS rail: stacks on the rail (metal 2-3 are clear over the rails)
stackrow [expr $xL+3.0] [expr $yL+0.4] 5 9.0 1 3
for {set i 0} {$i < 5} {incr i} {
    set x [expr $xL+3.0+$i*9.0]
    v3 $x [expr $yL+0.4]
    vw m4 $x [expr $yL+0.4] $yvs 1.18
    v4 $x $yvs
}
foreach dx {-0.8 0.8} {v4 [expr $tX(VSS)+$dx] $yvs}
# the shifters' VSUB down the gap between them to the strap
vw m4 $xvs $yvs $yvsub 0.5
v4 $xvs $yvs
lassign [xy xlsq 0 16.3] a b
set yvdd1 [expr $b + 0.2]
set yvdd2 [expr $yL + $hL - 0.2]
rect m5 $xSe $yvdd1 $xte $yvdd2
set yvd [expr ($yvdd1 + $yvdd2)/2.0]
set yLv [expr $yL + $hL - 0.6]           ;# the latch's VDD rail, 0.6 um under its top
stackrow [expr $xL+3.0] $yLv 5 9.0 1 5
# shifters' VDD: on their cascode gate strap (metal 1), 0.8 um off the
# centre, clear of the VSUB stub (metal 2) that crosses the strap at x = 0
foreach inst {xlsq xlsr} {
    lassign [xy $inst 0.8 17.5] x y
    stack $x $y 1 5
}
foreach dx {-0.8 0.8} {v4 [expr $tX(VDD)+$dx] $yvd}
# sense's rails: VSS (metal 2 is clear over it) and VDD (clear of its
# metal-2 drains and its VDD gate stubs at x 21, 26, 33 of its frame)
if {$have_sense} {
    # (x in sense's frame: two on its 5 V part, two on its 1.8 V part, which
    # is drawn against its right edge)
    foreach lx [list 5.0 15.0 [expr $wSe-10.36] [expr $wSe-2.36]] {
        lassign [xy xsense $lx 0.4] x y
        stack $x $y 1 3
        v3 $x $y
        vw m4 $x $y $yvs 1.18
        v4 $x $yvs
    }
    foreach lx [list 21.0 [expr $wSe-9.36] [expr $wSe-2.36]] {
        lassign [xy xsense $lx 13.8] x y
        stack $x $y 1 5
    }
}
# decap: VQ and VDD ports (metal 1, its left edge once mirrored)
foreach net {VQ VDD} {
    set r [pport xdc $net]
    feed1 $net [lindex $r 0] [lindex $r 1] [lindex $r 3]
    set yd($net) [cy $r]
}
# decap VSS: metal 3 from its riser (x 268.04..268.64 in its own frame) at y 100
lassign [xy xdc 268.34 100.0] x y
rect m3 $x [expr $y-0.5] [expr $tX(VSS)-1.4] [expr $y+0.5]
foreach dx {-1.0 0 1.0} {v3 [expr $tX(VSS)+$dx] $y}
set yd(VSS) $y
# decap VSSQ: row 6's gate bar (metal 2, y 89.835 in its own frame) carried
# on from its end (x 248.8) to the VSSQ trunk
lassign [xy xdc 248.6 89.835] x y
rect m2 $x [expr $y-0.15] [expr $tX(VSSQ)-1.2] [expr $y+0.15]
foreach dx {-1.0 0 1.0} {stack [expr $tX(VSSQ)+$dx] $y 2 4}
set yd(VSSQ) $y
# trunks
trunk VSS [expr $vy-1.0] [expr max($yd(VSS), $yvs)+1.0]
trunk VSSQ -0.5 [expr max($yd(VSSQ), $yS+1.0)+1.0]
trunk VQ [expr $yd(VQ)-1.5] [expr $yS+24.11+0.5]
trunk VDD [expr $yvr-1.0] [expr $yd(VDD)+1.5]

# ================= ports of the top =================
pin ANODE m2 0 [expr $yQ-1.0] $xb1 [expr $yQ+1.0] 1
pin VDD m4 [expr $tX(VDD)-1.4] [expr $yd(VDD)] [expr $tX(VDD)+1.4] [expr $yd(VDD)+1.5] 2
pin VQ m4 [expr $tX(VQ)-1.4] [expr $yd(VQ)-1.5] [expr $tX(VQ)+1.4] [expr $yd(VQ)] 3
pin VSS m4 [expr $tX(VSS)-1.4] [expr $vy-1.0] [expr $tX(VSS)+1.4] $vy 4
pin VSSQ m4 [expr $tX(VSSQ)-1.4] -0.5 [expr $tX(VSSQ)+1.4] 0.5 5
set idx 6
foreach net {DOUT REL RCH FORCE} {
    set x [dict get $sigpins $net]
    pin $net m4 [expr $x-0.2] [expr $ytop-0.5] [expr $x+0.2] $ytop $idx
    incr idx
}

# ================= check and write (this cell only) =================
select top cell
drc style drc(full)
drc on
drc check
drc catchup
# errors of the top (its own shapes and the leaves' interactions); the
# leaves were checked by their own scripts (their ringless device cells
# alone would count errors that the leaves' taps resolve)
set n 0
foreach {why boxes} [drc listall why] {
    incr n [llength $boxes]
    puts "quench_fe: DRC: $why ([llength $boxes]) [lrange $boxes 0 11]"
}
puts "quench_fe: magic DRC count: $n"
select top cell
puts "quench_fe: bbox [box values]"
save $out/quench_fe
gds write $out/quench_fe
quit -noprompt
