# ------------------------------------------------------------------------------
# constraints.py  recovery, removal, setup and hold searches and tables
# ------------------------------------------------------------------------------

import math
import time

from .bench import EDGE_NS, Bench, BenchError, RowSessions, Wave, constant, stats
from .liberty import lookup
from .predict import Predictor
from .search import Search, SearchError, delay_within, held_and_captured

# bench timing
PHASE_NS      = 4.0
MAX_SLEW_NS   = 1.5

# bracket seeds
SEED_WIDTH_NS = 0.010
SEED_SHARE    = 0.1

# table rows a session holds
ROW_SESSIONS = 1

METHODS = ("predicted", "neighbour", "plain")
EDGES   = ("rise", "fall")

# a midpoint check past its limit, before its error is measured
OVER = "over"

# points added between constraint entries
CONSTRAINT_ROUNDS   = 3
CONSTRAINT_LIMIT_PS = 3.0
CONSTRAINT_SHARE    = 0.5


class WindowError(SearchError):
    pass


# ------------------------------------------------------------------------------
# constraint benches
# ------------------------------------------------------------------------------

def snake(xs, ys):
    for i, x in enumerate(xs):
        for y in (ys if i % 2 == 0 else reversed(ys)):
            yield x, y


def seed_from(found, x, y, xs, ys):
    """Seed and half-width from the neighbouring points already found, or None."""
    i, j = xs.index(x), ys.index(y)
    row = [k for k in (j - 1, j + 1) if 0 <= k < len(ys) and (x, ys[k]) in found]
    if i > 0 and (xs[i - 1], y) in found:
        above = found[(xs[i - 1], y)]
        if row:
            k = row[0]
            shape = found[(x, ys[k])] - found[(xs[i - 1], ys[k])]
            return above + shape, max(SEED_WIDTH_NS, SEED_SHARE / 2 * (xs[i] - xs[i - 1]))
        return above, max(SEED_WIDTH_NS, SEED_SHARE * (xs[i] - xs[i - 1]))
    if not row:
        return None
    k = row[0]
    step = 1 if k > j else -1
    near = found[(x, ys[k])]
    if 0 <= k + step < len(ys) and (x, ys[k + step]) in found:
        far = found[(x, ys[k + step])]
        near = near + (near - far) / (ys[k] - ys[k + step]) * (y - ys[k])
    return near, max(SEED_WIDTH_NS, SEED_SHARE * abs(y - ys[k]))


class ConstraintBench:
    """A constrained pin switched about the active clock edge, one session per row of points."""

    deck  = None
    role  = None
    edges = ("rise",)

    def __init__(self, root, corner, cell, cache=True, setting=None, edge="rise"):
        if edge not in self.edges:
            allowed = " or ".join(f"{name}_constraint" for name in self.edges)
            raise BenchError(f"{type(self).__name__.lower()} has no {edge}_constraint, only {allowed}")
        first       = Bench(root, corner, cell, self.deck, cache, setting=setting)
        self.spec   = first.spec
        self.levels = first.levels
        self.kit    = first.kit
        self.cell   = first.cell
        if self.role not in self.spec:
            raise BenchError(f"{self.cell} has no {self.role} pin to constrain")
        self.pin        = self.spec[self.role]
        self.other      = self.spec["data" if self.role == "clear" else "clear"]
        self.rising     = edge == "rise"
        self.constraint = f"{edge}_constraint"
        row             = len(self.kit.index_values(cell, self.spec["clock"])[0])
        self.sessions   = RowSessions(first, lambda: Bench(root, corner, cell, self.deck, cache, kit=self.kit,
                                                           setting=setting), row)
        self.load       = self.kit.index_values(cell, self.spec["clock"])[1][0]
        self.edge       = PHASE_NS + self.levels.ramp_ns(MAX_SLEW_NS, True) / 2 + 0.5
        self.pct        = self.kit.degrade_pct(cell)
        self.bench      = None

    def point(self):
        """Opens the bench of the next point."""
        self.bench = self.sessions.next()

    def close(self):
        self.sessions.close()

    def clock(self, slew, edges):
        wave = Wave(self.levels)
        for count in range(edges):
            wave.edge(self.edge + count * PHASE_NS, slew)
        return wave

    def switch(self, at_ns, slew, rising=True, pin=None):
        if at_ns - self.levels.ramp_ns(slew, rising) <= 0:
            raise BenchError(f"{pin or self.pin} switches at {at_ns:.4f} ns, before the bench starts")
        return Wave(self.levels, start_high=not rising).edge(at_ns, slew)

    def pwls(self, clock, moved, other):
        return {self.spec["clock"]: clock.pwl(), self.pin: moved.pwl(), self.other: other}

    def run(self, measures, may_fail=(), **values):
        if self.bench is None:
            self.point()
        return self.bench.run(measures, may_fail, output=self.spec["output"], load_pf=self.load, **values)


class PushOutBench(ConstraintBench):
    """Passes while the measured clock-to-output delay stays within the degrade limit."""

    def __init__(self, root, corner, cell, cache=True, setting=None, edge="rise"):
        super().__init__(root, corner, cell, cache, setting, edge)
        self.undisturbed = {}

    def passes(self, value, clock_slew, pin_slew):
        if clock_slew not in self.undisturbed:
            delay = self.clock_to_output(PHASE_NS, clock_slew, EDGE_NS)
            if delay is None:
                raise BenchError(f"no clock-to-output edge with {self.pin} switched a phase early")
            self.undisturbed[clock_slew] = delay
        return delay_within(self.clock_to_output(value, clock_slew, pin_slew),
                            self.undisturbed[clock_slew], self.pct)


class Recovery(PushOutBench):
    deck, role = "recovery.sp", "clear"

    def clock_to_output(self, recovery, clock_slew, clear_slew):
        clock = self.clock(clock_slew, 2)
        clear = self.switch(self.edge - recovery, clear_slew)
        start = self.edge - self.levels.ramp_ns(clock_slew, True) / 2
        values = self.run(["clk_to_q"], may_fail=["clk_to_q"], clock=self.spec["clock"],
                          pwls=self.pwls(clock, clear, constant(self.levels, True)),
                          tstop_ns=self.edge + PHASE_NS, from_ns=start)
        return None if values["clk_to_q"] is None else values["clk_to_q"] * 1e9


class Removal(ConstraintBench):
    deck, role = "removal.sp", "clear"

    def passes(self, removal, clock_slew, clear_slew):
        clock = self.clock(clock_slew, 3)
        clear = self.switch(self.edge + removal, clear_slew)
        ramp = self.levels.ramp_ns(clock_slew, True)
        values = self.run(["q_peak", "q_end"], pwls=self.pwls(clock, clear, constant(self.levels, True)),
                          tstop_ns=self.edge + 2.5 * PHASE_NS, from_ns=self.edge - ramp / 2,
                          to_ns=self.edge + 2 * PHASE_NS - ramp / 2)
        return held_and_captured(values["q_peak"], values["q_end"], self.levels.vdd, self.pct)


class DataBench(ConstraintBench):
    """D switched about the second rising clock edge, after the first has captured its old value.

    RESET_B is released a phase before the first edge and stays high.
    """

    role, edges = "data", EDGES

    def __init__(self, root, corner, cell, cache=True, setting=None, edge="rise"):
        super().__init__(root, corner, cell, cache, setting, edge)
        self.measured = self.edge + 2 * PHASE_NS

    def data(self, at_ns, slew):
        # The edge that captures the old value must stay undisturbed, so a data change this
        # close to it is refused rather than judged.
        if at_ns < self.edge + PHASE_NS / 2:
            raise BenchError(f"{self.pin} switches at {at_ns:.4f} ns, within half a phase of the edge "
                             f"at {self.edge:.4f} ns that captures its old value")
        return self.switch(at_ns, slew, self.rising)

    def released(self):
        return self.switch(self.edge - PHASE_NS, EDGE_NS, pin=self.other).pwl()


class Setup(DataBench, PushOutBench):
    deck = "setup.sp"

    def clock_to_output(self, setup, clock_slew, data_slew):
        clock = self.clock(clock_slew, 4)
        data = self.data(self.measured - setup, data_slew)
        start = self.measured - self.levels.ramp_ns(clock_slew, True) / 2
        values = self.run(["clk_to_q"], may_fail=["clk_to_q"], clock=self.spec["clock"],
                          edge="rise" if self.rising else "fall", pwls=self.pwls(clock, data, self.released()),
                          tstop_ns=self.measured + PHASE_NS, from_ns=start)
        return None if values["clk_to_q"] is None else values["clk_to_q"] * 1e9


class Hold(DataBench):
    """Worst over two histories of Q: already holding the value the measured edge captures, and
    taking it at that edge. A step passes only when both pass."""

    deck = "hold.sp"

    def __init__(self, root, corner, cell, cache=True, setting=None, edge="rise"):
        super().__init__(root, corner, cell, cache, setting, edge)
        self.undisturbed = {}

    def passes(self, hold, clock_slew, data_slew):
        return self.taken(hold, clock_slew, data_slew) and self.held(hold, clock_slew, data_slew)

    def held(self, hold, clock_slew, data_slew):
        """Q holds the captured value from before the edge until the next one, which captures the new."""
        data = self.data(self.measured + hold, data_slew)
        ramp = self.levels.ramp_ns(clock_slew, True)
        return self._judged(clock_slew, data, self.measured - ramp / 2)

    def taken(self, hold, clock_slew, data_slew):
        """Q takes the captured value at the edge, within the push-out of its undisturbed settling,
        and holds it until the next edge, which captures the new."""
        data = self._returning(self.measured + hold, data_slew)
        if data is None:
            return False
        reference = self.reference(clock_slew)
        opens = self.measured + reference["settle"] + self.pct / 100 * reference["delay"]
        return self._judged(clock_slew, data, opens)

    def reference(self, clock_slew):
        """Delay and settling time in ns of Q taking the captured value with D held a phase past the edge."""
        if clock_slew not in self.undisturbed:
            clock = self.clock(clock_slew, 5)
            data = self._returning(self.measured + PHASE_NS, EDGE_NS)
            rail = self.levels.vdd * self.pct / 100
            values = self.run(["q_delay", "q_settle"], may_fail=["q_delay", "q_settle"], held=self._rail,
                              pwls=self.pwls(clock, data, self.released()), tstop_ns=self.measured + PHASE_NS,
                              from_ns=self.measured, to_ns=self.measured + PHASE_NS, clock=self.spec["clock"],
                              from_clock_ns=self.measured - self.levels.ramp_ns(clock_slew, True) / 2,
                              band_v=round(self.levels.vdd - rail if self._rail == "high" else rail, 9))
            if values["q_delay"] is None or values["q_settle"] is None:
                raise BenchError(f"{self.spec['output']} does not take the captured value at CLK {clock_slew} ns")
            self.undisturbed[clock_slew] = {"delay": values["q_delay"] * 1e9, "settle": values["q_settle"] * 1e9}
        return self.undisturbed[clock_slew]

    @property
    def _rail(self):
        return "low" if self.rising else "high"

    def _returning(self, at_ns, slew):
        """D at the other value, switched to the captured one a phase before the edge and back at the
        time given; None when it would leave before it has arrived."""
        data = Wave(self.levels, start_high=self.rising).edge(self.measured - PHASE_NS, EDGE_NS)
        if at_ns - self.levels.ramp_ns(slew, not self.rising) <= data.points[-1][0]:
            return None
        return data.edge(at_ns, slew)

    def _judged(self, clock_slew, data, from_ns):
        clock = self.clock(clock_slew, 5)
        ramp = self.levels.ramp_ns(clock_slew, True)
        values = self.run(["q_held", "q_end"], held=self._rail, pwls=self.pwls(clock, data, self.released()),
                          tstop_ns=self.measured + 2.5 * PHASE_NS, from_ns=from_ns,
                          to_ns=self.measured + 2 * PHASE_NS - ramp / 2)
        return held_and_captured(values["q_held"], values["q_end"], self.levels.vdd, self.pct,
                                 held_high=not self.rising)


SEARCHES = {"recovery": Recovery, "removal": Removal, "setup": Setup, "hold": Hold}


# ------------------------------------------------------------------------------
# constraint tables
# ------------------------------------------------------------------------------

def constraint_table(root, corner, cell, kind, cache=True, method="predicted", centres=None, refined=True,
                     rows=ROW_SESSIONS, plain_width_ns=None, index=None, edge="rise"):
    """One constraint table, each point bisected to the resolution, a session to each row's worth.

    The index is the kit's for both pins unless given; points are added between its entries
    where a lookup errs, unless the table is searched plain or not refined. The edge is that of
    the constrained pin, and recovery and removal have the rising one only.
    """
    if kind not in SEARCHES:
        raise SearchError(f"unknown constraint {kind!r}; one of {', '.join(SEARCHES)}")
    if method not in METHODS:
        raise SearchError(f"unknown search method {method!r}; one of {', '.join(METHODS)}")
    if method == "plain" and (plain_width_ns is None or centres is None):
        raise SearchError("plain bisection needs its width and the centre of every point")
    started = time.monotonic()
    bench = SEARCHES[kind](root, corner, cell, cache, edge=edge)
    slews = bench.kit.index_values(cell, bench.spec["clock"])[0]
    clock_slews, clear_slews = (list(slews), list(slews)) if index is None else (list(index[0]), list(index[1]))
    bench.sessions.points = rows * len(clear_slews)
    table = {"found": {}, "middles": {}, "steps": {}, "checked": [], "lines": {}, "predictor": Predictor()}
    try:
        _search_grid(bench, kind, clock_slews, clear_slews, table, method, centres, plain_width_ns)
        for _ in range(CONSTRAINT_ROUNDS if refined and method != "plain" else 0):
            add_clock, add_clear = _check_between(bench, clock_slews, clear_slews, table, method)
            if not add_clock and not add_clear:
                break
            clock_slews = sorted(set(clock_slews) | add_clock)
            clear_slews = sorted(set(clear_slews) | add_clear)
            _search_grid(bench, kind, clock_slews, clear_slews, table, method, None, None)
            _added_errors(table)
    finally:
        bench.close()
    found = table["found"]
    result = {"cell": bench.cell, "kind": kind, "constraint": bench.constraint, "pin": bench.pin,
              "method": method, "related_pin": bench.spec["clock"], "index_1": clock_slews, "index_2": clear_slews,
              "values": [[found[(x, y)] for y in clear_slews] for x in clock_slews],
              "undisturbed": getattr(bench, "undisturbed", {}), "steps": table["steps"],
              "between": table["checked"], "predicted_error_ps": {kind: round(error * 1000, 3) for kind, error
                                                                  in table["predictor"].worst.items()},
              "stats": stats(bench.sessions, started, len(clock_slews) * len(clear_slews))}
    result["stats"]["search_steps"] = sum(table["steps"].get(_label((x, y)), 0)
                                          for x in clock_slews for y in clear_slews)
    return result


def _label(point):
    return f"{point[0]:g},{point[1]:g}"


def _added_errors(table):
    """Midpoint errors of the intervals just added, from the points their new lines found."""
    for entry in table["checked"]:
        if entry["added"] and entry["error_ps"] is None:
            lines = table["lines"][(entry["axis"], entry["low"], entry["high"])]
            entry["error_ps"] = round(max(abs(table["found"][at] - expected) for at, expected in lines) * 1000, 2)


def _search_point(bench, kind, clock_slew, clear_slew, seed, centred=False):
    """Least passing value and the middle of its last interval; a seed of None searches the phase."""
    search = Search(lambda value: bench.passes(value, clock_slew, clear_slew))
    try:
        if seed is None:
            value = search.bisect(-PHASE_NS, PHASE_NS)
        else:
            value = search.centred(*seed) if centred else search.run(*seed)
    except SearchError as error:
        raise SearchError(f"{bench.cell} {kind} at {bench.spec['clock']} {clock_slew} ns, "
                          f"{bench.pin} {clear_slew} ns: {error}") from None
    return value, search.middle


def _search_grid(bench, kind, clock_slews, clear_slews, table, method, centres, plain_width_ns):
    found, middles, predictor = table["found"], table["middles"], table["predictor"]
    for clock_slew, clear_slew in snake(clock_slews, clear_slews):
        if (clock_slew, clear_slew) in found:
            continue
        bench.point()
        before = bench.sessions.steps
        if method == "plain":
            centre = centres[f"{clock_slew:g},{clear_slew:g}"]
            search = Search(lambda value: bench.passes(value, clock_slew, clear_slew))
            value = search.bisect(centre - plain_width_ns / 2, centre + plain_width_ns / 2)
            middle = search.middle
        elif method == "neighbour":
            seed = seed_from(found, clock_slew, clear_slew, clock_slews, clear_slews)
            value, middle = _search_point(bench, kind, clock_slew, clear_slew, seed)
        else:
            guess, centre = predictor.centre(middles, clock_slew, clear_slew, clock_slews, clear_slews)
            seed = seed_from(found, clock_slew, clear_slew, clock_slews, clear_slews)
            if guess is None:
                value, middle = _search_point(bench, kind, clock_slew, clear_slew, seed)
            else:
                first = SEED_WIDTH_NS if seed is None else seed[1]
                value, middle = _search_point(bench, kind, clock_slew, clear_slew,
                                              predictor.bracket(guess, centre, first), centred=True)
                predictor.record(guess, centre, middle)
        found[(clock_slew, clear_slew)] = value
        middles[(clock_slew, clear_slew)] = middle
        label = _label((clock_slew, clear_slew))
        table["steps"][label] = table["steps"].get(label, 0) + bench.sessions.steps - before


def _lines(axis):
    return sorted({axis[0], axis[len(axis) // 2], axis[-1]})


def _check_between(bench, clock_slews, clear_slews, table, method="predicted"):
    """Midpoints of each new interval on three lines of the other axis, row by row: tested at the
    limit either side of the interpolated value when predicted, searched when neighbour-seeded.

    An interval whose midpoint lies past the limit on one line is added without testing its other
    lines, and its error is measured once its new line is searched.
    """
    found, middles, checked, predictor = table["found"], table["middles"], table["checked"], table["predictor"]
    done = {(entry["axis"], entry["low"], entry["high"]) for entry in checked}
    points = []
    for axis, (along, across) in enumerate(((clock_slews, clear_slews), (clear_slews, clock_slews))):
        point = (lambda a, b: (a, b)) if axis == 0 else (lambda a, b: (b, a))
        for low, high in zip(along, along[1:]):
            if (axis, low, high) in done:
                continue
            middle = 0.5 * (low + high)
            for line in _lines(across):
                expected = 0.5 * (found[point(low, line)] + found[point(high, line)])
                points.append((axis, low, high, point(middle, line), expected))

    # the points go row by row, so that each session holds points of few rows
    errors, limit_ns = {}, CONSTRAINT_SHARE * CONSTRAINT_LIMIT_PS / 1000
    for axis, low, high, at, expected in sorted(points, key=lambda entry: entry[3]):
        key = (axis, low, high)
        table["lines"].setdefault(key, []).append((at, expected))
        if errors.get(key) == OVER:
            continue
        bench.point()
        before = bench.sessions.steps
        if method == "predicted":
            inside = _inside(bench, at, expected, limit_ns)
            errors[key] = errors.get(key) if inside else OVER
        else:
            value, middle = _search_point(bench, bench.__class__.__name__.lower(), *at, (expected, SEED_WIDTH_NS))
            found[at], middles[at] = value, middle
            errors[key] = max(errors.get(key) or 0.0, abs(value - expected) * 1000)
        table["steps"][_label(at)] = table["steps"].get(_label(at), 0) + bench.sessions.steps - before

    add = ({}, {})
    for axis, low, high, _, _ in points:
        key = (axis, low, high)
        if any((entry["axis"], entry["low"], entry["high"]) == key for entry in checked):
            continue
        error = errors.get(key)
        added = error == OVER or (error is not None and error > CONSTRAINT_SHARE * CONSTRAINT_LIMIT_PS)
        checked.append({"axis": axis, "low": low, "high": high, "added": added,
                        "error_ps": None if error in (None, OVER) else round(error, 2)})
        if added:
            add[axis][0.5 * (low + high)] = True
    return set(add[0]), set(add[1])


def _inside(bench, at, expected, limit_ns):
    """Whether a midpoint's constraint lies within the limit either side of the interpolated value,
    from the outcomes at those two values."""
    search = Search(lambda value: bench.passes(value, *at))
    return not search.outcome(expected - limit_ns) and search.outcome(expected + limit_ns)


# ------------------------------------------------------------------------------
# constraint windows
# ------------------------------------------------------------------------------

def check_window(first, second):
    """Narrowest window of a pair of tables of one constrained edge, such as setup and hold.

    Every point of each table is added to the other table's bilinear value there. The least sum
    is returned with its table and point, and a sum at or below zero raises.
    """
    for table in (first, second):
        _check_shape(table)
    for key in ("cell", "pin", "related_pin", "constraint"):
        if first[key] != second[key]:
            raise WindowError(f"{first['kind']} and {second['kind']} differ in {key}: "
                              f"{first[key]} against {second[key]}")
    least = None
    for table, other in ((first, second), (second, first)):
        for i, x in enumerate(table["index_1"]):
            for j, y in enumerate(table["index_2"]):
                total = table["values"][i][j] + lookup(other["index_1"], other["index_2"], other["values"], x, y)
                if least is None or total < least["window_ns"]:
                    least = {"window_ns": total, "kind": table["kind"], "related": x, "constrained": y}
    if least["window_ns"] <= 0:
        raise WindowError(f"{first['cell']}: {first['kind']} plus {second['kind']} ({first['constraint']}) is "
                          f"{least['window_ns'] * 1000:.1f} ps at {first['related_pin']} {least['related']} ns, "
                          f"{first['pin']} {least['constrained']} ns; it must be positive")
    return least


def _check_shape(table):
    missing = [key for key in ("cell", "kind", "pin", "related_pin", "constraint", "index_1", "index_2", "values")
               if key not in table]
    if missing:
        raise WindowError(f"constraint table without {', '.join(missing)}")
    name = f"{table['kind']} {table['constraint']}"
    index_1, index_2, values = table["index_1"], table["index_2"], table["values"]
    if len(index_1) < 2 or len(index_2) < 2:
        raise WindowError(f"{name} needs two points on each index to interpolate")
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise WindowError(f"{name} values are not {len(index_1)} by {len(index_2)}")
    for row in values:
        for value in row:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise WindowError(f"{name} holds {value!r} where a value in ns belongs")
