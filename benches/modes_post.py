#!/usr/bin/env python3
"""Post-processing of the modes benches: reads modes.raw and prints, for
each case the deck plans, caseN_ok (1 = every rule of benches/measure/modes.py
held) and caseN_charge_pc (avalanche charge over the case), with a 'miss:'
line for each rule broken. For modes it also prints quench_in_reset_ns, the
largest onset-to-quench time of the reset-code-3 photons (case 2) that
land while RCH is high.

  python3 benches/modes_post.py DECK [RUN_FOLDER]
DECK is modes, modes_order, modes_spad or modes_vq_slow (its plan below);
the run folder is SIGNOFF_DIR unless given. A case planned but not found in
the run, or found but not planned, exits non-zero with no figure. For
modes_vq_slow it also prints vq_rise_ns (the on-chip VQ's 10-90 % rise) and
stress_v (the largest |Vgs|, |Vgd|, |Vgb| of the drawn top's 5 V devices over
the whole run, power-up included), from the run's netlist; and, over the
stretch in which VQ stands alone (from 50 ns after VQ's ramp ends to the
start of VDD's ramp, read from the deck's t_vq, vq_ramp and t_vdd),
vq_alone_ua (the largest |current| of VQ's supply source Vvq, uA),
vq_alone_anode_v (the pad's lowest level) and vq_alone_anode_below_vq_v (its
largest distance below the on-chip VQ).
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import deck, event, modes, netlist, raw  # noqa: E402

# for each deck, its cases: the DOUT rises their photons should give, and
# the extra rules (benches/stim/modes_top.sv holds the same plan)
PLANS = {
    "modes": {
        0: dict(expect_dout=1),                       # gap photon: none; armed photon: one
        1: dict(expect_dout=2),                       # gate toggles are silent
        2: dict(expect_dout=4, reset_photons=True),   # armed photon + one per RESET
        3: dict(expect_dout=2, stopped_clock=True),
    },
    # VDD first: with VQ at 0 V nothing can quench the gap photon, and the
    # anode rests on QSW's drain-to-well diode carrying the avalanche
    # (~1.4 mA: 1.11 V above VQ at tt, 1.17 V at ss_cold); that clamp is the
    # anode's defined state here (F3; the datasheet's order is VQ first)
    "modes_order": {0: dict(expect_dout=1, rail_margin=1.5)},
    "modes_spad": {0: dict(expect_dout=3)},
    # the datasheet's order with VQ over 1 us (10-90 %: 0.8 us), then VDD,
    # rst_n, gate and three armed photons (the modes_spad scenario, 1 pF)
    "modes_vq_slow": {0: dict(expect_dout=3, quiet_before_photon=True, vq_rise_min=0.7e-6)},
}
# decks that also print the VQ edge and the 5 V stress over the run (they
# save the nets of the drawn top's 5 V devices)
EDGE_AND_STRESS = {"modes_vq_slow"}
# decks with a stretch in which VQ stands alone after its edge (the deck's
# .param t_vq, vq_ramp, t_vdd): VQ's current and the anode's level there,
# from ALONE_SETTLE after VQ's ramp ends to VDD's ramp start
VQ_ALONE = {"modes_vq_slow"}
ALONE_SETTLE = 50e-9
# decks with a case whose photons land in RESET (reset code 3): that case's
# largest onset-to-quench time of an avalanche that starts while RCH is high
QUENCH_IN_RESET = {"modes": 2}


def stress_of_run(run, wave):
    """(volts, device, pair): the largest |Vgs|, |Vgd|, |Vgb| over the run of
    every 5 V device below the run's single xdut instance."""
    try:
        devs = netlist.run_devices(run)
    except ValueError as e:
        raise SystemExit(f"modes_post: {e}")
    return event.stress({}, devs, wave) + (len(devs),)


def alone_window(run):
    """(lo, hi) in s: VQ standing alone in the run's deck, from ALONE_SETTLE
    after VQ's ramp ends (t_vq + vq_ramp) to the start of VDD's ramp (t_vdd).
    A deck without those parameters, or with no such stretch, exits non-zero."""
    try:
        text = open(os.path.join(run, "run.sp")).read()
        t_vq, ramp, t_vdd = (deck.param(text, n, scaled=True) for n in ("t_vq", "vq_ramp", "t_vdd"))
    except (OSError, deck.DeckError) as e:
        raise SystemExit(f"modes_post: no VQ-alone window: {e}")
    lo, hi = t_vq + ramp + ALONE_SETTLE, t_vdd
    if not lo < hi:
        raise SystemExit(f"modes_post: VDD's ramp ({hi * 1e9:.4g} ns) starts before VQ has "
                         f"settled ({lo * 1e9:.4g} ns): no VQ-alone window")
    return lo, hi


def main(argv):
    if not argv or argv[0] not in PLANS:
        raise SystemExit(f"modes_post: the first argument names the deck, one of {sorted(PLANS)}")
    plan = PLANS[argv[0]]
    cases = sorted(plan)
    run = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    vdd, vq = deck.corner_supplies(run)
    d = raw.read_raw(os.path.join(run, "modes.raw"))
    t = d["time"]
    case = 2 * (raw.node(d, "cn1") > 0.5) + (raw.node(d, "cn0") > 0.5)
    wins = modes.case_windows(t, case)
    if sorted(wins) != sorted(cases):
        raise SystemExit(f"modes_post: the run shows cases {sorted(wins)}, {sorted(cases)} planned")
    w = modes.front_end_waves(d)
    for c in cases:
        lo, hi = wins[c]
        ok, charge, misses = modes.judge_case(w, lo, hi, vdd, vq, **plan[c])
        for m in misses:
            print(f"miss: case {c}: {m}")
        print(f"case{c}_ok = {ok}")
        print(f"case{c}_charge_pc = {charge:.5g}")
    if argv[0] in QUENCH_IN_RESET:
        lo, hi = wins[QUENCH_IN_RESET[argv[0]]]
        try:
            q = modes.quench_in_reset(t, w["iav"], w["rch"], w["anode"], vq, vdd, lo, hi)
        except ValueError as e:
            print(f"miss: case {QUENCH_IN_RESET[argv[0]]}: quench in RESET not measured: {e}")
        else:
            print(f"quench_in_reset_ns = {q * 1e9:.5g}")
    if argv[0] in VQ_ALONE:
        lo, hi = alone_window(run)
        try:
            amps, low, below = modes.vq_alone(t, raw.current(d, "vvq"), raw.node(d, "anode"),
                                              w["vq"], lo, hi)
        except ValueError as e:
            raise SystemExit(f"modes_post: VQ alone: {e}")
        print(f"note: VQ alone from {lo * 1e9:.5g} to {hi * 1e9:.5g} ns (VQ's ramp end + "
              f"{ALONE_SETTLE * 1e9:g} ns to VDD's ramp start)")
        print(f"vq_alone_ua = {amps * 1e6:.5g}")
        print(f"vq_alone_anode_v = {low:.5g}")
        print(f"vq_alone_anode_below_vq_v = {below:.5g}")
    if argv[0] in EDGE_AND_STRESS:
        print(f"vq_rise_ns = {modes.rise_time(t, w['vq'], vq) * 1e9:.5g}")
        volts, dev, pair, n = stress_of_run(run, lambda name: raw.node(d, name))
        print(f"note: {n} 5 V devices judged for stress; worst {dev} |V{pair}|")
        print(f"stress_v = {volts:.6g}")
    # the re-arm's lead over REL's fall (G2), printed for every modes deck
    lead = modes.rearm_margin(t, raw.node(d, "xdut.detb"), w["rel"], vdd)
    print(f"rearm_lead_ns = {lead * 1e9:.4g}")


if __name__ == "__main__":
    main(sys.argv[1:])
