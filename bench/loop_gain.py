# ==============================================================================
# loop_gain.py    replica bias loop gain of the extracted amplifier
# ==============================================================================
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

from measure import loop
from measure.flat_netlist import (CELL, Selector, bench_paths, move_terminals, new_net,
                                  place_netlist, read_netlist, run_deck)
from measure.signals import MeasureError, run

RECORD   = "loop_gain.dat"
VOLTAGE  = "Vloop"
CURRENT  = "Iloop"
BASE     = 1

# The loop is broken at the base of Q1r, whose impedance is only 10 to 50
# times that of the Rb1r side and the reference node behind it, and near 8
# times at 1 GHz. A voltage injection alone reads the crossover up to 22 %
# high at the hot corners, and above 50 MHz, where |T| falls below that ratio,
# turns the phase back up short of -180 deg. Both injections are made, one
# after the other, and T is taken from the two by Middlebrook's formula, which
# holds at any impedance ratio.
BREAK = Selector("xbias_b1r", "npn13g2", None)

DECK = """\
* loop_gain.sp    replica bias loop gain, injected at the Q1r base
.include circuit/gain_block.spice
.include bench/bench_models.spice

* ------------------------------------------------------------------------------
* Supply, reference, enable
* ------------------------------------------------------------------------------
Vcc         vcc 0           {{vdd}}
Xref        iref            bench_reference
Xen         en vcc          bench_enable

* ------------------------------------------------------------------------------
* Core and quiet ports
* ------------------------------------------------------------------------------
Xdut        in out iref en vcc 0    gain_block
Xchoke      vcc out                 bench_choke
Xblock1     port1 in                bench_block
Xblock2     out port2               bench_block
Rport1      port1 0         50
Rport2      port2 0         50

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
op

* Voltage injection, 1 V in series at the Q1r base
ac dec 40 10k 10g
let forward_re = real(v(xdut.{forward}))
let forward_im = imag(v(xdut.{forward}))
let return_re = real(v(xdut.{back}))
let return_im = imag(v(xdut.{back}))

* Current injection, with the voltage source left as the ammeter of the base
alter @v.xdut.{voltage}[acmag] = 0
alter @i.xdut.{current}[acmag] = 1
ac dec 40 10k 10g
let forward_current_re = real(-i(v.xdut.{voltage}))
let forward_current_im = imag(-i(v.xdut.{voltage}))

* The voltage run is the plot ac1, because op1 comes before it
let forward_re = ac1.forward_re
let forward_im = ac1.forward_im
let return_re = ac1.return_re
let return_im = ac1.return_im
wrdata {record} forward_re forward_im return_re return_im forward_current_re forward_current_im
.endc
.end
"""


# ------------------------------------------------------------------------------
# Loop break
# ------------------------------------------------------------------------------

def break_loop(netlist, selector=BREAK):
    """Move the base on the selected net to a new net, with the injection sources at the break."""
    forward = new_net(netlist, selector.net, "_break")
    moves = move_terminals(netlist, selector, forward, "loop break")
    if len(moves) != 1 or moves[0][1] != BASE:
        moved = ", ".join(f"{device.name} terminal {position + 1}" for device, position in moves)
        raise MeasureError(f"loop break: expected one {selector.model} base on net "
                           f"{selector.net}, found {moved}")
    device = moves[0][0]
    netlist.elements.append(f"{VOLTAGE} {forward} {selector.net} dc 0 ac 1")
    netlist.elements.append(f"{CURRENT} 0 {selector.net} dc 0 ac 0")
    netlist.notes.append(f"loop break: {device.name} base moved from {selector.net} to "
                         f"{forward}, {VOLTAGE} injects between them and {CURRENT} "
                         f"into {selector.net}")
    return device, forward


def loop_deck(header, netlist_file, forward, back):
    lines = DECK.format(forward=forward.lower(), back=back.lower(), record=RECORD,
                        voltage=VOLTAGE.lower(), current=CURRENT.lower()).splitlines()
    return place_netlist(lines, "loop_gain.py deck", header, netlist_file)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def measure(argv):
    netlist_path, header, folder = bench_paths("loop_gain.py", argv)

    netlist = read_netlist(netlist_path)
    _, forward = break_loop(netlist)
    rewired = folder / f"{CELL}_loop_gain.spice"
    rewired.write_text(netlist.text())

    record = run_deck(folder, "loop_gain", loop_deck(header, rewired, forward, BREAK.net), RECORD)
    return loop.measure(["--file", str(record)])


def main(argv=None):
    return run(measure, argv, "loop_gain.py")


if __name__ == "__main__":
    sys.exit(main())
