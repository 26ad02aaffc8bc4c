# ------------------------------------------------------------------------------
# test_offgrid.py  off-grid constraint check, limits and inputs
# ------------------------------------------------------------------------------

import pytest
from test_liberty import LOADS, SLEWS, made_up_buffer, made_up_flop

from udspine import liberty
from udspine.checks import offgrid
from udspine.checks.offgrid import CheckError, judge, off_grid, read_tables

FLOP = "sky130_fd_sc_hd__dfrtp_1"


# ------------------------------------------------------------------------------
# limits
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("kind", ["recovery_rising", "removal_rising"])
@pytest.mark.parametrize("sign", [1, -1])
def test_limit_just_inside_and_just_past(kind, sign):
    fresh = 0.250
    error, passed = judge(kind, fresh + sign * 0.0029999, fresh)
    assert passed and error == pytest.approx(sign * 2.9999, abs=1e-9)
    error, passed = judge(kind, fresh + sign * 0.0030001, fresh)
    assert not passed and error == pytest.approx(sign * 3.0001, abs=1e-9)


@pytest.mark.parametrize("kind", ["setup_rising", "hold_rising", "min_pulse_width"])
@pytest.mark.parametrize("sign", [1, -1])
def test_share_limit_just_inside_and_just_past(kind, sign):
    # 5% of 100 ps is past the 2 ps floor; 5% of 20 ps is not
    for fresh, limit in ((0.100, 5.0), (0.020, 2.0)):
        assert judge(kind, fresh + sign * (limit - 0.0001) / 1000, fresh)[1]
        assert not judge(kind, fresh + sign * (limit + 0.0001) / 1000, fresh)[1]


def test_missing_value_fails():
    with pytest.raises(CheckError):
        judge("recovery_rising", None, 0.1)
    with pytest.raises(CheckError):
        judge("removal_rising", 0.1, None)


# ------------------------------------------------------------------------------
# points
# ------------------------------------------------------------------------------

def test_points_are_off_the_grid_and_reach_the_last_interval():
    index = [0.01, 0.023, 0.053, 0.12, 0.28, 0.65, 1.5]
    points = off_grid(index, index)
    for related, constrained in points:
        assert related not in index and constrained not in index
        assert index[0] < related < index[-1] and index[0] < constrained < index[-1]
    assert any(related > index[-2] and constrained > index[-2] for related, constrained in points)


def test_points_of_one_axis_are_off_the_grid_and_reach_the_last_interval():
    index = [0.01, 0.023, 0.053, 0.12, 0.28, 0.65, 1.5]
    points = off_grid(index)
    assert all(len(point) == 1 and point[0] not in index and index[0] < point[0] < index[-1] for point in points)
    assert any(point[0] > index[-2] for point in points)


# ------------------------------------------------------------------------------
# library input
# ------------------------------------------------------------------------------

def test_tables_read_back_from_a_written_library(kit, tmp_path):
    path = tmp_path / "cells.lib"
    path.write_text(liberty.write(kit, [made_up_buffer(), made_up_flop()], "udspine_cells_test", "made-up"))
    tables = read_tables(path, FLOP)
    recovery, removal = (("RESET_B", kind, "rise_constraint") for kind in ("recovery_rising", "removal_rising"))
    assert set(tables) == {recovery, removal}
    assert tables[recovery]["index_1"] == SLEWS
    assert tables[removal]["index_2"] == LOADS
    assert tables[recovery]["related_pin"] == "CLK"


def test_missing_library_fails(tmp_path):
    with pytest.raises(CheckError, match="not found"):
        read_tables(tmp_path / "absent.lib", FLOP)


def test_garbled_library_fails(kit, tmp_path):
    text = liberty.write(kit, [made_up_flop()], "udspine_cells_test", "made-up")
    path = tmp_path / "cells.lib"
    path.write_text(text[: len(text) // 2])
    with pytest.raises(CheckError, match="does not parse"):
        read_tables(path, FLOP)


def test_library_without_recovery_fails(kit, tmp_path):
    flop = made_up_flop()
    flop["arcs"] = [arc for arc in flop["arcs"] if arc["kind"] != "recovery"]
    path = tmp_path / "cells.lib"
    path.write_text(liberty.write(kit, [flop], "udspine_cells_test", "made-up"))
    with pytest.raises(CheckError, match="recovery_rising"):
        read_tables(path, FLOP)


def test_full_library_without_setup_fails(kit, tmp_path):
    path = tmp_path / "cells.lib"
    path.write_text(liberty.write(kit, [made_up_flop()], "udspine_cells_test", "made-up"))
    with pytest.raises(CheckError, match="D setup_rising rise_constraint"):
        read_tables(path, FLOP, offgrid.FULL)


def test_report_marks_a_miss():
    row = {"pin": "RESET_B", "kind": "removal_rising", "side": "rise_constraint", "at": (1.0, 1.0), "table_ps": 757.0,
           "fresh_ps": 771.1, "error_ps": -14.1, "limit_ps": 3.0, "passed": False, "transients": 7}
    assert "FAIL" in offgrid.report([row], FLOP, "udspine check offgrid", "none")
