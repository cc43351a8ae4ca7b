"""Figures of the `event` bench (architecture, "Benches": event.ok and the
per-photon figures), from waveforms already read from the raw file.

Waveforms (dict of equal arrays): t; anode (the SPAD's anode, behind the
bond wire); dout, rel (at the latch's pins); gq, gr (switch gates); vq, vssq
(the chip's side of the bond wires); sense; iav (avalanche branch current);
ivdd, ivq (currents delivered by the VDD and VQ supplies, positive out of
the supply); iqsw, irsw (the quench and reset switches' drain currents: the
shoot-through from VQ to VSSQ is bounded by the smaller of the two).
Thresholds below are the specification's or the architecture's.

event.ok = 1 only if after start-up there are exactly as many avalanche
onsets, DOUT rises and REL rises as photons, each photon gives one DOUT
before the next onset, is quenched (the anode within 0.3 V of VQ) within
4.0 ns of its onset, reset below 0.25 V within 5.0 ns of its release and
held within 5 ns of 5h ns; each photon from the armed state finds DOUT low
and the anode below 0.25 V for the 10 ns before it; the switches never
overlap and no shoot-through passes 100 uA. A photon that lands in RESET
or its tail is timed from its onset like any other (the specification's
quench time); the architecture's earlier rule timed it from GR's fall
(DOUT within 1 ns of it), when such a photon could only be counted once
RESET had ended.
"""
import numpy as np

from .wave import crossings, first_after, integral, window

QUENCH_BAND = 0.3      # anode within 0.3 V of vq counts as quenched
RESET_LEVEL = 0.25     # anode below 0.25 V counts as reset
QUENCH_MAX = 4.0e-9    # quench-time limit
RESET_MAX = 5.0e-9     # reset-time limit
HELD_TOL = 5.0e-9      # held time within 5 ns of 5h ns
QUIET = 10.0e-9        # DOUT low and anode reset for 10 ns before photons 1, 3
SHOOT_MAX = 100e-6     # VQ-to-VSSQ shoot-through limit (F7)
# The switches' drain currents as the benches save them: the drawn top's
# netlist names QSW's and RSW's merged fingers XQSW and XRSW
# (layout/top_netlist.py); m is in [id]
QSW_ID = "@m.xdut.xqsw.msky130_fd_pr__pfet_g5v0d10v5[id]"
RSW_ID = "@m.xdut.xrsw.msky130_fd_pr__nfet_g5v0d10v5[id]"
ONSET_CURRENT = 100e-6 # avalanche onset: branch current above I_latch
# Overlap (F7) by each switch's own threshold. The smallest |Vth| that the
# 5 V devices reach over the corners is taken, so the test is the stricter one.
VTP_QSW = 0.6
VTN_RSW = 0.5
# GR's fall through RSW's highest threshold over the corners (the reset
# switch letting go; printed for the photons in RESET, and the model's fit)
VTN_RSW_HIGH = 1.0
# Dynamic headroom (review H5): SENSE this long after the anode passes VDD
# on its way up, photons 1 and 3 (the real avalanche; the DC clamp is reached
# only through leakage, so it overstates the headroom while detecting)
SENSE_DYN_AFTER = 1.0e-9


# The event bench's photons in order (benches/event.sp): from the armed
# state, or landing in RESET or its tail once the SPAD is back above
# breakdown
ARMED, IN_RESET = "armed", "in RESET"
KINDS = (ARMED, IN_RESET, ARMED, IN_RESET)
# energy per event: the armed photon whose window runs to the next onset
# (photon 3: from 1 ns before its onset to photon 4's, which lands 1 ns
# after REL falls with RCH still high; its quench, hold, release and reset
# lie in the window, RCH's fall and the re-arm after it)
ENERGY_PHOTON = 2


def onsets(t, iav):
    return list(crossings(t, iav, ONSET_CURRENT, "rise"))


def analyse(w, vdd, vq, holdoff, kinds=KINDS):
    """Return (figures, per_photon, misses). figures holds only what was
    measured; misses lists every reason that event.ok is 0. kinds gives
    each photon's place in the sequence (ARMED or IN_RESET), in order."""
    t = w["t"]
    misses = []
    fig = {}
    half = vdd / 2
    n = len(kinds)
    on = onsets(t, w["iav"])
    dout_up = list(crossings(t, w["dout"], half, "rise"))
    rel_up = list(crossings(t, w["rel"], half, "rise"))
    rel_dn = list(crossings(t, w["rel"], half, "fall"))
    if not rel_dn:
        misses.append("REL never fell: the front end never armed")
        start = t[-1]
    else:
        start = rel_dn[0]
    up_q = list(crossings(t, w["anode"], vq - QUENCH_BAND, "rise"))
    dn_q = list(crossings(t, w["anode"], vq - QUENCH_BAND, "fall"))
    dn_r = list(crossings(t, w["anode"], RESET_LEVEL, "fall"))
    gr_dn = list(crossings(t, w["gr"], VTN_RSW_HIGH, "fall"))
    # QSW conducts once VQ - V(GQ) exceeds its threshold (loop delay, F8)
    qsw_on = list(crossings(t, w["vq"] - w["gq"], VTP_QSW, "rise"))
    up_vdd = list(crossings(t, w["anode"], vdd, "rise"))

    if len(on) != n:
        misses.append(f"{len(on)} avalanche onsets, not {n}")
    if len(dout_up) != n:
        misses.append(f"{len(dout_up)} DOUT rises, not {n}")
    rel_after = [x for x in rel_up if x > start]
    if len(rel_after) != n:
        misses.append(f"{len(rel_after)} REL rises after start-up, not {n}")

    photons = []
    for k, t0 in enumerate(on[:n]):
        p = {"onset_ns": t0 * 1e9}
        name = f"photon {k + 1}"
        nxt = on[k + 1] if k + 1 < len(on) else t[-1]
        armed = kinds[k] == ARMED
        tq = first_after(up_q, t0, nxt)
        if tq is not None:
            p["quench_ns"] = (tq - t0) * 1e9
        # one DOUT for each photon, before the next onset
        d = [x for x in dout_up if t0 <= x < nxt]
        if len(d) != 1:
            misses.append(f"{name}: {len(d)} DOUT rises between its onset and the next, not 1")
        if not armed:
            # where the reset switch let go between the onset and the DOUT,
            # that fall and the DOUT after it (printed only)
            g = first_after(gr_dn, t0, d[0]) if d else None
            if g is not None:
                p["gr_fall_ns"] = g * 1e9
                p["dout_after_gr_ns"] = (d[0] - g) * 1e9
            if "quench_ns" not in p or p["quench_ns"] > QUENCH_MAX * 1e9:
                misses.append(f"{name}: not quenched within 4 ns of its onset")
        tl = first_after(qsw_on, t0, nxt)
        if tl is not None and armed:
            p["loop_ns"] = (tl - t0) * 1e9
        tv = first_after(up_vdd, t0, nxt)
        if armed and tv is not None and tv + SENSE_DYN_AFTER <= t[-1]:
            p["sense_1ns_v"] = float(np.interp(tv + SENSE_DYN_AFTER, t, w["sense"]))
        rel = first_after(rel_up, t0, nxt)
        if rel is not None:
            p["release_ns"] = rel * 1e9
            tr = first_after(dn_r, rel)
            if tr is not None:
                p["reset_ns"] = (tr - rel) * 1e9
        if tq is not None:
            td = first_after(dn_q, tq)
            if td is not None:
                p["held_ns"] = (td - tq) * 1e9
        p["charge_pc"] = integral(t, w["iav"], max(t0 - 0.2e-9, t[0]), nxt) * 1e12
        if armed:
            if "quench_ns" not in p or p["quench_ns"] > QUENCH_MAX * 1e9:
                misses.append(f"{name}: not quenched within 4 ns")
            lo = t0 - QUIET
            if lo < start:
                misses.append(f"{name}: less than 10 ns armed before it")
            else:
                if np.max(window(t, w["dout"], lo, t0)) >= half:
                    misses.append(f"{name}: DOUT high in the 10 ns before it")
                if np.max(window(t, w["anode"], lo, t0)) >= RESET_LEVEL:
                    misses.append(f"{name}: anode not below 0.25 V in the 10 ns before it")
        if "reset_ns" not in p or p["reset_ns"] > RESET_MAX * 1e9:
            misses.append(f"{name}: not reset below 0.25 V within 5 ns of release")
        h = max(holdoff, 1) * 5.0
        if "held_ns" not in p or abs(p["held_ns"] - h) > HELD_TOL * 1e9:
            misses.append(f"{name}: held time not within 5 ns of {h:g} ns")
        photons.append(p)

    # break-before-make (F7): never both switches past their own thresholds
    both = ((w["vq"] - w["gq"]) > VTP_QSW) & ((w["gr"] - w["vssq"]) > VTN_RSW)
    both &= t > start
    fig["overlap_ns"] = float(np.sum(np.diff(t)[both[:-1]])) * 1e9
    if fig["overlap_ns"] > 0:
        misses.append(f"switches overlap for {fig['overlap_ns']:.3g} ns")
    # shoot-through: current through both switches at once
    shoot = np.minimum(np.abs(w["iqsw"]), np.abs(w["irsw"]))[t > start]
    fig["shoot_ua"] = float(np.max(shoot)) * 1e6 if shoot.size else 0.0
    if fig["shoot_ua"] > SHOOT_MAX * 1e6:
        misses.append(f"shoot-through {fig['shoot_ua']:.3g} uA above 100 uA")

    complete = len(photons) == n
    armed_p = [p for k, p in enumerate(photons) if kinds[k] == ARMED]
    reset_p = [p for k, p in enumerate(photons) if kinds[k] != ARMED]

    def worst(group, key, pick=max):
        if complete and group and all(key in p for p in group):
            return pick(p[key] for p in group)
        return None

    for key, group, name, pick in (
            ("quench_ns", armed_p, "quench_ns", max),
            ("loop_ns", armed_p, "loop_ns", max),
            ("sense_1ns_v", armed_p, "sense_1ns_v", min),
            ("quench_ns", reset_p, "quench_in_reset_ns", max),
            ("reset_ns", photons, "reset_ns", max),
            ("charge_pc", armed_p, "charge_pc", max),
            ("charge_pc", reset_p, "charge_in_reset_pc", max)):
        v = worst(group, key, pick)
        if v is not None:
            fig[name] = v
    if complete and rel_dn and len(on) > ENERGY_PHOTON + 1:
        a, b = on[ENERGY_PHOTON] - 1e-9, on[ENERGY_PHOTON + 1] - 0.1e-9
        e = integral(t, vdd * w["ivdd"] + vq * w["ivq"], a, b)
        fig["energy_pj"] = e * 1e12
    if on and rel_dn:
        fig["sense_peak_v"] = float(np.max(w["sense"][t > start]))
    fig["ok"] = 0 if misses else 1
    return fig, photons, misses


def stress(w, devices, node_wave):
    """Largest |Vgs|, |Vgd|, |Vgb| over the run on the given MOS devices.

    devices: [(name, model, [d, g, s, b])]; node_wave(name) returns the
    waveform of a flat node ('0' is ground). Returns (volts, device, pair).
    """
    if not devices:
        raise ValueError("no devices to judge for stress")
    worst = (-1.0, None, None)
    for name, _model, nodes in devices:
        if len(nodes) != 4:
            raise ValueError(f"{name}: {len(nodes)} terminals, a MOS has 4")
        d, g, s, b = (node_wave(n) for n in nodes)
        for pair, other in (("gs", s), ("gd", d), ("gb", b)):
            v = float(np.max(np.abs(g - other)))
            if v > worst[0]:
                worst = (v, name, pair)
    return worst


RING_LEAD = 1.0e-9     # each photon's supply window opens 1 ns before onset


def supply_ring(t, v, onset_times):
    """On-chip supply ring (G5): peak-to-peak of v (VDD - VSS on the chip's
    side of the bond wires) in each photon's window, from 1 ns before its
    onset to 1 ns before the next onset (the last to the end of the run),
    and the highest value of v over the whole run, power-up included.

    Returns (list of peak-to-peak volts, highest volts). No onset, or an
    onset outside the run, raises ValueError: a ring with no photon is not
    a figure.
    """
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.shape != v.shape or t.size < 2:
        raise ValueError("t and v must be equal arrays of two points or more")
    ons = sorted(onset_times)
    if not ons:
        raise ValueError("no photon onset: no supply window to judge")
    pp = []
    for k, t0 in enumerate(ons):
        lo = t0 - RING_LEAD
        hi = ons[k + 1] - RING_LEAD if k + 1 < len(ons) else t[-1]
        if lo < t[0] or hi > t[-1] or not lo < hi:
            raise ValueError(f"photon window {lo:.3g}-{hi:.3g} s lies outside the run")
        w = window(t, v, lo, hi)
        pp.append(float(np.max(w) - np.min(w)))
    return pp, float(np.max(v))
