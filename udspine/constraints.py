# ------------------------------------------------------------------------------
# constraints.py  zero-length tables and constraint searches
# ------------------------------------------------------------------------------

import math
import time
from dataclasses import dataclass
from pathlib import Path

from .kit import Kit
from .liberty import lookup
from .search import Search, SearchError, delay_within, held_and_captured, worst
from .spice import Cache, Deck, Session

# bench timing
PHASE_NS      = 4.0
EDGE_NS       = 0.01
MAX_SLEW_NS   = 1.5
CAP_SLEW_NS   = 0.1
# band of the ramp over which the crossing capacitance takes one charge, in shares of the swing
BAND_SHARE    = 0.05

# bracket seeds
SEED_WIDTH_NS = 0.010
SEED_SHARE    = 0.1

# points added between delay and slew entries
REFINE_ROUNDS = 2
REFINE_SHARE  = 0.5
ARC_PCT       = 5.0
ARC_PS        = 2.0

# points added between constraint entries
CONSTRAINT_ROUNDS   = 3
CONSTRAINT_LIMIT_PS = 3.0
CONSTRAINT_SHARE    = 0.5

POWERS  = ("VPWR", "VPB")
GROUNDS = ("VGND", "VNB")

CELLS = {
    "sky130_fd_sc_hd__buf_2":    {"kind": "buffer", "input": "A", "output": "X"},
    "sky130_fd_sc_hd__clkbuf_8": {"kind": "buffer", "input": "A", "output": "X"},
    "sky130_fd_sc_hd__dfrtp_1":  {"kind": "flop", "clock": "CLK", "data": "D",
                                  "clear": "RESET_B", "output": "Q"},
}


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# thresholds and waveforms
# ------------------------------------------------------------------------------

@dataclass
class Levels:
    vdd:  float
    pct:  dict

    @classmethod
    def of(cls, kit):
        return cls(kit.vdd, kit.thresholds)

    def ramp_ns(self, slew_ns, rising):
        edge = "rise" if rising else "fall"
        share = (self.pct[f"slew_upper_threshold_pct_{edge}"] - self.pct[f"slew_lower_threshold_pct_{edge}"]) / 100
        return slew_ns * self.pct["slew_derate_from_library"] / share

    def slew_ns(self, measured_ns):
        return measured_ns / self.pct["slew_derate_from_library"]

    def template(self):
        volts = lambda name: round(self.vdd * self.pct[name] / 100, 9)
        return {
            "vin_rise":       volts("input_threshold_pct_rise"),
            "vin_fall":       volts("input_threshold_pct_fall"),
            "vout_rise":      volts("output_threshold_pct_rise"),
            "vout_fall":      volts("output_threshold_pct_fall"),
            "slew_low_rise":  volts("slew_lower_threshold_pct_rise"),
            "slew_high_rise": volts("slew_upper_threshold_pct_rise"),
            "slew_low_fall":  volts("slew_lower_threshold_pct_fall"),
            "slew_high_fall": volts("slew_upper_threshold_pct_fall"),
        }


class Wave:
    """Piecewise-linear input: straight ramps whose threshold crossings fall on given times."""

    def __init__(self, levels, start_high=False):
        self.levels = levels
        self.high   = start_high
        self.points = [(0.0, self.volts)]

    @property
    def volts(self):
        return self.levels.vdd if self.high else 0.0

    def edge(self, at_ns, slew_ns):
        rising = not self.high
        ramp = self.levels.ramp_ns(slew_ns, rising)
        share = self.levels.pct["input_threshold_pct_rise" if rising else "input_threshold_pct_fall"] / 100
        start = at_ns - ramp * (share if rising else 1 - share)
        if start <= self.points[-1][0]:
            raise BenchError(f"edge at {at_ns:.4f} ns with slew {slew_ns} ns starts before "
                             f"the previous point at {self.points[-1][0]:.4f} ns")
        self.points.append((start, self.volts))
        self.high = not self.high
        self.points.append((start + ramp, self.volts))
        return self

    def pwl(self):
        points = self.points + [(1e9, self.volts)]
        return " ".join(f"{time_ns * 1e-9:.12e} {volts:g}" for time_ns, volts in points)


def constant(levels, high):
    return Wave(levels, start_high=high).pwl()


def settle_ns(slew_ns, load_pf, levels):
    # 20 ns per pF covers the weakest output of the sample at its largest load
    return 1.0 + levels.ramp_ns(slew_ns, True) + 20.0 * load_pf


# ------------------------------------------------------------------------------
# bench
# ------------------------------------------------------------------------------

class Bench:
    """One session on one deck of one cell."""

    def __init__(self, root, corner, cell, deck, cache=True, kit=None, spec=None):
        self.kit    = kit or Kit(corner=corner, root=root)
        self.cell   = self.kit.cell_name(cell)
        self.spec   = spec or CELLS[self.cell]
        self.levels = Levels.of(self.kit)
        ports       = self.kit.ports(self.cell)
        outputs     = self.spec.get("outputs") or [self.spec["output"]]
        inputs      = [port for port in ports if port not in POWERS + GROUNDS + tuple(outputs)]
        self.inputs = inputs
        self.deck = Deck(deck, model_file=str(self.kit.model_file), section=self.kit.model_section,
                         netlist="cell.spice", temp=self.kit.temp, vdd=self.kit.vdd, cell=self.cell,
                         ports=ports, powers=POWERS, grounds=GROUNDS, inputs=inputs, outputs=outputs)
        root = Path(root)
        self.session = Session(self.deck.text, root / "build" / "runs",
                               Cache(root / "build" / "cache") if cache else None,
                               files={"cell.spice": self.kit.netlist(self.cell)})
        self.thresholds = self.levels.template()

    def run(self, measures, may_fail=(), **values):
        return self.session.step(self.deck.step(t=self.thresholds, **values), measures, may_fail)

    def close(self):
        self.session.close()


def _stats(bench, started, points):
    return {"points": points, "steps": bench.session.count, "simulated": bench.session.simulated,
            "seconds": round(time.monotonic() - started, 2)}


# ------------------------------------------------------------------------------
# table refinement
# ------------------------------------------------------------------------------

def allowed_ns(value_ns):
    return max(abs(value_ns) * ARC_PCT / 100, ARC_PS / 1000)


def refine(measure, xs, ys, rounds=REFINE_ROUNDS, share=REFINE_SHARE):
    """Grid values, with midpoints added where a lookup between points errs."""
    xs, ys = list(xs), list(ys)
    values = {}

    def at(x, y):
        if (x, y) not in values:
            values[(x, y)] = measure(x, y)
        return values[(x, y)]

    for round_index in range(rounds + 1):
        grid = {(x, y): at(x, y) for x in xs for y in ys}
        names = list(next(iter(grid.values())))
        tables = {name: [[grid[(x, y)][name] for y in ys] for x in xs] for name in names}
        add_x, add_y = set(), set()
        for i in range(len(xs) - 1):
            for j in range(len(ys) - 1):
                x, y = 0.5 * (xs[i] + xs[i + 1]), 0.5 * (ys[j] + ys[j + 1])
                between = at(x, y)
                for name in names:
                    error = abs(lookup(xs, ys, tables[name], x, y) - between[name])
                    if error > share * allowed_ns(between[name]):
                        add_x.add(x)
                        add_y.add(y)
        if not add_x or round_index == rounds:
            return xs, ys, tables
        xs, ys = sorted(set(xs) | add_x), sorted(set(ys) | add_y)


# ------------------------------------------------------------------------------
# delay and slew tables
# ------------------------------------------------------------------------------

def arc_table(root, corner, cell, deck, related, measures, cache=True):
    """Delay and slew tables of one arc in one session, refined between points."""
    started = time.monotonic()
    bench = Bench(root, corner, cell, deck, cache)
    slews, loads = bench.kit.index_values(cell, bench.spec[related])
    notes = {}
    try:
        xs, ys, tables = refine(measures(bench, notes), slews, loads)
    finally:
        bench.close()
    return {"cell": bench.cell, "related_pin": bench.spec[related], "pin": bench.spec["output"],
            "index_1": xs, "index_2": ys, "tables": tables, "notes": notes,
            "stats": _stats(bench, started, len(xs) * len(ys))}


def _scaled(values, levels):
    scaled = {}
    for name, value in values.items():
        seconds = value * 1e9
        scaled[name] = levels.slew_ns(seconds) if name.endswith("transition") else seconds
    return scaled


DELAYS = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]


def _buffer(bench, notes):
    spec, levels = bench.spec, bench.levels

    def measure(slew, load):
        settle = settle_ns(slew, load, levels)
        first = 0.2 + levels.ramp_ns(slew, True)
        wave = Wave(levels).edge(first, slew).edge(first + settle, slew)
        values = bench.run(DELAYS, input=spec["input"], output=spec["output"], input_pwl=wave.pwl(),
                           load_pf=load, tstop_ns=first + 2 * settle)
        return _scaled(values, levels)
    return measure


def _clock_to_output(bench, notes):
    spec, levels = bench.spec, bench.levels

    def measure(slew, load):
        settle = max(settle_ns(slew, load, levels), 2.0)
        rise = 1.0 + levels.ramp_ns(slew, True)
        clock = Wave(levels).edge(rise, slew).edge(rise + settle, slew).edge(rise + 2 * settle, slew)
        data = Wave(levels, start_high=True).edge(rise + levels.ramp_ns(slew, True) / 2 + 0.5, EDGE_NS)
        clear = Wave(levels).edge(0.2, EDGE_NS)
        pwls = {spec["clock"]: clock.pwl(), spec["data"]: data.pwl(), spec["clear"]: clear.pwl()}
        values = bench.run(DELAYS, clock=spec["clock"], output=spec["output"], pwls=pwls, load_pf=load,
                           tstop_ns=rise + 3 * settle)
        return _scaled(values, levels)
    return measure


SIDE_STATES = ((0, 0), (0, 1), (1, 0), (1, 1))


def _clear(bench, notes):
    """Clear arc in the slowest side state of clock and data."""
    spec, levels = bench.spec, bench.levels
    notes["side_states"] = {}

    def side_state(slew, load, clock_high, data_high):
        settle = max(settle_ns(slew, load, levels), 2.0)
        clock = Wave(levels).edge(0.5, EDGE_NS)
        if not clock_high:
            clock.edge(1.5, EDGE_NS)
        data = Wave(levels, start_high=True)
        if not data_high:
            data.edge(2.0, EDGE_NS)
        fall = 3.0 + levels.ramp_ns(slew, False)
        clear = Wave(levels, start_high=True).edge(fall, slew)
        pwls = {spec["clock"]: clock.pwl(), spec["data"]: data.pwl(), spec["clear"]: clear.pwl()}
        values = bench.run(["q_before", "cell_fall", "fall_transition"], pin=spec["clear"],
                           output=spec["output"], pwls=pwls, load_pf=load, tstop_ns=fall + settle,
                           from_ns=2.8)
        if values["q_before"] < levels.vdd * 0.9:
            raise BenchError(f"{bench.cell}: {spec['output']} is {values['q_before']:.3f} V before "
                             f"the clear edge in side state CLK={clock_high} D={data_high}")
        return _scaled({"cell_fall": values["cell_fall"], "fall_transition": values["fall_transition"]},
                       levels)

    def measure(slew, load):
        states = [side_state(slew, load, *state) for state in SIDE_STATES]
        delay_at, delay = worst(state["cell_fall"] for state in states)
        slew_at, slew_out = worst(state["fall_transition"] for state in states)
        notes["side_states"][f"{slew:g},{load:g}"] = (SIDE_STATES[delay_at], SIDE_STATES[slew_at])
        return {"cell_fall": delay, "fall_transition": slew_out}
    return measure


def delay_table(root, corner, cell, cache=True):
    return arc_table(root, corner, cell, "delay.sp", "input", _buffer, cache)


def clk_to_q_table(root, corner, cell, cache=True):
    return arc_table(root, corner, cell, "clk_to_q.sp", "clock", _clock_to_output, cache)


def clear_table(root, corner, cell, cache=True):
    return arc_table(root, corner, cell, "clear.sp", "clear", _clear, cache)


# ------------------------------------------------------------------------------
# pin capacitance
# ------------------------------------------------------------------------------

def pin_caps(root, corner, cell, cache=True, spec=None):
    """Charge over swing of each input, worst over the other inputs' levels."""
    started = time.monotonic()
    bench = Bench(root, corner, cell, "pin_cap.sp", cache, spec=spec)
    levels = bench.levels
    result = {}
    try:
        _charges(bench, levels, result)
    finally:
        bench.close()
    return {"cell": bench.cell, "pins": result, "stats": _stats(bench, started, len(result))}


def _edge_times(levels, slew_ns):
    """Input edge times that hold the ramps of any slew with 3 ns to settle after each, and the ramp."""
    ramp = levels.ramp_ns(slew_ns, True)
    rise, fall, stop = (1.0, 4.0, 7.0) if ramp <= 1.0 else (ramp, 2 * ramp + 3.0, 3 * ramp + 6.0)
    return rise, fall, stop, ramp


def _charges(bench, levels, result):
    rise, fall, stop, ramp = _edge_times(levels, CAP_SLEW_NS)
    windows = dict(rise_from_ns=rise - ramp, rise_to_ns=fall - ramp, fall_from_ns=fall - ramp, fall_to_ns=stop)
    for pin in bench.inputs:
        others = [other for other in bench.inputs if other != pin]
        rises, falls = [], []
        for state in range(2 ** len(others)):
            pwls = {pin: Wave(levels).edge(rise, CAP_SLEW_NS).edge(fall, CAP_SLEW_NS).pwl()}
            for bit, other in enumerate(others):
                pwls[other] = constant(levels, bool(state >> bit & 1))
            values = bench.run(["charge_rise", "charge_fall"], pin=pin, pwls=pwls, tstop_ns=stop, **windows)
            rises.append(-values["charge_rise"] / levels.vdd * 1e12)
            falls.append(values["charge_fall"] / levels.vdd * 1e12)
        if min(rises + falls) <= 0:
            raise BenchError(f"{bench.cell}/{pin}: charge over swing is not positive: {rises} {falls}")
        result[pin] = {"rise_capacitance": worst(rises)[1], "fall_capacitance": worst(falls)[1]}


# ------------------------------------------------------------------------------
# capacitance up to each output crossing
# ------------------------------------------------------------------------------

def crossing_shares(levels):
    """Shares of the swing at the lower slew, output threshold and upper slew crossings of each edge,
    in the order an edge passes them."""
    template = levels.template()
    rise = [round(template[name] / levels.vdd, 9) for name in ("slew_low_rise", "vout_rise", "slew_high_rise")]
    fall = [round(1 - template[name] / levels.vdd, 9) for name in ("slew_high_fall", "vout_fall", "slew_low_fall")]
    return {"rise": rise, "fall": fall}


def bands(shares):
    """Band edges in shares of the swing, from 0 to the last crossing, on a grid of BAND_SHARE with
    every crossing on it."""
    top = shares[-1]
    if not 0 < shares[0] < top < 1 or list(shares) != sorted(shares):
        raise BenchError(f"crossing shares {shares} are not rising inside the swing")
    grid = {round(index * BAND_SHARE, 9) for index in range(int(top / BAND_SHARE) + 1)}
    return sorted({0.0, *shares} | {edge for edge in grid if edge < top})


def weighted(band_farads, edges, share):
    """Capacitance up to a share of the swing, each band weighted by the time a resistance from the
    final level takes to carry its node across it: the integral of C(p) dp / (1 - p) over that of
    dp / (1 - p)."""
    total = 0.0
    for (low, high), farad in zip(zip(edges, edges[1:]), band_farads):
        if high > share + 1e-12:
            break
        total += farad * math.log((1 - low) / (1 - high))
    return total / math.log(1 / (1 - share))


def crossing_caps(root, corner, cell, cache=True, spec=None, slew_ns=CAP_SLEW_NS, pins=None):
    """Capacitance of each input up to each output crossing of each edge, in pF, driven by a ramp of
    the given slew, worst over the other inputs' levels; of the given pins, or of every input.

    The charge of each band of the ramp is weighted by the time a resistive drive takes to cross
    that band, so that a linear capacitor in its place reaches the crossing when the pin does
    behind the same resistance: a pin whose charge comes late in the swing counts for more at the
    upper slew crossing than its charge over the swing.
    """
    started = time.monotonic()
    bench = Bench(root, corner, cell, "crossing_cap.sp", cache, spec=spec)
    try:
        unknown = sorted(set(pins or ()) - set(bench.inputs))
        if unknown:
            raise BenchError(f"{bench.cell} has no input {', '.join(unknown)}")
        result = _crossing_charges(bench, bench.levels, slew_ns, pins)
    finally:
        bench.close()
    return {"cell": bench.cell, "pins": result, "shares": crossing_shares(bench.levels),
            "stats": _stats(bench, started, len(result))}


def _crossing_charges(bench, levels, slew_ns, pins=None):
    shares = crossing_shares(levels)
    rise, fall, stop, ramp = _edge_times(levels, slew_ns)
    windows, edges = [], {}
    for edge, at in (("rise", rise), ("fall", fall)):
        # the ramp as Wave.edge draws it: its input threshold crossing at the edge time
        share = levels.pct[f"input_threshold_pct_{edge}"] / 100
        length = levels.ramp_ns(slew_ns, edge == "rise")
        start = at - length * (share if edge == "rise" else 1 - share)
        edges[edge] = bands(shares[edge])
        windows += [(f"band_{edge}_{index}", start + length * low, start + length * high)
                    for index, (low, high) in enumerate(zip(edges[edge], edges[edge][1:]))]
    step = min(0.1, ramp * BAND_SHARE / 4)
    result = {}
    for pin in pins or bench.inputs:
        others = [other for other in bench.inputs if other != pin]
        found = {"rise": [], "fall": []}
        for state in range(2 ** len(others)):
            pwls = {pin: Wave(levels).edge(rise, slew_ns).edge(fall, slew_ns).pwl()}
            for bit, other in enumerate(others):
                pwls[other] = constant(levels, bool(state >> bit & 1))
            values = bench.run([name for name, _, _ in windows], pin=pin, pwls=pwls, tstop_ns=stop, step_ns=step,
                               windows=windows)
            for edge, sign in (("rise", -1), ("fall", 1)):
                band_pf = [sign * values[f"band_{edge}_{index}"] / (levels.vdd * (high - low)) * 1e12
                           for index, (low, high) in enumerate(zip(edges[edge], edges[edge][1:]))]
                found[edge].append([weighted(band_pf, edges[edge], share) for share in shares[edge]])
        result[pin] = {}
        for edge in ("rise", "fall"):
            picked = [worst([state[index] for state in found[edge]])[1] for index in range(len(shares[edge]))]
            if min(picked) <= 0:
                raise BenchError(f"{bench.cell}/{pin}: {edge} capacitance up to a crossing is not positive: "
                                 f"{picked}")
            result[pin][edge] = picked
    return result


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

    def __init__(self, root, corner, cell, deck, cache=True):
        self.bench  = Bench(root, corner, cell, deck, cache)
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

    def __init__(self, root, corner, cell, cache=True):
        super().__init__(root, corner, cell, "recovery.sp", cache)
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

    def __init__(self, root, corner, cell, cache=True):
        super().__init__(root, corner, cell, "removal.sp", cache)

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
            "stats": _stats(bench.bench, started, len(clock_slews) * len(clear_slews))}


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
