# ==============================================================================
# test_antenna.py    antenna report reader and KLayout runner
# ==============================================================================
import os
import shutil
import sys

import pytest

from conftest import ROOT
from scripts import antenna

CASES = ROOT / "tests" / "cases"
CLEAN = CASES / "antenna_clean.lyrdb"
VIOLATION = CASES / "antenna_violation.lyrdb"



# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def test_clean_report_of_the_kit_deck():
    violations = antenna.read_report(CLEAN)
    assert len(violations) == 31
    assert {"Ant.a", "Ant.b_TopMetal2", "Ant.f_TopVia2", "Ant.i"} <= set(violations)
    assert not any(violations.values())


def test_report_with_one_violation():
    violations = antenna.read_report(VIOLATION, "antenna_case")
    assert violations["Ant.a"] == 1
    assert sum(violations.values()) == 1


def test_missing_report_fails(tmp_path):
    with pytest.raises(antenna.AntennaError, match="no report"):
        antenna.read_report(tmp_path / "gain_block.lyrdb")


def test_truncated_report_fails(tmp_path):
    text = CLEAN.read_text()
    path = tmp_path / "gain_block.lyrdb"
    path.write_text(text[:len(text) // 2])
    with pytest.raises(antenna.AntennaError, match="unreadable"):
        antenna.read_report(path)


def test_other_file_fails(tmp_path):
    path = tmp_path / "gain_block.lyrdb"
    path.write_text("<?xml version='1.0'?>\n<layout><top-cell>gain_block</top-cell></layout>\n")
    with pytest.raises(antenna.AntennaError, match="not a KLayout report"):
        antenna.read_report(path)


def test_report_without_rules_fails(tmp_path):
    text = CLEAN.read_text()
    start = text.index(" <categories>")
    stop = text.index(" </categories>\n <cells>") + len(" </categories>\n")
    path = tmp_path / "gain_block.lyrdb"
    path.write_text(text[:start] + " <categories>\n </categories>\n" + text[stop:])
    with pytest.raises(antenna.AntennaError, match="no rule ran"):
        antenna.read_report(path)


def test_violation_of_an_unknown_rule_fails(tmp_path):
    path = tmp_path / "antenna.lyrdb"
    path.write_text(VIOLATION.read_text().replace("<category>'Ant.a'</category>",
                                                  "<category>'Ant.z'</category>"))
    with pytest.raises(antenna.AntennaError, match="unknown rule 'Ant.z'"):
        antenna.read_report(path, "antenna_case")


def test_report_of_another_cell_fails():
    with pytest.raises(antenna.AntennaError, match="antenna_case, not gain_block"):
        antenna.read_report(VIOLATION)


# ------------------------------------------------------------------------------
# Runner, with a stand-in for KLayout
# ------------------------------------------------------------------------------

STAND_IN = """\
#!{python}
import shutil, sys
from pathlib import Path
arguments = sys.argv[1:]
Path({arguments!r}).write_text("\\n".join(arguments))
report = next(value[7:] for value in arguments if value.startswith("report="))
if {source!r}:
    shutil.copy({source!r}, report)
print({message!r})
sys.exit({status})
"""


def stand_in(tmp_path, source=None, status=0, message="Executing rule Ant.i"):
    program = tmp_path / "klayout"
    program.write_text(STAND_IN.format(python=sys.executable, source=str(source or ""),
                                       arguments=str(tmp_path / "arguments"), status=status,
                                       message=message))
    program.chmod(0o755)
    layout = tmp_path / "gain_block.gds"
    layout.write_bytes(b"\0")
    deck = tmp_path / "antenna.drc"
    deck.write_text("")
    return ["--klayout", str(program), "--deck", str(deck), "--report",
            str(tmp_path / "run" / "gain_block.lyrdb"), str(layout)]


def test_clean_run_passes_on_one_thread(tmp_path, capsys):
    assert antenna.main(stand_in(tmp_path, CLEAN)) == 0
    arguments = (tmp_path / "arguments").read_text().split("\n")
    assert "threads=1" in arguments and "topcell=gain_block" in arguments
    assert "31 rules on gain_block, 0 violation(s)" in capsys.readouterr().out


def test_run_with_a_violation_fails(tmp_path, capsys):
    assert antenna.main(stand_in(tmp_path, VIOLATION) + ["--cell", "antenna_case"]) == 1
    assert "Ant.a: 1 violation(s)" in capsys.readouterr().err


def test_run_without_a_report_fails(tmp_path, capsys):
    assert antenna.main(stand_in(tmp_path)) == 1
    assert "no report" in capsys.readouterr().err


def test_stale_report_is_not_read(tmp_path, capsys):
    arguments = stand_in(tmp_path)
    report = tmp_path / "run" / "gain_block.lyrdb"
    report.parent.mkdir()
    report.write_text(CLEAN.read_text())
    assert antenna.main(arguments) == 1
    assert "no report" in capsys.readouterr().err


def test_failed_klayout_fails(tmp_path, capsys):
    assert antenna.main(stand_in(tmp_path, CLEAN, status=1)) == 1
    assert "status 1" in capsys.readouterr().err


def test_klayout_error_with_status_0_fails(tmp_path, capsys):
    message = "ERROR: RuntimeError: Unable to open file"
    assert antenna.main(stand_in(tmp_path, CLEAN, message=message)) == 1
    assert "Unable to open file" in capsys.readouterr().err


def test_missing_layout_fails(tmp_path, capsys):
    arguments = stand_in(tmp_path, CLEAN)
    (tmp_path / "gain_block.gds").unlink()
    assert antenna.main(arguments) == 1
    assert "no layout" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# The kit's deck on a known violation
# ------------------------------------------------------------------------------

def long_poly_gate(path):
    """A 0.5 um gate whose poly runs 119 um over field, a ratio of 238 against 200."""
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("antenna_case")
    cell.shapes(layout.layer(1, 0)).insert(db.Box(0, 0, 1000, 1000))
    poly = layout.layer(5, 0)
    cell.shapes(poly).insert(db.Box(250, -200, 750, 1200))
    cell.shapes(poly).insert(db.Box(250, 1200, 1250, 120000))
    layout.write(str(path))
    return path


def test_kit_deck_finds_the_long_poly_gate(tmp_path, capsys):
    if shutil.which(antenna.KLAYOUT) is None or not os.environ.get("PDK_ROOT"):
        pytest.fail("KLayout or the kit is missing")
    gate = long_poly_gate(tmp_path / "antenna_case.gds")
    status = antenna.main([str(gate), "--cell", "antenna_case",
                           "--report", str(tmp_path / "gate.lyrdb")])
    assert status == 1
    error = capsys.readouterr().err
    assert "Ant.a: 2 violation(s)" in error and "Ant.b" not in error
