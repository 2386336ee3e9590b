# ==============================================================================
# touchstone.py    Touchstone files of the extracted amplifier
# ==============================================================================
import argparse
import math
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]

from measure.signals import MeasureError, read_wrdata
from scripts.run_label import RunLabelError, run_label

CONFIG       = "signoff/gain_block.toml"
LIMITS       = "signoff/gain_block.limits.toml"
RUNS         = "build/touchstone"
DOC          = "doc"
GENERATOR    = "scripts/touchstone.py (make touchstone)"
SIGNOFF      = "signoff"
CORES        = 3
CELL         = "gain_block"
BENCH        = "sparams"
FIGURE       = "s21_2g_db"
BANDWIDTH    = "f3db_ghz"
OUTPUT_MATCH = "s22_max_db"
TYPICAL      = "tt"
WORST        = "ss_hot"
REFERENCE    = 50.0
PARAMETERS   = ("s11", "s21", "s12", "s22")
SECTIONS     = ("res", "cap", "hbt")
DIGITS       = 12

PRINTED_LINE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(.*)$")
STATED_LINE  = re.compile(rf"^!\s*{BENCH} bench: {FIGURE} = (\S+) dB at (\S+)\s*$")


class TouchstoneError(Exception):
    """Raised when a run cannot give a trustworthy Touchstone file."""


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    sections: dict


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

def load_corners(path):
    """Corners of a limits file by name, in the file's order."""
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise TouchstoneError(f"{path}: no such limits file") from None
    except tomllib.TOMLDecodeError as error:
        raise TouchstoneError(f"{path}: not valid TOML ({error})") from None

    corners = {}
    for entry in data.get("corner", []):
        try:
            sections = {name: entry.get(name, "typ") for name in SECTIONS}
            corners[entry["name"]] = Corner(entry["name"], entry["process"],
                                            float(entry["vdd"]), float(entry["temp"]),
                                            sections)
        except (KeyError, TypeError, ValueError) as error:
            raise TouchstoneError(f"{path}: corner {entry.get('name', '?')} lacks "
                                  f"a usable {error}") from None
    if not corners:
        raise TouchstoneError(f"{path}: no [[corner]]")
    return corners


def condition_text(corner):
    sections = ", ".join(f"{name} {corner.sections[name]}" for name in SECTIONS)
    return (f"process {corner.process} ({sections}), supply {corner.vdd:g} V, "
            f"{corner.temp:g} C")


# ------------------------------------------------------------------------------
# Run records
# ------------------------------------------------------------------------------

def run_folder(runs, bench, where):
    folder = Path(runs) / "spec" / bench / where
    if not folder.is_dir():
        raise TouchstoneError(f"{folder}: missing; bench {bench} did not run at {where}")
    return folder


def read_printed(path):
    """Figures printed by a bench's post script, by name, as printed."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise TouchstoneError(f"{path}: missing; the bench's post script did not run") from None
    except (OSError, UnicodeDecodeError) as error:
        raise TouchstoneError(f"cannot read {path}: {error}") from None

    # Notes on stderr may share the log, so only 'name = value' lines are read.
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = PRINTED_LINE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        try:
            finite = math.isfinite(float(value))
        except ValueError:
            finite = False
        if not finite:
            raise TouchstoneError(f"{path}:{number}: {name} is {value!r}, not a finite number")
        if name in figures:
            raise TouchstoneError(f"{path}:{number}: {name} printed twice")
        figures[name] = value
    return figures


def printed_figure(figures, name, path):
    if name not in figures:
        printed = " ".join(figures) or "nothing"
        raise TouchstoneError(f"{path}: no figure {name} (printed: {printed})")
    return figures[name]


def read_sparams(path):
    """Frequency and the S-parameters of a sparams.dat, one row a point."""
    try:
        record = read_wrdata(path)
        freq = record.column("frequency")
        columns = [record.column(f"{name}_re") + 1j * record.column(f"{name}_im")
                   for name in PARAMETERS]
    except MeasureError as error:
        raise TouchstoneError(str(error)) from None
    if not freq[0] > 0:
        raise TouchstoneError(f"{path}: first frequency is {freq[0]:g} Hz, not positive")
    return freq, np.column_stack(columns)


def check_worst(printed, worst):
    """Comment lines naming worst as the corner of least bandwidth and most S22."""
    bandwidth = {corner: float(printed_figure(figures, BANDWIDTH, f"{BENCH} at {corner}"))
                 for corner, figures in printed.items()}
    reflection = {corner: float(printed_figure(figures, OUTPUT_MATCH, f"{BENCH} at {corner}"))
                  for corner, figures in printed.items()}
    narrowest = min(bandwidth, key=bandwidth.get)
    poorest = max(reflection, key=reflection.get)
    if narrowest != worst or poorest != worst:
        raise TouchstoneError(f"the lowest {BANDWIDTH} is at {narrowest} and the highest "
                              f"{OUTPUT_MATCH} at {poorest}, so {worst} is no longer the "
                              "worst corner for match and bandwidth")
    return [f"Worst of the {len(printed)} corners for match and bandwidth, with the lowest "
            f"{BANDWIDTH} = {printed[worst][BANDWIDTH]} GHz",
            f"and the highest {OUTPUT_MATCH} = {printed[worst][OUTPUT_MATCH]} dB, both "
            f"printed by the {BENCH} bench in the same run"]


# ------------------------------------------------------------------------------
# Touchstone 1.1
# ------------------------------------------------------------------------------

def sweep_text(freq):
    per_decade = (len(freq) - 1) / math.log10(freq[-1] / freq[0])
    return (f"{len(freq)} points from {freq[0] / 1e6:g} MHz to {freq[-1] / 1e9:.4g} GHz, "
            f"{per_decade:.0f} a decade")


def header_comments(corner, figure, freq, run=None):
    lines = [
        f"Generated by {GENERATOR}; do not edit",
        f"Cell {CELL}, IHP SG13G2, extracted layout with capacitance-only extraction",
        f"Corner {corner.name}: {condition_text(corner)}",
        f"Sweep of {sweep_text(freq)}",
        f"Reference planes at the {REFERENCE:g} ohm testbench ports, outside a 1 nF DC block "
        "at in and at out",
        "Supply fed to out through a 1 uH choke with a Q of 15 at 100 MHz",
        "The DC blocks and the choke are testbench models outside the drawn core, "
        "and the data include them",
        f"{BENCH} bench: {FIGURE} = {figure} dB at {corner.name}",
    ]
    return lines + [f"Run: {run}"] if run else lines


def touchstone_text(freq, s, comments):
    """Two-port Touchstone 1.1 text, real and imaginary, S11 S21 S12 S22."""
    freq = np.asarray(freq, dtype=float)
    s = np.asarray(s, dtype=complex)
    if s.shape != (freq.size, len(PARAMETERS)):
        raise TouchstoneError(f"{s.shape} S-parameters against {freq.size} frequencies")
    if any("\n" in comment for comment in comments):
        raise TouchstoneError("a comment holds a line break")

    lines = [f"! {comment}" for comment in comments]
    lines.append(f"# HZ S RI R {REFERENCE:g}")
    for point, row in zip(freq, s):
        values = [point] + [part for value in row for part in (value.real, value.imag)]
        lines.append(" ".join(f"{value: .{DIGITS}e}" for value in values))
    return "\n".join(lines) + "\n"


def write_touchstone(path, freq, s, comments):
    path = Path(path)
    path.write_text(touchstone_text(freq, s, comments))
    return path


def stated_figure(path):
    """The sparams bench's figure and corner from a written file's comments."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise TouchstoneError(f"cannot read {path}: {error}") from None
    for line in lines:
        match = STATED_LINE.match(line)
        if match:
            try:
                return float(match.group(1)), match.group(2)
            except ValueError:
                raise TouchstoneError(f"{path}: {FIGURE} {match.group(1)!r} "
                                      "is not a number") from None
    raise TouchstoneError(f"{path}: no '! {BENCH} bench: {FIGURE} = ...' comment line")


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

def simulate(benches, corners, runs, extra=(), cores=CORES):
    """One signoff sim run into runs, which signoff empties first."""
    command = [SIGNOFF, "sim", CONFIG, *benches, "--corner", ",".join(corners),
               "--samples", "0", "-j", str(cores), "--out", str(runs), *extra]
    print("+ " + " ".join(command), flush=True)
    try:
        status = subprocess.run(command, cwd=ROOT).returncode
    except FileNotFoundError:
        raise TouchstoneError(f"{SIGNOFF}: command not found") from None

    # Status 1 is a missed or unmeasured row. The records are read anyway,
    # and one that is missing fails there.
    if status > 1 or status < 0:
        raise TouchstoneError(f"{' '.join(command)}: status {status}")
    if status == 1:
        print(f"note: {SIGNOFF} sim reports a missed or unmeasured row", flush=True)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def make_files(runs, doc, cores=CORES):
    corners = load_corners(ROOT / LIMITS)
    for name in (TYPICAL, WORST):
        if name not in corners:
            raise TouchstoneError(f"{LIMITS}: no corner {name}")

    run = run_label("make touchstone")
    simulate([BENCH], list(corners), runs, cores=cores)
    printed = {name: read_printed(run_folder(runs, BENCH, name) / "post.log")
               for name in corners}
    worst_lines = check_worst(printed, WORST)

    written = {}
    for name, corner in corners.items():
        folder = run_folder(runs, BENCH, name)
        freq, s = read_sparams(folder / "sparams.dat")
        figure = printed_figure(printed[name], FIGURE, folder / "post.log")
        comments = header_comments(corner, figure, freq, run)
        if name == TYPICAL:
            comments.append("Typical corner")
        if name == WORST:
            comments += worst_lines
        written[name] = write_touchstone(Path(runs) / f"{CELL}_{name}.s2p", freq, s, comments)
        print(f"{shown(written[name])}: {FIGURE} = {figure} dB")

    doc.mkdir(parents=True, exist_ok=True)
    for name in (TYPICAL, WORST):
        copy = shutil.copyfile(written[name], doc / written[name].name)
        print(f"{shown(copy)}: copied")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="touchstone.py")
    parser.add_argument("--runs", default=RUNS, help=f"signoff sim folder (default {RUNS})")
    parser.add_argument("--doc", default=DOC, help=f"folder of the copies (default {DOC})")
    parser.add_argument("--cores", type=int, default=CORES, help=f"signoff sim -j (default {CORES})")
    options = parser.parse_args(argv)

    try:
        make_files(ROOT / options.runs, ROOT / options.doc, options.cores)
    except (TouchstoneError, RunLabelError) as error:
        print(f"touchstone.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
