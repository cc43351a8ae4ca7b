v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {latch: set = det AND ARM AND NOT RESW, or REAVL; RESW = (REL OR RCH) AND NOT DONEL (det = NOT DETB);
clear = REL AND NOT DONEL, dominant (F1).
Q = NOT(REL * DONELB + QB * (DETB + ENB)), ENB = NOT(REAVL + ARM * (RELB * RX + DONEL)), QB = NOT Q.
Pull-up: hold branch (REL || DONELB)-QB (MP1 || MP1B, MP3) beside the set branch ENB-DETB (MPE, MP2);
pull-down REL over DONELB (MN1, MN1B) beside MN3 (QB) under MN2 (DETB) || MNA (ENB).
A falling DETB still lifts Q through two series pfets in one stage.
DONELB and REAVLB come from rdrive (thick-oxide inverters on VDD). DONELB falls once the reset switch has reset the
anode in this RESET (rdrive's detector; it rises again once RCH has fallen and RSW's request with it). From then on,
for the rest of RESET and its tail, REL no longer holds the latch clear and an avalanche sets it as when armed: a
photon that lands in RESET is counted and quenched at once. Until then, as before: REL clears, and no set while RCH is
high, since RSW may still be on (H6). REAVLB falls when the anode rises back above rdrive's detector after the reset:
an avalanche that started while RSW was still on, before SENSE could show clear (DETB still low); REAVL then pulls ENB
low and the latch sets with DETB low (one DOUT; qdrive has already taken the quench from rdrive's REAV).
ARM flag (G2, H6): ARMB = NOT(FORCEB * QB * (DETB + ARM + RELB * RX)), ARM = NOT ARMB: armed by
DETB high (a seen-clear SENSE) or once REL and RCH are both low, disarmed by Q (a detection) or FORCE
(OFF, power-up defined). The timer holds RCH (the reset switch's request) one cycle past REL's fall.
A DETB still low when the anode has been reset (a slow SENSE or a large SPAD) finds ARM low and sets
nothing, so a late re-arm only delays arming (G2). An anode held above rdrive's detector through the reset
switch (a SPAD of very low series resistance) gives no DONE: RSW stays on to RCH's fall, the flag then arms,
the latch sets, counts and quenches, so no state leaves both switches off with the anode held up (H6).
Shifter inputs (G1), each pair made side by side, each fall gated by its complement's rise:
QIN = NOT(QB * FORCEB * QINB) (= Q OR FORCE, F3), QINB = NOT((Q + FORCE) * QIN);
RIN = NOT(RX * RINB) (RX = NOT RCH), RINB = NOT(RCH * RIN). On every edge of Q, FORCE and RCH the
rising output leads and the falling one starts only once it is up (weak, slow pull-downs), so a
shifter's falling input never kicks its low node while the other node sits at VQ (5 V stress at ff).
DOUT = NOT(QB * (DETB + ENB)): Q buffered, and straight from the set term (DETB low while ENB is low)
so that DOUT does not wait for Q and QB; FORCE acts after the latch (no DOUT) and holds DOUT low (MNF2).} -1500 -900 0 0 0.25 0.25 {}
T {MN1, MN1B W=2: REL over DONELB pulls Q low (reset, F1): the only
pull-down path while REL is high; twice the old single device's
width, so the pair clears as fast; DONELB low (anode reset) lets go.} -1500 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1420 -250 0 0 {name=MN1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1400 -280 0 1 {name=l1 lab=Q}
C {lab_pin.sym} -1440 -250 0 0 {name=l2 lab=REL}
C {lab_pin.sym} -1400 -220 0 1 {name=l3 lab=NC1}
C {lab_pin.sym} -1400 -250 0 1 {name=l4 lab=VSS}
T {MN2 (DETB, W=1) || MNA (ENB) over MN3 (QB, W=1):
hold Q low while armed-and-clear or not enabled; off the
quench path. DETB's device on top: it lets go of Q first
at a set. MNA W=0.42: only holds a latch clear that may
not set (unarmed, or RSW still requested: RX low), and
its drain is on the set node Q.} -1280 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1200 -250 0 0 {name=MN2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1180 -280 0 1 {name=l5 lab=Q}
C {lab_pin.sym} -1220 -250 0 0 {name=l6 lab=DETB}
C {lab_pin.sym} -1180 -220 0 1 {name=l7 lab=NQ}
C {lab_pin.sym} -1180 -250 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -1000 -250 0 0 {name=MNA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 -280 0 1 {name=l9 lab=Q}
C {lab_pin.sym} -1020 -250 0 0 {name=l10 lab=ENB}
C {lab_pin.sym} -980 -220 0 1 {name=l11 lab=NQ}
C {lab_pin.sym} -980 -250 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -1200 -100 0 0 {name=MN3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1180 -130 0 1 {name=l13 lab=NQ}
C {lab_pin.sym} -1220 -100 0 0 {name=l14 lab=QB}
C {lab_pin.sym} -1180 -70 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} -1180 -100 0 1 {name=l16 lab=VSS}
T {MPE, MP2 W=3: the set path, ENB (low when armed and REL low,
settled long before a photon) then DETB falling lifts Q through
these two in series, as before the ARM flag.} -860 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -780 -250 0 0 {name=MPE L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -760 -280 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} -800 -250 0 0 {name=l18 lab=ENB}
C {lab_pin.sym} -760 -220 0 1 {name=l19 lab=PS}
C {lab_pin.sym} -760 -250 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -780 -100 0 0 {name=MP2 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -760 -130 0 1 {name=l21 lab=PS}
C {lab_pin.sym} -800 -100 0 0 {name=l22 lab=DETB}
C {lab_pin.sym} -760 -70 0 1 {name=l23 lab=Q}
C {lab_pin.sym} -760 -100 0 1 {name=l24 lab=VDD}
T {MP1, MP3 W=1: hold branch, Q high
while (REL low or DONELB low: MP1B W=1) and QB low; not on the set path.} -560 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -480 -250 0 0 {name=MP1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -460 -280 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} -500 -250 0 0 {name=l26 lab=REL}
C {lab_pin.sym} -460 -220 0 1 {name=l27 lab=PQ}
C {lab_pin.sym} -460 -250 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -480 -100 0 0 {name=MP3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -460 -130 0 1 {name=l29 lab=PQ}
C {lab_pin.sym} -500 -100 0 0 {name=l30 lab=QB}
C {lab_pin.sym} -460 -70 0 1 {name=l31 lab=Q}
C {lab_pin.sym} -460 -100 0 1 {name=l32 lab=VDD}
T {MN4, MP4: QB = NOT Q; drives the latch feedback, the
DOUT inverter and the QIN gate, whose pull-up it turns on at
detection: nfet W=2 for a fast QB fall.} -300 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -220 -100 0 0 {name=MN4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -200 -130 0 1 {name=l33 lab=QB}
C {lab_pin.sym} -240 -100 0 0 {name=l34 lab=Q}
C {lab_pin.sym} -200 -70 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} -200 -100 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -220 -250 0 0 {name=MP4 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -200 -280 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} -240 -250 0 0 {name=l38 lab=Q}
C {lab_pin.sym} -200 -220 0 1 {name=l39 lab=QB}
C {lab_pin.sym} -200 -250 0 1 {name=l40 lab=VDD}
T {ARM flag (G2, H6), minimum devices (W=0.42; pfet
W=0.42 too): off the quench path, its state settles
during the hold and the RESET. Pull-down MNA1 (FORCEB),
MNA2 (QB) over MNA3 (DETB) || MNA4 (ARM) || MNA5 (RELB) -
MNA6 (RX); pull-up MPA1 (FORCEB) || MPA2 (QB) || MPA3
(DETB) - MPA4 (ARM) - (MPA5 (RELB) || MPA6 (RX)).} -40 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 -250 0 0 {name=MNA1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 -280 0 1 {name=l41 lab=ARMB}
C {lab_pin.sym} 20 -250 0 0 {name=l42 lab=FORCEB}
C {lab_pin.sym} 60 -220 0 1 {name=l43 lab=A1}
C {lab_pin.sym} 60 -250 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 40 -100 0 0 {name=MNA2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 -130 0 1 {name=l45 lab=A1}
C {lab_pin.sym} 20 -100 0 0 {name=l46 lab=QB}
C {lab_pin.sym} 60 -70 0 1 {name=l47 lab=A2}
C {lab_pin.sym} 60 -100 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 40 50 0 0 {name=MNA3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 20 0 1 {name=l49 lab=A2}
C {lab_pin.sym} 20 50 0 0 {name=l50 lab=DETB}
C {lab_pin.sym} 60 80 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 60 50 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 240 50 0 0 {name=MNA4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 20 0 1 {name=l53 lab=A2}
C {lab_pin.sym} 220 50 0 0 {name=l54 lab=ARM}
C {lab_pin.sym} 260 80 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 260 50 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 240 -250 0 0 {name=MPA1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 -280 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 220 -250 0 0 {name=l58 lab=FORCEB}
C {lab_pin.sym} 260 -220 0 1 {name=l59 lab=ARMB}
C {lab_pin.sym} 260 -250 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 440 -250 0 0 {name=MPA2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 -280 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 420 -250 0 0 {name=l62 lab=QB}
C {lab_pin.sym} 460 -220 0 1 {name=l63 lab=ARMB}
C {lab_pin.sym} 460 -250 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 640 -250 0 0 {name=MPA3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -280 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 620 -250 0 0 {name=l66 lab=DETB}
C {lab_pin.sym} 660 -220 0 1 {name=l67 lab=A3}
C {lab_pin.sym} 660 -250 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 640 -100 0 0 {name=MPA4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -130 0 1 {name=l69 lab=A3}
C {lab_pin.sym} 620 -100 0 0 {name=l70 lab=ARM}
C {lab_pin.sym} 660 -70 0 1 {name=l71 lab=A4}
C {lab_pin.sym} 660 -100 0 1 {name=l72 lab=VDD}
T {MNI, MPI: ARM = NOT ARMB (flag feedback
and the ENB gate), minimum sizes.} 800 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 -100 0 0 {name=MNI L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 -130 0 1 {name=l73 lab=ARM}
C {lab_pin.sym} 860 -100 0 0 {name=l74 lab=ARMB}
C {lab_pin.sym} 900 -70 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 900 -100 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 880 -250 0 0 {name=MPI L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 -280 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 860 -250 0 0 {name=l78 lab=ARMB}
C {lab_pin.sym} 900 -220 0 1 {name=l79 lab=ARM}
C {lab_pin.sym} 900 -250 0 1 {name=l80 lab=VDD}
T {MNR, MPR: RELB = NOT REL. ENB = NOT(REAVL + ARM * (RELB * RX
+ DONEL)) drives MPE's 3 um gate and DOUT's set term. Pull-down:
MNE1 (ARM) over (MNE2 (RELB) over MNE3 (RX)) || MNE4 (DONEL),
all W=1, beside MNE5 (REAVL, W=1); pull-up: MPE5 (REAVL, W=2)
over MPE2 (ARM) || (MPE4 (DONEL, W=2) over MPE1 (RELB) || MPE3
(RX)), W=1. RCH's fall (REL already low) arms the set path within
two small gates. RX in it (H6): before the anode is reset the
latch never sets while RSW may still be on.} 1040 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -100 0 0 {name=MNR L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 -130 0 1 {name=l81 lab=RELB}
C {lab_pin.sym} 1100 -100 0 0 {name=l82 lab=REL}
C {lab_pin.sym} 1140 -70 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1140 -100 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -250 0 0 {name=MPR L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 -280 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 1100 -250 0 0 {name=l86 lab=REL}
C {lab_pin.sym} 1140 -220 0 1 {name=l87 lab=RELB}
C {lab_pin.sym} 1140 -250 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1320 -100 0 0 {name=MNE1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 -130 0 1 {name=l89 lab=ENB}
C {lab_pin.sym} 1300 -100 0 0 {name=l90 lab=ARM}
C {lab_pin.sym} 1340 -70 0 1 {name=l91 lab=E1}
C {lab_pin.sym} 1340 -100 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1320 50 0 0 {name=MNE2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 20 0 1 {name=l93 lab=E1}
C {lab_pin.sym} 1300 50 0 0 {name=l94 lab=RELB}
C {lab_pin.sym} 1340 80 0 1 {name=l95 lab=E2}
C {lab_pin.sym} 1340 50 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -250 0 0 {name=MPE1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 -280 0 1 {name=l97 lab=PE4}
C {lab_pin.sym} 1300 -250 0 0 {name=l98 lab=RELB}
C {lab_pin.sym} 1340 -220 0 1 {name=l99 lab=ENB}
C {lab_pin.sym} 1340 -250 0 1 {name=l100 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1520 -250 0 0 {name=MPE2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 -280 0 1 {name=l101 lab=PE5}
C {lab_pin.sym} 1500 -250 0 0 {name=l102 lab=ARM}
C {lab_pin.sym} 1540 -220 0 1 {name=l103 lab=ENB}
C {lab_pin.sym} 1540 -250 0 1 {name=l104 lab=VDD}
T {QIN = NOT(QB * FORCEB * QINB) = Q OR FORCE (F3). Pull-down MN5 (QB), MN6 (FORCEB),
MNQ (QINB) in series, weak (W=0.6): QIN's fall is slow and starts only once QINB is up
(G1); it is off the release path (QSW's drive follows QINB). Pull-up MP5 (QB, W=4): the
quench edge into the shifter's 5 V nfet gate (about 25 fF); MP6 (FORCEB, W=2): FORCE;
MPQ (QINB, W=0.42) only completes the gate.} -1500 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1420 500 0 0 {name=MN5 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1400 470 0 1 {name=l105 lab=QIN}
C {lab_pin.sym} -1440 500 0 0 {name=l106 lab=QB}
C {lab_pin.sym} -1400 530 0 1 {name=l107 lab=NN}
C {lab_pin.sym} -1400 500 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -1420 650 0 0 {name=MN6 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1400 620 0 1 {name=l109 lab=NN}
C {lab_pin.sym} -1440 650 0 0 {name=l110 lab=FORCEB}
C {lab_pin.sym} -1400 680 0 1 {name=l111 lab=NN2}
C {lab_pin.sym} -1400 650 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -1420 800 0 0 {name=MNQ L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1400 770 0 1 {name=l113 lab=NN2}
C {lab_pin.sym} -1440 800 0 0 {name=l114 lab=QINB}
C {lab_pin.sym} -1400 830 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} -1400 800 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -1200 400 0 0 {name=MP5 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1180 370 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} -1220 400 0 0 {name=l118 lab=QB}
C {lab_pin.sym} -1180 430 0 1 {name=l119 lab=QIN}
C {lab_pin.sym} -1180 400 0 1 {name=l120 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -1000 400 0 0 {name=MP6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 370 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} -1020 400 0 0 {name=l122 lab=FORCEB}
C {lab_pin.sym} -980 430 0 1 {name=l123 lab=QIN}
C {lab_pin.sym} -980 400 0 1 {name=l124 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -800 400 0 0 {name=MPQ L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 370 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} -820 400 0 0 {name=l126 lab=QINB}
C {lab_pin.sym} -780 430 0 1 {name=l127 lab=QIN}
C {lab_pin.sym} -780 400 0 1 {name=l128 lab=VDD}
T {QINB = NOT((Q + FORCE) * QIN). Pull-down MN7 (QIN; L=0.3, W=0.42, the weak slow fall)
over MNQ1 (Q) || MNF1 (FORCE) (W=0.84): at detection QINB falls only once QIN is up.
Pull-up MP7A (Q, W=1) - MP7B (FORCE, W=1.5): at release QINB rises straight from Q's
fall, before QB and QIN move (small on Q: Q is on the quench path); MP7 (QIN, W=1.5)
speeds the rest of the rise once QIN falls.} -620 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -540 500 0 0 {name=MN7 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -520 470 0 1 {name=l129 lab=QINB}
C {lab_pin.sym} -560 500 0 0 {name=l130 lab=QIN}
C {lab_pin.sym} -520 530 0 1 {name=l131 lab=NX}
C {lab_pin.sym} -520 500 0 1 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -540 650 0 0 {name=MNQ1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -520 620 0 1 {name=l133 lab=NX}
C {lab_pin.sym} -560 650 0 0 {name=l134 lab=Q}
C {lab_pin.sym} -520 680 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} -520 650 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -340 650 0 0 {name=MNF1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 620 0 1 {name=l137 lab=NX}
C {lab_pin.sym} -360 650 0 0 {name=l138 lab=FORCE}
C {lab_pin.sym} -320 680 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} -320 650 0 1 {name=l140 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -140 400 0 0 {name=MP7B L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -120 370 0 1 {name=l141 lab=VDD}
C {lab_pin.sym} -160 400 0 0 {name=l142 lab=FORCE}
C {lab_pin.sym} -120 430 0 1 {name=l143 lab=PX}
C {lab_pin.sym} -120 400 0 1 {name=l144 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -140 550 0 0 {name=MP7A L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -120 520 0 1 {name=l145 lab=PX}
C {lab_pin.sym} -160 550 0 0 {name=l146 lab=Q}
C {lab_pin.sym} -120 580 0 1 {name=l147 lab=QINB}
C {lab_pin.sym} -120 550 0 1 {name=l148 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 60 400 0 0 {name=MP7 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 370 0 1 {name=l149 lab=VDD}
C {lab_pin.sym} 40 400 0 0 {name=l150 lab=QIN}
C {lab_pin.sym} 80 430 0 1 {name=l151 lab=QINB}
C {lab_pin.sym} 80 400 0 1 {name=l152 lab=VDD}
T {MN8, MP8: RX = NOT RCH; RCH comes
through a 1 kOhm bridge, so a small input.} 240 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 500 0 0 {name=MN8 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 470 0 1 {name=l153 lab=RX}
C {lab_pin.sym} 300 500 0 0 {name=l154 lab=RCH}
C {lab_pin.sym} 340 530 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 340 500 0 1 {name=l156 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 320 400 0 0 {name=MP8 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 370 0 1 {name=l157 lab=VDD}
C {lab_pin.sym} 300 400 0 0 {name=l158 lab=RCH}
C {lab_pin.sym} 340 430 0 1 {name=l159 lab=RX}
C {lab_pin.sym} 340 400 0 1 {name=l160 lab=VDD}
T {RIN = NOT(RX * RINB), drives about 25 fF. Pull-up MP9 (RX, W=3),
MPR2 (RINB, W=1.5); pull-down MN9 (RX; L=0.3, W=0.42: slow fall)
over MNR2 (RINB, W=0.84): at RESET's end RIN falls only once RINB is up.} 500 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 500 0 0 {name=MN9 L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 470 0 1 {name=l161 lab=RIN}
C {lab_pin.sym} 560 500 0 0 {name=l162 lab=RX}
C {lab_pin.sym} 600 530 0 1 {name=l163 lab=RN}
C {lab_pin.sym} 600 500 0 1 {name=l164 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 580 650 0 0 {name=MNR2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 620 0 1 {name=l165 lab=RN}
C {lab_pin.sym} 560 650 0 0 {name=l166 lab=RINB}
C {lab_pin.sym} 600 680 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 600 650 0 1 {name=l168 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 780 400 0 0 {name=MP9 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 370 0 1 {name=l169 lab=VDD}
C {lab_pin.sym} 760 400 0 0 {name=l170 lab=RX}
C {lab_pin.sym} 800 430 0 1 {name=l171 lab=RIN}
C {lab_pin.sym} 800 400 0 1 {name=l172 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 980 400 0 0 {name=MPR2 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 370 0 1 {name=l173 lab=VDD}
C {lab_pin.sym} 960 400 0 0 {name=l174 lab=RINB}
C {lab_pin.sym} 1000 430 0 1 {name=l175 lab=RIN}
C {lab_pin.sym} 1000 400 0 1 {name=l176 lab=VDD}
T {RINB = NOT(RCH * RIN). Pull-up MP11 (RCH, W=3): at RESET's end
RINB rises straight from RCH, before RX and RIN move; MPR3 (RIN, W=1.5).
Pull-down MN11 (RIN; L=0.3, W=0.42: slow fall) over MNR4 (RCH, W=0.84):
at RESET's start RINB falls only once RIN is up.} 1140 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 500 0 0 {name=MN11 L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 470 0 1 {name=l177 lab=RINB}
C {lab_pin.sym} 1200 500 0 0 {name=l178 lab=RIN}
C {lab_pin.sym} 1240 530 0 1 {name=l179 lab=RM}
C {lab_pin.sym} 1240 500 0 1 {name=l180 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1220 650 0 0 {name=MNR4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 620 0 1 {name=l181 lab=RM}
C {lab_pin.sym} 1200 650 0 0 {name=l182 lab=RCH}
C {lab_pin.sym} 1240 680 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 1240 650 0 1 {name=l184 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1420 400 0 0 {name=MP11 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 370 0 1 {name=l185 lab=VDD}
C {lab_pin.sym} 1400 400 0 0 {name=l186 lab=RCH}
C {lab_pin.sym} 1440 430 0 1 {name=l187 lab=RINB}
C {lab_pin.sym} 1440 400 0 1 {name=l188 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1620 400 0 0 {name=MPR3 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1640 370 0 1 {name=l189 lab=VDD}
C {lab_pin.sym} 1600 400 0 0 {name=l190 lab=RIN}
C {lab_pin.sym} 1640 430 0 1 {name=l191 lab=RINB}
C {lab_pin.sym} 1640 400 0 1 {name=l192 lab=VDD}
T {MN10, MP10, MN10B, MP10B: DOUT = NOT(QB * (DETB + ENB)), Q
buffered; drives 20 fF and the timer's bridge, plus ~11 fF of drawn
wire: pfets 2 x W=2 (one W=4 before; W 2 / 4, was 1 / 2, took photon
2's DOUT at ss_hot from 1.034 to 0.987 ns after GR on the extracted
top). Pull-down as two branches, MN10 (QB) over MND2 (DETB) and MN10B
(QB) over MND1 (ENB), W=2 each but MND2 W=1: the fall at release goes
through ENB (REL); drawn as four columns with no shared node.} 1780 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 500 0 0 {name=MN10 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 470 0 1 {name=l193 lab=DOUT}
C {lab_pin.sym} 1840 500 0 0 {name=l194 lab=QB}
C {lab_pin.sym} 1880 530 0 1 {name=l195 lab=N1}
C {lab_pin.sym} 1880 500 0 1 {name=l196 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1860 400 0 0 {name=MP10 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 370 0 1 {name=l197 lab=VDD}
C {lab_pin.sym} 1840 400 0 0 {name=l198 lab=QB}
C {lab_pin.sym} 1880 430 0 1 {name=l199 lab=DOUT}
C {lab_pin.sym} 1880 400 0 1 {name=l200 lab=VDD}
T {MNF, MPF || MPF2: FORCEB = NOT FORCE for the QIN and ARM
gates; FORCE is off the quench path: minimum sizes (the pfet
drawn as two halves, W=0.42 each, one beside MNF2).} 2040 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 500 0 0 {name=MNF L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 470 0 1 {name=l201 lab=FORCEB}
C {lab_pin.sym} 2100 500 0 0 {name=l202 lab=FORCE}
C {lab_pin.sym} 2140 530 0 1 {name=l203 lab=VSS}
C {lab_pin.sym} 2140 500 0 1 {name=l204 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2120 400 0 0 {name=MPF L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 370 0 1 {name=l205 lab=VDD}
C {lab_pin.sym} 2100 400 0 0 {name=l206 lab=FORCE}
C {lab_pin.sym} 2140 430 0 1 {name=l207 lab=FORCEB}
C {lab_pin.sym} 2140 400 0 1 {name=l208 lab=VDD}
T {MNA5, MNA6, MPA5, MPA6 (W=0.42): the arm term of RELB
and RX (REL and RCH both low: RESET and its tail over),
beside DETB's seen-clear term (H6).} 40 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 750 0 0 {name=MNA5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 720 0 1 {name=l209 lab=A2}
C {lab_pin.sym} 20 750 0 0 {name=l210 lab=RELB}
C {lab_pin.sym} 60 780 0 1 {name=l211 lab=A5}
C {lab_pin.sym} 60 750 0 1 {name=l212 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 40 900 0 0 {name=MNA6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 870 0 1 {name=l213 lab=A5}
C {lab_pin.sym} 20 900 0 0 {name=l214 lab=RX}
C {lab_pin.sym} 60 930 0 1 {name=l215 lab=VSS}
C {lab_pin.sym} 60 900 0 1 {name=l216 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 240 750 0 0 {name=MPA5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 720 0 1 {name=l217 lab=A4}
C {lab_pin.sym} 220 750 0 0 {name=l218 lab=RELB}
C {lab_pin.sym} 260 780 0 1 {name=l219 lab=ARMB}
C {lab_pin.sym} 260 750 0 1 {name=l220 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 440 750 0 0 {name=MPA6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 720 0 1 {name=l221 lab=A4}
C {lab_pin.sym} 420 750 0 0 {name=l222 lab=RX}
C {lab_pin.sym} 460 780 0 1 {name=l223 lab=ARMB}
C {lab_pin.sym} 460 750 0 1 {name=l224 lab=VDD}
T {MPD1 (ENB, W=3) - MPD2 (DETB, W=3): DOUT's set term,
ENB settled low (armed, REL and RCH low) long before a photon, so
PD sits at VDD and DETB's fall lifts DOUT at once, two
stages before QB falls; DETB's device next to DOUT.
MND2 (DETB, W=1) holds DOUT low while armed and clear.} 1780 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1860 750 0 0 {name=MPD1 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 720 0 1 {name=l225 lab=VDD}
C {lab_pin.sym} 1840 750 0 0 {name=l226 lab=ENB}
C {lab_pin.sym} 1880 780 0 1 {name=l227 lab=PD}
C {lab_pin.sym} 1880 750 0 1 {name=l228 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1860 900 0 0 {name=MPD2 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 870 0 1 {name=l229 lab=PD}
C {lab_pin.sym} 1840 900 0 0 {name=l230 lab=DETB}
C {lab_pin.sym} 1880 930 0 1 {name=l231 lab=DOUT}
C {lab_pin.sym} 1880 900 0 1 {name=l232 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2120 750 0 0 {name=MND1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 720 0 1 {name=l233 lab=N2}
C {lab_pin.sym} 2100 750 0 0 {name=l234 lab=ENB}
C {lab_pin.sym} 2140 780 0 1 {name=l235 lab=VSS}
C {lab_pin.sym} 2140 750 0 1 {name=l236 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2120 900 0 0 {name=MND2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 870 0 1 {name=l237 lab=N1}
C {lab_pin.sym} 2100 900 0 0 {name=l238 lab=DETB}
C {lab_pin.sym} 2140 930 0 1 {name=l239 lab=VSS}
C {lab_pin.sym} 2140 900 0 1 {name=l240 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2380 750 0 0 {name=MN10B L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2400 720 0 1 {name=l300 lab=DOUT}
C {lab_pin.sym} 2360 750 0 0 {name=l301 lab=QB}
C {lab_pin.sym} 2400 780 0 1 {name=l302 lab=N2}
C {lab_pin.sym} 2400 750 0 1 {name=l303 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2380 900 0 0 {name=MP10B L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2400 870 0 1 {name=l304 lab=VDD}
C {lab_pin.sym} 2360 900 0 0 {name=l305 lab=QB}
C {lab_pin.sym} 2400 930 0 1 {name=l306 lab=DOUT}
C {lab_pin.sym} 2400 900 0 1 {name=l307 lab=VDD}
T {MNF2 (FORCE, W=1): holds DOUT low in OFF and through
power-up, where REL and FORCE rise with VDD while Q, QB and
ENB sit near VDD/2 (DOUT 0.35 -> 0.16 V at tt on the drawn
latch, 2 ns VDD ramp); in OFF the latch is clear, so it
fights nothing but a latch being cleared by REL.} 2040 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 1050 0 0 {name=MNF2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 1020 0 1 {name=l320 lab=DOUT}
C {lab_pin.sym} 2100 1050 0 0 {name=l321 lab=FORCE}
C {lab_pin.sym} 2140 1080 0 1 {name=l322 lab=VSS}
C {lab_pin.sym} 2140 1050 0 1 {name=l323 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2380 1050 0 0 {name=MPF2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2400 1020 0 1 {name=l324 lab=VDD}
C {lab_pin.sym} 2360 1050 0 0 {name=l325 lab=FORCE}
C {lab_pin.sym} 2400 1080 0 1 {name=l326 lab=FORCEB}
C {lab_pin.sym} 2400 1050 0 1 {name=l327 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4320 1550 0 0 {name=MNE3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4340 1520 0 1 {name=l360 lab=E2}
C {lab_pin.sym} 4300 1550 0 0 {name=l361 lab=RX}
C {lab_pin.sym} 4340 1580 0 1 {name=l362 lab=VSS}
C {lab_pin.sym} 4340 1550 0 1 {name=l363 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4320 1400 0 0 {name=MPE3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4340 1370 0 1 {name=l364 lab=PE4}
C {lab_pin.sym} 4300 1400 0 0 {name=l365 lab=RX}
C {lab_pin.sym} 4340 1430 0 1 {name=l366 lab=ENB}
C {lab_pin.sym} 4340 1400 0 1 {name=l367 lab=VDD}
T {MN1B (DONELB, W=2): under MN1, see MN1. MP1B (DONELB, W=1): beside MP1.
MNE4 (DONEL, W=1), MPE4 (DONEL, W=2), MNE5 (REAVL, W=1), MPE5 (REAVL, W=2): see ENB.
MIDP/MIDN (W 1 / 0.5): DONEL = NOT DONELB, two gates, no timing (set long before an avalanche
can follow). MIRP/MIRN (W 2 / 1): REAVL = NOT REAVLB, on the path of an in-RESET count to DOUT.} 2700 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1550 0 0 {name=MN1B L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 1520 0 1 {name=l368 lab=NC1}
C {lab_pin.sym} 2680 1550 0 0 {name=l369 lab=DONELB}
C {lab_pin.sym} 2720 1580 0 1 {name=l370 lab=VSS}
C {lab_pin.sym} 2720 1550 0 1 {name=l371 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2900 1400 0 0 {name=MP1B L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 1370 0 1 {name=l372 lab=P1F}
C {lab_pin.sym} 2880 1400 0 0 {name=l373 lab=DONELB}
C {lab_pin.sym} 2920 1430 0 1 {name=l374 lab=PQ}
C {lab_pin.sym} 2920 1400 0 1 {name=l375 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3100 1550 0 0 {name=MNE4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 1520 0 1 {name=l376 lab=E1}
C {lab_pin.sym} 3080 1550 0 0 {name=l377 lab=DONEL}
C {lab_pin.sym} 3120 1580 0 1 {name=l378 lab=VSS}
C {lab_pin.sym} 3120 1550 0 1 {name=l379 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3100 1400 0 0 {name=MPE4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 1370 0 1 {name=l380 lab=PE5}
C {lab_pin.sym} 3080 1400 0 0 {name=l381 lab=DONEL}
C {lab_pin.sym} 3120 1430 0 1 {name=l382 lab=PE4}
C {lab_pin.sym} 3120 1400 0 1 {name=l383 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3300 1550 0 0 {name=MNE5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 1520 0 1 {name=l384 lab=ENB}
C {lab_pin.sym} 3280 1550 0 0 {name=l385 lab=REAVL}
C {lab_pin.sym} 3320 1580 0 1 {name=l386 lab=NE5}
C {lab_pin.sym} 3320 1550 0 1 {name=l387 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3300 1400 0 0 {name=MPE5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 1370 0 1 {name=l388 lab=VDD}
C {lab_pin.sym} 3280 1400 0 0 {name=l389 lab=REAVL}
C {lab_pin.sym} 3320 1430 0 1 {name=l390 lab=PE5}
C {lab_pin.sym} 3320 1400 0 1 {name=l391 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3500 1400 0 0 {name=MIDP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 1370 0 1 {name=l392 lab=VDD}
C {lab_pin.sym} 3480 1400 0 0 {name=l393 lab=DONELB}
C {lab_pin.sym} 3520 1430 0 1 {name=l394 lab=DONEL}
C {lab_pin.sym} 3520 1400 0 1 {name=l395 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3500 1550 0 0 {name=MIDN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 1520 0 1 {name=l396 lab=DONEL}
C {lab_pin.sym} 3480 1550 0 0 {name=l397 lab=DONELB}
C {lab_pin.sym} 3520 1580 0 1 {name=l398 lab=VSS}
C {lab_pin.sym} 3520 1550 0 1 {name=l399 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3700 1400 0 0 {name=MIRP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 1370 0 1 {name=l400 lab=VDD}
C {lab_pin.sym} 3680 1400 0 0 {name=l401 lab=REAVLB}
C {lab_pin.sym} 3720 1430 0 1 {name=l402 lab=REAVL}
C {lab_pin.sym} 3720 1400 0 1 {name=l403 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3700 1550 0 0 {name=MIRN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 1520 0 1 {name=l404 lab=REAVL}
C {lab_pin.sym} 3680 1550 0 0 {name=l405 lab=REAVLB}
C {lab_pin.sym} 3720 1580 0 1 {name=l406 lab=VSS}
C {lab_pin.sym} 3720 1550 0 1 {name=l407 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3900 1550 0 0 {name=MN1F L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 1520 0 1 {name=l408 lab=NC1}
C {lab_pin.sym} 3880 1550 0 0 {name=l409 lab=FORCE}
C {lab_pin.sym} 3920 1580 0 1 {name=l410 lab=VSS}
C {lab_pin.sym} 3920 1550 0 1 {name=l411 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3900 1400 0 0 {name=MP1F L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 1370 0 1 {name=l412 lab=VDD}
C {lab_pin.sym} 3880 1400 0 0 {name=l413 lab=FORCE}
C {lab_pin.sym} 3920 1430 0 1 {name=l414 lab=P1F}
C {lab_pin.sym} 3920 1400 0 1 {name=l415 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4100 1550 0 0 {name=MNE5F L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4120 1520 0 1 {name=l416 lab=NE5}
C {lab_pin.sym} 4080 1550 0 0 {name=l417 lab=FORCEB}
C {lab_pin.sym} 4120 1580 0 1 {name=l418 lab=VSS}
C {lab_pin.sym} 4120 1550 0 1 {name=l419 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4100 1400 0 0 {name=MPE5F L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4120 1370 0 1 {name=l420 lab=VDD}
C {lab_pin.sym} 4080 1400 0 0 {name=l421 lab=FORCEB}
C {lab_pin.sym} 4120 1430 0 1 {name=l422 lab=PE5}
C {lab_pin.sym} 4120 1400 0 1 {name=l423 lab=VDD}
T {FORCE masks DONELB and REAVLB in OFF and through power-up: their idle
levels come from thick-oxide pfets on VDD (rdrive), off below VDD ~ 1 V,
while FORCE follows VDD up. MN1F (FORCE, W=2) beside MN1B and MP1F
(FORCE, W=1) over MP1B: the clear is REL AND (DONELB OR FORCE); MNE5F
(FORCEB, W=1) under MNE5 and MPE5F (FORCEB, W=2) beside MPE5: ENB's
REAVL term is REAVL AND FORCEB (without them DOUT rose at the VDD ramp).} 3900 1200 0 0 0.2 0.2 {}
C {ipin.sym} -1800 -250 0 0 {name=p1 lab=DETB}
C {ipin.sym} -1800 -210 0 0 {name=p2 lab=REL}
C {ipin.sym} -1800 -170 0 0 {name=p3 lab=FORCE}
C {ipin.sym} -1800 -130 0 0 {name=p4 lab=RCH}
C {opin.sym} -1800 -90 0 0 {name=p5 lab=QIN}
C {opin.sym} -1800 -50 0 0 {name=p6 lab=QINB}
C {opin.sym} -1800 -10 0 0 {name=p7 lab=RIN}
C {opin.sym} -1800 30 0 0 {name=p8 lab=RINB}
C {opin.sym} -1800 70 0 0 {name=p9 lab=DOUT}
C {iopin.sym} -1800 110 0 0 {name=p10 lab=VDD}
C {iopin.sym} -1800 150 0 0 {name=p11 lab=VSS}

C {ipin.sym} -1800 190 0 0 {name=p12 lab=DONELB}
C {ipin.sym} -1800 230 0 0 {name=p13 lab=REAVLB}