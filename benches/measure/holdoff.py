"""Figures of the holdoff bench: the time the anode is held within 0.3 V of
VQ after each photon, grouped by hold-off code; for each code the photon
whose held time lies farthest from 5h ns is the figure (architecture,
"Benches": holdoff)."""
import numpy as np

from .event import ONSET_CURRENT, QUENCH_BAND
from .wave import crossings, first_after


def held_times(t, anode, iav, vq):
    """[(onset, held)] for every avalanche onset; held is None where the
    anode never reached or never left the band."""
    on = crossings(t, iav, ONSET_CURRENT, "rise")
    up = crossings(t, anode, vq - QUENCH_BAND, "rise")
    dn = crossings(t, anode, vq - QUENCH_BAND, "fall")
    out = []
    for k, t0 in enumerate(on):
        nxt = on[k + 1] if k + 1 < len(on) else np.inf
        a = first_after(up, t0, nxt)
        b = first_after(dn, a, nxt) if a is not None else None
        out.append((t0, None if b is None else b - a))
    return out


def worst_per_code(held, codes, per_code):
    """codes: the hold-off code of each group of per_code photons, in order.
    Returns {code: (held_ns farthest from 5h, index)}; a code whose group is
    incomplete or has a photon without a held time is left out."""
    if len(held) != len(codes) * per_code:
        raise ValueError(f"{len(held)} photons for {len(codes)} codes of {per_code}")
    out = {}
    for g, code in enumerate(codes):
        group = held[g * per_code:(g + 1) * per_code]
        if any(h is None for _, h in group):
            continue
        target = 5.0 * max(code, 1)
        vals = [h * 1e9 for _, h in group]
        k = int(np.argmax([abs(v - target) for v in vals]))
        out[code] = (vals[k], g * per_code + k)
    return out


def edge_phase(times, period, falling_at):
    """Signed time of each of times from its nearest falling clock edge
    (edges at falling_at + n * period): negative before the edge, positive
    after it, within [-period / 2, period / 2)."""
    ph = (np.asarray(times, float) - falling_at) % period
    return np.where(ph >= period / 2, ph - period, ph)


def placement_error(times, aims, period, falling_at):
    """Largest distance of each DOUT time from its aimed phase to a falling
    edge (aims: signed phases, one per time, in order). A count that does
    not match the plan raises ValueError: the bench did not fire the photons
    it claims."""
    if len(times) != len(aims):
        raise ValueError(f"{len(times)} DOUT rises for {len(aims)} aimed photons")
    ph = (np.asarray(times, float) - falling_at - np.asarray(aims, float)) % period
    return float(np.max(np.minimum(ph, period - ph)))


def edge_distance(times, period, falling_at):
    """Distance of each time to the nearest falling clock edge (edges at
    falling_at + n * period)."""
    ph = (np.asarray(times) - falling_at) % period
    return np.minimum(ph, period - ph)
