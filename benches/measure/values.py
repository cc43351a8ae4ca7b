"""Reads a signoff run's spec/values.csv: one value per row and place.

signoff writes it with columns row, where, value (and unit, netlist); where
is a corner ("tt"), a sample ("tt sample 3") or a swept point ("tt vex=4").
Used by the tables of the crossings and of the excess-bias sweep.
"""
import csv


class ValuesError(ValueError):
    pass


def read_values(path):
    """{(row, where): value} of a values.csv; a missing file, missing columns
    or a value that is no number raise ValuesError."""
    try:
        with open(path, newline="") as f:
            rd = csv.DictReader(f)
            if rd.fieldnames is None or not {"row", "where", "value"} <= set(rd.fieldnames):
                raise ValuesError(f"{path} has no row, where, value columns")
            out = {}
            for r in rd:
                try:
                    out[(r["row"], r["where"])] = float(r["value"])
                except (TypeError, ValueError):
                    raise ValuesError(f"{path}: unparsed value {r['value']!r} of {r['row']}") from None
            return out
    except OSError as e:
        raise ValuesError(f"cannot read {path}: {e}") from None
