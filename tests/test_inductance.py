# ==============================================================================
# test_inductance.py    path rewiring and the inductance command bench
# ==============================================================================
import math
import os
import shutil

import numpy as np
import pytest

from bench import inductance
from conftest import ROOT
from measure import flat_netlist
from measure.signals import MeasureError, read_wrdata

CASES = ROOT / "tests" / "cases"


def flat_case(name="inductance_flat.spice"):
    return inductance.read_netlist(CASES / name)


def nets_of(netlist):
    return {device.name: list(device.nets) for device in netlist.devices()}


def other_lines(netlist):
    return [element for element in netlist.elements if isinstance(element, str)]


# ------------------------------------------------------------------------------
# Rewiring with the drawn paths
# ------------------------------------------------------------------------------

def test_drawn_paths_move_the_right_terminals():
    netlist = flat_case()
    before = nets_of(netlist)
    moves = inductance.rewire(netlist, inductance.PATHS)
    after = nets_of(netlist)

    expected = {
        "X0":  ["vcc_l", "xpair_c1", "gnd"],
        "X2":  ["xpair_cd1_l", "gnd"],
        "X4":  ["gnd_l", "xpair_e2", "gnd"],
        "X6":  ["xcasc_b3_l", "gnd"],
        "X8":  ["vcc_l", "xcasc_b3", "gnd"],
        "X9":  ["xsw_disable", "en", "vcc_l", "vcc_l"],
    }
    for name, nets in after.items():
        assert nets == expected.get(name, before[name]), name
    assert [(path.name, moved) for path, _, moved in moves] == [
        ("q3_base", 1), ("q2_return", 1), ("cc1_bypass", 1), ("supply", 4)]


def test_drawn_paths_add_one_inductor_each():
    netlist = flat_case()
    inductance.rewire(netlist, inductance.PATHS)
    inductors = [line.split() for line in other_lines(netlist) if line.startswith("L")]
    values = {path.name: f"{inductance.path_inductance(path):.3f}p" for path in inductance.PATHS}
    assert inductors == [
        ["Lq3_base", "xcasc_b3", "xcasc_b3_l", values["q3_base"]],
        ["Lq2_return", "gnd", "gnd_l", values["q2_return"]],
        ["Lcc1_bypass", "xpair_cd1", "xpair_cd1_l", values["cc1_bypass"]],
        ["Lsupply", "vcc", "vcc_l", values["supply"]],
    ]


def test_wiring_capacitors_and_ports_stay():
    netlist = flat_case()
    wiring = other_lines(netlist)
    inductance.rewire(netlist, inductance.PATHS)
    assert [line for line in other_lines(netlist) if not line.startswith("L")] == wiring
    assert netlist.ports == ["in", "out", "iref", "en", "vcc", "gnd"]


def test_rewired_text_keeps_parameters_and_names_each_move():
    netlist = flat_case()
    inductance.rewire(netlist, inductance.PATHS)
    text = netlist.text()
    assert "X6 xcasc_b3_l gnd cap_cmim l=82u w=82u\n" in text
    assert "Xpair_XQ2a c2 xpair_e1 xpair_e2a gnd npn13g2 nx=10\n" in text
    assert text.count("* ") == len(inductance.PATHS)
    assert text.rstrip().endswith(".ends gain_block")


# ------------------------------------------------------------------------------
# Strap inductance
# ------------------------------------------------------------------------------

def test_strap_of_one_millimetre():
    # 1 mm by 10 um by 2 um: 0.2 nH/mm x (ln(2000/12) + 0.5 + 0.0027) = 1.124 nH
    assert inductance.strap_inductance(1000.0, 10.0, 2.0) == pytest.approx(1123.8, rel=1e-3)


def test_strap_grows_faster_than_its_length():
    short = inductance.strap_inductance(50.0, 4.0, 0.49)
    assert inductance.strap_inductance(100.0, 4.0, 0.49) > 2.1 * short


def test_parallel_straps_divide_and_series_straps_add():
    one = inductance.DrawnPath("one", "n", "*", None, [("Metal5", 40.0, 4.0)], 1, "")
    pair = one._replace(straps=[("Metal5", 40.0, 4.0)] * 2)
    twin = one._replace(parallel=2)
    assert inductance.path_inductance(pair) == pytest.approx(2 * inductance.path_inductance(one))
    assert inductance.path_inductance(twin) == pytest.approx(inductance.path_inductance(one) / 2)


@pytest.mark.parametrize("strap", [(0.0, 4.0, 0.49), (20.0, -1.0, 0.49), (3.0, 8.0, 2.0)])
def test_strap_without_a_sensible_size_fails(strap):
    with pytest.raises(MeasureError):
        inductance.strap_inductance(*strap)


def test_unknown_layer_fails():
    odd = inductance.DrawnPath("odd", "n", "*", None, [("Metal9", 40.0, 4.0)], 1, "")
    with pytest.raises(MeasureError, match="no thickness for Metal9"):
        inductance.path_inductance(odd)


def test_drawn_paths_give_their_estimates():
    values = {path.name: inductance.path_inductance(path) for path in inductance.PATHS}
    assert values["q3_base"] == pytest.approx(15.0, abs=1.0)
    assert values["supply"] == pytest.approx(141.0, abs=3.0)


# ------------------------------------------------------------------------------
# Selectors
# ------------------------------------------------------------------------------

def path(net, model, touching=None, name="probe"):
    return inductance.DrawnPath(name, net, model, touching, [("Metal5", 20.0, 2.0)], 1,
                                "test path")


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


def test_command_needs_its_settings(cli, monkeypatch):
    for variable in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"):
        monkeypatch.delenv(variable, raising=False)
    status, _, err = cli(inductance.main, [])
    assert status == 1 and "set SIGNOFF_NETLIST" in err


def test_command_fails_on_a_selector_before_simulating(cli, tmp_path, header, monkeypatch):
    monkeypatch.setattr(inductance, "PATHS", [path("xcasc_b3", "rsil")])
    status, _, err = cli(inductance.main, ["--netlist", CASES / "inductance_flat.spice",
                                           "--header", header, "--dir", tmp_path])
    assert status == 1 and "no rsil terminal on net xcasc_b3" in err
    assert not (tmp_path / "inductance.sp").exists()


def test_command_fails_on_a_hierarchical_netlist(cli, tmp_path, header):
    status, _, err = cli(inductance.main, ["--netlist", CASES / "inductance_hierarchical.spice",
                                           "--header", header, "--dir", tmp_path])
    assert status == 1 and "flat extracted netlist" in err


def test_command_fails_when_ngspice_fails(cli, tmp_path, monkeypatch):
    # no models in the header, so cap_cmim is unknown to ngspice
    empty = tmp_path / "header.spice"
    empty.write_text("* no models\n.param vdd=2.5\n")
    monkeypatch.setattr(inductance, "PATHS", [path("in", "cap_cmim", "gnd")])
    status, _, err = cli(inductance.main, ["--netlist", CASES / "inductance_notch.spice",
                                           "--header", empty, "--dir", tmp_path])
    assert status == 1 and "ngspice failed" in err


def test_series_inductance_gives_the_known_notch(cli, tmp_path, header, monkeypatch):
    """A strap behind a shunt MIM across the ports gives a notch at 1 / (2 pi sqrt(L C))."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    notch = inductance.DrawnPath("notch", "in", "cap_cmim", "gnd",
                                 [("TopMetal1", 40.0, 8.0)], 1, "test path")
    henry = inductance.path_inductance(notch) * 1e-12
    assert henry == pytest.approx(21.1e-12, rel=0.01)
    monkeypatch.setattr(inductance, "PATHS", [notch])
    status, figures, err = cli(inductance.main, ["--netlist", CASES / "inductance_notch.spice",
                                                 "--header", header, "--dir", tmp_path])
    assert status == 0, err
    assert figures["l_notch_ph"] == pytest.approx(henry * 1e12, abs=1e-3)
    assert "mu_min" in figures and "s21_2g_db" in figures

    record = read_wrdata(tmp_path / "sparams.dat")
    freq = record.column("frequency")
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
