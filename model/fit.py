"""The model's parameters from the block runs of the drawn top (model/decks):
each function reads waveforms already taken from a raw file and returns
one parameter, or raises FitError when its input lacks what it needs (a
missing edge, a window with no samples, a garbled table): a fit never
falls back on a default.
"""
import numpy as np

from measure.wave import crossings, first_after, integral, window


class FitError(Exception):
    pass


def first_edge(times, t0, t1=np.inf, what="edge"):
    x = first_after(list(times), t0, t1)
    if x is None:
        raise FitError(f"no {what} between {t0 * 1e9:.3g} and {t1 * 1e9:.3g} ns")
    return x


def passive_tau_s(t, v_an, t0_s, v_ex_v, t1_s):
    """Time constant R_s C_a of the passive rise V = V_EX (1 - exp(-(t - t0)/tau)),
    fitted by least squares of -ln(1 - V / V_EX) = (t - t0) / tau over
    (t0, t1) where V lies between 2 % and 90 % of V_EX. Fewer than 10 such
    samples, or a rise that is not exponential, raise FitError."""
    t = np.asarray(t, float)
    v = np.asarray(v_an, float)
    sel = (t > t0_s) & (t < t1_s) & (v > 0.02 * v_ex_v) & (v < 0.9 * v_ex_v)
    if np.count_nonzero(sel) < 10:
        raise FitError(f"passive rise: {np.count_nonzero(sel)} samples in the window")
    x = t[sel] - t0_s
    y = -np.log(1.0 - v[sel] / v_ex_v)
    slope, icpt = np.polyfit(x, y, 1)
    if slope <= 0:
        raise FitError("passive rise: the anode does not rise")
    resid = y - (slope * x + icpt)
    if np.max(np.abs(resid)) > 0.05 * np.max(y):
        raise FitError("passive rise: not an exponential approach to V_EX")
    return 1.0 / slope


def trip_v(v_anode, v_detb, vdd_v):
    """Detection threshold: the anode voltage of a DC sweep where DETB
    first falls through VDD/2."""
    x = crossings(v_anode, v_detb, vdd_v / 2, "fall")
    if not len(x):
        raise FitError("DC sweep: DETB never falls through VDD/2")
    return float(x[0])


def delays_s(t, v_anode, v_dout, v_sg, t0_s, v_trip_v, vdd_v, vq_v, v_tp_v, t1_s):
    """From the passive probe starting at t0: the anode crosses V_trip at
    t_trip; returns (t_trip - t0, DOUT delay t_trip -> DOUT at VDD/2, loop
    delay t_trip -> QSW conducting (V_SG = |V_tp|), gate edge: the time V_SG
    would take from |V_tp| to VQ at the rate it rises from |V_tp| to 0.9 VQ)."""
    t_trip = first_edge(crossings(t, v_anode, v_trip_v, "rise"), t0_s, t1_s, "anode at V_trip")
    t_dout = first_edge(crossings(t, v_dout, vdd_v / 2, "rise"), t_trip, t1_s, "DOUT rise")
    t_on = first_edge(crossings(t, v_sg, v_tp_v, "rise"), t_trip, t1_s, "QSW onset")
    t_90 = first_edge(crossings(t, v_sg, 0.9 * vq_v, "rise"), t_on, t1_s, "QSW's gate at 0.9 VQ")
    edge = (t_90 - t_on) * (vq_v - v_tp_v) / (0.9 * vq_v - v_tp_v)
    return t_trip - t0_s, t_dout - t_trip, t_on - t_trip, edge


def reset_s(t, v_rel, v_anode, t0_s, vdd_v, level_v, t1_s):
    """Reset time: REL rising through VDD/2 (release) after t0 -> the anode
    below level_v."""
    t_rel = first_edge(crossings(t, v_rel, vdd_v / 2, "rise"), t0_s, t1_s, "release (REL rise)")
    t_low = first_edge(crossings(t, v_anode, level_v, "fall"), t_rel, t1_s, "anode reset")
    return t_low - t_rel


def held_point(v_d, i_d, v_ex_v, r_s_ohm):
    """The held avalanche's operating point on RSW's DC sweep (drain voltage
    rising from 0, i_d the current into the drain): where RSW's current
    meets the avalanche's (V_EX - V) / R_s. Returns (V, I). A sweep that is
    not rising, a current that does not rise with the drain (a sign
    garbled), or a switch that cannot carry the avalanche within the sweep
    raises FitError."""
    v = np.asarray(v_d, float)
    i = np.asarray(i_d, float)
    if v.size < 3 or v.shape != i.shape or np.any(np.diff(v) <= 0):
        raise FitError("RSW's sweep: not a rising drain voltage with a current at each point")
    if np.min(i) < -1e-9 or not i[-1] > i[0]:
        raise FitError("RSW's sweep: the drain current does not rise with the drain voltage")
    f = i - (v_ex_v - v) / r_s_ohm
    k = np.nonzero((f[:-1] < 0) & (f[1:] >= 0))[0]
    if not k.size:
        raise FitError(f"RSW cannot carry the held avalanche below {v[-1]:.3g} V")
    j = k[0]
    x = v[j] + (v[j + 1] - v[j]) * (-f[j]) / (f[j + 1] - f[j])
    return float(x), float((v_ex_v - x) / r_s_ohm)


def held_release_s(t, v_rel, v_gr, v_dout, v_sg, v_an, v_x, r_s_ohm, vdd_v, gr_level_v, v_tp_v,
                   t0_s, t1_s):
    """An avalanche held through RSW from the SPAD's re-bias until the
    release, between t0 and t1: REL's request rising through VDD/2, GR
    falling through gr_level (the release, by DONE), DOUT rising through
    VDD/2 and QSW's V_SG rising through |V_tp| after it. Returns
    (REL's request -> GR's fall, GR's fall -> DOUT, GR's fall -> QSW's
    onset, the time of GR's fall). A missing edge, a DOUT that rises before
    the release (the avalanche was not held), or a probe that carries less
    than 0.1 mA at the release (no avalanche held) raises FitError."""
    t = np.asarray(t, float)
    t_rel = first_edge(crossings(t, v_rel, vdd_v / 2, "rise"), t0_s, t1_s, "REL's request")
    t_gr = first_edge(crossings(t, v_gr, gr_level_v, "fall"), t_rel, t1_s, "GR's fall (the release)")
    ups = list(crossings(t, v_dout, vdd_v / 2, "rise"))
    early = first_after(ups, t_rel, t_gr)
    if early is not None:
        raise FitError(f"DOUT rose at {early * 1e9:.3f} ns, before the release at {t_gr * 1e9:.3f} ns: "
                       "the avalanche was not held")
    i_rel = float(np.interp(t_gr, t, (np.asarray(v_x, float) - np.asarray(v_an, float)) / r_s_ohm))
    if i_rel < 1e-4:
        raise FitError(f"no avalanche held at the release (the probe carries {i_rel * 1e3:.3g} mA)")
    t_dout = first_edge(ups, t_gr, t1_s, "DOUT after the release")
    t_on = first_edge(crossings(t, v_sg, v_tp_v, "rise"), t_gr, t1_s, "QSW's onset after the release")
    return t_gr - t_rel, t_dout - t_gr, t_on - t_gr, t_gr


def switch_table(v_d, v_g, i_d, vq_v):
    """QSW's DC sweep (drain inner, gate outer) as a grid: returns
    (V_SD ascending, V_SG ascending, I[V_SD, V_SG]). A sweep whose length
    is not a full grid raises FitError."""
    v_d = np.asarray(v_d, float)
    v_g = np.asarray(v_g, float)
    i_d = np.asarray(i_d, float)
    starts = np.nonzero(np.diff(v_d) < 0)[0] + 1
    n_in = starts[0] if starts.size else v_d.size
    if n_in < 2 or v_d.size % n_in:
        raise FitError(f"I-V sweep of {v_d.size} points is no grid of {n_in}")
    n_out = v_d.size // n_in
    vd = v_d.reshape(n_out, n_in)
    vg = v_g.reshape(n_out, n_in)
    if not (np.allclose(vd, vd[0]) and np.allclose(vg, vg[:, :1])):
        raise FitError("I-V sweep is not a regular grid")
    i = i_d.reshape(n_out, n_in).T                 # [drain, gate]
    v_sd = vq_v - vd[0]
    v_sg = vq_v - vg[:, 0]
    a, b = np.argsort(v_sd), np.argsort(v_sg)
    return v_sd[a], v_sg[b], i[np.ix_(a, b)]


def avalanche_charge_c(t, i_av, onset_s, t1_s):
    """Charge of one avalanche: the branch current's integral from 0.2 ns
    before onset to t1 (as the event bench measures it)."""
    return integral(t, i_av, max(onset_s - 0.2e-9, t[0]), t1_s)


def onset_s(t, i_av, i_latch_a, t0_s=0.0):
    """Avalanche onset: the branch current rising through I_latch."""
    return first_edge(crossings(t, i_av, i_latch_a, "rise"), t0_s, what="avalanche onset")


def edge_delay_s(t, v_from, level_from, dir_from, v_to, level_to, dir_to, t0_s, t1_s, what):
    """The first crossing of v_from through level_from (dir_from: 'rise' or
    'fall') after t0, then the first crossing of v_to after it, both before
    t1: returns their difference. A missing edge raises FitError."""
    a = first_edge(crossings(t, v_from, level_from, dir_from), t0_s, t1_s, what + ": first edge")
    b = first_edge(crossings(t, v_to, level_to, dir_to), a, t1_s, what + ": second edge")
    return b - a
