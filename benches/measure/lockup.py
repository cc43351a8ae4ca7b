"""Figures of the lock-up bench (design review of the drawn front end, H6;
architecture, "Sequence": an arrival in RESET is counted once, and no state
leaves both switches off with the anode held up while the timer waits).

The run is split into the scenario's cases (benches/stim/lockup_top.sv) by
its case number; PLAN gives each case its code, its RESET point and its
photons. Every case is judged by behaviour alone, never by the timer's
internals:
- each armed photon (the reference, A and C) finds the pixel armed (anode
  below 0.25 V, REL, RCH and DOUT low over the 10 ns before it), starts an
  avalanche and gives exactly one DOUT;
- each avalanche in the case gives exactly one DOUT rise before the next
  avalanche (or the case's end), and no DOUT rises before the first one; a
  photon in RESET that starts no avalanche (the anode still above V_EX) is
  a note, not a miss, and must give no DOUT; an avalanche is a branch
  current above I_latch held for LATCH_MIN: one that dies sooner never
  latched (a photon's tail meeting the diode's rise through breakdown as
  RSW pulls the anode down) and is a note too;
- each DOUT is followed by the anode within 0.3 V of VQ within 4 ns (quenched);
- no switch overlap, no shoot-through above 100 uA, the anode within 0.8 V
  of the rails (the modes benches' rules);
- no interval longer than DEAD_MAX with both switches off while the anode
  stands above ANODE_UP (the lock-up);
- the case ends armed (anode below 0.25 V and REL low over its last 10 ns).

Waveforms (dict of equal arrays): t, anode, dout, rel, rch, gq, gr, vq,
vssq, iav, iqsw, irsw, ph, case.
"""
import numpy as np

from .event import ONSET_CURRENT, QUIET, RESET_LEVEL
from .modes import JUNCTION, PHOTON_LEVEL, switch_misses
from .wave import crossings, first_after, window

# the anode stands up: above the architecture's trip budget (anode 0 ->
# trip, 0.5 V), at or below every corner's measured trip but ff_hot's 0.49 V
ANODE_UP = 0.5
# a switch counts as on once its gate drive passes 1.0 V, an upper bound of
# the 5 V devices' thresholds over the corners (the stricter reading: a
# barely-on switch does not end a dead interval)
SWITCH_ON = 1.0
# the longest allowed interval with both switches off and the anode up: the
# quench-time limit (an armed photon's anode is up and unswitched only for
# its loop delay, 1.7-2.4 ns, and at each release for the break before make)
DEAD_MAX = 4.0e-9
# an avalanche belongs to a photon if it starts within this of the pulse's rise
ONSET_WINDOW = (-0.2e-9, 1.0e-9)
# an avalanche holds its branch current above I_latch at least this long;
# the bench SPAD's state settles in 20 ps, a held avalanche lasts until a
# switch quenches it (1.5 ns or more), a blip that never latched 20-30 ps
LATCH_MIN = 0.2e-9


def held_onsets(t, iav, lo, hi):
    """(held, blips): the rises of the branch current through I_latch in
    [lo, hi) that stay above it for LATCH_MIN (or to the run's end), and
    those that fall back sooner."""
    rises = [x for x in crossings(t, iav, ONSET_CURRENT, "rise") if lo <= x < hi]
    falls = list(crossings(t, iav, ONSET_CURRENT, "fall"))
    held, blips = [], []
    for x in rises:
        f = first_after(falls, x)
        (held if f is None or f - x >= LATCH_MIN else blips).append(x)
    return held, blips

# the scenario's plan: case number -> (code, point, photons), each photon
# "armed" or "reset"; case 12 marks the scenario's end
POINTS = ["after", "early", "middle", "before", "extra"]
PLAN = {}
for _c, _code in enumerate((0, 3)):
    PLAN[6 * _c] = (_code, "reference", ["armed"])
    for _k, _p in enumerate(POINTS, 1):
        PLAN[6 * _c + _k] = (_code, _p, ["armed", "reset", "armed"])
END_CASE = 12


def case_name(case):
    code, point, _ = PLAN[case]
    return f"code{code}_{point}"


def dead_intervals(t, anode, gq, gr, vq, vssq, lo, hi):
    """[(start, end)] within [lo, hi] where QSW is off (VQ - GQ below
    SWITCH_ON), RSW is off (GR - VSSQ below SWITCH_ON) and the anode stands
    above ANODE_UP. An interval still open at hi ends at hi."""
    t = np.asarray(t, float)
    if not lo < hi:
        raise ValueError("dead_intervals needs lo < hi")
    cond = ((np.asarray(vq) - np.asarray(gq)) < SWITCH_ON) \
        & ((np.asarray(gr) - np.asarray(vssq)) < SWITCH_ON) \
        & (np.asarray(anode) > ANODE_UP)
    cond = cond & (t >= lo) & (t <= hi)
    out = []
    k, n = 0, len(t)
    while k < n:
        if not cond[k]:
            k += 1
            continue
        j = k
        while j + 1 < n and cond[j + 1]:
            j += 1
        # from its first sample to the sample that ends it (the run's or hi)
        end = min(t[j + 1], hi) if j + 1 < n else t[j]
        out.append((t[k], end))
        k = j + 1
    return out


def judge_case(w, lo, hi, vdd, vq, kinds):
    """(ok, figures, misses, notes) for the case from lo to hi whose photons
    are planned as kinds ('armed' or 'reset', in order)."""
    t = w["t"]
    misses, notes = [], []
    fig = {}
    half = vdd / 2
    sel = (t >= lo) & (t <= hi)
    ph = [x for x in crossings(t, w["ph"], PHOTON_LEVEL, "rise") if lo <= x < hi]
    ons, blips = held_onsets(t, w["iav"], lo, hi)
    for b in blips:
        notes.append(f"a branch current above I_latch at {b * 1e9:.2f} ns fell back within "
                     f"{LATCH_MIN * 1e9:g} ns: no avalanche (it never latched)")
    dout = [x for x in crossings(t, w["dout"], half, "rise") if lo <= x < hi]
    fig["photons"], fig["avalanches"], fig["dout_rises"] = len(ph), len(ons), len(dout)
    if len(ph) != len(kinds):
        misses.append(f"{len(ph)} photons, {len(kinds)} planned (the scenario gave up: "
                      "an armed photon gave no DOUT)")
    # each photon and its avalanche, if it started one
    started = []
    for k, (x, kind) in enumerate(zip(ph, kinds), 1):
        o = first_after(ons, x + ONSET_WINDOW[0], x + ONSET_WINDOW[1])
        if kind == "armed":
            q0 = x - QUIET
            if q0 < t[0]:
                misses.append(f"photon {k}: less than 10 ns of run before it")
            else:
                if np.max(window(t, w["anode"], q0, x)) >= RESET_LEVEL:
                    misses.append(f"photon {k} (armed): anode not below 0.25 V in the 10 ns before it")
                for name in ("rel", "rch", "dout"):
                    if np.max(window(t, w[name], q0, x)) >= half:
                        misses.append(f"photon {k} (armed): {name.upper()} high in the 10 ns before it")
            if o is None:
                misses.append(f"photon {k} (armed) at {x * 1e9:.2f} ns started no avalanche")
        elif o is None:
            notes.append(f"photon {k} (in RESET) at {x * 1e9:.2f} ns started no avalanche "
                         "(the anode above V_EX)")
        if o is not None:
            started.append(o)
    # DOUT rises against avalanches: one each, none before the first
    for o in ons:
        if o not in started:
            misses.append(f"an avalanche at {o * 1e9:.2f} ns that no photon started")
    bounds = ons + [hi]
    early = [x for x in dout if not ons or x < ons[0]]
    if early:
        misses.append(f"{len(early)} DOUT rise(s) before the case's first avalanche")
    for k, o in enumerate(ons):
        n = len([x for x in dout if o <= x < bounds[k + 1]])
        if n != 1:
            misses.append(f"avalanche at {o * 1e9:.2f} ns: {n} DOUT rises, not 1")
    # each DOUT quenched; overlap, shoot-through, rails (the modes benches' rules)
    misses += switch_misses(w, sel, dout, hi, vq, JUNCTION)
    # the lock-up: both switches off with the anode up
    dead = dead_intervals(t, w["anode"], w["gq"], w["gr"], w["vq"], w["vssq"], lo, hi)
    worst = max(dead, key=lambda ab: ab[1] - ab[0]) if dead else None
    fig["dead_ns"] = (worst[1] - worst[0]) * 1e9 if worst else 0.0
    if worst and worst[1] - worst[0] > DEAD_MAX:
        misses.append(f"both switches off with the anode above {ANODE_UP:g} V for "
                      f"{fig['dead_ns']:.3g} ns from {worst[0] * 1e9:.2f} ns "
                      f"(at most {DEAD_MAX * 1e9:g} ns)")
    # ends armed
    tail = sel & (t >= hi - QUIET) & (t < hi)
    if not np.any(tail) or np.max(w["anode"][tail]) >= RESET_LEVEL or np.max(w["rel"][tail]) >= half:
        misses.append("the case does not end armed")
    ok = 0 if misses else 1
    return ok, fig, misses, notes


def reset_place(w, lo, hi, vdd, photon_index=1):
    """Where the case's photon in RESET (photon_index, from 0) landed, from
    the analog edges: (ns after REL's last rise before it, ns before REL's
    next fall, ns before RCH's next fall). None where an edge is missing."""
    t = w["t"]
    half = vdd / 2
    ph = [x for x in crossings(t, w["ph"], PHOTON_LEVEL, "rise") if lo <= x < hi]
    if len(ph) <= photon_index:
        raise ValueError("the case has no such photon")
    x = ph[photon_index]
    ups = [u for u in crossings(t, w["rel"], half, "rise") if u <= x]
    rel_dn = first_after(crossings(t, w["rel"], half, "fall"), ups[-1] if ups else x)
    rch_dn = first_after(crossings(t, w["rch"], half, "fall"), ups[-1] if ups else x)

    def ns(v):
        return None if v is None else v * 1e9
    return (ns(x - ups[-1]) if ups else None,
            ns(rel_dn - x) if rel_dn is not None else None,
            ns(rch_dn - x) if rch_dn is not None else None)
