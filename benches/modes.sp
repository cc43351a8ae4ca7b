modes: mode changes of the whole front end, VQ first with VQ alone for 1 us
* Architecture, "Benches": modes (the project's own rows). As event (whole
* front end, SPAD, timer through d_cosim), with the timer inside
* benches/stim/modes_top.sv beside a scenario that drives its gate, codes
* and clock and fires the photons (hold-off code 2):
*   case 0  VQ from 0 ns, VDD only from 1000 ns (VQ alone for 1 us), a
*           photon at 500 ns in that gap; then rst_n, gate, one armed photon
*   case 1  gate low while armed, and again while in hold; a photon after each
*   case 2  reset code 3, a photon 4 ns into each of three RESETs
*           (second review of the plan, case 2: the one-shot restarts)
*   case 3  the clock stops 7 ns into a code-3 RESET for 200 ns; then a photon
* benches/modes_post.py prints caseN_ok and caseN_charge_pc for each case.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/sense.spice
.include ../build/xschem/latch.spice
.include ../build/xschem/lshift.spice
.include ../build/xschem/qdrive.spice
.include ../build/xschem/rdrive.spice
.include ../build/xschem/decap.spice
.include $ROOT/spice/quench_fe.spice
.include $ROOT/benches/spad.sp
.param vdd=1.8 vq=5.0
.param vbd=20 vex=4
* VQ from 0 ns, VDD from 1000 ns, rst_n at 1010 ns, the gate pin at 1012 ns
* (the scenario's own gate follows); 1 pF SPAD
.param t_vq=0 t_vdd=1000n t_rst=1010n t_gate=1012n cspad=1p
.option num_threads=1 method=gear

.include $ROOT/benches/frontend_env.sp

* code pins of the bench are unused (the scenario sets the codes)
Vh3 h3_a 0 0
Vh2 h2_a 0 0
Vh1 h1_a 0 0
Vh0 h0_a 0 0
Vr1 r1_a 0 0
Vr0 r0_a 0 0

* the timer and the scenario through d_cosim (inputs, then outputs, in the
* module's port order); photon pulses 0 / 1 V with 50 ps edges; case_no as
* two 0 / 1 V nodes for the post script
* delay = the routed timer's delay at this supply (benches/frontend_env.sp;
* 0.4 to 1.2 ns; with 10 ps the analog solver often stepped back behind the
* co-simulator, "XSPICE time is behind vtime")
.model timer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/modes_top.vvp"] delay={timer_delay}
Atimer [clk rstn gate h3 h2 h1 h0 r1 r0 det] [rel_t rch_t force_t ph_t cn1_t cn0_t] timer
.model d2ph dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=50p t_fall=50p
Aph [ph_t cn1_t cn0_t] [ph cn1 cn0] d2ph
Rph ph 0 1meg
Rcn1 cn1 0 1meg
Rcn0 cn0 0 1meg

.save v(an) v(ph) v(dout) v(rel) v(rch) v(cn1) v(cn0) v(vqp) v(vssqp) v(xdut.gq) v(xdut.gr) v(xdut.detb) i(v.xspad.vav)
.save @m.xdut.xqsw.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xrsw.msky130_fd_pr__nfet_g5v0d10v5[id]
.tran 5p 1900n 0 50p
.control
set num_threads=1
run
write modes.raw
.endc
.end
