# ==============================================================================
# mos_stress.py    worst terminal voltages of the HV MOS devices
# ==============================================================================
import re
import sys
from collections import namedtuple

import numpy as np

from measure.flat_netlist import read_netlist
from measure.signals import MeasureError, Parser, run

RATED_MODELS  = ("sg13_hv_nmos", "sg13_hv_pmos")
COLUMN_PREFIX = "mos_"
COLUMN_NAME   = re.compile(r"^[a-z][a-z0-9_]*$")

# Terminal pairs of each figure, as positions in d g s b order
#   figure             pairs
FIGURES = [
    ("mos_stress_v",   (("Vgs", 1, 2), ("Vds", 0, 2), ("Vgd", 1, 0))),
    ("mos_junction_v", (("Vdb", 0, 3), ("Vsb", 2, 3))),
]
TERMINALS = "dgsb"

Worst = namedtuple("Worst", "value device pair time")


# ------------------------------------------------------------------------------
# Devices and record columns
# ------------------------------------------------------------------------------

def rated_devices(netlist):
    """Every sg13_hv MOS device of a flat netlist, found by its model."""
    other = [device.name for device in netlist.devices()
             if device.model.lower().startswith("sg13_lv_")]
    if other:
        raise MeasureError(f"{' '.join(other)}: sg13_lv MOS devices have other ratings "
                           "than the sg13_hv devices that this figure judges")
    devices = [device for device in netlist.devices()
               if device.model.lower() in RATED_MODELS]
    if not devices:
        raise MeasureError(f"the subcircuit {netlist.cell} holds no "
                           f"{' or '.join(RATED_MODELS)} device")
    return devices


def column(net):
    name = COLUMN_PREFIX + net.lower()
    if not COLUMN_NAME.match(name):
        raise MeasureError(f"net {net} cannot name a record column")
    return name


def recorded_nets(devices, ground):
    """Nets whose voltages the record must hold, each once, ground left out."""
    nets = {net.lower() for device in devices for net in device.nets}
    nets.discard(ground.lower())
    return sorted(nets)


# ------------------------------------------------------------------------------
# Worst pair
# ------------------------------------------------------------------------------

def worst_pair(time, voltages, devices, pairs):
    """Largest |V| across any of pairs of any device; voltages maps net to samples."""
    worst = None
    for device in devices:
        nets = [net.lower() for net in device.nets]
        for pair, first, second in pairs:
            across = np.abs(voltages[nets[first]] - voltages[nets[second]])
            index = int(np.argmax(across))
            if worst is None or across[index] > worst.value:
                worst = Worst(float(across[index]), device, pair, float(time[index]))
    return worst


def describe(figure, worst):
    device = worst.device
    nets = ", ".join(f"{terminal} {net}" for terminal, net in zip(TERMINALS, device.nets))
    return (f"{figure} is |{worst.pair}| of {device.name} {device.model} ({nets}) at "
            f"{worst.time * 1e6:.3f} us")


def stress_figures(record, devices, ground, start, stop):
    """Worst figures over start to stop, with a line naming the device of each."""
    time = record.column("time")
    if not stop > start:
        raise MeasureError(f"window {start:g} s to {stop:g} s is empty")
    mask = (time >= start) & (time < stop)
    if not mask.any():
        raise MeasureError(f"no sample between {start:g} s and {stop:g} s")

    voltages = {net: record.column(column(net))[mask]
                for net in recorded_nets(devices, ground)}
    voltages[ground.lower()] = np.zeros(int(mask.sum()))

    figures, notes = [], []
    for figure, pairs in FIGURES:
        worst = worst_pair(time[mask], voltages, devices, pairs)
        figures.append((figure, worst.value))
        notes.append(describe(figure, worst))
    return figures, notes


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def measure(argv):
    parser = Parser("edges.dat", prog="mos_stress.py")
    parser.add_argument("--netlist", required=True, help="flat netlist of the record's cell")
    parser.add_argument("--ground", required=True, help="port of the netlist held at 0 V")
    parser.add_argument("--start", type=float, required=True, help="window start, s")
    parser.add_argument("--stop", type=float, default=np.inf, help="window stop, s")
    options = parser.parse_args(argv)

    netlist = read_netlist(options.netlist)
    if options.ground.lower() not in (port.lower() for port in netlist.ports):
        raise MeasureError(f"{options.ground} is not a port of {netlist.cell}")
    devices = rated_devices(netlist)
    figures, notes = stress_figures(parser.record(options), devices, options.ground,
                                    options.start, options.stop)
    for note in notes:
        print(f"mos_stress.py: note: {note}", file=sys.stderr)
    return figures


def main(argv=None):
    return run(measure, argv, "mos_stress.py")


if __name__ == "__main__":
    sys.exit(main())
