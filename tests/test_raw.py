import os
import shutil
import subprocess

import numpy as np
import pytest

from measure import raw

HERE = os.path.dirname(os.path.abspath(__file__))


@pytest.fixture(scope="module")
def rc_run(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed: the raw reader cannot be tested")
    d = tmp_path_factory.mktemp("rc")
    shutil.copy(os.path.join(HERE, "cases", "rc_step.sp"), d)
    subprocess.run(["ngspice", "-b", "rc_step.sp"], cwd=d, check=True, capture_output=True)
    return d


@pytest.mark.parametrize("name", ["rc_step.raw", "rc_step_ascii.raw"])
def test_rc_known_answer(rc_run, name):
    data = raw.read_raw(os.path.join(rc_run, name))
    t, v = data["time"], data["v(out)"]
    # one time constant after the step the output is at 1 - 1/e
    assert np.interp(2.0e-9, t, v) == pytest.approx(1 - np.exp(-1), abs=0.01)
    assert np.interp(0.9e-9, t, v) == pytest.approx(0.0, abs=1e-6)


def test_binary_current_sign(rc_run):
    data = raw.read_raw(os.path.join(rc_run, "rc_step.raw"))
    # the source delivers current: ngspice gives it negative, 1 mA at the step
    i = data["i(v1)"]
    assert np.min(i) == pytest.approx(-1e-3, rel=0.05)


def test_missing_file_fails(tmp_path):
    with pytest.raises(raw.RawError):
        raw.read_raw(str(tmp_path / "nothing.raw"))


def test_cut_short_fails(rc_run, tmp_path):
    blob = open(os.path.join(rc_run, "rc_step.raw"), "rb").read()
    bad = tmp_path / "cut.raw"
    bad.write_bytes(blob[: len(blob) - 100])
    with pytest.raises(raw.RawError):
        raw.read_raw(str(bad))


def test_garbled_header_fails(tmp_path):
    bad = tmp_path / "bad.raw"
    bad.write_bytes(b"Title: x\nNo. Variables: 3\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\nBinary:\n")
    with pytest.raises(raw.RawError):
        raw.read_raw(str(bad))


def test_node_and_current_lookup(rc_run):
    data = raw.read_raw(os.path.join(rc_run, "rc_step.raw"))
    assert np.interp(2.0e-9, data["time"], raw.node(data, "out")) == pytest.approx(0.632, abs=0.01)
    assert np.all(raw.node(data, "0") == 0)
    assert np.min(raw.current(data, "v1")) == pytest.approx(-1e-3, rel=0.05)
    with pytest.raises(raw.RawError):
        raw.node(data, "nowhere")
    with pytest.raises(raw.RawError):
        raw.current(data, "vnone")
