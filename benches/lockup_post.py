#!/usr/bin/env python3
"""Post-processing of the lock-up bench (benches/lockup.sp; design review of
the drawn front end, H6): reads lockup.raw and judges each case of the
scenario (benches/stim/lockup_top.sv) by the rules of benches/measure/lockup.py.

  python3 benches/lockup_post.py [RUN_FOLDER]

The run folder is SIGNOFF_DIR unless given. Prints, with a 'miss:' line for
each rule broken and 'note:' lines for where each photon in RESET landed:
  CASE_ok        for each case (code0_reference, code0_after, code0_early,
                 code0_middle, code0_before, code0_extra, then code3_...)
  CASE_dead_ns   the case's longest time with both switches off and the
                 anode above 0.5 V
  code0_ok, code3_ok   1 if every case of that reset code holds
  ok             1 if every case holds
  photons, avalanches, dout_rises   counts over the cases
  dead_ns        the longest such time over the run (worst case named in a note)
A run that does not show every planned case and the scenario's end marker
exits non-zero with no figure.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import deck, lockup, modes, raw  # noqa: E402
from measure.wave import crossings  # noqa: E402


def waves(d):
    """The waveforms the judge reads, from the raw file's data."""
    case = sum(w * (raw.node(d, f"cn{b}") > 0.5) for b, w in ((3, 8), (2, 4), (1, 2), (0, 1)))
    w = modes.front_end_waves(d)
    w["case"] = case.astype(float)
    return w


def judge_run(w, vdd, vq):
    """(lines to print, figures) for a whole run. Raises ValueError when the
    run does not show every planned case and the end marker."""
    wins = modes.case_windows(w["t"], w["case"])
    planned = sorted(lockup.PLAN) + [lockup.END_CASE]
    if sorted(wins) != planned:
        raise ValueError(f"the run shows cases {sorted(wins)}, {planned} planned "
                         "(the scenario did not finish inside the run?)")
    # the judged run starts when the front end first arms (REL's first fall):
    # the power-up before it has no photon
    rel_dn = crossings(w["t"], w["rel"], vdd / 2, "fall")
    if not rel_dn.size:
        raise ValueError("REL never fell: the front end never armed")
    lines, figs = [], {}
    totals = {"photons": 0, "avalanches": 0, "dout_rises": 0}
    worst = (-1.0, None)
    by_code = {}
    for c in sorted(lockup.PLAN):
        lo, hi = wins[c]
        if c == 0:
            lo = max(lo, rel_dn[0])
        code, point, kinds = lockup.PLAN[c]
        name = lockup.case_name(c)
        ok, f, misses, notes = lockup.judge_case(w, lo, hi, vdd, vq, kinds)
        if "reset" in kinds and f["photons"] >= 2:
            after, to_rel, to_rch = lockup.reset_place(w, lo, hi, vdd)
            words = [f"{name}: photon in RESET {after:.2f} ns after REL's rise" if after is not None
                     else f"{name}: photon in RESET with no REL rise before it"]
            if to_rel is not None:
                words.append(f"{to_rel:.2f} ns before REL's fall")
            if to_rch is not None:
                words.append(f"{to_rch:.2f} ns before RCH's fall")
            lines.append("note: " + ", ".join(words))
        for n in notes:
            lines.append(f"note: {name}: {n}")
        for m in misses:
            lines.append(f"miss: {name}: {m}")
        lines.append(f"{name}_ok = {ok}")
        lines.append(f"{name}_dead_ns = {f['dead_ns']:.4g}")
        figs[f"{name}_ok"] = ok
        by_code.setdefault(code, []).append(ok)
        for k in totals:
            totals[k] += f[k]
        if f["dead_ns"] > worst[0]:
            worst = (f["dead_ns"], name)
    for code in sorted(by_code):
        v = int(all(by_code[code]))
        lines.append(f"code{code}_ok = {v}")
        figs[f"code{code}_ok"] = v
    figs["ok"] = int(all(all(v) for v in by_code.values()))
    lines.append(f"ok = {figs['ok']}")
    for k, v in totals.items():
        lines.append(f"{k} = {v}")
        figs[k] = v
    lines.append(f"note: the longest time with both switches off and the anode up is in {worst[1]}")
    lines.append(f"dead_ns = {worst[0]:.4g}")
    figs["dead_ns"] = worst[0]
    return lines, figs


def main(argv):
    run = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd, vq = deck.corner_supplies(run)
        d = raw.read_raw(os.path.join(run, "lockup.raw"))
        lines, _ = judge_run(waves(d), vdd, vq)
    except (deck.DeckError, raw.RawError, ValueError) as e:
        raise SystemExit(f"lockup_post: {e}")
    print("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv[1:])
