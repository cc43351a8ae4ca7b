#!/usr/bin/env python3
"""Generator of docs/datasheet.md: every figure in the datasheet is read
from a run, none is typed in.

  python3 docs/datasheet.py OUT.md --name "make datasheet, DATE, commit C" \
      --spec-run DIR --spec-run-name "R7: ..." [--vex-run DIR] \
      [--deviation-run DIR --deviation-run-name NAME] \
      [--report CELL_REPORT.json ...] [--root .]

--spec-run is a sign-off run's out folder (spec/values.csv, spec/table.md,
its bench folders spec/BENCH/CORNER/ and report.json); --vex-run the out
folder of `make vex` (benches/vex/table.py reads it; run_name.txt names
it); --deviation-run the out folder of `signoff sim signoff/quench.toml event
thresh` on a copy with the threshold nfet MN as the specification's
nfet_01v8 (its DIR/spec/event/CORNER/post.log and DIR/spec/thresh/CORNER/run.log
at every corner, set beside the product's in "Deviations from the
specification"); --report a drawn cell's sign-off report.json (its CELL.area_um2).
The project's own files are read from --root: signoff/quench.limits.toml
and signoff/quench.toml (rows and corners), spice/quench_fe.spice (pins),
benches/ (the ramps and SPAD of the benches), docs/*.png (the curves).

Every figure is printed to three significant digits and names its run.
Where an input is missing the datasheet says so in plain words (no sweep:
no usable range stated; no deviation run: the specified device's figures
not stated; no model: no linearity curve). A garbled input (a values.csv or
table.md that cannot be read, a row of the configuration missing from the
table, a report that is not JSON with figures, a sweep or deviation run
with a corner missing, a log it cannot parse or a figure it needs absent,
a deviation run whose netlists still hold nfet_01v8_lvt) stops the generator
with a non-zero exit before anything is written.
"""
import argparse
import csv
import json
import os
import re
import sys
import tomllib

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))
from measure import postlog  # noqa: E402
from measure.numfmt import sig  # noqa: E402


class DatasheetError(SystemExit):
    pass


# ---------------------------------------------------------------- inputs

def read_toml(path):
    try:
        with open(path, "rb") as f:
            return tomllib.load(f)
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise DatasheetError(f"datasheet: cannot read {path}: {e}")


def config_rows(root):
    """Rows of the sign-off configuration in its order: the locked table's,
    then the project's own: [{name, figure, about, min, max, unit, stretch, samples, locked}]."""
    locked = read_toml(os.path.join(root, "signoff", "quench.limits.toml"))
    own = read_toml(os.path.join(root, "signoff", "quench.toml"))
    rows = []
    for src, is_locked in ((locked, True), (own, False)):
        for r in src.get("spec", []):
            rows.append(dict(r, locked=is_locked))
    if not rows or not locked.get("corner"):
        raise DatasheetError("datasheet: the configuration has no rows or no corners")
    return rows, locked["corner"]


def read_values(spec_run):
    """{row: [(where, value, unit, netlist)]} of spec/values.csv."""
    path = os.path.join(spec_run, "spec", "values.csv")
    try:
        f = open(path, newline="")
    except OSError as e:
        raise DatasheetError(f"datasheet: cannot read {path}: {e}")
    with f:
        rd = csv.DictReader(f)
        need = {"row", "where", "value", "unit", "netlist"}
        if rd.fieldnames is None or not need <= set(rd.fieldnames):
            raise DatasheetError(f"datasheet: {path} lacks the columns {sorted(need)}")
        out = {}
        for n, r in enumerate(rd, 2):
            try:
                v = float(r["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"datasheet: {path}:{n}: unparsed value {r['value']!r}")
            if r["netlist"] not in ("configured", "schematic", "layout"):
                raise DatasheetError(f"datasheet: {path}:{n}: unknown netlist {r['netlist']!r}")
            out.setdefault(r["row"], []).append((r["where"], v, r["unit"], r["netlist"]))
    if not out:
        raise DatasheetError(f"datasheet: {path} has no value")
    return out


TABLE_HEAD = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"


def table_cells(line):
    """A markdown table line's cells, split at unescaped pipes ('\\|' is a
    pipe inside a cell, as signoff writes |current|)."""
    s = line.strip()
    s = s[1:] if s.startswith("|") else s
    s = s[:-1] if s.endswith("|") and not s.endswith("\\|") else s
    return [c.strip().replace("\\|", "|") for c in re.split(r"(?<!\\)\|", s)]


def read_table(spec_run, rows):
    """{row name: {limit, worst, unit, where, status}} from spec/table.md,
    whose first column is a row's about text, or its name where it has none."""
    path = os.path.join(spec_run, "spec", "table.md")
    try:
        lines = open(path).read().splitlines()
    except OSError as e:
        raise DatasheetError(f"datasheet: cannot read {path}: {e}")
    if not lines or lines[0].strip() != TABLE_HEAD:
        raise DatasheetError(f"datasheet: {path} does not start with signoff's table header")
    by_label = {}
    for r in rows:
        by_label.setdefault(r.get("about", r["name"]), []).append(r["name"])
    out = {}
    for n, line in enumerate(lines[2:], 3):
        if not line.strip():
            continue
        cells = table_cells(line)
        if len(cells) != 8:
            raise DatasheetError(f"datasheet: {path}:{n}: {len(cells)} columns, not 8")
        names = [x for x in by_label.get(cells[0], []) if x not in out]
        if not names:
            raise DatasheetError(f"datasheet: {path}:{n}: row {cells[0][:60]!r} is not in the configuration")
        out[names[0]] = dict(zip(("limit", "worst", "unit", "where", "least", "greatest", "status"),
                                 cells[1:]))
    missing = [r["name"] for r in rows if r["name"] not in out]
    if missing:
        raise DatasheetError(f"datasheet: {path} lacks the rows {missing}")
    return out


def read_report(path):
    """(cell, area_um2) of a drawn cell's sign-off report.json."""
    try:
        rep = json.load(open(path))
    except (OSError, json.JSONDecodeError) as e:
        raise DatasheetError(f"datasheet: cannot read {path}: {e}")
    figs = rep.get("figures") if isinstance(rep, dict) else None
    if not isinstance(figs, dict):
        raise DatasheetError(f"datasheet: {path} has no figures")
    areas = [(k[: -len(".area_um2")], v) for k, v in figs.items() if k.endswith(".area_um2")]
    if len(areas) != 1 or not isinstance(areas[0][1], (int, float)):
        raise DatasheetError(f"datasheet: {path}: not one CELL.area_um2 figure")
    return areas[0][0], float(areas[0][1]), rep.get("verdict", "?")


# the drawn cells whose areas the datasheet lists (architecture, "Blocks and ports")
CELLS = ["quench_fe", "sense", "latch", "lshift", "qdrive", "rdrive", "decap"]

FIG = re.compile(r"^([a-z][a-z0-9_]*) = ([-+0-9.eE]+)$")


def bench_figures(spec_run, bench, corner):
    """Figures 'name = number' of one bench run (run.log and post.log), or
    None where the run folder is absent."""
    folder = os.path.join(spec_run, "spec", bench, corner)
    if not os.path.isdir(folder):
        return None
    figs = {}
    for name in ("run.log", "post.log", "command.log"):
        p = os.path.join(folder, name)
        if os.path.exists(p):
            for line in open(p, errors="replace"):
                m = FIG.match(line.strip())
                if m:
                    figs[m.group(1)] = float(m.group(2))
    return figs


def pins(root):
    """[(pin, text)] from spice/quench_fe.spice: the .subckt line's order and
    the header's descriptions (a pin name, then its words after two spaces)."""
    path = os.path.join(root, "spice", "quench_fe.spice")
    try:
        text = open(path).read()
    except OSError as e:
        raise DatasheetError(f"datasheet: cannot read {path}: {e}")
    head, ports = [], None
    for line in text.splitlines():
        if line.lower().startswith(".subckt quench_fe"):
            ports = line.split()[2:]
            break
        if line.startswith("*"):
            head.append(line[1:])
    if not ports:
        raise DatasheetError(f"datasheet: {path} has no .subckt quench_fe")
    desc = {}
    for line in head:
        parts = [p for p in re.split(r"\s{2,}", line.strip()) if p]
        i = 0
        while i + 1 < len(parts):
            names = parts[i].split()
            if names and all(n in ports for n in names):
                for n in names:
                    desc.setdefault(n, parts[i + 1])
                i += 2
            else:
                i += 1
    return [(p, desc.get(p)) for p in ports]


def deck_param(path, name):
    """A .param's text in a bench deck ('1000n'), or None."""
    try:
        text = open(path).read()
    except OSError:
        return None
    m = None
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            mm = re.search(r"(?:^|\s)%s=(\S+)" % re.escape(name), line)
            if mm:
                m = mm.group(1)
    return m


def ramp(root, source):
    """The ramp time of a supply in benches/frontend_env.sp ('15n'), from
    its pwl(0 0 {t+1p} 0 {t+RAMP} {level}); RAMP a number or a .param of
    that file (its default, which a deck may override)."""
    path = os.path.join(root, "benches", "frontend_env.sp")
    try:
        text = open(path).read()
    except OSError:
        return None
    m = re.search(r"^%s\s.*pwl\(0 0 \{\w+\+1p\} 0 \{\w+\+(\w+)\}" % re.escape(source), text, re.M)
    if not m:
        return None
    if re.match(r"^[\d.]", m.group(1)):
        return m.group(1)
    # a parameter of the file ('vq_ramp'): its default there
    return deck_param(path, m.group(1))


# ---------------------------------------------------------------- text

def source_of(row, netlists, cfg_lib):
    bench = row.get("figure", "").split(".", 1)[0]
    if bench == "logic":
        return "RTL, Icarus"
    if bench == "flow":
        return "routed netlist, stock OpenROAD flow"
    if bench == "model":
        return "model against the extracted top"
    if not netlists:
        return "-"
    if netlists == {"schematic"}:
        return "schematic"
    if netlists <= {"configured", "layout"} and cfg_lib.get("layout") and cfg_lib.get("parasitics"):
        return "extracted layout"
    if netlists <= {"configured"}:
        return "schematic"
    return "mixed: " + ", ".join(sorted(netlists))


def fnum(v, unit=""):
    """A figure to three significant digits (a flag or count with no unit
    as a whole number)."""
    return sig(v, whole=not unit)


def row_value(values, name, corner="tt"):
    for where, v, unit, _ in values.get(name, []):
        if where == corner:
            return v, unit
    return None, ""


def worst_text(values, table, name):
    t = table[name]
    if not values.get(name):
        return "not measured"
    try:
        w = fnum(float(t["worst"]), t["unit"])
    except ValueError:
        raise DatasheetError(f"datasheet: table.md: row {name}: unparsed worst {t['worst']!r}")
    return f"{w} {t['unit']}".strip() + f" ({t['where']})"


def charge_in_reset_lines(a, corners, run):
    """The avalanche charge of a photon that lands in RESET or its tail
    (event.charge_in_reset_pc, the larger of photons 2 and 4; printed by the
    event bench, no row) beside an armed photon's (event.charge_pc), at each
    corner of the given run. A corner whose event run printed neither is
    said; a corner with one and not the other fails."""
    cells = []
    for c in corners:
        f = bench_figures(a.spec_run, "event", c["name"])
        if not f or ("charge_in_reset_pc" not in f and "charge_pc" not in f):
            cells.append(f"not measured ({c['name']})")
            continue
        if "charge_in_reset_pc" not in f or "charge_pc" not in f:
            raise DatasheetError(f"datasheet: event at {c['name']}: charge_pc and charge_in_reset_pc "
                                 "must come together")
        cells.append(f"{fnum(f['charge_in_reset_pc'], 'pC')} pC against {fnum(f['charge_pc'], 'pC')} pC "
                     f"({c['name']})")
    return [f"- avalanche charge of a photon that lands in RESET or its tail (the larger of the "
            f"event bench's photons 2 and 4), against an armed photon's: " + "; ".join(cells)
            + f"; extracted layout, run {run} (printed, no row)."]


def image(a, name, what, missing):
    path = os.path.join(a.root, "docs", name)
    if os.path.isfile(path):
        rel = os.path.relpath(path, os.path.dirname(os.path.abspath(a.out)))
        return [f"![{what}]({rel})", ""]
    return [f"- {what}: {missing}.", ""]


SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def spice_value(text, unit):
    """'15n', 's' -> '15 ns'; '2k', 'Ohm' -> '2 kOhm'; '0' -> '0 s'; None ->
    'not stated'."""
    if text is None:
        return "not stated"
    m = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text.strip())
    if not m:
        return f"{text} (unparsed)"
    num, pre = m.groups()
    return f"{float(num):g} {pre}{unit}"


def build(a):
    rows, corners = config_rows(a.root)
    values = read_values(a.spec_run)
    table = read_table(a.spec_run, rows)
    own = read_toml(os.path.join(a.root, "signoff", "quench.toml"))
    lib = own.get("library", {})
    reports = [read_report(p) + (p,) for p in a.report]
    verdict = "?"
    rep_path = os.path.join(a.spec_run, "report.json")
    if os.path.exists(rep_path):
        try:
            verdict = json.load(open(rep_path)).get("verdict", "?")
        except (OSError, json.JSONDecodeError) as e:
            raise DatasheetError(f"datasheet: cannot read {rep_path}: {e}")
    run = a.spec_run_name

    vdds = [c["vdd"] for c in corners]
    vqs = [c["params"]["vq"] for c in corners]
    temps = [c["temp"] for c in corners]
    L = []
    L += ["# ophis-quench: datasheet", "",
          f"Generated by `docs/datasheet.py` ({a.name}); do not edit by hand. Figures",
          f"are read from the sign-off run {run}"
          + (", the excess-bias sweep of make vex" if a.vex_run else "")
          + (f", the deviation run {a.deviation_run_name}" if a.deviation_run else "")
          + " and the drawn cells' sign-off reports; each says whether it comes from",
          "the model, the schematic or an extracted layout, and names its run; every",
          "figure to three significant digits (limits and operating conditions as stated).", ""]
    if a.run_about:
        L += ["Runs named here:"] + [f"- {x}" for x in a.run_about] + [""]

    # ---- what the IP is
    hq, _ = row_value(values, "quench_time_headline")
    en, _ = row_value(values, "energy")
    L += ["## What the IP is", "",
          "An active quenching front end for an external single-photon avalanche",
          "diode (SPAD) in SKY130, anode side, for a time-resolved single-photon",
          "sensor chip. A protected sense stage (a 5 V cascode with its gate on the",
          "1.8 V rail, feeding a skewed threshold inverter) sees the anode rise, an",
          "SR latch fires with no clock, and through 1.8-to-5 V level shifters and",
          "tapered 5 V drivers a pfet pulls the anode to the quench supply VQ; after",
          "the hold-off that a 200 MHz SystemVerilog timer counts, an nfet resets",
          "the anode to ground, break-before-make. The sense devices never see the",
          "anode swing, so the excess bias is not capped by the 1.8 V rail.", ""]
    if hq is not None:
        L.append(f"- Quench time at typical, 4 V excess bias: {fnum(hq, 'ns')} ns "
                 f"(extracted layout, run {run}); worst corner {worst_text(values, table, 'quench_time')}.")
    else:
        L.append("- Quench time at typical: not measured in the given run.")
    if en is not None:
        L.append(f"- Energy per event at typical: {fnum(en, 'pJ')} pJ {ENERGY_SPAN} "
                 f"(extracted layout, run {run}).")
    L.append(f"- Sign-off verdict of run {run}: {verdict}"
             + (" (a partial run: `--only` left checks out)" if verdict == "PARTIAL" else "") + ".")
    L += ["", "Block diagram: see the README.", ""]

    # ---- pins
    L += ["## Pins and their levels", "",
          "Operating range (the locked table's corners): VDD "
          f"{min(vdds):g} to {max(vdds):g} V, VQ {min(vqs):g} to {max(vqs):g} V, "
          f"{min(temps):g} to {max(temps):g} C.", "",
          "| pin | what (spice/quench_fe.spice) | level |", "|---|---|---|"]
    level = {
        "ANODE": f"0 V armed; VQ while quenched (up to {max(vqs):g} V)",
        "VDD": f"{min(vdds):g} to {max(vdds):g} V",
        "VQ": f"{min(vqs):g} to {max(vqs):g} V",
        "VSS": "0 V", "VSSQ": "0 V (its own pad)",
        "DOUT": "output, 0 / VDD", "REL": "input, 0 / VDD", "RCH": "input, 0 / VDD",
        "FORCE": "input, 0 / VDD",
    }
    for p, d in pins(a.root):
        L.append(f"| {p} | {d or 'no description in the header'} | {level.get(p, 'not stated')} |")
    L.append("")
    th = [(c["name"], bench_figures(a.spec_run, "thresh", c["name"])) for c in corners]
    th = [(c, f["vth_anode_v"]) for c, f in th if f and "vth_anode_v" in f]
    if th:
        L.append("Anode detection threshold (thresh bench, extracted sense, latch and lshift, run "
                 f"{run}): " + ", ".join(f"{fnum(v, 'V')} V ({c})" for c, v in th) + ".")
    else:
        L.append("Anode detection threshold: no thresh run in the given folder.")
    L.append("")
    L += headroom(a, corners)

    # ---- sequence
    L += ["## Sequence and timing", "",
          "| state | quench switch | reset switch | REL | RCH | FORCE | ANODE | left by |",
          "|---|---|---|---|---|---|---|---|",
          "| OFF (rst_n low or gate low) | on | off | 1 | 0 | 1 | VQ | gate high: FORCE falls, one RESET |",
          "| ARMED | off | off | 0 | 0 | 0 | 0 V | avalanche: the latch sets with no clock, DOUT rises |",
          "| QUENCH/HOLD | on | off | 0 | 0 | 0 | VQ | hold-off code h: REL and RCH rise (h - 1) cycles after capture |",
          "| RESET | off | on until the anode is reset (below the reset driver's detector, near 1 V, and a few tenths of a ns more), then off | 1 | 1 | 0 | to 0 V | reset code r: REL falls (r + 1) cycles later; an avalanche once the SPAD is back above breakdown: counted and quenched at once (one that starts while the reset switch is still on, once it lets go), the timer goes to HOLD |",
          "| RESET's tail (ARMED's first cycle) | off | off (on to RCH's fall only if the anode was never reset: an avalanche held above the detector through the switch, counted and quenched once RCH falls) | 0 | 1 | 0 | 0 V | RCH falls one cycle after REL; an avalanche: counted and quenched at once, the timer goes to HOLD |",
          ""]
    for name, what in (("quench_time", "quench time (avalanche onset to anode within 0.3 V of VQ), photons from the armed state"),
                       ("quench_time_in_reset", "quench time of a photon that lands in RESET or its tail, from its onset (the event bench: one the instant the SPAD is back above breakdown, one in RESET's tail; reset code 0)"),
                       ("quench_time_in_reset_code3", "quench time of a photon that lands in RESET at reset code 3, from its onset (the modes bench)"),
                       ("reset_time", "reset time (REL's rise to anode below 0.25 V)"),
                       ("holdoff_code1", "held time at hold-off code 1"),
                       ("holdoff_code8", "held time at hold-off code 8"),
                       ("holdoff_code15", "held time at hold-off code 15")):
        v, u = row_value(values, name)
        if v is None:
            L.append(f"- {what}: not measured in the given run.")
        else:
            L.append(f"- {what}: {fnum(v, u)} {u} at tt, worst {worst_text(values, table, name)}; "
                     f"{source_of(next(r for r in rows if r['name'] == name), {x[3] for x in values[name]}, lib)}, run {run}.")
    L += charge_in_reset_lines(a, corners, run)
    L += ["", "Timing diagram: the event bench at tt (four photons: armed; in RESET the",
          "instant the SPAD is back above breakdown; armed; in RESET's tail), drawn from",
          "its waveforms by `docs/plot_event.py`:", ""]
    L += image(a, "event_tt.png", "event bench at tt", "not drawn (make plots)")
    L += ["The picture is drawn from the last `make event` run at tt before `make plots`; it "
          "names its netlist in its title, and neither it nor docs/ records that run's commit.", ""]

    # ---- power-up
    tvq = ramp(a.root, "Vvq")
    tvdd = ramp(a.root, "Vvdd")
    L += ["## Power-up order and supply edges", "",
          "Order: VQ first, then VDD, then the SPAD bias. While VQ is up and VDD is",
          "not, the quench switch holds the anode at VQ; with VDD first an",
          "avalanche cannot be quenched (VQ = 0).", ""]
    for name, bench, what in (("modes_power_up_vq_first", "modes.sp", "VQ first"),
                              ("modes_power_up_vq_slow", "modes_vq_slow.sp", "VQ first, slow VQ edge"),
                              ("modes_power_up_vdd_first", "modes_order.sp", "VDD first (the reverse order)")):
        vals = values.get(name, [])
        t_vq = deck_param(os.path.join(a.root, "benches", bench), "t_vq")
        t_vdd = deck_param(os.path.join(a.root, "benches", bench), "t_vdd")
        gap = (f" (benches/{bench}: VQ's ramp starts at {spice_value(t_vq, 's')}, VDD's at "
               f"{spice_value(t_vdd, 's')})") if t_vq and t_vdd else ""
        if vals:
            ok = all(v == 1 for _, v, _, _ in vals)
            L.append(f"- {what}{gap}: ok = {'1' if ok else '0'} at "
                     + ", ".join(w for w, _, _, _ in vals)
                     + f" ({source_of(next(r for r in rows if r['name'] == name), {x[3] for x in vals}, lib)}, run {run}).")
        else:
            L.append(f"- {what}: not run in the given run.")
    L.append("")
    slow = deck_param(os.path.join(a.root, "benches", "modes_vq_slow.sp"), "vq_ramp")
    slow_vals = values.get("modes_power_up_vq_slow", [])
    alone = values.get("modes_vq_alone_current", [])
    if tvq:
        L.append(f"Supply edges (benches/frontend_env.sp): every bench ramps VQ from 0 to its "
                 f"corner value in {spice_value(tvq, 's')}"
                 + (f" and VDD in {spice_value(tvdd, 's')}" if tvdd else "")
                 + " (a faster VQ edge rings the bond wire against the decap past the 5 V devices' rating)"
                 + (f"; modes_vq_slow ramps VQ in {spice_value(slow, 's')}" if slow else "") + ".")
    else:
        L.append("Supply edges: the benches' VQ ramp could not be read from benches/frontend_env.sp.")
    if slow and slow_vals and all(v == 1 for _, v, _, _ in slow_vals):
        L.append(f"Slowest VQ edge: none is needed in the order above. The {spice_value(slow, 's')} edge passes "
                 "at every corner of the given run; while VQ rises alone the state is set by its "
                 "capacitances, and edges of up to 5 us were seen to pass through the same states "
                 "(slower ones were not simulated; in the DC limit the quench switch holds the anode "
                 "at VQ from about 0.6 V). While VQ stands alone, before VDD, the level shifters "
                 "come up in OFF (their power-up pull-down): the quench switch holds the anode at VQ "
                 "and the reset switch is off"
                 + (f"; VQ then draws at most {fnum(max(v for _, v, _, _ in alone), 'uA')} uA "
                    "(row modes_vq_alone_current, every corner of the given run)" if alone else "")
                 + ". Raise VDD soon after VQ, and the SPAD bias last.")
    else:
        L.append("Slowest VQ edge: the slow-edge case (modes_vq_slow) did not pass at every corner "
                 "of the given run, or was not run; no slowest edge is stated.")
    L.append("")
    L += spad_bias_note(a, corners)

    # ---- excess bias and SPAD
    L += ["## Excess bias and SPAD", ""]
    cj = deck_param(os.path.join(a.root, "benches", "spad.sp"), "cj")
    rs = deck_param(os.path.join(a.root, "benches", "spad.sp"), "rs")
    vbd = deck_param(os.path.join(a.root, "benches", "event.sp"), "vbd")
    L.append(f"The benches' SPAD (benches/spad.sp): C_j = {spice_value(cj, 'F')}, R_s = "
             f"{spice_value(rs, 'Ohm')}, V_BD = {spice_value(vbd, 'V')} (benches/event.sp).")
    if a.vex_run:
        vex_table = vex_module()
        vexes, vcorners = vex_values(a.vex_run, [c["name"] for c in corners])
        res = vex_table.load(a.vex_run, vexes, vcorners)
        vrows = vex_table.locked_rows(os.path.join(a.root, "signoff", "quench.limits.toml"))
        name_p = os.path.join(a.vex_run, "run_name.txt")
        vname = open(name_p).read().strip() if os.path.exists(name_p) else "run not named"
        kinds = " and ".join(sorted({r["netlist"] for r in res.values()}))
        L += ["", f"Excess-bias sweep: {kinds}, run {vname} (docs/vex.md holds the same tables).", ""]
        L += vex_table.range_lines(res, vrows, vexes, vcorners)
        L += ["", f"Figures per V_EX and corner ({kinds}, run {vname}):", ""]
        L += vex_table.figure_lines(res, vrows, vexes, vcorners)
        L.append("")
        L += image(a, "vex.png", "quench time (armed and in RESET) and charge against V_EX",
                   "not drawn (make vex)")
        L += [record_run(a.root, "vex.md", "The plot (docs/vex.png)"), ""]
    else:
        L += ["", "Usable excess bias: not stated; the excess-bias sweep (make vex) was not given.", ""]
    vals = values.get("modes_late_rearm", [])
    cs = deck_param(os.path.join(a.root, "benches", "modes_spad.sp"), "cspad")
    if vals:
        L.append(f"A larger SPAD: the modes_spad bench ({spice_value(cs, 'F')} SPAD, reset code 0, three armed photons) "
                 "gives ok = " + ", ".join(f"{fnum(v)} ({w})" for w, v, _, _ in vals)
                 + f" (extracted layout, run {run}); no larger SPAD was run.")
    else:
        L.append("A larger SPAD: the modes_spad bench is not in the given run.")
    L.append("")

    # ---- every row
    L += ["## Results: every row", "",
          f"From run {run}: spec/values.csv and spec/table.md. Worst over the corners",
          "(or the mismatch samples); \"tt\" is the typical corner's value.", "",
          "| row | limit | tt | worst (where) | source, run | status |", "|---|---|---|---|---|---|"]
    for r in rows:
        t = table[r["name"]]
        v, u = row_value(values, r["name"])
        tt = f"{fnum(v, u)} {u}".strip() if v is not None else "-"
        kind = "" if r["locked"] else " (own row)"
        note = f" ({ROW_NOTES[r['name']]})" if r["name"] in ROW_NOTES else ""
        L.append(f"| {r['name']}{kind}{note} | {t['limit']} {r.get('unit', '')} | {tt} | "
                 f"{worst_text(values, table, r['name'])} | "
                 f"{source_of(r, {x[3] for x in values.get(r['name'], [])}, lib)}, {run} | {t['status']} |")
    L.append("")

    # ---- deviations
    L += deviations(a, rows, corners, table, values)

    # ---- area
    L += ["## Area", ""]
    if reports:
        L += ["| cell | area (um^2) | source | report verdict |", "|---|---|---|---|"]
        for cellname, area, ver, path in reports:
            L.append(f"| {cellname} | {fnum(area, 'um^2')} | drawn layout, {a.report_run_name} | {ver} |")
        given = {c for c, _, _, _ in reports}
        L.append("")
        L.append("The top's area holds its cells'. " + (
            "No report given for: " + ", ".join(c for c in CELLS if c not in given) + "."
            if any(c not in given for c in CELLS) else "Every cell's report given."))
        if "quench_fe" not in given:
            L.append("")
            L.append("The top's report was not given: the IP's area is not stated.")
    else:
        L.append("No cell report given: the area is not stated.")
    L.append("")

    # ---- open items: the project's list of what is not met or not built
    L += ["## Open items", ""]
    L += open_items(a.root)
    L.append("")

    # ---- curves
    L += ["## Curves", ""]
    L += image(a, "quench_fe.png", "the drawn top quench_fe", "no picture of the drawn top (make layout)")
    L += ["The drawn top (make layout-png): a picture of the layout, no run's figure.", ""]
    L += ["### Count rate (model)", ""]
    L += count_rate(a, corners)
    L += image(a, "linearity.png", "count-rate linearity (model)", "model not built: no linearity curve")
    L += [record_run(a.root, "linearity.md", "The count-rate curve and its table"), ""]
    L += image(a, "jitter.png", "jitter histogram (model)", "model not built: no jitter histogram")
    L += [record_run(a.root, "jitter.md", "The jitter histogram"), ""]
    return "\n".join(L).rstrip() + "\n"


# the model bench's count figures at hold-off code 1, reset code 0 (the
# rule on the clock's edges, design review H2): (figure, column head)
COUNT_FIGURES = [
    ("reset_dout_ns", "REL's edge -> DOUT of a held count (ns)"),
    ("reset_edge_margin_ns", "its distance from the sampling edge (ns)"),
    ("reset_capture_ns", "REL's edge -> capture (ns)"),
    ("dead_reset_h1_ns", "dead time, held count (ns)"),
    ("dead_armed_h1_min_ns", "dead time, armed count: shortest (ns)"),
    ("dead_armed_h1_ns", "mean (ns)"),
    ("dead_armed_h1_max_ns", "longest (ns)"),
    ("sat_count_h1_mcps", "count ceiling (Mcps)"),
]


def count_rate(a, corners):
    """Dead times and the count ceiling at every corner (hold-off code 1,
    reset code 0) from the model bench's runs in the spec run. A corner
    whose model run is absent is said; one that lacks a figure fails."""
    run = a.spec_run_name
    L = [f"Dead time at hold-off code 1, reset code 0, by the **model**'s rule on the clock's "
         f"edges (design review H2), fitted on block runs of the extracted top at each corner, run "
         f"{run}. Epochs are REL's rising clock edges (a RESET starts). Arrivals while the reset "
         "switch still holds the anode, from the SPAD's re-bias to the switch's release, make one "
         "count (a held count), whose DOUT comes a fixed delay after the epoch and is captured on "
         "the first rising edge after the next falling (sampling) edge; a later arrival, in RESET, "
         "its tail or armed, is counted at once (an armed count), its DOUT at any clock phase; "
         "arrivals before the re-bias, and from a count to the next re-bias, are lost. A capture "
         "in RESET or its tail holds at least one cycle before the next RESET. The ceiling is one "
         "held count per held dead time, the rate the counts reach as arrivals grow.", "",
         "| corner | " + " | ".join(h for _, h in COUNT_FIGURES) + " |",
         "|---|" + "---|" * len(COUNT_FIGURES)]
    for c in corners:
        figs = bench_figures(a.spec_run, "model", c["name"])
        if figs is None:
            L.append(f"| {c['name']} | " + " | ".join("not run" for _ in COUNT_FIGURES) + " |")
            continue
        miss = [k for k, _ in COUNT_FIGURES if k not in figs]
        if miss:
            raise DatasheetError(f"datasheet: spec run {run}: model at {c['name']} printed no "
                                 + ", ".join(miss))
        L.append(f"| {c['name']} | " + " | ".join(fnum(figs[k], k.rsplit("_", 1)[1]) for k, _ in COUNT_FIGURES) + " |")
    return L + [""]


# the figures set side by side for the threshold nfet (design review of the
# drawn front end, H1): (bench, figure, column head, unit)
DEVIATION_FIGURES = [
    ("event", "ok", "event.ok", ""),
    ("event", "quench_in_reset_ns", "quench_in_reset_ns", "ns"),
    ("event", "loop_ns", "loop_ns", "ns"),
    ("event", "quench_ns", "quench_ns", "ns"),
    ("event", "charge_pc", "charge_pc", "pC"),
    ("thresh", "trip_margin_v", "thresh trip_margin_v (V)", "V"),
]


def log_figures(path):
    """Figures 'name = number' of a bench's run.log (ngspice's own lines
    around them are left aside)."""
    figs = {}
    with open(path, errors="replace") as f:
        for line in f:
            m = FIG.match(line.strip())
            if m:
                figs[m.group(1)] = float(m.group(2))
    return figs


def corner_runs(folder, corner, who, strict):
    """{bench: (figures, netlist text)} of one corner's event and thresh runs
    in a signoff out folder (FOLDER/spec/event/CORNER/post.log,
    FOLDER/spec/thresh/CORNER/run.log, each beside its cells.spice). A bench
    not run is None; with strict, a run missing or garbled fails."""
    out = {}
    for bench, log in (("event", "post.log"), ("thresh", "run.log")):
        d = os.path.join(folder, "spec", bench, corner)
        path = os.path.join(d, log)
        if not os.path.isfile(path):
            if strict:
                raise DatasheetError(f"datasheet: {who}: no {bench} run at {corner} ({path})")
            out[bench] = None
            continue
        if bench == "event":
            figs, _, _ = postlog.read(path, f"datasheet: {who}", DatasheetError)
            if figs.get("ok") not in (0.0, 1.0):
                raise DatasheetError(f"datasheet: {who}: {path}: no event.ok of 0 or 1")
        else:
            figs = log_figures(path)
            if "trip_margin_v" not in figs:
                raise DatasheetError(f"datasheet: {who}: {path}: no trip_margin_v (the run crashed?)")
        try:
            net = open(os.path.join(d, "cells.spice")).read()
        except OSError as e:
            if strict:
                raise DatasheetError(f"datasheet: {who}: {d}: no netlist: {e}")
            net = ""
        out[bench] = (figs, net)
    return out


def mn_device(root):
    """The threshold inverter's nfet MN in xschem/sense.sch ('nfet_01v8_lvt'),
    or None where the schematic is not there."""
    try:
        text = open(os.path.join(root, "xschem", "sense.sch")).read()
    except OSError:
        return None
    m = re.search(r"\{name=MN\b[^}]*?\bmodel=([\w]+)", text)
    if not m:
        raise DatasheetError("datasheet: xschem/sense.sch has no device MN with a model")
    return m.group(1)


def deviations(a, rows, corners, table, values):
    """The section "Deviations from the specification": the threshold nfet
    with both devices' figures side by side, then every row of the run that
    is not met (the specification's, its stretch rows, the project's own)."""
    run = a.spec_run_name
    L = ["## Deviations from the specification", ""]
    dev = mn_device(a.root)
    L += ["### The threshold inverter's nfet (design review of the drawn front end, H1)", ""]
    if dev == "nfet_01v8":
        L += ["The threshold inverter's nfet MN (xschem/sense.sch) is nfet_01v8, as the "
              "specification names it: no deviation here.", ""]
    else:
        L += ["The specification names a skewed nfet_01v8/pfet_01v8 threshold inverter. The "
              "product's inverter nfet MN (xschem/sense.sch) is "
              + (f"the kit's low-Vt {dev}" if dev else "the kit's low-Vt nfet_01v8_lvt (xschem/sense.sch "
                 "not found in the given root)") + ". The reason: at 1.62 V, slow process and -20 C "
              "the cascode's threshold (its gate on the 1.8 V rail, as specified) and MN's own fill "
              "the 1.62 V supply, so SENSE reaches MN's threshold late and detection comes later "
              "(the design failures record, \"Photon 2 at ss_cold: where the time goes\").", ""]
        if a.deviation_run:
            dn = a.deviation_run_name
            L += [f"Side by side at every corner: the product (MN as {dev or 'nfet_01v8_lvt'}) from "
                  f"run {run}, and the specified device from run {dn}, a copy of the product with "
                  "MN as nfet_01v8 (its event and thresh netlists hold no nfet_01v8_lvt; never a "
                  "switch in the product). Both on the netlists each run simulated; \"-\": not "
                  "printed in that run's log (a measure that failed, or a figure that bench did "
                  "not print then).", "",
                  "| corner | MN | run | " + " | ".join(h for _, _, h, _ in DEVIATION_FIGURES) + " |",
                  "|---|---|---|" + "---|" * len(DEVIATION_FIGURES)]
            for c in corners:
                cn = c["name"]
                prod = corner_runs(a.spec_run, cn, f"spec run {run}", strict=False)
                spec = corner_runs(a.deviation_run, cn, f"deviation run {dn}", strict=True)
                for bench in ("event", "thresh"):
                    if "nfet_01v8_lvt" in spec[bench][1]:
                        raise DatasheetError(f"datasheet: deviation run {dn}: its {bench} netlist at "
                                             f"{cn} still holds nfet_01v8_lvt")
                for label, runs, rn in ((dev or "nfet_01v8_lvt", prod, run), ("nfet_01v8", spec, dn)):
                    cells = []
                    for bench, key, _, unit in DEVIATION_FIGURES:
                        got = runs[bench]
                        if got is None:
                            cells.append("not run")
                        elif key in got[0]:
                            cells.append(fnum(got[0][key], unit))
                        else:
                            cells.append("-")
                    L.append(f"| {cn} | {label} | {rn} | " + " | ".join(cells) + " |")
            L.append("")
        else:
            L += ["The specified device's figures: not stated; the deviation run (a copy with MN "
                  "as nfet_01v8, --deviation-run) was not given.", ""]

    L += fo4_record(a.root)

    # every row of the run that is not met
    limits = read_toml(os.path.join(a.root, "signoff", "quench.limits.toml"))
    reach = {r["name"]: r.get("out_of_reach") for r in limits.get("spec", [])}
    own = read_toml(os.path.join(a.root, "signoff", "quench.toml"))
    reach.update({r["name"]: r.get("out_of_reach") for r in own.get("spec", [])})
    groups = [("The specification's rows not met", lambda r: r["locked"] and not r.get("stretch")),
              ("The specification's stretch rows missed (printed, they gate nothing)",
               lambda r: r["locked"] and r.get("stretch")),
              ("The project's own rows missed (budgets from the design review and the "
               "architecture, not the specification's)", lambda r: not r["locked"])]
    L += ["### Rows not met", "",
          f"From run {run} (spec/table.md), worst over the corners against each row's limit:", ""]
    for title, pick in groups:
        miss = [r for r in rows if pick(r) and table[r["name"]]["status"].startswith("missed")]
        if not miss:
            L.append(f"- {title}: none.")
            continue
        items = []
        for r in miss:
            t = table[r["name"]]
            whose = "the lock's" if r["locked"] else "the sign-off configuration's"
            why = (f" (out of reach: {whose} analysis and its "
                   f"{len(reach[r['name']])} recorded attempts)") if reach.get(r["name"]) else ""
            items.append(f"{r['name']}, {worst_text(values, table, r['name'])} against "
                         f"{t['limit']} {r.get('unit', '')}".rstrip() + why)
        L.append(f"- {title}: " + "; ".join(items) + ".")
    L.append("")
    return L


def headroom(a, corners):
    """The dynamic headroom (design review H5): SENSE 1 ns after the anode
    passes VDD, against the inverter's DC trip, at every corner: thresh's
    1.25 V/ns ramp (sense_dyn_v, headroom_dyn_v) and the event bench's real
    avalanche (sense_1ns_v, the lower of photons 1 and 3, less thresh's
    trip_v at the same corner). A corner whose runs lack a figure is said."""
    run = a.spec_run_name
    L = ["Dynamic headroom (design review H5; printed, no row): SENSE 1 ns after the anode passes "
         "VDD, and its distance above the inverter's DC trip, beside the locked DC trip margin "
         f"(clamp - trip); extracted layout, run {run}:", "",
         "| corner | trip (DC, V) | trip margin (DC, V) | thresh ramp: SENSE (V) | above the trip (V) "
         "| event: SENSE (V) | above the trip (V) |", "|---|---|---|---|---|---|---|"]
    for c in corners:
        t = bench_figures(a.spec_run, "thresh", c["name"]) or {}
        e = bench_figures(a.spec_run, "event", c["name"]) or {}
        need = ("trip_v", "trip_margin_v", "sense_dyn_v", "headroom_dyn_v")
        if not all(k in t for k in need) or "sense_1ns_v" not in e:
            L.append(f"| {c['name']} | " + " | ".join(["not printed in this run"] * 6) + " |")
            continue
        L.append(f"| {c['name']} | " + " | ".join(fnum(v, "V") for v in (
            t["trip_v"], t["trip_margin_v"], t["sense_dyn_v"], t["headroom_dyn_v"],
            e["sense_1ns_v"], e["sense_1ns_v"] - t["trip_v"])) + " |")
    return L + [""]


FO4_RECORD = os.path.join("docs", "deviation_fo4.md")

# What the event bench's energy figure spans (benches/measure/event.py): from
# 1 ns before an armed photon's onset to the next photon's, which lands 1 ns
# after REL falls with RCH still high; RCH's fall and the re-arm lie after it
ENERGY_SPAN = ("from 1 ns before the onset to RESET's tail; the energy drawn when RCH "
               "falls and the pixel re-arms is not included")
# words after a row's name in the table of every row
ROW_NOTES = {"energy": "1 ns before the onset to RESET's tail; RCH's fall and the re-arm "
                       "not included"}


def fo4_record(root):
    """The quench driver's taper against the specification's fan-out four,
    from its record (docs/deviation_fo4.md): the reason and its table of
    the product against a fan-out-four copy, as the record gives them. A
    missing record, or one without its table, fails."""
    path = os.path.join(root, FO4_RECORD)
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise DatasheetError(f"datasheet: {FO4_RECORD}: {e}") from e
    rows = [ln for ln in text.splitlines() if ln.startswith("| ") and not ln.startswith("| figure")]
    if len(rows) < 1 or "|---|" not in text:
        raise DatasheetError(f"datasheet: {FO4_RECORD}: no table of the product against the copy")
    for ln in rows:
        cells = table_cells(ln)
        if len(cells) != 3:
            raise DatasheetError(f"datasheet: {FO4_RECORD}: a row without three cells: {ln}")
        for c in cells[1:]:
            try:
                float(c)
            except ValueError as e:
                raise DatasheetError(f"datasheet: {FO4_RECORD}: not a figure: {c!r}") from e
    L = ["### The quench driver's taper (the specification's fan-out four)", "",
         "The specification asks for a 5 V tapered inverter chain of fan-out four to the quench "
         "switch. The product's qdrive tapers about 2.5 a stage over three inverting stages (the "
         "interlock gate, an inverter, the GQ inverter): three inversions are set by the polarity "
         "and QSW's width by its on-resistance (at least 65 Ohm at ff), so fan-out four with the "
         "same ends would leave a first gate of about 1 um. The measured cost of fan-out four, "
         f"from the record {FO4_RECORD} (schematic, tt, the qdrive block bench; its run named "
         "there):", "",
         "| figure (ns) | product (taper ~2.5) | copy (fan-out four) |", "|---|---|---|"]
    return L + rows + [""]


def spad_bias_note(a, corners):
    """The SPAD's cathode bias while VQ stands alone (modes_vq_slow): the
    quench switch holds the anode at VQ, so a cathode still at 0 V would
    forward-bias the SPAD through it."""
    held = []
    for c in corners:
        f = bench_figures(a.spec_run, "modes_vq_slow", c["name"])
        if f and "vq_alone_anode_below_vq_v" in f:
            held.append((f["vq_alone_anode_below_vq_v"], c["name"]))
    if held:
        worst = max(held)
        where = (f"modes_vq_slow at {', '.join(c for _, c in held)} of run {a.spec_run_name}: "
                 f"the anode at most {fnum(worst[0], 'V')} V below the on-chip VQ ({worst[1]}), "
                 "VDD and the timer's outputs at 0 V")
    else:
        where = "modes_vq_slow's anode figures are not in the given run"
    return ["SPAD bias while VQ stands alone: with VQ up and VDD absent the quench switch",
            f"holds the anode at VQ ({where}). If the SPAD's cathode supply sits at 0 V then,",
            "the SPAD is forward-biased from VQ through the quench switch. Bring the cathode",
            "bias up after VQ and VDD. The benches do not simulate that case: their cathode",
            "stands at V_BD + V_EX from the start (benches/frontend_env.sp) and the bench",
            "SPAD has no forward branch (benches/spad.sp).", ""]


def record_run(root, name, what):
    """The run a record in docs/ names, as that record gives it (its first
    line that starts with 'Generated by'); the record is read as it is."""
    path = os.path.join(root, "docs", name)
    try:
        lines = open(path).read().splitlines()
    except OSError:
        return f"{what}: docs/{name} is not there, so its run is not named."
    for line in lines:
        if line.startswith("Generated by"):
            return f"{what}, from the run docs/{name} names: {line.strip()}"
    return f"{what}: docs/{name} names no run (no line 'Generated by')."


def open_items(root):
    """signoff/pending as a list: each row's key and its reason, as the
    project keeps them (figures, runs, attempts). No list is said in words;
    a row with no reason fails."""
    path = os.path.join(root, "signoff", "pending")
    if not os.path.exists(path):
        return ["No pending list (signoff/pending): the open items are not stated."]
    out = ["From signoff/pending, which CI prints: every row of the specification not",
           "met, and every part not built or open, with its best figure and run.", ""]
    for n, line in enumerate(open(path).read().splitlines(), 1):
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        key, _, reason = s.partition(" ")
        if not reason.strip():
            raise DatasheetError(f"datasheet: {path}:{n}: row {key} has no reason")
        out.append(f"- **{key}**: {reason.strip()}")
    if len(out) == 3:
        out = ["signoff/pending lists no open item."]
    return out


def vex_module():
    """benches/vex/table.py of this project (the sweep's reader and judge),
    loaded by path under its own name (benches/crossings has a table.py too)."""
    import importlib.util
    if "vex_table" in sys.modules:
        return sys.modules["vex_table"]
    path = os.path.join(os.path.dirname(HERE), "benches", "vex", "table.py")
    spec = importlib.util.spec_from_file_location("vex_table", path)
    mod = importlib.util.module_from_spec(spec)
    sys.modules["vex_table"] = mod
    spec.loader.exec_module(mod)
    return mod


def vex_values(vex_run, order):
    """The V_EX values and corners a sweep ran, from its run folders' names;
    corners in the configuration's order."""
    base = os.path.join(vex_run, "spec", "event")
    try:
        names = sorted(os.listdir(base))
    except OSError as e:
        raise DatasheetError(f"datasheet: cannot read the sweep {base}: {e}")
    vexes, corners = set(), []
    for n in names:
        m = re.fullmatch(r"(\w+?)_vex_([0-9.]+)", n)
        if not m:
            raise DatasheetError(f"datasheet: {base}/{n} is not a CORNER_vex_V run")
        vexes.add(float(m.group(2)))
        if m.group(1) not in corners:
            corners.append(m.group(1))
    if not vexes:
        raise DatasheetError(f"datasheet: the sweep {base} has no run")
    corners.sort(key=lambda c: (order.index(c) if c in order else len(order), c))
    return sorted(vexes), corners


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("out")
    ap.add_argument("--name", required=True, help="how the datasheet was made: command, date, commit")
    ap.add_argument("--spec-run", required=True)
    ap.add_argument("--spec-run-name", required=True)
    ap.add_argument("--vex-run")
    ap.add_argument("--report", action="append", default=[])
    ap.add_argument("--deviation-run", help="a signoff sim out folder of event and thresh on a copy "
                    "with MN as nfet_01v8 (FOLDER/spec/event/CORNER, FOLDER/spec/thresh/CORNER)")
    ap.add_argument("--deviation-run-name", help="the deviation run's name")
    ap.add_argument("--run-about", action="append", default=[],
                    help="what a named run was: 'R7: signoff run ... at commit ...'")
    ap.add_argument("--report-run-name", default="the drawn cell's sign-off",
                    help="the runs that wrote the reports")
    ap.add_argument("--root", default=os.path.dirname(HERE))
    a = ap.parse_args(argv)
    if bool(a.deviation_run) != bool(a.deviation_run_name):
        raise DatasheetError("datasheet: --deviation-run and --deviation-run-name go together")
    if a.deviation_run and not os.path.isdir(a.deviation_run):
        raise DatasheetError(f"datasheet: no deviation run at {a.deviation_run}")
    if a.vex_run and not os.path.isdir(a.vex_run):
        print(f"datasheet: no sweep at {a.vex_run}: the usable excess bias is not stated")
        a.vex_run = None
    text = build(a)
    with open(a.out, "w") as f:
        f.write(text)
    print(f"datasheet: wrote {a.out}")


if __name__ == "__main__":
    main(sys.argv[1:])
