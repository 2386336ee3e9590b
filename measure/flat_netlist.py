# ==============================================================================
# flat_netlist.py    flat extracted netlist reader, rewiring and deck runner
# ==============================================================================
import fnmatch
import os
import re
import subprocess
from collections import namedtuple
from pathlib import Path

from measure.signals import ArgumentParser, MeasureError

ROOT     = Path(__file__).resolve().parents[1]
CELL     = "gain_block"
TIMEOUT  = 1800

# Kit devices of a flat extracted netlist, their terminal count and the
# position of the terminal that is the p substrate. Substrate terminals never
# move, because the substrate is tied through its own taps and not through
# any drawn path.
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

# Terminals of a given model on a given net, narrowed to the devices that
# have another terminal on a net matching touching (None for any device).
Selector = namedtuple("Selector", "net model touching")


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

def selected(device, selector):
    """Terminal positions of device that selector picks, never the substrate."""
    if not fnmatch.fnmatchcase(device.model.lower(), selector.model.lower()):
        return []
    net = selector.net.lower()
    positions = [index for index, name in enumerate(device.nets)
                 if name.lower() == net and index != device.substrate()]
    if selector.touching is not None:
        others = [name.lower() for index, name in enumerate(device.nets)
                  if index not in positions]
        if not any(fnmatch.fnmatchcase(name, selector.touching.lower()) for name in others):
            return []
    return positions


def new_net(netlist, net, suffix):
    """A net name made from net and suffix that the netlist does not use yet."""
    taken = netlist.nets()
    name = f"{net}{suffix}"
    count = 2
    while name.lower() in taken:
        name = f"{net}{suffix}{count}"
        count += 1
    return name


def move_terminals(netlist, selector, behind, label):
    """Move the selected terminals to the net behind; return (device, position) of each."""
    moves = []
    for device in netlist.devices():
        for position in selected(device, selector):
            device.nets[position] = behind
            moves.append((device, position))
    if not moves:
        touching = f" touching {selector.touching}" if selector.touching else ""
        raise MeasureError(f"{label}: no {selector.model} terminal on net "
                           f"{selector.net}{touching} in the subcircuit {netlist.cell}")
    return moves


def insert_sense(netlist, name, net, model, touching, terminals):
    """A 0 V source in front of a group of terminals, whose current is their sum; returns its name."""
    behind = new_net(netlist, net, f"_{name}")
    moves = move_terminals(netlist, Selector(net, model, touching), behind, f"sense {name}")
    if len(moves) != terminals:
        near = f" touching {touching}" if touching else ""
        raise MeasureError(f"sense {name}: {len(moves)} {model} terminals on {net}{near}, "
                           f"expected {terminals}")
    source = f"Vsense_{name}"
    netlist.elements.append(f"{source} {net} {behind} dc 0")
    netlist.notes.append(f"sense {name}: {terminals} {model} terminal(s) moved from {net} "
                         f"to {behind} behind {source}")
    return source


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def place_netlist(lines, source, header, netlist_file,
                  circuit_line=f".include circuit/{CELL}.spice",
                  models_line=".include bench/bench_models.spice"):
    """Deck lines with the corner header and a netlist in place of the circuit include."""
    lines = list(lines)
    for wanted in (circuit_line, models_line):
        if lines.count(wanted) != 1:
            raise MeasureError(f"{source}: expected the line '{wanted}' once")
    circuit = lines.index(circuit_line)
    lines[circuit:circuit + 1] = [f".include {header}", f".include {netlist_file}"]
    models = lines.index(models_line)
    lines[models] = f".include {ROOT / 'bench' / 'bench_models.spice'}"
    if ".control" not in lines:
        raise MeasureError(f"{source}: no .control block")
    lines.insert(lines.index(".control") + 1, "set num_threads=1")
    return "\n".join(lines) + "\n"


def run_deck(folder, name, deck, record, timeout=TIMEOUT):
    """Write name.sp in folder and run it; fail on any ngspice error or a missing record."""
    record = folder / record
    record.unlink(missing_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                                capture_output=True, text=True, timeout=timeout)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise MeasureError(f"ngspice did not run: {error}") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line.strip() for line in log.splitlines()
              if re.match(r"\s*error\b", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        first = errors[0] if errors else f"exit status {result.returncode}"
        raise MeasureError(f"ngspice failed in {folder}: {first}")
    if not record.exists():
        raise MeasureError(f"ngspice wrote no {record.name} in {folder}")
    return record


# ------------------------------------------------------------------------------
# Command benches
# ------------------------------------------------------------------------------

def setting(value, variable):
    if value:
        return value
    if not os.environ.get(variable):
        raise MeasureError(f"set {variable} or pass its option")
    return os.environ[variable]


def bench_paths(program, argv):
    """Netlist, corner header and run folder from the options or the signoff settings."""
    parser = ArgumentParser(prog=program)
    parser.add_argument("--netlist", help="flat extracted netlist (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--header",  help="corner header (default: $SIGNOFF_HEADER)")
    parser.add_argument("--dir",     help="run folder (default: $SIGNOFF_DIR)")
    options = parser.parse_args(argv)

    netlist = Path(setting(options.netlist, "SIGNOFF_NETLIST")).resolve()
    header = Path(setting(options.header, "SIGNOFF_HEADER")).resolve()
    folder = Path(setting(options.dir, "SIGNOFF_DIR")).resolve()
    if not header.is_file():
        raise MeasureError(f"no corner header at {header}")
    if not folder.is_dir():
        raise MeasureError(f"no run folder at {folder}")
    return netlist, header, folder
