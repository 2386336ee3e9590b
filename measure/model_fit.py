# ==============================================================================
# model_fit.py    two-pole gain fit and input-referred noise density
# ==============================================================================
import math

import numpy as np

from measure.signals import MeasureError, whole_count

BOLTZMANN    = 1.380649e-23
T_REFERENCE  = 290.0

POLE_LOW     = 1e9       # Hz, search range of either pole
POLE_HIGH    = 1e12
GRID_POINTS  = 241       # a grid of 20 points a decade over three decades
REFINEMENTS  = 3         # each one a grid of the same size, ten times narrower
MINIMUM_FIT_POINTS = 5


# ------------------------------------------------------------------------------
# Two-pole rolloff
# ------------------------------------------------------------------------------

def two_pole_db(freq, gain_db, pole1, pole2):
    """Gain in dB of a1 / ((1 + j f/p1)(1 + j f/p2)), a1 given in dB."""
    freq = np.asarray(freq, dtype=float)
    return gain_db - 10 * np.log10((1 + (freq / pole1) ** 2) * (1 + (freq / pole2) ** 2))


def fit_two_pole(freq, level_db, low, high):
    """a1 in dB and two real poles (pole1 <= pole2) fitting |S21| in dB from low to high.

    The fit takes the least rms error in dB. A response with complex poles
    fits best with two equal real poles, which is what the model can carry.
    """
    freq = np.asarray(freq, dtype=float)
    level_db = np.asarray(level_db, dtype=float)
    if freq.ndim != 1 or freq.shape != level_db.shape:
        raise MeasureError("frequency and gain must be two lists of one length")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(level_db))):
        raise MeasureError("a frequency or gain is not finite")
    inside = (freq >= low) & (freq <= high)
    if np.count_nonzero(inside) < MINIMUM_FIT_POINTS:
        raise MeasureError(f"{np.count_nonzero(inside)} points from {low:.6g} to "
                           f"{high:.6g} Hz, at least {MINIMUM_FIT_POINTS} are needed")
    freq, level_db = freq[inside], level_db[inside]

    # Every pair of a log grid at once, the best a1 in dB being the mean residual
    edges = (math.log10(POLE_LOW), math.log10(POLE_HIGH))
    for _ in range(REFINEMENTS + 1):
        grid = np.logspace(edges[0], edges[1], GRID_POINTS)
        rolloff = 10 * np.log10(1 + (freq[None, :] / grid[:, None]) ** 2)
        residual = level_db[None, None, :] + rolloff[:, None, :] + rolloff[None, :, :]
        rms_grid = residual.std(axis=2)
        rms_grid[np.tril_indices(GRID_POINTS, -1)] = np.inf
        first, second = np.unravel_index(np.argmin(rms_grid), rms_grid.shape)
        pole1, pole2 = grid[first], grid[second]
        gain_db = float(residual[first, second].mean())
        rms = float(rms_grid[first, second])

        span = 10 * (edges[1] - edges[0]) / (GRID_POINTS - 1)
        edges = (max(math.log10(pole1) - span, math.log10(POLE_LOW)),
                 min(math.log10(pole2) + span, math.log10(POLE_HIGH)))

    if pole2 >= POLE_HIGH * (1 - 1e-9):
        raise MeasureError(f"a pole sits at the top of the search range ({POLE_HIGH:.3g} Hz), "
                           "so the record does not show it")
    if pole1 <= POLE_LOW * (1 + 1e-9):
        raise MeasureError(f"a pole sits at the bottom of the search range ({POLE_LOW:.3g} Hz)")
    return gain_db, pole1, pole2, rms


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def input_noise_density(nf_db, resistance):
    """Input-referred noise in V/sqrt(Hz) at the port voltage for a noise figure in dB.

    The source's own noise at a matched port is k T0 R in V^2/Hz, so the
    amplifier adds (F - 1) k T0 R.
    """
    if not math.isfinite(nf_db) or nf_db < 0:
        raise MeasureError(f"noise figure {nf_db} dB is not a finite, positive figure")
    if not resistance > 0:
        raise MeasureError("the port resistance must be positive")
    factor = 10 ** (nf_db / 10)
    return math.sqrt((factor - 1) * BOLTZMANN * T_REFERENCE * resistance)


def noise_figure_db(density, resistance):
    """Noise figure in dB of an input-referred density at the port voltage."""
    if not (density >= 0 and resistance > 0):
        raise MeasureError("density must be non-negative and resistance positive")
    return 10 * math.log10(1 + density ** 2 / (BOLTZMANN * T_REFERENCE * resistance))


def record_noise_density(samples, step, low, high, exclude=None, minimum_bins=2):
    """rms noise density in V/sqrt(Hz) of a record, averaged over the bins from low to high.

    Bins on whole multiples of exclude (Hz) are left out, so a record that
    also holds tones on that grid, and every product of them, reads its noise.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 2 or not np.all(np.isfinite(samples)):
        raise MeasureError("the noise record must hold at least 2 finite samples")
    if not (step > 0 and 0 < low < high):
        raise MeasureError("the sample step and the band must be positive, low below high")
    rate = 1 / step
    if high >= rate / 2:
        raise MeasureError(f"the band's top {high:.6g} Hz is not below Nyquist")

    # One-sided periodogram, V^2/Hz
    spectrum = np.fft.rfft(samples - samples.mean())
    density = 2 * np.abs(spectrum) ** 2 / (rate * samples.size)
    freq = np.fft.rfftfreq(samples.size, step)
    inside = (freq >= low) & (freq <= high)
    if exclude is not None:
        grid = whole_count(exclude * samples.size * step, "the excluded grid in bins")
        inside &= np.arange(freq.size) % grid != 0
    if np.count_nonzero(inside) < minimum_bins:
        raise MeasureError(f"fewer than {minimum_bins} bins from {low:.6g} to {high:.6g} Hz")
    return float(np.sqrt(density[inside].mean()))
