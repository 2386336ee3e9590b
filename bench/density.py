# ==============================================================================
# density.py    resistor current density and Q3 base current at P1dB
# ==============================================================================
import math
import re
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]

from measure import p1db, q3_base
from measure.flat_netlist import (CELL, bench_paths, insert_sense, new_net, place_netlist,
                                  read_netlist, run_deck)
from measure.signals import MeasureError, read_wrdata, run

P1DB_DECK  = ROOT / "bench" / "p1db.sp"
RECORD     = "p1db.dat"
INSTANCE   = "xdut"

# Drive of bench/p1db.sp: eight steps of 120 ns at 2 GHz, the last 40 ns of
# each analysed, from a 50 ohm source into a 50 ohm load.
FREQ       = 2e9
STEP       = 120e-9
MEASURE    = 40e-9
STEPS      = 8
LOAD       = 50.0
SOURCE     = 50.0

EMITTER           = "an npn13g2 emitter"
EMITTER_TERMINAL  = 2

# ------------------------------------------------------------------------------
# Judged resistors
# ------------------------------------------------------------------------------
# Each resistor is found by its model and the two nets of its body, and the
# sense source goes in series on the sense net. Extraction leaves the five Q2
# emitter nets unnamed, so EMITTER stands for any net that is an npn13g2
# emitter.

Judged = namedtuple("Judged", "name model sense other count")

JUDGED = [
    #       name        model    sense         other        count
    Judged("rf",       "rppd",  "c3",         "in",        1),
    Judged("rout",     "rsil",  "out",        "c3",        1),
    Judged("ballast",  "rsil",  "xpair_e2",   EMITTER,     5),
    Judged("r1",       "rppd",  "xpair_e1",   "gnd",       1),
    Judged("rc1",      "rsil",  "xpair_c1",   "feed",      1),
]

Sense = namedtuple("Sense", "name group device width_um column")

# ------------------------------------------------------------------------------
# Q3 base and divider
# ------------------------------------------------------------------------------
# One source stands in front of both Q3 bases, so its current is their sum,
# and one at the vcc end of Rtop carries the divider current.

B3_NET = "xcasc_b3"

TERMINAL_SENSES = [
    #  column            net        model      touching   terminals
    (q3_base.BASE_COLUMN,    B3_NET,    "npn13g2", None,      2),
    (q3_base.DIVIDER_COLUMN, "vcc",     "rppd",    B3_NET,    1),
]

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
SPICE_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?$",
                          re.IGNORECASE)


def spice_number(text, what):
    match = SPICE_NUMBER.match(text.strip())
    if not match:
        raise MeasureError(f"{what}: '{text}' is not a number")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def width_um(device):
    """Drawn width in um from the w= of the device line."""
    widths = [parameter.split("=", 1)[1] for parameter in device.parameters
              if parameter.split("=", 1)[0].lower() == "w"]
    if len(widths) != 1:
        raise MeasureError(f"{device.name}: expected one w= on its device line, "
                           f"found {len(widths)}")
    width = spice_number(widths[0], f"{device.name} w") * 1e6
    if not width > 0:
        raise MeasureError(f"{device.name}: width {widths[0]} is not positive")
    return width


def emitter_nets(netlist):
    return {device.nets[EMITTER_TERMINAL].lower() for device in netlist.devices()
            if device.model.lower() == "npn13g2"}


def body_matches(body, judged, emitters):
    if judged.sense not in body:
        return False
    other = body[1 - body.index(judged.sense)]
    if judged.other == EMITTER:
        return other in emitters and other != judged.sense
    return other == judged.other


def find_resistors(netlist, judged):
    """(device, terminal on the sense net) of every resistor that judged names."""
    emitters = emitter_nets(netlist)
    found, others = [], []
    for device in netlist.devices():
        if device.model.lower() not in ("rppd", "rsil", "rhigh"):
            continue
        body = [net.lower() for net in device.nets[:2]]
        if not body_matches(body, judged, emitters):
            continue
        if device.model.lower() == judged.model:
            found.append((device, body.index(judged.sense)))
        else:
            others.append(f"{device.model} {device.name}")

    if len(found) != judged.count:
        names = ", ".join(device.name for device, _ in found) or "none"
        beside = f" ({', '.join(others)} on the same nets)" if others else ""
        absent = [net for net in (judged.sense, judged.other)
                  if net != EMITTER and net not in netlist.nets()]
        if absent:
            beside += f" (no net {' or '.join(absent)} in it)"
        raise MeasureError(f"{judged.name}: expected {judged.count} {judged.model} between "
                           f"{judged.sense} and {judged.other} in the subcircuit "
                           f"{netlist.cell}, found {names}{beside}")
    return found


# ------------------------------------------------------------------------------
# Sense sources
# ------------------------------------------------------------------------------

def insert_senses(netlist, judged=JUDGED):
    """Put a 0 V source in series with each judged resistor; return the senses."""
    picked = []
    for group in judged:
        for number, (device, position) in enumerate(find_resistors(netlist, group), 1):
            name = group.name if group.count == 1 else f"{group.name}{number}"
            picked.append((name, group.name, device, position, width_um(device)))

    senses = []
    for name, group, device, position, width in picked:
        net = device.nets[position]
        behind = new_net(netlist, net, "_sense")
        source = f"Vsense_{name}"
        netlist.elements.append(f"{source} {net} {behind} dc 0")
        device.nets[position] = behind
        netlist.notes.append(f"{name}: {device.model} {device.name}, w = {width:g} um, "
                             f"moved from {net} to {behind} behind {source}")
        senses.append(Sense(name, group, device.name, width, f"i_{name}"))
    return senses


def insert_terminal_senses(netlist, senses=TERMINAL_SENSES):
    """Put a 0 V source in front of each group of terminals; return (column, vector) pairs."""
    columns = []
    for column, net, model, touching, terminals in senses:
        source = insert_sense(netlist, column, net, model, touching, terminals)
        columns.append((column, f"i(v.{INSTANCE}.{source.lower()})"))
    columns.append((q3_base.B3_COLUMN, f"v({INSTANCE}.{B3_NET})"))
    return columns


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def flat_probes(line):
    """xdut.xpair.c1 of the schematic is xdut.xpair_c1 in the flat netlist."""
    return re.sub(rf"(?i)(?<![\w.])({INSTANCE}\.)((?:x\w*\.)+)",
                  lambda match: match[1] + match[2].replace(".", "_"), line)


def statement(lines, keyword, source):
    """First and last line index of the one control statement that starts with keyword."""
    starts = [index for index, line in enumerate(lines)
              if line.split()[:1] == [keyword]]
    if len(starts) != 1:
        raise MeasureError(f"{source}: expected one '{keyword}' line, found {len(starts)}")
    last = starts[0]
    while last + 1 < len(lines) and lines[last + 1].startswith("+"):
        last += 1
    return starts[0], last


def density_deck(header, netlist_file, senses, deck=P1DB_DECK, extra=()):
    """bench/p1db.sp on the flat netlist, with the sense currents and extra vectors written."""
    source = str(deck)
    lines = [flat_probes(line) for line in deck.read_text().splitlines()]
    if not any(re.match(rf"(?i){INSTANCE}\s.*\s{CELL}\s*$", line) for line in lines):
        raise MeasureError(f"{source}: no instance {INSTANCE} of {CELL}")

    columns = [(sense.column, f"i(v.{INSTANCE}.vsense_{sense.name.lower()})")
               for sense in senses] + list(extra)
    vectors = [vector for _, vector in columns]

    first, last = statement(lines, "linearize", source)
    probes = " ".join(line.lstrip("+") for line in lines[first:last + 1]).split()[1:]
    lines.insert(last + 1, "+ " + " ".join(vectors))

    write, _ = statement(lines, "wrdata", source)
    if lines[write].split()[1] != RECORD:
        raise MeasureError(f"{source}: the wrdata line does not write {RECORD}")
    lines[write] += "".join(f" {column}" for column, _ in columns)
    lines[write:write] = [f"let {column} = {vector}" for column, vector in columns]

    transient, _ = statement(lines, "tran", source)
    lines.insert(transient, "save " + " ".join(probes + vectors))
    return place_netlist(lines, source, header, netlist_file)


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def window_rms(values, per_step, per_window, steps):
    """RMS over the analysed window at the end of each step, DC included."""
    values = np.asarray(values, dtype=float)
    if values.size < steps * per_step:
        raise MeasureError(f"{values.size} samples, {steps} steps need {steps * per_step}")
    ends = [(index + 1) * per_step for index in range(steps)]
    return np.array([math.sqrt(np.mean(np.square(values[end - per_window:end])))
                     for end in ends])


def at_power(pin, values, power):
    """values interpolated linearly in input power (dBm) between the two steps around power."""
    pin = np.asarray(pin, dtype=float)
    values = np.asarray(values, dtype=float)
    if not pin[0] <= power <= pin[-1]:
        raise MeasureError(f"P1dB input of {power:.3f} dBm lies outside the steps, "
                           f"{pin[0]:.3f} to {pin[-1]:.3f} dBm")
    above = max(int(np.searchsorted(pin, power)), 1)
    below = above - 1
    fraction = (power - pin[below]) / (pin[above] - pin[below])
    return values[below] + fraction * (values[above] - values[below])


def worst(densities):
    """Name and value of the highest density."""
    name = max(densities, key=densities.get)
    return name, densities[name]


def analyse(record, senses):
    """Output P1dB and the RMS current and density of each sensed resistor at it."""
    time = record.column("time")
    sample, per_step, per_window = p1db.step_layout(time, FREQ, STEP, MEASURE)
    complete = time.size // per_step
    if complete < STEPS:
        raise MeasureError(f"{record.source}: {complete} complete steps, the drive has {STEPS}")
    currents = {sense.name: record.column(sense.column) for sense in senses}

    pin, gain = p1db.step_powers(record.column("src"), record.column("out"), sample,
                                 per_step, per_window, FREQ, LOAD, SOURCE)
    ip1db, op1db, _, _ = p1db.compression_point(pin, gain)

    # The P1dB falls between two steps, so each RMS current is interpolated
    # linearly in input power between them, as the compression itself is.
    rms_ma, density = {}, {}
    for sense in senses:
        rms = window_rms(currents[sense.name], per_step, per_window, pin.size)
        rms_ma[sense.name] = 1e3 * at_power(pin, rms, ip1db)
        if not rms_ma[sense.name] > 0:
            raise MeasureError(f"{record.source}: {sense.column} carries no current at P1dB")
        density[sense.name] = rms_ma[sense.name] / sense.width_um
    return op1db, rms_ma, density


def figures_of(senses, op1db, rms_ma, density):
    groups = list(dict.fromkeys(sense.group for sense in senses))
    densities, currents = [], []
    for group in groups:
        members = {sense.name: density[sense.name] for sense in senses if sense.group == group}
        name, value = worst(members)
        densities.append((f"{group}_ma_um", value))
        currents.append((f"{group}_rms_ma", rms_ma[name]))
    return densities + [("op1db_dbm", op1db)] + currents


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def measure(argv):
    netlist_path, header, folder = bench_paths("density.py", argv)

    netlist = read_netlist(netlist_path)
    senses = insert_senses(netlist)
    extra = insert_terminal_senses(netlist)
    rewired = folder / f"{CELL}_density.spice"
    rewired.write_text(netlist.text())

    deck = density_deck(header, rewired, senses, extra=extra)
    record = read_wrdata(run_deck(folder, "density", deck, RECORD))
    figures = figures_of(senses, *analyse(record, senses))
    return figures + q3_base.analyse(record, FREQ, STEP, MEASURE, LOAD, SOURCE)


def main(argv=None):
    return run(measure, argv, "density.py")


if __name__ == "__main__":
    sys.exit(main())
