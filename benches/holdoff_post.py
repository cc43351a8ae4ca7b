#!/usr/bin/env python3
"""Post-processing of the holdoff bench: prints code1_ns, code8_ns and
code15_ns (the held time farthest from 5h ns over four DOUT phases), each
photon's held time and its DOUT's distance to the nearest falling clock edge.
Run by signoff after each run (SIGNOFF_DIR), or: holdoff_post.py RUN_FOLDER.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import deck, holdoff, raw  # noqa: E402
from measure.wave import crossings  # noqa: E402

CODES = [1, 8, 15]
PER_CODE = 4
PERIOD = 5e-9
FALLING_AT = 2.5e-9


def main():
    run = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    vdd, vq = deck.corner_supplies(run)
    d = raw.read_raw(os.path.join(run, "holdoff.raw"))
    t = d["time"]
    held = holdoff.held_times(t, raw.node(d, "an"), raw.current(d, "v.xspad.vav"), vq)
    dout = crossings(t, raw.node(d, "dout"), vdd / 2, "rise")
    dist = holdoff.edge_distance(dout, PERIOD, FALLING_AT)
    for k, (t0, h) in enumerate(held, 1):
        if h is not None:
            print(f"photon{k}_held_ns = {h * 1e9:.4g}")
    for k, x in enumerate(dist, 1):
        print(f"dout{k}_edge_ns = {x * 1e9:.4g}")
    worst = holdoff.worst_per_code(held, CODES, PER_CODE)
    for code in CODES:
        if code in worst:
            print(f"code{code}_ns = {worst[code][0]:.5g}")
        else:
            print(f"note: code {code} has a photon with no held time; no figure")


if __name__ == "__main__":
    main()
