"""Seeded Poisson Monte Carlo of count loss, by the same rule as the
formula in model/equations.py (second review of the plan, case 5):

  an arrival while armed is counted; the pixel is then dead for t_dead,
  of which the last t_sensitive is RESET; arrivals before RESET are lost;
  any arrivals in RESET make one count at RESET's end, which starts the
  next dead time; otherwise the pixel waits armed for the next arrival.

The run is bounded by a count of arrivals, never by time.
"""
import numpy as np


def count_times(arrivals_s, t_dead_s, t_sensitive_s):
    """Times of the counts that the rule makes of sorted arrival times."""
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
    """Returns (counts, elapsed s, mean interval between counts s) for
    `arrivals` Poisson arrivals at rate_hz, from a seeded generator."""
    if rate_hz <= 0 or arrivals < 2:
        raise ValueError("rate must be positive and arrivals at least 2")
    rng = np.random.default_rng(seed)
    t = np.cumsum(rng.exponential(1.0 / rate_hz, arrivals))
    c = count_times(t, t_dead_s, t_sensitive_s)
    c = c[c <= t[-1]]
    elapsed = c[-1] - c[0]
    return c.size, elapsed, elapsed / (c.size - 1)
