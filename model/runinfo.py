"""Where a figure came from: the fit file of a model bench run, and the
line that names a generated file's run (command, date, commit)."""
import datetime
import json
import os
import subprocess


class FitFileError(Exception):
    pass


REQUIRED = ("c_a_f", "tau_s", "v_trip_v", "v_ex_v", "t_dout_delay_s", "t_reset_s",
            "r_on_ohm", "r_s_ohm", "timer_delay_s", "t_open_s", "t_rch_gr_s", "t_gr_dout_s")


def load_fit(path, corner="tt"):
    """The model bench's model_fit.json; a missing file, another corner or
    a missing parameter raises FitFileError."""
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


def fit_run(data, path):
    """The line naming the fit's own run."""
    r = data.get("run", {})
    return (f"the model bench at {data['corner']} (`signoff sim signoff/quench.toml model "
            f"--corner {data['corner']} --samples 0`, {r.get('date', '?')}, commit "
            f"{r.get('commit', '?')}; {os.path.relpath(path)})")
