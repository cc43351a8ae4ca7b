import numpy as np
import pytest

from measure import holdoff

T = np.arange(0, 100e-9, 5e-12)
NS = 1e-9


def anode_with(holds):
    """Photons at 10, 40, 70 ns; anode reaches 5 V 2 ns later, held for each
    given time (ns) at 5 V, then falls within 0.5 ns."""
    a = np.zeros_like(T)
    iav = np.zeros_like(T)
    for t0, h in zip((10, 40, 70), holds):
        up = (t0 + 2) * NS
        a = np.maximum(a, np.interp(T, [up - 1 * NS, up, up + h * NS, up + h * NS + 0.5 * NS],
                                    [0, 5, 5, 0], left=0, right=0))
        iav[(T >= t0 * NS) & (T < (t0 + 1) * NS)] = 2e-3
    return a, iav


def test_held_known():
    a, iav = anode_with([5.0, 12.0, 7.0])
    got = holdoff.held_times(T, a, iav, 5.0)
    assert [x[0] * 1e9 for x in got] == pytest.approx([10, 40, 70], abs=0.01)
    # band entered 0.06 ns before the top, left 0.03 ns after the fall starts
    assert [h * 1e9 for _, h in got] == pytest.approx([5.09, 12.09, 7.09], abs=0.01)


@pytest.mark.parametrize("holds,expect", [([4.0, 9.0, 5.5], 9.09), ([9.0, 4.0, 5.5], 9.09),
                                          ([5.5, 1.0, 6.0], 1.09)])
def test_worst_is_farthest_from_target(holds, expect):
    a, iav = anode_with(holds)
    got = holdoff.held_times(T, a, iav, 5.0)
    w = holdoff.worst_per_code(got, [1], 3)
    assert w[1][0] == pytest.approx(expect, abs=0.01)


def test_incomplete_group_fails():
    a, iav = anode_with([5.0, 5.0, 5.0])
    got = holdoff.held_times(T, a, iav, 5.0)
    with pytest.raises(ValueError):
        holdoff.worst_per_code(got, [1, 8], 3)
    got[1] = (got[1][0], None)
    assert holdoff.worst_per_code(got, [1], 3) == {}


def test_edge_distance():
    d = holdoff.edge_distance(np.array([2.45e-9, 2.6e-9, 5.0e-9, 6.0e-9]), 5e-9, 2.5e-9)
    assert d == pytest.approx([0.05e-9, 0.1e-9, 2.5e-9, 1.5e-9])


def test_edge_phase_signed():
    """0.05 ns before an edge is -0.05, after it +0.05: a swapped sign fails."""
    d = holdoff.edge_phase(np.array([2.45e-9, 2.55e-9, 5.0e-9, 6.0e-9, 8.75e-9]), 5e-9, 2.5e-9)
    assert d == pytest.approx([-0.05e-9, 0.05e-9, 2.5e-9 - 5e-9, -1.5e-9, 1.25e-9])


def test_placement_error():
    aims = [-0.05e-9, 0.05e-9, 1.25e-9]
    times = np.array([42.45e-9, 72.56e-9, 103.75e-9])
    assert holdoff.placement_error(times, aims, 5e-9, 2.5e-9) == pytest.approx(0.01e-9)
    # the two first photons swapped in phase: each is 0.1 ns off its aim
    swapped = np.array([42.55e-9, 72.45e-9, 103.75e-9])
    assert holdoff.placement_error(swapped, aims, 5e-9, 2.5e-9) == pytest.approx(0.1e-9)
    with pytest.raises(ValueError):
        holdoff.placement_error(times[:2], aims, 5e-9, 2.5e-9)
