"""The records' number format (benches/measure/numfmt.py): three
significant digits, known answers."""
import pytest

from measure.numfmt import sig


@pytest.mark.parametrize("v, want", [
    (2.1748, "2.17"), (2.8098, "2.81"), (0.0046132, "0.00461"), (86637.7, "86600"),
    (9.996, "10.0"), (0.9996, "1.00"), (1.706e-07, "1.71e-07"), (-0.235, "-0.235"),
    (48.428, "48.4"), (0, "0"), (123456789.0, "1.23e+08"), (5.0, "5.00"),
])
def test_three_digits(v, want):
    assert sig(v) == want


def test_whole_numbers_and_errors():
    assert sig(1.0, whole=True) == "1" and sig(0.0, whole=True) == "0"
    assert sig(0.5, whole=True) == "0.500"
    with pytest.raises(ValueError):
        sig(float("nan"))
