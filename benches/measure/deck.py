"""Reads the corner of a run from its own deck: the last numeric value given
to a parameter by a `.param` line (signoff appends the corner's values after
the deck's defaults, so the last one is the one simulated). With scaled=True
a value may carry SPICE's scale suffixes (1000n, 1u, 5meg); without, a value
with a suffix is no number (the callers that read plain corner values)."""
import re


class DeckError(Exception):
    pass


# SPICE's scale suffixes (case-insensitive; 'm' is milli, 'meg' mega)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def param(text, name, scaled=False):
    """Last numeric value of `.param NAME=...` in the deck text; with
    scaled=True its scale suffix applied (1000n -> 1e-6)."""
    val = None
    suffix = "(meg|mil|[tgkmunpf])?" if scaled else "()"
    pat = re.compile(r"(?:^|\s)%s\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)%s(?=\s|$)"
                     % (re.escape(name.lower()), suffix))
    for line in text.lower().splitlines():
        if line.startswith(".param"):
            for m in pat.finditer(line[len(".param"):]):
                val = float(m.group(1)) * SCALE.get(m.group(2) or "", 1.0)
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
