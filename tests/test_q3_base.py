# ==============================================================================
# test_q3_base.py    Q3 base current against the divider at P1dB
# ==============================================================================
import math

import numpy as np
import pytest

from conftest import replace_value, write_wrdata
from measure import q3_base
from measure.signals import MeasureError, read_wrdata

FREQ     = 2e9
SAMPLE   = 1 / (16 * FREQ)
STEP     = 120e-9
MEASURE  = 40e-9
PER_STEP = round(STEP / SAMPLE)
WINDOW   = round(MEASURE / SAMPLE)
STEPS    = 8
TIMING   = (FREQ, STEP, MEASURE, 50.0, 50.0)

# Voltage gain per step, 2 dB apart in drive. P1dB lies two thirds of the way
# from step 5 to step 6 in the first set and a quarter of the way in the second.
UPPER_DB = [12.0, 12.0, 12.0, 12.0, 11.8, 10.6, 9.0, 8.0]
LOWER_DB = [12.0, 12.0, 12.0, 12.0, 11.4, 9.8, 9.0, 8.0]

# Distinct DC at every step: base current in A, divider current in A, b3 in V
BASE     = [4e-6, 1e-6, -3e-6, -8e-6, 20e-6, -45e-6, 60e-6, 90e-6]
DIVIDER  = [1.00e-3, 1.01e-3, 1.02e-3, 1.03e-3, 1.04e-3, 1.08e-3, 1.12e-3, 1.15e-3]
B3       = [1.90, 1.899, 1.897, 1.894, 1.888, 1.860, 1.830, 1.800]


def levels():
    return [0.02 * 10 ** (2 * index / 20) for index in range(STEPS)]


def dbm(peak):
    return 10 * math.log10(peak ** 2 / (2 * 50.0) / 1e-3)


def sweep(gains_db, base=BASE, divider=DIVIDER, b3=B3, steps=STEPS, displacement=2e-3):
    """Stepped sweep whose base current carries a large 2 GHz displacement current."""
    time = np.arange(steps * PER_STEP + 1) * SAMPLE
    step_index = np.minimum(np.arange(time.size) // PER_STEP, steps - 1)
    tone = np.sin(2 * np.pi * FREQ * time + 0.4)
    src = np.asarray(levels()[:steps])[step_index] * np.cos(2 * np.pi * FREQ * time)
    gains = 10 ** (np.asarray(gains_db[:steps]) / 20)
    return {
        "time":      time,
        "src":       src,
        "out":       gains[step_index] * src / 2,
        "ib_q3":     np.asarray(base)[step_index] + displacement * tone,
        "i_divider": np.asarray(divider)[step_index] + 0.1e-3 * tone,
        "v_b3":      np.asarray(b3)[step_index] + 0.05 * tone,
    }


def analyse(tmp_path, columns):
    return dict(q3_base.analyse(read_wrdata(write_wrdata(tmp_path / "p1db.dat", columns)),
                                *TIMING))


# ------------------------------------------------------------------------------
# Window means and the nearest step
# ------------------------------------------------------------------------------

def test_mean_removes_the_tone_and_reads_only_the_window():
    time = np.arange(2 * PER_STEP) * SAMPLE
    current = 3e-3 * np.sin(2 * np.pi * FREQ * time + 1.0)
    current[:PER_STEP - WINDOW] += 1.0
    current[PER_STEP - WINDOW:PER_STEP] += -20e-6
    current[PER_STEP:] += 35e-6
    means = q3_base.window_means(current, PER_STEP, WINDOW, 2)
    assert means == pytest.approx([-20e-6, 35e-6], abs=1e-12)


def test_short_current_fails():
    with pytest.raises(MeasureError, match="3 steps need"):
        q3_base.window_means(np.ones(2 * PER_STEP), PER_STEP, WINDOW, 3)


@pytest.mark.parametrize("power, expected", [(2.9, 1), (3.1, 2), (0.0, 0), (6.0, 3)])
def test_nearest_step_on_either_side(power, expected):
    assert q3_base.nearest_step([0.0, 2.0, 4.0, 6.0], power) == expected


@pytest.mark.parametrize("power", [-0.1, 6.1])
def test_power_outside_the_steps_fails(power):
    with pytest.raises(MeasureError, match="outside the steps"):
        q3_base.nearest_step([0.0, 2.0, 4.0, 6.0], power)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("gains_db, step", [(UPPER_DB, 5), (LOWER_DB, 4)])
def test_base_current_at_the_step_nearest_p1db(tmp_path, gains_db, step):
    figures = analyse(tmp_path, sweep(gains_db))
    assert figures["q3_base_pin_dbm"] == pytest.approx(dbm(levels()[step] / 2), abs=1e-6)
    assert figures["q3_base_ua"] == pytest.approx(1e6 * BASE[step], abs=1e-3)
    assert figures["divider_ma"] == pytest.approx(1e3 * DIVIDER[step], abs=1e-6)
    assert figures["q3_base_share"] == pytest.approx(15 * BASE[step] / DIVIDER[step], abs=1e-4)
    assert figures["b3_shift_mv"] == pytest.approx(1e3 * (B3[step] - B3[0]), abs=1e-3)


def test_reversed_and_forward_currents_keep_their_sign(tmp_path):
    # Step 6 is reversed by 45 uA and step 5 forward by 20 uA.
    reversed_share = analyse(tmp_path, sweep(UPPER_DB))["q3_base_share"]
    forward_share = analyse(tmp_path, sweep(LOWER_DB))["q3_base_share"]
    assert reversed_share == pytest.approx(-0.625, abs=1e-4)
    assert forward_share == pytest.approx(15 * 20e-6 / 1.04e-3, abs=1e-4)


def test_share_follows_the_divider_current(tmp_path):
    doubled = [2 * value for value in DIVIDER]
    figures = analyse(tmp_path, sweep(UPPER_DB, divider=doubled))
    assert figures["q3_base_share"] == pytest.approx(-0.3125, abs=1e-4)


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("column", ["ib_q3", "i_divider", "v_b3"])
def test_missing_column_fails(tmp_path, column):
    columns = sweep(UPPER_DB)
    del columns[column]
    with pytest.raises(MeasureError, match=f"no column '{column}'"):
        analyse(tmp_path, columns)


def test_garbled_record_fails(tmp_path):
    path = write_wrdata(tmp_path / "p1db.dat", sweep(UPPER_DB))
    replace_value(path, 20000, 4, "-4.1e-0x")
    with pytest.raises(MeasureError, match="-4.1e-0x"):
        read_wrdata(path)


def test_silent_divider_fails(tmp_path):
    columns = sweep(UPPER_DB)
    columns["i_divider"] = np.zeros_like(columns["time"])
    with pytest.raises(MeasureError, match="divider current of 0 A at step 6"):
        analyse(tmp_path, columns)


def test_reversed_divider_sense_fails(tmp_path):
    with pytest.raises(MeasureError, match="divider current of -0.00108 A at step 6"):
        analyse(tmp_path, sweep(UPPER_DB, divider=[-value for value in DIVIDER]))


def test_grounded_b3_fails(tmp_path):
    columns = sweep(UPPER_DB)
    columns["v_b3"] = np.zeros_like(columns["time"])
    with pytest.raises(MeasureError, match="b3 of 0 V at step 1"):
        analyse(tmp_path, columns)


def test_short_record_fails(tmp_path):
    columns = {name: values[:5 * PER_STEP + 1] for name, values in sweep(UPPER_DB).items()}
    with pytest.raises(MeasureError, match="compression reaches only"):
        analyse(tmp_path, columns)
