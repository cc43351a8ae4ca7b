"""One way to print a figure in the project's records (the datasheet, the
excess-bias table): three significant digits, plain decimals between 1e-4
and 1e6, an exponent outside; a whole number with no unit (a flag, a count)
as a whole number."""
import math


def sig(v, digits=3, whole=False):
    """v to `digits` significant digits: 2.1748 -> '2.17', 0.0046132 ->
    '0.00461', 86637.7 -> '86600', 9.996 -> '10.0', 1.706e-07 -> '1.71e-07';
    with whole=True an integral value prints as an integer (1.0 -> '1')."""
    v = float(v)
    if not math.isfinite(v):
        raise ValueError(f"{v} is no finite figure")
    if whole and v == int(v):
        return str(int(v))
    if v == 0:
        return "0"
    d = math.floor(math.log10(abs(v)))
    r = round(v, digits - 1 - d)
    if r != 0 and math.floor(math.log10(abs(r))) > d:
        d += 1           # rounding carried into the next decade (9.996 -> 10.0)
        r = round(v, digits - 1 - d)
    if -4 <= d < 6:
        return f"{r:.{max(digits - 1 - d, 0)}f}"
    return f"{v:.{digits - 1}e}"
