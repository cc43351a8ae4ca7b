holdoff: held time at hold-off codes 1, 8 and 15, five DOUT phases each
* Architecture, "Benches": as event (whole front end, SPAD, timer through
* d_cosim), reset code 0. Photons are placed from the corner's own
* photon-to-DOUT delay, measured in this very run (second review of the
* circuit, G4): the timer runs inside benches/stim/holdoff_top.sv beside a
* photon scheduler, which fires a calibration photon at 45 ns from the
* armed state, takes tdout from its DOUT, and fires each later photon so
* that its DOUT lands 0.05 ns before and 0.05 ns after a falling clock edge
* (the synchroniser's first sampling edge), and 1.25, 2.5 (the rising edge)
* and 3.75 ns after one: five photons a code. benches/holdoff_post.py prints
* codeN_ns, the held time farthest from 5h ns, each DOUT's signed phase to
* its falling edge, and place_err_ns, the largest distance of a DOUT from
* its aimed phase (the bench reached the case it claims).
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

* code pins: 1 (0001) until 216 ns, 8 (1000) until 545 ns, then 15 (1111);
* each change falls while the front end is armed. Reset code 0.
Vh3 h3_a 0 pwl(0 0 216n 0 216.1n {vdd})
Vh2 h2_a 0 pwl(0 0 545n 0 545.1n {vdd})
Vh1 h1_a 0 pwl(0 0 545n 0 545.1n {vdd})
Vh0 h0_a 0 pwl(0 {vdd} 216n {vdd} 216.1n 0 545n 0 545.1n {vdd})
Vr1 r1_a 0 0
Vr0 r0_a 0 0

* the timer and the photon scheduler through d_cosim (inputs, then outputs,
* in the module's port order); photon pulses 0 / 1 V with 50 ps edges
* delay = the routed timer's delay at this supply (benches/frontend_env.sp;
* 0.4 to 1.2 ns; with 10 ps the analog solver often stepped back behind the
* co-simulator, "XSPICE time is behind vtime"), plus 5 ps: the scheduler's
* photons leave Icarus on its 10 ps ticks, and with the delay a multiple of
* 10 ps (1.19 ns at 1.62 V) a photon could land on the analog solver's 20 ps
* steps from a clock edge, a few 1e-21 s from its own breakpoint ("Timestep
* too small" at 959.72 ns at ss_cold); the 5 ps keeps every timer output off
* that grid and makes each held time 5 ps longer, the pessimistic side
.model timer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/holdoff_top.vvp"] delay={timer_delay + 5p}
Atimer [clk rstn gate h3 h2 h1 h0 r1 r0 det] [rel_t rch_t force_t ph_t] timer
.model d2ph dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=50p t_fall=50p
Aph [ph_t] [ph] d2ph
Rph ph 0 1meg

.tran 2p 1055n 0 20p
.save v(an) v(dout) v(rel) v(clk_a) v(ph) i(v.xspad.vav)
.control
set num_threads=1
run
write holdoff.raw
.endc
.end
