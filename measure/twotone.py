# ==============================================================================
# twotone.py    two-tone output IP3 from a coherent transient
# ==============================================================================
import sys

import numpy as np

from measure.signals import MeasureError, Parser, dbm_from_peak, run, tone_amplitude
from measure.signals import uniform_step, whole_count

FLOOR_MARGIN_DB = 10.0     # IM3 above the empty-bin floor
PRODUCT_ORDER   = 9        # products up to this order never count as empty bins


# ------------------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------------------

def last_window(time, values, window):
    """Samples of the last window seconds and their step."""
    step = uniform_step(time)
    count = whole_count(window / step, "window in samples")
    if count < 1 or count > len(time) - 1:
        raise MeasureError(f"record spans {time[-1] - time[0]:.6g} s, "
                           f"shorter than the {window:.6g} s window")
    return np.asarray(values)[-count:], step


def product_bins(bin1, bin2, count):
    """Bins holding intermodulation products of two tones, with aliases."""
    bins = set()
    for m in range(-PRODUCT_ORDER, PRODUCT_ORDER + 1):
        for n in range(-PRODUCT_ORDER + abs(m), PRODUCT_ORDER - abs(m) + 1):
            alias = (m * bin1 + n * bin2) % count
            bins.add(min(alias, count - alias))
    return bins


def floor_bins(bin1, bin2, count):
    """Empty bins from one spacing below 2f1-f2 to one spacing above 2f2-f1."""
    spacing = bin2 - bin1
    occupied = product_bins(bin1, bin2, count)
    span = range(2 * bin1 - bin2 - spacing, 2 * bin2 - bin1 + spacing + 1)
    return [k for k in span if 0 < k < count / 2 and k not in occupied]


def two_tone(samples, step, f1, f2):
    """Peak amplitudes at f1, f2, 2f1-f2, 2f2-f1 and the largest empty bin."""
    count = len(samples)
    window = count * step
    bin1 = whole_count(f1 * window, "f1 periods in the window")
    bin2 = whole_count(f2 * window, "f2 periods in the window")
    if not 0 < bin1 < bin2:
        raise MeasureError("tones must satisfy 0 < f1 < f2")
    if 2 * bin1 - bin2 < 1 or 2 * (2 * bin2 - bin1) >= count:
        raise MeasureError("an IM3 product falls at or beyond DC or Nyquist")

    empty = floor_bins(bin1, bin2, count)
    if not empty:
        raise MeasureError("no empty bin lies near the tones (the window must hold "
                           "a whole number of periods of half the tone spacing)")

    def amplitude(k):
        return tone_amplitude(samples, step, k / window)

    tones = [amplitude(k) for k in (bin1, bin2, 2 * bin1 - bin2, 2 * bin2 - bin1)]
    floor = max(amplitude(k) for k in empty)
    return tones + [floor]


# ------------------------------------------------------------------------------
# Intercept
# ------------------------------------------------------------------------------

def intercept(fundamental1, fundamental2, lower, upper, floor, load):
    """OIP3 figures from the peak amplitudes of the four tones."""
    margin = 10 ** (FLOOR_MARGIN_DB / 20)
    for name, im3, fundamental in (("2f1-f2", lower, fundamental1),
                                   ("2f2-f1", upper, fundamental2)):
        if not im3 > floor * margin:
            raise MeasureError(f"IM3 at {name} is less than {FLOOR_MARGIN_DB:g} dB "
                               "above the numerical floor")
        if im3 >= fundamental:
            raise MeasureError(f"IM3 at {name} is not below its fundamental, "
                               "so the drive is not small-signal")

    p1, p2, p_lower, p_upper = (dbm_from_peak(a, load)
                                for a in (fundamental1, fundamental2, lower, upper))
    oip3_low = p1 + (p1 - p_lower) / 2
    oip3_high = p2 + (p2 - p_upper) / 2
    pout_tone = (p1 + p2) / 2
    return [
        ("oip3_dbm",      min(oip3_low, oip3_high)),
        ("oip3_low_dbm",  oip3_low),
        ("oip3_high_dbm", oip3_high),
        ("pout_tone_dbm", pout_tone),
        ("im3_dbc",       max(p_lower, p_upper) - pout_tone),
    ]


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def measure(argv):
    parser = Parser("twotone.dat", prog="twotone.py")
    parser.add_argument("--f1",     type=float, default=1.95e9)
    parser.add_argument("--f2",     type=float, default=2.05e9)
    parser.add_argument("--window", type=float, default=20e-9)
    parser.add_argument("--load",   type=float, default=50.0)
    options = parser.parse_args(argv)

    record = parser.record(options)
    samples, step = last_window(record.column("time"), record.column("out"), options.window)
    tones = two_tone(samples, step, options.f1, options.f2)
    return intercept(*tones, options.load)


def main(argv=None):
    return run(measure, argv, "twotone.py")


if __name__ == "__main__":
    sys.exit(main())
