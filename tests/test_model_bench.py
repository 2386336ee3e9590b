# ==============================================================================
# test_model_bench.py    model bench arithmetic on known fits and outputs
# ==============================================================================
import math
import shutil

import numpy as np
import pytest

from bench import model

BOLTZMANN = 1.380649e-23      # J/K
RATE      = 200e9
F_GAIN    = 2e9
F1, F2    = 1.95e9, 2.05e9

# -20 dBm available into 50 ohm is 10 uW, so the incident peak is sqrt(1e-3) V
AMPLITUDE = 0.0316228

# k T0 R at 290 K and 50 ohm is 2.0019e-19 V^2/Hz, a density of 0.44743 nV/sqrt(Hz)
SOURCE_DENSITY = 0.44743e-9


def noise_figure_db(density):
    """Noise figure of an input-referred density at a 50 ohm port, 290 K source."""
    return 10 * math.log10(1 + density ** 2 / (BOLTZMANN * 290 * 50))


# ------------------------------------------------------------------------------
# Parameters from the transistor fits
# ------------------------------------------------------------------------------

def transistor_fit(terms, nf_db=10 * math.log10(5)):
    return {"fit_gain_db": 20 * math.log10(4.4), "terms": terms, "pole1": 15e9,
            "pole2": 40e9, "nf_db": nf_db}


@pytest.mark.parametrize("terms, a3", [
    # |a3/a1| = |-1.5 - 2j| / 2 = 1.25, compressing, on a port gain of 4.4
    ({1: 2.0 + 0j, 3: -1.5 - 2.0j, 5: 9.0 + 0j}, -5.5),
    # a3/a1 = +0.5, expanding
    ({1: 2.0 + 0j, 3: 1.0 + 0j, 5: 0j}, 2.2),
])
def test_cubic_keeps_the_sweep_ratio_on_the_port_gain(terms, a3):
    parameters = model.model_parameters(transistor_fit(terms))
    assert parameters["A1"] == pytest.approx(4.4, rel=1e-9)
    assert parameters["A3"] == pytest.approx(a3, rel=1e-9)


def test_poles_and_clock_are_passed_on():
    parameters = model.model_parameters(transistor_fit({1: 2.0, 3: -1.0}))
    assert parameters["POLE1_HZ"] == 15e9
    assert parameters["POLE2_HZ"] == 40e9
    assert parameters["SAMPLE_RATE"] == RATE
    assert parameters["SEED"] == 1


@pytest.mark.parametrize("nf_db, density", [
    # F - 1 = 1, the source's own density
    (10 * math.log10(2), SOURCE_DENSITY),
    # F - 1 = 4, twice the source's density
    (10 * math.log10(5), 2 * SOURCE_DENSITY),
])
def test_referred_noise_from_the_noise_figure(nf_db, density):
    parameters = model.model_parameters(transistor_fit({1: 2.0, 3: -1.0}, nf_db))
    assert parameters["NOISE_V_RTHZ"] == pytest.approx(density, rel=1e-4)


# ------------------------------------------------------------------------------
# Figures of the model's output
# ------------------------------------------------------------------------------

def test_drive_is_the_incident_wave_of_the_available_power():
    assert model.incident_amplitude(-20.0) == pytest.approx(AMPLITUDE, rel=1e-5)
    assert model.incident_amplitude(0.0) == pytest.approx(0.316228, rel=1e-5)


def test_tone_gain_reads_the_window_only():
    output = 3.5 * model.tone_record([F_GAIN], AMPLITUDE)
    assert model.tone_gain(output, AMPLITUDE) == pytest.approx(3.5, rel=1e-9)

    # The settling samples before the window are left out
    output[:1000] = 10.0
    assert model.tone_gain(output, AMPLITUDE) == pytest.approx(3.5, rel=1e-9)


def test_two_tone_intercept_of_a_known_cubic():
    # y = 4 x - 8 x^3 with two tones of 31.6 mV: each fundamental is
    # A (4 - 9/4 x 8 A^2) = 125.92 mV (-7.998 dBm) and each IM3 product
    # 3/4 x 8 A^3 = 0.18974 mV (-64.437 dBm), so OIP3 = -7.998 + 56.439 / 2
    tones = model.tone_record([F1, F2], AMPLITUDE)
    assert model.two_tone_oip3(4.0 * tones - 8.0 * tones ** 3) == pytest.approx(20.222, abs=0.002)


def test_noise_is_referred_through_the_gain():
    density = 0.5e-9
    noise = np.random.default_rng(11).normal(0, density * math.sqrt(RATE / 2), model.RECORD)
    referred = model.referred_noise(4.0 * noise, 4.0)
    assert referred == pytest.approx(density, rel=0.03)


@pytest.mark.parametrize("model_oip3", [24.5, 21.5])
def test_printed_figures(model_oip3):
    fit = {"oip3_dbm": 23.0, "s21_2g_db": 12.5, "nf_db": 3.7, "fit_rms_db": 0.05}
    parameters = {"A1": 4.3, "A3": -3.6, "POLE1_HZ": 15e9, "POLE2_HZ": 40e9,
                  "NOISE_V_RTHZ": 0.52e-9}
    runs = {"gain_2g_db": 12.6, "oip3_dbm": model_oip3, "nf_2g_db": 3.74}
    printed = dict(model.figures(fit, parameters, runs))

    # 1.5 dB apart, with the model above the transistors and below them
    assert printed["oip3_error_db"] == pytest.approx(1.5, abs=1e-9)
    assert printed["gain_2g_db"] == 12.6
    assert printed["transistor_oip3_dbm"] == 23.0
    assert printed["fit_a3"] == -3.6
    assert printed["fit_pole1_ghz"] == pytest.approx(15.0)
    assert printed["fit_pole2_ghz"] == pytest.approx(40.0)
    assert printed["fit_noise_nv_rthz"] == pytest.approx(0.52)


# ------------------------------------------------------------------------------
# Whole model runs in Icarus
# ------------------------------------------------------------------------------

def test_model_runs_give_the_known_figures(tmp_path):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")

    # Poles far above the sample rate pass every sample unchanged
    parameters = {"A1": 4.0, "A3": -8.0, "POLE1_HZ": 1e15, "POLE2_HZ": 1e15,
                  "NOISE_V_RTHZ": 0.5e-9, "SAMPLE_RATE": RATE, "SEED": 1}
    runs = model.model_runs(parameters, tmp_path)

    # One tone: 4 - 3/4 x 8 x 1e-3 = 3.994 V/V, 12.028 dB
    assert runs["gain_2g_db"] == pytest.approx(12.028, abs=0.002)
    # As the known cubic above, with the model's noise in the IM3 bins
    assert runs["oip3_dbm"] == pytest.approx(20.222, abs=0.05)
    # 0.5 nV/sqrt(Hz) against 0.4474 nV/sqrt(Hz) of source noise: 3.519 dB
    assert runs["nf_2g_db"] == pytest.approx(noise_figure_db(0.5e-9), abs=0.1)
    assert noise_figure_db(0.5e-9) == pytest.approx(3.519, abs=0.001)
