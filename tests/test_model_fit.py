"""Known answers of the model's fits (model/fit.py) on synthetic
waveforms, and the I-V table's axes on a real ngspice nested sweep."""
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import raw  # noqa: E402
from model import fit  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases", "model")
NS = 1e-9
T = np.arange(0, 60e-9, 2e-12)


def ramp(points):
    ts, vs = zip(*points)
    return np.interp(T, np.array(ts) * NS, vs)


def test_passive_tau_known_answer():
    tau, t0, vex = 2.7e-9, 40e-9, 4.0
    v = np.where(T > t0, vex * (1 - np.exp(-(T - t0) / tau)), 0.0)
    assert fit.passive_tau_s(T, v, t0, vex, t0 + 1.5e-9) == pytest.approx(tau, rel=1e-3)
    # twice the time constant is told apart
    v2 = np.where(T > t0, vex * (1 - np.exp(-(T - t0) / (2 * tau))), 0.0)
    assert fit.passive_tau_s(T, v2, t0, vex, t0 + 1.5e-9) == pytest.approx(2 * tau, rel=1e-3)


def test_passive_tau_needs_a_rise():
    flat = np.zeros_like(T)
    with pytest.raises(fit.FitError):
        fit.passive_tau_s(T, flat, 40e-9, 4.0, 42e-9)
    # a rise that first overshoots then falls back is no exponential approach
    bumpy = ramp([(0, 0), (40, 0), (40.2, 3.0), (41.5, 0.2), (60, 0.2)])
    with pytest.raises(fit.FitError):
        fit.passive_tau_s(T, bumpy, 40e-9, 4.0, 41.5e-9)


def test_trip_from_dc_sweep():
    va = np.linspace(0, 1.2, 301)
    detb = np.where(va < 0.57, 1.8, 0.0) + 0.0
    detb = np.interp(va, [0, 0.56, 0.58, 1.2], [1.8, 1.8, 0.0, 0.0])
    assert fit.trip_v(va, detb, 1.8) == pytest.approx(0.57, abs=1e-3)
    with pytest.raises(fit.FitError):
        fit.trip_v(va, 1.8 - detb, 1.8)       # DETB rises: the wrong edge


def waves_for_delays():
    anode = ramp([(0, 0), (40, 0), (41, 0.5), (42, 1.0), (43, 5.0), (60, 5.0)])   # V_trip 0.5 at 41 ns
    dout = ramp([(0, 0), (41.3, 0), (41.4, 1.8), (60, 1.8)])                         # 50 % at 41.35
    v_sg = ramp([(0, 0), (41.5, 0.0), (41.6, 0.6), (42.0, 4.5), (42.1, 5.0), (60, 5.0)])
    return anode, dout, v_sg


def test_delays_known_answer():
    anode, dout, v_sg = waves_for_delays()
    det, d_dout, d_loop, edge = fit.delays_s(T, anode, dout, v_sg, 40e-9, 0.5, 1.8, 5.0, 0.6, 46e-9)
    assert det == pytest.approx(1.0e-9, abs=5e-12)
    assert d_dout == pytest.approx(0.35e-9, abs=5e-12)
    assert d_loop == pytest.approx(0.6e-9, abs=5e-12)
    # V_SG 0.6 -> 4.5 V (0.9 VQ) in 0.4 ns: the whole 4.4 V in 0.4 x 4.4 / 3.9 ns
    assert edge == pytest.approx(0.4e-9 * 4.4 / 3.9, rel=0.01)


def test_delays_missing_edge_fails():
    anode, dout, v_sg = waves_for_delays()
    with pytest.raises(fit.FitError):
        fit.delays_s(T, anode, 1.8 - dout, v_sg, 40e-9, 0.5, 1.8, 5.0, 0.6, 46e-9)   # DOUT only falls
    with pytest.raises(fit.FitError):
        fit.delays_s(T, anode, dout, 0 * v_sg, 40e-9, 0.5, 1.8, 5.0, 0.6, 46e-9)     # QSW never on


def test_reset_known_answer():
    rel = ramp([(0, 0), (50, 0), (50.1, 1.8), (60, 1.8)])
    anode = ramp([(0, 5), (50.5, 5), (52.05, 0.0), (60, 0.0)])
    # REL at 50 %: 50.05 ns; anode at 0.25 V: 50.5 + 1.55 x 0.95 ns
    want = 50.5 + 1.55 * (4.75 / 5.0) - 50.05
    assert fit.reset_s(T, rel, anode, 49e-9, 1.8, 0.25, 56e-9) == pytest.approx(want * NS, abs=5e-12)
    with pytest.raises(fit.FitError):
        fit.reset_s(T, rel, 5 + 0 * anode, 49e-9, 1.8, 0.25, 56e-9)    # never reset


def test_held_point_known_answer():
    # RSW as an 80 Ohm resistor: V = V_EX R / (R_s + R), I = V_EX / (R_s + R)
    v = np.linspace(0, 1, 201)
    v_h, i_h = fit.held_point(v, v / 80.0, 4.0, 2e3)
    assert v_h == pytest.approx(4.0 * 80 / 2080, rel=1e-6)
    assert i_h == pytest.approx(4.0 / 2080, rel=1e-6)
    # twice the resistance, nearly twice the held anode
    assert fit.held_point(v, v / 160.0, 4.0, 2e3)[0] == pytest.approx(4.0 * 160 / 2160, rel=1e-6)


def test_held_point_garbled_or_weak_switch_fails():
    v = np.linspace(0, 1, 201)
    with pytest.raises(fit.FitError):
        fit.held_point(v, -v / 80.0, 4.0, 2e3)         # the current's sign garbled (i(Vrd) as read)
    with pytest.raises(fit.FitError):
        fit.held_point(v, v / 5e3, 4.0, 2e3)          # 5 kOhm: cannot hold the avalanche below 1 V
    with pytest.raises(fit.FitError):
        fit.held_point(v[::-1], v[::-1] / 80.0, 4.0, 2e3)   # not a rising sweep
    with pytest.raises(fit.FitError):
        fit.held_point(v[:2], v[:2] / 80.0, 4.0, 2e3)


T_HELD = np.arange(0, 90e-9, 2e-12)


def held_ramp(points):
    ts, vs = zip(*points)
    return np.interp(T_HELD, np.array(ts) * NS, vs)


def held_release_waves(dout_early=False):
    """REL's request rises through 0.9 V at 72.05 ns, GR falls through 1.0 V
    at 74.6 ns, DOUT rises through 0.9 V at 75.25 ns (having fallen at
    72.35 ns, the latch cleared), QSW's V_SG through 0.6 V at 75.3 ns; the
    probe carries 1.9 mA at the release (V_x 4 V, the anode 0.2 V)."""
    rel = held_ramp([(0, 0), (72.0, 0), (72.1, 1.8), (90, 1.8)])
    gr = held_ramp([(0, 0), (72.5, 0), (72.6, 5.0), (74.5, 5.0), (74.7, -3.0), (90, -3.0)])
    up = (73.2, 73.3) if dout_early else (75.2, 75.3)
    dout = held_ramp([(0, 1.8), (72.3, 1.8), (72.4, 0.0), (up[0], 0.0), (up[1], 1.8), (90, 1.8)])
    v_sg = held_ramp([(0, 0), (75.0, 0), (75.6, 1.2), (76, 5.0), (90, 5.0)])
    an = held_ramp([(0, 5.0), (72.5, 5.0), (74.6, 0.2), (76, 5.0), (90, 5.0)])
    vx = np.full_like(T_HELD, 4.0)
    return rel, gr, dout, v_sg, an, vx


def held_release(rel, gr, dout, v_sg, an, vx):
    return fit.held_release_s(T_HELD, rel, gr, dout, v_sg, an, vx, 2e3, 1.8, 1.0, 0.6, 71e-9, 82e-9)


def test_held_release_known_answer():
    rel_gr, gr_dout, gr_qsw, t_gr = held_release(*held_release_waves())
    # GR: 5 V at 74.5 ns -> -3 V at 74.7 ns passes 1.0 V at 74.6 ns
    assert t_gr == pytest.approx(74.6e-9, abs=3e-12)
    assert rel_gr == pytest.approx(74.6e-9 - 72.05e-9, abs=3e-12)
    assert gr_dout == pytest.approx(75.25e-9 - 74.6e-9, abs=3e-12)
    assert gr_qsw == pytest.approx(75.3e-9 - 74.6e-9, abs=3e-12)


def test_held_release_failures():
    rel, gr, dout, v_sg, an, vx = held_release_waves()
    early = held_release_waves(dout_early=True)[2]
    with pytest.raises(fit.FitError, match="before the release"):     # DOUT before GR fell
        held_release(rel, gr, early, v_sg, an, vx)
    with pytest.raises(fit.FitError, match="no avalanche held"):       # the probe off
        held_release(rel, gr, dout, v_sg, an, 0 * vx)
    with pytest.raises(fit.FitError, match="GR's fall"):               # GR never falls (no DONE)
        held_release(rel, 0 * gr + 5.0, dout, v_sg, an, vx)
    with pytest.raises(fit.FitError, match="REL's request"):           # REL falls: the wrong edge
        held_release(1.8 - rel, gr, dout, v_sg, an, vx)
    with pytest.raises(fit.FitError, match="QSW's onset"):             # QSW never conducts
        held_release(rel, gr, dout, 0 * v_sg, an, vx)


def test_charge_of_known_pulses():
    i = ramp([(0, 0), (45, 0), (45.001, 2e-3), (46, 2e-3), (46.001, 0), (60, 0)])
    assert fit.avalanche_charge_c(T, i, 45e-9, 60e-9) == pytest.approx(2e-12, rel=2e-3)
    tri = ramp([(0, 0), (45, 0), (46, 2e-3), (48, 0), (60, 0)])
    assert fit.avalanche_charge_c(T, tri, 45e-9, 60e-9) == pytest.approx(3e-12, rel=1e-3)
    assert fit.onset_s(T, tri, 100e-6) == pytest.approx(45.05e-9, abs=2e-12)
    with pytest.raises(fit.FitError):
        fit.onset_s(T, 0 * tri, 100e-6)


def test_switch_table_synthetic_order():
    # drain inner, gate outer; I = V_SD x V_SG^2 (unequal in the two axes)
    vq = 5.0
    vd_in = np.linspace(0, 5, 6)
    vg_out = np.linspace(0, 5, 3)
    vd = np.tile(vd_in, vg_out.size)
    vg = np.repeat(vg_out, vd_in.size)
    i = (vq - vd) * (vq - vg) ** 2
    v_sd, v_sg, table = fit.switch_table(vd, vg, i, vq)
    assert np.all(np.diff(v_sd) > 0) and np.all(np.diff(v_sg) > 0)
    assert table[-1, 0] == pytest.approx(0.0)        # V_SD 5, V_SG 0
    assert table[0, -1] == pytest.approx(0.0)        # V_SD 0, V_SG 5
    assert table[-1, 1] == pytest.approx(5 * 2.5 ** 2)
    with pytest.raises(fit.FitError):
        fit.switch_table(vd[:-1], vg[:-1], i[:-1], vq)    # not a full grid


def test_switch_table_on_ngspice_nested_sweep(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed: the I-V table cannot be tested")
    shutil.copy(os.path.join(CASES, "iv_grid.sp"), tmp_path)
    subprocess.run(["ngspice", "-b", "iv_grid.sp"], cwd=tmp_path, check=True, capture_output=True)
    d = raw.read_raw(str(tmp_path / "iv_grid.raw"))
    v_sd, v_sg, table = fit.switch_table(raw.node(d, "qd"), raw.node(d, "qg"),
                                         raw.current(d, "vqd"), 5.0)
    assert v_sd.size == 11 and v_sg.size == 6
    want = np.outer(v_sd, v_sg ** 2) / 10e3
    assert table == pytest.approx(want, abs=1e-9)


def test_edge_delay_known_answer_and_missing_edge():
    # RCH's request falls through 0.9 V at 52.05 ns, GR through 1.0 V at 53.4 ns
    rch = ramp([(0, 1.8), (52.0, 1.8), (52.1, 0.0), (60, 0.0)])
    gr = ramp([(0, 5.0), (53.0, 5.0), (53.5, 0.0), (60, 0.0)])
    d = fit.edge_delay_s(T, rch, 0.9, "fall", gr, 1.0, "fall", 51e-9, 59e-9, "RCH -> GR")
    assert d == pytest.approx(53.4e-9 - 52.05e-9, abs=5e-12)
    with pytest.raises(fit.FitError):      # GR rises: the wrong edge
        fit.edge_delay_s(T, rch, 0.9, "fall", gr, 1.0, "rise", 51e-9, 59e-9, "RCH -> GR")
    with pytest.raises(fit.FitError):      # outside the window
        fit.edge_delay_s(T, rch, 0.9, "fall", gr, 1.0, "fall", 53e-9, 59e-9, "RCH -> GR")
