"""layout/estimates.py: the estimate capacitors out of the LVS schematic, into the extraction."""
import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
spec = importlib.util.spec_from_file_location("estimates", os.path.join(ROOT, "layout", "estimates.py"))
est = importlib.util.module_from_spec(spec)
spec.loader.exec_module(est)

PARAMS = {"kp": "2e-3", "kf": "kp/1e-3"}   # kf = 2 at "typical"


def case(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def test_lvs_netlist_drops_only_ideal_capacitors():
    lvs, caps = est.split_caps(case("est_cell.spice"), "est_cell")
    assert [est.words(s)[0] for s in caps] == ["CJ", "CW"]
    lines = lvs.splitlines()
    assert not [l for l in lines if l[:1] in "Cc"]
    assert "+ m=1" not in lines                                  # CJ's continuation went with it
    assert "XC1 G VSS sky130_fd_pr__cap_mim_m3_1" in lvs          # the kit's capacitor stays
    assert "+ ad=0.29 as=0.29" in lvs                            # continuations stay with their device


def test_extracted_gets_readable_values_known_answer():
    _, caps = est.split_caps(case("est_cell.spice"), "est_cell")
    text = est.with_caps(case("est_cell_ext.spice"), "est_cell", caps, PARAMS)
    lines = text.splitlines()
    # typical value: 10e-12 * 2e-3 * 0.5 + 4e-6 * 1e-10 * 2 = 1e-14 + 8e-16 = 1.08e-14
    assert "CJ A B 1.08e-14 m='(10e-12*kp*0.5 + 4e-6*1e-10*kf)/1.08e-14'" in lines
    assert "CW B VSS 2f" in lines                                # a number passes unchanged
    assert lines.index("CW B VSS 2f") < lines.index(".ends est_cell")
    assert "Cw1 B VSS 3.2e-16" in lines


def test_kit_typical_pw_dnw():
    kit = est.kit_typical()
    assert est.evaluate("sw_pw_dnw_cj", kit) == pytest.approx(3.824e-4)
    assert est.evaluate("sw_func_pw_dnw_cj", kit) == pytest.approx(1.0)


def test_capacitor_on_inner_node_fails():
    bad = case("est_cell.spice").replace("CW B VSS 2f", "CW G VSS 2f")
    with pytest.raises(est.EstimateError, match="not a port"):
        est.split_caps(bad, "est_cell")


def test_unknown_parameter_fails():
    _, caps = est.split_caps(case("est_cell.spice"), "est_cell")
    with pytest.raises(est.EstimateError, match="unknown parameter"):
        est.with_caps(case("est_cell_ext.spice"), "est_cell", caps, {"kp": "2e-3"})


def test_missing_files_fail(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(est.EstimateError, match="missing file"):
        est.main(["estimates.py", "lvs", "sense"])
    os.makedirs("build/xschem")
    with open("build/xschem/est_cell.spice", "w") as f:
        f.write(case("est_cell.spice"))
    with pytest.raises(est.EstimateError, match="missing file: build/extracted/est_cell.spice"):
        est.main(["estimates.py", "extracted", "est_cell"])


def test_garbled_netlist_fails():
    with pytest.raises(est.EstimateError, match="no .subckt"):
        est.split_caps("CJ A B 1f\n", "est_cell")


def test_number_known_answers_and_garbage():
    assert est.number("3.8077k") == pytest.approx(3807.7)
    assert est.number("2e-15") == pytest.approx(2e-15)
    assert est.number("1meg") == pytest.approx(1e6)
    assert est.number("0.29") == pytest.approx(0.29)
    with pytest.raises(est.EstimateError, match="not a SPICE number"):
        est.number("{cj}")
