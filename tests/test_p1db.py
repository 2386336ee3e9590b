# ==============================================================================
# test_p1db.py    1 dB compression of stepped single-tone sweeps
# ==============================================================================
import math
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, replace_value, write_wrdata
from measure import p1db

FREQ     = 2e9
SAMPLE   = 1 / (16 * FREQ)
STEP     = 12e-9
MEASURE  = 4e-9
PER_STEP = round(STEP / SAMPLE)
R        = 50.0
A1, A3   = 4.0, -58.0
OPTIONS  = ["--step", STEP, "--measure", MEASURE]


# ------------------------------------------------------------------------------
# Records and closed forms
# ------------------------------------------------------------------------------

def dbm(peak):
    return 10 * math.log10(peak ** 2 / (2 * R) / 1e-3)


def one_db_input():
    """Peak amplitude at the amplifier input where the cubic compresses by 1 dB."""
    return math.sqrt((1 - 10 ** (-1 / 20)) * 4 / 3 * A1 / abs(A3))


def one_db_output():
    return dbm(A1 * one_db_input() * 10 ** (-1 / 20))


def sweep(levels, amplifier, glitch=None):
    """Stepped sweep of source peak amplitudes into a 50 ohm input."""
    time = np.arange(len(levels) * PER_STEP + 1) * SAMPLE
    step_index = np.minimum(np.arange(time.size) // PER_STEP, len(levels) - 1)
    src = np.asarray(levels)[step_index] * np.cos(2 * np.pi * FREQ * time)
    if glitch is not None:
        src[glitch] *= 1.05
    return time, src, amplifier(src / 2, step_index)


def cubic(x, step_index):
    return A1 * x + A3 * x ** 3


def cubic_levels(offsets_db):
    return [2 * one_db_input() * 10 ** (offset / 20) for offset in offsets_db]


def write_sweep(path, time, src, out, **extra):
    return write_wrdata(path, {"time": time, "src": src, "out": out, **extra})


OFFSETS = np.arange(-20.5, 3.0, 1.0)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_cubic_matches_closed_form(cli, tmp_path):
    path = write_sweep(tmp_path / "p1db.dat", *sweep(cubic_levels(OFFSETS), cubic))
    status, figures, _ = cli(p1db.main, ["--file", path] + OPTIONS)

    assert status == 0
    assert list(figures) == ["op1db_dbm", "ip1db_dbm", "gain_ss_db"]
    assert figures["ip1db_dbm"] == pytest.approx(dbm(one_db_input()), abs=0.3)
    assert figures["op1db_dbm"] == pytest.approx(one_db_output(), abs=0.3)
    assert figures["gain_ss_db"] == pytest.approx(20 * math.log10(A1), abs=0.02)


def stepped_gain(gains_db):
    """Linear amplifier whose voltage gain is set per step."""
    gains = 10 ** (np.asarray(gains_db) / 20)
    return lambda x, step_index: gains[step_index] * x


@pytest.mark.parametrize("gains_db, crossing, expands", [
    ([12.0, 12.0, 11.5, 10.5, 9.0], 2.5, False),
    ([12.0, 12.8, 12.5, 11.5, 10.0], 3 + 1 / 3, True),
])
def test_interpolated_crossing(cli, tmp_path, gains_db, crossing, expands):
    # Steps are 2 dB apart, so a crossing at step position x lies 2x dB above step 1.
    levels = [0.01 * 10 ** (2 * index / 20) for index in range(len(gains_db))]
    path = write_sweep(tmp_path / "p1db.dat", *sweep(levels, stepped_gain(gains_db)))
    status, figures, err = cli(p1db.main, ["--file", path] + OPTIONS)

    assert status == 0
    pin_first = dbm(levels[0] / 2)
    assert figures["gain_ss_db"] == pytest.approx(12.0, abs=1e-3)
    assert figures["ip1db_dbm"] == pytest.approx(pin_first + 2 * crossing, abs=1e-3)
    assert figures["op1db_dbm"] == pytest.approx(pin_first + 2 * crossing + 11.0, abs=1e-3)
    assert ("expands" in err) == expands


def test_vce_peak_stops_at_compressing_step(cli, tmp_path):
    levels = cubic_levels(OFFSETS)
    time, src, out = sweep(levels, cubic)
    gain = np.array([A1 + 3 / 4 * A3 * (level / 2) ** 2 for level in levels])
    compressing = int(np.flatnonzero(20 * np.log10(gain[0] / gain) >= 1)[0])
    end = (compressing + 1) * PER_STEP

    follower = 1.0 + 0.1 * np.cos(2 * np.pi * FREQ * time)
    follower[50] = 1.3
    follower[end + 100] = 2.0
    output_stage = 1.0 + 0.1 * np.cos(2 * np.pi * FREQ * time)
    output_stage[end - 1] = 1.25
    output_stage[end] = 1.9

    path = write_sweep(tmp_path / "p1db.dat", time, src, out,
                       vce_q1=follower, vce_q2=output_stage)
    status, figures, _ = cli(p1db.main, ["--file", path] + OPTIONS)
    assert status == 0
    assert figures["vce_peak_q1_v"] == pytest.approx(1.3, abs=1e-4)
    assert figures["vce_peak_q2_v"] == pytest.approx(1.25, abs=1e-4)


def test_defaults_read_signoff_dir(cli, tmp_path, monkeypatch):
    # Default timing: 120 ns steps analysed over their last 40 ns.
    levels = cubic_levels(np.arange(-14.5, 3.0, 1.0))
    per_step = round(120e-9 / SAMPLE)
    time = np.arange(len(levels) * per_step + 1) * SAMPLE
    step_index = np.minimum(np.arange(time.size) // per_step, len(levels) - 1)
    src = np.asarray(levels)[step_index] * np.cos(2 * np.pi * FREQ * time)
    write_sweep(tmp_path / "p1db.dat", time, src, cubic(src / 2, step_index))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    status, figures, _ = cli(p1db.main, [])
    assert status == 0
    assert figures["op1db_dbm"] == pytest.approx(one_db_output(), abs=0.3)


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def run_sweep(cli, tmp_path, levels, amplifier=cubic, glitch=None):
    path = write_sweep(tmp_path / "p1db.dat", *sweep(levels, amplifier, glitch))
    return cli(p1db.main, ["--file", path] + OPTIONS)


def test_falling_power_fails(cli, tmp_path):
    levels = cubic_levels(OFFSETS)
    levels[5], levels[6] = levels[6], levels[5]
    status, _, err = run_sweep(cli, tmp_path, levels)
    assert status == 1 and "step 7" in err


def test_no_compression_fails(cli, tmp_path):
    status, _, err = run_sweep(cli, tmp_path, cubic_levels(np.arange(-20.5, -2.0, 1.0)))
    assert status == 1 and "compression" in err


def test_compressed_first_step_fails(cli, tmp_path):
    status, _, err = run_sweep(cli, tmp_path, cubic_levels(np.arange(-1.5, 3.0, 1.0)))
    assert status == 1 and "already compressed" in err


def test_changing_source_fails(cli, tmp_path):
    window_end = 5 * PER_STEP
    glitch = slice(window_end - 40, window_end)
    status, _, err = run_sweep(cli, tmp_path, cubic_levels(OFFSETS), glitch=glitch)
    assert status == 1 and "step 5" in err


def test_too_few_steps_fails(cli, tmp_path):
    status, _, err = run_sweep(cli, tmp_path, cubic_levels([-20.5, 2.5]))
    assert status == 1 and "steps" in err


def test_garbled_number_fails(cli, tmp_path):
    path = write_sweep(tmp_path / "p1db.dat", *sweep(cubic_levels(OFFSETS), cubic))
    replace_value(path, 1000, 2, "4.5e-0x")
    status, _, err = cli(p1db.main, ["--file", path] + OPTIONS)
    assert status == 1 and "4.5e-0x" in err


def test_missing_source_column_fails(cli, tmp_path):
    time, src, out = sweep(cubic_levels(OFFSETS), cubic)
    path = write_wrdata(tmp_path / "p1db.dat", {"time": time, "out": out})
    status, _, err = cli(p1db.main, ["--file", path] + OPTIONS)
    assert status == 1 and "'src'" in err


def test_late_start_fails(cli, tmp_path):
    time, src, out = sweep(cubic_levels(OFFSETS), cubic)
    path = write_sweep(tmp_path / "p1db.dat", time + 1e-9, src, out)
    status, _, err = cli(p1db.main, ["--file", path] + OPTIONS)
    assert status == 1 and "not at 0" in err


def test_script_fails_without_record(tmp_path):
    result = subprocess.run([sys.executable, "-m", "measure.p1db", "--file",
                             str(tmp_path / "absent.dat")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1 and result.stdout == "" and "absent.dat" in result.stderr
