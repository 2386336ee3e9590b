# ==============================================================================
# test_loop_gain.py    replica loop break and the loop gain command bench
# ==============================================================================
import os
import shutil

import pytest

from bench import loop_gain
from conftest import ROOT
from measure.flat_netlist import Device, Selector, read_netlist
from measure.signals import MeasureError

CASES = ROOT / "tests" / "cases"



def flat_case(name="loop_flat.spice"):
    return read_netlist(CASES / name)


def nets_of(netlist):
    return {device.name: list(device.nets) for device in netlist.devices()}


def other_lines(netlist):
    return [element for element in netlist.elements if not isinstance(element, Device)]


# ------------------------------------------------------------------------------
# Loop break
# ------------------------------------------------------------------------------

def test_only_the_q1r_base_moves():
    netlist = flat_case()
    before = nets_of(netlist)
    device, forward = loop_gain.break_loop(netlist)
    after = nets_of(netlist)

    assert device.name == "Xbias_XQ1r" and forward == "xbias_b1r_break"
    for name, nets in after.items():
        if name == "Xbias_XQ1r":
            assert nets == ["xbias_c1r", "xbias_b1r_break", "xbias_e1r", "gnd"]
        else:
            assert nets == before[name], name
    assert after["X19"] == ["xbias_b1r", "iref", "gnd"]


def test_sources_sit_across_the_break():
    netlist = flat_case()
    loop_gain.break_loop(netlist)
    sources = [line.split() for line in other_lines(netlist) if line[0] in "VI"]

    # Plus terminal on the Q1r base, so T = -v(xbias_b1r) / v(xbias_b1r_break)
    assert sources == [
        ["Vloop", "xbias_b1r_break", "xbias_b1r", "dc", "0", "ac", "1"],
        ["Iloop", "0", "xbias_b1r", "dc", "0", "ac", "0"],
    ]


def test_wiring_parameters_and_ports_stay():
    netlist = flat_case()
    wiring = other_lines(netlist)
    loop_gain.break_loop(netlist)
    assert other_lines(netlist)[:len(wiring)] == wiring
    assert len(other_lines(netlist)) == len(wiring) + 2
    assert netlist.ports == ["in", "out", "iref", "en", "vcc", "gnd"]

    text = netlist.text()
    assert "Xbias_XQ1r xbias_c1r xbias_b1r_break xbias_e1r gnd npn13g2 nx=1\n" in text
    assert "X19 xbias_b1r iref gnd rppd l=0.155m w=0.5u b=0\n" in text
    assert "Cw134 gnd xbias_b1r 1.16261e-14\n" in text
    assert text.startswith("* loop break: Xbias_XQ1r base moved from xbias_b1r to "
                           "xbias_b1r_break")
    assert text.rstrip().endswith(".ends gain_block")


def test_new_net_avoids_an_existing_name():
    text = (CASES / "loop_flat.spice").read_text()
    netlist = read_netlist(CASES / "loop_flat.spice")
    netlist.elements.append("Cw999 xbias_b1r_break gnd 1e-18")
    _, forward = loop_gain.break_loop(netlist)
    assert forward == "xbias_b1r_break2"
    assert "xbias_b1r_break2" not in text


def test_break_without_q1r_fails():
    netlist = flat_case()
    netlist.elements = [element for element in netlist.elements
                        if not (isinstance(element, Device) and element.name == "Xbias_XQ1r")]
    with pytest.raises(MeasureError, match="loop break: no npn13g2 terminal on net "
                                           "xbias_b1r in the subcircuit gain_block"):
        loop_gain.break_loop(netlist)


def test_break_on_a_collector_fails():
    netlist = flat_case()
    with pytest.raises(MeasureError, match="expected one npn13g2 base on net xbias_c1r, "
                                           "found Xbias_XQ1r terminal 1"):
        loop_gain.break_loop(netlist, Selector("xbias_c1r", "npn13g2", None))


def test_break_on_a_net_with_two_terminals_fails():
    netlist = flat_case()
    with pytest.raises(MeasureError, match="found Xbias_XQ1r terminal 3, Xbias_XQ2r terminal 2"):
        loop_gain.break_loop(netlist, Selector("xbias_e1r", "npn13g2", None))


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def test_deck_probes_both_sides_and_runs_both_injections(tmp_path):
    deck = loop_gain.loop_deck(tmp_path / "header.spice", tmp_path / "rewired.spice",
                               "xbias_b1r_break", "xbias_b1r").splitlines()
    assert deck[1:3] == [f".include {tmp_path / 'header.spice'}",
                         f".include {tmp_path / 'rewired.spice'}"]
    assert f".include {ROOT / 'bench' / 'bench_models.spice'}" in deck
    assert deck[deck.index(".control") + 1] == "set num_threads=1"
    assert "Vcc         vcc 0           {vdd}" in deck
    assert "let forward_re = real(v(xdut.xbias_b1r_break))" in deck
    assert "let return_re = real(v(xdut.xbias_b1r))" in deck
    assert [line for line in deck if line.startswith(("ac ", "alter "))] == [
        "ac dec 40 10k 10g",
        "alter @v.xdut.vloop[acmag] = 0",
        "alter @i.xdut.iloop[acmag] = 1",
        "ac dec 40 10k 10g",
    ]
    assert deck[-3].startswith("wrdata loop_gain.dat forward_re forward_im return_re")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

@pytest.fixture
def header(tmp_path):
    """Corner header with the kit's typical HBT and capacitor models."""
    models = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "models")
    path = tmp_path / "header.spice"
    path.write_text(f"* tt\n.lib {models}/cornerHBT.lib hbt_typ\n"
                    f".lib {models}/cornerCAP.lib cap_typ\n.temp 27\n.param vdd=2.5\n")
    return path


def test_command_needs_its_settings(cli, monkeypatch):
    for variable in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"):
        monkeypatch.delenv(variable, raising=False)
    status, _, err = cli(loop_gain.main, [])
    assert status == 1 and "set SIGNOFF_NETLIST" in err


def test_command_fails_on_a_missing_netlist(cli, tmp_path, header):
    status, _, err = cli(loop_gain.main, ["--netlist", tmp_path / "absent.spice",
                                          "--header", header, "--dir", tmp_path])
    assert status == 1 and "cannot read the netlist" in err


def test_command_fails_on_a_garbled_netlist(cli, tmp_path, header):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text((CASES / "loop_flat.spice").read_text().replace(".ends gain_block", ""))
    status, _, err = cli(loop_gain.main, ["--netlist", garbled, "--header", header,
                                          "--dir", tmp_path])
    assert status == 1 and "has no .ends" in err


def test_command_fails_on_a_hierarchical_netlist(cli, tmp_path, header):
    status, _, err = cli(loop_gain.main, ["--netlist", CASES / "inductance_hierarchical.spice",
                                          "--header", header, "--dir", tmp_path])
    assert status == 1 and "flat extracted netlist" in err


def test_command_fails_on_the_selector_before_simulating(cli, tmp_path, header):
    status, _, err = cli(loop_gain.main, ["--netlist", CASES / "inductance_flat.spice",
                                          "--header", header, "--dir", tmp_path])
    assert status == 1 and "no npn13g2 terminal on net xbias_b1r" in err
    assert not (tmp_path / "loop_gain.sp").exists()


def test_command_fails_when_ngspice_fails(cli, tmp_path):
    # no models in the header, so npn13g2 is unknown to ngspice
    empty = tmp_path / "header.spice"
    empty.write_text("* no models\n.param vdd=2.5\n")
    status, _, err = cli(loop_gain.main, ["--netlist", CASES / "loop_stage.spice",
                                          "--header", empty, "--dir", tmp_path])
    assert status == 1 and "ngspice failed" in err


def test_replica_of_ideal_resistors_gives_its_estimate(cli, tmp_path, header):
    """Follower and degenerated stage into 20 kohm and 10 pF on the reference node."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    status, figures, err = cli(loop_gain.main, ["--netlist", CASES / "loop_stage.spice",
                                                "--header", header, "--dir", tmp_path])
    assert status == 0, err

    # Q2r runs near 20 uA, so 1 / (1.3 kohm + 1.72 kohm) into 19.6 kohm gives
    # T near 6.3 below the 0.81 MHz pole, which crosses 1 near 4.8 MHz.
    assert 14.0 < figures["dc_gain_db"] < 17.0
    assert 4.0 < figures["crossover_mhz"] < 5.6
    assert 80.0 < figures["phase_margin_deg"] < 110.0
    assert figures["unity_crossings"] == 1
    assert (tmp_path / "gain_block_loop_gain.spice").exists()
