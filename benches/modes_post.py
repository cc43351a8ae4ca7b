#!/usr/bin/env python3
"""Post-processing of the modes benches: reads modes.raw and prints, for
each case the deck plans, caseN_ok (1 = every rule of benches/measure/modes.py
held) and caseN_charge_pc (avalanche charge over the case), with a 'miss:'
line for each rule broken.

  python3 benches/modes_post.py DECK [RUN_FOLDER]
DECK is modes, modes_order or modes_spad (its plan below); the run folder is
SIGNOFF_DIR unless given. A case planned but not found in the run, or found
but not planned, exits non-zero with no figure.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import deck, event, modes, raw  # noqa: E402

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
}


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
    w = {
        "t": t, "anode": raw.node(d, "an"), "dout": raw.node(d, "dout"), "rel": raw.node(d, "rel"),
        "rch": raw.node(d, "rch"), "gq": raw.node(d, "xdut.gq"), "gr": raw.node(d, "xdut.gr"),
        "vq": raw.node(d, "vqp"), "vssq": raw.node(d, "vssqp"),
        "iav": raw.current(d, "v.xspad.vav"),
        "iqsw": raw.current(d, event.QSW_ID),
        "irsw": raw.current(d, event.RSW_ID),
    }
    for c in cases:
        lo, hi = wins[c]
        ok, charge, misses = modes.judge_case(w, lo, hi, vdd, vq, **plan[c])
        for m in misses:
            print(f"miss: case {c}: {m}")
        print(f"case{c}_ok = {ok}")
        print(f"case{c}_charge_pc = {charge:.5g}")
    # the re-arm's lead over REL's fall (G2), printed for every modes deck
    lead = modes.rearm_margin(t, raw.node(d, "xdut.detb"), w["rel"], vdd)
    print(f"rearm_lead_ns = {lead * 1e9:.4g}")


if __name__ == "__main__":
    main(sys.argv[1:])
