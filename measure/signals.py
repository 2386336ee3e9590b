# ==============================================================================
# signals.py    wrdata reader, single-tone DFT and dB helpers
# ==============================================================================

import argparse
import math
import os
import re
import sys
import warnings
from pathlib import Path

import numpy as np

STEP_TOLERANCE  = 1e-6     # relative, on the sample step and on whole counts
MILLIWATT       = 1e-3

NUMBER_TOKEN      = re.compile(r"^[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?$")
FOREIGN_CHARACTER = re.compile(r"[^0-9eE.+\-\s]")


class MeasureError(Exception):
    """Raised when a record cannot give a trustworthy figure."""


# ------------------------------------------------------------------------------
# wrdata records
# ------------------------------------------------------------------------------

class Record:
    """Columns of one wrdata file, scale first."""

    def __init__(self, source, names, table):
        self.source = source
        self.names = list(names)
        self.table = table

    def column(self, name):
        if name not in self.names:
            raise MeasureError(f"{self.source}: no column '{name}' "
                               f"(columns: {' '.join(self.names)})")
        return self.table[:, self.names.index(name)]


def parse_wrdata(text, source="<text>"):
    lines = text.splitlines()
    header_index = next((i for i, line in enumerate(lines) if line.strip()), None)
    if header_index is None:
        raise MeasureError(f"{source}: file is empty")

    names = lines[header_index].split()
    if NUMBER_TOKEN.match(names[0]):
        raise MeasureError(f"{source}: first line holds numbers, not vector names "
                           "(write with 'set wr_vecnames')")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise MeasureError(f"{source}: column name repeated: {' '.join(repeated)} "
                           "(write complex vectors as separate real vectors, "
                           "and scales once with 'set wr_singlescale')")

    # The fast path screens characters and lets loadtxt parse. Any fault sends
    # the record through a line-by-line scan that names the offending line.
    data = lines[header_index + 1:]
    first_line = header_index + 2
    try:
        if FOREIGN_CHARACTER.search("\n".join(data)):
            raise ValueError("unexpected character")
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            table = np.loadtxt(data, comments=None, ndmin=2)
        if table.size and table.shape[1] != len(names):
            raise ValueError("column count")
    except ValueError as error:
        locate_fault(data, first_line, len(names), source)
        raise MeasureError(f"{source}: {error}") from None

    if table.shape[0] < 2:
        raise MeasureError(f"{source}: {table.shape[0]} data rows, at least 2 are needed")

    def line_of(row):
        return [number for number, line in enumerate(data, first_line) if line.strip()][row]

    finite = np.isfinite(table)
    if not finite.all():
        row, col = np.argwhere(~finite)[0]
        raise MeasureError(f"{source}: line {line_of(row)}: '{names[col]}' is not finite")

    rises = np.diff(table[:, 0]) > 0
    if not rises.all():
        row = int(np.argmin(rises)) + 1
        raise MeasureError(f"{source}: line {line_of(row)}: '{names[0]}' does not increase")

    return Record(source, names, table)


def locate_fault(data, first_line, width, source):
    for line_number, line in enumerate(data, first_line):
        fields = line.split()
        for field in fields:
            if not NUMBER_TOKEN.match(field):
                raise MeasureError(f"{source}: line {line_number}: '{field}' is not a number")
        if fields and len(fields) != width:
            hint = " (a complex vector writes two columns)" if len(fields) > width else ""
            raise MeasureError(f"{source}: line {line_number}: "
                               f"{len(fields)} values under {width} names{hint}")


def read_wrdata(path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    return parse_wrdata(text, str(path))


# ------------------------------------------------------------------------------
# Sampling
# ------------------------------------------------------------------------------

def whole_count(value, what):
    count = round(value)
    if abs(value - count) > STEP_TOLERANCE * max(1.0, abs(value)):
        raise MeasureError(f"{what} is {value:.9g}, not a whole number")
    return int(count)


def uniform_step(time):
    time = np.asarray(time, dtype=float)
    if time.size < 2:
        raise MeasureError("time record has fewer than 2 samples")
    step = (time[-1] - time[0]) / (time.size - 1)
    deviation = np.abs(np.diff(time) - step)
    worst = int(np.argmax(deviation))
    if not step > 0 or deviation[worst] > STEP_TOLERANCE * step:
        raise MeasureError(f"time step is not uniform: step {worst + 1} is "
                           f"{time[worst + 1] - time[worst]:.9g} s against a mean of "
                           f"{step:.9g} s (linearise the transient and raise numdgt)")
    return step


def tone_phasor(samples, step, freq):
    """Complex peak amplitude of the component at freq, cosine phase at the first sample."""
    samples = np.asarray(samples, dtype=float)
    cycles = freq * step * np.arange(samples.size)
    phase = 2 * np.pi * (cycles - np.floor(cycles))
    return 2 * np.dot(samples, np.exp(-1j * phase)) / samples.size


def tone_amplitude(samples, step, freq):
    """Peak amplitude of the component at freq, exact when the record is coherent."""
    return abs(tone_phasor(samples, step, freq))


# ------------------------------------------------------------------------------
# Power and decibels
# ------------------------------------------------------------------------------

def db20(value):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(value))


def dbm_from_peak(amplitude, resistance):
    """Power in dBm of a sine of the given peak amplitude into resistance."""
    with np.errstate(divide="ignore"):
        return 10 * np.log10(np.square(amplitude) / (2 * resistance) / MILLIWATT)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

class ArgumentParser(argparse.ArgumentParser):
    """Argument parser that fails through MeasureError with status 1."""

    def error(self, message):
        raise MeasureError(message)


class Parser(ArgumentParser):
    """Argument parser with a --file option for one wrdata record."""

    def __init__(self, filename, **kwargs):
        super().__init__(**kwargs)
        self.filename = filename
        self.add_argument("--file", help=f"record to read (default: $SIGNOFF_DIR/{filename})")

    def record(self, options):
        if options.file:
            return read_wrdata(options.file)
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("no record: set SIGNOFF_DIR or pass --file")
        return read_wrdata(Path(folder) / self.filename)


def run(measure, argv, program):
    """Print the figures of measure(argv) as 'name = value', or fail with status 1."""
    try:
        figures = measure(sys.argv[1:] if argv is None else list(argv))
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasureError(f"{name} is {value}, not a finite figure")
    except MeasureError as error:
        print(f"{program}: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.4f}")
    return 0
