"""SPICE text and ngspice runs for the model bench: numbers with SPICE
suffixes, a device line of a netlist, a subcircuit's .param defaults, and
one ngspice batch run that must end cleanly.

Every reader raises SpiceError on a missing or garbled input: a fit never
runs on a default it guessed.
"""
import os
import re
import subprocess


class SpiceError(Exception):
    pass


_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
           "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUM = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


def number(text):
    """A SPICE number: '2k' -> 2000.0, '100u' -> 1e-4, '1meg' -> 1e6.
    Anything else ('x', '', '{cj}') raises SpiceError."""
    m = _NUM.match(str(text).strip().lower())
    if not m:
        raise SpiceError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * _SUFFIX.get(m.group(2), 1.0)


def subckt_params(text, name):
    """The numeric .param defaults inside subcircuit NAME of a SPICE text,
    as {param: value}. A missing subcircuit or no .param raises SpiceError."""
    out = {}
    inside = False
    for line in text.lower().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name.lower():
            inside = True
            continue
        if inside and words[0] == ".ends":
            break
        if inside and words[0] == ".param":
            for m in re.finditer(r"(\w+)\s*=\s*(\S+)", line[len(".param"):]):
                out[m.group(1)] = number(m.group(2))
    if not out:
        raise SpiceError(f"no .param of subcircuit {name} found")
    return out


def device_line(text, name):
    """(nodes, model, params) of the one device line NAME in a netlist
    text, continuation lines joined; params is the text after the model.
    None or several such lines raise SpiceError."""
    joined = re.sub(r"\n\+", " ", text)
    hits = [ln.split() for ln in joined.splitlines()
            if ln.split() and ln.split()[0].lower() == name.lower()]
    if len(hits) != 1:
        raise SpiceError(f"{len(hits)} device lines named {name}, one expected")
    words = hits[0]
    k = next((i for i, w in enumerate(words) if "=" in w), len(words))
    if k < 3:
        raise SpiceError(f"{name}: no nodes and model in {' '.join(words)!r}")
    return words[1:k - 1], words[k - 1], " ".join(words[k:])


def switch_line(text, names):
    """(name, nodes, model, params) of a switch named by one of NAMES in a
    netlist text: the drawn top's extraction names QSW and RSW XQSW and XRSW
    (layout/top_netlist.py), the schematic XMQSW and XMRSW inside qdrive and
    rdrive. Exactly one line among them all, or SpiceError."""
    joined = re.sub(r"\n\+", " ", text)
    want = {n.lower() for n in names}
    hits = [ln.split()[0] for ln in joined.splitlines() if ln.split() and ln.split()[0].lower() in want]
    if len(hits) != 1:
        raise SpiceError(f"{len(hits)} device lines named {' or '.join(names)}, one expected")
    return (hits[0],) + device_line(text, hits[0])


# an ngspice log line that voids a run
_FATAL = re.compile(r"(^|\s)(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                    r"no such vector|doanalyses:|singular matrix|cannot open|not found",
                    re.IGNORECASE)


PROJECT_ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def run_ngspice(deck, folder, timeout_s=600):
    """Run `ngspice -b DECK` in FOLDER (one thread). Returns the log text.
    A non-zero exit, a time-out, or a log line that reports an error raises
    SpiceError naming the deck."""
    log = os.path.join(folder, os.path.splitext(os.path.basename(deck))[0] + ".log")
    try:
        # $ROOT in an .include is the project's root, as signoff sets it in
        # the benches (benches/frontend_env.sp includes the timer's delay so)
        env = dict(os.environ, ROOT=PROJECT_ROOT)
        proc = subprocess.run(["ngspice", "-b", os.path.basename(deck)], cwd=folder, env=env,
                              capture_output=True, text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired as e:
        raise SpiceError(f"{deck}: ngspice timed out after {timeout_s} s") from e
    except OSError as e:
        raise SpiceError(f"ngspice could not be started: {e}") from e
    text = proc.stdout + proc.stderr
    with open(log, "w") as f:
        f.write(text)
    if proc.returncode != 0:
        raise SpiceError(f"{deck}: ngspice exited {proc.returncode} (log {log})")
    bad = check_log(text)
    if bad:
        raise SpiceError(f"{deck}: {bad} (log {log})")
    return text


def check_log(text):
    """The first line of an ngspice log that reports an error, or None."""
    for line in text.splitlines():
        if _FATAL.search(line):
            return line.strip()
    return None


_TIMER_PARAM = re.compile(r"^\.param\s+(timer_delay_low|timer_delay_typ|timer_delay_high)\s*=\s*(\S+)",
                          re.I | re.M)
_TIMER_SELECT = re.compile(r"^\.param\s+timer_delay\s*=\s*\{\s*vdd\s*<\s*([\d.]+)\s*\?\s*timer_delay_low\s*:"
                           r"\s*\(\s*vdd\s*>\s*([\d.]+)\s*\?\s*timer_delay_high\s*:\s*timer_delay_typ\s*\)\s*\}",
                           re.I | re.M)


def timer_delay_s(text, vdd_v):
    """The routed timer's delay {timer_delay} at supply vdd_v, from the
    text of build/rtl/timer_delay.spice (flow/timer_delays.py): its three
    .param values and the selection by VDD that the benches evaluate. A
    file without all three, or with another selection, raises SpiceError."""
    vals = {m.group(1).lower(): number(m.group(2)) for m in _TIMER_PARAM.finditer(text)}
    sel = _TIMER_SELECT.search(text)
    if len(vals) != 3 or not sel:
        raise SpiceError("timer_delay.spice: not the three delays and their selection by VDD")
    low, high = float(sel.group(1)), float(sel.group(2))
    if vdd_v < low:
        return vals["timer_delay_low"]
    if vdd_v > high:
        return vals["timer_delay_high"]
    return vals["timer_delay_typ"]
