# ------------------------------------------------------------------------------
# driver.py  ramp-plus-resistance driver models and effective capacitance
# ------------------------------------------------------------------------------

import math

from . import liberty
from .bench import Bench, Wave, settle_ns
from .kit import Kit, netlist_pin_farad
from .tables import crossing_shares

DECK         = "driver.sp"
DRIVERS      = ("sky130_fd_sc_hd__clkbuf_8", "sky130_fd_sc_hd__buf_2")
MAX_LOAD_PF  = {"sky130_fd_sc_hd__clkbuf_8": 0.6}
EDGES        = ("rise", "fall")
# output crossings, in the order a rising edge passes them, and two in the tail, where
# the output transistor works as a resistance
CROSSINGS    = ("low", "middle", "high")
TAIL         = ("late", "end")
TAIL_SHARES  = (0.7, 0.9)
CEFF_LIMIT   = 1e-4
CEFF_COUNT   = 40
# bisection halves its bracket 64 times, past double precision of any bracket the fit sets
SOLVE_COUNT  = 64
STEPS        = 4000


class DriverError(Exception):
    pass


# ------------------------------------------------------------------------------
# ramp behind a resistance into a capacitance
# ------------------------------------------------------------------------------

def ramp_rc(u, duration, tau):
    """Share of the swing at time u after the ramp starts, for a ramp of duration into tau."""
    if u <= 0:
        return 0.0
    if tau <= 0:
        return min(u / duration, 1.0)
    if duration <= 0:
        return 1 - math.exp(-u / tau)
    if u <= duration:
        return (u - tau * (1 - math.exp(-u / tau))) / duration
    return 1 - tau / duration * (math.exp(duration / tau) - 1) * math.exp(-u / tau)


def crossing(level, duration, tau):
    """Time after the ramp's start at which the ramp-into-RC response crosses a share of the swing."""
    low, high = 0.0, duration + 60 * tau
    for _ in range(SOLVE_COUNT):
        middle = 0.5 * (low + high)
        if ramp_rc(middle, duration, tau) < level:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def fit_point(times, shares, tau):
    """Ramp start and duration that give the measured middle crossing and low-to-high spread
    through a given time constant, in ns.

    The spread of the response grows with the ramp's duration from that of the time
    constant alone, so the duration follows by bisection and the start from the middle.
    """
    low, middle, high = times
    if not low < middle < high:
        raise DriverError(f"output crossings {times} are not in order")
    spread = high - low

    def response(duration):
        return [crossing(share, duration, tau) for share in shares]

    shortest = response(0.0)
    if spread < (shortest[2] - shortest[0]) * (1 - 1e-9):
        raise DriverError(f"the output's spread {spread:.4g} ns is shorter than its resistance gives alone, "
                          f"{shortest[2] - shortest[0]:.4g} ns")
    if spread <= shortest[2] - shortest[0]:
        return {"start": middle - shortest[1], "duration": 0.0}
    lower, upper = 0.0, 2 * spread + tau
    while (lambda points: points[2] - points[0])(response(upper)) < spread:
        upper *= 2
    for _ in range(SOLVE_COUNT):
        centre = 0.5 * (lower + upper)
        points = response(centre)
        if points[2] - points[0] < spread:
            lower = centre
        else:
            upper = centre
    duration = 0.5 * (lower + upper)
    points = response(duration)
    return {"start": middle - points[1], "duration": duration}


# ------------------------------------------------------------------------------
# characterisation
# ------------------------------------------------------------------------------

def loads(kit, cell):
    """Loads of the fit, in pF: the kit's index up to the driver's limit with the limit itself,
    and the geometric midpoint of each interval."""
    cell = kit.cell_name(cell)
    output = kit.outputs(cell)[0]
    limit = MAX_LOAD_PF.get(cell, kit.max_capacitance(cell, output))
    _, grid = kit.index_values(cell, "A")
    return _refined(sorted({value for value in grid if value < limit} | {limit}))


def slews(kit, cell):
    """Input slews of the fit, in ns: the kit's index and the geometric midpoint of each interval."""
    grid, _ = kit.index_values(kit.cell_name(cell), "A")
    return _refined(grid)


def _refined(grid):
    middles = [round(math.sqrt(low * high), 7) for low, high in zip(grid, grid[1:])]
    return sorted(set(grid) | set(middles))


def characterise(root, corner, cell, cache=True, setting=None):
    """Output crossings of a driver at the kit's input slews and the fit's loads, and each point's fit."""
    kit = Kit(corner=corner, root=root)
    cell = kit.cell_name(cell)
    spec = {"kind": "buffer", "input": "A", "output": kit.outputs(cell)[0]}
    bench = Bench(root, corner, cell, DECK, cache, kit=kit, spec=spec, setting=setting)
    inputs = slews(kit, cell)
    grid = loads(kit, cell)
    shares = crossing_shares(bench.levels)
    points = {}
    try:
        for slew in inputs:
            for load in grid:
                values = crossings(bench, slew, load)
                for edge in EDGES:
                    order = CROSSINGS if edge == "rise" else CROSSINGS[::-1]
                    times = [values[f"{edge}_{name}"] for name in order]
                    if not times[0] < times[1] < times[2]:
                        raise DriverError(f"{cell} {edge} at {slew:g} ns and {load:g} pF: output crossings "
                                          f"{times} are not in order")
                    tail = [values[f"{edge}_{name}"] for name in TAIL]
                    if not times[1] < tail[0] < tail[1]:
                        raise DriverError(f"{cell} {edge} at {slew:g} ns and {load:g} pF: tail crossings {tail} "
                                          f"do not follow {times}")
                    points[(edge, slew, load)] = {"times_ns": times, "tail_ns": tail}
    finally:
        bench.close()
    self_pf = netlist_pin_farad(kit.netlist(cell), cell, spec["output"])["total"] * 1e12
    return {"cell": cell, "slews": inputs, "loads": grid, "points": points, "shares": shares,
            "self_pf": self_pf, "transients": bench.session.count}


def crossings(bench, slew, load):
    """Every output crossing of one input slew and load, in ns from the input's threshold."""
    levels = bench.levels
    tail_levels = [{"rise": share * levels.vdd, "fall": (1 - share) * levels.vdd} for share in TAIL_SHARES]
    settle = settle_ns(slew, load, levels)
    first = 0.2 + levels.ramp_ns(slew, True)
    wave = Wave(levels).edge(first, slew).edge(first + settle, slew)
    names = [f"{edge}_{name}" for edge in EDGES for name in CROSSINGS + TAIL]
    values = bench.run(names, input="A", output=bench.spec["output"], input_pwl=wave.pwl(), load_pf=load,
                       tstop_ns=first + 2 * settle, late=tail_levels[0], end=tail_levels[1])
    return {name: value * 1e9 for name, value in values.items()}


# ------------------------------------------------------------------------------
# model
# ------------------------------------------------------------------------------

class DriverModel:
    """A fitted driver: ramp start and duration behind a resistance, at any input slew and load.

    The output node's own capacitance is the cell netlist's. The resistance of a point is the
    time constant of the output's tail, between 70% and 90% of the swing where the output
    transistor is in its linear region, over the node's whole capacitance. The ramp then
    takes up the middle crossing and the low-to-high spread.
    """

    def __init__(self, characterised):
        self.cell = characterised["cell"]
        self.slews = characterised["slews"]
        self.loads = characterised["loads"]
        self.shares = characterised["shares"]
        self.points = characterised["points"]
        self.self_pf = characterised["self_pf"]
        self.tables = {}
        for edge in EDGES:
            fits = {}
            for slew in self.slews:
                for load in self.loads:
                    point = self.points[(edge, slew, load)]
                    late, end = point["tail_ns"]
                    tau = (end - late) / math.log((1 - TAIL_SHARES[0]) / (1 - TAIL_SHARES[1]))
                    try:
                        fitted = fit_point(point["times_ns"], self.shares[edge], tau)
                    except DriverError as error:
                        raise DriverError(f"{self.cell} {edge} at {slew:g} ns and {load:g} pF: {error}") from None
                    fits[(slew, load)] = {**fitted, "ohm": tau * 1e3 / (load + self.self_pf)}
            self.tables[edge] = {name: [[fits[(slew, load)][name] for load in self.loads] for slew in self.slews]
                                 for name in ("start", "duration", "ohm")}

    def at(self, edge, slew_ns, load_pf):
        """Ramp start and duration in ns, resistance in ohm and own capacitance in pF, at one slew and load."""
        if not self.loads[0] * (1 - 1e-9) <= load_pf <= self.loads[-1] * (1 + 1e-9):
            raise DriverError(f"{self.cell}: load {load_pf:.4g} pF lies outside the fit's "
                              f"{self.loads[0]:g} to {self.loads[-1]:g} pF")
        if not self.slews[0] * (1 - 1e-9) <= slew_ns <= self.slews[-1] * (1 + 1e-9):
            raise DriverError(f"{self.cell}: input slew {slew_ns:.4g} ns lies outside the fit's "
                              f"{self.slews[0]:g} to {self.slews[-1]:g} ns")
        table = self.tables[edge]
        found = {name: liberty.lookup(self.slews, self.loads, table[name], slew_ns, load_pf)
                 for name in ("start", "duration", "ohm")}
        found["self_pf"] = self.self_pf
        return found

    def effective(self, edge, slew_ns, near_pf, ohm, far_pf, share=None):
        """Effective capacitance of a pi load, in pF: the capacitor that holds the pi load's charge when
        the driver pin crosses a share of the swing, the output threshold unless given."""
        share = self.shares[edge][1] if share is None else share
        ceff = near_pf + far_pf
        for _ in range(CEFF_COUNT):
            model = self.at(edge, slew_ns, min(max(ceff, self.loads[0]), self.loads[-1]))
            charge = pi_response(model, model["self_pf"] + near_pf, ohm, far_pf, share)
            updated = near_pf + far_pf * charge
            if abs(updated - ceff) <= CEFF_LIMIT * ceff:
                return updated
            ceff = updated
        raise DriverError(f"{self.cell}: effective capacitance did not settle within {CEFF_COUNT} iterations")


def pi_response(model, near_pf, ohm, far_pf, share):
    """Far capacitor's voltage over the driver pin's when the pin crosses a share of the swing, for the
    ramp behind its resistance into a pi load."""
    previous = (0.0, 0.0, 0.0)
    for state in _pi_states(model, near_pf, ohm, far_pf, STEPS):
        _, near, far = state
        if near >= share:
            fraction = (share - previous[1]) / (near - previous[1])
            return (previous[2] + fraction * (far - previous[2])) / share
        previous = state
    raise DriverError(f"the driver pin never reaches {share:g} of its swing")


def pin_wave(model, near_pf, ohm, far_pf, steps=STEPS):
    """Driver pin of the ramp behind its resistance into a pi load, as shares of the swing over time in ns
    from the ramp's start."""
    states = list(_pi_states(model, near_pf, ohm, far_pf, steps))
    return [time for time, _, _ in states], [near for _, near, _ in states]


def _pi_states(model, near_pf, ohm, far_pf, steps):
    """Time in ns, and the driver pin's and far capacitor's shares of the swing, from the ramp's start to
    40 time constants past its end; by the trapezoidal rule, which stays stable at any step."""
    # ohm times pF is 1e-3 ns
    driver_ns = model["ohm"] * near_pf * 1e-3
    far_ns = ohm * far_pf * 1e-3
    duration = model["duration"]
    horizon = duration + 40 * (driver_ns + far_ns)
    step = horizon / steps
    a11, a12 = -1 / driver_ns - 1 / (ohm * near_pf * 1e-3), 1 / (ohm * near_pf * 1e-3)
    a21, a22 = 1 / far_ns, -1 / far_ns
    b1 = 1 / driver_ns

    # (I - h/2 A) x' = (I + h/2 A) x + h/2 b (s + s')
    m11, m12, m21, m22 = 1 - step / 2 * a11, -step / 2 * a12, -step / 2 * a21, 1 - step / 2 * a22
    determinant = m11 * m22 - m12 * m21
    near = far = source = 0.0
    yield 0.0, near, far
    for index in range(1, steps + 1):
        following = min(index * step / duration, 1.0) if duration > 0 else 1.0
        right1 = near + step / 2 * (a11 * near + a12 * far) + step / 2 * b1 * (source + following)
        right2 = far + step / 2 * (a21 * near + a22 * far)
        near, far = (m22 * right1 - m12 * right2) / determinant, (m11 * right2 - m21 * right1) / determinant
        source = following
        yield index * step, near, far
