# ------------------------------------------------------------------------------
# test_setup_hold.py  setup and hold of the flop's D pin
# ------------------------------------------------------------------------------

import pytest
from conftest import CASES, FLOP, FULL, ROOT, measures, ngspice_batch, recorded

from udspine import liberty
from udspine.bench import BenchError
from udspine.constraints import (PHASE_NS, SEARCHES, Hold, Recovery, Removal, Setup, WindowError, check_window,
                                 constraint_table)
from udspine.search import SearchError, held_and_captured

VDD        = 1.8
HAIR       = 1e-6
CLOCK_SLEW = 0.0531329
DATA_SLEW  = 0.122474


REFERENCE = {"q_delay": 0.30e-9, "q_settle": 0.33e-9}


def levels(edge, held_v):
    return {"q_held": held_v, "q_end": VDD if edge == "rise" else 0.0}


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_taken_history_opens_its_window_at_the_pushed_out_settling(local_root, edge):
    bench = Hold(local_root, "tt", FLOP, cache=False, edge=edge)
    inside, past = (0.18 - HAIR, 0.18 + HAIR) if edge == "rise" else (1.62 + HAIR, 1.62 - HAIR)
    calls = recorded(bench, [REFERENCE, levels(edge, inside), levels(edge, past)])
    assert bench.taken(-0.03, CLOCK_SLEW, DATA_SLEW)
    assert not bench.taken(-0.03, CLOCK_SLEW, DATA_SLEW)
    assert len(calls) == 3 and calls[0]["clock"] == "CLK"

    # D arrives at the captured value a phase early and leaves at the hold
    _, measured, following = rising_clock(bench, calls[1])
    level = VDD * bench.levels.pct["input_threshold_pct_rise"] / 100
    changes = crossings(calls[1]["pwls"]["D"], level)
    assert [rising for _, rising in changes] == [edge == "fall", edge == "rise"]
    assert measured - changes[0][0] == pytest.approx(PHASE_NS, abs=1e-9)
    assert changes[1][0] - measured == pytest.approx(-0.03, abs=1e-9)
    assert calls[1]["from_ns"] == pytest.approx(measured + 0.33 + 0.1 * 0.30, abs=1e-9)
    assert calls[1]["to_ns"] < following


def test_both_histories_must_pass(local_root):
    bench = Hold(local_root, "tt", FLOP, cache=False)
    calls = recorded(bench, [REFERENCE, levels("rise", 0.0), levels("rise", 0.18 + HAIR)])
    assert not bench.passes(-0.03, CLOCK_SLEW, DATA_SLEW)
    assert len(calls) == 3

    # a taken history that fails decides without the held one
    calls = recorded(bench, [levels("rise", 0.18 + HAIR)])
    assert not bench.passes(-0.03, CLOCK_SLEW, DATA_SLEW)
    assert len(calls) == 1


def test_data_leaving_before_it_arrives_fails_without_a_run(local_root):
    bench = Hold(local_root, "tt", FLOP, cache=False)
    calls = recorded(bench, [])
    assert not bench.taken(-PHASE_NS, CLOCK_SLEW, DATA_SLEW)
    assert calls == []


def test_reference_without_an_output_edge_raises(local_root):
    bench = Hold(local_root, "tt", FLOP, cache=False)
    recorded(bench, [{"q_delay": None, "q_settle": 0.33e-9}])
    with pytest.raises(BenchError, match="does not take the captured value"):
        bench.taken(-0.03, CLOCK_SLEW, DATA_SLEW)


# ------------------------------------------------------------------------------
# recorded benches
# ------------------------------------------------------------------------------

def crossings(pwl, level):
    """Every threshold crossing of a PWL text in ns, each with its direction."""
    numbers = [float(value) for value in pwl.split()]
    points = list(zip([time * 1e9 for time in numbers[0::2]], numbers[1::2]))
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if min(v0, v1) < level <= max(v0, v1) and v0 != v1:
            found.append((t0 + (level - v0) / (v1 - v0) * (t1 - t0), v1 > v0))
    return found


def rising_clock(bench, call):
    level = VDD * bench.levels.pct["input_threshold_pct_rise"] / 100
    return [time for time, rising in crossings(call["pwls"]["CLK"], level) if rising]


def data_change(bench, call):
    level = VDD * bench.levels.pct["input_threshold_pct_rise"] / 100
    changes = crossings(call["pwls"]["D"], level)
    assert len(changes) == 1, changes
    return changes[0]


def released(bench, call):
    level = VDD * bench.levels.pct["input_threshold_pct_rise"] / 100
    changes = crossings(call["pwls"]["RESET_B"], level)
    assert len(changes) == 1 and changes[0][1], changes
    return changes[0][0]


# ------------------------------------------------------------------------------
# hold pass rule on both rails
# ------------------------------------------------------------------------------

def test_held_low_bump_against_the_band():
    assert held_and_captured(0.18 - HAIR, VDD, VDD, 10)
    assert not held_and_captured(0.18 + HAIR, VDD, VDD, 10)


def test_held_high_dip_against_the_band():
    assert held_and_captured(1.62 + HAIR, 0.0, VDD, 10, held_high=True)
    assert not held_and_captured(1.62 - HAIR, 0.0, VDD, 10, held_high=True)


def test_captured_end_on_both_rails():
    assert held_and_captured(0.0, 1.62 + HAIR, VDD, 10)
    assert not held_and_captured(0.0, 1.62 - HAIR, VDD, 10)
    assert held_and_captured(VDD, 0.18 - HAIR, VDD, 10, held_high=True)
    assert not held_and_captured(VDD, 0.18 + HAIR, VDD, 10, held_high=True)


@pytest.mark.parametrize("held_high", [False, True])
@pytest.mark.parametrize("extreme, end", [(None, 0.9), (0.9, None)])
def test_hold_needs_both_levels(held_high, extreme, end):
    with pytest.raises(SearchError, match="without its output levels"):
        held_and_captured(extreme, end, VDD, 10, held_high=held_high)


# ------------------------------------------------------------------------------
# setup bench
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_setup_push_out_against_the_degrade_limit(local_root, edge):
    bench = Setup(local_root, "tt", FLOP, cache=False, edge=edge)
    calls = recorded(bench, [{"clk_to_q": 0.300e-9}, {"clk_to_q": (0.330 - HAIR) * 1e-9},
                             {"clk_to_q": (0.330 + HAIR) * 1e-9}, {"clk_to_q": None}])
    assert bench.passes(0.08, CLOCK_SLEW, DATA_SLEW)
    assert not bench.passes(0.07, CLOCK_SLEW, DATA_SLEW)
    assert not bench.passes(0.06, CLOCK_SLEW, DATA_SLEW)
    assert all(call["edge"] == edge for call in calls)


def test_setup_without_an_undisturbed_edge_raises(local_root):
    bench = Setup(local_root, "tt", FLOP, cache=False)
    recorded(bench, [{"clk_to_q": None}])
    with pytest.raises(BenchError, match="no clock-to-output edge with D switched a phase early"):
        bench.passes(0.08, CLOCK_SLEW, DATA_SLEW)


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("setup", [0.15, -0.2])
def test_setup_switches_data_before_the_second_clock_edge(local_root, edge, setup):
    bench = Setup(local_root, "tt", FLOP, cache=False, edge=edge)
    calls = recorded(bench, [{"clk_to_q": 0.30e-9}, {"clk_to_q": 0.31e-9}])
    assert bench.passes(setup, CLOCK_SLEW, DATA_SLEW)

    for call, expected in ((calls[0], PHASE_NS), (calls[1], setup)):
        capture, measured = rising_clock(bench, call)
        change, rising = data_change(bench, call)
        assert rising == (edge == "rise")
        assert measured - change == pytest.approx(expected, abs=1e-9)
        assert released(bench, call) < capture < change
        assert capture < call["from_ns"] < measured


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_hold_bump_against_the_band(local_root, edge):
    bench = Hold(local_root, "tt", FLOP, cache=False, edge=edge)
    inside, past, end = ((0.18 - HAIR, 0.18 + HAIR, VDD) if edge == "rise" else (1.62 + HAIR, 1.62 - HAIR, 0.0))
    calls = recorded(bench, [{"q_held": inside, "q_end": end}, {"q_held": past, "q_end": end}])
    assert bench.held(-0.03, CLOCK_SLEW, DATA_SLEW)
    assert not bench.held(-0.04, CLOCK_SLEW, DATA_SLEW)
    assert all(call["held"] == ("low" if edge == "rise" else "high") for call in calls)


@pytest.mark.parametrize("level", [{"q_held": None, "q_end": VDD}, {"q_held": 0.0, "q_end": None}])
def test_hold_step_without_a_level_raises(local_root, level):
    bench = Hold(local_root, "tt", FLOP, cache=False)
    recorded(bench, [level])
    with pytest.raises(SearchError):
        bench.held(-0.03, CLOCK_SLEW, DATA_SLEW)


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("hold", [0.25, -0.1])
def test_hold_switches_data_after_the_second_clock_edge(local_root, edge, hold):
    bench = Hold(local_root, "tt", FLOP, cache=False, edge=edge)
    calls = recorded(bench, [{"q_held": 0.0 if edge == "rise" else VDD, "q_end": VDD if edge == "rise" else 0.0}])
    assert bench.held(hold, CLOCK_SLEW, DATA_SLEW)

    call = calls[0]
    capture, measured, following = rising_clock(bench, call)
    change, rising = data_change(bench, call)
    assert rising == (edge == "rise")
    assert change - measured == pytest.approx(hold, abs=1e-9)
    assert released(bench, call) < capture < call["from_ns"] < measured
    assert call["to_ns"] < following < call["tstop_ns"]


def test_data_change_near_the_capturing_edge_is_refused(local_root):
    bench = Setup(local_root, "tt", FLOP, cache=False)
    recorded(bench, [{"clk_to_q": 0.30e-9}])
    with pytest.raises(BenchError, match="captures its old value"):
        bench.passes(1.9 * PHASE_NS, CLOCK_SLEW, DATA_SLEW)


# ------------------------------------------------------------------------------
# kinds and edges
# ------------------------------------------------------------------------------

def test_searches_hold_every_kind():
    assert set(SEARCHES) == {"recovery", "removal", "setup", "hold"}


@pytest.mark.parametrize("search", [Recovery, Removal])
def test_release_benches_have_no_falling_constraint(search):
    with pytest.raises(BenchError, match="no fall_constraint, only rise_constraint"):
        search(str(ROOT), "tt", FLOP, cache=False, edge="fall")


def test_table_of_a_falling_recovery_is_refused():
    with pytest.raises(BenchError, match="no fall_constraint"):
        constraint_table(str(ROOT), "tt", FLOP, "recovery", False, edge="fall")


@pytest.mark.parametrize("kind, edge", [("skew", "rise"), ("setup", "both")])
def test_unknown_kind_or_edge_is_refused(kind, edge):
    with pytest.raises((SearchError, BenchError), match="unknown constraint|no both_constraint"):
        constraint_table(str(ROOT), "tt", FLOP, kind, False, edge=edge)


# ------------------------------------------------------------------------------
# setup plus hold
# ------------------------------------------------------------------------------

INDEX = [0.01, 0.1]
SETUP = [[0.10, 0.20], [0.30, 0.40]]


def table(kind, values, index_1=INDEX, index_2=INDEX, constraint="rise_constraint"):
    return {"cell": FLOP, "kind": kind, "pin": "D", "related_pin": "CLK", "constraint": constraint,
            "index_1": list(index_1), "index_2": list(index_2), "values": values}


def negated(values, offset):
    return [[offset - value for value in row] for row in values]


def test_window_just_positive_passes():
    least = check_window(table("setup", SETUP), table("hold", negated(SETUP, HAIR)))
    assert least["window_ns"] == pytest.approx(HAIR, abs=1e-12)


@pytest.mark.parametrize("offset", [0.0, -HAIR])
def test_window_at_or_below_zero_fails(offset):
    with pytest.raises(WindowError, match="setup plus hold \\(rise_constraint\\) is .* it must be positive"):
        check_window(table("setup", SETUP), table("hold", negated(SETUP, offset)))


@pytest.mark.parametrize("narrow", [(0, 0), (1, 1)])
def test_window_picks_the_narrowest_point_in_both_orders(narrow):
    hold = negated(SETUP, 0.05)
    hold[narrow[0]][narrow[1]] -= 0.04
    setup_table, hold_table = table("setup", SETUP), table("hold", hold)
    for first, second in ((setup_table, hold_table), (hold_table, setup_table)):
        least = check_window(first, second)
        assert least["window_ns"] == pytest.approx(0.01, abs=1e-12)
        assert (least["related"], least["constrained"]) == (INDEX[narrow[0]], INDEX[narrow[1]])


def test_window_fails_at_a_point_only_the_other_table_holds():
    hold = table("hold", [[-0.09, -0.19], [-0.30, -0.31], [-0.29, -0.39]], index_1=[0.01, 0.055, 0.1])
    with pytest.raises(WindowError, match="at CLK 0.055 ns, D 0.01 ns"):
        check_window(table("setup", SETUP), hold)


@pytest.mark.parametrize("garble", ["missing", "none", "shape", "one point", "edge"])
def test_window_refuses_garbled_tables(garble):
    setup, hold = table("setup", SETUP), table("hold", negated(SETUP, 0.05))
    if garble == "missing":
        del hold["values"]
    elif garble == "none":
        hold["values"][1][0] = None
    elif garble == "shape":
        hold["values"] = hold["values"][:1]
    elif garble == "one point":
        hold["index_1"], hold["values"] = [0.01], hold["values"][:1]
    else:
        hold["constraint"] = "fall_constraint"
    with pytest.raises(WindowError):
        check_window(setup, hold)


# ------------------------------------------------------------------------------
# one setup point against a deck of its own
# ------------------------------------------------------------------------------

SETUP_POINT_NS = 0.01
MARGIN_NS      = 0.001


def written_setup(library, slew=SETUP_POINT_NS):
    timings = liberty.timing_tables(library, FLOP, "D")
    if "setup_rising" not in timings or "rise_constraint" not in timings["setup_rising"]["tables"]:
        pytest.fail(f"{FULL} holds no setup_rising rise_constraint on {FLOP}/D", pytrace=False)
    written = timings["setup_rising"]["tables"]["rise_constraint"]
    if slew not in written["index_1"] or slew not in written["index_2"]:
        pytest.fail(f"setup_rising of {FLOP}/D has no point at {slew} ns on both indexes", pytrace=False)
    return written["values"][written["index_1"].index(slew)][written["index_2"].index(slew)]


def ramp(levels, at_ns, slew_ns, high):
    """PWL that crosses the input threshold at each given time, rising first and then alternating."""
    share = levels["input_threshold_pct_rise"] / 100
    full = slew_ns * levels["slew_derate_from_library"] / (
        (levels["slew_upper_threshold_pct_rise"] - levels["slew_lower_threshold_pct_rise"]) / 100)
    points, level = ["0 0"], 0.0
    for time in at_ns:
        start = time - full * (share if level == 0.0 else 1 - share)
        level_next = high if level == 0.0 else 0.0
        points += [f"{start:.6f}n {level:g}", f"{start + full:.6f}n {level_next:g}"]
        level = level_next
    return " ".join(points)


def setup_delays(kit, folder, setup_ns):
    """CLK-to-Q delays at the measured edge with D settled 2 ns early, and with D at setup_ns plus and
    minus 1 ps. A delay is None only where ngspice reports its measure as failed."""
    levels, slew, measured = kit.thresholds, SETUP_POINT_NS, 5.0
    ports = [port.lower() for port in kit.ports(FLOP)]
    (folder / "cell.spice").write_text(kit.netlist(FLOP))
    names = {"settled": measured - 2.0, "late": measured - setup_ns - MARGIN_NS,
             "short": measured - setup_ns + MARGIN_NS}
    deck = (CASES / "setup_point.sp").read_text().format(
        models=kit.section_path.resolve(), netlist="cell.spice", temp=kit.temp, vdd=kit.vdd, cell=FLOP,
        clock=ramp(levels, [1.0, 3.0, measured], slew, kit.vdd),
        load_farad=kit.index_values(FLOP, "CLK")[1][0] * 1e-12,
        vin=kit.vdd * levels["input_threshold_pct_rise"] / 100,
        vout=kit.vdd * levels["output_threshold_pct_rise"] / 100,
        **{name: ramp(levels, [at], slew, kit.vdd) for name, at in names.items()},
        **{f"{name}_ports": " ".join(f"{port}_{name}" if port in ("d", "q") else port for port in ports)
           for name in names})
    lines, tail = ngspice_batch(folder, deck)
    found = measures(lines, [f"delay_{name}" for name in names], 1e9)
    failed = {name for name in names if any(f"delay_{name}" in line and "failed" in line.lower() for line in lines)}
    for name in names:
        assert f"delay_{name}" in found or name in failed, f"delay_{name} neither measured nor failed:\n{tail}"
    return {name: found.get(f"delay_{name}") for name in names}


@pytest.mark.spice
def test_written_setup_against_a_deck_of_its_own(kit, full_library, tmp_path):
    setup_ns = written_setup(full_library())
    delays = setup_delays(kit, tmp_path, setup_ns)
    settled = delays["settled"]
    assert settled is not None and settled > 0, delays
    limit = settled * (1 + kit.degrade_pct(FLOP) / 100)
    where = f"setup {setup_ns * 1000:.2f} ps at CLK and D {SETUP_POINT_NS} ns, delays {delays} ns, limit {limit:.5f} ns"
    assert delays["late"] is not None and delays["late"] <= limit, f"fails 1 ps past the written {where}"
    assert delays["short"] is None or delays["short"] > limit, f"passes 1 ps short of the written {where}"
