#!/usr/bin/env python3
"""Writes docs/deviation.md from the stated deviation's recorded run (make
deviation, benches/deviation/run.sh; design review H1): event and thresh at
every corner on the product (MN, the threshold nfet, as nfet_01v8_lvt) and on
a copy with MN as the specification's nfet_01v8, side by side; and the
dynamic headroom of review H5 from the same runs.

  python3 benches/deviation/table.py OUT.md RUN_NAME --product RUN_FOLDER \
      --copy RUN_FOLDER --corners tt,ss_cold,ss_hot,ff_cold,ff_hot

Each RUN_FOLDER is signoff's --out folder: spec/event/CORNER/ (run.sp,
cells.spice, post.log), spec/thresh/CORNER/ (run.sp, cells.spice, run.log)
and spec/values.csv.

A figure the copy misses is a result and is written down, as is an event
figure the bench did not print (its measure failed: "-"). An error stops the
script before anything is written, with a non-zero exit: a run folder
missing; a post.log with no event.ok or a line it cannot parse; a thresh
run.log without one of its figures; a deck whose supplies are not its
corner's; a values.csv that disagrees with the run's own figures; a netlist
whose threshold nfet is not the side's device (the product's nfet_01v8_lvt,
the copy's nfet_01v8, W = 6.7 um, L = 0.15 um).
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

LIMITS = os.path.join(ROOT, "signoff", "quench.limits.toml")
CONFIG = os.path.join(ROOT, "signoff", "quench.toml")

# the figures of the side-by-side table, in order: (bench, key, unit, rows
# of the sign-off configurations that bound it, or a bound of the bench's own)
FIGURES = [
    ("event", "ok", "", ["function"]),
    ("event", "quench_in_reset_ns", "ns", ["quench_time_in_reset"]),
    ("event", "loop_ns", "ns", ["review_f8_loop_delay"]),
    ("event", "quench_ns", "ns", ["quench_time", "quench_time_headline"]),
    ("event", "charge_pc", "pC", ["charge_stretch"]),
    ("thresh", "trip_margin_v", "V", ["trip_margin"]),
    ("thresh", "vth_anode_v", "V", []),
]
# thresh's figures this table reads (each must be in every thresh run.log)
THRESH_KEYS = ["vth_anode_v", "trip_v", "clamp_v", "trip_margin_v", "track_v",
               "sense_dyn_v", "headroom_dyn_v"]
SIDES = (("product", "nfet_01v8_lvt"), ("copy", "nfet_01v8"))
MN_LINE = re.compile(r"\ssky130_fd_pr__(nfet_01v8(?:_lvt)?)\s.*\bw=6\.7\s+l=0\.15\b", re.I)


class DeviationError(SystemExit):
    pass


def bounds(limits=LIMITS, config=CONFIG):
    """{key: [(row name, min, max, corners or None, stretch)]} for FIGURES,
    from the sign-off configuration's rows."""
    rows = {}
    for path in (limits, config):
        try:
            with open(path, "rb") as f:
                cfg = tomllib.load(f)
        except (OSError, tomllib.TOMLDecodeError) as e:
            raise DeviationError(f"deviation: cannot read {path}: {e}")
        for r in cfg.get("spec", []):
            rows[r["name"]] = r
    out = {}
    for bench, key, _unit, names in FIGURES:
        got = []
        for n in names:
            if n not in rows:
                raise DeviationError(f"deviation: no row {n} in the sign-off configuration")
            r = rows[n]
            if r["figure"] != f"{bench}.{key}":
                raise DeviationError(f"deviation: row {n} judges {r['figure']}, not {bench}.{key}")
            got.append((n, r.get("min"), r.get("max"), r.get("corners"), bool(r.get("stretch"))))
        out[key] = got
    return out


def corner_table(limits=LIMITS):
    """{corner: (vdd, vq)} of the locked table."""
    try:
        with open(limits, "rb") as f:
            cfg = tomllib.load(f)
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise DeviationError(f"deviation: cannot read {limits}: {e}")
    return {c["name"]: (float(c["vdd"]), float(c.get("params", {}).get("vq", "nan")))
            for c in cfg["corner"]}


def _read(path):
    try:
        return open(path).read()
    except OSError as e:
        raise DeviationError(f"deviation: cannot read {path}: {e} (the run crashed or is missing?)")


def mn_device(cells_text, where):
    """The model of the threshold nfet (the one nfet_01v8 or nfet_01v8_lvt of
    W = 6.7 um, L = 0.15 um) in a run's cells.spice."""
    found = [m.group(1).lower() for m in MN_LINE.finditer(cells_text)]
    if len(found) != 1:
        raise DeviationError(f"deviation: {where}: {len(found)} threshold nfets (W 6.7, L 0.15) in "
                             "cells.spice, not 1")
    return found[0]


def netlist_kind(cells_text, cell):
    return "extracted" if f"* {cell}, extracted by" in cells_text else "schematic"


def thresh_figures(path):
    """thresh's 'name = number' lines of its run.log (ngspice's own measure
    lines have other spacing and are left alone); every THRESH_KEYS figure
    must be there and finite."""
    figs = {}
    for line in _read(path).splitlines():
        m = postlog.FIGURE_LINE.match(line.strip())
        if m:
            try:
                figs[m.group(1)] = float(m.group(2))
            except ValueError:
                raise DeviationError(f"deviation: {path}: unparsed value {m.group(2)!r}")
    missing = [k for k in THRESH_KEYS if k not in figs]
    if missing:
        raise DeviationError(f"deviation: {path}: no {', '.join(missing)} printed (a failed measure?)")
    for k in THRESH_KEYS:
        if figs[k] != figs[k] or abs(figs[k]) == float("inf"):
            raise DeviationError(f"deviation: {path}: {k} is {figs[k]}")
    return figs


def load_side(run, side, device, corners, supplies):
    """{corner: {"event", "misses", "thresh", "kind_event", "kind_thresh"}} of
    one side's run folder; raises DeviationError on any error above."""
    try:
        vals = values.read_values(os.path.join(run, "spec", "values.csv"))
    except values.ValuesError as e:
        raise DeviationError(f"deviation: {side}: {e}")
    out = {}
    for c in corners:
        if c not in supplies:
            raise DeviationError(f"deviation: corner {c} is not in the locked table")
        r = {}
        for bench in ("event", "thresh"):
            folder = os.path.join(run, "spec", bench, c)
            if not os.path.isdir(folder):
                raise DeviationError(f"deviation: {side}: no {bench} run at {c} ({folder})")
            try:
                vdd, vq = deck.corner_supplies(folder)
            except deck.DeckError as e:
                raise DeviationError(f"deviation: {side}: {folder}: {e}")
            want = supplies[c]
            if abs(vdd - want[0]) > 1e-9 or abs(vq - want[1]) > 1e-9:
                raise DeviationError(f"deviation: {side}: {folder}/run.sp simulates vdd={vdd:g}, "
                                     f"vq={vq:g}, not corner {c}'s {want[0]:g}, {want[1]:g}")
            cells = _read(os.path.join(folder, "cells.spice"))
            got = mn_device(cells, f"{side} {bench} {c}")
            if got != device:
                raise DeviationError(f"deviation: {side} {bench} {c}: the threshold nfet is {got}, "
                                     f"not the {side}'s {device}")
            r[f"kind_{bench}"] = netlist_kind(cells, "quench_fe" if bench == "event" else "sense")
        ev = os.path.join(run, "spec", "event", c, "post.log")
        figs, misses, _ = postlog.read(ev, "deviation", DeviationError)
        if "ok" not in figs:
            raise DeviationError(f"deviation: {ev}: no event.ok printed (the run crashed or printed no figure)")
        if figs["ok"] not in (0.0, 1.0) or (figs["ok"] == 0 and not misses):
            raise DeviationError(f"deviation: {ev}: event.ok = {figs['ok']:g} with "
                                 f"{len(misses)} misses given")
        th = thresh_figures(os.path.join(run, "spec", "thresh", c, "run.log"))
        for row, fig in (("function", figs["ok"]), ("review_f5_tracking", th["track_v"])):
            if (row, c) not in vals:
                raise DeviationError(f"deviation: {side}: values.csv has no row {row} at {c}")
            v = vals[(row, c)]
            if abs(v - fig) > 1e-5 * max(1.0, abs(fig)):
                raise DeviationError(f"deviation: {side}: values.csv gives {row} = {v:g} at {c}, "
                                     f"the run's own figure {fig:g}")
        r.update(event=figs, misses=misses, thresh=th)
        out[c] = r
    return out


def load(product, copy, corners, limits=LIMITS):
    supplies = corner_table(limits)
    return {side: load_side(run, side, dev, corners, supplies)
            for (side, dev), run in zip(SIDES, (product, copy))}


def figure(r, bench, key):
    return r["event"].get(key) if bench == "event" else r["thresh"].get(key)


def judged(bnds, corner):
    return [b for b in bnds if b[3] is None or corner in b[3]]


def misses_bound(bnds, corner, v):
    """Names of the bounds v misses at corner (a figure not printed misses
    every bound on it)."""
    out = []
    for name, lo, hi, _corners, _stretch in judged(bnds, corner):
        if v is None or (lo is not None and v < lo) or (hi is not None and v > hi):
            out.append(name)
    return out


def bound_text(bnds, corner, unit):
    parts = []
    for name, lo, hi, _corners, stretch in judged(bnds, corner):
        s = " and ".join(([f">= {lo:g}"] if lo is not None else []) + ([f"<= {hi:g}"] if hi is not None else []))
        parts.append(f"{s} {unit} ({name}{', stretch' if stretch else ''})".replace("  ", " "))
    return "; ".join(parts) if parts else "-"


def cell(v, key, missed):
    if v is None:
        s = "-"
    else:
        s = f"{v:g}" if key == "ok" else f"{v:.3f}"
    return s + (" (missed)" if missed else "")


def write(out, run_name, data, corners, bnds):
    prod, cop = data["product"], data["copy"]
    kinds = sorted({f"event on the {r['kind_event']} top, thresh on the {r['kind_thresh']} sense"
                    for side in data.values() for r in side.values()})
    lines = [
        "# The stated deviation: the threshold nfet as the specification's nfet_01v8",
        "",
        "Generated by `benches/deviation/table.py` from the run: " + run_name + ".",
        "",
        "The product's threshold inverter nfet MN (sense) is the kit's low-Vt",
        "nfet_01v8_lvt where the specification names nfet_01v8: a stated deviation",
        "(design review H1), kept because at 1.62 V, slow, -20 C the cascode's and",
        "MN's thresholds fill the supply. The copy is the tree at the same commit with",
        "`benches/deviation/mn_nfet_01v8.patch` applied: MN as nfet_01v8 at the",
        "product's W = 6.7 um, L = 0.15 um (legal for nfet_01v8) in sense's schematic",
        "and layout script, so that the copy's extracted top has it; never a switch in",
        "the product. Each run's netlist was checked to hold its side's device.",
        "Netlists: " + "; ".join(kinds) + " (capacitance).",
        "Figures as the benches print them (`benches/event_post.py`, `benches/thresh.sp`);",
        "\"-\" is a figure the bench did not print because its measure failed.",
        "Bounds: the sign-off configuration's rows on each figure at the corners each",
        "names (stretch rows gate nothing); vth_anode_v has no bound here (its row is",
        "the mismatch spread, not run).",
        "",
        "## Product and copy at every corner",
        "",
        "| corner | figure | bound | product (MN nfet_01v8_lvt) | copy (MN nfet_01v8) | copy - product |",
        "|---|---|---|---|---|---|",
    ]
    copy_only, both = [], []
    for c in corners:
        for bench, key, unit, _ in FIGURES:
            b = bnds[key]
            vp, vc = figure(prod[c], bench, key), figure(cop[c], bench, key)
            mp, mc = misses_bound(b, c, vp), misses_bound(b, c, vc)
            gates = [n for n in mc if not any(x[0] == n and x[4] for x in b)]
            if gates and not mp:
                copy_only.append(f"{c} {bench}.{key} ({', '.join(gates)})")
            elif gates:
                both.append(f"{c} {bench}.{key}")
            diff = "-" if vp is None or vc is None else (f"{vc - vp:+g}" if key == "ok" else f"{vc - vp:+.3f}")
            lines.append(f"| {c} | {bench}.{key} | {bound_text(b, c, unit)} | {cell(vp, key, mp)} | "
                         f"{cell(vc, key, mc)} | {diff} |")
    lines += ["", "## Why event.ok = 0", ""]
    any_miss = False
    for c in corners:
        for side, _dev in SIDES:
            m = data[side][c]["misses"]
            if m:
                any_miss = True
                lines.append(f"- {c}, {side}: " + "; ".join(m))
    if not any_miss:
        lines.append("- event.ok = 1 at every corner on both sides.")
    lines += [
        "",
        "Gating bounds the copy misses where the product meets them: "
        + ("; ".join(copy_only) if copy_only else "none") + ".",
        "Missed by both: " + ("; ".join(both) if both else "none") + ".",
        "",
        "## Dynamic headroom (design review H5), the same runs",
        "",
        "The locked trip margin is DC: clamp_v (SENSE with the anode held at VQ, reached",
        "through the bleed) less trip_v (SENSE where DETB crosses VDD/2 in the DC sweep).",
        "The figures below give SENSE while the anode is up. thresh: sense_dyn_v is SENSE 1 ns after the",
        "anode passes VDD on its 1.25 V/ns ramp, headroom_dyn_v = sense_dyn_v - trip_v",
        "(both from the same deck). event: sense_1ns_v is SENSE 1 ns after the anode",
        "passes VDD in a real avalanche, the lower of photons 1 and 3; its distance from",
        "the trip is joined here: event's sense_1ns_v less thresh's trip_v from the same",
        "signoff run (same commit and corner, the same drawn sense: inside the extracted",
        "top in event, on its own extraction loaded by the drawn latch in thresh).",
        "No bound is judged on these figures, and no row follows from the circuit:",
        "once the latch has set, DETB is ignored until REL rises (Q holds itself",
        "through the REL-QB branch; the arm flag and DOUT are gated by QB), so SENSE's",
        "level while the anode is held gates nothing. What SENSE must do is stay above",
        "the trip until the latch has set: that is review_f5_tracking's track_v (SENSE",
        "reaches trip + 0.1 V during the ramp), judged at every corner.",
        "",
        "| corner | side | clamp_v (DC) | trip_v (DC) | trip_margin_v (DC) | thresh sense_dyn_v | "
        "thresh headroom_dyn_v | event sense_1ns_v | event sense_1ns_v - trip_v |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for c in corners:
        for side, _dev in SIDES:
            r = data[side][c]
            th = r["thresh"]
            s1 = r["event"].get("sense_1ns_v")
            joined = "-" if s1 is None else f"{s1 - th['trip_v']:.3f}"
            lines.append(f"| {c} | {side} | {th['clamp_v']:.3f} | {th['trip_v']:.3f} | "
                         f"{th['trip_margin_v']:.3f} | {th['sense_dyn_v']:.3f} | "
                         f"{th['headroom_dyn_v']:.3f} | {cell(s1, 'sense_1ns_v', False)} | {joined} |")
    with open(out, "w") as fh:
        fh.write("\n".join(lines) + "\n")
    return copy_only


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("out_md")
    ap.add_argument("run_name")
    ap.add_argument("--product", required=True)
    ap.add_argument("--copy", required=True)
    ap.add_argument("--corners", required=True)
    a = ap.parse_args(argv)
    corners = [c for c in a.corners.split(",") if c]
    if not corners:
        raise DeviationError("deviation: no corner asked")
    bnds = bounds()
    data = load(a.product, a.copy, corners)
    copy_only = write(a.out_md, a.run_name, data, corners, bnds)
    print(f"deviation: wrote {a.out_md}; the copy misses where the product meets: "
          + ("; ".join(copy_only) or "none"))


if __name__ == "__main__":
    main(sys.argv[1:])
