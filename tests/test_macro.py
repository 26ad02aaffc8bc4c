# ------------------------------------------------------------------------------
# test_macro.py  macro-pin rules, worst picks and the macro row
# ------------------------------------------------------------------------------

import re

import pytest
from conftest import CASES
from test_waves import levels

from udspine import layout
from udspine.checks.macro import misses, search_notes, windows
from udspine.macro import (Figure, MacroError, Outcomes, Plan, Recovery, Verdict, greatest_over_taps, half_width_ns,
                           pair_named, pair_of, read_errors, search_direct)
from udspine.row import MacroRow, RowError, read_pair
from udspine.search import SearchError

PAIR   = CASES / "macro_pair.sp"
PREFIX = "reset_b_"
TAPS   = 8


# ------------------------------------------------------------------------------
# pair networks
# ------------------------------------------------------------------------------

def broken(tmp_path, old, new):
    """A copy of the hand-written pair network with one line changed."""
    text = PAIR.read_text()
    assert old in text
    path = tmp_path / "network.sp"
    path.write_text(text.replace(old, new, 1))
    return path


def test_pair_network_reads_with_both_nets():
    text, nets = read_pair(PAIR, TAPS, PREFIX)
    assert text == PAIR.read_text()
    assert set(nets) == {"driver", f"{PREFIX}driver"}
    assert set(nets["driver"].taps) == {"driver"} | {f"tap{index}" for index in range(1, TAPS + 1)}
    assert set(nets[f"{PREFIX}driver"].taps) == ({f"{PREFIX}driver"}
                                                 | {f"{PREFIX}tap{index}" for index in range(1, TAPS + 1)})


def test_pair_network_without_a_tap_label(tmp_path):
    path = broken(tmp_path, " tap2 tap3 tap4 ", " tap2 tap4 ")
    with pytest.raises(RowError, match=re.escape(str(path))) as error:
        read_pair(path, TAPS, PREFIX)
    assert "tap3" in str(error.value)


def test_pair_network_of_another_tap_count(tmp_path):
    path = tmp_path / "network.sp"
    path.write_text(PAIR.read_text())
    with pytest.raises(RowError, match=re.escape(str(path))) as error:
        read_pair(path, 64, PREFIX)
    assert "64" in str(error.value)


def test_pair_network_with_a_garbled_element(tmp_path):
    path = broken(tmp_path, "r3 tap2 tap3 8.1", "r3 tap2 tap3 eight")
    with pytest.raises(RowError, match=re.escape(str(path))):
        read_pair(path, TAPS, PREFIX)


def test_macro_row_of_the_pair(kit):
    row = MacroRow(kit, pair_of(kit, TAPS), PAIR)
    assert (row.taps, row.pin, row.prefix) == (TAPS, "RESET_B", PREFIX)
    assert set(row.nets) == {"driver", f"{PREFIX}driver"}


def test_macro_row_refuses_a_single_spine(kit):
    single = layout.SpineLayout(pair_of(kit, TAPS).spine, variant=kit.variant)
    with pytest.raises(RowError, match="single spine"):
        MacroRow(kit, single, PAIR)


# ------------------------------------------------------------------------------
# delay rule at the macro clock pin
# ------------------------------------------------------------------------------

# the tap's delay from the macro clock pin, and the bare cell's from its own CLK
MACRO_DELAY_NS = 0.470
BARE_DELAY_NS  = 0.320


def recovery_step():
    plan = Plan(levels(), {"CLK": 0.1, "RESET_B": 0.1}, TAPS, 10, "RESET_B")
    case = Recovery(plan, Figure("recovery", "RESET_B", "rise"))
    return case, case.step(0.05)


def judged(delay_ns, reference_ns=MACRO_DELAY_NS, tap=TAPS):
    case, step = recovery_step()
    cross = None if delay_ns is None else step.at + delay_ns
    return case.judge(tap, {"cross": cross}, {tap: {"delay": reference_ns, "settle": reference_ns + 0.05}}, step)


@pytest.mark.parametrize("delay_ns, passed", [(0.516, True), (0.518, False), (0.505, True), (0.470, True)])
def test_push_out_of_the_macro_delay(delay_ns, passed):
    verdict = judged(delay_ns)
    assert verdict.passed is passed
    assert (verdict.score <= 1) is passed


def test_allowance_is_the_macro_delay():
    # 185 ps past the bare cell's delay is far outside its 32 ps allowance, and still inside the macro's
    assert judged(0.505).passed
    assert not judged(0.505, BARE_DELAY_NS).passed


def test_missing_crossing_fails():
    verdict = judged(None)
    assert not verdict.passed
    assert verdict.score == float("inf")
    assert verdict.note


def test_step_crosses_at_the_macro_clock():
    case, step = recovery_step()
    rising = [time for time, volts in step.waves["CLK"].points if volts > 0]
    ramp = case.plan.ramp("CLK")
    assert step.at == pytest.approx(rising[0] - ramp / 2, abs=1e-12)


# ------------------------------------------------------------------------------
# greatest over taps
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values, tap, value", [
    ({1: -0.105, 8: -0.100}, 8, -0.100),
    ({8: -0.100, 1: -0.105}, 8, -0.100),
    ({1: 0.231, 8: 0.228}, 1, 0.231),
    ({8: 0.228, 1: 0.231}, 1, 0.231),
])
def test_greatest_over_taps_in_both_orders(values, tap, value):
    assert greatest_over_taps(values) == (tap, value)


@pytest.mark.parametrize("values", [{}, {1: 0.231, 8: None}])
def test_greatest_over_taps_needs_every_value(values):
    with pytest.raises(SearchError):
        greatest_over_taps(values)


# ------------------------------------------------------------------------------
# binding tap
# ------------------------------------------------------------------------------

class LeastValues:
    """Engine and case stand-in whose every tap passes at and above a least value of its own."""

    def __init__(self, least):
        self.least = least
        self.taps  = list(least)

    def reference_step(self):
        return None

    def step(self, value, reference=None):
        return value

    def measure(self, step):
        return {tap: {"value": step} for tap in self.taps}

    def judge(self, tap, values, reference, step):
        return Verdict(values["value"] >= self.least[tap], self.least[tap] - values["value"])


@pytest.mark.parametrize("least, tap", [({1: 0.10, 8: 0.12}, 8), ({1: 0.12, 8: 0.10}, 1),
                                        ({8: 0.12, 1: 0.10}, 8)])
def test_tap_failing_at_the_greatest_value_binds(least, tap):
    stand_in = LeastValues(least)
    outcomes = Outcomes(stand_in, stand_in)
    assert not outcomes.passes(0.09)
    assert not outcomes.passes(0.11)
    assert outcomes.passes(0.13)
    assert outcomes.binding() == tap


@pytest.mark.parametrize("scores, tap", [({1: 1.02, 8: 1.07}, 8), ({8: 1.07, 1: 1.02}, 8),
                                         ({1: 1.07, 8: 1.02}, 1), ({8: 1.02, 1: 1.07}, 1)])
def test_greater_score_binds_at_the_same_value(scores, tap):
    outcomes = Outcomes(None, None)
    outcomes.failing = {0.11: scores, 0.09: {1: 3.0, 8: 3.0, 4: 5.0}}
    assert outcomes.binding() == tap


def test_nothing_failing_binds_no_tap():
    stand_in = LeastValues({1: 0.10, 8: 0.12})
    outcomes = Outcomes(stand_in, stand_in)
    assert outcomes.passes(0.13)
    assert outcomes.binding() is None


# ------------------------------------------------------------------------------
# recovery and removal windows
# ------------------------------------------------------------------------------

MACRO = "met2_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10_pair_RESET_B_buf_2"


def found(kind, value_ns):
    return {"kind": kind, "pin": "RESET_B", "side": "rise", "macro": MACRO, "point": [0.1, 0.1],
            "direct": {"value": value_ns}}


def test_positive_window():
    results = [found("recovery", -0.0967), found("removal", 0.2462)]
    rows = windows(results)
    assert len(rows) == 1
    assert rows[0]["pair"] == ("recovery", "removal")
    assert rows[0]["window_ns"] == pytest.approx(0.1495, abs=1e-9)
    assert misses(results) == []


def test_closed_window_is_a_miss():
    missed = misses([found("recovery", -0.0967), found("removal", 0.090)])
    assert len(missed) == 1
    assert MACRO in missed[0]
    assert "-6.7 ps" in missed[0]


def test_recovery_alone_has_no_window():
    assert windows([found("recovery", -0.0967)]) == []


def test_triangle_note_of_the_estimate_is_reported():
    result = {"figure": "min_pulse_width CLK high",
              "direct": {"cases": {"Q rising": {"value": 0.3991, "note": ""}}},
              "estimate": {"taps": {64: {"cases": {"Q rising": {"value": 0.3574,
                                                                "note": "a triangle at tap64, peaking at 1.270 V"}}},
                                    1: {"cases": {"Q rising": {"value": None, "passes_at": 0.3574}}}}}}
    assert search_notes(result) == ["- min_pulse_width CLK high, estimate at tap64, Q rising: "
                                    "a triangle at tap64, peaking at 1.270 V"]


def test_no_note_gives_no_line():
    result = {"figure": "recovery_rising RESET_B rise", "direct": {"cases": {"recovery": {"note": ""}}},
              "estimate": {"taps": {8: {"cases": {"recovery": {"note": ""}}}}}}
    assert search_notes(result) == []


# ------------------------------------------------------------------------------
# pair names
# ------------------------------------------------------------------------------

def test_pair_name_round_trips(kit):
    name = pair_of(kit, TAPS).name
    assert pair_named(kit, name).name == name


@pytest.mark.parametrize("name", ["met2_w0p14_dfrtp_1_CLK_t8_n0_clkbuf_8_l10_pair_RESET_B", "pair_RESET_B_buf_2"])
def test_garbled_pair_name(kit, name):
    with pytest.raises(MacroError):
        pair_named(kit, name)


def test_single_spine_name_is_not_a_pair(kit):
    with pytest.raises(MacroError):
        pair_named(kit, pair_of(kit, TAPS).spine.name)


# ------------------------------------------------------------------------------
# direct search about the estimate
# ------------------------------------------------------------------------------

class PulseStandIn(LeastValues):
    """A pulse case and engine stand-in whose taps pass at and above their least widths."""

    label = "Q rising"
    pulse = True
    floor = 0.05


def test_direct_search_finds_a_width_near_its_estimate():
    stand_in = PulseStandIn({1: 0.2995, 8: 0.3100})
    found = search_direct(stand_in, [stand_in], {"Q rising": 0.300}, "macro CLK high")
    assert abs(found["value"] - 0.3100) <= 0.0005 and found["tap"] == 8


def test_width_past_the_widest_bracket_is_an_error_with_both_figures():
    stand_in = PulseStandIn({1: 0.2995, 8: 0.4000})
    with pytest.raises(MacroError) as raised:
        search_direct(stand_in, [stand_in], {"Q rising": 0.300}, "macro CLK high")
    message = str(raised.value)
    assert "macro CLK high" in message and "300.0 ps" in message and "32 ps" in message


def test_width_far_below_its_estimate_is_an_error_too():
    stand_in = PulseStandIn({1: 0.1500, 8: 0.2000})
    with pytest.raises(MacroError, match="no fail down to"):
        search_direct(stand_in, [stand_in], {"Q rising": 0.300}, "macro CLK high")


# ------------------------------------------------------------------------------
# measured estimate errors
# ------------------------------------------------------------------------------

RECOVERY = "recovery_rising RESET_B rise"
ERRORS   = (f"# generated\nfigure,taps,error_ps,point\n{RECOVERY},8,-3.5,0.1/0.1\n{RECOVERY},64,21.3,0.1/0.1\n")


def test_half_width_takes_the_nearest_tap_count():
    errors = {(RECOVERY, 8): -3.5, (RECOVERY, 64): 21.3}
    assert half_width_ns(errors, RECOVERY, 8) == pytest.approx(0.0055)
    assert half_width_ns(errors, RECOVERY, 48) == pytest.approx(0.0233)
    assert half_width_ns(errors, RECOVERY, 16) == pytest.approx(0.0055)
    assert half_width_ns(errors, "removal_rising RESET_B rise", 8) == pytest.approx(0.002)


def test_errors_read_back(tmp_path):
    path = tmp_path / "errors.csv"
    path.write_text(ERRORS)
    assert read_errors(path) == {(RECOVERY, 8): -3.5, (RECOVERY, 64): 21.3}


@pytest.mark.parametrize("text, match", [
    (None, "not found"),
    ("kind,taps,error\nrecovery,8,1\n", "columns"),
    (ERRORS + f"{RECOVERY},eight,1.0,0.1/0.1\n", "row 4"),
    (ERRORS + f"{RECOVERY},8,1.0,0.1/0.1\n", "twice"),
    (ERRORS + "nokind_rising RESET_B rise,8,1.0,0.1/0.1\n", "no figure"),
])
def test_missing_or_garbled_errors_fail(tmp_path, text, match):
    path = tmp_path / "errors.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MacroError, match=match):
        read_errors(path)
