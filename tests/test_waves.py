# ------------------------------------------------------------------------------
# test_waves.py  input ramps and their threshold crossings
# ------------------------------------------------------------------------------

import numpy
import pytest
from conftest import FLOP, recorded

from udspine.bench import BenchError, Levels, Wave
from udspine.constraints import PHASE_NS, Recovery, Removal

VDD  = 1.8
RAMP = 0.1 / 0.6


def levels(input_pct=50.0):
    pct = {"slew_derate_from_library": 1.0}
    for edge in ("rise", "fall"):
        pct[f"input_threshold_pct_{edge}"]      = input_pct
        pct[f"output_threshold_pct_{edge}"]     = 50.0
        pct[f"slew_lower_threshold_pct_{edge}"] = 20.0
        pct[f"slew_upper_threshold_pct_{edge}"] = 80.0
    return Levels(VDD, pct)


def points(pwl):
    """Times in ns and levels in volts read back from the PWL text."""
    numbers = [float(value) for value in pwl.split()]
    return numpy.array(numbers[0::2]) * 1e9, numpy.array(numbers[1::2])


def crossing(times, volts, level, rising):
    """Time of the first crossing of a level in one direction."""
    for (t0, v0), (t1, v1) in zip(zip(times, volts), zip(times[1:], volts[1:])):
        if (v0 < level <= v1) if rising else (v0 > level >= v1):
            return t0 + (level - v0) / (v1 - v0) * (t1 - t0)
    raise AssertionError(f"no crossing of {level} V")


def test_full_ramp_of_a_slew():
    assert levels().ramp_ns(0.1, True)  == pytest.approx(RAMP, abs=1e-12)
    assert levels().ramp_ns(0.1, False) == pytest.approx(RAMP, abs=1e-12)


def test_both_edges_by_hand():
    wave = Wave(levels()).edge(1.0, 0.1).edge(3.0, 0.1)
    expected = [(0.0, 0.0),
                (1.0 - RAMP / 2, 0.0), (1.0 + RAMP / 2, VDD),
                (3.0 - RAMP / 2, VDD), (3.0 + RAMP / 2, 0.0)]
    assert numpy.array(wave.points) == pytest.approx(numpy.array(expected), abs=1e-12)


@pytest.mark.parametrize("input_pct", [50.0, 30.0])
def test_crossings_fall_on_the_requested_times(input_pct):
    share = input_pct / 100
    times, volts = points(Wave(levels(input_pct)).edge(1.0, 0.1).edge(3.0, 0.1).pwl())
    assert crossing(times, volts, share * VDD, True)  == pytest.approx(1.0, abs=1e-9)
    assert crossing(times, volts, share * VDD, False) == pytest.approx(3.0, abs=1e-9)
    rise = crossing(times, volts, 0.8 * VDD, True)  - crossing(times, volts, 0.2 * VDD, True)
    fall = crossing(times, volts, 0.2 * VDD, False) - crossing(times, volts, 0.8 * VDD, False)
    assert rise == pytest.approx(0.1, abs=1e-9)
    assert fall == pytest.approx(0.1, abs=1e-9)


def test_thirty_percent_ramp_starts_by_hand():
    wave = Wave(levels(30.0)).edge(1.0, 0.1).edge(3.0, 0.1)
    assert wave.points[1][0] == pytest.approx(1.0 - 0.3 * RAMP, abs=1e-12)
    assert wave.points[3][0] == pytest.approx(3.0 - 0.7 * RAMP, abs=1e-12)


def test_wave_starting_high_falls_first():
    wave = Wave(levels(), start_high=True).edge(1.0, 0.1)
    expected = [(0.0, VDD), (1.0 - RAMP / 2, VDD), (1.0 + RAMP / 2, 0.0)]
    assert numpy.array(wave.points) == pytest.approx(numpy.array(expected), abs=1e-12)


@pytest.mark.parametrize("first, second", [(1.0, 1.05), (1.0, 1.1), (1.0, 0.9)])
def test_overlapping_edges_raise(first, second):
    wave = Wave(levels()).edge(first, 0.1)
    with pytest.raises(BenchError, match="starts before the previous point"):
        wave.edge(second, 0.1)


def test_edge_before_time_zero_raises():
    with pytest.raises(BenchError):
        Wave(levels()).edge(0.05, 0.1)


# ------------------------------------------------------------------------------
# release against the clock edge
# ------------------------------------------------------------------------------

CLOCK_SLEW = 0.0531329
CLEAR_SLEW = 0.122474


def edges_ns(search, call):
    """First rising input-threshold crossings of CLK and RESET_B in one step."""
    level = search.levels.vdd * search.levels.pct["input_threshold_pct_rise"] / 100
    clock = crossing(*points(call["pwls"]["CLK"]), level, True)
    release = crossing(*points(call["pwls"]["RESET_B"]), level, True)
    return clock, release


@pytest.mark.parametrize("recovery", [0.15, -0.2])
def test_recovery_releases_before_the_rising_clock(local_root, recovery):
    search = Recovery(local_root, "tt", FLOP, cache=False)
    calls = recorded(search, [{"clk_to_q": 0.30e-9}, {"clk_to_q": 0.32e-9}])
    assert search.passes(recovery, CLOCK_SLEW, CLEAR_SLEW)

    clock, release = edges_ns(search, calls[0])
    assert clock - release == pytest.approx(PHASE_NS, abs=1e-9)
    clock, release = edges_ns(search, calls[1])
    assert clock - release == pytest.approx(recovery, abs=1e-9)


def test_recovery_fails_past_the_degrade_limit(local_root):
    search = Recovery(local_root, "tt", FLOP, cache=False)
    recorded(search, [{"clk_to_q": 0.30e-9}, {"clk_to_q": 0.34e-9}, {"clk_to_q": None}])
    assert not search.passes(0.1, CLOCK_SLEW, CLEAR_SLEW)
    assert not search.passes(0.0, CLOCK_SLEW, CLEAR_SLEW)


@pytest.mark.parametrize("removal", [0.3, -0.1])
def test_removal_releases_after_the_rising_clock(local_root, removal):
    search = Removal(local_root, "tt", FLOP, cache=False)
    calls = recorded(search, [{"q_peak": 0.0, "q_end": search.levels.vdd}])
    assert search.passes(removal, CLOCK_SLEW, CLEAR_SLEW)

    clock, release = edges_ns(search, calls[0])
    assert release - clock == pytest.approx(removal, abs=1e-9)
    assert calls[0]["from_ns"] < clock < calls[0]["to_ns"]
