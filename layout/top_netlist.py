"""The drawn top's simulation netlist, from signoff's extraction of it.

    python3 layout/top_netlist.py [--root DIR]
        build/extracted/quench_fe.spice (`signoff extract signoff/quench_fe.toml`)
        -> build/extracted/quench_fe_sim.spice

Three changes, each needed to simulate the extraction as the front end:

1. Parallel fingers become one instance. Magic writes every finger of a
   multi-finger device as a device of its own (the VQ decap's 13 MOS
   capacitors alone are 1300), which makes a transient twenty times slower.
   Fingers with the same model, gate, bulk, W, L and the same pair of
   drain/source nets (in either order) are one instance with m = N (the
   count) and mult = N (the kit's mismatch sigma goes as 1/sqrt(W L mult),
   that of N fingers' sum). Each net keeps its total junction area and
   perimeter: ad, as, pd, ps are the sums on that net over the fingers,
   divided by N.
2. The two switches take the names that the benches probe: QSW (pfet_g5v0d10v5,
   gate on GQ, between ANODE and VQ) becomes XQSW, RSW (nfet_g5v0d10v5, gate
   on GR, between ANODE and VSSQ) becomes XRSW. Magic numbers devices by
   their place in the layout, so a name in a bench would move with every
   change of the drawing.
3. sense's well-junction estimates (CPW: p-well to deep n-well on SENSE; CDN:
   deep n-well to substrate on VQ), which the schematic carries and Magic
   leaves out, are added on the top's nets that sense's instance connects
   (layout/estimates.py gives their values).

Every other line is kept as Magic wrote it. A missing input, an unreadable
device line, or a switch that is not found exactly once is an error (exit 1).
"""
import argparse
import os
import sys
from collections import OrderedDict

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import estimates  # noqa: E402

TOP = "quench_fe"
MOS = ("nfet", "pfet")
JUNCTION = ("ad", "as", "pd", "ps")
# (new name, model contains, gate net, the pair of drain/source nets)
SWITCHES = (("XQSW", "pfet_g5v0d10v5", "gq", ("anode", "vq")),
            ("XRSW", "nfet_g5v0d10v5", "gr", ("anode", "vssq")))
# sense's instance in the top, and the estimates of its schematic
SENSE = ("xsense", "sense")


class TopError(Exception):
    pass


def parse_device(line):
    """An X line of a kit MOS -> (name, [d, g, s, b], model, OrderedDict of params),
    or None for any other line."""
    w = line.split()
    if len(w) < 6 or w[0][:1] not in "Xx":
        return None
    nodes, rest = [], w[1:]
    while rest and "=" not in rest[0]:
        nodes.append(rest.pop(0))
    if not nodes:
        raise TopError(f"unreadable device line: {line!r}")
    model = nodes.pop()
    if not any(k in model for k in MOS):
        return None
    if len(nodes) != 4:
        raise TopError(f"{w[0]}: a MOS with {len(nodes)} terminals: {line!r}")
    params = OrderedDict()
    for word in rest:
        key, eq, val = word.partition("=")
        if not eq or not val:
            raise TopError(f"{w[0]}: unreadable parameter {word!r}")
        params[key.lower()] = val
    for key in ("w", "l"):
        if key not in params:
            raise TopError(f"{w[0]}: no {key}")
    return w[0], nodes, model, params


def merge(lines):
    """Lines of the extracted subcircuit body -> lines with parallel fingers
    merged (first finger's place and name), and a list of (name, count)."""
    groups = OrderedDict()     # key -> [names, nodes of the first, model, params, sums, count]
    order = []                 # each line, or a group key in the place of its first finger
    for line in lines:
        dev = parse_device(line)
        if dev is None:
            order.append(("line", line))
            continue
        name, (d, g, s, b), model, params = dev
        if "m" in params or "mult" in params:
            raise TopError(f"{name}: already carries a multiplier")
        others = tuple((k, v) for k, v in params.items() if k not in JUNCTION)
        pair = tuple(sorted((d.lower(), s.lower())))
        key = (model, g.lower(), b.lower(), pair, others)
        if key not in groups:
            groups[key] = {"name": name, "nodes": [d, g, s, b], "model": model,
                           "params": params, "count": 0, "area": {}, "perim": {}}
            order.append(("group", key))
        grp = groups[key]
        grp["count"] += 1
        for net, a, p in ((d, "ad", "pd"), (s, "as", "ps")):
            net = net.lower()
            grp["area"][net] = grp["area"].get(net, 0.0) + estimates.number(params.get(a, "0"))
            grp["perim"][net] = grp["perim"].get(net, 0.0) + estimates.number(params.get(p, "0"))
    out, merged = [], []
    for kind, item in order:
        if kind == "line":
            out.append(item)
            continue
        grp = groups[item]
        if grp["count"] == 1:
            out.append(_device_line(grp, merged=False))
        else:
            out.append(_device_line(grp, merged=True))
            merged.append((grp["name"], grp["count"]))
    return out, merged, groups


def _device_line(grp, merged):
    d, g, s, b = grp["nodes"]
    n = grp["count"]
    params = OrderedDict(grp["params"])
    if merged:
        dl, sl = d.lower(), s.lower()
        if dl == sl:       # a MOS capacitor: both sides on one net, split evenly
            params["ad"] = params["as"] = f"{grp['area'][dl] / (2 * n):.6g}"
            params["pd"] = params["ps"] = f"{grp['perim'][dl] / (2 * n):.6g}"
        else:
            params["ad"] = f"{grp['area'][dl] / n:.6g}"
            params["as"] = f"{grp['area'][sl] / n:.6g}"
            params["pd"] = f"{grp['perim'][dl] / n:.6g}"
            params["ps"] = f"{grp['perim'][sl] / n:.6g}"
        params["m"] = str(n)
        params["mult"] = str(n)
    words = [grp["name"], d, g, s, b, grp["model"]] + [f"{k}={v}" for k, v in params.items()]
    return " ".join(words)


def name_switches(out, groups):
    """Rename the two switches' instances (see the module's text)."""
    names = {grp["name"]: grp for grp in groups.values()}
    used = {l.split()[0].upper() for l in out if l.strip() and l[0] not in "*.+"}
    renames = {}
    for new, model, gate, pair in SWITCHES:
        hits = [grp for grp in groups.values()
                if model in grp["model"] and grp["nodes"][1].lower() == gate
                and tuple(sorted((grp["nodes"][0].lower(), grp["nodes"][2].lower()))) == tuple(sorted(pair))]
        if len(hits) != 1:
            raise TopError(f"{new}: {len(hits)} device groups with gate {gate} between {pair[0]} and {pair[1]}, not one")
        if new in used:
            raise TopError(f"{new} is already a name in the extraction")
        renames[hits[0]["name"]] = new
    result = []
    for line in out:
        first = line.split()[0] if line.strip() else ""
        if first in renames and first in names:
            line = renames[first] + line[len(first):]
        result.append(line)
    return result, renames


def sense_estimates(root, top_text):
    """sense's C statements, their nodes moved to the top's nets, as numbers."""
    inst, cell = SENSE
    _, caps = estimates.split_caps(estimates.read(os.path.join(root, "build", "xschem", f"{cell}.spice")), cell)
    ports = None
    for s in estimates.statements(estimates.read(os.path.join(root, "build", "xschem", f"{cell}.spice"))):
        w = estimates.words(s)
        if len(w) >= 2 and w[0].lower() == ".subckt" and w[1].lower() == cell:
            ports = [p for p in w[2:] if "=" not in p]
    nets = None
    for s in estimates.statements(top_text):
        w = estimates.words(s)
        if w and w[0].lower() == inst and w[-1].lower() == cell:
            nets = w[1:-1]
    if ports is None or nets is None or len(ports) != len(nets):
        raise TopError(f"no instance {inst} of {cell} with {len(ports or [])} nets in the top")
    where = {p.upper(): n for p, n in zip(ports, nets)}
    params = estimates.kit_typical()
    out = []
    for stmt in caps:
        s = estimates.numeric(stmt, params)
        w = estimates.words(s)
        moved = [f"{w[0]}_{inst}", where[w[1].upper()], where[w[2].upper()]] + w[3:]
        out.append(" ".join(moved))
    return out


def build(root):
    ext = estimates.read(os.path.join(root, "build", "extracted", f"{TOP}.spice"))
    top_text = estimates.read(os.path.join(root, "spice", f"{TOP}.spice"))
    lines = ext.splitlines()
    starts = [i for i, l in enumerate(lines) if l.lower().startswith(f".subckt {TOP}")]
    ends = [i for i, l in enumerate(lines) if l.lower().startswith(".ends")]
    if len(starts) != 1 or not ends or ends[-1] < starts[0]:
        raise TopError(f"no single .subckt {TOP} ... .ends in the extraction")
    s, e = starts[0], ends[-1]
    if any(l.startswith("+") for l in lines[s + 1:e]):
        raise TopError("continuation lines in the extraction: not the form Magic writes")
    body, merged, groups = merge(lines[s + 1:e])
    body, renames = name_switches(body, groups)
    nets = {t.lower() for l in body for t in l.split()[1:5]}
    caps = sense_estimates(root, top_text)
    for c in caps:
        for node in c.split()[1:3]:
            if node.lower() not in nets:
                raise TopError(f"{c.split()[0]}: net {node} is not in the extraction")
    head = [f"* {TOP}: simulation netlist written by layout/top_netlist.py from signoff's",
            "* extraction (build/extracted/quench_fe.spice): parallel fingers merged (m = mult = N),",
            "* the switches named XQSW and XRSW, sense's well-junction estimates added"]
    text = "\n".join(head + lines[:s + 1] + body
                     + ["* estimates from sense's schematic (layout/estimates.py): junctions Magic leaves out"]
                     + caps + lines[e:]) + "\n"
    return text, merged, renames, caps


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--root", default=".")
    a = ap.parse_args(argv)
    try:
        text, merged, renames, caps = build(a.root)
    except (TopError, estimates.EstimateError, ValueError) as err:
        print(f"top_netlist: {err}", file=sys.stderr)
        return 1
    out = os.path.join(a.root, "build", "extracted", f"{TOP}_sim.spice")
    estimates.write(out, text)
    fingers = sum(n for _, n in merged)
    print(f"top_netlist: wrote {out}; {fingers} fingers merged into {len(merged)} instances; "
          + " ".join(f"{k}->{v}" for k, v in renames.items()) + "; "
          + " ".join(c.split()[0] for c in caps))
    return 0


if __name__ == "__main__":
    sys.exit(main())
