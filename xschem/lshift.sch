v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {lshift: 1.8 V complementary input -> 5 V complementary output. OUT high when IN high.
Cross-coupled pfet_g5v0d10v5 loads (MP1/MP2, mirror pair) over nfet_g5v0d10v5 pull-downs (MN1/MN2)
driven at 1.8 V, through cascodes MC1/MC2 with their gates on VDD. Latch nodes XA/XB are buffered by
5 V inverters (OUT = NOT XA, OUTB = NOT XB): each latch node carries one small, equal load whatever drives
the outputs, and OUT/OUTB are driven rail to rail. No DC current once switched.
While VDD is absent (VQ first, the datasheet's order) MX sets XA high, XB low: OUT low, OUTB high.} -400 -380 0 0 0.3 0.3 {}
T {MN1/MN2 W=14 L=0.5: as wide as the ~25 fF input budget allows (24.6 fF measured):
with the cascode in series they must overpower MP1/MP2 at Vgs = 1.62 V (ss_hot)} -380 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 100 0 0 {name=MN1 L=0.5 W=14 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -180 70 0 1 {name=l1 lab=NA}
C {lab_pin.sym} -220 100 0 0 {name=l2 lab=IN}
C {lab_pin.sym} -180 130 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} -180 100 0 1 {name=l4 lab=VSUB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 100 0 0 {name=MN2 L=0.5 W=14 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l5 lab=NB}
C {lab_pin.sym} 80 100 0 0 {name=l6 lab=INB}
C {lab_pin.sym} 120 130 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 120 100 0 1 {name=l8 lab=VSUB}
T {MP1/MP2 W=1.5 L=0.5 (mirror pair): strong enough to raise a latch node (~20 fF with
its buffer) in ~0.2 ns, weak enough that MN+MC win the fight at ss_hot (W=2 lost 0.25 ns there)} -380 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 -130 0 0 {name=MP1 L=0.5 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -180 -160 0 1 {name=l9 lab=VQ}
C {lab_pin.sym} -220 -130 0 0 {name=l10 lab=XB}
C {lab_pin.sym} -180 -100 0 1 {name=l11 lab=XA}
C {lab_pin.sym} -180 -130 0 1 {name=l12 lab=VQ}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 -130 0 0 {name=MP2 L=0.5 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 -160 0 1 {name=l13 lab=VQ}
C {lab_pin.sym} 80 -130 0 0 {name=l14 lab=XA}
C {lab_pin.sym} 120 -100 0 1 {name=l15 lab=XB}
C {lab_pin.sym} 120 -130 0 1 {name=l16 lab=VQ}
T {MC1/MC2 W=12 L=0.5, gate VDD: cascodes that keep the input gates' edges
(Cgd of MN1/MN2) off the latch nodes. Without them a low node was kicked to -0.6 V
when its input fell, giving the pfet above 5.6 V |Vgs|. Their gates load VDD, not the latch.} 200 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 0 0 0 {name=MC1 L=0.5 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -180 -30 0 1 {name=l17 lab=XA}
C {lab_pin.sym} -220 0 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} -180 30 0 1 {name=l19 lab=NA}
C {lab_pin.sym} -180 0 0 1 {name=l20 lab=VSUB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 0 0 0 {name=MC2 L=0.5 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l21 lab=XB}
C {lab_pin.sym} 80 0 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 120 30 0 1 {name=l23 lab=NB}
C {lab_pin.sym} 120 0 0 1 {name=l24 lab=VSUB}
T {Output buffers alike, W=2/1 (3 um of gate on each latch node, equal loads): high threshold,
so each output rises as soon as its latch node starts to fall, the edge the drivers take:
OUT (NOT XA) is the reset request RH of xlsr, OUTB (NOT XB) the quench request QH of xlsq,
which the top connects swapped (its IN on QINB, its INB on QIN) so that MX's power-up state is QSW on} 300 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -130 0 0 {name=MPB1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -160 0 1 {name=l25 lab=VQ}
C {lab_pin.sym} 380 -130 0 0 {name=l26 lab=XA}
C {lab_pin.sym} 420 -100 0 1 {name=l27 lab=OUT}
C {lab_pin.sym} 420 -130 0 1 {name=l28 lab=VQ}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 100 0 0 {name=MNB1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l29 lab=OUT}
C {lab_pin.sym} 380 100 0 0 {name=l30 lab=XA}
C {lab_pin.sym} 420 130 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 420 100 0 1 {name=l32 lab=VSUB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -130 0 0 {name=MPB2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -160 0 1 {name=l33 lab=VQ}
C {lab_pin.sym} 580 -130 0 0 {name=l34 lab=XB}
C {lab_pin.sym} 620 -100 0 1 {name=l35 lab=OUTB}
C {lab_pin.sym} 620 -130 0 1 {name=l36 lab=VQ}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 100 0 0 {name=MNB2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l37 lab=OUTB}
C {lab_pin.sym} 580 100 0 0 {name=l38 lab=XB}
C {lab_pin.sym} 620 130 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 620 100 0 1 {name=l40 lab=VSUB}
T {MX W=0.42 L=0.5 (drain XB, gate XA): the power-up pull-down. With VDD = 0 the inputs and the
cascodes' gates are at 0 V and nothing else pulls XA or XB down: the latch half-latched near
VQ = 1.4 V and XB's buffer drew 0.16 mA from VQ while VQ stood alone (alone, tt). As XA rises
with VQ, MX pulls XB down and the latch comes up XA high, XB low: 4-8 uA while VQ rises over
1 us, under 2 nA once it stands (alone, five corners). It conducts only while XA and XB are
both high (a switching edge) and loads both nodes about equally (a drain on XB, a gate on XA);
the smallest device: L = 2 gave the same state with more gate on XA (reset edge 0.01 ns slower)} -400 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -50 330 0 0 {name=MX L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -30 300 0 1 {name=l41 lab=XB}
C {lab_pin.sym} -70 330 0 0 {name=l42 lab=XA}
C {lab_pin.sym} -30 360 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} -30 330 0 1 {name=l44 lab=VSUB}
C {ipin.sym} -500 -200 0 0 {name=p1 lab=IN}
C {ipin.sym} -500 -160 0 0 {name=p2 lab=INB}
C {opin.sym} 800 -200 0 0 {name=p3 lab=OUT}
C {opin.sym} 800 -160 0 0 {name=p4 lab=OUTB}
C {iopin.sym} 800 -100 0 0 {name=p5 lab=VDD}
C {iopin.sym} 800 -60 0 0 {name=p6 lab=VQ}
C {iopin.sym} 800 -20 0 0 {name=p7 lab=VSS}
C {iopin.sym} 800 20 0 0 {name=p8 lab=VSUB}
