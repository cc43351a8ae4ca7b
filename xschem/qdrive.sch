v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {qdrive: IN active high (lshift_q.OUT = QH, the shifter's fast edge: NOT XA, up as soon as XA falls).
GRB = NOT GR; NA = NOT((IN + REAV) GRB) is low only while a quench is asked (IN, or REAV from rdrive: an avalanche
that restarted the anode after RSW reset it in RESET or its tail) AND GR is low (RSW off), the interlock;
NA -> inverter MPX/MNX -> X (high: quench) -> inverter MP3/MN3 -> GQ -> QSW gate. QSW = pfet_g5v0d10v5 VQ -> ANODE,
body VQ, on while GQ is low. Taper: NAND input ~10 fF -> inverter ~20 fF -> GQ inverter ~50 fF -> QSW gate ~150 fF.} -700 -520 0 0 0.3 0.3 {}
T {MPG W=1: GRB pull-up, weak against MNG so that GRB
rises (QSW allowed) only once GR is below ~1.7 V
(static GR trip 1.66 V tt; 2.0 V with MNG W=1)} -860 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -700 -50 0 0 {name=MPG L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -680 -80 0 1 {name=l1 lab=VQ}
C {lab_pin.sym} -720 -50 0 0 {name=l2 lab=GR}
C {lab_pin.sym} -680 -20 0 1 {name=l3 lab=GRB}
C {lab_pin.sym} -680 -50 0 1 {name=l4 lab=VQ}
T {MNG W=2: GRB pull-down (QSW barred) as GR rises;
the strong side of the skewed GR inverter} -860 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -700 100 0 0 {name=MNG L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -680 70 0 1 {name=l5 lab=GRB}
C {lab_pin.sym} -720 100 0 0 {name=l6 lab=GR}
C {lab_pin.sym} -680 130 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -680 100 0 1 {name=l8 lab=VSUB}
T {MPA W=2: NA pull-up on IN's fall (release), at VQ's end of
the series pair so that NP, not NA, is its drain: NP stays at VQ
when REAV pulls NA down with IN low (next to NA, IN's gate rode
NA's 5 V fall and QH went 0.3 V below ground); small to keep
IN's load low (QH's long wire)} -560 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -450 -50 0 0 {name=MPA L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -430 -80 0 1 {name=l9 lab=VQ}
C {lab_pin.sym} -470 -50 0 0 {name=l10 lab=IN}
C {lab_pin.sym} -430 -20 0 1 {name=l11 lab=NP}
C {lab_pin.sym} -430 -50 0 1 {name=l12 lab=VQ}
T {MPB W=1: NA pull-up while GR is high (reset):
holds QSW off, no timing} -360 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -300 -50 0 0 {name=MPB L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -280 -80 0 1 {name=l13 lab=VQ}
C {lab_pin.sym} -320 -50 0 0 {name=l14 lab=GRB}
C {lab_pin.sym} -280 -20 0 1 {name=l15 lab=NA}
C {lab_pin.sym} -280 -50 0 1 {name=l16 lab=VQ}
T {MNA W=4 nf=2: IN nfet, next to NA because IN is the
late input on the quench edge (N1 is already low)} -560 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -450 100 0 0 {name=MNA L=0.5 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -430 70 0 1 {name=l17 lab=NA}
C {lab_pin.sym} -470 100 0 0 {name=l18 lab=IN}
C {lab_pin.sym} -430 130 0 1 {name=l19 lab=N1}
C {lab_pin.sym} -430 100 0 1 {name=l20 lab=VSUB}
T {MNB W=4 nf=2: GRB nfet of the series pair;
W=6 gained 14 ps at ss_cold for 50 % more IN load} -560 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -450 250 0 0 {name=MNB L=0.5 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -430 220 0 1 {name=l21 lab=N1}
C {lab_pin.sym} -470 250 0 0 {name=l22 lab=GRB}
C {lab_pin.sym} -430 280 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} -430 250 0 1 {name=l24 lab=VSUB}
T {MPX W=8 nf=2: raises X (quench edge) into MP3/MN3's
26 um of gate; W=10-12 gained <= 9 ps and slowed release} -200 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -100 -50 0 0 {name=MPX L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -80 -80 0 1 {name=l25 lab=VQ}
C {lab_pin.sym} -120 -50 0 0 {name=l26 lab=NA}
C {lab_pin.sym} -80 -20 0 1 {name=l27 lab=X}
C {lab_pin.sym} -80 -50 0 1 {name=l28 lab=VQ}
T {MNX W=4 nf=2: lowers X (release), the held time's
path at hold-off code 1 (W=2: 0.08 ns slower; +0.02 ns
on the quench edge from its gate on NA)} -200 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -100 100 0 0 {name=MNX L=0.5 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -80 70 0 1 {name=l29 lab=X}
C {lab_pin.sym} -120 100 0 0 {name=l30 lab=NA}
C {lab_pin.sym} -80 130 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} -80 100 0 1 {name=l32 lab=VSUB}
T {MP3 W=20: lifts GQ (QSW off) fast and holds it at VQ while
the falling anode pulls on QSW's Cgd (W=12 let GQ dip 0.6 V
at ff_hot: 0.13 V from overlap)} 40 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 -50 0 0 {name=MP3 L=0.5 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 -80 0 1 {name=l33 lab=VQ}
C {lab_pin.sym} 80 -50 0 0 {name=l34 lab=X}
C {lab_pin.sym} 120 -20 0 1 {name=l35 lab=GQ}
C {lab_pin.sym} 120 -50 0 1 {name=l36 lab=VQ}
T {MN3 W=6: pulls GQ low (QSW on), the quench
edge; ~1/4 of QSW's gate charge per ns budget} 40 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 100 0 0 {name=MN3 L=0.5 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l37 lab=GQ}
C {lab_pin.sym} 80 100 0 0 {name=l38 lab=X}
C {lab_pin.sym} 120 130 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 120 100 0 1 {name=l40 lab=VSUB}
T {QSW W=64 L=0.5 (8 fingers): 87 Ohm tt, 73 Ohm ff_cold at 5.25 V (>= 65 Ohm: damps the
1 pF / 1 nH anode tank, overshoot 0.03 V), 105 Ohm ss_hot; anode 10 % -> VQ-0.3 V in 0.49 ns tt} 260 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -50 0 0 {name=MQSW L=0.5 W=64 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 -80 0 1 {name=l41 lab=VQ}
C {lab_pin.sym} 280 -50 0 0 {name=l42 lab=GQ}
C {lab_pin.sym} 320 -20 0 1 {name=l43 lab=ANODE}
C {lab_pin.sym} 320 -50 0 1 {name=l44 lab=VQ}
T {MNR W=4 nf=2 (REAV): beside MNA, quenches an avalanche that
restarts the anode in RESET straight from rdrive, without the
latch and the shifter (~0.9 ns at ss_cold); MPR W=3 nf=2 (REAV):
in series with MPA, NA its middle strip; as REAV rises its channel's
charge lifts NP above VQ against MPA (W=6: 5.51 V on MPA's gate
to NP at ss, 1.62 V, VQ 5.25 V; W=3: 5.44 V), and the release
(IN's fall) charges NP through MPA (W=3: +0.07 ns)} -560 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -450 550 0 0 {name=MPR L=0.5 W=3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -430 520 0 1 {name=l45 lab=NP}
C {lab_pin.sym} -470 550 0 0 {name=l46 lab=REAV}
C {lab_pin.sym} -430 580 0 1 {name=l47 lab=NA}
C {lab_pin.sym} -430 550 0 1 {name=l48 lab=VQ}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -300 550 0 0 {name=MNR L=0.5 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -280 520 0 1 {name=l49 lab=NA}
C {lab_pin.sym} -320 550 0 0 {name=l50 lab=REAV}
C {lab_pin.sym} -280 580 0 1 {name=l51 lab=N1}
C {lab_pin.sym} -280 550 0 1 {name=l52 lab=VSUB}
C {ipin.sym} -900 -300 0 0 {name=p1 lab=IN}
C {ipin.sym} -900 -260 0 0 {name=p2 lab=GR}
C {opin.sym} 600 -300 0 0 {name=p3 lab=GQ}
C {iopin.sym} 600 -260 0 0 {name=p4 lab=ANODE}
C {iopin.sym} 600 -220 0 0 {name=p5 lab=VQ}
C {iopin.sym} 600 -180 0 0 {name=p6 lab=VSS}
C {iopin.sym} 600 -140 0 0 {name=p7 lab=VSUB}

C {ipin.sym} -900 -220 0 0 {name=p8 lab=REAV}