# ------------------------------------------------------------------------------
# test_worst_picks.py  each worst pick at its call site, both orders
# ------------------------------------------------------------------------------

from types import SimpleNamespace

import pytest
from conftest import CASES, ConstraintStandIn

from udspine import assembly, bench, cli, constraints, extract, tables, wire
from udspine.bench import BenchError, Levels
from udspine.tables import SIDE_STATES

FLOP = "sky130_fd_sc_hd__dfrtp_1"
PCT = {"slew_derate_from_library": 1.0,
       "slew_lower_threshold_pct_rise": 20.0, "slew_upper_threshold_pct_rise": 80.0,
       "slew_lower_threshold_pct_fall": 20.0, "slew_upper_threshold_pct_fall": 80.0,
       "input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0,
       "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0}
LEVELS = Levels(1.8, PCT)


def final_high(pwl):
    """Level a PWL source holds at its end: the side state it sets."""
    return float(pwl.split()[-1]) > LEVELS.vdd / 2


# ------------------------------------------------------------------------------
# clear arc: side states of CLK and D
# ------------------------------------------------------------------------------

class ClearBench:
    """Stub of the clear deck: fixed delay and slew per side state, in seconds."""

    def __init__(self, delays, slews):
        self.spec, self.levels, self.cell = bench.CELLS[FLOP], LEVELS, FLOP
        self.delays, self.slews = delays, slews

    def run(self, names, pwls, **_):
        state = (int(final_high(pwls[self.spec["clock"]])), int(final_high(pwls[self.spec["data"]])))
        return {"q_before": LEVELS.vdd, "cell_fall": self.delays[state] * 1e-9,
                "fall_transition": self.slews[state] * 1e-9}


def unequal(order):
    values = (0.160, 0.1606, 0.1602, 0.1604)
    values = values if order == "rising" else tuple(reversed(values))
    return dict(zip(SIDE_STATES, values))


@pytest.mark.parametrize("delay_order, slew_order",
                         [("rising", "falling"), ("falling", "rising"), ("rising", "rising")])
def test_clear_writes_the_greatest_side_state(delay_order, slew_order):
    delays, slews = unequal(delay_order), unequal(slew_order)
    notes = {}
    measured = tables._clear(ClearBench(delays, slews), notes)(0.01, 0.0005)
    delay_state = max(delays, key=delays.get)
    slew_state = max(slews, key=slews.get)
    assert measured["cell_fall"] == pytest.approx(delays[delay_state], rel=1e-9)
    assert measured["fall_transition"] == pytest.approx(slews[slew_state], rel=1e-9)
    assert notes["side_states"]["0.01,0.0005"] == (delay_state, slew_state)


def test_clear_side_state_decoder_sees_all_four_states():
    seen = []

    class Recorder(ClearBench):
        def run(self, names, pwls, **kw):
            seen.append((int(final_high(pwls[self.spec["clock"]])), int(final_high(pwls[self.spec["data"]]))))
            return super().run(names, pwls, **kw)

    tables._clear(Recorder(unequal("rising"), unequal("rising")), {})(0.01, 0.0005)
    assert sorted(seen) == sorted(SIDE_STATES)


# ------------------------------------------------------------------------------
# pin capacitance: levels of the other inputs
# ------------------------------------------------------------------------------

class ChargeBench:
    """Stub of the pin-capacitance deck: charge per level of the other inputs."""

    def __init__(self, inputs, capacitance_pf):
        self.inputs, self.cell, self.capacitance_pf = inputs, FLOP, capacitance_pf

    def run(self, names, pin, pwls, **_):
        state = tuple(int(final_high(pwls[other])) for other in self.inputs if other != pin)
        rise_pf, fall_pf = self.capacitance_pf[pin][state]
        return {"charge_rise": -rise_pf * 1e-12 * LEVELS.vdd, "charge_fall": fall_pf * 1e-12 * LEVELS.vdd}


INPUTS = ["CLK", "D", "RESET_B"]


def unequal_states(order):
    """Rising and falling capacitance of every input per level of the other two, greatest at different
    levels, in either order; with the greatest of each."""
    states = [(0, 0), (1, 0), (0, 1), (1, 1)]
    rises = [0.0017, 0.0019, 0.0018, 0.00175]
    falls = [0.0016, 0.00155, 0.00165, 0.0015]
    if order == "falling":
        rises, falls = rises[::-1], falls[::-1]
    return {pin: dict(zip(states, zip(rises, falls))) for pin in INPUTS}, max(rises), max(falls)


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_pin_capacitance_writes_the_greatest_state_of_the_others(order):
    table, rise, fall = unequal_states(order)
    result = {}
    tables._charges(ChargeBench(INPUTS, table), LEVELS, result)
    for pin in INPUTS:
        assert result[pin]["rise_capacitance"] == pytest.approx(rise, rel=1e-9)
        assert result[pin]["fall_capacitance"] == pytest.approx(fall, rel=1e-9)


def test_pin_capacitance_refuses_a_non_positive_charge():
    table = {pin: {state: (0.0017, 0.0016) for state in [(0, 0), (1, 0), (0, 1), (1, 1)]}
             for pin in INPUTS}
    table["D"][(1, 1)] = (0.0017, -0.0001)
    with pytest.raises(BenchError, match="D: charge over swing is not positive"):
        tables._charges(ChargeBench(INPUTS, table), LEVELS, {})


# ------------------------------------------------------------------------------
# capacitance up to each crossing: levels of the other inputs
# ------------------------------------------------------------------------------

class CrossingBench:
    """Stub of the crossing-capacitance deck: one capacitance per edge in every band, per level of the
    other inputs."""

    def __init__(self, inputs, capacitance_pf):
        self.inputs, self.cell, self.capacitance_pf = inputs, FLOP, capacitance_pf

    def run(self, names, pin, pwls, windows, **_):
        state = tuple(int(final_high(pwls[other])) for other in self.inputs if other != pin)
        values = {}
        for name, start, stop in windows:
            edge = name.split("_")[1]
            rise_pf, fall_pf = self.capacitance_pf[pin][state]
            farad = (rise_pf if edge == "rise" else fall_pf) * 1e-12
            # a ramp of 0.1 ns over its 20-80 share sweeps 1.8 V in 1/6 ns
            volts = (stop - start) / (0.1 / 0.6) * LEVELS.vdd
            values[name] = -farad * volts if edge == "rise" else farad * volts
        return values


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_crossing_capacitance_writes_the_greatest_state_of_the_others(order):
    table, rise, fall = unequal_states(order)
    result = tables._crossing_charges(CrossingBench(INPUTS, table), LEVELS, 0.1)
    for pin in INPUTS:
        assert result[pin]["rise"] == pytest.approx([rise] * 3, rel=1e-6)
        assert result[pin]["fall"] == pytest.approx([fall] * 3, rel=1e-6)


def test_crossing_capacitance_refuses_a_non_positive_charge():
    table = {pin: {state: (0.0017, 0.0016) for state in [(0, 0), (1, 0), (0, 1), (1, 1)]}
             for pin in INPUTS}
    for state in table["D"]:
        table["D"][state] = (0.0017, -0.0001)
    with pytest.raises(BenchError, match="D: fall capacitance up to a crossing is not positive"):
        tables._crossing_charges(CrossingBench(INPUTS, table), LEVELS, 0.1)


# ------------------------------------------------------------------------------
# max_capacitance: the least largest load over the arcs
# ------------------------------------------------------------------------------

def arc(related, loads):
    return {"cell": FLOP, "related_pin": related, "pin": "Q", "index_1": [0.01, 1.5], "index_2": loads,
            "tables": {}}


@pytest.mark.parametrize("clock_last, clear_last", [(0.17, 0.18), (0.18, 0.17)])
def test_max_capacitance_is_the_least_last_load(clock_last, clear_last):
    kit = SimpleNamespace(size_um=lambda cell: (9.2, 2.72), header={"default_max_transition": "1.5"},
                          degrade_pct=lambda cell: 10.0)
    results = [{"cell": FLOP, "pins": {}}, arc("CLK", [0.0005, clock_last]), arc("RESET_B", [0.0005, clear_last])]
    record = assembly.assemble(kit, [FLOP], results)[0]
    assert record["max_capacitance"] == min(clock_last, clear_last)


# ------------------------------------------------------------------------------
# recovery and removal: the worst midpoint error over three lines
# ------------------------------------------------------------------------------

def made_up_table(found):
    return {"found": found, "middles": dict(found), "steps": {}, "checked": [], "lines": {},
            "predictor": constraints.Predictor()}


@pytest.mark.parametrize("errors_ns", [(0.0005, 0.0013, 0.0009), (0.0009, 0.0013, 0.0005)])
def test_midpoint_check_keeps_the_greatest_error(monkeypatch, errors_ns):
    clock_slews, clear_slews = [0.1, 0.3], [0.1, 0.5, 0.9]
    found = {(x, y): 0.2 for x in clock_slews for y in clear_slews}
    off = dict(zip(clear_slews, errors_ns))

    def search_point(bench, kind, clock_slew, clear_slew, seed, centred=False):
        value = 0.2 + (off[clear_slew] if clock_slew == 0.2 else 0.0)
        return value, value

    monkeypatch.setattr(constraints, "_search_point", search_point)
    table = made_up_table(found)
    add_clock, add_clear = constraints._check_between(SimpleNamespace(point=lambda: None, sessions=SimpleNamespace(steps=0)), clock_slews,
                                                      clear_slews, table, "neighbour")
    checked = table["checked"]
    along_clock = [entry for entry in checked if entry["axis"] == 0]
    assert along_clock == [{"axis": 0, "low": 0.1, "high": 0.3, "added": False, "error_ps": 1.3}]
    assert add_clock == set() and add_clear == set()


@pytest.mark.parametrize("first, second", [(0.0014, 0.0016), (0.0016, 0.0014)])
def test_midpoint_check_adds_the_interval_when_the_greatest_is_past_the_share(monkeypatch, first, second):
    clock_slews, clear_slews = [0.1, 0.3], [0.1, 0.5, 0.9]
    found = {(x, y): 0.2 for x in clock_slews for y in clear_slews}
    off = {0.1: first, 0.5: 0.0, 0.9: second}

    def search_point(bench, kind, clock_slew, clear_slew, seed, centred=False):
        value = 0.2 + (off[clear_slew] if clock_slew == 0.2 else 0.0)
        return value, value

    monkeypatch.setattr(constraints, "_search_point", search_point)
    add_clock, _ = constraints._check_between(SimpleNamespace(point=lambda: None, sessions=SimpleNamespace(steps=0)), clock_slews, clear_slews,
                                              made_up_table(found), "neighbour")
    assert constraints.CONSTRAINT_SHARE * constraints.CONSTRAINT_LIMIT_PS == 1.5
    assert add_clock == {0.2}


def midpoint_bench(off):
    """A constraint of 0.2 ns, off by a given amount at the midpoints of CLK 0.1 to 0.3 ns."""
    return ConstraintStandIn(lambda clock_slew, clear_slew:
                             0.2 + (off.get(clear_slew, 0.0) if clock_slew == 0.2 else 0.0))


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("first, second", [(0.0012, 0.0019), (0.0019, 0.0012)])
def test_tested_midpoint_past_the_share_adds_its_interval(first, second, sign):
    clock_slews, clear_slews = [0.1, 0.3], [0.1, 0.5, 0.9]
    found = {(x, y): 0.2 for x in clock_slews for y in clear_slews}
    off = {0.1: sign * first, 0.9: sign * second}
    bench = midpoint_bench(off)
    table = made_up_table(found)
    add_clock, add_clear = constraints._check_between(bench, clock_slews, clear_slews, table, "predicted")
    assert add_clock == {0.2} and add_clear == set()
    entry = next(entry for entry in table["checked"] if entry["axis"] == 0)
    assert entry["added"] and entry["error_ps"] is None

    # lines after the first past the share are not tested, and a midpoint that passes below the
    # share is past it after one run; the clear intervals take two lines each
    past = 2 if sign > 0 else 1
    assert bench.calls == (past if first > second else 2 + 2 + past) + 2 * 2 * 2

    # the error comes from the new line once it is searched
    for y in clear_slews:
        found[(0.2, y)] = 0.2 + off.get(y, 0.0)
    constraints._added_errors(table)
    assert entry["error_ps"] == pytest.approx(1.9)


def test_tested_midpoint_within_the_share_costs_two_transients():
    clock_slews, clear_slews = [0.1, 0.3], [0.1, 0.5, 0.9]
    found = {(x, y): 0.2 for x in clock_slews for y in clear_slews}
    bench = midpoint_bench({0.1: 0.0014, 0.9: -0.0014})
    table = made_up_table(found)
    add_clock, add_clear = constraints._check_between(bench, clock_slews, clear_slews, table, "predicted")
    assert add_clock == set() and add_clear == set()
    assert all(entry["error_ps"] is None and not entry["added"] for entry in table["checked"])
    assert bench.calls == 2 * (3 + 2 * 2)


# ------------------------------------------------------------------------------
# reports: worst midpoint error and worst table difference
# ------------------------------------------------------------------------------

def made_up_result(errors, longest_s=1.0):
    return {"cell": FLOP, "kind": "recovery", "values": [[0.1]], "steps": {"0.01,0.01": 9},
            "between": [{"error_ps": error, "added": error is not None and error > 1.5} for error in errors],
            "index_1": [0.01], "index_2": [0.01],
            "stats": {"points": 1, "steps": 9, "search_steps": 7, "simulated": 9, "seconds": 1, "sessions": 1,
                      "longest_session_s": longest_s}}


@pytest.mark.parametrize("errors", [(1.6, 2.6, None), (None, 2.6, 1.6)])
def test_cell_report_prints_the_worst_midpoint_error(tmp_path, errors):
    text = assembly.report(SimpleNamespace(corner="tt"), [], [made_up_result(errors)], "udspine lib", tmp_path, 1.0)
    assert "| 3 | 2 | 2.60 |" in text


def test_cell_report_without_a_searched_midpoint_says_so(tmp_path):
    text = assembly.report(SimpleNamespace(corner="tt"), [], [made_up_result((None, None))], "udspine lib", tmp_path, 1.0)
    assert "| 2 | 0 | none searched |" in text


@pytest.mark.parametrize("longest", [(3.5, 7.25), (7.25, 3.5)])
def test_cell_report_names_the_longest_session(tmp_path, longest):
    results = [made_up_result((), seconds) for seconds in longest]
    results[longest.index(7.25)]["kind"] = "removal"
    text = assembly.report(SimpleNamespace(corner="tt"), [], results, "udspine lib", tmp_path, 1.0)
    assert "The longest session ran 7.2 s, in the removal table" in text


@pytest.mark.parametrize("sign", [1, -1])
def test_bench_report_prints_the_worst_difference(sign):
    stats = {"points": 4, "steps": 40, "search_steps": 30, "seconds": 4.0, "longest_session_s": 2.0}
    plain = {"index_1": [0.1, 0.2], "index_2": [0.1, 0.2], "values": [[0.1, 0.2], [0.3, 0.4]], "stats": stats}
    deltas = [[0.0005, -0.0021 * sign], [0.0012 * sign, 0.0]]
    moved = {**plain, "values": [[v + d for v, d in zip(row, drow)] for row, drow in zip(plain["values"], deltas)],
             "predicted_error_ps": {"extrapolated": 1.2}}
    tables = {(kind, method): (plain if method == "plain" else moved)
              for kind in cli.BENCH_KINDS for method in constraints.METHODS}
    text = cli.bench_report(tables, FLOP, "udspine bench", "no commit")
    assert text.count("| 2.10 |") == 2 * (len(constraints.METHODS) - 1)
    assert "| 0.00 |" in text


# ------------------------------------------------------------------------------
# spine extraction: in-cell resistance, nearest coupling node, via landing
# ------------------------------------------------------------------------------

NETS  = {"driver": ["driver", "tap1", "tap2"], "north": ["north", "north1", "north2"]}
CELLS = {"driver": {"total": 0.4e-15, "to": {}}, "tap1": {"total": 0.5e-15, "to": {}},
         "tap2": {"total": 0.5e-15, "to": {}}}


@pytest.mark.parametrize("swap", [False, True])
@pytest.mark.parametrize("reverse", [False, True])
def test_in_cell_resistance_is_the_greatest_and_nodes_the_nearest(tmp_path, swap, reverse):
    text = (CASES / "spine_row.res.ext").read_text()
    if swap:
        text = text.replace('"driver.t1" 100', '"driver.t1" 150').replace('"driver.t2" 150', '"driver.t2" 100')
    lines = text.splitlines()
    if reverse:
        head = [line for line in lines if line.startswith(("#", "scale"))]
        lines = head + [line for line in lines if line not in head][::-1]
    (tmp_path / "flat.res.ext").write_text("\n".join(lines) + "\n")
    (tmp_path / "flat.ext").write_text((CASES / "spine_row.ext").read_text())
    spine = extract.read_spine(tmp_path, NETS, CELLS, "ngspice()")["driver"]
    assert spine["in_cell_ohm"]["tap2"] == pytest.approx(159.3)
    targets = {node: other for node, other, farad in spine["network"].capacitors if other != "0"}
    assert targets == {"driver_n0": "north", "driver_n1": "north1", "driver_n2": "north2"}


class PinKit:
    """Stand-in kit with one li1 pin of two rectangles and no met1."""

    def __init__(self, rects):
        self.rects = rects

    def pin_rects(self, cell, pin):
        return {"li1": self.rects}

    def shapes(self, cell):
        return {}

    def rules(self, layer):
        return {"width_um": 0.14, "spacing_um": 0.14}


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("off_track, expected_x", [
    ((0.0, 0.0, 0.4, 0.4), 2.2),      # the on-track rectangle is the largest: its centre
    ((0.0, 0.0, 0.6, 0.6), 2.085),    # the off-track one is: the on-track point nearest its centre
])
def test_landing_takes_the_point_nearest_the_track(order, off_track, expected_x):
    rects = [off_track, (2.0, 1.1, 2.4, 1.6)][::order]
    spot = wire.landing(PinKit(rects), "cell", "A", "met2", 1.3)
    assert (spot.x_um, spot.y_um) == (pytest.approx(expected_x), pytest.approx(1.3))


# ------------------------------------------------------------------------------
# worst estimate error per key
# ------------------------------------------------------------------------------

def _estimated(figure, estimate_ns, direct_ns, point):
    return {"figure": figure, "kind": figure.split("_")[0], "taps": 8, "point": point,
            "estimate": {"value": estimate_ns}, "direct": {"value": direct_ns}}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_estimate_error_is_the_largest_in_either_order(order):
    from udspine import macro
    from udspine.checks import macro as macro_check

    results = [_estimated("recovery_rising RESET_B rise", -0.100, -0.103, (0.1, 0.1)),
               _estimated("recovery_rising RESET_B rise", -0.090, -0.112, (0.35, 0.7)),
               _estimated("removal_rising RESET_B rise", 0.231, 0.246, (0.1, 0.1))][::order]
    worst = macro.figure_errors(results)
    assert worst[("recovery_rising RESET_B rise", 8)][0] == pytest.approx(22.0)
    assert worst[("recovery_rising RESET_B rise", 8)][1] == (0.35, 0.7)
    assert worst[("removal_rising RESET_B rise", 8)][0] == pytest.approx(-15.0)
    kinds = macro_check.estimate_errors(results)
    assert kinds[("recovery", 8)] == (pytest.approx(22.0), "recovery_rising RESET_B rise", (0.35, 0.7))


def test_equal_estimate_errors_keep_the_first():
    from udspine import macro

    results = [_estimated("setup_rising D_NEAR rise", 0.010, 0.008, (0.1, 0.1)),
               _estimated("setup_rising D_NEAR rise", 0.006, 0.008, (0.35, 0.7))]
    assert macro.figure_errors(results)[("setup_rising D_NEAR rise", 8)][1] == (0.1, 0.1)
    assert macro.figure_errors(results[::-1])[("setup_rising D_NEAR rise", 8)][1] == (0.35, 0.7)
