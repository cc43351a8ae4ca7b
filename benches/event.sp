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
.temp 27
.option num_threads=1 method=gear

* ---- supplies: ideal sources behind bond wires (1 nH + 0.1 Ohm) ----
Vvq vq_s 0 pwl(0 0 5n {vq})
Lvq vq_s vq_b 1n
Rvq vq_b vqp 0.1
Vvdd vdd_s 0 pwl(0 0 5n 0 10n {vdd})
Lvdd vdd_s vdd_b 1n
Rvdd vdd_b vddp 0.1
Lvss vssp vss_b 1n
Rvss vss_b 0 0.1
Lvssq vssqp vssq_b 1n
Rvssq vssq_b 0 0.1

* ---- the SPAD: cathode at V_BD + V_EX through 10 Ohm with 10 nF ----
* The bias stands from t = 0 (the 10 Ohm x 10 nF filter takes 100 ns to
* follow a ramp); no photon arrives before the front end is armed.
Vcath cath_s 0 {vbd + vex}
Rcath cath_s cath 10
Ccath cath 0 10n
xspad cath an ph spad
* photons: 0.5 ns, 50 ps edges. Photon 1 puts DOUT near a rising clock edge,
* midway between the synchroniser's falling sampling edges; photon 2 lands
* in photon 1's RESET while RSW conducts; photon 3 after 10 ns armed.
Vph ph 0 pwl(0 0
+ 48.5n 0 48.55n 1 49.0n 1 49.05n 0
+ 64.0n 0 64.05n 1 64.5n 1 64.55n 0
+ 108.5n 0 108.55n 1 109.0n 1 109.05n 0)
* anode: bond wire to the pad (0.25 pF)
Lan an an_b 1n
Ran an_b anode 0.1
Cpad anode vssp 0.25p

* ---- the IP ----
xdut anode vddp vqp vssp vssqp dout rel rch force quench_fe

* ---- logic environment: 200 MHz clock, timer through d_cosim ----
* clock: rising 50 % points at 5 ns x k, falling at 5 ns x k + 2.5 ns
Vclk clk_a 0 pulse(0 {vdd} 4.95n 100p 100p 2.4n 5n)
Vrst rstn_a 0 pwl(0 0 15n 0 15.1n {vdd})
Vgate gate_a 0 pwl(0 0 22n 0 22.1n {vdd})
* hold-off code 2 (0010), reset code 0 (00)
Vh3 h3_a 0 0
Vh2 h2_a 0 0
Vh1 h1_a 0 {vdd}
Vh0 h0_a 0 0
Vr1 r1_a 0 0
Vr0 r0_a 0 0
* DOUT reaches the timer through a bridge at VDD/2, loaded with 20 fF
Cdout dout vssp 20f
.model a2d adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
Aclk [clk_a] [clk] a2d
Arst [rstn_a] [rstn] a2d
Agate [gate_a] [gate] a2d
Ah [h3_a h2_a h1_a h0_a] [h3 h2 h1 h0] a2d
Ar [r1_a r0_a] [r1 r0] a2d
Adet [dout] [det] a2d
* d_cosim: inputs then outputs in the module's port order, vectors MSB first
.model timer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/quench_timer.vvp"] delay=10p
Atimer [clk rstn gate h3 h2 h1 h0 r1 r0 det] [rel_t rch_t force_t] timer
* logic outputs reach quench_fe through bridges with 100 ps edges and 1 kOhm
.model d2a dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
Aout [rel_t rch_t force_t] [rel_d rch_d force_d] d2a
Rrel rel_d rel 1k
Rrch rch_d rch 1k
Rforce force_d force 1k

.tran 2p 140n 0 20p
.control
set num_threads=1
run
write event.raw
.endc
.end
