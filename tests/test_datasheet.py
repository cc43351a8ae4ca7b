"""The datasheet's generator (docs/datasheet.py) on small inputs written in
tests/cases/datasheet/ (a made-up configuration, run and report) and the
sweep of tests/cases/vex/: figures land where they belong, missing inputs
are said in words, garbled inputs fail."""
import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "docs"))
import datasheet  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "datasheet")
VEX_CASE = os.path.join(ROOT, "tests", "cases", "vex")

# a 1x1 PNG, enough for the generator to find a curve
PNG = bytes.fromhex("89504e470d0a1a0a0000000d4948445200000001000000010806000000"
                    "1f15c4890000000d49444154789c6360000002000154a24f5d0000000049454e44ae426082")


@pytest.fixture
def tree(tmp_path):
    """(root, spec run, vex run, cell report) laid out as the project and
    signoff lay them."""
    root = tmp_path / "root"
    shutil.copytree(os.path.join(CASE, "root"), root)
    (root / "docs").mkdir(exist_ok=True)    # git keeps no empty folder
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    for name in ("values.csv", "table.md"):
        shutil.copy(os.path.join(CASE, name), run / "spec" / name)
    shutil.copy(os.path.join(CASE, "spec_report.json"), run / "report.json")
    for corner in ("tt", "ss_cold"):
        d = run / "spec" / "thresh" / corner
        d.mkdir(parents=True)
        shutil.copy(os.path.join(CASE, f"thresh_{corner}_run.txt"), d / "run.log")
    vex = tmp_path / "vex"
    ev = vex / "spec" / "event"
    ev.mkdir(parents=True)
    for name in os.listdir(os.path.join(VEX_CASE, "runs")):
        src = os.path.join(VEX_CASE, "runs", name)
        (ev / name).mkdir()
        for f in ("run.sp", "cells.spice"):
            shutil.copy(os.path.join(src, f), ev / name / f)
        shutil.copy(os.path.join(src, "post.txt"), ev / name / "post.log")
    shutil.copy(os.path.join(VEX_CASE, "values.csv"), vex / "spec" / "values.csv")
    (vex / "run_name.txt").write_text("make vex, test, commit abc\n")
    rep = tmp_path / "quench_fe_report.json"
    shutil.copy(os.path.join(CASE, "quench_fe_report.json"), rep)
    return root, run, vex, rep


def gen(tree, vex=True, report=True, extra=()):
    root, run, vex_run, rep = tree
    out = root / "docs" / "datasheet.md"
    argv = [str(out), "--name", "test", "--spec-run", str(run), "--spec-run-name", "RT",
            "--root", str(root)]
    if vex:
        argv += ["--vex-run", str(vex_run)]
    if report:
        argv += ["--report", str(rep)]
    datasheet.main(argv + list(extra))
    return out.read_text()


def test_figures_in_place(tree):
    text = gen(tree)
    # pins from the header, in the .subckt's order, with levels from the corners
    assert "| ANODE | SPAD anode pad | 0 V armed; VQ while quenched (up to 5 V) |" in text
    assert "| REL | from the timer |" in text and "| RCH | from the timer |" in text
    assert "| DOUT | no description in the header | output, 0 / VDD |" in text
    assert "VDD 1.62 to 1.8 V, VQ 4.75 to 5 V, -20 to 27 C" in text
    # rows: tt value, signoff's worst, source by bench and netlist
    assert "| quench_time | at most 4 ns | 2.5 ns | 3.25 ns (ss_cold) | extracted layout | met |" in text
    assert "| function | at least 1  | 1 | 0 (ss_cold) | extracted layout | missed |" in text
    assert "| logic_bench | at most 0  | 0 | 0 (tt) | RTL, Icarus | met |" in text
    assert "| modes_power_up_vq_first (own row) | at least 1  | 1 | 1 (tt) | schematic | met |" in text
    assert "Energy per event at typical: 40.5 pJ" in text
    assert "0.574 V (tt), 0.603 V (ss_cold)" in text
    # power-up from the benches: VQ 15 ns, VDD 7 ns; no slow-edge case in this run
    assert "ramps VQ from 0 to its corner value in 15 ns and VDD in 7 ns" in text
    assert "did not pass at every corner of the given run, or was not run; no slowest edge is stated" in text
    assert "VQ's ramp starts at 0 s, VDD's at 1000 ns" in text
    assert "C_j = 1 pF, R_s = 2 kOhm, V_BD = 20 V" in text
    # the sweep's usable range per corner, from benches/vex/table.py
    assert "| tt | 2 to 4 V | 2 to 4 V |" in text
    assert "make vex, test, commit abc" in text
    assert "| 2 | ss_cold | yes | 3.60 | 3.10 | 2.55 | 1.40 | yes | 0 |" in text
    assert "| quench_fe | 83669 |" in text


@pytest.mark.parametrize("xs, want", [
    ([(2.0, "tt"), (3.0, "ss_cold")], "3.000 (ss_cold)"),
    ([(3.0, "tt"), (2.0, "ss_cold")], "3.000 (tt)"),
    ([(None, "tt"), (2.0, "ss_cold")], "2.000 (ss_cold); not measured at tt"),
])
def test_worst_both_orders(xs, want):
    assert datasheet.worst_over(xs) == want


def test_missing_inputs_said_in_words(tree):
    root = tree[0]
    text = gen(tree, vex=False, report=False)
    assert "Usable excess bias: not stated; the excess-bias sweep (make vex) was not given." in text
    assert "No cell report given: the area is not stated." in text
    assert "model not built: no linearity curve" in text
    assert "model not built: no jitter histogram" in text
    assert "event bench at tt: not drawn" in text
    (root / "docs" / "linearity.png").write_bytes(PNG)
    (root / "docs" / "event_tt.png").write_bytes(PNG)
    text = gen(tree)
    assert "![count-rate linearity (model)](linearity.png)" in text
    assert "![event bench at tt](event_tt.png)" in text
    assert "no linearity curve" not in text


def test_sweep_folder_absent_said(tree):
    text = gen(tree, vex=False, extra=["--vex-run", str(tree[2]) + "_none"])
    assert "excess-bias sweep (make vex) was not given" in text


def test_garbled_value_fails(tree):
    p = tree[1] / "spec" / "values.csv"
    p.write_text(p.read_text().replace("quench_time,tt,2.5", "quench_time,tt,two"))
    with pytest.raises(SystemExit, match="unparsed value"):
        gen(tree)


def test_table_lacking_a_row_fails(tree):
    p = tree[1] / "spec" / "table.md"
    p.write_text("\n".join(ln for ln in p.read_text().splitlines() if "energy" not in ln) + "\n")
    with pytest.raises(SystemExit, match="lacks the rows"):
        gen(tree)


def test_table_unknown_row_fails(tree):
    p = tree[1] / "spec" / "table.md"
    p.write_text(p.read_text() + "| a row nobody asked for | at most 1 | 0 |  | tt | 0 | 0 | met |\n")
    with pytest.raises(SystemExit, match="not in the configuration"):
        gen(tree)


def test_report_not_json_fails(tree):
    tree[3].write_text("{ verdict: PASS")
    with pytest.raises(SystemExit, match="cannot read"):
        gen(tree)


def test_garbled_sweep_fails(tree):
    p = tree[2] / "spec" / "event" / "tt_vex_2.0" / "post.log"
    p.write_text("Segmentation fault\n")
    with pytest.raises(SystemExit):
        gen(tree)


def test_nothing_written_on_error(tree):
    out = tree[0] / "docs" / "datasheet.md"
    p = tree[1] / "spec" / "values.csv"
    p.write_text("row,where\n")
    with pytest.raises(SystemExit):
        gen(tree)
    assert not out.exists()


def test_runs_named_once(tree):
    text = gen(tree, extra=["--run-about", "RT: signoff run x, commit abc, 2026-01-01"])
    assert "Runs named here:\n- RT: signoff run x, commit abc, 2026-01-01" in text


def test_open_items_listed(tree):
    text = gen(tree)
    assert "## Open items" in text
    assert "- **quench:spec:function**: event.ok = 0 at ss_cold (a case's reason)." in text
    assert "- **holdoff_timer_delay**: the routed timer's delay left out (a case's reason)." in text
    assert "a pending list written for the tests" not in text


def test_open_item_without_reason_fails(tree):
    root = tree[0]
    with open(root / "signoff" / "pending", "a") as f:
        f.write("lonely_key\n")
    with pytest.raises(SystemExit, match="lonely_key has no reason"):
        gen(tree)


@pytest.mark.parametrize("line, want", [
    ("Vvq vq_s 0 pwl(0 0 {t_vq+1p} 0 {t_vq+15n} {vq})", "15n"),
    (".param vq_ramp=20n\nVvq vq_s 0 pwl(0 0 {t_vq+1p} 0 {t_vq+vq_ramp} {vq})", "20n"),
    ("Vvq vq_s 0 pwl(0 0 {t_vq+1p} 0 {t_vq+nothere} {vq})", None),
    ("Vvq vq_s 0 dc 5", None),
])
def test_ramp_number_or_parameter(tmp_path, line, want):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "frontend_env.sp").write_text("* env\n" + line + "\n")
    assert datasheet.ramp(str(tmp_path), "Vvq") == want
    assert datasheet.ramp(str(tmp_path / "absent"), "Vvq") is None
