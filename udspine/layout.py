# ------------------------------------------------------------------------------
# layout.py  Magic scripts of the calibration wires
# ------------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

from .kit import Kit, KitError
from .spice import template
from .wire import (MCON_PAD_UM, PIN_TYPES, PairModel, SpineError, box_um as _box, describe, gap_um as _gap,
                   landing, snap_um as _snap, stack_pads, tag, track_um)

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
            if not (isinstance(self.cells, tuple) and len(self.cells) == 2 and isinstance(self.cells[0], int)
                    and isinstance(self.cells[1], str) and self.cells[0] >= 1):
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


# ------------------------------------------------------------------------------
# spine layouts
# ------------------------------------------------------------------------------

SPINE_SCRIPT = "spine.tcl"


@dataclass(frozen=True)
class SpineLayout:
    """A spine net over its row, alone or beside the second spine of the same row."""

    spine:   object
    partner: object = None
    variant: str = ""

    @property
    def name(self):
        if self.partner is None:
            return self.spine.name
        short = self.partner.driver.split("__")[-1]
        return f"{self.spine.name}_pair_{self.partner.pin}_{short}"

    @property
    def style(self):
        return f"ngspice({self.variant})"


@dataclass(frozen=True)
class Net:
    """One drawn net: its node prefix, spine and the x of each tap landing."""

    prefix:   str
    spine:    object
    track_um: float
    driver:   tuple
    taps:     tuple


def _stack(paint, net, spine_layer, point, landing_layer):
    """Pads and contacts of one via stack."""
    x, y = point
    if landing_layer == "li1":
        paint["pads"].append((net, "metal1", _box(x, y, *MCON_PAD_UM)))
    for _, magic, side in stack_pads(landing_layer, spine_layer):
        paint["contacts"].append((net, magic, _box(x, y, side, side)))


def _wire(net, layer, x1, x2, y, width):
    return (net, MAGIC_LAYERS[layer], (min(x1, x2), y - width / 2, max(x1, x2), y + width / 2))


def spine_geometry(kit, layout):
    """Cells, paint and labels of a spine layout, in um."""
    spine, partner = layout.spine, layout.partner
    layer, width = spine.layer, spine.width_um
    if partner is not None and (partner.layer, partner.width_um, partner.cell, partner.taps) != \
            (layer, width, spine.cell, spine.taps):
        raise LayoutError(f"{layout.name}: the two spines of a pair share layer, width, cell and taps")
    if partner is not None and (spine.neighbours or partner.neighbours):
        raise LayoutError(f"{layout.name}: a pair is drawn without neighbours")

    # drivers, the second spine's first
    drivers = ([partner] if partner is not None else []) + [spine]
    cells, x = [], 0.0
    placed = []
    for member in drivers:
        prefix = "" if member is spine else f"{member.pin.lower()}_"
        cells.append((f"cell_{prefix}driver", member.driver, _on_grid("driver origin", x)))
        placed.append((member, prefix, x))
        x = round(x + kit.size_um(member.driver)[0], 6)
    drivers_end = x

    # tracks and landings
    spacing = kit.rules(layer)["spacing_um"] if spine.neighbours else None
    try:
        tracks = {member: track_um(kit, layer, spine.cell, member.pin, width, spacing) for member in drivers}
    except SpineError as error:
        raise LayoutError(f"{layout.name}: {error}") from error
    try:
        tap_landing = {member: landing(kit, spine.cell, member.pin, layer, tracks[member]) for member in drivers}
        driver_landing = {member: landing(kit, member.driver, kit.outputs(member.driver)[0], layer, tracks[member])
                          for member in drivers}
    except (SpineError, KitError) as error:
        raise LayoutError(f"{layout.name}: {error}") from error

    # the row starts where the spine's lead ends
    start = placed[-1][2] + driver_landing[spine].x_um
    row = _snap(start + spine.lead_um - tap_landing[spine].x_um)
    if abs(row - (start + spine.lead_um - tap_landing[spine].x_um)) > 1e-9:
        raise LayoutError(f"{layout.name}: lead {spine.lead_um} um puts the row off Magic's {GRID_UM} um grid")
    if partner is not None:
        drawn = row + tap_landing[partner].x_um - driver_landing[partner].x_um
        if abs(drawn - partner.lead_um) > GRID_UM:
            raise LayoutError(f"{layout.name}: the second spine's lead is {drawn:.3f} um in the row, "
                              f"not {partner.lead_um:g} um")
    if row < drivers_end - 1e-9:
        shortest = drivers_end - start + tap_landing[spine].x_um
        raise LayoutError(f"{layout.name}: lead {spine.lead_um:g} um is shorter than the {shortest:.3f} um "
                          f"of the driver abutting the first tap")
    pitch = kit.size_um(spine.cell)[0]
    for index in range(spine.taps):
        cells.append((f"cell_tap{index + 1}", spine.cell, _on_grid(f"tap {index + 1} origin", row + index * pitch)))

    paint = {"wires": [], "pads": [], "contacts": []}
    labels, nets = [], []
    for member, prefix, origin in placed:
        track = tracks[member]
        drive = driver_landing[member]
        head = (round(origin + drive.x_um, 6), drive.y_um)
        taps = tuple((round(row + index * pitch + tap_landing[member].x_um, 6), tap_landing[member].y_um)
                     for index in range(spine.taps))

        net = f"{prefix}driver"
        paint["wires"].append(_wire(net, layer, head[0], taps[-1][0], track, width))
        for point, land in [(head, drive)] + [(tap, tap_landing[member]) for tap in taps]:
            if abs(point[1] - track) > 1e-9:
                low, high = sorted((point[1], track))
                paint["wires"].append((net, MAGIC_LAYERS[layer], (point[0] - width / 2, low - width / 2,
                                                                  point[0] + width / 2, high + width / 2)))
            _stack(paint, net, layer, point, land.layer)
        labels.append((f"{prefix}driver", PIN_TYPES[drive.layer], *head, *head, True))
        for index, tap in enumerate(taps, 1):
            labels.append((f"{prefix}tap{index}", PIN_TYPES[tap_landing[member].layer], *tap, *tap, False))
        nets.append(Net(prefix, member, track, head, taps))

        # neighbours, each with its port on its start edge
        if member.neighbours:
            offset = width + spacing
            for name, centre in ((NEIGHBOURS[0], track + offset), (NEIGHBOURS[1], track - offset)):
                paint["wires"].append(_wire(name, layer, head[0], taps[-1][0], centre, width))
                labels.append((name, MAGIC_LAYERS[layer], head[0], centre - width / 2, head[0], centre + width / 2,
                               True))
                # the last label sits one grid step inside the wire's end, where extresist still sees it
                for index, tap in enumerate(taps, 1):
                    x = min(tap[0], taps[-1][0] - GRID_UM)
                    labels.append((f"{name}{index}", MAGIC_LAYERS[layer], x, centre, x, centre, False))

    _check_apart(layout, [shape for kind in paint.values() for shape in kind])
    order = ["wires", "pads", "contacts"]
    rects = [(magic, *(_on_grid("paint edge", value) for value in rect))
             for kind in order for _, magic, rect in paint[kind]]
    labels = [(name, magic, *(_on_grid("label", value) for value in (x1, y1, x2, y2)), port)
              for name, magic, x1, y1, x2, y2, port in labels]
    return {"cells": cells, "paint": rects, "labels": labels, "nets": nets}


# planes of each Magic type drawn here
PLANES = {"metal1": ("met1",), "metal2": ("met2",), "metal3": ("met3",), "metal4": ("met4",),
          "mcon": ("li1", "met1"), "via1": ("met1", "met2"), "via2": ("met2", "met3"), "via3": ("met3", "met4")}


def _check_apart(layout, shapes):
    """Refuses two drawn nets whose shapes touch on a plane."""
    by_plane = {}
    for net, magic, rect in shapes:
        for plane in PLANES[magic]:
            by_plane.setdefault(plane, []).append((net, rect))
    for plane, items in by_plane.items():
        items.sort(key=lambda item: item[1][0])
        for index, (net, rect) in enumerate(items):
            for other, other_rect in items[index + 1:]:
                if other_rect[0] > rect[2] + 1e-9:
                    break
                if other != net and _gap(rect, other_rect) <= 1e-9:
                    raise LayoutError(f"{layout.name}: nets {net} and {other} touch on {plane} at "
                                      f"{max(rect[0], other_rect[0]):.3f} um")


def spine_folder(root, corner, layout):
    return Path(root) / "build" / corner / "spines" / layout.name


def write_spine(root, corner, layout, kit=None, limits=True):
    """Writes the spine layout's Magic script into its run folder and returns the script's path.

    Each spine is checked against the ranges of its fields first, unless limits is false.
    """
    try:
        kit = kit or Kit(corner=corner, root=root)
    except KitError as error:
        raise LayoutError(f"no kit for corner {corner}: {error}") from error
    for spine in [layout.spine] + ([layout.partner] if layout.partner is not None else []):
        if not limits:
            break
        try:
            describe(kit, spine.layer, spine.width_um, spine.cell, spine.taps, spine.neighbours, spine.driver,
                     spine.lead_um, spine.pin)
        except (SpineError, KitError) as error:
            raise LayoutError(f"{layout.name}: {error}") from error
    if layout.variant != kit.variant:
        raise LayoutError(f"{layout.name}: variant {layout.variant!r} is not the {corner} corner's "
                          f"variant {kit.variant!r}")
    try:
        for cell in {layout.spine.cell, layout.spine.driver} | (
                {layout.partner.driver} if layout.partner is not None else set()):
            kit.mag_path(cell)
    except KitError as error:
        raise LayoutError(f"{layout.name}: {error}") from error
    geometry = spine_geometry(kit, layout)
    text = template(SPINE_SCRIPT).render(top_cell=TOP_CELL, flat_cell=FLAT_CELL, style=layout.style,
                                         cells=geometry["cells"], paint=geometry["paint"],
                                         labels=geometry["labels"])
    path = spine_folder(root, corner, layout) / SPINE_SCRIPT
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------
# pairs
# ------------------------------------------------------------------------------

def pair(kit, spine, pin, driver, root=None, library=None):
    """A spine with the second spine pin of its cells beside it, driven from the row's start.

    The second driver stands left of the spine's own, so its lead is longer by the width
    of the spine's driver. Both spines are held to their limits before the pair is returned.
    """
    cell = spine.cell
    first_driver = kit.cell_name(driver)
    try:
        track = track_um(kit, spine.layer, cell, spine.pin, spine.width_um)
        second_track = track_um(kit, spine.layer, cell, pin, spine.width_um)
        start = kit.size_um(first_driver)[0] + landing(kit, spine.driver, kit.outputs(spine.driver)[0], spine.layer,
                                                       track).x_um
        row = start + spine.lead_um - landing(kit, cell, spine.pin, spine.layer, track).x_um
        lead = (row + landing(kit, cell, pin, spine.layer, second_track).x_um
                - landing(kit, first_driver, kit.outputs(first_driver)[0], spine.layer, second_track).x_um)
        partner = describe(kit, spine.layer, spine.width_um, cell, spine.taps, False, first_driver,
                           _snap(lead), pin)
    except (SpineError, KitError) as error:
        raise LayoutError(f"{spine.name} with {pin}: {error}") from error
    drawn = SpineLayout(spine, partner, kit.variant)
    check_pair(kit, drawn, root, library)
    return drawn


def pair_model(kit, geometry, net, root=None, library=None):
    """Hand model of one spine of a drawn pair, beside the other spine over their common run."""
    drawn = {f"{entry.prefix}driver": entry for entry in geometry["nets"]}
    mine = drawn[net]
    other = next(entry for name, entry in drawn.items() if name != net)
    start = max(mine.driver[0], other.driver[0])
    end = min(mine.taps[-1][0], other.taps[-1][0])
    if not end > start:
        raise LayoutError(f"{net}: the two spines of a pair run side by side nowhere")
    first = mine.taps[0][0]
    common = {"lead": max(0.0, min(end, first) - start), "row": max(0.0, end - max(start, first))}
    return PairModel(kit, mine.spine, other.track_um, common, root, library=library)


def check_pair(kit, drawn, root=None, library=None):
    """Driver load and far-end slew of each spine of a pair against its limits.

    Each spine counts its coupling to the other as grounded at a Miller factor of 1.
    """
    geometry = spine_geometry(kit, drawn)
    figures = {}
    for entry in geometry["nets"]:
        net = f"{entry.prefix}driver"
        try:
            figures[net] = pair_model(kit, geometry, net, root, library).check_limits()
        except (SpineError, KitError) as error:
            raise LayoutError(f"{drawn.name}: {error}") from error
    return figures
