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


def test_scale_suffixes():
    text = ".param t_vdd=1100n vq_ramp=15n\n.param vq_ramp=1u big=5meg small=2m cj=1p x=1e-9\n"
    p = lambda n: deck.param(text, n, scaled=True)                  # noqa: E731
    assert p("t_vdd") == pytest.approx(1.1e-6)
    assert p("vq_ramp") == pytest.approx(1e-6)                      # the last one wins
    assert p("big") == pytest.approx(5e6)                           # meg, not milli
    assert p("small") == pytest.approx(2e-3)
    assert p("cj") == pytest.approx(1e-12)
    assert p("x") == pytest.approx(1e-9)
    with pytest.raises(deck.DeckError):
        deck.param(".param t_vdd={t_vq+1u}\n", "t_vdd", scaled=True)   # an expression: no number
    # without scaled, a value with a suffix is no number (as before)
    with pytest.raises(deck.DeckError):
        deck.param(text, "t_vdd")
    assert deck.param(text, "x") == pytest.approx(1e-9)
