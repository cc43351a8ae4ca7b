"""Figures of the modes benches (architecture, "Benches": modes): the run is
split into cases by the scenario's case number, and each case is judged by
the same rules: exactly the DOUT rises its photons should give, each
quenched (anode within 0.3 V of VQ within 4 ns of its DOUT), no switch
overlap and no shoot-through above 100 uA, the anode never outside the
supplies by more than a junction's drop, and the case ending armed (anode
below 0.25 V and REL low over its last 10 ns). Some cases add a rule:
in each RESET of a case with photons in RESET, RSW turns on within 3 ns of
RCH's rise and lets go only once the anode is below 0.25 V; a stopped
clock lets RSW go within the one-shot's bound; the photons
that land in RESET are timed from their onsets to the quench; a slow VQ
edge before the photons (modes_vq_slow) gives no DOUT before the first
photon, and the edge must be as slow as planned.

Waveforms (dict of equal arrays): t, anode, dout, rel, rch, gq, gr, vq,
vssq, iav, iqsw, irsw, ph (the photon pulse), and case (the case number at
each sample).
"""
import numpy as np

from . import raw
from .event import (ONSET_CURRENT, QSW_ID, QUENCH_BAND, QUIET, RESET_LEVEL, RSW_ID, SHOOT_MAX,
                    VTN_RSW, VTP_QSW)
from .wave import crossings, first_after, integral

QUENCH_AFTER_DOUT = 4.0e-9   # anode within 0.3 V of VQ within 4 ns of DOUT
JUNCTION = 0.8               # the anode may pass a rail by ringing and a junction
RSW_ON = 1.0                 # GR above 1 V: RSW well on
RESET_KEPT = 3.0e-9          # RSW on within 3 ns of RCH's rise
ONE_SHOT_MAX = 100e-9        # a stopped clock: RSW off within 100 ns of RCH rising
PHOTON_LEVEL = 0.5           # the photon pulse (0 / 1 V) is high above 0.5 V


def rise_time(t, v, level, lo=0.1, hi=0.9):
    """Rise time of v from lo x level to hi x level: from its first rise
    through lo x level to its first rise through hi x level after that.
    level must be positive; a v that never makes both crossings raises
    ValueError (no figure)."""
    if not level > 0 or not 0 <= lo < hi <= 1:
        raise ValueError("rise_time needs level > 0 and 0 <= lo < hi <= 1")
    a = crossings(t, v, lo * level, "rise")
    if not a.size:
        raise ValueError(f"the waveform never rises through {lo * level:.4g}")
    b = first_after(crossings(t, v, hi * level, "rise"), a[0])
    if b is None:
        raise ValueError(f"the waveform never rises through {hi * level:.4g} after {lo * level:.4g}")
    return b - a[0]


def vq_alone(t, i_vq, anode, vq, lo, hi):
    """Figures of the window lo..hi (s) in which VQ stands alone, its edge
    settled and VDD still down: (the largest |current| drawn from VQ's
    supply (A), the anode's lowest level (V), the anode's largest distance
    below the on-chip VQ (V, negative when it sits above)). t, i_vq, anode,
    vq are equal arrays; a window with fewer than two samples, lo >= hi, or
    a value that is not finite in it raises ValueError (no figure)."""
    t, i_vq, anode, vq = (np.asarray(x, float) for x in (t, i_vq, anode, vq))
    if not (t.ndim == 1 and t.shape == i_vq.shape == anode.shape == vq.shape):
        raise ValueError("t, i_vq, anode and vq must be equal one-dimensional arrays")
    if not lo < hi:
        raise ValueError(f"the window {lo:.4g} .. {hi:.4g} s is empty")
    sel = (t >= lo) & (t <= hi)
    if np.count_nonzero(sel) < 2:
        raise ValueError(f"fewer than two samples between {lo:.4g} and {hi:.4g} s")
    i, a, v = i_vq[sel], anode[sel], vq[sel]
    if not (np.all(np.isfinite(i)) and np.all(np.isfinite(a)) and np.all(np.isfinite(v))):
        raise ValueError("a value in the window is not finite")
    return float(np.max(np.abs(i))), float(np.min(a)), float(np.max(v - a))


def case_windows(t, case):
    """{case number: (start, end)} from the case-number waveform; each case's
    window runs from its first sample to the next case's first."""
    t = np.asarray(t, float)
    c = np.rint(np.asarray(case, float)).astype(int)
    if t.shape != c.shape or t.size < 2:
        raise ValueError("t and case must be equal arrays of two points or more")
    out = {}
    k = 0
    while k < len(c):
        j = k
        while j < len(c) and c[j] == c[k]:
            j += 1
        if c[k] in out:
            raise ValueError(f"case {c[k]} appears twice")
        out[int(c[k])] = (t[k], t[j] if j < len(c) else t[-1])
        k = j
    return out


def front_end_waves(d):
    """The front end's waveforms that the modes and lock-up judges read,
    from a raw file's data (benches/measure/raw.py): t, anode, dout, rel,
    rch, gq, gr, vq, vssq, ph, iav (the SPAD's branch current), iqsw and
    irsw (the switches' drain currents)."""
    return {
        "t": d["time"], "anode": raw.node(d, "an"), "dout": raw.node(d, "dout"),
        "rel": raw.node(d, "rel"), "rch": raw.node(d, "rch"), "gq": raw.node(d, "xdut.gq"),
        "gr": raw.node(d, "xdut.gr"), "vq": raw.node(d, "vqp"), "vssq": raw.node(d, "vssqp"),
        "ph": raw.node(d, "ph"), "iav": raw.current(d, "v.xspad.vav"),
        "iqsw": raw.current(d, QSW_ID), "irsw": raw.current(d, RSW_ID),
    }


def switch_misses(w, sel, dout, hi, vq, rail_margin):
    """The switches' rules of the modes benches over the samples sel: each
    DOUT rise in dout followed by the anode within 0.3 V of VQ within 4 ns
    (before hi), no overlap by each switch's threshold, no shoot-through
    above 100 uA, the anode within rail_margin of the supplies. Returns the
    misses, as sentences."""
    t = w["t"]
    misses = []
    up = list(crossings(t, w["anode"], vq - QUENCH_BAND, "rise"))
    for x in dout:
        q = first_after(up, x - 2e-9, hi)
        if q is None or q - x > QUENCH_AFTER_DOUT:
            misses.append(f"DOUT at {x * 1e9:.2f} ns: anode not within 0.3 V of VQ within 4 ns")
    both = ((w["vq"] - w["gq"]) > VTP_QSW) & ((w["gr"] - w["vssq"]) > VTN_RSW) & sel
    if np.any(both):
        misses.append("switches overlap")
    shoot = np.minimum(np.abs(w["iqsw"]), np.abs(w["irsw"]))[sel]
    if shoot.size and np.max(shoot) > SHOOT_MAX:
        misses.append(f"shoot-through {np.max(shoot) * 1e6:.3g} uA above 100 uA")
    an = w["anode"][sel]
    if an.size and (np.min(an) < -rail_margin or np.any(an > w["vq"][sel] + rail_margin)):
        misses.append(f"anode outside the supplies by more than {rail_margin:g} V")
    return misses


def judge_case(w, lo, hi, vdd, vq, expect_dout, reset_photons=False, stopped_clock=False,
               rail_margin=JUNCTION, quiet_before_photon=False, vq_rise_min=None):
    """(ok, charge_pc, misses) for the case that runs from lo to hi.
    rail_margin: how far the anode may pass VQ or ground.
    quiet_before_photon: no DOUT rise before the case's first photon (the
    supplies' ramps come before it); needs w["ph"].
    vq_rise_min: the on-chip VQ's 10-90 % rise (to the corner's vq) within
    the case takes at least this long (s): the slow edge was simulated."""
    t = w["t"]
    sel = (t >= lo) & (t <= hi)
    misses = []
    dout = [x for x in crossings(t, w["dout"], vdd / 2, "rise") if lo <= x < hi]
    if len(dout) != expect_dout:
        misses.append(f"{len(dout)} DOUT rises, not {expect_dout}")
    misses += switch_misses(w, sel, dout, hi, vq, rail_margin)
    tail = sel & (t >= hi - QUIET)
    if np.max(w["anode"][tail]) >= RESET_LEVEL or np.max(w["rel"][tail]) >= vdd / 2:
        misses.append("the case does not end armed")
    rch_up = [x for x in crossings(t, w["rch"], vdd / 2, "rise") if lo <= x < hi]
    rch_dn = list(crossings(t, w["rch"], vdd / 2, "fall"))
    if reset_photons:
        gr = w["gr"] - w["vssq"]
        gr_up = list(crossings(t, gr, RSW_ON, "rise"))
        gr_dn = list(crossings(t, gr, RSW_ON, "fall"))
        dn_r = list(crossings(t, w["anode"], RESET_LEVEL, "fall"))
        for a in rch_up:
            b = first_after(rch_dn, a)
            if b is None:
                misses.append("a RESET never ends")
                continue
            on = first_after(gr_up, a, b)
            if on is None or on - a > RESET_KEPT:
                misses.append(f"RSW not on within 3 ns of the RESET at {a * 1e9:.2f} ns")
                continue
            off = first_after(gr_dn, on)
            low = first_after(dn_r, a)
            if low is None or (off is not None and low > off):
                misses.append(f"RSW let go before the anode was reset in the RESET at {a * 1e9:.2f} ns")
    if stopped_clock:
        long = [a for a in rch_up if (first_after(rch_dn, a) or t[-1]) - a > ONE_SHOT_MAX]
        if not long:
            misses.append("no RESET outlasted the one-shot: the clock did not stop")
        for a in long:
            g = np.interp(a + ONE_SHOT_MAX, t, w["gr"] - w["vssq"])
            if g > VTN_RSW:
                misses.append(f"RSW still on {ONE_SHOT_MAX * 1e9:g} ns into a stopped RESET")
    if quiet_before_photon:
        ph = [x for x in crossings(t, w["ph"], PHOTON_LEVEL, "rise") if lo <= x < hi]
        if not ph:
            misses.append("no photon in the case")
        else:
            early = [x for x in dout if x < ph[0]]
            if early:
                misses.append(f"{len(early)} DOUT rise(s) before the first photon, the first at "
                              f"{early[0] * 1e9:.2f} ns")
    if vq_rise_min is not None:
        try:
            rise = rise_time(t[sel], w["vq"][sel], vq)
        except ValueError as e:
            misses.append(f"VQ's edge not measured: {e}")
        else:
            if rise < vq_rise_min:
                misses.append(f"VQ rose in {rise * 1e9:.4g} ns (10-90 %), faster than "
                              f"{vq_rise_min * 1e9:g} ns")
    charge = integral(t, w["iav"], lo, hi) * 1e12
    return (0 if misses else 1), charge, misses


def quench_in_reset(t, iav, rch, anode, vq, vdd, lo, hi):
    """The largest time, over the avalanche onsets in [lo, hi) that come
    while RCH is high (a RESET or its tail), from the onset (the branch
    current through I_latch, as in the event bench) to the anode within
    0.3 V of VQ, in s. The anode must get there before the next onset and
    before hi. No such onset, or one never quenched, raises ValueError (no
    figure)."""
    ons = list(crossings(t, iav, ONSET_CURRENT, "rise"))
    inside = [x for x in ons if lo <= x < hi and np.interp(x, t, rch) > vdd / 2]
    if not inside:
        raise ValueError("no avalanche onset while RCH is high")
    up = list(crossings(t, anode, vq - QUENCH_BAND, "rise"))
    worst = 0.0
    for x in inside:
        later = [y for y in ons if y > x]
        end = min(later[0], hi) if later else hi
        q = first_after(up, x, end)
        if q is None:
            raise ValueError(f"the avalanche at {x * 1e9:.2f} ns is not quenched before "
                             f"{end * 1e9:.2f} ns")
        worst = max(worst, q - x)
    return worst


def rearm_margin(t, detb, rel, vdd):
    """Smallest lead of DETB's return above VDD/2 over REL's following fall
    below VDD/2, over every REL fall that has a DETB rise since the REL rise
    before it (G2: the architecture asks 1.5 ns at reset code 0, or a latch
    that a late re-arm cannot set). Negative: DETB came back after REL fell.
    A run with no REL fall raises ValueError."""
    half = vdd / 2
    d_up = list(crossings(t, detb, half, "rise"))
    r_up = list(crossings(t, rel, half, "rise"))
    r_dn = list(crossings(t, rel, half, "fall"))
    leads = []
    for f in r_dn:
        before = [u for u in r_up if u < f]
        if not before:
            continue                      # power-up: REL high from the start
        start = before[-1]
        ups = [u for u in d_up if u > start]
        if not ups:
            continue
        leads.append(f - ups[0])
    if not leads:
        raise ValueError("no REL fall with a DETB return to judge")
    return min(leads)
