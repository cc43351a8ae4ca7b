#!/usr/bin/env python3
"""The `model` command bench (architecture, "Benches"): block runs of the
top at the corner fit the model's parameters; one photon from the armed
state on the transistors is the reference; the model's own event
(model/equations.py) is compared with it.

Run by signoff once per corner (`signoff help spec`, "Scripts"): it starts
in the project's root with SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_CORNER, SIGNOFF_VDD and SIGNOFF_VQ set, writes its decks into
SIGNOFF_DIR (from model/decks/), runs ngspice on each (one thread), and
prints `name = number` lines. Also writes SIGNOFF_DIR/model_fit.json (the
fitted parameters and the figures), which `make linearity` and
`make jitter` read. A failed simulation, measure or fit exits non-zero and
prints no figure. The netlist is the drawn top's extraction, or with
`signoff sim --schematic` the schematic top (build/lvs/quench_fe.spice): the
switches are found by either's names (XQSW or XMQSW, XRSW or XMRSW).

Decks: trip.sp (DC: V_trip), qsw.sp (DC: QSW's I-V, the device copied),
rsw.sp (DC: RSW's I-V at full gate drive, the device copied: R_on at the
held avalanche's current), blocks.sp (transient: C_a, delays, gate edge,
reset time, and an avalanche held from the re-bias until the release),
photon.sp (transient: photon 1 with the SPAD bench model).

The count rule on the clock's edges (model/equations.py) takes, at the
corner: the routed timer's delay (the corner's {timer_delay},
build/rtl/timer_delay.spice at SIGNOFF_VDD) and, from blocks.sp's held
release, REL's request -> the anode below V_EX (the SPAD re-biased: the
window opens), REL's request -> GR falling through 1.0 V by DONE (the
release: the window closes) and GR's fall -> DOUT of the avalanche held
until then (the equations' estimate from I_held R_on is printed beside it
as gr_dout_eq_ns). The figures reset_dout_ns, reset_capture_ns,
reset_edge_margin_ns and dead_reset_h1_ns are the held count's (an arrival
in RESET held through RSW), under the names docs/datasheet.py reads; each
is timed from the epoch, REL's rising clock edge.
"""
import datetime
import json
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

from measure import deck as deckmod, event as eventmod, raw  # noqa: E402
from model import equations as eq, fit, runinfo, spice  # noqa: E402

DECKS = os.path.join(ROOT, "model", "decks")
# times of the block deck (model/decks/blocks.sp), seconds: the probe's
# passive rise; the idle release (REL and RCH rise at 50 ns, REL falls at 55);
# the held release (REL and RCH rise at 72 ns with the probe on) to the end
PROBE_ON, PROBE_OFF = 40e-9, 46e-9
IDLE_FROM, IDLE_TO = 49e-9, 55e-9
HELD_FROM, BLOCKS_END = 71e-9, 82e-9
QSW_NAMES, RSW_NAMES = ("XQSW", "XMQSW"), ("XRSW", "XMRSW")
DECK_NAMES = ("trip", "qsw", "rsw", "blocks", "photon")
TIMER_DELAY = os.path.join(ROOT, "build", "rtl", "timer_delay.spice")


def env(name):
    v = os.environ.get(name)
    if not v:
        raise fit.FitError(f"{name} is not set: run under signoff (signoff sim ... model)")
    return v


def bench_constants():
    """The SPAD bench model's parameters (benches/spad.sp) and the event
    bench's excess bias (benches/event.sp), read from those files."""
    spad = spice.subckt_params(open(os.path.join(ROOT, "benches", "spad.sp")).read(), "spad")
    ev = open(os.path.join(ROOT, "benches", "event.sp")).read()
    return {"c_j_f": spad["cj"], "r_s_ohm": spad["rs"], "v_bd_v": spad["vbd"],
            "i_latch_a": spad["ilatch"], "v_ex_v": deckmod.param(ev, "vex")}


def write_decks(folder, fields):
    """The decks into folder, their fields filled; a raw file left by an
    earlier run there is removed first (no stale figure)."""
    for name in DECK_NAMES:
        stale = os.path.join(folder, name + ".raw")
        if os.path.exists(stale):
            os.remove(stale)
        text = open(os.path.join(DECKS, name + ".sp")).read()
        for key, val in fields.items():
            text = text.replace(key, val)
        if re.search(r"@[A-Z]+@", text):
            raise fit.FitError(f"{name}.sp: a field is left unfilled")
        with open(os.path.join(folder, name + ".sp"), "w") as f:
            f.write(text)
    # ngspice reads .spiceinit from the folder it runs in
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")


def fit_parameters(folder, k, vdd, vq):
    """Every model parameter from the block runs' raw files in folder."""
    p = dict(k)
    p["vq_v"], p["vdd_v"] = vq, vdd
    p["v_tp_v"] = eventmod.VTP_QSW
    d = raw.read_raw(os.path.join(folder, "trip.raw"))
    p["v_trip_v"] = fit.trip_v(raw.node(d, "anode"), raw.node(d, "xdut.detb"), vdd)

    d = raw.read_raw(os.path.join(folder, "qsw.raw"))
    v_sd, v_sg, i = fit.switch_table(raw.node(d, "qd"), raw.node(d, "qg"),
                                     raw.current(d, "vqd"), vq)
    p["switch"] = eq.SwitchIV(v_sd, v_sg, i)

    b = raw.read_raw(os.path.join(folder, "blocks.raw"))
    t = b["time"]
    an, anode = raw.node(b, "an"), raw.node(b, "anode")
    v_sg_w = raw.node(b, "vqp") - raw.node(b, "xdut.gq")
    t_on_abs = fit.first_edge(fit.crossings(t, v_sg_w, p["v_tp_v"], "rise"), PROBE_ON, PROBE_OFF,
                          "QSW onset")
    # the passive rise: from the probe's step to 0.1 ns before QSW conducts
    tau = fit.passive_tau_s(t, an, PROBE_ON + 25e-12, p["v_ex_v"], t_on_abs - 0.1e-9)
    p["tau_s"] = tau
    p["c_a_f"] = tau / p["r_s_ohm"]
    (p["t_trip_probe_s"], p["t_dout_delay_s"], p["t_loop_s"],
     p["t_edge_s"]) = fit.delays_s(t, anode, raw.node(b, "dout"), v_sg_w, PROBE_ON + 25e-12,
                                   p["v_trip_v"], vdd, vq, p["v_tp_v"], PROBE_OFF)
    gr, dout, rel_v = raw.node(b, "xdut.gr"), raw.node(b, "dout"), raw.node(b, "rel_v")
    # the idle release: the reset time and the release on an anode with no avalanche
    p["t_reset_s"] = fit.reset_s(t, raw.node(b, "rel"), anode, IDLE_FROM, vdd,
                                 eventmod.RESET_LEVEL, IDLE_TO)
    p["t_rel_gr_idle_s"] = fit.edge_delay_s(t, rel_v, vdd / 2, "rise", gr, eventmod.VTN_RSW_HIGH,
                                            "fall", IDLE_FROM, IDLE_TO,
                                            "REL's request -> GR's fall (idle anode)")
    # the held release: the window [re-bias, release) and the held count
    p["t_open_s"] = fit.edge_delay_s(t, rel_v, vdd / 2, "rise", an, p["v_ex_v"], "fall",
                                     HELD_FROM, BLOCKS_END, "REL's request -> the anode below V_EX")
    (p["t_rel_gr_s"], p["t_gr_dout_s"], p["t_gr_qsw_s"],
     t_gr) = fit.held_release_s(t, rel_v, gr, dout, v_sg_w, an, raw.node(b, "vx"), p["r_s_ohm"], vdd,
                                eventmod.VTN_RSW_HIGH, p["v_tp_v"], HELD_FROM, BLOCKS_END)
    p["v_release_v"] = float(np.interp(t_gr, t, anode))
    # the probe's charge, the re-bias -> its current falling through I_latch
    # after the release (the reference of the model's held charge)
    i_probe = np.maximum(raw.node(b, "vx") - an, 0.0) / p["r_s_ohm"]
    t_stop = fit.first_edge(fit.crossings(t, i_probe, p["i_latch_a"], "fall"), t_gr, BLOCKS_END,
                            "held avalanche's end")
    p["q_held_probe_c"] = fit.integral(t, i_probe, HELD_FROM, t_stop)
    p["t_gr_quench_s"] = fit.first_edge(fit.crossings(t, anode, vq - eventmod.QUENCH_BAND, "rise"),
                                        t_gr, BLOCKS_END, "held anode within 0.3 V of VQ") - t_gr
    # RSW's on-resistance at the held avalanche's current (DC, full gate drive)
    d = raw.read_raw(os.path.join(folder, "rsw.raw"))
    p["v_held_v"], i_held = fit.held_point(raw.node(d, "rd"), -raw.current(d, "vrd"),
                                           p["v_ex_v"], p["r_s_ohm"])
    p["r_on_ohm"] = p["v_held_v"] / i_held
    p["timer_delay_s"] = spice.timer_delay_s(open(TIMER_DELAY).read(), vdd)
    return p


def reference(folder, k, vq):
    """Photon 1 on the transistors: (charge C, quench time s from onset)."""
    d = raw.read_raw(os.path.join(folder, "photon.raw"))
    t, iav = d["time"], raw.current(d, "v.xspad.vav")
    t0 = fit.onset_s(t, iav, k["i_latch_a"])
    q = fit.avalanche_charge_c(t, iav, t0, t[-1])
    tq = fit.first_edge(fit.crossings(t, raw.node(d, "anode"), vq - eventmod.QUENCH_BAND, "rise"),
                    t0, what="anode within 0.3 V of VQ")
    return q, tq - t0


def figures(p, q_spice, tq_spice):
    ev = eq.event(p)
    if ev["quench_s"] is None:
        raise fit.FitError("the model's anode never comes within 0.3 V of VQ")
    q_model = ev["charge_c"]
    t_dout = ev["t_det_s"] + p["t_dout_delay_s"]
    fig = {
        "charge_err_pct": eq.charge_error_pct(q_model, q_spice),
        "model_charge_pc": q_model * 1e12,
        "spice_charge_pc": q_spice * 1e12,
        "quench_ns": ev["quench_s"] * 1e9,
        "spice_quench_ns": tq_spice * 1e9,
        "det_ns": ev["t_det_s"] * 1e9,
        "loop_ns": ev["t_on_s"] * 1e9,
        "dout_ns": t_dout * 1e9,
        "ca_pf": p["c_a_f"] * 1e12,
        "tau_ns": p["tau_s"] * 1e9,
        "vtrip_v": p["v_trip_v"],
        "loop_delay_ns": p["t_loop_s"] * 1e9,
        "gate_edge_ns": p["t_edge_s"] * 1e9,
        "reset_ns": p["t_reset_s"] * 1e9,
        "ron_ohm": p["r_on_ohm"],
        "qsw_ron_ohm": p["switch"].on_resistance_ohm(),
        "held_ma": eq.held_current_a(p["v_ex_v"], p["r_s_ohm"], p["r_on_ohm"]) * 1e3,
        "slope_v_per_ns": eq.passive_slope_v_per_s(p["v_trip_v"], p["v_ex_v"], p["tau_s"]) * 1e-9,
    }
    # the count rule on the clock's edges at hold-off code 1, reset code 0
    tm = eq.edge_timing(p, 1, 0)
    d_h = tm["d_held_s"]
    lo, mean, hi = eq.dead_armed_range_s(tm)
    # an arrival at the SPAD's re-bias: held over the whole window, then quenched
    held = eq.held_arrival(p, eq.window_s(tm))
    if held["quench_s"] is None:
        raise fit.FitError("the model's held anode never comes within 0.3 V of VQ")
    fig.update({
        "timer_delay_ns": p["timer_delay_s"] * 1e9,
        "request_ns": tm["t_req_s"] * 1e9,
        "open_ns": p["t_open_s"] * 1e9,
        "release_ns": p["t_rel_gr_s"] * 1e9,
        "release_idle_ns": p["t_rel_gr_idle_s"] * 1e9,
        "release_anode_v": p["v_release_v"],
        "gr_dout_ns": p["t_gr_dout_s"] * 1e9,
        "gr_dout_eq_ns": eq.passive_tau_gr_dout_s(p) * 1e9,
        "gr_qsw_ns": p["t_gr_qsw_s"] * 1e9,
        "held_anode_v": p["v_held_v"],
        "window_ns": eq.window_s(tm) * 1e9,
        "held_charge_pc": held["charge_c"] * 1e12,
        "spice_held_charge_pc": p["q_held_probe_c"] * 1e12,
        "held_quench_ns": held["quench_s"] * 1e9,
        "spice_held_quench_ns": p["t_gr_quench_s"] * 1e9,
        "reset_dout_ns": d_h * 1e9,
        "reset_capture_ns": eq.held_capture_s(tm) * 1e9,
        "reset_edge_margin_ns": eq.edge_margin_s(d_h) * 1e9,
        "dead_reset_h1_ns": eq.dead_held_s(tm) * 1e9,
        "dead_armed_h1_ns": mean * 1e9,
        "dead_armed_h1_min_ns": lo * 1e9,
        "dead_armed_h1_max_ns": hi * 1e9,
        "sat_count_h1_mcps": 1e3 / (eq.dead_held_s(tm) * 1e9),
    })
    return fig, ev


def main():
    try:
        folder = env("SIGNOFF_DIR")
        header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
        corner = env("SIGNOFF_CORNER")
        vdd, vq = float(env("SIGNOFF_VDD")), float(env("SIGNOFF_VQ"))
        k = bench_constants()
        text = open(netlist).read()
        qname, _, model, params = spice.switch_line(text, QSW_NAMES)
        top = "extracted" if qname.upper() == "XQSW" else "schematic"
        if "pfet_g5v0d10v5" not in model:
            raise fit.FitError(f"QSW is a {model}, not the 5 V pfet")
        _, _, r_model, r_params = spice.switch_line(text, RSW_NAMES)
        if "nfet_g5v0d10v5" not in r_model:
            raise fit.FitError(f"RSW is a {r_model}, not the 5 V nfet")
        fields = {"@HEADER@": header, "@NETLIST@": netlist,
                  "@ENV@": os.path.join(DECKS, "env.sp"),
                  "@SPAD@": os.path.join(ROOT, "benches", "spad.sp"),
                  "@VEX@": repr(k["v_ex_v"]), "@RS@": repr(k["r_s_ohm"]),
                  "@CJ@": repr(k["c_j_f"]), "@VBD@": repr(k["v_bd_v"]),
                  "@VQ@": repr(vq), "@VDD@": repr(vdd),
                  "@QSW@": f"XQSWC qd qg qs qs {model} {params}",
                  "@RSW@": f"XRSWC rd rg 0 0 {r_model} {r_params}"}
        write_decks(folder, fields)
        for name in DECK_NAMES:
            spice.run_ngspice(os.path.join(folder, name + ".sp"), folder)
        p = fit_parameters(folder, k, vdd, vq)
        q_spice, tq_spice = reference(folder, k, vq)
        fig, ev = figures(p, q_spice, tq_spice)
    except (fit.FitError, spice.SpiceError, raw.RawError, deckmod.DeckError,
            ValueError, OSError, KeyError) as e:
        print(f"model bench failed: {e}", file=sys.stderr)
        sys.exit(1)
    sw = p.pop("switch")
    day = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
    out = {"corner": corner, "run": {"date": day, "commit": runinfo.commit(ROOT), "top": top},
           "params": p, "figures": fig,
           "switch": {"v_sd_v": sw.v_sd.tolist(), "v_sg_v": sw.v_sg.tolist(), "i_a": sw.i.tolist()},
           "model_wave": {"t_s": ev["t_s"][::10].tolist(), "v_a_v": ev["v_a_v"][::10].tolist()}}
    with open(os.path.join(folder, "model_fit.json"), "w") as f:
        json.dump(out, f, indent=1)
    for key, val in fig.items():
        print(f"{key} = {val:.6g}")


if __name__ == "__main__":
    main()
