import numpy as np
import pytest

from measure.wave import crossings, first_after, integral

T = np.linspace(0, 4e-9, 4001)
SINE = np.sin(2 * np.pi * T / 2e-9)  # period 2 ns


def test_crossings_rise_and_fall_known():
    up = crossings(T, SINE, 0.5, "rise")
    dn = crossings(T, SINE, 0.5, "fall")
    # sin = 0.5 at 1/12 and 5/12 of a period
    assert up == pytest.approx([2e-9 / 12, 2e-9 + 2e-9 / 12], abs=2e-12)
    assert dn == pytest.approx([10e-9 / 12, 2e-9 + 10e-9 / 12], abs=2e-12)


def test_crossings_bad_edge_and_input():
    with pytest.raises(ValueError):
        crossings(T, SINE, 0.5, "up")
    with pytest.raises(ValueError):
        crossings(T[:10], SINE, 0.5, "rise")


def test_first_after():
    assert first_after([1, 3, 5], 2) == 3
    assert first_after([1, 3, 5], 2, 3) is None
    assert first_after([], 0) is None


def test_integral_known():
    # integral of a 2 mA square pulse 1 ns long is 2 pC, halves twice it not
    y = np.where((T > 1e-9) & (T < 2e-9), 2e-3, 0.0)
    assert integral(T, y, 0, 4e-9) == pytest.approx(2e-12, rel=0.01)
    assert integral(T, y, 1.5e-9, 4e-9) == pytest.approx(1e-12, rel=0.01)
    with pytest.raises(ValueError):
        integral(T, y, 2e-9, 1e-9)
