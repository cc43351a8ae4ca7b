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
An arrival in RESET before the release (below): the avalanche is held
through RSW's R_on,
  I_held = (V_EX - I_held R_on) / R_s = V_EX / (R_s + R_on),
  Q_held = I_held x (the rest of the window, arrival -> release)
         + the quench's charge after the release: the same active rise from
           V_a = I_held R_on at GR's fall, QSW conducting t_gr_qsw later
           (rdrive's REAV on qdrive's first gate).
  I_held over the window is an upper bound: while the anode is still
  falling to the held level the avalanche carries less (the model bench
  prints the block run's charge of an arrival at the re-bias beside it).

Count rate on the clock's edges (the timer's header in rtl/quench_timer.sv;
rdrive's and the latch's first comments in xschem/). Rising edges at
5 ns x k, the synchroniser samples DOUT on the falling edges (5 ns x k +
2.5 ns); the capture is the next rising edge. Each of the timer's outputs
reaches the front end t_req after its clock edge (the routed timer's delay
and the bench's bridges). An epoch is a rising edge at which REL rises
(RESET, (r + 1) cycles; RCH, the reset switch's request, falls one cycle
after REL: RESET's tail). After an epoch E:
  [E, E + t_open)       the anode falls through RSW and is still above V_EX:
                        the SPAD is below breakdown, an arrival is lost;
  [E + t_open, E + t_release)
                        the SPAD is re-biased and RSW still conducts: any
                        arrivals here are held through RSW and make ONE
                        count, a held count, whose DOUT comes at
                        E + d_H, d_H = t_release + t_GR->DOUT, a FIXED phase;
  E + t_release         the release: rdrive's detector has seen the anode
                        below its trip (DONE) and GR falls;
                        t_release = t_req + t_REL->GR,
                        S = t_release - t_open, whatever the reset code;
  after the release     for the rest of RESET, its tail and ARMED, an
                        arrival is detected and quenched at once: an armed
                        count, DOUT t_dout after it, at any phase.
From a count's arrival to the next epoch's re-bias every arrival is lost
(the quench and the hold). A count's DOUT at t_D is captured at
C = (first falling edge after t_D) + T/2 (the wait w = C - t_D, T/2 < w <=
3T/2), and the next epoch is
  E' = C + (h'' - 1) T   for a capture in RESET or its tail (C <= E + (r + 2) T),
                         h'' = max(h, 2) (the timer goes to HOLD, REL and
                         RCH fall at C);
  E' = C + (h' - 1) T    for a capture in ARMED past the tail,
                         h' = max(h, 1) (at h' = 1 REL rises at C).
Renewal argument, epochs at REL's rises, one count between two: the
interval to the next epoch is
  t_dead_H = C_H + (h_H - 1) T, C_H = capture of d_H      (deterministic)
                        if the window held an arrival (p = 1 - exp(-n S)),
  t_release + X + t_dout + w + (h_x - 1) T                otherwise,
with X ~ Exp(n) the wait after the release (Poisson: independent of the
window), and h_x = h'' for a capture in RESET or its tail (DOUT before the
falling edge at E + (r + 3/2) T), h' after. Counts a second = 1 / (mean
interval):
  mean interval = p t_dead_H
                + (1 - p) (t_release + 1/n + t_dout + E[w] + (h' - 1) T
                           + (h'' - h') T P(DOUT < E + (r + 3/2) T)),
  P(DOUT < E + (r + 3/2) T) = 1 - exp(-n ((r + 3/2) T - t_release - t_dout))
                              (0 if that is negative),
where the armed DOUT's phase is the wrapped exponential X mod T from
t_release + t_dout (a fixed phase): uniform at a low rate (E[w] = T),
weighted towards that phase at a high one. Dead times: an armed count's
arrival -> the next re-bias, t_dead_A = t_dout + w + (h_x - 1) T + t_open;
the count ceiling is one held count per t_dead_H, the rate the counts reach
as the arrivals grow.
No rule of the earlier circuits is kept (RSW holding the anode through all
of RESET and its tail, an arrival there counted at a fixed phase after
RCH's edge; before it, an arrival in RESET counted at RESET's end, the
clock at its mean phase): no bench, record or row reads them any more.
Jitter (an estimate from .noise): sigma_t = sigma_v / (dV_a/dt at V_trip).
"""
import numpy as np
from scipy.integrate import solve_ivp

QUENCH_BAND_V = 0.3     # quenched: anode within 0.3 V of VQ (specification)
CLOCK_PERIOD_S = 5e-9   # the timer's 200 MHz clock
# the bench's bridges (benches/frontend_env.sp): the clock reaches the timer
# 13 ps after its 50 % point (adc_bridge rise_delay), and a request's 50 %
# point comes half its 100 ps ramp after the timer's output (dac_bridge)
BRIDGE_IN_S = 13e-12
BRIDGE_OUT_S = 50e-12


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
    """The avalanche held by RSW before the release: I = (V_EX - I R_on) / R_s
    = V_EX / (R_s + R_on)."""
    return v_ex_v / (r_s_ohm + r_on_ohm)


def held_charge_c(v_ex_v, r_s_ohm, r_on_ohm, t_rest_s):
    """Charge of an arrival in the window until the release: I_held over the
    rest of the window (the arrival -> the release)."""
    if t_rest_s < 0:
        raise ValueError("the rest of the window cannot be negative")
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


def event(p, v_ex_v=None, t_end_s=20e-9, max_step_s=2e-12, v0_v=0.0, t_on_s=None):
    """One avalanche, integrated from t = 0.

    From the armed state (v0_v = 0, t_on_s None): t = 0 is the onset, QSW
    conducts t_det + t_loop later. A held avalanche at its release: v0_v is
    the held anode, t = 0 is GR's fall and t_on_s QSW's onset after it
    (no detection time, t_det_s None).
    p: parameters (dict) with c_a_f, r_s_ohm, v_ex_v, v_trip_v, t_loop_s,
    t_edge_s, v_tp_v, vq_v, i_latch_a, switch (SwitchIV). v_ex_v overrides
    p's. Returns a dict: t_det_s, t_on_s, charge_c (from t = 0), t_stop_s
    (the avalanche stops), quench_s (None if the anode never comes within
    0.3 V of VQ), and the waveform t_s, v_a_v, i_av_a.
    """
    v_ex = p["v_ex_v"] if v_ex_v is None else v_ex_v
    c_a, r_s, vq = p["c_a_f"], p["r_s_ohm"], p["vq_v"]
    tau = r_s * c_a
    if t_on_s is None:
        t_det = detection_time_s(p["v_trip_v"], v_ex, tau)
        t_on = t_det + p["t_loop_s"]
    else:
        if t_on_s < 0:
            raise ValueError("QSW's onset cannot come before t = 0")
        t_det, t_on = None, t_on_s
    if not 0 <= v0_v < v_ex:
        raise ValueError(f"the anode at t = 0 ({v0_v} V) is not between 0 and V_EX")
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

    sol1 = solve_ivp(rhs, (0.0, t_end_s), [v0_v, 0.0, 1.0], events=stops,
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
    return {"t_det_s": None if t_det is None else float(t_det), "t_on_s": float(t_on),
            "charge_c": float(y_stop[1]), "t_stop_s": t_stop, "quench_s": quench,
            "t_s": t, "v_a_v": v, "i_av_a": i_av}


def held_arrival(p, t_rest_s):
    """An arrival held through RSW for t_rest_s (the arrival -> the release),
    then released and quenched: I_held t_rest, then the active rise from the
    held anode V_0 = I_held R_on at GR's fall, QSW conducting t_gr_qsw_s
    later. p as event's, with r_on_ohm and t_gr_qsw_s. Returns a dict:
    charge_c (the whole), held_c, quench_c (after the release), quench_s
    (the release -> the anode within 0.3 V of VQ, None if never), v0_v."""
    i_h = held_current_a(p["v_ex_v"], p["r_s_ohm"], p["r_on_ohm"])
    q_h = held_charge_c(p["v_ex_v"], p["r_s_ohm"], p["r_on_ohm"], t_rest_s)
    v0 = i_h * p["r_on_ohm"]
    ev = event(p, v0_v=v0, t_on_s=p["t_gr_qsw_s"])
    return {"charge_c": q_h + ev["charge_c"], "held_c": q_h, "quench_c": ev["charge_c"],
            "quench_s": ev["quench_s"], "v0_v": v0}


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


# ---- count rate on the clock's edges (see the module's docstring) ----

def request_delay_s(timer_delay_s):
    """t_req: a rising clock edge's 50 % point -> the timer's request (REL,
    RCH) at 50 %: the bench's input bridge, the routed timer's delay
    ({timer_delay}) and half the output bridge's ramp."""
    if timer_delay_s < 0:
        raise ValueError("the timer's delay cannot be negative")
    return BRIDGE_IN_S + timer_delay_s + BRIDGE_OUT_S


def next_falling_edge_s(t_s, phase_s=0.0, period_s=CLOCK_PERIOD_S):
    """The first falling (sampling) edge strictly after t; rising edges at
    phase + k T, falling ones half a period later. A DOUT on the edge
    itself waits for the next one."""
    first = phase_s + period_s / 2
    return first + (np.floor((t_s - first) / period_s) + 1) * period_s


def capture_s(t_dout_s, phase_s=0.0, period_s=CLOCK_PERIOD_S):
    """The capture edge (rising) of a DOUT at t: half a period after the
    next falling edge."""
    return next_falling_edge_s(t_dout_s, phase_s, period_s) + period_s / 2


def capture_wait_s(t_dout_s, phase_s=0.0, period_s=CLOCK_PERIOD_S):
    """w = capture - DOUT, within (T/2, 3T/2]."""
    return capture_s(t_dout_s, phase_s, period_s) - t_dout_s


def mean_wrapped_phase_s(a_s, rate_hz, period_s=CLOCK_PERIOD_S):
    """E[(a + X) mod T] for X ~ Exp(n): with v = X mod T (density
    n exp(-n v) / (1 - q) on [0, T), q = exp(-n T)),
      E[v] = 1/n - T q / (1 - q),  P(v > T - a) = (exp(-n (T - a)) - q) / (1 - q),
      E[(a + X) mod T] = a + E[v] - T P(v > T - a);  T/2 as n -> 0."""
    n = float(rate_hz)
    if n <= 0:
        raise ValueError("arrival rate must be positive")
    a = float(a_s) % period_s
    one_q = -np.expm1(-n * period_s)                       # 1 - q
    q = 1.0 - one_q
    if n * period_s < 1e-6:                                 # the uniform limit
        return period_s / 2
    e_v = 1.0 / n - period_s * q / one_q
    p_wrap = (np.exp(-n * (period_s - a)) - q) / one_q
    return a + e_v - period_s * p_wrap


def mean_armed_wait_s(t_rearm_dout_s, rate_hz, period_s=CLOCK_PERIOD_S):
    """E[w] of an armed count whose DOUT comes X + t_rearm_dout after a
    rising edge (X ~ Exp(n)): w = 3T/2 - u, u = time since the last falling
    edge. T (the uniform phase's mean) at low rate."""
    return 1.5 * period_s - mean_wrapped_phase_s(t_rearm_dout_s - period_s / 2, rate_hz, period_s)


def holdoff_edges(code, in_reset):
    """REL rises (this - 1) edges after a capture: h'' = max(h, 2) for a
    capture in RESET or its tail (the timer goes to HOLD), h' = max(h, 1)
    for one in ARMED past the tail."""
    if not 0 <= int(code) <= 15:
        raise ValueError(f"hold-off code {code} outside 0-15")
    return max(int(code), 2 if in_reset else 1)


def edge_timing(p, holdoff_code, reset_code, period_s=CLOCK_PERIOD_S):
    """The count rule's delays (s) from the model's fitted parameters p,
    each from the epoch (REL's rising clock edge) unless said: t_req, t_open
    (the SPAD re-biased: REL's request -> the anode below V_EX, after
    t_req), t_release (GR's fall by DONE: REL's request -> GR, after t_req),
    d_held (DOUT of a held count: the release + GR's fall -> DOUT), t_dout
    (an armed arrival -> its DOUT), hold_s and hold_in_reset_s (a capture ->
    the next epoch: (h' - 1) T past the tail, (h'' - 1) T in RESET or its
    tail), reset_end_s (the last edge of RESET's tail, (r + 2) T), period,
    codes. A missing delay raises KeyError; one not positive, a window that
    closes before it opens, or a release before the epoch's first sampling
    edge (T/2), ValueError."""
    if not 0 <= int(reset_code) <= 3:
        raise ValueError(f"reset code {reset_code} outside 0-3")
    h1, h2 = holdoff_edges(holdoff_code, False), holdoff_edges(holdoff_code, True)
    for key in ("t_open_s", "t_rel_gr_s", "t_gr_dout_s"):
        if not p[key] > 0:
            raise ValueError(f"{key} must be positive")
    t_req = request_delay_s(p["timer_delay_s"])
    t_dout = detection_time_s(p["v_trip_v"], p["v_ex_v"], p["tau_s"]) + p["t_dout_delay_s"]
    tm = {"period_s": period_s, "holdoff_code": int(holdoff_code), "reset_code": int(reset_code),
          "t_dout_s": t_dout, "t_req_s": t_req,
          "t_open_s": t_req + p["t_open_s"],
          "t_release_s": t_req + p["t_rel_gr_s"],
          "d_held_s": t_req + p["t_rel_gr_s"] + p["t_gr_dout_s"],
          "hold_s": (h1 - 1) * period_s,
          "hold_in_reset_s": (h2 - 1) * period_s,
          "reset_end_s": (int(reset_code) + 2) * period_s}
    if window_s(tm) <= 0:
        raise ValueError("the release comes before the SPAD's re-bias: no window")
    if not tm["t_release_s"] > period_s / 2:
        # the rule takes DOUT low at the epoch's first sampling edge (REL
        # cleared the latch) and a count's DOUT after it (the timer's header)
        raise ValueError("the release comes before the epoch's first sampling edge")
    return tm


def window_s(tm):
    """S: the SPAD re-biased and RSW still on, t_release - t_open (the same
    at every reset code)."""
    return tm["t_release_s"] - tm["t_open_s"]


def next_epoch_s(tm, t_dout_s, epoch_s=None, phase_s=0.0):
    """The epoch (REL's rising edge) that follows a count whose DOUT is at
    t_dout_s: its capture C plus (h'' - 1) T if C is an edge of RESET or its
    tail after epoch_s (C <= epoch + (r + 2) T), else (h' - 1) T. epoch_s
    None: the count found the pixel armed past any tail."""
    T = tm["period_s"]
    c = capture_s(t_dout_s, phase_s, T)
    in_reset = epoch_s is not None and c < epoch_s + tm["reset_end_s"] + T / 2
    return c + (tm["hold_in_reset_s"] if in_reset else tm["hold_s"])


def held_capture_s(tm):
    """The epoch -> the capture of its held count: d_H + w(d_H)."""
    return capture_s(tm["d_held_s"], 0.0, tm["period_s"])


def dead_held_s(tm):
    """t_dead_H: an epoch -> the next epoch for a held count (deterministic):
    its capture, then (h'' - 1) T or (h' - 1) T."""
    return next_epoch_s(tm, tm["d_held_s"], 0.0)


def dead_armed_s(tm, wait_s, in_reset=False):
    """t_dead_A: an armed count's arrival -> the next re-bias, for a wait w:
    t_dout + w + (h_x - 1) T + t_open, h_x = h'' for a capture in RESET or
    its tail, h' past it."""
    return (tm["t_dout_s"] + wait_s + (tm["hold_in_reset_s"] if in_reset else tm["hold_s"])
            + tm["t_open_s"])


def dead_armed_range_s(tm):
    """(shortest, mean at a low rate, longest) armed dead time. Shortest: w
    -> T/2 past the tail; mean: w = T (a uniform phase) past the tail, where
    a low rate's arrivals fall; longest: w = 3T/2 past the tail, or in RESET
    or its tail, where an arrival just after the release is captured, the
    longest wait there, min(3T/2, (r + 2) T - t_release - t_dout), with
    (h'' - 1) T."""
    T = tm["period_s"]
    lo, mean, hi = dead_armed_s(tm, T / 2), dead_armed_s(tm, T), dead_armed_s(tm, 1.5 * T)
    u0 = tm["t_release_s"] + tm["t_dout_s"]
    if u0 < tm["reset_end_s"] - T / 2:
        hi = max(hi, dead_armed_s(tm, min(1.5 * T, tm["reset_end_s"] - u0), in_reset=True))
    return lo, mean, hi


def tail_capture_probability(rate_hz, tm):
    """P(an armed count after the release is captured in RESET or its tail):
    its DOUT before the falling edge at (r + 3/2) T,
    1 - exp(-n ((r + 3/2) T - t_release - t_dout)), 0 if that is negative."""
    n = np.asarray(rate_hz, float)
    span = tm["reset_end_s"] - tm["period_s"] / 2 - tm["t_release_s"] - tm["t_dout_s"]
    return -np.expm1(-n * max(span, 0.0))


def mean_interval_edges_s(rate_hz, tm):
    """Mean time between counts (module docstring): p t_dead_H + (1 - p)
    (t_release + 1/n + t_dout + E[w] + (h' - 1) T + (h'' - h') T P_tail),
    p = 1 - exp(-n S)."""
    n = np.atleast_1d(np.asarray(rate_hz, float))
    if np.any(n <= 0):
        raise ValueError("arrival rate must be positive")
    p_held = -np.expm1(-n * window_s(tm))
    u0 = tm["t_release_s"] + tm["t_dout_s"]
    ew = np.array([mean_armed_wait_s(u0, x, tm["period_s"]) for x in n])
    armed = (tm["t_release_s"] + 1.0 / n + tm["t_dout_s"] + ew + tm["hold_s"]
             + (tm["hold_in_reset_s"] - tm["hold_s"]) * tail_capture_probability(n, tm))
    out = p_held * dead_held_s(tm) + (1 - p_held) * armed
    return out if np.ndim(rate_hz) else float(out[0])


def count_rate_edges_hz(rate_hz, tm):
    """Counts per second on the clock's edges: 1 / mean interval."""
    return 1.0 / mean_interval_edges_s(rate_hz, tm)


def edge_margin_s(t_s, phase_s=0.0, period_s=CLOCK_PERIOD_S):
    """How far a DOUT at t lies from the nearest falling (sampling) edge: a
    magnitude, at most T/2."""
    after = (t_s - phase_s - period_s / 2) % period_s
    return min(after, period_s - after)


def passive_tau_gr_dout_s(p):
    """The equations' estimate of GR's fall -> DOUT for a held avalanche:
    the anode rises from the held level V_0 = I_held R_on through R_s into
    C_a to the trip, tau ln((V_EX - V_0) / (V_EX - V_trip)), then the DOUT
    delay (GR's own fall and RSW's turn-off left out)."""
    v0 = held_current_a(p["v_ex_v"], p["r_s_ohm"], p["r_on_ohm"]) * p["r_on_ohm"]
    if not v0 < p["v_trip_v"] < p["v_ex_v"]:
        raise ValueError("the held anode is not below the trip")
    return p["tau_s"] * np.log((p["v_ex_v"] - v0) / (p["v_ex_v"] - p["v_trip_v"])) + p["t_dout_delay_s"]
