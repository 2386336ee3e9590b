# ==============================================================================
# test_mos_stress.py    HV MOS terminal voltages over a window
# ==============================================================================
import numpy as np
import pytest

from conftest import ROOT, replace_value, write_wrdata
from measure import mos_stress
from measure.flat_netlist import parse_netlist, read_netlist
from measure.signals import MeasureError

NETLIST = ROOT / "tests" / "cases" / "mos_flat.spice"
START, STOP = 2e-6, 8e-6


# ------------------------------------------------------------------------------
# Devices and columns
# ------------------------------------------------------------------------------

def test_devices_are_found_by_model():
    devices = mos_stress.rated_devices(read_netlist(NETLIST))
    assert [device.name for device in devices] == ["X1", "X2", "X3", "X4", "X5"]


def test_each_net_is_recorded_once_without_ground():
    devices = mos_stress.rated_devices(read_netlist(NETLIST))
    assert mos_stress.recorded_nets(devices, "gnd") == [
        "feed", "foot", "iref", "vcc", "xbias_b1r", "xbias_c2r", "xsw_disable",
        "xsw_gate", "xsw_late", "xsw_sink"]


def test_netlist_without_hv_mos_fails():
    netlist = read_netlist(ROOT / "tests" / "cases" / "edges_flat.spice")
    with pytest.raises(MeasureError, match="no sg13_hv_nmos or sg13_hv_pmos"):
        mos_stress.rated_devices(netlist)


def test_low_voltage_mos_fails():
    text = NETLIST.read_text().replace("X3 xsw_sink xsw_disable gnd gnd sg13_hv_nmos",
                                       "X3 xsw_sink xsw_disable gnd gnd sg13_lv_nmos")
    with pytest.raises(MeasureError, match="X3: sg13_lv"):
        mos_stress.rated_devices(parse_netlist(text, "case"))


def test_net_that_cannot_be_a_column_fails():
    with pytest.raises(MeasureError, match="a_12#"):
        mos_stress.column("a_12#")


# ------------------------------------------------------------------------------
# Pairs of one device
# ------------------------------------------------------------------------------

# X5 has its drain, gate and source on three nets and its bulk on ground, and
# every pair differs, so any terminal read in place of another shows.
#   drain  gate  source   stress  pair    junction  pair
PAIRS = [
    (0.4,  2.0,  0.1,     1.9,    "Vgs",  0.4,      "Vdb"),
    (2.2,  1.0,  0.2,     2.0,    "Vds",  2.2,      "Vdb"),
    (0.3,  2.4,  1.0,     2.1,    "Vgd",  1.0,      "Vsb"),
]


def x5_record(drain, gate, source):
    time = np.linspace(0, 10e-6, 101)
    columns = {"time": time}
    for net in mos_stress.recorded_nets(mos_stress.rated_devices(read_netlist(NETLIST)),
                                        "gnd"):
        columns[mos_stress.column(net)] = np.zeros_like(time)
    columns["mos_xbias_c2r"] = np.full_like(time, drain)
    columns["mos_xbias_b1r"] = np.full_like(time, gate)
    columns["mos_iref"] = np.full_like(time, source)
    return columns


@pytest.mark.parametrize("drain, gate, source, stress, pair, junction, junction_pair", PAIRS)
def test_each_pair_of_one_device(tmp_path, cli, drain, gate, source, stress, pair,
                                 junction, junction_pair):
    path = write_wrdata(tmp_path / "mos.dat", x5_record(drain, gate, source))
    status, figures, err = cli(mos_stress.main, ["--file", path, "--netlist", NETLIST,
                                                 "--ground", "gnd", "--start", START,
                                                 "--stop", STOP])
    assert status == 0, err
    assert figures["mos_stress_v"] == pytest.approx(stress, abs=1e-9)
    assert figures["mos_junction_v"] == pytest.approx(junction, abs=1e-9)
    assert f"mos_stress_v is |{pair}| of X5 sg13_hv_nmos" in err
    assert f"mos_junction_v is |{junction_pair}| of X5 sg13_hv_nmos" in err


# ------------------------------------------------------------------------------
# Whole record
# ------------------------------------------------------------------------------

# The header is on in the first half of the window and off in the second.
# Outside the window the gate and the foot go far past any rating, which must
# be ignored.
#   net            before  on     off    after
LEVELS = {
    "vcc":         (2.5,   2.5,   2.5,   2.5),
    "feed":        (2.45,  2.45,  0.4,   0.4),
    "xsw_gate":    (-3.0,  0.2,   2.5,   2.5),
    "xsw_disable": (0.0,   2.7,   2.7,   0.0),
    "xsw_sink":    (0.0,   0.1,   0.1,   0.0),
    "xsw_late":    (2.5,   2.5,   2.5,   0.0),
    "foot":        (0.0,   0.0,   0.0,   3.5),
    "xbias_c2r":   (0.7,   0.7,   0.7,   0.7),
    "xbias_b1r":   (1.6,   1.6,   1.6,   1.6),
    "iref":        (1.2,   1.2,   1.2,   1.2),
    "xsw_hold":    (9.0,   9.0,   9.0,   9.0),
}


def levels_record(levels=LEVELS):
    time = np.linspace(0, 10e-6, 1001)
    segment = np.select([time < START, time < 5e-6, time < STOP], [0, 1, 2], 3)
    return {"time": time, **{mos_stress.column(net): np.array(values)[segment]
                             for net, values in levels.items()}}


def figures_of(cli, path, *extra):
    status, figures, err = cli(mos_stress.main, ["--file", path, "--netlist", NETLIST,
                                                 "--ground", "gnd", "--start", START,
                                                 "--stop", STOP, *extra])
    assert status == 0, err
    return figures, err


def test_whole_record(tmp_path, cli):
    figures, err = figures_of(cli, write_wrdata(tmp_path / "mos.dat", levels_record()))
    # Xsw_disable 2.7 V over the grounded source of X3, header off with feed 0.4 V
    # under its bulk at vcc (X1's drain, X2's source)
    assert figures["mos_stress_v"] == pytest.approx(2.7, abs=1e-9)
    assert figures["mos_junction_v"] == pytest.approx(2.1, abs=1e-9)
    assert ("mos_stress_v is |Vgs| of X3 sg13_hv_nmos (d xsw_sink, g xsw_disable, "
            "s gnd, b gnd) at 2.000 us") in err
    assert "mos_junction_v is |Vdb| of X1 sg13_hv_pmos (d feed, g xsw_gate, s vcc, b vcc)" in err


@pytest.mark.parametrize("early, late", [(2.7, 2.8), (2.8, 2.7)])
def test_worst_in_either_order_of_time(tmp_path, cli, early, late):
    levels = dict(LEVELS, xsw_disable=(0.0, early, late, 0.0))
    figures, err = figures_of(cli, write_wrdata(tmp_path / "mos.dat", levels_record(levels)))
    assert figures["mos_stress_v"] == pytest.approx(2.8, abs=1e-9)
    assert f"at {2.0 if early > late else 5.0:.3f} us" in err


@pytest.mark.parametrize("disable, late", [(2.7, 2.9), (2.9, 2.7)])
def test_worst_in_either_order_of_devices(tmp_path, cli, disable, late):
    levels = dict(LEVELS, xsw_disable=(0.0, disable, disable, 0.0),
                  xsw_late=(2.5, late, late, 0.0))
    figures, err = figures_of(cli, write_wrdata(tmp_path / "mos.dat", levels_record(levels)))
    assert figures["mos_stress_v"] == pytest.approx(2.9, abs=1e-9)
    assert f"of {'X4' if late > disable else 'X3'} sg13_hv_nmos" in err


def test_window_stop_is_end_of_record_by_default(tmp_path, cli):
    path = write_wrdata(tmp_path / "mos.dat", levels_record())
    status, figures, err = cli(mos_stress.main, ["--file", path, "--netlist", NETLIST,
                                                 "--ground", "gnd", "--start", START])
    assert status == 0, err
    # the foot at 3.5 V after 8 us reaches X4's source and bulk
    assert figures["mos_junction_v"] == pytest.approx(3.5, abs=1e-9)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_missing_column_fails(tmp_path, cli):
    columns = levels_record()
    del columns["mos_xsw_late"]
    path = write_wrdata(tmp_path / "mos.dat", columns)
    status, _, err = cli(mos_stress.main, ["--file", path, "--netlist", NETLIST,
                                           "--ground", "gnd", "--start", START])
    assert status == 1 and "mos_xsw_late" in err


def test_garbled_record_fails(tmp_path, cli):
    path = write_wrdata(tmp_path / "mos.dat", levels_record())
    replace_value(path, 300, 4, "0.4.1")
    status, _, _ = cli(mos_stress.main, ["--file", path, "--netlist", NETLIST,
                                         "--ground", "gnd", "--start", START])
    assert status == 1


def test_ground_that_is_no_port_fails(tmp_path, cli):
    path = write_wrdata(tmp_path / "mos.dat", levels_record())
    status, _, err = cli(mos_stress.main, ["--file", path, "--netlist", NETLIST,
                                           "--ground", "foot", "--start", START])
    assert status == 1 and "not a port" in err


@pytest.mark.parametrize("start, stop, message", [
    (5e-6, 5e-6, "empty"),
    (11e-6, 12e-6, "no sample"),
])
def test_bad_window_fails(tmp_path, cli, start, stop, message):
    path = write_wrdata(tmp_path / "mos.dat", levels_record())
    status, _, err = cli(mos_stress.main, ["--file", path, "--netlist", NETLIST,
                                           "--ground", "gnd", "--start", start,
                                           "--stop", stop])
    assert status == 1 and message in err


def test_missing_netlist_fails(tmp_path, cli):
    path = write_wrdata(tmp_path / "mos.dat", levels_record())
    status, _, err = cli(mos_stress.main, ["--file", path, "--netlist", tmp_path / "none",
                                           "--ground", "gnd", "--start", START])
    assert status == 1 and "cannot read the netlist" in err
