"""The model's equations (architecture, section "Model"), one function each.

Units are SI throughout (seconds, volts, amperes, farads, ohms, coulombs)
unless a name says otherwise. Time t = 0 is the avalanche's onset.

One event from the armed state:
  passive rise      V_a(t) = V_EX (1 - exp(-t / (R_s C_a)))
  detection         V_a(t_det) = V_trip  ->  t_det = -R_s C_a ln(1 - V_trip / V_EX)
  switch onset      t_on = t_det + t_loop (the loop's electronic delay:
                    anode at V_trip -> QSW conducting)
  active rise       C_a dV_a/dt = I_av + I_QSW(V_SD = VQ - V_a, V_SG(t)),
                    V_SG ramping from |V_tp| at t_on to VQ over the gate edge
  avalanche         I_av = (V_EX - V_a) / R_s while it lasts; it stops once
                    I_av < I_latch (the SPAD's latching current)
  charge            Q = integral of I_av dt until the avalanche stops
  quench time       onset -> V_a >= VQ - 0.3 V
An arrival in RESET: the avalanche is held through RSW's R_on,
  I_held = (V_EX - I_held R_on) / R_s = V_EX / (R_s + R_on),
  Q_held = I_held x (the rest of RESET).
Dead time and count loss (second review of the plan, case 5: an arrival in
RESET is one detection at RESET's end):
  t_dead = t_dout + t_holdoff + t_RESET      (onset -> DOUT -> REL -> re-armed;
           the quench and the held anode lie inside the hold-off)
  mean interval between counts = t_dead + exp(-n t_RESET) / n
  count rate = 1 / mean interval.
Jitter (an estimate from .noise): sigma_t = sigma_v / (dV_a/dt at V_trip).
"""
import numpy as np
from scipy.integrate import solve_ivp

QUENCH_BAND_V = 0.3     # quenched: anode within 0.3 V of VQ (specification)
CLOCK_PERIOD_S = 5e-9   # the timer's 200 MHz clock


def passive_rise_v(t_s, v_ex_v, tau_s):
    """V_a(t) = V_EX (1 - exp(-t / tau)), tau = R_s C_a; 0 before onset."""
    t = np.asarray(t_s, float)
    return np.where(t > 0, v_ex_v * (1.0 - np.exp(-np.maximum(t, 0) / tau_s)), 0.0)


def passive_slope_v_per_s(v_a_v, v_ex_v, tau_s):
    """dV_a/dt of the passive rise at anode voltage V_a: (V_EX - V_a) / tau."""
    return (v_ex_v - np.asarray(v_a_v, float)) / tau_s


def detection_time_s(v_trip_v, v_ex_v, tau_s):
    """t_det = -tau ln(1 - V_trip / V_EX): the passive rise reaches V_trip.
    No detection (V_trip >= V_EX) raises ValueError."""
    if not 0 < v_trip_v < v_ex_v:
        raise ValueError(f"V_trip {v_trip_v} V is not between 0 and V_EX {v_ex_v} V")
    return -tau_s * np.log(1.0 - v_trip_v / v_ex_v)


def avalanche_current_a(v_a_v, v_ex_v, r_s_ohm):
    """I_av = (V_EX - V_a) / R_s, never negative (below breakdown, none)."""
    return np.maximum(v_ex_v - np.asarray(v_a_v, float), 0.0) / r_s_ohm


def held_current_a(v_ex_v, r_s_ohm, r_on_ohm):
    """The avalanche held by RSW in RESET: I = (V_EX - I R_on) / R_s
    = V_EX / (R_s + R_on)."""
    return v_ex_v / (r_s_ohm + r_on_ohm)


def held_charge_c(v_ex_v, r_s_ohm, r_on_ohm, t_rest_s):
    """Charge of an arrival in RESET: I_held over the rest of RESET."""
    if t_rest_s < 0:
        raise ValueError("the rest of RESET cannot be negative")
    return held_current_a(v_ex_v, r_s_ohm, r_on_ohm) * t_rest_s


class SwitchIV:
    """QSW's drain current I(V_SD, V_SG) from a DC sweep (table on a grid),
    bilinearly interpolated; zero at V_SD <= 0 (the switch only sources into
    the anode while the anode is below VQ)."""

    def __init__(self, v_sd_v, v_sg_v, i_a):
        v_sd_v = np.asarray(v_sd_v, float)
        v_sg_v = np.asarray(v_sg_v, float)
        i_a = np.asarray(i_a, float)
        if i_a.shape != (v_sd_v.size, v_sg_v.size):
            raise ValueError(f"I-V table {i_a.shape} does not match its grid "
                             f"{v_sd_v.size} x {v_sg_v.size}")
        if np.any(np.diff(v_sd_v) <= 0) or np.any(np.diff(v_sg_v) <= 0):
            raise ValueError("the I-V grid must rise along both axes")
        self.v_sd, self.v_sg, self.i = v_sd_v, v_sg_v, i_a

    def current_a(self, v_sd_v, v_sg_v):
        """Bilinear in the table, held at its edges; 0 at V_SD <= 0."""
        if v_sd_v <= 0:
            return 0.0
        x = min(max(v_sd_v, self.v_sd[0]), self.v_sd[-1])
        y = min(max(v_sg_v, self.v_sg[0]), self.v_sg[-1])
        i = min(max(int(np.searchsorted(self.v_sd, x)) - 1, 0), self.v_sd.size - 2)
        j = min(max(int(np.searchsorted(self.v_sg, y)) - 1, 0), self.v_sg.size - 2)
        u = (x - self.v_sd[i]) / (self.v_sd[i + 1] - self.v_sd[i])
        w = (y - self.v_sg[j]) / (self.v_sg[j + 1] - self.v_sg[j])
        c = self.i
        return float((1 - u) * (1 - w) * c[i, j] + u * (1 - w) * c[i + 1, j]
                     + (1 - u) * w * c[i, j + 1] + u * w * c[i + 1, j + 1])

    def on_resistance_ohm(self, v_sd_v=0.1):
        """R_on = V_SD / I at the full gate drive, small V_SD."""
        return v_sd_v / self.current_a(v_sd_v, self.v_sg[-1])


def gate_drive_v(t_s, t_on_s, t_edge_s, v_tp_v, vq_v):
    """QSW's V_SG: |V_tp| at the switch's onset t_on, rising linearly to VQ
    over t_edge (the driver's edge, fitted); 0 before t_on."""
    if t_s < t_on_s:
        return 0.0
    return min(vq_v, v_tp_v + (vq_v - v_tp_v) * (t_s - t_on_s) / t_edge_s)


def event(p, v_ex_v=None, t_end_s=20e-9, max_step_s=2e-12):
    """One photon from the armed state, integrated from onset.

    p: parameters (dict) with c_a_f, r_s_ohm, v_ex_v, v_trip_v, t_loop_s,
    t_edge_s, v_tp_v, vq_v, i_latch_a, switch (SwitchIV). v_ex_v overrides
    p's. Returns a dict: t_det_s, t_on_s, charge_c, t_stop_s (the avalanche
    stops), quench_s (None if the anode never comes within 0.3 V of VQ),
    and the waveform t_s, v_a_v, i_av_a.
    """
    v_ex = p["v_ex_v"] if v_ex_v is None else v_ex_v
    c_a, r_s, vq = p["c_a_f"], p["r_s_ohm"], p["vq_v"]
    tau = r_s * c_a
    t_det = detection_time_s(p["v_trip_v"], v_ex, tau)
    t_on = t_det + p["t_loop_s"]
    sw = p["switch"]

    def rhs(t, y):
        v_a, _q, on = y
        i_av = avalanche_current_a(v_a, v_ex, r_s) if on > 0.5 else 0.0
        v_sg = gate_drive_v(t, t_on, p["t_edge_s"], p["v_tp_v"], vq)
        i_sw = sw.current_a(vq - v_a, v_sg) if v_sg > 0 else 0.0
        return [(i_av + i_sw) / c_a, i_av, 0.0]

    def stops(t, y):            # the avalanche stops: I_av falls through I_latch
        return avalanche_current_a(y[0], v_ex, r_s) - p["i_latch_a"]
    stops.terminal = True
    stops.direction = -1

    sol1 = solve_ivp(rhs, (0.0, t_end_s), [0.0, 0.0, 1.0], events=stops,
                     max_step=max_step_s, rtol=1e-8, atol=[1e-9, 1e-18, 1e-9])
    if not sol1.t_events[0].size:
        raise ValueError("the avalanche never stopped within the window")
    t_stop = float(sol1.t_events[0][0])
    y_stop = sol1.y_events[0][0]
    sol2 = solve_ivp(rhs, (t_stop, t_end_s), [y_stop[0], y_stop[1], 0.0],
                     max_step=max_step_s, rtol=1e-8, atol=[1e-9, 1e-18, 1e-9])
    t = np.concatenate((sol1.t, sol2.t[1:]))
    v = np.concatenate((sol1.y[0], sol2.y[0][1:]))
    i_av = np.where(t < t_stop, avalanche_current_a(v, v_ex, r_s), 0.0)
    level = vq - QUENCH_BAND_V
    k = np.nonzero(v >= level)[0]
    quench = None
    if k.size:
        j = k[0]
        quench = float(np.interp(level, [v[j - 1], v[j]], [t[j - 1], t[j]])) if j else float(t[0])
    return {"t_det_s": float(t_det), "t_on_s": float(t_on), "charge_c": float(y_stop[1]),
            "t_stop_s": t_stop, "quench_s": quench, "t_s": t, "v_a_v": v, "i_av_a": i_av}


def holdoff_s(code):
    """DOUT -> REL of the timer: 5 ns x h, code 0 acting as 1 (architecture,
    "Sequence": 5h +- 2.5 ns over the clock phase, 5h on average)."""
    if not 0 <= int(code) <= 15:
        raise ValueError(f"hold-off code {code} outside 0-15")
    return CLOCK_PERIOD_S * max(int(code), 1)


def reset_window_s(code, t_reset_s):
    """REL high (RESET): (reset code + 1) cycles; re-armed no earlier than
    the anode's reset (a late re-arm only delays arming, G2)."""
    if not 0 <= int(code) <= 3:
        raise ValueError(f"reset code {code} outside 0-3")
    return max(CLOCK_PERIOD_S * (int(code) + 1), t_reset_s)


def dead_time_s(t_dout_s, t_holdoff_s, t_reset_window_s):
    """t_dead = detection (onset -> DOUT) + hold-off (DOUT -> REL, the
    quench and the held anode inside it) + RESET (REL -> re-armed)."""
    return t_dout_s + t_holdoff_s + t_reset_window_s


def mean_interval_s(rate_hz, t_dead_s, t_sensitive_s):
    """Mean time between counts under Poisson arrivals at rate n:
    t_dead + exp(-n t_sensitive) / n (an arrival in RESET, the last
    t_sensitive of t_dead, is counted once at RESET's end)."""
    n = np.asarray(rate_hz, float)
    if np.any(n <= 0):
        raise ValueError("arrival rate must be positive")
    if not 0 <= t_sensitive_s <= t_dead_s:
        raise ValueError("t_sensitive must lie within t_dead")
    return t_dead_s + np.exp(-n * t_sensitive_s) / n


def count_rate_hz(rate_hz, t_dead_s, t_sensitive_s):
    """Counts per second: 1 / mean interval."""
    return 1.0 / mean_interval_s(rate_hz, t_dead_s, t_sensitive_s)


def charge_error_pct(q_model_c, q_ref_c):
    """|Q_model - Q_ref| / Q_ref in percent (a magnitude: the model above or
    below the transistors counts alike). A reference charge <= 0 raises."""
    if not q_ref_c > 0:
        raise ValueError("the reference charge must be positive")
    return abs(q_model_c - q_ref_c) / q_ref_c * 100.0


def jitter_rms_s(sigma_v_v, slope_v_per_s):
    """sigma_t = sigma_v / slope (an estimate from .noise)."""
    if slope_v_per_s <= 0:
        raise ValueError("the anode slope must be positive")
    return sigma_v_v / slope_v_per_s
