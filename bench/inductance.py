# ==============================================================================
# inductance.py    S-parameters of the extracted amplifier with path inductance
# ==============================================================================
import math
import sys
from collections import namedtuple
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

from measure import sparams
from measure.flat_netlist import (CELL, bench_paths, move_terminals, new_net, place_netlist,
                                  read_netlist, run_deck)
from measure.signals import MeasureError, run

SPARAMS_DECK  = ROOT / "bench" / "sparams.sp"
RECORD        = "sparams.dat"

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


# ------------------------------------------------------------------------------
# Rewiring
# ------------------------------------------------------------------------------

def rewire(netlist, paths):
    """Move each path's terminals to a new net behind a series inductor; return the moves."""
    moves = []
    for path in paths:
        behind = new_net(netlist, path.net, "_l")
        moved = len(move_terminals(netlist, path, behind, f"path {path.name}"))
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
    return place_netlist(lines, SPARAMS_DECK, header, netlist_file)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def measure(argv):
    netlist_path, header, folder = bench_paths("inductance.py", argv)

    netlist = read_netlist(netlist_path)
    moves = rewire(netlist, PATHS)
    rewired = folder / f"{CELL}_inductance.spice"
    rewired.write_text(netlist.text())

    record = run_deck(folder, "inductance", sparams_deck(header, rewired), RECORD)
    figures = sparams.measure(["--file", str(record)])
    figures += [(f"l_{path.name}_ph", path_inductance(path)) for path, _, _ in moves]
    return figures


def main(argv=None):
    return run(measure, argv, "inductance.py")


if __name__ == "__main__":
    sys.exit(main())
