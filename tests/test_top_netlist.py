"""layout/top_netlist.py: the drawn top's simulation netlist from its extraction."""
import importlib.util
import os
import shutil

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "top_netlist")
spec = importlib.util.spec_from_file_location("top_netlist", os.path.join(ROOT, "layout", "top_netlist.py"))
top = importlib.util.module_from_spec(spec)
spec.loader.exec_module(top)


def project(tmp_path, extracted="extracted.spice"):
    """A project root holding the three inputs of build()."""
    for sub, name, src in (("build/extracted", "quench_fe.spice", extracted),
                           ("spice", "quench_fe.spice", "top.spice"),
                           ("build/xschem", "sense.spice", "sense.spice")):
        os.makedirs(tmp_path / sub, exist_ok=True)
        shutil.copy(os.path.join(CASES, src), tmp_path / sub / name)
    return str(tmp_path)


def device(text, name):
    lines = [l for l in text.splitlines() if l.split()[:1] == [name]]
    assert len(lines) == 1, (name, lines)
    w = lines[0].split()
    return w[1:5], dict(p.split("=", 1) for p in w[6:])


def test_fingers_merge_with_their_junctions_known_answer(tmp_path):
    text, merged, renames, caps = top.build(project(tmp_path))
    # the MOS capacitor X0 + X1: 3002 um2 and 18 um on vqd, split over 2 x (ad + as)
    nodes, p = device(text, "X0")
    assert nodes == ["vqd", "VSSQ", "vqd", "vqd"]
    assert (p["m"], p["mult"]) == ("2", "2")
    assert float(p["ad"]) == pytest.approx(750.5) and float(p["as"]) == pytest.approx(750.5)
    assert float(p["pd"]) == pytest.approx(4.5) and float(p["ps"]) == pytest.approx(4.5)
    assert "X1 " not in text
    # QSW's two fingers, drain and source swapped: each net keeps its own sums
    nodes, p = device(text, "XQSW")
    assert nodes == ["ANODE", "gq", "VQ", "VQ"]
    assert float(p["ad"]) == pytest.approx(2.0) and float(p["as"]) == pytest.approx(3.0)
    assert float(p["pd"]) == pytest.approx(6.0) and float(p["ps"]) == pytest.approx(7.0)
    assert (p["w"], p["l"], p["m"]) == ("8", "0.5", "2")
    assert sorted(merged) == [("X0", 2), ("X2", 2)]


def test_single_devices_and_other_lines_stay(tmp_path):
    text, _, renames, _ = top.build(project(tmp_path))
    assert renames == {"X2": "XQSW", "X4": "XRSW"}
    nodes, p = device(text, "XRSW")
    assert nodes == ["VSSQ", "gr", "ANODE", "VSS"] and "m" not in p and p["ad"] == "1"
    # different L: not parallel
    assert device(text, "X6")[1]["l"] == "0.5" and device(text, "X7")[1]["l"] == "0.4"
    assert "X5 vddd VSS sky130_fd_pr__cap_mim_m3_1 l=26 w=26" in text
    assert "C0 ANODE VSS 2e-15" in text


def test_sense_estimates_land_on_the_tops_nets(tmp_path):
    text, _, _, caps = top.build(project(tmp_path))
    assert caps[0] == "CPW_xsense SENSE VQ 5f m=1"
    name, a, b, value, mult = caps[1].split()
    assert (name, a, b) == ("CDN_xsense", "VQ", "VSS")
    typical = 2e-12 * top.estimates.evaluate("sw_dnw_sub_cj", top.estimates.kit_typical())
    assert float(value) == pytest.approx(typical, rel=1e-5)
    assert mult.startswith("m='(2e-12*sw_dnw_sub_cj)/")
    lines = text.splitlines()
    assert lines.index(caps[1]) < lines.index(".ends")


@pytest.mark.parametrize("old, new, message", [
    ("X4 VSSQ gr ANODE", "X4 VSSQ gq ANODE", "XRSW: 0 device groups"),      # no RSW
    ("X6 ANODE VDD sense sense", "X6 ANODE VDD sense", "3 terminals"),      # a garbled MOS
    ("w=6 l=0.5", "w=6 l=0.5 m=4", "multiplier"),                           # merged already
])
def test_a_bad_extraction_fails(tmp_path, old, new, message):
    root = project(tmp_path)
    path = os.path.join(root, "build", "extracted", "quench_fe.spice")
    text = open(path).read()
    assert old in text
    open(path, "w").write(text.replace(old, new))
    with pytest.raises(top.TopError, match=message):
        top.build(root)


def test_missing_extraction_fails(tmp_path):
    root = project(tmp_path)
    os.remove(os.path.join(root, "build", "extracted", "quench_fe.spice"))
    assert top.main(["--root", root]) == 1


def test_main_writes_the_netlist(tmp_path):
    root = project(tmp_path)
    assert top.main(["--root", root]) == 0
    text = open(os.path.join(root, "build", "extracted", "quench_fe_sim.spice")).read()
    assert text.startswith("* quench_fe: simulation netlist written by layout/top_netlist.py")
    assert text.count(".subckt quench_fe") == 1
