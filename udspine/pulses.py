# ------------------------------------------------------------------------------
# pulses.py  minimum pulse widths by the held-state rule
# ------------------------------------------------------------------------------

import time
from pathlib import Path

from .bench import CELLS, EDGE_NS, Bench, BenchError, RowSessions, Wave, constant, stats
from .kit import Kit
from .predict import Predictor
from .search import WIDENINGS, Search, SearchError, delay_within, on_rail, worst
from .tables import allowed_ns

# state set-up before the pulse
CAPTURE_NS    = 0.5
CLOCK_FALL_NS = 1.0
DATA_NS       = 1.5
START_NS      = 2.5

# Held until 3 ns after the pin's last ramp ends. At the slowest slew (1.5 ns) every output settles
# within 0.75 ns of its active edge, and an 8 ns window gave the same seven points in all three tables.
HELD_NS       = 3.0
# undisturbed pulse, past the floor
LONG_NS       = 2.0
# ramps this close at the floor share their rail point
MEET_NS       = 1e-6

# bracket seeds
SEED_WIDTH_NS   = 0.010
SEED_SHARE      = 0.1
FIRST_WIDENINGS = 10

# points added between entries
PULSE_ROUNDS = 3
PULSE_SHARE  = 0.5

CONSTRAINTS = {"high": "rise_constraint", "low": "fall_constraint"}


class PulseError(Exception):
    pass


# ------------------------------------------------------------------------------
# pass rule, worst pick and lookup
# ------------------------------------------------------------------------------

def on_new_rail(extreme, rising, vdd, degrade_pct):
    """Whether the output's level farthest from its new rail lies within the band of that rail."""
    if extreme is None:
        raise SearchError("pulse step without the output's extreme over the held window")
    return on_rail(extreme, rising, vdd, degrade_pct)


def held_state(delay, undisturbed, extreme, rising, vdd, degrade_pct):
    """A pulse-width step: the output takes its new value within the push-out, then holds its new rail."""
    held = on_new_rail(extreme, rising, vdd, degrade_pct)
    return delay_within(delay, undisturbed, degrade_pct) and held


def binding(widths):
    """State and width of the greatest least width; the first state wins a tie."""
    states = list(widths)
    position, value = worst(widths[state] for state in states)
    return states[position], value


# ------------------------------------------------------------------------------
# benches
# ------------------------------------------------------------------------------

class PulseBench:
    """Pulses of one level on one pin of a flop, judged in one held state at a time."""

    role   = None
    high   = None
    edge   = None
    states = ()

    def __init__(self, root, corner, cell, cache=True, setting=None, points=None, kit=None):
        first       = Bench(root, corner, cell, "pulse_width.sp", cache, kit=kit, setting=setting)
        self.kit    = first.kit
        self.cell   = first.cell
        self.spec   = first.spec
        self.levels = first.levels
        self.pin    = self.spec[self.role]
        slews, loads = self.kit.index_values(cell, self.spec["clock"])
        self.sessions = RowSessions(first, lambda: Bench(root, corner, cell, "pulse_width.sp", cache, kit=self.kit,
                                                         setting=setting), points or len(slews))
        self.load   = loads[0]
        self.pct    = self.kit.degrade_pct(cell)
        self.undisturbed = {}
        self.bench  = None

    def point(self):
        """Opens the bench of the next point."""
        self.bench = self.sessions.next()

    def close(self):
        self.sessions.close()

    # --------------------------------------------------------------------------
    # pulse shape
    # --------------------------------------------------------------------------

    def _share(self, edge):
        return self.levels.pct[f"input_threshold_pct_{edge}"] / 100

    def _ramp(self, slew, edge):
        return self.levels.ramp_ns(slew, edge == "rise")

    def lead(self, slew):
        """Time from the first ramp's start to its threshold crossing."""
        if self.high:
            return self._ramp(slew, "rise") * self._share("rise")
        return self._ramp(slew, "fall") * (1 - self._share("fall"))

    def tail(self, slew):
        """Time from the last ramp's threshold crossing to its end."""
        if self.high:
            return self._ramp(slew, "fall") * self._share("fall")
        return self._ramp(slew, "rise") * (1 - self._share("rise"))

    def floor(self, slew):
        """Width at which the pulse's two ramps just meet at the rail."""
        if self.high:
            return (self._ramp(slew, "rise") * (1 - self._share("rise"))
                    + self._ramp(slew, "fall") * (1 - self._share("fall")))
        return self._ramp(slew, "fall") * self._share("fall") + self._ramp(slew, "rise") * self._share("rise")

    def at(self, slew):
        """Threshold crossing of the pulse's first edge."""
        return START_NS + self.lead(slew)

    def pulse(self, wave, slew, width):
        """Adds the pulse to a wave at its base level; a width of None never ends it."""
        wave.edge(self.at(slew), slew)
        if width is None:
            return wave
        floor = self.floor(slew)
        if width < floor - MEET_NS:
            raise BenchError(f"a {width * 1000:.2f} ps pulse is narrower than its ramps allow "
                             f"({floor * 1000:.2f} ps at {slew} ns)")

        # Wave.edge refuses a ramp that starts where the last one ended, so at the floor the two
        # ramps share that point
        if width - floor < MEET_NS:
            wave.points.pop()
        return wave.edge(self.at(slew) + width, slew)

    def span(self, slew, width):
        """Width of the pulse, or of the undisturbed one for a pulse that never ends."""
        return self.floor(slew) + LONG_NS if width is None else width

    def undisturbed_width(self, slew):
        return self.span(slew, None)

    def stop(self, slew, width):
        return self.at(slew) + self.span(slew, width) + self.tail(slew) + HELD_NS

    # --------------------------------------------------------------------------
    # steps
    # --------------------------------------------------------------------------

    def run(self, state, slew, width, from_ns=None):
        """Delay and settling time in ns and output levels of one pulse; the window is the held one
        when given, else the last half of the window after the pulse."""
        rising = self.rising(state)
        _, after = self.active(slew, width)
        stop = self.stop(slew, width)
        band = self.levels.vdd * self.pct / 100
        if self.bench is None:
            self.point()
        values = self.bench.run(["q_before", "delay", "settle", "extreme"], may_fail=["delay", "settle"],
                                pin=self.pin, output=self.spec["output"], pwls=self.stimuli(state, slew, width),
                                load_pf=self.load, tstop_ns=stop, edge=self.edge,
                                output_edge="rise" if rising else "fall", active_ns=after, before_ns=START_NS,
                                band_v=round(self.levels.vdd - band if rising else band, 9),
                                from_ns=stop - HELD_NS / 2 if from_ns is None else from_ns, to_ns=stop)
        if not on_new_rail(values["q_before"], not rising, self.levels.vdd, self.pct):
            raise BenchError(f"{self.cell}: {self.spec['output']} is {values['q_before']:.3f} V before the "
                             f"{self.pin} pulse in state {state}")
        for name in ("delay", "settle"):
            values[name] = None if values[name] is None else values[name] * 1e9
        return values

    def reference(self, state, slew):
        """Delay and settling time of the undisturbed pulse, in ns."""
        key = (state, slew)
        if key not in self.undisturbed:
            values = self.run(state, slew, self.undisturbed_width(slew))
            if None in (values["delay"], values["settle"]) or not on_new_rail(
                    values["extreme"], self.rising(state), self.levels.vdd, self.pct):
                raise BenchError(f"{self.cell}: the undisturbed {self.pin} pulse at {slew} ns in state {state} "
                                 f"does not set {self.spec['output']}")
            self.undisturbed[key] = {"delay": values["delay"], "settle": values["settle"]}
        return self.undisturbed[key]

    def judged(self, width, state, slew):
        """Measured values of one pulse in the held window, with the rule's verdict."""
        reference = self.reference(state, slew)
        active, _ = self.active(slew, width)

        # The held window opens when an undisturbed output pushed out by the allowed 10% would
        # reach the band of its new rail, so an edge on time at half swing but slowed into the band fails.
        window = active + reference["settle"] + self.pct / 100 * reference["delay"]
        values = self.run(state, slew, width, from_ns=window)
        values["passed"] = held_state(values["delay"], reference["delay"], values["extreme"], self.rising(state),
                                      self.levels.vdd, self.pct)
        return values

    def passes(self, width, state, slew):
        return self.judged(width, state, slew)["passed"]


class ClearLow(PulseBench):
    """RESET_B low clears a one held with CLK low or high."""

    role   = "clear"
    high   = False
    edge   = "fall"
    states = ("CLK low", "CLK high")

    def rising(self, state):
        return False

    def undisturbed_width(self, slew):
        return None

    def active(self, slew, width):
        return self.at(slew), START_NS

    def stimuli(self, state, slew, width):
        clock = Wave(self.levels).edge(CAPTURE_NS, EDGE_NS)
        if state == "CLK low":
            clock.edge(CLOCK_FALL_NS, EDGE_NS)
        return {self.spec["clock"]: clock.pwl(), self.spec["data"]: constant(self.levels, True),
                self.spec["clear"]: self.pulse(Wave(self.levels, start_high=True), slew, width).pwl()}


class ClockPulse(PulseBench):
    """A CLK pulse whose rising edge captures a new D, held as Q rising and as Q falling."""

    role   = "clock"
    edge   = "rise"
    states = ("Q rising", "Q falling")

    def rising(self, state):
        return state == "Q rising"


class ClockHigh(ClockPulse):
    """CLK high captures a new D on its rising edge."""

    high = True

    def active(self, slew, width):
        return self.at(slew), START_NS

    def stimuli(self, state, slew, width):
        clock = Wave(self.levels).edge(CAPTURE_NS, EDGE_NS).edge(CLOCK_FALL_NS, EDGE_NS)
        data = Wave(self.levels, start_high=not self.rising(state)).edge(DATA_NS, EDGE_NS)
        return {self.spec["clock"]: self.pulse(clock, slew, width).pwl(), self.spec["data"]: data.pwl(),
                self.spec["clear"]: constant(self.levels, True)}


class ClockLow(ClockPulse):
    """CLK low, ended by the rising edge that must capture the D set while CLK was high."""

    high = False

    def active(self, slew, width):
        return self.at(slew) + self.span(slew, width), self.at(slew)

    def stimuli(self, state, slew, width):
        clock = Wave(self.levels).edge(CAPTURE_NS, EDGE_NS)
        data = Wave(self.levels, start_high=not self.rising(state)).edge(CLOCK_FALL_NS, EDGE_NS)
        return {self.spec["clock"]: self.pulse(clock, slew, width).pwl(), self.spec["data"]: data.pwl(),
                self.spec["clear"]: constant(self.levels, True)}


BENCHES = {("clock", "high"): ClockHigh, ("clock", "low"): ClockLow, ("clear", "low"): ClearLow}


def bench_for(root, corner, cell, pin, level, cache=True, setting=None, points=None):
    """The bench of one pin's pulses at one level."""
    root = str(Path(root).resolve())
    kit = Kit(corner=corner, root=root)
    name = kit.cell_name(cell)
    spec = CELLS.get(name, {})
    roles = [role for role in ("clock", "clear") if spec.get(role) == pin]
    if not roles or (roles[0], level) not in BENCHES:
        raise PulseError(f"no {level} pulse bench for pin {pin} of {name}")
    return BENCHES[(roles[0], level)](root, corner, name, cache, setting, points, kit)


# ------------------------------------------------------------------------------
# search
# ------------------------------------------------------------------------------

def least_width(passes, floor, centre=None, half_width=SEED_WIDTH_NS, widenings=WIDENINGS, bounded=False):
    """Least passing width at or above the floor, whether it is the floor, and the search.

    Unseeded, the floor is tried first and the bracket grows upwards from it. Seeded, the centre
    is tried first; a pass walks down to the floor at most and a fail walks up, doubling the step.
    Bounded, the walk down takes as many doublings as the walk up, and no fail nor floor inside
    them is an error.
    """
    search = Search(passes)
    if centre is None:
        centre, half_width, widenings = floor, SEED_WIDTH_NS, FIRST_WIDENINGS
    centre = max(centre, floor)
    if search.outcome(centre):
        near, step, attempt = centre, half_width, 0
        while near > floor:
            if bounded and attempt > widenings:
                raise SearchError(f"no fail down to {near * 1000:.1f} ps after {widenings} widenings from "
                                  f"{centre * 1000:.1f} ps")
            far = max(floor, centre - step)
            if not search.outcome(far):
                return search.bisect(far, near), False, search
            near, step, attempt = far, 2 * step, attempt + 1
        search.middle = floor
        return floor, True, search

    near = centre
    for attempt in range(widenings + 1):
        far = centre + half_width * 2 ** attempt
        if search.outcome(far):
            return search.bisect(near, far), False, search
        near = far
    raise SearchError(f"no pass up to {near * 1000:.1f} ps after {widenings} widenings from {centre * 1000:.1f} ps")


def _seed(table, state, slew):
    """Kind, centre and half-width of a state's bracket from the points found; Nones at the first."""
    found = table["middles"][state]
    if not found:
        return None, None, None
    nearest = min((x for x, _ in found), key=lambda x: (abs(x - slew), x))
    first = max(SEED_WIDTH_NS, SEED_SHARE * abs(slew - nearest))
    axis = sorted({x for x, _ in found} | {slew})
    predictor = table["predictors"][state]
    kind, centre = predictor.centre(found, slew, 0.0, axis, [0.0])
    if kind is None:
        return None, found[(nearest, 0.0)], first
    centre, half_width = predictor.bracket(kind, centre, first)
    return kind, centre, half_width


def _state_width(bench, state, slew, centre, half_width):
    """Least width of one state; a bracket that holds no pass after its widenings is an error."""
    try:
        return least_width(lambda width: bench.passes(width, state, slew), bench.floor(slew), centre, half_width)
    except (SearchError, BenchError) as error:
        raise PulseError(f"{bench.cell} {bench.pin} {'high' if bench.high else 'low'} pulse at {slew} ns, "
                         f"{state}: {error}") from None


def _search_point(bench, slew, table):
    """Each state's least width at one slew, recorded in the table; the worst of them."""
    bench.point()
    before = bench.sessions.steps
    widths, floors = {}, {}
    for state in bench.states:
        kind, centre, half_width = _seed(table, state, slew)
        value, at_floor, search = _state_width(bench, state, slew, centre, half_width or SEED_WIDTH_NS)
        if kind is not None:
            table["predictors"][state].record(kind, centre, search.middle)
        table["middles"][state][(slew, 0.0)] = search.middle
        widths[state], floors[state] = value, at_floor

    state, value = binding(widths)
    table["found"][slew] = value
    table["states"][slew] = widths
    table["binding"][slew] = state
    table["floor"][slew] = floors[state]
    label = f"{slew:g}"
    table["steps"][label] = table["steps"].get(label, 0) + bench.sessions.steps - before
    return value


def _check_between(bench, slews, table):
    """Midpoints of the intervals not yet checked, searched afresh; those past the limit are added."""
    checked = {(entry["low"], entry["high"]) for entry in table["between"]}
    added = set()
    for low, high in zip(slews, slews[1:]):
        if (low, high) in checked:
            continue
        middle = 0.5 * (low + high)
        expected = 0.5 * (table["found"][low] + table["found"][high])
        value = _search_point(bench, middle, table)
        error, limit = abs(value - expected), PULSE_SHARE * allowed_ns(value)
        table["between"].append({"low": low, "high": high, "at": middle, "interpolated": expected,
                                 "found": value, "error_ps": round(error * 1000, 2),
                                 "limit_ps": round(limit * 1000, 2), "added": error > limit})
        if error > limit:
            added.add(middle)
    return added


def search_table(bench, slews, refined=True):
    """The points of one table and their record, refined between points unless not asked."""
    slews = list(slews)
    if len(slews) < 2 or slews != sorted(set(slews)):
        raise PulseError(f"pulse width index {slews} is not rising with two points or more")
    table = {"found": {}, "states": {}, "binding": {}, "floor": {}, "steps": {}, "between": [],
             "middles": {state: {} for state in bench.states},
             "predictors": {state: Predictor() for state in bench.states}}
    for slew in slews:
        _search_point(bench, slew, table)
    for _ in range(PULSE_ROUNDS if refined else 0):
        added = _check_between(bench, slews, table)
        if not added:
            break
        slews = sorted(set(slews) | added)
    return slews, table


def pulse_table(root, corner, cell, pin, level, cache=True, index=None, refined=True):
    """min_pulse_width of one pin at one level, on the pin's own transition.

    The index is the kit's CLK slew index unless given; points are added between its entries
    where a fresh search at the midpoint errs from the interpolated value, unless not refined.
    """
    started = time.monotonic()
    bench = bench_for(root, corner, cell, pin, level, cache)
    try:
        slews, table = search_table(bench, bench.kit.index_values(cell, bench.spec["clock"])[0]
                                    if index is None else index, refined)
    finally:
        bench.close()
    result = {"cell": bench.cell, "kind": "min_pulse_width", "pin": bench.pin, "level": level,
              "related_pin": bench.pin, "constraint": CONSTRAINTS[level], "index_1": slews, "index_2": None,
              "values": [table["found"][slew] for slew in slews],
              "binding": [table["binding"][slew] for slew in slews],
              "floor": [table["floor"][slew] for slew in slews],
              "states": {state: [table["states"][slew][state] for slew in slews] for state in bench.states},
              "between": table["between"], "steps": table["steps"],
              "undisturbed": {state: {f"{slew:g}": reference for (name, slew), reference
                                      in sorted(bench.undisturbed.items()) if name == state}
                              for state in bench.states},
              "stats": stats(bench.sessions, started, len(slews))}
    result["stats"]["search_steps"] = sum(table["steps"][f"{slew:g}"] for slew in slews)
    return result


def fresh_width(root, corner, cell, pin, level, slew, cache=True, centre=None, half_width=SEED_WIDTH_NS):
    """One pulse width searched afresh at any transition, each state bracketed about the centre if given."""
    bench = bench_for(root, corner, cell, pin, level, cache, points=1)
    widths, floors = {}, {}
    try:
        bench.point()
        for state in bench.states:
            widths[state], floors[state], _ = _state_width(bench, state, slew, centre, half_width)
    finally:
        bench.close()
    state, value = binding(widths)
    return {"cell": bench.cell, "pin": bench.pin, "level": level, "slew": slew, "value": value, "binding": state,
            "floor": floors[state], "states": widths, "transients": bench.sessions.steps}


# ------------------------------------------------------------------------------
# three tables of a flop
# ------------------------------------------------------------------------------

def pulses_of(spec):
    return [(spec["clock"], "high"), (spec["clock"], "low"), (spec["clear"], "low")]
