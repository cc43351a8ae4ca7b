qdrive_tb: qdrive alone, quench edges IN rising -> GQ falling and REAV rising -> GQ falling, QSW loaded as in the front end
* What it runs: one qdrive. IN (active high, from lshift_q.OUT = QH in the front end)
* comes from a VQ-level source through 1 kOhm with 100 ps edges; GR (RSW's
* gate) is held low through 1 kOhm, so the interlock lets QSW turn on. REAV
* (rdrive's re-avalanche report, driven there by a W 4 / 2 inverter) comes
* from a VQ-level source through 1 kOhm with 100 ps edges too, low while IN
* quenches and releases. VQ is
* fed through its bond wire (1 nH + 0.1 Ohm) with 100 pF on chip (the decap's
* place). ANODE carries what it carries in the front end: an off RSW
* (nfet_g5v0d10v5 W=24 nf=4, gate at 0), 0.1 pF for the sense cascode's
* drain and wires, then the bond wire (1 nH + 0.1 Ohm) to the pad (0.25 pF)
* and the SPAD (1 pF, 2 kOhm to its resting anode at 0 V).
*   5 ns   IN rises (quench request): NA falls, X rises, GQ falls, QSW pulls ANODE to VQ
*   25 ns  IN falls (release): GQ rises, QSW lets go
*   30 ns  REAV rises (an avalanche in RESET, IN and GR low): GQ falls, QSW on
*   40 ns  REAV falls: GQ rises
* Prints (this deck, ns):
*   in_gq_on_ns   IN rising through VQ/2 -> GQ falling through VQ/2 (a row)
*   reav_gq_ns    REAV rising through VQ/2 -> GQ falling through VQ/2 (a row)
*   in_gq_off_ns  IN falling through VQ/2 -> GQ rising through VQ/2
*   anode_rise_ns IN rising through VQ/2 -> ANODE (chip side) at VQ - 0.3 V
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/qdrive.spice
.param vdd=1.8 vq=5.0
.option num_threads=1

* supplies
VQS vqx 0 {vq}
LQ vqx vq1 1n
RQ vq1 vq 0.1
CQ vq 0 100p
* inputs: IN low (idle) -> high at 5 ns -> low at 25 ns; GR held low
VIN ins 0 pwl(0 0 5n 0 5.1n {vq} 25n {vq} 25.1n 0)
RIN ins in 1k
VGR grs 0 0
RGR grs gr 1k
* REAV low -> high at 30 ns -> low at 40 ns
VRV rvs 0 pwl(0 0 30n 0 30.1n {vq} 40n {vq} 40.1n 0)
RRV rvs reav 1k

XDUT in gr gq anode vq 0 0 reav qdrive

* anode load as in the front end
XRSW anode 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0.0121 nrs=0.0121 sa=0 sb=0 sd=0
CSN anode 0 0.1p
LA anode a1 1n
RA a1 apad 0.1
CPAD apad 0 0.25p
CSPAD apad 0 1p
RSPAD apad 0 2k

.save v(in) v(gq) v(anode) v(vq) v(gr) v(reav)
.control
set num_threads=1
tran 5p 50n
let hq = vecmax(v(vq)) / 2
let top = vecmax(v(vq)) - 0.3
meas tran t_on trig v(in) val=$&hq rise=1 targ v(gq) val=$&hq fall=1
meas tran t_off trig v(in) val=$&hq fall=1 targ v(gq) val=$&hq rise=1
meas tran t_an trig v(in) val=$&hq rise=1 targ v(anode) val=$&top rise=1
meas tran t_rv trig v(reav) val=$&hq rise=1 targ v(gq) val=$&hq fall=1 td=28n
let in_gq_on_ns = t_on * 1e9
let in_gq_off_ns = t_off * 1e9
let anode_rise_ns = t_an * 1e9
let reav_gq_ns = t_rv * 1e9
echo "in_gq_on_ns = $&in_gq_on_ns"
echo "in_gq_off_ns = $&in_gq_off_ns"
echo "anode_rise_ns = $&anode_rise_ns"
echo "reav_gq_ns = $&reav_gq_ns"
.endc
.end
