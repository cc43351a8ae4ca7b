v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {latch: set = det AND NOT REL (det = NOT DETB), REL dominant.
The NOR latch Q = NOR(REL, NOR(set, Q)) reduces, with QB = NOT Q, to one
complex gate Q = NOT(REL + DETB * QB) (MN1-MN3, MP1-MP3): a falling DETB lifts Q
through two series pfets in one stage, and REL = 1 forces Q = 0 whatever DETB is.
QB from an inverter on Q. QIN = Q OR FORCE = NAND(QB, FORCEB), QINB = NOT QIN.
RIN = RCH buffered, RINB = NOT RIN. DOUT = Q buffered (inverter on QB).
Each rising output leads its complement's fall, and falls are slow: the 5 V level
shifters flip before a falling input kicks their low node (5 V stress at ff).} -600 -560 0 0 0.25 0.25 {}
T {MN1: REL pulls Q low (reset); the
only path while REL is high.} -600 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -520 -250 0 0 {name=MN1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -500 -280 0 1 {name=l1 lab=Q}
C {lab_pin.sym} -540 -250 0 0 {name=l2 lab=REL}
C {lab_pin.sym} -500 -220 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} -500 -250 0 1 {name=l4 lab=VSS}
T {MN2, MN3: hold Q low while armed
(DETB high and QB high); not on the
quench path, so minimum-ish size.} -380 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -250 0 0 {name=MN2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -280 0 1 {name=l5 lab=Q}
C {lab_pin.sym} -320 -250 0 0 {name=l6 lab=DETB}
C {lab_pin.sym} -280 -220 0 1 {name=l7 lab=NQ}
C {lab_pin.sym} -280 -250 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -300 -100 0 0 {name=MN3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -130 0 1 {name=l9 lab=NQ}
C {lab_pin.sym} -320 -100 0 0 {name=l10 lab=QB}
C {lab_pin.sym} -280 -70 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} -280 -100 0 1 {name=l12 lab=VSS}
T {MP1, MP2: the set path, DETB falling lifts Q
through these two in series: W=3 each, about
twice the strength of one 1.5 um pfet.} -160 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -80 -250 0 0 {name=MP1 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -60 -280 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} -100 -250 0 0 {name=l14 lab=REL}
C {lab_pin.sym} -60 -220 0 1 {name=l15 lab=PQ}
C {lab_pin.sym} -60 -250 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -80 -100 0 0 {name=MP2 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -60 -130 0 1 {name=l17 lab=PQ}
C {lab_pin.sym} -100 -100 0 0 {name=l18 lab=DETB}
C {lab_pin.sym} -60 -70 0 1 {name=l19 lab=Q}
C {lab_pin.sym} -60 -100 0 1 {name=l20 lab=VDD}
T {MP3: holds Q high once set
(QB low); not on the set path.} 60 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 140 -250 0 0 {name=MP3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 -280 0 1 {name=l21 lab=PQ}
C {lab_pin.sym} 120 -250 0 0 {name=l22 lab=QB}
C {lab_pin.sym} 160 -220 0 1 {name=l23 lab=Q}
C {lab_pin.sym} 160 -250 0 1 {name=l24 lab=VDD}
T {MN4, MP4: QB = NOT Q; drives the latch feedback, the
DOUT inverter and the QIN NAND, whose pull-up it turns on at
detection: nfet W=2 for a fast QB fall.} 280 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 -100 0 0 {name=MN4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -130 0 1 {name=l25 lab=QB}
C {lab_pin.sym} 340 -100 0 0 {name=l26 lab=Q}
C {lab_pin.sym} 380 -70 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 380 -100 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 360 -250 0 0 {name=MP4 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -280 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 340 -250 0 0 {name=l30 lab=Q}
C {lab_pin.sym} 380 -220 0 1 {name=l31 lab=QB}
C {lab_pin.sym} 380 -250 0 1 {name=l32 lab=VDD}
T {MN5, MN6: series pull-down of QIN = NAND(QB, FORCEB) =
Q OR FORCE (F3). Weak (W=0.6): QIN's fall at release is slow,
so its gate-drain kick into the level shifter's low node is
small (5 V stress at ff); the release path has slack.} -600 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -520 150 0 0 {name=MN5 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -500 120 0 1 {name=l33 lab=QIN}
C {lab_pin.sym} -540 150 0 0 {name=l34 lab=QB}
C {lab_pin.sym} -500 180 0 1 {name=l35 lab=NN}
C {lab_pin.sym} -500 150 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -520 300 0 0 {name=MN6 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -500 270 0 1 {name=l37 lab=NN}
C {lab_pin.sym} -540 300 0 0 {name=l38 lab=FORCEB}
C {lab_pin.sym} -500 330 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} -500 300 0 1 {name=l40 lab=VSS}
T {MP5 (gate QB, W=4): the quench edge, QIN rising into the level
shifter's 5 V nfet gate (about 25 fF). MP6 (gate FORCEB, W=2): FORCE.} -380 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 150 0 0 {name=MP5 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 120 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} -320 150 0 0 {name=l42 lab=QB}
C {lab_pin.sym} -280 180 0 1 {name=l43 lab=QIN}
C {lab_pin.sym} -280 150 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -300 300 0 0 {name=MP6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 270 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} -320 300 0 0 {name=l46 lab=FORCEB}
C {lab_pin.sym} -280 330 0 1 {name=l47 lab=QIN}
C {lab_pin.sym} -280 300 0 1 {name=l48 lab=VDD}
T {MN7, MP7: QINB = NOT QIN, after QIN, so that at detection QIN
rises before QINB falls: the shifter flips before QINB's falling
edge kicks its low node below ground (5 V stress at ff). Pull-down
weak (L=0.3, W=0.42) for a slow fall; pull-up W=3.} -160 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -80 300 0 0 {name=MN7 L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -60 270 0 1 {name=l49 lab=QINB}
C {lab_pin.sym} -100 300 0 0 {name=l50 lab=QIN}
C {lab_pin.sym} -60 330 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} -60 300 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -80 150 0 0 {name=MP7 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -60 120 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} -100 150 0 0 {name=l54 lab=QIN}
C {lab_pin.sym} -60 180 0 1 {name=l55 lab=QINB}
C {lab_pin.sym} -60 150 0 1 {name=l56 lab=VDD}
T {MN8, MP8: RX = NOT RCH; RCH comes
through a 1 kOhm bridge, so a small input.} 60 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 140 300 0 0 {name=MN8 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 270 0 1 {name=l57 lab=RX}
C {lab_pin.sym} 120 300 0 0 {name=l58 lab=RCH}
C {lab_pin.sym} 160 330 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 160 300 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 140 150 0 0 {name=MP8 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 120 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 120 150 0 0 {name=l62 lab=RCH}
C {lab_pin.sym} 160 180 0 1 {name=l63 lab=RX}
C {lab_pin.sym} 160 150 0 1 {name=l64 lab=VDD}
T {MN9, MP9: RIN = NOT RX, drives about 25 fF;
pull-down weak (L=0.3, W=0.42): slow fall.} 280 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 300 0 0 {name=MN9 L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 270 0 1 {name=l65 lab=RIN}
C {lab_pin.sym} 340 300 0 0 {name=l66 lab=RX}
C {lab_pin.sym} 380 330 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 380 300 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 360 150 0 0 {name=MP9 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 120 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 340 150 0 0 {name=l70 lab=RX}
C {lab_pin.sym} 380 180 0 1 {name=l71 lab=RIN}
C {lab_pin.sym} 380 150 0 1 {name=l72 lab=VDD}
T {MN10, MP10: DOUT = NOT QB = Q buffered;
drives 20 fF and the timer's bridge.} 500 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 300 0 0 {name=MN10 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 270 0 1 {name=l73 lab=DOUT}
C {lab_pin.sym} 560 300 0 0 {name=l74 lab=QB}
C {lab_pin.sym} 600 330 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 600 300 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 580 150 0 0 {name=MP10 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 120 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 560 150 0 0 {name=l78 lab=QB}
C {lab_pin.sym} 600 180 0 1 {name=l79 lab=DOUT}
C {lab_pin.sym} 600 150 0 1 {name=l80 lab=VDD}
C {ipin.sym} -800 -250 0 0 {name=p1 lab=DETB}
C {ipin.sym} -800 -210 0 0 {name=p2 lab=REL}
C {ipin.sym} -800 -170 0 0 {name=p3 lab=FORCE}
C {ipin.sym} -800 -130 0 0 {name=p4 lab=RCH}
C {opin.sym} -800 -90 0 0 {name=p5 lab=QIN}
C {opin.sym} -800 -50 0 0 {name=p6 lab=QINB}
C {opin.sym} -800 -10 0 0 {name=p7 lab=RIN}
C {opin.sym} -800 30 0 0 {name=p8 lab=RINB}
C {opin.sym} -800 70 0 0 {name=p9 lab=DOUT}
C {iopin.sym} -800 110 0 0 {name=p10 lab=VDD}
C {iopin.sym} -800 150 0 0 {name=p11 lab=VSS}
T {MNF, MPF: FORCEB = NOT FORCE for the QIN gate; FORCE
is off the quench path: minimum sizes.} -1300 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1220 300 0 0 {name=MNF L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1200 270 0 1 {name=lf1 lab=FORCEB}
C {lab_pin.sym} -1240 300 0 0 {name=lf2 lab=FORCE}
C {lab_pin.sym} -1200 330 0 1 {name=lf3 lab=VSS}
C {lab_pin.sym} -1200 300 0 1 {name=lf4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -1220 150 0 0 {name=MPF L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1200 120 0 1 {name=lf5 lab=VDD}
C {lab_pin.sym} -1240 150 0 0 {name=lf6 lab=FORCE}
C {lab_pin.sym} -1200 180 0 1 {name=lf7 lab=FORCEB}
C {lab_pin.sym} -1200 150 0 1 {name=lf8 lab=VDD}
T {MN11, MP11: RINB = NOT RIN, after RIN, so that at the start of
a RESET RIN rises before RINB falls: the level shifter's latch flips
before the falling input's gate-drain kick reaches its low node.
Pull-down weak (L=0.3, W=0.42): slow falls kick less.} -1500 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1420 300 0 0 {name=MN11 L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1400 270 0 1 {name=lr1 lab=RINB}
C {lab_pin.sym} -1440 300 0 0 {name=lr2 lab=RIN}
C {lab_pin.sym} -1400 330 0 1 {name=lr3 lab=VSS}
C {lab_pin.sym} -1400 300 0 1 {name=lr4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -1420 150 0 0 {name=MP11 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1400 120 0 1 {name=lr5 lab=VDD}
C {lab_pin.sym} -1440 150 0 0 {name=lr6 lab=RIN}
C {lab_pin.sym} -1400 180 0 1 {name=lr7 lab=RINB}
C {lab_pin.sym} -1400 150 0 1 {name=lr8 lab=VDD}
