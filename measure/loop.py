# ==============================================================================
# loop.py    crossover, phase margin and gain margin of a broken loop
# ==============================================================================
import sys

import numpy as np

from measure.signals import MeasureError, Parser, db20, run

FEEDBACK_PHASE_DEG  = 90.0      # most phase of T at the first point
MINIMUM_POINTS      = 3


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

def voltage_ratio(forward, back):
    """Tv = -back / forward, for a voltage injected in series from back to forward."""
    forward = np.asarray(forward, dtype=complex)
    back = np.asarray(back, dtype=complex)
    if forward.shape != back.shape:
        raise MeasureError(f"{forward.size} forward and {back.size} return voltages")
    silent = np.flatnonzero(np.abs(forward) == 0)
    if silent.size:
        raise MeasureError(f"the forward voltage is zero at point {silent[0]}, "
                           "so the voltage ratio is not defined there")
    return -back / forward


def current_ratio(forward_current, injected=1.0):
    """Ti = return current / forward current, for a current injected at the joined break."""
    forward_current = np.asarray(forward_current, dtype=complex)
    silent = np.flatnonzero(np.abs(forward_current) == 0)
    if silent.size:
        raise MeasureError(f"the forward current is zero at point {silent[0]}, "
                           "so the current ratio is not defined there")
    return (injected - forward_current) / forward_current


def loop_gain(voltage, current):
    """Middlebrook's T = (Tv Ti - 1) / (Tv + Ti + 2), free of the break's loading."""
    voltage = np.asarray(voltage, dtype=complex)
    current = np.asarray(current, dtype=complex)
    if voltage.shape != current.shape:
        raise MeasureError(f"{voltage.size} voltage ratios against {current.size} "
                           "current ratios")
    denominator = voltage + current + 2
    if not (np.abs(denominator) > 0).all():
        raise MeasureError("Tv + Ti + 2 is zero at a point, so the two injections "
                           "give no loop gain there")
    return (voltage * current - 1) / denominator


def checked_sweep(freq, loop):
    freq = np.asarray(freq, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if freq.ndim != 1 or freq.shape != loop.shape:
        raise MeasureError(f"{freq.size} frequencies against {loop.size} loop gains")
    if freq.size < MINIMUM_POINTS:
        raise MeasureError(f"{freq.size} points, at least {MINIMUM_POINTS} are needed")
    if not (np.isfinite(freq).all() and np.isfinite(loop).all()):
        raise MeasureError("the sweep holds a value that is not finite")
    if not (freq[0] > 0 and (np.diff(freq) > 0).all()):
        raise MeasureError("the frequencies are not positive and increasing")
    if not (np.abs(loop) > 0).all():
        raise MeasureError("the loop gain is zero at a point, so it has no phase there")
    return freq, loop


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def crossing(log_freq, values, level, index):
    """Log frequency where values meet level after point index, and the fraction of that step."""
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return log_freq[index] + fraction * (log_freq[index + 1] - log_freq[index]), fraction


def between(values, index, fraction):
    return values[index] + fraction * (values[index + 1] - values[index])


def loop_figures(freq, loop):
    """Low-frequency gain, crossover and phase margin, and gain margin where it exists."""
    freq, loop = checked_sweep(freq, loop)
    log_freq = np.log10(freq)
    gain_db = db20(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))

    # A loop whose phase at the first point is nearer 180 degrees than 0 is
    # positive feedback there, or the injection is turned round, and a margin
    # read from it would mean nothing.
    if abs(phase[0]) > FEEDBACK_PHASE_DEG:
        raise MeasureError(f"T has a phase of {phase[0]:.1f} deg at {freq[0]:.6g} Hz, "
                           "so the loop is not negative feedback there (check the "
                           "orientation of the injection)")

    # Every unity crossing
    above = gain_db > 0
    indices = np.flatnonzero(above[:-1] != above[1:])
    if indices.size == 0:
        side = "above" if above[0] else "below"
        raise MeasureError(f"|T| stays {side} 1 from {freq[0]:.6g} Hz to {freq[-1]:.6g} Hz, "
                           "so the loop has no crossover in the sweep")
    margins = []
    for index in indices:
        log_cross, fraction = crossing(log_freq, gain_db, 0.0, index)
        margins.append((180.0 + between(phase, index, fraction), 10 ** log_cross))
    margin, crossover = min(margins)

    figures = [
        ("crossover_mhz",     crossover / 1e6),
        ("phase_margin_deg",  margin),
        ("dc_gain_db",        float(gain_db[0])),
        ("unity_crossings",   float(indices.size)),
    ]

    # First fall through -180 degrees
    reached = np.flatnonzero((phase[:-1] > -180.0) & (phase[1:] <= -180.0))
    if reached.size == 0:
        figures.append(("phase_never_reaches_180", 1.0))
    else:
        _, fraction = crossing(log_freq, phase, -180.0, reached[0])
        figures.append(("phase_never_reaches_180", 0.0))
        figures.append(("gain_margin_db", -between(gain_db, reached[0], fraction)))
    return figures


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def measure(argv):
    parser = Parser("loop_gain.dat", prog="loop.py")
    options = parser.parse_args(argv)

    record = parser.record(options)
    freq = record.column("frequency")
    def complex_column(name):
        return record.column(f"{name}_re") + 1j * record.column(f"{name}_im")

    voltage = voltage_ratio(complex_column("forward"), complex_column("return"))
    current = current_ratio(complex_column("forward_current"))
    return loop_figures(freq, loop_gain(voltage, current))


def main(argv=None):
    return run(measure, argv, "loop.py")


if __name__ == "__main__":
    sys.exit(main())
