# ------------------------------------------------------------------------------
# constraints.py  recovery and removal searches and tables
# ------------------------------------------------------------------------------

import time

from .bench import EDGE_NS, Bench, BenchError, Wave, constant, stats
from .search import Search, SearchError, delay_within, held_and_captured

# bench timing
PHASE_NS      = 4.0
MAX_SLEW_NS   = 1.5

# bracket seeds
SEED_WIDTH_NS = 0.010
SEED_SHARE    = 0.1

# points added between constraint entries
CONSTRAINT_ROUNDS   = 3
CONSTRAINT_LIMIT_PS = 3.0
CONSTRAINT_SHARE    = 0.5


# ------------------------------------------------------------------------------
# recovery and removal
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


class ReleaseBench:
    """An asynchronous pin released about the active clock edge, with data high."""

    def __init__(self, root, corner, cell, deck, cache=True, setting=None):
        self.bench  = Bench(root, corner, cell, deck, cache, setting=setting)
        self.spec   = self.bench.spec
        self.levels = self.bench.levels
        self.kit    = self.bench.kit
        self.load   = self.kit.index_values(cell, self.spec["clock"])[1][0]
        self.edge   = PHASE_NS + self.levels.ramp_ns(MAX_SLEW_NS, True) / 2 + 0.5
        self.pct    = self.kit.degrade_pct(cell)

    def clock(self, slew, edges):
        wave = Wave(self.levels)
        for count in range(edges):
            wave.edge(self.edge + count * PHASE_NS, slew)
        return wave

    def release(self, at_ns, slew):
        if at_ns - self.levels.ramp_ns(slew, True) <= 0:
            raise BenchError(f"release at {at_ns:.4f} ns lies before the bench starts")
        return Wave(self.levels).edge(at_ns, slew)


class Recovery(ReleaseBench):

    def __init__(self, root, corner, cell, cache=True, setting=None):
        super().__init__(root, corner, cell, "recovery.sp", cache, setting)
        self.undisturbed = {}

    def clock_to_output(self, recovery, clock_slew, clear_slew):
        clock = self.clock(clock_slew, 2)
        reference = self.edge
        clear = self.release(reference - recovery, clear_slew)
        pwls = {self.spec["clock"]: clock.pwl(), self.spec["clear"]: clear.pwl(),
                self.spec["data"]: constant(self.levels, True)}
        start = self.edge - self.levels.ramp_ns(clock_slew, True) / 2
        values = self.bench.run(["clk_to_q"], may_fail=["clk_to_q"], clock=self.spec["clock"],
                                output=self.spec["output"], pwls=pwls, load_pf=self.load,
                                tstop_ns=self.edge + PHASE_NS, from_ns=start)
        return None if values["clk_to_q"] is None else values["clk_to_q"] * 1e9

    def passes(self, recovery, clock_slew, clear_slew):
        if clock_slew not in self.undisturbed:
            delay = self.clock_to_output(PHASE_NS, clock_slew, EDGE_NS)
            if delay is None:
                raise BenchError(f"no clock-to-output edge with {self.spec['clear']} released a phase early")
            self.undisturbed[clock_slew] = delay
        return delay_within(self.clock_to_output(recovery, clock_slew, clear_slew),
                            self.undisturbed[clock_slew], self.pct)


class Removal(ReleaseBench):

    def __init__(self, root, corner, cell, cache=True, setting=None):
        super().__init__(root, corner, cell, "removal.sp", cache, setting)

    def passes(self, removal, clock_slew, clear_slew):
        clock = self.clock(clock_slew, 3)
        clear = self.release(self.edge + removal, clear_slew)
        pwls = {self.spec["clock"]: clock.pwl(), self.spec["clear"]: clear.pwl(),
                self.spec["data"]: constant(self.levels, True)}
        ramp = self.levels.ramp_ns(clock_slew, True)
        values = self.bench.run(["q_peak", "q_end"], output=self.spec["output"], pwls=pwls,
                                load_pf=self.load, tstop_ns=self.edge + 2.5 * PHASE_NS,
                                from_ns=self.edge - ramp / 2, to_ns=self.edge + 2 * PHASE_NS - ramp / 2)
        return held_and_captured(values["q_peak"], values["q_end"], self.levels.vdd, self.pct)


SEARCHES = {"recovery": Recovery, "removal": Removal}


def constraint_table(root, corner, cell, kind, cache=True, plain_width_ns=None, centres=None, refined=True):
    """One constraint table in one session, each point bisected to the resolution."""
    started = time.monotonic()
    bench = SEARCHES[kind](root, corner, cell, cache)
    slews = bench.kit.index_values(cell, bench.spec["clock"])[0]
    clock_slews, clear_slews = list(slews), list(slews)
    found, steps, checked = {}, {}, []
    try:
        _search_grid(bench, kind, clock_slews, clear_slews, found, steps, plain_width_ns, centres)
        for _ in range(CONSTRAINT_ROUNDS if refined and plain_width_ns is None else 0):
            add_clock, add_clear = _check_between(bench, clock_slews, clear_slews, found, checked)
            if not add_clock and not add_clear:
                break
            clock_slews = sorted(set(clock_slews) | add_clock)
            clear_slews = sorted(set(clear_slews) | add_clear)
            _search_grid(bench, kind, clock_slews, clear_slews, found, steps, None, None)
    finally:
        bench.bench.close()
    return {"cell": bench.bench.cell, "kind": kind, "pin": bench.spec["clear"],
            "related_pin": bench.spec["clock"], "index_1": clock_slews, "index_2": clear_slews,
            "values": [[found[(x, y)] for y in clear_slews] for x in clock_slews],
            "undisturbed": getattr(bench, "undisturbed", {}), "steps": steps, "between": checked,
            "stats": stats(bench.bench, started, len(clock_slews) * len(clear_slews))}


def _search_point(bench, kind, clock_slew, clear_slew, seed):
    search = Search(lambda value: bench.passes(value, clock_slew, clear_slew))
    try:
        if seed is None:
            return search.bisect(-PHASE_NS, PHASE_NS)
        return search.run(*seed)
    except SearchError as error:
        raise SearchError(f"{bench.bench.cell} {kind} at {bench.spec['clock']} {clock_slew} ns, "
                          f"{bench.spec['clear']} {clear_slew} ns: {error}") from None


def _search_grid(bench, kind, clock_slews, clear_slews, found, steps, plain_width_ns, centres):
    for clock_slew, clear_slew in snake(clock_slews, clear_slews):
        if (clock_slew, clear_slew) in found:
            continue
        before = bench.bench.session.count
        if plain_width_ns is not None:
            centre = centres[f"{clock_slew:g},{clear_slew:g}"]
            search = Search(lambda value: bench.passes(value, clock_slew, clear_slew))
            value = search.bisect(centre - plain_width_ns / 2, centre + plain_width_ns / 2)
        else:
            seed = seed_from(found, clock_slew, clear_slew, clock_slews, clear_slews)
            value = _search_point(bench, kind, clock_slew, clear_slew, seed)
        found[(clock_slew, clear_slew)] = value
        steps[f"{clock_slew:g},{clear_slew:g}"] = bench.bench.session.count - before


def _lines(axis):
    return sorted({axis[0], axis[len(axis) // 2], axis[-1]})


def _check_between(bench, clock_slews, clear_slews, found, checked):
    """Midpoints of each new interval, searched on three lines of the other axis."""
    done = {(entry["axis"], entry["low"], entry["high"]) for entry in checked}
    add = ({}, {})
    for axis, (along, across) in enumerate(((clock_slews, clear_slews), (clear_slews, clock_slews))):
        for low, high in zip(along, along[1:]):
            if (axis, low, high) in done:
                continue
            middle, worst_ps = 0.5 * (low + high), 0.0
            for line in _lines(across):
                point = (lambda a, b: (a, b) if axis == 0 else (b, a))
                expected = 0.5 * (found[point(low, line)] + found[point(high, line)])
                value = _search_point(bench, bench.__class__.__name__.lower(), *point(middle, line),
                                      (expected, SEED_WIDTH_NS))
                found[point(middle, line)] = value
                worst_ps = max(worst_ps, abs(value - expected) * 1000)
            checked.append({"axis": axis, "low": low, "high": high, "error_ps": round(worst_ps, 2)})
            if worst_ps > CONSTRAINT_SHARE * CONSTRAINT_LIMIT_PS:
                add[axis][middle] = worst_ps
    return set(add[0]), set(add[1])
