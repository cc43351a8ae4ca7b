lshift_tb: lshift alone, quench edge IN rising -> OUTB falling, loads as in the front end
* Run: signoff sim signoff/lshift.toml lshift_tb --corner tt (on the extracted
* layout; add --schematic for the schematic).
* What it runs: one lshift. IN and INB come from complementary 1.8 V ({vdd})
* sources through 1 kOhm with 100 ps edges (the latch's outputs), the rising
* one leading the falling one by 0.2 ns on both edges, as the latch now makes
* them (review G1). VDD, VQ ideal; VSS and VSUB at 0.
* Loads: OUTB carries what lshift_q's OUTB (QHB) carries in the front end,
* qdrive's first gate (the NOR's pfet W=6 nf=2 under its GR pfet, and nfet
* W=1.5; GR held low) and 6 fF of wire; OUT carries what lshift_r's OUT (RH)
* carries, rdrive's three gates on IN (pfets W=4 and W=2, nfets W=2 and
* W=4 nf=2) and 6 fF of wire: the heavier of the two instances on each output.
*   2 ns   IN rises (quench request), 2.2 ns INB falls: OUTB falls, OUT rises
*   12 ns  INB rises, 12.2 ns IN falls (release): OUTB rises, OUT falls
* Prints (this deck, ns, between 50 % crossings: IN at VDD/2, outputs at VQ/2):
*   in_outb_fall_ns  IN rising -> OUTB falling (the quench edge; the row)
*   in_out_rise_ns   IN rising -> OUT rising
*   inb_outb_rise_ns INB rising -> OUTB rising (release)
*   inb_out_fall_ns  INB rising -> OUT falling
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/lshift.spice
.param vdd=1.8 vq=5.0
.option num_threads=1

* supplies
VDDS vdd 0 {vdd}
VQS vq 0 {vq}
* inputs: IN low, INB high (idle); quench request at 2 ns, release at 12 ns
VIN ins 0 pwl(0 0 2n 0 2.1n {vdd} 12.2n {vdd} 12.3n 0)
RIN ins in 1k
VINB inbs 0 pwl(0 {vdd} 2.2n {vdd} 2.3n 0 12n 0 12.1n {vdd})
RINB inbs inb 1k

XDUT in inb out outb vdd vq 0 0 lshift

* OUTB: qdrive's NOR input (GR low) and wire
XQP1 qy 0 vq vq sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 nrd=0.048 nrs=0.048 sa=0 sb=0 sd=0
XQP2 qx outb qy vq sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 nrd=0.048 nrs=0.048 sa=0 sb=0 sd=0
XQN1 qx outb 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.19 nrs=0.19 sa=0 sb=0 sd=0
XQN2 qx 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.097 nrs=0.097 sa=0 sb=0 sd=0
CWB outb 0 6f
* OUT: rdrive's gates on IN and wire
XRP0 ra out vq vq sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
XRN0 ra out 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XRPB rz out vq vq sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XRNB rz out 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
CWO out 0 6f

.save v(in) v(inb) v(out) v(outb) v(vdd) v(vq)
.control
set num_threads=1
tran 2p 20n
let hv = vecmax(v(vdd)) / 2
let hq = vecmax(v(vq)) / 2
meas tran t_qb trig v(in) val=$&hv rise=1 targ v(outb) val=$&hq fall=1
meas tran t_qo trig v(in) val=$&hv rise=1 targ v(out) val=$&hq rise=1
meas tran t_rb trig v(inb) val=$&hv rise=1 targ v(outb) val=$&hq rise=1
meas tran t_ro trig v(inb) val=$&hv rise=1 targ v(out) val=$&hq fall=1
let in_outb_fall_ns = t_qb * 1e9
let in_out_rise_ns = t_qo * 1e9
let inb_outb_rise_ns = t_rb * 1e9
let inb_out_fall_ns = t_ro * 1e9
echo "in_outb_fall_ns = $&in_outb_fall_ns"
echo "in_out_rise_ns = $&in_out_rise_ns"
echo "inb_outb_rise_ns = $&inb_outb_rise_ns"
echo "inb_out_fall_ns = $&inb_out_fall_ns"
.endc
.end
