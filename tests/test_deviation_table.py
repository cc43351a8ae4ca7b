"""The stated deviation's table (benches/deviation/table.py): known figures
side by side, the copy's misses written down as results, the dynamic
headroom joined at the same corner, and every kind of missing or garbled
run folder failing."""
import importlib.util
import os
import shutil

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# loaded by path under its own name: benches/crossings and benches/vex have a table.py too
_spec = importlib.util.spec_from_file_location(
    "deviation_table", os.path.join(ROOT, "benches", "deviation", "table.py"))
table = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(table)

CORNERS = ["tt", "ss_cold"]
SUPPLY = {"tt": (1.8, 5.0), "ss_cold": (1.62, 4.75)}
BASE_EVENT = {"ok": 1, "quench_ns": 1.99, "reset_ns": 2.45, "charge_pc": 2.59, "loop_ns": 1.55,
              "quench_in_reset_ns": 2.62, "sense_1ns_v": 1.37}
BASE_THRESH = {"vth_anode_v": 0.574, "trip_v": 0.574, "clamp_v": 1.225, "trip_margin_v": 0.651,
               "track_v": 0.790, "sense_dyn_v": 1.212, "headroom_dyn_v": 0.638}
# ss_cold: the product meets the quench time in RESET, the copy misses it,
# its quench time and the trip margin (a known answer, not the circuit's figures)
FIGS = {
    ("product", "ss_cold"): ({"quench_in_reset_ns": 2.95, "quench_ns": 3.10, "loop_ns": 2.40,
                              "charge_pc": 3.4, "sense_1ns_v": 0.80},
                             {"trip_v": 0.60, "clamp_v": 1.00, "trip_margin_v": 0.40,
                              "sense_dyn_v": 0.70, "headroom_dyn_v": 0.10, "vth_anode_v": 0.60}),
    ("copy", "ss_cold"): ({"ok": 0, "quench_in_reset_ns": 4.31, "quench_ns": 4.20, "loop_ns": 2.75,
                           "charge_pc": 3.62, "sense_1ns_v": 0.78},
                          {"trip_v": 0.88, "clamp_v": 1.00, "trip_margin_v": 0.12,
                           "sense_dyn_v": 0.72, "headroom_dyn_v": -0.16, "vth_anode_v": 0.90}),
}
MISS = "photon 2: not quenched within 4 ns of its onset"


def make_side(root, side, device):
    spec = root / "spec"
    rows = ["row,where,value,unit,netlist"]
    for c in CORNERS:
        ev, th = dict(BASE_EVENT), dict(BASE_THRESH)
        if (side, c) in FIGS:
            ev.update(FIGS[(side, c)][0])
            th.update(FIGS[(side, c)][1])
        vdd, vq = SUPPLY[c]
        deck = f"* run at {c}\n.param vdd=1.8 vq=5.0\n.param vdd={vdd}\n.param vq={vq}\n"
        for bench, cell, name in (("event", "quench_fe", "X789 xsense_x sense VSS VSS"),
                                  ("thresh", "sense", "X11 x SENSE VSS VSS")):
            d = spec / bench / c
            d.mkdir(parents=True)
            (d / "run.sp").write_text(deck)
            (d / "cells.spice").write_text(
                f"* The cells of bench {bench}\n* {cell}, extracted by the project\n"
                f"{name} sky130_fd_pr__{device} ad=1.943 pd=13.98 w=6.7 l=0.15\n"
                "X12 y x VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 w=0.5 l=0.15\n")
        post = ["photon2_onset_ns = 62.8", "note: 183 5 V devices judged for stress"]
        if ev["ok"] == 0:
            post.append(f"miss: {MISS}")
        post += [f"{k} = {v}" for k, v in ev.items()]
        (spec / "event" / c / "post.log").write_text("\n".join(post) + "\n")
        log = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
               "m_vth               =  5.740652e-01"] + [f"{k} = {v}" for k, v in th.items()]
        (spec / "thresh" / c / "run.log").write_text("\n".join(log) + "\n")
        rows += [f"function,{c},{float(ev['ok'])},,configured",
                 f"review_f5_tracking,{c},{th['track_v']},V,configured"]
    (spec / "values.csv").write_text("\n".join(rows) + "\n")


@pytest.fixture
def runs(tmp_path):
    p, c = tmp_path / "product", tmp_path / "copy"
    make_side(p, "product", "nfet_01v8_lvt")
    make_side(c, "copy", "nfet_01v8")
    return p, c


def test_known_table(runs, tmp_path):
    p, c = runs
    data = table.load(str(p), str(c), CORNERS)
    assert data["copy"]["ss_cold"]["event"]["ok"] == 0
    assert data["copy"]["ss_cold"]["misses"] == [MISS]
    assert data["product"]["tt"]["kind_event"] == "extracted"
    md = tmp_path / "deviation.md"
    copy_only = table.write(str(md), "R-test", data, CORNERS, table.bounds())
    # gating bounds only: the stretch rows (loop delay, charge) are marked, not counted
    assert copy_only == ["ss_cold event.ok (function)",
                         "ss_cold event.quench_in_reset_ns (quench_time_in_reset)",
                         "ss_cold event.quench_ns (quench_time)",
                         "ss_cold thresh.trip_margin_v (trip_margin)"]
    text = md.read_text()
    assert "run: R-test." in text
    assert ("| ss_cold | event.quench_in_reset_ns | <= 4 ns (quench_time_in_reset) | 2.950 | "
            "4.310 (missed) | +1.360 |") in text
    assert "| ss_cold | event.ok | >= 1 (function) | 1 | 0 (missed) | -1 |" in text
    assert "| ss_cold | event.loop_ns | <= 1.75 ns (review_f8_loop_delay, stretch) | 2.400 (missed) |" in text
    # the headline row is judged at tt only, the trip margin at ss_cold only
    assert "| tt | event.quench_ns | <= 4 ns (quench_time); <= 3 ns (quench_time_headline) |" in text
    assert "| ss_cold | event.quench_ns | <= 4 ns (quench_time) | 3.100 | 4.200 (missed) |" in text
    assert "| tt | thresh.trip_margin_v | - | 0.651 | 0.651 | +0.000 |" in text
    assert "| ss_cold | thresh.trip_margin_v | >= 0.15 V (trip_margin) | 0.400 | 0.120 (missed) |" in text
    assert f"- ss_cold, copy: {MISS}" in text
    assert "Missed by both: none." in text
    # H5: event's SENSE less thresh's trip at the same corner and side
    assert "| ss_cold | product | 1.000 | 0.600 | 0.400 | 0.700 | 0.100 | 0.800 | 0.200 |" in text
    assert "| ss_cold | copy | 1.000 | 0.880 | 0.120 | 0.720 | -0.160 | 0.780 | -0.100 |" in text


def test_figure_not_printed_is_a_result(runs, tmp_path):
    """A copy whose loop delay was not measured prints '-', and a gating
    bound on a figure not printed counts as missed."""
    p, c = runs
    log = c / "spec" / "event" / "ss_cold" / "post.log"
    log.write_text("".join(l for l in log.read_text().splitlines(True) if not l.startswith("quench_ns")))
    data = table.load(str(p), str(c), CORNERS)
    md = tmp_path / "d.md"
    copy_only = table.write(str(md), "R", data, CORNERS, table.bounds())
    assert "ss_cold event.quench_ns (quench_time)" in copy_only
    assert "| ss_cold | event.quench_ns | <= 4 ns (quench_time) | 3.100 | - (missed) | - |" in md.read_text()


def test_swapped_sides_fail(runs):
    """The product's folder given as the copy: its threshold nfet is the
    low-Vt device, so the run is not the copy's."""
    p, c = runs
    with pytest.raises(SystemExit, match="not the copy's nfet_01v8"):
        table.load(str(p), str(p), CORNERS)
    with pytest.raises(SystemExit, match="not the product's nfet_01v8_lvt"):
        table.load(str(c), str(c), CORNERS)


def test_missing_run_fails(runs):
    p, c = runs
    shutil.rmtree(c / "spec" / "thresh" / "ss_cold")
    with pytest.raises(SystemExit, match="no thresh run at ss_cold"):
        table.load(str(p), str(c), CORNERS)


def test_missing_folder_fails(runs, tmp_path):
    p, _ = runs
    with pytest.raises(SystemExit):
        table.load(str(p), str(tmp_path / "nowhere"), CORNERS)


def test_crashed_event_fails(runs):
    p, c = runs
    (c / "spec" / "event" / "tt" / "post.log").unlink()
    with pytest.raises(SystemExit, match="cannot read"):
        table.load(str(p), str(c), CORNERS)


def test_no_event_ok_fails(runs):
    p, c = runs
    (c / "spec" / "event" / "tt" / "post.log").write_text("note: nothing\n")
    with pytest.raises(SystemExit, match="no event.ok"):
        table.load(str(p), str(c), CORNERS)


def test_unparsed_line_fails(runs):
    p, c = runs
    log = p / "spec" / "event" / "tt" / "post.log"
    log.write_text(log.read_text() + "Traceback (most recent call last):\n")
    with pytest.raises(SystemExit, match="unparsed"):
        table.load(str(p), str(c), CORNERS)


def test_ok_zero_without_a_reason_fails(runs):
    p, c = runs
    log = c / "spec" / "event" / "ss_cold" / "post.log"
    log.write_text(log.read_text().replace(f"miss: {MISS}\n", ""))
    with pytest.raises(SystemExit, match="0 misses"):
        table.load(str(p), str(c), CORNERS)


def test_thresh_figure_missing_fails(runs):
    p, c = runs
    log = c / "spec" / "thresh" / "tt" / "run.log"
    log.write_text(log.read_text().replace("sense_dyn_v = 1.212\n", ""))
    with pytest.raises(SystemExit, match="no sense_dyn_v"):
        table.load(str(p), str(c), CORNERS)


def test_wrong_corner_deck_fails(runs):
    p, c = runs
    d = c / "spec" / "event" / "ss_cold" / "run.sp"
    d.write_text(d.read_text().replace(".param vdd=1.62", ".param vdd=1.8"))
    with pytest.raises(SystemExit, match="not corner ss_cold"):
        table.load(str(p), str(c), CORNERS)


def test_values_disagree_fails(runs):
    p, c = runs
    v = c / "spec" / "values.csv"
    v.write_text(v.read_text().replace("function,ss_cold,0.0", "function,ss_cold,1.0"))
    with pytest.raises(SystemExit, match="values.csv gives function"):
        table.load(str(p), str(c), CORNERS)


def test_two_threshold_nfets_fail(runs):
    p, c = runs
    f = c / "spec" / "event" / "tt" / "cells.spice"
    f.write_text(f.read_text() + "X790 a b VSS VSS sky130_fd_pr__nfet_01v8 w=6.7 l=0.15\n")
    with pytest.raises(SystemExit, match="2 threshold nfets"):
        table.load(str(p), str(c), CORNERS)


def test_patch_changes_mn_only():
    """The copy's patch: MN's symbol and model in the schematic, MN's device
    in the layout script, nothing else; its first lines say what it is."""
    text = open(os.path.join(ROOT, "benches", "deviation", "mn_nfet_01v8.patch")).read()
    assert text.startswith("A copy of the design with the specification's device")
    assert "Not a fault and not a product option" in text
    removed = [l for l in text.splitlines() if l.startswith("-") and not l.startswith("---")]
    added = [l for l in text.splitlines() if l.startswith("+") and not l.startswith("+++")]
    assert any("name=MN L=0.15 W=6.7" in l and "nfet_01v8_lvt" in l for l in removed)
    assert any("name=MN L=0.15 W=6.7" in l and "model=nfet_01v8 " in l and "lvt" not in l for l in added)
    assert any("mos18 MN  nfet_01v8_lvt 6.7 0.15" in l for l in removed)
    assert any("mos18 MN  nfet_01v8     6.7 0.15" in l for l in added)
    for dev in ("model=nfet_01v8_lvt", "nfet_01v8_lvt.sym", "mos18 MN  nfet_01v8_lvt"):
        assert not any(dev in l for l in added)
