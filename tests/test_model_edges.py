"""Known answers of the count rule on the clock's edges (model/equations.py's
edge functions and formula; the cycle-accurate rule against them is in
test_model_montecarlo.py), the timer delay's reader, linearity's helpers,
and the rule's epochs against the timer's own RTL (d_cosim in ngspice)."""
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import equations as eq, linearity, spice  # noqa: E402

NS = 1e-9
T = 5 * NS


def timing(d_held=4.4, t_open=2.7, t_release=3.6, t_dout=1.0, h=1, r=0):
    """An edge timing by hand (ns from the epoch): hold-off code h, reset
    code r."""
    return {"period_s": T, "holdoff_code": h, "reset_code": r, "t_dout_s": t_dout * NS,
            "t_req_s": 0.7 * NS, "t_open_s": t_open * NS, "t_release_s": t_release * NS,
            "d_held_s": d_held * NS, "hold_s": (max(h, 1) - 1) * T,
            "hold_in_reset_s": (max(h, 2) - 1) * T, "reset_end_s": (r + 2) * T}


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


def test_holdoff_edges_in_and_past_reset():
    # h' = max(h, 1) past the tail, h'' = max(h, 2) in RESET or its tail
    assert [eq.holdoff_edges(h, False) for h in (0, 1, 2, 8)] == [1, 1, 2, 8]
    assert [eq.holdoff_edges(h, True) for h in (0, 1, 2, 8)] == [2, 2, 2, 8]
    with pytest.raises(ValueError):
        eq.holdoff_edges(16, False)


def test_held_count_made_or_missed_by_a_tenth():
    # the epoch -> DOUT 7.4 ns makes the falling edge at 7.5 (capture at 10),
    # 7.6 ns misses it (capture at 15). Reset code 1: 10 is in RESET, 15 its
    # tail's edge, so both wait h'' - 1 = 1 more edge at code 1: 15 and 20.
    # Reset code 0: 10 is the tail's edge (-> 15), 15 is past it (h' = 1: REL
    # rises at the capture, 15): the missed edge costs nothing there
    made, missed = timing(d_held=7.4, r=1), timing(d_held=7.6, r=1)
    assert eq.held_capture_s(made) == pytest.approx(10 * NS)
    assert eq.held_capture_s(missed) == pytest.approx(15 * NS)
    assert eq.dead_held_s(made) == pytest.approx(15 * NS)
    assert eq.dead_held_s(missed) == pytest.approx(20 * NS)
    assert eq.dead_held_s(timing(d_held=7.4)) == pytest.approx(15 * NS)
    assert eq.dead_held_s(timing(d_held=7.6)) == pytest.approx(15 * NS)
    # code 8: seven edges after the capture, wherever it is
    assert eq.dead_held_s(timing(d_held=7.6, h=8)) == pytest.approx(50 * NS)
    assert eq.dead_held_s(timing(d_held=4.4, h=8)) == pytest.approx(45 * NS)


def test_capture_in_the_tail_or_past_it():
    # a capture at 15 ns is past the tail at reset code 0 (the tail's edge is
    # 10): h' = 1, the next epoch at the capture; at reset code 1 it is the
    # tail's edge: h'' = 2, one edge later
    assert eq.next_epoch_s(timing(r=0), 7.6 * NS, 0.0) == pytest.approx(15 * NS)
    assert eq.next_epoch_s(timing(r=1), 7.6 * NS, 0.0) == pytest.approx(20 * NS)
    # a count that found the pixel armed (no epoch before it): h'
    assert eq.next_epoch_s(timing(r=3), 7.6 * NS, None) == pytest.approx(15 * NS)
    # a capture edge moves with the clock's phase
    assert eq.next_epoch_s(timing(), 7.6 * NS, None, phase_s=0.2 * NS) == pytest.approx(10.2 * NS)


def test_window_is_the_same_at_every_reset_code():
    assert eq.window_s(timing()) == pytest.approx(0.9 * NS)
    assert eq.window_s(timing(r=3)) == pytest.approx(0.9 * NS)


def test_armed_dead_time_range_known_answer():
    # t_dout 1 + w + hold + t_open 2.7; at code 1 past the tail hold 0:
    # w 2.5, 5, 7.5 -> 6.2, 8.7, 11.2. An arrival just after the release
    # (3.6) has DOUT at 4.6, captured at 10 (the tail's edge): w 5.4 with
    # hold 5 -> 14.1, the longest
    lo, mean, hi = eq.dead_armed_range_s(timing())
    assert (lo, mean, hi) == pytest.approx((6.2 * NS, 8.7 * NS, 14.1 * NS))
    # reset code 1: that DOUT is still captured at 15 in the tail (w 7.5 at
    # most): 1 + 7.5 + 5 + 2.7
    assert eq.dead_armed_range_s(timing(r=1))[2] == pytest.approx(16.2 * NS)
    # code 8: hold 35 whatever the capture
    assert eq.dead_armed_range_s(timing(h=8)) == pytest.approx((41.2 * NS, 43.7 * NS, 46.2 * NS))
    # a release so late that no armed DOUT is captured in RESET or its tail
    late = timing(t_release=7.0, d_held=7.8)
    assert eq.dead_armed_range_s(late)[2] == pytest.approx(11.2 * NS)


def test_request_delay_adds_the_bridges():
    assert eq.request_delay_s(0.629 * NS) == pytest.approx(0.692 * NS)
    with pytest.raises(ValueError):
        eq.request_delay_s(-1 * NS)


def test_edge_timing_from_the_fit():
    p = {"timer_delay_s": 0.629 * NS, "v_trip_v": 0.5, "v_ex_v": 4.0, "tau_s": 3 * NS,
         "t_dout_delay_s": 0.5 * NS, "t_open_s": 1.5 * NS, "t_rel_gr_s": 2.5 * NS,
         "t_gr_dout_s": 0.66 * NS}
    tm = eq.edge_timing(p, 1, 0)
    assert tm["t_open_s"] == pytest.approx(2.192 * NS)
    assert tm["t_release_s"] == pytest.approx(3.192 * NS)
    assert tm["d_held_s"] == pytest.approx(3.852 * NS)
    assert eq.window_s(tm) == pytest.approx(1.0 * NS)
    assert tm["t_dout_s"] == pytest.approx(-3 * NS * np.log(1 - 0.5 / 4) + 0.5 * NS)
    assert (tm["hold_s"], tm["hold_in_reset_s"], tm["reset_end_s"]) == pytest.approx((0, T, 2 * T))
    assert eq.edge_timing(p, 0, 0)["hold_s"] == pytest.approx(0.0)                 # code 0 acts as 1
    tm = eq.edge_timing(p, 15, 3)
    assert (tm["hold_s"], tm["hold_in_reset_s"], tm["reset_end_s"]) == pytest.approx((14 * T, 14 * T, 5 * T))
    with pytest.raises(ValueError):
        eq.edge_timing(dict(p, t_gr_dout_s=0.0), 1, 0)
    with pytest.raises(ValueError):                       # released before the re-bias: swapped
        eq.edge_timing(dict(p, t_open_s=2.5 * NS, t_rel_gr_s=1.5 * NS), 1, 0)
    with pytest.raises(ValueError):                       # released before the first sampling edge
        eq.edge_timing(dict(p, t_open_s=1.0 * NS, t_rel_gr_s=1.7 * NS), 1, 0)
    with pytest.raises(ValueError):
        eq.edge_timing(p, 1, 4)
    with pytest.raises(KeyError):
        eq.edge_timing({k: v for k, v in p.items() if k != "t_rel_gr_s"}, 1, 0)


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
    # saturation: every count a held count, one each t_dead_H
    assert eq.count_rate_edges_hz(1e12, tm) == pytest.approx(1 / (15 * NS), rel=1e-6)
    assert eq.count_rate_edges_hz(1e12, timing(d_held=7.6, r=1)) == pytest.approx(1 / (20 * NS), rel=1e-6)
    # arrays and scalars alike
    both = eq.count_rate_edges_hz(np.array([1e7, 1e8]), tm)
    assert both[1] == pytest.approx(eq.count_rate_edges_hz(1e8, tm))
    with pytest.raises(ValueError):
        eq.mean_interval_edges_s(-1.0, tm)


def test_tail_capture_probability_known_answer():
    # DOUT of an arrival at the release at 4.6; before the falling edge at
    # 7.5 (reset code 0): 1 - exp(-n 2.9 ns); at reset code 1, 12.5: 7.9 ns
    n = 1e8
    assert eq.tail_capture_probability(n, timing()) == pytest.approx(1 - np.exp(-n * 2.9 * NS))
    assert eq.tail_capture_probability(n, timing(r=1)) == pytest.approx(1 - np.exp(-n * 7.9 * NS))
    assert eq.tail_capture_probability(n, timing(t_release=7.0, d_held=7.8)) == 0.0


def test_edge_formula_hand_computed_at_100_mcps():
    # code 1, reset code 0, n = 100 Mcps: p = 1 - exp(-0.09); armed: 3.6 +
    # 10 + 1 + E[w] + 5 P_tail, E[w] from the wrapped phase of 4.6 ns
    n, tm = 1e8, timing()
    p = 1 - np.exp(-n * 0.9 * NS)
    ew = 1.5 * T - eq.mean_wrapped_phase_s(4.6 * NS - T / 2, n)
    armed = (3.6 + 10 + 1) * NS + ew + T * (1 - np.exp(-n * 2.9 * NS))
    assert eq.mean_interval_edges_s(n, tm) == pytest.approx(p * 15 * NS + (1 - p) * armed, rel=1e-9)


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
Vd dout 0 pwl(0 0 52.35n 0 52.45n {vdd} 56n {vdd} 56.1n 0 59.35n 0 59.45n {vdd} 68n {vdd} 68.1n 0
+ 82.35n 0 82.45n {vdd} 88n {vdd} 88.1n 0 102.55n 0 102.65n {vdd} 108n {vdd} 108.1n 0)
Vh3 h3_a 0 0
Vh2 h2_a 0 0
Vh1 h1_a 0 0
Vh0 h0_a 0 {vdd}
Vr1 r1_a 0 0
Vr0 r0_a 0 {vdd}
.model a2d adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=13p fall_delay=13p
Aclk [clk_a] [clk] a2d
Arst [rstn_a] [rstn] a2d
Agate [gate_a] [gate] a2d
Ah [h3_a h2_a h1_a h0_a] [h3 h2 h1 h0] a2d
Ar [r1_a r0_a] [r1 r0] a2d
Adet [dout] [det] a2d
.model timer d_cosim simulation="ivlng" sim_args=["./timer.vvp"] delay={timer_delay}
Atimer [clk rstn gate h3 h2 h1 h0 r1 r0 det] [rel_t rch_t force_t] timer
.model d2a dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=100p t_fall=100p
Aout [rel_t rch_t force_t] [rel_d rch_d force_d] d2a
Brel rel_v 0 V = V(rel_d) * {vdd}
Brch rch_v 0 V = V(rch_d) * {vdd}
.tran 2p 115n 0 5p
.control
set num_threads=1
run
meas tran rel2 when v(rel_v)=0.9 rise=2
meas tran rel3 when v(rel_v)=0.9 rise=3
meas tran rel4 when v(rel_v)=0.9 rise=4
meas tran rel5 when v(rel_v)=0.9 rise=5
.endc
.end
"""

# DOUTs of the RTL deck (50 % points, ns; reset code 1: RESET two cycles,
# then its tail) and where each falls. Each DOUT is low across a falling
# edge before it rises, as the latch's is (cleared by REL, set no sooner
# than the release, 2.5 ns or more after the epoch).
RTL_DOUTS = (52.4,      # ARMED past the tail: captured at 55, REL rises there (h' = 1)
             59.4,      # in RESET from 55 (to 65): captured at 65, HOLD, REL at 70 (h'' = 2)
             82.4,      # in RESET's tail (80-85): captured at 85, REL at 90
             102.6)     # past the tail (RESET 90-100, tail to 105): captured at 110, REL there


def test_rule_against_the_timer_rtl(tmp_path):
    """The timer's RTL in d_cosim, hold-off code 1, reset code 1, the
    bench's clock and bridges: DOUTs past the tail, in RESET, in its tail
    and past it again; each REL's request comes where the rule puts the
    next epoch (equations.next_epoch_s), t_req after it."""
    vvp = os.path.join(ROOT, "build", "rtl", "quench_timer.vvp")
    delay = os.path.join(ROOT, "build", "rtl", "timer_delay.spice")
    if not (os.path.exists(vvp) and os.path.exists(delay)) or not shutil.which("ngspice"):
        pytest.fail("needs ngspice and build/rtl (make rtl)")
    (tmp_path / "t.sp").write_text(DECK.replace("@ROOT@", ROOT))
    # linked and named relatively, as signoff does: ngspice lowercases the
    # model line's sim_args, and a clone in a folder with capitals lost it
    (tmp_path / "timer.vvp").symlink_to(vvp)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    out = subprocess.run(["ngspice", "-b", "t.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=300).stdout
    names = ("rel2", "rel3", "rel4", "rel5")
    got = {}
    for line in out.splitlines():
        w = line.split()
        if len(w) >= 3 and w[1] == "=" and w[0] in names:
            got[w[0]] = float(w[2])
    assert set(got) == set(names), out[-2000:]
    t_req = eq.request_delay_s(spice.timer_delay_s(open(delay).read(), 1.8))
    tm = timing(h=1, r=1)
    epoch, want = None, []
    for d in RTL_DOUTS:
        epoch = eq.next_epoch_s(tm, d * NS, epoch)
        want.append(epoch)
    assert want == pytest.approx(np.array([55, 70, 90, 110]) * NS)
    # within 25 ps: d_cosim's output event reaches the analog side up to
    # one time step late (5 ps largest step here; with 20 ps the request
    # out of HOLD came 27 ps late)
    for name, e in zip(names, want):
        assert got[name] == pytest.approx(e + t_req, abs=25e-12), name


def test_transistor_points_file_checks(tmp_path):
    good = {"holdoff_code": 1, "reset_code": 0, "pulse_s": 0.525e-9, "run": "test",
            "points": [{"rate_hz": 3e7, "arrivals": 3, "window_s": 4e-7, "spice_counts": 2,
                        "model_counts": 2, "held_counts": 1,
                        "spice_dout_s": [1e-8, 3e-8], "model_dout_s": [1e-8, 3e-8],
                        "model_kinds": ["armed", "held"]}]}
    import json
    f = tmp_path / "p.json"
    f.write_text(json.dumps(good))
    assert linearity.load_points(str(f))["holdoff_code"] == 1
    bad = json.loads(json.dumps(good))
    bad["points"][0]["model_kinds"] = ["armed"]                  # a kind missing
    f.write_text(json.dumps(bad))
    with pytest.raises(linearity.runinfo.FitFileError):
        linearity.load_points(str(f))
    bad = json.loads(json.dumps(good))
    bad["points"][0]["model_kinds"] = ["armed", "reset"]         # an earlier rule's kind
    f.write_text(json.dumps(bad))
    with pytest.raises(linearity.runinfo.FitFileError):
        linearity.load_points(str(f))
    bad = json.loads(json.dumps(good))
    del bad["points"][0]["held_counts"]                          # an earlier rule's file
    bad["points"][0]["reset_counts"] = 1
    f.write_text(json.dumps(bad))
    with pytest.raises(linearity.runinfo.FitFileError):
        linearity.load_points(str(f))
    f.write_text(json.dumps(good)[:-20])                           # truncated
    with pytest.raises(linearity.runinfo.FitFileError):
        linearity.load_points(str(f))
    with pytest.raises(linearity.runinfo.FitFileError):
        linearity.load_points(str(tmp_path / "none.json"))
