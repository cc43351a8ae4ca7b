"""Reader for ngspice raw files (binary or ASCII, real transient data).

A missing file, a header without its variables, a complex plot or a data
block shorter than the header promises raises RawError: a check that cannot
read its input fails, it never returns an empty result.
"""
import numpy as np


class RawError(Exception):
    pass


def read_raw(path):
    """Return {name: array} of the last plot in an ngspice raw file.

    Names are lower-cased as ngspice writes them ('time', 'v(anode)',
    'i(vvq)', or bare node names such as 'xdut.sense').
    """
    try:
        with open(path, "rb") as f:
            blob = f.read()
    except OSError as e:
        raise RawError(f"cannot read raw file {path}: {e}") from e
    plots = []
    pos = 0
    while pos < len(blob):
        head, pos, kind = _header(blob, pos, path)
        plots.append(_data(blob, pos, head, kind, path))
        pos = plots[-1].pop("_end")
        while pos < len(blob) and blob[pos:pos + 1] in (b"\n", b"\r", b" "):
            pos += 1
    if not plots:
        raise RawError(f"{path}: no plot in raw file")
    return plots[-1]


def _header(blob, pos, path):
    head = {"vars": []}
    nvars = npoints = None
    invars = False
    while True:
        end = blob.find(b"\n", pos)
        if end < 0:
            raise RawError(f"{path}: header ends before its data")
        line = blob[pos:end].decode("latin-1").rstrip("\r")
        pos = end + 1
        low = line.lower()
        if low.startswith("binary:"):
            kind = "binary"
            break
        if low.startswith("values:"):
            kind = "ascii"
            break
        if invars:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                head["vars"].append(parts[1].lower())
                continue
            invars = False
        if low.startswith("flags:"):
            head["flags"] = low.split(":", 1)[1].strip()
        elif low.startswith("no. variables:"):
            nvars = int(line.split(":", 1)[1])
        elif low.startswith("no. points:"):
            npoints = int(line.split(":", 1)[1])
        elif low.startswith("variables:"):
            invars = True
    if nvars is None or npoints is None or len(head["vars"]) != nvars:
        raise RawError(f"{path}: header lists {len(head['vars'])} variables, says {nvars}")
    if "complex" in head.get("flags", ""):
        raise RawError(f"{path}: complex data is not read here")
    head["nvars"], head["npoints"] = nvars, npoints
    return head, pos, kind


def _data(blob, pos, head, kind, path):
    nv, npt = head["nvars"], head["npoints"]
    if kind == "binary":
        nbytes = 8 * nv * npt
        if len(blob) - pos < nbytes:
            raise RawError(f"{path}: binary data cut short ({len(blob) - pos} of {nbytes} bytes)")
        arr = np.frombuffer(blob, dtype="<f8", count=nv * npt, offset=pos).reshape(npt, nv)
        end = pos + nbytes
    else:
        text = blob[pos:].decode("latin-1").split()
        vals = []
        i = 0
        try:
            for _ in range(npt):
                i += 1  # point index
                for _ in range(nv):
                    vals.append(float(text[i].split(",")[0]))
                    i += 1
        except (IndexError, ValueError) as e:
            raise RawError(f"{path}: ASCII data unreadable or cut short") from e
        arr = np.array(vals).reshape(npt, nv)
        end = len(blob)
    out = {name: arr[:, k].copy() for k, name in enumerate(head["vars"])}
    out["_end"] = end
    return out


def node(data, name):
    """Voltage of node name ('0' is ground) as ngspice saves it: 'v(name)' for
    nodes it was told to save, bare 'name' otherwise."""
    if name == "0":
        return data["time"] * 0.0
    for key in (f"v({name})", name):
        if key in data:
            return data[key]
    raise RawError(f"node {name} is not in the raw file")


def current(data, src):
    """Current through source or device src ('i(src)' or 'src#branch')."""
    for key in (f"i({src})", f"{src}#branch"):
        if key in data:
            return data[key]
    raise RawError(f"current of {src} is not in the raw file")
