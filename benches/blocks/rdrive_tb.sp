rdrive_tb: rdrive alone, reset edge IN rising -> GR rising, and the one-shot with IN held high
* What it runs: one rdrive. IN (active high, from lshift_r.OUT in the front end)
* comes from a VQ-level source through 1 kOhm with 100 ps edges; GQ (QSW's
* gate) is held at VQ through 1 kOhm (QSW off), so the interlock lets RSW turn
* on. VQ is fed through its bond wire (1 nH + 0.1 Ohm) with 100 pF on chip (the
* decap's place), VSS through its bond wire (1 nH + 0.1 Ohm) as VSSQ. ANODE
* carries what it carries in the front end: an off QSW (pfet_g5v0d10v5 W=64
* nf=8, gate and source at VQ), 0.1 pF for the sense cascode's drain and
* wires, the bond wire (1 nH + 0.1 Ohm) to the pad (0.25 pF) and the SPAD
* (1 pF, 2 kOhm to its resting anode at 0 V). The anode starts at VQ (held
* there by QSW in the front end): the run begins from that state (.ic).
*   5 ns    IN rises (RESET): INBO falls, Z falls, GR rises, RSW pulls ANODE down
*   155 ns  IN falls: the one-shot has ended GR long before (stopped-clock case)
* Prints (this deck, ns):
*   in_gr_on_ns     IN rising through VQ/2 -> GR rising through VQ/2
*   anode_fall_ns   IN rising through VQ/2 -> ANODE (chip side) below 0.25 V
*   oneshot_ns      GR above VQ/2 with IN held high (the one-shot's on-time, F2)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/rdrive.spice
.param vdd=1.8 vq=5.0
.option num_threads=1

* supplies
VQS vqx 0 {vq}
LQ vqx vq1 1n
RQ vq1 vq 0.1
CQ vq 0 100p
LG vss vg1 1n
RG vg1 0 0.1
* inputs: IN low (armed) -> high at 5 ns, held to 155 ns; GQ held at VQ
VIN ins 0 pwl(0 0 5n 0 5.1n {vq} 155n {vq} 155.1n 0)
RIN ins in 1k
RGQ vqx gq 1k

XDUT in gq gr anode vq vss 0 rdrive

* anode load as in the front end
XQSW anode vq vq vq sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=64 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 nrd=0.0045 nrs=0.0045 sa=0 sb=0 sd=0
CSN anode 0 0.1p
LA anode a1 1n
RA a1 apad 0.1
CPAD apad 0 0.25p
CSPAD apad 0 1p
RSPAD apad 0 2k
.ic v(anode)={vq} v(apad)={vq} v(a1)={vq}

.save v(in) v(gr) v(anode) v(vq) v(gq)
.control
set num_threads=1
tran 10p 170n
let hq = vecmax(v(vq)) / 2
meas tran t_on trig v(in) val=$&hq rise=1 targ v(gr) val=$&hq rise=1
meas tran t_an trig v(in) val=$&hq rise=1 targ v(anode) val=0.25 fall=1
meas tran t_os trig v(gr) val=$&hq rise=1 targ v(gr) val=$&hq fall=1
let in_gr_on_ns = t_on * 1e9
let anode_fall_ns = t_an * 1e9
let oneshot_ns = t_os * 1e9
echo "in_gr_on_ns = $&in_gr_on_ns"
echo "anode_fall_ns = $&anode_fall_ns"
echo "oneshot_ns = $&oneshot_ns"
.endc
.end
