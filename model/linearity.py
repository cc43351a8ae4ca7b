#!/usr/bin/env python3
"""Count-rate linearity (make linearity): counts against Poisson arrival
rate, 0.1 to 300 Mcps, at hold-off codes 1, 8 and 15 (reset code 0), from
the model's formula on the clock's edges (two kinds of count, armed and
held, model/equations.py) and its seeded Monte Carlo (cycle-accurate on the
clock's edges, a uniform random clock phase a point, model/montecarlo.py),
with the delays from the model bench's fit at tt.

  python3 model/linearity.py FIT_JSON OUT_PNG OUT_MD [POINTS_JSON]
Writes a PNG and a Markdown table, each naming its run. POINTS_JSON, from
model/poisson.py, adds the transistor points (the top of the model bench's
run at tt, the timer through d_cosim), marked as such, beside the model's
rule on the very same arrivals, the formula and the Monte Carlo, with the
difference at each point. A missing or garbled input exits non-zero and
writes nothing.
"""
import json
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import equations as eq, montecarlo as mc, runinfo  # noqa: E402

CODES = (1, 8, 15)
RESET_CODE = 0
RATES_HZ = np.logspace(5, np.log10(3e8), 41)       # 0.1 to 300 Mcps
MC_RATES_HZ = np.array([1e5, 1e6, 1e7, 3e7, 1e8, 3e8])
MC_ARRIVALS = 100_000
MC_SEED = 1
SPREAD_WINDOWS = 2000     # Monte Carlo windows as long as a transistor point's
SPREAD_SEED = 5
MATCH_S = 0.3e-9          # a DOUT of the rule within this of the transistors' is the same count
COMMAND = "make linearity"


def timings(p):
    """{code: edge timing} from the fitted parameters (reset code 0)."""
    return {h: eq.edge_timing(p, h, RESET_CODE) for h in CODES}


def load_points(path):
    """Transistor points written by model/poisson.py; a missing file or a
    point without its counts raises FitFileError."""
    try:
        with open(path) as f:
            d = json.load(f)
        for q in d["points"]:
            for key in ("rate_hz", "arrivals", "window_s", "spice_counts", "model_counts",
                        "held_counts"):
                float(q[key])
            [float(x) for x in q["spice_dout_s"]]
            [float(x) for x in q["model_dout_s"]]
            if len(q["model_kinds"]) != len(q["model_dout_s"]):
                raise ValueError("a kind for every count of the rule")
            if any(kd not in (mc.ARMED, mc.HELD) for kd in q["model_kinds"]):
                raise ValueError(f"a kind of count other than {mc.ARMED!r} and {mc.HELD!r}")
        float(d["pulse_s"]), int(d["reset_code"]), int(d["holdoff_code"]), d["run"]
    except (OSError, ValueError, KeyError, TypeError) as e:
        raise runinfo.FitFileError(f"transistor points {path}: {e}") from e
    if not d["points"]:
        raise runinfo.FitFileError(f"transistor points {path}: none")
    return d


def curves(p):
    """Formula and Monte Carlo counts (Hz) at each code: (timing, formula
    over RATES_HZ, Monte Carlo at MC_RATES_HZ)."""
    out = {}
    for h, tm in timings(p).items():
        f = eq.count_rate_edges_hz(RATES_HZ, tm)
        m = np.array([1.0 / mc.simulate_edges(n, tm, MC_ARRIVALS, MC_SEED + k)[2]
                      for k, n in enumerate(MC_RATES_HZ)])
        out[h] = (tm, f, m)
    return out


def window_spread(rate_hz, tm, window_s, pulse_s=0.0, windows=SPREAD_WINDOWS, seed=SPREAD_SEED):
    """Mean and standard deviation of the counts that the arrivals of a
    window of window_s make, the first arrival on an armed pixel at its
    start (as a transistor point), over `windows` seeded Poisson runs with
    a random clock phase."""
    rng = np.random.default_rng(seed)
    n = []
    for _ in range(windows):
        k = int(rate_hz * window_s * 3) + 10
        t = np.cumsum(rng.exponential(1.0 / rate_hz, k))
        t = t - t[0]
        t = t[t < window_s]
        d, _ = mc.edge_counts(t, tm, rng.uniform(0, tm["period_s"]), pulse_s)
        n.append(d.size)
    return float(np.mean(n)), float(np.std(n))


def first_difference(spice_s, model_s, match_s=MATCH_S):
    """The first count at which the transistors' DOUT times and the rule's
    part (in order): (index, transistors' time or None, rule's time or
    None), or None when every count matches within match_s."""
    for i in range(max(len(spice_s), len(model_s))):
        a = spice_s[i] if i < len(spice_s) else None
        b = model_s[i] if i < len(model_s) else None
        if a is None or b is None or abs(a - b) > match_s:
            return i, a, b
    return None


def worst_difference(rows):
    """The row (dict with 'rate_hz' and 'diff_pct') of the largest
    |diff_pct|, whatever their order."""
    if not rows:
        raise ValueError("no rows")
    return max(rows, key=lambda r: (abs(r["diff_pct"]), r["rate_hz"]))


def fmt_ns(x):
    return "none" if x is None else f"{x * 1e9:.2f} ns"


def fmt_signed(x):
    return "none" if x is None else f"{x * 1e9:+.3f} ns"


def main():
    if len(sys.argv) not in (4, 5):
        raise SystemExit(__doc__)
    fit_path, png, md = sys.argv[1:4]
    try:
        data = runinfo.load_fit(fit_path, "tt")
        pts = load_points(sys.argv[4]) if len(sys.argv) == 5 else None
        res = curves(data["params"])
    except (runinfo.FitFileError, ValueError, KeyError) as e:
        raise SystemExit(f"linearity: {e}")
    made = runinfo.stamp(COMMAND, ROOT)
    src = runinfo.fit_run(data, fit_path)
    top = runinfo.fit_top(data)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.4, 4.6), dpi=100)
    ax.loglog(RATES_HZ / 1e6, RATES_HZ / 1e6, "k:", lw=1, label="no loss")
    for h, (tm, f, m) in res.items():
        line, = ax.loglog(RATES_HZ / 1e6, f / 1e6,
                          label=f"code {h}: formula, dead armed {eq.dead_armed_range_s(tm)[1] * 1e9:.1f} ns "
                                f"(mean), held {eq.dead_held_s(tm) * 1e9:.1f} ns")
        ax.loglog(MC_RATES_HZ / 1e6, m / 1e6, "o", color=line.get_color(), mfc="none",
                  label=f"code {h}: Monte Carlo (clock edges)")
    if pts:
        x = [q["rate_hz"] / 1e6 for q in pts["points"]]
        y = [q["spice_counts"] / q["window_s"] / 1e6 for q in pts["points"]]
        ax.loglog(x, y, "k*", ms=9, label=f"code {pts['holdoff_code']}: transistors "
                  f"({runinfo.fit_top(data, short=True)}, tt, timer)")
    ax.set_xlabel("photon arrival rate (Mcps)")
    ax.set_ylabel("counts (Mcps)")
    ax.set_title("Count rate: model on the clock's edges (fit at tt, reset code 0)"
                 + (",\ntransistor points (stars)" if pts else ""), fontsize=10)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, loc="lower right")
    fig.text(0.01, 0.005, f"{COMMAND}, {made.split(', ', 1)[1]}", fontsize=6)
    fig.tight_layout(rect=(0, 0.02, 1, 1))

    tm1 = res[CODES[0]][0]
    p = data["params"]
    lines = [
        "# Count-rate linearity (model)",
        "",
        f"Generated by {made} (model/linearity.py); parameters from {src}.",
        "Every figure here comes from the **model** except the rows marked **transistors**",
        "below: the formula on the clock's edges (the mean interval between counts with two",
        "kinds of count, armed and held, by a renewal argument: model/equations.py) and a",
        f"seeded Poisson Monte Carlo of the same rule, cycle-accurate on the clock's edges",
        f"({MC_ARRIVALS} arrivals a point, seeds {MC_SEED} up, a uniform random clock phase a point).",
        "",
        "## The rule and its delays (fit at tt)",
        "",
        "An epoch is a rising clock edge at which REL rises (RESET). The reset switch pulls the",
        "anode down; from the SPAD's re-bias (the anode below V_EX) to the release (rdrive's",
        "detector has seen the anode reset and GR falls) an arrival is held through the switch:",
        "every arrival in that window makes one **held count**, whose DOUT comes a fixed delay",
        "after the epoch, so its capture has a fixed clock phase. After the release, for the",
        "rest of RESET, its tail and ARMED, an arrival is an **armed count**, detected and",
        "quenched at once, its DOUT at any phase. Arrivals before the re-bias, and from a count's",
        "arrival to the next re-bias, are lost. A count's DOUT is sampled on the next falling",
        "clock edge and captured on the rising edge after it; REL rises (h'' - 1) edges later",
        "(h'' = max(h, 2)) for a capture in RESET or its tail (r + 2 cycles from the epoch),",
        "(h' - 1) edges later (h' = max(h, 1)) for one past the tail. Delays (model bench at tt):",
        "",
        "| delay | ns | from |",
        "|---|---|---|",
        f"| clock edge -> request (the routed timer's {{timer_delay}} {p['timer_delay_s'] * 1e9:.3f} ns and the bridges) | {tm1['t_req_s'] * 1e9:.3f} | build/rtl/timer_delay.spice |",
        f"| REL's request -> the anode below V_EX (the SPAD re-biased: the window opens) | {p['t_open_s'] * 1e9:.3f} | block run |",
        f"| REL's request -> GR falls through 1.0 V by DONE (the release: the window closes), avalanche held | {p['t_rel_gr_s'] * 1e9:.3f} | block run |",
        f"| GR's fall -> DOUT, avalanche held until the release | {p['t_gr_dout_s'] * 1e9:.3f} | block run (measured) |",
        f"| GR's fall -> DOUT, the equations' estimate from I_held R_on | {eq.passive_tau_gr_dout_s(p) * 1e9:.3f} | model |",
        f"| the epoch -> DOUT of a held count | {tm1['d_held_s'] * 1e9:.3f} | sum |",
        f"| the epoch -> its capture (DOUT {eq.edge_margin_s(tm1['d_held_s']) * 1e9:.2f} ns from a falling edge) | {eq.held_capture_s(tm1) * 1e9:.3f} | rule |",
        f"| armed onset -> DOUT | {tm1['t_dout_s'] * 1e9:.3f} | model (probe fit) |",
        f"| the window S (any reset code) | {eq.window_s(tm1) * 1e9:.3f} | rule |",
        "",
        "Dead times: held, the epoch -> the next epoch after a held count; armed, an armed",
        "count's arrival -> the next re-bias (shortest, mean at a low rate, longest).",
        "",
        "| hold-off code | armed dead time (ns): shortest, mean, longest | held dead time (ns) | counts at 1 Mcps | at 10 Mcps | at 100 Mcps | at 300 Mcps | ceiling 1/t_dead_H (Mcps) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for h, (tm, f, m) in res.items():
        lo, mean, hi = eq.dead_armed_range_s(tm)
        at = [eq.count_rate_edges_hz(n, tm) / 1e6 for n in (1e6, 1e7, 1e8, 3e8)]
        lines.append(f"| {h} | {lo * 1e9:.2f}, {mean * 1e9:.2f}, {hi * 1e9:.2f} | "
                     f"{eq.dead_held_s(tm) * 1e9:.2f} | "
                     + " | ".join(f"{x:.4g}" for x in at) + f" | {1e-6 / eq.dead_held_s(tm):.4g} |")
    lines += ["", "Formula against Monte Carlo (counts, Mcps; the difference in per cent of the formula):", "",
              "| arrival rate (Mcps) | " + " | ".join(f"code {h} formula | code {h} MC | diff %" for h in CODES) + " |",
              "|---" * (1 + 3 * len(CODES)) + "|"]
    diffs = []
    for k, n in enumerate(MC_RATES_HZ):
        row = [f"{n / 1e6:g}"]
        for h, (tm, f, m) in res.items():
            fo = eq.count_rate_edges_hz(n, tm)
            d = (m[k] - fo) / fo * 100
            diffs.append({"rate_hz": n, "code": h, "diff_pct": d})
            row += [f"{fo / 1e6:.4g}", f"{m[k] / 1e6:.4g}", f"{d:+.2f}"]
        lines.append("| " + " | ".join(row) + " |")
    w = worst_difference(diffs)
    lines += ["", f"Largest difference: {w['diff_pct']:+.2f} % (code {w['code']}, {w['rate_hz'] / 1e6:g} Mcps), "
              f"the Monte Carlo's own spread over {MC_ARRIVALS} arrivals."]
    if pts:
        h = pts["holdoff_code"]
        pulse = float(pts["pulse_s"])
        # the bench's photon is a pulse: the window opens that much earlier for it
        tm = dict(eq.edge_timing(p, h, RESET_CODE))
        tm["t_open_s"] -= pulse
        lines += ["", "## Transistor points",
                  "",
                  f"**Transistors**: the {top} at tt, the SPAD bench model, the timer",
                  "through d_cosim with the routed timer's delay, seeded Poisson photons (0.5 ns pulses)",
                  f"over the window, hold-off code {h}, reset code {pts['reset_code']}; made by {pts['run']}.",
                  "Beside them: the model's rule on the very same arrivals and the bench's own clock",
                  "edges (the photon's 0.5 ns pulse counted), the formula's mean count over the window",
                  f"and the Monte Carlo's spread of counts in {SPREAD_WINDOWS} windows of the same",
                  "length (a mean and one standard deviation, random clock phase); these two with",
                  f"the window opened {pulse * 1e9:g} ns earlier for the bench's photon pulse.", "",
                  "| arrival rate (Mcps) | arrivals | DOUT, **transistors** | rule, same arrivals (held counts) | Monte Carlo, windows: mean +- 1 sigma | formula x window | transistors - rule | transistors - Monte Carlo | **transistors** (Mcps) | formula (Mcps) |",
                  "|---|---|---|---|---|---|---|---|---|---|"]
        notes = []
        for q in pts["points"]:
            rate_f = eq.count_rate_edges_hz(q["rate_hz"], tm)
            fo = rate_f * q["window_s"]
            mean, sd = window_spread(q["rate_hz"], tm, q["window_s"])   # pulse in tm already
            dm = q["spice_counts"] - mean
            lines.append(f"| {q['rate_hz'] / 1e6:g} | {q['arrivals']} | {q['spice_counts']} | "
                         f"{q['model_counts']} ({q['held_counts']}) | "
                         f"{mean:.1f} +- {sd:.1f} | {fo:.1f} | {q['spice_counts'] - q['model_counts']:+d} | "
                         f"{dm:+.1f} ({dm / sd if sd > 0 else 0:+.1f} sigma) | "
                         f"{q['spice_counts'] / q['window_s'] / 1e6:.4g} | {rate_f / 1e6:.4g} |")
            fd = first_difference(q["spice_dout_s"], q["model_dout_s"])
            if fd is None:
                gaps = {}
                for a, b, kd in zip(q["spice_dout_s"], q["model_dout_s"], q["model_kinds"]):
                    gaps.setdefault(kd, []).append(a - b)
                said = "; ".join(f"{kd} counts {min(g) * 1e9:+.3f} to {max(g) * 1e9:+.3f} ns"
                                 for kd, g in sorted(gaps.items()))
                notes.append(f"- {q['rate_hz'] / 1e6:g} Mcps: every count of the rule is a transistor "
                             f"DOUT, in order; the transistors' DOUT from the rule's: {said}.")
            else:
                i, a, b = fd
                notes.append(f"- {q['rate_hz'] / 1e6:g} Mcps: the counts part at count {i + 1}: "
                             f"transistors' DOUT at {fmt_ns(a)}, the rule's at {fmt_ns(b)}.")
            c = q.get("closest") or {}
            notes.append(f"  Closest calls of the rule: an arrival {fmt_signed(c.get('open_s'))} from a "
                         f"re-bias (its pulse's end - the re-bias), one "
                         f"{fmt_signed(c.get('release_s'))} from a release, a DOUT "
                         f"{fmt_ns(c.get('edge_s'))} from a sampling edge.")
            same = ("The transistors and the rule agree on these arrivals, so what parts them from "
                    "the formula and the Monte Carlo is these arrivals' own draw. " if fd is None else "")
            notes.append(f"  Against the formula and the Monte Carlo: {same}One window of {q['window_s'] * 1e9:g} ns "
                         f"holds {q['spice_counts']} counts. The formula is the steady state's mean; a "
                         f"window that starts on an armed pixel with an arrival and counts to its last "
                         f"count holds {mean - fo:+.1f} counts more on average (the Monte Carlo's "
                         f"windows), and windows spread by {sd:.1f} counts (1 sigma): the transistors "
                         f"lie {dm:+.1f} counts ({dm / sd if sd > 0 else 0:+.1f} sigma) from the windows' mean, "
                         f"{(q['spice_counts'] - fo) / fo * 100:+.0f} % from the formula.")
        lines += ["", "Difference at each point:", ""] + notes + [
            "",
            "An armed count's DOUT is timed from the photon's start: the bench's photon reaches",
            "the avalanche's onset half its 50 ps edge later, and the SPAD bench model's onset ->",
            "DOUT differs a little from the model's, which is fitted on a probe that steps to",
            "V_EX. A held count's DOUT is timed from the epoch (REL's clock edge) and the release."]
    with open(md, "w") as f:
        f.write("\n".join(lines) + "\n")
    fig.savefig(png)
    print(f"linearity: wrote {png} and {md}")


if __name__ == "__main__":
    main()
