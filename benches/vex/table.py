#!/usr/bin/env python3
"""Writes docs/vex.md and docs/vex.png from an excess-bias sweep (make vex):
the event bench over V_EX at every corner on the drawn top's extraction
(second review of the circuit, G6), and the usable excess-bias range that
follows from it.

  python3 benches/vex/table.py OUT.md OUT.png RUN_NAME RUN_FOLDER \
      --vex 1,2,3,4,4.5 --corners tt,ss_cold,ss_hot,ff_cold,ff_hot \
      [--limits signoff/quench.limits.toml]

RUN_FOLDER is signoff's --out folder; its runs are
spec/event/CORNER_vex_V/ (deck run.sp, cells.spice, post.log) and its
spec/values.csv has one value per row and "CORNER vex=V".

A bias at which a photon is missed or a limit fails is a result and is
written down. An error stops the script before anything is written, with a
non-zero exit: a run folder missing, a post.log with no event.ok or with a
line it cannot parse (the run crashed or printed no figure), a deck whose
V_EX is not the one its folder names, or a values.csv that disagrees with
the run's own event.ok.

The usable range: the swept V_EX values at which every corner gives
event.ok = 1 and every locked limit on an event figure holds (the locked
table's rows, at the corners each names; mismatch rows are not run here;
stretch rows are printed and gate nothing). A row is judged at every V_EX,
the headline row too (the stricter reading).
"""
import argparse
import os
import sys
import tomllib

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.dirname(HERE))
from measure import deck, postlog, values  # noqa: E402

# the figures of the table, in its column order (event_post.py's names)
COLUMNS = ["ok", "quench_ns", "reset_ns", "charge_pc", "sense_peak_v", "stress_v"]


class VexError(SystemExit):
    pass


def fmt_vex(v):
    return f"{v:g}"


def parse_post(path):
    """(figures, misses, notes) from one run's post.log. Every line must be
    a figure, a 'miss:' or a 'note:'; event.ok must be there."""
    figs, misses, notes = postlog.read(path, "vex", VexError)
    if "ok" not in figs:
        raise VexError(f"vex: {path}: no event.ok printed (the run crashed or printed no figure)")
    if figs["ok"] not in (0.0, 1.0):
        raise VexError(f"vex: {path}: event.ok = {figs['ok']:g}, neither 0 nor 1")
    if figs["ok"] == 0 and not misses:
        raise VexError(f"vex: {path}: event.ok = 0 with no miss given")
    return figs, misses, notes


def run_folder(run, corner, vex):
    """The folder signoff made for one corner and V_EX (named with the value
    as signoff prints it: 1 -> 1.0, 4.5 -> 4.5)."""
    base = os.path.join(run, "spec", "event")
    for name in (f"{corner}_vex_{float(vex)!r}", f"{corner}_vex_{fmt_vex(vex)}"):
        if os.path.isdir(os.path.join(base, name)):
            return os.path.join(base, name)
    raise VexError(f"vex: no run of corner {corner} at vex={fmt_vex(vex)} in {base}")


def netlist_of(folder):
    path = os.path.join(folder, "cells.spice")
    try:
        text = open(path).read()
    except OSError as e:
        raise VexError(f"vex: cannot read {path}: {e}")
    # signoff heads each cell it supplies with "* CELL, extracted by ..."
    return "extracted top" if "* quench_fe, extracted by" in text else "schematic"


def read_values(run):
    """{(row, where): value} of the run's spec/values.csv."""
    try:
        return values.read_values(os.path.join(run, "spec", "values.csv"))
    except values.ValuesError as e:
        raise VexError(f"vex: {e}")


def load(run, vexes, corners):
    """{(corner, vex): {"figs", "misses", "netlist", "folder"}} for every
    corner and V_EX asked; raises VexError on any error above."""
    values = read_values(run)
    out = {}
    for c in corners:
        for v in vexes:
            folder = run_folder(run, c, v)
            try:
                text = open(os.path.join(folder, "run.sp")).read()
                simulated = deck.param(text, "vex")
            except (OSError, deck.DeckError) as e:
                raise VexError(f"vex: {folder}: {e}")
            if abs(simulated - v) > 1e-9:
                raise VexError(f"vex: {folder}/run.sp simulates vex={simulated:g}, not {v:g}")
            try:
                vq = deck.param(text, "vq")
            except deck.DeckError as e:
                raise VexError(f"vex: {folder}: {e}")
            figs, misses, _ = parse_post(os.path.join(folder, "post.log"))
            where = f"{c} vex={float(v)!r}"
            if ("function", where) not in values:
                raise VexError(f"vex: values.csv has no row function at {where!r}")
            if values[("function", where)] != figs["ok"]:
                raise VexError(f"vex: values.csv gives function = {values[('function', where)]:g} at "
                               f"{where!r}, the run's post.log ok = {figs['ok']:g}")
            out[(c, v)] = {"figs": figs, "misses": misses, "netlist": netlist_of(folder),
                           "folder": folder, "vq": vq}
    return out


def locked_rows(path):
    """The locked rows on event figures that gate: [(name, figure, min,
    max, corners or None, unit)]; mismatch (samples) and stretch rows out."""
    try:
        with open(path, "rb") as f:
            cfg = tomllib.load(f)
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise VexError(f"vex: cannot read {path}: {e}")
    rows = []
    for r in cfg.get("spec", []):
        fig = r.get("figure", "")
        if not fig.startswith("event.") or r.get("samples") or r.get("stretch"):
            continue
        rows.append((r["name"], fig.split(".", 1)[1], r.get("min"), r.get("max"),
                     r.get("corners"), r.get("unit", "")))
    if not rows:
        raise VexError(f"vex: {path} has no row on an event figure")
    return rows


def bound_text(lo, hi, unit):
    parts = []
    if lo is not None:
        parts.append(f">= {lo:g}")
    if hi is not None:
        parts.append(f"<= {hi:g}")
    return " and ".join(parts) + (f" {unit}" if unit else "")


def judge(results, rows):
    """{(corner, vex): [failure text]}: each locked row that fails there, or
    whose figure was not printed (a photon missed: a result, not an error)."""
    out = {}
    for (c, v), r in results.items():
        fails = []
        for name, key, lo, hi, corners, unit in rows:
            if corners and c not in corners:
                continue
            val = r["figs"].get(key)
            if val is None:
                fails.append(f"{name}: {key} not measured")
            elif (lo is not None and val < lo) or (hi is not None and val > hi):
                fails.append(f"{name}: {key} = {val:.4g} (limit {bound_text(lo, hi, unit)})")
        out[(c, v)] = fails
    return out


def margin(results, rows, vex):
    """The figure closest to its limit at one V_EX over the corners, as text."""
    best = None
    for (c, v), r in results.items():
        if v != vex:
            continue
        for name, key, lo, hi, corners, unit in rows:
            if (corners and c not in corners) or key == "ok" or key not in r["figs"]:
                continue
            val = r["figs"][key]
            for lim in (lo, hi):
                if lim is None or lim == 0:
                    continue
                room = abs(lim - val) / abs(lim)
                if best is None or room < best[0]:
                    best = (room, f"{name} ({key} = {val:.4g} {unit} at {c}, limit "
                                  f"{bound_text(lo, hi, unit)}, {100 * room:.0f} % to spare)")
    return best[1] if best else "no figure"


def usable(results, rows, verdicts, vexes, corners):
    """(list of usable V_EX, text of the range, what limits each end, and
    the values each corner passes on its own)."""
    good = [v for v in vexes if all(not verdicts[(c, v)] for c in corners)]

    def why(v, only=None):
        items = []
        for c in corners:
            if only and c != only:
                continue
            fails = list(verdicts[(c, v)])
            if fails and results[(c, v)]["misses"]:
                fails.append("event.ok = 0 because " + "; ".join(results[(c, v)]["misses"]))
            if fails:
                items.append(f"{c}: " + "; ".join(fails))
        return "; ".join(items)

    per_corner = []
    for c in corners:
        ok = [v for v in vexes if not verdicts[(c, v)]]
        per_corner.append(f"- {c}: " + (", ".join(fmt_vex(v) for v in ok) + " V pass" if ok
                                        else "no swept value passes"))
    tail = "\n\nEach corner on its own (every locked limit at that corner):\n" + "\n".join(per_corner)
    if not good:
        first = {}
        for v in vexes:
            for c in corners:
                if verdicts[(c, v)]:
                    first.setdefault(c, []).append(v)
        always = [c for c in corners if len(first.get(c, [])) == len(vexes)]
        text = "None of the swept values: at every V_EX at least one corner fails."
        if always:
            top = max(vexes)
            text += (" " + ", ".join(always) + " fail" + ("s" if len(always) == 1 else "")
                     + f" at every V_EX; at {fmt_vex(top)} V: {why(top, always[0])}.")
        return good, text + tail

    lo, hi = min(good), max(good)
    inside = [v for v in vexes if lo <= v <= hi]
    span = f"{fmt_vex(lo)} V" if lo == hi else f"{fmt_vex(lo)} to {fmt_vex(hi)} V"
    text = f"V_EX = {span} (swept: {', '.join(fmt_vex(v) for v in vexes)} V)"
    if inside != good:
        text += (" with gaps: only " + ", ".join(fmt_vex(v) for v in good) + " V pass; "
                 + "; ".join(f"at {fmt_vex(v)} V {why(v)}" for v in inside if v not in good))
    below = [v for v in vexes if v < lo]
    above = [v for v in vexes if v > hi]
    if below:
        v = max(below)
        text += (f".\n- Lower end: at {fmt_vex(v)} V, {why(v)}. The bound lies between "
                 f"{fmt_vex(v)} and {fmt_vex(lo)} V; no value between was run.")
    else:
        text += (f".\n- Lower end: the lowest value swept ({fmt_vex(lo)} V); none lower was run. "
                 f"Closest to its limit there: {margin(results, rows, lo)}.")
    if above:
        v = min(above)
        text += (f"\n- Upper end: at {fmt_vex(v)} V, {why(v)}. The bound lies between "
                 f"{fmt_vex(hi)} and {fmt_vex(v)} V; no value between was run.")
    else:
        text += (f"\n- Upper end: the highest value swept ({fmt_vex(hi)} V); none higher was run. "
                 f"Closest to its limit there: {margin(results, rows, hi)}.")
    return good, text + tail


def headroom(results, vex):
    """Least VQ - V_EX over the corners at one V_EX, with its corner."""
    least = min(((r["vq"] - v, c) for (c, v), r in results.items() if v == vex))
    return f"{least[0]:.2f} ({least[1]})"


def cell(figs, key):
    if key not in figs:
        return "-"
    return f"{figs[key]:g}" if key == "ok" else f"{figs[key]:.3f}"


def write_md(out, run_name, results, rows, vexes, corners):
    verdicts = judge(results, rows)
    good, range_text = usable(results, rows, verdicts, vexes, corners)
    kinds = sorted({r["netlist"] for r in results.values()})
    lines = [
        "# Excess-bias sweep",
        "",
        "Generated by `benches/vex/table.py` from the run: " + run_name + ".",
        "The event bench (architecture, \"Benches\": three photons, hold-off code 2,",
        "reset code 0) with the SPAD's cathode at V_BD + V_EX, V_BD = 20 V, on the",
        f"{' and '.join(kinds)} netlist (signoff's `--at vex=...`; each run's deck checked to",
        "simulate its own V_EX). Figures as `benches/event_post.py` prints them;",
        "\"-\" is a figure the bench did not print because its measure failed (a",
        "photon not quenched or not reset). Limits: the locked table's rows on",
        "event figures, each at the corners it names, judged at every V_EX (the",
        "headline row, 3.0 ns at tt, is stated at 4 V; it is judged at every V_EX",
        "here, the stricter reading). charge_pc's 3.0 pC is a stretch row: printed,",
        "it gates nothing.",
        "",
        "## Usable excess-bias range",
        "",
        range_text,
        "",
        "The quench takes the SPAD to VQ - V_EX below breakdown. The bench's SPAD",
        "model stops conducting at breakdown, so this headroom is not judged by",
        "the bench; the architecture plans 0.75 to 1 V. Least over the corners:",
        "",
        "| V_EX (V) | " + " | ".join(fmt_vex(v) for v in vexes) + " |",
        "|---|" + "---|" * len(vexes),
        "| least VQ - V_EX (V), corner | " + " | ".join(headroom(results, v) for v in vexes) + " |",
        "",
        "## Figures per V_EX and corner",
        "",
        "| V_EX (V) | corner | event.ok | quench_ns | reset_ns | charge_pc | sense_peak_v | stress_v | locked limits | why event.ok = 0 |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for v in vexes:
        for c in corners:
            r = results[(c, v)]
            f = verdicts[(c, v)]
            lim = "all met" if not f else "missed: " + "; ".join(f)
            why = "; ".join(r["misses"]) if r["misses"] else "-"
            lines.append(f"| {fmt_vex(v)} | {c} | " + " | ".join(cell(r["figs"], k) for k in COLUMNS)
                         + f" | {lim} | {why} |")
    lines += ["", "Plot: docs/vex.png (quench time and avalanche charge against V_EX, one line a corner)."]
    with open(out, "w") as fh:
        fh.write("\n".join(lines) + "\n")
    return good


def plot(out, run_name, results, vexes, corners):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(1, 2, figsize=(9, 3.6))
    for c in corners:
        for a, key in zip(ax, ("quench_ns", "charge_pc")):
            pts = [(v, results[(c, v)]["figs"][key]) for v in vexes if key in results[(c, v)]["figs"]]
            if pts:
                a.plot([p[0] for p in pts], [p[1] for p in pts], marker="o", label=c)
    ax[0].axhline(4.0, color="k", ls="--", lw=0.8, label="limit 4.0 ns")
    ax[0].axhline(3.0, color="k", ls=":", lw=0.8, label="headline 3.0 ns (tt)")
    ax[1].axhline(3.0, color="k", ls=":", lw=0.8, label="stretch 3.0 pC")
    ax[0].set_ylabel("quench time (ns)")
    ax[1].set_ylabel("avalanche charge, photons 1, 3 (pC)")
    for a in ax:
        a.set_xlabel("V_EX (V)")
        a.grid(alpha=0.3)
        a.legend(fontsize=7)
    kinds = " and ".join(sorted({r["netlist"] for r in results.values()}))
    fig.suptitle(f"event bench over V_EX, {kinds}; {run_name}", fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=90)
    plt.close(fig)


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("out_md")
    ap.add_argument("out_png")
    ap.add_argument("run_name")
    ap.add_argument("run_folder")
    ap.add_argument("--vex", required=True)
    ap.add_argument("--corners", required=True)
    ap.add_argument("--limits", default=os.path.join(ROOT, "signoff", "quench.limits.toml"))
    a = ap.parse_args(argv)
    try:
        vexes = [float(x) for x in a.vex.split(",")]
    except ValueError:
        raise VexError(f"vex: unparsed --vex {a.vex!r}")
    corners = [c for c in a.corners.split(",") if c]
    if not vexes or not corners:
        raise VexError("vex: no V_EX or no corner asked")
    rows = locked_rows(a.limits)
    results = load(a.run_folder, vexes, corners)
    good = write_md(a.out_md, a.run_name, results, rows, vexes, corners)
    plot(a.out_png, a.run_name, results, vexes, corners)
    print(f"vex: wrote {a.out_md} and {a.out_png}; usable V_EX: "
          + (", ".join(fmt_vex(v) for v in good) or "none"))


if __name__ == "__main__":
    main(sys.argv[1:])
