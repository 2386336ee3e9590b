# ==============================================================================
# sparams.py    gain, bandwidth, match and stability from S-parameters
# ==============================================================================
import sys

import numpy as np

from measure.signals import STEP_TOLERANCE, MeasureError, Parser, db20, run

BANDWIDTH_DROP_DB = 3.0
PARAMETERS        = ("s11", "s21", "s12", "s22")


# ------------------------------------------------------------------------------
# Gain and bandwidth
# ------------------------------------------------------------------------------

def value_at(freq, values, target):
    if not freq[0] <= target <= freq[-1]:
        raise MeasureError(f"{target:.6g} Hz lies outside the record "
                           f"({freq[0]:.6g} to {freq[-1]:.6g} Hz)")
    return float(np.interp(target, freq, values))


def corner_frequency(freq, gain_db, f_gain):
    """First frequency above f_gain where the gain is 3 dB below its value there."""
    reference = value_at(freq, gain_db, f_gain)
    above = freq > f_gain
    points = np.concatenate(([f_gain], freq[above]))
    levels = np.concatenate(([reference], gain_db[above]))
    target = reference - BANDWIDTH_DROP_DB

    fallen = np.flatnonzero(levels <= target)
    if fallen.size == 0:
        raise MeasureError(f"S21 stays within {BANDWIDTH_DROP_DB:g} dB of its value at "
                           f"{f_gain:.6g} Hz up to {freq[-1]:.6g} Hz")
    index = int(fallen[0])
    f_low, f_high = points[index - 1], points[index]
    level_low, level_high = levels[index - 1], levels[index]
    return f_low + (target - level_low) * (f_high - f_low) / (level_high - level_low)


# ------------------------------------------------------------------------------
# Match and stability
# ------------------------------------------------------------------------------

def band(freq, low, high):
    """Mask of the points from low to high inclusive, at least two of them."""
    slack = STEP_TOLERANCE * max(abs(low), abs(high))
    inside = (freq >= low - slack) & (freq <= high + slack)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"{np.count_nonzero(inside)} points from {low:.6g} "
                           f"to {high:.6g} Hz, at least 2 are needed")
    return inside


def band_max(freq, values_db, low, high):
    """Highest value over the band, its edges interpolated between points."""
    inside = band(freq, low, high)
    edges = [value_at(freq, values_db, edge) for edge in (low, high)]
    return float(max(values_db[inside].max(), *edges))


def stability_factors(s11, s12, s21, s22):
    """Edwards-Sinsky mu (input side) and mu' (output side)."""
    delta = s11 * s22 - s12 * s21
    loop = np.abs(s12 * s21)
    mu = (1 - np.abs(s11) ** 2) / (np.abs(s22 - np.conj(s11) * delta) + loop)
    mu_prime = (1 - np.abs(s22) ** 2) / (np.abs(s11 - np.conj(s22) * delta) + loop)
    return mu, mu_prime


def band_points(freq, values, low, high):
    """Values at the points from low to high, with both edges interpolated."""
    inside = band(freq, low, high)
    edges = [value_at(freq, values.real, edge) + 1j * value_at(freq, values.imag, edge)
             for edge in (low, high)]
    return np.concatenate(([edges[0]], values[inside], [edges[1]]))


def sparameter_figures(freq, s, f_gain, match_low, match_high, mu_low, mu_high):
    s21_db = db20(s["s21"])
    stable = {name: band_points(freq, s[name], mu_low, mu_high) for name in PARAMETERS}
    mu, mu_prime = stability_factors(stable["s11"], stable["s12"], stable["s21"], stable["s22"])
    return [
        ("s21_2g_db",   value_at(freq, s21_db, f_gain)),
        ("f3db_ghz",    corner_frequency(freq, s21_db, f_gain) / 1e9),
        ("s21_peak_db", float(s21_db.max())),
        ("s11_max_db",  band_max(freq, db20(s["s11"]), match_low, match_high)),
        ("s22_max_db",  band_max(freq, db20(s["s22"]), match_low, match_high)),
        ("mu_min",      float(min(mu.min(), mu_prime.min()))),
    ]


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def measure(argv):
    parser = Parser("sparams.dat", prog="sparams.py")
    parser.add_argument("--f-gain",     type=float, default=2e9)
    parser.add_argument("--match-low",  type=float, default=0.1e9)
    parser.add_argument("--match-high", type=float, default=6e9)
    parser.add_argument("--mu-low",     type=float, default=10e6)
    parser.add_argument("--mu-high",    type=float, default=40e9)
    options = parser.parse_args(argv)

    record = parser.record(options)
    freq = record.column("frequency")
    s = {name: record.column(f"{name}_re") + 1j * record.column(f"{name}_im")
         for name in PARAMETERS}
    return sparameter_figures(freq, s, options.f_gain, options.match_low,
                              options.match_high, options.mu_low, options.mu_high)


def main(argv=None):
    return run(measure, argv, "sparams.py")


if __name__ == "__main__":
    sys.exit(main())
