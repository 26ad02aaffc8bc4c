# ------------------------------------------------------------------------------
# test_search.py  pass rules, worst picks and bisection
# ------------------------------------------------------------------------------

import pytest

from udspine.search import (RESOLUTION_NS, Search, SearchError, delay_within, held_and_captured,
                            worst)

HAIR      = 1e-9
VDD       = 1.8
THRESHOLD = 0.1234


def above(threshold):
    return lambda value: value >= threshold


# ------------------------------------------------------------------------------
# pass rules
# ------------------------------------------------------------------------------

def test_delay_within_the_degrade_limit():
    assert delay_within(0.330 - HAIR, 0.300, 10)
    assert not delay_within(0.330 + HAIR, 0.300, 10)
    assert not delay_within(None, 0.300, 10)


@pytest.mark.parametrize("undisturbed", [0.0, -0.300, None])
def test_delay_within_needs_a_positive_reference(undisturbed):
    with pytest.raises(SearchError, match="undisturbed delay must be positive"):
        delay_within(0.300, undisturbed, 10)


def test_held_peak_against_the_low_band():
    assert held_and_captured(0.18 - HAIR, VDD, VDD, 10)
    assert not held_and_captured(0.18 + HAIR, VDD, VDD, 10)


def test_captured_end_against_the_high_rail():
    assert held_and_captured(0.0, 1.62 + HAIR, VDD, 10)
    assert not held_and_captured(0.0, 1.62 - HAIR, VDD, 10)


@pytest.mark.parametrize("peak, end", [(None, VDD), (0.0, None)])
def test_held_and_captured_needs_both_levels(peak, end):
    with pytest.raises(SearchError):
        held_and_captured(peak, end, VDD, 10)


# ------------------------------------------------------------------------------
# worst pick
# ------------------------------------------------------------------------------

def test_worst_in_both_orders():
    assert worst([0.21, 0.35]) == (1, 0.35)
    assert worst([0.35, 0.21]) == (0, 0.35)
    assert worst([0.1, 0.4, 0.3]) == (1, 0.4)
    assert worst([0.3, 0.4, 0.1]) == (1, 0.4)


@pytest.mark.parametrize("values", [[], [0.2, None, 0.1]])
def test_worst_refuses_missing_values(values):
    with pytest.raises(SearchError):
        worst(values)


# ------------------------------------------------------------------------------
# bracket and bisection
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("seed", [THRESHOLD, THRESHOLD - 0.004, THRESHOLD + 0.007])
def test_search_lands_just_above_the_threshold(seed):
    value = Search(above(THRESHOLD)).run(seed, 0.010)
    assert THRESHOLD <= value <= THRESHOLD + RESOLUTION_NS


@pytest.mark.parametrize("offset", [-0.05, 0.05, 0.15])
def test_search_widens_to_a_distant_threshold(offset):
    search = Search(above(THRESHOLD))
    low, high = search.bracket(THRESHOLD + offset, 0.010)
    assert not search.outcome(low) and search.outcome(high)
    assert high - low > 0.020
    value = search.bisect(low, high)
    assert THRESHOLD <= value <= THRESHOLD + RESOLUTION_NS


@pytest.mark.parametrize("passes", [lambda value: True, lambda value: False, above(THRESHOLD + 0.2)])
def test_search_gives_up_after_four_widenings(passes):
    search = Search(passes)
    with pytest.raises(SearchError, match="after 4 widenings"):
        search.run(THRESHOLD, 0.010)
    assert search.steps <= 2 * 5


def test_inverted_outcomes_raise():
    with pytest.raises(SearchError, match="passes but"):
        Search(lambda value: value <= THRESHOLD).run(THRESHOLD, 0.010)


def test_inverted_bracket_raises():
    with pytest.raises(SearchError, match="does not hold fail below pass"):
        Search(above(THRESHOLD)).bisect(THRESHOLD + 0.1, THRESHOLD - 0.1)
