# ------------------------------------------------------------------------------
# test_taps.py  kept points, candidate taps and pulses at the taps
# ------------------------------------------------------------------------------

import numpy
import pytest
from conftest import CASES
from test_waves import levels

from udspine import reduce, taps
from udspine.bench import Wave
from udspine.row import read_pair
from udspine.taps import KEPT_SHARE, MOST_POINTS, TapModelError, TriangleError

VDD = 1.8
PCT = 10.0


# ------------------------------------------------------------------------------
# kept points
# ------------------------------------------------------------------------------

def test_smooth_edge_keeps_few_points_within_tolerance():
    times = numpy.linspace(0.0, 5.0, 4000)
    volts = VDD * (1 - numpy.exp(-times / 0.4))
    kept_times, kept_volts = taps._kept(times, volts, VDD)
    assert len(kept_times) < 100
    assert (kept_times[0], kept_times[-1]) == (times[0], times[-1])
    error = numpy.abs(numpy.interp(times, kept_times, kept_volts) - volts)
    assert error.max() <= KEPT_SHARE * VDD * (1 + 1e-9)


def test_square_wave_needs_too_many_points():
    times = numpy.linspace(0.0, 100.0, 40001)
    volts = numpy.where(numpy.sin(2 * numpy.pi * times / 0.5) > 0, VDD, 0.0)
    with pytest.raises(TapModelError, match=str(MOST_POINTS)):
        taps._kept(times, volts, VDD)


def test_pwl_holds_its_last_level_far_past_the_transient():
    words = taps.pwl([0.0, 1.0, 2.0], [0.0, VDD, 0.9]).split()
    assert len(words) == 8
    assert float(words[-2]) >= 1.0
    assert float(words[-1]) == pytest.approx(0.9)
    assert float(words[-4]) == pytest.approx(2e-9)


# ------------------------------------------------------------------------------
# turning points and candidate taps
# ------------------------------------------------------------------------------

def test_arrivals_rising_then_falling():
    arrivals = [0.10, 0.12, 0.15, 0.14, 0.11, 0.09, 0.08, 0.07]
    assert taps.turning_points(arrivals) == [3]
    assert taps.candidates(arrivals) == [1, 3, 8]


@pytest.mark.parametrize("arrivals", [[0.10, 0.11, 0.13, 0.16], [0.16, 0.13, 0.11, 0.10]])
def test_monotonic_arrivals_give_the_ends(arrivals):
    assert taps.turning_points(arrivals) == []
    assert taps.candidates(arrivals) == [1, len(arrivals)]


def test_no_arrival_raises():
    with pytest.raises(TapModelError):
        taps.candidates([])


# ------------------------------------------------------------------------------
# pulses short of the input threshold
# ------------------------------------------------------------------------------

THRESHOLD = 0.9


def triangle(peak, start=1.0, end=1.5, rest=0.0):
    """A pulse between two rest levels that turns at its peak halfway through."""
    return [0.0, start, 0.5 * (start + end), end + 0.5, end + 2.0], [rest, rest, peak, rest, rest]


@pytest.mark.parametrize("peak, passed", [(0.88, False), (0.92, True), (1.55, True)])
def test_high_pulse_against_the_threshold(peak, passed):
    times, volts = triangle(peak)
    if passed:
        assert taps.pulse_peak(times, volts, True, 1.0, 1.5, THRESHOLD, "CLK at tap8") == peak
    else:
        with pytest.raises(TriangleError, match="CLK at tap8"):
            taps.pulse_peak(times, volts, True, 1.0, 1.5, THRESHOLD, "CLK at tap8")


@pytest.mark.parametrize("trough, passed", [(0.92, False), (0.88, True), (0.25, True)])
def test_low_pulse_against_the_threshold(trough, passed):
    times, volts = triangle(trough, rest=VDD)
    if passed:
        assert taps.pulse_peak(times, volts, False, 1.0, 1.5, THRESHOLD, "RESET_B at tap8") == trough
    else:
        with pytest.raises(TriangleError, match="RESET_B at tap8"):
            taps.pulse_peak(times, volts, False, 1.0, 1.5, THRESHOLD, "RESET_B at tap8")


def test_pulse_without_a_point_inside_is_refused():
    with pytest.raises(TriangleError, match="no modelled point"):
        taps.pulse_peak([0.0, 0.5], [0.0, 0.0], True, 1.0, 1.5, THRESHOLD, "CLK at tap8")


# ------------------------------------------------------------------------------
# a heavy clock spine in ngspice
# ------------------------------------------------------------------------------

PIN_FARAD = 2e-15
CLKBUF    = "sky130_fd_sc_hd__clkbuf_8"


@pytest.mark.spice
def test_short_pulse_is_refused_at_the_far_tap(kit, local_root):
    _, nets = read_pair(CASES / "narrow_pulse_pair.sp", 8, "reset_b_")
    pin = {"rise": [PIN_FARAD] * 3, "fall": [PIN_FARAD] * 3}
    clock = taps.SpineModel("CLK", nets["driver"], None, pin, 8, "")
    reset = taps.SpineModel("RESET_B", nets["reset_b_driver"], None, pin, 8, "reset_b_")
    drivers = taps.PairDrivers(local_root, "tt", kit, {"CLK": clock, "RESET_B": reset},
                               {"CLK": CLKBUF, "RESET_B": CLKBUF}, cache=False)
    wave_levels = levels()

    def far_tap(width):
        waves = {"CLK": Wave(wave_levels).edge(1.0, 0.1).edge(1.0 + width, 0.1),
                 "RESET_B": Wave(wave_levels, start_high=True)}
        pins = drivers.pins_of(wave_levels, waves, wave_levels.template())
        return taps.tap_waveform(clock, *pins["CLK"], 8, kit.vdd)

    try:
        short, long = far_tap(0.5), far_tap(10.0)
    finally:
        drivers.close()
    with pytest.raises(TriangleError, match="short of the input threshold"):
        taps.pulse_peak(*short, True, 1.0, 1.5, THRESHOLD, "CLK at tap8")
    assert taps.pulse_peak(*long, True, 1.0, 11.0, THRESHOLD, "CLK at tap8") > kit.vdd * (1 - PCT / 100)


# ------------------------------------------------------------------------------
# one tap's transfer
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("m1, m2", [(0.05, 0.002), (0.02, 0.0009), (0.0, 0.0)])
def test_one_tap_steps_as_the_arrays_do(m1, m2):
    times = numpy.concatenate((numpy.linspace(0.0, 1.0, 400), numpy.linspace(1.02, 3.0, 60)))
    wave = numpy.clip((times - 0.3) / 0.2, 0.0, 1.0) - numpy.clip((times - 1.5) / 0.3, 0.0, 1.0)
    expected = reduce.filtered_taps(times, wave, [(m1, m2)])[0]
    assert numpy.max(numpy.abs(taps.filtered_tap(times, wave, m1, m2) - expected)) < 1e-12
