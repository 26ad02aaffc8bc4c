# ------------------------------------------------------------------------------
# row.py  spine rows of driver, network and tap cells
# ------------------------------------------------------------------------------

from pathlib import Path

from .bench import GROUNDS, POWERS
from .spice import Cache, Deck, Session

# the row deck keeps the name of the check that first used it
DECK    = "crosstalk.sp"
FIGURES = ("delay", "slew")
EDGES   = ("rise", "fall")


def _ties(kit, cell, connect, prefix):
    """Instance ports of a kit cell: rails, the given nodes, async inputs off, other inputs low."""
    nodes = []
    for port in kit.ports(cell):
        if port in connect:
            nodes.append(connect[port])
        elif port in POWERS:
            nodes.append("vdd")
        elif port in GROUNDS:
            nodes.append("0")
        elif port in kit.outputs(cell):
            nodes.append(f"{prefix}{port.lower()}")
        elif port.endswith("_B"):
            nodes.append("vdd")
        else:
            nodes.append("0")
    return nodes


def instance(kit, name, cell, connect, prefix):
    return f"x{name} {' '.join(_ties(kit, cell, connect, prefix))} {cell}"


def row_instances(kit, described, prefix, spine_nodes, taps, subckt, input_node):
    """Driver, spine subcircuit and tap cells of one row."""
    driver = kit.cell_name(described.driver)
    lines = [instance(kit, f"{prefix}driver", driver, {"A": input_node, "X": spine_nodes[0]}, f"{prefix}driver_"),
             f"x{prefix}spine {' '.join(spine_nodes)} {subckt}"]
    for index, node in enumerate(taps, 1):
        lines.append(instance(kit, f"{prefix}tap{index}", described.cell, {described.pin: node},
                               f"{prefix}tap{index}_"))
    return lines


def open_session(kit, root, title, network_text, instances, cache, setting=None):
    netlists = sorted({str(kit.netlist_path(cell)) for cell in instances[1]})
    deck = Deck(DECK, setting=setting, title=title, models=str(kit.section_path),
                netlists=netlists, network="network.sp", temp=kit.temp, vdd=kit.vdd, instances=instances[0])
    session = Session(deck.text, Path(root) / "build" / "runs", Cache(Path(root) / "build" / "cache") if cache else None,
                      files={"network.sp": network_text})
    return deck, session


def measure_nodes(deck, session, levels, victim, aggressor, tstop, nodes):
    names = [f"{name}_{figure}_{edge}" for name, _ in nodes for figure in FIGURES for edge in EDGES]
    values = session.step(deck.step(victim_pwl=victim.pwl(), aggressor_pwl=aggressor.pwl(), tstop_ns=tstop,
                                    nodes=nodes, t=levels.template()), names)
    return {name: value * 1e12 for name, value in values.items()}
