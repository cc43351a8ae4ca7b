"""Known-answer tests of the rch_fall bench's placement figure
(benches/rch_fall_post.py): photon 2's onset against RCH's fall through
VDD/2 on synthetic waveforms, its sign, the nearest fall picked in both
orders, and runs that lack an onset, the fall or their input."""
import os

import numpy as np
import pytest

import rch_fall_post

VDD = 1.62
NS = 1e-9
T = np.arange(0, 100e-9, 5e-12)


def iav(onsets):
    """Branch current: 0, then 2 mA from each onset for 3 ns (the onset is
    where it passes the 100 uA threshold: the step's 10 ps ramp puts that
    0.5 ps after the ramp's start)."""
    i = np.zeros_like(T)
    for t0 in onsets:
        ramp = np.clip((T - t0 * NS) / (10e-12), 0, 1) * 2e-3
        i = np.where((T >= t0 * NS) & (T < (t0 + 3) * NS), ramp, i)
    return i


def rch(falls, rise=20.0):
    """RCH high from `rise` ns, a 100 ps fall at each time in falls (rising
    again 2 ns later, but for the last)."""
    pts = [(0, 0), (rise, 0), (rise + 0.1, VDD)]
    for k, f in enumerate(sorted(falls)):
        pts += [(f - 0.05, VDD), (f + 0.05, 0)]
        if k < len(falls) - 1:
            pts += [(f + 2, 0), (f + 2.1, VDD)]
    pts += [(100, pts[-1][1])]
    ts, vs = zip(*pts)
    return np.interp(T, np.array(ts) * NS, vs)


def test_offset_known_and_sign():
    t2, tr = rch_fall_post.rch_offset(T, rch([30.0, 66.3]), iav([50.0, 66.0]), VDD)
    assert abs((t2 - tr) / NS - (-0.3)) < 0.002
    t2, tr = rch_fall_post.rch_offset(T, rch([30.0, 66.3]), iav([50.0, 66.5]), VDD)
    assert abs((t2 - tr) / NS - 0.2) < 0.002


def test_fall_before_photon_1_is_not_taken():
    # a fall at 49 ns lies before photon 1's onset: only 66.3 may be taken
    t2, tr = rch_fall_post.rch_offset(T, rch([49.0, 66.3]), iav([50.0, 51.0]), VDD)
    assert abs(tr / NS - 66.3) < 0.002


@pytest.mark.parametrize("onset2, want", [(66.0, 66.3), (60.2, 60.0)])
def test_nearest_fall_in_both_orders(onset2, want):
    _, tr = rch_fall_post.rch_offset(T, rch([60.0, 66.3]), iav([50.0, onset2]), VDD)
    assert abs(tr / NS - want) < 0.002


def test_one_onset_or_no_fall_fails():
    with pytest.raises(ValueError, match="onsets"):
        rch_fall_post.rch_offset(T, rch([66.3]), iav([50.0]), VDD)
    with pytest.raises(ValueError, match="never falls"):
        rch_fall_post.rch_offset(T, rch([30.0]), iav([50.0, 66.0]), VDD)


def test_post_fails_on_missing_or_garbled_input(tmp_path):
    (tmp_path / "run.sp").write_text("* deck\n.param vdd=1.62 vq=5.25 toff=-0.2\n")
    with pytest.raises(SystemExit, match="rch_fall_post"):
        rch_fall_post.main([str(tmp_path)])
    (tmp_path / "rch_fall.raw").write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 5\n"
                                            b"Variables:\n\t0\ttime\ttime\nBinary:\n\x00\x01")
    with pytest.raises(SystemExit, match="rch_fall_post"):
        rch_fall_post.main([str(tmp_path)])
    os.remove(tmp_path / "run.sp")
    with pytest.raises(SystemExit, match="rch_fall_post"):
        rch_fall_post.main([str(tmp_path)])
