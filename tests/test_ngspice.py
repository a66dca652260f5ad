import pytest

from ketfe.ngspice import SimulationError, read_numbers, run_deck

DIVIDER = """* divider
v1 a 0 1
r1 a b 1k
r2 b 0 3k
.control
op
echo "vb = $&v(b)"
{extra}
.endc
.end
"""


def test_good_deck_returns_its_log(tmp_path):
    output = run_deck(str(tmp_path), "divider", DIVIDER.format(extra=""))
    value = float(next(line for line in output.splitlines() if line.startswith("vb = ")).split("=")[1])
    assert value == pytest.approx(0.75, rel=1e-6)
    assert (tmp_path / "divider.sp").exists() and (tmp_path / "divider.log").exists()


def test_failed_measure_fails(tmp_path):
    with pytest.raises(SimulationError, match="failed"):
        run_deck(str(tmp_path), "divider", DIVIDER.format(extra="meas dc x find v(nothing) at=0"))


def test_garbled_deck_fails(tmp_path):
    with pytest.raises(SimulationError):
        run_deck(str(tmp_path), "garbled", "* garbled\nr1 a\n.control\nop\nprint v(zz)\n.endc\n.end\n")


def test_numbers_read_in_order(tmp_path):
    path = tmp_path / "values.txt"
    path.write_text("0.25 -3e-3\n7\n")
    assert list(read_numbers(str(path), 3)) == [0.25, -0.003, 7.0]


@pytest.mark.parametrize("text", ["1 2", "1 2 3 4", "1 nan 3", "1 two 3"])
def test_wrong_or_garbled_numbers_fail(tmp_path, text):
    path = tmp_path / "values.txt"
    path.write_text(text)
    with pytest.raises(SimulationError):
        read_numbers(str(path), 3)


def test_missing_numbers_fail(tmp_path):
    with pytest.raises(SimulationError):
        read_numbers(str(tmp_path / "absent.txt"), 1)
