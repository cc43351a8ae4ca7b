drivers_tb: lshift x2 + qdrive + rdrive + decap, quench / release / held reset / three short RESETs
* Dev bench (helper "drivers"). Run: cd benches/blocks && ngspice -b drivers_tb.sp
* Sequence: VQ ramps 1-11 ns (requests low, armed); 20 ns quench request -> QSW on;
* 40 ns release: quench request off and reset request on together -> QSW off, then RSW on;
* reset request held 100 ns -> the one-shot ends RSW; 160/185/210 ns: three 20 ns RESETs 5 ns apart.
* Figures (.meas in seconds unless the name says _ns, _v, _ohm, _ua):
*  lsq_/lsr_*: lshift IN (VDD/2) -> OUT/OUTB (VQ/2); lshift_max_ns the worst of the eight
*  qd_in_gq_on/off: qdrive IN -> GQ (quench / release edge); rd_in_gr_on/off: rdrive IN -> GR
*  anode_rise: 10 % VQ -> VQ - 0.3 V; anode_fall: VQ - 0.25 V -> 0.25 V (chip side; _pad = SPAD side)
*  overshoot_*_v: anode max during quench minus VQ; overlap_v: max over t of
*  min(VQ - GQ - |Vtp|, GR - VSSQ - Vtn), > 0 is overlap; shoot_ua: max of min(|I_QSW|, |I_RSW|)
*  oneshot_on: GR on-time with the reset request held; rst1-3_on: GR on-time of the 20 ns RESETs;
*  os_recover: RESET end -> C1 below 0.05 V (these on Xro, below); stress_v: max |Vgs|,|Vgd|,|Vgb| of
*  the 5 V devices listed below (every device of rdrive), from 15 ns
* rdrive lets RSW go once the anode is reset (its detector and DONE latch), so on Xrd the held request
* and the three RESETs end within a nanosecond: the one-shot's figures come from Xro, a copy whose
* anode is held by an avalanche that RSW cannot reset (4 V behind 60 Ohm), with the same request
* sequence at VQ level. REAV joins rdrive to qdrive; DONELB and REAVLB carry 20 fF each (the
* front end's wire estimate; no latch here); the copies' REAV inputs are low (idle).
* rdrive's RHB (MNGK's gate) is Xlr's OUTB on Xrd, as in the front end; on the copies Xrr and Xro
* a source that is the complement of their IN.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/lshift.spice
.include ../../build/xschem/qdrive.spice
.include ../../build/xschem/rdrive.spice
.include ../../build/xschem/decap.spice
.param vdd=1.8 vq=5.0
* temperature: 27 C by default; signoff sets the corner's
.option num_threads=1
.option method=gear

* ---- supplies: VDD ideal; VQ and VSSQ through 1 nH + 0.1 Ohm bond wires; VQ ramps up over 10 ns
* (the ramp end rings the bond wire against the decap: a bench artifact, so stress is taken from 15 ns on)
Vdd vdd 0 {vdd}
Vq vqx 0 pwl(0 0 1n 0 11n {vq})
Lq vqx vq1 1n
Rq vq1 vq 0.1
Lg vssq vg1 1n
Rg vg1 0 0.1

* ---- bench logic sources (100 ps edges, 1 kOhm) into real 1.8 V inverters
* quench request: on 20 ns, off 40 ns (release)
Vqr qsrc 0 pwl(0 0 20n 0 20.1n {vdd} 40n {vdd} 40.1n 0)
* reset request: on at release (40 ns) held 100 ns; then three 20 ns RESETs with 5 ns gaps
Vrr rsrc 0 pwl(0 0 40n 0 40.1n {vdd} 140n {vdd} 140.1n 0
+ 160n 0 160.1n {vdd} 180n {vdd} 180.1n 0
+ 185n 0 185.1n {vdd} 205n {vdd} 205.1n 0
+ 210n 0 210.1n {vdd} 230n {vdd} 230.1n 0)
Rqs qsrc qa 1k
Rrs rsrc ra 1k
* qa -> QINB -> QIN ; ra -> RINB -> RIN (latch-like output inverters)
Xq1n qinb qa 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
Xq1p qinb qa vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
Xq2n qin qinb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
Xq2p qin qinb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
Xr1n rinb ra 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
Xr1p rinb ra vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
Xr2n rin rinb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
Xr2p rin rinb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

* ---- the blocks (leaf VSS = VSSQ, VSUB = substrate = bench ground)
Xlq qin qinb lqo lqob vdd vq vssq 0 lshift
Xlr rin rinb lro lrob vdd vq vssq 0 lshift
Xqd lqo gr gq anode vq vssq 0 reav qdrive
Xrd lro gq gr anode vq vssq 0 reav donelb reavlb vdd lrob rdrive
Cdlb donelb 0 20f
Crlb reavlb 0 20f
Xdc vq vdd 0 vssq decap


* ---- switch resistances: copies of qdrive and rdrive with the switch held on, anode 0.1 V from its rail
* (rdrive's copy no longer holds RSW on: with its anode below the detector's trip, DONE sets and GR
* falls at once, so rsw_ohm reads the switch off)
* (on an ideal VQ copy; read 10 ns after the enable edges, well inside the one-shot)
Vqi vqi 0 pwl(0 0 1n 0 11n {vq})
Vqen qen 0 pwl(0 0 15n 0 15.1n {vq})
Vqin qinx 0 pwl(0 0 15n 0 15.1n {vq})
* Xrr's RHB: the complement of its IN (qen), following the VQ ramp until 15 ns
Vqenb qenb 0 pwl(0 0 1n 0 11n {vq} 15n {vq} 15.1n 0)
Xqr qinx 0 gqx aq vqi 0 0 0 qdrive
Vaq aq vqi -0.1
Xrr qen vqi grx ar vqi 0 0 reavx donelbx reavlbx vdd qenb rdrive
Var ar 0 0.1

* ---- the one-shot's copy: the reset request of Xrd (held 100 ns from 40 ns, then three 20 ns
* RESETs 5 ns apart) at VQ level, the anode held at 2.1-2.5 V by an avalanche through RSW
Vro ros 0 pwl(0 0 40n 0 40.1n {vq} 140n {vq} 140.1n 0
+ 160n 0 160.1n {vq} 180n {vq} 180.1n 0
+ 185n 0 185.1n {vq} 205n {vq} 205.1n 0
+ 210n 0 210.1n {vq} 230n {vq} 230.1n 0)
Rro ros ron 1k
* its RHB: the complement of that request (high from the VQ ramp on, low in each RESET)
Vrob robs 0 pwl(0 0 1n 0 11n {vq} 40n {vq} 40.1n 0 140n 0 140.1n {vq}
+ 160n {vq} 160.1n 0 180n 0 180.1n {vq}
+ 185n {vq} 185.1n 0 205n 0 205.1n {vq}
+ 210n {vq} 210.1n 0 230n 0 230.1n {vq})
Rrob robs robn 1k
Xro ron vqi gro aro vqi 0 0 reavo donelbo reavlbo vdd robn rdrive
Vavo avo 0 4
Ravo avo aro 60

* ---- anode: chip side holds the rest (sense cascode drain, ~0.1 pF); SPAD 1 pF + pad 0.25 pF behind 1 nH + 0.1 Ohm
Csense anode 0 0.1p
La anode a1 1n
Ra a1 apad 0.1
Cspad apad 0 1p
Cpad apad 0 0.25p
Rbleed apad 0 10Meg

.save v(vdd) v(vqx) v(vq) v(vssq) v(qin) v(rin) v(qinb) v(rinb) v(lqo) v(lqob) v(lro) v(lrob) v(gq) v(gr) v(anode) v(apad)
+ v(ron) v(gro) v(xro.vc)
+ i(Vaq) i(Var) v(xqd.x) v(xqd.na) v(xqd.grb) v(xqd.n1) v(xrd.z) v(xrd.vc) v(xrd.osok) v(xrd.inbo) v(xrd.rt) v(xrd.n1) v(xrd.n2) i(Vq)
+ v(xrd.al) v(xrd.ah) v(xrd.done) v(xrd.doneb) v(xrd.nd1) v(xrd.nd2) v(xrd.nd3) v(xrd.nz) v(xrd.nr1) v(xrd.reavb)
+ v(reav) v(donelb) v(reavlb)
+ @m.xqd.xmqsw.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrd.xmrsw.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xqd.xmqsw.msky130_fd_pr__pfet_g5v0d10v5[vth] @m.xrd.xmrsw.msky130_fd_pr__nfet_g5v0d10v5[vth]

* ---- lshift delays, IN (VDD/2) -> OUT/OUTB (VQ/2), both edges, both instances
.meas tran lsq_out_r trig v(qin) val={vdd/2} rise=1 td=15n targ v(lqo) val={vq/2} rise=1 td=15n
.meas tran lsq_outb_f trig v(qin) val={vdd/2} rise=1 td=15n targ v(lqob) val={vq/2} fall=1 td=15n
.meas tran lsq_out_f trig v(qin) val={vdd/2} fall=1 td=15n targ v(lqo) val={vq/2} fall=1 td=15n
.meas tran lsq_outb_r trig v(qin) val={vdd/2} fall=1 td=15n targ v(lqob) val={vq/2} rise=1 td=15n
.meas tran lsr_out_r trig v(rin) val={vdd/2} rise=1 td=15n targ v(lro) val={vq/2} rise=1 td=15n
.meas tran lsr_outb_f trig v(rin) val={vdd/2} rise=1 td=15n targ v(lrob) val={vq/2} fall=1 td=15n
.meas tran lsr_out_f trig v(rin) val={vdd/2} fall=1 td=15n targ v(lro) val={vq/2} fall=1 td=15n
.meas tran lsr_outb_r trig v(rin) val={vdd/2} fall=1 td=15n targ v(lrob) val={vq/2} rise=1 td=15n
* ---- qdrive: IN (lshift_q.OUT, VQ/2) -> GQ (VQ/2): quench edge (GQ falls) and release edge (GQ rises)
.meas tran qd_in_gq_on trig v(lqo) val={vq/2} rise=1 td=15n targ v(gq) val={vq/2} fall=1 td=15n
.meas tran qd_in_gq_off trig v(lqo) val={vq/2} fall=1 td=15n targ v(gq) val={vq/2} rise=1 td=15n
* ---- rdrive: IN (lshift_r.OUT, VQ/2) -> GR (VQ/2): release edge (waits for GQ), and IN falling -> GR falling
.meas tran rd_in_gr_on trig v(lro) val={vq/2} rise=1 td=15n targ v(gr) val={vq/2} rise=1 td=15n
* (IN falling -> GR falling on Xro, the first short RESET: on Xrd GR has fallen long before IN)
.meas tran rd_in_gr_off trig v(ron) val={vq/2} fall=1 td=150n targ v(gro) val={vq/2} fall=1 td=150n
* ---- whole paths from the 1.8 V requests
.meas tran qin_to_gq trig v(qin) val={vdd/2} rise=1 td=15n targ v(gq) val={vq/2} fall=1 td=15n
.meas tran qin_to_gq_off trig v(qin) val={vdd/2} fall=1 td=15n targ v(gq) val={vq/2} rise=1 td=15n
.meas tran rin_to_gr trig v(rin) val={vdd/2} rise=1 td=15n targ v(gr) val={vq/2} rise=1 td=15n
* ---- anode rise 10 % -> VQ - 0.3 V and fall VQ - 0.25 V -> 0.25 V (chip side); reset from RIN
.meas tran anode_rise trig v(anode) val={0.1*vq} rise=1 td=15n targ v(anode) val={vq-0.3} rise=1 td=15n
.meas tran anode_rise_pad trig v(apad) val={0.1*vq} rise=1 td=15n targ v(apad) val={vq-0.3} rise=1 td=15n
.meas tran anode_fall trig v(anode) val={vq-0.25} fall=1 td=38n targ v(anode) val=0.25 fall=1 td=38n
.meas tran anode_fall_pad trig v(apad) val={vq-0.25} fall=1 td=38n targ v(apad) val=0.25 fall=1 td=38n
.meas tran rin_to_anode_low trig v(rin) val={vdd/2} rise=1 td=15n targ v(apad) val=0.25 fall=1 td=38n
.meas tran anode_max max v(anode) from=20n to=40n
.meas tran apad_max max v(apad) from=20n to=40n
.meas tran apad_min min v(apad) from=40n to=60n
.meas tran anode_min min v(anode) from=40n to=60n
.meas tran gr_bump_quench max v(gr) from=20n to=40n
.meas tran osok_min min v(xrd.osok) from=15n to=240n
.meas tran vq_max max v(vq) from=15n to=240n
.meas tran vq_min min v(vq) from=15n to=240n
* ---- one-shot: GR on-time while the reset request is held 100 ns; three 20 ns RESETs 5 ns apart
.meas tran oneshot_on trig v(gro) val={vq/2} rise=1 td=38n targ v(gro) val={vq/2} fall=1 td=38n
.meas tran rst1_on trig v(gro) val={vq/2} rise=1 td=150n targ v(gro) val={vq/2} fall=1 td=150n
.meas tran rst2_on trig v(gro) val={vq/2} rise=1 td=183n targ v(gro) val={vq/2} fall=1 td=183n
.meas tran rst3_on trig v(gro) val={vq/2} rise=1 td=208n targ v(gro) val={vq/2} fall=1 td=208n
.meas tran vc_at_rst2 find v(xro.vc) at=185n
.meas tran vc_at_rst3 find v(xro.vc) at=210n
.meas tran vc_peak_rst1 max v(xro.vc) from=160n to=182n
.meas tran os_recover trig v(ron) val={vq/2} fall=1 td=175n targ v(xro.vc) val=0.05 fall=1 td=180n

.control
set num_threads=1
tran 10p 240n
let vtp = abs(mean(@m.xqd.xmqsw.msky130_fd_pr__pfet_g5v0d10v5[vth]))
let vtn = mean(@m.xrd.xmrsw.msky130_fd_pr__nfet_g5v0d10v5[vth])
* overlap: both switches driven past their own thresholds at once; figure = max over t of min(VQ-GQ-|Vtp|, GR-Vtn) (> 0 is overlap)
let oq = v(vq) - v(gq) - vtp
let orr = v(gr) - v(vssq) - vtn
let omin = (oq + orr - abs(oq - orr)) / 2
let overlap_v = vecmax(omin)
* shoot-through: current through both switches at once
let iqs = abs(@m.xqd.xmqsw.msky130_fd_pr__pfet_g5v0d10v5[id])
let irs = abs(@m.xrd.xmrsw.msky130_fd_pr__nfet_g5v0d10v5[id])
let ishoot = (iqs + irs - abs(iqs - irs)) / 2
let shoot_ua = vecmax(ishoot) * 1e6
* stress: |Vgs|, |Vgd|, |Vgb| of every 5 V device (gate node against each other terminal), from 15 ns on
let win = time gt 15n
let m1 = vecmax(abs(v(gq) - v(vq)) * win)
let m2 = vecmax(abs(v(gq) - v(anode)) * win)
let m3 = vecmax(abs(v(gr) - v(anode)) * win)
let m4 = vecmax(abs(v(gr) - v(vssq)) * win)
let m5 = vecmax(abs(v(gr)) * win)
let m6 = vecmax(abs(v(gr) - v(vq)) * win)
let m7 = vecmax(abs(v(lqo) - v(vq)) * win)
let m8 = vecmax(abs(v(lqo) - v(lqob)) * win)
let m9 = vecmax(abs(v(lro) - v(vq)) * win)
let m10 = vecmax(abs(v(lro) - v(lrob)) * win)
let m11 = vecmax(abs(v(lqob) - v(vq)) * win)
let m12 = vecmax(abs(v(lrob) - v(vq)) * win)
let m13 = vecmax(abs(v(lqob) - v(vssq)) * win)
let m14 = vecmax(abs(v(lqob)) * win)
let m15 = vecmax(abs(v(lqo) - v(xqd.na)) * win)
let m16 = vecmax(abs(v(lqo) - v(xqd.n1)) * win)
let m17 = vecmax(abs(v(gr) - v(xqd.grb)) * win)
let m18 = vecmax(abs(v(xqd.grb) - v(xqd.na)) * win)
let m19 = vecmax(abs(v(xqd.x) - v(vq)) * win)
let m20 = vecmax(abs(v(xqd.x) - v(gq)) * win)
let m21 = vecmax(abs(v(xqd.x) - v(vssq)) * win)
let m22 = vecmax(abs(v(xqd.x)) * win)
let m23 = vecmax(abs(v(lro) - v(xrd.inbo)) * win)
let m24 = vecmax(abs(v(lro) - v(vssq)) * win)
let m25 = vecmax(abs(v(lro)) * win)
let m26 = vecmax(abs(v(lro) - v(xrd.z)) * win)
let m27 = vecmax(abs(v(lro) - v(xrd.n1)) * win)
let m28 = vecmax(abs(v(lro) - v(xrd.n2)) * win)
let m29 = vecmax(abs(v(xrd.inbo) - v(vq)) * win)
let m30 = vecmax(abs(v(xrd.inbo) - v(xrd.rt)) * win)
let m31 = vecmax(abs(v(xrd.inbo) - v(xrd.vc)) * win)
let m32 = vecmax(abs(v(xrd.inbo) - v(vssq)) * win)
let m33 = vecmax(abs(v(xrd.inbo)) * win)
let m34 = vecmax(abs(v(xrd.vc) - v(vq)) * win)
let m35 = vecmax(abs(v(xrd.vc) - v(xrd.osok)) * win)
let m36 = vecmax(abs(v(xrd.vc) - v(vssq)) * win)
let m37 = vecmax(abs(v(xrd.vc)) * win)
let m38 = vecmax(abs(v(gq) - v(xrd.z)) * win)
let m39 = vecmax(abs(v(gq) - v(xrd.n1)) * win)
let m40 = vecmax(abs(v(gq)) * win)
let m41 = vecmax(abs(v(xrd.osok) - v(vq)) * win)
let m42 = vecmax(abs(v(xrd.osok) - v(xrd.z)) * win)
let m43 = vecmax(abs(v(xrd.osok) - v(xrd.n2)) * win)
let m44 = vecmax(abs(v(xrd.osok) - v(vssq)) * win)
let m45 = vecmax(abs(v(xrd.osok)) * win)
let m46 = vecmax(abs(v(xrd.z) - v(vq)) * win)
let m47 = vecmax(abs(v(xrd.z) - v(gr)) * win)
let m48 = vecmax(abs(v(xrd.z) - v(vssq)) * win)
let m49 = vecmax(abs(v(xrd.z)) * win)
let m50 = vecmax(abs(v(lqo) - v(vssq)) * win)
let m51 = vecmax(abs(v(lrob) - v(vssq)) * win)
let m52 = vecmax(abs(v(lqo)) * win)
let m53 = vecmax(abs(v(lrob)) * win)
let m54 = vecmax(abs(v(qin) - v(lqob)) * win)
let m55 = vecmax(abs(v(qinb) - v(lqo)) * win)
let m56 = vecmax(abs(v(rin) - v(lrob)) * win)
let m57 = vecmax(abs(v(rinb) - v(lro)) * win)
let m58 = vecmax(abs(v(lro) - v(vq)) * win)
let m59 = vecmax(abs(v(xqd.grb) - v(vq)) * win)
let m60 = vecmax(abs(v(xqd.grb) - v(xqd.n1)) * win)
let m61 = vecmax(abs(v(xqd.grb) - v(vssq)) * win)
let m62 = vecmax(abs(v(xqd.grb)) * win)
let m63 = vecmax(abs(v(xqd.na) - v(xqd.x)) * win)
let m64 = vecmax(abs(v(xqd.na) - v(vq)) * win)
let m65 = vecmax(abs(v(xqd.na) - v(vssq)) * win)
let m66 = vecmax(abs(v(xqd.na)) * win)
* rdrive: the gate of each of its devices against that device's drain, source and body, the pairs not
* above (the anode detector, the DONE latch, MZD/MZP, MNZK, MNGK, REAV's gates and the down-shifters)
let m67 = vecmax(abs(v(gq) - v(xrd.nz)) * win)
let m68 = vecmax(abs(v(anode) - v(xrd.al)) * win)
let m69 = vecmax(abs(v(anode) - v(vq)) * win)
let m70 = vecmax(abs(v(anode) - v(vssq)) * win)
let m71 = vecmax(abs(v(anode)) * win)
let m72 = vecmax(abs(v(xrd.al) - v(xrd.ah)) * win)
let m73 = vecmax(abs(v(xrd.al) - v(vq)) * win)
let m74 = vecmax(abs(v(xrd.al) - v(vssq)) * win)
let m75 = vecmax(abs(v(xrd.al)) * win)
let m76 = vecmax(abs(v(lro) - v(xrd.doneb)) * win)
let m77 = vecmax(abs(v(lro) - v(xrd.nd1)) * win)
let m78 = vecmax(abs(v(gr) - v(xrd.doneb)) * win)
let m79 = vecmax(abs(v(gr) - v(xrd.nd3)) * win)
let m80 = vecmax(abs(v(xrd.al) - v(xrd.nd3)) * win)
let m81 = vecmax(abs(v(gr) - v(xrd.nd2)) * win)
let m82 = vecmax(abs(v(xrd.done) - v(xrd.nd1)) * win)
let m83 = vecmax(abs(v(xrd.done) - v(vssq)) * win)
let m84 = vecmax(abs(v(xrd.done)) * win)
let m85 = vecmax(abs(v(lro) - v(xrd.nd2)) * win)
let m86 = vecmax(abs(v(xrd.al) - v(xrd.nd2)) * win)
let m87 = vecmax(abs(v(xrd.done) - v(xrd.doneb)) * win)
let m88 = vecmax(abs(v(xrd.done) - v(xrd.nd2)) * win)
let m89 = vecmax(abs(v(xrd.done) - v(vq)) * win)
let m90 = vecmax(abs(v(xrd.doneb) - v(vq)) * win)
let m91 = vecmax(abs(v(xrd.doneb) - v(vssq)) * win)
let m92 = vecmax(abs(v(xrd.doneb)) * win)
let m93 = vecmax(abs(v(xrd.doneb) - v(xrd.z)) * win)
let m94 = vecmax(abs(v(xrd.doneb) - v(xrd.nz)) * win)
let m95 = vecmax(abs(v(xrd.done) - v(xrd.n1)) * win)
let m96 = vecmax(abs(v(xrd.done) - v(xrd.reavb)) * win)
let m97 = vecmax(abs(v(xrd.done) - v(xrd.nr1)) * win)
let m98 = vecmax(abs(v(xrd.ah) - v(xrd.nr1)) * win)
let m99 = vecmax(abs(v(xrd.ah) - v(vssq)) * win)
let m100 = vecmax(abs(v(xrd.ah)) * win)
let m101 = vecmax(abs(v(xrd.ah) - v(xrd.reavb)) * win)
let m102 = vecmax(abs(v(xrd.ah) - v(vq)) * win)
let m103 = vecmax(abs(v(xrd.reavb) - v(reav)) * win)
let m104 = vecmax(abs(v(xrd.reavb) - v(vq)) * win)
let m105 = vecmax(abs(v(xrd.reavb) - v(vssq)) * win)
let m106 = vecmax(abs(v(xrd.reavb)) * win)
let m107 = vecmax(abs(v(xrd.done) - v(donelb)) * win)
let m108 = vecmax(abs(v(xrd.done) - v(vdd)) * win)
let m109 = vecmax(abs(v(reav) - v(reavlb)) * win)
let m110 = vecmax(abs(v(reav) - v(vdd)) * win)
let m111 = vecmax(abs(v(reav)) * win)
* MNGK: RHB (lrob) against GR (against VSSQ and the body: m51, m53)
let m112 = vecmax(abs(v(lrob) - v(gr)) * win)
let allm = vector(112)
let allm[0] = m1
let allm[1] = m2
let allm[2] = m3
let allm[3] = m4
let allm[4] = m5
let allm[5] = m6
let allm[6] = m7
let allm[7] = m8
let allm[8] = m9
let allm[9] = m10
let allm[10] = m11
let allm[11] = m12
let allm[12] = m13
let allm[13] = m14
let allm[14] = m15
let allm[15] = m16
let allm[16] = m17
let allm[17] = m18
let allm[18] = m19
let allm[19] = m20
let allm[20] = m21
let allm[21] = m22
let allm[22] = m23
let allm[23] = m24
let allm[24] = m25
let allm[25] = m26
let allm[26] = m27
let allm[27] = m28
let allm[28] = m29
let allm[29] = m30
let allm[30] = m31
let allm[31] = m32
let allm[32] = m33
let allm[33] = m34
let allm[34] = m35
let allm[35] = m36
let allm[36] = m37
let allm[37] = m38
let allm[38] = m39
let allm[39] = m40
let allm[40] = m41
let allm[41] = m42
let allm[42] = m43
let allm[43] = m44
let allm[44] = m45
let allm[45] = m46
let allm[46] = m47
let allm[47] = m48
let allm[48] = m49
let allm[49] = m50
let allm[50] = m51
let allm[51] = m52
let allm[52] = m53
let allm[53] = m54
let allm[54] = m55
let allm[55] = m56
let allm[56] = m57
let allm[57] = m58
let allm[58] = m59
let allm[59] = m60
let allm[60] = m61
let allm[61] = m62
let allm[62] = m63
let allm[63] = m64
let allm[64] = m65
let allm[65] = m66
let allm[66] = m67
let allm[67] = m68
let allm[68] = m69
let allm[69] = m70
let allm[70] = m71
let allm[71] = m72
let allm[72] = m73
let allm[73] = m74
let allm[74] = m75
let allm[75] = m76
let allm[76] = m77
let allm[77] = m78
let allm[78] = m79
let allm[79] = m80
let allm[80] = m81
let allm[81] = m82
let allm[82] = m83
let allm[83] = m84
let allm[84] = m85
let allm[85] = m86
let allm[86] = m87
let allm[87] = m88
let allm[88] = m89
let allm[89] = m90
let allm[90] = m91
let allm[91] = m92
let allm[92] = m93
let allm[93] = m94
let allm[94] = m95
let allm[95] = m96
let allm[96] = m97
let allm[97] = m98
let allm[98] = m99
let allm[99] = m100
let allm[100] = m101
let allm[101] = m102
let allm[102] = m103
let allm[103] = m104
let allm[104] = m105
let allm[105] = m106
let allm[106] = m107
let allm[107] = m108
let allm[108] = m109
let allm[109] = m110
let allm[110] = m111
let allm[111] = m112
let stress_v = vecmax(allm)
* worst lshift delay over both instances and both edges (control-side copies of the lsq_/lsr_ measures)
let hd = vecmax(v(vdd)) / 2
let hq = vecmax(v(vqx)) / 2
meas tran k1 trig v(qin) val=$&hd rise=1 td=15n targ v(lqo) val=$&hq rise=1 td=15n
meas tran k2 trig v(qin) val=$&hd rise=1 td=15n targ v(lqob) val=$&hq fall=1 td=15n
meas tran k3 trig v(qin) val=$&hd fall=1 td=15n targ v(lqo) val=$&hq fall=1 td=15n
meas tran k4 trig v(qin) val=$&hd fall=1 td=15n targ v(lqob) val=$&hq rise=1 td=15n
meas tran k5 trig v(rin) val=$&hd rise=1 td=15n targ v(lro) val=$&hq rise=1 td=15n
meas tran k6 trig v(rin) val=$&hd rise=1 td=15n targ v(lrob) val=$&hq fall=1 td=15n
meas tran k7 trig v(rin) val=$&hd fall=1 td=15n targ v(lro) val=$&hq fall=1 td=15n
meas tran k8 trig v(rin) val=$&hd fall=1 td=15n targ v(lrob) val=$&hq rise=1 td=15n
let kk = vector(8) * 0
let kk[0] = k1
let kk[1] = k2
let kk[2] = k3
let kk[3] = k4
let kk[4] = k5
let kk[5] = k6
let kk[6] = k7
let kk[7] = k8
let lshift_max_ns = vecmax(kk) * 1e9
echo "lshift_max_ns = $&lshift_max_ns"
meas tran iqsw find i(Vaq) at=25n
meas tran irsw find i(Var) at=25n
let qsw_ohm = 0.1 / abs(iqsw)
let rsw_ohm = 0.1 / abs(irsw)
meas tran apx max v(apad) from=20n to=40n
meas tran anx max v(anode) from=20n to=40n
let overshoot_pad_v = apx - vecmax(v(vqx))
let overshoot_anode_v = anx - vecmax(v(vqx))
echo "overshoot_pad_v = $&overshoot_pad_v"
echo "overshoot_anode_v = $&overshoot_anode_v"
meas tran iqidle avg i(Vq) from=235n to=240n
let iq_idle_ua = abs(iqidle) * 1e6
echo "iq_idle_ua = $&iq_idle_ua"
echo "qsw_ohm = $&qsw_ohm"
echo "rsw_ohm = $&rsw_ohm"
echo "vtn = $&vtn"
echo "vtp = $&vtp"
echo "overlap_v = $&overlap_v"
echo "shoot_ua = $&shoot_ua"
echo "stress_v = $&stress_v"
echo "stress_anode_qsw_v = $&m2"
echo "stress_anode_rsw_v = $&m3"
echo "stress_rail_v = $&m1"
.endc
.end
