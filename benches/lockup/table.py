#!/usr/bin/env python3
"""Writes docs/lockup.md and docs/lockup.png from the lock-up sweep (make
lockup; design review of the drawn front end, H6): the lockup bench over
the SPAD's series resistance, its capacitance and the board's, and the
excess bias, at each corner. Every run holds every photon time of the
bench (five points across RESET at reset codes 0 and 3, and a reference).

  python3 benches/lockup/table.py OUT.md OUT.png RUN_NAME \
      --corners tt,ss_cold,ss_hot,ff_cold,ff_hot GROUP=RUN_FOLDER ...

Each RUN_FOLDER is signoff's --out folder of one `signoff sim ... lockup
--at ...` (a sweep group: GROUP names it in the tables); its runs are
spec/lockup/CORNER_.../ with run.sp and post.log. The swept values are read
from each run's own deck (the last .param of rspad, cspad, cboard, vex), the
corner from the folder's name.

A point at which a case fails or locks up is a result and is written down.
An error stops the script before anything is written, with a non-zero exit:
a group folder with no run, a run of a corner not asked, two runs of the
same point, a post.log missing, with no ok, with a case's figure missing
or a line it cannot parse (the run crashed or printed no figure).
"""
import argparse
import math
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))
from measure import deck, lockup, postlog  # noqa: E402

PARAMS = ["rspad", "cspad", "cboard", "vex"]
CASES = [lockup.case_name(c) for c in sorted(lockup.PLAN)]
# the bench's own SPAD (benches/lockup.sp): the plot's line against R_s
BENCH_POINT = (500.0, 1e-12, 3e-12, 4.0)


class LockupError(SystemExit):
    pass


def parse_post(path):
    """(figures, misses, notes) of one run's post.log; ok and every case's
    _ok and _dead_ns must be there."""
    figs, misses, notes = postlog.read(path, "lockup", LockupError)
    need = ["ok", "dead_ns"] + [f"{c}_{k}" for c in CASES for k in ("ok", "dead_ns")]
    lost = [k for k in need if k not in figs]
    if lost:
        raise LockupError(f"lockup: {path}: no {', '.join(lost[:3])}"
                          f"{' ...' if len(lost) > 3 else ''} (the run crashed or printed no figure)")
    for k in ["ok"] + [f"{c}_ok" for c in CASES]:
        if figs[k] not in (0.0, 1.0):
            raise LockupError(f"lockup: {path}: {k} = {figs[k]:g}, neither 0 nor 1")
    if figs["ok"] == 0 and not misses:
        raise LockupError(f"lockup: {path}: ok = 0 with no miss given")
    return figs, misses, notes


def corner_of(name, corners):
    """The corner a run folder's name starts with (the longest that fits)."""
    fits = [c for c in corners if name == c or name.startswith(c + "_")]
    if not fits:
        raise LockupError(f"lockup: run folder {name!r} is of no corner asked ({', '.join(corners)})")
    return max(fits, key=len)


def load(groups, corners):
    """[{group, corner, point, figs, misses, folder}] for every run of every
    group, in the groups' order, then by point, then by the corners' order."""
    out = []
    for group, run in groups:
        base = os.path.join(run, "spec", "lockup")
        try:
            names = sorted(n for n in os.listdir(base) if os.path.isdir(os.path.join(base, n)))
        except OSError as e:
            raise LockupError(f"lockup: group {group}: {e}")
        if not names:
            raise LockupError(f"lockup: group {group}: no run in {base}")
        seen = set()
        rows = []
        for name in names:
            folder = os.path.join(base, name)
            corner = corner_of(name, corners)
            try:
                text = open(os.path.join(folder, "run.sp")).read()
                point = tuple(deck.param(text, p) for p in PARAMS)
            except (OSError, deck.DeckError) as e:
                raise LockupError(f"lockup: {folder}: {e}")
            if (corner, point) in seen:
                raise LockupError(f"lockup: group {group}: two runs of {corner} at {label(point)}")
            seen.add((corner, point))
            figs, misses, _ = parse_post(os.path.join(folder, "post.log"))
            rows.append({"group": group, "corner": corner, "point": point, "figs": figs,
                         "misses": misses, "folder": folder})
        rows.sort(key=lambda r: (r["point"], corners.index(r["corner"])))
        out += rows
    return out


def label(point):
    rs, cs, cb, vex = point
    return (f"R_s {rs:g} Ohm, SPAD {cs * 1e12:g} pF, board {cb * 1e12:g} pF, "
            f"V_EX {vex:g} V")


def cell(figs, case):
    if figs[f"{case}_ok"] == 1:
        return "1"
    return f"**0** ({figs[f'{case}_dead_ns']:.3g} ns)"


def failing(figs):
    return [c for c in CASES if figs[f"{c}_ok"] != 1]


def write_md(out, run_name, runs, corners):
    points = []
    for r in runs:
        key = (r["group"], r["point"])
        if key not in points:
            points.append(key)
    by = {(r["group"], r["point"], r["corner"]): r for r in runs}
    n_bad = sum(1 for r in runs if r["figs"]["ok"] != 1)
    worst = max(runs, key=lambda r: r["figs"]["dead_ns"])
    lines = [
        "# Lock-up sweep",
        "",
        "Generated by `benches/lockup/table.py` from the run: " + run_name + ".",
        "The lockup bench (design review of the drawn front end, H6; `benches/lockup.sp`):",
        "hold-off code 2; at reset codes 0 and 3 a reference photon, then five cases,",
        "each an armed photon, a photon in its RESET (just after REL rises, 2.7 ns",
        "after, the middle, just before REL falls, inside RCH's time after REL's",
        "fall) and an armed photon after it; the SPAD's cathode at V_BD + V_EX with",
        "series resistance R_s, its own capacitance and the board's on its anode",
        "side, swept with signoff's `--at` (each run's values read from its own",
        "deck). A case holds (1) if every photon that starts an avalanche gives",
        "exactly one DOUT, the pixel re-arms, each DOUT is quenched, no overlap or",
        "shoot-through, and both switches are never off for more than 4 ns while",
        "the anode stands above 0.5 V (`benches/measure/lockup.py`). A failing",
        "case shows **0** with that longest time in brackets.",
        "",
        f"Runs: {len(runs)}; {n_bad} with a failing case. Longest time with both",
        f"switches off and the anode up: {worst['figs']['dead_ns']:.3g} ns ({worst['corner']}, "
        f"{label(worst['point'])}, group {worst['group']}).",
        "",
        "## Every run",
        "",
        "| group | point | corner | ok | code 0 | code 3 | longest dead time (ns) | failing cases |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for r in runs:
        f = r["figs"]
        bad = ", ".join(failing(f)) or "-"
        lines.append(f"| {r['group']} | {label(r['point'])} | {r['corner']} | {f['ok']:g} | "
                     f"{f.get('code0_ok', float('nan')):g} | {f.get('code3_ok', float('nan')):g} | "
                     f"{f['dead_ns']:.3g} | {bad} |")
    lines += ["", "## Each case", ""]
    for case in CASES:
        code, point, _ = lockup.PLAN[CASES.index(case)]
        lines += [f"### {case} (reset code {code}, {point})", "",
                  "| group | point | " + " | ".join(corners) + " |",
                  "|---|---|" + "---|" * len(corners)]
        for g, p in points:
            cells = [cell(by[(g, p, c)]["figs"], case) if (g, p, c) in by else "not run"
                     for c in corners]
            lines.append(f"| {g} | {label(p)} | " + " | ".join(cells) + " |")
        lines.append("")
    lines.append("Plot: docs/lockup.png (the longest dead time against R_s, one line a corner).")
    with open(out, "w") as fh:
        fh.write("\n".join(lines) + "\n")


def plot(out, run_name, runs, corners):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6, 3.6))
    for c in corners:
        pts = sorted((r["point"][0], r["figs"]["dead_ns"]) for r in runs
                     if r["corner"] == c and all(math.isclose(x, y, rel_tol=1e-6) for x, y
                                                 in zip(r["point"][1:], BENCH_POINT[1:])))
        if pts:
            ax.plot([p[0] for p in pts], [p[1] for p in pts], marker="o", label=c)
    ax.axhline(lockup.DEAD_MAX * 1e9, color="k", ls="--", lw=0.8, label="4 ns")
    ax.set_xscale("log")
    ax.set_yscale("log")
    ax.set_xlabel("SPAD series resistance R_s (Ohm); 1 pF + 3 pF board, V_EX 4 V")
    ax.set_ylabel("longest both-off, anode-up time (ns)")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    ax.set_title(run_name, fontsize=7)
    fig.tight_layout()
    fig.savefig(out, dpi=90)
    plt.close(fig)


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("out_md")
    ap.add_argument("out_png")
    ap.add_argument("run_name")
    ap.add_argument("groups", nargs="+", metavar="GROUP=RUN_FOLDER")
    ap.add_argument("--corners", required=True)
    a = ap.parse_args(argv)
    corners = [c for c in a.corners.split(",") if c]
    groups = []
    for g in a.groups:
        name, sep, folder = g.partition("=")
        if not sep or not name or not folder:
            raise LockupError(f"lockup: unparsed group {g!r} (GROUP=RUN_FOLDER)")
        groups.append((name, folder))
    if not corners:
        raise LockupError("lockup: no corner asked")
    runs = load(groups, corners)
    write_md(a.out_md, a.run_name, runs, corners)
    plot(a.out_png, a.run_name, runs, corners)
    print(f"lockup: wrote {a.out_md} and {a.out_png}; {len(runs)} runs, "
          f"{sum(1 for r in runs if r['figs']['ok'] != 1)} with a failing case")


if __name__ == "__main__":
    main(sys.argv[1:])
