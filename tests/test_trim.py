import numpy as np
import pytest

from ketfe import trim
from ketfe.trim import TrimDataError


def step_scan(trip, rising=True, start=0.5, stop=0.7, points=201, low=0.0, high=1.2):
    sweep = np.linspace(start, stop, points)
    fired = sweep > trip if rising else sweep < trip
    return sweep, np.where(fired, high, low)


def linear_table(offsets, lsb=2.3e-3, base=0.6, codes=32, mid=16):
    code = np.arange(codes)
    return base + np.asarray(offsets)[:, None] + lsb * (code - mid)[None, :]


# TRIP POINTS

def test_trip_point_of_a_known_step():
    sweep, output = step_scan(0.6123)
    assert trim.trip_point(sweep, output, 0.6) == pytest.approx(0.6123, abs=1e-3)


def test_trip_point_interpolates_a_ramp():
    sweep = np.linspace(0.0, 1.0, 11)
    assert trim.trip_point(sweep, 2.0 * sweep, 0.5) == pytest.approx(0.25)


def test_trip_point_either_direction():
    sweep, output = step_scan(0.6123)
    down = trim.trip_point(sweep[::-1], output[::-1], 0.6)
    falling = trim.trip_point(*step_scan(0.6123, rising=False), 0.6)
    assert down == pytest.approx(0.6123, abs=1e-3)
    assert falling == pytest.approx(0.6123, abs=1e-3)


@pytest.mark.parametrize("damage", ["nan", "never", "chatter", "unsorted", "short", "length"])
def test_garbled_scan_raises(damage):
    sweep, output = step_scan(0.6123)
    if damage == "nan":
        output[50] = np.nan
    elif damage == "never":
        output[:] = 0.0
    elif damage == "chatter":
        output[20] = 1.2
    elif damage == "unsorted":
        sweep[10], sweep[11] = sweep[11], sweep[10]
    elif damage == "short":
        sweep, output = sweep[:1], output[:1]
    elif damage == "length":
        output = output[:-1]
    with pytest.raises(TrimDataError):
        trim.trip_point(sweep, output, 0.6)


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


def test_split_by_code_known_answer():
    groups = trim.split_by_code([0, 0, 0, 1, 1, 1, 2, 2, 2], 3)
    assert [group.tolist() for group in groups] == [[0, 1, 2], [3, 4, 5], [6, 7, 8]]


@pytest.mark.parametrize("code", [[0, 0, 1, 1, 2], [0, 1, 0, 1, 2, 2], [0, 0, 1, 1, 3, 3],
                                  [0, 0, 1.2, 1, 2, 2], [0, 0, np.nan, 1, 2, 2]])
def test_split_by_code_garbled_raises(code):
    with pytest.raises(TrimDataError):
        trim.split_by_code(code, 3)


def test_pedestal_table_from_scans():
    trips = [[0.60, 0.61], [0.62, 0.63], [0.64, 0.65]]
    scans = []
    for row in trips:
        pairs = [step_scan(value) for value in row]
        scans.append((pairs[0][0], np.array([output for _, output in pairs])))
    table = trim.pedestal_table(scans, 0.6)
    assert table.shape == (2, 3)
    assert np.allclose(table, np.array(trips).T, atol=1e-3)


def test_pedestal_table_with_a_sweep_per_channel():
    sweep, output = step_scan(0.6123)
    shifted = (np.array([sweep, sweep + 0.01]), np.array([output, output]))
    table = trim.pedestal_table([shifted, shifted], 0.6)
    assert np.allclose(table[:, 0], [0.6123, 0.6223], atol=1e-3)
    with pytest.raises(TrimDataError):
        trim.pedestal_table([(sweep[:-1], np.array([output, output]))] * 2, 0.6)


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
    assert trim.fire_points(low, high, start_low, start_high, 2e-3) == pytest.approx(points, abs=1e-3)


def test_fire_points_rejects_a_wide_or_escaped_bracket():
    start_low, start_high = np.array([0.8, 0.9]), np.array([1.3, 1.4])
    low, high = bisect(np.array([1.0, 1.1]), start_low, start_high, 4)
    with pytest.raises(TrimDataError):
        trim.fire_points(low, high, start_low, start_high, 2e-3)
    low, high = bisect(np.array([1.0, 1.1]), start_low, start_high, 8)
    for bad_low, bad_high in ((low - 0.3, high), (low, high + 0.2), (high, low), (low[:1], high[:1])):
        with pytest.raises(TrimDataError):
            trim.fire_points(bad_low, bad_high, start_low, start_high, 2e-3)
    with pytest.raises(TrimDataError):
        trim.fire_points(low, np.array([high[0], np.nan]), start_low, start_high, 2e-3)
