# ------------------------------------------------------------------------------
# test_kit.py  kit lookup, corners and header values
# ------------------------------------------------------------------------------

import pytest
from conftest import FLOP, ROOT

from udspine.kit import Kit, KitError


def test_unknown_kit():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        Kit(name="nokit", root=ROOT)


def test_unknown_corner():
    with pytest.raises(KitError, match="unknown corner 'nocorner'"):
        Kit(corner="nocorner", root=ROOT)


def test_missing_kit_liberty(tmp_path):
    (tmp_path / "sky130A").mkdir()
    kit = Kit(root=ROOT, pdk_root=tmp_path)
    with pytest.raises(KitError, match=r"kit Liberty not found: .*sky130_fd_sc_hd__tt_025C_1v80\.lib"):
        kit.header


def test_missing_process_kit(tmp_path):
    with pytest.raises(KitError, match="process kit not found"):
        Kit(root=ROOT, pdk_root=tmp_path)


def test_header_thresholds(kit):
    thresholds = kit.thresholds
    for edge in ("rise", "fall"):
        assert thresholds[f"input_threshold_pct_{edge}"]       == 50
        assert thresholds[f"output_threshold_pct_{edge}"]      == 50
        assert thresholds[f"slew_lower_threshold_pct_{edge}"]  == 20
        assert thresholds[f"slew_upper_threshold_pct_{edge}"]  == 80
    assert thresholds["slew_derate_from_library"] == 1


def test_flop_degrade_pct(kit):
    assert kit.degrade_pct(FLOP) == 10
    assert kit.degrade_pct("dfrtp_1") == 10
