# ==============================================================================
# q3_base.py    Q3 base current and b3 shift at the output P1dB
# ==============================================================================
import numpy as np

from measure import p1db
from measure.signals import MeasureError

DIVIDER_SHARE  = 15       # the base current is held within 1/15 of the divider current

BASE_COLUMN    = "ib_q3"
DIVIDER_COLUMN = "i_divider"
B3_COLUMN      = "v_b3"


def window_means(values, per_step, per_window, steps):
    """Mean over the analysed window at the end of each step."""
    values = np.asarray(values, dtype=float)
    if values.size < steps * per_step:
        raise MeasureError(f"{values.size} samples, {steps} steps need {steps * per_step}")
    ends = [(index + 1) * per_step for index in range(steps)]
    return np.array([np.mean(values[end - per_window:end]) for end in ends])


def nearest_step(pin, power):
    """Index of the step whose available input power lies nearest power (dBm)."""
    pin = np.asarray(pin, dtype=float)
    if not pin[0] <= power <= pin[-1]:
        raise MeasureError(f"P1dB input of {power:.3f} dBm lies outside the steps, "
                           f"{pin[0]:.3f} to {pin[-1]:.3f} dBm")
    return int(np.argmin(np.abs(pin - power)))


def analyse(record, freq, step, measure, load, source):
    """Signed Q3 base current against the divider current at the step nearest P1dB.

    The base current carries the tone's displacement current through Cb3, so
    only its mean over whole periods of the analysed window is used.
    """
    time = record.column("time")
    sample, per_step, per_window = p1db.step_layout(time, freq, step, measure)
    pin, gain = p1db.step_powers(record.column("src"), record.column("out"), sample,
                                 per_step, per_window, freq, load, source)
    ip1db, _, _, _ = p1db.compression_point(pin, gain)
    index = nearest_step(pin, ip1db)

    base = window_means(record.column(BASE_COLUMN), per_step, per_window, pin.size)
    divider = window_means(record.column(DIVIDER_COLUMN), per_step, per_window, pin.size)
    b3 = window_means(record.column(B3_COLUMN), per_step, per_window, pin.size)
    if not divider[index] > 0:
        raise MeasureError(f"{record.source}: divider current of {divider[index]:.4g} A "
                           f"at step {index + 1} is not positive")
    if not b3[0] > 0:
        raise MeasureError(f"{record.source}: b3 of {b3[0]:.4g} V at step 1 is not "
                           "above ground")

    return [
        ("q3_base_share",    DIVIDER_SHARE * base[index] / divider[index]),
        ("q3_base_ua",       1e6 * base[index]),
        ("divider_ma",       1e3 * divider[index]),
        ("b3_shift_mv",      1e3 * (b3[index] - b3[0])),
        ("q3_base_pin_dbm",  pin[index]),
    ]
