"""The crossings table: known answer, both verdicts, a missing value fails."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "benches", "crossings"))
import table  # noqa: E402

CFG = """kind = "models"
[[corner]]
name = "a"
[[corner]]
name = "b"
[[spec]]
name = "lo"
figure = "x.v"
max = 1.0
unit = "V"
[[spec]]
name = "hi"
figure = "x.w"
min = 2.0
"""


def make(tmp_path, rows):
    (tmp_path / "c.toml").write_text(CFG)
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + rows)
    return str(tmp_path), str(tmp_path / "c.toml")


def test_known_answer_both_verdicts(tmp_path):
    run, cfg = make(tmp_path, "lo,a,0.5,V,s\nlo,b,1.5,V,s\nhi,a,2.5,,s\nhi,b,1.0,,s\n")
    corners, rows, values = table.load(run, cfg)
    out = tmp_path / "o.md"
    assert table.write(corners, rows, values, str(out), "R") == 2
    text = out.read_text()
    assert "| lo | x.v | <= 1 | 0.5 V met | 1.5 V MISSED |" in text
    assert "| hi | x.w | >= 2 | 2.5 met | 1 MISSED |" in text


def test_missing_value_fails(tmp_path):
    run, cfg = make(tmp_path, "lo,a,0.5,V,s\nlo,b,0.5,V,s\nhi,a,2.5,,s\n")
    with pytest.raises(SystemExit):
        table.load(run, cfg)


def test_garbled_value_fails(tmp_path):
    run, cfg = make(tmp_path, "lo,a,oops,V,s\n")
    with pytest.raises(SystemExit):
        table.load(run, cfg)
