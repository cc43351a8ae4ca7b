rdrive_tb: rdrive alone: IN rising -> GR rising, the release once the anode is reset, the re-avalanche report, and the one-shot
* What it runs: two rdrives, each on its own supplies (VQ through its bond
* wire, 1 nH + 0.1 Ohm, with 100 pF on chip, the decap's place; VSS through
* its bond wire as VSSQ; VDD, the 1.8 V rail, ideal). IN (active high, from
* lshift_r.OUT in the front end) comes from a VQ-level source through 1 kOhm
* with 100 ps edges; GQ (QSW's gate) is held at VQ through 1 kOhm (QSW off),
* so the interlock lets RSW turn on. RHB (MNGK's gate; lshift_r.OUTB in the
* front end) is IN's complement, from a source of the same kind with the
* opposite edges. The outputs carry what they carry in
* the front end: REAV qdrive's MNR (nfet W=4 nf=2) and MPR (pfet W=3 nf=2)
* gates and 10 fF of wire; DONELB and REAVLB 20 fF each and a 1.8 V inverter
* input (the latch's MIDP/MIDN W 1/0.5 and MIRP/MIRN W 2/1).
* XDUT, the main one: ANODE carries what it carries in the front end: an off
* QSW (pfet_g5v0d10v5 W=64 nf=8, gate and source at VQ), 0.1 pF for the
* sense cascode's drain and wires, the bond wire (1 nH + 0.1 Ohm) to the pad
* (0.25 pF) and the SPAD (1 pF, 2 kOhm to its resting anode at 0 V). The
* anode starts at VQ, held there by the load QSW (on) until the quench's
* release at 4.8 ns (its gate rises to VQ by 4.9 ns), as in the front end,
* where the release precedes the reset; the run begins from that state (.ic).
*   5 ns    IN rises (RESET): Z falls, GR rises, RSW pulls ANODE down; below
*           the detector's trip DONE sets, GR falls: RSW lets go
*   25 ns   the SPAD avalanches (2 mA into the pad, 20 ns): the anode rises
*           back over the trip, REAV rises (the quench in the front end),
*           REAVLB falls
*   60 ns   IN falls: DONE clears, REAV falls
* XOS, the one-shot's copy: its anode is held by an avalanche that RSW cannot
* reset (4 V through 60 Ohm: 2.1-2.5 V with RSW on, above the detector's
* trip), as a stopped clock with such an avalanche would hold it.
*   5 ns    IN rises, held to 155 ns: the one-shot ends GR (F2)
* XTR, the detector's copy: IN low (RHB at VQ), VQ ideal, its anode on VTR, swept (DC) from
* 0.5 to 1.5 V before the transient (held at 0 V during it)
* Prints (this deck, ns; V):
*   in_gr_on_ns       IN rising through VQ/2 -> GR rising through VQ/2
*   anode_fall_ns     IN rising through VQ/2 -> ANODE (chip side) below 0.25 V
*   anode_at_release_v  |ANODE| (chip side) when GR falls through 1.0 V
*   release_ns        ANODE falling through 1.0 V -> GR falling through 1.0 V
*   donelb_ns         ANODE falling through 1.0 V -> DONELB falling through VDD/2
*   reav_ns           ANODE rising through 1.5 V (the avalanche) -> REAV rising through VQ/2
*                     (0 if REAV leads; the lead is reav_lead_ns)
*   reavlb_ns         REAV rising through VQ/2 -> REAVLB falling through VDD/2
*   oneshot_ns        XOS: GR above VQ/2 with IN held high (the one-shot's on-time, F2)
*   trip_v            XTR: the anode (DC) at which AL crosses VQ/2 (the detector's trip)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/rdrive.spice
.param vdd=1.8 vq=5.0
.option num_threads=1

* 1.8 V rail (both copies)
VDDS vdd 0 {vdd}

* ---- XDUT: supplies
VQS vqx 0 {vq}
LQ vqx vq1 1n
RQ vq1 vq 0.1
CQ vq 0 100p
LG vss vg1 1n
RG vg1 0 0.1
* inputs: IN low (armed) -> high at 5 ns -> low at 60 ns; GQ held at VQ
VIN ins 0 pwl(0 0 5n 0 5.1n {vq} 60n {vq} 60.1n 0)
RIN ins in 1k
VINB insb 0 pwl(0 {vq} 5n {vq} 5.1n 0 60n 0 60.1n {vq})
RINB insb inb 1k
RGQ vqx gq 1k

XDUT in gq gr anode vq vss 0 reav donelb reavlb vdd inb rdrive

* anode load as in the front end; QSW on until the release at 4.8 ns
VGQL gql 0 pwl(0 0 4.8n 0 4.9n {vq})
XQSW anode gql vq vq sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=64 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 nrd=0.0045 nrs=0.0045 sa=0 sb=0 sd=0
CSN anode 0 0.1p
LA anode a1 1n
RA a1 apad 0.1
CPAD apad 0 0.25p
CSPAD apad 0 1p
RSPAD apad 0 2k
* the avalanche after the reset: 2 mA into the pad from 25 ns for 20 ns
IAV 0 apad pwl(0 0 25n 0 25.05n 2m 45n 2m 45.05n 0)
.ic v(anode)={vq} v(apad)={vq} v(a1)={vq}

* output loads: REAV on qdrive's MNR and MPR gates and ~60 um of wire;
* DONELB and REAVLB on ~100 um of wire and the latch's input inverters
XLNR 0 reav 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
XLPR vq reav vq vq sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0
CREAV reav 0 10f
CDLB donelb 0 20f
XLDP dl1 donelb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XLDN dl1 donelb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0
CRLB reavlb 0 20f
XLRP rl1 reavlb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XLRN rl1 reavlb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0

* ---- XOS: the one-shot's copy, on its own supplies
VQS2 vqx2 0 {vq}
LQ2 vqx2 vq21 1n
RQ2 vq21 vq2 0.1
CQ2 vq2 0 100p
LG2 vss2 vg21 1n
RG2 vg21 0 0.1
VIN2 ins2 0 pwl(0 0 5n 0 5.1n {vq} 155n {vq} 155.1n 0)
RIN2 ins2 in2 1k
VINB2 insb2 0 pwl(0 {vq} 5n {vq} 5.1n 0 155n 0 155.1n {vq})
RINB2 insb2 inb2 1k
RGQ2 vqx2 gq2 1k

XOS in2 gq2 gr2 anode2 vq2 vss2 0 reav2 donelb2 reavlb2 vdd inb2 rdrive

* the avalanche held through RSW: 4 V behind 60 Ohm
VAV2 av2 0 4
RAV2 av2 anode2 60
CSN2 anode2 0 0.1p
CREAV2 reav2 0 20f
CDLB2 donelb2 0 20f
CRLB2 reavlb2 0 20f

* ---- XTR: the detector's DC trip
VTR tra 0 0
XTR 0 vqx grt tra vqx 0 0 reavt donelbt reavlbt vdd vqx rdrive

.save v(xtr.al) v(tra) v(vqx) v(in) v(gr) v(anode) v(vq) v(gq) v(reav) v(donelb) v(reavlb) v(vdd) v(in2) v(gr2) v(vq2)
.control
set num_threads=1
dc VTR 0.5 1.5 1m
let hqt = vecmax(v(vqx)) / 2
meas dc t_trip find v(tra) when v(xtr.al)=$&hqt fall=1
let trip_v = t_trip
echo "trip_v = $&trip_v"
tran 10p 170n
let hq = vecmax(v(vq)) / 2
let hd = vecmax(v(vdd)) / 2
meas tran t_on trig v(in) val=$&hq rise=1 targ v(gr) val=$&hq rise=1
meas tran t_an trig v(in) val=$&hq rise=1 targ v(anode) val=0.25 fall=1
meas tran v_rel find v(anode) when v(gr)=1.0 fall=1
meas tran t_rel trig v(anode) val=1.0 fall=1 targ v(gr) val=1.0 fall=1
meas tran t_dlb trig v(anode) val=1.0 fall=1 targ v(donelb) val=$&hd fall=1
meas tran t_rv trig v(anode) val=1.5 rise=1 td=20n targ v(reav) val=$&hq rise=1 td=20n
meas tran t_rlb trig v(reav) val=$&hq rise=1 td=20n targ v(reavlb) val=$&hd fall=1 td=20n
meas tran t_os trig v(gr2) val=$&hq rise=1 targ v(gr2) val=$&hq fall=1
let in_gr_on_ns = t_on * 1e9
let anode_fall_ns = t_an * 1e9
let anode_at_release_v = abs(v_rel)
let release_ns = t_rel * 1e9
let donelb_ns = t_dlb * 1e9
* REAV may rise before the anode reaches 1.5 V (the trip is near 1 V): the
* row judges the lag, a lead counts as none and is printed apart
let reav_ns = t_rv * 1e9
let reav_lead_ns = 0
if reav_ns < 0
  let reav_lead_ns = -reav_ns
  let reav_ns = 0
end
let reavlb_ns = t_rlb * 1e9
let oneshot_ns = t_os * 1e9
echo "in_gr_on_ns = $&in_gr_on_ns"
echo "anode_fall_ns = $&anode_fall_ns"
echo "anode_at_release_v = $&anode_at_release_v"
echo "release_ns = $&release_ns"
echo "donelb_ns = $&donelb_ns"
echo "reav_ns = $&reav_ns"
echo "reav_lead_ns = $&reav_lead_ns"
echo "reavlb_ns = $&reavlb_ns"
echo "oneshot_ns = $&oneshot_ns"
.endc
.end
