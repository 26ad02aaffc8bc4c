# ------------------------------------------------------------------------------
# test_calibration.py  hand wire capacitance terms and the calibration judge
# ------------------------------------------------------------------------------

import math
import shutil

import pytest
from conftest import ROOT

from udspine import extract, layout, wire
from udspine.checks import calibration
from udspine.kit import Kit
from udspine.checks.calibration import CalibrationError
from udspine.wire import SpineError

ATTO = 1e-18


class RowKit:
    """A kit stand-in whose one cell holds the given Magic shapes."""

    def __init__(self, kit, shapes, pitch_um=9.2):
        self.kit, self.shapes_by_layer, self.pitch_um = kit, shapes, pitch_um
        self.pdk = "stand-in"

    def size_um(self, cell):
        return self.pitch_um, 2.72

    def shapes(self, cell):
        return self.shapes_by_layer


# ------------------------------------------------------------------------------
# hand terms
# ------------------------------------------------------------------------------

def test_bare_met2_by_hand(kit):
    tech = kit.wire()
    bare = wire.bare_terms(tech, "met2", 0.14, None, 1.0)
    assert bare["total_f_um"] == pytest.approx((17.5 * 0.14 + 2 * 37.76) * ATTO, rel=1e-9)
    pair = wire.bare_terms(tech, "met2", 0.14, 0.14, 1.0)
    kept = 0.6366 * math.atan(0.02 * 17.5 * 0.14)
    assert pair["ground_f_um"] == pytest.approx((17.5 * 0.14 + 2 * 37.76 * kept) * ATTO, rel=1e-9)
    assert pair["coupling_f_um"] == pytest.approx(2 * 50 / (0.14 + 0.3) * ATTO, rel=1e-9)
    assert wire.bare_terms(tech, "met2", 0.14, 0.14, 2.0)["total_f_um"] == pytest.approx(
        pair["ground_f_um"] + 2 * pair["coupling_f_um"], rel=1e-12)


@pytest.mark.parametrize("spacing", [None, 0.14])
def test_empty_row_equals_bare(kit, spacing):
    tech = kit.wire()
    row = wire.row_terms(RowKit(kit, {}), tech, "met2", 0.14, spacing, "empty", 1.3, 1.0)
    bare = wire.bare_terms(tech, "met2", 0.14, spacing, 1.0)
    for name in ("ground_f_um", "coupling_f_um", "total_f_um"):
        assert row[name] == pytest.approx(bare[name], rel=2e-3), name
    assert row["cells_f_um"] == 0


def test_wire_over_a_wide_plate_by_hand(kit):
    """A locali plate far wider than the halo: area and both fringes land on it, nothing fringes up."""
    tech = kit.wire()
    plate = {"locali": [(-1.0, -20.0, 10.2, 20.0)]}
    row = wire.row_terms(RowKit(kit, plate), tech, "met2", 0.14, None, "plate", 1.3, 1.0)
    terms = tech.layers["met2"]
    m_li = 0.02 * terms.overlap_f_um2["li1"] / ATTO
    m_0 = 0.02 * terms.area_f_um2 / ATTO
    covered = 0.6366 * math.atan(m_li * 8.0)
    shielded = 0.6366 * math.atan(m_0 * 8.0)
    assert row["cells_f_um"] == pytest.approx(terms.overlap_f_um2["li1"] * 0.14
                                              + 2 * terms.sideoverlap_f_um["li1"] * covered, rel=2e-3)
    assert row["ground_f_um"] == pytest.approx(2 * terms.fringe_f_um * (1 - shielded), rel=2e-3)


def test_unknown_layout_layer_fails(kit):
    with pytest.raises(SpineError, match="Magic layer metal9"):
        wire.row_terms(RowKit(kit, {"metal9": [(0, 0, 1, 1)]}), kit.wire(), "met2", 0.14, None, "odd", 1.3, 1.0)


def test_met1_track_clears_the_cell_met1(kit):
    cell = layout.CALIBRATION_CELLS[1]
    track = wire.track_um(kit, "met1", cell, "CLK", 0.14)
    reach = 0.07 + kit.rules("met1")["spacing_um"]
    for x1, y1, x2, y2 in kit.shapes(cell)["metal1"]:
        assert track + reach <= y1 + 1e-9 or track - reach >= y2 - 1e-9
    assert wire.track_um(kit, "met2", cell, "CLK", 0.14) == pytest.approx(1.3)
    with pytest.raises(SpineError, match="no met1 track"):
        wire.track_um(kit, "met1", cell, "CLK", 0.14, spacing_um=0.14)


# ------------------------------------------------------------------------------
# judge
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("figure, limit", [("resistance", 5.0), ("capacitance", 10.0), ("coupling", 10.0)])
@pytest.mark.parametrize("sign", [1, -1])
def test_judge_at_each_limit(figure, limit, sign):
    inside = 100 * (1 + sign * (limit - 0.01) / 100)
    outside = 100 * (1 + sign * (limit + 0.01) / 100)
    assert calibration.judge(figure, inside, 100.0)[1]
    assert not calibration.judge(figure, outside, 100.0)[1]


def test_missing_figures_fail():
    with pytest.raises(CalibrationError, match="missing or not positive"):
        calibration.judge("resistance", 1.0, None)
    with pytest.raises(CalibrationError, match="missing or not positive"):
        calibration.judge("capacitance", 1.0, 0.0)


def test_misses_name_the_layout_and_figure():
    rows = [{"layout": "met2_bare", "errors": {"resistance": 5.2, "capacitance": -1.0}},
            {"layout": "met3_row", "errors": {"resistance": 0.1, "capacitance": -10.5}}]
    assert calibration.misses(rows) == ["calibration miss: resistance of met2_bare +5.2%",
                                        "calibration miss: capacitance of met3_row -10.5%"]


def test_hand_figures_of_a_bare_layout(kit):
    description = layout.Layout(layer="met2", width_um=0.14, length_um=36.8, track_um=1.3)
    figures = calibration.hand(kit, description)
    assert figures["resistance_ohm"] == pytest.approx(0.125 * 36.795 / 0.14, rel=1e-9)
    area_fringe = (17.5 * 0.14 + 2 * 37.76) * 36.8 + 2 * 0.14 * 37.76
    assert figures["capacitance_ff"] == pytest.approx(area_fringe * 1e-3, rel=1e-9)


# ------------------------------------------------------------------------------
# extraction variant
# ------------------------------------------------------------------------------

class HighKit(Kit):
    """The tt kit with Magic's high R and C variant, as a slow corner would take it."""
    variant = "hrhc"


def test_variant_moves_hand_model_and_magic_alike(tmp_path):
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH", pytrace=False)
    high, nominal = HighKit(corner="tt", root=ROOT), Kit(corner="tt", root=ROOT)
    description = layout.Layout(layer="met1", width_um=0.14, length_um=36.8, track_um=1.3, variant="hrhc")
    figures = extract.run(layout.write(tmp_path, "tt", description, high), high)
    model = calibration.hand(high, description)
    assert figures["style"] == "ngspice(hrhc)"
    assert calibration.judge("resistance", model["resistance_ohm"], figures["resistance_ohm"])[1]
    assert calibration.judge("capacitance", model["capacitance_ff"], figures["total_ff"])[1]
    tt = calibration.hand(nominal, layout.Layout(layer="met1", width_um=0.14, length_um=36.8, track_um=1.3))
    assert model["resistance_ohm"] / tt["resistance_ohm"] == pytest.approx(145 / 125, rel=1e-9)
    assert model["capacitance_ff"] > tt["capacitance_ff"]
