v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {decap: VQ-VSSQ >= 70 pF, damped; VDD-VSS >= 20 pF (F6).
VQ side: vpp caps, because the kit rates vpp caps to 5.5 V between plates and MIM caps only to 5.0 V,
while VQ reaches 5.25 V plus ringing. The largest vpp cell (44.7 x 23.1 um, ~1.52 pF) keeps the count low:
48 of them, ~73 pF. VDD side: one MIM cap (1.98 V max, within its 5.0 V), 2 fF/um2.} -500 -420 0 0 0.3 0.3 {}
T {RD res_generic_po W=13 L=1, ~3.7 Ohm = sqrt(1 nH / 73 pF):
the decap's series R equals the bond-wire tank's Z0, so the
VQ pad wire + decap resonance is damped (Q ~ 1)} -460 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} -300 -100 0 0 {name=RD W=13 L=1 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} -300 -130 0 1 {name=l1 lab=VQ}
C {lab_pin.sym} -300 -70 0 1 {name=l2 lab=VQD}
T {CQ[47:0] vpp 44.7 x 23.1 um, 48 x 1.52 pF = 73 pF (each a
separate device, mult=1), shield/body on the substrate (VSS)} -160 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/vpp_cap.sym} -100 -100 0 0 {name=CQ[47:0] model=cap_vpp_44p7x23p1_pol1m1m2m3m4m5_noshield spiceprefix=X mult=1}
C {lab_pin.sym} -100 -130 0 1 {name=l3 lab=VQD}
C {lab_pin.sym} -100 -70 0 1 {name=l4 lab=VSSQ}
C {lab_pin.sym} -120 -90 0 0 {name=l5 lab=VSS}
T {CD, CD2: cap_mim_m3_1 (metal 3-4) and cap_mim_m3_2 (metal 4-5),
each 104 x 104 um, stacked in one footprint: ~43 pF VDD-VSS (>= 20 pF).
Two plates, not one: the anode's 3 V/0.3 ns edge pushes ~6 mA through
the pad and the 5 V bodies into VSS; 22 pF held VDD - VSS within
~68 mV peak-to-peak at a photon (ff_cold), 43 pF within ~42 mV.} 140 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -100 0 0 {name=CD model=cap_mim_m3_1 W=104 L=104 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -130 0 1 {name=l6 lab=VDDD}
C {lab_pin.sym} 200 -70 0 1 {name=l7 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_2.sym} 360 -100 0 0 {name=CD2 model=cap_mim_m3_2 W=104 L=104 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 -130 0 1 {name=l10 lab=VDDD}
C {lab_pin.sym} 360 -70 0 1 {name=l11 lab=VSS}
T {RDD res_generic_po W=14 L=1, ~3.4 Ohm, half of sqrt(2 nH / 43 pF)
= 6.8 Ohm (VDD and VSS bond wires in series against CD + CD2): the
undamped MIM rang at ~785 MHz with Q ~ 40 (second review of the circuit,
G5); here Q ~ 2. A larger R (Q ~ 1) lowers the power-up peak by ~5 mV
but lets a photon move VDD - VSS by 60 mV (budget 50), measured at ff_cold.} 140 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 200 -300 0 0 {name=RDD W=14 L=1 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -330 0 1 {name=l8 lab=VDD}
C {lab_pin.sym} 200 -270 0 1 {name=l9 lab=VDDD}
C {iopin.sym} 500 -300 0 0 {name=p1 lab=VQ}
C {iopin.sym} 500 -260 0 0 {name=p2 lab=VDD}
C {iopin.sym} 500 -220 0 0 {name=p3 lab=VSS}
C {iopin.sym} 500 -180 0 0 {name=p4 lab=VSSQ}
