#!/usr/bin/env python3
"""Transistor points of the count-rate curve (make linearity): the top of
the model bench's run (the drawn top's extraction; the schematic top when
that run was `--schematic`), the SPAD bench model and the timer (d_cosim)
under seeded Poisson photons, at hold-off code 1, reset code 0, at a few
arrival rates. Each point counts DOUT rises over its run and compares them
with the model's rule applied to the very same arrivals on the bench's own
clock edges (model/montecarlo.py, edge_counts: rising edges at 5 ns x k,
the delays from the model bench's fit at the corner, a photon meeting the
SPAD while its pulse is above half).

  python3 model/poisson.py MODEL_RUN_FOLDER OUT_JSON
MODEL_RUN_FOLDER is the model bench's run at tt (its header.spice,
cells.spice and model_fit.json are used). Runs at most two ngspice at once,
one thread each. A failed run exits non-zero and writes nothing.
"""
import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

from measure import raw  # noqa: E402
from measure.wave import crossings  # noqa: E402
from model import bench, equations as eq, montecarlo as mc, runinfo, spice  # noqa: E402

RATES_HZ = (30e6, 100e6, 300e6)
HOLDOFF = 1
T_FIRST = 45e-9        # first photon: armed past RESET's tail (RCH falls at 40 ns)
WINDOW = 400e-9        # photons over this window
T_TAIL = 25e-9         # the run goes on past the window for the last count
PULSE = 0.5e-9         # photon pulse, 50 ps edges
# the SPAD model sets while the pulse is above half (0.5 V, benches/spad.sp):
# until 25 ps past PULSE, half its falling edge
PULSE_SET = PULSE + 25e-12
SEED = 11


def arrivals(rate_hz, seed):
    rng = np.random.default_rng(seed)
    t = T_FIRST + np.cumsum(rng.exponential(1.0 / rate_hz, int(rate_hz * WINDOW * 3) + 10))
    t[0] = T_FIRST
    return t[t < T_FIRST + WINDOW]


def photon_pwl(t):
    """PWL text of 0/1 V pulses at arrivals t; an arrival within a pulse of
    the last one fired is in that pulse (the SPAD sees one)."""
    pts = ["0 0"]
    for x in fired(t):
        pts += [f"{x:.5e} 0", f"{x + 50e-12:.5e} 1", f"{x + PULSE:.5e} 1", f"{x + PULSE + 50e-12:.5e} 0"]
    return " ".join(pts)


CLOCK_PHASE = 0.0      # the bench's clock: rising 50 % points at 5 ns x k


def fired(t):
    """The arrivals that photon_pwl gives a pulse of their own."""
    out, last = [], -1.0
    for x in t:
        if x < last + PULSE + 0.1e-9:
            continue
        out.append(x)
        last = x
    return np.asarray(out)


def run_point(folder, k, rate_hz, seed, fields):
    d = os.path.join(folder, f"rate_{rate_hz / 1e6:g}")
    os.makedirs(d, exist_ok=True)
    t = arrivals(rate_hz, seed)
    text = open(os.path.join(ROOT, "model", "decks", "poisson.sp")).read()
    for key, val in dict(fields, **{"@PHOTONS@": photon_pwl(t)}).items():
        text = text.replace(key, val)
    with open(os.path.join(d, "poisson.sp"), "w") as f:
        f.write(text)
    with open(os.path.join(d, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    # the timer's vvp by a relative name: ngspice lowercases the model line's
    # sim_args, so an absolute path with capitals (a mktemp folder) is lost
    link = os.path.join(d, "timer.vvp")
    if os.path.lexists(link):
        os.remove(link)
    os.symlink(os.path.join(ROOT, "build", "rtl", "quench_timer.vvp"), link)
    spice.run_ngspice(os.path.join(d, "poisson.sp"), d, timeout_s=3600)
    w = raw.read_raw(os.path.join(d, "poisson.raw"))
    dout = crossings(w["time"], raw.node(w, "dout"), k["vdd"] / 2, "rise")
    return t, dout[dout > T_FIRST]


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    run, out = sys.argv[1:]
    try:
        data = runinfo.load_fit(os.path.join(run, "model_fit.json"), "tt")
        p = data["params"]
        k = bench.bench_constants()
        k["vdd"] = p["vdd_v"]
        tm = eq.edge_timing(p, HOLDOFF, 0)
        vdd = p["vdd_v"]
        code = [(HOLDOFF >> b) & 1 for b in (3, 2, 1, 0)]
        fields = {"@HEADER@": os.path.abspath(os.path.join(run, "header.spice")),
                  "@NETLIST@": os.path.abspath(os.path.join(run, "cells.spice")),
                  "@ROOT@": ROOT, "@VBD@": repr(k["v_bd_v"]), "@VEX@": repr(k["v_ex_v"]),
                  "@CJ@": repr(k["c_j_f"]), "@TSTOP@": f"{(T_FIRST + WINDOW + T_TAIL) * 1e9:g}n"}
        for name, bit in zip(("@H3@", "@H2@", "@H1@", "@H0@"), code):
            fields[name] = repr(vdd * bit)
        for f in ("header.spice", "cells.spice"):
            if not os.path.exists(os.path.join(run, f)):
                raise runinfo.FitFileError(f"{run} has no {f}")
        folder = os.path.join(os.path.dirname(os.path.abspath(out)), "poisson_runs")
        with ThreadPoolExecutor(max_workers=2) as pool:
            jobs = [pool.submit(run_point, folder, k, r, SEED + i, fields)
                    for i, r in enumerate(RATES_HZ)]
            results = [j.result() for j in jobs]
    except (runinfo.FitFileError, spice.SpiceError, raw.RawError, ValueError, OSError) as e:
        raise SystemExit(f"poisson: {e}")
    points = []
    t_stop = T_FIRST + WINDOW + T_TAIL
    for rate, (t, dout) in zip(RATES_HZ, results):
        d_rule, kinds = mc.edge_counts(fired(t), tm, CLOCK_PHASE, PULSE_SET)
        keep = d_rule <= t_stop
        close = mc.closest_calls(fired(t), d_rule[keep], tm, CLOCK_PHASE, PULSE_SET)
        points.append({"rate_hz": rate, "arrivals": int(t.size), "window_s": WINDOW,
                       "spice_counts": int(dout.size), "model_counts": int(np.count_nonzero(keep)),
                       "held_counts": int(sum(1 for x, kd in zip(keep, kinds) if x and kd == mc.HELD)),
                       "spice_dout_s": [float(x) for x in dout],
                       "model_dout_s": [float(x) for x in d_rule[keep]],
                       "model_kinds": [kd for x, kd in zip(keep, kinds) if x],
                       "closest": close,
                       "spice_rate_hz": dout.size / WINDOW,
                       "formula_rate_hz": float(eq.count_rate_edges_hz(rate, tm))})
    out_data = {"holdoff_code": HOLDOFF, "reset_code": 0, "seed": SEED,
                "timing": {key: val for key, val in tm.items()}, "pulse_s": PULSE_SET,
                "run": runinfo.stamp("python3 model/poisson.py " + " ".join(sys.argv[1:]), ROOT),
                "points": points}
    with open(out, "w") as f:
        json.dump(out_data, f, indent=1)
    for q in points:
        print(f"poisson: {q['rate_hz'] / 1e6:g} Mcps: {q['arrivals']} arrivals, "
              f"{q['spice_counts']} DOUT (transistors), {q['model_counts']} by the model's rule "
              f"({q['held_counts']} of them held counts)")


if __name__ == "__main__":
    main()
