# ------------------------------------------------------------------------------
# test_kit_wire.py  tech-file terms, routing rules and cell layouts
# ------------------------------------------------------------------------------

import pytest
from conftest import FLOP, ROOT

from udspine.kit import Kit, KitError, read_wire_terms

# a cut-down extract section in the tech file's own form, with unequal values per variant
TECH = """\
tech
  format 35
end
extract
 style ngspice variants (),(hrhc)
 units microns
 sidehalo 8
 fringeshieldhalo 8
variants ()
 resist (allli)/locali 12800
 resist (allm1)/metal1 125
 contact m2c 4500
variants (hrhc)
 resist (allli)/locali 17000
 resist (allm1)/metal1 145
 contact m2c 15000
variants *
 defaultsidewall    allli locali 25.5 0.14
 defaultareacap     allli locali 36.99
 defaultperimeter   allli locali 40.70
 defaultsidewall    allm1 metal1 44 0.25
 defaultareacap     allm1 metal1 25.78
 defaultperimeter   allm1 metal1 40.57
 defaultoverlap     allm1 metal1 allli locali 114.20
 defaultsideoverlap allm1 metal1 allli locali 59.50
end
"""


def terms(text=TECH, variant=""):
    return read_wire_terms(text, variant, "test tech", layers=("li1", "met1"))


# ------------------------------------------------------------------------------
# units
# ------------------------------------------------------------------------------

def test_milliohm_becomes_ohm_in_one_place():
    layer = terms().layers["met1"]
    assert layer.sheet_ohm == pytest.approx(0.125, rel=1e-12)
    assert layer.area_f_um2 == pytest.approx(25.78e-18, rel=1e-12)
    assert layer.sidewall_f == pytest.approx(44e-18, rel=1e-12)
    assert layer.sidewall_offset_um == 0.25
    assert layer.overlap_f_um2["li1"] == pytest.approx(114.2e-18, rel=1e-12)


def test_variants_select_their_own_lines():
    nominal, high = terms(variant=""), terms(variant="hrhc")
    assert nominal.layers["met1"].sheet_ohm == pytest.approx(0.125)
    assert high.layers["met1"].sheet_ohm == pytest.approx(0.145)
    assert nominal.via_ohm["via"] == pytest.approx(4.5)
    assert high.via_ohm["via"] == pytest.approx(15.0)
    with pytest.raises(KitError, match="no variant 'lrlc'"):
        terms(variant="lrlc")


def test_met1_at_minimum_width(kit):
    width = kit.rules("met1")["width_um"]
    assert width == 0.14
    assert kit.wire().layers["met1"].sheet_ohm / width == pytest.approx(0.893, abs=5e-4)


def test_corner_variant_moves_resistance(kit):
    nominal, high, low = (kit.wire(variant).layers["met1"].sheet_ohm for variant in ("", "hrhc", "lrlc"))
    assert low < nominal < high
    with pytest.raises(KitError, match="unknown extraction variant"):
        kit.wire("nokit")


# ------------------------------------------------------------------------------
# bad input
# ------------------------------------------------------------------------------

def test_garbled_resist_line_fails():
    with pytest.raises(KitError, match="line 11 is garbled"):
        terms(TECH.replace("resist (allm1)/metal1 125", "resist (allm1)/metal1 12x5"))


def test_missing_term_fails():
    with pytest.raises(KitError, match="met1 has no sheet"):
        terms(TECH.replace(" resist (allm1)/metal1 125\n", ""))


def test_units_other_than_microns_fail():
    with pytest.raises(KitError, match="units 'lambda'"):
        terms(TECH.replace("units microns", "units lambda"))


def test_no_ngspice_style_fails():
    with pytest.raises(KitError, match="no extract style ngspice"):
        terms(TECH.replace("style ngspice", "style other"))


def test_missing_tech_file_fails(tmp_path):
    (tmp_path / "sky130A").mkdir()
    with pytest.raises(KitError, match="Magic tech file not found"):
        Kit(root=ROOT, pdk_root=tmp_path).wire()


def test_wrong_kit_fails():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        Kit(name="nokit", root=ROOT).wire()


# ------------------------------------------------------------------------------
# rules and layouts
# ------------------------------------------------------------------------------

def test_routing_rules(kit):
    assert kit.rules("met2") == {"width_um": 0.14, "spacing_um": 0.14, "pitch_um": 0.46}
    assert kit.rules("met3")["width_um"] == kit.rules("met4")["spacing_um"] == 0.3
    with pytest.raises(KitError, match="no routing layer met9"):
        kit.rules("met9")


def test_cell_layout_scales_to_its_lef_size(kit):
    shapes = kit.shapes(FLOP)
    assert kit.size_um(FLOP) == (9.2, 2.72)
    right = max(rect[2] for rect in shapes["metal1"])
    assert right == pytest.approx(9.2, abs=1e-9)


def test_kit_liberty_limits(kit):
    assert kit.max_transition(FLOP, "CLK") == 1.5
    assert kit.outputs("dfbbp_1") == ["Q", "Q_N"]
    with pytest.raises(KitError, match="no pin NOPE"):
        kit.max_transition(FLOP, "NOPE")
