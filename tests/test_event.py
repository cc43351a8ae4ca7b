"""Known-answer tests of the event figures on synthetic waveforms."""
import numpy as np
import pytest

from measure import event, netlist

VDD, VQ = 1.8, 5.0
T = np.arange(0, 160e-9, 5e-12)
NS = 1e-9


def pwl(points):
    ts, vs = zip(*points)
    return np.interp(T, np.array(ts) * NS, vs)


def build(q1=2.0, q3=2.5, rst=1.0, photons=4, overlap=False, dout_extra=False, shoot=False,
          g2=65.5, g4=124.0):
    """Four events, the event bench's order: onsets 50 (armed), 64 (in
    photon 1's RESET, held down until GR falls at g2), 105 (armed), 122 (in
    photon 3's RESET tail, held down until GR falls at g4).
    q1, q3: onset to anode at VQ (linear ramp); rst: anode fall time; the
    photons in RESET ramp to VQ in 2 ns from GR's fall."""
    on = [50.0, 64.0, 105.0, 122.0][:photons]
    rel_up = [61.0, 80.0, 116.0, 135.0]
    rel = [(0, 1.8), (30, 1.8), (30.1, 0)]
    for r in rel_up:
        rel += [(r, 0), (r + 0.1, 1.8), (r + 5, 1.8), (r + 5.1, 0)]
    anode = [(0, 0), (50, 0), (50 + q1, VQ), (61.5, VQ), (61.5 + rst, 0)]
    anode += [(g2, 0), (g2 + 2, VQ), (80.5, VQ), (80.5 + rst, 0)]
    anode += [(105, 0), (105 + q3, VQ), (116.5, VQ), (116.5 + rst, 0)]
    anode += [(g4, 0), (g4 + 2, VQ), (135.5, VQ), (135.5 + rst, 0), (160, 0)]
    dout = [(0, 0)]
    for a, b in ((51.5, 61.5), (g2 + 0.5, 80.5), (106.5, 116.5), (g4 + 0.5, 135.5)):
        dout += [(a, 0), (a + 0.1, 1.8), (b, 1.8), (b + 0.1, 0)]
    if dout_extra:
        dout += [(145, 0), (145.1, 1.8), (146, 1.8), (146.1, 0)]
    dout += [(160, 0)]
    gr = [(0, 0), (25, 0), (25.1, 5), (30, 5), (30.1, 0)]
    for r in rel_up:
        g_on = r + 1.0 if not overlap else r - 0.5
        g_off = {61.0: g2, 116.0: g4}.get(r, r + 6)
        gr += [(g_on, 0), (g_on + 0.1, 5), (g_off - 0.1, 5), (g_off, 0)]
    gr += [(160, 0)]
    gq = [(0, 0), (25, 0), (25.1, VQ)]
    for a, b in ((50.5, 61.5), (g2 + 0.2, 80.5), (105.5, 116.5), (g4 + 0.2, 135.5)):
        gq += [(a, VQ), (a + 0.1, 0), (b, 0), (b + 0.1, VQ)]
    gq += [(160, VQ)]
    iav = np.zeros_like(T)
    for a, b in ((50.0, 51.0), (64.0, g2 + 0.5), (105.0, 106.0), (122.0, g4 + 0.5))[:photons]:
        iav[(T >= a * NS) & (T < b * NS)] = 2e-3
    # energy: photon 3's window, 104 ns to photon 4's onset less 0.1 ns
    ivq = np.where((T >= 105 * NS) & (T < 107 * NS), 1e-3, 0.0)
    # switch currents: QSW charges the anode, RSW discharges it; with
    # shoot=True both carry 0.5 mA at once for 1 ns at 90 ns
    iqsw = np.where((T >= 50 * NS) & (T < 51 * NS), 10e-3, 1e-9)
    irsw = np.where((T >= 62 * NS) & (T < 63 * NS), 10e-3, 1e-9)
    if shoot:
        both = (T >= 90 * NS) & (T < 91 * NS)
        iqsw = np.where(both, 0.5e-3, iqsw)
        irsw = np.where(both, -0.5e-3, irsw)
    return {
        "t": T, "anode": pwl(anode), "dout": pwl(dout), "rel": pwl(rel), "gr": pwl(gr),
        "gq": pwl(gq), "vq": np.full_like(T, VQ), "vssq": np.zeros_like(T),
        "sense": np.where(pwl(anode) > 1, 1.0, 0.0), "iav": iav,
        "ivdd": np.zeros_like(T), "ivq": ivq, "iqsw": iqsw, "irsw": irsw,
    }


def test_known_figures():
    fig, ph, misses = event.analyse(build(q1=2.0, q3=2.5), VDD, VQ, holdoff=2)
    assert misses == []
    assert fig["ok"] == 1
    # anode crosses VQ - 0.3 at 4.7/5 of its ramp
    assert fig["quench_ns"] == pytest.approx(2.5 * 0.94, abs=0.01)
    assert ph[0]["quench_ns"] == pytest.approx(2.0 * 0.94, abs=0.01)
    # release at REL's 50 % point (r + 0.05); anode falls 5 -> 0.25 V at 0.95 of 1 ns after r + 0.5
    assert fig["reset_ns"] == pytest.approx(0.5 - 0.05 + 0.95, abs=0.01)
    assert fig["charge_pc"] == pytest.approx(2.0, rel=0.01)
    assert fig["energy_pj"] == pytest.approx(10.0, rel=0.01)
    assert fig["sense_peak_v"] == pytest.approx(1.0)
    assert fig["overlap_ns"] == 0
    # GQ falls at onset + 0.5 ns (photon 1) and + 0.5 ns (photon 3), 0.1 ns edges
    assert fig["loop_ns"] == pytest.approx(0.5 + 0.1 * 0.6 / 5.0, abs=0.01)
    # photon 2: GR crosses 1.0 V at 65.5 - 0.1 x 1/5 ns, DOUT VDD/2 at 66.05 ns
    assert ph[1]["dout_after_gr_ns"] == pytest.approx(66.05 - 65.48, abs=0.005)
    # the photons in RESET, from their onsets: 64 -> 65.5 + 2 x 4.7/5 ns, and
    # 122 -> 124 + 2 x 4.7/5 ns; the larger is photon 4's
    assert ph[1]["quench_ns"] == pytest.approx(1.5 + 1.88, abs=0.01)
    assert ph[3]["quench_ns"] == pytest.approx(2.0 + 1.88, abs=0.01)
    assert fig["quench_in_reset_ns"] == pytest.approx(3.88, abs=0.01)
    # charge: 2 mA for 1 ns armed; in RESET 2 mA until GR's fall + 0.5 ns
    assert fig["charge_in_reset_pc"] == pytest.approx(2.0 * 2.5, rel=0.01)


def test_slow_quench_in_reset_fails_ok():
    """Photon 2 held down until GR falls at 67 ns: quenched 4.88 ns after
    its onset, over 4.0 ns, though only 1.88 ns after GR's fall."""
    fig, ph, misses = event.analyse(build(g2=67.0), VDD, VQ, holdoff=2)
    assert fig["quench_in_reset_ns"] == pytest.approx(4.88, abs=0.01)
    assert fig["ok"] == 0 and "photon 2: not quenched within 4 ns of its onset" in misses


@pytest.mark.parametrize("g2,g4,want", [(65.8, 124.5, 2.5 + 1.88), (66.0, 123.5, 2.0 + 1.88)])
def test_quench_in_reset_worst_in_both_orders(g2, g4, want):
    fig, ph, _ = event.analyse(build(g2=g2, g4=g4), VDD, VQ, holdoff=2)
    assert fig["quench_in_reset_ns"] == pytest.approx(want, abs=0.01)
    assert fig["quench_ns"] == pytest.approx(2.5 * 0.94, abs=0.01)


def test_quench_in_reset_needs_every_photon():
    fig, _, misses = event.analyse(build(photons=3), VDD, VQ, holdoff=2)
    assert "quench_in_reset_ns" not in fig and fig["ok"] == 0
    assert any("3 avalanche onsets, not 4" in m for m in misses)


@pytest.mark.parametrize("q1,q3", [(3.0, 1.5), (1.5, 3.0)])
def test_worst_photon_in_both_orders(q1, q3):
    fig, _, _ = event.analyse(build(q1=q1, q3=q3), VDD, VQ, holdoff=2)
    assert fig["quench_ns"] == pytest.approx(3.0 * 0.94, abs=0.01)


@pytest.mark.parametrize("q1,q3,low", [(2.0, 2.5, 2), (2.5, 2.0, 0)])
def test_sense_1ns_known_and_both_orders(q1, q3, low):
    """SENSE 1 ns after the anode passes VDD (review H5), the lower of
    photons 1 and 3. With SENSE = anode / 5 and a linear ramp to VQ in q ns:
    the anode passes 1.8 V at 1.8 / 5 q, 1 ns later it is (1.8 / 5 + 1 / q) x 5."""
    w = build(q1=q1, q3=q3)
    w["sense"] = w["anode"] / 5.0
    fig, ph, misses = event.analyse(w, VDD, VQ, holdoff=2)
    assert misses == []
    want = {q: (1.8 / 5.0 + 1.0 / q) for q in (q1, q3)}
    assert ph[0]["sense_1ns_v"] == pytest.approx(want[q1], abs=0.002)
    assert ph[2]["sense_1ns_v"] == pytest.approx(want[q3], abs=0.002)
    assert "sense_1ns_v" not in ph[1] and "sense_1ns_v" not in ph[3]
    assert fig["sense_1ns_v"] == pytest.approx(ph[low]["sense_1ns_v"])
    assert fig["sense_1ns_v"] == pytest.approx(1.8 / 5.0 + 1.0 / 2.5, abs=0.002)


def test_sense_1ns_needs_both_photons():
    fig, _, _ = event.analyse(build(photons=2), VDD, VQ, holdoff=2)
    assert "sense_1ns_v" not in fig


def test_slow_quench_fails_ok():
    fig, _, misses = event.analyse(build(q1=4.5), VDD, VQ, holdoff=2)
    assert fig["ok"] == 0
    assert any("photon 1: not quenched" in m for m in misses)


def test_missing_photon_fails_ok():
    fig, _, misses = event.analyse(build(photons=2), VDD, VQ, holdoff=2)
    assert fig["ok"] == 0
    assert "quench_ns" not in fig


def test_extra_dout_and_overlap_fail_ok():
    fig, _, misses = event.analyse(build(dout_extra=True), VDD, VQ, holdoff=2)
    assert fig["ok"] == 0 and any("DOUT rises" in m for m in misses)
    fig, _, misses = event.analyse(build(overlap=True), VDD, VQ, holdoff=2)
    assert fig["ok"] == 0 and fig["overlap_ns"] > 0.4


def test_shoot_through_fails_ok():
    fig, _, _ = event.analyse(build(), VDD, VQ, holdoff=2)
    assert fig["shoot_ua"] == pytest.approx(0.001, abs=1e-6)
    fig, _, misses = event.analyse(build(shoot=True), VDD, VQ, holdoff=2)
    assert fig["shoot_ua"] == pytest.approx(500.0) and fig["ok"] == 0
    assert any("shoot-through" in m for m in misses)


def test_inverted_dout_fails_ok():
    w = build()
    w["dout"] = 1.8 - w["dout"]
    fig, _, _ = event.analyse(w, VDD, VQ, holdoff=2)
    assert fig["ok"] == 0


def test_missing_waveform_fails():
    w = build()
    del w["gr"]
    with pytest.raises(KeyError):
        event.analyse(w, VDD, VQ, holdoff=2)


def test_stress_known_and_both_orders():
    t = np.zeros(3)
    waves = {"g1": np.array([0, 5.2, 0.0]), "s1": t, "d1": np.array([0, 0.5, 0]), "b1": t,
             "g2": np.array([0, 1.0, 0.0]), "s2": np.array([0, 4.0, 0]), "d2": t,
             "b2": np.array([0, 6.0, 0.0])}
    devs = [("x.a", "nfet_g5v0d10v5", ["d1", "g1", "s1", "b1"]),
            ("x.b", "pfet_g5v0d10v5", ["d2", "g2", "s2", "b2"])]
    for order in (devs, devs[::-1]):
        v, name, pair = event.stress(None, order, waves.__getitem__)
        assert (v, name, pair) == (pytest.approx(5.2), "x.a", "gs")
    with pytest.raises(ValueError):
        event.stress(None, [], waves.__getitem__)


NET = """
.subckt inv A Y VDD VSS
XM1 Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ nf=1 as = {W * 0.29}
XM2 Y A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1
.ends
.subckt top IN OUT VDD VSS
x1 IN mid VDD VSS inv
x2 mid OUT VDD VSS inv
.ends
"""


def test_netlist_flatten_known():
    devs = netlist.devices_of(NET, "xdut", ["a", "y", "vdd", "0"], "top", "g5v0d10v5")
    assert devs == [
        ("xdut.x1.xm1", "sky130_fd_pr__nfet_g5v0d10v5", ["xdut.mid", "a", "0", "0"]),
        ("xdut.x2.xm1", "sky130_fd_pr__nfet_g5v0d10v5", ["y", "xdut.mid", "0", "0"]),
    ]


def test_netlist_garbled_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.parse_subckts(".subckt a x y\nx1 x y b\n")
    with pytest.raises(netlist.NetlistError):
        netlist.flatten(netlist.parse_subckts(NET), "x", ["a"], "top")


def test_supply_ring_known_answer():
    """A 40 mV peak-to-peak ring after photon 1, 10 mV after photon 2, and a
    2.05 V power-up overshoot: each window sees its own ring only."""
    t = np.arange(0, 100e-9, 10e-12)
    v = np.full_like(t, 1.8)
    v[(t > 5e-9) & (t < 6e-9)] = 2.05
    ring1 = (t > 30e-9) & (t < 40e-9)
    v[ring1] += 0.02 * np.sin(2 * np.pi * 785e6 * t[ring1])
    ring2 = (t > 62e-9) & (t < 70e-9)
    v[ring2] += 0.005 * np.sin(2 * np.pi * 785e6 * t[ring2])
    pp, top = event.supply_ring(t, v, [30e-9, 60e-9])
    assert pp[0] == pytest.approx(0.040, abs=1e-3)
    assert pp[1] == pytest.approx(0.010, abs=1e-3)
    assert top == pytest.approx(2.05, abs=1e-6)
    # unordered onsets give the same windows in time order
    assert event.supply_ring(t, v, [60e-9, 30e-9])[0] == pp


def test_supply_ring_needs_photons_inside_the_run():
    t = np.arange(0, 10e-9, 10e-12)
    v = np.full_like(t, 1.8)
    with pytest.raises(ValueError):
        event.supply_ring(t, v, [])
    with pytest.raises(ValueError):
        event.supply_ring(t, v, [0.5e-9])
    with pytest.raises(ValueError):
        event.supply_ring(t, v[:-1], [5e-9])
