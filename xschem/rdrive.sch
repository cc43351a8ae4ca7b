v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {rdrive: IN active high (lshift_r.OUT). Z = NAND3(GQ, IN, OSOK) -> inverter -> GR -> RSW gate.
RSW (nfet_g5v0d10v5, ANODE -> VSS, body VSUB) is on only while IN is high AND GQ is high (QSW off) AND OSOK is high.
One-shot: INBO = NOT IN. While IN is low, MNDIS holds VC at 0 and MPRC is off (no DC current).
When IN rises, VC charges from VQ through MPRC + R1 into C1; after ~RC ln(VQ/(VQ-Vinv)) the slow inverter
MPOS/MNOS drops OSOK and GR falls: RSW on-time is bounded even if IN stays high (stopped clock, F2).
When IN falls, MNDIS empties C1 (a 5 V MOS capacitor) in ~1 ns, so the next RESET gets the full on-time.} -700 -560 0 0 0.3 0.3 {}
T {MP0/MN0 W=4/2: IN -> INBO, drives
MNDIS (20 um) and MPRC gates} -640 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -500 -50 0 0 {name=MP0 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -480 -80 0 1 {name=l1 lab=VQ}
C {lab_pin.sym} -520 -50 0 0 {name=l2 lab=IN}
C {lab_pin.sym} -480 -20 0 1 {name=l3 lab=INBO}
C {lab_pin.sym} -480 -50 0 1 {name=l4 lab=VQ}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -500 100 0 0 {name=MN0 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -480 70 0 1 {name=l5 lab=INBO}
C {lab_pin.sym} -520 100 0 0 {name=l6 lab=IN}
C {lab_pin.sym} -480 130 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -480 100 0 1 {name=l8 lab=VSUB}
T {MPRC W=2: switches the RC charge on only
while IN is high (no DC current when armed)} -440 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -300 -200 0 0 {name=MPRC L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -280 -230 0 1 {name=l9 lab=VQ}
C {lab_pin.sym} -320 -200 0 0 {name=l10 lab=INBO}
C {lab_pin.sym} -280 -170 0 1 {name=l11 lab=RT}
C {lab_pin.sym} -280 -200 0 1 {name=l12 lab=VQ}
T {R1 res_high_po 0.35 x 62 um, ~65 kOhm: with C1 sets the one-shot,
58 ns tt, 48 ns at ff_cold (R low, C1's threshold lowest), 70 ns at
ss_hot (drivers_tb): >= 30 ns with 60 % margin, < 100 ns (stopped clock)} -260 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -280 -100 0 0 {name=R1 W=0.35 L=62 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -280 -130 0 1 {name=l13 lab=RT}
C {lab_pin.sym} -280 -70 0 1 {name=l14 lab=VC}
C {lab_pin.sym} -300 -100 0 0 {name=l15 lab=VSUB}
T {C1 MOS cap nfet_g5v0d10v5 W=140 (10 x 14) L=4, gate on VC, S/D on VSS:
~1.7 pF in inversion, rated for VC = VQ = 5.25 V (MIM only 5.0 V; the vpp
cell fails DRC and extracts as no device). Below Vth it holds little, so the
ramp waits there briefly: on-time ~0.45 RC from Vth to the inverter's trip.
L=4 keeps the channel's own RC (~50 ps) far below MNDIS's; 14 um a finger
sits inside one model bin (10-15 um)} -260 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 50 0 0 {name=C1 L=4 W=140 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -220 50 0 0 {name=l16 lab=VC}
C {lab_pin.sym} -180 20 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} -180 80 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} -180 50 0 1 {name=l67 lab=VSUB}
T {MNDIS W=20 (2 fingers; W=20 nf=4 and W=18 nf=3 hit a kit bin with Pclm < 0): empties C1
(VC below 0.05 V 0.70-1.11 ns after RESET ends, five corners) so RESETs 5 ns apart each get the full on-time} -140 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -60 100 0 0 {name=MNDIS L=0.5 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -40 70 0 1 {name=l19 lab=VC}
C {lab_pin.sym} -80 100 0 0 {name=l20 lab=INBO}
C {lab_pin.sym} -40 130 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} -40 100 0 1 {name=l22 lab=VSUB}
T {MPOS W=1 L=2 / MNOS W=0.42 L=1: slow-input inverter;
the long narrow pfet keeps the crowbar current of the RC ramp small;
MNOS is small in area because its channel charge kicked OSOK to
-0.22 V when C1 was emptied (L=2 W=0.5; stress 5.47 V at ll, -20 C)} 40 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 -50 0 0 {name=MPOS L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 -80 0 1 {name=l23 lab=VQ}
C {lab_pin.sym} 80 -50 0 0 {name=l24 lab=VC}
C {lab_pin.sym} 120 -20 0 1 {name=l25 lab=OSOK}
C {lab_pin.sym} 120 -50 0 1 {name=l26 lab=VQ}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 100 0 0 {name=MNOS L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l27 lab=OSOK}
C {lab_pin.sym} 80 100 0 0 {name=l28 lab=VC}
C {lab_pin.sym} 120 130 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 120 100 0 1 {name=l30 lab=VSUB}
T {NAND3 pull-ups: MPA (GQ) W=6 is strong so Z stays high
until GQ is well up (QSW off) before GR may rise;
MPB (IN) W=2, MPC (OSOK) W=1} 200 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 250 -50 0 0 {name=MPA L=0.5 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 270 -80 0 1 {name=l31 lab=VQ}
C {lab_pin.sym} 230 -50 0 0 {name=l32 lab=GQ}
C {lab_pin.sym} 270 -20 0 1 {name=l33 lab=Z}
C {lab_pin.sym} 270 -50 0 1 {name=l34 lab=VQ}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 350 -50 0 0 {name=MPB L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 370 -80 0 1 {name=l35 lab=VQ}
C {lab_pin.sym} 330 -50 0 0 {name=l36 lab=IN}
C {lab_pin.sym} 370 -20 0 1 {name=l37 lab=Z}
C {lab_pin.sym} 370 -50 0 1 {name=l38 lab=VQ}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 450 -50 0 0 {name=MPC L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 470 -80 0 1 {name=l39 lab=VQ}
C {lab_pin.sym} 430 -50 0 0 {name=l40 lab=OSOK}
C {lab_pin.sym} 470 -20 0 1 {name=l41 lab=Z}
C {lab_pin.sym} 470 -50 0 1 {name=l42 lab=VQ}
T {NAND3 stack: MNA (GQ) W=4 next to Z (late input on release),
MNB (IN) W=4, MNC (OSOK) W=8 at VSS: its gate also
steadies OSOK against that kick} 200 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 350 100 0 0 {name=MNA L=0.5 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 370 70 0 1 {name=l43 lab=Z}
C {lab_pin.sym} 330 100 0 0 {name=l44 lab=GQ}
C {lab_pin.sym} 370 130 0 1 {name=l45 lab=N1}
C {lab_pin.sym} 370 100 0 1 {name=l46 lab=VSUB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 350 200 0 0 {name=MNB L=0.5 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 370 170 0 1 {name=l47 lab=N1}
C {lab_pin.sym} 330 200 0 0 {name=l48 lab=IN}
C {lab_pin.sym} 370 230 0 1 {name=l49 lab=N2}
C {lab_pin.sym} 370 200 0 1 {name=l50 lab=VSUB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 350 300 0 0 {name=MNC L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 370 270 0 1 {name=l51 lab=N2}
C {lab_pin.sym} 330 300 0 0 {name=l52 lab=OSOK}
C {lab_pin.sym} 370 330 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 370 300 0 1 {name=l54 lab=VSUB}
T {MPG W=8: lifts GR (RSW on) fast; MNG W=16: drops GR (RSW off)
before QSW may turn on, holds GR low while the rising anode pulls on
RSW's Cgd (quench), and keeps GR's dip small when Z falls (stress at ff)} 520 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -50 0 0 {name=MPG L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -80 0 1 {name=l55 lab=VQ}
C {lab_pin.sym} 580 -50 0 0 {name=l56 lab=Z}
C {lab_pin.sym} 620 -20 0 1 {name=l57 lab=GR}
C {lab_pin.sym} 620 -50 0 1 {name=l58 lab=VQ}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 100 0 0 {name=MNG L=0.5 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l59 lab=GR}
C {lab_pin.sym} 580 100 0 0 {name=l60 lab=Z}
C {lab_pin.sym} 620 130 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 620 100 0 1 {name=l62 lab=VSUB}
T {RSW W=24 L=0.5 (4 fingers): 81 Ohm tt, 69 Ohm ff_cold
at 5.25 V (>= 65: damps the anode tank), 100 Ohm ss_hot
(<= 125: anode VQ -> 0.25 V in 0.59 ns tt)} 720 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 100 0 0 {name=MRSW L=0.5 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l63 lab=ANODE}
C {lab_pin.sym} 780 100 0 0 {name=l64 lab=GR}
C {lab_pin.sym} 820 130 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 820 100 0 1 {name=l66 lab=VSUB}
C {ipin.sym} -900 -300 0 0 {name=p1 lab=IN}
C {ipin.sym} -900 -260 0 0 {name=p2 lab=GQ}
C {opin.sym} 1000 -300 0 0 {name=p3 lab=GR}
C {iopin.sym} 1000 -260 0 0 {name=p4 lab=ANODE}
C {iopin.sym} 1000 -220 0 0 {name=p5 lab=VQ}
C {iopin.sym} 1000 -180 0 0 {name=p6 lab=VSS}
C {iopin.sym} 1000 -140 0 0 {name=p7 lab=VSUB}
