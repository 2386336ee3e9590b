# ==============================================================================
# test_model_fit.py    two-pole fit and noise density on known answers
# ==============================================================================
import math

import numpy as np
import pytest

from measure import model_fit
from measure.signals import MeasureError

FREQ = np.logspace(7, math.log10(40e9), 181)

BOLTZMANN = 1.380649e-23      # J/K


# ------------------------------------------------------------------------------
# Two-pole fit
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("pole1, pole2", [(8e9, 30e9), (30e9, 8e9), (21e9, 21e9)])
def test_two_poles_recovered(pole1, pole2):
    level = model_fit.two_pole_db(FREQ, 12.5, pole1, pole2)
    gain_db, low, high, rms = model_fit.fit_two_pole(FREQ, level, 0.5e9, 40e9)
    assert gain_db == pytest.approx(12.5, abs=0.01)
    assert low == pytest.approx(min(pole1, pole2), rel=0.01)
    assert high == pytest.approx(max(pole1, pole2), rel=0.01)
    assert rms < 0.01


def test_half_pole_is_caught():
    level = model_fit.two_pole_db(FREQ, 12.5, 10e9, 30e9)
    _, low, _, _ = model_fit.fit_two_pole(FREQ, level, 0.5e9, 40e9)
    halved = model_fit.two_pole_db(FREQ, 12.5, 5e9, 30e9)
    _, low_halved, _, _ = model_fit.fit_two_pole(FREQ, halved, 0.5e9, 40e9)
    assert low_halved / low == pytest.approx(0.5, rel=0.02)


def test_flat_record_fails():
    with pytest.raises(MeasureError, match="top of the search range"):
        model_fit.fit_two_pole(FREQ, np.full(FREQ.size, 12.5), 0.5e9, 40e9)


@pytest.mark.parametrize("freq, level, message", [
    (FREQ[:3], np.zeros(3), "at least 5"),
    (FREQ, np.zeros(FREQ.size - 1), "one length"),
    (FREQ, np.where(FREQ > 1e9, np.nan, 0.0), "not finite"),
])
def test_garbled_record_fails(freq, level, message):
    with pytest.raises(MeasureError, match=message):
        model_fit.fit_two_pole(freq, level, 0.5e9, 40e9)


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def test_three_db_noise_figure_adds_the_source_noise():
    # k T0 R = 1.380649e-23 x 290 x 50 = 2.0019e-19 V^2/Hz, 0.4474 nV/sqrt(Hz)
    source = math.sqrt(BOLTZMANN * 290 * 50)
    assert source == pytest.approx(0.44743e-9, rel=1e-4)
    density = model_fit.input_noise_density(10 * math.log10(2), 50)
    assert density == pytest.approx(source, rel=1e-9)
    assert model_fit.noise_figure_db(density, 50) == pytest.approx(10 * math.log10(2))


def test_noise_figure_round_trip_and_scale():
    density = model_fit.input_noise_density(3.7, 50)
    assert model_fit.noise_figure_db(density, 50) == pytest.approx(3.7, abs=1e-9)
    assert model_fit.noise_figure_db(2 * density, 50) > 3.7 + 3


@pytest.mark.parametrize("density", [1e-9, 3e-9])
def test_white_noise_density_measured(density):
    rate = 200e9
    samples = np.random.default_rng(7).normal(0, density * math.sqrt(rate / 2), 400_000)
    measured = model_fit.record_noise_density(samples, 1 / rate, 1.9e9, 2.1e9)
    assert measured == pytest.approx(density, rel=0.05)


def test_tone_outside_band_is_not_noise():
    rate = 200e9
    time = np.arange(200_000) / rate
    samples = 0.1 * np.cos(2 * np.pi * 5e9 * time)
    assert model_fit.record_noise_density(samples, 1 / rate, 1.9e9, 2.1e9) < 1e-12


def test_excluded_grid_leaves_tones_out():
    rate = 200e9
    time = np.arange(200_000) / rate
    noise = np.random.default_rng(7).normal(0, 1e-9 * math.sqrt(rate / 2), time.size)
    tones = sum(0.1 * np.cos(2 * np.pi * freq * time) for freq in (1.95e9, 2.0e9, 2.05e9))
    measured = model_fit.record_noise_density(noise + tones, 1 / rate, 1.5e9, 2.5e9,
                                              exclude=5e6)
    assert measured == pytest.approx(1e-9, rel=0.1)
    assert model_fit.record_noise_density(noise + tones, 1 / rate, 1.5e9, 2.5e9) > 1e-7


def test_too_few_free_bins_fail():
    with pytest.raises(MeasureError, match="fewer than 100 bins"):
        model_fit.record_noise_density(np.ones(200_000), 5e-12, 1.99e9, 2.01e9,
                                       minimum_bins=100)


@pytest.mark.parametrize("nf_db", [float("nan"), -1.0])
def test_bad_noise_figure_fails(nf_db):
    with pytest.raises(MeasureError, match="noise figure"):
        model_fit.input_noise_density(nf_db, 50)


@pytest.mark.parametrize("samples, low, high, message", [
    (np.zeros(1), 1.9e9, 2.1e9, "at least 2"),
    (np.array([0.0, np.nan, 0.0]), 1.9e9, 2.1e9, "at least 2 finite"),
    (np.zeros(1000), 2.1e9, 1.9e9, "low below high"),
    (np.zeros(1000), 90e9, 110e9, "Nyquist"),
    (np.zeros(100), 1.90e9, 1.95e9, "fewer than 2 bins"),
])
def test_bad_noise_record_fails(samples, low, high, message):
    with pytest.raises(MeasureError, match=message):
        model_fit.record_noise_density(samples, 5e-12, low, high)
