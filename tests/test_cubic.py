# ==============================================================================
# test_cubic.py    odd-order fit and cubic intercept on known cubics
# ==============================================================================
import math

import numpy as np
import pytest

from measure import cubic, twotone
from measure.signals import MeasureError

FREQ     = 2e9
SAMPLE   = 5e-12
STEP     = 120e-9
MEASURE  = 40e-9
LOAD     = 50.0
DRIVES   = [0.0316, 0.0447, 0.0631, 0.0891, 0.1259, 0.1778]   # incident peak volts


# ------------------------------------------------------------------------------
# Known records
# ------------------------------------------------------------------------------

def stepped_record(a1, a3, a5=0.0, drives=DRIVES):
    """Stepped 2 GHz drive through a1 x + a3 x^3 + a5 x^5, source at twice the incident wave."""
    per_step = round(STEP / SAMPLE)
    time = np.arange(per_step * len(drives)) * SAMPLE
    envelope = np.repeat(drives, per_step)
    incident = envelope * np.cos(2 * np.pi * FREQ * time)
    output = a1 * incident + a3 * incident ** 3 + a5 * incident ** 5
    return time, 2 * incident, output


def fitted_cubic(a1, a3, a5=0.0, order=5):
    time, source, output = stepped_record(a1, a3, a5)
    amplitudes, gains = cubic.step_gains(time, source, output, FREQ, STEP, MEASURE)
    return cubic.cubic_term(cubic.fit_odd(amplitudes, gains, order))


def two_tone_oip3(a1, a3, amplitude, f1=1.95e9, f2=2.05e9, window=20e-9):
    time = np.arange(round(window / SAMPLE)) * SAMPLE
    x = amplitude * (np.cos(2 * np.pi * f1 * time) + np.cos(2 * np.pi * f2 * time))
    tones = twotone.two_tone(a1 * x + a3 * x ** 3, SAMPLE, f1, f2)
    return dict(twotone.intercept(*tones, LOAD))["oip3_dbm"]


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_describing_factors():
    assert cubic.describing_factor(1) == 1
    assert cubic.describing_factor(3) == pytest.approx(3 / 4)
    assert cubic.describing_factor(5) == pytest.approx(5 / 8)
    assert cubic.describing_factor(7) == pytest.approx(35 / 64)


@pytest.mark.parametrize("a1, a3", [(4.3, -4.0), (3.8, -6.5), (4.3, 2.0)])
def test_cubic_recovered_from_stepped_record(a1, a3):
    fit_a1, fit_a3 = fitted_cubic(a1, a3)
    assert fit_a1 == pytest.approx(a1, rel=1e-6)
    assert fit_a3 == pytest.approx(a3, rel=1e-4)


def test_fifth_order_bend_does_not_bias_a3():
    fit_a1, fit_a3 = fitted_cubic(4.3, -4.0, a5=-60.0)
    assert fit_a3 == pytest.approx(-4.0, rel=1e-3)

    # The cube alone misses the top step by about 0.13 % of its gain
    with pytest.raises(MeasureError, match="drive level 5 .* not a compression curve"):
        fitted_cubic(4.3, -4.0, a5=-60.0, order=3)


def test_cubic_with_reading_noise_is_fitted():
    # Complex noise of 1e-4 of the gain, as ngspice at reltol=1e-4 reads a step
    amplitudes = np.array(DRIVES)
    noise = np.random.default_rng(5).normal(0, 1e-4, (2, amplitudes.size))
    gains = (4.3 - 0.75 * 4.0 * amplitudes ** 2) * (1 + noise[0] + 1j * noise[1])
    a1, a3 = cubic.cubic_term(cubic.fit_odd(amplitudes, gains, 5))
    assert a1 == pytest.approx(4.3, rel=1e-3)
    assert a3 == pytest.approx(-4.0, rel=0.05)


def test_double_a3_is_caught():
    _, single = fitted_cubic(4.3, -4.0)
    _, double = fitted_cubic(4.3, -8.0)
    assert double / single == pytest.approx(2.0, rel=1e-3)
    assert (cubic.cubic_oip3_dbm(4.3, single, LOAD) - cubic.cubic_oip3_dbm(4.3, double, LOAD)
            == pytest.approx(10 * math.log10(2), abs=0.01))


def test_swapped_sign_is_caught():
    _, compressing = fitted_cubic(4.3, -4.0)
    _, expanding = fitted_cubic(4.3, 4.0)
    assert compressing < 0 < expanding


def test_quadrature_term_keeps_its_magnitude():
    terms = {1: 4.0 + 0j, 3: -3.0 - 4.0j}
    a1, a3 = cubic.cubic_term(terms)
    assert a1 == pytest.approx(4.0)
    assert a3 == pytest.approx(-5.0)


@pytest.mark.parametrize("a1, a3", [(4.3, -4.0), (2.0, -0.4), (4.3, 3.0)])
def test_closed_form_matches_two_tone_intercept(a1, a3):
    # 60 dB below the fundamentals, so the tones' own compression is 0.001 dB
    amplitude = math.sqrt(1e-3 * 4 * a1 / (3 * abs(a3)))
    measured = two_tone_oip3(a1, a3, amplitude)
    assert measured == pytest.approx(cubic.cubic_oip3_dbm(a1, a3, LOAD), abs=0.1)


def test_closed_form_value():
    # a1 = 1, a3 = -4/3: intercept amplitude 1 V, 10 mW into 50 ohm
    assert cubic.cubic_oip3_dbm(1.0, -4 / 3, LOAD) == pytest.approx(10.0, abs=1e-9)


@pytest.mark.parametrize("lower, upper", [(2e-4, 1e-4), (1e-4, 2e-4)])
def test_worse_im3_side_sets_intercept_in_both_orders(lower, upper):
    figures = dict(twotone.intercept(0.1, 0.1, lower, upper, 1e-8, LOAD))
    worse = min(figures["oip3_low_dbm"], figures["oip3_high_dbm"])
    assert figures["oip3_dbm"] == worse
    # IM3 sides 6 dB apart move the intercept by half of that
    assert abs(figures["oip3_low_dbm"] - figures["oip3_high_dbm"]) == pytest.approx(
        10 * math.log10(2), abs=1e-9)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_even_order_fails():
    with pytest.raises(MeasureError, match="not an odd"):
        cubic.describing_factor(4)


def test_too_few_levels_fail():
    with pytest.raises(MeasureError, match="at least 4"):
        cubic.fit_odd([0.1, 0.2, 0.3], [4, 3.9, 3.8], order=5)


@pytest.mark.parametrize("amplitudes, gains, message", [
    ([0.1, 0.2, 0.3, 0.0], [4, 3.9, 3.8, 3.7], "positive"),
    ([0.1, 0.2, 0.3, 0.3], [4, 3.9, 3.8, 3.7], "same amplitude"),
    ([0.1, 0.2, 0.3, 0.4], [4, 3.9, float("nan"), 3.7], "not finite"),
    ([0.1, 0.2, 0.3, 0.4], [4, 3.9, 0.0, 3.7], "no output"),
    ([0.1, 0.2, 0.3], [4, 3.9, 3.8, 3.7], "one length"),
])
def test_garbled_levels_fail(amplitudes, gains, message):
    with pytest.raises(MeasureError, match=message):
        cubic.fit_odd(amplitudes, gains, order=3)


def test_alternating_sweep_fails():
    gains = [4.3, 1.0, 4.3, 1.0, 4.3, 1.0]
    with pytest.raises(MeasureError, match="not a compression curve"):
        cubic.fit_odd(DRIVES, gains, 5)


@pytest.mark.parametrize("level", [1, 4])
def test_one_step_off_by_half_a_percent_fails(level):
    amplitudes = np.array(DRIVES)
    gains = 4.3 - 0.75 * 4.0 * amplitudes ** 2
    gains[level] *= 1.005
    with pytest.raises(MeasureError, match="not a compression curve"):
        cubic.fit_odd(amplitudes, gains, 5)


def test_missing_term_fails():
    with pytest.raises(MeasureError, match="no first or third"):
        cubic.cubic_term({1: 4.0})


def test_uneven_record_fails():
    time, source, output = stepped_record(4.3, -4.0)
    time = time.copy()
    time[100] += SAMPLE / 2
    with pytest.raises(MeasureError, match="not uniform"):
        cubic.step_gains(time, source, output, FREQ, STEP, MEASURE)


def test_silent_step_fails():
    time, source, output = stepped_record(4.3, -4.0, drives=[0.03, 0.0, 0.06, 0.09])
    with pytest.raises(MeasureError, match="step 2 has no drive"):
        cubic.step_gains(time, source, output, FREQ, STEP, MEASURE)


def test_bad_cubic_fails():
    with pytest.raises(MeasureError, match="a3 != 0"):
        cubic.cubic_oip3_dbm(4.0, 0.0, LOAD)
