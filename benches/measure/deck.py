"""Reads the corner of a run from its own deck: the last numeric value given
to a parameter by a `.param` line (signoff appends the corner's values after
the deck's defaults, so the last one is the one simulated)."""
import re


class DeckError(Exception):
    pass


def param(text, name):
    """Last numeric value of `.param NAME=...` in the deck text."""
    val = None
    pat = re.compile(r"(?:^|\s)%s\s*=\s*([-+0-9.eE]+)(?=\s|$)" % re.escape(name.lower()))
    for line in text.lower().splitlines():
        if line.startswith(".param"):
            for m in pat.finditer(line[len(".param"):]):
                val = float(m.group(1))
    if val is None:
        raise DeckError(f"the deck gives no numeric .param {name}")
    return val


def corner_supplies(run_folder):
    """(vdd, vq) of the run in run_folder, from its run.sp."""
    import os
    path = os.path.join(run_folder, "run.sp")
    try:
        text = open(path).read()
    except OSError as e:
        raise DeckError(f"cannot read {path}: {e}") from e
    return param(text, "vdd"), param(text, "vq")
