# ==============================================================================
# test_plots.py    records and sweep points behind the datasheet curves
# ==============================================================================
import math

import numpy as np
import pytest
from PIL import Image

from conftest import ROOT, write_wrdata
from scripts import plots
from scripts.plots import PlotError, TonePoint

FREQ = np.geomspace(10e6, 40e9, 25)
S11, S21, S12, S22 = 0.1j, 5.0, 0.0, -0.25


def dbm(peak, resistance=50.0):
    return 10 * math.log10(peak ** 2 / (2 * resistance) / 1e-3)


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def write_sparams(path, drop=()):
    ones = np.ones(FREQ.size)
    columns = {"frequency": FREQ}
    for name, value in (("s11", S11), ("s21", S21), ("s12", S12), ("s22", S22)):
        columns[f"{name}_re"] = value.real * ones
        columns[f"{name}_im"] = value.imag * ones
    for name in drop:
        del columns[name]
    return write_wrdata(path, columns)


def write_two_tone(path, lower, upper, step=10e-12, window=20e-9):
    """Output of 1 V peak tones at 1.95 and 2.05 GHz with IM3 of the given peaks."""
    time = np.arange(round(window / step) + 1) * step
    out = (np.cos(2 * np.pi * 1.95e9 * time) + np.cos(2 * np.pi * 2.05e9 * time)
           + lower * np.cos(2 * np.pi * 1.85e9 * time)
           + upper * np.cos(2 * np.pi * 2.15e9 * time))
    return write_wrdata(path, {"time": time, "out": out})


@pytest.fixture
def short_steps(monkeypatch):
    """Drive steps of 12 ns, the last 4 ns analysed, sampled 16 times a period."""
    monkeypatch.setattr(plots, "DRIVE_STEP", 12e-9)
    monkeypatch.setattr(plots, "DRIVE_MEASURE", 4e-9)
    return 1 / (16 * plots.DRIVE_FREQ), round(12e-9 * 16 * plots.DRIVE_FREQ)


def test_known_sparameters_give_known_curves(tmp_path):
    curve = plots.small_signal(write_sparams(tmp_path / "sparams.dat"))
    assert np.allclose(curve.freq, FREQ)
    assert np.allclose(curve.s21_db, 20 * math.log10(5.0))
    assert np.allclose(curve.s11_db, -20.0)
    assert np.allclose(curve.s22_db, 20 * math.log10(0.25))
    # Unilateral, so mu = 1/|S22| and mu' = 1/|S11|.
    assert np.allclose(curve.mu, 4.0)
    assert np.allclose(curve.mu_prime, 10.0)


def test_missing_sparams_record_fails(tmp_path):
    with pytest.raises(PlotError, match="cannot read .*sparams.dat"):
        plots.small_signal(tmp_path / "sparams.dat")


def test_sparams_record_without_a_column_fails(tmp_path):
    path = write_sparams(tmp_path / "sparams.dat", drop=("s22_im",))
    with pytest.raises(PlotError, match="no column 's22_im'"):
        plots.small_signal(path)


def test_noise_record_is_read(tmp_path):
    freq = np.arange(1, 201) * 0.1e9
    path = write_wrdata(tmp_path / "noise.dat", {"frequency": freq, "nf": 3 + freq / 1e10})
    read_freq, nf = plots.noise_curve(path)
    assert np.allclose(read_freq, freq)
    assert nf[19] == pytest.approx(3.2)


def test_noise_record_without_figure_fails(tmp_path):
    path = write_wrdata(tmp_path / "noise.dat", {"frequency": [1e8, 2e8], "onoise": [1, 2]})
    with pytest.raises(PlotError, match="no column 'nf'"):
        plots.noise_curve(path)


def test_compression_curve_of_a_linear_amplifier(tmp_path, short_steps):
    sample, per_step = short_steps
    levels = [0.2, 0.4, 0.8]
    time = np.arange(len(levels) * per_step + 1) * sample
    step_index = np.minimum(np.arange(time.size) // per_step, len(levels) - 1)
    source = np.asarray(levels)[step_index] * np.cos(2 * np.pi * plots.DRIVE_FREQ * time)
    path = write_wrdata(tmp_path / "p1db.dat", {"time": time, "src": source, "out": 2 * source})

    # Half the open-circuit source reaches a matched input, and the output is
    # four times that.
    pin, pout = plots.compression_curve(path)
    assert pin == pytest.approx([dbm(level / 2) for level in levels], abs=1e-6)
    assert pout - pin == pytest.approx([20 * math.log10(4)] * 3, abs=1e-6)


def test_missing_drive_record_fails(tmp_path):
    with pytest.raises(PlotError, match="cannot read .*p1db.dat"):
        plots.compression_curve(tmp_path / "p1db.dat")


# ------------------------------------------------------------------------------
# Two-tone sweep
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("lower, upper, im3", [(0.01, 0.02, dbm(0.02)),
                                               (0.02, 0.01, dbm(0.02))])
def test_tone_point_takes_the_worse_side(tmp_path, lower, upper, im3):
    point = plots.tone_point(write_two_tone(tmp_path / "twotone.dat", lower, upper), -20.0)
    assert point.pin == -20.0
    assert point.pout == pytest.approx(10.0, abs=1e-6)
    assert point.im3 == pytest.approx(im3, abs=1e-6)
    assert point.oip3 == pytest.approx(10.0 + (10.0 - im3) / 2, abs=1e-6)


def test_missing_two_tone_record_fails(tmp_path):
    with pytest.raises(PlotError, match="cannot read .*twotone.dat"):
        plots.tone_point(tmp_path / "twotone.dat", -20.0)


def test_tone_levels_in_volts():
    assert plots.tone_volts(-20.0) == pytest.approx(0.0632456, rel=1e-6)
    assert plots.tone_volts(-30.0) == pytest.approx(0.02, rel=1e-9)
    assert plots.available_dbm(0.2) == pytest.approx(-10.0, abs=1e-9)
    assert plots.tone_text(-10.0) == "0.2"
    for level in plots.TONE_DBM:
        assert plots.available_dbm(plots.tone_volts(level)) == pytest.approx(level, abs=1e-9)


def test_intercept_of_the_one_and_three_slopes():
    iip3, oip3 = plots.intercept(TonePoint(-20.0, -7.4, -70.0, 0.0))
    assert iip3 == pytest.approx(11.3)
    assert oip3 == pytest.approx(23.9)


def test_sweep_is_sorted_by_input_power():
    points = [TonePoint(-10.0, 2.0, -35.0, 0.0), TonePoint(-30.0, -17.0, -100.0, 0.0),
              TonePoint(-20.0, -7.0, -70.0, 0.0)]
    assert [point.pin for point in plots.checked_sweep(points)] == [-30.0, -20.0, -10.0]
    assert plots.reference_point(points).pout == -7.0


@pytest.mark.parametrize("second", [TonePoint(-20.0, -17.0, -70.0, 0.0),
                                    TonePoint(-20.0, -7.0, -100.0, 0.0)])
def test_sweep_that_does_not_rise_fails(second):
    first = TonePoint(-30.0, -17.0, -100.0, 0.0)
    for points in ([first, second], [second, first]):
        with pytest.raises(PlotError, match="did not reach the deck"):
            plots.checked_sweep(points)


def test_sweep_without_the_reference_level_fails():
    with pytest.raises(PlotError, match="no two-tone level at -20 dBm"):
        plots.reference_point([TonePoint(-30.0, -17.0, -100.0, 0.0)])


# ------------------------------------------------------------------------------
# Limits and drawing
# ------------------------------------------------------------------------------

def test_limits_come_from_the_limits_file(tmp_path):
    limits = ROOT / plots.LIMITS
    assert plots.spec_limit(limits, "stability", "min") == 1.05
    assert plots.spec_limit(limits, "noise_figure", "max") == 5.5
    with pytest.raises(PlotError, match="row stability has no max"):
        plots.spec_limit(limits, "stability", "max")
    with pytest.raises(PlotError, match="no row absent"):
        plots.spec_limit(limits, "absent", "min")


def test_picture_is_written_with_its_generator(tmp_path):
    curves = {"tt": plots.small_signal(write_sparams(tmp_path / "sparams.dat"))}
    path = plots.draw_sparams(curves, tmp_path / "plot_sparams.png",
                              plots.source_text(["sparams"], ["tt"]))
    with Image.open(path) as image:
        assert image.format == "PNG"
        assert image.size == (640, 420)
        assert image.info["Software"] == "scripts/plots.py (make plots)"
