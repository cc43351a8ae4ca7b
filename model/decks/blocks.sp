model blocks: the drawn top at the corner, probed for the model's parameters
* Written into the run folder by model/bench.py, which fills in the @...@
* fields (the corner's header and netlist, this folder's env.sp, V_EX, R_s,
* C_j) and reads blocks.raw.
* Sequence (ns): 0-22 supplies ramp in OFF (REL, FORCE high); 27 FORCE falls,
* RCH rises (RESET, the anode falls through RSW); 32 REL and RCH fall (ARMED);
* 40 the probe steps to V_EX: the passive rise through R_s into C_a
* (time constant, detection and loop delays, QSW's gate edge), then QUENCH;
* 46 the probe stops; 50 release (REL and RCH rise): reset time; 54-57 the
* probe at V_EX again with RSW on: RSW's on-resistance at the held
* avalanche's current; 57 REL falls, 62 RCH falls (RESET's tail, one cycle
* after REL, as the timer gives it): GR falls, the held anode rises to the
* trip and DOUT rises (a count of an arrival in RESET, H2), then QUENCH.
* The release at 50 ns also gives REL's request -> the anode below V_EX
* (the SPAD above breakdown again, the reset switch's window opens).
.include @HEADER@
.include @NETLIST@
.include @ENV@
.param vex=@VEX@ rs=@RS@ cj=@CJ@
.option num_threads=1 method=gear
* anode probe: the SPAD's avalanche branch with its state always on,
* I = max(V_x - V(an), 0) / R_s (V_x stands for V_CA - V_BD), and its C_j
Vx vx 0 pwl(0 0 40n 0 40.05n {vex} 46n {vex} 46.05n 0 54n 0 54.05n {vex} 70n {vex})
Bav 0 an I = max(V(vx) - V(an), 0) / {rs}
Cj an 0 {cj}
* logic levels (0/1, 100 ps edges)
Vforce force_p 0 pwl(0 1 27n 1 27.1n 0)
Vrch rch_p 0 pwl(0 0 27n 0 27.1n 1 32n 1 32.1n 0 50n 0 50.1n 1 62n 1 62.1n 0)
Vrel rel_p 0 pwl(0 1 32n 1 32.1n 0 50n 0 50.1n 1 57n 1 57.1n 0)
.save v(an) v(anode) v(vx) v(vqp) v(vssqp) v(xdut.gq) v(xdut.gr) v(dout) v(rel) v(xdut.detb)
+ v(rel_v) v(rch_v)
.tran 2p 68n 0 20p
.control
set num_threads=1
run
write blocks.raw
.endc
.end
