# ==============================================================================
# edges.py    peak Vce of every HBT over both enable edges
# ==============================================================================
import sys

import numpy as np

from measure.signals import MeasureError, Parser, run

CONDUCTING     = 1e-4     # collector current that opens a device's interval, A
DIVIDER_SHARE  = 15       # Q3 reversed base current stays under 1/15 of the divider

# Each device: name, collector current column, collector and emitter columns.
DEVICES = [
    ("q1",   "ic_q1",   "v_c1",  "v_e1"),
    ("q2",   "ic_q2",   "v_c2",  "v_e2"),
    ("q3",   "ic_q3",   "v_c3",  "v_c2"),
    ("q1r",  "ic_q1r",  "v_c1r", "v_e1r"),
    ("q2r",  "ic_q2r",  "v_c2r", "v_e2r"),
]


# ------------------------------------------------------------------------------
# Peaks
# ------------------------------------------------------------------------------

def window_mask(time, start, stop):
    if not stop > start:
        raise MeasureError(f"edge window {start:g} s to {stop:g} s is empty")
    mask = (time >= start) & (time < stop)
    if not mask.any():
        raise MeasureError(f"no sample between {start:g} s and {stop:g} s")
    return mask


def peak_vce(time, vce, current, start, stop, threshold=CONDUCTING):
    """Highest Vce between start and stop while the collector current exceeds threshold.

    A device that never reaches the threshold in the window has no interval,
    and its figure is 0."""
    mask = window_mask(time, start, stop) & (current > threshold)
    return float(np.max(vce[mask])) if mask.any() else 0.0


def reversed_base_current(time, base_current, collector_current, start, stop,
                          threshold=CONDUCTING):
    """Largest reversed base current while the device conducts, 0 where it never reverses."""
    mask = window_mask(time, start, stop) & (collector_current > threshold)
    return float(max(0.0, np.max(-base_current[mask]))) if mask.any() else 0.0


def reversed_base_fraction(time, base_current, collector_current, divider_current,
                           start, stop, threshold=CONDUCTING):
    """Largest reversed base current over the divider current while the device conducts."""
    mask = window_mask(time, start, stop) & (collector_current > threshold)
    if not mask.any():
        return 0.0
    if np.any(divider_current[mask] <= 0):
        raise MeasureError("divider current is not positive while Q3 conducts")
    return float(max(0.0, np.max(-base_current[mask] / divider_current[mask])))


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def measure(argv):
    parser = Parser("edges.dat", prog="edges.py")
    parser.add_argument("--rise", type=float, required=True, help="enable rising edge, s")
    parser.add_argument("--fall", type=float, required=True, help="enable falling edge, s")
    parser.add_argument("--settled", type=float, required=True,
                        help="time of the steady-state reading before the fall, s")
    options = parser.parse_args(argv)
    if not options.rise < options.settled < options.fall:
        raise MeasureError("the steady-state reading must lie between the two edges")

    record = parser.record(options)
    time = record.column("time")
    if time[-1] <= options.fall:
        raise MeasureError(f"record ends at {time[-1]:g} s, before the falling edge")

    figures = []
    for name, current, collector, emitter in DEVICES:
        ic = record.column(current)
        vce = record.column(collector) - record.column(emitter)
        figures += [(f"vce_rise_{name}_v", peak_vce(time, vce, ic, options.rise, options.fall)),
                    (f"vce_fall_{name}_v", peak_vce(time, vce, ic, options.fall, np.inf))]

    reversed_fraction = reversed_base_fraction(time, record.column("ib_q3"),
                                               record.column("ic_q3"),
                                               record.column("i_divider"),
                                               options.rise, np.inf)
    figures.append(("q3_reverse_base_share", reversed_fraction * DIVIDER_SHARE))

    for name in ("q1", "q1r"):
        reverse = reversed_base_current(time, record.column(f"ib_{name}"),
                                        record.column(f"ic_{name}"), options.rise, np.inf)
        figures.append((f"ib_reverse_{name}_ua", reverse * 1e6))

    settled = int(np.argmin(np.abs(time - options.settled)))
    figures.append(("vce_dc_q1_v", float(record.column("v_c1")[settled]
                                         - record.column("v_e1")[settled])))
    figures.append(("vbc_dc_q1_v", float(record.column("v_b1")[settled]
                                         - record.column("v_c1")[settled])))
    figures.append(("ic_peak_q2r_ma", float(np.max(record.column("ic_q2r"))) * 1e3))
    return figures


def main(argv=None):
    return run(measure, argv, "edges.py")


if __name__ == "__main__":
    sys.exit(main())
