"""The count-loss formula against its seeded Poisson Monte Carlo."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import equations as eq, montecarlo as mc  # noqa: E402

TD, TS = 16e-9, 5e-9


@pytest.mark.parametrize("rate", [1e6, 3e7, 3e8])
def test_formula_against_monte_carlo(rate):
    _, _, mean = mc.simulate(rate, TD, TS, arrivals=200_000, seed=3)
    assert mean == pytest.approx(eq.mean_interval_s(rate, TD, TS), rel=0.015)


def test_reset_rule_matters_at_high_rate():
    # counted at RESET's end (t_s = RESET) against all of t_dead lost
    # (t_s = 0): unequal values, in both orders
    _, _, with_rule = mc.simulate(3e8, TD, TS, arrivals=100_000, seed=4)
    _, _, without = mc.simulate(3e8, TD, 0.0, arrivals=100_000, seed=4)
    assert with_rule < without
    assert without == pytest.approx(eq.mean_interval_s(3e8, TD, 0.0), rel=0.015)
    _, _, short = mc.simulate(3e8, 10e-9, TS, arrivals=100_000, seed=4)
    _, _, long_ = mc.simulate(3e8, 80e-9, TS, arrivals=100_000, seed=4)
    assert short < long_


def test_seeded_repeats():
    assert mc.simulate(1e7, TD, TS, 10_000, 7) == mc.simulate(1e7, TD, TS, 10_000, 7)


def test_bad_arguments_fail():
    with pytest.raises(ValueError):
        mc.simulate(1e7, TS, TD)            # swapped: sensitive longer than dead
    with pytest.raises(ValueError):
        mc.simulate(-1.0, TD, TS)


def test_count_times_known_sequence():
    # t_dead 16 ns, RESET its last 5 ns: 0 counted; 1 lost (hold-off);
    # 12 in RESET -> counted at 16; 14 in the same RESET, absorbed;
    # 30 in the next RESET (27-32) -> counted at 32; 50 armed -> counted
    ns = 1e-9
    c = mc.count_times(np.array([0, 1, 12, 14, 30, 50]) * ns, 16 * ns, 5 * ns)
    assert c == pytest.approx(np.array([0, 16, 32, 50]) * ns)
    # no RESET rule: 12 and 14 lost, 30 counted at 30, 50 counted
    c0 = mc.count_times(np.array([0, 1, 12, 14, 30, 50]) * ns, 16 * ns, 0.0)
    assert c0 == pytest.approx(np.array([0, 30, 50]) * ns)
    with pytest.raises(ValueError):
        mc.count_times(np.array([3, 1]) * ns, 16 * ns, 5 * ns)     # not sorted
