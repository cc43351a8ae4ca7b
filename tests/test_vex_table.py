"""The excess-bias sweep's table (benches/vex/table.py): a known range and
its limiting figures, each locked row at its own corners, the worst picked
in both orders, and every kind of broken run failing."""
import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "docs"))
import datasheet  # noqa: E402

# loaded by path under its own name: benches/crossings has a table.py too
table = datasheet.vex_module()

CASES = os.path.join(ROOT, "tests", "cases", "vex")
LIMITS = os.path.join(ROOT, "signoff", "quench.limits.toml")
VEX = [1.0, 2.0, 4.0]
CORNERS = ["tt", "ss_cold"]


@pytest.fixture
def run(tmp_path):
    """The case's runs laid out as signoff lays them: spec/event/CORNER_vex_V/
    with post.log (kept as post.txt in tests/cases), spec/values.csv."""
    ev = tmp_path / "spec" / "event"
    ev.mkdir(parents=True)
    for name in os.listdir(os.path.join(CASES, "runs")):
        src = os.path.join(CASES, "runs", name)
        dst = ev / name
        dst.mkdir()
        shutil.copy(os.path.join(src, "run.sp"), dst / "run.sp")
        shutil.copy(os.path.join(src, "cells.spice"), dst / "cells.spice")
        shutil.copy(os.path.join(src, "post.txt"), dst / "post.log")
    shutil.copy(os.path.join(CASES, "values.csv"), tmp_path / "spec" / "values.csv")
    return tmp_path


def test_known_range_and_limits(run, tmp_path):
    rows = table.locked_rows(LIMITS)
    res = table.load(str(run), VEX, CORNERS)
    assert res[("ss_cold", 1.0)]["figs"]["ok"] == 0
    assert "quench_ns" not in res[("ss_cold", 1.0)]["figs"]
    assert res[("tt", 4.0)]["netlist"] == "extracted top"
    v = table.judge(res, rows)
    # V_EX = 1: event.ok 0 at both corners; at ss_cold quench time not measured
    assert any("quench_ns not measured" in f for f in v[("ss_cold", 1.0)])
    assert any(f.startswith("quench_time: quench_ns = 4.54") for f in v[("tt", 1.0)])
    # V_EX = 2: 150 pJ at ss_cold does not count (energy is a tt row); 3.6 ns < 4;
    # photon 2's held time misses event.ok (the function row), not the range
    assert v[("tt", 2.0)] == []
    assert v[("ss_cold", 2.0)] == ["function: ok = 0 (limit >= 1)"]
    # V_EX = 4: stress 5.6 V at ss_cold misses 5.5 V
    assert v[("ss_cold", 4.0)] == ["device_stress: stress_v = 5.60 (limit <= 5.5 V)"]
    assert v[("tt", 4.0)] == []
    md = tmp_path / "vex.md"
    every = table.write_md(str(md), "R-test", res, rows, VEX, CORNERS)
    assert every == [2.0, 4.0]
    text = md.read_text()
    # the usable range beside event.ok and the locked limits, one row a corner
    assert "| tt | 2 to 4 V | 2 to 4 V | 2 to 4 V |" in text
    assert "| ss_cold | 2 to 4 V | 4 V | none |" in text
    assert "- tt: 2 to 4 V. Lower end: at 1 V, quench_ns = 4.54 ns > 4.0 ns" in text
    assert "- ss_cold: 2 to 4 V. Lower end: at 1 V, not counted once (3 avalanche onsets, not 4" in text
    assert "the highest value swept (4 V; none higher was run); nearest its limit there: " \
           "quench_ns = 2.81 ns against 4.0 ns (30 % to spare)" in text
    assert "At every corner at once: 2 to 4 V." in text
    # the figures, three significant digits; photon 2 held too long but counted and
    # quenched in time: usable, event.ok 0
    assert ("| 2 | ss_cold | yes | 3.60 | 3.10 | 2.55 | yes | 0 | 2.30 | 3.00 | "
            "missed: function: ok = 0 (limit >= 1) | photon 2: held time not within 5 ns of 10 ns |") in text
    assert "| 4 | ss_cold | yes | 2.81 | 2.60 | 2.55 | yes | 1 | 3.37 | 4.10 | missed: device_stress" in text
    assert "| 1 | ss_cold | no: 3 avalanche onsets, not 4; 3 DOUT rises, not 4;" in text
    assert "| 1 | tt | yes | 4.54 | 5.20 | 2.09 | no | 0 | 1.12 | 1.30 |" in text
    # VQ - V_EX: 4.75 - 4 at ss_cold is the least at 4 V
    assert "0.750 (ss_cold)" in text
    png = tmp_path / "vex.png"
    table.plot(str(png), "R-test", res, VEX, CORNERS)
    assert png.stat().st_size > 1000


def test_range_ends_inside_sweep(run):
    """Only 1 and 2 V asked: the top is the sweep's end, and the criterion's
    figure nearest its limit there is named."""
    res = table.load(str(run), [1.0, 2.0], CORNERS)
    good, text = table.corner_range(res, [1.0, 2.0], "ss_cold")
    assert good == [2.0]
    assert "the highest value swept (2 V; none higher was run)" in text
    # ss_cold at 2 V: quench 3.6 against 4.0 (10 %) is nearer than the photons
    # in RESET's 3.1 (22 %) and reset 2.55 against 5.0 (49 %)
    assert "nearest its limit there: quench_ns = 3.60 ns against 4.0 ns (10 % to spare)" in text


def _figs(q=2.0, q2=2.0, r=2.0):
    f = {"ok": 1, "quench_ns": q, "quench_in_reset_ns": q2, "reset_ns": r}
    for k in (1, 2, 3, 4):
        f[f"photon{k}_onset_ns"] = 10.0 * k
        f[f"photon{k}_release_ns"] = 10.0 * k + 5
    return f


@pytest.mark.parametrize("q, r, want", [(3.9, 2.0, "quench_ns = 3.90 ns"),
                                        (2.0, 4.9, "reset_ns = 4.90 ns")])
def test_margin_picks_nearest_both_orders(q, r, want):
    assert table.margin(_figs(q=q, r=r)).startswith(want)


@pytest.mark.parametrize("figs, want", [
    (_figs(), []),
    (_figs(q=4.2), ["quench_ns = 4.20 ns > 4.0 ns"]),
    (_figs(q2=4.1), ["quench_in_reset_ns = 4.10 ns > 4.0 ns"]),
    (_figs(r=5.2), ["reset_ns = 5.20 ns > 5.0 ns"]),
    # a held time that event.ok misses is still counted once and usable
    (dict(_figs(), ok=0), []),
])
def test_criterion_each_limit(figs, want):
    assert table.out_of_range(figs, []) == want


def test_counted_once_from_figures_and_misses():
    f = _figs()
    assert table.counted_once(f, ["photon 2: held time not within 5 ns of 10 ns"]) == []
    assert table.counted_once(f, ["5 DOUT rises, not 4"]) == ["5 DOUT rises, not 4"]
    assert table.counted_once(f, ["photon 3: DOUT high in the 10 ns before it"])
    m = "photon 2: 0 DOUT rises between its onset and the next, not 1"
    assert table.counted_once(f, [m]) == [m]
    del f["photon4_onset_ns"]
    assert table.counted_once(f, []) == ["photon 4: no avalanche onset"]
    f = _figs()
    del f["photon3_release_ns"]
    assert table.counted_once(f, []) == ["photon 3: no REL rise after it"]


def _res(tt, ss, vex=2.0):
    base = {"misses": [], "netlist": "extracted top", "folder": "", "vq": 5.0}
    return {("tt", vex): dict(base, figs=tt), ("ss_cold", vex): dict(base, figs=ss)}


def test_swapped_corner_fails_the_right_one():
    rows = [("quench_time", "quench_ns", None, 4.0, None, "ns")]
    v = table.judge(_res(_figs(q=2.0), _figs(q=4.2)), rows)
    assert v[("tt", 2.0)] == [] and v[("ss_cold", 2.0)]
    v = table.judge(_res(_figs(q=4.2), _figs(q=2.0)), rows)
    assert v[("ss_cold", 2.0)] == [] and v[("tt", 2.0)]
    res = _res(_figs(q=2.0), _figs(q=4.2))
    assert table.corner_range(res, [2.0], "tt")[0] == [2.0]
    assert table.corner_range(res, [2.0], "ss_cold")[0] == []


def test_gap_and_no_value():
    res = {}
    for v, q in ((1.0, 2.0), (2.0, 4.5), (3.0, 2.0)):
        res.update(_res(_figs(q=q), _figs(q=4.5), vex=v))
    good, text = table.corner_range(res, [1.0, 2.0, 3.0], "tt")
    assert good == [1.0, 3.0]
    assert text.startswith("1 and 3 V (2 V not). Inside it, at 2 V: quench_ns = 4.50 ns > 4.0 ns.")
    good, text = table.corner_range(res, [1.0, 2.0, 3.0], "ss_cold")
    assert good == [] and text.startswith("none of the swept values (1, 2, 3 V); at 3 V: quench_ns = 4.50")
    lines = table.range_lines(res, [], [1.0, 2.0, 3.0], ["tt", "ss_cold"])
    assert "At every corner at once: no swept value (ss_cold: usable at none)." in lines


def test_missing_run_fails(run):
    shutil.rmtree(run / "spec" / "event" / "tt_vex_2.0")
    with pytest.raises(SystemExit):
        table.load(str(run), VEX, CORNERS)


def test_crashed_run_fails(run):
    (run / "spec" / "event" / "tt_vex_2.0" / "post.log").unlink()
    with pytest.raises(SystemExit):
        table.load(str(run), VEX, CORNERS)


def test_no_figure_fails(run):
    (run / "spec" / "event" / "tt_vex_2.0" / "post.log").write_text("note: nothing\n")
    with pytest.raises(SystemExit, match="no event.ok"):
        table.load(str(run), VEX, CORNERS)


def test_unparsed_line_fails(run):
    p = run / "spec" / "event" / "tt_vex_2.0" / "post.log"
    p.write_text(p.read_text() + "Traceback (most recent call last):\n")
    with pytest.raises(SystemExit, match="unparsed"):
        table.load(str(run), VEX, CORNERS)


def test_deck_not_swept_fails(run):
    """A deck that still simulates the bench's own vex=4 fails the check."""
    p = run / "spec" / "event" / "tt_vex_2.0" / "run.sp"
    p.write_text(p.read_text().replace(".param vex=2.0", ".param vex=4"))
    with pytest.raises(SystemExit, match="simulates vex=4"):
        table.load(str(run), VEX, CORNERS)


def test_values_disagree_fails(run):
    p = run / "spec" / "values.csv"
    p.write_text(p.read_text().replace("function,tt vex=2.0,1.0", "function,tt vex=2.0,0.0"))
    with pytest.raises(SystemExit, match="values.csv gives function"):
        table.load(str(run), VEX, CORNERS)


def test_ok_zero_without_a_reason_fails(run):
    p = run / "spec" / "event" / "tt_vex_2.0" / "post.log"
    p.write_text(p.read_text().replace("ok = 1", "ok = 0"))
    (run / "spec" / "values.csv").write_text(
        (run / "spec" / "values.csv").read_text().replace("function,tt vex=2.0,1.0", "function,tt vex=2.0,0.0"))
    with pytest.raises(SystemExit, match="no miss"):
        table.load(str(run), VEX, CORNERS)


@pytest.mark.parametrize("vexes, corners", [([1.0, 2.0, 3.0], CORNERS), (VEX, ["tt", "ff_hot"])])
def test_vex_or_corner_not_run_fails(run, vexes, corners):
    with pytest.raises(SystemExit, match="no run of corner"):
        table.load(str(run), vexes, corners)


def test_plot_leaves_out_runs_not_counted_once(run):
    """ss_cold at 1 V lost a photon: none of its figures is drawn."""
    res = table.load(str(run), VEX, CORNERS)
    assert table.plotted(res, VEX, "ss_cold", "energy_pj") == [(2.0, 150.0), (4.0, 41.0)]
    assert table.plotted(res, VEX, "tt", "quench_ns") == [(1.0, 4.537), (2.0, 2.9), (4.0, 2.175)]
