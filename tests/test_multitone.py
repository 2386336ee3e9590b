# ==============================================================================
# test_multitone.py    32-tone record, bin powers, floor and crossings
# ==============================================================================
import json
import math
import shutil

import numpy as np
import pytest

from conftest import ROOT
from measure import icarus
from measure.signals import MeasureError
from scripts import multitone

RATE    = 200e9
LOAD    = 50.0
SHORT   = 200e-9       # 5 MHz bins, every tone still whole
CASE    = ROOT / "tests" / "cases" / "multitone_model.json"


# ------------------------------------------------------------------------------
# Records and closed forms
# ------------------------------------------------------------------------------

def grid_record(total_dbm, window=multitone.WINDOW_S):
    tones, empty = multitone.tone_grid()
    phases = multitone.tone_phases(tones.size)
    samples = multitone.multitone(total_dbm, tones, phases, RATE, window)
    return samples, tones, empty, phases


def dbm(watts):
    return 10 * math.log10(watts / 1e-3)


def reference_product(tones, phases, peak, a3, empty):
    """Line at empty of a3 x^3, summed over every signed triple of tone phasors."""
    freqs = np.concatenate([tones, -tones])
    phasors = np.concatenate([np.exp(1j * phases), np.exp(-1j * phases)]) * peak / 2
    total = freqs[:, None, None] + freqs[None, :, None] + freqs[None, None, :]
    terms = phasors[:, None, None] * phasors[None, :, None] * phasors[None, None, :]
    line = a3 * terms[np.isclose(total, empty, rtol=0, atol=1.0)].sum()
    return dbm((2 * abs(line)) ** 2 / (2 * LOAD))


def matched_section(pole, freq):
    alpha = 1 - math.exp(-2 * math.pi * pole / RATE)
    return alpha / (1 - (1 - alpha) * np.exp(-2j * np.pi * freq / RATE))


def corner(name, range_db):
    result = multitone.Corner(name, {})
    result.range_db = range_db
    return result


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def test_grid_leaves_the_centre_bin_empty():
    tones, empty = multitone.tone_grid()
    assert tones.size == 32
    assert empty == 2e9 and empty not in tones
    assert tones.min() == pytest.approx(1.92e9) and tones.max() == pytest.approx(2.08e9)
    assert np.allclose(np.diff(np.sort(np.append(tones, empty))), 5e6)


def test_empty_bin_at_the_band_edge_fails():
    with pytest.raises(MeasureError, match="not inside the band"):
        multitone.tone_grid(empty=16)


def test_record_carries_the_total_power_and_repeats():
    samples, tones, _, _ = grid_record(-20.0)
    settle, window = multitone.record_counts(RATE)
    assert samples.size == settle + window
    assert dbm(np.mean(samples[settle:] ** 2) / LOAD) == pytest.approx(-20.0, abs=0.01)
    assert np.allclose(samples[:settle], samples[-settle:], atol=1e-12)


def test_phases_are_fixed_by_the_seed():
    assert np.array_equal(multitone.tone_phases(32), multitone.tone_phases(32))
    assert not np.allclose(multitone.tone_phases(32), multitone.tone_phases(32, seed=8))


def test_tone_off_the_bins_fails():
    with pytest.raises(MeasureError, match="not a whole number"):
        multitone.multitone(-20.0, [2.0001e9], [0.0], RATE)


# ------------------------------------------------------------------------------
# Bin powers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("gain", [4.0, 0.5])
def test_linear_gain_gives_tone_power_and_an_empty_bin(gain):
    samples, tones, empty, _ = grid_record(-30.0)
    tone, products = multitone.tone_and_products(gain * samples, RATE, tones, empty)
    assert tone == pytest.approx(-30.0 - 10 * math.log10(32) + 20 * math.log10(gain),
                                 abs=0.01)
    assert products < tone - 200


@pytest.mark.parametrize("a3", [-3.9, -7.8, 4.8])
def test_cubic_fills_the_empty_bin_to_its_closed_form(a3):
    samples, tones, empty, phases = grid_record(-25.0)
    peak = multitone.peak_from_dbm(-25.0 - 10 * math.log10(32))
    output = 4.29 * samples + a3 * samples ** 3
    _, products = multitone.tone_and_products(output, RATE, tones, empty)
    assert products == pytest.approx(reference_product(tones, phases, peak, a3, empty),
                                     abs=0.1)


def test_products_grow_three_decibels_a_decibel():
    levels = []
    for total in (-30.0, -20.0):
        samples, tones, empty, _ = grid_record(total, SHORT)
        output = 4.29 * samples - 3.9 * samples ** 3
        levels.append(multitone.tone_and_products(output, RATE, tones, empty, SHORT)[1])
    assert levels[1] - levels[0] == pytest.approx(30.0, abs=0.1)


# ------------------------------------------------------------------------------
# Noise floor
# ------------------------------------------------------------------------------

def white_noise(density, seed=3):
    settle, window = multitone.record_counts(RATE)
    sigma = density * math.sqrt(RATE / 2)
    return np.random.default_rng(seed).normal(0.0, sigma, settle + window)


def floor_ratio(floor, density):
    return 10 ** (floor / 10) * 1e-3 / (density ** 2 / LOAD * 1e6)


@pytest.mark.parametrize("density", [2.2e-9, 4.4e-9])
def test_white_noise_reads_its_density(density):
    floor = multitone.noise_floor(white_noise(density), RATE, span=(0.5e9, 50e9))
    assert floor_ratio(floor, density) == pytest.approx(1.0, abs=0.02)


def test_white_noise_over_the_floor_span():
    # 1001 bins hold the estimate to about 3 % rms
    floor = multitone.noise_floor(white_noise(2.2e-9), RATE)
    assert floor_ratio(floor, 2.2e-9) == pytest.approx(1.0, abs=0.1)


def test_floor_under_drive_leaves_the_tone_grid_out():
    samples, _, _, _ = grid_record(-30.0)
    output = 4.29 * samples - 3.9 * samples ** 3 + white_noise(2.2e-9)
    floor = multitone.noise_floor(output, RATE, span=(1.5e9, 50e9), grid=5e6)
    assert floor_ratio(floor, 2.2e-9) == pytest.approx(1.0, abs=0.02)
    assert multitone.noise_floor(output, RATE, span=(1.5e9, 50e9)) > floor + 10


def test_floor_is_given_in_the_stated_bandwidth():
    settle, window = multitone.record_counts(RATE)
    samples = np.random.default_rng(3).normal(0.0, 1e-6, settle + window)
    wide = multitone.noise_floor(samples, RATE, bandwidth=10e6)
    narrow = multitone.noise_floor(samples, RATE, bandwidth=1e6)
    assert wide - narrow == pytest.approx(10.0, abs=1e-9)


def test_floor_over_too_few_bins_fails():
    settle, window = multitone.record_counts(RATE)
    with pytest.raises(MeasureError, match="bins"):
        multitone.noise_floor(np.zeros(settle + window), RATE, span=(1.99e9, 2.01e9))


# ------------------------------------------------------------------------------
# Crossings, range and worst corner
# ------------------------------------------------------------------------------

def test_crossing_is_interpolated_in_decibels():
    crossing = multitone.first_crossing([-40.0, -37.5, -35.0], [-110.0, -102.5, -95.0],
                                        -100.0, "products")
    assert crossing.power == pytest.approx(-36.6667, abs=1e-4)
    assert crossing.slope == pytest.approx(3.0)
    assert multitone.between([-50.0, -47.5, -45.0], crossing) == pytest.approx(-46.6667,
                                                                               abs=1e-4)


@pytest.mark.parametrize("values, expected", [
    ([-120.0, -90.0, -110.0, -80.0], 2 / 3),
    ([-120.0, -110.0, -90.0, -130.0], 1.5),
])
def test_first_of_two_crossings_is_taken(values, expected):
    crossing = multitone.first_crossing([0.0, 1.0, 2.0, 3.0], values, -100.0, "products")
    assert crossing.power == pytest.approx(expected)


@pytest.mark.parametrize("values, message", [
    ([-95.0, -90.0, -85.0], "start lower"),
    ([-130.0, -120.0, -110.0], "go higher"),
    ([-np.inf, -90.0, -80.0], "cannot be interpolated"),
    ([-120.0, np.nan, -80.0], "not a number"),
])
def test_unusable_sweep_fails(values, message):
    with pytest.raises(MeasureError, match=message):
        multitone.first_crossing([0.0, 1.0, 2.0], values, -100.0, "products")


def test_falling_drives_fail():
    with pytest.raises(MeasureError, match="rising"):
        multitone.first_crossing([0.0, 2.0, 1.0], [-120.0, -110.0, -90.0], -100.0, "products")


def test_range_runs_from_the_low_end_to_the_crossing():
    assert multitone.dynamic_range(-97.5, -24.0) == pytest.approx(73.5)
    with pytest.raises(MeasureError, match="not above"):
        multitone.dynamic_range(-24.0, -97.5)


@pytest.mark.parametrize("ranges", [(73.6, 70.9), (70.9, 73.6)])
def test_narrowest_corner_is_picked_in_either_order(ranges):
    corners = [corner("tt", ranges[0]), corner("skew_hot", ranges[1])]
    assert multitone.narrowest(corners).range_db == 70.9


def test_judge_finds_both_ends():
    result = multitone.Corner("tt", {})
    result.sweep_dbm = np.array([-100.0, -90.0, -30.0, -20.0])
    result.tone_dbm = result.sweep_dbm + 2.5
    result.products_dbm = 3 * result.sweep_dbm - 25.0
    result.drive_floor_dbm = np.array([-92.5, -92.5, -92.0, -93.0])
    result.floor_dbm = -92.5
    multitone.judge(result)
    assert result.low_end.power == pytest.approx(-95.0)
    assert result.crossing.power == pytest.approx(-22.5)
    assert result.crossing_tone_dbm == pytest.approx(-20.0)
    assert result.crossing_floor_dbm == pytest.approx(-92.75)
    assert result.range_db == pytest.approx(72.5)


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_short_record_fails():
    samples, tones, empty, _ = grid_record(-20.0)
    with pytest.raises(MeasureError, match="samples"):
        multitone.tone_and_products(samples[:-1], RATE, tones, empty)


def test_record_with_a_nan_fails():
    samples, tones, empty, _ = grid_record(-20.0)
    samples[5000] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        multitone.tone_and_products(samples, RATE, tones, empty)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read model parameters"):
        multitone.fitted_parameters(tmp_path, ["tt"])


def test_garbled_parameter_file_fails(tmp_path):
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "model_parameters.json").write_text(CASE.read_text()[:40])
    with pytest.raises(MeasureError, match="cannot read model parameters"):
        multitone.fitted_parameters(tmp_path, ["tt"])


def test_parameter_file_without_a_term_fails(tmp_path):
    parameters = json.loads(CASE.read_text())
    del parameters["A3"]
    path = tmp_path / "tt.json"
    path.write_text(json.dumps(parameters))
    with pytest.raises(MeasureError, match="missing A3"):
        multitone.given_parameters([f"tt={path}"])


def test_parameter_pair_without_a_path_fails():
    with pytest.raises(MeasureError, match="CORNER=PATH"):
        multitone.given_parameters(["tt"])


def test_sample_rate_off_the_record_fails():
    with pytest.raises(MeasureError, match="not a whole number"):
        multitone.record_counts(199.99e9 + 1234.5)


# ------------------------------------------------------------------------------
# Document and figure
# ------------------------------------------------------------------------------

def judged_corners():
    corners = []
    for name, shift in (("tt", 0.0), ("skew_hot", 2.0)):
        result = multitone.Corner(name, icarus.read_parameters(CASE))
        result.tone_dbm = result.sweep_dbm - 2.5 - shift
        result.products_dbm = 3 * result.sweep_dbm - 28.0 + shift
        result.drive_floor_dbm = np.full(result.sweep_dbm.size, -100.0)
        result.floor_dbm = -100.0
        corners.append(multitone.judge(result))
    return corners


def test_document_names_its_generator_source_and_corners():
    text = multitone.render(judged_corners(), fitted=True)
    assert text.splitlines()[0] == (".. Generated by scripts/multitone.py (make multitone); "
                                    "do not edit.")
    assert "model fitted on the extracted layout, skew_hot" in text
    assert "least at skew_hot" in text


def test_document_marks_parameters_that_were_not_fitted():
    text = multitone.render(judged_corners(), fitted=False)
    assert "model fitted" not in text
    assert "not fitted in this run" in " ".join(text.split())


def test_figure_is_small_and_names_its_generator(tmp_path):
    from PIL import Image

    path = tmp_path / "multitone.png"
    multitone.draw(judged_corners(), True, path)
    with Image.open(path) as image:
        assert image.size == (640, 420)
        assert image.info["Software"] == "scripts/multitone.py (make multitone)"


# ------------------------------------------------------------------------------
# Model in Icarus
# ------------------------------------------------------------------------------

def test_model_gives_its_gain_products_and_floor(tmp_path):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    parameters = icarus.read_parameters(CASE)
    a1, a3 = parameters["A1"], parameters["A3"]

    def response(freq):
        return abs(matched_section(parameters["POLE1_HZ"], freq) *
                   matched_section(parameters["POLE2_HZ"], freq))

    quiet = icarus.compile_model({**parameters, "NOISE_V_RTHZ": 0.0}, tmp_path, "quiet")
    samples, tones, empty, phases = grid_record(-20.0, SHORT)
    output = icarus.play(quiet, samples, tmp_path, "tones")
    tone, products = multitone.tone_and_products(output, RATE, tones, empty, SHORT)
    peak = multitone.peak_from_dbm(-20.0 - 10 * math.log10(32))
    gain_db = 20 * math.log10(a1 * response(2e9))
    assert tone == pytest.approx(-20.0 - 10 * math.log10(32) + gain_db, abs=0.05)
    expected = reference_product(tones, phases, peak, a3, empty) + 20 * math.log10(response(empty))
    assert products == pytest.approx(expected, abs=0.2)

    noisy = icarus.compile_model(parameters, tmp_path, "noisy")
    settle, window = multitone.record_counts(RATE)
    output = icarus.play(noisy, np.zeros(settle + window), tmp_path, "silence")
    density = a1 * response(2e9) * parameters["NOISE_V_RTHZ"]
    floor = multitone.noise_floor(output, RATE)
    assert floor == pytest.approx(dbm(density ** 2 / LOAD * 1e6), abs=0.25)
