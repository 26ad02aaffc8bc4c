# ------------------------------------------------------------------------------
# wire.py  spine description and hand RC model
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass
from functools import cached_property
from pathlib import Path

import numpy
from liberty.parser import parse_liberty

from . import constraints, liberty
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
    result = constraints.pin_caps(str(root), kit.corner, cell, spec=spec)["pins"]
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


def multiplier(farad_um2):
    return FRINGE_MULT * farad_um2 / ATTOFARAD


def fringe_share(m, near_um, far_um):
    """Share of an edge's fringe that lands between near_um and far_um from it."""
    return FRINGE_SHARE * (math.atan(m * far_um) - math.atan(m * near_um))


def bare_terms(tech, layer, width_um, spacing_um, miller):
    """Per-um capacitance of a wire on a bare substrate, with or without two neighbours."""
    terms = tech.layers[layer]
    fringe, coupling = 2 * terms.fringe_f_um, 0.0
    if spacing_um is not None and spacing_um < tech.side_halo_um:
        fringe *= fringe_share(multiplier(terms.area_f_um2), 0.0, spacing_um)
        coupling = 2 * terms.coupling_f_um(spacing_um)
    ground = terms.area_f_um2 * width_um + fringe
    return {"ground_f_um": ground, "cells_f_um": 0.0, "coupling_f_um": coupling,
            "total_f_um": ground + miller * coupling}


def _raster(kit, cell, layer, width_um, spacing_um, track_um, halo_um, periods):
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
    wire = (round(halo_um / PIXEL_UM), round((halo_um + width_um) / PIXEL_UM))
    neighbour = numpy.zeros((rows, columns * periods), bool)
    if spacing_um is not None:
        for centre in (track_um - width_um - spacing_um, track_um + width_um + spacing_um):
            low = max(0, round((centre - width_um / 2 - bottom) / PIXEL_UM))
            top = min(rows, round((centre + width_um / 2 - bottom) / PIXEL_UM))
            neighbour[low:top, :] = True
    return planes, wire, neighbour, columns


_ROWS = {}


def row_terms(kit, tech, layer, width_um, spacing_um, cell, track_um, miller):
    """Per-um capacitance of a wire over a row of one kit cell, averaged over one pitch."""
    key = (str(kit.pdk), tech.source, tech.variant, layer, width_um, spacing_um, cell, track_um)
    if key not in _ROWS:
        _ROWS[key] = _row_terms(kit, tech, layer, width_um, spacing_um, cell, track_um)
    row = dict(_ROWS[key])
    row["total_f_um"] = row["ground_f_um"] + row["cells_f_um"] + miller * row["coupling_f_um"]
    return row


def _row_terms(kit, tech, layer, width_um, spacing_um, cell, track_um):
    """Ground, cell and neighbour terms per um over one pitch of the row.

    The area under the wire couples to the topmost shape below it, each long edge's
    fringe is shared out over the shapes below within the side halo until a shape of the
    wire's own layer ends it, and the edges of lower shapes near the wire fringe up into it.
    """
    terms, halo = tech.layers[layer], tech.side_halo_um
    pitch = kit.size_um(cell)[0]
    periods = 2 * math.ceil(halo / pitch) + 1
    planes, (low, high), neighbour, columns = _raster(kit, cell, layer, width_um, spacing_um, track_um,
                                                      halo, periods)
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
    for strip, same, beside in ((topmost[high:high + reach, middle], own[high:high + reach, middle],
                                 neighbour[high:high + reach, middle]),
                                (topmost[low - reach:low, middle][::-1], own[low - reach:low, middle][::-1],
                                 neighbour[low - reach:low, middle][::-1])):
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
        coupling += sidewall[by_neighbour].sum()
        cells += sidewall[~by_neighbour].sum()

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
# hand model
# ------------------------------------------------------------------------------

class HandModel:
    """Resistance and capacitance of a spine from the tech file's own terms."""

    def __init__(self, kit, spine, root=None, variant=None, library=None):
        self.kit     = kit
        self.spine   = spine
        self.root    = Path(root or kit.root)
        self.tech    = kit.wire(variant)
        self.terms   = self.tech.layers[spine.layer]
        self.rules   = kit.rules(spine.layer)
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
        return bare_terms(self.tech, self.spine.layer, self.spine.width_um, self.spacing_um, miller)

    @cached_property
    def track_um(self):
        return track_um(self.kit, self.spine.layer, self.spine.cell, self.spine.pin, self.spine.width_um,
                        self.spacing_um)

    def over_row(self, miller=1.0):
        """Capacitance per um of spine over the tap cells, averaged over one pitch, in F/um."""
        return row_terms(self.kit, self.tech, self.spine.layer, self.spine.width_um, self.spacing_um,
                         self.spine.cell, self.track_um, miller)

    def per_um(self, miller=1.0):
        bare, row = self.bare(miller), self.over_row(miller)
        return {"lead": bare["total_f_um"], "row": row["total_f_um"]}

    def wire_farad(self, miller=1.0):
        per_um = self.per_um(miller)
        return per_um["lead"] * self.spine.lead_um + per_um["row"] * self.row_um

    @cached_property
    def driver_pin(self):
        return self.kit.outputs(self.spine.driver)[0]

    @cached_property
    def tap_farad(self):
        return pin_capacitance_pf(self.kit, self.root, self.library, self.spine.cell, self.spine.pin) * 1e-12

    def load_farad(self, miller=1.0):
        return self.wire_farad(miller) + self.spine.taps * self.tap_farad

    # --------------------------------------------------------------------------
    # ladders
    # --------------------------------------------------------------------------

    def network(self, kind="pi", sections=1, miller=1.0):
        """The spine as a ladder: driver node, then a line of n sections to each tap."""
        per_um = self.per_um(miller)
        network = Network("driver")
        previous = "driver"
        for index in range(1, self.spine.taps + 1):
            node = f"tap{index}"
            span, farad_um = ((self.spine.lead_um, per_um["lead"]) if index == 1 else
                              (self.pitch_um, per_um["row"]))
            if span > 0:
                add_line(network, previous, node, kind, sections, self.ohm_per_um * span, farad_um * span)
            else:
                node = previous
            network.capacitor(node, self.tap_farad)
            network.tap(f"tap{index}", node)
            previous = node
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
