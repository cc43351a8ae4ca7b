v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {rdrive: IN active high (lshift_r.OUT). Z = NAND4(GQ, IN, OSOK, DONEB) -> inverter -> GR -> RSW gate.
RHB (lshift_r.OUTB, IN's complement) holds GR low through MNGK whenever no reset is asked.
RSW (nfet_g5v0d10v5, ANODE -> VSS, body VSUB) is on only while IN is high AND GQ is high (QSW off) AND OSOK is high
AND the anode has not yet been reset in this request (DONEB high).
Reset done: the anode detector (MAP/MAN, trip near 1 V on the anode) sets DONE once the anode has fallen below its
trip while RSW is on (GR high); DONE holds until IN falls. RSW lets go a few tenths of a ns later (anode through
1.0 V -> GR through 1.0 V: 0.45-0.69 ns over the corners, extracted), the anode then near 0 V, so RSW conducts
only until the anode is reset, and an avalanche that starts while it conducts is released at once.
While DONE is set MNZK holds the NAND4 stack's inner node N1 (and NZ) at VSS: MZD is off then, and N1 would float.
Re-avalanche: REAV = DONE AND AH (the anode back above the trip after it was reset): an avalanche in RESET or its
tail. REAV goes straight to qdrive's first gate (QSW on, without the latch and shifter) and, shifted down, to the
latch, which sets and counts it (REAVLB). DONELB tells the latch that the anode is reset (REL no longer holds it clear).
One-shot: INBO = NOT IN. While IN is low, MNDIS holds VC at 0 and MPRC is off (no DC current).
When IN rises, VC charges from VQ through MPRC + R1 into C1; after ~RC ln(VQ/(VQ-Vinv)) the slow inverter
MPOS/MNOS drops OSOK and GR falls: RSW on-time is bounded even if IN stays high and the anode never falls (F2).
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
T {NAND4 pull-ups: MPA (GQ) W=6 is strong so Z stays high
until GQ is well up (QSW off) before GR may rise;
MPB (IN) W=2, MPC (OSOK) W=1; MZP (DONEB) below} 200 -200 0 0 0.2 0.2 {}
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
T {NAND4 stack: MZD (DONEB, below) next to Z, then MNA (GQ) W=4
(late input on release), MNB (IN) W=4, MNC (OSOK) W=8 at VSS: its
gate also steadies OSOK against that kick} 200 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 350 100 0 0 {name=MNA L=0.5 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 370 70 0 1 {name=l43 lab=NZ}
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
T {MNGK W=2 L=0.5 (RHB): holds RSW off by a signal while VQ ramps with VDD
present: then every 5 V gate is near threshold, Z floats (0.5-0.8 V) and
MNG let GR float up to 0.66 V with QSW on (ss_cold, extracted; 0.32 V with
MNGK). RHB is high whenever no reset is asked and follows VQ. In a RESET
RHB falls 0.1 ns after RH rises, before the NAND lets GR rise: MNGK does
not fight the release; at RESET's end it helps MNG drop GR (drivers_tb tt)} 700 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 300 0 0 {name=MNGK L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l176 lab=GR}
C {lab_pin.sym} 580 300 0 0 {name=l177 lab=RHB}
C {lab_pin.sym} 620 330 0 1 {name=l178 lab=VSS}
C {lab_pin.sym} 620 300 0 1 {name=l179 lab=VSUB}
T {RSW W=24 L=0.5 (4 fingers): 81 Ohm tt, 69 Ohm ff_cold
at 5.25 V (>= 65: damps the anode tank), 100 Ohm ss_hot
(<= 125: anode VQ -> 0.25 V in 0.59 ns tt)} 720 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 100 0 0 {name=MRSW L=0.5 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l63 lab=ANODE}
C {lab_pin.sym} 780 100 0 0 {name=l64 lab=GR}
C {lab_pin.sym} 820 130 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 820 100 0 1 {name=l66 lab=VSUB}
T {Anode detector: MAP W=2.1 L=1 (the pull-up that charges AL on the release
path: twice W=1, which took 0.38 of the 0.85 ns release at tt; long so that
the trip stays low) against MAN W=21 (7 fingers of 3 um; the 1:10 ratio keeps
the trip: W=20 in 10 fingers stops ngspice at ss, -20 C, BSIM Pclm < 0 in the
kit's W 15-20 um bin): AL high while the anode is below the trip, DC 0.995 V tt,
1.073 ss_cold, 0.982 ss_hot, 0.992 ff_cold, 0.908 ff_hot (rdrive_tb's trip_v,
row 0.9-1.1 V); AL through VQ/2 0.24-0.37 ns after the anode through 1.0 V.
MAN and MAP gates: ~26 fF on the anode at most. MHP/MHN: AH = NOT AL.} -700 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -600 600 0 0 {name=MAP L=1 W=2.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -580 570 0 1 {name=l68 lab=VQ}
C {lab_pin.sym} -620 600 0 0 {name=l69 lab=ANODE}
C {lab_pin.sym} -580 630 0 1 {name=l70 lab=AL}
C {lab_pin.sym} -580 600 0 1 {name=l71 lab=VQ}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -600 900 0 0 {name=MAN L=0.5 W=21 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -580 870 0 1 {name=l72 lab=AL}
C {lab_pin.sym} -620 900 0 0 {name=l73 lab=ANODE}
C {lab_pin.sym} -580 930 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} -580 900 0 1 {name=l75 lab=VSUB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -450 600 0 0 {name=MHP L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -430 570 0 1 {name=l76 lab=VQ}
C {lab_pin.sym} -470 600 0 0 {name=l77 lab=AL}
C {lab_pin.sym} -430 630 0 1 {name=l78 lab=AH}
C {lab_pin.sym} -430 600 0 1 {name=l79 lab=VQ}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -450 900 0 0 {name=MHN L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -430 870 0 1 {name=l80 lab=AH}
C {lab_pin.sym} -470 900 0 0 {name=l81 lab=AL}
C {lab_pin.sym} -430 930 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} -430 900 0 1 {name=l83 lab=VSUB}
T {DONE latch: DONEB = NOT(AL GR + IN DONE), DONE = NOT DONEB.
Set when the anode falls below the detector's trip while RSW is on
(GR high), held while the reset is requested, cleared when the request
falls. GR high implies IN high (GR = IN AND GQ AND OSOK AND DONEB), so
the set term needs no IN: a two-high set stack, MD9 (GR) over MD2 (AL,
at VSS: its gate swings to VQ, so its source is not left floating),
W=4 each (one 4 um finger: the set edge is on the path from the anode to
GR's fall). Hold term MD1 (IN) over MD3 (DONE) W=1: MD1 turns off as IN
falls, and its small channel charge leaves DONEB at -0.05 V, not -0.16 V
(W=4 in the set stack as before: 5.40 V on MD7). Pull-up (MD5 AL | MD10 GR)
then (MD4 IN | MD6 DONE), W=1 (clear: no timing). GR in the set term
defines the state while VDD is absent (IN then sits near VQ / 2 and GR at
0 V: DONE held at 0 by MD10 and MD6). MD7 W=2 / MD8 W=1: DONE drives
seven gates.} -300 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -250 900 0 0 {name=MD1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -230 870 0 1 {name=l84 lab=DONEB}
C {lab_pin.sym} -270 900 0 0 {name=l85 lab=IN}
C {lab_pin.sym} -230 930 0 1 {name=l86 lab=ND1}
C {lab_pin.sym} -230 900 0 1 {name=l87 lab=VSUB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -250 1050 0 0 {name=MD9 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -230 1020 0 1 {name=l88 lab=DONEB}
C {lab_pin.sym} -270 1050 0 0 {name=l89 lab=GR}
C {lab_pin.sym} -230 1080 0 1 {name=l90 lab=ND3}
C {lab_pin.sym} -230 1050 0 1 {name=l91 lab=VSUB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -250 1200 0 0 {name=MD2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -230 1170 0 1 {name=l92 lab=ND3}
C {lab_pin.sym} -270 1200 0 0 {name=l93 lab=AL}
C {lab_pin.sym} -230 1230 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} -230 1200 0 1 {name=l95 lab=VSUB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -250 450 0 0 {name=MD10 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -230 420 0 1 {name=l96 lab=VQ}
C {lab_pin.sym} -270 450 0 0 {name=l97 lab=GR}
C {lab_pin.sym} -230 480 0 1 {name=l98 lab=ND2}
C {lab_pin.sym} -230 450 0 1 {name=l99 lab=VQ}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -100 1050 0 0 {name=MD3 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -80 1020 0 1 {name=l100 lab=ND1}
C {lab_pin.sym} -120 1050 0 0 {name=l101 lab=DONE}
C {lab_pin.sym} -80 1080 0 1 {name=l102 lab=VSS}
C {lab_pin.sym} -80 1050 0 1 {name=l103 lab=VSUB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -250 600 0 0 {name=MD4 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -230 570 0 1 {name=l104 lab=ND2}
C {lab_pin.sym} -270 600 0 0 {name=l105 lab=IN}
C {lab_pin.sym} -230 630 0 1 {name=l106 lab=DONEB}
C {lab_pin.sym} -230 600 0 1 {name=l107 lab=VQ}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -100 450 0 0 {name=MD5 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -80 420 0 1 {name=l108 lab=VQ}
C {lab_pin.sym} -120 450 0 0 {name=l109 lab=AL}
C {lab_pin.sym} -80 480 0 1 {name=l110 lab=ND2}
C {lab_pin.sym} -80 450 0 1 {name=l111 lab=VQ}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -100 600 0 0 {name=MD6 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -80 570 0 1 {name=l112 lab=ND2}
C {lab_pin.sym} -120 600 0 0 {name=l113 lab=DONE}
C {lab_pin.sym} -80 630 0 1 {name=l114 lab=DONEB}
C {lab_pin.sym} -80 600 0 1 {name=l115 lab=VQ}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 50 600 0 0 {name=MD7 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 70 570 0 1 {name=l116 lab=VQ}
C {lab_pin.sym} 30 600 0 0 {name=l117 lab=DONEB}
C {lab_pin.sym} 70 630 0 1 {name=l118 lab=DONE}
C {lab_pin.sym} 70 600 0 1 {name=l119 lab=VQ}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 50 900 0 0 {name=MD8 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 70 870 0 1 {name=l120 lab=DONE}
C {lab_pin.sym} 30 900 0 0 {name=l121 lab=DONEB}
C {lab_pin.sym} 70 930 0 1 {name=l122 lab=VSS}
C {lab_pin.sym} 70 900 0 1 {name=l123 lab=VSUB}
T {MZD W=8 (nf=4): DONEB's nfet of the NAND4, next to Z, as wide as
MNC so that the release (GR's rise) loses little; MZP W=8 (2 fingers):
lifts Z (MPG and MNG's 24 um of gate, ~12 fF of wire), and so drops GR,
within ~0.15 ns of DONEB's fall (W=4 took 0.25 ns at tt: the onset-to-
release part of an in-RESET avalanche's quench time)} 200 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 250 600 0 0 {name=MZP L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 270 570 0 1 {name=l124 lab=VQ}
C {lab_pin.sym} 230 600 0 0 {name=l125 lab=DONEB}
C {lab_pin.sym} 270 630 0 1 {name=l126 lab=Z}
C {lab_pin.sym} 270 600 0 1 {name=l127 lab=VQ}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 250 900 0 0 {name=MZD L=0.5 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 270 870 0 1 {name=l128 lab=Z}
C {lab_pin.sym} 230 900 0 0 {name=l129 lab=DONEB}
C {lab_pin.sym} 270 930 0 1 {name=l130 lab=NZ}
C {lab_pin.sym} 270 900 0 1 {name=l131 lab=VSUB}
T {MNZK W=2 L=0.5 (DONE): holds N1, and NZ through MNA, at VSS while DONE is set.
Then MZD is off and no current flows through it: it only has to hold the
node while IN falls and MNB's channel charge flows out into N1 (without it,
N1 floated and was kicked to -0.75 V: 6.0 V on MNA at ff_cold). W=1 still
let N1 reach -0.21 V (5.47 V on MNA, drivers_tb, 5.25 V corners); W=2 keeps
it above -0.13 V (5.38 V on MNA). ~3 fF more on DONE, off the release path} 200 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 250 1050 0 0 {name=MNZK L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 270 1020 0 1 {name=l172 lab=N1}
C {lab_pin.sym} 230 1050 0 0 {name=l173 lab=DONE}
C {lab_pin.sym} 270 1080 0 1 {name=l174 lab=VSS}
C {lab_pin.sym} 270 1050 0 1 {name=l175 lab=VSUB}
T {REAVB = NAND(DONE, AH), W=1 each; MR5 W=4 / MR6 W=3: REAV
drives qdrive's MNR and MPR (W 4 and 3, ~60 um of wire) and the
down-shift MLRP/MLRN; MR6 holds REAV low while each quench pulls
MPR's channel (NP, NA) down 5 V under it (W=2: REAV at -0.14 V,
5.436 V on MR5/MR6 at ff_hot; W=3: 5.41 V elsewhere)} 450 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 450 900 0 0 {name=MR1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 470 870 0 1 {name=l132 lab=REAVB}
C {lab_pin.sym} 430 900 0 0 {name=l133 lab=DONE}
C {lab_pin.sym} 470 930 0 1 {name=l134 lab=NR1}
C {lab_pin.sym} 470 900 0 1 {name=l135 lab=VSUB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 450 1050 0 0 {name=MR2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 470 1020 0 1 {name=l136 lab=NR1}
C {lab_pin.sym} 430 1050 0 0 {name=l137 lab=AH}
C {lab_pin.sym} 470 1080 0 1 {name=l138 lab=VSS}
C {lab_pin.sym} 470 1050 0 1 {name=l139 lab=VSUB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 450 600 0 0 {name=MR3 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 470 570 0 1 {name=l140 lab=VQ}
C {lab_pin.sym} 430 600 0 0 {name=l141 lab=DONE}
C {lab_pin.sym} 470 630 0 1 {name=l142 lab=REAVB}
C {lab_pin.sym} 470 600 0 1 {name=l143 lab=VQ}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 600 0 0 {name=MR4 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l144 lab=VQ}
C {lab_pin.sym} 580 600 0 0 {name=l145 lab=AH}
C {lab_pin.sym} 620 630 0 1 {name=l146 lab=REAVB}
C {lab_pin.sym} 620 600 0 1 {name=l147 lab=VQ}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 750 600 0 0 {name=MR5 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 770 570 0 1 {name=l148 lab=VQ}
C {lab_pin.sym} 730 600 0 0 {name=l149 lab=REAVB}
C {lab_pin.sym} 770 630 0 1 {name=l150 lab=REAV}
C {lab_pin.sym} 770 600 0 1 {name=l151 lab=VQ}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 750 900 0 0 {name=MR6 L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 770 870 0 1 {name=l152 lab=REAV}
C {lab_pin.sym} 730 900 0 0 {name=l153 lab=REAVB}
C {lab_pin.sym} 770 930 0 1 {name=l154 lab=VSS}
C {lab_pin.sym} 770 900 0 1 {name=l155 lab=VSUB}
T {Down-shifts to the latch's 1.8 V: thick-oxide inverters on VDD
(their pfets' n-well on VDD), sources on VSUB (the latch's ground, not
VSSQ). DONELB = NOT DONE, REAVLB = NOT REAV. The nfet (W=2, gate at
VQ) makes the active edge fast; the pfet (W=2, Vgs = -VDD) only
restores the idle level, within the hold-off.} 900 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 950 600 0 0 {name=MLDP L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 970 570 0 1 {name=l156 lab=VDD}
C {lab_pin.sym} 930 600 0 0 {name=l157 lab=DONE}
C {lab_pin.sym} 970 630 0 1 {name=l158 lab=DONELB}
C {lab_pin.sym} 970 600 0 1 {name=l159 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 950 900 0 0 {name=MLDN L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 970 870 0 1 {name=l160 lab=DONELB}
C {lab_pin.sym} 930 900 0 0 {name=l161 lab=DONE}
C {lab_pin.sym} 970 930 0 1 {name=l162 lab=VSUB}
C {lab_pin.sym} 970 900 0 1 {name=l163 lab=VSUB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 600 0 0 {name=MLRP L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 570 0 1 {name=l164 lab=VDD}
C {lab_pin.sym} 1080 600 0 0 {name=l165 lab=REAV}
C {lab_pin.sym} 1120 630 0 1 {name=l166 lab=REAVLB}
C {lab_pin.sym} 1120 600 0 1 {name=l167 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 900 0 0 {name=MLRN L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 870 0 1 {name=l168 lab=REAVLB}
C {lab_pin.sym} 1080 900 0 0 {name=l169 lab=REAV}
C {lab_pin.sym} 1120 930 0 1 {name=l170 lab=VSUB}
C {lab_pin.sym} 1120 900 0 1 {name=l171 lab=VSUB}
C {ipin.sym} -900 -300 0 0 {name=p1 lab=IN}
C {ipin.sym} -900 -260 0 0 {name=p2 lab=GQ}
C {opin.sym} 1000 -300 0 0 {name=p3 lab=GR}
C {iopin.sym} 1000 -260 0 0 {name=p4 lab=ANODE}
C {iopin.sym} 1000 -220 0 0 {name=p5 lab=VQ}
C {iopin.sym} 1000 -180 0 0 {name=p6 lab=VSS}
C {iopin.sym} 1000 -140 0 0 {name=p7 lab=VSUB}

C {opin.sym} 1000 -100 0 0 {name=p8 lab=REAV}
C {opin.sym} 1000 -60 0 0 {name=p9 lab=DONELB}
C {opin.sym} 1000 -20 0 0 {name=p10 lab=REAVLB}
C {iopin.sym} 1000 20 0 0 {name=p11 lab=VDD}
C {ipin.sym} -900 -220 0 0 {name=p12 lab=RHB}