# ==============================================================================
# edges.py    peak Vce of every HBT over both enable edges
# ==============================================================================
import sys
from collections import namedtuple

import numpy as np

from measure.signals import MeasureError, Parser, run

DEVICE_CURRENT   = 1e-4     # collector current that opens a large device's interval, A
EMITTER_CURRENT  = 5e-6     # the same per emitter, for devices of few emitters, A
DIVIDER_SHARE    = 15       # Q3 reversed base current stays under 1/15 of the divider

# A device is judged while its collector current is above its threshold, the
# lower of DEVICE_CURRENT and EMITTER_CURRENT per emitter.
Device = namedtuple("Device", "name emitters threshold current collector emitter")

DEVICES = [
    #      name    emitters  threshold  current    collector  emitter
    Device("q1",   20,       1e-4,      "ic_q1",   "v_c1",    "v_e1"),
    Device("q2",   50,       1e-4,      "ic_q2",   "v_c2",    "v_e2"),
    Device("q3",   20,       1e-4,      "ic_q3",   "v_c3",    "v_c2"),
    Device("q1r",  1,        5e-6,      "ic_q1r",  "v_c1r",   "v_e1r"),
    Device("q2r",  1,        5e-6,      "ic_q2r",  "v_c2r",   "v_e2r"),
]
BY_NAME = {device.name: device for device in DEVICES}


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


def conducting(time, current, start, stop, threshold, label):
    """Samples between start and stop where the collector current exceeds threshold."""
    mask = window_mask(time, start, stop) & (current > threshold)
    if not mask.any():
        raise MeasureError(f"{label} never carries {threshold * 1e6:g} uA between "
                           f"{start:g} s and {stop:g} s, so it has no interval to judge")
    return mask


def peak_vce(time, vce, current, start, stop, threshold, label="device"):
    """Highest Vce between start and stop while the collector current exceeds threshold."""
    mask = conducting(time, current, start, stop, threshold, label)
    return float(np.max(vce[mask]))


def reversed_base_current(time, base_current, collector_current, start, stop, threshold,
                          label="device"):
    """Largest reversed base current while the device conducts, 0 where it never reverses."""
    mask = conducting(time, collector_current, start, stop, threshold, label)
    return float(max(0.0, np.max(-base_current[mask])))


def reversed_base_fraction(time, base_current, collector_current, divider_current,
                           start, stop, threshold, label="device"):
    """Largest reversed base current over the divider current while the device conducts."""
    mask = conducting(time, collector_current, start, stop, threshold, label)
    if np.any(divider_current[mask] <= 0):
        raise MeasureError(f"divider current is not positive while {label} conducts")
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

    # Peak Vce on each edge
    figures = []
    for device in DEVICES:
        current = record.column(device.current)
        vce = record.column(device.collector) - record.column(device.emitter)
        for edge, start, stop in (("rise", options.rise, options.fall),
                                  ("fall", options.fall, np.inf)):
            peak = peak_vce(time, vce, current, start, stop, device.threshold,
                            f"{device.name.capitalize()} on the {edge} edge")
            figures.append((f"vce_{edge}_{device.name}_v", peak))

    # Reversed base currents over both edges
    q3 = BY_NAME["q3"]
    reversed_fraction = reversed_base_fraction(time, record.column("ib_q3"),
                                               record.column(q3.current),
                                               record.column("i_divider"),
                                               options.rise, np.inf, q3.threshold, "Q3")
    figures.append(("q3_reverse_base_share", reversed_fraction * DIVIDER_SHARE))

    for name in ("q1", "q1r"):
        device = BY_NAME[name]
        reverse = reversed_base_current(time, record.column(f"ib_{name}"),
                                        record.column(device.current), options.rise,
                                        np.inf, device.threshold, name.capitalize())
        figures.append((f"ib_reverse_{name}_ua", reverse * 1e6))

    # Settled follower before the fall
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
