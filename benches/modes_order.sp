modes_order: the reverse supply order, VDD first with VDD alone for 1 us
* Architecture, "Benches": modes, the other supply order (F3). As modes,
* with the scenario built for the power-up case alone: VDD from 10 ns, VQ only from
* 1000 ns (VDD alone for 1 us), a photon at 500 ns in that gap (it cannot
* be quenched: the datasheet's power-up order is VQ, VDD, SPAD bias); then
* rst_n, gate and one armed photon. benches/modes_post.py prints case0_ok
* and case0_charge_pc.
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
* VDD from 10 ns (after the timer has put out its reset state: REL high), VQ
* only from 1000 ns, rst_n at 1020 ns, the gate pin at 1022 ns
* (the scenario's own gate follows); 1 pF SPAD
.param t_vq=1000n t_vdd=10n t_rst=1020n t_gate=1022n cspad=1p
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
.model timer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/modes_order.vvp"] delay={timer_delay}
Atimer [clk rstn gate h3 h2 h1 h0 r1 r0 det] [rel_t rch_t force_t ph_t cn1_t cn0_t] timer
.model d2ph dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=50p t_fall=50p
Aph [ph_t cn1_t cn0_t] [ph cn1 cn0] d2ph
Rph ph 0 1meg
Rcn1 cn1 0 1meg
Rcn0 cn0 0 1meg

.save v(an) v(ph) v(dout) v(rel) v(rch) v(cn1) v(cn0) v(vqp) v(vssqp) v(xdut.gq) v(xdut.gr) v(xdut.detb) i(v.xspad.vav)
.save @m.xdut.xqsw.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xrsw.msky130_fd_pr__nfet_g5v0d10v5[id]
.tran 5p 1200n 0 50p
.control
set num_threads=1
run
write modes.raw
.endc
.end
