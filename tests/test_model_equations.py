"""Known answers of the model's equations (model/equations.py)."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import equations as eq  # noqa: E402

V_EX, R_S, C_A, VQ = 4.0, 2e3, 1.5e-12, 5.0
TAU = R_S * C_A


def params(switch, t_loop=0.8e-9, t_edge=0.2e-9, i_latch=100e-6):
    return {"c_a_f": C_A, "r_s_ohm": R_S, "v_ex_v": V_EX, "v_trip_v": 0.5,
            "t_loop_s": t_loop, "t_edge_s": t_edge, "v_tp_v": 0.6, "vq_v": VQ,
            "i_latch_a": i_latch, "switch": switch}


def resistor_switch(r_ohm):
    """A switch table of a resistor that conducts fully once V_SG > 0."""
    v_sd = np.linspace(0, VQ, 51)
    v_sg = np.linspace(0, VQ, 11)
    i = np.outer(v_sd / r_ohm, (v_sg > 0).astype(float))
    return eq.SwitchIV(v_sd, v_sg, i)


def test_passive_rise_time_constant():
    # one time constant after onset: 1 - 1/e of V_EX; none before onset
    assert eq.passive_rise_v(TAU, V_EX, TAU) == pytest.approx(V_EX * (1 - np.exp(-1)), rel=1e-9)
    assert eq.passive_rise_v(2 * TAU, V_EX, TAU) == pytest.approx(V_EX * (1 - np.exp(-2)), rel=1e-9)
    assert eq.passive_rise_v(-1e-9, V_EX, TAU) == 0.0


def test_detection_time_half_way_is_tau_ln2():
    assert eq.detection_time_s(V_EX / 2, V_EX, TAU) == pytest.approx(TAU * np.log(2), rel=1e-12)
    with pytest.raises(ValueError):
        eq.detection_time_s(V_EX, V_EX, TAU)       # never detected


def test_slope_and_currents_signs():
    assert eq.passive_slope_v_per_s(0.0, V_EX, TAU) == pytest.approx(V_EX / TAU)
    assert eq.avalanche_current_a(1.0, V_EX, R_S) == pytest.approx(1.5e-3)
    assert eq.avalanche_current_a(4.5, V_EX, R_S) == 0.0    # below breakdown
    # the held avalanche: V_EX / (R_s + R_on), and its charge over 1 ns of
    # the window
    assert eq.held_current_a(V_EX, R_S, 100.0) == pytest.approx(4.0 / 2100.0)
    assert eq.held_charge_c(V_EX, R_S, 100.0, 1e-9) == pytest.approx(1e-9 * 4.0 / 2100.0)
    with pytest.raises(ValueError):
        eq.held_charge_c(V_EX, R_S, 100.0, -1e-9)


def test_event_with_no_switch_stops_at_latching_current():
    # QSW never conducts: all avalanche charge stays on C_a, which stops at
    # V_EX - I_latch R_s; t_stop = tau ln(V_EX / (I_latch R_s))
    ev = eq.event(params(resistor_switch(1e15)), t_end_s=40e-9)
    v_stop = V_EX - 100e-6 * R_S
    assert ev["charge_c"] == pytest.approx(C_A * v_stop, rel=2e-3)
    assert ev["t_stop_s"] == pytest.approx(TAU * np.log(V_EX / (100e-6 * R_S)), rel=2e-3)
    assert ev["quench_s"] is None


def test_event_with_a_stiff_switch_is_the_passive_charge():
    # a 10 Ohm switch fully on at onset: the anode jumps to VQ at t_on, so
    # the charge is the passive part, C_a V_a(t_on), and quench ~ t_on
    p = params(resistor_switch(10.0), t_edge=1e-12)
    ev = eq.event(p, max_step_s=0.5e-12)
    t_on = eq.detection_time_s(0.5, V_EX, TAU) + 0.8e-9
    assert ev["t_on_s"] == pytest.approx(t_on, rel=1e-9)
    assert ev["charge_c"] == pytest.approx(C_A * eq.passive_rise_v(t_on, V_EX, TAU), rel=0.01)
    assert ev["quench_s"] == pytest.approx(t_on, abs=0.1e-9)


def test_weaker_switch_quenches_later_and_charges_more():
    fast = eq.event(params(resistor_switch(80.0)))
    slow = eq.event(params(resistor_switch(800.0)))
    assert slow["quench_s"] > fast["quench_s"] + 1e-9
    assert slow["charge_c"] > fast["charge_c"]


def test_switch_table_shape_and_zero_below_vq():
    sw = resistor_switch(100.0)
    assert sw.current_a(1.0, VQ) == pytest.approx(0.01)
    assert sw.current_a(-0.5, VQ) == 0.0
    assert sw.on_resistance_ohm() == pytest.approx(100.0)
    with pytest.raises(ValueError):
        eq.SwitchIV(np.linspace(0, 5, 3), np.linspace(0, 5, 4), np.zeros((4, 3)))


def test_held_arrival_with_a_stiff_switch():
    # held 1 ns at V_EX / (R_s + R_on), then released from V_0 = I_held R_on:
    # the passive rise from V_0 until QSW, a 10 Ohm switch fully on at once,
    # lifts the anode to VQ at t_on = 0.5 ns: C_a (V_EX - V_0)(1 - exp(-t_on / tau))
    p = dict(params(resistor_switch(10.0), t_edge=1e-12), r_on_ohm=100.0, t_gr_qsw_s=0.5e-9)
    h = eq.held_arrival(p, 1e-9)
    i_h = V_EX / (R_S + 100.0)
    v0 = i_h * 100.0
    assert h["v0_v"] == pytest.approx(v0)
    assert h["held_c"] == pytest.approx(i_h * 1e-9)
    q = C_A * (V_EX - v0) * (1 - np.exp(-0.5e-9 / TAU))
    assert h["quench_c"] == pytest.approx(q, rel=0.01)
    assert h["charge_c"] == pytest.approx(i_h * 1e-9 + q, rel=0.01)
    assert h["quench_s"] == pytest.approx(0.5e-9, abs=0.1e-9)
    # QSW twice as late: more charge after the release, later quench
    late = eq.held_arrival(dict(p, t_gr_qsw_s=1.0e-9), 1e-9)
    assert late["quench_c"] > 1.5 * h["quench_c"] and late["quench_s"] > h["quench_s"] + 0.4e-9
    with pytest.raises(ValueError):
        eq.held_arrival(p, -1e-9)
    with pytest.raises(KeyError):
        eq.held_arrival({k: v for k, v in p.items() if k != "t_gr_qsw_s"}, 1e-9)


def test_event_from_a_held_anode_needs_an_anode_below_v_ex():
    p = params(resistor_switch(10.0))
    with pytest.raises(ValueError):
        eq.event(p, v0_v=V_EX + 0.1, t_on_s=0.5e-9)
    with pytest.raises(ValueError):
        eq.event(p, v0_v=0.1, t_on_s=-0.5e-9)


def test_jitter_is_noise_over_slope():
    assert eq.jitter_rms_s(1e-3, 1e9) == pytest.approx(1e-12)
    with pytest.raises(ValueError):
        eq.jitter_rms_s(1e-3, -1e9)


def test_charge_error_is_a_magnitude_in_both_orders():
    assert eq.charge_error_pct(2.5e-12, 2.78e-12) == pytest.approx(100 * 0.28 / 2.78)
    assert eq.charge_error_pct(3.06e-12, 2.78e-12) == pytest.approx(100 * 0.28 / 2.78)
    assert eq.charge_error_pct(5.56e-12, 2.78e-12) == pytest.approx(100.0)    # a factor of 2
    with pytest.raises(ValueError):
        eq.charge_error_pct(2.5e-12, 0.0)
