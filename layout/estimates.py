"""Estimate capacitors of a drawn cell: out of its LVS schematic, into its extraction.

A leaf schematic may hold ideal capacitors (element letter C) that stand for
junctions Magic's extraction leaves out (sense: CPW, the p-well to deep n-well
junction on SENSE; CDN, the deep n-well to substrate on VQ). signoff's LVS
fails on ideal elements, and the extracted netlist lacks those junctions, so:

    python3 layout/estimates.py lvs CELL
        build/xschem/CELL.spice minus its C elements -> build/lvs/CELL.spice
    python3 layout/estimates.py extracted CELL
        build/extracted/CELL.spice (from `signoff extract`) plus those C
        elements -> build/extracted/CELL_est.spice

Each C element's nodes must be ports of the cell, so that they keep their
names in the flat extracted netlist; anything else fails loudly (exit 1).

signoff reads every capacitor of a project's extraction as a number, while
the schematic's estimates are expressions of the kit's corner parameters
(sw_pw_dnw_cj ...). In the extraction each becomes its value at the kit's
typical corner, times a multiplier m = expression / that value, so that
ngspice still simulates the expression at every corner and signoff counts
the typical value.
"""

import os
import re
import sys


class EstimateError(Exception):
    pass


def read(path):
    if not os.path.isfile(path):
        raise EstimateError(f"missing file: {path}")
    with open(path) as f:
        return f.read()


def statements(text):
    """SPICE text -> list of statements, each a list of its physical lines
    (a statement and its '+' continuation lines)."""
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1].append(line)
        else:
            out.append([line])
    return out


WORD = re.compile(r"""(?:[^\s'"{]*(?:'[^']*'|"[^"]*"|\{[^}]*\}))+\S*|\S+""")


def words(stmt):
    """The statement's words; a quoted or braced value stays one word."""
    return WORD.findall(" ".join(l[1:] if i and l.startswith("+") else l for i, l in enumerate(stmt)))


def subckt(stmts, cell):
    """(index of the .subckt statement, index of its .ends, port list)."""
    start = None
    for i, s in enumerate(stmts):
        w = words(s)
        if start is None and len(w) >= 2 and w[0].lower() == ".subckt" and w[1].lower() == cell.lower():
            start = i
            ports = [p for p in w[2:] if "=" not in p]
        elif start is not None and w and w[0].lower() == ".ends":
            return start, i, ports
    raise EstimateError(f"no .subckt {cell} ... .ends")


def split_caps(text, cell):
    """Schematic netlist -> (text without the cell's C elements, the C statements)."""
    stmts = statements(text)
    start, end, ports = subckt(stmts, cell)
    upper = {p.upper() for p in ports}
    caps, keep = [], []
    for i, s in enumerate(stmts):
        if start < i < end and s[0][:1] in "Cc":
            w = words(s)
            if len(w) < 4:
                raise EstimateError(f"garbled capacitor: {s[0]!r}")
            for node in w[1:3]:
                if node.upper() not in upper:
                    raise EstimateError(f"{w[0]}: node {node} is not a port of {cell} {ports}")
            caps.append(s)
        else:
            keep.append(s)
    if not caps:
        raise EstimateError(f"{cell}: no ideal capacitor to move")
    return "\n".join(l for s in keep for l in s) + "\n", caps


def with_caps(extracted, cell, caps, params):
    """Extracted netlist + the C statements (readable values), before the cell's .ends."""
    caps = [numeric(s, params) for s in caps]
    stmts = statements(extracted)
    start, end, ports = subckt(stmts, cell)
    upper = {p.upper() for p in ports}
    for s in caps:
        w = words(s)
        for node in w[1:3]:
            if node.upper() not in upper:
                raise EstimateError(f"{w[0]}: node {node} is not a port of the extracted {cell} {ports}")
    names = {words(s)[0].upper() for s in stmts[start + 1:end] if s[0].strip()}
    for s in caps:
        if words(s)[0].upper() in names:
            raise EstimateError(f"{words(s)[0]} already in the extracted {cell}")
    note = ["* estimates from the schematic (layout/estimates.py): junctions Magic leaves out"]
    stmts = stmts[:end] + [note] + caps + stmts[end:]
    return "\n".join(l for s in stmts for l in s) + "\n"


NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?(meg|[tgkmunpfa])?[a-z]*", re.I)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
MANTISSA = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?", re.I)


def number(text):
    """A SPICE number as Magic and xschem write it: '3.8077k' -> 3807.7,
    '2e-15' -> 2e-15; anything else raises EstimateError."""
    s = text.strip()
    m = NUMBER.fullmatch(s)
    if not m:
        raise EstimateError(f"not a SPICE number: {text!r}")
    return float(MANTISSA.match(s).group(0)) * SCALE.get((m.group(1) or "").lower(), 1.0)


def kit_typical(pdk_root=None):
    """{parameter: expression} of the kit's typical corner (sky130A combined models)."""
    base = os.path.join(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/continuous")
    params = {"corner_factor": "1", "mc_pr_switch": "0", "process_mc_factor": "1"}
    for name in ("parameters_fet_tt.spice", "models_global.spice"):
        for line in read(os.path.join(base, name)).splitlines():
            for key, expr in re.findall(r"(\w+)\s*=\s*\{([^}]*)\}", line):
                params.setdefault(key.lower(), expr)
    return params


def evaluate(expr, params, depth=0):
    """Value of a SPICE expression of numbers and parameters (+ - * / and brackets)."""
    if depth > 20:
        raise EstimateError(f"parameters nest too deep in {expr!r}")
    out = []
    for token in re.findall(r"\d+\.?\d*(?:e[-+]?\d+)?|\.\d+(?:e[-+]?\d+)?|\w+|\S", expr, re.I):
        if re.fullmatch(r"[\d.][\d.e+-]*", token, re.I):
            out.append(token)
        elif re.fullmatch(r"[A-Za-z_]\w*", token):
            if token.lower() not in params:
                raise EstimateError(f"unknown parameter {token} in {expr!r}")
            out.append(repr(evaluate(params[token.lower()], params, depth + 1)))
        elif token in "+-*/()":
            out.append(token)
        else:
            raise EstimateError(f"cannot evaluate {token!r} in {expr!r}")
    try:
        return float(eval(" ".join(out), {"__builtins__": {}}, {}))
    except (SyntaxError, ZeroDivisionError) as e:
        raise EstimateError(f"cannot evaluate {expr!r}: {e}") from None


def numeric(stmt, params):
    """A C statement whose value signoff can read: an expression becomes its
    typical value times m = expression / typical value."""
    w = words(stmt)
    value, rest = w[3], w[4:]
    if NUMBER.fullmatch(value):
        return stmt
    for word in rest:
        key, _, val = word.partition("=")
        if key.lower() != "m" or val != "1":
            raise EstimateError(f"{w[0]}: cannot carry {word!r} with an expression value")
    expr = value.strip("'{}\"")
    nominal = evaluate(expr, params)
    if not nominal > 0:
        raise EstimateError(f"{w[0]}: typical value {nominal} is not positive")
    return [f"{w[0]} {w[1]} {w[2]} {nominal:.6g} m='({expr})/{nominal:.6g}'"]


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as f:
        f.write(text)


def main(argv):
    if len(argv) != 3 or argv[1] not in ("lvs", "extracted"):
        raise EstimateError("usage: estimates.py lvs|extracted CELL")
    mode, cell = argv[1], argv[2]
    lvs, caps = split_caps(read(f"build/xschem/{cell}.spice"), cell)
    if mode == "lvs":
        out = f"build/lvs/{cell}.spice"
        write(out, lvs)
    else:
        out = f"build/extracted/{cell}_est.spice"
        write(out, with_caps(read(f"build/extracted/{cell}.spice"), cell, caps, kit_typical()))
    print(f"{out}: {len(caps)} estimate capacitor(s) " + " ".join(words(s)[0] for s in caps))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except EstimateError as e:
        print(f"estimates.py: {e}", file=sys.stderr)
        sys.exit(1)
