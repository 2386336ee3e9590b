# ==============================================================================
# cubic.py    odd-order compression fit and the cubic intercept
# ==============================================================================
import math

import numpy as np

from measure.p1db import step_layout
from measure.signals import MeasureError, dbm_from_peak, tone_phasor

SPARE_POINTS   = 1       # points beyond the number of terms, so the fit is checked

# Largest miss of a drive level from the fitted series, as a fraction of its
# gain. ngspice at reltol=1e-4 reads a step's fundamental to about 1e-4, while
# the top step of the sweep is compressed by a few percent (the deck stops
# below 0.5 dB, about 6 %). A miss of 0.1 % is ten times the reading error and
# well under a tenth of the compression that sets a3, so a sweep that misses
# by more is not a compression curve.
RESIDUAL_LIMIT = 1e-3


# ------------------------------------------------------------------------------
# Describing function
# ------------------------------------------------------------------------------

def describing_factor(order):
    """Fundamental of cos(t)^order, for odd order (3/4 for the cube)."""
    if order < 1 or order % 2 == 0:
        raise MeasureError(f"order {order} is not an odd positive number")
    return math.comb(order, (order - 1) // 2) / 2 ** (order - 1)


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

def fit_odd(amplitudes, gains, order=5):
    """Complex a1, a3, ... a_order of y = sum a_n x^n from the fundamental's gain.

    amplitudes are the input peak amplitudes and gains the complex ratio of the
    output's fundamental to the input's, one per drive level. Each level
    weighs by its gain, so every point counts with the same relative error.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    gains = np.asarray(gains, dtype=complex)
    orders = list(range(1, order + 1, 2))

    if amplitudes.ndim != 1 or amplitudes.shape != gains.shape:
        raise MeasureError("amplitudes and gains must be two lists of one length")
    if amplitudes.size < len(orders) + SPARE_POINTS:
        raise MeasureError(f"{amplitudes.size} drive levels for {len(orders)} odd terms, "
                           f"at least {len(orders) + SPARE_POINTS} are needed")
    if not (np.all(np.isfinite(amplitudes)) and np.all(np.isfinite(gains))):
        raise MeasureError("a drive level or gain is not finite")
    if np.any(amplitudes <= 0):
        raise MeasureError("every drive amplitude must be positive")
    if np.unique(amplitudes).size != amplitudes.size:
        raise MeasureError("two drive levels have the same amplitude")
    if np.any(gains == 0):
        raise MeasureError("a drive level has no output at the fundamental")

    # gain(A) = a1 + sum over n of a_n * factor(n) * A^(n-1)
    basis = np.column_stack([describing_factor(n) * amplitudes ** (n - 1) for n in orders])
    weight = 1 / np.abs(gains)
    solution, *_ = np.linalg.lstsq(basis * weight[:, None], gains * weight, rcond=None)

    # Residual check
    miss = np.abs(basis @ solution - gains) * weight
    worst = int(np.argmax(miss))
    if not miss[worst] <= RESIDUAL_LIMIT:
        raise MeasureError(f"drive level {worst + 1} ({amplitudes[worst]:.6g} V) misses the "
                           f"odd fit to order {order} by {miss[worst]:.3%} of its gain, more "
                           f"than {RESIDUAL_LIMIT:.1%}, so the sweep is not a compression curve")
    return dict(zip(orders, solution))


def cubic_term(coefficients):
    """Real a1 and a3 of the memoryless cubic that keeps the fit's |a3/a1|.

    The sign of a3 follows the in-phase part of a3/a1, so compression stays
    negative. Its size is the whole of |a3/a1|, because the third-order
    products of two tones grow with the magnitude and not with its in-phase part.
    """
    if 1 not in coefficients or 3 not in coefficients:
        raise MeasureError("the fit holds no first or third order term")
    a1 = abs(coefficients[1])
    if not a1 > 0:
        raise MeasureError("the fit's linear gain is zero")
    ratio = coefficients[3] / coefficients[1]
    if ratio.real == 0:
        raise MeasureError("the fit's third-order term has no in-phase part to sign it")
    return a1, math.copysign(abs(ratio), ratio.real) * a1


# ------------------------------------------------------------------------------
# Intercept
# ------------------------------------------------------------------------------

def cubic_oip3_dbm(a1, a3, load):
    """Output third-order intercept of a1 x + a3 x^3 driving load, in dBm."""
    if not (a1 > 0 and a3 != 0 and load > 0):
        raise MeasureError("the cubic needs a1 > 0, a3 != 0 and a positive load")
    intercept_amplitude = math.sqrt(4 * a1 / (3 * abs(a3)))
    return float(dbm_from_peak(a1 * intercept_amplitude, load))


# ------------------------------------------------------------------------------
# Stepped single-tone record
# ------------------------------------------------------------------------------

def step_gains(time, source, output, freq, step, measure):
    """Incident amplitude and complex gain at freq of every drive step.

    source is the open-circuit source voltage behind the 50 ohm port, so the
    incident wave at the port is half of it, as in S21.
    """
    sample, per_step, per_window = step_layout(time, freq, step, measure)
    source = np.asarray(source, dtype=float)
    output = np.asarray(output, dtype=float)
    steps = len(source) // per_step
    if steps < 1:
        raise MeasureError("the record holds no complete drive step")

    amplitudes, gains = [], []
    for index in range(steps):
        end = (index + 1) * per_step
        drive = tone_phasor(source[end - per_window:end], sample, freq) / 2
        if abs(drive) == 0:
            raise MeasureError(f"step {index + 1} has no drive at {freq:.6g} Hz")
        amplitudes.append(abs(drive))
        gains.append(tone_phasor(output[end - per_window:end], sample, freq) / drive)
    return np.array(amplitudes), np.array(gains)
