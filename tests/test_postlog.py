"""benches/measure/postlog.py: the one reader of a run's post.log."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
from measure import postlog  # noqa: E402


class Bad(Exception):
    pass


def write(tmp_path, text):
    p = tmp_path / "post.log"
    p.write_text(text)
    return str(p)


def test_reads_figures_misses_notes(tmp_path):
    p = write(tmp_path, "note: a note\nok = 0\nquench_ns = 2.5e-0\n\nmiss: photon 2\nstress_v = -5.25\n")
    figs, misses, notes = postlog.read(p, "x", Bad)
    assert figs == {"ok": 0.0, "quench_ns": 2.5, "stress_v": -5.25}
    assert misses == ["photon 2"] and notes == ["a note"]


@pytest.mark.parametrize("text", ["ok = 1\nGarbled line\n", "ok = nan\n", "ok = inf\n", "ok = 1.2.3\n"])
def test_garbled_fails(tmp_path, text):
    with pytest.raises(Bad, match="^x: "):
        postlog.read(write(tmp_path, text), "x", Bad)


def test_missing_file_fails(tmp_path):
    with pytest.raises(Bad, match="cannot read"):
        postlog.read(str(tmp_path / "none.log"), "x", Bad)
