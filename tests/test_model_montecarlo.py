"""The cycle-accurate count rule (model/montecarlo.py): known sequences of
arrivals, its seeded repeats, bad input, and its means against the formula
(model/equations.py) at several rates, hold-off and reset codes."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import equations as eq, montecarlo as mc  # noqa: E402

NS = 1e-9
T = 5 * NS


def timing(d_held=4.4, t_open=2.7, t_release=3.6, t_dout=1.0, h=1, r=0):
    """An edge timing by hand (ns from the epoch): hold-off code h, reset
    code r."""
    return {"period_s": T, "holdoff_code": h, "reset_code": r, "t_dout_s": t_dout * NS,
            "t_req_s": 0.7 * NS, "t_open_s": t_open * NS, "t_release_s": t_release * NS,
            "d_held_s": d_held * NS, "hold_s": (max(h, 1) - 1) * T,
            "hold_in_reset_s": (max(h, 2) - 1) * T, "reset_end_s": (r + 2) * T}


# 0.3 armed: DOUT 1.3, captured at 5 (armed past any tail: REL at 5), so the
# window is [7.7, 8.6); 7.0 lost (before the re-bias); 8.0 held: DOUT 5 + 4.4,
# captured at 15 (the tail's edge): REL at 20, window [22.7, 23.6); 23.75 just
# after the release: armed, DOUT 24.75, captured at 30 (the tail's edge):
# REL at 35, window [37.7, 38.6); 37.6 lost (0.1 before the re-bias); 45.0
# armed, DOUT 46.0, captured at 50 (past the tail): REL at 50, window
# [52.7, 53.6); 53.5 held (0.1 before the release): DOUT 54.4
ARRIVALS = np.array([0.3, 7.0, 8.0, 23.75, 37.6, 45.0, 53.5]) * NS


def test_known_sequence():
    d, kinds = mc.edge_counts(ARRIVALS, timing())
    assert d == pytest.approx(np.array([1.3, 9.4, 24.75, 46.0, 54.4]) * NS)
    assert kinds == ["armed", "held", "armed", "armed", "held"]
    assert mc.edge_epochs(d, timing()) == pytest.approx(np.array([5, 20, 35, 50, 65]) * NS)


def test_known_sequence_at_reset_code_1():
    # the same arrivals, reset code 1: 45.0's DOUT at 46.0 is captured at 50,
    # the tail's edge after the epoch at 35 (35 + 3 T): REL at 55, window
    # [57.7, 58.6): 53.5 is lost
    d, kinds = mc.edge_counts(ARRIVALS, timing(r=1))
    assert d == pytest.approx(np.array([1.3, 9.4, 24.75, 46.0]) * NS)
    assert kinds == ["armed", "held", "armed", "armed"]


def test_photon_pulse_meets_the_re_bias():
    # a photon pulse of 0.5 ns lets 7.3 meet the re-biased SPAD (7.7), not 7.0
    _, kinds = mc.edge_counts(np.array([0.3, 7.3]) * NS, timing(), pulse_s=0.5 * NS)
    assert kinds == ["armed", "held"]
    _, kinds = mc.edge_counts(np.array([0.3, 7.0]) * NS, timing(), pulse_s=0.5 * NS)
    assert kinds == ["armed"]
    with pytest.raises(ValueError):
        mc.edge_counts(np.array([0.3, 7.0]) * NS, timing(), pulse_s=-0.5 * NS)


def test_held_or_armed_by_a_tenth_at_the_release():
    # the release at 8.6: 8.5 is held (DOUT at the fixed 9.4), 8.7 armed (9.7)
    d, kinds = mc.edge_counts(np.array([0.3, 8.5]) * NS, timing())
    assert (kinds, d[1]) == (["armed", "held"], pytest.approx(9.4 * NS))
    d, kinds = mc.edge_counts(np.array([0.3, 8.7]) * NS, timing())
    assert (kinds, d[1]) == (["armed", "armed"], pytest.approx(9.7 * NS))


def test_unsorted_or_empty_arrivals():
    with pytest.raises(ValueError):
        mc.edge_counts(np.array([3.0, 1.0]) * NS, timing())
    d, kinds = mc.edge_counts(np.array([]), timing())
    assert d.size == 0 and kinds == []


def test_closest_calls_known_answer():
    # windows [7.7, 8.6), [22.7, 23.6), [37.7, 38.6), [52.7, 53.6), [67.7, ...):
    # the arrival nearest a re-bias is 37.6 (0.1 before 37.7; 8.0 is 0.3
    # after 7.7), nearest a release 53.5 (0.1 before 53.6; 23.75 is 0.15
    # after 23.6); DOUTs 1.3, 9.4, 24.75, 46.0, 54.4 lie 1.2 ns at least from
    # a falling edge (1.3 from 2.5)
    tm = timing()
    d, _ = mc.edge_counts(ARRIVALS, tm)
    c = mc.closest_calls(ARRIVALS, d, tm)
    assert c["open_s"] == pytest.approx(-0.1 * NS)
    assert c["release_s"] == pytest.approx(-0.1 * NS)
    assert c["edge_s"] == pytest.approx(1.2 * NS)
    # a 0.5 ns pulse: arrival + pulse - re-bias, 7.0 -> -0.2 (nearest),
    # 37.6 -> +0.4, 8.0 -> +0.8
    assert mc.closest_calls(ARRIVALS, d, tm, pulse_s=0.5 * NS)["open_s"] == pytest.approx(-0.2 * NS)
    assert mc.closest_calls(ARRIVALS, [], tm)["edge_s"] is None


def test_seeded_repeats_and_bad_arguments():
    tm = timing()
    assert mc.simulate_edges(1e8, tm, 10_000, 7) == mc.simulate_edges(1e8, tm, 10_000, 7)
    assert mc.simulate_edges(1e8, tm, 10_000, 7) != mc.simulate_edges(1e8, tm, 10_000, 8)
    with pytest.raises(ValueError):
        mc.simulate_edges(0.0, tm)
    with pytest.raises(ValueError):
        mc.simulate_edges(1e8, tm, arrivals=1)


@pytest.mark.parametrize("rate", [1e6, 3e7, 1e8, 3e8])
@pytest.mark.parametrize("d_held,r", [(4.4, 0), (7.6, 1)])
def test_formula_against_monte_carlo(rate, d_held, r):
    tm = timing(d_held=d_held, r=r)
    _, _, mean, frac = mc.simulate_edges(rate, tm, arrivals=200_000, seed=3)
    assert mean == pytest.approx(eq.mean_interval_edges_s(rate, tm), rel=0.01)
    assert frac == pytest.approx(-np.expm1(-rate * eq.window_s(tm)), abs=0.01)


@pytest.mark.parametrize("h,r", [(1, 3), (8, 0), (2, 1)])
def test_formula_against_monte_carlo_other_codes(h, r):
    tm = timing(h=h, r=r)
    _, _, mean, _ = mc.simulate_edges(3e8, tm, arrivals=100_000, seed=6)
    assert mean == pytest.approx(eq.mean_interval_edges_s(3e8, tm), rel=0.01)


def test_reset_code_matters_at_code_1_only():
    # at code 1 an armed count captured in RESET or its tail waits one more
    # edge, and a longer RESET catches more of them: unequal, in both
    # orders; at code 2 h' = h'' and the reset code changes nothing
    short = mc.simulate_edges(3e8, timing(r=0), 100_000, 4)[2]
    long_ = mc.simulate_edges(3e8, timing(r=3), 100_000, 4)[2]
    assert long_ > short * 1.05
    assert eq.mean_interval_edges_s(3e8, timing(r=3)) > eq.mean_interval_edges_s(3e8, timing(r=0)) * 1.05
    assert (mc.simulate_edges(3e8, timing(h=2, r=0), 100_000, 4)[2]
            == pytest.approx(mc.simulate_edges(3e8, timing(h=2, r=3), 100_000, 4)[2], rel=1e-12))
