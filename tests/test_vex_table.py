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
    assert any(f.startswith("quench_time: quench_ns = 4.537") for f in v[("tt", 1.0)])
    # V_EX = 2: 150 pJ at ss_cold does not count (energy is a tt row); 3.6 ns < 4
    assert v[("ss_cold", 2.0)] == [] and v[("tt", 2.0)] == []
    # V_EX = 4: stress 5.6 V at ss_cold misses 5.5 V
    assert v[("ss_cold", 4.0)] == ["device_stress: stress_v = 5.6 (limit <= 5.5 V)"]
    assert v[("tt", 4.0)] == []
    md = tmp_path / "vex.md"
    good = table.write_md(str(md), "R-test", res, rows, VEX, CORNERS)
    assert good == [2.0]
    text = md.read_text()
    assert "V_EX = 2 V (swept: 1, 2, 4 V)" in text
    assert "Upper end: at 4 V, ss_cold: device_stress" in text
    assert "Lower end: at 1 V, tt: function_typical" in text
    assert "| 4 | ss_cold | 1 | 2.810 | 2.546 | 3.370 | 1.104 | 5.600 | missed: device_stress" in text
    assert "| 1 | ss_cold | 0 | - |" in text
    # VQ - V_EX: 4.75 - 4 at ss_cold is the least at 4 V
    assert "0.75 (ss_cold)" in text
    png = tmp_path / "vex.png"
    table.plot(str(png), "R-test", res, VEX, CORNERS)
    assert png.stat().st_size > 1000


def test_range_ends_inside_sweep(run, tmp_path):
    """Only 2 V asked above 1 V: the top is the sweep's end, and the figure
    nearest its limit there is named."""
    rows = table.locked_rows(LIMITS)
    res = table.load(str(run), [1.0, 2.0], CORNERS)
    good, text = table.usable(res, rows, table.judge(res, rows), [1.0, 2.0], CORNERS)
    assert good == [2.0]
    assert "the highest value swept (2 V)" in text
    # tt quench 2.9 ns against the 3.0 ns headline (3 %) is nearer than
    # ss_cold's 3.6 against 4.0 (10 %)
    assert "quench_time_headline (quench_ns = 2.9 ns at tt" in text


def _res(tt_quench, ss_quench):
    base = {"misses": [], "netlist": "extracted top", "folder": "", "vq": 5.0}
    return {("tt", 2.0): dict(base, figs={"ok": 1, "quench_ns": tt_quench}),
            ("ss_cold", 2.0): dict(base, figs={"ok": 1, "quench_ns": ss_quench})}


@pytest.mark.parametrize("tt_q, ss_q, corner", [(2.0, 3.9, "ss_cold"), (3.9, 2.0, "tt")])
def test_margin_picks_nearest_both_orders(tt_q, ss_q, corner):
    rows = [("quench_time", "quench_ns", None, 4.0, None, "ns")]
    text = table.margin(_res(tt_q, ss_q), rows, 2.0)
    assert f"quench_ns = 3.9 ns at {corner}" in text


def test_swapped_corner_fails_the_right_one():
    rows = [("quench_time", "quench_ns", None, 4.0, None, "ns")]
    v = table.judge(_res(2.0, 4.2), rows)
    assert v[("tt", 2.0)] == [] and v[("ss_cold", 2.0)]
    v = table.judge(_res(4.2, 2.0), rows)
    assert v[("ss_cold", 2.0)] == [] and v[("tt", 2.0)]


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


def test_no_usable_value_names_the_corner(run):
    """At 1 V alone every corner fails: the text says so, with each corner's
    own passing values."""
    rows = table.locked_rows(LIMITS)
    res = table.load(str(run), [1.0, 4.0], CORNERS)
    good, text = table.usable(res, rows, table.judge(res, rows), [1.0, 4.0], CORNERS)
    assert good == []
    assert "ss_cold fails at every V_EX; at 4 V: ss_cold: device_stress" in text
    assert "- tt: 4 V pass" in text and "- ss_cold: no swept value passes" in text
