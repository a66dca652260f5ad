import numpy as np
import pytest

from ketfe import trim
from ketfe.trim import TrimDataError


def linear_table(offsets, lsb=2.3e-3, base=0.6, codes=32, mid=16):
    code = np.arange(codes)
    return base + np.asarray(offsets)[:, None] + lsb * (code - mid)[None, :]


# TRIP POINTS

def test_missing_scan_file_raises(tmp_path):
    with pytest.raises(TrimDataError):
        trim.read_vectors(tmp_path / "absent.txt", 2)


def test_scan_file_with_wrong_columns_raises(tmp_path):
    path = tmp_path / "scan.txt"
    path.write_text("0.5 0 0.5 0\n0.6 1.2 0.6 1.2\n")
    with pytest.raises(TrimDataError):
        trim.read_vectors(path, 3)
    assert trim.read_vectors(path, 2).tolist() == [[0.0, 1.2], [0.0, 1.2]]
    path.write_text("0.5 0 0.5 0\n0.6 1.2 0.7 1.2\n")
    with pytest.raises(TrimDataError):
        trim.read_vectors(path, 2)
    path.write_text("0.5 0 0.5 0\n0.6 1.2 0.6\n")
    with pytest.raises(TrimDataError):
        trim.read_vectors(path, 2)


STATES = [16, 17, 19, 23, 31, 15, 16]


def scan_levels(offsets, lsb=2.3e-3, base=0.6, states=STATES):
    """Trip points of a linear trim DAC at each state of the scan."""
    offsets = np.asarray(offsets, dtype=float)
    return base + offsets[:, None] + lsb * (np.array(states) - 16)[None, :]


def test_sample_at_interpolates_each_row():
    time = np.array([0.0, 1.0, 2.0, 4.0])
    values = np.vstack([time * 10, -time])
    assert trim.sample_at(time, values, [0.5, 3.0]).tolist() == [[5.0, 30.0], [-0.5, -3.0]]


@pytest.mark.parametrize("damage", ["outside", "unsorted", "nan", "shape"])
def test_sample_at_garbled_raises(damage):
    time = np.array([0.0, 1.0, 2.0, 4.0])
    values = np.vstack([time, time])
    times = [0.5, 3.0]
    if damage == "outside":
        times = [0.5, 4.5]
    elif damage == "unsorted":
        time = np.array([0.0, 2.0, 1.0, 4.0])
    elif damage == "nan":
        values[1, 2] = np.nan
    elif damage == "shape":
        values = values[:, :-1]
    with pytest.raises(TrimDataError):
        trim.sample_at(time, values, times)


def test_read_vectors_with_scale(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("0 0.5 0 0.1\n1e-9 0.6 1e-9 0.2\n")
    assert trim.read_vectors(path, 2, with_scale=True).tolist() == [[0.0, 1e-9], [0.5, 0.6], [0.1, 0.2]]


def test_bit_steps_known_answer():
    offsets = [0.004, -0.006]
    mid, steps = trim.bit_steps(scan_levels(offsets), STATES, 16, 5, 0.05e-3)
    assert mid == pytest.approx(0.6 + np.array(offsets))
    assert steps == pytest.approx(np.array([[1, 2, 4, 8, -16]] * 2) * 2.3e-3)


def test_bit_steps_swapped_polarity():
    mid, steps = trim.bit_steps(scan_levels([0.0], lsb=-2.3e-3), STATES, 16, 5, 0.05e-3)
    assert steps[0] == pytest.approx(np.array([-1, -2, -4, -8, 16]) * 2.3e-3)


def test_bit_steps_from_mid_code_and_back():
    states = [16, 17, 16, 18, 16, 20, 16, 24, 16, 0, 16]
    mid, steps = trim.bit_steps(scan_levels([0.001], states=states), states, 16, 5, 0.05e-3)
    assert steps[0] == pytest.approx(np.array([1, 2, 4, 8, -16]) * 2.3e-3)


def test_bit_steps_unequal_bits_in_both_orders():
    states = STATES
    codes = np.array(states)
    for weights in ([1.0, 2.1, 3.9, 8.2, 15.5], [1.2, 1.9, 4.1, 7.8, 16.4]):
        level = 0.6 + 1e-3 * sum(w * ((codes >> k) & 1) for k, w in enumerate(weights))
        mid, steps = trim.bit_steps(level[None, :], states, 16, 5, 0.05e-3)
        assert steps[0] == pytest.approx(1e-3 * np.array(weights[:4] + [-weights[4]]))


def test_bit_steps_fails_on_hysteresis_or_a_missing_toggle():
    levels = scan_levels([0.0, 0.0])
    levels[1, -1] += 0.2e-3
    with pytest.raises(TrimDataError):
        trim.bit_steps(levels, STATES, 16, 5, 0.05e-3)
    for states in (STATES[:-2] + [16], [16, 17, 19, 23, 31, 16], [16, 17, 19, 23, 31, 15]):
        with pytest.raises(TrimDataError):
            trim.bit_steps(scan_levels([0.0], states=states), states, 16, 5, 0.05e-3)


def test_check_spread_fails_on_equal_channels():
    assert trim.check_spread([0.600, 0.602, 0.604, 0.606], 1e-3) == pytest.approx(np.sqrt(5) * 1e-3)
    with pytest.raises(TrimDataError):
        trim.check_spread([0.6] * 16, 1e-3)
    with pytest.raises(TrimDataError):
        trim.check_spread([0.6001, 0.6, 0.6002, 0.5999], 1e-3)


def test_pedestals_from_steps_rebuild_a_linear_table():
    offsets = [0.004, -0.006, 0.0]
    mid, steps = trim.bit_steps(scan_levels(offsets), STATES, 16, 5, 0.05e-3)
    table = trim.pedestals_from_steps(mid, steps, 16, 32)
    assert table == pytest.approx(linear_table(offsets))


def test_pedestals_from_steps_unequal_bits():
    steps = np.array([[1.0, 2.0, 4.5, 7.0, -15.0]]) * 1e-3
    table = trim.pedestals_from_steps([0.6], steps, 16, 32)
    assert table[0, 16] == pytest.approx(0.6)
    assert table[0, 0] == pytest.approx(0.585)
    assert table[0, 31] == pytest.approx(0.6 + 14.5e-3)
    assert table[0, 15] == pytest.approx(0.585 + 14.5e-3)


def test_pedestals_from_steps_rejects_bad_input():
    with pytest.raises(TrimDataError):
        trim.pedestals_from_steps([0.6], np.ones((1, 4)), 16, 32)
    with pytest.raises(TrimDataError):
        trim.pedestals_from_steps([0.6, 0.6], np.ones((1, 5)), 16, 32)
    with pytest.raises(TrimDataError):
        trim.pedestals_from_steps([np.nan], np.ones((1, 5)), 16, 32)


# CODE PICKING

def test_pick_codes_known_answer():
    offsets = np.array([0.0, 4.6e-3, -6.9e-3, 1.2e-3])
    table = linear_table(offsets)
    codes = trim.pick_codes(table, 0.6)
    assert codes.tolist() == [16, 14, 19, 15]


def test_pick_codes_swapped_polarity():
    offsets = np.array([0.0, 4.6e-3, -6.9e-3, 1.2e-3])
    table = linear_table(offsets, lsb=-2.3e-3)
    assert trim.pick_codes(table, 0.6).tolist() == [16, 18, 13, 17]


@pytest.mark.parametrize("order", [1, -1])
def test_pick_codes_takes_the_nearer_of_unequal_neighbours(order):
    row = np.array([0.610, 0.603, 0.5985, 0.590])[::order]
    code = trim.pick_codes(row[None, :], 0.6)[0]
    assert row[code] == pytest.approx(0.5985)


def test_pick_codes_rejects_bad_input():
    with pytest.raises(TrimDataError):
        trim.pick_codes(np.array([0.6, 0.61]), 0.6)
    with pytest.raises(TrimDataError):
        trim.pick_codes(np.array([[0.6, np.nan]]), 0.6)
    with pytest.raises(TrimDataError):
        trim.pick_codes(np.array([[0.6, 0.61]]), np.nan)


def test_trim_step_and_range():
    table = linear_table(np.zeros(3))
    step, span = trim.trim_step(table)
    assert step == pytest.approx(2.3e-3)
    assert span == pytest.approx(31 * 2.3e-3)
    step, span = trim.trim_step(linear_table(np.zeros(3), lsb=-2.3e-3))
    assert step == pytest.approx(-2.3e-3)


def test_untrimmable_counts_only_channels_off_at_an_end():
    offsets = np.array([0.0, 0.040, -0.0365, 0.0375])
    table = linear_table(offsets)
    codes = trim.pick_codes(table, 0.6)
    assert codes.tolist() == [16, 0, 31, 0]
    # channel 2 reaches the target within half a step at code 31, channels 1 and 3 do not
    assert trim.untrimmable(table, codes, 0.6) == 2
    with pytest.raises(TrimDataError):
        trim.untrimmable(table, codes[:2], 0.6)


# THRESHOLD IN CHARGE

def test_threshold_charge_known_answer():
    charges = trim.threshold_charge(0.685, np.array([0.600, 0.605]), np.array([0.085, 0.080]))
    assert charges == pytest.approx([1.0, 1.0])


@pytest.mark.parametrize("gains", [[0.085, 0.0], [0.085, -0.08], [0.085, np.nan], [0.085]])
def test_threshold_charge_rejects_bad_gains(gains):
    with pytest.raises(TrimDataError):
        trim.threshold_charge(0.685, np.array([0.600, 0.605]), np.array(gains))


def test_dispersion_known_answer():
    assert trim.dispersion([0.9, 1.1, 0.9, 1.1]) == pytest.approx(0.1)
    assert trim.dispersion([1.0, 1.0]) == 0.0


def test_dispersion_rejects_bad_input():
    for values in ([1.0], [1.0, np.nan], [[1.0, 2.0]]):
        with pytest.raises(TrimDataError):
            trim.dispersion(values)


# OPERATING POINT

RAW = """Title: * idle chip
Date: today
Plotname: Operating Point
Flags: real
No. Variables: 3
No. Points: 1
Variables:
\t0\tv(vdda)\tvoltage
\t1\tv(xch0.sha)\tvoltage
\t2\ti(vdda)\tcurrent
Values:
 0\t1.2
\t0.6012
\t-5e-3
"""


def test_read_operating_point_known_answer(tmp_path):
    path = tmp_path / "idle.raw"
    path.write_text(RAW)
    assert trim.read_operating_point(path) == {"v(vdda)": 1.2, "v(xch0.sha)": 0.6012, "i(vdda)": -5e-3}


@pytest.mark.parametrize("damage", ["absent", "short", "count", "word", "nan", "points"])
def test_garbled_operating_point_raises(tmp_path, damage):
    path = tmp_path / "idle.raw"
    text = {"absent": None, "short": RAW.replace("\t-5e-3\n", ""),
            "count": RAW.replace("No. Variables: 3", "No. Variables: 4"),
            "word": RAW.replace("0.6012", "high"), "nan": RAW.replace("0.6012", "nan"),
            "points": RAW + " 1\t1.2\n\t0.6\n\t-5e-3\n"}[damage]
    if text is not None:
        path.write_text(text)
    with pytest.raises(TrimDataError):
        trim.read_operating_point(path)


def test_bit_node_level_follows_the_code():
    assert trim.bit_node_level(1.2, 0, 16, 16, 1.2) == 1.2
    assert trim.bit_node_level(1.2, 0, 17, 16, 1.2) == 0.0
    assert trim.bit_node_level(1e-7, 4, 15, 16, 1.2) == pytest.approx(1.2 - 1e-7)
    assert trim.bit_node_level(0.0, 3, 24, 16, 1.2) == 1.2


@pytest.mark.parametrize("arguments", [(1.2, -1, 16, 16, 1.2), (1.2, 0, -1, 16, 1.2), (float("nan"), 0, 16, 16, 1.2)])
def test_bit_node_level_rejects_bad_input(arguments):
    with pytest.raises(TrimDataError):
        trim.bit_node_level(*arguments)


# FIRE SEARCH

def test_read_bounds_known_answer(tmp_path):
    path = tmp_path / "search.txt"
    path.write_text("0.95 0.951 1.2 1.202\n")
    low, high = trim.read_bounds(path, 2)
    assert low.tolist() == [0.95, 1.2]
    assert high.tolist() == [0.951, 1.202]


@pytest.mark.parametrize("text", [None, "0.95 0.951 1.2\n", "0.95 0.951 1.2 nan\n", "0.95 0.951 1.2 x\n"])
def test_garbled_bounds_raise(tmp_path, text):
    path = tmp_path / "search.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(TrimDataError):
        trim.read_bounds(path, 2)


def bisect(points, low, high, steps):
    """The search that the fire deck runs, on channels that fire at or above known points."""
    low, high = np.array(low, dtype=float), np.array(high, dtype=float)
    for _ in range(steps):
        middle = (low + high) / 2
        fired = middle >= points
        high = np.where(fired, middle, high)
        low = np.where(fired, low, middle)
    return low, high


def test_fire_points_known_answer():
    points = np.array([0.93, 1.17, 0.801])
    start_low, start_high = points - 0.2, points + 0.3
    low, high = bisect(points, start_low, start_high, 8)
    assert trim.fire_points(low, high, start_low, start_high, 8) == pytest.approx(points, abs=1e-3)


def test_fire_points_rejects_a_wide_or_escaped_bracket():
    start_low, start_high = np.array([0.8, 0.9]), np.array([1.3, 1.4])
    low, high = bisect(np.array([1.0, 1.1]), start_low, start_high, 4)
    with pytest.raises(TrimDataError):
        trim.fire_points(low, high, start_low, start_high, 8)
    low, high = bisect(np.array([1.0, 1.1]), start_low, start_high, 8)
    for bad_low, bad_high in ((low - 0.3, high), (low, high + 0.2), (high, low), (low[:1], high[:1])):
        with pytest.raises(TrimDataError):
            trim.fire_points(bad_low, bad_high, start_low, start_high, 8)
    with pytest.raises(TrimDataError):
        trim.fire_points(low, np.array([high[0], np.nan]), start_low, start_high, 8)


@pytest.mark.parametrize("points", [[0.79, 1.1], [1.0, 1.41], [0.81, 1.1], [1.0, 1.395]])
def test_fire_points_fails_when_a_point_may_lie_outside(points):
    """A point beyond a start bound, or within the last step of it, leaves that bound untested."""
    start_low, start_high = np.array([0.8, 0.9]), np.array([1.3, 1.4])
    low, high = bisect(np.array(points), start_low, start_high, 5)
    with pytest.raises(TrimDataError):
        trim.fire_points(low, high, start_low, start_high, 5)
