import numpy as np
import pytest

from ketfe import model
from ketfe.model import ModelError

FREQ = np.logspace(4, 9, 201)
S = 2j * np.pi * FREQ


def second_order(gain, f0, q):
    w0 = 2 * np.pi * f0
    return gain / (1 + S / (q * w0) + (S / w0) ** 2)


def shaper(gain=-2.9, block=1.4e-6, share=0.21, follow=56e-9, loop_f0=52e6, loop_q=0.85, tau=6.2e-9):
    w0 = 2 * np.pi * loop_f0
    return (gain * S * block / (1 + S * block) * (1 - share / (1 + S * follow))
            / (1 + S / (loop_q * w0) + (S / w0) ** 2) / (1 + S * tau))


# SECOND-ORDER STAGE

@pytest.mark.parametrize("gain, f0, q", [(107.7e3, 30.8e6, 0.70), (-50e3, 15e6, 1.3), (2e5, 60e6, 0.45)])
def test_second_order_is_recovered(gain, f0, q):
    fit = model.fit_second_order(FREQ, second_order(gain, f0, q))
    assert fit["gain"] == pytest.approx(gain, rel=1e-6)
    assert fit["f0"] == pytest.approx(f0, rel=1e-6)
    assert fit["q"] == pytest.approx(q, rel=1e-6)


def test_second_order_rejects_one_pole():
    with pytest.raises(ModelError):
        model.fit_second_order(FREQ, 1e5 / (1 + S * 5e-9))


def test_second_order_rejects_garbled_input():
    response = second_order(1e5, 30e6, 0.7)
    response[17] = np.nan
    with pytest.raises(ModelError):
        model.fit_second_order(FREQ, response)
    with pytest.raises(ModelError):
        model.fit_second_order(FREQ[:-1], second_order(1e5, 30e6, 0.7))
    with pytest.raises(ModelError):
        model.fit_second_order(FREQ[::-1], second_order(1e5, 30e6, 0.7))
    with pytest.raises(ModelError):
        model.fit_second_order(FREQ[:3], second_order(1e5, 30e6, 0.7)[:3])


# ONE POLE

@pytest.mark.parametrize("gain, tau", [(-7.28, 12.0e-9), (7.28, 24.0e-9)])
def test_one_pole_is_recovered(gain, tau):
    fit = model.fit_one_pole(FREQ, gain / (1 + S * tau))
    assert fit["gain"] == pytest.approx(gain, rel=1e-6)
    assert fit["tau"] == pytest.approx(tau, rel=1e-6)


def test_one_pole_rejects_a_flat_response():
    with pytest.raises(ModelError):
        model.fit_one_pole(FREQ, np.full(FREQ.size, -7.0 + 0j))


# SHAPER

def test_shaper_is_recovered():
    fit = model.fit_shaper(FREQ, shaper())
    expected = {"gain": -2.9, "tau_block": 1.4e-6, "share": 0.21, "tau_follow": 56e-9, "loop_f0": 52e6,
                "loop_q": 0.85, "tau": 6.2e-9}
    for name, value in expected.items():
        assert fit[name] == pytest.approx(value, rel=1e-4), name


def test_shaper_keeps_a_positive_gain():
    assert model.fit_shaper(FREQ, shaper(gain=3.1))["gain"] == pytest.approx(3.1, rel=1e-4)


def test_shaper_rejects_a_response_with_no_low_corner():
    with pytest.raises(ModelError):
        model.fit_shaper(FREQ, -2.9 / (1 + S * 6e-9))


# NOISE

def noise_case(par=0.49e-12, en=2.2e-9, kf=1e-14, cdet=5e-12, ileak=100e-9):
    density = np.sqrt(par ** 2 + 2 * model.Q_E * ileak + (2 * np.pi * FREQ * cdet) ** 2 * (en ** 2 + kf / FREQ))
    gain = np.abs(shaper()) * 1e5
    return density, density * gain


def test_noise_is_recovered():
    inoise, onoise = noise_case()
    fit = model.fit_noise(FREQ, inoise, onoise, 5e-12, 100e-9)
    assert fit["par"] == pytest.approx(0.49e-12, rel=1e-6)
    assert fit["en"] == pytest.approx(2.2e-9, rel=1e-6)
    assert fit["kf"] == pytest.approx(1e-14, rel=1e-6)


def test_noise_refers_series_noise_to_the_strip():
    inoise, onoise = noise_case(cdet=5e-12)
    assert model.fit_noise(FREQ, inoise, onoise, 2.5e-12, 100e-9)["en"] == pytest.approx(4.4e-9, rel=1e-6)


def test_noise_below_the_shot_noise_fails():
    inoise, onoise = noise_case(par=0.0, ileak=10e-9)
    with pytest.raises(ModelError):
        model.fit_noise(FREQ, inoise, onoise, 5e-12, 100e-9)


def test_noise_rejects_garbled_input():
    inoise, onoise = noise_case()
    with pytest.raises(ModelError):
        model.fit_noise(FREQ, inoise, onoise[:-1], 5e-12)
    onoise[3] = -1
    with pytest.raises(ModelError):
        model.fit_noise(FREQ, inoise, onoise, 5e-12)


def test_integrated_white_noise():
    freq = np.linspace(0, 1e6, 11)
    assert model.integrated(freq, np.full(11, 2e-9)) == pytest.approx(2e-6, rel=1e-12)


# AMPLITUDE CURVE

def test_soft_clip_leaves_negative_swings_alone():
    assert model.soft_clip([-0.3, 0.0], 0.5, 6).tolist() == [-0.3, 0.0]
    assert model.soft_clip([0.01], 0.5, 6)[0] == pytest.approx(0.01, rel=1e-6)
    assert model.soft_clip([5.0], 0.5, 6)[0] == pytest.approx(0.5, rel=1e-5)


def test_clip_is_recovered():
    linear = np.array([0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0])
    fit = model.fit_clip(linear, model.soft_clip(linear, 0.56, 7.2))
    assert fit["limit"] == pytest.approx(0.56, rel=1e-4)
    assert fit["knee"] == pytest.approx(7.2, rel=1e-3)


def test_clip_needs_a_curve_that_compresses():
    linear = np.array([0.05, 0.1, 0.2, 0.3, 0.4])
    with pytest.raises(ModelError):
        model.fit_clip(linear, linear * 0.98)
    with pytest.raises(ModelError):
        model.fit_clip(linear, -linear)
    with pytest.raises(ModelError):
        model.fit_clip(linear[:3], linear[:3])


# PULSES

def test_peak_finds_the_vertex_between_samples():
    time = np.arange(0, 100e-9, 0.5e-9)
    wave = 0.2 - 1e14 * (time - 40.2e-9) ** 2
    t_peak, top = model.peak(time, wave, 10e-9, 90e-9)
    assert t_peak == pytest.approx(40.2e-9, abs=1e-13)
    assert top == pytest.approx(0.2, abs=1e-9)


def test_peak_follows_the_sign():
    time = np.arange(0, 100e-9, 0.5e-9)
    wave = np.sin(2 * np.pi * time / 100e-9)
    assert model.peak(time, wave, 0, 99e-9, sign=1)[0] == pytest.approx(25e-9, abs=0.1e-9)
    assert model.peak(time, wave, 0, 99e-9, sign=-1)[0] == pytest.approx(75e-9, abs=0.1e-9)


def test_peak_at_the_window_edge_fails():
    time = np.arange(0, 100e-9, 0.5e-9)
    with pytest.raises(ModelError):
        model.peak(time, time, 10e-9, 50e-9)
    with pytest.raises(ModelError):
        model.peak(time, time, 10e-9, 10.5e-9)


def test_baseline_interpolates_sparse_samples():
    assert model.baseline([0, 1, 3], [0, 1, 3], 1, 3) == pytest.approx(2.0)
    with pytest.raises(ModelError):
        model.baseline([0, 1], [0, 1], 0.5, 2)


def test_largest_deviation_picks_the_worst_either_way():
    charges = [0.5, 1.0, 2.0, 4.0]
    assert model.largest_deviation(charges, [0.05, 0.1, 0.196, 0.42]) == pytest.approx(5.0)
    assert model.largest_deviation(charges, [0.05, 0.1, 0.21, 0.392]) == pytest.approx(5.0)
    assert model.largest_deviation(charges, [0.0515, 0.1, 0.2, 0.4]) == pytest.approx(3.0)


def test_largest_deviation_needs_the_reference():
    with pytest.raises(ModelError):
        model.largest_deviation([0.5, 2.0], [0.05, 0.2])
    with pytest.raises(ModelError):
        model.largest_deviation([1.0, 2.0], [0.1, np.nan])


def test_peak_error_is_a_magnitude_against_the_transistors():
    assert model.peak_error(0.1647, 0.1633) == pytest.approx(0.857, rel=1e-3)
    assert model.peak_error(0.1619, 0.1633) == pytest.approx(0.857, rel=1e-3)
    assert model.peak_error(0.2, 0.1) == pytest.approx(100.0)
    with pytest.raises(ModelError):
        model.peak_error(0.1, 0.0)
