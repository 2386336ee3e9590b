# ==============================================================================
# test_edges.py    edge peaks, reversed base current and the sense rewiring
# ==============================================================================
import numpy as np
import pytest

from bench import edges as edges_bench
from conftest import ROOT, replace_value, write_wrdata
from measure import edges
from measure.flat_netlist import read_netlist
from measure.signals import MeasureError

CASES = ROOT / "tests" / "cases"

RISE, FALL, SETTLED = 1e-6, 5e-6, 4.9e-6


# ------------------------------------------------------------------------------
# Peaks on known signals
# ------------------------------------------------------------------------------

def ramp():
    time = np.linspace(0, 2e-6, 2001)
    current = np.clip((time - 0.5e-6) * 4e3, 0, 4e-3)      # 0 to 4 mA over 1 us
    vce = 2.5 - current * 410.0                              # fixed feed of 410 ohm
    return time, vce, current


def test_peak_is_read_where_the_device_starts_to_conduct():
    time, vce, current = ramp()
    # 0.1 mA is first passed at 0.525 us, where Vce is 2.5 - 0.1 mA x 410 ohm
    peak = edges.peak_vce(time, vce, current, 0, 2e-6)
    assert peak == pytest.approx(2.459, abs=2e-3)


def test_higher_vce_at_no_current_is_ignored():
    time, vce, current = ramp()
    vce = vce.copy()
    vce[time < 0.5e-6] = 3.3
    assert edges.peak_vce(time, vce, current, 0, 2e-6) == pytest.approx(2.459, abs=2e-3)


def test_device_that_never_conducts_reads_zero():
    time, vce, current = ramp()
    assert edges.peak_vce(time, vce, current * 0.02, 0, 2e-6) == 0.0


@pytest.mark.parametrize("first, second", [(1.3, 1.2), (1.2, 1.3)])
def test_each_window_gets_its_own_peak(first, second):
    time = np.linspace(0, 2e-6, 201)
    current = np.full_like(time, 1e-3)
    vce = np.where(time < 1e-6, first, second)
    assert edges.peak_vce(time, vce, current, 0, 1e-6) == first
    assert edges.peak_vce(time, vce, current, 1e-6, np.inf) == second


def test_empty_window_fails():
    time, vce, current = ramp()
    with pytest.raises(MeasureError, match="empty"):
        edges.peak_vce(time, vce, current, 1e-6, 1e-6)
    with pytest.raises(MeasureError, match="no sample"):
        edges.peak_vce(time, vce, current, 3e-6, 4e-6)


# ------------------------------------------------------------------------------
# Reversed base current
# ------------------------------------------------------------------------------

def test_reversed_base_current_over_the_divider():
    time = np.linspace(0, 1e-6, 101)
    collector = np.full_like(time, 5e-3)
    divider = np.full_like(time, 1e-3)
    base = np.where(time > 0.5e-6, -20e-6, 10e-6)
    # 20 uA reversed against 1 mA of divider current
    share = edges.reversed_base_fraction(time, base, collector, divider, 0, np.inf)
    assert share == pytest.approx(0.02, rel=1e-9)


def test_forward_base_current_reads_zero():
    time = np.linspace(0, 1e-6, 101)
    ones = np.ones_like(time)
    share = edges.reversed_base_fraction(time, 10e-6 * ones, 5e-3 * ones, 1e-3 * ones,
                                         0, np.inf)
    assert share == 0.0


def test_reversal_without_collector_current_is_ignored():
    time = np.linspace(0, 1e-6, 101)
    collector = np.where(time > 0.5e-6, 5e-3, 1e-6)
    base = np.where(time > 0.5e-6, -5e-6, -50e-6)
    share = edges.reversed_base_fraction(time, base, collector, np.full_like(time, 1e-3),
                                         0, np.inf)
    assert share == pytest.approx(0.005, rel=1e-9)


@pytest.mark.parametrize("early, late", [(-9e-6, -3e-6), (-3e-6, -9e-6)])
def test_largest_reversed_base_current_in_either_order(early, late):
    time = np.linspace(0, 1e-6, 101)
    base = np.where(time < 0.5e-6, early, late)
    current = edges.reversed_base_current(time, base, np.full_like(time, 1e-3), 0, np.inf)
    assert current == pytest.approx(9e-6)


def test_dead_divider_fails():
    time = np.linspace(0, 1e-6, 11)
    ones = np.ones_like(time)
    with pytest.raises(MeasureError, match="divider"):
        edges.reversed_base_fraction(time, -ones * 1e-6, ones * 1e-3, ones * 0.0, 0, np.inf)


# ------------------------------------------------------------------------------
# Whole record
# ------------------------------------------------------------------------------

def record_columns(q1_fall=1.2, q2r_current=95e-6):
    time = np.linspace(0, 7e-6, 7001)
    on = (time > RISE) & (time < FALL)
    columns = {"time": time}
    for name, current, collector, emitter in edges.DEVICES:
        columns[current] = np.where(on, 2e-3, 0.0)
    columns["ic_q2r"] = np.where(on, q2r_current, 0.0)
    columns["ib_q3"] = np.where(on, -30e-6, 0.0)
    columns["ib_q1"] = np.where(on, np.where(time < 2e-6, -9e-6, 4e-6), 0.0)
    columns["ib_q1r"] = np.where(on, 0.4e-6, 0.0)
    columns["i_divider"] = np.full_like(time, 1e-3)
    for column in edges_bench.VOLTAGES:
        columns[column] = np.zeros_like(time)
    columns["v_c1"] = np.ones_like(time)
    columns["v_b1"] = np.full_like(time, 1.1)
    # Q1 conducts through the fall edge for 10 ns at its fall figure
    late = (time >= FALL) & (time < FALL + 10e-9)
    columns["ic_q1"] = np.where(on | late, 2e-3, 0.0)
    columns["v_c1"] = np.where(late, q1_fall, columns["v_c1"])
    columns["v_c3"] = np.full_like(time, 2.0)
    columns["v_c2"] = np.full_like(time, 0.5)
    return columns


def figures_of(cli, path):
    status, figures, err = cli(edges.main, ["--file", path, "--rise", RISE, "--fall", FALL,
                                            "--settled", SETTLED])
    assert status == 0, err
    return figures


def test_record_gives_every_figure(tmp_path, cli):
    path = write_wrdata(tmp_path / "edges.dat", record_columns())
    figures = figures_of(cli, path)
    assert figures["vce_rise_q1_v"] == pytest.approx(1.0)
    assert figures["vce_fall_q1_v"] == pytest.approx(1.2)
    assert figures["vce_rise_q3_v"] == pytest.approx(1.5)
    assert figures["vce_rise_q2_v"] == pytest.approx(0.5)
    # Q2r never passes 0.1 mA, so it has no interval
    assert figures["vce_rise_q2r_v"] == 0.0
    assert figures["ic_peak_q2r_ma"] == pytest.approx(0.095)
    # 30 uA reversed against 1 mA, times 15
    assert figures["q3_reverse_base_share"] == pytest.approx(0.45)
    assert figures["ib_reverse_q1_ua"] == pytest.approx(9.0)
    assert figures["ib_reverse_q1r_ua"] == 0.0
    assert figures["vce_dc_q1_v"] == pytest.approx(1.0)
    assert figures["vbc_dc_q1_v"] == pytest.approx(0.1)


def test_missing_column_fails(tmp_path, cli):
    columns = record_columns()
    del columns["ib_q3"]
    path = write_wrdata(tmp_path / "edges.dat", columns)
    status, _, err = cli(edges.main, ["--file", path, "--rise", RISE, "--fall", FALL,
                                      "--settled", SETTLED])
    assert status == 1 and "ib_q3" in err


def test_record_ending_before_the_fall_fails(tmp_path, cli):
    columns = {name: values[:4000] for name, values in record_columns().items()}
    path = write_wrdata(tmp_path / "edges.dat", columns)
    status, _, err = cli(edges.main, ["--file", path, "--rise", RISE, "--fall", FALL,
                                      "--settled", SETTLED])
    assert status == 1 and "before the falling edge" in err


def test_garbled_record_fails(tmp_path, cli):
    path = write_wrdata(tmp_path / "edges.dat", record_columns())
    replace_value(path, 10, 3, "1.2.3")
    status, _, _ = cli(edges.main, ["--file", path, "--rise", RISE, "--fall", FALL,
                                    "--settled", SETTLED])
    assert status == 1


def test_reading_outside_the_edges_fails(tmp_path, cli):
    path = write_wrdata(tmp_path / "edges.dat", record_columns())
    status, _, err = cli(edges.main, ["--file", path, "--rise", RISE, "--fall", FALL,
                                      "--settled", 6e-6])
    assert status == 1 and "between the two edges" in err


# ------------------------------------------------------------------------------
# Sense sources in the flat netlist
# ------------------------------------------------------------------------------

def test_senses_take_each_device_group():
    netlist = read_netlist(CASES / "edges_flat.spice")
    sources = edges_bench.add_senses(netlist)
    nets = {device.name: device.nets for device in netlist.devices()}
    assert nets["X1"][0] == nets["X2"][0] == "xpair_c1_q1"
    assert nets["X3"][0] == "xbias_c1r"
    assert [nets[f"X{index}"][0] for index in range(5, 10)] == ["c2_q2"] * 5
    assert nets["X10"][:2] == nets["X11"][:2] == ["c3_q3", "xcasc_b3_base_q3"]
    assert nets["X1"][1] == nets["X2"][1] == "xpair_b1_base_q1"
    assert nets["X12"][1] == "xbias_b1r_base_q1r"
    assert nets["X16"][0] == "vcc_divider" and nets["X18"][0] == "vcc"
    assert nets["X19"][0] == "vcc"
    assert "Vsense_q1 xpair_c1 xpair_c1_q1 dc 0" in netlist.elements
    assert set(sources) == {name for name, *_ in edges_bench.SENSES}


def test_missing_device_fails():
    netlist = read_netlist(CASES / "edges_flat.spice")
    netlist.elements = [element for element in netlist.elements
                        if getattr(element, "name", None) != "X13"]
    with pytest.raises(MeasureError, match="q2r"):
        edges_bench.add_senses(netlist)


def test_wrong_device_count_fails():
    netlist = read_netlist(CASES / "edges_flat.spice")
    netlist.elements = [element for element in netlist.elements
                        if getattr(element, "name", None) != "X9"]
    with pytest.raises(MeasureError, match="sense q2: 4"):
        edges_bench.add_senses(netlist)
