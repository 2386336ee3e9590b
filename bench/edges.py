# ==============================================================================
# edges.py    enable edges of the extracted amplifier, device by device
# ==============================================================================
import sys

from measure import edges
from measure.flat_netlist import (CELL, Selector, bench_paths, move_terminals, new_net,
                                  place_netlist, read_netlist, run_deck)
from measure.signals import MeasureError, run

RECORD   = "edges.dat"
RISE     = 1e-6
FALL     = 5e-6
SETTLED  = 4.9e-6
STOP     = 7e-6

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

# Record columns and the nets they read
VOLTAGES = {
    "v_c1": "xpair_c1", "v_b1": "xpair_b1", "v_e1": "xpair_e1", "v_c2": "c2",
    "v_e2": "xpair_e2", "v_c3": "c3", "v_c1r": "xbias_c1r", "v_e1r": "xbias_e1r",
    "v_c2r": "xbias_c2r", "v_e2r": "xbias_e2r",
}

DECK = """\
* edges.sp    enable rising at {rise} s and falling at {fall} s
.include circuit/gain_block.spice
.include bench/bench_models.spice

Vcc         vcc 0           {{vdd}}
Xref        iref            bench_reference
Venable     level 0         pulse(0 {{vdd}} {rise} 1n 1n {width} 20u)
Xen         en level        bench_enable

Rsource     port1 0         50
Xblock1     port1 in        bench_block
Xdut        in out iref en vcc 0    gain_block
Xchoke      vcc out         bench_choke
Xblock2     out port2       bench_block
Rload       port2 0         50

* The clamps switch within nanoseconds, where the trapezoidal rule rings.
.option method=gear
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save {saves}
tran 0.2n {stop} 0 0.2n
{lets}
wrdata {record} {columns}
.endc
.end
"""


# ------------------------------------------------------------------------------
# Sense sources
# ------------------------------------------------------------------------------

def add_senses(netlist, senses=SENSES):
    """Put a 0 V source in front of each group of terminals; return the source names."""
    sources = {}
    for name, net, model, touching, terminals in senses:
        behind = new_net(netlist, net, f"_{name}")
        moves = move_terminals(netlist, Selector(net, model, touching), behind,
                               f"sense {name}")
        if len(moves) != terminals:
            raise MeasureError(f"sense {name}: {len(moves)} {model} terminals on {net} "
                               f"touching {touching}, expected {terminals}")
        source = f"Vsense_{name}"
        netlist.elements.append(f"{source} {net} {behind} dc 0")
        netlist.notes.append(f"sense {name}: {terminals} terminal(s) moved from {net} "
                             f"to {behind} behind {source}")
        sources[name] = source
    return sources


def edges_deck(header, netlist_file, sources):
    currents = {("i_divider" if name == "divider" else
                 f"ib_{name[5:]}" if name.startswith("base_") else f"ic_{name}"): source
                for name, source in sources.items()}
    saves = [f"i(v.xdut.{source.lower()})" for source in currents.values()]
    saves += [f"v(xdut.{net})" for net in VOLTAGES.values()]
    lets = [f"let {column} = i(v.xdut.{source.lower()})" for column, source in currents.items()]
    lets += [f"let {column} = v(xdut.{net})" for column, net in VOLTAGES.items()]
    text = DECK.format(rise=f"{RISE:g}", fall=f"{FALL:g}", width=f"{FALL - RISE:g}",
                       stop=f"{STOP:g}", record=RECORD,
                       saves=" ".join(saves), lets="\n".join(lets),
                       columns=" ".join([*currents, *VOLTAGES]))
    return place_netlist(text.splitlines(), "edges.py deck", header, netlist_file)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def measure(argv):
    netlist_path, header, folder = bench_paths("edges.py", argv)

    netlist = read_netlist(netlist_path)
    sources = add_senses(netlist)
    rewired = folder / f"{CELL}_edges.spice"
    rewired.write_text(netlist.text())

    record = run_deck(folder, "edges", edges_deck(header, rewired, sources), RECORD)
    return edges.measure(["--file", str(record), "--rise", str(RISE), "--fall", str(FALL),
                          "--settled", str(SETTLED)])


def main(argv=None):
    return run(measure, argv, "edges.py")


if __name__ == "__main__":
    sys.exit(main())
