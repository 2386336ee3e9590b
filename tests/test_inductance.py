# ==============================================================================
# test_inductance.py    path and route rewiring and the inductance bench
# ==============================================================================
import math
import os
import shutil

import numpy as np
import pytest

from bench import inductance
from bench.inductance import DrawnPath, Squares, Strap
from conftest import ROOT, write_wrdata
from measure import flat_netlist
from measure.signals import MeasureError, read_wrdata

CASES = ROOT / "tests" / "cases"
DRAWN = inductance.PATHS + inductance.ROUTES


def flat_case(name="inductance_flat.spice"):
    return inductance.read_netlist(CASES / name)


def nets_of(netlist):
    return {device.name: list(device.nets) for device in netlist.devices()}


def other_lines(netlist):
    return [element for element in netlist.elements if isinstance(element, str)]


def path(net, model, touching=None, name="probe", squares=()):
    return DrawnPath(name, net, model, touching, [Strap("Metal5", 20.0, 2.0, 1)], list(squares),
                     "test path")


# ------------------------------------------------------------------------------
# Strap inductance and resistance, worked by hand
# ------------------------------------------------------------------------------

def test_strap_of_one_millimetre():
    # 1 mm by 10 um by 2 um: 0.2 nH/mm x (ln(2000/12) + 0.5 + 0.2235 x 12/1000)
    # = 0.2 x 1000 x (5.1160 + 0.5 + 0.0027) = 1123.7 pH
    assert inductance.strap_inductance(1000.0, 10.0, 2.0) == pytest.approx(1123.7, rel=1e-3)


def test_strap_of_one_hundred_microns_of_metal2():
    # 100 um by 2 um by 0.49 um: 0.2 x 100 x (ln(200/2.49) + 0.5 + 0.2235 x 2.49/100)
    # = 20 x (4.3860 + 0.5 + 0.0056) = 97.83 pH
    assert inductance.strap_inductance(100.0, 2.0, 0.49) == pytest.approx(97.83, rel=1e-3)


@pytest.mark.parametrize("layer, length, width, ohms", [
    ("Metal1",    100.0, 0.22, 50.0),       # 454.5 squares of 0.110 ohm
    ("Metal2",    100.0, 2.0,  4.4),        # 50 squares of 0.088 ohm
    ("TopMetal1", 36.0,  4.5,  0.144),      # 8 squares of 0.018 ohm
])
def test_strap_resistance_is_squares_times_sheet_resistance(layer, length, width, ohms):
    assert inductance.strap_resistance(layer, length, width) == pytest.approx(ohms, rel=1e-3)


def test_route_fed_from_its_centre_is_quartered():
    # 100 um of Metal2 2 um wide is 4.4 ohm end to end. Fed from its centre it
    # is two halves of 2.2 ohm in parallel, 1.1 ohm, and a riser of 10 squares
    # of Metal4 adds 0.88 ohm.
    route = DrawnPath("line", "n", "*", None, [Strap("Metal2", 50.0, 2.0, 2)],
                      [Squares("Metal4", 20.0, 2.0, 1.0),
                       Squares("Metal2", 100.0, 2.0, inductance.CENTRE_FED)], "")
    assert inductance.path_resistance(route) == pytest.approx(0.88 + 1.1, rel=1e-3)


def test_parallel_straps_divide_and_series_straps_add():
    # 40 um by 4 um of Metal5: 0.2 x 40 x (ln(80/4.49) + 0.5 + 0.2235 x 4.49/40)
    # = 8 x (2.8801 + 0.5 + 0.0251) = 27.24 pH
    one = DrawnPath("one", "n", "*", None, [Strap("Metal5", 40.0, 4.0, 1)], [], "")
    pair = one._replace(straps=[Strap("Metal5", 40.0, 4.0, 1)] * 2)
    twin = one._replace(straps=[Strap("Metal5", 40.0, 4.0, 2)])
    assert inductance.path_inductance(one) == pytest.approx(27.24, rel=1e-3)
    assert inductance.path_inductance(pair) == pytest.approx(54.48, rel=1e-3)
    assert inductance.path_inductance(twin) == pytest.approx(13.62, rel=1e-3)


def test_drawn_e1_line_resistance():
    # 15.4/6.4 + 11.3/20 squares of Metal4 whole, 108.4/10.5 quartered, at
    # 0.088 ohm: 0.2118 + 0.0497 + 0.2271 = 0.4886 ohm
    routes = {route.name: route for route in inductance.ROUTES}
    assert inductance.path_resistance(routes["e1_line"]) == pytest.approx(0.4886, abs=2e-4)


def test_drawn_q3_base_inductance():
    # TopMetal1 45.4 x 16: 9.08 x (ln(90.8/18) + 0.5 + 0.0886) = 20.04 pH
    # Metal1 2.8 x 1.48: 0.56 x (ln(5.6/1.9) + 0.5 + 0.1517) = 0.97 pH
    # Metal5 16.7 x 9.8: 3.34 x (ln(33.4/10.29) + 0.5 + 0.1377) = 6.06 pH
    # two sides in parallel: (20.04 + 0.97 + 6.06) / 2 = 13.54 pH
    paths = {drawn.name: drawn for drawn in inductance.PATHS}
    assert inductance.path_inductance(paths["q3_base"]) == pytest.approx(13.54, abs=0.02)


@pytest.mark.parametrize("strap", [(0.0, 4.0, 0.49), (20.0, -1.0, 0.49), (3.0, 8.0, 2.0)])
def test_strap_without_a_sensible_size_fails(strap):
    with pytest.raises(MeasureError):
        inductance.strap_inductance(*strap)


@pytest.mark.parametrize("straps, squares, message", [
    ([Strap("Metal9", 40.0, 4.0, 1)], [],                              "no thickness for Metal9"),
    ([Strap("Metal5", 40.0, 4.0, 0)], [],                              "0 straps in parallel"),
    ([],                              [],                              "no strap"),
])
def test_garbled_path_fails(straps, squares, message):
    odd = DrawnPath("odd", "n", "*", None, straps, squares, "")
    with pytest.raises(MeasureError, match=message):
        inductance.path_inductance(odd)


@pytest.mark.parametrize("squares, message", [
    ([Squares("Metal9", 40.0, 4.0, 1.0)],   "no sheet resistance for Metal9"),
    ([Squares("Metal2", 40.0, 4.0, 0.0)],   "a share of 0.0"),
    ([Squares("Metal2", 40.0, 4.0, 4.0)],   "a share of 4.0"),
    ([Squares("Metal2", 40.0, 0.0, 1.0)],   "has no size"),
    ([],                                    "no squares"),
])
def test_garbled_route_fails(squares, message):
    odd = DrawnPath("odd", "n", "*", None, [Strap("Metal2", 40.0, 4.0, 1)], squares, "")
    with pytest.raises(MeasureError, match=message):
        inductance.path_resistance(odd)


# ------------------------------------------------------------------------------
# Rewiring with the drawn paths and routes
# ------------------------------------------------------------------------------

def test_drawn_paths_move_the_right_terminals():
    netlist = flat_case()
    before = nets_of(netlist)
    moves = inductance.rewire(netlist, DRAWN)
    after = nets_of(netlist)

    expected = {
        "X0":          ["vcc_l", "xpair_c1", "gnd"],
        "X2":          ["xpair_cd1_l", "gnd"],
        "X4":          ["gnd_l", "xpair_e2", "gnd"],
        "X6":          ["xcasc_b3_l", "gnd"],
        "X8":          ["vcc_l", "xcasc_b3", "gnd"],
        "X9":          ["xsw_disable", "en", "vcc_l", "vcc_l"],
        "X11":         ["xpair_b1", "base_l", "gnd"],
        "Xpair_XQ1a":  ["xpair_c1", "xpair_b1_l", "xpair_e1", "gnd"],
        "Xcasc_XQ3a":  ["c3", "xcasc_b3_l2", "c2", "gnd"],
        "Xpair_XQ2a":  ["c2", "xpair_e1_l", "xpair_e2a", "gnd"],
    }
    for name, nets in after.items():
        assert nets == expected.get(name, before[name]), name
    assert [(drawn.name, moved) for drawn, _, moved in moves] == [
        ("q3_base", 1), ("q3_device", 1), ("cc1_bypass", 1), ("supply", 4),
        ("base_route", 1), ("q1_base_strap", 1), ("e1_line", 1), ("q2_return", 1)]


def test_route_puts_a_resistor_before_its_inductor():
    # Metal2 100 um by 2 um: 4.4 ohm and 97.83 pH, worked above
    line = DrawnPath("line", "xpair_e1", "npn13g2", "c2", [Strap("Metal2", 100.0, 2.0, 1)],
                     [Squares("Metal2", 100.0, 2.0, 1.0)], "test route")
    coil = DrawnPath("coil", "xcasc_b3", "cap_cmim", "gnd", [Strap("Metal2", 100.0, 2.0, 1)], [],
                     "test path")
    netlist = flat_case()
    inductance.rewire(netlist, [coil, line])
    added = [line.split() for line in other_lines(netlist) if line[0] in "RL" and
             not line.startswith("Rfloat")]
    assert [fields[:3] for fields in added] == [
        ["Lcoil", "xcasc_b3", "xcasc_b3_l"],
        ["Rline", "xpair_e1", "xpair_e1_r"],
        ["Lline", "xpair_e1_r", "xpair_e1_l"]]
    assert float(added[1][3]) == pytest.approx(4.4, rel=1e-3)
    for fields in (added[0], added[2]):
        assert fields[3].endswith("p") and float(fields[3][:-1]) == pytest.approx(97.83, rel=1e-3)


def test_wiring_capacitors_and_ports_stay():
    netlist = flat_case()
    wiring = other_lines(netlist)
    inductance.rewire(netlist, DRAWN)
    added = len(inductance.PATHS) + 2 * len(inductance.ROUTES)
    assert other_lines(netlist)[:len(wiring)] == wiring
    assert len(other_lines(netlist)) == len(wiring) + added
    assert netlist.ports == ["in", "out", "iref", "en", "vcc", "gnd"]


def test_rewired_text_keeps_parameters_and_names_each_move():
    netlist = flat_case()
    inductance.rewire(netlist, DRAWN)
    text = netlist.text()
    assert "X6 xcasc_b3_l gnd cap_cmim l=82u w=82u\n" in text
    assert "Xpair_XQ2a c2 xpair_e1_l xpair_e2a gnd npn13g2 nx=10\n" in text
    assert "* e1_line: 1 terminal moved from xpair_e1 to xpair_e1_l behind 0.489 ohm" in text
    assert sum(line.startswith("* ") for line in text.splitlines()) == len(DRAWN)
    assert text.rstrip().endswith(".ends gain_block")


# ------------------------------------------------------------------------------
# Selectors
# ------------------------------------------------------------------------------

def test_substrate_terminals_never_move():
    netlist = flat_case()
    inductance.rewire(netlist, [path("gnd", "*")])
    nets = nets_of(netlist)
    assert nets["Xpair_XQ2a"] == ["c2", "xpair_e1", "xpair_e2a", "gnd"]
    assert nets["X0"] == ["vcc", "xpair_c1", "gnd"]
    assert nets["X4"] == ["gnd_l", "xpair_e2", "gnd"]
    assert nets["X6"] == ["xcasc_b3", "gnd_l"]


def test_substrate_only_match_is_no_match():
    netlist = flat_case()
    with pytest.raises(MeasureError, match="no npn13g2 terminal on net gnd"):
        inductance.rewire(netlist, [path("gnd", "npn13g2")])


def test_touching_narrows_the_devices():
    netlist = flat_case()
    inductance.rewire(netlist, [path("gnd", "rppd", "xpair_e*")])
    nets = nets_of(netlist)
    assert nets["X4"] == ["gnd_l", "xpair_e2", "gnd"]
    assert nets["X5"] == ["xpair_e1", "gnd_l", "gnd"]
    assert nets["X0"] == ["vcc", "xpair_c1", "gnd"]


def test_model_is_matched_without_case():
    netlist = flat_case()
    inductance.rewire(netlist, [path("xcasc_b3", "NPN13G2")])
    assert nets_of(netlist)["Xcasc_XQ3a"] == ["c3", "xcasc_b3_l", "c2", "gnd"]


def test_new_net_avoids_an_existing_name():
    netlist = flat_case()
    inductance.rewire(netlist, [path("xcasc_b3", "cap_cmim", name="first"),
                                path("xcasc_b3", "rppd", "foot", name="second")])
    nets = nets_of(netlist)
    assert nets["X6"] == ["xcasc_b3_l", "gnd"]
    assert nets["X7"] == ["xcasc_b3_l2", "foot", "gnd"]


@pytest.mark.parametrize("selector, message", [
    (("xcasc_b3", "rsil"),            "no rsil terminal on net xcasc_b3"),
    (("xcasc_b3", "cap_cmim", "vcc"), "no cap_cmim terminal on net xcasc_b3 touching vcc"),
    (("xpair_nowhere", "*"),          "no \\* terminal on net xpair_nowhere"),
])
def test_selector_that_matches_nothing_fails(selector, message):
    with pytest.raises(MeasureError, match=message):
        inductance.rewire(flat_case(), [path(*selector)])


def test_route_that_matches_nothing_fails():
    route = path("base", "rsil", "xpair_b1", squares=[Squares("Metal2", 10.0, 2.0, 1.0)])
    netlist = inductance.read_netlist(CASES / "inductance_notch.spice")
    with pytest.raises(MeasureError, match="no rsil terminal on net base touching xpair_b1"):
        inductance.rewire(netlist, [route])


# ------------------------------------------------------------------------------
# Netlists that are not flat or not whole
# ------------------------------------------------------------------------------

def test_hierarchical_netlist_fails():
    with pytest.raises(MeasureError, match="expected the one subcircuit gain_block.*"
                                           "found cascode gain_block"):
        flat_case("inductance_hierarchical.spice")


def test_schematic_top_alone_fails():
    text = (CASES / "inductance_hierarchical.spice").read_text()
    top = text[text.index(".subckt gain_block"):]
    with pytest.raises(MeasureError, match="cascode, which is no kit device"):
        flat_netlist.parse_netlist(top, "top")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read the netlist"):
        inductance.read_netlist(tmp_path / "absent.spice")


def test_binary_netlist_fails(tmp_path):
    garbage = tmp_path / "garbage.spice"
    garbage.write_bytes(bytes(range(256)))
    with pytest.raises(MeasureError, match="cannot read the netlist"):
        inductance.read_netlist(garbage)


@pytest.mark.parametrize("text", ["", "* comment only\n"])
def test_empty_netlist_fails(text):
    with pytest.raises(MeasureError, match="no netlist"):
        flat_netlist.parse_netlist(text, "empty")


def test_truncated_netlist_fails():
    text = (CASES / "inductance_flat.spice").read_text()
    with pytest.raises(MeasureError, match="has no .ends"):
        flat_netlist.parse_netlist(text[:text.index("X6")], "truncated")


GARBLED = [
    # replaced                       by                       message
    ("X4 gnd xpair_e2 gnd rppd",     "X4 rppd",               "is not a device line"),
    ("Cw0 vcc gnd 1.57e-15",         "Cw0 vcc",               "not a two-terminal"),
    ("c3 xcasc_b3 c2 gnd npn13g2",   "c3 xcasc_b3 npn13g2",   "has 2 terminals, a npn13g2 has 4"),
    ("Rfloat0",                      "Lstray",                "'Lstray' is not a kit device"),
    (".subckt",                      ".include models.lib\n.subckt", "outside the subcircuit"),
    ("gain_block",                   "scratch_top",           "found scratch_top"),
    (".subckt gain_block in out",    "* in out",              "found none"),
]


@pytest.mark.parametrize("replaced, by, message", GARBLED)
def test_garbled_netlist_fails(replaced, by, message):
    text = (CASES / "inductance_flat.spice").read_text()
    assert replaced in text
    with pytest.raises(MeasureError, match=message):
        flat_netlist.parse_netlist(text.replace(replaced, by), "garbled")


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def test_sparams_deck_sweeps_past_100_ghz(tmp_path):
    deck = inductance.sparams_deck(tmp_path / "header.spice", tmp_path / "rewired.spice")
    lines = deck.splitlines()
    assert lines.count("sp dec 40 10meg 106g") == 1
    assert not any(line.startswith("sp dec 40 10meg 42.2g") for line in lines)
    assert f".include {tmp_path / 'rewired.spice'}" in lines


def test_sparams_deck_without_the_locked_sweep_fails(tmp_path, monkeypatch):
    other = tmp_path / "sparams.sp"
    other.write_text(inductance.SPARAMS_DECK.read_text().replace("42.2g", "50g"))
    monkeypatch.setattr(inductance, "SPARAMS_DECK", other)
    with pytest.raises(MeasureError, match="expected the line 'sp dec 40 10meg 42.2g' once"):
        inductance.sparams_deck(tmp_path / "header.spice", tmp_path / "rewired.spice")


def test_noise_deck_selects_the_sparse_solver_after_the_netlist(tmp_path):
    netlist = tmp_path / "rewired.spice"
    lines = inductance.noise_deck(tmp_path / "header.spice", netlist).splitlines()
    index = lines.index(f".include {netlist}")
    assert lines[index - 1] == f".include {tmp_path / 'header.spice'}"
    assert lines[index + 1] == ".option sparse"
    assert lines.count("noise v(port2) Vsource lin 200 0.1e9 20e9") == 1


# ------------------------------------------------------------------------------
# Figures from records
# ------------------------------------------------------------------------------
# With S12 = 0, mu = 1 / |S22| and mu' = 1 / |S11|.

FREQ = np.unique(np.concatenate([np.geomspace(10e6, 106e9, 241), [2e9, 40e9, 100e9]]))
SPARSE = "Using SPARSE 1.3 as Direct Linear Solver\n"


def write_sparams(path, s11, s22, freq=FREQ):
    s21 = 4 / (1 + 1j * freq / 12e9)
    columns = {"frequency": freq}
    for name, values in (("s11", s11), ("s21", s21), ("s12", 0 * freq), ("s22", s22)):
        columns[f"{name}_re"] = np.real(values) * np.ones(freq.size)
        columns[f"{name}_im"] = np.imag(values) * np.ones(freq.size)
    return write_wrdata(path, columns)


def reflection(freq):
    """0.5 to 50 GHz, 0.9 from 60 GHz to 100 GHz, 0.99 above."""
    return np.interp(freq, [0, 50e9, 60e9, 100e9, 101e9, 200e9], [0.5, 0.5, 0.9, 0.9, 0.99, 0.99])


def write_noise(path, freq=np.linspace(0.1e9, 20e9, 200)):
    return write_wrdata(path, {"frequency": freq, "nf": 3.0 + 0.1 * freq / 1e9})


@pytest.mark.parametrize("ports", ["output", "input"])
def test_stability_bands_end_at_40_and_100_ghz(tmp_path, ports):
    small = 0.1 * np.ones(FREQ.size)
    s11, s22 = (small, reflection(FREQ)) if ports == "output" else (reflection(FREQ), small)
    record = write_sparams(tmp_path / "sparams.dat", s11, s22)
    figures = dict(inductance.figures_from(record, write_noise(tmp_path / "noise.dat"), SPARSE))
    assert figures["mu_min"] == pytest.approx(1 / 0.5, rel=1e-6)
    assert figures["mu_min_100g"] == pytest.approx(1 / 0.9, rel=1e-6)
    assert figures["nf_2g_db"] == pytest.approx(3.2, abs=1e-9)


def test_record_short_of_100_ghz_fails(tmp_path):
    freq = FREQ[FREQ < 90e9]
    record = write_sparams(tmp_path / "sparams.dat", 0.1, reflection(freq), freq=freq)
    with pytest.raises(MeasureError, match="outside the record"):
        inductance.figures_from(record, write_noise(tmp_path / "noise.dat"), SPARSE)


def test_noise_record_short_of_2_ghz_fails(tmp_path):
    record = write_sparams(tmp_path / "sparams.dat", 0.1, reflection(FREQ))
    noise = write_noise(tmp_path / "noise.dat", freq=np.linspace(2.5e9, 20e9, 10))
    with pytest.raises(MeasureError, match="outside the record"):
        inductance.figures_from(record, noise, SPARSE)


def test_noise_run_without_the_sparse_solver_fails(tmp_path):
    record = write_sparams(tmp_path / "sparams.dat", 0.1, reflection(FREQ))
    noise = write_noise(tmp_path / "noise.dat")
    with pytest.raises(MeasureError, match="does not report 'Using SPARSE 1.3"):
        inductance.figures_from(record, noise, "Using KLU as Direct Linear Solver\n")


@pytest.mark.parametrize("garble", ["missing", "column", "value"])
def test_missing_or_garbled_noise_record_fails(tmp_path, garble):
    record = write_sparams(tmp_path / "sparams.dat", 0.1, reflection(FREQ))
    noise = tmp_path / "noise.dat"
    if garble == "column":
        write_wrdata(noise, {"frequency": np.linspace(0.1e9, 20e9, 200), "onoise": np.ones(200)})
    elif garble == "value":
        write_noise(noise)
        noise.write_text(noise.read_text().replace("3.1", "x.1", 1))
    with pytest.raises(MeasureError):
        inductance.figures_from(record, noise, SPARSE)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

@pytest.fixture
def header(tmp_path):
    """Corner header with the kit's typical capacitor models."""
    models = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech",
                          "ngspice", "models", "cornerCAP.lib")
    path = tmp_path / "header.spice"
    path.write_text(f"* tt\n.lib {models} cap_typ\n.temp 27\n.param vdd=2.5\n")
    return path


@pytest.fixture
def ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")


def test_command_needs_its_settings(cli, monkeypatch):
    for variable in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"):
        monkeypatch.delenv(variable, raising=False)
    status, _, err = cli(inductance.main, [])
    assert status == 1 and "set SIGNOFF_NETLIST" in err


def test_command_fails_on_a_selector_before_simulating(cli, tmp_path, header, monkeypatch):
    monkeypatch.setattr(inductance, "PATHS", [path("xcasc_b3", "rsil")])
    monkeypatch.setattr(inductance, "ROUTES", [])
    status, _, err = cli(inductance.main, ["--netlist", CASES / "inductance_flat.spice",
                                           "--header", header, "--dir", tmp_path])
    assert status == 1 and "no rsil terminal on net xcasc_b3" in err
    assert not (tmp_path / "inductance.sp").exists()


def test_command_fails_on_a_hierarchical_netlist(cli, tmp_path, header):
    status, _, err = cli(inductance.main, ["--netlist", CASES / "inductance_hierarchical.spice",
                                           "--header", header, "--dir", tmp_path])
    assert status == 1 and "flat extracted netlist" in err


def test_command_fails_when_ngspice_fails(cli, tmp_path, monkeypatch, ngspice):
    # no models in the header, so cap_cmim is unknown to ngspice
    empty = tmp_path / "header.spice"
    empty.write_text("* no models\n.param vdd=2.5\n")
    monkeypatch.setattr(inductance, "PATHS", [path("in", "cap_cmim", "gnd")])
    monkeypatch.setattr(inductance, "ROUTES", [])
    status, _, err = cli(inductance.main, ["--netlist", CASES / "inductance_notch.spice",
                                           "--header", empty, "--dir", tmp_path])
    assert status == 1 and "ngspice failed" in err


def test_series_inductance_gives_the_known_notch(cli, tmp_path, header, monkeypatch, ngspice):
    """A strap behind a shunt MIM across the ports gives a notch at 1 / (2 pi sqrt(L C))."""
    # TopMetal1 40 um by 8 um: 8 x (ln(80/10) + 0.5 + 0.2235 x 10/40) = 21.08 pH
    notch = DrawnPath("notch", "in", "cap_cmim", "gnd", [Strap("TopMetal1", 40.0, 8.0, 1)], [],
                      "test path")
    henry = 21.08e-12
    monkeypatch.setattr(inductance, "PATHS", [notch])
    monkeypatch.setattr(inductance, "ROUTES", [])
    status, figures, err = cli(inductance.main, ["--netlist", CASES / "inductance_notch.spice",
                                                 "--header", header, "--dir", tmp_path])
    assert status == 0, err
    assert figures["l_notch_ph"] == pytest.approx(21.08, abs=0.01)
    assert "mu_min" in figures and "mu_min_100g" in figures and "nf_2g_db" in figures

    record = read_wrdata(tmp_path / "sparams.dat")
    freq = record.column("frequency")
    assert 100e9 < freq[-1] < 110e9
    s21 = record.column("s21_re") + 1j * record.column("s21_im")
    # A shunt branch between 50 ohm ports gives S21 = 2 / (2 + Y 50), and below
    # the notch Y = j w C / (1 - w^2 L C), which is solved for C at 1 GHz.
    low = np.argmin(np.abs(freq - 1e9))
    omega = 2 * math.pi * freq[low]
    susceptance = np.imag(2 / s21[low]) / 50
    capacitance = susceptance / (omega + susceptance * omega ** 2 * henry)
    expected = 1 / (2 * math.pi * math.sqrt(henry * capacitance))
    assert 1e-12 < capacitance < 1e-10
    assert freq[np.argmin(np.abs(s21))] == pytest.approx(expected, rel=0.06)


@pytest.mark.parametrize("share, expected_db", [(1.0, 3.135), (0.5, 1.851)])
def test_route_resistance_gives_the_known_noise_figure(cli, tmp_path, header, monkeypatch,
                                                       ngspice, share, expected_db):
    """A route in series with a MIM between the ports adds its own 4 k T R.

    The route is 454.5 squares of Metal1, 50 ohm at a share of 1 and 25 ohm at
    one half, in series with the 50 ohm source. The choke's 9.4 kohm at the
    output adds a noise current, which is a voltage of i (Rs + Zs) at the
    input, with Zs the route, the 55 mohm of the MIM model and the reactance
    of the series MIM, 1 nF block and 125 pH route, -9.3 ohm at 2 GHz. At
    300.15 K against the 290 K of the noise figure:

        F = 1 + 300.15/290 x (R + 0.055) / 50
              + 300.15/290 x ((50 + R + 0.055)^2 + 9.3^2) / (50 x 9400)

    R = 50 ohm gives F = 2.0584, 3.135 dB; R = 25 ohm gives F = 1.5314, 1.851 dB.
    """
    route = DrawnPath("route", "in", "cap_cmim", "out", [Strap("Metal1", 100.0, 0.22, 1)],
                      [Squares("Metal1", 100.0, 0.22, share)], "test route")
    monkeypatch.setattr(inductance, "PATHS", [])
    monkeypatch.setattr(inductance, "ROUTES", [route])
    status, figures, err = cli(inductance.main, ["--netlist", CASES / "inductance_route.spice",
                                                 "--header", header, "--dir", tmp_path])
    assert status == 0, err
    assert figures["r_route_ohm"] == pytest.approx(50.0 * share, rel=1e-3)
    assert figures["nf_2g_db"] == pytest.approx(expected_db, abs=0.03)
    assert "Rroute in in_r" in (tmp_path / "gain_block_inductance.spice").read_text()
