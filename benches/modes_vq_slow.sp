modes_vq_slow: the datasheet's power-up order with VQ rising over 1 us
* Architecture, "Benches": modes, the slowest VQ edge the datasheet states.
* As modes_order, in the datasheet's order (VQ first, then VDD, then rst_n
* and the gate): VQ rises from 0 to its corner value over 1 us (vq_ramp,
* set after the include; every other bench keeps frontend_env.sp's 15 ns),
* with VDD and the timer's outputs at 0 V all the while; VQ then stands
* alone for 100 ns (1000-1100 ns); then VDD over 7 ns,
* rst_n, the gate, and the scenario built for SPAD_CASE (modes_spad.vvp,
* used here with the bench's 1 pF SPAD): three armed photons at hold-off
* code 2, reset code 0, each after the last one's RESET, and no photon
* during the ramp. benches/modes_post.py prints case0_ok (exactly three
* DOUT rises, none before the first photon; each quenched; no overlap or
* shoot-through; the anode within 0.8 V of the rails; armed at the end; the
* on-chip VQ's 10-90 % rise at least 0.7 us), case0_charge_pc, vq_rise_ns
* and stress_v (the largest |Vgs|, |Vgd|, |Vgb| of the 5 V devices over
* the whole run); and, while VQ stands alone, from 50 ns after its ramp
* ends to the start of VDD's ramp (1050-1100 ns, from t_vq, vq_ramp and
* t_vdd below), vq_alone_ua (the largest |current| drawn from VQ's supply
* source Vvq, uA), vq_alone_anode_v (the anode pad's lowest level) and
* vq_alone_anode_below_vq_v (its largest distance below the on-chip VQ):
* the shifters define their state without VDD (QSW on, RSW off), so the
* anode is held at VQ and no buffer draws current.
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
* VQ from 0 ns to 1000 ns, alone until 1100 ns, VDD from 1100 ns (up at
* 1107 ns), rst_n at 1109 ns, the gate pin at 1112 ns (the scenario's own
* gate follows 5 ns after rst_n); 1 pF SPAD
.param t_vq=0 t_vdd=1100n t_rst=1109n t_gate=1112n cspad=1p
.option num_threads=1 method=gear

.include $ROOT/benches/frontend_env.sp
* the slow edge: 1 us, after the include (the last .param wins)
.param vq_ramp=1u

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
.model timer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/modes_spad.vvp"] delay={timer_delay}
Atimer [clk rstn gate h3 h2 h1 h0 r1 r0 det] [rel_t rch_t force_t ph_t cn1_t cn0_t] timer
.model d2ph dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=50p t_fall=50p
Aph [ph_t cn1_t cn0_t] [ph cn1 cn0] d2ph
Rph ph 0 1meg
Rcn1 cn1 0 1meg
Rcn0 cn0 0 1meg

.save v(an) v(ph) v(dout) v(rel) v(rch) v(force) v(cn1) v(cn0) v(vqp) v(vddp) v(vssp) v(vssqp) v(anode)
.save v(xdut.gq) v(xdut.gr) v(xdut.detb) v(xdut.sense) i(v.xspad.vav) i(vvq) i(vvdd)
.save @m.xdut.xqsw.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xrsw.msky130_fd_pr__nfet_g5v0d10v5[id]
* the nets on the drawn top's 5 V devices, for the stress figure (the post
* script fails if one it needs is not here)
.save v(xdut.qh) v(xdut.qhb) v(xdut.qin) v(xdut.qinb) v(xdut.rh) v(xdut.rhb) v(xdut.rin) v(xdut.rinb)
.save v(xdut.xdc_vqd) v(xdut.xlsq_na) v(xdut.xlsq_nb) v(xdut.xlsq_xa) v(xdut.xlsq_xb)
.save v(xdut.xlsr_na) v(xdut.xlsr_nb) v(xdut.xlsr_xa) v(xdut.xlsr_xb) v(xdut.xqd_x) v(xdut.xqd_na) v(xdut.xqd_grb) v(xdut.xqd_n1)
.save v(xdut.xrd_inbo) v(xdut.xrd_n1) v(xdut.xrd_n2) v(xdut.xrd_osok) v(xdut.xrd_rt) v(xdut.xrd_vc) v(xdut.xrd_z)
.save v(xdut.xqd_np) v(xdut.xrd_ah) v(xdut.xrd_al) v(xdut.xrd_done) v(xdut.xrd_doneb) v(xdut.xrd_nd1) v(xdut.xrd_nd2) v(xdut.xrd_nd3)
.save v(xdut.xrd_nr1) v(xdut.xrd_nz) v(xdut.xrd_reavb) v(xdut.reav) v(xdut.donelb) v(xdut.reavlb)
.tran 5p 1280n 0 50p
.control
set num_threads=1
run
write modes.raw
.endc
.end
