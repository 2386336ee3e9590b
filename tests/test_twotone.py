# ==============================================================================
# test_twotone.py    two-tone OIP3 against a memoryless cubic
# ==============================================================================
import math
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, replace_value, write_wrdata
from measure import twotone

F1, F2  = 1.95e9, 2.05e9
SAMPLE  = 25e-12
RECORD  = 30e-9
LOAD    = 50.0


# ------------------------------------------------------------------------------
# Records and closed forms
# ------------------------------------------------------------------------------

def drive_for(a1, a3, im3_dbc):
    """Tone amplitude that puts IM3 near im3_dbc below the fundamentals."""
    return math.sqrt(10 ** (im3_dbc / 20) * 4 * a1 / (3 * abs(a3)))


def cubic_record(a1, a3, amplitude, extra=(), record=RECORD):
    time = np.arange(round(record / SAMPLE) + 1) * SAMPLE
    x = amplitude * (np.cos(2 * np.pi * F1 * time) + np.cos(2 * np.pi * F2 * time))
    out = a1 * x + a3 * x ** 3
    for freq, peak in extra:
        out = out + peak * np.cos(2 * np.pi * freq * time)
    return time, out


def dbm(peak):
    return 10 * math.log10(peak ** 2 / (2 * LOAD) / 1e-3)


def ideal_oip3(a1, a3):
    return dbm(a1 * math.sqrt(4 * a1 / (3 * abs(a3))))


def exact_oip3(a1, a3, amplitude):
    """Intercept of the tones themselves, with the fundamental's own compression."""
    fundamental = a1 * amplitude + 9 / 4 * a3 * amplitude ** 3
    im3 = 3 / 4 * abs(a3) * amplitude ** 3
    return dbm(fundamental) + (dbm(fundamental) - dbm(im3)) / 2


@pytest.fixture
def record_file(tmp_path):
    def write(time, out, name="twotone.dat"):
        return write_wrdata(tmp_path / name, {"time": time, "out": out})
    return write


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("a1, a3, im3_dbc", [(4.0, -0.4, -40.0), (4.0, -0.4, -50.0),
                                             (2.0, -0.4, -45.0), (4.0, -2.0, -35.0)])
def test_cubic_matches_exact_intercept(cli, record_file, a1, a3, im3_dbc):
    amplitude = drive_for(a1, a3, im3_dbc)
    path = record_file(*cubic_record(a1, a3, amplitude))
    status, figures, _ = cli(twotone.main, ["--file", path])

    assert status == 0
    assert set(figures) == {"oip3_dbm", "oip3_low_dbm", "oip3_high_dbm",
                            "pout_tone_dbm", "im3_dbc"}
    assert figures["oip3_dbm"] == pytest.approx(exact_oip3(a1, a3, amplitude), abs=0.01)
    fundamental = a1 * amplitude + 9 / 4 * a3 * amplitude ** 3
    assert figures["pout_tone_dbm"] == pytest.approx(dbm(fundamental), abs=0.01)
    im3 = 3 / 4 * abs(a3) * amplitude ** 3
    assert figures["im3_dbc"] == pytest.approx(20 * math.log10(im3 / fundamental), abs=0.01)


@pytest.mark.parametrize("a1", [4.0, 2.0])
def test_small_drive_reaches_closed_form(cli, record_file, a1):
    # The fundamental compresses by 9/4 a3 A^3, which keeps the measured
    # intercept more than 0.1 dB off the closed form above about -52 dBc.
    a3 = -0.4
    path = record_file(*cubic_record(a1, a3, drive_for(a1, a3, -60.0)))
    status, figures, _ = cli(twotone.main, ["--file", path])
    assert status == 0
    assert figures["oip3_dbm"] == pytest.approx(ideal_oip3(a1, a3), abs=0.1)


def test_half_gain_lowers_intercept_by_6db(cli, record_file):
    amplitude = drive_for(4.0, -0.4, -45.0)
    full = record_file(*cubic_record(4.0, -0.4, amplitude), "full.dat")
    half = record_file(*cubic_record(2.0, -0.2, amplitude), "half.dat")
    _, full_figures, _ = cli(twotone.main, ["--file", full])
    _, half_figures, _ = cli(twotone.main, ["--file", half])
    drop = full_figures["oip3_dbm"] - half_figures["oip3_dbm"]
    assert drop == pytest.approx(20 * math.log10(2), abs=0.01)


@pytest.mark.parametrize("worse", ["low", "high"])
def test_worse_side_sets_intercept(cli, record_file, worse):
    a1, a3 = 4.0, -0.4
    amplitude = drive_for(a1, a3, -45.0)
    im3 = 3 / 4 * a3 * amplitude ** 3
    product = 2 * F1 - F2 if worse == "low" else 2 * F2 - F1
    path = record_file(*cubic_record(a1, a3, amplitude, extra=[(product, 0.5 * im3)]))
    status, figures, _ = cli(twotone.main, ["--file", path])

    assert status == 0
    low, high = figures["oip3_low_dbm"], figures["oip3_high_dbm"]
    penalty = 20 * math.log10(1.5) / 2
    worse_value, better_value = (low, high) if worse == "low" else (high, low)
    assert better_value - worse_value == pytest.approx(penalty, abs=0.01)
    assert figures["oip3_dbm"] == min(low, high) == worse_value


def test_options_and_signoff_dir(cli, tmp_path, monkeypatch):
    a1, a3 = 4.0, -0.4
    amplitude = drive_for(a1, a3, -45.0)
    time = np.arange(round(40e-9 / SAMPLE) + 1) * SAMPLE
    x = amplitude * (np.cos(2 * np.pi * 0.95e9 * time) + np.cos(2 * np.pi * 1.05e9 * time))
    write_wrdata(tmp_path / "twotone.dat", {"time": time, "out": a1 * x + a3 * x ** 3})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    status, figures, _ = cli(twotone.main, ["--f1", 0.95e9, "--f2", 1.05e9, "--window", 40e-9])
    assert status == 0
    assert figures["oip3_dbm"] == pytest.approx(exact_oip3(a1, a3, amplitude), abs=0.01)


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def cubic_file(record_file, **kwargs):
    a1, a3 = 4.0, -0.4
    return record_file(*cubic_record(a1, a3, drive_for(a1, a3, -45.0), **kwargs))


def test_missing_file_fails(cli, tmp_path):
    status, _, err = cli(twotone.main, ["--file", tmp_path / "absent.dat"])
    assert status == 1 and "absent.dat" in err


def test_no_record_named_fails(cli, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    status, _, err = cli(twotone.main, [])
    assert status == 1 and "SIGNOFF_DIR" in err


def test_missing_out_column_fails(cli, tmp_path):
    time, out = cubic_record(4.0, -0.4, 0.1)
    path = write_wrdata(tmp_path / "twotone.dat", {"time": time, "vout": out})
    status, _, err = cli(twotone.main, ["--file", path])
    assert status == 1 and "'out'" in err


def test_garbled_number_fails(cli, record_file):
    path = cubic_file(record_file)
    replace_value(path, 500, 1, "1.2.3e-5")
    status, _, err = cli(twotone.main, ["--file", path])
    assert status == 1 and "1.2.3e-5" in err


def test_uneven_step_fails(cli, record_file):
    time, out = cubic_record(4.0, -0.4, 0.1)
    time[700] += 0.1 * SAMPLE
    status, _, err = cli(twotone.main, ["--file", record_file(time, out)])
    assert status == 1 and "uniform" in err


def test_record_shorter_than_window_fails(cli, record_file):
    status, _, err = cli(twotone.main, ["--file", cubic_file(record_file, record=15e-9)])
    assert status == 1 and "window" in err


def test_window_not_whole_samples_fails(cli, record_file):
    status, _, _ = cli(twotone.main, ["--file", cubic_file(record_file),
                                      "--window", 20.01e-9])
    assert status == 1


def test_linear_output_has_no_intercept(cli, record_file):
    path = record_file(*cubic_record(4.0, 0.0, 0.1))
    status, _, err = cli(twotone.main, ["--file", path])
    assert status == 1 and "floor" in err


def test_im3_above_fundamental_fails(cli, record_file):
    path = cubic_file(record_file, extra=[(2 * F2 - F1, 5.0)])
    status, _, err = cli(twotone.main, ["--file", path])
    assert status == 1 and "small-signal" in err


def test_floor_bins_avoid_products():
    # At 20 ns the tones fall in bins 39 and 41, and every odd bin holds a product.
    assert twotone.floor_bins(39, 41, 800) == [36, 38, 40, 42, 44]
    assert twotone.floor_bins(78, 82, 1600) == [71, 72, 73, 75, 76, 77, 79, 80,
                                                 81, 83, 84, 85, 87, 88, 89]


# ------------------------------------------------------------------------------
# Script form
# ------------------------------------------------------------------------------

def test_script_runs_from_project_root(record_file, tmp_path):
    path = cubic_file(record_file)
    good = subprocess.run([sys.executable, "-m", "measure.twotone", "--file", str(path)],
                          cwd=ROOT, capture_output=True, text=True)
    bad = subprocess.run([sys.executable, "-m", "measure.twotone", "--file",
                          str(tmp_path / "absent.dat")],
                         cwd=ROOT, capture_output=True, text=True)
    assert good.returncode == 0 and good.stdout.startswith("oip3_dbm = ")
    assert bad.returncode == 1 and bad.stdout == "" and "error" in bad.stderr
