# ==============================================================================
# edges.py    enable edges of the extracted amplifier, device by device
# ==============================================================================
import math
import sys
from collections import namedtuple

from measure import edges, mos_stress
from measure.flat_netlist import (CELL, bench_paths, insert_sense, place_netlist, read_netlist,
                                  run_deck)
from measure.signals import ArgumentParser, MeasureError, run

RECORD     = "edges.dat"
EDGE_TIME  = 1e-9
REFERENCE  = 100e-6

# ------------------------------------------------------------------------------
# Drives
# ------------------------------------------------------------------------------

# A drive gives the enable and the supply as (time, fraction of vdd) points and
# the reference as (time, current) points, or None for the bench's fixed
# 100 uA. An edge drive is read on its rising and falling edges, with a settled
# reading between them. A case drive keeps the enable high from rise and is
# read over its windows (start, stop) together.
Drive = namedtuple("Drive", "rise fall settled windows stop enable supply reference")


def enable_pulse(rise, fall, settled, stop):
    """Enable high from rise to fall, supply and reference steady."""
    return Drive(rise, fall, settled, None, stop,
                 enable=((0, 0), (rise, 0), (rise + EDGE_TIME, 1),
                         (fall, 1), (fall + EDGE_TIME, 0)),
                 supply=((0, 1),),
                 reference=None)


def enable_held(rise):
    return ((0, 0), (rise, 0), (rise + EDGE_TIME, 1))


def supply_dip(rise, start, ramp, hold, stop):
    """vcc down to 0 V from start and back, with the enable pin held high."""
    down, up = start + ramp, start + ramp + hold
    # Every device conducts at its settled point when the dip starts, and
    # must conduct again once vcc has returned, so a device that never
    # restarts fails the second window.
    return Drive(rise, None, None, windows=((start, up), (up, stop)), stop=stop,
                 enable=enable_held(rise),
                 supply=((0, 1), (start, 1), (down, 0), (up, 0), (up + ramp, 1)),
                 reference=None)


def reference_loss(rise, start, end, stop):
    """Reference current stepped to 0 from start to end, its leak kept, enable high."""
    # As in the dip, every device conducts when the reference goes and must
    # conduct again after it has returned.
    return Drive(rise, None, None, windows=((start, end), (end, stop)), stop=stop,
                 enable=enable_held(rise),
                 supply=((0, 1),),
                 reference=((0, REFERENCE), (start, REFERENCE), (start + EDGE_TIME, 0),
                            (end, 0), (end + EDGE_TIME, REFERENCE)))


# The fall leaves room for the collector header's gate ramp, about 7 us at
# ss_cold, and the record runs on 2 us for the fall to complete. The dip and
# the reference loss come after the header has settled, and each record runs
# on about 6 us after the return, a full header ramp at ss_cold.
DRIVES = {
    "edges":          enable_pulse(rise=1e-6, fall=15e-6, settled=14.9e-6, stop=17e-6),
    "supply_dip":     supply_dip(rise=1e-6, start=12e-6, ramp=100e-9, hold=1e-6,
                                 stop=20e-6),
    "reference_loss": reference_loss(rise=1e-6, start=14e-6, end=20e-6, stop=26e-6),
}

# ------------------------------------------------------------------------------
# Sense sources and record columns
# ------------------------------------------------------------------------------

# Sense sources, one for each group of terminals: the collectors of a device
# drawn as several instances share one source, so its current is their sum.
# The touching net tells a device from the others on the same collector net.
#   name         net             model      touching        terminals
SENSES = [
    ("q1",       "xpair_c1",     "npn13g2", "xpair_b1",     2),
    ("q2",       "c2",           "npn13g2", "xpair_e1",     5),
    ("q3",       "c3",           "npn13g2", "xcasc_b3",     2),
    ("q1r",      "xbias_c1r",    "npn13g2", "xbias_b1r",    1),
    ("q2r",      "xbias_c2r",    "npn13g2", "xbias_e1r",    1),
    ("base_q3",  "xcasc_b3",     "npn13g2", None,           2),
    ("base_q1",  "xpair_b1",     "npn13g2", None,           2),
    ("base_q1r", "xbias_b1r",    "npn13g2", None,           1),
    ("divider",  "vcc",          "rppd",    "xcasc_b3",     1),
]

# Bench nodes on the cell's ports, in port order
DUT_NODES = ("in", "out", "iref", "en", "vcc", "0")

# Record columns and the nets they read
VOLTAGES = {
    "v_c1": "xpair_c1", "v_b1": "xpair_b1", "v_e1": "xpair_e1", "v_c2": "c2",
    "v_e2": "xpair_e2", "v_c3": "c3", "v_c1r": "xbias_c1r", "v_e1r": "xbias_e1r",
    "v_c2r": "xbias_c2r", "v_e2r": "xbias_e2r",
}


def add_senses(netlist, senses=SENSES):
    """Put a 0 V source in front of each group of terminals; return the source names."""
    return {name: insert_sense(netlist, name, net, model, touching, terminals)
            for name, net, model, touching, terminals in senses}


def mos_probes(netlist):
    """Record columns of the MOS terminal nets and the vectors they read; the ground port."""
    if len(netlist.ports) != len(DUT_NODES):
        raise MeasureError(f"{netlist.cell} has {len(netlist.ports)} ports, the bench "
                           f"connects {len(DUT_NODES)}")
    outside = {port.lower(): node for port, node in zip(netlist.ports, DUT_NODES)}
    ground = next(port for port, node in outside.items() if node == "0")
    probes = {}
    for net in mos_stress.recorded_nets(mos_stress.rated_devices(netlist), ground):
        probes[mos_stress.column(net)] = (f"v({outside[net]})" if net in outside
                                          else f"v(xdut.{net})")
    return probes, ground


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

DECK = """\
* edges.sp    drive {name} of the extracted amplifier
.include circuit/gain_block.spice
.include bench/bench_models.spice

{sources}
Xen         en level        bench_enable

Rsource     port1 0         50
Xblock1     port1 in        bench_block
Xdut        {dut} gain_block
Xchoke      vcc out         bench_choke
Xblock2     out port2       bench_block
Rload       port2 0         50

* Steps of at most 1 ns. Against 0.2 ns the peaks move by under 15 mV, the
* sample at which a device crosses its threshold, and ss_cold runs in a
* quarter of the time.
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save {saves}
tran 1n {stop} 0 1n
{lets}
wrdata {record} {columns}
.endc
.end
"""


def check_drive(name, drive):
    if drive.windows is None:
        if not drive.rise < drive.settled < drive.fall < drive.stop:
            raise MeasureError(f"drive {name}: rise, settled reading, fall and stop must "
                               "follow one another")
    else:
        if drive.fall is not None or drive.settled is not None:
            raise MeasureError(f"drive {name}: a drive read over windows has no fall or "
                               "settled reading")
        times = [drive.rise, *(time for window in drive.windows for time in window),
                 drive.stop]
        ordered = all(earlier <= later for earlier, later in zip(times, times[1:]))
        if not ordered or any(not stop > start for start, stop in drive.windows):
            raise MeasureError(f"drive {name}: rise, the windows and stop must follow "
                               "one another")
    waves = {"enable": drive.enable, "supply": drive.supply, "reference": drive.reference}
    for wave, points in waves.items():
        if points is None and wave == "reference":
            continue
        times = [time for time, _ in points]
        if not points or times[0] != 0:
            raise MeasureError(f"drive {name}: the {wave} must start at 0 s")
        if any(not math.isfinite(value) for point in points for value in point):
            raise MeasureError(f"drive {name}: the {wave} holds a value that is not finite")
        if any(later <= earlier for earlier, later in zip(times, times[1:])):
            raise MeasureError(f"drive {name}: the {wave} times must rise")


def level(value, unit):
    if unit == "vdd":
        return "0" if value == 0 else "{vdd}" if value == 1 else f"{{{value:g}*vdd}}"
    return f"{value:g}"


def waveform(points, unit):
    if len(points) == 1:
        return level(points[0][1], unit)
    return "pwl(" + " ".join(f"{time:g} {level(value, unit)}" for time, value in points) + ")"


def source_lines(drive):
    """Supply, reference and enable sources of a drive, as deck lines."""
    lines = [f"Vcc         vcc 0           {waveform(drive.supply, 'vdd')}"]
    if drive.reference is None:
        lines.append("Xref        iref            bench_reference")
    else:
        # the fixed reference's own 2.5 V and 1 Mohm leak, with its current driven
        lines += ["Vreference  reference 0     2.5",
                  f"Ireference  reference iref  {waveform(drive.reference, 'A')}",
                  "Rleak       reference iref  1meg"]
    lines.append(f"Venable     level 0         {waveform(drive.enable, 'vdd')}")
    return lines


def edges_deck(header, netlist_file, sources, drive, name="edges", probes=None):
    check_drive(name, drive)
    currents = {("i_divider" if sense == "divider" else
                 f"ib_{sense[5:]}" if sense.startswith("base_") else f"ic_{sense}"): source
                for sense, source in sources.items()}
    voltages = {column: f"v(xdut.{net})" for column, net in VOLTAGES.items()}
    voltages.update(probes or {})
    saves = [f"i(v.xdut.{source.lower()})" for source in currents.values()]
    saves += list(dict.fromkeys(voltages.values()))
    lets = [f"let {column} = i(v.xdut.{source.lower()})" for column, source in currents.items()]
    lets += [f"let {column} = {vector}" for column, vector in voltages.items()]
    text = DECK.format(name=name, sources="\n".join(source_lines(drive)),
                       dut=" ".join(DUT_NODES), stop=f"{drive.stop:g}", record=RECORD,
                       saves=" ".join(saves), lets="\n".join(lets),
                       columns=" ".join([*currents, *voltages]))
    return place_netlist(text.splitlines(), "edges.py deck", header, netlist_file)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def measure(argv, drives=DRIVES):
    parser = ArgumentParser(prog="edges.py", add_help=False)
    parser.add_argument("--drive", default="edges", help="drive to apply (default: edges)")
    options, rest = parser.parse_known_args(argv)
    if options.drive not in drives:
        raise MeasureError(f"no drive {options.drive} (drives: {' '.join(drives)})")
    drive = drives[options.drive]
    netlist_path, header, folder = bench_paths("edges.py", rest)

    netlist = read_netlist(netlist_path)
    probes, ground = mos_probes(netlist)
    sources = add_senses(netlist)
    rewired = folder / f"{CELL}_edges.spice"
    rewired.write_text(netlist.text())

    deck = edges_deck(header, rewired, sources, drive, options.drive, probes)
    record = run_deck(folder, "edges", deck, RECORD)

    # Vce peaks and base currents
    if drive.windows is None:
        figures = edges.measure(["--file", str(record), "--rise", str(drive.rise),
                                 "--fall", str(drive.fall), "--settled", str(drive.settled)])
        start, stop = drive.rise, drive.stop
    else:
        windows = [str(time) for window in drive.windows for time in ("--window", *window)]
        figures = edges.measure(["--file", str(record), *windows])
        start, stop = drive.windows[0][0], drive.windows[-1][1]

    # MOS terminal voltages, read from the netlist before the senses went in
    figures += mos_stress.measure(["--file", str(record), "--netlist", str(netlist_path),
                                   "--ground", ground, "--start", str(start),
                                   "--stop", str(stop)])
    return figures


def main(argv=None):
    return run(measure, argv, "edges.py")


if __name__ == "__main__":
    sys.exit(main())
