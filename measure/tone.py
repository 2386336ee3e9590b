# ==============================================================================
# tone.py    transducer gain of a single tone over a window
# ==============================================================================
import sys

import numpy as np

from measure.signals import MeasureError, Parser, dbm_from_peak, run, tone_amplitude
from measure.signals import uniform_step, whole_count


def window_samples(time, start, stop, freq):
    """Index range of [start, stop), a whole number of periods of freq."""
    step = uniform_step(time)
    if not time[0] <= start < stop <= time[-1] + step / 2:
        raise MeasureError(f"window {start:.6g} s to {stop:.6g} s lies outside the "
                           f"record, {time[0]:.6g} s to {time[-1]:.6g} s")
    whole_count(freq * (stop - start), "periods in the window")
    first = whole_count((start - time[0]) / step, "window start in samples")
    count = whole_count((stop - start) / step, "window in samples")
    if first + count > len(time):
        raise MeasureError("window runs past the end of the record")
    return slice(first, first + count), step


def transducer_gain(source, output, step, freq, load, source_resistance):
    """Output power over the available source power, in dB."""
    drive = tone_amplitude(source, step, freq)
    response = tone_amplitude(output, step, freq)
    if not drive > 0:
        raise MeasureError(f"no drive at {freq:.6g} Hz in the window")
    if not response > 0:
        raise MeasureError(f"no output at {freq:.6g} Hz in the window")
    available = dbm_from_peak(drive / 2, source_resistance)
    delivered = dbm_from_peak(response, load)
    return delivered - available, delivered


def measure(argv):
    parser = Parser("function.dat", prog="tone.py")
    parser.add_argument("--freq", type=float, default=2e9)
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--stop", type=float, required=True)
    parser.add_argument("--load", type=float, default=50.0)
    parser.add_argument("--source", type=float, default=50.0)
    options = parser.parse_args(argv)

    record = parser.record(options)
    time = record.column(record.names[0])
    window, step = window_samples(time, options.start, options.stop, options.freq)
    gain, delivered = transducer_gain(record.column("src")[window],
                                      record.column("out")[window],
                                      step, options.freq, options.load, options.source)
    return [("gain_db", gain), ("pout_dbm", delivered)]


def main(argv=None):
    return run(measure, argv, "tone.py")


if __name__ == "__main__":
    sys.exit(main())
