# ==============================================================================
# test_sparams.py    gain, bandwidth, match and stability figures
# ==============================================================================
import math
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, replace_value, write_wrdata
from measure import sparams

FREQ = np.unique(np.concatenate([np.geomspace(10e6, 40e9, 181), [2e9, 3e9, 6e9]]))
POLE = 12e9


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def single_pole(freq=FREQ, s11=0.1, s22=0.1, s12=0.01):
    """Amplifier with S21 = 4 / (1 + j f / 12 GHz) and flat reflections."""
    ones = np.ones(freq.size, dtype=complex)
    return {"s11": s11 * ones, "s21": 4 / (1 + 1j * freq / POLE),
            "s12": s12 * ones, "s22": s22 * ones}


def write_sparams(path, s, freq=FREQ, drop=()):
    columns = {"frequency": freq}
    for name in ("s11", "s21", "s12", "s22"):
        columns[f"{name}_re"] = np.real(s[name])
        columns[f"{name}_im"] = np.imag(s[name])
    for name in drop:
        del columns[name]
    return write_wrdata(path, columns)


@pytest.fixture
def run(cli, tmp_path):
    def invoke(s, *options, **kwargs):
        path = write_sparams(tmp_path / "sparams.dat", s, **kwargs)
        return cli(sparams.main, ["--file", path, *options])
    return invoke


# ------------------------------------------------------------------------------
# Gain and bandwidth
# ------------------------------------------------------------------------------

def test_single_pole_gain_and_bandwidth(run):
    status, figures, _ = run(single_pole())
    assert status == 0
    assert list(figures) == ["s21_2g_db", "f3db_ghz", "s21_peak_db",
                             "s11_max_db", "s22_max_db", "mu_min"]

    # |S21(2 GHz)| / |S21(f)| = sqrt(2) at the corner.
    corner = math.sqrt(2 * (1 + (2e9 / POLE) ** 2) - 1) * POLE
    assert figures["f3db_ghz"] == pytest.approx(corner / 1e9, rel=0.01)
    assert figures["s21_2g_db"] == pytest.approx(20 * math.log10(4 / abs(1 + 2j / 12)), abs=1e-3)
    assert figures["s21_peak_db"] == pytest.approx(20 * math.log10(4), abs=1e-3)
    assert figures["s11_max_db"] == pytest.approx(-20.0, abs=1e-3)


def test_gain_between_points_is_interpolated():
    freq = np.array([1e9, 3e9, 20e9])
    gain_db = np.array([14.0, 12.0, 0.0])
    assert sparams.value_at(freq, gain_db, 2e9) == pytest.approx(13.0)
    # 10 dB is reached a sixth of the way from 3 to 20 GHz.
    assert sparams.corner_frequency(freq, gain_db, 2e9) == pytest.approx(3e9 + 17e9 / 6)


def test_flat_gain_has_no_corner(run):
    s = single_pole()
    s["s21"] = np.full(FREQ.size, 4.0 + 0j)
    status, _, err = run(s)
    assert status == 1 and "S21 stays within" in err


def test_gain_frequency_outside_record_fails(run):
    status, _, err = run(single_pole(), "--f-gain", 50e9)
    assert status == 1 and "outside" in err


# ------------------------------------------------------------------------------
# Match
# ------------------------------------------------------------------------------

def test_reflection_peak_inside_band_only(run):
    s = single_pole()
    s["s11"][FREQ == 3e9] = 10 ** (-8 / 20)
    s["s11"][np.argmin(abs(FREQ - 8e9))] = 10 ** (-2 / 20)
    s["s11"][np.argmin(abs(FREQ - 50e6))] = 10 ** (-1 / 20)
    s["s22"][np.argmin(abs(FREQ - 20e9))] = 10 ** (-3 / 20)
    status, figures, _ = run(s)
    assert status == 0
    assert figures["s11_max_db"] == pytest.approx(-8.0, abs=1e-3)
    assert figures["s22_max_db"] == pytest.approx(-20.0, abs=1e-3)


def test_band_edges_are_inclusive():
    freq = np.array([0.1e9, 1e9, 6e9, 7e9])
    assert list(sparams.band(freq, 0.1e9, 6e9)) == [True, True, True, False]


def test_band_without_points_fails(run):
    status, _, err = run(single_pole(), "--match-low", 4.100e9, "--match-high", 4.101e9)
    assert status == 1 and "at least 2" in err


# ------------------------------------------------------------------------------
# Stability
# ------------------------------------------------------------------------------

def test_matched_attenuator_stability():
    # D = -0.25, so mu = (1 - 0) / (|0 - 0| + 0.25) = 4 on both sides.
    mu, mu_prime = sparams.stability_factors(np.array([0j]), np.array([0.5 + 0j]),
                                             np.array([0.5 + 0j]), np.array([0j]))
    assert mu[0] == pytest.approx(4.0, rel=1e-12)
    assert mu_prime[0] == pytest.approx(4.0, rel=1e-12)


def test_mismatched_attenuator_stability():
    # S11 = S22 = 0.2, S21 = S12 = 0.5: D = -0.21, |S22 - S11* D| = 0.242.
    s = np.array([0.2 + 0j]), np.array([0.5 + 0j]), np.array([0.5 + 0j]), np.array([0.2 + 0j])
    mu, mu_prime = sparams.stability_factors(*s)
    assert mu[0] == pytest.approx(0.96 / 0.492, rel=1e-12)
    assert mu_prime[0] == pytest.approx(0.96 / 0.492, rel=1e-12)


def edwards_sinsky(s11, s12, s21, s22):
    delta = s11 * s22 - s12 * s21
    mu = (1 - abs(s11) ** 2) / (abs(s22 - s11.conjugate() * delta) + abs(s12 * s21))
    mu_prime = (1 - abs(s22) ** 2) / (abs(s11 - s22.conjugate() * delta) + abs(s12 * s21))
    return mu, mu_prime


@pytest.mark.parametrize("s11, s22, worse", [(0.1 + 0.05j, 0.8 - 0.3j, "output"),
                                             (0.8 - 0.3j, 0.1 + 0.05j, "input")])
def test_lower_stability_side_is_reported(run, s11, s22, worse):
    s = single_pole(s11=s11, s22=s22, s12=0.05 + 0.02j)
    mu, mu_prime = edwards_sinsky(s["s11"], s["s12"], s["s21"], s["s22"])
    assert (mu_prime.min() < mu.min()) == (worse == "output")

    status, figures, _ = run(s)
    assert status == 0
    assert figures["mu_min"] == pytest.approx(min(mu.min(), mu_prime.min()), abs=1e-4)


def test_stability_ignores_points_outside_band(run):
    s = single_pole()
    s["s22"][np.argmin(abs(FREQ - 20e9))] = 0.95
    inside = run(s)[1]["mu_min"]
    outside = run(s, "--mu-high", 15e9)[1]["mu_min"]
    assert inside < outside


# ------------------------------------------------------------------------------
# Malformed records
# ------------------------------------------------------------------------------

def test_missing_column_fails(run):
    status, _, err = run(single_pole(), drop=["s22_im"])
    assert status == 1 and "s22_im" in err


@pytest.mark.parametrize("text", ["1.2.3e-5", "nan", "-inf", "1e999", "0x1p3", "1_0", "--"])
def test_garbled_value_fails(cli, tmp_path, text):
    path = write_sparams(tmp_path / "sparams.dat", single_pole())
    replace_value(path, 40, 3, text)
    status, _, err = cli(sparams.main, ["--file", path])
    assert status == 1 and "line 42" in err


def test_short_row_fails(cli, tmp_path):
    path = write_sparams(tmp_path / "sparams.dat", single_pole())
    lines = path.read_text().splitlines()
    lines[10] = " ".join(lines[10].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    status, _, err = cli(sparams.main, ["--file", path])
    assert status == 1 and "line 11" in err and "8 values under 9 names" in err


def test_falling_frequency_fails(cli, tmp_path):
    freq = FREQ.copy()
    freq[20], freq[21] = freq[21], freq[20]
    path = write_sparams(tmp_path / "sparams.dat", single_pole(), freq=freq)
    status, _, err = cli(sparams.main, ["--file", path])
    assert status == 1 and "does not increase" in err


def test_complex_vector_layout_fails(cli, tmp_path):
    # ngspice writes a complex vector as two columns under its one name.
    path = tmp_path / "sparams.dat"
    path.write_text(" frequency s11 s11\n 1.0e+09 0.1 0.0\n 2.0e+09 0.1 0.0\n")
    status, _, err = cli(sparams.main, ["--file", path])
    assert status == 1 and "repeated" in err


def test_empty_and_headerless_files_fail(cli, tmp_path):
    empty = tmp_path / "empty.dat"
    empty.write_text("\n")
    headerless = tmp_path / "headerless.dat"
    headerless.write_text(" 1.0e+09 0.1\n 2.0e+09 0.1\n")
    assert cli(sparams.main, ["--file", empty])[0] == 1
    assert cli(sparams.main, ["--file", headerless])[0] == 1


def test_unknown_option_fails_with_status_1(run):
    status, _, err = run(single_pole(), "--k-min")
    assert status == 1 and "--k-min" in err


def test_script_runs_from_project_root(tmp_path):
    path = write_sparams(tmp_path / "sparams.dat", single_pole())
    result = subprocess.run([sys.executable, "-m", "measure.sparams", "--file", str(path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0 and result.stderr == ""
    assert [line.split(" = ")[0] for line in result.stdout.splitlines()] == [
        "s21_2g_db", "f3db_ghz", "s21_peak_db", "s11_max_db", "s22_max_db", "mu_min"]


def test_band_edge_between_points_is_interpolated():
    freq = np.array([1e9, 5e9, 7e9, 10e9])
    s22 = np.array([-30.0, -20.0, -8.0, -6.0])
    edge = sparams.band_max(freq, s22, 1e9, 6e9)
    assert edge == pytest.approx(-14.0, abs=1e-9)


def test_stability_reaches_the_band_edge_between_points(run):
    # The sweep's grid steps from 39.8 GHz to 42.2 GHz, and |S22| rises to the
    # top, so the least mu of the band lies at the 40 GHz edge between points.
    freq = np.geomspace(10e6, 10e6 * 10 ** (145 / 40), 146)
    s = single_pole(freq)
    s["s22"] = 0.1 + 0.8 * freq / freq[-1] + 0j
    status, figures, _ = run(s, freq=freq)
    assert status == 0

    edge = {name: np.interp(40e9, freq, s[name].real) + 1j * np.interp(40e9, freq, s[name].imag)
            for name in s}
    mu, mu_prime = edwards_sinsky(*(np.array([edge[name]]) for name in ("s11", "s12", "s21", "s22")))
    assert freq[-2] < 40e9 < freq[-1]
    assert figures["mu_min"] == pytest.approx(min(mu[0], mu_prime[0]), abs=1e-4)
