# ==============================================================================
# test_deck_measures.py    control blocks of the benches on known circuits
# ==============================================================================
import math
import re
import shutil
import subprocess

import numpy as np
import pytest

from conftest import ROOT
from measure import tone

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


def control_block(bench):
    """The .control section of a bench deck, exactly as the bench runs it."""
    lines = (ROOT / "bench" / f"{bench}.sp").read_text().splitlines()
    start = lines.index(".control")
    stop = lines.index(".endc")
    return lines[start:stop + 1]


def run_case(tmp_path, bench, case, drop=None):
    """Run a bench's control block on a circuit of tests/cases; return its figures."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    circuit = (ROOT / "tests" / "cases" / case).read_text().splitlines()
    if drop:
        circuit = [line for line in circuit if not line.startswith(drop)]
    deck = tmp_path / "deck.sp"
    deck.write_text("\n".join(circuit + control_block(bench) + [".end", ""]))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return figures


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_noise_figure_of_a_matched_pad_is_its_loss(tmp_path):
    figures = run_case(tmp_path, "noise", "noise_pad.sp")
    assert figures["nf_2g_db"] == pytest.approx(20 * math.log10(2), abs=0.02)
    assert figures["nf_freq_ghz"] == pytest.approx(2.0)


def test_bias_power_current_and_reference(tmp_path):
    figures = run_case(tmp_path, "bias", "bias_load.sp")
    assert figures["pdc_mw"] == pytest.approx(62.5, rel=1e-3)
    assert figures["ic_out_ma"] == pytest.approx(20.0, rel=1e-3)
    assert figures["vref_v"] == pytest.approx(1.8, rel=1e-3)


def test_startup_settling_of_a_known_exponential(tmp_path):
    figures = run_case(tmp_path, "startup", "startup_ramp.sp")
    assert figures["settle_us"] == pytest.approx(math.log(50), abs=0.02)
    assert figures["final_ma"] == pytest.approx(20.0, rel=1e-3)
    assert figures["final_error_pct"] == pytest.approx(0.0, abs=0.01)


def test_startup_final_error_against_the_held_run(tmp_path):
    figures = run_case(tmp_path, "startup", "startup_offset.sp")
    assert figures["final_ma"] == pytest.approx(19.0, rel=1e-3)
    # 19 mA against 20 mA, so 5 % of the held current and not 5.26 % of 19 mA
    assert figures["final_error_pct"] == pytest.approx(5.0, abs=0.02)


def test_startup_follower_settling_and_reference_peak(tmp_path):
    figures = run_case(tmp_path, "startup", "startup_follower.sp")
    # Within 2 % of 0.8 V after 2 us x ln 50, less the 0.1 mV that the mean
    # over 19 us to 20 us still lacks
    assert figures["vce_settle_us"] == pytest.approx(7.815, abs=0.02)
    # 2.15 V at 4 us, and not the 2.3 V held before the enable
    assert figures["vref_peak_v"] == pytest.approx(2.15, abs=1e-3)
    assert figures["settle_us"] == pytest.approx(math.log(50), abs=0.02)


def second_order_settling(zeta, band):
    """Last time, in undamped radians, that a unit step response lies outside band."""
    damped = math.sqrt(1 - zeta ** 2)
    angle = np.linspace(0, 20 / zeta, 400001)
    error = np.exp(-zeta * angle) * (np.cos(damped * angle) + zeta / damped * np.sin(damped * angle))
    return float(angle[np.abs(error) > band].max())


def test_bias_step_of_an_underdamped_loop(tmp_path):
    figures = run_case(tmp_path, "bias_step", "bias_step_rlc.sp")
    zeta, natural = 0.5, 2 * math.pi * 1e6
    overshoot = math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    settle = second_order_settling(zeta, 0.02) / natural
    assert figures["overshoot_pct"] == pytest.approx(100 * overshoot, abs=0.3)
    assert figures["settle_us"] == pytest.approx(settle * 1e6, abs=0.02)
    assert figures["step_pct"] == pytest.approx(10.0, abs=0.01)


def test_bias_step_of_a_falling_first_order_loop(tmp_path):
    figures = run_case(tmp_path, "bias_step", "bias_step_rc.sp")
    assert figures["overshoot_pct"] == pytest.approx(0.0, abs=0.1)
    assert figures["settle_us"] == pytest.approx(0.5 * math.log(50), abs=0.02)
    assert figures["step_pct"] == pytest.approx(-100 * 2 / 22, abs=0.01)


def test_function_off_current_and_record(cli, tmp_path):
    figures = run_case(tmp_path, "function", "function_load.sp")
    assert figures["off_ua"] == pytest.approx(7.0, rel=1e-3)
    assert figures["vce_off_q2_v"] == pytest.approx(2.09, abs=1e-3)
    assert figures["vcb_off_q2_v"] == pytest.approx(2.05, abs=1e-3)
    assert figures["vce_off_q3_v"] == pytest.approx(0.30, abs=1e-3)

    status, gains, _ = cli(tone.main, ["--file", tmp_path / "function.dat",
                                       "--start", 250e-9, "--stop", 290e-9])
    assert status == 0
    assert gains["gain_db"] == pytest.approx(20 * math.log10(4), abs=0.02)


# ------------------------------------------------------------------------------
# Missing inputs give no figure
# ------------------------------------------------------------------------------

def test_startup_without_sense_source_gives_no_figure(tmp_path):
    figures = run_case(tmp_path, "startup", "startup_ramp.sp", drop="Vsense")
    assert "settle_us" not in figures


def test_startup_without_sense_source_gives_no_final_error(tmp_path):
    figures = run_case(tmp_path, "startup", "startup_offset.sp", drop="Vsense")
    assert "final_error_pct" not in figures and "final_ma" not in figures


def test_startup_without_follower_emitter_gives_no_follower_figure(tmp_path):
    figures = run_case(tmp_path, "startup", "startup_follower.sp", drop="Ve1")
    assert not {"vce_settle_us", "vref_peak_v"} & set(figures)
    assert "settle_us" in figures


def test_bias_step_without_sense_source_gives_no_figure(tmp_path):
    figures = run_case(tmp_path, "bias_step", "bias_step_rlc.sp", drop="Vsense")
    assert not {"overshoot_pct", "settle_us", "step_pct"} & set(figures)


def test_bias_without_sense_source_gives_no_figure(tmp_path):
    figures = run_case(tmp_path, "bias", "bias_load.sp", drop="Vsense")
    assert "ic_out_ma" not in figures


def test_noise_without_source_gives_no_figure(tmp_path):
    figures = run_case(tmp_path, "noise", "noise_pad.sp", drop="Vsource")
    assert "nf_2g_db" not in figures
