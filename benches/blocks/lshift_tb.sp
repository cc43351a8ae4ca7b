lshift_tb: lshift alone, the quench edge (INB rising -> OUTB rising) and the reset edge, loads as in the front end
* Run: signoff sim signoff/lshift.toml lshift_tb --corner tt (on the extracted
* layout; add --schematic for the schematic).
* The cell is used twice in the top: xlsr straight (IN = RIN, OUT = RH, the
* reset request) and xlsq swapped (IN = QINB, INB = QIN, OUTB = QH, the
* quench request), so that the cell's power-up state (OUT low, OUTB high)
* is RSW off and QSW on. Each request's edge is an output rising as its
* latch node is pulled down: QH = OUTB as INB rises, RH = OUT as IN rises.
* What it runs: one lshift. IN and INB come from complementary 1.8 V ({vdd})
* sources through 1 kOhm with 100 ps edges (the latch's outputs), the rising
* one leading the falling one by 0.2 ns on both edges, as the latch makes
* them (review G1). VDD, VQ ideal; VSS and VSUB at 0.
* Loads: OUTB carries what xlsq's OUTB (QH) carries in the front end,
* qdrive's first gate on IN (the NAND's pfet W=2 and its nfet W=4 nf=2 over
* the GRB nfet, GR low so GRB high) and 6 fF of wire; OUT carries what
* xlsr's OUT (RH) carries, rdrive's three gates on IN (pfets W=4 and W=2,
* nfets W=2 and W=4 nf=2) and 6 fF of wire.
*   0 ns   IN high, INB low: XA low, OUT high, OUTB low
*   2 ns   INB rises, 2.2 ns IN falls: XB falls, OUTB rises (quench edge of xlsq)
*   12 ns  IN rises, 12.2 ns INB falls: XA falls, OUT rises (reset edge of xlsr)
* Prints (this deck, ns, between 50 % crossings: inputs at VDD/2, outputs at VQ/2):
*   inb_outb_rise_ns INB rising -> OUTB rising (QH's rise, the quench edge; the row)
*   in_out_rise_ns   IN rising -> OUT rising (RH's rise, reset start)
*   in_outb_fall_ns  IN rising -> OUTB falling (QH's fall, release)
*   inb_out_fall_ns  INB rising -> OUT falling (RH's fall, reset end)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/lshift.spice
.param vdd=1.8 vq=5.0
.option num_threads=1

* supplies
VDDS vdd 0 {vdd}
VQS vq 0 {vq}
* inputs: IN high, INB low at first; INB up at 2 ns, IN up again at 12 ns
VIN ins 0 pwl(0 {vdd} 2.2n {vdd} 2.3n 0 12n 0 12.1n {vdd})
RIN ins in 1k
VINB inbs 0 pwl(0 0 2n 0 2.1n {vdd} 12.2n {vdd} 12.3n 0)
RINB inbs inb 1k

XDUT in inb out outb vdd vq 0 0 lshift

* OUTB: qdrive's NAND on IN (GRB high) and wire
XQPA qa outb vq vq sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XQPB qa vq vq vq sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XQNA qa outb qn 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
XQNB qn vq 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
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
meas tran t_qr trig v(inb) val=$&hv rise=1 targ v(outb) val=$&hq rise=1
meas tran t_ro trig v(in) val=$&hv rise=1 targ v(out) val=$&hq rise=1
meas tran t_qf trig v(in) val=$&hv rise=1 targ v(outb) val=$&hq fall=1
meas tran t_rf trig v(inb) val=$&hv rise=1 targ v(out) val=$&hq fall=1
let inb_outb_rise_ns = t_qr * 1e9
let in_out_rise_ns = t_ro * 1e9
let in_outb_fall_ns = t_qf * 1e9
let inb_out_fall_ns = t_rf * 1e9
echo "inb_outb_rise_ns = $&inb_outb_rise_ns"
echo "in_out_rise_ns = $&in_out_rise_ns"
echo "in_outb_fall_ns = $&in_outb_fall_ns"
echo "inb_out_fall_ns = $&inb_out_fall_ns"
.endc
.end
