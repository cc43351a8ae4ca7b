model poisson: the whole front end under seeded Poisson photons (transistor points of make linearity)
* Written by model/poisson.py, which fills in the @...@ fields: the corner's
* header and netlist (those of the model bench's run at tt: the drawn top's
* extraction, or the schematic top for a --schematic run), the
* project's root, the hold-off code pins and the photon pulses. As the event
* bench (benches/event.sp): the bench environment benches/frontend_env.sp,
* the SPAD bench model, V_EX = 4 V, the timer rtl/quench_timer.sv through
* d_cosim; reset code 0. Photons (0.5 ns, 50 ps edges) from 45 ns, when the
* front end has been armed since RESET's tail ended (RCH falls at 40 ns). Largest step 10 ps:
* with 20 ps the 300 Mcps point lost its time step at a photon's edge
* (docs/failures.md).
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/spad.sp
.param vbd=@VBD@ vex=@VEX@
.param t_vq=0 t_vdd=15n t_rst=24n t_gate=27n cspad=@CJ@
.option num_threads=1 method=gear
.include @ROOT@/benches/frontend_env.sp
Vph ph 0 pwl(@PHOTONS@)
Vh3 h3_a 0 @H3@
Vh2 h2_a 0 @H2@
Vh1 h1_a 0 @H1@
Vh0 h0_a 0 @H0@
Vr1 r1_a 0 0
Vr0 r0_a 0 0
.model timer d_cosim simulation="ivlng" sim_args=["./timer.vvp"] delay={timer_delay}
Atimer [clk rstn gate h3 h2 h1 h0 r1 r0 det] [rel_t rch_t force_t] timer
.save v(dout) v(rel) v(an) v(ph) i(v.xspad.vav)
.tran 2p @TSTOP@ 0 10p
.control
set num_threads=1
run
write poisson.raw
.endc
.end
