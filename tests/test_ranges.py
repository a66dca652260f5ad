import os
import re

import pytest

from ketfe.ngspice import spice_number
from ketfe.ranges import INPUT_RANGE, RangeError, code_for, read_table

TABLE = """* fixture
.subckt bench_range RANGE0 RANGE1 VDDD VSSD code={cdet < 3.0p ? 1 : cdet < 5.2p ? 0 : cdet < 6.0p ? 3 : 2}
v0 RANGE0 VSSD 0
.ends bench_range
"""


def write(tmp_path, text):
    path = tmp_path / "fixture.spice"
    path.write_text(text)
    return str(path)


def test_known_table(tmp_path):
    table = read_table(write(tmp_path, TABLE))
    assert table == [(None, pytest.approx(3.0e-12), 1), (pytest.approx(3.0e-12), pytest.approx(5.2e-12), 0),
                     (pytest.approx(5.2e-12), pytest.approx(6.0e-12), 3), (pytest.approx(6.0e-12), None, 2)]


def test_codes_at_and_between_edges(tmp_path):
    table = read_table(write(tmp_path, TABLE))
    assert [code_for(c * 1e-12, table) for c in (0.5, 2, 2.99, 3.0, 5.0, 5.2, 5.9, 6.0, 7)] == [1, 1, 1, 0, 0, 3, 3, 2, 2]


def test_project_table_covers_the_range():
    table = read_table()
    assert sorted(code for _, _, code in table) == [0, 1, 2, 3]
    assert code_for(2e-12, table) == 1
    assert code_for(7e-12, table) == 2
    assert code_for(5e-12, table) == 0


@pytest.mark.parametrize("chain", [
    "cdet < 5.2p ? 0 : cdet < 3.0p ? 1 : cdet < 6.0p ? 3 : 2",
    "cdet < 3.0p ? 1 : cdet < 6.0p ? 0 : cdet < 5.2p ? 3 : 2",
    "cdet < 3.0p ? 1 : cdet < 5.2p ? 0 : 3",
    "cdet < 3.0p ? 1 : cdet < 5.2p ? 0 : cdet < 6.0p ? 1 : 2",
    "cdet < 3.0p ? 1 : cdet > 5.2p ? 0 : cdet < 6.0p ? 3 : 2",
    "cdet < 3.0p ? 1 : cdet < 5.2p ? 0 : cdet < 6.0p ? 3 :",
])
def test_garbled_table_fails(tmp_path, chain):
    with pytest.raises(RangeError):
        read_table(write(tmp_path, TABLE.replace("cdet < 3.0p ? 1 : cdet < 5.2p ? 0 : cdet < 6.0p ? 3 : 2", chain)))


def test_missing_table_fails(tmp_path):
    with pytest.raises(RangeError):
        read_table(write(tmp_path, "* no table\n"))
    with pytest.raises(RangeError):
        read_table(str(tmp_path / "absent.spice"))


def test_spice_numbers():
    assert spice_number("5p") == pytest.approx(5e-12)
    assert spice_number("100n") == pytest.approx(1e-7)
    assert spice_number("1.4meg") == pytest.approx(1.4e6)
    assert spice_number("2m") == pytest.approx(2e-3)
    assert spice_number("0") == 0
    with pytest.raises(ValueError):
        spice_number("p")
    with pytest.raises(ValueError):
        spice_number("five")


def printed_tables():
    """The range tables of the README and the datasheet as (range1, range0, code, low, high) rows."""
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    with open(os.path.join(root, "README.md")) as handle:
        readme = re.findall(r"^\| (\d) \| (\d) \| (\d) \| ([\d.]+) to ([\d.]+) pF \|$", handle.read(), re.M)
    with open(os.path.join(root, "doc", "datasheet.rst")) as handle:
        text = handle.read()
    datasheet = re.findall(r"^   \* - (\d)\n     - (\d)\n     - (\d)\n     - ([\d.]+) to ([\d.]+) pF$", text, re.M)
    return readme, datasheet


def test_printed_tables_follow_the_fixture():
    table = read_table()
    expected = []
    for lowest, highest, code in table:
        low = INPUT_RANGE[0] if lowest is None else lowest
        high = INPUT_RANGE[1] if highest is None else highest
        expected.append((code >> 1, code & 1, code, round(low * 1e12, 2), round(high * 1e12, 2)))
    for printed in printed_tables():
        rows = [(int(r1), int(r0), int(code), float(low), float(high)) for r1, r0, code, low, high in printed]
        assert rows == expected
