# ------------------------------------------------------------------------------
# test_pulses.py  held-state rule, width searches and pulse tables
# ------------------------------------------------------------------------------

import jinja2
import pytest
from conftest import CASES, FLOP, ROOT, CountingStandIn, measures, ngspice_batch
from liberty.parser import parse_liberty

from udspine import liberty, pulses
from udspine.bench import BenchError
from udspine.liberty import LibertyError, lookup_1d
from udspine.pulses import PulseError, binding, held_state, least_width
from udspine.search import RESOLUTION_NS, SearchError, delay_within

VDD  = 1.8
BAND = 0.18
CASE = CASES / "pulse_widths_tt.lib"

# ------------------------------------------------------------------------------
# held-state rule
# ------------------------------------------------------------------------------

def test_clear_that_returns_meets_the_delay_rule_and_fails():
    # a 140 ps RESET_B pulse with CLK low clears Q on time, and Q then returns to one
    assert delay_within(0.1608, 0.1599, 10)
    assert not held_state(0.1608, 0.1599, 1.8, False, VDD, 10)


@pytest.mark.parametrize("rising, inside, outside", [(False, BAND - 1e-9, BAND + 1e-9),
                                                     (True, VDD - BAND + 1e-9, VDD - BAND - 1e-9)])
def test_just_inside_both_limits_and_just_past_each(rising, inside, outside):
    on_time, late = 0.3 * 1.1 - 1e-9, 0.3 * 1.1 + 1e-9
    assert held_state(on_time, 0.3, inside, rising, VDD, 10)
    assert not held_state(late, 0.3, inside, rising, VDD, 10)
    assert not held_state(on_time, 0.3, outside, rising, VDD, 10)


def test_no_output_edge_fails():
    assert not held_state(None, 0.3, 0.0, False, VDD, 10)


@pytest.mark.parametrize("delay, undisturbed, extreme", [(0.3, 0.3, None), (0.3, None, 0.0), (None, 0.3, None)])
def test_missing_value_raises(delay, undisturbed, extreme):
    with pytest.raises(SearchError):
        held_state(delay, undisturbed, extreme, False, VDD, 10)


# ------------------------------------------------------------------------------
# worst over states
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("widths, expected", [
    ({"CLK low": 0.1814, "CLK high": 0.3029}, ("CLK high", 0.3029)),
    ({"CLK high": 0.3029, "CLK low": 0.1814}, ("CLK high", 0.3029)),
    ({"CLK low": 0.3029, "CLK high": 0.1814}, ("CLK low", 0.3029)),
    ({"Q rising": 0.1617, "Q falling": 0.1295}, ("Q rising", 0.1617)),
    ({"Q falling": 0.2376, "Q rising": 0.1967}, ("Q falling", 0.2376)),
])
def test_greatest_width_binds_in_both_orders(widths, expected):
    assert binding(widths) == expected


def test_missing_state_width_raises():
    with pytest.raises(SearchError):
        binding({"CLK low": 0.18, "CLK high": None})
    with pytest.raises(SearchError):
        binding({})


# ------------------------------------------------------------------------------
# lookup
# ------------------------------------------------------------------------------

INDEX  = [0.01, 0.05, 0.2, 1.5]
VALUES = [0.16, 0.17, 0.25, 2.5]


def test_lookup_off_the_grid_and_in_the_last_interval():
    assert lookup_1d(INDEX, VALUES, 0.03) == pytest.approx(0.165, abs=1e-12)
    assert lookup_1d(INDEX, VALUES, 0.125) == pytest.approx(0.21, abs=1e-12)
    assert lookup_1d(INDEX, VALUES, 0.85) == pytest.approx(1.375, abs=1e-12)
    assert lookup_1d(INDEX, VALUES, 0.2) == pytest.approx(0.25, abs=1e-12)
    assert lookup_1d(INDEX, VALUES, 2.0) == pytest.approx(2.5 + 0.5 * 2.25 / 1.3, abs=1e-12)


def test_lookup_of_a_garbled_table_raises():
    with pytest.raises(LibertyError):
        lookup_1d(INDEX, VALUES[:-1], 0.1)
    with pytest.raises(LibertyError):
        lookup_1d([0.01], [0.16], 0.1)
    with pytest.raises(LibertyError):
        lookup_1d(INDEX, [0.16, None, 0.25, 2.5], 0.1)


# ------------------------------------------------------------------------------
# width search
# ------------------------------------------------------------------------------

def counting(threshold, tried):
    def passes(width):
        tried.append(width)
        return width >= threshold
    return passes


@pytest.mark.parametrize("centre", [None, 0.150, 0.195, 0.250, 0.400])
def test_least_width_lands_within_the_resolution(centre):
    tried = []
    value, at_floor, _ = least_width(counting(0.2003, tried), 0.0167, centre)
    assert 0.2003 <= value <= 0.2003 + RESOLUTION_NS and not at_floor
    assert min(tried) >= 0.0167


def test_pass_at_the_floor_is_the_floor():
    tried = []
    assert least_width(counting(0.1, tried), 0.4705, 0.47)[:2] == (0.4705, True)
    assert least_width(counting(0.1, tried), 0.4705)[:2] == (0.4705, True)
    assert min(tried) == 0.4705


def test_just_past_the_floor_is_searched():
    value, at_floor, _ = least_width(counting(0.4705 + 0.002, []), 0.4705, 0.48)
    assert not at_floor and value == pytest.approx(0.4725, abs=RESOLUTION_NS)


def test_no_pass_within_the_widenings_raises():
    with pytest.raises(SearchError, match="no pass"):
        least_width(counting(5.0, []), 0.0167, 0.2, 0.001)


# ------------------------------------------------------------------------------
# tables from a stand-in bench
# ------------------------------------------------------------------------------

class PulseStandIn(CountingStandIn):
    """Pulse bench stand-in whose states pass at and above made-up widths, counting its runs."""

    pin    = "CLK"
    high   = True
    states = ("Q rising", "Q falling")

    def __init__(self, widths):
        super().__init__()
        self.widths = widths

    def floor(self, slew):
        return slew / 0.6

    def passes(self, width, state, slew):
        self.calls += 1
        return width >= self.widths[state](slew)


SLEWS = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]


def test_table_takes_the_worst_state_and_marks_the_floor():
    bench = PulseStandIn({"Q rising": lambda slew: 0.16 + 0.2 * slew, "Q falling": lambda slew: 0.19 - 0.1 * slew})
    slews, table = pulses.search_table(bench, SLEWS, refined=False)
    assert slews == SLEWS
    assert [table["binding"][slew] for slew in SLEWS] == ["Q falling", "Q falling", "Q falling", "Q rising",
                                                         "Q rising", "Q rising", "Q rising"]
    assert [table["floor"][slew] for slew in SLEWS] == [False] * 3 + [True] * 4
    for slew in SLEWS:
        expected = max(0.16 + 0.2 * slew, 0.19 - 0.1 * slew, slew / 0.6)
        assert expected <= table["found"][slew] <= expected + RESOLUTION_NS


def test_refinement_adds_where_the_midpoint_errs_only():
    # only the interval that holds the knee at 0.08 ns errs at its midpoint
    knee = lambda slew: 0.16 + max(0.0, slew - 0.08) * 0.35
    bench = PulseStandIn({"Q rising": knee, "Q falling": lambda slew: 0.1})
    slews, table = pulses.search_table(bench, SLEWS[:4], refined=True)
    first = {(entry["low"], entry["high"]): entry for entry in table["between"]}
    assert not first[(SLEWS[0], SLEWS[1])]["added"] and not first[(SLEWS[1], SLEWS[2])]["added"]
    assert first[(SLEWS[2], SLEWS[3])]["added"]
    assert 0.5 * (SLEWS[2] + SLEWS[3]) in slews and len(slews) > 4


def test_prediction_missed_past_its_widenings_is_an_error():
    # the flat points predict the knee's last point 85 ps low, past the 16 ps its bracket reaches
    knee = lambda slew: 0.16 + max(0.0, slew - 0.08) * 2.0
    bench = PulseStandIn({"Q rising": knee, "Q falling": lambda slew: 0.1})
    with pytest.raises(PulseError, match=f"pulse at {SLEWS[3]} ns, Q rising"):
        pulses.search_table(bench, SLEWS[:4], refined=False)


def test_index_that_is_not_rising_fails():
    bench = PulseStandIn({"Q rising": lambda slew: 0.2, "Q falling": lambda slew: 0.2})
    with pytest.raises(PulseError, match="not rising"):
        pulses.search_table(bench, [0.05, 0.01], refined=False)


# ------------------------------------------------------------------------------
# pulse shape
# ------------------------------------------------------------------------------

def test_pulse_at_the_floor_shares_its_rail_point():
    bench = pulses.bench_for(str(ROOT), "tt", FLOP, "CLK", "high")
    assert bench.floor(0.12) == pytest.approx(0.2, abs=1e-12)
    wave = bench.pulse(pulses.Wave(bench.levels), 0.12, bench.floor(0.12))
    times = [time for time, _ in wave.points]
    assert times == sorted(times) and len(set(times)) == len(times)
    assert wave.points[-2] == (pytest.approx(bench.at(0.12) + 0.1), VDD)
    with pytest.raises(BenchError, match="narrower"):
        bench.pulse(pulses.Wave(bench.levels), 0.12, bench.floor(0.12) - 0.001)


def test_unknown_pin_or_level_fails():
    with pytest.raises(PulseError):
        pulses.bench_for(str(ROOT), "tt", FLOP, "D", "high")
    with pytest.raises(PulseError):
        pulses.bench_for(str(ROOT), "tt", FLOP, "RESET_B", "high")


# ------------------------------------------------------------------------------
# written tables
# ------------------------------------------------------------------------------

def test_tables_read_back():
    library = parse_liberty(CASE.read_text())
    clock = liberty.timing_tables(library, FLOP, "CLK")["min_pulse_width"]
    assert set(clock["tables"]) == {"rise_constraint", "fall_constraint"}
    assert clock["related_pin"] == "CLK"
    table = clock["tables"]["fall_constraint"]
    assert table["index_2"] is None and len(table["index_1"]) == len(table["values"]) >= 7


def test_table_of_the_wrong_length_fails():
    text = CASE.read_text()
    first = text.index("values (", text.index("min_pulse_width"))
    garbled = text[:first] + 'values ("0.2, 0.3");' + text[text.index(");", first) + 2:]
    with pytest.raises(LibertyError, match="values on"):
        for pin in ("CLK", "RESET_B"):
            liberty.timing_tables(parse_liberty(garbled), FLOP, pin)


def written_width(library, pin, side, slew):
    table = liberty.timing_tables(library, FLOP, pin)["min_pulse_width"]["tables"][side]
    return lookup_1d(table["index_1"], table["values"], slew)


# ------------------------------------------------------------------------------
# clear pulses in ngspice
# ------------------------------------------------------------------------------

@pytest.mark.spice
def test_short_clears_meet_the_delay_rule_and_fail_the_held_state_rule():
    bench = pulses.bench_for(str(ROOT), "tt", FLOP, "RESET_B", "low")
    try:
        reference = bench.reference("CLK low", 0.01)
        for width in (0.140, 0.160, 0.180):
            values = bench.judged(width, "CLK low", 0.01)
            assert delay_within(values["delay"], reference["delay"], 10), (width, values)
            assert not values["passed"], (width, values)
    finally:
        bench.close()


@pytest.mark.spice
def test_written_clear_width_holds_the_clear_pulse_figures(full_library):
    assert written_width(full_library(), "RESET_B", "fall_constraint", 0.01) >= 0.190


# ------------------------------------------------------------------------------
# CLK high width against a deck of its own
# ------------------------------------------------------------------------------

def clock_high_cases(kit, cases, band_v):
    source = jinja2.Template((CASES / "pulse_clock_high.sp").read_text(), undefined=jinja2.StrictUndefined,
                             keep_trailing_newline=True)
    return source.render(model_file=kit.model_file, section=kit.model_section, netlist=kit.netlist_path(FLOP),
                         temp=kit.temp, vdd=kit.vdd, ports=kit.ports(FLOP), cell=FLOP,
                         load_farad=kit.index_values(FLOP, "CLK")[1][0] * 1e-12, band_v=band_v, cases=cases)


@pytest.mark.spice
def test_clock_high_width_against_a_deck_of_its_own(full_library, kit, tmp_path):
    written = written_width(full_library(), "CLK", "rise_constraint", 0.01)

    # a 0.01 ns slew is a 16.7 ps ramp from rail to rail, crossing half swing at its middle
    ramp, crossing, vdd = 0.01 / 0.6, 3.0, kit.vdd
    band_v = 0.9 * vdd

    def case(name, width, from_ns=None):
        points = [(0, 0), (0.5, 0), (0.51, vdd), (1.0, vdd), (1.01, 0), (crossing - ramp / 2, 0),
                  (crossing + ramp / 2, vdd), (crossing + width - ramp / 2, vdd), (crossing + width + ramp / 2, 0)]
        stop = crossing + width + 3.0
        return {"name": name, "clock": " ".join(f"{time * 1e-9:.12e} {volts}" for time, volts in points),
                "stop_ns": f"{stop:.6f}", "from_ns": f"{stop - 1.0 if from_ns is None else from_ns:.6f}"}

    # undisturbed capture
    folder = tmp_path / "undisturbed"
    folder.mkdir()
    lines, tail = ngspice_batch(folder, clock_high_cases(kit, [case("long", 2.0)], band_v))
    found = measures(lines, ("delay_long", "settle_long"), 1e9)
    assert set(found) == {"delay_long", "settle_long"}, tail
    assert measures(lines, ("low_long",))["low_long"] >= band_v, tail
    delay, opens = found["delay_long"], crossing + found["settle_long"] + 0.1 * found["delay_long"]

    # 1 ps either side of the written width
    folder = tmp_path / "edges"
    folder.mkdir()
    lines, tail = ngspice_batch(folder, clock_high_cases(
        kit, [case("wider", written + 0.001, opens), case("narrower", written - 0.001, opens)], band_v))
    delays = measures(lines, ("delay_wider", "delay_narrower"), 1e9)
    lows = measures(lines, ("low_wider", "low_narrower"))
    assert set(lows) == {"low_wider", "low_narrower"}, tail

    def passes(name):
        return delays.get(f"delay_{name}", float("inf")) <= 1.1 * delay and lows[f"low_{name}"] >= band_v

    assert passes("wider"), (written, delays, lows)
    assert not passes("narrower"), (written, delays, lows)
