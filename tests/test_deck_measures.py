# ==============================================================================
# test_deck_measures.py    control blocks of the benches on known circuits
# ==============================================================================
import math
import re
import shutil
import subprocess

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


def test_function_off_current_and_record(cli, tmp_path):
    figures = run_case(tmp_path, "function", "function_load.sp")
    assert figures["off_ua"] == pytest.approx(7.0, rel=1e-3)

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


def test_bias_without_sense_source_gives_no_figure(tmp_path):
    figures = run_case(tmp_path, "bias", "bias_load.sp", drop="Vsense")
    assert "ic_out_ma" not in figures


def test_noise_without_source_gives_no_figure(tmp_path):
    figures = run_case(tmp_path, "noise", "noise_pad.sp", drop="Vsource")
    assert "nf_2g_db" not in figures
