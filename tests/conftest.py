# ==============================================================================
# conftest.py    record writer and command-line runner for tests
# ==============================================================================
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]

DIGITS = 15
FIGURE_LINE = re.compile(r"^([a-z0-9_]+) = (-?\d+\.\d+)$")


def write_wrdata(path, columns):
    """Write columns in the ngspice wrdata layout (wr_singlescale, wr_vecnames)."""
    names = list(columns)
    table = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    lines = ["".join(f" {name:<{DIGITS + 7}}" for name in names)]
    lines += ["".join(f"{value: .{DIGITS}e} " for value in row) for row in table]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def replace_value(path, row, column, text):
    """Overwrite one value of a written record with arbitrary text."""
    lines = Path(path).read_text().splitlines()
    fields = lines[row + 1].split()
    fields[column] = text
    lines[row + 1] = " ".join(fields)
    Path(path).write_text("\n".join(lines) + "\n")


@pytest.fixture
def cli(capsys):
    """Run a script's main(argv); return status, figures and stderr."""

    def invoke(main, argv):
        status = main([str(arg) for arg in argv])
        captured = capsys.readouterr()
        figures = {}
        for line in captured.out.splitlines():
            match = FIGURE_LINE.match(line)
            assert match, f"stray stdout line: {line!r}"
            figures[match.group(1)] = float(match.group(2))
        if status:
            assert captured.out == "", "figures printed on failure"
            assert captured.err.strip(), "failure without a message"
        return status, figures, captured.err

    return invoke
