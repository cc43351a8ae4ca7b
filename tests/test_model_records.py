"""The model's record generators end to end (model/linearity.py,
model/poisson.py): a known fit gives the rule's figures in its table; a
missing or garbled input exits non-zero and writes nothing."""
import json
import os
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "model")


def run(script, *args):
    return subprocess.run([sys.executable, os.path.join(ROOT, "model", script), *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True, timeout=600)


def test_linearity_table_of_a_known_fit(tmp_path):
    # fit_tt.json: t_req 0.692, t_open 1.5 + t_req, REL -> GR 2.5, GR -> DOUT
    # 0.8: the held count's DOUT at 3.992 ns after the epoch, captured at 10
    # (the tail's edge at reset code 0), the next epoch at 15: 66.67 Mcps
    png, md = tmp_path / "l.png", tmp_path / "l.md"
    p = run("linearity.py", os.path.join(CASES, "fit_tt.json"), png, md)
    assert p.returncode == 0, p.stderr
    text = md.read_text()
    assert "| the epoch -> DOUT of a held count | 3.992 | sum |" in text
    assert "| the window S (any reset code) | 1.000 | rule |" in text
    assert "| 1 | " in text and " | 15.00 | " in text and "| 66.67 |" in text
    assert "drawn top's extraction" in text
    assert png.stat().st_size > 1000


def test_linearity_with_garbled_points_writes_nothing(tmp_path):
    pts = tmp_path / "p.json"
    pts.write_text(json.dumps({"holdoff_code": 1, "reset_code": 0, "pulse_s": 0.5e-9, "run": "x",
                               "points": [{"rate_hz": 3e7}]}))
    png, md = tmp_path / "l.png", tmp_path / "l.md"
    p = run("linearity.py", os.path.join(CASES, "fit_tt.json"), png, md, pts)
    assert p.returncode != 0
    assert not png.exists() and not md.exists()
    p = run("linearity.py", os.path.join(CASES, "fit_no_top.json"), png, md)
    assert p.returncode != 0
    assert not png.exists() and not md.exists()


def test_poisson_without_its_model_run_writes_nothing(tmp_path):
    out = tmp_path / "points.json"
    p = run("poisson.py", tmp_path, out)                  # no model_fit.json there
    assert p.returncode != 0
    assert not out.exists()
    shutil.copy(os.path.join(CASES, "fit_tt.json"), tmp_path / "model_fit.json")
    p = run("poisson.py", tmp_path, out)                  # no header.spice, cells.spice
    assert p.returncode != 0
    assert not out.exists()
