"""Write the LVS netlist of the drawn top, build/lvs/quench_fe.spice.

It is the leaves' xschem netlists (build/xschem/CELL.spice, `make netlists`)
followed by the top's hand-written subcircuit (spice/quench_fe.spice), with
two kinds of element left out, because LVS refuses ideal elements:
  - in the leaves, every ideal capacitor (a C line): sense's two stand for
    well junctions that the drawn wells make;
  - in the top, the estimated wire loads (capacitors named cw_*), which the
    drawn wires replace.
Kit devices (x... sky130_fd_pr__cap_mim_m3_1 and the like) are subcircuit
calls and stay. A missing or empty input, or a leaf netlist without its own
.subckt, is an error.

    python3 layout/lvs_netlist.py [--root DIR] [--out FILE]
"""

import argparse
import os
import sys

LEAVES = ["sense", "latch", "lshift", "qdrive", "rdrive", "decap"]
TOP = "quench_fe"


class NetlistError(Exception):
    pass


def _read(path):
    if not os.path.isfile(path):
        raise NetlistError(f"missing netlist: {path}")
    with open(path) as fh:
        text = fh.read()
    if not text.strip():
        raise NetlistError(f"empty netlist: {path}")
    return text.splitlines()


def drop_elements(lines, keep):
    """Drop each element line for which keep(first_token) is false, with its
    '+' continuation lines; return (kept lines, dropped element names)."""
    out, dropped, skipping = [], [], False
    for line in lines:
        s = line.strip()
        if s.startswith("+"):
            if not skipping:
                out.append(line)
            continue
        skipping = False
        if s and s[0] not in "*.":
            name = s.split()[0]
            if not keep(name):
                dropped.append(name)
                skipping = True
                continue
        out.append(line)
    return out, dropped


def _subckt_names(lines):
    return [l.split()[1].lower() for l in lines
            if l.strip().lower().startswith(".subckt") and len(l.split()) > 1]


def leaf(lines, cell):
    """A leaf's netlist without its ideal capacitors."""
    if cell.lower() not in _subckt_names(lines):
        raise NetlistError(f"no .subckt {cell} in its netlist")
    return drop_elements(lines, lambda n: n[0] not in "cC")


def top(lines, cell=TOP):
    """The top subcircuit without its cw_* wire loads."""
    if cell.lower() not in _subckt_names(lines):
        raise NetlistError(f"no .subckt {cell} in the top netlist")
    return drop_elements(lines, lambda n: not n.lower().startswith("cw_"))


def build(root, leaves=LEAVES, top_cell=TOP, xschem_dir=None):
    """The LVS netlist as text, and a list of what was dropped; the leaves'
    netlists are read from xschem_dir (default ROOT/build/xschem)."""
    xschem_dir = xschem_dir or os.path.join(root, "build", "xschem")
    parts = [f"* {top_cell}: LVS netlist written by layout/lvs_netlist.py",
             "* (leaves without ideal capacitors, top without cw_* wire loads)"]
    dropped = []
    for cell in leaves:
        kept, d = leaf(_read(os.path.join(xschem_dir, f"{cell}.spice")), cell)
        parts += kept
        dropped += [f"{cell}/{n}" for n in d]
    kept, d = top(_read(os.path.join(root, "spice", f"{top_cell}.spice")), top_cell)
    parts += kept
    dropped += [f"{top_cell}/{n}" for n in d]
    return "\n".join(parts) + "\n", dropped


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--root", default=".")
    ap.add_argument("--out", default=None)
    a = ap.parse_args(argv)
    out = a.out or os.path.join(a.root, "build", "lvs", f"{TOP}.spice")
    try:
        text, dropped = build(a.root)
    except NetlistError as e:
        print(f"lvs_netlist: {e}", file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    with open(out, "w") as fh:
        fh.write(text)
    print(f"lvs_netlist: wrote {out}; dropped {len(dropped)}: {' '.join(dropped)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
