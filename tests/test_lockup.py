"""Known-answer tests of the lock-up bench's figures (benches/measure/lockup.py,
benches/lockup_post.py) on synthetic waveforms: a working pixel, a pixel
that locks up after a photon early in RESET, swapped and doubled edges, and
runs that lack a case or their input."""
import os

import numpy as np
import pytest

import lockup_post
from measure import lockup, raw

VDD, VQ = 1.8, 5.0
NS = 1e-9
T = np.arange(0, 400e-9, 10e-12)


def pwl(points):
    ts, vs = zip(*points)
    return np.interp(T, np.array(ts) * NS, vs)


class Pixel:
    """Piecewise-linear waveforms of a pixel, event by event (times in ns)."""

    def __init__(self):
        self.anode, self.dout, self.rel, self.rch = [(0, 0)], [(0, 0)], [(0, 0)], [(0, 0)]
        self.gq, self.gr = [(0, VQ)], [(0, 0)]
        self.iav = np.zeros_like(T)
        self.ph = np.zeros_like(T)

    def photon(self, x, onset=True, hold_to=None):
        self.ph[(T >= x * NS) & (T < (x + 0.5) * NS)] = 1.0
        if onset:
            end = hold_to if hold_to is not None else x + 2.0
            self.iav[(T >= (x + 0.1) * NS) & (T < end * NS)] = 5e-3

    def armed_event(self, x, reset_len=5.0):
        """Photon at x; the anode crosses 0.5 V at x + 0.3, DOUT at x + 1.0,
        QSW on at x + 1.5 (dead 1.2 ns), release at x + 12: QSW off at
        x + 12.05, RSW on at x + 12.5 (dead 0.45 ns), anode down by x + 13,
        REL and RCH high for reset_len ns."""
        self.photon(x)
        self.anode += [(x + 0.1, 0), (x + 2.1, VQ), (x + 12.5, VQ), (x + 13, 0)]
        self.dout += [(x + 1.0, 0), (x + 1.1, VDD), (x + 12.2, VDD), (x + 12.3, 0)]
        self.gq += [(x + 1.5, VQ), (x + 1.6, 0), (x + 12.0, 0), (x + 12.1, VQ)]
        self.gr += [(x + 12.4, 0), (x + 12.6, VQ), (x + 12.0 + reset_len + 0.5, VQ),
                    (x + 12.0 + reset_len + 0.6, 0)]
        for s in (self.rel, self.rch):
            s += [(x + 12.0, 0), (x + 12.1, VDD), (x + 12.0 + reset_len, VDD),
                  (x + 12.1 + reset_len, 0)]

    def waves(self, case_edges):
        for lst in (self.anode, self.dout, self.rel, self.rch, self.gq, self.gr):
            lst.sort(key=lambda p: p[0])
            lst.append((400, lst[-1][1]))
        case = np.zeros_like(T)
        for k, e in enumerate(case_edges, 1):
            case[T >= e * NS] = k
        return {
            "t": T, "anode": pwl(self.anode), "dout": pwl(self.dout), "rel": pwl(self.rel),
            "rch": pwl(self.rch), "gq": pwl(self.gq), "gr": pwl(self.gr),
            "vq": np.full_like(T, VQ), "vssq": np.zeros_like(T), "iav": self.iav, "ph": self.ph,
            "iqsw": np.full_like(T, 1e-9), "irsw": np.full_like(T, 1e-9), "case": case,
        }


def working_case():
    """A at 20 ns (RESET 32-37 ns), B at 36 ns, 4 ns into the RESET: held
    until RSW lets go at 37.5 ns, then counted as an armed event would be
    (its DOUT at 38.5), C at 100 ns. Case from 0 to 150 ns."""
    p = Pixel()
    p.armed_event(20)
    # B: avalanche held through RSW, anode at 0.3 V (below the trip) from 36.1
    p.photon(36, hold_to=39.5)
    p.anode += [(36.1, 0), (36.3, 0.3), (37.6, 0.3), (39.6, VQ), (50, VQ), (50.5, 0)]
    p.dout += [(38.5, 0), (38.6, VDD), (49.7, VDD), (49.8, 0)]
    p.gq += [(38.8, VQ), (38.9, 0), (49.5, 0), (49.6, VQ)]
    p.gr += [(49.9, 0), (50.1, VQ), (55.0, VQ), (55.1, 0)]
    for s in (p.rel, p.rch):
        s += [(49.5, 0), (49.6, VDD), (54.5, VDD), (54.6, 0)]
    p.armed_event(100)
    return p.waves([150, 160])


def test_working_case_known_answer():
    w = working_case()
    ok, f, misses, notes = lockup.judge_case(w, 0, 150 * NS, VDD, VQ, ["armed", "reset", "armed"])
    assert misses == [] and ok == 1
    assert (f["photons"], f["avalanches"], f["dout_rises"]) == (3, 3, 3)
    # the longest dead time is an armed photon's: the anode past 0.5 V at
    # x + 0.3 ns to QSW's gate drive past 1 V at x + 1.52 ns, 1.22 ns; not
    # B's (anode past 0.5 V at 37.69 ns, QSW on at 38.82 ns: 1.13 ns) nor a
    # release's (QSW off at 32.08 ns, RSW on at 32.44 ns: 0.36 ns)
    assert f["dead_ns"] == pytest.approx(1.22, abs=0.03)
    assert notes == []
    place = lockup.reset_place(w, 0, 150 * NS, VDD)
    assert place[0] == pytest.approx(36 - 32.05, abs=0.02)    # after REL's rise (50 %)
    assert place[1] == pytest.approx(37.05 - 36, abs=0.02)    # before REL's fall
    assert place[2] == pytest.approx(37.05 - 36, abs=0.02)    # before RCH's fall


def lockup_case():
    """As the working case but B locks the pixel: held at 0.7 V through RSW,
    then, RSW off at 37.55 ns, the anode rises to 4 V with both switches off
    and no DOUT; C at 60 ns finds the avalanche running; the gate releases
    the pixel at 100 ns (QSW on), and the case ends armed."""
    p = Pixel()
    p.armed_event(20)
    p.photon(36, hold_to=101.0)
    p.anode += [(36.1, 0), (36.3, 0.7), (37.6, 0.7), (39.6, 4.0), (100.0, 4.0), (100.5, VQ),
                (120.0, VQ), (120.5, 0)]
    p.photon(60, onset=False)
    p.gq += [(100.0, VQ), (100.1, 0), (120.0, 0), (120.1, VQ)]
    p.gr += [(120.2, 0), (120.4, VQ), (125.0, VQ), (125.1, 0)]
    for s in (p.rel, p.rch):
        s += [(99.9, 0), (100.0, VDD), (125.0, VDD), (125.1, 0)]
    return p.waves([150, 160])


def test_lockup_case_fails_with_its_dead_time():
    w = lockup_case()
    ok, f, misses, notes = lockup.judge_case(w, 0, 150 * NS, VDD, VQ, ["armed", "reset", "armed"])
    assert ok == 0
    # RSW's gate drive falls below 1 V at 37.5 + 0.1 * 4 / 5 = 37.58 ns, QSW's
    # rises past 1 V at 100.02 ns: 62.4 ns
    assert f["dead_ns"] == pytest.approx(62.44, abs=0.05)
    assert any("both switches off" in m and "62.4 ns" in m for m in misses)
    assert any("0 DOUT rises, not 1" in m for m in misses)
    assert any("photon 3 (armed)" in m and "anode not below 0.25 V" in m for m in misses)
    assert (f["photons"], f["avalanches"], f["dout_rises"]) == (3, 2, 1)


def test_dead_intervals_worst_in_both_orders():
    """Two intervals, 1.5 ns and 6 ns; the worst is found whichever comes first."""
    def make(first, second):
        gq = np.full_like(T, VQ)          # QSW off throughout
        gr = np.zeros_like(T)             # RSW off throughout
        an = np.zeros_like(T)
        an[(T >= 10 * NS) & (T < (10 + first) * NS)] = 2.0
        an[(T >= 50 * NS) & (T < (50 + second) * NS)] = 2.0
        return lockup.dead_intervals(T, an, gq, gr, np.full_like(T, VQ), np.zeros_like(T),
                                     0, 100 * NS)
    for a, b in ((1.5, 6.0), (6.0, 1.5)):
        iv = make(a, b)
        lengths = [(e - s) / NS for s, e in iv]
        assert lengths == pytest.approx([a, b], abs=0.02)
    # an interval open at the window's end ends there
    iv = lockup.dead_intervals(T, np.full_like(T, 2.0), np.full_like(T, VQ), np.zeros_like(T),
                               np.full_like(T, VQ), np.zeros_like(T), 30 * NS, 40 * NS)
    assert len(iv) == 1 and (iv[0][1] - iv[0][0]) / NS == pytest.approx(10.0, abs=0.02)
    with pytest.raises(ValueError):
        lockup.dead_intervals(T, T, T, T, T, T, 40 * NS, 30 * NS)


def test_either_switch_on_ends_dead_time():
    an = np.full_like(T, 2.0)
    on_q = np.zeros_like(T)                      # QSW on: gate at 0
    iv = lockup.dead_intervals(T, an, on_q, np.zeros_like(T), np.full_like(T, VQ),
                               np.zeros_like(T), 0, 100 * NS)
    assert iv == []
    iv = lockup.dead_intervals(T, an, np.full_like(T, VQ), np.full_like(T, VQ),
                               np.full_like(T, VQ), np.zeros_like(T), 0, 100 * NS)
    assert iv == []


def test_doubled_and_missing_dout():
    w = working_case()
    # a second DOUT for photon A (a false count, 8 ns after the first)
    w2 = dict(w)
    extra = np.zeros_like(T)
    extra[(T >= 29.0 * NS) & (T < 29.2 * NS)] = VDD
    w2["dout"] = np.maximum(w["dout"], extra)
    # DOUT of A already high there: make the second a separate rise
    w2["dout"][(T >= 28.8 * NS) & (T < 29.0 * NS)] = 0.0
    ok, _, misses, _ = lockup.judge_case(w2, 0, 150 * NS, VDD, VQ, ["armed", "reset", "armed"])
    assert ok == 0 and any("2 DOUT rises, not 1" in m for m in misses)
    # B's DOUT removed: B's avalanche is not counted
    w3 = dict(w)
    w3["dout"] = np.where((T > 38 * NS) & (T < 50 * NS), 0.0, w["dout"])
    ok, f, misses, _ = lockup.judge_case(w3, 0, 150 * NS, VDD, VQ, ["armed", "reset", "armed"])
    assert ok == 0 and f["dout_rises"] == 2
    assert any(m.startswith("avalanche at 36.") and "0 DOUT rises" in m for m in misses)


def test_dout_before_avalanche_is_a_miss():
    """Swapped edge: a DOUT rise before the case's first avalanche."""
    w = working_case()
    w2 = dict(w)
    w2["dout"] = w["dout"].copy()
    w2["dout"][(T >= 5 * NS) & (T < 6 * NS)] = VDD
    ok, _, misses, _ = lockup.judge_case(w2, 0, 150 * NS, VDD, VQ, ["armed", "reset", "armed"])
    assert ok == 0 and any("before the case's first avalanche" in m for m in misses)


def test_reset_photon_without_avalanche_is_a_note():
    p = Pixel()
    p.armed_event(20)
    p.photon(33, onset=False)               # the anode still above V_EX: no avalanche
    p.armed_event(100)
    w = p.waves([150, 160])
    ok, f, misses, notes = lockup.judge_case(w, 0, 150 * NS, VDD, VQ, ["armed", "reset", "armed"])
    assert ok == 1 and misses == []
    assert f["avalanches"] == 2 and f["dout_rises"] == 2
    assert any("photon 2 (in RESET)" in n and "no avalanche" in n for n in notes)


def test_missing_photon_and_case_not_armed():
    w = working_case()
    ok, _, misses, _ = lockup.judge_case(w, 0, 150 * NS, VDD, VQ, ["armed", "reset", "armed", "armed"])
    assert ok == 0 and any("3 photons, 4 planned" in m for m in misses)
    # a case that ends while REL is high does not end armed
    ok, _, misses, _ = lockup.judge_case(w, 0, 53 * NS, VDD, VQ, ["armed", "reset"])
    assert ok == 0 and any("does not end armed" in m for m in misses)


def test_overlap_and_shoot_through():
    w = dict(working_case())
    w["gr"] = w["gr"].copy()
    w["gr"][(T >= 25 * NS) & (T < 25.5 * NS)] = VQ     # RSW on while QSW on
    w["iqsw"] = np.where((T >= 25 * NS) & (T < 25.5 * NS), 1e-3, 1e-9)
    w["irsw"] = w["iqsw"]
    ok, _, misses, _ = lockup.judge_case(w, 0, 150 * NS, VDD, VQ, ["armed", "reset", "armed"])
    assert ok == 0
    assert "switches overlap" in misses
    assert any("shoot-through" in m for m in misses)


def test_run_must_show_every_case_and_the_end():
    w = dict(working_case())
    # only cases 0 and 1: the plan has 0-11 and the end marker 12
    with pytest.raises(ValueError, match="planned"):
        lockup_post.judge_run(w, VDD, VQ)


def test_run_known_answer_over_cases():
    """Every planned case and the end marker, each a working or a locked
    case's copy laid end to end in time: the figures add up and the worst
    dead time is named."""
    good, bad, ref = working_case(), lockup_case(), reference_case()
    n = len(lockup.PLAN) + 1
    locked = [c for c, v in lockup.PLAN.items() if v[:2] == (3, "early")]
    src = [ref if c in lockup.PLAN and lockup.PLAN[c][1] == "reference"
           else bad if c in locked else good for c in range(n)]
    w = {"t": np.concatenate([T + k * 400e-9 for k in range(n)]),
         "case": np.concatenate([np.full(len(T), float(k)) for k in range(n)])}
    for key in good:
        if key not in w:
            w[key] = np.concatenate([s[key] for s in src])
    lines, figs = lockup_post.judge_run(w, VDD, VQ)
    assert figs["code0_ok"] == 1 and figs["code3_ok"] == 0 and figs["ok"] == 0
    assert figs["code3_early_ok"] == 0 and figs["code0_early_ok"] == 1
    assert figs["dead_ns"] == pytest.approx(62.44, abs=0.05)
    assert "note: the longest time with both switches off and the anode up is in code3_early" in lines
    # 2 references with one photon, 9 working cases with 3, one locked with 3
    assert figs["photons"] == 2 + 10 * 3
    assert figs["avalanches"] == 2 + 9 * 3 + 2
    assert figs["dout_rises"] == 2 + 9 * 3 + 1
    assert any(x.startswith("code3_early_dead_ns = 62.4") for x in lines)


def reference_case():
    """One armed photon after power-up: REL high until 5 ns (OFF, RESET)."""
    p = Pixel()
    p.rel = [(0, VDD), (5.0, VDD), (5.1, 0)]
    p.armed_event(20)
    return p.waves([150, 160])


def test_post_fails_on_missing_or_garbled_raw(tmp_path, monkeypatch):
    (tmp_path / "run.sp").write_text("* deck\n.param vdd=1.8 vq=5.0\n")
    with pytest.raises(SystemExit, match="lockup_post"):
        lockup_post.main([str(tmp_path)])
    (tmp_path / "lockup.raw").write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 5\nVariables:\n"
                                          b"\t0\ttime\ttime\nBinary:\n\x00\x01")
    with pytest.raises(SystemExit, match="lockup_post"):
        lockup_post.main([str(tmp_path)])
    os.remove(tmp_path / "run.sp")
    with pytest.raises(SystemExit, match="lockup_post"):
        lockup_post.main([str(tmp_path)])


def test_blip_that_never_latched_is_a_note():
    """A reset photon whose branch current passes I_latch for 30 ps only (its
    tail meets the diode's rise through breakdown) is no avalanche: a note,
    no miss; held for 0.5 ns without a DOUT it is an avalanche, and a miss."""
    def case(hold_ns):
        p = Pixel()
        p.armed_event(20)
        p.ph[(T >= 33 * NS) & (T < 33.5 * NS)] = 1.0
        p.iav[(T >= 33.4 * NS) & (T < (33.4 + hold_ns) * NS)] = 124e-6
        p.armed_event(100)
        return p.waves([150, 160])
    ok, f, misses, notes = lockup.judge_case(case(0.03), 0, 150 * NS, VDD, VQ,
                                             ["armed", "reset", "armed"])
    assert misses == [] and ok == 1 and f["avalanches"] == 2
    assert any("fell back within 0.2 ns" in n and "33.4" in n for n in notes)
    ok, f, misses, notes = lockup.judge_case(case(0.5), 0, 150 * NS, VDD, VQ,
                                             ["armed", "reset", "armed"])
    assert ok == 0 and f["avalanches"] == 3
    assert any(m.startswith("avalanche at 33.4") and "0 DOUT rises" in m for m in misses)


def test_held_onsets_in_both_orders():
    """A held avalanche and a blip, whichever comes first."""
    for first, second in ((2.0, 0.03), (0.03, 2.0)):
        iav = np.zeros_like(T)
        iav[(T >= 10 * NS) & (T < (10 + first) * NS)] = 1e-3
        iav[(T >= 50 * NS) & (T < (50 + second) * NS)] = 1e-3
        held, blips = lockup.held_onsets(T, iav, 0, 100 * NS)
        long_at, short_at = (10, 50) if first > second else (50, 10)
        assert [round(x / NS) for x in held] == [long_at]
        assert [round(x / NS) for x in blips] == [short_at]
