# ==============================================================================
# test_icarus.py    the model in Icarus against its own equations
# ==============================================================================
import math
import shutil

import numpy as np
import pytest

from measure import cubic, icarus, model_fit, twotone
from measure.signals import MeasureError, tone_amplitude, tone_phasor

RATE   = 200e9
STEP   = 1 / RATE
LOAD   = 50.0

# Poles far above the sample rate pass every sample unchanged
PASS_THROUGH = {"A1": 4.0, "A3": 0.0, "POLE1_HZ": 1e15, "POLE2_HZ": 1e15,
                "NOISE_V_RTHZ": 0.0, "SAMPLE_RATE": RATE, "SEED": 1}


@pytest.fixture(autouse=True)
def icarus_on_path():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")


def played(tmp_path, samples, **changes):
    parameters = dict(PASS_THROUGH, **changes)
    image = icarus.compile_model(parameters, tmp_path)
    return icarus.play(image, samples, tmp_path, "case")


def tones(frequencies, amplitude, count):
    time = np.arange(count) * STEP
    return sum(amplitude * np.cos(2 * np.pi * freq * time) for freq in frequencies)


def matched_section(pole, freq):
    """Response of one matched-z section y += alpha (x - y) at freq."""
    alpha = 1 - math.exp(-2 * math.pi * pole / RATE)
    z = np.exp(2j * np.pi * freq / RATE)
    return alpha / (1 - (1 - alpha) / z)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_linear_gain_without_poles(tmp_path):
    samples = tones([2e9], 0.03, 4000)
    output = played(tmp_path, samples)
    assert np.allclose(output, 4.0 * samples, rtol=1e-9, atol=1e-12)


def test_two_poles_follow_the_matched_sections(tmp_path):
    samples = tones([5e9], 0.03, 20_000)
    output = played(tmp_path, samples, POLE1_HZ=10e9, POLE2_HZ=30e9)
    window = slice(4000, 20_000)
    expected = 4.0 * matched_section(10e9, 5e9) * matched_section(30e9, 5e9)
    gain = tone_phasor(output[window], STEP, 5e9) / tone_phasor(samples[window], STEP, 5e9)
    assert abs(gain) == pytest.approx(abs(expected), rel=1e-4)
    assert np.angle(gain) == pytest.approx(np.angle(expected), abs=1e-3)


@pytest.mark.parametrize("a3", [-4.0, 2.5])
def test_cubic_term_sets_the_intercept(tmp_path, a3):
    amplitude = math.sqrt(1e-3 * 4 * 4.0 / (3 * abs(a3)))
    output = played(tmp_path, tones([1.95e9, 2.05e9], amplitude, 4000), A3=a3)
    result = dict(twotone.intercept(*twotone.two_tone(output, STEP, 1.95e9, 2.05e9), LOAD))
    assert result["oip3_dbm"] == pytest.approx(cubic.cubic_oip3_dbm(4.0, a3, LOAD), abs=0.1)


def test_cubic_compresses_the_fundamental(tmp_path):
    output = played(tmp_path, tones([2e9], 0.2, 4000), A3=-4.0)
    expected = 4.0 * 0.2 + 0.75 * -4.0 * 0.2 ** 3
    assert tone_amplitude(output, STEP, 2e9) == pytest.approx(expected, rel=1e-6)


def test_noise_density_and_seed(tmp_path):
    silence = np.zeros(100_000)
    output = played(tmp_path, silence, A1=1.0, NOISE_V_RTHZ=2e-9)
    density = model_fit.record_noise_density(output, STEP, 1e9, 20e9)
    assert density == pytest.approx(2e-9, rel=0.05)

    again = played(tmp_path, silence, A1=1.0, NOISE_V_RTHZ=2e-9)
    other = played(tmp_path, silence, A1=1.0, NOISE_V_RTHZ=2e-9, SEED=2)
    assert np.array_equal(output, again)
    assert not np.allclose(output, other)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("changes, message", [
    ({"A1": float("nan")}, "not finite"),
    ({"A1": -1.0}, "not positive"),
    ({"SEED": 1.5}, "not a whole number"),
    ({"POLE1_HZ": "fast"}, "not a number"),
    ({"NOISE_V_RTHZ": -1e-9}, "negative"),
])
def test_bad_parameters_fail(changes, message):
    with pytest.raises(MeasureError, match=message):
        icarus.check_parameters(dict(PASS_THROUGH, **changes))


def test_missing_and_unknown_parameters_fail():
    parameters = dict(PASS_THROUGH, GAIN=1.0)
    del parameters["A3"]
    with pytest.raises(MeasureError, match="missing A3, unknown GAIN"):
        icarus.check_parameters(parameters)


def test_parameter_file_round_trip_and_garbled_file(tmp_path):
    path = tmp_path / "model_parameters.json"
    icarus.write_parameters(path, PASS_THROUGH)
    assert icarus.read_parameters(path) == PASS_THROUGH

    path.write_text('{"A1": 4.0,')
    with pytest.raises(MeasureError, match="cannot read model parameters"):
        icarus.read_parameters(path)
    with pytest.raises(MeasureError, match="cannot read model parameters"):
        icarus.read_parameters(tmp_path / "absent.json")


def test_empty_stimulus_fails(tmp_path):
    image = icarus.compile_model(PASS_THROUGH, tmp_path)
    with pytest.raises(MeasureError, match="non-empty"):
        icarus.play(image, [], tmp_path, "empty")


def test_garbled_stimulus_line_fails(tmp_path):
    image = icarus.compile_model(PASS_THROUGH, tmp_path)
    (tmp_path / "garbled_in.txt").write_text("0.1\nvolts\n0.2\n")
    with pytest.raises(MeasureError, match="vvp garbled failed"):
        icarus.run_tool(["vvp", "-n", str(image), "+stimulus=garbled_in.txt",
                         "+response=garbled_out.txt"], tmp_path, "vvp garbled")


def test_relative_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path.parent)
    folder = tmp_path.relative_to(tmp_path.parent)
    image = icarus.compile_model(PASS_THROUGH, folder)
    output = icarus.play(image, [0.1, 0.2], folder, "relative")
    assert np.allclose(output, [0.4, 0.8])
