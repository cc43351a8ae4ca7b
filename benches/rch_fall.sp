rch_fall: a photon that lands as RCH falls at the end of RESET's tail
* A photon may land at any time: one that lands as RCH falls, with the
* reset driver's DONE still set, restarts the anode just as RCH lets the
* latch go and the latch's set reaches the quench shifter. This bench puts
* such a photon's onset at toff ns from RCH's fall through VDD/2 (the
* sweep sets toff with signoff's at, -0.6 to 0.6 ns) and judges the 5 V
* devices' stress over the whole run, power-up included.
* As the event bench (benches/frontend_env.sp: supplies, grounds and the
* anode behind 1 nH and 0.1 Ohm, 0.25 pF of pad; the bench SPAD, 1 pF,
* 2 kOhm, V_BD 20 V, V_EX 4 V), at hold-off code 1 and reset code 0:
*   1  an armed photon at 48.5 ns (as the event bench's photon 1);
*   2  in photon 1's RESET tail, fired toff + 5 ns - ph_lead after REL's
*      fall (RCH falls one cycle, 5 ns, after REL; both come through the
*      same bridges), so that its onset comes toff ns from RCH's fall.
* ph_lead is the photon's onset lag less RCH's bridge and wire lag;
* benches/rch_fall_post.py measures both edges in this run and prints the
* onset's distance from its aim (place_err_ns).
* The deck writes rch_fall.raw; benches/rch_fall_post.py prints rch_fall.ok
* (photon 2 counted once and quenched, as the event bench judges a photon
* in RESET), its quench time, its offset and the stress.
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
* photon 2's onset from RCH's fall through VDD/2, in ns (the sweep's value)
.param toff=0
.param ph_lead=-0.051
.param t_aim={toff}
.option num_threads=1 method=gear

.include $ROOT/benches/frontend_env.sp

* photon 1: 0.5 ns, 50 ps edges, DOUT near a rising clock edge, midway
* between the synchroniser's falling sampling edges (as the event bench's)
Vph ph_pwl 0 pwl(0 0 48.5n 0 48.55n 1 49.0n 1 49.05n 0)
* hold-off code 1 (0001), reset code 0 (00)
Vh3 h3_a 0 0
Vh2 h2_a 0 0
Vh1 h1_a 0 0
Vh0 h0_a 0 {vdd}
Vr1 r1_a 0 0
Vr0 r0_a 0 0

* the timer and the window through d_cosim: inputs then outputs in the
* module's port order, vectors MSB first; delay as the event bench's
.model timer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/rch_fall_top.vvp"] delay={timer_delay}
Atimer [clk rstn gate h3 h2 h1 h0 r1 r0 det] [rel_t rch_t force_t tail_en] timer

* photon 2: a 0.5 ns pulse that starts toff + 5 ns - ph_lead after REL's
* fall while tail_en is open; the bench's own logic, every other delay 1 ps
.model dly_tail d_inverter rise_delay={5n + t_aim * 1n - ph_lead * 1n} fall_delay=1p input_load=0
Arelf rel_t relf dly_tail
.model dly05 d_buffer rise_delay=0.5n fall_delay=1p input_load=0
Arelf5 relf relf5 dly05
.model inv1p d_inverter rise_delay=1p fall_delay=1p input_load=0
Arelf5n relf5 relf5n inv1p
.model and1p d_and rise_delay=1p fall_delay=1p input_load=0
Aand [tail_en relf relf5n] ph_d and1p
.model d2ph dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=50p t_fall=50p
Aph [ph_d] [ph_dig] d2ph
Bph ph 0 V = max(V(ph_pwl), V(ph_dig))

* every node, for the stress of every 5 V device, and the two switches'
* drain currents (overlap and shoot-through, as the event bench)
.save all @m.xdut.xqsw.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xrsw.msky130_fd_pr__nfet_g5v0d10v5[id]
.tran 2p 100n 0 20p
.control
set num_threads=1
run
write rch_fall.raw
.endc
.end
