# latch: set/reset latch, arm flag, shifter-input gates, DOUT buffer
# (xschem/latch.sch), 1.8 V devices only.
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/latch.tcl
# Writes build/layout/latch.mag, its generated device cells (each saved by
# name into build/layout, nothing else is written) and latch.gds.
#
# Floorplan, standard-cell like (x to the right, um):
#   VDD rail (metal1) over an n-tap strip, top
#   pfet row in one n-well: 42 columns, body bottoms aligned, gates down
#   channel: 12 metal3 tracks (horizontal), metal2 stubs (vertical)
#   nfet row: 42 columns, body tops aligned, gates up
#   VSS rail (metal1) over a p+ tap strip, bottom (the only substrate tie)
# Each column holds one pfet over one nfet; most columns have the same gate
# net above and below, joined by one metal2 stub across the channel.
# Columns, left (inputs DETB REL FORCE RCH enter here on metal3) to right
# (outputs QIN QINB RIN RINB DOUT leave here on metal3):
#   0 FORCEB inverter  1 RELB inverter  2 REAVL inverter (REAVLB in)
#   3-8 ENB gate (FORCEB, REAVL, ARM, DONEL, RELB, RX)
#   9 DONEL inverter (DONELB in)  10 ARM inverter
#   11-16 ARM flag (its RELB and RX arm term in 13-14, its QB gate last)
#   17-20 DOUT gate (QB, the set term DETB and ENB, QB)
#   21 DOUT's FORCE pull-down (its pfet: half of the FORCEB inverter's)
#   22-23 DOUT from a re-avalanche: MPDR (REAVLB) over MPDF (FORCE) from
#   VDD to DOUT, and under them MNDR (REAVLB), the foot NDR of DOUT's two
#   pull-down branches (MND2's and MND1's sources, columns 18-19)
#   24-29 Q stage (the clear REL over DONELB || FORCE, the set path, the
#   hold branch)  30 QB inverter  31-33 QINB gate  34-36 QIN gate
#   37 RX inverter     38-39 RIN gate   40-41 RINB gate
# The set path DETB -> Q -> QB -> QIN runs over columns 27 to 34 only, and
# QIN's track is the short one to the output edge. The two inputs from the
# reset driver, DONELB and REAVLB, enter at the bottom edge: each a metal3
# riser from the edge up to its net's track 0 at its inverter's gate
# column (2 and 9), where no lower track runs, so the top's wires from the
# 5 V drivers below reach them on metal 4 with one via. REAVLB goes on from
# its riser to columns 22-23 on a metal2 bus under the nfet row (below).
# Columns 22-23 were inserted beside DOUT's gate (the cell grew from 40
# columns, 65.4 um, to 42, 68.6 um; the ports kept their tracks and the
# bottom pads their places): DOUT's new pfet drain is one stub from DOUT's
# track, NDR four columns of track 1 from MND2 and MND1.
# Wiring: series nodes between neighbours are metal1 jumpers across the gap
# (the strips of adjacent columns that carry the same net); rails take their
# strips on metal1; a node of three devices that no column order can share
# (E1, PE4, PE5 of the ENB gate; NC1, NQ, PQ of the Q stage) is a metal2
# link along its row, under the nfets' or over the pfets' strip vias, with
# a via1 on each of its strips (all on devices of W >= 1); every other
# terminal reaches its net's metal3 track by a metal2 stub (strips jog
# 0.55 um out of the device, gates straight from the poly contact). The
# track of each net and the terminals that stub are listed by hand below;
# the script only draws them and checks that no two nets share a stub
# column or a track span, and that no track runs under a riser.
# Every device keeps the schematic's W, L and nf = 1, but for MNDR (W = 4,
# taller than the nfet row): drawn as two halves of W = 2 side by side
# (MNDR, MNDR_2, one strip of NDR between them); LVS adds parallel widths.

set out [file normalize build/layout]
file mkdir $out
cd $out
# start from an empty cell: an old latch.mag would be loaded and added to
file delete -force latch.mag
drc off
snap internal
load latch
units microns

proc f {v} {return [format %.3f $v]}
proc rect {layer x1 y1 x2 y2} {
    box values [f $x1]um [f $y1]um [f $x2]um [f $y2]um
    paint $layer
}
# via1, pads 0.26 x 0.32 (long side along y on both metals: strips side by side)
proc v1s {x y} {
    rect m1 [expr $x-0.13] [expr $y-0.16] [expr $x+0.13] [expr $y+0.16]
    rect m2 [expr $x-0.13] [expr $y-0.16] [expr $x+0.13] [expr $y+0.16]
    rect via1 [expr $x-0.13] [expr $y-0.13] [expr $x+0.13] [expr $y+0.13]
}
# via1 on a gate contact (long side along x)
proc v1g {x y} {
    rect m1 [expr $x-0.16] [expr $y-0.13] [expr $x+0.16] [expr $y+0.13]
    rect m2 [expr $x-0.13] [expr $y-0.16] [expr $x+0.13] [expr $y+0.16]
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

# ---- geometry
set P 1.6            ;# column pitch
set x0 1.5           ;# column 0 centre
set ncol 42
set xr [expr $x0 + ($ncol-1)*$P + 1.5]   ;# right edge
set yNt 3.4          ;# nfet body tops
set yPb 12.80        ;# pfet body bottoms (over 12 tracks)
set yT0 4.3          ;# lowest track
set dT 0.68          ;# track pitch
set ntr 12
set yVDD [expr $yPb + 4.4]   ;# VDD rail bottom (tallest pfet W = 4)
set ytop [expr $yVDD + 0.8]
set so 0.55          ;# strip stub offset from the column centre
set ygp [expr $yPb - 0.32]   ;# pfet gate contact centre
set ygn [expr $yNt + 0.275]  ;# nfet gate contact centre
set ysp [expr $yPb + 0.21]   ;# pfet strip via / jumper centre
set ysn [expr $yNt - 0.21]   ;# nfet strip via / jumper centre
# metal2 links: 0.17 um clear of the strip vias' pads, on W >= 1 strips
set ylp [expr $yPb + 0.75]   ;# pfet row link centre
set yln [expr $yNt - 0.7]    ;# nfet row link centre

# ---- devices: column {pfet W L left right gate  nfet W L left right gate}
# (left and right are the strips' nets; source and drain are interchangeable)
set cols {
    {MPF  0.42 0.15 VDD  FORCEB FORCE MNF  0.42 0.15 VSS  FORCEB FORCE}
    {MPR  0.84 0.15 VDD  RELB REL     MNR  0.42 0.15 VSS  RELB REL}
    {MIRP 2    0.15 VDD  REAVL REAVLB MIRN 1    0.15 VSS  REAVL REAVLB}
    {MPE5F 2   0.15 VDD  PE5  FORCEB  MNE5F 1   0.15 VSS  NE5  FORCEB}
    {MPE5 2    0.15 VDD  PE5  REAVL   MNE5 1    0.15 NE5  ENB  REAVL}
    {MPE2 1    0.15 ENB  PE5  ARM     MNE1 1    0.15 ENB  E1   ARM}
    {MPE4 2    0.15 PE5  PE4  DONEL   MNE4 1    0.15 E1   VSS  DONEL}
    {MPE1 1    0.15 PE4  ENB  RELB    MNE2 1    0.15 E1   E2   RELB}
    {MPE3 1    0.15 ENB  PE4  RX      MNE3 1    0.15 E2   VSS  RX}
    {MIDP 1    0.15 VDD  DONEL DONELB MIDN 0.5  0.15 VSS  DONEL DONELB}
    {MPI  0.84 0.15 VDD  ARM  ARMB    MNI  0.42 0.15 VSS  ARM  ARMB}
    {MPA3 0.42 0.15 VDD  A3   DETB    MNA3 0.42 0.15 VSS  A2   DETB}
    {MPA4 0.42 0.15 A3   A4   ARM     MNA4 0.42 0.15 A2   VSS  ARM}
    {MPA5 0.42 0.15 A4   ARMB RELB    MNA5 0.42 0.15 A2   A5   RELB}
    {MPA6 0.42 0.15 ARMB A4   RX      MNA6 0.42 0.15 A5   VSS  RX}
    {MPA1 0.42 0.15 ARMB VDD  FORCEB  MNA1 0.42 0.15 ARMB A1   FORCEB}
    {MPA2 0.42 0.15 VDD  ARMB QB      MNA2 0.42 0.15 A1   A2   QB}
    {MP10 2    0.15 VDD  DOUT QB      MN10 2    0.15 DOUT N1   QB}
    {MPD2 3    0.15 DOUT PD   DETB    MND2 1    0.15 N1   NDR  DETB}
    {MPD1 3    0.15 PD   VDD  ENB     MND1 2    0.15 NDR  N2   ENB}
    {MP10B 2   0.15 VDD  DOUT QB      MN10B 2   0.15 N2   DOUT QB}
    {MPF2 0.42 0.15 VDD  FORCEB FORCE MNF2 1    0.15 DOUT VSS  FORCE}
    {MPDR 4    0.15 DOUT PDR  REAVLB  MNDR 2    0.15 VSS  NDR  REAVLB}
    {MPDF 4    0.15 PDR  VDD  FORCE   MNDR_2 2  0.15 NDR  VSS  REAVLB}
    {MP1F 1    0.15 VDD  P1F  FORCE   MN1F 2    0.15 VSS  NC1  FORCE}
    {MP1B 1    0.15 P1F  PQ   DONELB  MN1B 2    0.15 VSS  NC1  DONELB}
    {MP1  1    0.15 VDD  PQ   REL     MN1  2    0.15 NC1  Q    REL}
    {MP2  3    0.15 Q    PS   DETB    MN2  1    0.15 Q    NQ   DETB}
    {MPE  4    0.15 PS   VDD  ENB     MNA  0.42 0.15 NQ   Q    ENB}
    {MP3  1    0.15 PQ   Q    QB      MN3  1    0.15 VSS  NQ   QB}
    {MP4  1.68 0.15 VDD  QB   Q       MN4  2    0.15 VSS  QB   Q}
    {MP7A 2    0.15 QINB PX   Q       MNQ1 0.84 0.15 VSS  NX   Q}
    {MP7B 4    0.15 PX   VDD  FORCE   MNF1 0.84 0.15 NX   VSS  FORCE}
    {MP7  1.5  0.15 VDD  QINB QIN     MN7  0.6  0.15 NX   QINB QIN}
    {MP5  4    0.15 QIN  VDD  QB      MN5  1.2  0.15 QIN  NN   QB}
    {MP6  2    0.15 VDD  QIN  FORCEB  MN6  1.2  0.15 NN   NN2  FORCEB}
    {MPQ  0.42 0.15 QIN  VDD  QINB    MNQ  1.2  0.15 NN2  VSS  QINB}
    {MP8  3    0.15 VDD  RX   RCH     MN8  1.5  0.15 VSS  RX   RCH}
    {MP9  3    0.15 RIN  VDD  RX      MN9  0.42 0.3  RIN  RN   RX}
    {MPR2 1.5  0.15 VDD  RIN  RINB    MNR2 0.84 0.15 RN   VSS  RINB}
    {MP11 3    0.15 RINB VDD  RCH     MNR4 0.84 0.15 VSS  RM   RCH}
    {MPR3 1.5  0.15 VDD  RINB RIN     MN11 0.42 0.3  RM   RINB RIN}
}

# ---- stubs to the tracks: net track {column side rows ...}
# side L/R = left/right strip, G = gate; rows p, n or pn (both, one stub
# across the channel). Track order bottom (0) to top (11). The ports keep
# the tracks that the top reads (DETB 4, REL 5, FORCE 6, RCH 9 at the left
# edge; QINB 1, QIN 2, RIN 3, RINB 4, DOUT 10 at the right edge); DONELB
# and REAVLB sit on track 0, under nothing, for their risers. Neighbours
# chosen for the edges that matter: at a detection Q (track 0) has no
# neighbour until QINB; DETB runs between ENB and REL, QB between RX and
# RCH, DOUT between RCH and FORCEB, all static then (QB and DOUT swing in
# opposite senses, so they are kept apart). At a re-avalanche ENB falls
# and DOUT rises: ENB (track 3) is kept off DOUT's neighbours. Spans that
# share a track: REAVLB, DONELB, Q, NX (0); REAVL, DONEL, A2, NDR, QINB
# (1); ARMB, REAVLB, QIN (2); ENB, RIN (3); DETB, RINB (4); ARM, A4, QB
# (8); RELB, DOUT (10). NDR (columns 18-22) runs over DONELB, static at a
# re-avalanche, and beside REAVLB only over columns 21-22, where REAVLB's
# fall turns MNDR off anyway.
set nets {
    REAVLB 0  {2 G pn}
    DONELB 0  {9 G pn  25 G pn}
    Q      0  {27 L pn  28 R n  29 R p  30 G pn  31 G pn}
    NX     0  {32 L n  33 L n}
    REAVL  1  {2 R pn  4 G pn}
    DONEL  1  {6 G pn  9 R pn}
    A2     1  {12 L n  13 L n  16 R n}
    NDR    1  {18 R n  22 R n}
    QINB   1  {31 L p  33 R pn  36 G pn}
    ARMB   2  {10 G pn  13 R p  15 L pn  16 R p}
    REAVLB 2  {22 G pn  23 G n}
    QIN    2  {33 G pn  34 L pn  35 R p}
    ENB    3  {5 L pn  7 R p  19 G pn  28 G pn}
    RIN    3  {38 L pn  39 R p  41 G pn}
    DETB   4  {11 G pn  18 G pn  27 G pn}
    RINB   4  {39 G pn  40 L p  41 R pn}
    REL    5  {1 G pn  26 G pn}
    FORCE  6  {0 G pn  21 G pn  23 G p  24 G pn  32 G pn}
    RX     7  {8 G pn  14 G pn  37 R pn  38 G pn}
    ARM    8  {5 G pn  10 R pn  12 G pn}
    A4     8  {13 L p  14 R p}
    QB     8  {16 G pn  17 G pn  20 G pn  29 G pn  30 R pn  34 G pn}
    RCH    9  {37 G pn  40 G pn}
    RELB  10  {1 R pn  7 G pn  13 G pn}
    DOUT  10  {17 L n  17 R p  20 R pn  22 L p}
    FORCEB 11 {0 R pn  3 G pn  15 G pn  21 R p  35 G pn}
}
# ---- metal2 links along a row: net row {column side ...} (a via1 on each
# strip, the link from the first to the last; they pass over the strips
# between, and no two links of one row overlap)
set links {
    PE5 p {3 R  4 R  5 R}
    PE4 p {6 R  8 R}
    E1  n {6 L  7 L}
    NC1 n {24 R  25 R}
    PQ  p {25 R  26 R  29 L}
    NQ  n {27 R  29 R}
}
set left_ports   {DETB REL FORCE RCH}
set right_ports  {QIN QINB RIN RINB DOUT}
# bottom ports: net column (the metal3 riser at the column's gate stub)
set bottom_ports {REAVLB 2  DONELB 9}

# ---- place the devices
set pdev {}; set ndev {}
for {set i 0} {$i < $ncol} {incr i} {
    lassign [lindex $cols $i] pn pw pl pa pb pg nn nw nl na nb ng
    set xc [expr $x0 + $i*$P]
    # pfet: bounding box (its n-well) starts 0.5 below the body
    box values [f [expr $xc-$pl/2.0-0.47]]um [f [expr $yPb-0.5]]um \
        [f [expr $xc-$pl/2.0-0.47]]um [f [expr $yPb-0.5]]um
    magic::gencell sky130::sky130_fd_pr__pfet_01v8 $pn w $pw l $pl nf 1 \
        guard 0 topc 0 botc 1
    # nfet: bounding box starts 0.13 below the body (poly end cap)
    box values [f [expr $xc-$nl/2.0-0.29]]um [f [expr $yNt-$nw-0.13]]um \
        [f [expr $xc-$nl/2.0-0.29]]um [f [expr $yNt-$nw-0.13]]um
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $nn w $nw l $nl nf 1 \
        guard 0 topc 1 botc 0
    lappend pdev [list $xc [expr $pl/2.0+0.145] $pw $pa $pb $pg]
    lappend ndev [list $xc [expr $nl/2.0+0.145] $nw $na $nb $ng]
}

# ---- wells, taps, rails
rect nwell 0 [expr $yPb-0.5] $xr [expr $ytop+0.2]
rect m1 0 $yVDD $xr $ytop
rect m1 0 0 $xr 0.8
proc tap {kind y x1 x2} {
    if {$kind == "n"} {set d nsd; set c nsc} else {set d psd; set c psc}
    rect $d $x1 [expr $y-0.25] $x2 [expr $y+0.25]
    rect $c [expr $x1+0.2] [expr $y-0.085] [expr $x2-0.2] [expr $y+0.085]
    rect li [expr $x1+0.1] [expr $y-0.17] [expr $x2-0.1] [expr $y+0.17]
    rect mcon [expr $x1+0.25] [expr $y-0.085] [expr $x2-0.25] [expr $y+0.085]
}
tap n [expr $yVDD+0.4] 0.4 [expr $xr-0.4]
tap p 0.4 0.4 [expr $xr-0.4]

# rails take their strips; neighbours' strips of one net are jumped on metal1
for {set i 0} {$i < $ncol} {incr i} {
    lassign [lindex $pdev $i] xc dx w a b
    foreach net [list $a $b] x [list [expr $xc-$dx] [expr $xc+$dx]] {
        if {$net == "VDD"} {rect m1 [expr $x-0.115] [expr $yPb+$w-0.1] [expr $x+0.115] [expr $yVDD+0.4]}
    }
    lassign [lindex $ndev $i] xc dx w a b
    foreach net [list $a $b] x [list [expr $xc-$dx] [expr $xc+$dx]] {
        if {$net == "VSS"} {rect m1 [expr $x-0.115] 0.4 [expr $x+0.115] [expr $yNt-$w+0.1]}
    }
    if {$i + 1 < $ncol} {
        foreach row [list $pdev $ndev] y [list $ysp $ysn] {
            lassign [lindex $row $i] xa dxa wa aa ba
            lassign [lindex $row [expr $i+1]] xb dxb wb ab bb
            if {$ba == $ab && $ba != "VDD" && $ba != "VSS"} {
                rect m1 [expr $xa+$dxa-0.1] [expr $y-0.15] [expr $xb-$dxb+0.1] [expr $y+0.15]
            }
        }
    }
}

# ---- metal2 links along the rows
set lspans {}
foreach {net row sites} $links {
    set dev [expr {$row == "p" ? $pdev : $ndev}]
    set y [expr {$row == "p" ? $ylp : $yln}]
    set xs {}
    foreach {c side} $sites {
        lassign [lindex $dev $c] xc dx w a b
        set want [expr {$side == "L" ? $a : $b}]
        if {$want != $net} {error "latch.tcl: link $net: column $c $side $row is $want"}
        if {$w < 1} {error "latch.tcl: link $net: column $c is narrower than 1 um"}
        set x [expr {$side == "L" ? $xc-$dx : $xc+$dx}]
        v1s $x $y
        lappend xs $x
    }
    set xa [tcl::mathfunc::min {*}$xs]; set xb [tcl::mathfunc::max {*}$xs]
    rect m2 $xa [expr $y-0.1] $xb [expr $y+0.1]
    foreach l $lspans {
        lassign $l r2 a2 b2 n2
        if {$r2 == $row && $xa < $b2 + 0.6 && $a2 < $xb + 0.6} {
            error "latch.tcl: links $net and $n2 overlap"
        }
    }
    lappend lspans [list $row $xa $xb $net]
    box values [f [expr $xa-0.1]]um [f [expr $y-0.1]]um [f [expr $xa+0.1]]um [f [expr $y+0.1]]um
    label $net c m2
}

# ---- stubs and tracks
set segs {}     ;# metal2 verticals: x ylo yhi net (for the check below)
set spans {}    ;# metal3: track x1 x2 net
proc seg {x y1 y2 net} {
    global segs
    set lo [expr min($y1,$y2)]; set hi [expr max($y1,$y2)]
    rect m2 [expr $x-0.08] $lo [expr $x+0.08] $hi
    lappend segs [list $x $lo $hi $net]
}
foreach {net k stubs} $nets {
    set yt [expr $yT0 + $k*$dT]
    set xs {}
    foreach {c side rows} $stubs {
        set xc [expr $x0 + $c*$P]
        if {$side == "G"} {
            set x $xc
            set ya [expr [string first p $rows] >= 0 ? $ygp : $yt]
            set yb [expr [string first n $rows] >= 0 ? $ygn : $yt]
            if {[string first p $rows] >= 0} {v1g $x $ygp}
            if {[string first n $rows] >= 0} {v1g $x $ygn}
            seg $x $yb $ya $net
        } else {
            set sg [expr {$side == "L" ? -1 : 1}]
            set x [expr $xc + $sg*$so]
            set ya $yt; set yb $yt
            foreach r {p n} dev [list $pdev $ndev] yv [list $ysp $ysn] {
                if {[string first $r $rows] < 0} continue
                lassign [lindex $dev $c] dxc dx w a b
                set xsd [expr $xc + $sg*$dx]
                set want [expr {$side == "L" ? $a : $b}]
                if {$want != $net} {error "latch.tcl: column $c $side $r is $want, not $net"}
                v1s $xsd $yv
                rect m2 [expr min($xsd,$x)-0.08] [expr $yv-0.16] [expr max($xsd,$x)+0.08] [expr $yv+0.16]
                if {$r == "p"} {set ya $yv} else {set yb $yv}
            }
            seg $x $yb $ya $net
        }
        v2 $x $yt
        lappend xs $x
    }
    set xa [tcl::mathfunc::min {*}$xs]; set xb [tcl::mathfunc::max {*}$xs]
    if {[lsearch $left_ports $net] >= 0} {set xa 0.2}
    if {[lsearch $right_ports $net] >= 0} {set xb [expr $xr-0.2]}
    rect m3 [expr $xa-0.165] [expr $yt-0.15] [expr $xb+0.165] [expr $yt+0.15]
    lappend spans [list $k $xa $xb $net]
}
# REAVLB to the DOUT columns (MPDR, MNDR): from its riser at column 2 a
# metal-2 bus along the bottom, under the nfet row (only the metal-1 VSS
# straps cross there; the strips' vias and the row links sit higher), to
# the gap between columns 21 and 22, where neither has a strip stub below
# the tracks, then up to its track-2 span over columns 22 and 23. (Its
# track 0 runs into DONELB's at column 9, and a gate stub fed from below
# would pass beside the strips' vias.)
set ybus 1.1
set xrb [expr $x0 + 2*$P]
set xbu [expr $x0 + 21.5*$P]
set k2 2
set yt2 [expr $yT0 + $k2*$dT]
v2 $xrb $ybus
rect m2 $xrb [expr $ybus-0.1] [expr $xbu+0.1] [expr $ybus+0.1]
seg $xbu [expr $ybus-0.1] $yt2 REAVLB
v2 $xbu $yt2
set i [lsearch -exact $spans [lsearch -inline $spans "$k2 * REAVLB"]]
lassign [lindex $spans $i] k xa xb n
rect m3 [expr $xbu-0.165] [expr $yt2-0.15] [expr $xa+0.165] [expr $yt2+0.15]
set spans [lreplace $spans $i $i [list $k2 $xbu $xb REAVLB]]
# check the hand assignment: no two nets in one stub column, none on one
# track within 0.7 um
foreach s1 $segs {
    foreach s2 $segs {
        lassign $s1 xa la ha na; lassign $s2 xb lb hb nb
        if {$na != $nb && abs($xa-$xb) < 0.45 && $la < $hb + 0.5 && $lb < $ha + 0.5} {
            error "latch.tcl: metal2 stubs of $na and $nb collide at x = $xa"
        }
    }
}
foreach s1 $spans {
    foreach s2 $spans {
        lassign $s1 ka aa ba na; lassign $s2 kb ab bb nb
        if {$na != $nb && $ka == $kb && $aa < $bb + 0.7 && $ab < $ba + 0.7} {
            error "latch.tcl: tracks of $na and $nb overlap on track $ka"
        }
    }
}
# bottom ports: a metal3 riser from the bottom edge to the net's track at
# its column's gate stub; no other net's track may run below it there
set risers {}
foreach {net c} $bottom_ports {
    set x [expr $x0 + $c*$P]
    set k ""
    foreach s $spans {
        lassign $s ks xa xb n
        if {$n == $net && $xa - 0.01 < $x && $x < $xb + 0.01} {set k $ks}
    }
    if {$k == ""} {error "latch.tcl: bottom port $net has no track at its column"}
    foreach s $spans {
        lassign $s ks xa xb n
        if {$n != $net && $ks < $k && $xa - 0.7 < $x && $x < $xb + 0.7} {
            error "latch.tcl: riser of $net crosses the track of $n"
        }
    }
    set yt [expr $yT0 + $k*$dT]
    rect m3 [expr $x-0.15] 0 [expr $x+0.15] $yt
    # its foot: a 0.5 x 0.6 pad, room for the top's via3 and its enclosure
    rect m3 [expr $x-0.25] 0 [expr $x+0.25] 0.6
    lappend risers $net $x
}

# ---- ports, in the schematic's order, on metal3 at the track ends (the
# bottom ports at their risers' feet); rails on metal1
set idx 1
foreach net {DETB REL FORCE RCH QIN QINB RIN RINB DOUT} {
    foreach s $spans {
        lassign $s k xa xb n
        if {$n != $net} continue
        set yt [expr $yT0 + $k*$dT]
        if {[lsearch $left_ports $net] >= 0} {
            pin $net m3 0.035 [expr $yt-0.15] 0.535 [expr $yt+0.15] $idx
        } else {
            pin $net m3 [expr $xr-0.535] [expr $yt-0.15] [expr $xr-0.035] [expr $yt+0.15] $idx
        }
    }
    incr idx
}
pin VDD m1 0 $yVDD 1.0 $ytop 10
pin VSS m1 0 0 1.0 0.8 11
set idx 12
foreach net {DONELB REAVLB} {
    set x [dict get $risers $net]
    pin $net m3 [expr $x-0.25] 0 [expr $x+0.25] 0.6 $idx
    puts "latch: port $net at x = [f $x], y = 0 to 0.6 (metal3 pad 0.5 wide, bottom edge)"
    incr idx
}
# inner nets named on their tracks (extraction keeps the schematic's names)
foreach s $spans {
    lassign $s k xa xb n
    if {[lsearch [concat $left_ports $right_ports [dict keys $bottom_ports]] $n] >= 0} continue
    set yt [expr $yT0 + $k*$dT]
    box values [f [expr $xa-0.1]]um [f [expr $yt-0.1]]um [f [expr $xa+0.1]]um [f [expr $yt+0.1]]um
    label $n c m3
}

# ---- check and write (only this cell and its own device cells, by name)
select top cell
drc style drc(full)
drc on
drc check
drc catchup
set n [drc listall count total]
puts "latch: magic DRC count: $n"
puts "latch: bbox [box values]"
foreach c [cellname list children latch] {
    set fp [cellname filepath $c]
    if {$fp != "" && $fp != "default" && [file normalize $fp] != $out} {
        puts "latch: $c is read from $fp: not written"
        continue
    }
    load $c
    save $out/$c
}
load latch
save $out/latch
gds write $out/latch
quit -noprompt
