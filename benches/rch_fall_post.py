#!/usr/bin/env python3
"""Post-processing of the rch_fall bench: reads rch_fall.raw and the run's
netlist, prints the figures ('name = number'), one line each:

  ok            1 if both photons are each detected once and quenched (the
                event bench's rules, photon 2 as a photon in RESET, less its
                held time: photon 2 is quenched through REAV before the latch
                lets RCH go, and its hold-off counts from its DOUT, after
                RCH's fall, so its time from quench to release runs past
                the 5 h ns that the event bench asks of a photon), else 0
  quench_ns     photon 2's onset to the anode within 0.3 V of VQ
  off_ns        photon 2's onset less RCH's fall through VDD/2 (signed)
  place_err_ns  |off_ns - toff|: how far the onset landed from its aim
  stress_v      the largest |Vgs|, |Vgd|, |Vgb| of any 5 V device, whole run

Run by signoff after each run (SIGNOFF_DIR is the run's folder), or by hand:
  python3 benches/rch_fall_post.py RUN_FOLDER
A raw file, netlist or deck that cannot be read, or a run without two
onsets and RCH's fall between them, exits non-zero and prints no figure.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import deck, event, modes, netlist, raw  # noqa: E402
from measure.wave import crossings, first_after  # noqa: E402


def rch_offset(t, rch, iav, vdd):
    """(onset of photon 2, RCH's fall through VDD/2 nearest it): RCH's
    falling crossings after photon 1's onset, the one nearest photon 2's
    onset. Raises ValueError without two onsets or such a fall."""
    on = event.onsets(t, iav)
    if len(on) < 2:
        raise ValueError(f"{len(on)} avalanche onsets, not 2")
    falls = [x for x in crossings(t, rch, vdd / 2, "fall") if x > on[0]]
    if not falls:
        raise ValueError("RCH never falls after photon 1")
    t_rch = min(falls, key=lambda x: abs(x - on[1]))
    return on[1], t_rch


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    run = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd, vq = deck.corner_supplies(run)
        toff = deck.param(open(os.path.join(run, "run.sp")).read(), "toff")
        data = raw.read_raw(os.path.join(run, "rch_fall.raw"))

        def wave(name):
            return raw.node(data, name)

        # the front end's waveforms as the modes and lock-up judges read them,
        # and what the event bench's judge reads besides
        w = modes.front_end_waves(data)
        w.update(sense=wave("xdut.sense"), ivdd=-raw.current(data, "vvdd"),
                 ivq=-raw.current(data, "vvq"))
    except (OSError, deck.DeckError, raw.RawError) as e:
        raise SystemExit(f"rch_fall_post: {e}")
    try:
        t2, t_rch = rch_offset(w["t"], w["rch"], w["iav"], vdd)
    except ValueError as e:
        raise SystemExit(f"rch_fall_post: {e}")
    off = (t2 - t_rch) * 1e9
    fig, photons, misses = event.analyse(w, vdd, vq, holdoff=1,
                                         kinds=(event.ARMED, event.IN_RESET))
    misses = [m for m in misses if not m.startswith("photon 2: held time")]
    ok = 0 if misses else 1
    try:
        devs = netlist.run_devices(run)
    except ValueError as e:
        raise SystemExit(f"rch_fall_post: {e}")
    volts, dev, pair = event.stress(w, devs, wave)

    print(f"note: photon 2's onset {t2 * 1e9:.4f} ns, RCH's fall {t_rch * 1e9:.4f} ns")
    print(f"note: {len(devs)} 5 V devices judged for stress; worst {dev} |V{pair}|")
    for m in misses:
        print(f"miss: {m}")
    print(f"ok = {ok}")
    if len(photons) == 2:
        if "held_ns" in photons[1]:
            print(f"note: photon 2 held {photons[1]['held_ns']:.3f} ns from its quench")
        if "quench_ns" in photons[1]:
            print(f"quench_ns = {photons[1]['quench_ns']:.6g}")
    print(f"off_ns = {off:.6g}")
    print(f"place_err_ns = {abs(off - toff):.6g}")
    print(f"stress_v = {volts:.6g}")


if __name__ == "__main__":
    main()
