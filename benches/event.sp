event: whole front end with the SPAD and the hold-off timer (d_cosim, Icarus)
* Architecture, "Benches": V_EX = 4 V, hold-off code 2, reset code 0.
* Supplies ramp with rst_n low (VQ, then VDD; the SPAD bias stands from the
* start, see below); gate rises; four photons:
*   1  from the armed state;
*   2  in photon 1's RESET, the instant the SPAD is back above breakdown
*      (the anode falling through V_EX + 50 mV as the reset switch pulls it
*      down): the earliest an avalanche can start in a RESET;
*   3  from the armed state;
*   4  in RESET's tail (photon 3's), 1 ns after REL falls, RCH still high.
* The timer runs inside benches/stim/event_top.sv beside a scheduler that
* places photons 2 and 4 from the timer's own edges in this run.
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
* midway between the synchroniser's falling sampling edges; photon 3 lands
* long after photon 2's RESET, armed. Photons 2 and 4 come from the
* scheduler (below) and join them in Bph.
Vph ph_pwl 0 pwl(0 0
+ 48.5n 0 48.55n 1 49.0n 1 49.05n 0
+ 108.5n 0 108.55n 1 109.0n 1 109.05n 0)
* hold-off code 2 (0010), reset code 0 (00)
Vh3 h3_a 0 0
Vh2 h2_a 0 0
Vh1 h1_a 0 {vdd}
Vh0 h0_a 0 0
Vr1 r1_a 0 0
Vr0 r0_a 0 0

* the timer and the photon scheduler through d_cosim: inputs then outputs in
* the module's port order, vectors MSB first
* delay = the routed timer's delay at this supply (benches/frontend_env.sp;
* 0.4 to 1.2 ns; with 10 ps the analog solver often stepped back behind the
* co-simulator, "XSPICE time is behind vtime")
.model timer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/event_top.vvp"] delay={timer_delay}
Atimer [clk rstn gate h3 h2 h1 h0 r1 r0 det] [rel_t rch_t force_t ph2_en ph4] timer

* photon 2: a 0.5 ns pulse from the instant the SPAD's bias passes V_BD +
* 50 mV (abv rises) while the scheduler's window ph2_en is open; the
* bench's own logic, every delay 1 ps but the pulse's 0.5 ns width
Babv abv_a 0 V = V(cath) - V(an)
.model a2d_bd adc_bridge in_low={vbd+0.05} in_high={vbd+0.05} rise_delay=1p fall_delay=1p
Aabv [abv_a] [abv] a2d_bd
.model dly05 d_buffer rise_delay=0.5n fall_delay=1p input_load=0
Adly abv abv_d dly05
.model inv1p d_inverter rise_delay=1p fall_delay=1p input_load=0
Ainv abv_d abv_dn inv1p
.model and1p d_and rise_delay=1p fall_delay=1p input_load=0
Aand [ph2_en abv abv_dn] ph2 and1p
.model or1p d_or rise_delay=1p fall_delay=1p input_load=0
Aor [ph2 ph4] ph_d or1p
.model d2ph dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=50p t_fall=50p
Aph [ph_d] [ph_dig] d2ph
Bph ph 0 V = max(V(ph_pwl), V(ph_dig))

* every node, plus the two switches' drain currents for the shoot-through
* of the overlap definition (F7)
.save all @m.xdut.xqsw.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xrsw.msky130_fd_pr__nfet_g5v0d10v5[id]
.tran 2p 160n 0 20p
.control
set num_threads=1
run
write event.raw
.endc
.end
