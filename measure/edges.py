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
# Edges
# ------------------------------------------------------------------------------

def edge_figures(record, rise, fall, settled):
    if not rise < settled < fall:
        raise MeasureError("the steady-state reading must lie between the two edges")
    time = record.column("time")
    if time[-1] <= fall:
        raise MeasureError(f"record ends at {time[-1]:g} s, before the falling edge")

    # Peak Vce on each edge
    figures = []
    for device in DEVICES:
        current = record.column(device.current)
        vce = record.column(device.collector) - record.column(device.emitter)
        for edge, start, stop in (("rise", rise, fall), ("fall", fall, np.inf)):
            peak = peak_vce(time, vce, current, start, stop, device.threshold,
                            f"{device.name.capitalize()} on the {edge} edge")
            figures.append((f"vce_{edge}_{device.name}_v", peak))

    # Reversed base currents over both edges
    q3 = BY_NAME["q3"]
    reversed_fraction = reversed_base_fraction(time, record.column("ib_q3"),
                                               record.column(q3.current),
                                               record.column("i_divider"),
                                               rise, np.inf, q3.threshold, "Q3")
    figures.append(("q3_reverse_base_share", reversed_fraction * DIVIDER_SHARE))

    for name in ("q1", "q1r"):
        device = BY_NAME[name]
        reverse = reversed_base_current(time, record.column(f"ib_{name}"),
                                        record.column(device.current), rise,
                                        np.inf, device.threshold, name.capitalize())
        figures.append((f"ib_reverse_{name}_ua", reverse * 1e6))

    # Settled follower before the fall
    index = int(np.argmin(np.abs(time - settled)))
    figures.append(("vce_dc_q1_v", float(record.column("v_c1")[index]
                                         - record.column("v_e1")[index])))
    figures.append(("vbc_dc_q1_v", float(record.column("v_b1")[index]
                                         - record.column("v_c1")[index])))
    figures.append(("ic_peak_q2r_ma", float(np.max(record.column("ic_q2r"))) * 1e3))
    return figures


# ------------------------------------------------------------------------------
# Supply and reference cases
# ------------------------------------------------------------------------------

def check_windows(windows):
    if not windows:
        raise MeasureError("no window to read")
    for start, stop in windows:
        if not stop > start:
            raise MeasureError(f"window {start:g} s to {stop:g} s is empty")
    for (_, stop), (start, _) in zip(windows, windows[1:]):
        if start < stop:
            raise MeasureError(f"window starting at {start:g} s overlaps the one before it")


def case_figures(record, windows):
    """Peak Vce of each device and the Q3 reversed base share over every window together.

    Each device must conduct in each window, so a device that never comes
    back after a supply dip fails rather than keeping its settled figure.
    """
    check_windows(windows)
    time = record.column("time")
    if time[-1] < windows[-1][1] * (1 - 1e-9):
        raise MeasureError(f"record ends at {time[-1]:g} s, before the last window ends "
                           f"at {windows[-1][1]:g} s")

    figures = []
    for device in DEVICES:
        current = record.column(device.current)
        vce = record.column(device.collector) - record.column(device.emitter)
        peaks = [peak_vce(time, vce, current, start, stop, device.threshold,
                          f"{device.name.capitalize()} from {start * 1e6:g} us")
                 for start, stop in windows]
        figures.append((f"vce_{device.name}_v", max(peaks)))

    q3 = BY_NAME["q3"]
    shares = [reversed_base_fraction(time, record.column("ib_q3"), record.column(q3.current),
                                     record.column("i_divider"), start, stop,
                                     q3.threshold, "Q3")
              for start, stop in windows]
    figures.append(("q3_reverse_base_share", max(shares) * DIVIDER_SHARE))
    return figures


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def measure(argv):
    parser = Parser("edges.dat", prog="edges.py")
    parser.add_argument("--rise", type=float, help="enable rising edge, s")
    parser.add_argument("--fall", type=float, help="enable falling edge, s")
    parser.add_argument("--settled", type=float,
                        help="time of the steady-state reading before the fall, s")
    parser.add_argument("--window", type=float, nargs=2, action="append",
                        metavar=("START", "STOP"),
                        help="window read with the others, in place of the edges, s")
    options = parser.parse_args(argv)
    edges = (options.rise, options.fall, options.settled)

    if options.window:
        if any(value is not None for value in edges):
            raise MeasureError("give windows or edges, not both")
        return case_figures(parser.record(options), [tuple(w) for w in options.window])
    if any(value is None for value in edges):
        raise MeasureError("give --rise, --fall and --settled, or windows")
    return edge_figures(parser.record(options), *edges)


def main(argv=None):
    return run(measure, argv, "edges.py")


if __name__ == "__main__":
    sys.exit(main())
