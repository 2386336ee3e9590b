# ==============================================================================
# inductance.py    extracted amplifier with the drawn routes' R and L
# ==============================================================================
import math
import sys
from collections import namedtuple
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

from measure import sparams
from measure.flat_netlist import (CELL, bench_paths, move_terminals, new_net, place_netlist,
                                  read_netlist, run_deck)
from measure.signals import MeasureError, read_wrdata, run

SPARAMS_DECK    = ROOT / "bench" / "sparams.sp"
NOISE_DECK      = ROOT / "bench" / "noise.sp"
SPARAMS_RECORD  = "sparams.dat"
NOISE_RECORD    = "noise.dat"

# bench/sparams.sp stops one point past 40 GHz for the locked rows. This bench
# runs the same decade grid one point past 100 GHz, so both bands come from
# one record with the 40 GHz points unchanged.
LOCKED_SWEEP    = "sp dec 40 10meg 42.2g"
WIDE_SWEEP      = "sp dec 40 10meg 106g"
MU_HIGH_HZ      = 40e9
MU_WIDE_HZ      = 100e9
NOISE_HZ        = 2e9

# KLU gives wrong .noise results, so the noise deck selects Sparse 1.3 after
# the corner header and the log must show it.
NOISE_SOLVER    = ".option sparse"
SOLVER_LINE     = "Using SPARSE 1.3 as Direct Linear Solver"

# ------------------------------------------------------------------------------
# Drawn paths and routes
# ------------------------------------------------------------------------------
# Each path is the series of straps drawn in layout/gain_block.py. A strap is
# its metal, length and width in um and the number of equal straps drawn in
# parallel, and its inductance is the partial self-inductance of a bar. A
# load spread along a line is taken at its mean distance from the feed, as
# for the five Q2 devices on the gnd strap. Mutual inductance and the return
# through the substrate are left out. The touching column narrows the devices
# to those with another terminal there.
#
# A route also has its squares, each a strap's metal, length and width with
# the share of its resistance that the load sees: a whole line fed from one
# end is taken whole, one fed from its centre is two halves in parallel, a
# quarter of its resistance.

# um, SG13G2 Process Specification, section 2.16
THICKNESS = {"Metal1": 0.42, "Metal2": 0.49, "Metal3": 0.49, "Metal4": 0.49, "Metal5": 0.49,
             "TopMetal1": 2.0}

# Typical sheet resistance in ohm per square, SG13G2 Process Specification,
# section 2.13 (RSMET1 to RSMET5 and RSTM1). The corner spread of metal is
# not followed.
SHEET_OHM = {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088, "Metal5": 0.088,
             "TopMetal1": 0.018}

CENTRE_FED = 0.25

Strap = namedtuple("Strap", "layer length width parallel")
Squares = namedtuple("Squares", "layer length width share")
DrawnPath = namedtuple("DrawnPath", "name net model touching straps squares reason")

# inductance only
PATHS = [
    DrawnPath("q3_base", "xcasc_b3", "cap_cmim", "gnd",
              [Strap("TopMetal1", 45.4, 16.0, 2), Strap("Metal1", 2.8, 1.48, 2),
               Strap("Metal5", 16.7, 9.8, 2)], [],
              "b3 bar from the outer drops to each Cb3 plate, the longer Cb3b side taken "
              "for both, the drop to the base strip and the plate's return to the gnd strap"),
    DrawnPath("q3_device", "xcasc_b3", "npn13g2", None,
              [Strap("Metal1", 4.65, 1.68, 4)], [],
              "Q3 base strips of 18.6 um, fed at both ends from the three drops, at the "
              "mean distance of a quarter strip"),
    DrawnPath("cc1_bypass", "xpair_cd1", "cap_cmim", "gnd",
              [Strap("Metal2", 30.7, 2.68, 1), Strap("TopMetal1", 13.8, 6.0, 1),
               Strap("Metal5", 19.9, 26.2, 1)], [],
              "Q1 collector to Rd1, cd1 to the Cc1 plate and its return to the gnd strap"),
    DrawnPath("supply", "vcc", "*", None,
              [Strap("Metal4", 134.7, 3.0, 1), Strap("Metal4", 16.3, 1.2, 1)], [],
              "vcc port up the Metal4 lane to Rtop, the longest branch, for every vcc "
              "terminal"),
]

# resistance and inductance, the input side
ROUTES = [
    DrawnPath("base_route", "base", "rsil", "xpair_b1",
              [Strap("TopMetal1", 29.9, 13.25, 1)],
              [Squares("TopMetal1", 29.9, 13.25, 1.0)],
              "Cfb top plate along the TopMetal1 route to the drop under Rs1, at the "
              "width where it joins the plate"),
    DrawnPath("q1_base_strap", "xpair_b1", "npn13g2", None,
              [Strap("Metal1", 11.7, 1.68, 2)],
              [Squares("Metal1", 41.95, 1.68, CENTRE_FED)],
              "Metal1 bar of 42.0 um under both Q1 bases, fed from the middle of the "
              "pair, to the middle of each base"),
    DrawnPath("e1_line", "xpair_e1", "npn13g2", "c2",
              [Strap("Metal4", 15.4, 6.4, 1), Strap("Metal4", 11.3, 20.0, 1),
               Strap("Metal4", 20.0, 10.5, 1)],
              [Squares("Metal4", 15.4, 6.4, 1.0), Squares("Metal4", 11.3, 20.0, 1.0),
               Squares("Metal4", 108.4, 10.5, CENTRE_FED)],
              "Metal4 over the Q1 emitters to the riser, at the mean distance of the two "
              "devices, the riser, and the Metal4 sheet over the Q2 base line, fed from "
              "its centre, at the mean distance of the five bases; the Metal2 and Metal3 "
              "beneath are left out"),
    DrawnPath("q2_return", "gnd", "rppd", "xpair_e2",
              [Strap("TopMetal1", 28.3, 3.5, 1)],
              [Squares("TopMetal1", 28.3, 3.5, 1.0)],
              "Re2 along the gnd strap to the gnd port, the mean distance of the five Q2 "
              "devices"),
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


def strap_resistance(layer, length, width):
    """Resistance in ohm of a strap, sheet resistance times squares."""
    if layer not in SHEET_OHM:
        raise MeasureError(f"no sheet resistance for {layer}")
    if length <= 0 or width <= 0:
        raise MeasureError(f"strap of {length} um by {width} um has no size")
    return SHEET_OHM[layer] * length / width


def path_inductance(path):
    """Sum of the path's straps in pH, each over its straps drawn in parallel."""
    if not path.straps:
        raise MeasureError(f"path {path.name}: no strap")
    total = 0.0
    for strap in path.straps:
        if strap.layer not in THICKNESS:
            raise MeasureError(f"path {path.name}: no thickness for {strap.layer}")
        if strap.parallel < 1 or strap.parallel != int(strap.parallel):
            raise MeasureError(f"path {path.name}: {strap.parallel} straps in parallel")
        total += strap_inductance(strap.length, strap.width, THICKNESS[strap.layer]) / strap.parallel
    return total


def path_resistance(path):
    """Sum of the route's squares in ohm, each at the share that its load sees."""
    if not path.squares:
        raise MeasureError(f"route {path.name}: no squares")
    total = 0.0
    for squares in path.squares:
        if not 0 < squares.share <= 1:
            raise MeasureError(f"route {path.name}: a share of {squares.share}")
        total += squares.share * strap_resistance(squares.layer, squares.length, squares.width)
    return total


# ------------------------------------------------------------------------------
# Rewiring
# ------------------------------------------------------------------------------

def rewire(netlist, paths):
    """Move each path's terminals behind a series inductor, and behind a series resistor
    too where it has squares; return (path, net behind, terminals moved) for each."""
    moves = []
    for path in paths:
        behind = new_net(netlist, path.net, "_l")
        moved = len(move_terminals(netlist, path, behind, f"path {path.name}"))
        picohenry = path_inductance(path)
        start, value = path.net, f"{picohenry:.1f} pH"
        if path.squares:
            ohms = path_resistance(path)
            start = new_net(netlist, path.net, "_r")
            netlist.elements.append(f"R{path.name} {path.net} {start} {ohms:.4f}")
            value = f"{ohms:.3f} ohm and {value}"
        netlist.elements.append(f"L{path.name} {start} {behind} {picohenry:.3f}p")
        terminals = "terminal" if moved == 1 else "terminals"
        netlist.notes.append(f"{path.name}: {moved} {terminals} moved from {path.net} to "
                             f"{behind} behind {value}, {path.reason}")
        moves.append((path, behind, moved))
    return moves


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def sparams_deck(header, netlist_file):
    """bench/sparams.sp swept past 100 GHz, with the corner header and the rewired netlist."""
    lines = SPARAMS_DECK.read_text().splitlines()
    if lines.count(LOCKED_SWEEP) != 1:
        raise MeasureError(f"{SPARAMS_DECK}: expected the line '{LOCKED_SWEEP}' once")
    lines[lines.index(LOCKED_SWEEP)] = WIDE_SWEEP
    return place_netlist(lines, SPARAMS_DECK, header, netlist_file)


def noise_deck(header, netlist_file):
    """bench/noise.sp with the corner header, the rewired netlist and the sparse solver."""
    lines = NOISE_DECK.read_text().splitlines()
    deck = place_netlist(lines, NOISE_DECK, header, netlist_file).splitlines()
    deck.insert(deck.index(f".include {netlist_file}") + 1, NOISE_SOLVER)
    return "\n".join(deck) + "\n"


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def noise_figure(record_path, log_text):
    """Noise figure in dB at 2 GHz from the noise record of a sparse-solver run."""
    if SOLVER_LINE not in log_text:
        raise MeasureError(f"the noise run does not report '{SOLVER_LINE}'")
    record = read_wrdata(record_path)
    return sparams.value_at(record.column("frequency"), record.column("nf"), NOISE_HZ)


def figures_from(sparams_record, noise_record, noise_log):
    """S-parameter figures to 40 GHz, mu to 100 GHz and the noise figure."""
    figures = sparams.measure(["--file", str(sparams_record), "--mu-high", str(MU_HIGH_HZ)])
    wide = dict(sparams.measure(["--file", str(sparams_record), "--mu-high", str(MU_WIDE_HZ)]))
    figures.append(("mu_min_100g", wide["mu_min"]))
    figures.append(("nf_2g_db", noise_figure(noise_record, noise_log)))
    return figures


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def measure(argv):
    netlist_path, header, folder = bench_paths("inductance.py", argv)

    netlist = read_netlist(netlist_path)
    moves = rewire(netlist, PATHS + ROUTES)
    rewired = folder / f"{CELL}_inductance.spice"
    rewired.write_text(netlist.text())

    sparams_record = run_deck(folder, "inductance", sparams_deck(header, rewired), SPARAMS_RECORD)
    noise_record = run_deck(folder, "inductance_noise", noise_deck(header, rewired), NOISE_RECORD)
    noise_log = (folder / "inductance_noise.log").read_text()

    figures = figures_from(sparams_record, noise_record, noise_log)
    figures += [(f"l_{path.name}_ph", path_inductance(path)) for path, _, _ in moves]
    figures += [(f"r_{path.name}_ohm", path_resistance(path)) for path, _, _ in moves
                if path.squares]
    return figures


def main(argv=None):
    return run(measure, argv, "inductance.py")


if __name__ == "__main__":
    sys.exit(main())
