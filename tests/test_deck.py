import pytest

from measure import deck

TEXT = """title
.param vdd=1.8 vq=5.0
.param vbd=20 vex=4
x1 a b c sub
.param vdd=1.62
.param vq=4.75
.param vqx=9
"""


def test_last_value_wins():
    assert deck.param(TEXT, "vdd") == pytest.approx(1.62)
    assert deck.param(TEXT, "vq") == pytest.approx(4.75)
    assert deck.param(TEXT, "vex") == pytest.approx(4.0)


def test_missing_param_fails(tmp_path):
    with pytest.raises(deck.DeckError):
        deck.param(TEXT, "temp")
    with pytest.raises(deck.DeckError):
        deck.corner_supplies(str(tmp_path))


def test_corner_from_run_folder(tmp_path):
    (tmp_path / "run.sp").write_text(TEXT)
    assert deck.corner_supplies(str(tmp_path)) == (pytest.approx(1.62), pytest.approx(4.75))
