v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {qdrive: IN active low (lshift_q.OUTB). X = NOR(IN, GR) is high only while IN is low AND GR is low (RSW off);
X -> inverter MN3/MP3 -> GQ -> QSW gate. QSW = pfet_g5v0d10v5 VQ -> ANODE, body VQ, on while GQ is low.
Taper: NOR input ~15 fF -> inverter input ~50 fF -> QSW gate ~150 fF (fan-out ~3 per stage).} -420 -460 0 0 0.3 0.3 {}
T {MP1 W=6: series pull-up (GR), VQ side; twice the
parallel width so the series pair rises X in time} -560 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -300 -200 0 0 {name=MP1 L=0.5 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -280 -230 0 1 {name=l1 lab=VQ}
C {lab_pin.sym} -320 -200 0 0 {name=l2 lab=GR}
C {lab_pin.sym} -280 -170 0 1 {name=l3 lab=Y}
C {lab_pin.sym} -280 -200 0 1 {name=l4 lab=VQ}
T {MP2 W=6: series pull-up (IN), next to X because
IN is the late input on the quench edge} -560 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -300 -50 0 0 {name=MP2 L=0.5 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -280 -80 0 1 {name=l5 lab=Y}
C {lab_pin.sym} -320 -50 0 0 {name=l6 lab=IN}
C {lab_pin.sym} -280 -20 0 1 {name=l7 lab=X}
C {lab_pin.sym} -280 -50 0 1 {name=l8 lab=VQ}
T {MN1 W=1.5: IN pull-down; X falls (QSW off)
through one nfet, small to keep IN's load low} -560 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -300 100 0 0 {name=MN1 L=0.5 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -280 70 0 1 {name=l9 lab=X}
C {lab_pin.sym} -320 100 0 0 {name=l10 lab=IN}
C {lab_pin.sym} -280 130 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} -280 100 0 1 {name=l12 lab=VSUB}
T {MN2 W=3: GR pull-down, strong against the series
pfets so X rises only once GR is low (interlock)} -200 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -100 100 0 0 {name=MN2 L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -80 70 0 1 {name=l13 lab=X}
C {lab_pin.sym} -120 100 0 0 {name=l14 lab=GR}
C {lab_pin.sym} -80 130 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} -80 100 0 1 {name=l16 lab=VSUB}
T {MP3 W=20: lifts GQ (QSW off) fast and holds it at VQ while
the falling anode pulls on QSW's Cgd (W=12 let GQ dip 0.6 V
at ff_hot: 0.13 V from overlap)} 40 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 -50 0 0 {name=MP3 L=0.5 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 -80 0 1 {name=l17 lab=VQ}
C {lab_pin.sym} 80 -50 0 0 {name=l18 lab=X}
C {lab_pin.sym} 120 -20 0 1 {name=l19 lab=GQ}
C {lab_pin.sym} 120 -50 0 1 {name=l20 lab=VQ}
T {MN3 W=6: pulls GQ low (QSW on), the quench
edge; ~1/4 of QSW's gate charge per ns budget} 40 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 100 0 0 {name=MN3 L=0.5 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l21 lab=GQ}
C {lab_pin.sym} 80 100 0 0 {name=l22 lab=X}
C {lab_pin.sym} 120 130 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 120 100 0 1 {name=l24 lab=VSUB}
T {QSW W=64 L=0.5 (8 fingers): 87 Ohm tt, 73 Ohm ff_cold at 5.25 V (>= 65 Ohm: damps the
1 pF / 1 nH anode tank, overshoot 0.03 V), 105 Ohm ss_hot; anode 10 % -> VQ-0.3 V in 0.49 ns tt} 260 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -50 0 0 {name=MQSW L=0.5 W=64 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 -80 0 1 {name=l25 lab=VQ}
C {lab_pin.sym} 280 -50 0 0 {name=l26 lab=GQ}
C {lab_pin.sym} 320 -20 0 1 {name=l27 lab=ANODE}
C {lab_pin.sym} 320 -50 0 1 {name=l28 lab=VQ}
C {ipin.sym} -700 -300 0 0 {name=p1 lab=IN}
C {ipin.sym} -700 -260 0 0 {name=p2 lab=GR}
C {opin.sym} 600 -300 0 0 {name=p3 lab=GQ}
C {iopin.sym} 600 -260 0 0 {name=p4 lab=ANODE}
C {iopin.sym} 600 -220 0 0 {name=p5 lab=VQ}
C {iopin.sym} 600 -180 0 0 {name=p6 lab=VSS}
C {iopin.sym} 600 -140 0 0 {name=p7 lab=VSUB}
