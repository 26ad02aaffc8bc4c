# ------------------------------------------------------------------------------
# test_reset_pulse.py  clear pulse classification
# ------------------------------------------------------------------------------

import pytest
from conftest import FLOP, ROOT

from udspine import liberty
from udspine.checks import reset_pulse
from udspine.checks.reset_pulse import classify
from udspine.bench import BenchError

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


# ------------------------------------------------------------------------------
# against the written clear arc
# ------------------------------------------------------------------------------

@pytest.mark.spice
def test_undisturbed_clear_matches_the_library(built_library):
    clear = liberty.timing_tables(built_library(), FLOP, "Q")["clear"]["tables"]["cell_fall"]
    written_ps = liberty.lookup(clear["index_1"], clear["index_2"], clear["values"],
                                0.01, clear["index_2"][0]) * 1000

    rows = reset_pulse.run(str(ROOT), "tt", FLOP, False, widths_ps=(300,))
    assert rows[0]["undisturbed_ps"] == pytest.approx(written_ps, abs=2.0)
    assert rows[0]["held"]
