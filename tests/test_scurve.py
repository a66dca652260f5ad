import numpy as np
import pytest
from scipy import special

from ketfe import scurve
from ketfe.scurve import ScanError

MIDPOINT = 1.234   # fC
NOISE = 0.0943     # fC
CHARGE = np.round(np.arange(0.90, 1.60001, 0.025), 6)


def expected_hits(charge=CHARGE, midpoint=MIDPOINT, noise=NOISE, trials=100, rising=True):
    fraction = special.ndtr((np.asarray(charge) - midpoint) / noise)
    return trials * (fraction if rising else 1 - fraction)


def drawn_hits(seed, charge=CHARGE, trials=200, rising=True):
    rng = np.random.default_rng(seed)
    fraction = expected_hits(charge, trials=1, rising=rising)
    return rng.binomial(trials, fraction)


# S-CURVE FIT

def test_exact_expectations_give_the_known_curve():
    fit = scurve.fit_scurve(CHARGE, expected_hits(), 100)
    assert fit.rising
    assert fit.midpoint == pytest.approx(MIDPOINT, abs=1e-5)
    assert fit.noise == pytest.approx(NOISE, rel=1e-4)


def test_falling_curve_fits_with_its_polarity():
    fit = scurve.fit_scurve(CHARGE, expected_hits(rising=False), 100)
    assert not fit.rising
    assert fit.midpoint == pytest.approx(MIDPOINT, abs=1e-5)
    assert fit.noise == pytest.approx(NOISE, rel=1e-4)


def test_point_order_does_not_matter():
    order = np.random.default_rng(3).permutation(CHARGE.size)
    for rising in (True, False):
        fit = scurve.fit_scurve(CHARGE[order], expected_hits(rising=rising)[order], 100)
        assert fit.rising == rising
        assert fit.midpoint == pytest.approx(MIDPOINT, abs=1e-5)
        assert fit.noise == pytest.approx(NOISE, rel=1e-4)


def test_edge_off_centre_and_uneven_trials():
    charge = np.linspace(0.5, 3.0, 26)
    trials = np.where(np.arange(charge.size) % 2, 50, 150)
    hits = expected_hits(charge, 2.31, 0.21, trials=1) * trials
    fit = scurve.fit_scurve(charge, hits, trials)
    assert fit.midpoint == pytest.approx(2.31, abs=1e-4)
    assert fit.noise == pytest.approx(0.21, rel=1e-3)


@pytest.mark.parametrize("seed", [11, 12, 13])
@pytest.mark.parametrize("rising", [True, False])
def test_binomial_draws_fit_within_their_errors(seed, rising):
    fit = scurve.fit_scurve(CHARGE, drawn_hits(seed, rising=rising), 200)
    assert fit.rising == rising
    assert abs(fit.midpoint - MIDPOINT) < 4 * fit.midpoint_error
    assert abs(fit.noise - NOISE) < 4 * fit.noise_error
    assert abs(fit.midpoint - MIDPOINT) < 0.01
    assert fit.noise == pytest.approx(NOISE, rel=0.15)


def test_reported_errors_match_the_spread_of_draws():
    fits = [scurve.fit_scurve(CHARGE, drawn_hits(seed), 200) for seed in range(100, 140)]
    midpoints = np.array([fit.midpoint for fit in fits])
    noises = np.array([fit.noise for fit in fits])
    assert abs(midpoints.mean() - MIDPOINT) < 0.002
    assert noises.mean() == pytest.approx(NOISE, rel=0.03)
    for spread, errors in ((midpoints.std(), [fit.midpoint_error for fit in fits]),
                           (noises.std(), [fit.noise_error for fit in fits])):
        assert 0.6 < spread / np.mean(errors) < 1.5


def test_noise_twice_as_large_is_told_apart():
    narrow = scurve.fit_scurve(CHARGE, drawn_hits(21), 200)
    hits = np.random.default_rng(21).binomial(200, expected_hits(noise=2 * NOISE, trials=1))
    wide = scurve.fit_scurve(CHARGE, hits, 200)
    assert wide.noise / narrow.noise == pytest.approx(2, rel=0.2)
    assert narrow.noise == pytest.approx(NOISE, rel=0.15)


def test_full_and_empty_points_are_kept():
    charge = np.array([1.0, 1.1, 1.2, 1.25, 1.3, 1.4, 1.5])
    hits = np.array([0, 2, 40, 65, 80, 100, 100])
    fit = scurve.fit_scurve(charge, hits, 100)
    assert 1.2 < fit.midpoint < 1.25
    assert 0.03 < fit.noise < 0.12


# GARBLED AND MISSING SCANS

GOOD_HITS = np.round(expected_hits())


@pytest.mark.parametrize("charge, hits, trials", [
    (CHARGE[:-1], GOOD_HITS, 100),
    (CHARGE, GOOD_HITS[:-1], 100),
    (CHARGE, GOOD_HITS, np.full(CHARGE.size - 1, 100)),
    (CHARGE.reshape(1, -1), GOOD_HITS.reshape(1, -1), 100),
    ([], [], 100),
    (CHARGE[:2], GOOD_HITS[:2], 100),
])
def test_wrong_shapes_and_too_few_points_raise(charge, hits, trials):
    with pytest.raises(ScanError):
        scurve.fit_scurve(charge, hits, trials)


@pytest.mark.parametrize("where", ["charge", "hits", "trials"])
@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_values_that_are_not_finite_raise(where, bad):
    values = {"charge": CHARGE.copy(), "hits": GOOD_HITS.copy(), "trials": np.full(CHARGE.size, 100.0)}
    values[where][5] = bad
    with pytest.raises(ScanError):
        scurve.fit_scurve(values["charge"], values["hits"], values["trials"])


def test_counts_out_of_range_raise():
    for change, value in ((3, 101), (3, -1), (20, 100.5)):
        hits = GOOD_HITS.copy()
        hits[change] = value
        with pytest.raises(ScanError):
            scurve.fit_scurve(CHARGE, hits, 100)
    with pytest.raises(ScanError):
        scurve.fit_scurve(CHARGE, GOOD_HITS, 0)


def test_repeated_charge_raises():
    charge = CHARGE.copy()
    charge[7] = charge[6]
    with pytest.raises(ScanError):
        scurve.fit_scurve(charge, GOOD_HITS, 100)


@pytest.mark.parametrize("hits", [
    np.zeros(CHARGE.size),
    np.full(CHARGE.size, 100),
    np.minimum(GOOD_HITS, 50),
    np.maximum(GOOD_HITS, 50),
    np.full(CHARGE.size, 30),
])
def test_scan_that_never_crosses_half_raises(hits):
    with pytest.raises(ScanError):
        scurve.fit_scurve(CHARGE, hits, 100)


def test_fit_that_does_not_converge_raises():
    # A step between two neighbouring points has no width to fit
    with pytest.raises(ScanError):
        scurve.fit_scurve(CHARGE, np.where(CHARGE > MIDPOINT, 100, 0), 100)
    one_on_edge = np.where(CHARGE > MIDPOINT, 100, 0)
    one_on_edge[np.argmin(np.abs(CHARGE - MIDPOINT))] = 50
    with pytest.raises(ScanError):
        scurve.fit_scurve(CHARGE, one_on_edge, 100)
    with pytest.raises(ScanError):
        scurve.fit_scurve(CHARGE, GOOD_HITS, 100, max_evaluations=1)


def test_flat_noisy_scan_raises():
    hits = 50 + np.where(np.arange(CHARGE.size) % 2, 3, -3)
    with pytest.raises(ScanError):
        scurve.fit_scurve(CHARGE, hits, 100)


# TRIM CODES

CODES = [0, 8, 16, 24, 31]
LSB = 0.012  # fC a code


def linear_thresholds(offsets, lsb=LSB, codes=CODES, base=1.0):
    return base + np.asarray(offsets, dtype=float)[:, None] + lsb * (np.asarray(codes) - 16)[None, :]


def test_default_target_is_the_mean_at_mid_code():
    offsets = [0.0, 0.06, -0.048, 0.024]
    pick = scurve.pick_trim_codes(CODES, linear_thresholds(offsets))
    assert pick.target == pytest.approx(1.0 + np.mean(offsets))
    assert pick.codes.tolist() == [17, 12, 21, 15]
    assert pick.thresholds == pytest.approx(np.full(4, pick.target), abs=LSB / 2)
    assert pick.unreachable.size == 0


def test_unequal_channels_in_both_orders():
    offsets = np.array([0.0, 0.06, -0.048, 0.024, 0.3])
    forward = scurve.pick_trim_codes(CODES, linear_thresholds(offsets), target=1.0)
    backward = scurve.pick_trim_codes(CODES, linear_thresholds(offsets[::-1]), target=1.0)
    assert forward.codes.tolist() == [16, 11, 20, 14, 0]
    assert backward.codes.tolist() == forward.codes[::-1].tolist()
    assert forward.unreachable.tolist() == [4]
    assert backward.unreachable.tolist() == [0]


def test_threshold_falling_with_code():
    offsets = np.array([0.0, 0.06, -0.048, -0.3])
    pick = scurve.pick_trim_codes(CODES, linear_thresholds(offsets, lsb=-LSB), target=1.0)
    assert pick.codes.tolist() == [16, 21, 12, 0]
    assert pick.unreachable.tolist() == [3]
    flipped = scurve.pick_trim_codes(CODES, linear_thresholds(offsets[::-1], lsb=-LSB), target=1.0)
    assert flipped.codes.tolist() == [0, 12, 21, 16]
    assert flipped.unreachable.tolist() == [0]


def test_codes_between_the_measured_ones_are_interpolated():
    codes = [4, 16, 28]
    thresholds = np.array([[0.90, 1.00, 1.24], [1.10, 1.20, 1.32]])
    pick = scurve.pick_trim_codes(codes, thresholds, target=1.12)
    # 1.00 + (c - 16) * 0.02 = 1.12 at 22, and 1.10 + (c - 4) * 0.1 / 12 = 1.12 near 6.4
    assert pick.codes.tolist() == [22, 6]
    assert pick.thresholds == pytest.approx([1.12, 1.10 + 2 * 0.1 / 12])
    assert pick.unreachable.size == 0


def test_end_segments_extend_over_the_code_range():
    codes = [8, 16, 24]
    thresholds = linear_thresholds([0.0], codes=codes)
    pick = scurve.pick_trim_codes(codes, thresholds, target=1.0 + LSB * (30 - 16))
    assert pick.codes.tolist() == [30]
    reach = scurve.pick_trim_codes(codes, thresholds, target=1.0 + LSB * (31.4 - 16))
    assert reach.codes.tolist() == [31]
    assert reach.unreachable.size == 0
    beyond = scurve.pick_trim_codes(codes, thresholds, target=1.0 + LSB * (31.6 - 16))
    assert beyond.codes.tolist() == [31]
    assert beyond.unreachable.tolist() == [0]


def test_channels_past_both_ends_are_reported():
    offsets = np.array([0.25, 0.0, -0.25])
    pick = scurve.pick_trim_codes(CODES, linear_thresholds(offsets), target=1.0)
    assert pick.codes.tolist() == [0, 16, 31]
    assert pick.unreachable.tolist() == [0, 2]
    reverse = scurve.pick_trim_codes(CODES, linear_thresholds(offsets[::-1]), target=1.0)
    assert reverse.codes.tolist() == [31, 16, 0]
    assert reverse.unreachable.tolist() == [0, 2]


def test_default_target_between_measured_codes():
    pick = scurve.pick_trim_codes([10, 20], np.array([[0.9, 1.1], [1.0, 1.2]]))
    assert pick.target == pytest.approx(np.mean([0.9 + 0.2 * 0.6, 1.0 + 0.2 * 0.6]))


@pytest.mark.parametrize("codes, thresholds", [
    ([0, 16, 31], np.ones((2, 2))),
    ([0, 16, 31], np.ones(3)),
    ([16], np.ones((2, 1))),
    ([0, 16, 16], np.ones((2, 3))),
    ([0, 16, 32], np.ones((2, 3))),
    ([-1, 16, 31], np.ones((2, 3))),
    ([0, 15.5, 31], np.ones((2, 3))),
    ([0, 16, 31], np.array([[1.0, np.nan, 1.2], [1.0, 1.1, 1.2]])),
    ([0, 16, 31], np.array([[1.0, 1.1, np.inf], [1.0, 1.1, 1.2]])),
    ([0, 16, 31], np.empty((0, 3))),
])
def test_garbled_trim_scans_raise(codes, thresholds):
    with pytest.raises(ScanError):
        scurve.pick_trim_codes(codes, thresholds)


def test_target_that_is_not_finite_raises():
    with pytest.raises(ScanError):
        scurve.pick_trim_codes(CODES, linear_thresholds([0.0]), target=np.nan)
