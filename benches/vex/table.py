#!/usr/bin/env python3
"""Writes docs/vex.md and docs/vex.png from an excess-bias sweep (make vex):
the event bench over V_EX at every corner on the drawn top's extraction
(second review of the circuit, G6), and each corner's usable excess-bias
range that follows from it. The datasheet's generator (docs/datasheet.py)
takes its excess-bias section from the same functions.

  python3 benches/vex/table.py OUT.md OUT.png RUN_NAME RUN_FOLDER \
      --vex 1,2,3,4,4.5 --corners tt,ss_cold,ss_hot,ff_cold,ff_hot \
      [--limits signoff/quench.limits.toml]

RUN_FOLDER is signoff's --out folder; its runs are
spec/event/CORNER_vex_V/ (deck run.sp, cells.spice, post.log) and its
spec/values.csv has one value per row and "CORNER vex=V".

A bias at which a photon is missed or a limit fails is a result and is
written down. An error stops the script before anything is written, with a
non-zero exit: a V_EX or corner asked with no run folder, a post.log with no
event.ok or with a line it cannot parse (the run crashed or printed no
figure), a deck whose V_EX is not the one its folder names, or a values.csv
that disagrees with the run's own event.ok.

The usable range (CRITERION below): at one corner, the swept V_EX values at
which every photon is counted once, quenched within 4.0 ns of its onset and
reset within 5.0 ns. event.ok and the locked table's rows on event figures (each at the corners it names, every
V_EX, the headline row too: the stricter reading; mismatch rows are not run
here; stretch rows are printed and gate nothing) stand beside it, unchanged.
"""
import argparse
import os
import re
import sys
import tomllib

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.dirname(HERE))
from measure import deck, postlog, values  # noqa: E402
from measure.event import QUENCH_MAX, RESET_MAX  # noqa: E402
from measure.numfmt import sig  # noqa: E402

QUENCH_NS = QUENCH_MAX * 1e9    # 4.0 ns, the specification's quench time
RESET_NS = RESET_MAX * 1e9      # 5.0 ns, its reset time

CRITERION = (
    "a swept V_EX is usable at a corner when every photon of the event bench "
    "is counted once (four avalanche onsets and four DOUT rises over the run, "
    "one for each photon and none extra: no miss on the onset, DOUT or REL "
    "counts, no DOUT in the 10 ns before photons 1 and 3, one DOUT between "
    "each onset and the next, and each photon's own REL rise), quenched within "
    f"{QUENCH_NS:.1f} ns of its onset (photons 1 and 3, armed, quench_ns; "
    "photons 2 and 4, which land in RESET and in its tail, quench_in_reset_ns) "
    f"and reset within {RESET_NS:.1f} ns of its release (reset_ns, the largest "
    "of the four). event.ok asks more (held times, a quiet anode, no switch "
    "overlap or shoot-through) and stands beside the range, unchanged, as do "
    "the locked rows' misses")

# the event bench's misses that mean a photon was not counted exactly once
# (benches/measure/event.py's texts)
COUNT_MISSES = [re.compile(p) for p in (
    r"^\d+ avalanche onsets, not 4$",
    r"^\d+ DOUT rises, not 4$",
    r"^\d+ REL rises after start-up, not 4$",
    r"^photon \d: DOUT high in the 10 ns before it$",
    r"^photon \d: \d+ DOUT rises between its onset and the next, not 1$",
    r"^REL never fell",
)]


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


# ---------------------------------------------------------------- the range

def counted_once(figs, misses):
    """[why not]: empty when each of the four photons gave one DOUT and
    none came extra, from the run's figures and misses."""
    why = [m for m in misses if any(p.match(m) for p in COUNT_MISSES)]
    for k in (1, 2, 3, 4):
        if f"photon{k}_onset_ns" not in figs:
            why.append(f"photon {k}: no avalanche onset")
            continue
        if f"photon{k}_release_ns" not in figs:
            why.append(f"photon {k}: no REL rise after it")
    return why


def out_of_range(figs, misses):
    """[why not]: empty when the point is usable (CRITERION)."""
    why = []
    c = counted_once(figs, misses)
    if c:
        why.append("not counted once (" + "; ".join(c) + ")")
    q = figs.get("quench_ns")
    if q is None:
        why.append("quench_ns not measured (photon 1 or 3 never quenched)")
    elif q > QUENCH_NS:
        why.append(f"quench_ns = {sig(q)} ns > {QUENCH_NS:.1f} ns")
    q2 = figs.get("quench_in_reset_ns")
    if q2 is None:
        why.append("quench_in_reset_ns not measured (photon 2 or 4 never quenched)")
    elif q2 > QUENCH_NS:
        why.append(f"quench_in_reset_ns = {sig(q2)} ns > {QUENCH_NS:.1f} ns")
    r = figs.get("reset_ns")
    if r is None:
        why.append("reset_ns not measured (a photon never reset)")
    elif r > RESET_NS:
        why.append(f"reset_ns = {sig(r)} ns > {RESET_NS:.1f} ns")
    return why


# the criterion's figures with their limits, for the margin at a range's end
CRITERION_FIGURES = [("quench_ns", QUENCH_NS), ("quench_in_reset_ns", QUENCH_NS),
                     ("reset_ns", RESET_NS)]


def margin(figs):
    """The criterion's figure nearest its limit, as text."""
    best = None
    for key, lim in CRITERION_FIGURES:
        if key in figs:
            room = (lim - figs[key]) / lim
            if best is None or room < best[0]:
                best = (room, f"{key} = {sig(figs[key])} ns against {lim:.1f} ns "
                              f"({100 * room:.0f} % to spare)")
    return best[1] if best else "no criterion figure"


def span_text(good, vexes):
    """'2 to 4.5 V', '2 V', '2, 3 and 4.5 V (4 V not)' or 'none'."""
    if not good:
        return "none"
    lo, hi = min(good), max(good)
    inside = [v for v in vexes if lo <= v <= hi]
    if lo == hi:
        return f"{fmt_vex(lo)} V"
    if inside == good:
        return f"{fmt_vex(lo)} to {fmt_vex(hi)} V"
    gaps = [v for v in inside if v not in good]
    return (", ".join(fmt_vex(v) for v in good[:-1]) + f" and {fmt_vex(good[-1])} V ("
            + ", ".join(fmt_vex(v) for v in gaps) + " V not)")


def corner_range(results, vexes, corner):
    """(usable V_EX, text of the range with what bounds each end)."""
    why = {v: out_of_range(results[(corner, v)]["figs"], results[(corner, v)]["misses"])
           for v in vexes}
    good = [v for v in vexes if not why[v]]
    swept = ", ".join(fmt_vex(v) for v in vexes)
    if not good:
        top = max(vexes)
        return good, (f"none of the swept values ({swept} V); at {fmt_vex(top)} V: "
                      + "; ".join(why[top]) + ".")
    lo, hi = min(good), max(good)
    text = span_text(good, vexes) + "."
    for v in vexes:
        if lo < v < hi and why[v]:
            text += f" Inside it, at {fmt_vex(v)} V: " + "; ".join(why[v]) + "."
    below = [v for v in vexes if v < lo]
    above = [v for v in vexes if v > hi]
    if below:
        v = max(below)
        text += (f" Lower end: at {fmt_vex(v)} V, " + "; ".join(why[v]) + f"; the bound lies "
                 f"between {fmt_vex(v)} and {fmt_vex(lo)} V (no value between was run).")
    else:
        text += (f" Lower end: the lowest value swept ({fmt_vex(lo)} V; none lower was run); "
                 f"nearest its limit there: {margin(results[(corner, lo)]['figs'])}.")
    if above:
        v = min(above)
        text += (f" Upper end: at {fmt_vex(v)} V, " + "; ".join(why[v]) + f"; the bound lies "
                 f"between {fmt_vex(hi)} and {fmt_vex(v)} V (no value between was run).")
    else:
        text += (f" Upper end: the highest value swept ({fmt_vex(hi)} V; none higher was run); "
                 f"nearest its limit there: {margin(results[(corner, hi)]['figs'])}.")
    return good, text


def ranges(results, vexes, corners):
    """{corner: (usable V_EX, text)} and the values usable at every corner."""
    per = {c: corner_range(results, vexes, c) for c in corners}
    every = [v for v in vexes if all(v in per[c][0] for c in corners)]
    return per, every


# ---------------------------------------------------------------- locked rows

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
                fails.append(f"{name}: {key} = {sig(val, whole=not unit)} (limit {bound_text(lo, hi, unit)})")
        out[(c, v)] = fails
    return out


def headroom(results, vex):
    """Least VQ - V_EX over the corners at one V_EX, with its corner."""
    least = min(((r["vq"] - v, c) for (c, v), r in results.items() if v == vex))
    return f"{sig(least[0])} ({least[1]})"


# ---------------------------------------------------------------- text

def cell(figs, key):
    if key not in figs:
        return "-"
    return sig(figs[key], whole=(key == "ok"))


def range_lines(results, rows, vexes, corners):
    """The usable-range section's lines (criterion, one row a corner, each
    corner's ends, the values usable at every corner); docs/vex.md and the
    datasheet print the same."""
    per, every = ranges(results, vexes, corners)
    verdicts = judge(results, rows)
    lines = ["Usable range, the criterion: " + CRITERION + ".", "",
             "| corner | usable V_EX (counted once, quenched within "
             f"{QUENCH_NS:.1f} ns, reset within {RESET_NS:.1f} ns) | event.ok = 1 at | "
             "every locked limit met at |",
             "|---|---|---|---|"]
    for c in corners:
        okv = [v for v in vexes if results[(c, v)]["figs"]["ok"] == 1]
        lim = [v for v in vexes if not verdicts[(c, v)]]
        lines.append(f"| {c} | {span_text(per[c][0], vexes)} | {span_text(okv, vexes)} | "
                     f"{span_text(lim, vexes)} |")
    lines += ["", "Each corner's range and what bounds it:"]
    lines += [f"- {c}: {per[c][1]}" for c in corners]
    if every:
        at_all = span_text(every, vexes)
    else:
        none = [c for c in corners if not per[c][0]]
        at_all = "no swept value" + (f" ({', '.join(none)}: usable at none)" if none
                                     else " (the corners' ranges do not meet)")
    lines += ["", f"At every corner at once: {at_all}."]
    return lines


FIGURE_HEAD = ("| V_EX (V) | corner | counted once | quench_ns | quench_in_reset_ns | "
               "reset_ns | usable | event.ok | charge_pc | charge_in_reset_pc | "
               "locked limits | why event.ok = 0 |")


def figure_lines(results, rows, vexes, corners):
    """The table per V_EX and corner."""
    verdicts = judge(results, rows)
    lines = [FIGURE_HEAD, "|" + "---|" * FIGURE_HEAD.count(" | ") + "---|"]
    for v in vexes:
        for c in corners:
            r = results[(c, v)]
            f = r["figs"]
            once = counted_once(f, r["misses"])
            why = out_of_range(f, r["misses"])
            lim = "all met" if not verdicts[(c, v)] else "missed: " + "; ".join(verdicts[(c, v)])
            lines.append(
                f"| {fmt_vex(v)} | {c} | " + ("yes" if not once else "no: " + "; ".join(once))
                + f" | {cell(f, 'quench_ns')} | {cell(f, 'quench_in_reset_ns')} | "
                f"{cell(f, 'reset_ns')} | "
                + ("yes" if not why else "no") + f" | {cell(f, 'ok')} | {cell(f, 'charge_pc')} | "
                f"{cell(f, 'charge_in_reset_pc')} | "
                f"{lim} | " + ("; ".join(r["misses"]) if r["misses"] else "-") + " |")
    return lines


def write_md(out, run_name, results, rows, vexes, corners):
    """docs/vex.md; returns the values usable at every corner."""
    kinds = sorted({r["netlist"] for r in results.values()})
    _, every = ranges(results, vexes, corners)
    lines = [
        "# Excess-bias sweep",
        "",
        "Generated by `benches/vex/table.py` from the run: " + run_name + ".",
        "The event bench (four photons, hold-off code 2, reset code 0: photons 1 and 3",
        "from the armed state, photon 2 in RESET the instant the SPAD is back above",
        "breakdown, photon 4 in RESET's tail) with the SPAD's cathode at V_BD + V_EX,",
        f"V_BD = 20 V, on the {' and '.join(kinds)} netlist (signoff's `--at vex=...`;",
        "each run's deck checked to simulate its own V_EX). Figures as",
        "`benches/event_post.py` prints them, to three significant digits; \"-\" is",
        "a figure the bench did not print because its measure failed (a photon not",
        "quenched, not reset or with no DOUT). Locked limits: the locked table's rows",
        "on event figures, each at the corners it names, judged at every V_EX (the",
        "headline row, 3.0 ns at tt, is stated at 4 V; it is judged at every V_EX",
        "here, the stricter reading); charge_pc's 3.0 pC is a stretch row: printed,",
        "it gates nothing.",
        "",
        "## Usable excess-bias range",
        "",
    ]
    lines += range_lines(results, rows, vexes, corners)
    lines += [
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
    ]
    lines += figure_lines(results, rows, vexes, corners)
    lines += ["", "Plot: docs/vex.png (quench time of the armed photons and of those in RESET, "
              "and avalanche charge, against V_EX, one line a corner; only the runs in which "
              "every photon was counted once)."]
    with open(out, "w") as fh:
        fh.write("\n".join(lines) + "\n")
    return every


def plotted(results, vexes, corner, key):
    """[(V_EX, figure)] that the plot draws for one corner: only runs in
    which every photon was counted once (elsewhere a figure may belong to
    another event than the bench's four photons)."""
    pts = []
    for v in vexes:
        r = results[(corner, v)]
        if key in r["figs"] and not counted_once(r["figs"], r["misses"]):
            pts.append((v, r["figs"][key]))
    return pts


def plot(out, run_name, results, vexes, corners):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    keys = ("quench_ns", "quench_in_reset_ns", "charge_pc")
    fig, ax = plt.subplots(1, 3, figsize=(11, 3.6))
    for c in corners:
        for a, key in zip(ax, keys):
            pts = plotted(results, vexes, c, key)
            if pts:
                a.plot([p[0] for p in pts], [p[1] for p in pts], marker="o", label=c)
    ax[0].axhline(QUENCH_NS, color="k", ls="--", lw=0.8, label=f"limit {QUENCH_NS:.1f} ns")
    ax[0].axhline(3.0, color="k", ls=":", lw=0.8, label="headline 3.0 ns (tt)")
    ax[1].axhline(QUENCH_NS, color="k", ls="--", lw=0.8, label=f"limit {QUENCH_NS:.1f} ns")
    ax[2].axhline(3.0, color="k", ls=":", lw=0.8, label="stretch 3.0 pC")
    ax[0].set_ylabel("quench time, photons 1, 3 (ns)")
    ax[1].set_ylabel("quench time, photons 2, 4 in RESET (ns)")
    ax[2].set_ylabel("avalanche charge, photons 1, 3 (pC)")
    for a in ax:
        a.set_xlabel("V_EX (V)")
        a.grid(alpha=0.3)
        a.legend(fontsize=7)
    kinds = " and ".join(sorted({r["netlist"] for r in results.values()}))
    fig.suptitle(f"event bench over V_EX, {kinds}, runs with every photon counted once; {run_name}",
                 fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=80)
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
    every = write_md(a.out_md, a.run_name, results, rows, vexes, corners)
    plot(a.out_png, a.run_name, results, vexes, corners)
    per, _ = ranges(results, vexes, corners)
    print(f"vex: wrote {a.out_md} and {a.out_png}; usable V_EX: "
          + "; ".join(f"{c} {span_text(per[c][0], vexes)}" for c in corners)
          + f"; at every corner {span_text(every, vexes)}")


if __name__ == "__main__":
    main(sys.argv[1:])
