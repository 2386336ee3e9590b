# ==============================================================================
# datasheet_tables.py    characteristics and model tables of the datasheet
# ==============================================================================
import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

from measure.signals import MeasureError
from scripts.run_label import run_label

CONFIG     = "signoff/gain_block.toml"
VALUES     = "build/signoff/gain_block/spec/values.csv"
RUNS       = "build/signoff/gain_block/spec"
DATASHEET  = "doc/datasheet.rst"
GENERATOR  = "scripts/datasheet_tables.py (make datasheet)"
TYPICAL    = "tt"
MODEL      = "model"

SOURCES = {
    "configured": "extracted layout",
    "schematic":  "schematic",
}

# Figures of the model bench for the model table, with their headings
MODEL_FIGURES = [
    ("fit_a1",               "A1 (V/V)"),
    ("fit_a3",               "A3 (V/V3)"),
    ("fit_pole1_ghz",        "Pole 1 (GHz)"),
    ("fit_pole2_ghz",        "Pole 2 (GHz)"),
    ("fit_noise_nv_rthz",    "Noise (nV/rtHz)"),
    ("gain_2g_db",           "Model gain (dB)"),
    ("transistor_s21_2g_db", "S21 (dB)"),
    ("nf_2g_db",             "Model NF (dB)"),
    ("transistor_nf_2g_db",  "NF (dB)"),
    ("oip3_dbm",             "Model OIP3 (dBm)"),
    ("transistor_oip3_dbm",  "OIP3 (dBm)"),
    ("oip3_error_db",        "Difference (dB)"),
]

FIGURE_LINE = re.compile(r"^([a-z0-9_]+) = (-?\d+(?:\.\d+)?)$")
WHERE       = re.compile(r"^(\w+)(?: sample (\d+)|, (\S+ of \d+ samples))?$")


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

def load_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    except tomllib.TOMLDecodeError as error:
        raise MeasureError(f"{path}: not valid TOML ({error})") from None


def load_configuration(path):
    """Corners in order and rows in order, the included limits file first."""
    path = Path(path)
    data = load_toml(path)
    included = {}
    if "include" in data:
        included = load_toml(path.parent.parent / data["include"])
    corners = [corner["name"] for corner in included.get("corner", []) + data.get("corner", [])]
    rows = included.get("spec", []) + data.get("spec", [])
    if not corners or not rows:
        raise MeasureError(f"{path}: no corners or no rows")
    return corners, rows


# ------------------------------------------------------------------------------
# Values
# ------------------------------------------------------------------------------

def read_values(path):
    """Values of each row as (corner, sample, value, netlist, statistic).

    sample is None outside mismatch runs, and statistic names a figure taken
    over the samples (for example 'sigma/mean of 30 samples'), else None.
    """
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise MeasureError(f"{path}: not a values file (header row,where,value,unit,netlist)")

    values = {}
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != 5:
            raise MeasureError(f"{path}: line {number}: {len(fields)} fields, 5 expected")
        row, where, text_value, _, netlist = fields
        match = WHERE.match(where)
        if not match:
            raise MeasureError(f"{path}: line {number}: '{where}' is no corner or sample")
        try:
            value = float(text_value)
        except ValueError:
            raise MeasureError(f"{path}: line {number}: '{text_value}' is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}: line {number}: '{text_value}' is not finite")
        sample = int(match.group(2)) if match.group(2) else None
        values.setdefault(row, []).append((match.group(1), sample, value, netlist,
                                           match.group(3)))
    return values


# ------------------------------------------------------------------------------
# Characteristics
# ------------------------------------------------------------------------------

def number(value):
    if value is None:
        return ""
    if abs(value) >= 100:
        return f"{value:.1f}"
    if abs(value) >= 1:
        return f"{value:.2f}"
    return f"{value:.3g}"


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    elif high is not None:
        text = f"at most {high:g}"
    else:
        text = "none"
    return text + (" (reported)" if row.get("stretch") else "")


def source_of(row, netlists):
    unknown = sorted(set(netlists) - set(SOURCES))
    if unknown:
        raise MeasureError(f"row {row['name']}: netlist '{unknown[0]}' has no source name")
    names = sorted({SOURCES[netlist] for netlist in netlists})
    source = " and ".join(names)
    if row["figure"].split(".")[0] == MODEL:
        return f"model in Icarus, fitted on the {source}"
    return source


def conditions_of(row, entries, corners):
    seen = [corner for corner in corners if any(entry[0] == corner for entry in entries)]
    statistics = sorted({entry[4] for entry in entries if entry[4]})
    if statistics:
        return f"{', '.join(statistics)} at {', '.join(seen)}"
    if any(entry[1] is not None for entry in entries):
        count = len({(entry[0], entry[1]) for entry in entries})
        return f"{count} mismatch samples at {', '.join(seen)}"
    if len(seen) == len(corners):
        return f"{len(corners)} corners"
    return f"{', '.join(seen)} only"


def characteristics(rows, values, corners):
    """Table lines: row, parameter, conditions, min, typ, max, limit, unit, source."""
    table = []
    for row in rows:
        entries = values.get(row["name"])
        if not entries:
            raise MeasureError(f"row {row['name']} has no value in the run")
        numbers = [entry[2] for entry in entries]
        typical = [entry[2] for entry in entries if entry[0] == TYPICAL and entry[1] is None]
        table.append([
            row["name"],
            row.get("about", row["figure"]),
            conditions_of(row, entries, corners),
            number(min(numbers)),
            number(typical[0]) if typical else "",
            number(max(numbers)),
            limit_text(row),
            row.get("unit", ""),
            source_of(row, [entry[3] for entry in entries]),
        ])
    unused = sorted(set(values) - {row["name"] for row in rows})
    if unused:
        raise MeasureError(f"the run holds values of rows that the configuration lacks: "
                           f"{' '.join(unused)}")
    return table


# ------------------------------------------------------------------------------
# Model table
# ------------------------------------------------------------------------------

def read_figures(path):
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    figures = {}
    for line in lines:
        match = FIGURE_LINE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def model_table(runs, corners):
    """One line a corner of the model bench's printed figures."""
    table = []
    for corner in corners:
        figures = read_figures(Path(runs) / MODEL / corner / "command.log")
        missing = [name for name, _ in MODEL_FIGURES if name not in figures]
        if missing:
            raise MeasureError(f"model run at {corner}: no {' '.join(missing)}")
        table.append([corner] + [number(figures[name]) for name, _ in MODEL_FIGURES])
    return table


# ------------------------------------------------------------------------------
# RST
# ------------------------------------------------------------------------------

def list_table(header, lines, indent="   "):
    text = [".. list-table::", f"{indent}:header-rows: 1", ""]
    for line in [header] + lines:
        text.append(f"{indent}* - {line[0]}")
        text += [f"{indent}  - {cell}" for cell in line[1:]]
    return "\n".join(text)


def replace_block(text, name, body):
    """Put body between the markers of the generated block name."""
    begin = f".. begin generated {name}"
    end = f".. end generated {name}"
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise MeasureError(f"the datasheet needs the lines '{begin}' and '{end}' once, in order")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    return f"{head}{begin}\n\n{body}\n\n{end}{tail}"


def run_note(run):
    return (f".. Generated by {GENERATOR} from {run}; do not edit by hand.\n\n"
            f"The figures below come from {run}.")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="datasheet_tables.py")
    parser.add_argument("--config",    default=CONFIG)
    parser.add_argument("--values",    default=VALUES)
    parser.add_argument("--runs",      default=RUNS)
    parser.add_argument("--datasheet", default=DATASHEET)
    parser.add_argument("--run",       help="name of the run (default: the sign-off run of today)")
    options = parser.parse_args(argv)

    try:
        run = options.run or run_label(f"``signoff run {CONFIG}``")
        corners, rows = load_configuration(options.config)
        values = read_values(options.values)
        header = ["Row", "Parameter", "Conditions", "Min", "Typ", "Max", "Limit", "Unit",
                  "Source"]
        table = list_table(header, characteristics(rows, values, corners))
        model = list_table(["Corner"] + [heading for _, heading in MODEL_FIGURES],
                           model_table(options.runs, corners))
        path = Path(options.datasheet)
        text = path.read_text()
        text = replace_block(text, "characteristics", f"{run_note(run)}\n\n{table}")
        text = replace_block(text, "model", f"{run_note(run)}\n\n{model}")
        path.write_text(text)
    except (MeasureError, OSError) as error:
        print(f"datasheet_tables.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
