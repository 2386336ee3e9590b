# ==============================================================================
# test_density.py    resistor current density at P1dB
# ==============================================================================
import math

import numpy as np
import pytest

from bench import density
from conftest import ROOT, replace_value, write_wrdata
from measure.flat_netlist import Device, parse_netlist, read_netlist
from measure.signals import MeasureError, read_wrdata

CASES    = ROOT / "tests" / "cases"

FREQ     = 2e9
SAMPLE   = 1 / (16 * FREQ)
STEP     = 120e-9
MEASURE  = 40e-9
PER_STEP = round(STEP / SAMPLE)
STEPS    = 8

# Voltage gain per step, 2 dB apart in drive. Compression is 0.5 dB at step 5
# and 1.5 dB at step 6, so P1dB lies half way between them.
GAINS_DB = [12.0, 12.0, 12.0, 12.0, 11.5, 10.5, 9.0, 8.0]
BELOW    = 4


def flat_case(name="density_flat.spice"):
    return read_netlist(CASES / name)


def nets_of(netlist):
    return {device.name: list(device.nets) for device in netlist.devices()}


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def levels():
    return [0.02 * 10 ** (2 * index / 20) for index in range(STEPS)]


def dbm(peak):
    return 10 * math.log10(peak ** 2 / (2 * 50.0) / 1e-3)


def sweep(currents, steps=STEPS, gains_db=GAINS_DB):
    """Stepped sweep with, per sense column, a (DC, peak) pair of each step in A."""
    time = np.arange(steps * PER_STEP + 1) * SAMPLE
    step_index = np.minimum(np.arange(time.size) // PER_STEP, steps - 1)
    src = np.asarray(levels()[:steps])[step_index] * np.cos(2 * np.pi * FREQ * time)
    gains = 10 ** (np.asarray(gains_db[:steps]) / 20)
    columns = {"time": time, "src": src, "out": gains[step_index] * src / 2}
    for name, steps_of in currents.items():
        dc, peak = (np.asarray(part, dtype=float)[step_index] for part in zip(*steps_of))
        columns[name] = dc + peak * np.sin(2 * np.pi * FREQ * time + 0.3)
    return columns


def rms(dc, peak):
    return math.sqrt(dc ** 2 + peak ** 2 / 2)


def sense(name, width, group=None):
    return density.Sense(name, group or name, f"X{name}", width, f"i_{name}")


# The values below are distinct at every step, so a wrong step or window shows.
RF_STEPS  = [(0.0, 1e-3 * (1 + index)) for index in range(STEPS)]
RC1_STEPS = [(4e-3 + 0.1e-3 * index, 2e-3 + 0.5e-3 * index) for index in range(STEPS)]


def at_p1db(steps_of):
    below, above = (rms(*steps_of[index]) for index in (BELOW, BELOW + 1))
    return (below + above) / 2


# ------------------------------------------------------------------------------
# RMS, interpolation, worst
# ------------------------------------------------------------------------------

def test_rms_of_dc_and_sine():
    # 3 mA DC and a 4 mA peak sine: sqrt(3^2 + 4^2 / 2) = 4.1231 mA
    time = np.arange(3 * PER_STEP) * SAMPLE
    current = 3e-3 + 4e-3 * np.sin(2 * np.pi * FREQ * time + 1.0)
    per_window = round(MEASURE / SAMPLE)
    values = density.window_rms(current, PER_STEP, per_window, 3)
    assert values == pytest.approx([math.sqrt(17) * 1e-3] * 3, rel=1e-9)


def test_rms_reads_only_the_window():
    per_window = round(MEASURE / SAMPLE)
    current = np.full(2 * PER_STEP, 5.0)
    current[PER_STEP - per_window:PER_STEP] = -2.0
    current[2 * PER_STEP - per_window:] = 1.0
    assert density.window_rms(current, PER_STEP, per_window, 2) == pytest.approx([2.0, 1.0])


def test_rms_of_a_short_current_fails():
    with pytest.raises(MeasureError, match="3 steps need"):
        density.window_rms(np.ones(2 * PER_STEP), PER_STEP, 10, 3)


@pytest.mark.parametrize("values, expected", [
    ([1.0, 3.0, 7.0, 8.0], 4.0),
    ([8.0, 7.0, 3.0, 1.0], 6.0),
])
def test_interpolation_between_the_bracketing_steps(values, expected):
    assert density.at_power([0.0, 2.0, 4.0, 6.0], values, 2.5) == pytest.approx(expected)


def test_interpolation_on_a_step_gives_its_value():
    assert density.at_power([0.0, 2.0, 4.0], [5.0, 9.0, 2.0], 2.0) == pytest.approx(9.0)
    assert density.at_power([0.0, 2.0, 4.0], [5.0, 9.0, 2.0], 0.0) == pytest.approx(5.0)


@pytest.mark.parametrize("power", [-0.1, 4.1])
def test_power_outside_the_steps_fails(power):
    with pytest.raises(MeasureError, match="outside the steps"):
        density.at_power([0.0, 2.0, 4.0], [5.0, 9.0, 2.0], power)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_ballast_in_both_orders(order):
    values = {"ballast1": 0.31, "ballast2": 0.52, "ballast3": 0.44}
    assert density.worst(dict(list(values.items())[::order])) == ("ballast2", 0.52)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_ballast_current_is_that_of_the_worst_density(order):
    # 1.5 mA in 3 um is 0.5 mA/um, worse than 2.4 mA in 6 um at 0.4 mA/um.
    senses = [sense("ballast1", 3.0, "ballast"), sense("ballast2", 6.0, "ballast")][::order]
    rms_ma = {"ballast1": 1.5, "ballast2": 2.4}
    densities = {"ballast1": 0.5, "ballast2": 0.4}
    figures = dict(density.figures_of(senses, 10.0, rms_ma, densities))
    assert figures == {"ballast_ma_um": 0.5, "op1db_dbm": 10.0, "ballast_rms_ma": 1.5}


# ------------------------------------------------------------------------------
# Records at P1dB
# ------------------------------------------------------------------------------

def write_sweep(path, columns):
    return read_wrdata(write_wrdata(path, columns))


def test_density_at_p1db(tmp_path):
    record = write_sweep(tmp_path / "p1db.dat", sweep({"i_rf": RF_STEPS, "i_rc1": RC1_STEPS}))
    senses = [sense("rf", 4.0), sense("rc1", 3.0)]
    op1db, rms_ma, densities = density.analyse(record, senses)

    input_p1db = dbm(levels()[BELOW] / 2) + 1.0
    assert op1db == pytest.approx(input_p1db + 11.0, abs=1e-3)
    assert rms_ma["rf"] == pytest.approx(1e3 * at_p1db(RF_STEPS), rel=1e-6)
    assert rms_ma["rc1"] == pytest.approx(1e3 * at_p1db(RC1_STEPS), rel=1e-6)
    assert densities["rf"] == pytest.approx(1e3 * at_p1db(RF_STEPS) / 4.0, rel=1e-6)
    assert densities["rc1"] == pytest.approx(1e3 * at_p1db(RC1_STEPS) / 3.0, rel=1e-6)


def test_no_compression_fails(tmp_path):
    gains_db = [12.0, 12.0, 12.0, 11.9, 11.8, 11.6, 11.4, 11.1]
    record = write_sweep(tmp_path / "p1db.dat", sweep({"i_rf": RF_STEPS}, gains_db=gains_db))
    with pytest.raises(MeasureError, match="compression reaches only"):
        density.analyse(record, [sense("rf", 4.0)])


def test_missing_sense_current_fails(tmp_path):
    record = write_sweep(tmp_path / "p1db.dat", sweep({"i_rf": RF_STEPS}))
    with pytest.raises(MeasureError, match="no column 'i_rc1'"):
        density.analyse(record, [sense("rf", 4.0), sense("rc1", 3.0)])


def test_silent_sense_current_fails(tmp_path):
    record = write_sweep(tmp_path / "p1db.dat", sweep({"i_rf": [(0.0, 0.0)] * STEPS}))
    with pytest.raises(MeasureError, match="i_rf carries no current"):
        density.analyse(record, [sense("rf", 4.0)])


def test_short_record_fails(tmp_path):
    record = write_sweep(tmp_path / "p1db.dat", sweep({"i_rf": RF_STEPS}, steps=STEPS - 1))
    with pytest.raises(MeasureError, match="7 complete steps, the drive has 8"):
        density.analyse(record, [sense("rf", 4.0)])


def test_garbled_record_fails(tmp_path):
    path = write_wrdata(tmp_path / "p1db.dat", sweep({"i_rf": RF_STEPS}))
    replace_value(path, 5000, 3, "1.2e-0x")
    with pytest.raises(MeasureError, match="1.2e-0x"):
        read_wrdata(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_wrdata(tmp_path / "p1db.dat")


# ------------------------------------------------------------------------------
# Resistors in the flat netlist
# ------------------------------------------------------------------------------

def test_every_judged_resistor_is_found_with_its_width():
    senses = density.insert_senses(flat_case())
    assert [(item.name, item.device, item.width_um) for item in senses] == [
        ("rf",       "X5",  4.0),
        ("rout",     "X21", 20.0),
        ("ballast1", "X0",  3.0),
        ("ballast2", "X1",  3.0),
        ("ballast3", "X10", 3.0),
        ("ballast4", "X17", 3.0),
        ("ballast5", "X48", 3.0),
        ("r1",       "X22", 4.0),
        ("rc1",      "X15", 3.0),
    ]


def test_sense_sources_go_in_series_and_nothing_else_moves():
    netlist = flat_case()
    before = nets_of(netlist)
    density.insert_senses(netlist)
    after = nets_of(netlist)

    moved = {
        "X5":  ["in", "c3_sense", "gnd"],
        "X21": ["out_sense", "c3", "gnd"],
        "X0":  ["emitter", "xpair_e2_sense", "gnd"],
        "X1":  ["xpair_e2_sense2", "emitter_", "gnd"],
        "X10": ["emitter____", "xpair_e2_sense3", "gnd"],
        "X17": ["emitter___", "xpair_e2_sense4", "gnd"],
        "X48": ["emitter__", "xpair_e2_sense5", "gnd"],
        "X22": ["xpair_e1_sense", "gnd", "gnd"],
        "X15": ["feed", "xpair_c1_sense", "gnd"],
    }
    for name, nets in after.items():
        assert nets == moved.get(name, before[name]), name

    sources = [element.split() for element in netlist.elements
               if not isinstance(element, Device) and element.startswith("V")]
    assert sources[0] == ["Vsense_rf", "c3", "c3_sense", "dc", "0"]
    assert sources[-1] == ["Vsense_rc1", "xpair_c1", "xpair_c1_sense", "dc", "0"]
    assert len(sources) == 9 and len(netlist.notes) == 9


def case_text(name="density_flat.spice"):
    return (CASES / name).read_text()


def test_missing_ballast_fails():
    with pytest.raises(MeasureError, match="ballast: expected 5 rsil between xpair_e2 and an "
                                           "npn13g2 emitter .* found X0, X1, X10, X48$"):
        density.insert_senses(flat_case("density_missing.spice"))


def test_ballast_on_a_net_that_is_no_emitter_is_not_counted():
    netlist = parse_netlist(case_text().replace("X70 net_12_3", "X70 emitter_"), "sixth")
    with pytest.raises(MeasureError, match="expected 5 rsil .* found X0, X1, X10, X17, X48, X70"):
        density.insert_senses(netlist)


def test_resistor_of_another_material_fails():
    text = case_text().replace("X15 feed xpair_c1 gnd rsil", "X15 feed xpair_c1 gnd rppd")
    with pytest.raises(MeasureError, match=r"rc1: expected 1 rsil between xpair_c1 and feed .*"
                                           r"found none \(rppd X15 on the same nets\)"):
        density.insert_senses(parse_netlist(text, "rppd feed"))


def test_resistor_found_twice_fails():
    text = case_text().replace("X22 xpair_e1", "X99 c3 in gnd rppd l=3.9u w=4u b=0\nX22 xpair_e1")
    with pytest.raises(MeasureError, match="rf: expected 1 rppd between c3 and in .* found X5, X99"):
        density.insert_senses(parse_netlist(text, "twice"))


def test_unnamed_net_is_told():
    netlist = parse_netlist(case_text().replace(" c3 ", " net_161_41 "), "unnamed")
    with pytest.raises(MeasureError, match=r"rf: expected 1 rppd between c3 and in .*"
                                           r"found none \(no net c3 in it\)"):
        density.insert_senses(netlist)


def test_nothing_moves_before_every_resistor_is_found():
    netlist = parse_netlist(case_text().replace("X15 feed xpair_c1 gnd rsil l=78.6u w=3u\n", ""),
                            "no feed")
    before = netlist.text()
    with pytest.raises(MeasureError, match="rc1"):
        density.insert_senses(netlist)
    assert netlist.text() == before


@pytest.mark.parametrize("width, expected", [("w=4u", 4.0), ("w=4e-6", 4.0), ("W=0.5U", 0.5),
                                             ("w=2.5e-3m", 2.5)])
def test_width_from_the_device_line(width, expected):
    device = Device(["X1", "a", "b", "gnd", "rsil", "l=2u", width])
    assert density.width_um(device) == pytest.approx(expected)


@pytest.mark.parametrize("parameters, message", [
    (["l=2u"],                 "expected one w="),
    (["w=2u", "w=3u"],         "expected one w="),
    (["w=4uu"],                "'4uu' is not a number"),
    (["w=0"],                  "not positive"),
])
def test_width_that_cannot_be_read_fails(parameters, message):
    device = Device(["X1", "a", "b", "gnd", "rsil", *parameters])
    with pytest.raises(MeasureError, match=message):
        density.width_um(device)


# ------------------------------------------------------------------------------
# Q3 base and divider senses
# ------------------------------------------------------------------------------

def test_both_q3_bases_and_the_divider_top_are_sensed():
    netlist = flat_case()
    columns = density.insert_terminal_senses(netlist)
    assert columns == [("ib_q3", "i(v.xdut.vsense_ib_q3)"),
                       ("i_divider", "i(v.xdut.vsense_i_divider)"),
                       ("v_b3", "v(xdut.xcasc_b3)")]
    nets = nets_of(netlist)
    assert nets["X58"][1] == nets["X59"][1] == "xcasc_b3_ib_q3"
    assert nets["X50"] == ["vcc_i_divider", "xcasc_b3", "gnd"]
    assert nets["X51"] == ["xcasc_b3", "xcasc_foot", "gnd"]
    assert "Vsense_ib_q3 xcasc_b3 xcasc_b3_ib_q3 dc 0" in netlist.elements
    assert "Vsense_i_divider vcc vcc_i_divider dc 0" in netlist.elements


def test_one_q3_base_alone_fails():
    text = case_text().replace("X59 c3 xcasc_b3 c2 gnd npn13g2 nx=10\n", "")
    with pytest.raises(MeasureError, match="sense ib_q3: 1 npn13g2 terminals on xcasc_b3, "
                                           "expected 2"):
        density.insert_terminal_senses(parse_netlist(text, "one q3"))


def test_missing_divider_fails():
    text = case_text().replace("X50 vcc xcasc_b3", "X50 vcc net_7")
    with pytest.raises(MeasureError, match="sense i_divider: no rppd terminal on net vcc "
                                           "touching xcasc_b3"):
        density.insert_terminal_senses(parse_netlist(text, "no divider"))


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def test_deck_saves_and_writes_every_sense_current(tmp_path):
    netlist = flat_case()
    senses = density.insert_senses(netlist)
    extra = density.insert_terminal_senses(netlist)
    lines = density.density_deck(tmp_path / "header.spice", tmp_path / "rewired.spice",
                                 senses, extra=extra).splitlines()
    assert lines[1:3] == [f".include {tmp_path / 'header.spice'}",
                          f".include {tmp_path / 'rewired.spice'}"]
    assert lines[lines.index(".control") + 1] == "set num_threads=1"

    save = next(line for line in lines if line.startswith("save "))
    assert lines[lines.index(save) + 1].startswith("tran 5p 960n")
    assert "v(xdut.xpair_c1)" in save and "v(xdut.xbias_e2r)" in save
    assert "i(v.xdut.vsense_ballast5)" in save
    assert "i(v.xdut.vsense_ib_q3)" in save and "v(xdut.xcasc_b3)" in save
    assert not any("xdut.xpair." in line or "xdut.xbias." in line for line in lines)

    linearize = lines.index(next(line for line in lines if line.startswith("linearize ")))
    assert lines[linearize + 2] == "+ " + " ".join(
        [f"i(v.xdut.vsense_{item.name})" for item in senses]
        + ["i(v.xdut.vsense_ib_q3)", "i(v.xdut.vsense_i_divider)", "v(xdut.xcasc_b3)"])
    assert "let i_rc1 = i(v.xdut.vsense_rc1)" in lines
    assert "let i_divider = i(v.xdut.vsense_i_divider)" in lines
    assert "let v_b3 = v(xdut.xcasc_b3)" in lines
    wrdata = next(line for line in lines if line.startswith("wrdata "))
    assert wrdata.split()[:3] == ["wrdata", "p1db.dat", "src"]
    assert wrdata.split()[-12:] == [item.column for item in senses] + ["ib_q3", "i_divider",
                                                                      "v_b3"]


def test_deck_without_a_wrdata_line_fails(tmp_path):
    deck = tmp_path / "p1db.sp"
    deck.write_text("\n".join(line for line in density.P1DB_DECK.read_text().splitlines()
                              if not line.startswith("wrdata")))
    with pytest.raises(MeasureError, match="expected one 'wrdata' line, found 0"):
        density.density_deck(tmp_path / "h", tmp_path / "n", [sense("rf", 4.0)], deck)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

@pytest.fixture
def header(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text("* tt\n.temp 27\n.param vdd=2.5\n")
    return path


def test_command_needs_its_settings(cli, monkeypatch):
    for variable in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"):
        monkeypatch.delenv(variable, raising=False)
    status, _, err = cli(density.main, [])
    assert status == 1 and "set SIGNOFF_NETLIST" in err


def test_command_fails_on_a_missing_resistor_before_simulating(cli, tmp_path, header):
    status, _, err = cli(density.main, ["--netlist", CASES / "density_missing.spice",
                                        "--header", header, "--dir", tmp_path])
    assert status == 1 and "ballast: expected 5 rsil" in err
    assert not (tmp_path / "density.sp").exists()


def test_command_fails_on_a_hierarchical_netlist(cli, tmp_path, header):
    status, _, err = cli(density.main, ["--netlist", CASES / "inductance_hierarchical.spice",
                                        "--header", header, "--dir", tmp_path])
    assert status == 1 and "flat extracted netlist" in err


def test_command_prints_every_density(cli, tmp_path, header, monkeypatch):
    """The simulation is replaced by a record of known currents in every sense source."""
    steps_of = {"i_rf": RF_STEPS, "i_rc1": RC1_STEPS, "i_rout": RC1_STEPS, "i_r1": RF_STEPS}
    ballast = [[(0.0, scale * 1e-3 * (1 + index)) for index in range(STEPS)]
               for scale in (1.0, 1.3, 1.1, 0.9, 1.2)]
    steps_of.update({f"i_ballast{number}": steps for number, steps in enumerate(ballast, 1)})
    # A 2 mA displacement current rides on a reversed 30 uA base current at P1dB.
    steps_of.update({"ib_q3": [(5e-6 - 7e-6 * index, 2e-3) for index in range(STEPS)],
                     "i_divider": [(1.0e-3 + 2e-5 * index, 0.0) for index in range(STEPS)],
                     "v_b3": [(1.9 - 0.01 * index, 0.05) for index in range(STEPS)]})

    def simulated(folder, name, deck, record):
        (folder / f"{name}.sp").write_text(deck)
        return write_wrdata(folder / record, sweep(steps_of))

    monkeypatch.setattr(density, "run_deck", simulated)
    status, figures, err = cli(density.main, ["--netlist", CASES / "density_flat.spice",
                                              "--header", header, "--dir", tmp_path])
    assert status == 0, err
    assert list(figures) == ["rf_ma_um", "rout_ma_um", "ballast_ma_um", "r1_ma_um", "rc1_ma_um",
                             "op1db_dbm", "rf_rms_ma", "rout_rms_ma", "ballast_rms_ma",
                             "r1_rms_ma", "rc1_rms_ma", "q3_base_share", "q3_base_ua",
                             "divider_ma", "b3_shift_mv", "q3_base_pin_dbm"]
    assert figures["rf_ma_um"] == pytest.approx(1e3 * at_p1db(RF_STEPS) / 4.0, abs=1e-4)
    assert figures["rout_ma_um"] == pytest.approx(1e3 * at_p1db(RC1_STEPS) / 20.0, abs=1e-4)
    assert figures["ballast_ma_um"] == pytest.approx(1e3 * at_p1db(ballast[1]) / 3.0, abs=1e-4)
    assert figures["r1_ma_um"] == pytest.approx(1e3 * at_p1db(RF_STEPS) / 4.0, abs=1e-4)
    assert figures["rc1_ma_um"] == pytest.approx(1e3 * at_p1db(RC1_STEPS) / 3.0, abs=1e-4)
    assert figures["ballast_rms_ma"] == pytest.approx(1e3 * at_p1db(ballast[1]), abs=1e-4)
    # P1dB lies half way between steps 5 and 6, and either may be the nearer.
    powers = [dbm(level / 2) for level in levels()]
    step = min(range(STEPS), key=lambda index: abs(powers[index] - figures["q3_base_pin_dbm"]))
    assert step in (BELOW, BELOW + 1)
    assert figures["q3_base_pin_dbm"] == pytest.approx(powers[step], abs=1e-3)
    assert figures["q3_base_ua"] == pytest.approx(5.0 - 7.0 * step, abs=1e-3)
    assert figures["q3_base_share"] == pytest.approx(
        15 * (5e-6 - 7e-6 * step) / (1.0e-3 + 2e-5 * step), abs=1e-3)
    assert figures["b3_shift_mv"] == pytest.approx(-10.0 * step, abs=1e-3)
    assert (tmp_path / "gain_block_density.spice").exists()
    assert "i(v.xdut.vsense_rc1)" in (tmp_path / "density.sp").read_text()
