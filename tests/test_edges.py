# ==============================================================================
# test_edges.py    edge peaks, reversed base current, drives and sense rewiring
# ==============================================================================
import shutil
import subprocess

import numpy as np
import pytest

from bench import edges as edges_bench
from conftest import ROOT, replace_value, write_wrdata
from measure import edges
from measure.flat_netlist import read_netlist
from measure.signals import MeasureError, read_wrdata

CASES = ROOT / "tests" / "cases"

RISE, FALL, SETTLED, STOP = 1e-6, 15e-6, 14.9e-6, 17e-6


# ------------------------------------------------------------------------------
# Thresholds
# ------------------------------------------------------------------------------

def test_emitter_counts_of_the_circuit():
    emitters = {device.name: device.emitters for device in edges.DEVICES}
    assert emitters == {"q1": 20, "q2": 50, "q3": 20, "q1r": 1, "q2r": 1}


def test_threshold_is_the_lower_of_device_and_emitter_current():
    for device in edges.DEVICES:
        expected = min(edges.DEVICE_CURRENT, edges.EMITTER_CURRENT * device.emitters)
        assert device.threshold == pytest.approx(expected, rel=1e-12), device.name
    assert edges.BY_NAME["q2r"].threshold == pytest.approx(5e-6)
    assert edges.BY_NAME["q2"].threshold == pytest.approx(1e-4)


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
    assert edges.peak_vce(time, vce, current, 0, 2e-6, 1e-4) == pytest.approx(2.459, abs=2e-3)
    # 5 uA is passed at 0.50125 us, where Vce is 2.5 - 5 uA x 410 ohm
    assert edges.peak_vce(time, vce, current, 0, 2e-6, 5e-6) == pytest.approx(2.498, abs=2e-3)


def test_higher_vce_at_no_current_is_ignored():
    time, vce, current = ramp()
    vce = vce.copy()
    vce[time < 0.5e-6] = 3.3
    assert edges.peak_vce(time, vce, current, 0, 2e-6, 1e-4) == pytest.approx(2.459, abs=2e-3)


def test_device_that_never_conducts_fails():
    time, vce, current = ramp()
    with pytest.raises(MeasureError, match="Q2r never carries 100 uA"):
        edges.peak_vce(time, vce, current * 0.02, 0, 2e-6, 1e-4, "Q2r")
    # the same device passes 5 uA where the unscaled ramp is at 250 uA
    peak = edges.peak_vce(time, vce, current * 0.02, 0, 2e-6, 5e-6)
    assert peak == pytest.approx(2.5 - 250e-6 * 410.0, abs=2e-3)


@pytest.mark.parametrize("first, second", [(1.3, 1.2), (1.2, 1.3)])
def test_each_window_gets_its_own_peak(first, second):
    time = np.linspace(0, 2e-6, 201)
    current = np.full_like(time, 1e-3)
    vce = np.where(time < 1e-6, first, second)
    assert edges.peak_vce(time, vce, current, 0, 1e-6, 1e-4) == first
    assert edges.peak_vce(time, vce, current, 1e-6, np.inf, 1e-4) == second


def test_empty_window_fails():
    time, vce, current = ramp()
    with pytest.raises(MeasureError, match="empty"):
        edges.peak_vce(time, vce, current, 1e-6, 1e-6, 1e-4)
    with pytest.raises(MeasureError, match="no sample"):
        edges.peak_vce(time, vce, current, 3e-6, 4e-6, 1e-4)


# ------------------------------------------------------------------------------
# Reversed base current
# ------------------------------------------------------------------------------

def test_reversed_base_current_over_the_divider():
    time = np.linspace(0, 1e-6, 101)
    collector = np.full_like(time, 5e-3)
    divider = np.full_like(time, 1e-3)
    base = np.where(time > 0.5e-6, -20e-6, 10e-6)
    # 20 uA reversed against 1 mA of divider current
    share = edges.reversed_base_fraction(time, base, collector, divider, 0, np.inf, 1e-4)
    assert share == pytest.approx(0.02, rel=1e-9)


def test_forward_base_current_reads_zero():
    time = np.linspace(0, 1e-6, 101)
    ones = np.ones_like(time)
    share = edges.reversed_base_fraction(time, 10e-6 * ones, 5e-3 * ones, 1e-3 * ones,
                                         0, np.inf, 1e-4)
    assert share == 0.0


def test_reversal_without_collector_current_is_ignored():
    time = np.linspace(0, 1e-6, 101)
    collector = np.where(time > 0.5e-6, 5e-3, 1e-6)
    base = np.where(time > 0.5e-6, -5e-6, -50e-6)
    share = edges.reversed_base_fraction(time, base, collector, np.full_like(time, 1e-3),
                                         0, np.inf, 1e-4)
    assert share == pytest.approx(0.005, rel=1e-9)


@pytest.mark.parametrize("early, late", [(-9e-6, -3e-6), (-3e-6, -9e-6)])
def test_largest_reversed_base_current_in_either_order(early, late):
    time = np.linspace(0, 1e-6, 101)
    base = np.where(time < 0.5e-6, early, late)
    current = edges.reversed_base_current(time, base, np.full_like(time, 1e-3), 0, np.inf,
                                          1e-4)
    assert current == pytest.approx(9e-6)


def test_reversal_of_a_device_that_never_conducts_fails():
    time = np.linspace(0, 1e-6, 101)
    ones = np.ones_like(time)
    with pytest.raises(MeasureError, match="Q1r never carries"):
        edges.reversed_base_current(time, -ones * 1e-6, ones * 4e-6, 0, np.inf, 5e-6, "Q1r")
    with pytest.raises(MeasureError, match="Q3 never carries"):
        edges.reversed_base_fraction(time, -ones * 1e-6, ones * 9e-5, ones * 1e-3,
                                     0, np.inf, 1e-4, "Q3")


def test_dead_divider_fails():
    time = np.linspace(0, 1e-6, 11)
    ones = np.ones_like(time)
    with pytest.raises(MeasureError, match="divider"):
        edges.reversed_base_fraction(time, -ones * 1e-6, ones * 1e-3, ones * 0.0, 0, np.inf,
                                     1e-4)


# ------------------------------------------------------------------------------
# Whole record
# ------------------------------------------------------------------------------

# Every device passes through five intervals on the edges. Below its threshold
# (first and last) it is given a Vce above either peak, which must be ignored.
#   name    settled  rise   fall   on        above     below
PROFILES = {
    "q1":  (0.79,    1.45,  1.30,  3.9e-3,   0.2e-3,   60e-6),
    "q2":  (1.08,    1.12,  1.55,  19e-3,    0.3e-3,   80e-6),
    "q3":  (1.21,    2.10,  1.95,  19e-3,    0.4e-3,   70e-6),
    "q1r": (0.83,    1.25,  1.62,  196e-6,   8e-6,     3e-6),
    "q2r": (0.97,    1.74,  1.58,  95e-6,    12e-6,    4e-6),
}
IGNORED_VCE = 2.9

# Distinct emitter levels, so that any column read in place of another shows
EMITTERS = {"v_e1": 0.88, "v_e2": 0.23, "v_e1r": 0.91, "v_e2r": 0.17}
BASE_Q1 = 1.70


def record_columns(profiles=PROFILES):
    time = np.linspace(0, STOP, 1701)
    segments = [
        ("below", (time >= RISE) & (time < RISE + 0.1e-6)),
        ("rise", (time >= RISE + 0.1e-6) & (time < RISE + 0.2e-6)),
        ("on", (time >= RISE + 0.2e-6) & (time < FALL)),
        ("fall", (time >= FALL) & (time < FALL + 0.1e-6)),
        ("tail", (time >= FALL + 0.1e-6) & (time < FALL + 0.2e-6)),
    ]
    vce, current = {}, {}
    for name, (settled, rise, fall, on, above, below) in profiles.items():
        levels = {"below": (IGNORED_VCE, below), "rise": (rise, above),
                  "on": (settled, on), "fall": (fall, above), "tail": (IGNORED_VCE, below)}
        vce[name] = np.full_like(time, 2.4 - 0.1 * len(vce))
        current[name] = np.zeros_like(time)
        for segment, mask in segments:
            vce[name][mask], current[name][mask] = levels[segment]

    columns = {"time": time}
    for device in edges.DEVICES:
        columns[device.current] = current[device.name]
    columns.update({column: np.full_like(time, value) for column, value in EMITTERS.items()})
    columns["v_c1"] = columns["v_e1"] + vce["q1"]
    columns["v_c2"] = columns["v_e2"] + vce["q2"]
    columns["v_c3"] = columns["v_c2"] + vce["q3"]
    columns["v_c1r"] = columns["v_e1r"] + vce["q1r"]
    columns["v_c2r"] = columns["v_e2r"] + vce["q2r"]
    columns["v_b1"] = np.full_like(time, BASE_Q1)

    on = (time >= RISE) & (time < FALL)
    # Q1 reverses by 20 uA below its threshold and by 9 uA above it, Q1r by
    # 0.7 uA at 8 uA, which only its own 5 uA threshold lets through
    below = segments[0][1]
    columns["ib_q1"] = np.where(below, -20e-6, np.where(on & (time < 2e-6), -9e-6, 4e-6))
    columns["ib_q1r"] = np.where(segments[1][1], -0.7e-6, 0.4e-6)
    columns["ib_q3"] = np.where(on, -30e-6, 0.0)
    columns["i_divider"] = np.full_like(time, 1e-3)
    return columns


def figures_of(cli, path, settled=SETTLED):
    status, figures, err = cli(edges.main, ["--file", path, "--rise", RISE, "--fall", FALL,
                                            "--settled", settled])
    assert status == 0, err
    return figures


@pytest.fixture
def record_figures(tmp_path, cli):
    return figures_of(cli, write_wrdata(tmp_path / "edges.dat", record_columns()))


@pytest.mark.parametrize("device", [device.name for device in edges.DEVICES])
def test_rise_and_fall_figures_of_each_device(record_figures, device):
    _, rise, fall, *_ = PROFILES[device]
    assert record_figures[f"vce_rise_{device}_v"] == pytest.approx(rise, abs=1e-9)
    assert record_figures[f"vce_fall_{device}_v"] == pytest.approx(fall, abs=1e-9)


def test_fall_figure_is_not_the_rise_figure(record_figures):
    # q1, q3 and q2r fall below their rise figure, q2 and q1r above it
    below = [name for name in PROFILES
             if record_figures[f"vce_fall_{name}_v"] < record_figures[f"vce_rise_{name}_v"]]
    assert below == ["q1", "q3", "q2r"]


def test_base_and_settled_figures(record_figures):
    # 30 uA reversed against 1 mA, times 15
    assert record_figures["q3_reverse_base_share"] == pytest.approx(0.45)
    assert record_figures["ib_reverse_q1_ua"] == pytest.approx(9.0)
    assert record_figures["ib_reverse_q1r_ua"] == pytest.approx(0.7)
    assert record_figures["vce_dc_q1_v"] == pytest.approx(0.79)
    assert record_figures["vbc_dc_q1_v"] == pytest.approx(BASE_Q1 - 0.88 - 0.79)
    assert record_figures["ic_peak_q2r_ma"] == pytest.approx(0.095)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_device_that_never_crosses_in_a_window_fails(tmp_path, cli, edge):
    columns = record_columns()
    # Q2r stays at 4 uA through one edge, under its 5 uA threshold
    time = columns["time"]
    window = (time >= RISE) & (time < FALL) if edge == "rise" else time >= FALL
    columns["ic_q2r"] = np.where(window, np.minimum(columns["ic_q2r"], 4e-6),
                                 columns["ic_q2r"])
    path = write_wrdata(tmp_path / "edges.dat", columns)
    status, _, err = cli(edges.main, ["--file", path, "--rise", RISE, "--fall", FALL,
                                      "--settled", SETTLED])
    assert status == 1 and f"Q2r on the {edge} edge never carries 5 uA" in err


def test_missing_column_fails(tmp_path, cli):
    columns = record_columns()
    del columns["ib_q3"]
    path = write_wrdata(tmp_path / "edges.dat", columns)
    status, _, err = cli(edges.main, ["--file", path, "--rise", RISE, "--fall", FALL,
                                      "--settled", SETTLED])
    assert status == 1 and "ib_q3" in err


def test_record_ending_before_the_fall_fails(tmp_path, cli):
    columns = {name: values[:1400] for name, values in record_columns().items()}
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
                                      "--settled", 16e-6])
    assert status == 1 and "between the two edges" in err


# ------------------------------------------------------------------------------
# Drives
# ------------------------------------------------------------------------------

def test_edge_drive_falls_after_the_header_has_settled():
    drive = edges_bench.DRIVES["edges"]
    assert (drive.rise, drive.fall, drive.settled, drive.stop) == (RISE, FALL, SETTLED, STOP)
    edges_bench.check_drive("edges", drive)


def test_source_lines_of_the_edge_drive():
    lines = edges_bench.source_lines(edges_bench.DRIVES["edges"])
    assert lines[0].split()[-1] == "{vdd}"
    assert lines[1].split() == ["Xref", "iref", "bench_reference"]
    assert " ".join(lines[2].split()[3:]) == ("pwl(0 0 1e-06 0 1.001e-06 {vdd} 1.5e-05 {vdd} "
                                             "1.5001e-05 0)")


@pytest.mark.parametrize("change, message", [
    (dict(settled=16e-6), "follow one another"),
    (dict(stop=14e-6), "follow one another"),
    (dict(enable=((1e-6, 0), (2e-6, 1))), "enable must start at 0 s"),
    (dict(supply=((0, 1), (2e-6, 0.5), (2e-6, 1))), "supply times must rise"),
    (dict(reference=((0, 1e-4), (1e-6, float("nan")))), "not finite"),
])
def test_malformed_drive_fails(change, message):
    drive = edges_bench.DRIVES["edges"]._replace(**change)
    with pytest.raises(MeasureError, match=message):
        edges_bench.check_drive("case", drive)


def test_unknown_drive_fails(cli, tmp_path):
    status, _, err = cli(edges_bench.main, ["--drive", "short_pulse", "--dir", tmp_path])
    assert status == 1 and "no drive short_pulse" in err


DRIVE_CASE = """\
* drive case    sources of a drive on resistive loads
.param vdd = 2.5
.include {models}
{sources}
Xen         en level        bench_enable
Ren         en 0            1g
Rreference  iref 0          10k
Rsupply     vcc 0           1k
.control
set wr_singlescale
set wr_vecnames
tran 10n 6u 0 10n
wrdata drive.dat v(vcc) v(en) v(iref)
.endc
.end
"""


def test_drive_sources_in_ngspice(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    # supply ramps to vdd over 1 us, enable high 2 us to 4 us at 0.8 vdd,
    # reference removed from 3 us to 5 us
    drive = edges_bench.Drive(
        rise=2e-6, fall=4e-6, settled=3.5e-6, windows=None, stop=6e-6,
        enable=((0, 0), (2e-6, 0), (2.001e-6, 0.8), (4e-6, 0.8), (4.001e-6, 0)),
        supply=((0, 0), (1e-6, 1)),
        reference=((0, 1e-4), (3e-6, 1e-4), (3.001e-6, 0), (5e-6, 0), (5.001e-6, 1e-4)))
    edges_bench.check_drive("case", drive)
    lines = edges_bench.source_lines(drive)
    deck = DRIVE_CASE.format(models=ROOT / "bench" / "bench_models.spice",
                             sources="\n".join(lines))
    (tmp_path / "drive.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "drive.sp"], cwd=tmp_path, capture_output=True,
                   timeout=60, check=True)
    record = read_wrdata(tmp_path / "drive.dat")
    time = record.column("time")

    def at(column, moment):
        return float(np.interp(moment, time, record.column(column)))

    assert at("v(vcc)", 0.5e-6) == pytest.approx(1.25, abs=1e-3)
    assert at("v(vcc)", 1.5e-6) == pytest.approx(2.5, abs=1e-3)
    assert at("v(en)", 1.5e-6) == pytest.approx(0.0, abs=1e-3)
    assert at("v(en)", 3e-6) == pytest.approx(2.0, abs=1e-3)
    assert at("v(en)", 4.5e-6) == pytest.approx(0.0, abs=1e-3)
    # 100 uA into 10 kohm beside the 1 Mohm leak from 2.5 V, then the leak alone
    leak = 2.5 * 10e3 / 1.01e6
    assert at("v(iref)", 2.5e-6) == pytest.approx(1.0 * 1e6 / 1.01e6 + leak, abs=1e-3)
    assert at("v(iref)", 4e-6) == pytest.approx(leak, abs=1e-3)
    assert at("v(iref)", 5.5e-6) == pytest.approx(1.0 * 1e6 / 1.01e6 + leak, abs=1e-3)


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


# ------------------------------------------------------------------------------
# Case drives read over windows
# ------------------------------------------------------------------------------

def case_figures_of(cli, path, windows):
    arguments = [value for window in windows for value in ("--window", *window)]
    return cli(edges.main, ["--file", path, *arguments])


def test_case_figures_take_the_worst_window(tmp_path, cli):
    path = write_wrdata(tmp_path / "edges.dat", record_columns())
    status, figures, err = case_figures_of(cli, path, [(RISE, FALL), (FALL, STOP)])
    assert status == 0, err
    assert set(figures) == {f"vce_{name}_v" for name in PROFILES} | {"q3_reverse_base_share"}
    for name, (_, rise, fall, *_) in PROFILES.items():
        assert figures[f"vce_{name}_v"] == pytest.approx(max(rise, fall), abs=1e-9), name
    assert figures["q3_reverse_base_share"] == pytest.approx(0.45)


def test_case_window_reads_its_own_span(tmp_path, cli):
    # from the steady part of the pulse on, the rise is left out
    path = write_wrdata(tmp_path / "edges.dat", record_columns())
    status, figures, err = case_figures_of(cli, path, [(5e-6, FALL), (FALL, STOP)])
    assert status == 0, err
    for name, (settled, _, fall, *_) in PROFILES.items():
        assert figures[f"vce_{name}_v"] == pytest.approx(max(settled, fall), abs=1e-9), name


def test_device_that_does_not_return_fails(tmp_path, cli):
    columns = record_columns()
    columns["ic_q3"] = np.where(columns["time"] >= FALL, 50e-6, columns["ic_q3"])
    path = write_wrdata(tmp_path / "edges.dat", columns)
    status, _, err = case_figures_of(cli, path, [(RISE, FALL), (FALL, STOP)])
    assert status == 1 and "Q3 from 15 us never carries 100 uA" in err


@pytest.mark.parametrize("windows, message", [
    ([(RISE, FALL), (14e-6, STOP)], "overlaps"),
    ([(FALL, FALL)], "empty"),
    ([(RISE, FALL), (FALL, 18e-6)], "before the last window ends"),
])
def test_bad_case_windows_fail(tmp_path, cli, windows, message):
    path = write_wrdata(tmp_path / "edges.dat", record_columns())
    status, _, err = case_figures_of(cli, path, windows)
    assert status == 1 and message in err


def test_windows_and_edges_together_fail(tmp_path, cli):
    path = write_wrdata(tmp_path / "edges.dat", record_columns())
    status, _, err = cli(edges.main, ["--file", path, "--window", RISE, FALL,
                                      "--rise", RISE])
    assert status == 1 and "not both" in err
    status, _, err = cli(edges.main, ["--file", path, "--rise", RISE, "--fall", FALL])
    assert status == 1 and "--settled" in err


def test_supply_dip_drive():
    drive = edges_bench.DRIVES["supply_dip"]
    edges_bench.check_drive("supply_dip", drive)
    points = [value for point in drive.supply for value in point]
    assert points == pytest.approx([0, 1, 12e-6, 1, 12.1e-6, 0, 13.1e-6, 0, 13.2e-6, 1],
                                   rel=1e-12, abs=1e-15)
    assert drive.reference is None
    # the pin is high from the rise to the end of the record
    assert drive.enable[-1] == (1e-6 + edges_bench.EDGE_TIME, 1)
    windows = [time for window in drive.windows for time in window]
    assert windows == pytest.approx([12e-6, 13.1e-6, 13.1e-6, drive.stop], rel=1e-12)


def test_reference_loss_drive():
    drive = edges_bench.DRIVES["reference_loss"]
    edges_bench.check_drive("reference_loss", drive)
    assert drive.supply == ((0, 1),)
    assert [current for _, current in drive.reference] == [1e-4, 1e-4, 0, 0, 1e-4]
    assert [time for time, _ in drive.reference][1:4:2] == [14e-6, 20e-6]
    assert drive.windows == ((14e-6, 20e-6), (20e-6, 26e-6))
    lines = edges_bench.source_lines(drive)
    assert lines[1:4] == ["Vreference  reference 0     2.5",
                          "Ireference  reference iref  pwl(0 0.0001 1.4e-05 0.0001 "
                          "1.4001e-05 0 2e-05 0 2.0001e-05 0.0001)",
                          "Rleak       reference iref  1meg"]


@pytest.mark.parametrize("change, message", [
    (dict(windows=((14e-6, 12e-6),)), "follow one another"),
    (dict(windows=((12e-6, 14e-6), (13e-6, 15e-6))), "follow one another"),
    (dict(windows=((0.5e-6, 14e-6),)), "follow one another"),
    (dict(stop=19e-6), "follow one another"),
    (dict(settled=14e-6), "no fall or settled"),
])
def test_malformed_case_drive_fails(change, message):
    drive = edges_bench.DRIVES["supply_dip"]._replace(**change)
    with pytest.raises(MeasureError, match=message):
        edges_bench.check_drive("case", drive)


# ------------------------------------------------------------------------------
# MOS terminal probes
# ------------------------------------------------------------------------------

def test_mos_probes_read_ports_outside_the_cell():
    probes, ground = edges_bench.mos_probes(read_netlist(CASES / "mos_flat.spice"))
    assert ground == "gnd"
    assert probes["mos_vcc"] == "v(vcc)" and probes["mos_iref"] == "v(iref)"
    assert probes["mos_xsw_gate"] == "v(xdut.xsw_gate)"
    assert "mos_gnd" not in probes and "mos_xpair_c1" not in probes
    assert len(probes) == 10


def test_deck_saves_each_net_once():
    netlist = read_netlist(CASES / "edges_flat.spice")
    probes = {"mos_vcc": "v(vcc)", "mos_xbias_c2r": "v(xdut.xbias_c2r)"}
    deck = edges_bench.edges_deck("header.spice", "netlist.spice",
                                  edges_bench.add_senses(netlist),
                                  edges_bench.DRIVES["supply_dip"], "supply_dip", probes)
    lines = deck.splitlines()
    saves = next(line for line in lines if line.startswith("save ")).split()[1:]
    assert len(saves) == len(set(saves)) and "v(vcc)" in saves
    assert "let mos_xbias_c2r = v(xdut.xbias_c2r)" in lines
    assert "let v_c2r = v(xdut.xbias_c2r)" in lines
    assert "Xdut        in out iref en vcc 0 gain_block" in lines
    assert next(line for line in lines if line.startswith("wrdata")).endswith(
        "mos_vcc mos_xbias_c2r")
