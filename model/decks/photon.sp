model photon: one photon from the armed state on the drawn top (the reference)
* Written into the run folder by model/bench.py (fields @...@ as in
* blocks.sp). The SPAD bench model (benches/spad.sp) on the bench's bias:
* cathode at V_BD + V_EX through 10 Ohm with 10 nF. Logic as in blocks.sp up
* to ARMED (32 ns); the photon at 45 ns (0.5 ns, 50 ps edges), 13 ns armed;
* the latch holds the quench to the end (REL stays low).
.include @HEADER@
.include @NETLIST@
.include @ENV@
.include @SPAD@
.param vex=@VEX@ vbd=@VBD@ cj=@CJ@
.option num_threads=1 method=gear
Vcath cath_s 0 {vbd + vex}
Rcath cath_s cath 10
Ccath cath 0 10n
xspad cath an ph spad cj={cj}
Vph ph 0 pwl(0 0 45n 0 45.05n 1 45.5n 1 45.55n 0)
Vforce force_p 0 pwl(0 1 27n 1 27.1n 0)
Vrch rch_p 0 pwl(0 0 27n 0 27.1n 1 32n 1 32.1n 0)
Vrel rel_p 0 pwl(0 1 32n 1 32.1n 0)
.save v(an) v(anode) v(vqp) v(xdut.gq) v(dout) v(rel) i(v.xspad.vav)
.tran 2p 55n 0 20p
.control
set num_threads=1
run
write photon.raw
.endc
.end
