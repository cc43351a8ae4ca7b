"""One reader of a run's post.log (the figures a post script printed):
every line is 'name = number', 'miss: ...' or 'note: ...'. Used by the
sweeps' table writers (benches/vex/table.py, benches/lockup/table.py).
"""
import math
import re

FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = ([-+0-9.eEinfa]+)$")


def read(path, who, error):
    """(figures, misses, notes) of the post.log at path. Anything else, a
    value that is no finite number or a file that cannot be read raises
    error (an exception class) with a message that starts with who."""
    try:
        text = open(path).read()
    except OSError as e:
        raise error(f"{who}: cannot read {path}: {e} (the run crashed?)")
    figs, misses, notes = {}, [], []
    for n, line in enumerate(text.splitlines(), 1):
        s = line.strip()
        if not s:
            continue
        if s.startswith("miss: "):
            misses.append(s[6:])
            continue
        if s.startswith("note: "):
            notes.append(s[6:])
            continue
        m = FIGURE_LINE.match(s)
        if not m:
            raise error(f"{who}: {path}:{n}: unparsed line {s!r}")
        try:
            val = float(m.group(2))
        except ValueError:
            raise error(f"{who}: {path}:{n}: unparsed value {m.group(2)!r}")
        if not math.isfinite(val):
            raise error(f"{who}: {path}:{n}: {m.group(1)} is {val}")
        figs[m.group(1)] = val
    return figs, misses, notes
