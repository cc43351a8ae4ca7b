#!/usr/bin/env python3
"""Post-processing of the event bench: reads event.raw and the netlist of the
run, prints event.ok and the figures ('name = number'), one line each.

Run by signoff after each run (SIGNOFF_DIR is the run's folder), or by hand:
  python3 benches/event_post.py RUN_FOLDER
A raw file or netlist that cannot be read exits non-zero and prints no figure.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import deck, event, netlist, raw  # noqa: E402


def main():
    run = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    vdd, vq = deck.corner_supplies(run)
    data = raw.read_raw(os.path.join(run, "event.raw"))

    def wave(name):
        return raw.node(data, name)

    def current(src):
        return raw.current(data, src)

    w = {
        "t": data["time"], "anode": wave("an"), "dout": wave("dout"), "rel": wave("rel"),
        "gq": wave("xdut.gq"), "gr": wave("xdut.gr"), "vq": wave("vqp"), "vssq": wave("vssqp"),
        "sense": wave("xdut.sense"), "iav": current("v.xspad.vav"),
        "ivdd": -current("vvdd"), "ivq": -current("vvq"),
        "iqsw": current(event.QSW_ID),
        "irsw": current(event.RSW_ID),
    }
    fig, photons, misses = event.analyse(w, vdd, vq, holdoff=2)
    # on-chip VDD - VSS ring at each photon and its highest value (G5)
    pp, top = event.supply_ring(w["t"], wave("vddp") - wave("vssp"), event.onsets(w["t"], w["iav"]))
    for k, p in enumerate(photons):
        if k < len(pp):
            p["vdd_pp_mv"] = pp[k] * 1e3
    fig["vdd_ring_mv"] = max(pp) * 1e3
    fig["vdd_max_v"] = top

    # every 5 V device of the run's netlist, flattened from the DUT instance
    try:
        devs = netlist.run_devices(run)
    except ValueError as e:
        raise SystemExit(f"event_post: {e}")
    volts, dev, pair = event.stress(w, devs, wave)
    fig["stress_v"] = volts

    for k, p in enumerate(photons, 1):
        for key, val in p.items():
            if val is not None:
                print(f"photon{k}_{key} = {val:.6g}")
    print(f"note: {len(devs)} 5 V devices judged for stress; worst {dev} |V{pair}|")
    for m in misses:
        print(f"miss: {m}")
    for key in ("ok", "quench_ns", "quench_in_reset_ns", "reset_ns", "charge_pc",
                "charge_in_reset_pc", "energy_pj", "sense_peak_v", "stress_v", "overlap_ns",
                "shoot_ua", "loop_ns", "vdd_ring_mv", "vdd_max_v", "sense_1ns_v"):
        if key in fig:
            print(f"{key} = {fig[key]:.6g}")


if __name__ == "__main__":
    main()
