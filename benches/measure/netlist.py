"""Flattens a SPICE netlist (the cells and the level above) from one instance
down to the kit's devices, so that a bench can find every device of a kind
and the flat names of the nets on its terminals.

Only the forms that xschem and the project's hand-written subcircuits use are
read: .subckt/.ends, X instances, '+' continuations, '*' comments. A line
that cannot be read inside a subcircuit raises NetlistError.
"""
import os
import re


class NetlistError(Exception):
    pass


def _lines(text):
    out = []
    for raw in text.splitlines():
        line = raw.split("$ ")[0].rstrip() if "$ " in raw else raw.rstrip()
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not out:
                raise NetlistError("continuation line with nothing before it")
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def parse_subckts(text):
    """Return {name: (ports, [(inst, nodes, target), ...])} for every .subckt."""
    subs = {}
    cur = None
    for line in _lines(text):
        low = line.lower()
        tok = low.split()
        if tok[0] == ".subckt":
            if cur is not None:
                raise NetlistError(f"nested .subckt {tok[1]}")
            ports = [t for t in tok[2:] if "=" not in t]
            cur = (tok[1], ports, [])
        elif tok[0] == ".ends":
            if cur is None:
                raise NetlistError(".ends without .subckt")
            subs[cur[0]] = (cur[1], cur[2])
            cur = None
        elif cur is not None and tok[0].startswith("x"):
            # drop quoted and braced parameter values (they may hold spaces),
            # then the nodes and the model are the words before the first '='
            bare = re.sub(r"'[^']*'|\"[^\"]*\"|\{[^}]*\}", "v", low)
            words = []
            for t in re.sub(r"\s*=\s*", "=", bare).split():
                if "=" in t:
                    break
                words.append(t)
            if len(words) < 3:
                raise NetlistError(f"instance line unreadable: {line}")
            cur[2].append((words[0], words[1:-1], words[-1]))
    if cur is not None:
        raise NetlistError(f".subckt {cur[0]} has no .ends")
    return subs


def flatten(subs, top_inst, top_nodes, target):
    """Kit devices below instance top_inst of subcircuit target.

    top_nodes are the flat names of the nets on the instance's ports.
    Returns [(flat_instance_name, model, [flat node names])].
    """
    if target not in subs:
        raise NetlistError(f"no subcircuit {target}")
    ports, insts = subs[target]
    if len(ports) != len(top_nodes):
        raise NetlistError(f"{top_inst}: {len(top_nodes)} nodes for {len(ports)} ports of {target}")
    net = dict(zip(ports, top_nodes))
    devices = []
    for inst, nodes, model in insts:
        flat = [net.get(n, n if n == "0" else f"{top_inst}.{n}") for n in nodes]
        name = f"{top_inst}.{inst}"
        if model in subs:
            devices += flatten(subs, name, flat, model)
        else:
            devices.append((name, model, flat))
    return devices


def devices_of(text, top_inst, top_nodes, target, kind):
    """Devices whose model name contains kind (e.g. 'g5v0d10v5')."""
    return [d for d in flatten(parse_subckts(text), top_inst, top_nodes, target) if kind in d[1]]


def run_devices(run, kind="g5v0d10v5"):
    """Every `kind` device below the single xdut instance of a signoff run
    folder (its cells.spice and run.sp read together). A folder with no
    single xdut instance raises ValueError."""
    text = ""
    for name in ("cells.spice", "run.sp"):
        p = os.path.join(run, name)
        if os.path.exists(p):
            text += open(p).read() + "\n"
    top = [ln.split() for ln in text.lower().splitlines() if ln.startswith("xdut ")]
    if len(top) != 1:
        raise ValueError(f"{run}: the run's deck has no single xdut instance")
    return devices_of(text, "xdut", top[0][1:-1], top[0][-1], kind)
