# ------------------------------------------------------------------------------
# test_reset_pulse.py  clear pulse classification
# ------------------------------------------------------------------------------

import pytest

from udspine.checks.reset_pulse import classify
from udspine.constraints import BenchError

VDD = 1.8


def test_delay_rule_just_inside_and_just_past():
    assert classify(0.1599 * 1.1 - 1e-9, 0.1599, 0.0, VDD, 10) == (True, True)
    assert classify(0.1599 * 1.1 + 1e-9, 0.1599, 0.0, VDD, 10) == (False, True)


def test_held_just_inside_and_just_past():
    assert classify(0.16, 0.16, 0.18 - 1e-9, VDD, 10) == (True, True)
    assert classify(0.16, 0.16, 0.18 + 1e-9, VDD, 10) == (True, False)


def test_no_edge_fails_the_rule():
    assert classify(None, 0.16, VDD, VDD, 10) == (False, False)


def test_missing_level_fails():
    with pytest.raises(BenchError):
        classify(0.16, 0.16, None, VDD, 10)
