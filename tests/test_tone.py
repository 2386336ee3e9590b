# ==============================================================================
# test_tone.py    single-tone transducer gain
# ==============================================================================
import math

import numpy as np
import pytest

from conftest import replace_value, write_wrdata
from measure import tone

FREQ   = 2e9
SAMPLE = 1 / (20 * FREQ)
WINDOW = ["--start", 10e-9, "--stop", 20e-9]


def record(path, gain, noise_after=None):
    """Matched source of 0.1 V peak and an output gain times the port voltage."""
    time = np.arange(round(24e-9 / SAMPLE) + 1) * SAMPLE
    src = 0.1 * np.sin(2 * np.pi * FREQ * time)
    out = gain * src / 2
    if noise_after is not None:
        out = out + np.where(time >= noise_after, 0.3 * np.sin(2 * np.pi * 0.5e9 * time), 0)
    return write_wrdata(path, {"time": time, "src": src, "out": out})


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("gain", [4.0, 2.0, 0.5])
def test_voltage_gain_gives_transducer_gain(cli, tmp_path, gain):
    status, figures, _ = cli(tone.main, ["--file", record(tmp_path / "f.dat", gain)] + WINDOW)

    assert status == 0
    assert figures["gain_db"] == pytest.approx(20 * math.log10(gain), abs=0.01)
    assert figures["pout_dbm"] == pytest.approx(
        10 * math.log10((gain * 0.05) ** 2 / 100 / 1e-3), abs=0.01)


def test_sign_of_output_does_not_matter(cli, tmp_path):
    status, figures, _ = cli(tone.main, ["--file", record(tmp_path / "f.dat", -4.0)] + WINDOW)
    assert status == 0
    assert figures["gain_db"] == pytest.approx(12.04, abs=0.01)


def test_only_the_window_counts(cli, tmp_path):
    path = record(tmp_path / "f.dat", 4.0, noise_after=21e-9)
    status, figures, _ = cli(tone.main, ["--file", path] + WINDOW)
    assert status == 0
    assert figures["gain_db"] == pytest.approx(12.04, abs=0.01)


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_missing_file_fails(cli, tmp_path):
    status, _, error = cli(tone.main, ["--file", tmp_path / "none.dat"] + WINDOW)
    assert status == 1 and "cannot read" in error


def test_garbled_value_fails(cli, tmp_path):
    path = record(tmp_path / "f.dat", 4.0)
    replace_value(path, 500, 2, "1.2.3e-5")
    status, _, _ = cli(tone.main, ["--file", path] + WINDOW)
    assert status == 1


def test_missing_column_fails(cli, tmp_path):
    time = np.arange(1000) * SAMPLE
    path = write_wrdata(tmp_path / "f.dat", {"time": time, "out": np.sin(time)})
    status, _, error = cli(tone.main, ["--file", path] + WINDOW)
    assert status == 1 and "src" in error


def test_window_outside_record_fails(cli, tmp_path):
    path = record(tmp_path / "f.dat", 4.0)
    status, _, _ = cli(tone.main, ["--file", path, "--start", 20e-9, "--stop", 30e-9])
    assert status == 1


def test_window_of_broken_periods_fails(cli, tmp_path):
    path = record(tmp_path / "f.dat", 4.0)
    status, _, error = cli(tone.main, ["--file", path, "--start", 10e-9, "--stop", 19.9e-9])
    assert status == 1 and "periods" in error


def test_silent_output_fails(cli, tmp_path):
    status, _, error = cli(tone.main, ["--file", record(tmp_path / "f.dat", 0.0)] + WINDOW)
    assert status == 1 and "no output" in error
