# ==============================================================================
# p1db.py    output 1 dB compression from a stepped power sweep
# ==============================================================================
import sys

import numpy as np

from measure.signals import MeasureError, Parser, dbm_from_peak, run, tone_amplitude
from measure.signals import STEP_TOLERANCE, uniform_step, whole_count

COMPRESSION_DB     = 1.0
FIRST_STEP_DB      = 0.1     # largest estimated compression of the reference step
EXPANSION_NOTE_DB  = 0.5     # gain rise from step 1 to step 2 that earns a note
SOURCE_FLATNESS    = 0.01    # source amplitude, second half of a window against first
MINIMUM_STEPS      = 3
VCE_PREFIX         = "vce_"


# ------------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------------

def step_layout(time, freq, step, measure):
    """Sample step, samples per drive step and samples per analysed window."""
    sample = uniform_step(time)
    if abs(time[0]) > STEP_TOLERANCE * sample:
        raise MeasureError(f"record starts at {time[0]:.9g} s, not at 0")
    if not 0 < measure <= step:
        raise MeasureError("measure window must be positive and no longer than a step")

    per_step = whole_count(step / sample, "step in samples")
    per_window = whole_count(measure / sample, "measure window in samples")
    whole_count(freq * measure / 2, "periods in half the measure window")
    if per_window % 2:
        raise MeasureError("measure window must hold an even number of samples")
    return sample, per_step, per_window


def step_powers(source, output, sample, per_step, per_window, freq,
                load, source_resistance):
    """Available input power and gain in dB of every complete step."""
    source = np.asarray(source, dtype=float)
    output = np.asarray(output, dtype=float)
    steps = len(source) // per_step
    if steps < MINIMUM_STEPS:
        raise MeasureError(f"{steps} complete steps in the record, "
                           f"at least {MINIMUM_STEPS} are needed")

    half = per_window // 2
    pin, gain = [], []
    for index in range(steps):
        end = (index + 1) * per_step
        drive = source[end - per_window:end]
        drive_amplitude = tone_amplitude(drive, sample, freq)
        first = tone_amplitude(drive[:half], sample, freq)
        second = tone_amplitude(drive[half:], sample, freq)
        output_amplitude = tone_amplitude(output[end - per_window:end], sample, freq)

        if not drive_amplitude > 0 or not output_amplitude > 0:
            raise MeasureError(f"step {index + 1} has no signal at {freq:.6g} Hz")
        if abs(second - first) > SOURCE_FLATNESS * drive_amplitude:
            raise MeasureError(f"step {index + 1}: source amplitude differs by "
                               f"{100 * abs(second - first) / drive_amplitude:.2f} % "
                               "between the halves of the measure window")

        # Available power of a source of peak open-circuit voltage A is A^2/(8R).
        pin.append(dbm_from_peak(drive_amplitude / 2, source_resistance))
        gain.append(dbm_from_peak(output_amplitude, load) - pin[-1])

    pin = np.array(pin)
    falling = np.flatnonzero(np.diff(pin) <= 0)
    if falling.size:
        index = int(falling[0]) + 1
        raise MeasureError(f"step {index + 1} input power {pin[index]:.3f} dBm "
                           f"does not exceed step {index} ({pin[index - 1]:.3f} dBm)")
    return pin, np.array(gain)


# ------------------------------------------------------------------------------
# Compression
# ------------------------------------------------------------------------------

def compression_point(pin, gain):
    """Input and output P1dB, small-signal gain and the first compressed step."""
    compression = gain[0] - np.asarray(gain)

    # Compression is taken as third order below P1dB, so it grows in proportion
    # to input power. Scaling the drop from step 1 to step 2 that way estimates
    # how far step 1 itself is compressed.
    first_step = compression[1] / (10 ** ((pin[1] - pin[0]) / 10) - 1)
    if first_step > FIRST_STEP_DB:
        raise MeasureError(f"step 1 is already compressed by about {first_step:.2f} dB "
                           f"(gain falls {compression[1]:.3f} dB to step 2)")

    reached = np.flatnonzero(compression >= COMPRESSION_DB)
    if reached.size == 0:
        raise MeasureError(f"compression reaches only {compression.max():.3f} dB "
                           f"at {pin[-1]:.3f} dBm input")
    index = int(reached[0])

    below, above = compression[index - 1], compression[index]
    fraction = (COMPRESSION_DB - below) / (above - below)
    ip1db = pin[index - 1] + fraction * (pin[index] - pin[index - 1])
    op1db = ip1db + gain[0] - COMPRESSION_DB
    return ip1db, op1db, gain[0], index


def peak_through(values, stop):
    return float(np.max(np.asarray(values)[:stop]))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def measure(argv):
    parser = Parser("p1db.dat", prog="p1db.py")
    parser.add_argument("--freq",    type=float, default=2e9)
    parser.add_argument("--step",    type=float, default=120e-9)
    parser.add_argument("--measure", type=float, default=40e-9)
    parser.add_argument("--load",    type=float, default=50.0)
    parser.add_argument("--source",  type=float, default=50.0)
    options = parser.parse_args(argv)

    record = parser.record(options)
    time = record.column("time")
    sample, per_step, per_window = step_layout(time, options.freq, options.step,
                                               options.measure)
    pin, gain = step_powers(record.column("src"), record.column("out"), sample,
                            per_step, per_window, options.freq, options.load,
                            options.source)
    ip1db, op1db, gain_ss, index = compression_point(pin, gain)

    if gain[1] - gain[0] > EXPANSION_NOTE_DB:
        print(f"p1db.py: note: gain expands by {gain[1] - gain[0]:.3f} dB "
              "from step 1 to step 2", file=sys.stderr)

    figures = [("op1db_dbm", op1db), ("ip1db_dbm", ip1db), ("gain_ss_db", gain_ss)]
    for name in record.names:
        if name.startswith(VCE_PREFIX) and len(name) > len(VCE_PREFIX):
            peak = peak_through(record.column(name), (index + 1) * per_step)
            figures.append((f"vce_peak_{name[len(VCE_PREFIX):]}_v", peak))
    return figures


def main(argv=None):
    return run(measure, argv, "p1db.py")


if __name__ == "__main__":
    sys.exit(main())
