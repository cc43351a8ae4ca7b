v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {decap: VQ-VSSQ >= 70 pF, damped; VDD-VSS >= 20 pF, damped (F6, G5).
VQ side: 5 V pfet MOS capacitors (pfet_g5v0d10v5, rated 5.5 V gate to channel, the same rating as every
5 V device, and judged by the bench's stress figure with them), gate on VSSQ, channel and n-well on VQD:
both plates in the VQ domain, so the supplies' common-mode bounce adds no stress. The kit's vpp cells
(rated 5.5 V) were the first choice, but they fail the kit's own DRC inside the cell and Magic extracts no
device from them, so no layout with them can pass DRC and LVS. VDD side: MIM caps (1.98 V max).} -500 -420 0 0 0.3 0.3 {}
T {RD res_generic_po W=22 L=1.65 (the generator's least L), ~3.6 Ohm = sqrt(1 nH / 73 pF):
the decap's series R equals the bond-wire tank's Z0, so the
VQ pad wire + decap resonance is damped (Q ~ 1)} -460 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} -300 -100 0 0 {name=RD W=22 L=1.65 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} -300 -130 0 1 {name=l1 lab=VQ}
C {lab_pin.sym} -300 -70 0 1 {name=l2 lab=VQD}
T {CQ[12:0] pfet_g5v0d10v5 W=1000 L=2 nf=100 (10 um fingers), 13 x 5.6 pF = 73 pF
at VQ = 5 V (cgg in inversion). L = 2: the channel's own RC (~160 Ohm x 56 fF a
finger, ~9 ps) stays far below the quench's 0.5 ns edge; 1300 fingers in
parallel add ~0.1 Ohm to RD. Each a separate device, not m=.} -160 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -100 -100 0 0 {name=CQ[12:0] L=2 W=1000 nf=100 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -80 -130 0 1 {name=l3 lab=VQD}
C {lab_pin.sym} -120 -100 0 0 {name=l4 lab=VSSQ}
C {lab_pin.sym} -80 -70 0 1 {name=l5 lab=VQD}
C {lab_pin.sym} -80 -100 0 1 {name=l5b lab=VQD}
T {CD[31:0]: cap_mim_m3_1 26 x 26 um each (the generator's largest unit is 30 x 30),
32 x 1.35 pF = 43 pF VDD-VSS (>= 20 pF), drawn over the VQ MOS capacitors (metal 3-4
above their metal 1-2 wiring). 43 pF, not 22: the anode's 3 V/0.3 ns edge pushes
~6 mA through the pad and the 5 V bodies into VSS; 22 pF held VDD - VSS within
~68 mV peak-to-peak at a photon (ff_cold), 43 pF within ~42 mV (vpp decap on VQ).} 140 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -100 0 0 {name=CD[31:0] model=cap_mim_m3_1 W=26 L=26 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -130 0 1 {name=l6 lab=VDDD}
C {lab_pin.sym} 200 -70 0 1 {name=l7 lab=VSS}
T {RDD res_generic_po W=24 L=1.65, ~3.3 Ohm, half of sqrt(2 nH / 43 pF)
= 6.8 Ohm (VDD and VSS bond wires in series against CD): the undamped
MIM rang at ~785 MHz with Q ~ 40 (second review of the circuit, G5);
here Q ~ 2. A larger R (Q ~ 1) lowers the power-up peak by ~5 mV
but lets a photon move VDD - VSS by 60 mV (budget 50), measured at ff_cold.} 140 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 200 -300 0 0 {name=RDD W=24 L=1.65 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -330 0 1 {name=l8 lab=VDD}
C {lab_pin.sym} 200 -270 0 1 {name=l9 lab=VDDD}
C {iopin.sym} 500 -300 0 0 {name=p1 lab=VQ}
C {iopin.sym} 500 -260 0 0 {name=p2 lab=VDD}
C {iopin.sym} 500 -220 0 0 {name=p3 lab=VSS}
C {iopin.sym} 500 -180 0 0 {name=p4 lab=VSSQ}
