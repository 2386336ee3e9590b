# ==============================================================================
# test_loop.py    crossover, phase margin and gain margin of a broken loop
# ==============================================================================
import math

import numpy as np
import pytest

from conftest import replace_value, write_wrdata
from measure import loop
from measure.signals import MeasureError

FREQ = np.geomspace(1e3, 1e10, 281)


def poles(gain, *corners, delay=0.0, freq=FREQ):
    """T = gain e^(-j w delay) / product of (1 + j f / corner)."""
    value = gain * np.exp(-2j * np.pi * freq * delay)
    for corner in corners:
        value = value / (1 + 1j * freq / corner)
    return value


def figures(value, freq=FREQ):
    return dict(loop.loop_figures(freq, value))


# ------------------------------------------------------------------------------
# Known loops
# ------------------------------------------------------------------------------

def test_single_pole():
    result = figures(poles(100.0, 50e3))

    # |T| = 1 at 50 kHz sqrt(100^2 - 1), where the pole has turned the phase
    # by atan(sqrt(9999)), 0.57 deg short of 90 deg.
    crossover = 50e3 * math.sqrt(100 ** 2 - 1)
    assert result["crossover_mhz"] == pytest.approx(crossover / 1e6, rel=0.01)
    assert result["phase_margin_deg"] == pytest.approx(
        180 - math.degrees(math.atan(math.sqrt(9999))), abs=0.1)
    assert result["dc_gain_db"] == pytest.approx(20 * math.log10(abs(poles(100.0, 50e3)[0])),
                                                 abs=1e-9)
    assert result["unity_crossings"] == 1
    assert result["phase_never_reaches_180"] == 1
    assert "gain_margin_db" not in result


def test_two_poles():
    gain, first, second = 1000.0, 10e3, 10e6
    result = figures(poles(gain, first, second))

    # (1 + u / first^2)(1 + u / second^2) = gain^2 in u = f^2
    a = 1 / (first * second) ** 2
    b = 1 / first ** 2 + 1 / second ** 2
    c = 1 - gain ** 2
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(crossover / first) + math.atan(crossover / second))
    assert 45 < margin < 60
    assert result["crossover_mhz"] == pytest.approx(crossover / 1e6, rel=0.01)
    assert result["phase_margin_deg"] == pytest.approx(margin, abs=0.5)
    assert result["phase_never_reaches_180"] == 1


def test_crossover_is_caught_within_one_percent():
    # Corners off the grid, so the crossing falls between points
    first, second = 1.37e3, 23.1e6
    gain = 4321.0
    result = figures(poles(gain, first, second))
    a = 1 / (first * second) ** 2
    b = 1 / first ** 2 + 1 / second ** 2
    c = 1 - gain ** 2
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    assert abs(result["crossover_mhz"] * 1e6 / crossover - 1) < 0.01


def test_three_poles_give_a_known_gain_margin():
    result = figures(poles(4.0, 1e6, 1e6, 1e6))

    # The phase is -180 deg at sqrt(3) MHz, where |T| = 4 / 8. |T| = 1 at
    # sqrt(4^(2/3) - 1) MHz.
    crossover = math.sqrt(4 ** (2 / 3) - 1)
    assert result["gain_margin_db"] == pytest.approx(20 * math.log10(2), abs=0.05)
    assert result["phase_never_reaches_180"] == 0
    assert result["crossover_mhz"] == pytest.approx(crossover, rel=0.01)
    assert result["phase_margin_deg"] == pytest.approx(
        180 - 3 * math.degrees(math.atan(crossover)), abs=0.5)


def test_phase_past_minus_180_is_unwrapped():
    result = figures(poles(1000.0, 1e6, 1e6, 1e6))

    # |T| = 1 at sqrt(99) MHz, 253 deg behind, where the wrapped phase would
    # read a margin of +107 deg. The phase is -180 deg at sqrt(3) MHz, where
    # |T| = 1000 / 8.
    assert result["phase_margin_deg"] == pytest.approx(
        180 - 3 * math.degrees(math.atan(math.sqrt(99))), abs=0.5)
    assert result["phase_margin_deg"] < -70
    assert result["gain_margin_db"] == pytest.approx(-20 * math.log10(125), abs=0.05)


def test_delay_wraps_the_phase_more_than_once():
    # 3 ns of delay turns the phase by 1.5 turns more at the 500 MHz crossover
    result = figures(poles(100.0, 5e6, delay=3e-9))
    crossover = 5e6 * math.sqrt(100 ** 2 - 1)
    phase = -math.degrees(math.atan(crossover / 5e6)) - 360 * crossover * 3e-9
    assert phase < -540
    assert result["crossover_mhz"] == pytest.approx(crossover / 1e6, rel=0.01)
    assert result["phase_margin_deg"] == pytest.approx(180 + phase, abs=1.0)


# ------------------------------------------------------------------------------
# Several crossings
# ------------------------------------------------------------------------------
# Gain and phase are piecewise linear in log f with knots on grid points, so
# the interpolated crossings are exact: |T| falls through 1 at 10^5.6 Hz,
# rises at 10^6.4 Hz and falls again at 10^7.6 Hz.

GRID  = np.logspace(3, 9, 241)
KNOTS = [3, 5, 6, 7, 8, 9]
GAIN  = [40, 12, -8, 12, -8, -30]


def piecewise(phases):
    gain_db = np.interp(np.log10(GRID), KNOTS, GAIN)
    phase = np.interp(np.log10(GRID), KNOTS, phases)
    return 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("phases, margin, crossover", [
    ([-10, -100, -120, -130, -150, -170], 38.0, 10 ** 7.6),
    ([-10, -140, -150, -100, -90, -90],   34.0, 10 ** 5.6),
])
def test_worst_crossing_is_reported(phases, margin, crossover):
    result = figures(piecewise(phases), GRID)
    assert result["unity_crossings"] == 3
    assert result["phase_margin_deg"] == pytest.approx(margin, abs=1e-6)
    assert result["crossover_mhz"] == pytest.approx(crossover / 1e6, rel=1e-6)


# ------------------------------------------------------------------------------
# Loops that give no margin
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("value, message", [
    (poles(0.5, 1e6),   "stays below 1"),
    (poles(100.0, 1e9, 1e12), "stays above 1"),
])
def test_no_crossover_fails(value, message):
    with pytest.raises(MeasureError, match=message):
        figures(value)


def test_swapped_sign_fails():
    with pytest.raises(MeasureError, match="not negative feedback"):
        figures(-poles(100.0, 50e3))


@pytest.mark.parametrize("freq, value, message", [
    (FREQ[:2],          poles(100.0, 50e3)[:2],  "at least 3"),
    (FREQ,              poles(100.0, 50e3)[:-1], "frequencies against"),
    (FREQ[::-1],        poles(100.0, 50e3),      "positive and increasing"),
    (FREQ - 2e3,        poles(100.0, 50e3),      "positive and increasing"),
    (FREQ,              np.where(FREQ > 1e6, np.nan, poles(100.0, 50e3)), "not finite"),
    (FREQ,              np.where(FREQ > 1e6, 0, poles(100.0, 50e3)),      "zero at a point"),
])
def test_bad_sweep_fails(freq, value, message):
    with pytest.raises(MeasureError, match=message):
        loop.loop_figures(freq, value)


# ------------------------------------------------------------------------------
# Middlebrook's two injections
# ------------------------------------------------------------------------------
# A break where the return side is a source -A v_forward behind Zs and the
# forward side a load Zl: T = A Zl / (Zs + Zl). One volt in series gives the
# voltages, one ampere into the joined break gives the forward current.

def break_model(freq=FREQ, gain=None, source=None, load=None):
    if gain is None:
        gain = poles(300.0, 100e3, 200e6, freq=freq)
    if source is None:
        source = 300e3 * np.ones(freq.size)
    if load is None:
        load = 5e6 / (1 + 1j * freq / 1e6)
    forward = 1 / (1 + gain + source / load)
    joined = 1 / (1 / load + (1 + gain) / source)
    return {"forward": forward, "return": forward - 1, "forward_current": joined / load,
            "loop": gain * load / (source + load)}


def test_two_injections_give_the_loop_free_of_loading():
    model = break_model()
    voltage = loop.voltage_ratio(model["forward"], model["return"])
    current = loop.current_ratio(model["forward_current"])
    assert np.allclose(loop.loop_gain(voltage, current), model["loop"], rtol=1e-9)

    # The voltage ratio alone reads high where the load falls
    assert abs(voltage[-1] / model["loop"][-1]) > 2


def write_break(path, model, freq=FREQ):
    columns = {"frequency": freq}
    for name in ("forward", "return", "forward_current"):
        columns[f"{name}_re"] = np.real(model[name])
        columns[f"{name}_im"] = np.imag(model[name])
    return write_wrdata(path, columns)


def test_record_gives_the_figures_of_a_known_loop(cli, tmp_path):
    # Zs of 1 kohm against Zl of 9 kohm leave T = 0.9 A, so A = 157.14 gives
    # T = 141.43 / ((1 + j f / 10 kHz)(1 + j f / 1 MHz)), 141.43 being
    # sqrt(2 x 10001). At 1 MHz |T| = 141.43 / (sqrt(10001) sqrt(2)) = 1 and
    # the phase is -atan(100) - 45 deg = -134.427 deg, a margin of 45.573 deg.
    # At the first point (1 kHz) |T| = 141.43 / sqrt(1.01), 42.968 dB.
    model = break_model(gain=poles(157.1427, 10e3, 1e6), source=1e3 * np.ones(FREQ.size),
                        load=9e3 * np.ones(FREQ.size))
    status, printed, _ = cli(loop.main, ["--file", write_break(tmp_path / "loop.dat", model)])
    assert status == 0
    assert printed == {
        "crossover_mhz":           pytest.approx(1.0, abs=2e-4),
        "phase_margin_deg":        pytest.approx(45.573, abs=2e-3),
        "dc_gain_db":              pytest.approx(42.968, abs=2e-3),
        "unity_crossings":         1.0,
        "phase_never_reaches_180": 1.0,
    }


def test_zero_ratios_fail():
    with pytest.raises(MeasureError, match="forward voltage is zero"):
        loop.voltage_ratio([0.1, 0.0], [1.0, 1.0])
    with pytest.raises(MeasureError, match="forward current is zero"):
        loop.current_ratio([0.1, 0.0])
    with pytest.raises(MeasureError, match="Tv \\+ Ti \\+ 2 is zero"):
        loop.loop_gain([1.0, -3.0], [1.0, 1.0])


def test_missing_record_fails(cli, tmp_path):
    status, _, error = cli(loop.main, ["--file", tmp_path / "absent.dat"])
    assert status == 1 and "cannot read" in error


def test_garbled_record_fails(cli, tmp_path):
    path = write_break(tmp_path / "loop.dat", break_model())
    replace_value(path, 40, 3, "0.5x")
    status, _, error = cli(loop.main, ["--file", path])
    assert status == 1 and "'0.5x' is not a number" in error


def test_missing_column_fails(cli, tmp_path):
    model = break_model()
    del model["forward_current"]
    columns = {"frequency": FREQ}
    for name in ("forward", "return"):
        columns[f"{name}_re"] = np.real(model[name])
        columns[f"{name}_im"] = np.imag(model[name])
    status, _, error = cli(loop.main, ["--file", write_wrdata(tmp_path / "loop.dat", columns)])
    assert status == 1 and "forward_current_re" in error


def test_record_without_a_folder_fails(cli, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    status, _, error = cli(loop.main, [])
    assert status == 1 and "set SIGNOFF_DIR" in error
