"""Seeded Poisson Monte Carlo of count loss, by the same rule as the
formula in model/equations.py (second review of the plan, case 5):

  an arrival while armed is counted; the pixel is then dead for t_dead,
  of which the last t_sensitive is RESET; arrivals before RESET are lost;
  any arrivals in RESET make one count at RESET's end, which starts the
  next dead time; otherwise the pixel waits armed for the next arrival.

The run is bounded by a count of arrivals, never by time.
"""
import numpy as np


def simulate(rate_hz, t_dead_s, t_sensitive_s, arrivals=200_000, seed=1):
    """Returns (counts, elapsed s, mean interval between counts s) for
    `arrivals` Poisson arrivals at rate_hz, from a seeded generator."""
    if rate_hz <= 0 or arrivals < 2:
        raise ValueError("rate must be positive and arrivals at least 2")
    if not 0 <= t_sensitive_s <= t_dead_s:
        raise ValueError("t_sensitive must lie within t_dead")
    rng = np.random.default_rng(seed)
    t = np.cumsum(rng.exponential(1.0 / rate_hz, arrivals))
    counts = []
    k = 0
    start = t[0]                       # time of the current count
    counts.append(start)
    n = t.size
    while True:
        end = start + t_dead_s          # re-armed
        rst = end - t_sensitive_s       # RESET begins
        k = np.searchsorted(t, rst, side="left")        # first arrival at or after RESET
        if k >= n:
            break
        if t[k] < end:                  # an arrival in RESET: one count at RESET's end
            start = end
        else:                           # the next arrival while armed
            start = t[k]
        if start > t[-1]:
            break
        counts.append(start)
    counts = np.asarray(counts)
    elapsed = counts[-1] - counts[0]
    return counts.size, elapsed, elapsed / (counts.size - 1)
