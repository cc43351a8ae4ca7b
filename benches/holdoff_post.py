#!/usr/bin/env python3
"""Post-processing of the holdoff bench: prints code1_ns, code8_ns and
code15_ns (the held time farthest from 5h ns over five DOUT phases), each
photon's held time, its DOUT's signed phase to the nearest falling clock
edge, and place_err_ns, the largest distance of a DOUT from the phase the
deck aimed it at.
Run by signoff after each run (SIGNOFF_DIR), or: holdoff_post.py RUN_FOLDER.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import deck, holdoff, raw  # noqa: E402
from measure.wave import crossings  # noqa: E402

CODES = [1, 8, 15]
# DOUT phases aimed at by benches/holdoff.sp for each code, to the falling
# edge: 0.05 ns before it, 0.05 ns after it, and the quarter phases
AIMS = [-0.05e-9, 0.05e-9, 1.25e-9, 2.5e-9, 3.75e-9]
PER_CODE = len(AIMS)
PERIOD = 5e-9
FALLING_AT = 2.5e-9


def main():
    run = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    vdd, vq = deck.corner_supplies(run)
    d = raw.read_raw(os.path.join(run, "holdoff.raw"))
    t = d["time"]
    held = holdoff.held_times(t, raw.node(d, "an"), raw.current(d, "v.xspad.vav"), vq)
    dout = crossings(t, raw.node(d, "dout"), vdd / 2, "rise")
    # the first photon calibrates the deck's photon-to-DOUT delay; it is
    # printed but is no part of the codes' figures
    if len(held) != 1 + PER_CODE * len(CODES) or len(dout) != len(held):
        raise SystemExit(f"holdoff_post: {len(held)} onsets and {len(dout)} DOUT rises, "
                         f"{1 + PER_CODE * len(CODES)} of each planned")
    print(f"cal_held_ns = {held[0][1] * 1e9:.4g}" if held[0][1] is not None else "note: no held time for the calibration photon")
    held, dout = held[1:], dout[1:]
    phase = holdoff.edge_phase(dout, PERIOD, FALLING_AT)
    for k, (t0, h) in enumerate(held, 1):
        if h is not None:
            print(f"photon{k}_held_ns = {h * 1e9:.4g}")
    for k, x in enumerate(phase, 1):
        print(f"dout{k}_phase_ns = {x * 1e9:.4g}")
    err = holdoff.placement_error(dout, AIMS * len(CODES), PERIOD, FALLING_AT)
    print(f"place_err_ns = {err * 1e9:.4g}")
    worst = holdoff.worst_per_code(held, CODES, PER_CODE)
    for code in CODES:
        if code in worst:
            print(f"code{code}_ns = {worst[code][0]:.5g}")
        else:
            print(f"note: code {code} has a photon with no held time; no figure")


if __name__ == "__main__":
    main()
