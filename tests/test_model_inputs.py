"""The model's readers: SPICE text, ngspice logs, the fit file, the jitter
run, and the bench's own failure without its inputs."""
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from measure import raw  # noqa: E402
from model import bench, jitter, runinfo, spice  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "model")


def case(name):
    return open(os.path.join(CASES, name)).read()


@pytest.mark.parametrize("text,value", [("2k", 2e3), ("100u", 1e-4), ("1p", 1e-12),
                                        ("1meg", 1e6), ("20", 20.0), ("1.25pF", 1.25e-12),
                                        ("3m", 3e-3), ("-4e-3", -4e-3)])
def test_spice_numbers(text, value):
    assert spice.number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["x", "", "{cj}", "two_k"])
def test_spice_number_garbled(text):
    with pytest.raises(spice.SpiceError):
        spice.number(text)


def test_subckt_params_of_the_named_subckt():
    p = spice.subckt_params(case("spad_params.sp"), "spad")
    assert p == pytest.approx({"cj": 1e-12, "rs": 2e3, "vbd": 20.0, "ilatch": 1e-4, "tst": 20e-12})
    with pytest.raises(spice.SpiceError):
        spice.subckt_params(case("spad_params.sp"), "nosuch")
    with pytest.raises(spice.SpiceError):
        spice.subckt_params(case("spad_garbled.sp"), "spad")


def test_the_bench_reads_the_spad_bench_model():
    k = bench.bench_constants()
    assert k["r_s_ohm"] == pytest.approx(2e3) and k["c_j_f"] == pytest.approx(1e-12)
    assert k["v_ex_v"] == pytest.approx(4.0) and k["i_latch_a"] == pytest.approx(100e-6)


def test_device_line_with_continuation():
    nodes, model, params = spice.device_line(case("netlist.spice"), "XQSW")
    assert nodes == ["ANODE", "gq", "VQ", "VQ"]
    assert model == "sky130_fd_pr__pfet_g5v0d10v5"
    assert "w=8" in params and "ps=10.3625" in params and "mult=8" in params
    with pytest.raises(spice.SpiceError):
        spice.device_line(case("netlist_two_qsw.spice"), "XQSW")
    with pytest.raises(spice.SpiceError):
        spice.device_line(case("netlist.spice"), "XNOSUCH")


def test_switch_line_in_the_extraction_or_the_schematic():
    name, nodes, model, params = spice.switch_line(case("netlist.spice"), ("XQSW", "XMQSW"))
    assert (name, model) == ("XQSW", "sky130_fd_pr__pfet_g5v0d10v5") and "mult=8" in params
    name, nodes, model, _ = spice.switch_line(case("netlist.spice"), ("XRSW", "XMRSW"))
    assert (name, model) == ("XRSW", "sky130_fd_pr__nfet_g5v0d10v5")
    name, nodes, model, params = spice.switch_line(case("netlist_schematic.spice"), ("XQSW", "XMQSW"))
    assert (name, nodes) == ("XMQSW", ["ANODE", "GQ", "VQ", "VQ"])
    assert "as='int((nf+2)/2) * W/nf * 0.29'" in params            # the continuation joined
    name, _, model, _ = spice.switch_line(case("netlist_schematic.spice"), ("XRSW", "XMRSW"))
    assert (name, model) == ("XMRSW", "sky130_fd_pr__nfet_g5v0d10v5")
    # both names in one netlist, two of one name, or none: fail
    both = case("netlist.spice") + case("netlist_schematic.spice")
    with pytest.raises(spice.SpiceError):
        spice.switch_line(both, ("XQSW", "XMQSW"))
    with pytest.raises(spice.SpiceError):
        spice.switch_line(case("netlist_two_qsw.spice"), ("XQSW", "XMQSW"))
    with pytest.raises(spice.SpiceError):
        spice.switch_line(case("netlist_two_qsw.spice"), ("XRSW", "XMRSW"))


def test_log_errors_are_found():
    assert spice.check_log("Doing analysis\nNo. of Data Rows : 10\n") is None
    assert "timestep too small" in spice.check_log("x\ndoAnalyses: TRAN:  Timestep too small\n").lower()
    assert spice.check_log("Error: no such vector sl\n") is not None


def test_ngspice_run_of_a_garbled_deck_fails(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = tmp_path / "bad.sp"
    deck.write_text("bad\nR1 a 0 1k\nXU1 a b nosuch_subckt\n.op\n.end\n")
    with pytest.raises(spice.SpiceError):
        spice.run_ngspice(str(deck), str(tmp_path), timeout_s=60)


def test_fit_file_checks():
    d = runinfo.load_fit(os.path.join(CASES, "fit_tt.json"), "tt")
    assert d["params"]["v_ex_v"] == 4.0
    with pytest.raises(runinfo.FitFileError):
        runinfo.load_fit(os.path.join(CASES, "fit_ss_cold.json"), "tt")     # another corner
    with pytest.raises(runinfo.FitFileError):
        runinfo.load_fit(os.path.join(CASES, "fit_no_reset.json"), "tt")    # a parameter missing
    with pytest.raises(runinfo.FitFileError):
        runinfo.load_fit(os.path.join(CASES, "fit_no_edges.json"), "tt")    # no delays of the edge rule
    with pytest.raises(runinfo.FitFileError):
        runinfo.load_fit(os.path.join(CASES, "fit_garbled_edge.json"), "tt")  # a delay as text
    with pytest.raises(runinfo.FitFileError):
        runinfo.load_fit(os.path.join(CASES, "fit_earlier_rule.json"), "tt")  # RCH -> GR, not REL -> GR
    with pytest.raises(runinfo.FitFileError):
        runinfo.load_fit(os.path.join(CASES, "fit_no_top.json"), "tt")      # which top, unsaid
    with pytest.raises(runinfo.FitFileError):
        runinfo.load_fit(os.path.join(CASES, "fit_garbled_top.json"), "tt")  # an unknown top
    with pytest.raises(runinfo.FitFileError):
        runinfo.load_fit(os.path.join(CASES, "nothing.json"), "tt")
    with pytest.raises(runinfo.FitFileError):
        runinfo.load_fit(os.path.join(CASES, "jitter_run.txt"), "tt")        # not JSON


def test_fit_run_names_its_top():
    d = runinfo.load_fit(os.path.join(CASES, "fit_tt.json"), "tt")
    assert "drawn top's extraction" in runinfo.fit_run(d, "x.json")
    assert "--schematic" not in runinfo.fit_run(d, "x.json")
    assert runinfo.fit_top(d, short=True) == "extracted top"
    d["run"]["top"] = "schematic"
    assert "schematic top" in runinfo.fit_top(d)
    assert runinfo.fit_top(d, short=True) == "schematic top"
    assert "--samples 0 --schematic`" in runinfo.fit_run(d, "x.json")


def test_jitter_figures_and_referral():
    f = jitter.figures_of_log(case("jitter_run.txt"), ("rms_ps", "vbias_v"))
    assert f == {"rms_ps": 0.5, "vbias_v": 0.6}
    with pytest.raises(jitter.JitterInputError):
        jitter.figures_of_log(case("jitter_run_nofigure.txt"), ("rms_ps", "vbias_v"))
    with pytest.raises(jitter.JitterInputError):
        jitter.figures_of_log("rms_ps = nan\nvbias_v = 0.6\n", ("rms_ps", "vbias_v"))
    v_ex, r, c = jitter.bench_anode(case("jitter_deck.sp"))
    assert (v_ex, r, c) == pytest.approx((4.0, 2e3, 1.25e-12))
    # 0.5 ps at a slope of (4 - 0.6) / 2.5 ns = 1.36 V/ns: 0.68 mV
    assert jitter.sigma_v(0.5e-12, v_ex, 0.6, r, c) == pytest.approx(0.68e-3, rel=1e-9)


def test_bench_without_signoff_fails_with_no_figure(tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF")}
    p = subprocess.run([sys.executable, os.path.join(ROOT, "model", "bench.py")], cwd=ROOT,
                       env=env, capture_output=True, text=True)
    assert p.returncode != 0
    assert " = " not in p.stdout


def test_bench_with_a_missing_netlist_fails(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "h.spice"),
               SIGNOFF_NETLIST=str(tmp_path / "none.spice"), SIGNOFF_CORNER="tt",
               SIGNOFF_VDD="1.8", SIGNOFF_VQ="5.0")
    p = subprocess.run([sys.executable, os.path.join(ROOT, "model", "bench.py")], cwd=ROOT,
                       env=env, capture_output=True, text=True)
    assert p.returncode != 0
    assert " = " not in p.stdout


def test_reference_without_its_raw_fails(tmp_path):
    with pytest.raises(raw.RawError):
        bench.reference(str(tmp_path), bench.bench_constants(), 5.0)
