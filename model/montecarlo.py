"""Seeded Poisson Monte Carlo of the count rule on the clock's edges,
cycle-accurate (model/equations.py, its docstring), with the delays of
equations.edge_timing. Bounded by a count of arrivals, never by time.

The first arrival finds the pixel armed past any tail. After each count
the next epoch (REL's rising edge) is its capture plus (h'' - 1) T for a
capture in RESET or its tail, (h' - 1) T past it (equations.next_epoch_s).
From an epoch E: arrivals before E + t_open are lost (the SPAD below
breakdown; so are all since the last count's arrival); arrivals in
[E + t_open, E + t_release) are held through RSW and make one held count,
DOUT at E + d_held; otherwise the next arrival after the release is an armed
count, DOUT t_dout after it.
"""
import numpy as np

from model import equations as eq

ARMED, HELD = "armed", "held"


def edge_counts(arrivals_s, tm, phase_s=0.0, pulse_s=0.0):
    """DOUT times and kinds ('armed', 'held') of the counts that the rule
    makes of sorted arrival times, rising clock edges at phase + k T.
    pulse_s: a bench's photon lasts that long, so an arrival up to pulse_s
    before the SPAD's re-bias still meets it (0 for a real photon)."""
    t = np.asarray(arrivals_s, float)
    if t.size and np.any(np.diff(t) < 0):
        raise ValueError("arrival times must be sorted")
    if pulse_s < 0:
        raise ValueError("the photon pulse cannot be negative")
    douts, kinds = [], []
    if t.size == 0:
        return np.array([]), []
    dout, kind, epoch = t[0] + tm["t_dout_s"], ARMED, None
    while True:
        douts.append(dout)
        kinds.append(kind)
        epoch = eq.next_epoch_s(tm, dout, epoch, phase_s)
        k = np.searchsorted(t, epoch + tm["t_open_s"] - pulse_s, side="left")   # first not lost
        if k >= t.size:
            break
        if t[k] < epoch + tm["t_release_s"]:
            dout, kind = epoch + tm["d_held_s"], HELD
        else:
            dout, kind = t[k] + tm["t_dout_s"], ARMED
    return np.asarray(douts), kinds


def edge_epochs(douts_s, tm, phase_s=0.0):
    """The epoch that follows each count, replayed from the DOUT times (the
    first count found the pixel armed)."""
    out, epoch = [], None
    for d in douts_s:
        epoch = eq.next_epoch_s(tm, d, epoch, phase_s)
        out.append(epoch)
    return np.asarray(out)


def edge_windows(douts_s, tm, phase_s=0.0):
    """The held window after each count: (re-bias, release) arrays, one pair
    a DOUT time."""
    e = edge_epochs(douts_s, tm, phase_s)
    return e + tm["t_open_s"], e + tm["t_release_s"]


def closest_calls(arrivals_s, douts_s, tm, phase_s=0.0, pulse_s=0.0):
    """How near the rule came to judging otherwise: the signed distance of
    the arrival nearest a re-bias (arrival + pulse - re-bias) and of the one
    nearest a release (arrival - release), and the smallest distance of a
    DOUT from a sampling edge. None where there is none."""
    t = np.asarray(arrivals_s, float)
    opens, releases = edge_windows(douts_s, tm, phase_s)

    def nearest(x):
        if not t.size or not x.size:
            return None
        d = (t[:, None] - x[None, :]).ravel()
        return float(d[np.argmin(np.abs(d))])
    m = min((eq.edge_margin_s(d, phase_s, tm["period_s"]) for d in douts_s), default=None)
    return {"open_s": nearest(opens - pulse_s), "release_s": nearest(releases), "edge_s": m}


def simulate_edges(rate_hz, tm, arrivals=200_000, seed=1, phase_s=None):
    """(counts, elapsed s, mean interval between counts s, fraction of held
    counts) for `arrivals` Poisson arrivals at rate_hz from a seeded
    generator; the clock's phase uniform at random from the same generator
    unless given."""
    if rate_hz <= 0 or arrivals < 2:
        raise ValueError("rate must be positive and arrivals at least 2")
    rng = np.random.default_rng(seed)
    phase = rng.uniform(0.0, tm["period_s"]) if phase_s is None else phase_s
    t = np.cumsum(rng.exponential(1.0 / rate_hz, arrivals))
    d, kinds = edge_counts(t, tm, phase)
    keep = d <= t[-1]
    d = d[keep]
    n_held = sum(1 for k, x in zip(kinds, keep) if x and k == HELD)
    elapsed = d[-1] - d[0]
    return d.size, elapsed, elapsed / (d.size - 1), n_held / d.size
