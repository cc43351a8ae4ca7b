"""Known answers of the count rule on the clock's edges (design review of the
drawn front end, H2): model/equations.py's edge functions and formula,
model/montecarlo.py's cycle-accurate rule, the timer delay's reader, and the
rule's edges against the timer's own RTL (d_cosim in ngspice)."""
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import equations as eq, linearity, montecarlo as mc, spice  # noqa: E402

NS = 1e-9
T = 5 * NS


def timing(d_reset=2.8, t_open=2.7, t_close=2.1, t_dout=1.0, h=1, r=0):
    """An edge timing by hand (ns): hold-off code h, reset code r."""
    return {"period_s": T, "holdoff_code": h, "reset_code": r, "t_dout_s": t_dout * NS,
            "t_req_s": 0.7 * NS, "t_open_s": t_open * NS, "t_close_s": t_close * NS,
            "d_reset_s": d_reset * NS, "t_held_s": (max(h, 1) - 1 + r + 2) * T}


def test_an_edge_missed_by_a_tenth_waits_one_cycle():
    # falling (sampling) edges at 2.5 + 5k ns: DOUT 0.1 ns before the one at
    # 52.5 is captured at 55; 0.1 ns after it, at 60
    assert eq.capture_s(52.4 * NS) == pytest.approx(55 * NS)
    assert eq.capture_s(52.6 * NS) == pytest.approx(60 * NS)
    assert eq.capture_wait_s(52.4 * NS) == pytest.approx(2.6 * NS)
    assert eq.capture_wait_s(52.6 * NS) == pytest.approx(7.4 * NS)
    # on a rising edge: the falling one 2.5 ns later, capture 5 ns later
    assert eq.capture_s(50.0 * NS) == pytest.approx(55 * NS)
    # a clock phase moves every edge with it
    assert eq.capture_s(52.6 * NS, phase_s=0.2 * NS) == pytest.approx(55.2 * NS)
    assert eq.next_falling_edge_s(52.6 * NS, phase_s=0.2 * NS) == pytest.approx(52.7 * NS)


def test_edge_margin_is_a_magnitude():
    assert eq.edge_margin_s(2.82 * NS) == pytest.approx(0.32 * NS)
    assert eq.edge_margin_s(2.18 * NS) == pytest.approx(0.32 * NS)
    assert eq.edge_margin_s(0.0) == pytest.approx(2.5 * NS)


def test_reset_count_made_or_missed_by_a_tenth():
    # RESET's end -> DOUT 2.4 ns makes the falling edge at 2.5 (capture at 5);
    # 2.6 ns misses it and waits a cycle (capture at 10)
    made, missed = timing(d_reset=2.4), timing(d_reset=2.6)
    assert eq.reset_capture_s(made) == pytest.approx(5 * NS)
    assert eq.reset_capture_s(missed) == pytest.approx(10 * NS)
    # hold-off code 1, reset code 0: capture -> RCH's edge 2 cycles
    assert eq.dead_reset_s(made) == pytest.approx(15 * NS)
    assert eq.dead_reset_s(missed) == pytest.approx(20 * NS)
    assert eq.dead_reset_s(timing(d_reset=2.6, h=8)) == pytest.approx(55 * NS)


def test_armed_dead_time_spreads_over_one_period():
    lo, mean, hi = eq.dead_armed_range_s(timing())
    # t_dout 1 + w (2.5 .. 7.5) + t_held 10 + t_close 2.1
    assert (lo, mean, hi) == pytest.approx((15.6 * NS, 18.1 * NS, 20.6 * NS))
    assert eq.window_s(timing()) == pytest.approx((10 + 2.1 - 2.7) * NS)


def test_request_delay_adds_the_bridges():
    assert eq.request_delay_s(0.629 * NS) == pytest.approx(0.689 * NS)
    with pytest.raises(ValueError):
        eq.request_delay_s(-1 * NS)


def test_edge_timing_from_the_fit():
    p = {"timer_delay_s": 0.629 * NS, "v_trip_v": 0.5, "v_ex_v": 4.0, "tau_s": 3 * NS,
         "t_dout_delay_s": 0.5 * NS, "t_open_s": 2.0 * NS, "t_rch_gr_s": 1.36 * NS,
         "t_gr_dout_s": 0.77 * NS}
    tm = eq.edge_timing(p, 1, 0)
    assert tm["t_close_s"] == pytest.approx(2.049 * NS)
    assert tm["t_open_s"] == pytest.approx(2.689 * NS)
    assert tm["d_reset_s"] == pytest.approx(2.819 * NS)
    assert tm["t_dout_s"] == pytest.approx(-3 * NS * np.log(1 - 0.5 / 4) + 0.5 * NS)
    assert tm["t_held_s"] == pytest.approx(10 * NS)
    assert eq.edge_timing(p, 0, 0)["t_held_s"] == pytest.approx(10 * NS)     # code 0 acts as 1
    assert eq.edge_timing(p, 15, 3)["t_held_s"] == pytest.approx((14 + 5) * T)
    with pytest.raises(ValueError):
        eq.edge_timing(dict(p, t_gr_dout_s=0.0), 1, 0)
    with pytest.raises(KeyError):
        eq.edge_timing({k: v for k, v in p.items() if k != "t_rch_gr_s"}, 1, 0)


def test_mean_wrapped_phase_limits_and_a_known_value():
    assert eq.mean_wrapped_phase_s(1.0 * NS, 1e3) == pytest.approx(T / 2, rel=1e-4)    # uniform
    assert eq.mean_wrapped_phase_s(1.0 * NS, 1e13) == pytest.approx(1.0 * NS, rel=1e-3)  # no wait
    # numerically: (a + X) mod T over a fine grid of X, n = 300 Mcps
    n, a = 3e8, 1.2 * NS
    x = np.linspace(0, 60 / n, 600_001)
    w = n * np.exp(-n * x)
    want = np.trapezoid(w * ((a + x) % T), x) / np.trapezoid(w, x)
    assert eq.mean_wrapped_phase_s(a, n) == pytest.approx(want, rel=1e-3)
    assert eq.mean_armed_wait_s(0.0, 1e3) == pytest.approx(T, rel=1e-4)
    with pytest.raises(ValueError):
        eq.mean_wrapped_phase_s(a, 0.0)


def test_edge_formula_limits():
    tm = timing()
    assert eq.count_rate_edges_hz(1e3, tm) == pytest.approx(1e3, rel=1e-4)
    # saturation: every count a reset count, one each t_dead_R
    assert eq.count_rate_edges_hz(1e12, tm) == pytest.approx(1 / (20 * NS), rel=1e-6)
    assert eq.count_rate_edges_hz(1e12, timing(d_reset=2.4)) == pytest.approx(1 / (15 * NS), rel=1e-6)
    # arrays and scalars alike
    both = eq.count_rate_edges_hz(np.array([1e7, 1e8]), tm)
    assert both[1] == pytest.approx(eq.count_rate_edges_hz(1e8, tm))
    with pytest.raises(ValueError):
        eq.mean_interval_edges_s(-1.0, tm)


@pytest.mark.parametrize("rate", [1e6, 3e7, 1e8, 3e8])
@pytest.mark.parametrize("d_reset", [2.4, 2.8])
def test_edge_formula_against_monte_carlo(rate, d_reset):
    tm = timing(d_reset=d_reset)
    _, _, mean, frac = mc.simulate_edges(rate, tm, arrivals=200_000, seed=3)
    assert mean == pytest.approx(eq.mean_interval_edges_s(rate, tm), rel=0.01)
    assert frac == pytest.approx(-np.expm1(-rate * eq.window_s(tm)), abs=0.01)


def test_edge_formula_against_monte_carlo_at_code_8():
    tm = timing(h=8)
    _, _, mean, _ = mc.simulate_edges(1e8, tm, arrivals=100_000, seed=6)
    assert mean == pytest.approx(eq.mean_interval_edges_s(1e8, tm), rel=0.01)


def test_edge_counts_known_sequence():
    # 0.3 armed: DOUT 1.3, capture 5, REL's edge 5, window [7.7, 17.1), RCH 15;
    # 7.0 lost (before the window); 9.0 in it: a reset count, DOUT 15 + 2.8;
    # capture 25, window [27.7, 37.1); 37.2 armed (just after it): DOUT 38.2;
    # capture 45, window [47.7, 57.1); 47.6 lost (0.1 before); 57.0 in it
    # (0.1 before its close): DOUT 55 + 2.8
    arr = np.array([0.3, 7.0, 9.0, 37.2, 47.6, 57.0]) * NS
    d, kinds = mc.edge_counts(arr, timing())
    assert d == pytest.approx(np.array([1.3, 17.8, 38.2, 57.8]) * NS)
    assert kinds == ["armed", "reset", "armed", "reset"]
    # a photon pulse of 0.5 ns lets 7.3 meet the re-biased SPAD (7.7), not 7.0
    d, kinds = mc.edge_counts(np.array([0.3, 7.3]) * NS, timing(), pulse_s=0.5 * NS)
    assert kinds == ["armed", "reset"]
    d, kinds = mc.edge_counts(np.array([0.3, 7.0]) * NS, timing(), pulse_s=0.5 * NS)
    assert kinds == ["armed"]
    # the reset count made by 0.1 ns: DOUT 15 + 2.4, captured at 20, so the
    # next window is [22.7, 32.1): 31.0 is a reset count (at 30 + 2.4)
    d, kinds = mc.edge_counts(np.array([0.3, 9.0, 31.0]) * NS, timing(d_reset=2.4))
    assert d == pytest.approx(np.array([1.3, 17.4, 32.4]) * NS)
    assert kinds == ["armed", "reset", "reset"]
    with pytest.raises(ValueError):
        mc.edge_counts(np.array([3.0, 1.0]) * NS, timing())


def test_closest_calls_known_answer():
    # as the known sequence, windows closing at 17.05, 37.05, 57.05 ns: the
    # arrival nearest an opening is 47.6 (0.1 before 47.7), nearest a close
    # 57.0 (0.05 before 57.05); DOUTs 1.3, 17.8, 38.2, 57.8 lie 0.3 ns at least
    # from a falling edge
    tm = timing(t_close=2.05)
    arr = np.array([0.3, 7.0, 9.0, 37.2, 47.6, 57.0]) * NS
    d, kinds = mc.edge_counts(arr, tm)
    assert kinds == ["armed", "reset", "armed", "reset"]
    c = mc.closest_calls(arr, d, tm)
    assert c["open_s"] == pytest.approx(-0.1 * NS)
    assert c["close_s"] == pytest.approx(-0.05 * NS)
    assert c["edge_s"] == pytest.approx(0.3 * NS)
    # a pulse moves the openings' distances by its length: 7.0's pulse then
    # ends 0.2 ns before 7.7, nearer than 47.6's, 0.4 ns after 47.7
    assert mc.closest_calls(arr, d, tm, pulse_s=0.5 * NS)["open_s"] == pytest.approx(-0.2 * NS)


def test_edge_monte_carlo_seeded_repeats():
    tm = timing()
    assert mc.simulate_edges(1e8, tm, 10_000, 7) == mc.simulate_edges(1e8, tm, 10_000, 7)
    with pytest.raises(ValueError):
        mc.simulate_edges(0.0, tm)


def test_timer_delay_reader():
    text = open(os.path.join(ROOT, "tests", "cases", "model", "timer_delay.spice")).read()
    assert spice.timer_delay_s(text, 1.62) == pytest.approx(1.217 * NS)
    assert spice.timer_delay_s(text, 1.80) == pytest.approx(0.629 * NS)
    assert spice.timer_delay_s(text, 1.98) == pytest.approx(0.429 * NS)
    with pytest.raises(spice.SpiceError):
        spice.timer_delay_s(text.replace("timer_delay_high =", "timer_delay_hi ="), 1.8)
    with pytest.raises(spice.SpiceError):
        spice.timer_delay_s(text.replace("vdd < 1.71", "vq < 1.71"), 1.8)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_difference_in_both_orders(order):
    rows = [{"rate_hz": 1e6, "diff_pct": 0.2}, {"rate_hz": 1e8, "diff_pct": -0.9},
            {"rate_hz": 3e8, "diff_pct": 0.5}]
    assert linearity.worst_difference(rows[::order])["rate_hz"] == 1e8
    with pytest.raises(ValueError):
        linearity.worst_difference([])


def test_first_difference():
    a = [10e-9, 30e-9, 50e-9]
    assert linearity.first_difference(a, [10.1e-9, 30.2e-9, 50e-9]) is None
    assert linearity.first_difference(a, [10e-9, 35e-9, 50e-9]) == (1, 30e-9, 35e-9)
    assert linearity.first_difference(a, a[:2]) == (2, 50e-9, None)


DECK = """timer edges against the rule
.param vdd=1.8
.include @ROOT@/build/rtl/timer_delay.spice
Vclk clk_a 0 pulse(0 {vdd} 4.95n 100p 100p 2.4n 5n)
Vrst rstn_a 0 pwl(0 0 24n 0 24.1n {vdd})
Vgate gate_a 0 pwl(0 0 27n 0 27.1n {vdd})
Vd dout 0 pwl(0 0 52.35n 0 52.45n {vdd} 60n {vdd} 60.1n 0 87.55n 0 87.65n {vdd} 95n {vdd} 95.1n 0)
Vh3 h3_a 0 0
Vh2 h2_a 0 0
Vh1 h1_a 0 0
Vh0 h0_a 0 {vdd}
Vr1 r1_a 0 0
Vr0 r0_a 0 0
.model a2d adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
Aclk [clk_a] [clk] a2d
Arst [rstn_a] [rstn] a2d
Agate [gate_a] [gate] a2d
Ah [h3_a h2_a h1_a h0_a] [h3 h2 h1 h0] a2d
Ar [r1_a r0_a] [r1 r0] a2d
Adet [dout] [det] a2d
.model timer d_cosim simulation="ivlng" sim_args=["@ROOT@/build/rtl/quench_timer.vvp"] delay={timer_delay}
Atimer [clk rstn gate h3 h2 h1 h0 r1 r0 det] [rel_t rch_t force_t] timer
.model d2a dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=100p t_fall=100p
Aout [rel_t rch_t force_t] [rel_d rch_d force_d] d2a
Brel rel_v 0 V = V(rel_d) * {vdd}
Brch rch_v 0 V = V(rch_d) * {vdd}
.tran 2p 120n 0 20p
.control
set num_threads=1
run
meas tran rel1 when v(rel_v)=0.9 rise=2
meas tran rch1 when v(rch_v)=0.9 fall=2
meas tran rel2 when v(rel_v)=0.9 rise=3
meas tran rch2 when v(rch_v)=0.9 fall=3
.endc
.end
"""


def test_rule_against_the_timer_rtl(tmp_path):
    """The timer's RTL in d_cosim, hold-off code 1, reset code 0, the
    bench's clock and bridges: a DOUT 0.1 ns before the falling edge at
    52.5 ns and one 0.1 ns after that at 87.5 ns; REL's and RCH's requests
    come where the rule puts them (capture + t_req; RCH 2 cycles later)."""
    vvp = os.path.join(ROOT, "build", "rtl", "quench_timer.vvp")
    delay = os.path.join(ROOT, "build", "rtl", "timer_delay.spice")
    if not (os.path.exists(vvp) and os.path.exists(delay)) or not shutil.which("ngspice"):
        pytest.fail("needs ngspice and build/rtl (make rtl)")
    (tmp_path / "t.sp").write_text(DECK.replace("@ROOT@", ROOT))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    out = subprocess.run(["ngspice", "-b", "t.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=300).stdout
    got = {}
    for line in out.splitlines():
        w = line.split()
        if len(w) >= 3 and w[1] == "=" and w[0] in ("rel1", "rch1", "rel2", "rch2"):
            got[w[0]] = float(w[2])
    assert set(got) == {"rel1", "rch1", "rel2", "rch2"}, out[-2000:]
    t_req = eq.request_delay_s(spice.timer_delay_s(open(delay).read(), 1.8))
    tm = timing(h=1)
    rel1 = eq.capture_s(52.40 * NS) + t_req             # made by 0.1 ns: 55 ns
    rel2 = eq.capture_s(87.60 * NS) + t_req             # missed by 0.1 ns: 95 ns
    assert got["rel1"] == pytest.approx(rel1, abs=15e-12)
    assert got["rel2"] == pytest.approx(rel2, abs=15e-12)
    assert got["rch1"] - got["rel1"] == pytest.approx(tm["t_held_s"], abs=15e-12)
    assert got["rch2"] - got["rel2"] == pytest.approx(tm["t_held_s"], abs=15e-12)


def test_transistor_points_file_checks(tmp_path):
    good = {"holdoff_code": 1, "reset_code": 0, "pulse_s": 0.525e-9, "run": "test",
            "points": [{"rate_hz": 3e7, "arrivals": 3, "window_s": 4e-7, "spice_counts": 2,
                        "model_counts": 2, "old_rule_counts": 2, "reset_counts": 1,
                        "spice_dout_s": [1e-8, 3e-8], "model_dout_s": [1e-8, 3e-8],
                        "model_kinds": ["armed", "reset"]}]}
    import json
    f = tmp_path / "p.json"
    f.write_text(json.dumps(good))
    assert linearity.load_points(str(f))["holdoff_code"] == 1
    bad = json.loads(json.dumps(good))
    bad["points"][0]["model_kinds"] = ["armed"]                  # a kind missing
    f.write_text(json.dumps(bad))
    with pytest.raises(linearity.runinfo.FitFileError):
        linearity.load_points(str(f))
    f.write_text(json.dumps(good)[:-20])                           # truncated
    with pytest.raises(linearity.runinfo.FitFileError):
        linearity.load_points(str(f))
    with pytest.raises(linearity.runinfo.FitFileError):
        linearity.load_points(str(tmp_path / "none.json"))
