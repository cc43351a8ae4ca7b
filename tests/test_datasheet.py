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
        shutil.copy(os.path.join(CASE, "cells.spice"), d / "cells.spice")
        d = run / "spec" / "event" / corner
        d.mkdir(parents=True)
        shutil.copy(os.path.join(CASE, f"event_{corner}_post.txt"), d / "post.log")
        shutil.copy(os.path.join(CASE, "cells.spice"), d / "cells.spice")
        d = run / "spec" / "modes_vq_slow" / corner
        d.mkdir(parents=True)
        shutil.copy(os.path.join(CASE, f"modes_vq_slow_{corner}_post.txt"), d / "post.log")
        d = run / "spec" / "model" / corner
        d.mkdir(parents=True)
        shutil.copy(os.path.join(CASE, f"model_{corner}_command.txt"), d / "command.log")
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


@pytest.fixture
def deviation(tmp_path):
    """The deviation run (a copy with MN as nfet_01v8) laid out as signoff
    sim lays it: FOLDER/spec/event/CORNER/post.log, FOLDER/spec/thresh/CORNER/run.log."""
    dev = tmp_path / "deviation"
    src = os.path.join(CASE, "deviation")
    for corner in ("tt", "ss_cold"):
        for bench, log, name in (("event", "post.log", f"event_{corner}_post.txt"),
                                 ("thresh", "run.log", f"thresh_{corner}_run.txt")):
            d = dev / "spec" / bench / corner
            d.mkdir(parents=True)
            shutil.copy(os.path.join(src, name), d / log)
            shutil.copy(os.path.join(src, "cells.spice"), d / "cells.spice")
    return dev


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
    # three significant digits, each row naming its run
    assert "| quench_time | at most 4 ns | 2.50 ns | 3.25 ns (ss_cold) | extracted layout, RT | met |" in text
    assert "| function | at least 1  | 1 | 0 (ss_cold) | extracted layout, RT | missed |" in text
    assert "| logic_bench | at most 0  | 0 | 0 (tt) | RTL, Icarus, RT | met |" in text
    assert "| modes_power_up_vq_first (own row) | at least 1  | 1 | 1 (tt) | schematic, RT | met |" in text
    assert "Energy per event at typical: 40.5 pJ" in text
    # the energy's span, in the summary and on its row: RCH's fall left out
    assert ("Energy per event at typical: 40.5 pJ from 1 ns before the onset to RESET's tail; "
            "the energy drawn when RCH falls and the pixel re-arms is not included") in text
    assert ("| energy (1 ns before the onset to RESET's tail; RCH's fall and the re-arm "
            "not included) | at most 100 pJ | 40.5 pJ |") in text
    assert "0.574 V (tt), 0.603 V (ss_cold)" in text
    # power-up from the benches: VQ 15 ns, VDD 7 ns; no slow-edge case in this run
    assert "ramps VQ from 0 to its corner value in 15 ns and VDD in 7 ns" in text
    assert "did not pass at every corner of the given run, or was not run; no slowest edge is stated" in text
    assert "VQ's ramp starts at 0 s, VDD's at 1000 ns" in text
    assert "C_j = 1 pF, R_s = 2 kOhm, V_BD = 20 V" in text
    # the sweep's usable range per corner, from benches/vex/table.py
    assert "| tt | 2 to 4 V | 2 to 4 V |" in text
    assert "make vex, test, commit abc" in text
    assert "| 2 | ss_cold | yes | 3.60 | 3.10 | 2.55 | yes | 0 | 2.30 | 3.00 |" in text
    assert "| quench_fe | 83700 |" in text
    # the SPAD bias while VQ stands alone: the worst corner of modes_vq_slow
    assert "the anode at most 6.70e-07 V below the on-chip VQ (ss_cold)" in text
    assert "Bring the cathode\nbias up after VQ and VDD." in text
    # the deviation: MN read from the schematic; no deviation run given
    assert "The product's inverter nfet MN (xschem/sense.sch) is the kit's low-Vt nfet_01v8_lvt." in text
    assert "the deviation run (a copy with MN as nfet_01v8, --deviation-run) was not given" in text
    # the rows not met, by kind, with the lock's out-of-reach attempts
    assert "- The specification's rows not met: function, 0 (ss_cold) against at least 1." in text


def test_deviation_side_by_side(tree, deviation):
    text = gen(tree, extra=["--deviation-run", str(deviation), "--deviation-run-name", "D1"])
    assert "the deviation run D1" in text
    head = ("| corner | MN | run | event.ok | quench_in_reset_ns | loop_ns | quench_ns | "
            "charge_pc | thresh trip_margin_v (V) |")
    assert head in text
    assert "| tt | nfet_01v8_lvt | RT | 1 | 2.62 | 1.55 | 1.99 | 2.59 | 0.470 |" in text
    assert "| tt | nfet_01v8 | D1 | 1 | 2.71 | 1.62 | 2.05 | 2.70 | 0.452 |" in text
    assert "| ss_cold | nfet_01v8_lvt | RT | 0 | 2.98 | 2.34 | 2.72 | 3.30 | 0.399 |" in text
    # photon 2 never quenched in the copy's run: no figure, said, not made up
    assert "| ss_cold | nfet_01v8 | D1 | 0 | - | 2.75 | 3.14 | 3.62 | 0.318 |" in text


@pytest.mark.parametrize("spoil, match", [
    (lambda d: shutil.rmtree(d / "spec" / "thresh" / "ss_cold"), "no thresh run at ss_cold"),
    (lambda d: (d / "spec" / "event" / "tt" / "post.log").write_text("Segmentation fault\n"), "unparsed"),
    (lambda d: (d / "spec" / "event" / "tt" / "post.log").write_text("loop_ns = 1.5\n"), "no event.ok"),
    (lambda d: (d / "spec" / "thresh" / "tt" / "run.log").write_text("ngspice: aborted\n"), "no trip_margin_v"),
    (lambda d: (d / "spec" / "event" / "tt" / "cells.spice").write_text(
        "X11 x SENSE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6.7 l=0.15\n"), "still holds nfet_01v8_lvt"),
    (lambda d: shutil.rmtree(d), "no deviation run"),
])
def test_garbled_deviation_run_fails(tree, deviation, spoil, match):
    spoil(deviation)
    out = tree[0] / "docs" / "datasheet.md"
    with pytest.raises(SystemExit, match=match):
        gen(tree, extra=["--deviation-run", str(deviation), "--deviation-run-name", "D1"])
    assert not out.exists()


def test_deviation_name_needed(tree, deviation):
    with pytest.raises(SystemExit, match="go together"):
        gen(tree, extra=["--deviation-run", str(deviation)])


@pytest.mark.parametrize("tt, ss, want", [("3.3e-07", "6.7e-07", "6.70e-07 V below the on-chip VQ (ss_cold)"),
                                          ("6.7e-07", "3.3e-07", "6.70e-07 V below the on-chip VQ (tt)")])
def test_vq_alone_worst_both_orders(tree, tt, ss, want):
    for corner, v in (("tt", tt), ("ss_cold", ss)):
        (tree[1] / "spec" / "modes_vq_slow" / corner / "post.log").write_text(f"vq_alone_anode_below_vq_v = {v}\n")
    assert want in gen(tree)


def test_table_cells_escaped_pipe():
    assert datasheet.table_cells(r"| the largest \|current\| | at most 10 | 0.02 |") == \
        ["the largest |current|", "at most 10", "0.02"]


def test_records_name_their_runs(tree):
    root = tree[0]
    (root / "docs" / "linearity.md").write_text("# Count rate\n\nGenerated by `make linearity`, "
                                                "2026-01-01, commit abc (model/linearity.py).\n")
    text = gen(tree)
    assert ("The count-rate curve and its table, from the run docs/linearity.md names: "
            "Generated by `make linearity`, 2026-01-01, commit abc (model/linearity.py).") in text
    assert "The jitter histogram: docs/jitter.md is not there, so its run is not named." in text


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


def test_fo4_record_in_deviations(tree):
    text = gen(tree)
    sec = text[text.index("### The quench driver's taper"):]
    # the record's rows as it gives them, the product's before the copy's
    assert "| IN rising -> GQ falling | 0.111 | 0.222 |" in sec
    assert "| IN falling -> GQ rising | 0.333 | 0.444 |" in sec
    assert sec.index("0.111") < sec.index("0.333")


@pytest.mark.parametrize("body", ["# no table here\n", "| figure (ns) | a | b |\n|---|---|---|\n| x | 0.1 | fast |\n"])
def test_fo4_record_garbled_fails(tree, body):
    (tree[0] / "docs" / "deviation_fo4.md").write_text(body)
    with pytest.raises(datasheet.DatasheetError, match="deviation_fo4"):
        gen(tree)


def test_fo4_record_missing_fails(tree):
    os.remove(tree[0] / "docs" / "deviation_fo4.md")
    with pytest.raises(datasheet.DatasheetError, match="deviation_fo4"):
        gen(tree)


def test_count_rate_per_corner(tree):
    text = gen(tree)
    sec = text[text.index("### Count rate (model)"):]
    assert "| tt | 2.82 | 0.321 | 10.0 | 20.0 | 15.4 | 17.9 | 20.4 | 50.0 |" in sec
    assert "| ss_cold | 4.19 | 0.321 | 10.0 | 20.0 | 15.4 | 17.9 | 20.4 | 66.7 |" in sec


def test_count_rate_figure_missing_fails(tree):
    log = tree[1] / "spec" / "model" / "ss_cold" / "command.log"
    log.write_text(log.read_text().replace("sat_count_h1_mcps = 66.67\n", ""))
    with pytest.raises(datasheet.DatasheetError, match="sat_count_h1_mcps"):
        gen(tree)


def test_headroom_known_and_said_when_absent(tree):
    run = tree[1]
    t = run / "spec" / "thresh" / "tt" / "run.log"
    t.write_text(t.read_text() + "trip_v = 0.603\nsense_dyn_v = 0.911\nheadroom_dyn_v = 0.308\n")
    e = run / "spec" / "event" / "tt" / "post.log"
    e.write_text(e.read_text() + "sense_1ns_v = 0.878\n")
    text = gen(tree)
    # SENSE above the trip in the event: 0.878 - 0.603 = 0.275 V (not the sum, not the ramp's)
    assert "| tt | 0.603 | 0.470 | 0.911 | 0.308 | 0.878 | 0.275 |" in text
    # ss_cold's runs print no such figure: said, not a zero
    assert "| ss_cold | not printed in this run |" in text
