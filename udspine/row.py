# ------------------------------------------------------------------------------
# row.py  spine rows and the macro row of a clock and async pair
# ------------------------------------------------------------------------------

import re
from pathlib import Path

from .bench import GROUNDS, POWERS
from .reduce import ReduceError, read_subcircuit
from .spice import Cache, Deck, Session

# the row deck keeps the name of the check that first used it
DECK    = "crosstalk.sp"
FIGURES = ("delay", "slew")
EDGES   = ("rise", "fall")


def _ties(kit, cell, connect, prefix, rails=("vdd", "0")):
    """Instance ports of a kit cell: rails, the given nodes, async inputs off, other inputs low."""
    nodes = []
    for port in kit.ports(cell):
        if port in connect:
            nodes.append(connect[port])
        elif port in POWERS:
            nodes.append(rails[0])
        elif port in GROUNDS:
            nodes.append(rails[1])
        elif port in kit.outputs(cell):
            nodes.append(f"{prefix}{port.lower()}")
        elif port.endswith("_B"):
            nodes.append("vdd")
        else:
            nodes.append("0")
    return nodes


def instance(kit, name, cell, connect, prefix, rails=("vdd", "0")):
    return f"x{name} {' '.join(_ties(kit, cell, connect, prefix, rails))} {cell}"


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


# ------------------------------------------------------------------------------
# macro row of a clock and async pair
# ------------------------------------------------------------------------------

MACRO_DECK = "macro.sp"
CLOCK      = "CLK"
DATA_PINS  = ("D_NEAR", "D_FAR")
OUTPUTS    = ("Q_NEAR", "Q_FAR")
SUPPLIES   = ("VPWR", "VGND")


class RowError(Exception):
    pass


def pair_ports(taps, prefix):
    """Port labels of a pair network in order: the clock spine's, then the async spine's."""
    return (["driver"] + [f"tap{index}" for index in range(1, taps + 1)]
            + [f"{prefix}driver"] + [f"{prefix}tap{index}" for index in range(1, taps + 1)])


def read_pair(path, taps, prefix):
    """The pair network file's text and its two nets, with every label of both spines checked."""
    path = Path(path)
    if not path.is_file():
        raise RowError(f"pair network not found: {path}")
    try:
        nets = read_subcircuit(path)
    except ReduceError as error:
        raise RowError(f"pair network {path}: {error}") from None
    header = next(line.split()[2:] for line in path.read_text().splitlines()
                  if line.split()[:1] and line.split()[0].lower() == ".subckt")
    for spine, label in (("clock", "tap"), ("async", f"{prefix}tap")):
        numbers = sorted(int(port[len(label):]) for port in header if re.fullmatch(rf"{label}\d+", port))
        if numbers == list(range(1, len(numbers) + 1)) and len(numbers) != taps:
            raise RowError(f"pair network {path}: the {spine} spine has {len(numbers)} taps where the macro "
                           f"has {taps}")
        missing = [number for number in range(1, taps + 1) if number not in numbers]
        if missing:
            raise RowError(f"pair network {path}: the {spine} spine has no label {label}{missing[0]}")
    if header != pair_ports(taps, prefix):
        raise RowError(f"pair network {path}: its ports are not the labels of a {taps}-tap pair in order")
    return path.read_text(), nets


class MacroRow:
    """A macro as a user builds it: each macro pin into its own driver cell, the pair network of the
    clock and async spines, and a tap cell at every tap with D_NEAR and D_FAR on the end taps."""

    def __init__(self, kit, drawn, network_path):
        if drawn.partner is None:
            raise RowError(f"{drawn.name} is a single spine; a macro row needs a clock and async pair")
        self.kit     = kit
        self.drawn   = drawn
        self.clock   = drawn.spine
        self.partner = drawn.partner
        self.cell    = kit.cell_name(self.clock.cell)
        self.taps    = self.clock.taps
        self.pin     = self.partner.pin
        self.prefix  = f"{self.pin.lower()}_"
        self.network_text, self.nets = read_pair(network_path, self.taps, self.prefix)
        self.subckt  = drawn.name

    @property
    def name(self):
        return self.drawn.name

    @property
    def inputs(self):
        return (CLOCK, self.pin) + DATA_PINS

    @property
    def ports(self):
        return self.inputs + OUTPUTS + SUPPLIES

    @property
    def cells(self):
        return sorted({self.cell, self.kit.cell_name(self.clock.driver), self.kit.cell_name(self.partner.driver)})

    def output_node(self, tap):
        """The node of a tap's Q as the testbench sees it: a port at either end, inside the macro otherwise."""
        if tap == 1:
            return OUTPUTS[0].lower()
        if tap == self.taps:
            return OUTPUTS[1].lower()
        return f"xmacro.tap{tap}_q"

    def _instance(self, name, cell, connect):
        unconnected = [port for port in self.kit.ports(cell) if port not in connect and port not in POWERS + GROUNDS]
        if unconnected:
            raise RowError(f"{cell} port {unconnected[0]} has no connection in the macro")
        return instance(self.kit, name, cell, connect, "", SUPPLIES)

    def subcircuit(self, corner):
        """The macro netlist: drivers, the extracted pair and the C-extracted tap cells."""
        spec = self.kit.outputs(self.cell)
        if spec != ["Q"]:
            raise RowError(f"{self.cell} has outputs {', '.join(spec)}; the macro row takes one Q")
        spine = f"{self.subckt}_spine"
        ports = pair_ports(self.taps, self.prefix)
        body = self.network_text.replace(".subckt spine ", f".subckt {spine} ", 1)
        body = re.sub(r"^\.ends spine\s*$", f".ends {spine}", body, flags=re.M)
        lines = [f"* macro {self.name} at {corner}, written by udspine macro",
                 f"* each macro pin drives its own driver cell into its extracted spine, with a {self.cell}",
                 f"* at every tap; a deck includes the cells' C-extracted netlists of build/{corner}/netlists",
                 "", body.rstrip("\n"), "",
                 f".subckt {self.subckt} {' '.join(self.ports)}",
                 self._instance("clk_driver", self.kit.cell_name(self.clock.driver), {"A": CLOCK, "X": "driver"}),
                 self._instance(f"{self.prefix}driver", self.kit.cell_name(self.partner.driver),
                                {"A": self.pin, "X": f"{self.prefix}driver"}),
                 f"xspine {' '.join(ports)} {spine}"]
        for tap in range(1, self.taps + 1):
            data = DATA_PINS[0] if tap == 1 else DATA_PINS[1] if tap == self.taps else "VPWR"
            output = OUTPUTS[0] if tap == 1 else OUTPUTS[1] if tap == self.taps else f"tap{tap}_q"
            lines.append(self._instance(f"tap{tap}", self.cell, {CLOCK: f"tap{tap}", self.pin: f"{self.prefix}tap{tap}",
                                                                  "D": data, "Q": output}))
        lines.append(f".ends {self.subckt}")
        return "\n".join(lines) + "\n"

    def write(self, root, corner):
        path = macro_path(root, corner, self.name)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(self.subcircuit(corner))
        return path

    def deck(self, root, corner, load_pf, setting=None):
        """The row testbench: macro pins as sources, the macro netlist, a load on each macro output."""
        netlists = [str(self.kit.netlist_path(cell)) for cell in self.cells]
        for cell in self.cells:
            self.kit.netlist(cell)
        return Deck(MACRO_DECK, setting=setting, title=self.name, models=str(self.kit.section_path),
                    netlists=netlists, macro="macro.spice", temp=self.kit.temp, vdd=self.kit.vdd,
                    inputs=self.inputs, outputs=OUTPUTS, ports=self.ports_in_deck, subckt=self.subckt,
                    load_pf=load_pf)

    @property
    def ports_in_deck(self):
        return [pin.lower() for pin in self.inputs + OUTPUTS] + ["vpwr", "0"]

    def session(self, root, corner, deck, cache=True):
        root = Path(root)
        return Session(deck.text, root / "build" / "runs", Cache(root / "build" / "cache") if cache else None,
                       files={"macro.spice": self.subcircuit(corner)})


def macro_path(root, corner, name):
    return Path(root) / "build" / corner / "macros" / f"{name}.spice"
