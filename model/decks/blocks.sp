model blocks: the top at the corner, probed for the model's parameters
* Written into the run folder by model/bench.py, which fills in the @...@
* fields (the corner's header and netlist, this folder's env.sp, V_EX, R_s,
* C_j) and reads blocks.raw.
* Sequence (ns): 0-22 supplies ramp in OFF (REL, FORCE high); 27 FORCE falls,
* RCH rises (RESET, the anode falls through RSW); 32 REL and RCH fall (ARMED);
* 40 the probe steps to V_EX: the passive rise through R_s into C_a
* (time constant, detection and loop delays, QSW's gate edge), then QUENCH;
* 46 the probe stops; 50 REL and RCH rise with no avalanche: the reset time
* and REL's request -> GR's fall by DONE on an idle anode; 55 REL falls,
* 60 RCH falls (reset code 0 and RESET's tail, as the timer gives them):
* ARMED; 64 the probe steps to V_EX again: an armed count, QUENCH, the anode
* at VQ, and the probe stays on; 72 REL and RCH rise: the anode falls through
* RSW and the probe avalanches the instant the anode passes below V_EX (the
* SPAD re-biased: an arrival at the window's opening), held through RSW
* until rdrive's detector sets DONE and GR falls (the release); then the
* held anode rises, REAV turns QSW on and the latch counts it (DOUT, a held
* count). From that release: REL's request -> the anode below V_EX,
* REL's request -> GR's fall, GR's fall -> DOUT and -> QSW's onset, and the
* held avalanche's quench. REL and RCH stay high to the end (no timer).
.include @HEADER@
.include @NETLIST@
.include @ENV@
.param vex=@VEX@ rs=@RS@ cj=@CJ@
.option num_threads=1 method=gear
* anode probe: the SPAD's avalanche branch with its state always on,
* I = max(V_x - V(an), 0) / R_s (V_x stands for V_CA - V_BD), and its C_j
Vx vx 0 pwl(0 0 40n 0 40.05n {vex} 46n {vex} 46.05n 0 64n 0 64.05n {vex} 82n {vex})
Bav 0 an I = max(V(vx) - V(an), 0) / {rs}
Cj an 0 {cj}
* logic levels (0/1, 100 ps edges)
Vforce force_p 0 pwl(0 1 27n 1 27.1n 0)
Vrch rch_p 0 pwl(0 0 27n 0 27.1n 1 32n 1 32.1n 0 50n 0 50.1n 1 60n 1 60.1n 0 72n 0 72.1n 1)
Vrel rel_p 0 pwl(0 1 32n 1 32.1n 0 50n 0 50.1n 1 55n 1 55.1n 0 72n 0 72.1n 1)
.save v(an) v(anode) v(vx) v(vqp) v(vssqp) v(xdut.gq) v(xdut.gr) v(dout) v(rel) v(xdut.detb)
+ v(rel_v) v(rch_v)
.tran 2p 82n 0 20p
.control
set num_threads=1
run
write blocks.raw
.endc
.end
