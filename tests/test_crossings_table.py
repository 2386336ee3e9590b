# ==============================================================================
# test_crossings_table.py    range-crossings table from signoff sim results
# ==============================================================================
import os
import shutil
from pathlib import Path

import pytest

from conftest import ROOT
import crossings_table

CASES  = ROOT / "tests/cases/crossings"
CONFIG = CASES / "config.toml"
DATE   = "2026-12-23"


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

@pytest.fixture
def runs(tmp_path):
    return Path(shutil.copytree(CASES / "runs", tmp_path / "runs"))


@pytest.fixture
def make_table(cli, tmp_path):
    def invoke(runs, *options):
        out = tmp_path / "crossings.rst"
        status, _, err = cli(crossings_table.main, ["--config", CONFIG, "--runs", runs,
                                                    "--out", out, *options])
        return status, out.read_text() if out.exists() else None, err
    return invoke


def statuses(runs):
    outcomes, _, _ = crossings_table.collect(CONFIG, runs)
    return {(outcome.case.name, result.row): (result.figure, result.status)
            for outcome in outcomes for result in outcome.results}


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# ------------------------------------------------------------------------------
# Known table
# ------------------------------------------------------------------------------

def test_known_runs_give_known_table(make_table):
    status, text, _ = make_table(CASES / "runs", "--date", DATE)
    assert status == 0
    assert text == (CASES / "expected.rst").read_text()


def test_cases_are_the_configuration_own_corners(capsys):
    assert crossings_table.main(["--config", str(CONFIG), "--cases"]) == 0
    assert capsys.readouterr().out.split() == ["cold_high", "hot_low", "tt_hbt_wcs"]


def test_stretch_rows_and_limits_are_left_out_or_kept():
    _, rows, corners = crossings_table.collect(CONFIG, CASES / "runs")
    assert [spec["name"] for spec in rows] == ["s21", "s22", "stability", "noise_figure",
                                               "dc_power"]
    assert [crossings_table.limit_text(spec) for spec in rows] == [
        "11 to 14 dB", "at most -10 dB", "at least 1.05", "at most 5.5 dB", "at most 95 mW"]
    assert corners == ["tt"]


def test_run_date_is_the_latest_result(runs):
    day = 86400
    for index, case in enumerate(["cold_high", "tt_hbt_wcs", "hot_low"]):
        path = runs / case / "spec" / "values.csv"
        os.utime(path, (day * (20000 + 3 * index), day * (20000 + 3 * index) + 43200))
    latest = crossings_table.run_date(CONFIG, runs)
    assert latest == crossings_table.datetime.date.fromtimestamp(day * 20006 + 43200).isoformat()


# ------------------------------------------------------------------------------
# Verdicts
# ------------------------------------------------------------------------------

def test_figures_just_outside_a_limit_are_missed():
    found = statuses(CASES / "runs")
    assert found[("cold_high", "s21")] == ("14.0001 dB", "missed")
    assert found[("hot_low", "s21")] == ("10.9999 dB", "missed")
    assert found[("hot_low", "s22")] == ("-9.9999 dB", "missed")
    assert found[("hot_low", "stability")] == ("1.0499", "missed")


def test_figures_just_inside_a_limit_are_met():
    found = statuses(CASES / "runs")
    assert found[("cold_high", "s22")] == ("-10.0001 dB", "met")
    assert found[("cold_high", "stability")] == ("1.0501", "met")


def test_unmeasured_figure_is_missing():
    assert statuses(CASES / "runs")[("hot_low", "noise_figure")] == ("not measured", "missing")


def test_row_absent_from_a_case_is_missing(runs, make_table):
    spec = runs / "tt_hbt_wcs" / "spec"
    edit(spec / "values.csv", "dc_power,tt_hbt_wcs,60.7383,mW,schematic\n", "")
    lines = (spec / "table.md").read_text().splitlines()
    (spec / "table.md").write_text("\n".join(lines[:-1]) + "\n")

    assert statuses(runs)[("tt_hbt_wcs", "dc_power")] == ("not measured", "missing")
    status, text, _ = make_table(runs, "--date", DATE)
    assert status == 0
    assert "Every row is met at 0 of the 3 cases." in text
    assert "dc_power at tt_hbt_wcs" in text


def test_all_met_is_said_once(runs, make_table):
    for case in ("cold_high", "hot_low"):
        table = runs / case / "spec" / "table.md"
        table.write_text(table.read_text().replace("missed on", "met on"))
    edit(runs / "hot_low" / "spec" / "table.md",
         "| at most 5.5 |  | dB |  |  |  | not measured |",
         "| at most 5.5 | 4.9 | dB | hot_low | 4.9 | 4.9 | met on the schematic |")
    edit(runs / "hot_low" / "spec" / "values.csv", "dc_power,",
         "noise_figure,hot_low,4.9,dB,schematic\ndc_power,")
    status, text, _ = make_table(runs, "--date", DATE)
    assert status == 0
    assert "Every row is met at all 3 cases. The table" in text
    assert "missed" not in text and "missing" not in text


# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------

def test_missing_values_file_fails(runs, make_table):
    (runs / "hot_low" / "spec" / "values.csv").unlink()
    status, text, err = make_table(runs, "--date", DATE)
    assert status == 1 and text is None
    assert "hot_low" in err and "values.csv: missing" in err


def test_missing_table_file_fails(runs, make_table):
    (runs / "cold_high" / "spec" / "table.md").unlink()
    status, text, err = make_table(runs, "--date", DATE)
    assert status == 1 and text is None
    assert "cold_high" in err and "table.md: missing" in err


def test_missing_configuration_fails(cli, tmp_path):
    status, _, err = cli(crossings_table.main, ["--config", tmp_path / "nokit.toml", "--cases"])
    assert status == 1 and "no such configuration" in err


@pytest.mark.parametrize("old, new, message", [
    ("row,where,value", "row,case,value", "header"),
    ("-9.9999,dB", "nan dB,dB", "not a number"),
    ("10.9999,dB,schematic", "10.9999,dB", "4 fields"),
    ("s22,hot_low", "s22,cold_high", "not from case hot_low"),
    ("stability,hot_low,1.0499", "s21,hot_low,1.0499", "given twice"),
])
def test_garbled_values_fail(runs, make_table, old, new, message):
    edit(runs / "hot_low" / "spec" / "values.csv", old, new)
    status, text, err = make_table(runs, "--date", DATE)
    assert status == 1 and text is None
    assert message in err


@pytest.mark.parametrize("old, new, message", [
    ("| Row | Limit |", "| Row | Bound |", "header"),
    ("missed on the schematic |\n| highest", "passed |\n| highest", "unknown status"),
    ("| S21 at 2 GHz |", "| S21 at 3 GHz |", "no row of the configuration"),
    ("| 10.9999 | dB |", "| 10.9999 dB |", "not a row of 8 cells"),
])
def test_garbled_table_fails(runs, make_table, old, new, message):
    edit(runs / "hot_low" / "spec" / "table.md", old, new)
    status, text, err = make_table(runs, "--date", DATE)
    assert status == 1 and text is None
    assert message in err


def test_verdict_without_figure_fails(runs, make_table):
    edit(runs / "cold_high" / "spec" / "values.csv", "s22,cold_high,-10.0001,dB,schematic\n", "")
    status, _, err = make_table(runs, "--date", DATE)
    assert status == 1
    assert "disagree on row s22" in err


def test_figure_without_verdict_fails(runs, make_table):
    edit(runs / "hot_low" / "spec" / "values.csv", "dc_power,", "noise_figure,hot_low,4.9,dB,"
         "schematic\ndc_power,")
    status, _, err = make_table(runs, "--date", DATE)
    assert status == 1
    assert "disagree on row noise_figure" in err
