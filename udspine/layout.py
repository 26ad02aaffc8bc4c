# ------------------------------------------------------------------------------
# layout.py  Magic scripts of the calibration wires
# ------------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

from .kit import Kit, KitError
from .spice import template
from .wire import tag, track_um

MAGIC_LAYERS = {"met1": "metal1", "met2": "metal2", "met3": "metal3", "met4": "metal4"}
GRID_UM      = 0.005
WIRE         = "wire"
NEIGHBOURS   = ("north", "south")
TOP_CELL     = "layout"
FLAT_CELL    = "flat"
SCRIPT       = "wire.tcl"

# calibration row, and the spine pin whose track the wires take
CALIBRATION_CELLS  = (4, "sky130_fd_sc_hd__dfrtp_1")
CALIBRATION_PIN    = "CLK"
CALIBRATION_LAYERS = ("met1", "met2", "met3", "met4")


class LayoutError(Exception):
    pass


def _on_grid(name, value):
    steps = round(value / GRID_UM)
    if abs(steps * GRID_UM - value) > 1e-9:
        raise LayoutError(f"{name} {value} um is not on Magic's {GRID_UM} um grid")
    return f"{steps * GRID_UM:.3f}"


@dataclass(frozen=True)
class Layout:
    """One calibration wire: bare, between two neighbours, or over a row of kit cells."""

    layer:      str
    width_um:   float
    length_um:  float
    spacing_um: float = None
    cells:      tuple = 0
    track_um:   float = 0.0
    variant:    str = ""

    def __post_init__(self):
        if self.layer not in MAGIC_LAYERS:
            raise LayoutError(f"layer {self.layer!r} is not one of {', '.join(MAGIC_LAYERS)}")
        if not self.width_um > 0 or not self.length_um > 0:
            raise LayoutError(f"width {self.width_um} and length {self.length_um} um must be positive")
        if self.spacing_um is not None and not self.spacing_um > 0:
            raise LayoutError(f"spacing {self.spacing_um} um must be positive")
        if self.cells != 0:
            if not (isinstance(self.cells, tuple) and len(self.cells) == 2 and self.cells[0] >= 1):
                raise LayoutError(f"cells must be 0 or (count, cell name), got {self.cells!r}")

    @property
    def case(self):
        if self.cells and self.spacing_um is not None:
            return "neighbours_row"
        if self.cells:
            return "row"
        return "neighbours" if self.spacing_um is not None else "bare"

    @property
    def name(self):
        """Layer, case and every field but the variant, which the corner in the path stands for."""
        parts = [self.layer, self.case, f"w{tag(self.width_um)}", f"l{tag(self.length_um)}"]
        if self.spacing_um is not None:
            parts.append(f"s{tag(self.spacing_um)}")
        if self.cells:
            count, cell = self.cells
            parts.append(f"{count}x{cell.split('__')[-1]}")
        parts.append(f"y{tag(self.track_um)}")
        return "_".join(parts)

    @property
    def span_um(self):
        """Distance between the two end labels, the second one grid step inside the wire."""
        return self.length_um - GRID_UM

    @property
    def style(self):
        return f"ngspice({self.variant})"

    def wires(self):
        """Net, bottom and top edge of each wire, in um."""
        half = self.width_um / 2
        rows = [(WIRE, self.track_um)]
        if self.spacing_um is not None:
            offset = self.width_um + self.spacing_um
            rows += [(NEIGHBOURS[0], self.track_um + offset), (NEIGHBOURS[1], self.track_um - offset)]
        return [(net, _on_grid(f"{net} bottom edge", centre - half), _on_grid(f"{net} top edge", centre + half))
                for net, centre in rows]


# ------------------------------------------------------------------------------
# descriptions
# ------------------------------------------------------------------------------

def calibration(kit):
    """The three calibration layouts of each layer, at the layer's minimum width and spacing."""
    count, cell = CALIBRATION_CELLS
    length = round(count * kit.size_um(cell)[0], 6)
    layouts = []
    for layer in CALIBRATION_LAYERS:
        rules = kit.rules(layer)
        track = track_um(kit, layer, cell, CALIBRATION_PIN, rules["width_um"])
        common = dict(layer=layer, width_um=rules["width_um"], length_um=length, track_um=track,
                      variant=kit.variant)
        layouts += [Layout(**common),
                    Layout(**common, spacing_um=rules["spacing_um"]),
                    Layout(**common, cells=(count, kit.cell_name(cell)))]
    return layouts


# ------------------------------------------------------------------------------
# script
# ------------------------------------------------------------------------------

def folder(root, corner, layout):
    return Path(root) / "build" / corner / "calibration" / layout.name


def write(root, corner, layout, kit=None):
    """Writes the layout's Magic script into its run folder and returns the script's path."""
    try:
        kit = kit or Kit(corner=corner, root=root)
    except KitError as error:
        raise LayoutError(f"no kit for corner {corner}: {error}") from error
    if layout.variant != kit.variant:
        raise LayoutError(f"{layout.name}: variant {layout.variant!r} is not the {corner} corner's "
                          f"variant {kit.variant!r}")

    cell, cell_x = None, []
    if layout.cells:
        count, short = layout.cells
        try:
            cell = kit.cell_name(short)
            kit.mag_path(cell)
            pitch = kit.size_um(cell)[0]
        except KitError as error:
            raise LayoutError(f"{layout.name}: {error}") from error
        cell_x = [_on_grid(f"cell {index} origin", index * pitch) for index in range(count)]

    # The end label sits one grid step inside the wire, because a label on the
    # far edge lies outside the wire's tile and extresist leaves it out.
    text = template(SCRIPT).render(
        top_cell  = TOP_CELL,
        flat_cell = FLAT_CELL,
        style     = layout.style,
        layer     = MAGIC_LAYERS[layout.layer],
        length    = _on_grid("length", layout.length_um),
        end       = _on_grid("end label", layout.span_um),
        wires     = layout.wires(),
        cell      = cell,
        cell_x    = cell_x)

    path = folder(root, corner, layout) / SCRIPT
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
