# ------------------------------------------------------------------------------
# tables.py  delay, slew and pin capacitance tables
# ------------------------------------------------------------------------------

import math
import time

from .bench import EDGE_NS, Bench, BenchError, RowSessions, Wave, constant, settle_ns, stats
from .liberty import lookup
from .search import worst

# capacitance benches
CAP_SLEW_NS   = 0.1
# band of the ramp over which the crossing capacitance takes one charge, in shares of the swing
BAND_SHARE    = 0.05

# table rows a session holds
ROW_SESSIONS  = 1

# points added between delay and slew entries
REFINE_ROUNDS = 2
REFINE_SHARE  = 0.5
ARC_PCT       = 5.0
ARC_PS        = 2.0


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

def arc_table(root, corner, cell, deck, related, measures, cache=True, rows=ROW_SESSIONS, index=None):
    """Delay and slew tables of one arc, refined between points, a session to each row's worth.

    The index is the kit's unless given.
    """
    started = time.monotonic()
    first = Bench(root, corner, cell, deck, cache)
    slews, loads = index or first.kit.index_values(cell, first.spec[related])
    benches = RowSessions(first, lambda: Bench(root, corner, cell, deck, cache, kit=first.kit), rows * len(loads))
    notes = {}
    measure = measures(benches, notes)

    def point(slew, load):
        benches.next()
        return measure(slew, load)

    try:
        xs, ys, tables = refine(point, slews, loads)
    finally:
        benches.close()
    return {"cell": benches.cell, "related_pin": benches.spec[related], "pin": benches.spec["output"],
            "index_1": xs, "index_2": ys, "tables": tables, "notes": notes,
            "stats": stats(benches, started, len(xs) * len(ys))}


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


def delay_table(root, corner, cell, cache=True, rows=ROW_SESSIONS, index=None):
    return arc_table(root, corner, cell, "delay.sp", "input", _buffer, cache, rows, index)


def clk_to_q_table(root, corner, cell, cache=True):
    return arc_table(root, corner, cell, "clk_to_q.sp", "clock", _clock_to_output, cache)


def clear_table(root, corner, cell, cache=True):
    return arc_table(root, corner, cell, "clear.sp", "clear", _clear, cache)


# ------------------------------------------------------------------------------
# pin capacitance
# ------------------------------------------------------------------------------

def pin_caps(root, corner, cell, cache=True, spec=None, setting=None):
    """Charge over swing of each input, worst over the other inputs' levels."""
    started = time.monotonic()
    bench = Bench(root, corner, cell, "pin_cap.sp", cache, spec=spec, setting=setting)
    levels = bench.levels
    result = {}
    try:
        _charges(bench, levels, result)
    finally:
        bench.close()
    return {"cell": bench.cell, "pins": result, "stats": stats(bench, started, len(result))}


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


def crossing_caps(root, corner, cell, cache=True, spec=None, slew_ns=CAP_SLEW_NS, pins=None, setting=None):
    """Capacitance of each input up to each output crossing of each edge, in pF, driven by a ramp of
    the given slew, worst over the other inputs' levels; of the given pins, or of every input.

    The charge of each band of the ramp is weighted by the time a resistive drive takes to cross
    that band, so that a linear capacitor in its place reaches the crossing when the pin does
    behind the same resistance: a pin whose charge comes late in the swing counts for more at the
    upper slew crossing than its charge over the swing.
    """
    started = time.monotonic()
    bench = Bench(root, corner, cell, "crossing_cap.sp", cache, spec=spec, setting=setting)
    try:
        unknown = sorted(set(pins or ()) - set(bench.inputs))
        if unknown:
            raise BenchError(f"{bench.cell} has no input {', '.join(unknown)}")
        result = _crossing_charges(bench, bench.levels, slew_ns, pins)
    finally:
        bench.close()
    return {"cell": bench.cell, "pins": result, "shares": crossing_shares(bench.levels),
            "stats": stats(bench, started, len(result))}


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

