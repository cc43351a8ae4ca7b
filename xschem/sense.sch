v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {sense: protected voltage-mode sensing of the SPAD anode (0 to VQ).
MC (5 V nfet, gate on VDD) passes the anode to SENSE while the anode is low and
clamps SENSE near VDD - Vth once the anode rises to VQ, so the 1.8 V threshold
inverter (MN, MP, limiter ML) never sees more than the clamp. Two inverters buffer
its output X to DETB. DETB is high while armed and falls when the anode passes
the detection threshold (0.60 V ss_cold, 0.49 V ff_hot, thresh).
The cascodes' deep-n-well p-well junction (CPW) and its tie (VQ): right.} -460 -420 0 0 0.25 0.25 {}
T {MK keeper: long narrow 5 V nfet, gate VDD; 2-10 uA pins the
armed anode at 0 V against SPAD leakage and costs little
while the anode is held at VQ (drain rated 10.5 V).} -460 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -340 -100 0 0 {name=MK L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -320 -130 0 1 {name=l1 lab=ANODE}
C {lab_pin.sym} -360 -100 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} -320 -70 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} -320 -100 0 1 {name=l4 lab=VSS}
T {MC, MC2 cascode: two 5 V nfets in parallel (MC2 repeats MC; W=20 in one
device fails the kit's BSIM check at slow, -20 C), each W=10 in 5 fingers,
L=0.5, gate VDD. Near its threshold (SENSE about VDD - Vth) the pair must
still charge SENSE at the anode's 1.25 V/ns: at 1.62 V, slow, -20 C the second
device cuts the loop delay by 0.2 ns (sense peak at fast-hot 1.53 -> 1.63 V).
Body tied to SENSE (isolated p-well in deep n-well): no body effect, so the
clamp keeps its headroom there; the drain-to-p-well junction is the
ANODE-to-SENSE coupling that bounds the sense peak; the p-well's
junction to the deep n-well is CPW (right), the well tied to VQ.} -200 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -80 -100 0 0 {name=MC L=0.5 W=10 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -60 -130 0 1 {name=l5 lab=ANODE}
C {lab_pin.sym} -100 -100 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} -60 -70 0 1 {name=l7 lab=SENSE}
C {lab_pin.sym} -60 -100 0 1 {name=l8 lab=SENSE}
T {MB bleed: diode-connected 5 V nfet, W/L about 1/200 of MC's.
It defines the clamp: SENSE settles where MC's current
equals MB's (nA range), and since both are the same device
type the clamp tracks MC's Vth over process and temperature
(about 1.0 V slow-cold to 1.55 V fast-hot). L=4, not longer:
its gate is load on SENSE.} 60 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 180 -100 0 0 {name=MB L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 200 -130 0 1 {name=l11 lab=SENSE}
C {lab_pin.sym} 160 -100 0 0 {name=l12 lab=SENSE}
C {lab_pin.sym} 200 -70 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 200 -100 0 1 {name=l14 lab=VSS}
T {MN: low-Vt nfet (nfet_01v8_lvt) of the skewed threshold inverter,
W=6.7 L=0.15, W x L = 1.0 um^2 for trip matching (architecture budget).
Low Vt because at 1.62 V, slow, -20 C the cascode lets SENSE reach only
about 0.7 V while the anode ramps: a standard nfet there had ~0.1 V of
overdrive and DETB fell 1.0 ns after the anode crossed its threshold
(loop delay 2.54 ns with the G3 junction in); the low-Vt one at W=4
L=0.25 gave 2.03 ns. W=6.7 L=0.15: the same gate area with 1.7x the
pull, 45 ps more (wider at L=0.25 gains nothing: its gate loads SENSE).} 320 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 -100 0 0 {name=MN L=0.15 W=6.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 460 -130 0 1 {name=l15 lab=X}
C {lab_pin.sym} 420 -100 0 0 {name=l16 lab=SENSE}
C {lab_pin.sym} 460 -70 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 460 -100 0 1 {name=l18 lab=VSS}
T {MP: pfet of the threshold inverter, gate on SENSE,
W=0.84 L=0.15: short, so a third of the gate of L=0.5; its
gate-drain charge kicked X 0.13 V above VDD as SENSE rose and
below 0 V as SENSE fell; with L=0.15 re-arm at ss_cold is
0.63 ns instead of 1.18 and detection 11 ps earlier.} 320 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 120 0 0 {name=MP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 90 0 1 {name=l19 lab=P}
C {lab_pin.sym} 420 120 0 0 {name=l20 lab=SENSE}
C {lab_pin.sym} 460 150 0 1 {name=l21 lab=X}
C {lab_pin.sym} 460 120 0 1 {name=l22 lab=VDD}
T {ML: pull-up limiter, gate on VSS, W=1.26 L=0.5: the weak
side of the skew, it sets the DC trip (anode 0.60 V at ss_cold,
0.49 V at ff_hot, thresh). Detection time does not depend on
it (W=0.6-1.26 give the same DETB edge: MN's pull at SENSE
~0.65 V dominates), so it is as strong as the trip allows: it
recharges X after SENSE falls (re-arm 0.63 ns at ss_cold).} 320 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 340 0 0 {name=ML L=0.5 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 310 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 420 340 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} 460 370 0 1 {name=l25 lab=P}
C {lab_pin.sym} 460 340 0 1 {name=l26 lab=VDD}
T {MN1, MP1: first buffer, X -> Y, skewed high (pfet W=2,
nfet W=0.5): Y rises while X has fallen only to about 1.1 V,
so detection does not wait for X's slow fall; re-arm has slack.} 600 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -100 0 0 {name=MN1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -130 0 1 {name=l27 lab=Y}
C {lab_pin.sym} 700 -100 0 0 {name=l28 lab=X}
C {lab_pin.sym} 740 -70 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 740 -100 0 1 {name=l30 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 720 120 0 0 {name=MP1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 90 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 700 120 0 0 {name=l32 lab=X}
C {lab_pin.sym} 740 150 0 1 {name=l33 lab=Y}
C {lab_pin.sym} 740 120 0 1 {name=l34 lab=VDD}
T {MN2, MP2: output buffer Y -> DETB, skewed for a fast
DETB fall (nfet W=2, pfet W=1): drives the latch's set
gate (about 8 fF) in one stage.} 880 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=MN2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 1 {name=l35 lab=DETB}
C {lab_pin.sym} 980 -100 0 0 {name=l36 lab=Y}
C {lab_pin.sym} 1020 -70 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 1020 -100 0 1 {name=l38 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 120 0 0 {name=MP2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 90 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 980 120 0 0 {name=l40 lab=Y}
C {lab_pin.sym} 1020 150 0 1 {name=l41 lab=DETB}
C {lab_pin.sym} 1020 120 0 1 {name=l42 lab=VDD}
C {ipin.sym} -600 -100 0 0 {name=p1 lab=ANODE}
C {opin.sym} -600 -60 0 0 {name=p2 lab=SENSE}
C {opin.sym} -600 -20 0 0 {name=p3 lab=DETB}
C {iopin.sym} -600 20 0 0 {name=p4 lab=VDD}
C {iopin.sym} -600 60 0 0 {name=p5 lab=VSS}
C {iopin.sym} -600 100 0 0 {name=p6 lab=VQ}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1620 500 0 0 {name=MC2 L=0.5 W=10 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1640 470 0 1 {name=lc5 lab=ANODE}
C {lab_pin.sym} 1600 500 0 0 {name=lc6 lab=VDD}
C {lab_pin.sym} 1640 530 0 1 {name=lc7 lab=SENSE}
C {lab_pin.sym} 1640 500 0 1 {name=lc8 lab=SENSE}
T {CPW: SENSE's p-well to deep n-well junction (review G3). The cascodes
MC and MC2 are drawn as one 10-finger device (2 um fingers, L=0.5,
layout/sense.tcl) with no ring of its own: a p+ strip under it is the body
tie (SENSE). Drawn p-well: the diffusion (8.19 x 2.0 um) plus 0.34 um
(5 V n-diffusion to n-well) at the sides and 0.5 um over the gate contacts,
the strip (0.51 um gap, 0.29 um) plus 0.13 um below: 8.87 x 3.43 um,
A = 30.42 um^2, P = 24.60 um (the plan was 49.1 um^2, 30.0 um). The kit's
diode_pw2dn here made the transient crawl (thresh at ss_cold 5.5 min,
event over 8 min instead of 45 s) and pulled the clamp 1.00 -> 0.79 V:
its rs of 900e-12 Ohm leaves a ~1e12 S branch whose rounding gives
7.6 uA of false current (.op of the diode alone), so this is its
capacitance from the kit's own corner figures, at the bias where SENSE
crosses the trip at the slowest corner: Vr = VQ - V(SENSE) = 4.75 - 0.60
= 4.15 V. Area: cj = sw_pw_dnw_cj (3.824e-4 F/m^2 tt),
(1 + 4.15/0.58758)^-0.33982 = 0.4920; perimeter: cjsw = 3.743e-10 F/m
x sw_func_pw_dnw_cj, (1 + 4.15/0.5348)^-0.23357 = 0.6024.
C = 30.42e-12 x 3.824e-4 x 0.4920 + 24.60e-6 x 3.743e-10 x 0.6024
= 5.72 + 5.55 = 11.3 fF at tt (13.7 ss, 8.9 ff). The planned well's
figure checked against the kit diode in .ac: 19.0 fF at ss, -20 C,
0.6 V / 4.75 V. At the lower
biases of the clamp (Vr about 3.7 V at ff) the true value is ~4 % higher.} 1240 -420 0 0 0.2 0.2 {}
C {capa.sym} 1300 -100 0 0 {name=CPW m=1 value="'30.42e-12*sw_pw_dnw_cj*0.4920 + 24.60e-6*3.743e-10*sw_func_pw_dnw_cj*0.6024'"}
C {lab_pin.sym} 1300 -130 0 1 {name=ld1 lab=SENSE}
C {lab_pin.sym} 1300 -70 0 1 {name=ld2 lab=VQ}
T {Deep n-well tie on VQ, not VDD: the junction's reverse bias is then
4.1-5.2 V instead of 1.0-1.9 V, so it adds 11.3 fF at tt (13.7 ss) as drawn where a VDD tie
adds 15 fF (19 ss; bias factors 0.69 and 0.76 at 1.2 V). VQ
droops 0.1-0.2 V only after the quench has begun, while SENSE is
clamped; 11 fF of the 44 fF on SENSE (.ac at tt, anode at VQ)
moves it at most 0.2 x 11/44 = 50 mV, and downward.
VDD would carry its ring (50 mV budget) into SENSE the same way.
CDN: the deep n-well (and its n-well ring) to substrate, on the tie:
dnwell = p-well + 1.03 um a side, n-well ring 0.55 um outside it:
12.03 x 6.59 um as drawn, A = 79.28 um^2, P = 37.24 um; diode_ps2dn's cj
sw_dnw_sub_cj (7.743e-5 F/m^2 tt), mj 0.49, cjsw 8.1664e-10 F/m, mjsw
0.20024, pb 0.5348, at Vr = 5 V: factors 0.3182 and 0.6263,
C = 2.0 + 19.0 = 21.0 fF on VQ (against 70 pF of decap), none on SENSE.} 1240 40 0 0 0.2 0.2 {}
C {capa.sym} 1300 240 0 0 {name=CDN m=1 value="'79.28e-12*sw_dnw_sub_cj*0.3182 + 37.24e-6*8.1664e-10*sw_func_dnw_sub_cj*0.6263'"}
C {lab_pin.sym} 1300 210 0 1 {name=ld3 lab=VQ}
C {lab_pin.sym} 1300 270 0 1 {name=ld4 lab=VSS}
