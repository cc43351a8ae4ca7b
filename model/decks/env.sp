* Environment of the model bench's transient decks (no timer): the supplies,
* bond wires, pad and DOUT load of the event bench (benches/frontend_env.sp,
* architecture "Benches"), with REL, RCH and FORCE driven by the deck.
* The deck gives: node an (the SPAD's side of the anode bond wire) and the
* logic levels rel_p, rch_p, force_p (0 or 1, with 100 ps edges).
* ---- supplies: VQ ramps over 15 ns from 0, VDD over 7 ns from 15 ns ----
Vvq vq_s 0 pwl(0 0 1p 0 15n {vq})
Lvq vq_s vq_b 1n
Rvq vq_b vqp 0.1
Vvdd vdd_s 0 pwl(0 0 15n 0 22n {vdd})
Lvdd vdd_s vdd_b 1n
Rvdd vdd_b vddp 0.1
Lvss vssp vss_b 1n
Rvss vss_b 0 0.1
Lvssq vssqp vssq_b 1n
Rvssq vssq_b 0 0.1
* ---- anode: bond wire to the pad (0.25 pF) ----
Lan an an_b 1n
Ran an_b anode 0.1
Cpad anode vssp 0.25p
* ---- the IP ----
xdut anode vddp vqp vssp vssqp dout rel rch force quench_fe
* DOUT's load: the bridge to the timer, 20 fF
Cdout dout vssp 20f
* ---- logic: levels ride on the VDD supply, 1 kOhm source impedance ----
Brel rel_v 0 V = V(rel_p) * V(vdd_s)
Brch rch_v 0 V = V(rch_p) * V(vdd_s)
Bforce force_v 0 V = V(force_p) * V(vdd_s)
Rrel rel_v rel 1k
Rrch rch_v rch 1k
Rforce force_v force 1k
