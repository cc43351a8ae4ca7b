event: whole front end with the SPAD and the hold-off timer (d_cosim, Icarus)
* Architecture, "Benches": V_EX = 4 V, hold-off code 2, reset code 0.
* Supplies ramp with rst_n low (VQ, then VDD; the SPAD bias stands from the
* start, see below); gate rises; photon 1 from the armed state; photon 2
* while RSW conducts (photon 1's RESET); photon 3 from the armed state.
* The deck writes event.raw; benches/event_post.py computes event.ok and the
* figures from it (a measure that fails prints no figure).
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
* VQ from 0 ns, VDD from 15 ns, rst_n at 24 ns, gate at 27 ns; 1 pF SPAD
.param t_vq=0 t_vdd=15n t_rst=24n t_gate=27n cspad=1p
.option num_threads=1 method=gear

.include $ROOT/benches/frontend_env.sp

* photons: 0.5 ns, 50 ps edges. Photon 1 puts DOUT near a rising clock edge,
* midway between the synchroniser's falling sampling edges; photon 2 lands
* in photon 1's RESET while RSW conducts; photon 3 after 10 ns armed.
Vph ph 0 pwl(0 0
+ 48.5n 0 48.55n 1 49.0n 1 49.05n 0
+ 64.0n 0 64.05n 1 64.5n 1 64.55n 0
+ 108.5n 0 108.55n 1 109.0n 1 109.05n 0)
* hold-off code 2 (0010), reset code 0 (00)
Vh3 h3_a 0 0
Vh2 h2_a 0 0
Vh1 h1_a 0 {vdd}
Vh0 h0_a 0 0
Vr1 r1_a 0 0
Vr0 r0_a 0 0

* the timer through d_cosim: inputs then outputs in the module's port order, vectors MSB first
* delay = the routed timer's delay at this supply (benches/frontend_env.sp;
* 0.4 to 1.2 ns; with 10 ps the analog solver often stepped back behind the
* co-simulator, "XSPICE time is behind vtime")
.model timer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/quench_timer.vvp"] delay={timer_delay}
Atimer [clk rstn gate h3 h2 h1 h0 r1 r0 det] [rel_t rch_t force_t] timer

* every node, plus the two switches' drain currents for the shoot-through
* of the overlap definition (F7)
.save all @m.xdut.xqsw.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xrsw.msky130_fd_pr__nfet_g5v0d10v5[id]
.tran 2p 140n 0 20p
.control
set num_threads=1
run
write event.raw
.endc
.end
