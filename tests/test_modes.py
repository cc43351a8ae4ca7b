"""Known-answer tests of the modes figures on synthetic waveforms."""
import numpy as np
import pytest

from measure import modes

VDD, VQ = 1.8, 5.0
NS = 1e-9
T = np.arange(0, 200e-9, 10e-12)


def pwl(points):
    ts, vs = zip(*points)
    return np.interp(T, np.array(ts) * NS, vs)


def case_wave(douts=(20.0, 50.0), quench=2.0, stop=False, rsw_drop=False, shoot=False):
    """Two cases: case 0 until 100 ns, case 1 after. Each DOUT at time x is
    followed by the anode reaching VQ `quench` ns later, held 10 ns, then a
    RESET (RCH high 20 ns, GR high during it) that brings the anode back."""
    anode, dout, rel, rch, gr = [(0, 0)], [(0, 0)], [(0, 0)], [(0, 0)], [(0, 0)]
    for x in douts:
        anode += [(x, 0), (x + quench, VQ), (x + 12, VQ), (x + 13, 0)]
        dout += [(x, 0), (x + 0.1, VDD), (x + 12, VDD), (x + 12.1, 0)]
        rel += [(x + 12, 0), (x + 12.1, VDD), (x + 32, VDD), (x + 32.1, 0)]
        width = 150 if stop else 20
        rch += [(x + 12, 0), (x + 12.1, VDD), (x + 12 + width, VDD), (x + 12.1 + width, 0)]
        g_end = x + 12 + (60 if stop else (8 if rsw_drop else 20))
        gr += [(x + 12.2, 0), (x + 12.3, VQ), (g_end, VQ), (g_end + 0.1, 0)]
    for lst in (anode, dout, rel, rch, gr):
        lst.append((200, lst[-1][1]))
    iav = np.zeros_like(T)
    for x in douts:
        iav[(T >= (x - 1) * NS) & (T < (x + 1) * NS)] = 2e-3
    iq = np.full_like(T, 1e-9)
    ir = np.full_like(T, 1e-9)
    if shoot:
        iq[(T > 40 * NS) & (T < 41 * NS)] = 1e-3
        ir[(T > 40 * NS) & (T < 41 * NS)] = 1e-3
    return {
        "t": T, "anode": pwl(anode), "dout": pwl(dout), "rel": pwl(rel), "rch": pwl(rch),
        "gr": pwl(gr), "gq": np.full_like(T, VQ), "vq": np.full_like(T, VQ),
        "vssq": np.zeros_like(T), "iav": iav, "iqsw": iq, "irsw": ir,
        "case": np.where(T < 100 * NS, 0.0, 1.0),
    }


def test_windows():
    w = case_wave()
    win = modes.case_windows(w["t"], w["case"])
    assert win[0][0] == 0 and win[0][1] == pytest.approx(100 * NS, abs=0.02 * NS)
    assert win[1][1] == pytest.approx(T[-1])
    with pytest.raises(ValueError):
        modes.case_windows(T, np.where((T > 50 * NS) & (T < 60 * NS), 1.0, 0.0))
    with pytest.raises(ValueError):
        modes.case_windows(T, np.zeros(3))


def test_good_case_and_charge():
    w = case_wave()
    ok, q, m = modes.judge_case(w, 0, 100 * NS, VDD, VQ, expect_dout=2, reset_photons=True)
    assert (ok, m) == (1, [])
    assert q == pytest.approx(8.0, rel=0.01)     # two 2 mA x 2 ns pulses


@pytest.mark.parametrize("expect", [1, 3])
def test_dout_count_both_ways(expect):
    ok, _, m = modes.judge_case(case_wave(), 0, 100 * NS, VDD, VQ, expect_dout=expect)
    assert ok == 0 and any("DOUT rises" in x for x in m)


def test_slow_quench_and_shoot_through_fail():
    ok, _, m = modes.judge_case(case_wave(quench=5.0), 0, 100 * NS, VDD, VQ, expect_dout=2)
    assert ok == 0 and any("0.3 V of VQ" in x for x in m)
    ok, _, m = modes.judge_case(case_wave(shoot=True), 0, 100 * NS, VDD, VQ, expect_dout=2)
    assert ok == 0 and any("shoot-through" in x for x in m)


def test_rsw_let_go_inside_reset_fails():
    ok, _, m = modes.judge_case(case_wave(rsw_drop=True), 0, 100 * NS, VDD, VQ,
                                expect_dout=2, reset_photons=True)
    assert ok == 0 and any("let go" in x for x in m)


def test_stopped_clock():
    w = case_wave(douts=(20.0,), stop=True)
    ok, _, m = modes.judge_case(w, 0, 199 * NS, VDD, VQ, expect_dout=1, stopped_clock=True)
    assert (ok, m) == (1, [])
    # a clock that never stopped is no pass of this case
    ok, _, m = modes.judge_case(case_wave(douts=(20.0,)), 0, 100 * NS, VDD, VQ,
                                expect_dout=1, stopped_clock=True)
    assert ok == 0 and any("did not stop" in x for x in m)


def test_case_that_does_not_end_armed_fails():
    ok, _, m = modes.judge_case(case_wave(douts=(20.0, 85.0)), 0, 100 * NS, VDD, VQ, expect_dout=2)
    assert ok == 0 and any("end armed" in x for x in m)


def test_rail_margin():
    w = case_wave()
    w["anode"] = np.where((T > 5 * NS) & (T < 8 * NS), -1.0, w["anode"])
    ok, _, m = modes.judge_case(w, 0, 100 * NS, VDD, VQ, expect_dout=2)
    assert ok == 0 and any("outside the supplies" in x for x in m)
    ok, _, m = modes.judge_case(w, 0, 100 * NS, VDD, VQ, expect_dout=2, rail_margin=1.5)
    assert (ok, m) == (1, [])


def test_rearm_margin_sign_and_worst():
    t = np.arange(0, 100e-9, 10e-12)
    # REL high 10-20 ns and 50-60 ns; DETB back at 17 ns (3 ns early) and
    # at 61 ns (1 ns late)
    rel = np.where(((t > 10e-9) & (t < 20e-9)) | ((t > 50e-9) & (t < 60e-9)), VDD, 0.0)
    detb = np.where(((t > 5e-9) & (t < 17e-9)) | ((t > 45e-9) & (t < 61e-9)), 0.0, VDD)
    assert modes.rearm_margin(t, detb, rel, VDD) == pytest.approx(-1e-9, abs=0.02e-9)
    early = np.where(((t > 5e-9) & (t < 17e-9)) | ((t > 45e-9) & (t < 55e-9)), 0.0, VDD)
    assert modes.rearm_margin(t, early, rel, VDD) == pytest.approx(3e-9, abs=0.02e-9)
    with pytest.raises(ValueError):
        modes.rearm_margin(t, detb, np.zeros_like(t), VDD)
