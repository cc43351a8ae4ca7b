* Bench environment of the whole front end (architecture, "Benches"), shared
* by the event and holdoff decks; each deck adds its photon source (node
* ph), its code pins (h3_a..h0_a, r1_a, r0_a), the timer's d_cosim instance
* (digital inputs clk rstn gate h3..h0 r1 r0 det, outputs rel_t rch_t
* force_t) and its analysis.
* Supplies and the SPAD are behind bond wires (1 nH + 0.1 Ohm), the pad
* carries 0.25 pF, logic reaches quench_fe through bridges with 100 ps
* edges and 1 kOhm, DOUT reaches the timer through a bridge at VDD/2 loaded
* with 20 fF, and the 200 MHz clock has 100 ps edges.

* Each deck sets the supply, reset and gate times and the SPAD's
* capacitance: .param t_vq, t_vdd (ramp starts), t_rst (rst_n rises),
* t_gate (gate rises), cspad. A deck may set vq_ramp after this include
* (the last .param wins), as benches/modes_vq_slow.sp does for a slow edge,
* and rspad, the SPAD's series resistance, as benches/lockup.sp does.
* ---- supplies: VQ ramps over vq_ramp, 15 ns (a faster edge rings the bond
* wire against the decap past the 5 V devices' rating), VDD over 7 ns ----
.param vq_ramp=15n
Vvq vq_s 0 pwl(0 0 {t_vq+1p} 0 {t_vq+vq_ramp} {vq})
Lvq vq_s vq_b 1n
Rvq vq_b vqp 0.1
Vvdd vdd_s 0 pwl(0 0 {t_vdd+1p} 0 {t_vdd+7n} {vdd})
Lvdd vdd_s vdd_b 1n
Rvdd vdd_b vddp 0.1
Lvss vssp vss_b 1n
Rvss vss_b 0 0.1
Lvssq vssqp vssq_b 1n
Rvssq vssq_b 0 0.1

* ---- the SPAD: cathode at V_BD + V_EX through 10 Ohm with 10 nF ----
* The bias stands from t = 0 (the 10 Ohm x 10 nF filter takes 100 ns to
* follow a ramp); no photon arrives before the front end is armed.
* rspad: the bench SPAD's own 2 kOhm unless a deck sets it
.param rspad=2k
Vcath cath_s 0 {vbd + vex}
Rcath cath_s cath 10
Ccath cath 0 10n
xspad cath an ph spad cj={cspad} rs={rspad}
* anode: bond wire to the pad (0.25 pF)
Lan an an_b 1n
Ran an_b anode 0.1
Cpad anode vssp 0.25p

* ---- the IP ----
xdut anode vddp vqp vssp vssqp dout rel rch force quench_fe

* ---- logic: 200 MHz clock, rst_n, gate; the timer through d_cosim ----
* The timer's RTL runs in d_cosim; the routed timer's own delays (clock
* tree, input buffers, clock-to-output, wires) at the corner's supply come
* in as d_cosim's output delay {timer_delay}, the latest case of DOUT to
* REL (flow/timer_delays.py, from the flow's SDFs; build it: make rtl)
.include $ROOT/build/rtl/timer_delay.spice
* clock: rising 50 % points at 5 ns x k, falling at 5 ns x k + 2.5 ns
Vclk clk_a 0 pulse(0 {vdd} 4.95n 100p 100p 2.4n 5n)
Vrst rstn_a 0 pwl(0 0 {t_rst} 0 {t_rst+0.1n} {vdd})
Vgate gate_a 0 pwl(0 0 {t_gate} 0 {t_gate+0.1n} {vdd})
Cdout dout vssp 20f
* the bridges into the timer: 13 ps, so that an input event never falls on
* the co-simulator's 10 ps tick (an event on a tick lost ngspice's time step
* at the timer's next output, "Timestep too small", at some output delays)
.model a2d adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=13p fall_delay=13p
Aclk [clk_a] [clk] a2d
Arst [rstn_a] [rstn] a2d
Agate [gate_a] [gate] a2d
Ah [h3_a h2_a h1_a h0_a] [h3 h2 h1 h0] a2d
Ar [r1_a r0_a] [r1 r0] a2d
Adet [dout] [det] a2d
* the timer's outputs ride on the VDD supply (the logic shares the 1.8 V
* rail), so an unpowered front end is not driven through its inputs
.model d2a dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=100p t_fall=100p
Aout [rel_t rch_t force_t] [rel_d rch_d force_d] d2a
Brel rel_v 0 V = V(rel_d) * V(vdd_s)
Brch rch_v 0 V = V(rch_d) * V(vdd_s)
Bforce force_v 0 V = V(force_d) * V(vdd_s)
Rrel rel_v rel 1k
Rrch rch_v rch 1k
Rforce force_v force 1k
