import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import lvs_netlist  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "lvs_netlist")


def test_known_answer():
    text, dropped = lvs_netlist.build(CASE, leaves=["inv"], top_cell="top",
                           xschem_dir=os.path.join(CASE, "xschem"))
    with open(os.path.join(CASE, "expected.spice")) as fh:
        assert text == fh.read()
    assert dropped == ["inv/CL", "top/cw_m"]


def test_missing_leaf_fails(tmp_path):
    shutil.copytree(CASE, tmp_path / "c")
    os.remove(tmp_path / "c" / "xschem" / "inv.spice")
    with pytest.raises(lvs_netlist.NetlistError, match="missing netlist"):
        lvs_netlist.build(str(tmp_path / "c"), leaves=["inv"], top_cell="top",
                          xschem_dir=str(tmp_path / "c" / "xschem"))


def test_leaf_without_its_subckt_fails(tmp_path):
    shutil.copytree(CASE, tmp_path / "c")
    (tmp_path / "c" / "xschem" / "inv.spice").write_text("* garbled\nR1 a b 1k\n")
    with pytest.raises(lvs_netlist.NetlistError, match="no .subckt inv"):
        lvs_netlist.build(str(tmp_path / "c"), leaves=["inv"], top_cell="top",
                          xschem_dir=str(tmp_path / "c" / "xschem"))


def test_command_fails_loudly_on_missing_file(tmp_path):
    r = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "lvs_netlist.py"),
                        "--root", str(tmp_path)], capture_output=True, text=True)
    assert r.returncode != 0
    assert "missing netlist" in r.stderr
    assert not (tmp_path / "build" / "lvs").exists()
