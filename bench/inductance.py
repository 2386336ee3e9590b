# ==============================================================================
# inductance.py    S-parameters of the extracted amplifier with path inductance
# ==============================================================================
import argparse
import fnmatch
import math
import os
import re
import subprocess
import sys
from collections import namedtuple
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import sparams
from measure.signals import MeasureError, run

CELL          = "gain_block"
SPARAMS_DECK  = ROOT / "bench" / "sparams.sp"
CIRCUIT_LINE  = ".include circuit/gain_block.spice"
MODELS_LINE   = ".include bench/bench_models.spice"
RECORD        = "sparams.dat"
TIMEOUT       = 1800

# ------------------------------------------------------------------------------
# Drawn paths
# ------------------------------------------------------------------------------
# Each path is the series of straps drawn in layout/gain_block.py, with their
# length, width and metal thickness in um. Its inductance is the sum of the
# straps' partial self-inductances, divided by the number of equal straps
# drawn in parallel. Mutual inductance and the return through the substrate
# are left out. The touching column narrows the devices to those with another
# terminal there.

THICKNESS = {"Metal1": 0.42, "Metal2": 0.49, "Metal4": 0.49, "Metal5": 0.49, "TopMetal1": 2.0}

DrawnPath = namedtuple("DrawnPath", "name net model touching straps parallel reason")

PATHS = [
    DrawnPath("q3_base", "xcasc_b3", "cap_cmim", "gnd",
              [("TopMetal1", 42.5, 8.0), ("Metal1", 2.8, 1.48), ("Metal5", 16.7, 9.8)], 2,
              "Q3 bases to each Cb3 plate and its return to the gnd strap, the longer of the two"),
    DrawnPath("q2_return", "gnd", "rppd", "xpair_e2",
              [("TopMetal1", 28.2, 3.5)], 1,
              "Re2 along the gnd strap to the gnd port, the mean distance of the five Q2 devices"),
    DrawnPath("cc1_bypass", "xpair_cd1", "cap_cmim", "gnd",
              [("Metal2", 24.4, 2.68), ("TopMetal1", 13.8, 6.0), ("Metal5", 19.9, 26.2)], 1,
              "Q1 collector to Rd1, cd1 to the Cc1 plate and its return to the gnd strap"),
    DrawnPath("supply", "vcc", "*", None,
              [("Metal4", 134.0, 3.0), ("Metal4", 15.8, 1.2)], 1,
              "vcc port up the Metal4 lane to Rtop, the longest branch, for every vcc terminal"),
]


def strap_inductance(length, width, thickness):
    """Partial self-inductance in pH of a straight bar, dimensions in um."""
    if min(length, width, thickness) <= 0:
        raise MeasureError(f"strap of {length} um by {width} um by {thickness} um has no size")
    section = width + thickness
    if 2 * length <= section:
        raise MeasureError(f"strap of {length} um is too short for the bar formula at a "
                           f"section of {section} um")
    return 0.2 * length * (math.log(2 * length / section) + 0.5 + 0.2235 * section / length)


def path_inductance(path):
    """Sum of the path's straps in pH, over the straps drawn in parallel."""
    total = 0.0
    for layer, length, width in path.straps:
        if layer not in THICKNESS:
            raise MeasureError(f"path {path.name}: no thickness for {layer}")
        total += strap_inductance(length, width, THICKNESS[layer])
    return total / path.parallel


# Kit devices of a flat extracted netlist, their terminal count and the
# position of the terminal that is the p substrate. Substrate terminals never
# move, because the substrate is tied through its own taps and not through
# the drawn path.
KIT_DEVICES = {
    #  model           terminals  substrate
    "npn13g2":        (4,         3),
    "npn13g2l":       (4,         3),
    "npn13g2v":       (4,         3),
    "rppd":           (3,         2),
    "rsil":           (3,         2),
    "rhigh":          (3,         2),
    "cap_cmim":       (2,         None),
    "cap_rfcmim":     (3,         2),
    "sg13_hv_nmos":   (4,         3),
    "sg13_lv_nmos":   (4,         3),
    "sg13_hv_pmos":   (4,         None),
    "sg13_lv_pmos":   (4,         None),
    "dantenna":       (2,         0),
    "dpantenna":      (2,         None),
}


# ------------------------------------------------------------------------------
# Flat extracted netlist
# ------------------------------------------------------------------------------

class Device:
    """One kit device line: name, nets in terminal order, model, parameters."""

    def __init__(self, tokens):
        nodes = [token for token in tokens if "=" not in token]
        self.name = nodes[0]
        self.nets = nodes[1:-1]
        self.model = nodes[-1]
        self.parameters = [token for token in tokens if "=" in token]

    def substrate(self):
        return KIT_DEVICES[self.model.lower()][1]

    def text(self):
        return " ".join([self.name, *self.nets, self.model, *self.parameters])


class Netlist:
    """The one subcircuit of a flat extracted netlist, its devices and other elements."""

    def __init__(self, cell, ports, elements):
        self.cell = cell
        self.ports = ports
        self.elements = elements
        self.notes = []

    def devices(self):
        return [element for element in self.elements if isinstance(element, Device)]

    def nets(self):
        names = set(net.lower() for net in self.ports)
        for element in self.elements:
            if isinstance(element, Device):
                names.update(net.lower() for net in element.nets)
            else:
                names.update(token.lower() for token in element.split()[1:3])
        return names

    def text(self):
        lines = [f"* {note}" for note in self.notes]
        lines.append(f".subckt {self.cell} {' '.join(self.ports)}")
        lines += [element.text() if isinstance(element, Device) else element
                  for element in self.elements]
        lines.append(f".ends {self.cell}")
        return "\n".join(lines) + "\n"


def logical_lines(text, source):
    """Lines with continuations joined, comments and blanks dropped, with line numbers."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError(f"{source}: line {number}: continuation with no "
                                   "line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
            continue
        lines.append((number, line))
    return lines


def parse_netlist(text, source, cell=CELL):
    """Read the flat extracted netlist of cell; fail on anything else."""
    lines = logical_lines(text, source)
    if not lines:
        raise MeasureError(f"{source}: no netlist in the file")

    subcircuits = [line.split()[1] for _, line in lines
                   if line.lower().startswith(".subckt") and len(line.split()) > 1]
    if [name.lower() for name in subcircuits] != [cell.lower()]:
        found = " ".join(subcircuits) or "none"
        raise MeasureError(f"{source}: expected the one subcircuit {cell} of a flat "
                           f"extracted netlist, found {found}")

    inside = False
    ports, elements = [], []
    for number, line in lines:
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            ports = tokens[2:]
            inside = True
        elif keyword == ".ends":
            inside = False
        elif not inside:
            raise MeasureError(f"{source}: line {number}: '{tokens[0]}' outside "
                               f"the subcircuit {cell}")
        elif keyword[0] == "x":
            elements.append(device_line(tokens, number, source))
        elif keyword[0] in "cr":
            if len(tokens) < 4:
                raise MeasureError(f"{source}: line {number}: '{line}' is not a "
                                   "two-terminal element with a value")
            elements.append(line)
        else:
            raise MeasureError(f"{source}: line {number}: '{tokens[0]}' is not a kit "
                               "device, wiring capacitor or resistor of a flat "
                               "extracted netlist")
    if inside:
        raise MeasureError(f"{source}: the subcircuit {cell} has no .ends")
    if not any(isinstance(element, Device) for element in elements):
        raise MeasureError(f"{source}: the subcircuit {cell} holds no device")
    return Netlist(cell, ports, elements)


def device_line(tokens, number, source):
    nodes = [token for token in tokens if "=" not in token]
    if len(nodes) < 3:
        raise MeasureError(f"{source}: line {number}: '{' '.join(tokens)}' is not a "
                           "device line (name, nets, model)")
    model = nodes[-1].lower()
    if model not in KIT_DEVICES:
        raise MeasureError(f"{source}: line {number}: {nodes[0]} is a {nodes[-1]}, "
                           "which is no kit device, so the netlist is not flat")
    device = Device(tokens)
    terminals = KIT_DEVICES[model][0]
    if len(device.nets) != terminals:
        raise MeasureError(f"{source}: line {number}: {device.name} has "
                           f"{len(device.nets)} terminals, a {device.model} has {terminals}")
    return device


def read_netlist(path, cell=CELL):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read the netlist {path}: {error}") from None
    return parse_netlist(text, str(path), cell)


# ------------------------------------------------------------------------------
# Rewiring
# ------------------------------------------------------------------------------

def selected(device, path):
    """Terminal positions of device that path moves behind its inductor."""
    if not fnmatch.fnmatchcase(device.model.lower(), path.model.lower()):
        return []
    net = path.net.lower()
    positions = [index for index, name in enumerate(device.nets)
                 if name.lower() == net and index != device.substrate()]
    if path.touching is not None:
        others = [name.lower() for index, name in enumerate(device.nets)
                  if index not in positions]
        if not any(fnmatch.fnmatchcase(name, path.touching.lower()) for name in others):
            return []
    return positions


def new_net(netlist, net):
    taken = netlist.nets()
    name = f"{net}_l"
    count = 2
    while name.lower() in taken:
        name = f"{net}_l{count}"
        count += 1
    return name


def rewire(netlist, paths):
    """Move each path's terminals to a new net behind a series inductor; return the moves."""
    moves = []
    for path in paths:
        behind = new_net(netlist, path.net)
        moved = 0
        for device in netlist.devices():
            for position in selected(device, path):
                device.nets[position] = behind
                moved += 1
        if moved == 0:
            touching = f" touching {path.touching}" if path.touching else ""
            raise MeasureError(f"path {path.name}: no {path.model} terminal on net "
                               f"{path.net}{touching} in the subcircuit {netlist.cell}")
        picohenry = path_inductance(path)
        netlist.elements.append(f"L{path.name} {path.net} {behind} {picohenry:.3f}p")
        terminals = "terminal" if moved == 1 else "terminals"
        netlist.notes.append(f"{path.name}: {moved} {terminals} moved from {path.net} to "
                             f"{behind} behind {picohenry:.1f} pH, {path.reason}")
        moves.append((path, behind, moved))
    return moves


# ------------------------------------------------------------------------------
# S-parameter deck
# ------------------------------------------------------------------------------

def sparams_deck(header, netlist_file):
    """bench/sparams.sp with the corner header and the rewired netlist in place of the circuit."""
    lines = SPARAMS_DECK.read_text().splitlines()
    for wanted in (CIRCUIT_LINE, MODELS_LINE):
        if lines.count(wanted) != 1:
            raise MeasureError(f"{SPARAMS_DECK}: expected the line '{wanted}' once")
    circuit = lines.index(CIRCUIT_LINE)
    lines[circuit:circuit + 1] = [f".include {header}", f".include {netlist_file}"]
    models = lines.index(MODELS_LINE)
    lines[models] = f".include {ROOT / 'bench' / 'bench_models.spice'}"
    if ".control" not in lines:
        raise MeasureError(f"{SPARAMS_DECK}: no .control block")
    lines.insert(lines.index(".control") + 1, "set num_threads=1")
    return "\n".join(lines) + "\n"


def simulate(folder, deck):
    """Run the deck in folder; fail on any ngspice error or a missing record."""
    record = folder / RECORD
    record.unlink(missing_ok=True)
    (folder / "inductance.sp").write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", "inductance.sp"], cwd=folder,
                                capture_output=True, text=True, timeout=TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise MeasureError(f"ngspice did not run: {error}") from None
    log = result.stdout + result.stderr
    (folder / "inductance.log").write_text(log)
    errors = [line.strip() for line in log.splitlines()
              if re.match(r"\s*error\b", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        first = errors[0] if errors else f"exit status {result.returncode}"
        raise MeasureError(f"ngspice failed in {folder}: {first}")
    if not record.exists():
        raise MeasureError(f"ngspice wrote no {RECORD} in {folder}")
    return record


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MeasureError(message)


def setting(value, variable):
    if value:
        return value
    if not os.environ.get(variable):
        raise MeasureError(f"set {variable} or pass its option")
    return os.environ[variable]


def measure(argv):
    parser = Parser(prog="inductance.py")
    parser.add_argument("--netlist", help="flat extracted netlist (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--header",  help="corner header (default: $SIGNOFF_HEADER)")
    parser.add_argument("--dir",     help="run folder (default: $SIGNOFF_DIR)")
    options = parser.parse_args(argv)

    netlist_path = Path(setting(options.netlist, "SIGNOFF_NETLIST")).resolve()
    header = Path(setting(options.header, "SIGNOFF_HEADER")).resolve()
    folder = Path(setting(options.dir, "SIGNOFF_DIR")).resolve()
    if not header.is_file():
        raise MeasureError(f"no corner header at {header}")
    if not folder.is_dir():
        raise MeasureError(f"no run folder at {folder}")

    netlist = read_netlist(netlist_path)
    moves = rewire(netlist, PATHS)
    rewired = folder / f"{CELL}_inductance.spice"
    rewired.write_text(netlist.text())

    record = simulate(folder, sparams_deck(header, rewired))
    figures = sparams.measure(["--file", str(record)])
    figures += [(f"l_{path.name}_ph", path_inductance(path)) for path, _, _ in moves]
    return figures


def main(argv=None):
    return run(measure, argv, "inductance.py")


if __name__ == "__main__":
    sys.exit(main())
