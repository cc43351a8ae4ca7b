lockup: photons across RESET with a SPAD of low series resistance (H6)
* Design review of the drawn front end, H6: a SPAD of low series resistance
* whose avalanche, landing early in RESET, holds the anode through RSW near
* or above the detection threshold, so that the latch never sees SENSE clear
* and, once RSW lets go, the anode rises unquenched and the avalanche holds
* itself with both switches off. Architecture, "Sequence": an arrival in
* RESET is counted once and no state leaves both switches off with the
* anode held up while the timer waits.
* As modes_spad (supplies, rst_n, gate, the timer beside a scenario through
* d_cosim), with the SPAD of the review's case: series resistance 500 Ohm,
* 1 pF, V_EX = 4 V, and 3 pF of board capacitance on its anode side, before
* the bond wire. The scenario (benches/stim/lockup_top.sv, hold-off code 2)
* runs reset code 0, then code 3: for each, a reference photon that times
* RESET, then five cases, each an armed photon, a photon at one point of its
* RESET (just after REL rises, 2.7 ns after, the middle, just before REL
* falls, inside RCH's time after REL's fall) and an armed photon after it.
* benches/lockup_post.py judges behaviour only and prints lockup.ok, a
* figure for each code and case, the counts of photons, avalanches and DOUT
* rises, and dead_ns: the longest time both switches were off while the
* anode stood above the trip.
* The sweep (make lockup) sets rspad, cspad, cboard and vex with --at.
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
* VQ from 0 ns, VDD from 15 ns, rst_n at 24 ns, gate at 27 ns; a 1 pF SPAD
* (the swept values in plain numbers: the sweep's table reads them back)
.param t_vq=0 t_vdd=15n t_rst=24n t_gate=27n cspad=1e-12
.option num_threads=1 method=gear

.include $ROOT/benches/frontend_env.sp

* the review's SPAD (after the include: the last .param wins): 500 Ohm in
* series, 3 pF of board on the anode side (to the board's ground)
.param rspad=500 cboard=3e-12
* a 1 aF floor lets the sweep ask for no board at all
Cboard an 0 {max(cboard, 1e-18)}

* code pins of the bench are unused (the scenario sets the codes)
Vh3 h3_a 0 0
Vh2 h2_a 0 0
Vh1 h1_a 0 0
Vh0 h0_a 0 0
Vr1 r1_a 0 0
Vr0 r0_a 0 0

* the timer and the scenario through d_cosim (inputs, then outputs, in the
* module's port order); photon pulses 0 / 1 V with 50 ps edges; case_no as
* four 0 / 1 V nodes for the post script
* delay = the routed timer's delay at this supply (benches/frontend_env.sp);
* the photon pulses share it, so each photon keeps its place against REL
.model timer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/lockup_top.vvp"] delay={timer_delay}
Atimer [clk rstn gate h3 h2 h1 h0 r1 r0 det] [rel_t rch_t force_t ph_t cn3_t cn2_t cn1_t cn0_t] timer
.model d2ph dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=50p t_fall=50p
Aph [ph_t cn3_t cn2_t cn1_t cn0_t] [ph cn3 cn2 cn1 cn0] d2ph
Rph ph 0 1meg
Rcn3 cn3 0 1meg
Rcn2 cn2 0 1meg
Rcn1 cn1 0 1meg
Rcn0 cn0 0 1meg

.save v(an) v(ph) v(dout) v(rel) v(rch) v(cn3) v(cn2) v(cn1) v(cn0) v(vqp) v(vssqp) v(xdut.gq) v(xdut.gr) v(xdut.detb) i(v.xspad.vav)
.save @m.xdut.xqsw.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xrsw.msky130_fd_pr__nfet_g5v0d10v5[id]
* the scenario ends near 1.3 us (longer when cases lock up and the gate
* releases them); the post script needs its end marker, case 12
.tran 5p 1600n 0 50p
.control
set num_threads=1
run
write lockup.raw
.endc
.end
