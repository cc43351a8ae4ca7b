"""Where a figure came from: the fit file of a model bench run, and the
line that names a generated file's run (command, date, commit)."""
import datetime
import json
import os
import subprocess


class FitFileError(Exception):
    pass


REQUIRED = ("c_a_f", "tau_s", "v_trip_v", "v_ex_v", "t_dout_delay_s", "t_reset_s",
            "r_on_ohm", "r_s_ohm", "timer_delay_s", "t_open_s", "t_rel_gr_s", "t_gr_dout_s")


def load_fit(path, corner="tt"):
    """The model bench's model_fit.json; a missing file, another corner, a
    missing parameter or a run that does not say which top it simulated
    raises FitFileError."""
    try:
        with open(path) as f:
            data = json.load(f)
    except (OSError, ValueError) as e:
        raise FitFileError(f"cannot read the model's fit {path}: {e}") from e
    if data.get("corner") != corner:
        raise FitFileError(f"{path} is the fit at {data.get('corner')!r}, not {corner!r}")
    p = data.get("params", {})
    missing = [k for k in REQUIRED if not isinstance(p.get(k), (int, float))]
    if missing or "figures" not in data:
        raise FitFileError(f"{path} lacks {', '.join(missing) or 'figures'}")
    fit_top(data)
    return data


def commit(root):
    """Short commit of root's checkout, '+dirty' when files differ from it."""
    try:
        c = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root,
                           capture_output=True, text=True, check=True).stdout.strip()
        d = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                           capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "no git checkout"
    return c + ("+dirty" if d else "")


def stamp(command, root):
    """'COMMAND, YYYY-MM-DD, commit C' for a generated file's header."""
    day = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
    return f"`{command}`, {day}, commit {commit(root)}"


# the top a model bench run simulated (model/bench.py writes run.top)
TOPS = {"extracted": "drawn top's extraction",
        "schematic": "schematic top (build/lvs/quench_fe.spice, signoff sim --schematic)"}


def fit_top(data, short=False):
    """What the fit's run simulated, in words (short: 'extracted top' or
    'schematic top'); a fit that does not say, or says something else,
    raises FitFileError."""
    top = data.get("run", {}).get("top")
    if top not in TOPS:
        raise FitFileError(f"the model's fit does not say which top it ran on ({top!r})")
    return f"{top} top" if short else TOPS[top]


def fit_run(data, path):
    """The line naming the fit's own run."""
    r = data.get("run", {})
    flag = " --schematic" if r.get("top") == "schematic" else ""
    return (f"the model bench at {data['corner']} on the {fit_top(data)} (`signoff sim "
            f"signoff/quench.toml model --corner {data['corner']} --samples 0{flag}`, "
            f"{r.get('date', '?')}, commit {r.get('commit', '?')}; {os.path.relpath(path)})")
