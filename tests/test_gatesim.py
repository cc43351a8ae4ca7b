"""tb/run_gatesim.sh, the gate-level run of the logic bench: it gives a
verdict only when the netlist copy, the compile and every SDF annotation
worked, and the bench catches a wrong netlist. Inputs: tests/cases/gatesim
(small structural netlists from the kit's cells and their SDF)."""
import os
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "gatesim")


def run(tmp_path, netlist, sdf):
    res = tmp_path / "results"
    res.mkdir()
    if netlist:
        shutil.copy(os.path.join(CASES, netlist), res / "6_final.v")
    env = dict(os.environ,
               GATESIM_RESULTS=str(res),
               GATESIM_SDF=os.path.join(CASES, sdf),
               GATESIM_BUILD=str(tmp_path / "build"))
    p = subprocess.run(["tb/run_gatesim.sh"], cwd=ROOT, env=env,
                       capture_output=True, text=True, timeout=300)
    return p, tmp_path / "build"


def test_wrong_netlist_is_caught(tmp_path):
    # rel follows det, rch and force tied low: thousands of mismatches
    p, build = run(tmp_path, "rel_follows_det.v", "rel_follows_det.sdf")
    assert p.returncode == 0, p.stderr
    lines = p.stdout.splitlines()
    assert len(lines) == 1 and lines[0].startswith("failures = ")
    assert int(lines[0].split("=")[1]) > 1000
    assert "reference" in p.stderr          # cycle compares, not only X checks
    # the port is escaped, the instance named after it is left alone
    copy = (build / "quench_timer_gl.v").read_text()
    assert " output \\force ;" in copy
    assert ".X(\\force ));" in copy
    assert "\\force$_buf_ " in copy and "\\\\force" not in copy


@pytest.mark.parametrize("netlist,sdf,why", [
    ("rel_follows_det.v", "missing.sdf", "missing"),
    (None, "rel_follows_det.sdf", "missing"),
    ("no_force.v", "rel_follows_det.sdf", "port force was not found"),
    ("rel_follows_det.v", "wrong_instance.sdf", "SDF annotation incomplete"),
    ("rel_follows_det.v", "truncated.sdf", "SDF annotation incomplete"),
])
def test_no_verdict(tmp_path, netlist, sdf, why):
    p, _ = run(tmp_path, netlist, sdf)
    assert p.returncode != 0
    assert "failures" not in p.stdout
    assert why in p.stderr
