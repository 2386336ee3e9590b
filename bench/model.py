# ==============================================================================
# model.py    fit the real-number model and compare its OIP3
# ==============================================================================
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]

from measure import cubic, icarus, model_fit, twotone
from measure.flat_netlist import bench_paths, place_netlist, run_deck
from measure.signals import MeasureError, db20, read_wrdata, run, tone_amplitude
from measure.sparams import value_at

LOAD          = 50.0
F_GAIN        = 2e9
F1, F2        = 1.95e9, 2.05e9
TONE_DBM      = -20.0      # available power per tone, as in the transistor two-tone

FIT_LOW       = 0.5e9      # above the corner of the bench's DC blocks and choke
FIT_HIGH      = 20e9
ODD_ORDER     = 5
SWEEP_STEP    = 120e-9
SWEEP_MEASURE = 40e-9

SAMPLE_RATE   = 200e9
SEED          = 1
SETTLE        = 10e-9      # many time constants of a 20 GHz pole
WINDOW        = 1e-6       # 1 MHz bins, so the model's noise sits well below IM3
RECORD        = round((SETTLE + WINDOW) * SAMPLE_RATE)     # samples
NOISE_BAND    = (1e9, 3e9)        # 2000 bins, flat gain


# ------------------------------------------------------------------------------
# Transistor runs
# ------------------------------------------------------------------------------

def deck(name, header, netlist):
    path = ROOT / "bench" / f"{name}.sp"
    return place_netlist(path.read_text().splitlines(), path, header, netlist)


def transistor_runs(netlist, header, folder):
    """Fit inputs and the two-tone OIP3 of the extracted amplifier at this corner."""
    record = read_wrdata(run_deck(folder, "sparams", deck("sparams", header, netlist),
                                  "sparams.dat"))
    freq = record.column("frequency")
    s21_db = db20(record.column("s21_re") + 1j * record.column("s21_im"))
    gain_db, pole1, pole2, rms = model_fit.fit_two_pole(freq, s21_db, FIT_LOW, FIT_HIGH)

    record = read_wrdata(run_deck(folder, "noise", deck("noise", header, netlist),
                                  "noise.dat"))
    nf_db = value_at(record.column("frequency"), record.column("nf"), F_GAIN)

    record = read_wrdata(run_deck(folder, "tone_sweep", deck("tone_sweep", header, netlist),
                                  "tone_sweep.dat"))
    amplitudes, gains = cubic.step_gains(record.column("time"), record.column("src"),
                                         record.column("out"), F_GAIN, SWEEP_STEP,
                                         SWEEP_MEASURE)
    terms = cubic.fit_odd(amplitudes, gains, ODD_ORDER)

    record_path = run_deck(folder, "twotone", deck("twotone", header, netlist), "twotone.dat")
    oip3_dbm = dict(twotone.measure(["--file", str(record_path)]))["oip3_dbm"]

    return {
        "s21_2g_db":    value_at(freq, s21_db, F_GAIN),
        "fit_gain_db":  gain_db,
        "pole1":        pole1,
        "pole2":        pole2,
        "fit_rms_db":   rms,
        "nf_db":        nf_db,
        "terms":        terms,
        "oip3_dbm":     oip3_dbm,
    }


def model_parameters(fit):
    """Module parameters from the transistor fits."""
    a1 = 10 ** (fit["fit_gain_db"] / 20)
    _, a3_sweep = cubic.cubic_term(fit["terms"])
    a1_sweep = abs(fit["terms"][1])
    return {
        "A1":           a1,
        "A3":           a3_sweep / a1_sweep * a1,
        "POLE1_HZ":     fit["pole1"],
        "POLE2_HZ":     fit["pole2"],
        "NOISE_V_RTHZ": model_fit.input_noise_density(fit["nf_db"], LOAD),
        "SAMPLE_RATE":  SAMPLE_RATE,
        "SEED":         SEED,
    }


# ------------------------------------------------------------------------------
# Model runs in Icarus
# ------------------------------------------------------------------------------

def incident_amplitude(dbm, load=LOAD):
    """Peak incident port voltage of a tone of this available power."""
    return math.sqrt(2 * load * 1e-3 * 10 ** (dbm / 10))


def tone_record(frequencies, amplitude):
    """Incident port voltage of equal tones, from cosine phase, settle plus window."""
    time = np.arange(RECORD) / SAMPLE_RATE
    return sum(amplitude * np.cos(2 * np.pi * freq * time) for freq in frequencies)


def window_of(samples):
    return samples[-round(WINDOW * SAMPLE_RATE):]


def tone_gain(output, amplitude):
    """Voltage gain at F_GAIN of the model's output to one tone of this amplitude."""
    return tone_amplitude(window_of(output), 1 / SAMPLE_RATE, F_GAIN) / amplitude


def two_tone_oip3(output):
    tones = twotone.two_tone(window_of(output), 1 / SAMPLE_RATE, F1, F2)
    return dict(twotone.intercept(*tones, LOAD))["oip3_dbm"]


def referred_noise(output, gain):
    """Input-referred density of the model's output with no drive, for a gain in V/V."""
    step = 1 / SAMPLE_RATE
    return model_fit.record_noise_density(window_of(output), step, *NOISE_BAND) / gain


def model_runs(parameters, folder):
    """Gain, OIP3 and noise figure measured on the model's own output."""
    image = icarus.compile_model(parameters, folder)
    amplitude = incident_amplitude(TONE_DBM)

    output = icarus.play(image, tone_record([F_GAIN], amplitude), folder, "model_tone")
    gain = tone_gain(output, amplitude)

    output = icarus.play(image, tone_record([F1, F2], amplitude), folder, "model_twotone")
    oip3_dbm = two_tone_oip3(output)

    output = icarus.play(image, np.zeros(RECORD), folder, "model_noise")
    density = referred_noise(output, gain)

    return {
        "gain_2g_db": 20 * math.log10(gain),
        "oip3_dbm":   oip3_dbm,
        "nf_2g_db":   model_fit.noise_figure_db(density, LOAD),
    }


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def measure(argv):
    netlist, header, folder = bench_paths("model.py", argv)
    if not netlist.is_file():
        raise MeasureError(f"no netlist at {netlist}")

    fit = transistor_runs(netlist, header, folder)
    parameters = model_parameters(fit)
    icarus.write_parameters(folder / "model_parameters.json", parameters)
    model = model_runs(parameters, folder)

    return figures(fit, parameters, model)


def figures(fit, parameters, model):
    """Printed figures of the transistor fit, the parameters and the model runs."""
    return [
        ("gain_2g_db",             model["gain_2g_db"]),
        ("oip3_dbm",               model["oip3_dbm"]),
        ("nf_2g_db",               model["nf_2g_db"]),
        ("oip3_error_db",          abs(model["oip3_dbm"] - fit["oip3_dbm"])),
        ("transistor_oip3_dbm",    fit["oip3_dbm"]),
        ("transistor_s21_2g_db",   fit["s21_2g_db"]),
        ("transistor_nf_2g_db",    fit["nf_db"]),
        ("fit_a1",                 parameters["A1"]),
        ("fit_a3",                 parameters["A3"]),
        ("fit_pole1_ghz",          parameters["POLE1_HZ"] / 1e9),
        ("fit_pole2_ghz",          parameters["POLE2_HZ"] / 1e9),
        ("fit_rms_db",             fit["fit_rms_db"]),
        ("fit_noise_nv_rthz",      parameters["NOISE_V_RTHZ"] * 1e9),
    ]


def main(argv=None):
    return run(measure, argv, "model.py")


if __name__ == "__main__":
    sys.exit(main())
