"""Seeded Poisson Monte Carlo of count loss.

Two rules, each bounded by a count of arrivals, never by time:

count_times / simulate, the old rule (second review of the plan, case 5):
  an arrival while armed is counted; the pixel is then dead for t_dead,
  of which the last t_sensitive is RESET; arrivals before RESET are lost;
  any arrivals in RESET make one count at RESET's end, which starts the
  next dead time; otherwise the pixel waits armed for the next arrival.

edge_counts / simulate_edges, cycle-accurate on the clock's edges (design
review of the drawn front end, H2; model/equations.py, its docstring), with
the delays of equations.edge_timing:
  a count's DOUT is captured at the rising edge after the next falling
  edge; REL's edge (h' - 1) edges later; the reset switch holds the anode
  from REL's edge + t_open to RCH's edge + t_close, RCH's edge (r + 2)
  edges after REL's; arrivals in that window make one count whose DOUT is
  d_reset after RCH's edge; arrivals before it are lost; otherwise the next
  arrival is counted armed, DOUT t_dout after it.
"""
import numpy as np

from model import equations as eq


def count_times(arrivals_s, t_dead_s, t_sensitive_s):
    """Times of the counts that the old rule makes of sorted arrival times."""
    t = np.asarray(arrivals_s, float)
    if not 0 <= t_sensitive_s <= t_dead_s:
        raise ValueError("t_sensitive must lie within t_dead")
    if t.size == 0:
        return np.array([])
    if np.any(np.diff(t) < 0):
        raise ValueError("arrival times must be sorted")
    counts = [t[0]]                     # the first arrival finds the pixel armed
    while True:
        end = counts[-1] + t_dead_s     # re-armed
        rst = end - t_sensitive_s       # RESET begins
        k = np.searchsorted(t, rst, side="left")    # first arrival at or after RESET
        if k >= t.size:
            break
        counts.append(end if t[k] < end else t[k])  # in RESET: counted at its end
    return np.asarray(counts)


def simulate(rate_hz, t_dead_s, t_sensitive_s, arrivals=200_000, seed=1):
    """The old rule: (counts, elapsed s, mean interval between counts s) for
    `arrivals` Poisson arrivals at rate_hz, from a seeded generator."""
    if rate_hz <= 0 or arrivals < 2:
        raise ValueError("rate must be positive and arrivals at least 2")
    rng = np.random.default_rng(seed)
    t = np.cumsum(rng.exponential(1.0 / rate_hz, arrivals))
    c = count_times(t, t_dead_s, t_sensitive_s)
    c = c[c <= t[-1]]
    elapsed = c[-1] - c[0]
    return c.size, elapsed, elapsed / (c.size - 1)


def edge_counts(arrivals_s, tm, phase_s=0.0, pulse_s=0.0):
    """DOUT times and kinds ('armed', 'reset') of the counts that the edge
    rule makes of sorted arrival times, rising clock edges at phase + k T.
    pulse_s: a bench's photon lasts that long, so an arrival up to pulse_s
    before the window opens still meets the re-biased SPAD (0 for a real
    photon). The first arrival finds the pixel armed."""
    t = np.asarray(arrivals_s, float)
    if t.size and np.any(np.diff(t) < 0):
        raise ValueError("arrival times must be sorted")
    if pulse_s < 0:
        raise ValueError("the photon pulse cannot be negative")
    T = tm["period_s"]
    rel_to_rch = (tm["reset_code"] + 2) * T
    douts, kinds = [], []
    if t.size == 0:
        return np.array([]), []
    dout, kind = t[0] + tm["t_dout_s"], "armed"
    while True:
        douts.append(dout)
        kinds.append(kind)
        rch = eq.capture_s(dout, phase_s, T) + tm["t_held_s"]      # RCH's edge
        opens = rch - rel_to_rch + tm["t_open_s"]
        closes = rch + tm["t_close_s"]
        k = np.searchsorted(t, opens - pulse_s, side="left")      # first arrival not lost
        if k >= t.size:
            break
        if t[k] < closes:
            dout, kind = rch + tm["d_reset_s"], "reset"
        else:
            dout, kind = t[k] + tm["t_dout_s"], "armed"
    return np.asarray(douts), kinds


def edge_windows(douts_s, tm, phase_s=0.0):
    """The reset switch's window after each count: (opens, closes) arrays,
    one pair a DOUT time."""
    T = tm["period_s"]
    rch = np.array([eq.capture_s(d, phase_s, T) for d in douts_s]) + tm["t_held_s"]
    return rch - (tm["reset_code"] + 2) * T + tm["t_open_s"], rch + tm["t_close_s"]


def closest_calls(arrivals_s, douts_s, tm, phase_s=0.0, pulse_s=0.0):
    """How near the rule came to judging otherwise: the signed distance of
    the arrival nearest a window's opening (arrival + pulse - opening) and
    of the one nearest a window's close (arrival - close), and the smallest
    distance of a DOUT from a sampling edge. None where there is none."""
    t = np.asarray(arrivals_s, float)
    opens, closes = edge_windows(douts_s, tm, phase_s)
    def nearest(x):
        if not t.size or not x.size:
            return None
        d = (t[:, None] - x[None, :]).ravel()
        return float(d[np.argmin(np.abs(d))])
    o = nearest(opens - pulse_s)
    c = nearest(closes)
    m = min((eq.edge_margin_s(d, phase_s, tm["period_s"]) for d in douts_s), default=None)
    return {"open_s": o, "close_s": c, "edge_s": m}


def simulate_edges(rate_hz, tm, arrivals=200_000, seed=1, phase_s=None):
    """The edge rule: (counts, elapsed s, mean interval between counts s,
    fraction of reset counts) for `arrivals` Poisson arrivals at rate_hz
    from a seeded generator; the clock's phase uniform at random from the
    same generator unless given."""
    if rate_hz <= 0 or arrivals < 2:
        raise ValueError("rate must be positive and arrivals at least 2")
    rng = np.random.default_rng(seed)
    phase = rng.uniform(0.0, tm["period_s"]) if phase_s is None else phase_s
    t = np.cumsum(rng.exponential(1.0 / rate_hz, arrivals))
    d, kinds = edge_counts(t, tm, phase)
    keep = d <= t[-1]
    d = d[keep]
    n_reset = sum(1 for k, x in zip(kinds, keep) if x and k == "reset")
    elapsed = d[-1] - d[0]
    return d.size, elapsed, elapsed / (d.size - 1), n_reset / d.size
