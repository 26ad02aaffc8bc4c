# ------------------------------------------------------------------------------
# wire.py  spine description and hand RC model
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass
from functools import cached_property
from pathlib import Path

import numpy
from liberty.parser import parse_liberty

from . import liberty, tables
from .kit import ATTOFARAD
from .network import Network, add_line, elmore_nodal

LAYERS        = ("met1", "met2", "met3", "met4")
WIDTH_FACTORS = (1.0, 4.0)
TAPS          = (8, 64)
LEAD_UM       = (0.0, 20.0)
DRIVERS       = ("sky130_fd_sc_hd__clkbuf_8", "sky130_fd_sc_hd__buf_2")

# spine pins of each sequential cell, clock or latch gate first
SPINE_PINS = {
    "sky130_fd_sc_hd__dfrtp_1":  ("CLK", "RESET_B"),
    "sky130_fd_sc_hd__dfrtp_4":  ("CLK", "RESET_B"),
    "sky130_fd_sc_hd__dfstp_2":  ("CLK", "SET_B"),
    "sky130_fd_sc_hd__dfbbp_1":  ("CLK", "RESET_B", "SET_B"),
    "sky130_fd_sc_hd__dlrtp_1":  ("GATE", "RESET_B"),
    "sky130_fd_sc_hd__dlclkp_4": ("CLK", "GATE"),
}

# Miller factor of the coupling to the neighbours, by how they switch against the spine
MILLER = {"same": 0.0, "quiet": 1.0, "opposite": 2.0}

# 20-80% share of a single-pole step response, ln(0.8 / 0.2)
POLE_SLEW = math.log(4.0)
RELATIVE  = 1e-9


class SpineError(Exception):
    pass


# ------------------------------------------------------------------------------
# spine description
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Spine:
    layer:      str
    width_um:   float
    cell:       str
    taps:       int
    neighbours: bool
    driver:     str
    lead_um:    float
    pin:        str = None

    @property
    def name(self):
        short = lambda cell: cell.split("__")[-1]
        return (f"{self.layer}_w{tag(self.width_um)}_{short(self.cell)}_{self.pin}_t{self.taps}_"
                f"{'n2' if self.neighbours else 'n0'}_{short(self.driver)}_l{tag(self.lead_um)}")


def tag(value):
    """A number as it may stand in a file name."""
    return f"{value:g}".replace("-", "m").replace(".", "p")


def _inside(name, value, low, high, unit=""):
    if not low - RELATIVE * abs(high) <= value <= high + RELATIVE * abs(high):
        raise SpineError(f"{name} {value:g}{unit} lies outside {low:g}{unit} to {high:g}{unit}")


def describe(kit, layer, width_um, cell, taps, neighbours, driver, lead_um, pin=None):
    """A spine with its fields checked against their ranges."""
    if layer not in LAYERS:
        raise SpineError(f"layer {layer!r} is not one of {', '.join(LAYERS)}")
    minimum = kit.rules(layer)["width_um"]
    _inside(f"{layer} width", float(width_um), WIDTH_FACTORS[0] * minimum, WIDTH_FACTORS[1] * minimum, " um")
    cell, driver = kit.cell_name(cell), kit.cell_name(driver)
    if cell not in SPINE_PINS:
        raise SpineError(f"cell {cell} is not one of {', '.join(SPINE_PINS)}")
    if not isinstance(taps, int) or isinstance(taps, bool):
        raise SpineError(f"taps must be a whole number, got {taps!r}")
    _inside("taps", taps, *TAPS)
    if not isinstance(neighbours, bool):
        raise SpineError(f"neighbours must be true or false, got {neighbours!r}")
    if driver not in DRIVERS:
        raise SpineError(f"driver {driver} is not one of {', '.join(DRIVERS)}")
    _inside("lead", float(lead_um), *LEAD_UM, " um")
    pin = pin or SPINE_PINS[cell][0]
    if pin not in SPINE_PINS[cell]:
        raise SpineError(f"{cell} has no spine pin {pin}; its spine pins are {', '.join(SPINE_PINS[cell])}")
    return Spine(layer, float(width_um), cell, taps, neighbours, driver, float(lead_um), pin)


# ------------------------------------------------------------------------------
# zero-length library
# ------------------------------------------------------------------------------

class CellLibrary:
    """The project's zero-length library of one corner, read once."""

    def __init__(self, path):
        self.path = Path(path)
        if not self.path.is_file():
            raise SpineError(f"zero-length library not found: {self.path}; run `udspine lib` first")
        try:
            self.library = parse_liberty(self.path.read_text())
        except Exception as error:
            raise SpineError(f"{self.path} does not parse: {error}") from error

    def _pin(self, cell, pin):
        try:
            return liberty.pin_group(self.library, cell, pin)
        except liberty.LibertyError:
            return None

    def has(self, cell, pin):
        return self._pin(cell, pin) is not None

    def capacitance_pf(self, cell, pin):
        group = self._pin(cell, pin)
        if group is None or group["capacitance"] is None:
            raise SpineError(f"{self.path} has no capacitance for {cell}/{pin}")
        return float(group["capacitance"])

    def max_capacitance_pf(self, cell, pin):
        group = self._pin(cell, pin)
        if group is None or group["max_capacitance"] is None:
            raise SpineError(f"{self.path} has no max_capacitance for {cell}/{pin}")
        return float(group["max_capacitance"])

    def transition_ns(self, cell, pin, load_pf):
        """Slowest output transition over the input transitions characterised, at one load."""
        try:
            timings = liberty.timing_tables(self.library, cell, pin)
        except liberty.LibertyError as error:
            raise SpineError(f"{self.path}: {error}") from error
        tables = [table for timing in timings.values() for name, table in timing["tables"].items()
                  if name in ("rise_transition", "fall_transition")]
        if not tables:
            raise SpineError(f"{self.path} has no transition table for {cell}/{pin}")
        return slowest(liberty.lookup(table["index_1"], table["index_2"], table["values"], slew, load_pf)
                       for table in tables for slew in table["index_1"])


def slowest(values):
    values = list(values)
    if not values:
        raise SpineError("no transition to pick the slowest from")
    return max(values)


def pin_capacitance_pf(kit, root, library, cell, pin):
    """Pin capacitance from the zero-length library, else from the pin-capacitance deck."""
    if library.has(cell, pin):
        return library.capacitance_pf(cell, pin)
    spec = {"kind": "tap", "outputs": kit.outputs(cell)}
    result = tables.pin_caps(str(root), kit.corner, cell, spec=spec)["pins"]
    if pin not in result:
        raise SpineError(f"the pin-capacitance deck gave no value for {cell}/{pin}")
    return 0.5 * (result[pin]["rise_capacitance"] + result[pin]["fall_capacitance"])


# ------------------------------------------------------------------------------
# capacitance terms
# ------------------------------------------------------------------------------

# Magic spreads an edge's fringe over distance d as 0.6366 atan(m d), with m = 0.02
# per aF/um2 of the area or overlap capacitance beneath; both constants are Magic's own.
FRINGE_SHARE = 0.6366
FRINGE_MULT  = 0.02
PIXEL_UM     = 0.005
PLANES       = ("active", "li1", "met1", "met2", "met3", "met4")

# Magic layer of a kit cell layout: plane and class of each piece. Fets take the poly
# rules, and wells are left out because their terms equal the substrate's.
MAG_TYPES = {
    "ndiff": {"active": "diff"}, "pdiff": {"active": "diff"},
    "ndiffc": {"active": "diff", "li1": "li1"}, "pdiffc": {"active": "diff", "li1": "li1"},
    "poly": {"active": "poly"}, "polycont": {"active": "poly", "li1": "li1"},
    "scnmos": {"active": "poly"}, "scpmoshvt": {"active": "poly"},
    "locali": {"li1": "li1"}, "viali": {"li1": "li1", "met1": "met1"},
    "metal1": {"met1": "met1"},
    "nwell": {}, "pwell": {},
}
CLASSES = ("diff", "poly", "li1", "met1", "met2", "met3")
PLANE_OF = {"diff": "active", "poly": "active", "li1": "li1", "met1": "met1", "met2": "met2", "met3": "met3"}

# class of a shape on the spine's own net, which takes no capacitance from it
OWN = len(CLASSES) + 1


def multiplier(farad_um2):
    return FRINGE_MULT * farad_um2 / ATTOFARAD


def fringe_share(m, near_um, far_um):
    """Share of an edge's fringe that lands between near_um and far_um from it."""
    return FRINGE_SHARE * (math.atan(m * far_um) - math.atan(m * near_um))


def bare_terms(tech, layer, width_um, spacing_um, miller, others=()):
    """Per-um capacitance of a wire on a bare substrate, with two neighbours, one, or none.

    spacing_um places a neighbour on each side; others holds the spacing of a wire on one side.
    """
    if not miller >= 0:
        raise SpineError(f"a Miller factor must be 0 or more, got {miller:g}")
    terms = tech.layers[layer]
    sides = [spacing_um, spacing_um] if spacing_um is not None else []
    sides += list(others)
    if len(sides) > 2:
        raise SpineError(f"a wire has two sides, not {len(sides)} neighbours")
    sides += [None] * (2 - len(sides))
    fringe = coupling = 0.0
    for spacing in sides:
        if spacing is not None and spacing < tech.side_halo_um:
            fringe += terms.fringe_f_um * fringe_share(multiplier(terms.area_f_um2), 0.0, spacing)
            coupling += terms.coupling_f_um(spacing)
        else:
            fringe += terms.fringe_f_um
    ground = terms.area_f_um2 * width_um + fringe
    return {"ground_f_um": ground, "cells_f_um": 0.0, "coupling_f_um": coupling,
            "total_f_um": ground + miller * coupling}


def pin_shapes(kit, cell, pin):
    """Magic shapes of a cell's pin net on li1 and met1: those that touch the pin's port rectangles."""
    ports = kit.pin_rects(cell, pin)
    shapes = kit.shapes(cell)
    found = {}
    for layer, name in (("li1", "locali"), ("met1", "metal1")):
        rects = ports.get(layer, [])
        mine = [shape for shape in shapes.get(name, []) if any(gap_um(shape, rect) <= 1e-9 for rect in rects)]
        if mine:
            found[name] = mine
    return found


def _raster(kit, cell, layer, width_um, spacing_um, track_um, halo_um, periods, others=(), own=None):
    """Class of the topmost shape below the wire on each pixel, and same-layer shapes, over a few pitches."""
    pitch = kit.size_um(cell)[0]
    columns = round(pitch / PIXEL_UM)
    if abs(columns * PIXEL_UM - pitch) > 1e-9:
        raise SpineError(f"pitch {pitch} um of {cell} is off the {PIXEL_UM} um grid")
    bottom = track_um - width_um / 2 - halo_um
    rows = round((width_um + 2 * halo_um) / PIXEL_UM)
    planes = {plane: numpy.zeros((rows, columns * periods), numpy.int8) for plane in PLANES}
    for name, rects in kit.shapes(cell).items():
        if name not in MAG_TYPES:
            raise SpineError(f"layout of {cell} holds Magic layer {name}, which the hand model does not place")
        for plane, kind in MAG_TYPES[name].items():
            for x1, y1, x2, y2 in rects:
                top = min(rows, round((y2 - bottom) / PIXEL_UM))
                low = max(0, round((y1 - bottom) / PIXEL_UM))
                if top <= low:
                    continue
                for period in range(periods):
                    left = max(0, round(x1 / PIXEL_UM) + period * columns)
                    right = min(columns * periods, round(x2 / PIXEL_UM) + period * columns)
                    planes[plane][low:top, left:right] = CLASSES.index(kind) + 1
    for name, rects in (own or {}).items():
        plane = PLANE_OF[MAG_TYPES[name][next(iter(MAG_TYPES[name]))]]
        for x1, y1, x2, y2 in rects:
            top = min(rows, round((y2 - bottom) / PIXEL_UM))
            low = max(0, round((y1 - bottom) / PIXEL_UM))
            for period in range(periods):
                left = max(0, round(x1 / PIXEL_UM) + period * columns)
                right = min(columns * periods, round(x2 / PIXEL_UM) + period * columns)
                if top > low and right > left:
                    planes[plane][low:top, left:right] = OWN
    wire = (round(halo_um / PIXEL_UM), round((halo_um + width_um) / PIXEL_UM))
    neighbour = numpy.zeros((rows, columns * periods), bool)
    centres = list(others)
    if spacing_um is not None:
        centres += [track_um - width_um - spacing_um, track_um + width_um + spacing_um]
    for centre in centres:
        low = max(0, round((centre - width_um / 2 - bottom) / PIXEL_UM))
        top = min(rows, round((centre + width_um / 2 - bottom) / PIXEL_UM))
        neighbour[low:top, :] = True
    return planes, wire, neighbour, columns


_ROWS = {}


def row_terms(kit, tech, layer, width_um, spacing_um, cell, track_um, miller, others=(), pin=None):
    """Per-um capacitance of a wire over a row of one kit cell, averaged over one pitch.

    spacing_um places a neighbour on each side; others holds the centre of each further
    wire of the same layer along the row, such as the second spine of a pair. The shapes of
    the cells' pin on the spine's net, when pin is given, take nothing.
    """
    if not miller >= 0:
        raise SpineError(f"a Miller factor must be 0 or more, got {miller:g}")
    key = (str(kit.pdk), tech.source, tech.variant, layer, width_um, spacing_um, cell, track_um, tuple(others), pin)
    if key not in _ROWS:
        _ROWS[key] = _row_terms(kit, tech, layer, width_um, spacing_um, cell, track_um, tuple(others), pin)
    row = dict(_ROWS[key])
    row["total_f_um"] = row["ground_f_um"] + row["cells_f_um"] + miller * row["coupling_f_um"]
    return row


def _row_terms(kit, tech, layer, width_um, spacing_um, cell, track_um, others=(), pin=None):
    """Ground, cell and neighbour terms per um over one pitch of the row.

    The area under the wire couples to the topmost shape below it, each long edge's
    fringe is shared out over the shapes below within the side halo until a shape of the
    wire's own layer ends it, and the edges of lower shapes near the wire fringe up into it.
    """
    terms, halo = tech.layers[layer], tech.side_halo_um
    pitch = kit.size_um(cell)[0]
    periods = 2 * math.ceil(halo / pitch) + 1
    own = pin_shapes(kit, cell, pin) if pin else None
    planes, (low, high), neighbour, columns = _raster(kit, cell, layer, width_um, spacing_um, track_um,
                                                      halo, periods, others, own)
    middle = slice((periods // 2) * columns, (periods // 2 + 1) * columns)
    below = PLANES[:PLANES.index(layer)]
    topmost = numpy.zeros_like(planes["active"])
    for plane in reversed(below):
        topmost = numpy.where((topmost == 0) & (planes[plane] != 0), planes[plane], topmost)
    own = planes[layer] != 0
    reach = round(halo / PIXEL_UM)
    steps = numpy.arange(reach + 1) * PIXEL_UM
    share = lambda m: numpy.diff(FRINGE_SHARE * numpy.arctan(m * steps))
    m0 = multiplier(terms.area_f_um2)
    classes = [name for name in CLASSES if name in terms.overlap_f_um2]
    ground = cells = coupling = 0.0

    # area
    under = topmost[low:high, middle]
    ground += (under == 0).sum() * terms.area_f_um2 * PIXEL_UM ** 2
    for kind in classes:
        cells += (under == CLASSES.index(kind) + 1).sum() * terms.overlap_f_um2[kind] * PIXEL_UM ** 2

    # long edges
    level = planes[layer]
    for strip, same, beside, strip_layer in (
            (topmost[high:high + reach, middle], own[high:high + reach, middle],
             neighbour[high:high + reach, middle], level[high:high + reach, middle]),
            (topmost[low - reach:low, middle][::-1], own[low - reach:low, middle][::-1],
             neighbour[low - reach:low, middle][::-1], level[low - reach:low, middle][::-1])):
        blocked = same | beside
        hit = blocked.any(axis=0)
        stop = numpy.where(hit, blocked.argmax(axis=0), reach)
        live = numpy.arange(strip.shape[0])[:, None] < stop[None, :]
        kept = numpy.where(hit, FRINGE_SHARE * numpy.arctan(m0 * stop * PIXEL_UM), 1.0)
        covered = ((strip != 0) & live) * share(m0)[:strip.shape[0], None]
        ground += terms.fringe_f_um * PIXEL_UM * (kept - covered.sum(axis=0)).sum()
        for kind in classes:
            selected = (strip == CLASSES.index(kind) + 1) & live
            cells += (terms.sideoverlap_f_um[kind] * PIXEL_UM
                      * (selected * share(multiplier(terms.overlap_f_um2[kind]))[:strip.shape[0], None]).sum())
        separation = stop[hit] * PIXEL_UM
        sidewall = terms.sidewall_f * PIXEL_UM / (separation + terms.sidewall_offset_um)
        by_neighbour = beside[stop[hit], numpy.nonzero(hit)[0]]
        by_own = strip_layer[stop[hit], numpy.nonzero(hit)[0]] == OWN
        coupling += sidewall[by_neighbour].sum()
        cells += sidewall[~by_neighbour & ~by_own].sum()

    # lower edges up into the wire
    for kind in classes:
        upward = tech.layers[kind].sideoverlap_f_um.get(layer) if kind in tech.layers else None
        if not upward:
            continue
        plane = PLANE_OF[kind]
        inside = planes[plane] == CLASSES.index(kind) + 1
        space = planes[plane] == 0
        shield = numpy.zeros_like(inside)
        for between in PLANES[PLANES.index(plane) + 1:PLANES.index(layer)]:
            shield |= planes[between] != 0
        target = numpy.zeros_like(inside)
        target[low:high, middle] = True
        target &= ~shield & ~inside
        fraction = share(multiplier(terms.overlap_f_um2[kind]))
        for axis in (0, 1):
            window = (slice(None), middle) if axis == 0 else (slice(low, high), slice(None))
            for flip in (False, True):
                grids = [inside[window], space[window], target[window]]
                if axis == 1:
                    grids = [grid.T for grid in grids]
                if flip:
                    grids = [grid[::-1] for grid in grids]
                shape_in, shape_space, shape_target = grids
                index = numpy.where(shape_in, numpy.arange(shape_in.shape[0])[:, None], -1)
                last = numpy.maximum.accumulate(index, axis=0)
                rows, cols = numpy.nonzero(shape_target)
                edge = last[rows, cols] + 1
                found = last[rows, cols] >= 0
                rows, cols, edge = rows[found], cols[found], edge[found]
                distance = rows - edge
                valid = (distance < reach) & shape_space[edge, cols]
                cells += upward * PIXEL_UM * fraction[distance[valid]].sum()

    ground, cells, coupling = (value / pitch for value in (ground, cells, coupling))
    return {"ground_f_um": ground, "cells_f_um": cells, "coupling_f_um": coupling}


def track_um(kit, layer, cell, pin, width_um, spacing_um=None):
    """Height of the spine's centre line over the cell row.

    Above met1 the spine runs over the centre of the pin's largest port rectangle. On met1 it
    takes the clear track inside the cell nearest that line, so that it and its neighbours keep
    the minimum spacing to every met1 shape of the cell.
    """
    rects = [rect for layer_rects in kit.pin_rects(cell, pin).values() for rect in layer_rects]
    largest = max(rects, key=lambda rect: (rect[2] - rect[0]) * (rect[3] - rect[1]))
    centre = round((largest[1] + largest[3]) / 2 / PIXEL_UM) * PIXEL_UM
    if layer != "met1":
        return centre
    rule = kit.rules(layer)["spacing_um"]
    reach = width_um / 2 + rule + (width_um + spacing_um if spacing_um is not None else 0.0)
    blocked = [(y1, y2) for x1, y1, x2, y2 in kit.shapes(cell).get("metal1", [])]
    height = kit.size_um(cell)[1]
    for step in range(round(height / PIXEL_UM) + 1):
        for candidate in (centre + step * PIXEL_UM, centre - step * PIXEL_UM):
            if not 0 <= candidate <= height:
                continue
            if all(candidate + reach <= y1 + 1e-9 or candidate - reach >= y2 - 1e-9 for y1, y2 in blocked):
                return round(candidate, 6)
    raise SpineError(f"no met1 track over {cell} clears its met1 at width {width_um} um"
                     f"{' with neighbours' if spacing_um is not None else ''}")


# ------------------------------------------------------------------------------
# via stacks
# ------------------------------------------------------------------------------

STACK        = ("li1", "met1", "met2", "met3", "met4")
PIN_TYPES    = {"li1": "locali", "met1": "metal1"}

# contact below each layer: Magic type and drawn square, which holds the
# enclosure of both metals, in um
CONTACTS = {"met1": ("mcon", 0.17), "met2": ("via1", 0.26), "met3": ("via2", 0.28), "met4": ("via3", 0.32)}

# met1 pad over an mcon, which needs 0.06 um of met1 on two opposite sides
MCON_PAD_UM = (0.23, 0.29)


@dataclass(frozen=True)
class Landing:
    """Where a via stack meets a cell pin, in cell coordinates."""

    x_um:    float
    y_um:    float
    layer:   str


def snap_um(value):
    return round(round(value / PIXEL_UM) * PIXEL_UM, 6)


def box_um(x, y, width, height):
    return (x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def gap_um(first, second):
    """Separation of two rectangles; negative when they overlap."""
    dx = max(second[0] - first[2], first[0] - second[2])
    dy = max(second[1] - first[3], first[1] - second[3])
    if dx < 0 and dy < 0:
        return max(dx, dy)
    return math.hypot(max(dx, 0.0), max(dy, 0.0)) if dx > 0 and dy > 0 else max(dx, dy)


def covered(square, rects):
    """Whether the union of rects covers a square, checked on Magic's grid."""
    x1, y1, x2, y2 = square
    steps = round((x2 - x1) / PIXEL_UM)
    for i in range(steps + 1):
        for j in range(steps + 1):
            x, y = x1 + i * (x2 - x1) / steps, y1 + j * (y2 - y1) / steps
            if not any(r[0] - 1e-9 <= x <= r[2] + 1e-9 and r[1] - 1e-9 <= y <= r[3] + 1e-9 for r in rects):
                return False
    return True


def stack_pads(pin_layer, spine_layer):
    """Magic layer and size of each contact of a stack from the pin layer up to the spine."""
    low, high = STACK.index(pin_layer), STACK.index(spine_layer)
    return [(STACK[level], *CONTACTS[STACK[level]]) for level in range(low + 1, high + 1)]


_LANDINGS = {}


def landing(kit, cell, pin, spine_layer, track_um):
    """The point of a cell pin where the spine's via stack lands.

    The point nearest the spine's track is taken, then the one nearest the centre of the
    pin's largest rectangle. Its contact must lie on the pin, and its met1 must keep the
    layer's spacing to every met1 shape of the cell that is not the pin.
    """
    # keyed by the shapes themselves, so that two kits with one cell name never share an entry
    ports = kit.pin_rects(cell, pin)
    key = (tuple((layer, tuple(map(tuple, rects))) for layer, rects in sorted(ports.items())),
           tuple(map(tuple, kit.shapes(cell).get("metal1", []))), kit.rules("met1")["spacing_um"], spine_layer,
           track_um)
    if key not in _LANDINGS:
        _LANDINGS[key] = _landing(kit, cell, pin, spine_layer, track_um)
    return _LANDINGS[key]


def _landing(kit, cell, pin, spine_layer, track_um):
    ports = kit.pin_rects(cell, pin)
    shapes = kit.shapes(cell)
    layers = [layer for layer in ports if layer in PIN_TYPES]
    if not layers:
        raise SpineError(f"{cell}/{pin} has no port on {' or '.join(PIN_TYPES)}")
    pin_layer = "met1" if "met1" in layers else "li1"
    if STACK.index(spine_layer) < STACK.index(pin_layer):
        raise SpineError(f"spine on {spine_layer} lies below the {pin_layer} pin {cell}/{pin}")
    rects = ports[pin_layer]
    largest = max(rects, key=lambda rect: (rect[2] - rect[0]) * (rect[3] - rect[1]))
    centre = ((largest[0] + largest[2]) / 2, (largest[1] + largest[3]) / 2)

    spacing = kit.rules("met1")["spacing_um"]
    own = ports.get("met1", [])
    foreign = [shape for shape in shapes.get("metal1", [])
               if not any(gap_um(shape, rect) <= 1e-9 for rect in own)]
    if pin_layer == "li1" and spine_layer == "met1":
        pad = MCON_PAD_UM
    elif pin_layer == "li1":
        pad = (max(MCON_PAD_UM[0], CONTACTS["met2"][1]), max(MCON_PAD_UM[1], CONTACTS["met2"][1]))
    else:
        pad = (CONTACTS["met2"][1], CONTACTS["met2"][1])
    contact = CONTACTS["met1"][1] if pin_layer == "li1" else 0.0

    candidates = set()
    for x1, y1, x2, y2 in rects:
        for i in range(math.ceil(x1 / PIXEL_UM), math.floor(x2 / PIXEL_UM) + 1):
            for j in range(math.ceil(y1 / PIXEL_UM), math.floor(y2 / PIXEL_UM) + 1):
                candidates.add((snap_um(i * PIXEL_UM), snap_um(j * PIXEL_UM)))
    if spine_layer == "met1":
        candidates = {point for point in candidates if abs(point[1] - track_um) < 1e-9}
    order = sorted(candidates, key=lambda point: (round(abs(point[1] - track_um), 6),
                                                 round(math.hypot(point[0] - centre[0], point[1] - centre[1]), 6),
                                                 point))
    for x, y in order:
        if contact and not covered(box_um(x, y, contact, contact), rects):
            continue
        if all(gap_um(box_um(x, y, *pad), shape) >= spacing - 1e-9 for shape in foreign):
            return Landing(x, y, pin_layer)
    raise SpineError(f"no point of {cell}/{pin} takes a via stack to {spine_layer} clear of the cell's met1")


def stack_ohm(tech, pin_layer, spine_layer):
    """Resistance of a via stack from its tap node up to the spine.

    Magic puts a label's node on top of the contact it marks, which is the stack's lowest,
    so that contact is left to the cell.
    """
    names = {"met2": "via", "met3": "via2", "met4": "via3"}
    levels = STACK[STACK.index(pin_layer) + 2:STACK.index(spine_layer) + 1]
    return sum(tech.via_ohm[names[level]] for level in levels)


def spine_pad_um(pin_layer, spine_layer):
    """Length along the spine and width across it of a stack's pad on the spine layer, in um.

    A spine on met1 takes the met1 pad over the mcon, and a higher spine the square of its
    top contact. A stack that starts on the spine layer has no pad.
    """
    if pin_layer == spine_layer:
        return None
    if spine_layer == "met1":
        return MCON_PAD_UM
    side = CONTACTS[spine_layer][1]
    return side, side


def stack_shapes(point, pin_layer, spine_layer):
    """Rectangles of each layer's pad in a via stack below the spine layer, in um."""
    x, y = point
    shapes = {}
    if pin_layer == "li1" and spine_layer != "met1":
        shapes.setdefault("met1", []).append(box_um(x, y, *MCON_PAD_UM))
    for level, _, side in stack_pads(pin_layer, spine_layer):
        if level != spine_layer:
            shapes.setdefault(level, []).append(box_um(x, y, side, side))
        below = STACK[STACK.index(level) - 1]
        if below != pin_layer:
            shapes.setdefault(below, []).append(box_um(x, y, side, side))
    return shapes


_STACKS = {}


def stack_farad(kit, tech, cell, pin, spine_layer, width_um, track):
    """Capacitance of one via stack's pads below the spine layer, by Magic's terms, in F.

    Each pad is rastered over the cell row: its area couples to the topmost shape below it,
    and each edge's fringe is shared out over the shapes below until a met1 shape of the
    cell ends it, which then takes sidewall coupling. The pin and the stack's own pads are
    the spine's net and take nothing.
    """
    key = (str(kit.pdk), tech.source, tech.variant, cell, pin, spine_layer, width_um, track)
    if key not in _STACKS:
        _STACKS[key] = _stack_farad(kit, tech, cell, pin, spine_layer, width_um, track)
    return _STACKS[key]


def _stack_farad(kit, tech, cell, pin, spine_layer, width_um, track):
    spot = landing(kit, cell, pin, spine_layer, track)
    pads = stack_shapes((spot.x_um, spot.y_um), spot.layer, spine_layer)
    if not pads:
        return 0.0
    halo = tech.side_halo_um
    pitch = kit.size_um(cell)[0]
    x0, x1 = spot.x_um - halo - 1.0, spot.x_um + halo + 1.0
    y0, y1 = spot.y_um - halo - 1.0, spot.y_um + halo + 1.0
    columns, rows = round((x1 - x0) / PIXEL_UM), round((y1 - y0) / PIXEL_UM)

    def paint(grid, rect, value, repeat=True):
        periods = range(math.floor((x0 - rect[2]) / pitch), math.ceil((x1 - rect[0]) / pitch) + 1) if repeat \
            else [0]
        low = max(0, round((rect[1] - y0) / PIXEL_UM))
        top = min(rows, round((rect[3] - y0) / PIXEL_UM))
        for period in periods:
            left = max(0, round((rect[0] + period * pitch - x0) / PIXEL_UM))
            right = min(columns, round((rect[2] + period * pitch - x0) / PIXEL_UM))
            if top > low and right > left:
                grid[low:top, left:right] = value

    # cell shapes, with the spine's own net marked apart
    planes = {plane: numpy.zeros((rows, columns), numpy.int8) for plane in PLANES}
    for name, rects in kit.shapes(cell).items():
        if name not in MAG_TYPES:
            raise SpineError(f"layout of {cell} holds Magic layer {name}, which the hand model does not place")
        for plane, kind in MAG_TYPES[name].items():
            for rect in rects:
                paint(planes[plane], rect, CLASSES.index(kind) + 1)
    own = {plane: numpy.zeros((rows, columns), bool) for plane in PLANES}
    for name, rects in pin_shapes(kit, cell, pin).items():
        for rect in rects:
            paint(own[PLANE_OF[MAG_TYPES[name][next(iter(MAG_TYPES[name]))]]], rect, True)
    for layer, rects in pads.items():
        for rect in rects:
            paint(own[layer], rect, True, repeat=False)

    def beneath(below, index):
        topmost = numpy.zeros(planes["active"][index].shape, numpy.int8)
        mine = numpy.zeros(topmost.shape, bool)
        for plane in reversed(below):
            shape, owned = planes[plane][index], own[plane][index]
            fresh = (topmost == 0) & ~mine & ((shape != 0) | owned)
            mine |= fresh & owned
            topmost = numpy.where(fresh & ~owned, shape, topmost)
        return topmost, mine

    farad = 0.0
    reach = round(halo / PIXEL_UM)
    steps = numpy.arange(reach + 1) * PIXEL_UM
    share = lambda m: numpy.diff(FRINGE_SHARE * numpy.arctan(m * steps))
    offsets = numpy.arange(1, reach + 1)
    for layer in pads:
        if layer == spine_layer:
            continue
        terms = tech.layers[layer]
        below = PLANES[:PLANES.index(layer)]
        pad = own[layer]
        classes = [name for name in CLASSES if name in terms.overlap_f_um2]
        m0 = multiplier(terms.area_f_um2)

        # pad's bounding box
        # The shapes below are stacked only on the pixels read, not over the whole window.
        box_rows = numpy.arange(rows)[pad.any(axis=1)]
        box_columns = numpy.arange(columns)[pad.any(axis=0)]
        box = numpy.ix_(box_rows, box_columns)

        # area
        topmost, mine = beneath(below, box)
        under = pad[box] & ~mine
        farad += (under & (topmost == 0)).sum() * terms.area_f_um2 * PIXEL_UM ** 2
        for kind in classes:
            farad += (under & (topmost == CLASSES.index(kind) + 1)).sum() * terms.overlap_f_um2[kind] * PIXEL_UM ** 2

        # edges, each boundary pixel scanned straight out
        fringe = share(m0)
        side = {kind: share(multiplier(terms.overlap_f_um2[kind])) for kind in classes}
        for axis, step in ((0, 1), (0, -1), (1, 1), (1, -1)):

            # boundary pixels
            # The neighbour wraps round the window as numpy.roll does.
            if axis == 0:
                beyond = pad[numpy.ix_((box_rows + step) % rows, box_columns)]
            else:
                beyond = pad[numpy.ix_(box_rows, (box_columns + step) % columns)]
            found_rows, found_columns = numpy.nonzero(pad[box] & ~beyond)
            edge_rows, edge_columns = box_rows[found_rows], box_columns[found_columns]

            # strips out to the halo
            # A strip that leaves the window ends there, so its pixels past the border are masked off.
            if axis == 0:
                along = edge_rows[:, None] + step * offsets
                inside = (along >= 0) & (along < rows)
                cut = (numpy.clip(along, 0, rows - 1), edge_columns[:, None])
            else:
                along = edge_columns[:, None] + step * offsets
                inside = (along >= 0) & (along < columns)
                cut = (edge_rows[:, None], numpy.clip(along, 0, columns - 1))
            foreign = (planes[layer][cut] != 0) & ~pad[cut]
            blocked = (foreign | pad[cut]) & inside
            strip, same = beneath(below, cut)
            hit = blocked.any(axis=1)
            stop = numpy.where(hit, blocked.argmax(axis=1), inside.sum(axis=1))
            live = numpy.arange(reach)[None, :] < stop[:, None]

            # fringe to ground and to cell shapes
            kept = numpy.where(hit, FRINGE_SHARE * numpy.arctan(m0 * stop * PIXEL_UM), 1.0)
            taken = (((strip != 0) | same) & live) * fringe
            farad += terms.fringe_f_um * PIXEL_UM * (kept - taken.sum(axis=1)).sum()
            for kind in classes:
                selected = (strip == CLASSES.index(kind) + 1) & live
                farad += terms.sideoverlap_f_um[kind] * PIXEL_UM * (selected * side[kind]).sum()

            # sidewall to cell metal
            walled = hit & numpy.take_along_axis(foreign, numpy.minimum(stop, reach - 1)[:, None], axis=1)[:, 0]
            farad += (terms.sidewall_f * PIXEL_UM / (stop[walled] * PIXEL_UM + terms.sidewall_offset_um)).sum()
    return farad


# ------------------------------------------------------------------------------
# hand model
# ------------------------------------------------------------------------------

class HandModel:
    """Resistance and capacitance of a spine from the tech file's own terms."""

    def __init__(self, kit, spine, root=None, variant=None, library=None, partner_track_um=None):
        self.kit     = kit
        self.spine   = spine
        self.root    = Path(root or kit.root)
        self.tech    = kit.wire(variant)
        self.terms   = self.tech.layers[spine.layer]
        self.rules   = kit.rules(spine.layer)
        self.partner = partner_track_um
        self._library = library

    @cached_property
    def library(self):
        return self._library or CellLibrary(liberty.library_path(self.root, self.kit.corner))

    @property
    def pitch_um(self):
        return self.kit.size_um(self.spine.cell)[0]

    @property
    def row_um(self):
        """Length of spine over the tap cells, first tap to last."""
        return (self.spine.taps - 1) * self.pitch_um

    @property
    def length_um(self):
        return self.spine.lead_um + self.row_um

    @property
    def ohm_per_um(self):
        return self.terms.sheet_ohm / self.spine.width_um

    @property
    def spacing_um(self):
        return self.rules["spacing_um"] if self.spine.neighbours else None

    def bare(self, miller=1.0):
        """Ground and coupling capacitance per um of spine away from the cells, in F/um."""
        others = () if self.partner is None else (abs(self.partner - self.track_um) - self.spine.width_um,)
        return bare_terms(self.tech, self.spine.layer, self.spine.width_um, self.spacing_um, miller, others)

    @cached_property
    def track_um(self):
        return track_um(self.kit, self.spine.layer, self.spine.cell, self.spine.pin, self.spine.width_um,
                        self.spacing_um)

    def over_row(self, miller=1.0):
        """Capacitance per um of spine over the tap cells, averaged over one pitch, in F/um."""
        others = () if self.partner is None else (self.partner,)
        return row_terms(self.kit, self.tech, self.spine.layer, self.spine.width_um, self.spacing_um,
                         self.spine.cell, self.track_um, miller, others, self.spine.pin)

    def per_um(self, miller=1.0):
        bare, row = self.bare(miller), self.over_row(miller)
        return {"lead": bare["total_f_um"], "row": row["total_f_um"]}

    def wire_farad(self, miller=1.0):
        per_um = self.per_um(miller)
        return per_um["lead"] * self.spine.lead_um + per_um["row"] * self.row_um

    # --------------------------------------------------------------------------
    # via stacks
    # --------------------------------------------------------------------------

    @cached_property
    def driver_landing(self):
        return landing(self.kit, self.spine.driver, self.driver_pin, self.spine.layer, self.track_um)

    @cached_property
    def tap_landing(self):
        return landing(self.kit, self.spine.cell, self.spine.pin, self.spine.layer, self.track_um)

    @property
    def driver_stack_ohm(self):
        return stack_ohm(self.tech, self.driver_landing.layer, self.spine.layer)

    @property
    def tap_stack_ohm(self):
        return stack_ohm(self.tech, self.tap_landing.layer, self.spine.layer)

    @cached_property
    def driver_stack_farad(self):
        return stack_farad(self.kit, self.tech, self.spine.driver, self.driver_pin, self.spine.layer,
                           self.spine.width_um, self.track_um)

    @cached_property
    def tap_stack_farad(self):
        return stack_farad(self.kit, self.tech, self.spine.cell, self.spine.pin, self.spine.layer,
                           self.spine.width_um, self.track_um)

    def spine_farad(self, miller=1.0):
        """The wire with the via stacks at the driver and at every tap."""
        return self.wire_farad(miller) + self.driver_stack_farad + self.spine.taps * self.tap_stack_farad

    # --------------------------------------------------------------------------
    # pads on the spine layer
    # --------------------------------------------------------------------------

    def half_pad(self, spot):
        """Length of spine under half of a stack's pad, in um, and its resistance per um there.

        Over the pad the spine is as wide as the pad or itself, whichever is wider.
        """
        pad = spine_pad_um(spot.layer, self.spine.layer)
        if pad is None:
            return 0.0, self.ohm_per_um
        if abs(spot.y_um - self.track_um) > 1e-9:
            raise SpineError(f"{self.spine.name}: a via stack lands {spot.y_um:g} um off the track at "
                             f"{self.track_um:g} um, and the hand model has no jog")
        along, across = pad
        return along / 2, self.terms.sheet_ohm / max(across, self.spine.width_um)

    @cached_property
    def driver_half_pad(self):
        return self.half_pad(self.driver_landing)

    @cached_property
    def tap_half_pad(self):
        return self.half_pad(self.tap_landing)

    def span_ohm(self, span_um, first=False):
        """Spine between the centres of two stacks, the driver's and a tap's when first.

        Each end lies under half a pad. Ends closer than their half pads share the span evenly.
        """
        if not span_um > 0:
            return 0.0
        ohm = self.ohm_per_um * span_um
        for length, pad_ohm_per_um in (self.driver_half_pad if first else self.tap_half_pad, self.tap_half_pad):
            ohm += (pad_ohm_per_um - self.ohm_per_um) * min(length, span_um / 2)
        return ohm

    @property
    def wire_ohm(self):
        """Spine from the driver's stack to the far tap's, pads included."""
        return self.span_ohm(self.spine.lead_um, first=True) + (self.spine.taps - 1) * self.span_ohm(self.pitch_um)

    @property
    def resistance_ohm(self):
        """Driver node to the far tap node."""
        return self.driver_stack_ohm + self.wire_ohm + self.tap_stack_ohm

    @cached_property
    def driver_pin(self):
        return self.kit.outputs(self.spine.driver)[0]

    @cached_property
    def tap_farad(self):
        return pin_capacitance_pf(self.kit, self.root, self.library, self.spine.cell, self.spine.pin) * 1e-12

    def load_farad(self, miller=1.0):
        return self.spine_farad(miller) + self.spine.taps * self.tap_farad

    # --------------------------------------------------------------------------
    # ladders
    # --------------------------------------------------------------------------

    def network(self, kind="pi", sections=1, miller=1.0, pins=True):
        """The spine as a ladder: driver node, then a line of n sections to each tap.

        Where the spine lies above met1, the driver and every tap reach it through a via
        stack, whose pads hang at the spine's end of the stack. Each line between two stacks
        takes the resistance of the pads at its ends. Without pins, the taps carry no pin
        capacitance, for a testbench that places the tap cells themselves.
        """
        per_um = self.per_um(miller)
        network = Network("driver")
        junction = "driver"
        if self.driver_stack_ohm > 0:
            junction = "driver_via"
            network.resistor("driver", junction, self.driver_stack_ohm)
        network.capacitor(junction, self.driver_stack_farad)
        for index in range(1, self.spine.taps + 1):
            node = f"tap{index}_via" if self.tap_stack_ohm > 0 else f"tap{index}"
            span, farad_um = ((self.spine.lead_um, per_um["lead"]) if index == 1 else
                              (self.pitch_um, per_um["row"]))
            if span > 0:
                add_line(network, junction, node, kind, sections, self.span_ohm(span, first=index == 1),
                         farad_um * span)
            else:
                node = junction
            network.capacitor(node, self.tap_stack_farad)
            tap = node
            if self.tap_stack_ohm > 0:
                tap = f"tap{index}"
                network.resistor(node, tap, self.tap_stack_ohm)
            if pins:
                network.capacitor(tap, self.tap_farad)
            network.tap(f"tap{index}", tap)
            junction = node
        return network

    # --------------------------------------------------------------------------
    # limits
    # --------------------------------------------------------------------------

    def far_slew_ns(self, miller=1.0):
        """Far-end 20-80% slew: driver transition at the whole load, with the wire's own step slew."""
        network = self.network("pi", 4, miller)
        wire_ns = POLE_SLEW * elmore_nodal(network)[network.taps[f"tap{self.spine.taps}"]] * 1e9
        driver_ns = self.library.transition_ns(self.spine.driver, self.driver_pin, self.load_farad(miller) * 1e12)
        return math.hypot(driver_ns, wire_ns)

    def check_limits(self):
        """Refuses a spine whose driver load or far-end slew passes its limit."""
        load_pf = self.load_farad() * 1e12
        limit_pf = self.library.max_capacitance_pf(self.spine.driver, self.driver_pin)
        if load_pf > limit_pf:
            raise SpineError(f"{self.spine.name}: driver load {load_pf:.4f} pF exceeds the max_capacitance "
                             f"{limit_pf:g} pF of {self.spine.driver}")
        slew_ns = self.far_slew_ns()
        limit_ns = self.kit.max_transition(self.spine.cell, self.spine.pin)
        if slew_ns > limit_ns:
            raise SpineError(f"{self.spine.name}: far-end slew {slew_ns:.3f} ns exceeds the max_transition "
                             f"{limit_ns:g} ns of {self.spine.cell}/{self.spine.pin}")
        return {"load_pf": load_pf, "max_capacitance_pf": limit_pf,
                "far_slew_ns": slew_ns, "max_transition_ns": limit_ns}


# ------------------------------------------------------------------------------
# one spine of a pair
# ------------------------------------------------------------------------------

class PairModel(HandModel):
    """A spine beside the other spine of its pair over part of its lead and row.

    Over the common run the other spine shields part of the fringe and couples at the
    Miller factor, as a neighbour does. The change over the common run of the lead or row
    is spread evenly along the whole lead or row.
    """

    def __init__(self, kit, spine, partner_track_um, common_um, root=None, variant=None, library=None):
        super().__init__(kit, spine, root, variant, library)
        self.beside    = HandModel(kit, spine, root, variant, library, partner_track_um)
        self.common_um = dict(common_um)
        lengths = {"lead": spine.lead_um, "row": self.row_um}
        for part, length in lengths.items():
            if not -PIXEL_UM <= self.common_um[part] <= length + PIXEL_UM:
                raise SpineError(f"{spine.name}: the common {part} of {self.common_um[part]:g} um lies "
                                 f"outside the spine's {length:g} um")
        self.share = {part: min(1.0, max(0.0, self.common_um[part] / length)) if length > 0 else 0.0
                      for part, length in lengths.items()}

    def per_um(self, miller=1.0):
        alone, beside = super().per_um(miller), self.beside.per_um(miller)
        return {part: alone[part] + (beside[part] - alone[part]) * self.share[part] for part in alone}

    def coupling_farad(self):
        """Sidewall coupling to the other spine over the common run."""
        return (self.beside.bare()["coupling_f_um"] * self.share["lead"] * self.spine.lead_um
                + self.beside.over_row()["coupling_f_um"] * self.share["row"] * self.row_um)
