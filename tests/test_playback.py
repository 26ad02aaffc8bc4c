# ------------------------------------------------------------------------------
# test_playback.py  playback limits and worst picks
# ------------------------------------------------------------------------------

import pytest

from udspine.checks import playback
from udspine.checks.playback import PlaybackError


@pytest.mark.parametrize("model, reference, passed", [
    (104.99, 100.0, True), (105.01, 100.0, False), (94.99, 100.0, False),
    (21.99, 20.0, True), (22.01, 20.0, False), (17.99, 20.0, False),
])
def test_five_percent_or_two_ps(model, reference, passed):
    assert playback.judge(model, reference)[2] is passed


@pytest.mark.parametrize("model, reference", [(None, 10.0), (10.0, None), (10.0, 0.0), (10.0, -1.0)])
def test_missing_figure_fails(model, reference):
    with pytest.raises(PlaybackError, match="missing or not positive"):
        playback.judge(model, reference)


def row(node, error_ps, reference_ps):
    return {"node": node, "error_ps": error_ps, "reference_ps": reference_ps, "driver": "sky130_fd_sc_hd__buf_2",
            "spine": "s", "figure": "slew", "edge": "rise", "slew_ns": 0.065, "error_pct": 0.0, "passed": False}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_tap_in_both_orders(order):
    # 3 ps of a 2 ps allowance outweighs 4 ps of a 5 ps one
    rows = [row("tap1", 4.0, 100.0), row("tap2", -3.0, 20.0), row("tap3", 1.0, 10.0)][::order]
    assert playback.worst(rows)["node"] == "tap2"


def test_no_point_fails():
    with pytest.raises(PlaybackError, match="no point"):
        playback.worst([])
