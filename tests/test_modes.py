"""Known-answer tests of the modes figures on synthetic waveforms."""
import os

import numpy as np
import pytest

import modes_post
from measure import modes, raw

VDD, VQ = 1.8, 5.0
NS = 1e-9
T = np.arange(0, 200e-9, 10e-12)


def pwl(points):
    ts, vs = zip(*points)
    return np.interp(T, np.array(ts) * NS, vs)


def case_wave(douts=(20.0, 50.0), quench=2.0, stop=False, rsw_early=False, rsw_late=False,
              shoot=False):
    """Two cases: case 0 until 100 ns, case 1 after. Each DOUT at time x is
    followed by the anode reaching VQ `quench` ns later, held 10 ns, then a
    RESET (RCH high 20 ns, GR high during it) that brings the anode back
    below 0.25 V at x + 12.95 ns. rsw_early: GR falls at x + 12.6 ns, before
    that; rsw_late: GR rises 3.5 ns after RCH."""
    anode, dout, rel, rch, gr = [(0, 0)], [(0, 0)], [(0, 0)], [(0, 0)], [(0, 0)]
    for x in douts:
        anode += [(x, 0), (x + quench, VQ), (x + 12, VQ), (x + 13, 0)]
        dout += [(x, 0), (x + 0.1, VDD), (x + 12, VDD), (x + 12.1, 0)]
        rel += [(x + 12, 0), (x + 12.1, VDD), (x + 32, VDD), (x + 32.1, 0)]
        width = 150 if stop else 20
        rch += [(x + 12, 0), (x + 12.1, VDD), (x + 12 + width, VDD), (x + 12.1 + width, 0)]
        g_end = x + 12 + (60 if stop else (0.6 if rsw_early else 20))
        g_on = x + 12.1 + (3.5 if rsw_late else 0.1)
        gr += [(g_on, 0), (g_on + 0.1, VQ), (g_end, VQ), (g_end + 0.1, 0)]
    for lst in (anode, dout, rel, rch, gr):
        lst.append((200, lst[-1][1]))
    iav = np.zeros_like(T)
    ph = np.zeros_like(T)
    for x in douts:
        iav[(T >= (x - 1) * NS) & (T < (x + 1) * NS)] = 2e-3
        ph[(T >= (x - 2) * NS) & (T < (x - 1.5) * NS)] = 1.0
    iq = np.full_like(T, 1e-9)
    ir = np.full_like(T, 1e-9)
    if shoot:
        iq[(T > 40 * NS) & (T < 41 * NS)] = 1e-3
        ir[(T > 40 * NS) & (T < 41 * NS)] = 1e-3
    return {
        "t": T, "anode": pwl(anode), "dout": pwl(dout), "rel": pwl(rel), "rch": pwl(rch),
        "gr": pwl(gr), "gq": np.full_like(T, VQ), "vq": np.full_like(T, VQ),
        "vssq": np.zeros_like(T), "iav": iav, "iqsw": iq, "irsw": ir, "ph": ph,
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


def test_rsw_let_go_before_reset_or_late_fails():
    ok, _, m = modes.judge_case(case_wave(rsw_early=True), 0, 100 * NS, VDD, VQ,
                                expect_dout=2, reset_photons=True)
    assert ok == 0 and any("let go before the anode was reset" in x for x in m)
    ok, _, m = modes.judge_case(case_wave(rsw_late=True), 0, 100 * NS, VDD, VQ,
                                expect_dout=2, reset_photons=True)
    assert ok == 0 and any("not on within 3 ns" in x for x in m)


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


# ---- the slow VQ edge (modes_vq_slow) ----

def test_rise_time_known_answers():
    t = np.arange(0, 2e-6, 1e-9)
    slow = np.clip(t / 1e-6, 0, 1) * VQ                  # 0 -> VQ over 1 us
    assert modes.rise_time(t, slow, VQ) == pytest.approx(0.8e-6, rel=1e-3)
    fast = np.clip((t - 100e-9) / 15e-9, 0, 1) * VQ      # over 15 ns, from 100 ns
    assert modes.rise_time(t, fast, VQ) == pytest.approx(12e-9, rel=1e-2)
    # 10-50 % of the slow ramp is half of 10-90 %
    assert modes.rise_time(t, slow, VQ, 0.1, 0.5) == pytest.approx(0.4e-6, rel=1e-3)


def test_rise_time_missing_or_bad_fails():
    t = np.arange(0, 1e-6, 1e-9)
    with pytest.raises(ValueError):
        modes.rise_time(t, np.full_like(t, 0.2), VQ)           # never rises
    with pytest.raises(ValueError):
        modes.rise_time(t, 0.85 * VQ * t / t[-1], VQ)          # stops short of 90 %
    with pytest.raises(ValueError):
        modes.rise_time(t, VQ * t / t[-1], -VQ)                # no positive level
    with pytest.raises(ValueError):
        modes.rise_time(t[:5], np.zeros(3), VQ)                # garbled arrays


def slow_vq(w, ramp_ns, start_ns=0.0):
    w["vq"] = np.clip((T - start_ns * NS) / (ramp_ns * NS), 0, 1) * VQ
    return w


def test_quiet_before_photon():
    w = case_wave(douts=(120.0, 150.0))
    w["case"] = np.zeros_like(T)
    ok, _, m = modes.judge_case(w, 0, T[-1], VDD, VQ, expect_dout=2, quiet_before_photon=True)
    assert (ok, m) == (1, [])
    # a DOUT during the ramp, before the first photon (and the count still 2)
    w2 = case_wave(douts=(40.0, 150.0))
    w2["case"] = np.zeros_like(T)
    w2["ph"] = np.where((T >= 148 * NS) & (T < 148.5 * NS), 1.0, 0.0)
    ok, _, m = modes.judge_case(w2, 0, T[-1], VDD, VQ, expect_dout=2, quiet_before_photon=True)
    assert ok == 0 and any("1 DOUT rise(s) before the first photon, the first at 40.05 ns" in x for x in m)
    # no photon at all cannot pass
    w["ph"] = np.zeros_like(T)
    ok, _, m = modes.judge_case(w, 0, T[-1], VDD, VQ, expect_dout=2, quiet_before_photon=True)
    assert ok == 0 and any("no photon" in x for x in m)


def test_vq_rise_min_both_ways():
    # the anode, held at VQ by the synthetic photons, is judged against a
    # constant VQ after 100 ns; the edge itself comes before
    w = slow_vq(case_wave(douts=(120.0, 150.0)), ramp_ns=80.0)     # 10-90 %: 64 ns
    w["case"] = np.zeros_like(T)
    ok, _, m = modes.judge_case(w, 0, T[-1], VDD, VQ, expect_dout=2, vq_rise_min=60e-9)
    assert (ok, m) == (1, [])
    ok, _, m = modes.judge_case(w, 0, T[-1], VDD, VQ, expect_dout=2, vq_rise_min=70e-9)
    assert ok == 0 and any("VQ rose in 64 ns" in x for x in m)
    # a VQ that never reaches 90 % of the corner's value gives no figure: a miss
    w["vq"] = np.full_like(T, 0.5 * VQ)
    ok, _, m = modes.judge_case(w, 0, T[-1], VDD, VQ, expect_dout=2, vq_rise_min=60e-9)
    assert ok == 0 and any("not measured" in x for x in m)


# ---- modes_post's stress figure and its failures (tests/cases/modes_vq_slow) ----

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "modes_vq_slow")


def test_post_stress_worst_both_orders():
    z = np.zeros(3)
    # XM1 sees 5.3 V gate to bulk; XM2 5.1 V gate to source; XM3 (1.8 V) 6 V, not judged
    a = {"anode": z, "vqp": np.array([0, 5.1, 5.0]), "0": z,
         "g1": np.array([0, 5.3, 0]), "g2": np.array([0, 0.0, 5.0])}
    v, dev, pair, n = modes_post.stress_of_run(os.path.join(CASES, "run"), a.__getitem__)
    assert (v, dev, pair, n) == (pytest.approx(5.3), "xdut.xm1", "gs", 2)
    b = dict(a, **{"g1": np.array([0, 4.0, 0]), "vqp": np.array([0, 5.4, 5.0])})
    v, dev, pair, n = modes_post.stress_of_run(os.path.join(CASES, "run"), b.__getitem__)
    assert (v, dev, pair) == (pytest.approx(5.4), "xdut.xm2", "gs")


def test_post_fails_without_dut_raw_or_known_deck():
    with pytest.raises(SystemExit):
        modes_post.stress_of_run(os.path.join(CASES, "no_dut"), lambda name: np.zeros(3))
    with pytest.raises(raw.RawError):
        modes_post.main(["modes_vq_slow", os.path.join(CASES, "run")])   # no modes.raw
    with pytest.raises(SystemExit):
        modes_post.main(["modes_vq_fast", os.path.join(CASES, "run")])


def test_run_devices_shared_reader():
    """benches/measure/netlist.run_devices, which event_post and modes_post
    both use: the 5 V devices under xdut, and a folder without one fails."""
    from measure import netlist
    run = os.path.join(CASES, "run")
    devs = netlist.run_devices(run)
    assert len(devs) > 0
    with pytest.raises(ValueError):
        netlist.run_devices(os.path.join(CASES, "no_dut"))


# ---- VQ standing alone (modes_vq_slow's vq_alone figures) ----

def alone_wave():
    """VQ up at 5 V, the anode held 20 mV under it, 3 uA drawn from VQ's
    source (negative: the source delivers) over 1.05-1.10 us, with a 0.4 mA
    ramp-charging current before 1.0 us and 2 mA after VDD comes at 1.10 us."""
    t = np.arange(0, 1.2e-6, 50e-12)
    i = np.where(t < 1.0e-6, -0.4e-3, -3e-6)
    i = np.where(t > 1.1e-6, -2e-3, i)
    vq = np.full_like(t, VQ)
    return t, i, vq - 0.02, vq


def test_vq_alone_known_answer():
    t, i, an, vq = alone_wave()
    amps, low, below = modes.vq_alone(t, i, an, vq, 1.05e-6, 1.10e-6)
    assert amps == pytest.approx(3e-6, rel=1e-6)          # a factor of 2 either way fails
    assert low == pytest.approx(VQ - 0.02, abs=1e-9)
    assert below == pytest.approx(0.02, abs=1e-9)
    # the same figure whatever the sign convention of the source's current
    assert modes.vq_alone(t, -i, an, vq, 1.05e-6, 1.10e-6)[0] == pytest.approx(3e-6, rel=1e-6)


def test_vq_alone_worst_both_orders():
    t, i, an, vq = alone_wave()
    early = i.copy()
    early[(t > 1.06e-6) & (t < 1.061e-6)] = -7e-6         # the larger at the window's start
    late = i.copy()
    late[(t > 1.09e-6) & (t < 1.091e-6)] = -7e-6          # ... or at its end
    for cur in (early, late):
        assert modes.vq_alone(t, cur, an, vq, 1.05e-6, 1.10e-6)[0] == pytest.approx(7e-6, rel=1e-6)
    # the anode's lowest level and its largest drop below VQ, a dip early or late
    for a, b in ((1.06e-6, 1.061e-6), (1.09e-6, 1.091e-6)):
        dip = np.where((t > a) & (t < b), 1.0, an)
        low, below = modes.vq_alone(t, i, dip, vq, 1.05e-6, 1.10e-6)[1:]
        assert (low, below) == (pytest.approx(1.0), pytest.approx(VQ - 1.0))


def test_vq_alone_missing_or_garbled_fails():
    t, i, an, vq = alone_wave()
    with pytest.raises(ValueError):
        modes.vq_alone(t, i[:-1], an, vq, 1.05e-6, 1.10e-6)         # unequal arrays
    with pytest.raises(ValueError):
        modes.vq_alone(t, i, an, vq, 1.10e-6, 1.05e-6)              # empty window
    with pytest.raises(ValueError):
        modes.vq_alone(t, i, an, vq, 2.0e-6, 2.1e-6)                # outside the run
    bad = i.copy()
    bad[(t > 1.07e-6) & (t < 1.071e-6)] = np.nan
    with pytest.raises(ValueError):
        modes.vq_alone(t, bad, an, vq, 1.05e-6, 1.10e-6)            # not finite


def test_alone_window_from_deck(tmp_path):
    (tmp_path / "run.sp").write_text(".param t_vq=0 t_vdd=1100n t_rst=1109n\n"
                                     ".param vq_ramp=15n\n.param vq_ramp=1u\n")
    lo, hi = modes_post.alone_window(str(tmp_path))
    assert (lo, hi) == (pytest.approx(1.05e-6), pytest.approx(1.1e-6))
    # VDD before VQ has settled: no window; a deck without the parameters fails
    (tmp_path / "run.sp").write_text(".param t_vq=0 t_vdd=1000n vq_ramp=1u\n")
    with pytest.raises(SystemExit):
        modes_post.alone_window(str(tmp_path))
    with pytest.raises(SystemExit):
        modes_post.alone_window(os.path.join(CASES, "no_dut"))


def reset_photons_wave(quench_after=(3.0, 5.0)):
    """Two avalanches that start while RCH is high (onsets 30 and 80 ns,
    RCH high 28-48 and 78-98 ns), each followed by the anode at VQ
    quench_after ns later (a 0.1 ns edge), and one armed avalanche at 150 ns
    (RCH low), quenched 9 ns after: it must not count."""
    anode, rch = [(0, 0)], [(0, 0)]
    for x, q in zip((30.0, 80.0), quench_after):
        anode += [(x + q - 0.1, 0), (x + q, VQ), (x + 10, VQ), (x + 10.1, 0)]
        rch += [(x - 2, 0), (x - 1.9, VDD), (x + 18, VDD), (x + 18.1, 0)]
    anode += [(158.9, 0), (159.0, VQ), (170, VQ), (170.1, 0), (200, 0)]
    rch.append((200, 0))
    iav = np.zeros_like(T)
    for x in (30.0, 80.0, 150.0):
        iav[(T >= x * NS) & (T < (x + 1) * NS)] = 2e-3
    return pwl(anode), pwl(rch), iav


def test_quench_in_reset_known_answer_and_both_orders():
    for qa, want in (((3.0, 5.0), 5.0), ((5.0, 3.0), 5.0), ((2.0, 2.5), 2.5)):
        anode, rch, iav = reset_photons_wave(qa)
        q = modes.quench_in_reset(T, iav, rch, anode, VQ, VDD, 0.0, 200 * NS)
        # the anode passes VQ - 0.3 V at 0.94 of its 0.1 ns edge
        assert q == pytest.approx((want - 0.1 + 0.094) * NS, abs=0.02 * NS)


def test_quench_in_reset_missing_fails():
    anode, rch, iav = reset_photons_wave()
    with pytest.raises(ValueError, match="no avalanche onset while RCH is high"):
        modes.quench_in_reset(T, iav, np.zeros_like(T), anode, VQ, VDD, 0.0, 200 * NS)
    with pytest.raises(ValueError, match="not quenched"):
        modes.quench_in_reset(T, iav, rch, np.zeros_like(T), VQ, VDD, 0.0, 200 * NS)
    # a window that ends before the first quench
    with pytest.raises(ValueError, match="not quenched"):
        modes.quench_in_reset(T, iav, rch, anode, VQ, VDD, 0.0, 32 * NS)
