"""Crossings and windows on sampled waveforms (time t, value y)."""
import numpy as np


def crossings(t, y, level, edge):
    """Times where y crosses level, linearly interpolated.

    edge is 'rise' or 'fall'; anything else raises ValueError.
    """
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    if t.shape != y.shape or t.size < 2:
        raise ValueError("t and y must be equal arrays of two points or more")
    a, b = y[:-1] - level, y[1:] - level
    if edge == "rise":
        k = np.nonzero((a < 0) & (b >= 0))[0]
    else:
        k = np.nonzero((a > 0) & (b <= 0))[0]
    frac = a[k] / (a[k] - b[k])
    return t[k] + frac * (t[k + 1] - t[k])


def first_after(times, t0, t1=np.inf):
    """First of times in [t0, t1), or None."""
    sel = [x for x in times if t0 <= x < t1]
    return sel[0] if sel else None


def integral(t, y, t0, t1):
    """Trapezoidal integral of y over [t0, t1] (interpolated ends)."""
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    if not t0 < t1:
        raise ValueError("integral needs t0 < t1")
    inner = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inner], [t1]))
    yy = np.concatenate(([np.interp(t0, t, y)], y[inner], [np.interp(t1, t, y)]))
    return float(np.trapezoid(yy, tt))


def window(t, y, t0, t1):
    """Samples of y over [t0, t1] with interpolated ends."""
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    inner = (t > t0) & (t < t1)
    return np.concatenate(([np.interp(t0, t, y)], y[inner], [np.interp(t1, t, y)]))
