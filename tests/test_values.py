"""benches/measure/values.py: a signoff run's spec/values.csv."""
import pytest

from measure import values


def write(tmp_path, text):
    p = tmp_path / "values.csv"
    p.write_text(text)
    return str(p)


def test_known_values(tmp_path):
    p = write(tmp_path, "row,where,value,unit,netlist\n"
                        "quench_time,tt,2.17468,ns,configured\n"
                        "quench_time,tt vex=4.0,2.5,ns,configured\n")
    assert values.read_values(p) == {("quench_time", "tt"): 2.17468, ("quench_time", "tt vex=4.0"): 2.5}


@pytest.mark.parametrize("text, message", [
    ("row,place,value\nx,tt,1\n", "no row, where, value columns"),
    ("row,where,value\nx,tt,fast\n", "unparsed value 'fast' of x"),
    ("row,where,value\nx,tt\n", "unparsed value None of x"),
])
def test_garbled_fails(tmp_path, text, message):
    with pytest.raises(values.ValuesError, match=message):
        values.read_values(write(tmp_path, text))


def test_missing_fails(tmp_path):
    with pytest.raises(values.ValuesError, match="cannot read"):
        values.read_values(str(tmp_path / "none.csv"))
