# ------------------------------------------------------------------------------
# test_extract.py  Magic extraction reader and one real run
# ------------------------------------------------------------------------------

import shutil

import pytest
from conftest import CASES, FLOP

from udspine import extract, layout
from udspine.extract import ExtractError
from udspine.layout import Layout, LayoutError

EXT     = CASES / "wire_pair.ext"
RES_EXT = CASES / "wire_pair.res.ext"

# tech file, extract style ngspice(): resist (allm2)/metal2 125
MET2_SHEET_OHM = 0.125


def copies(tmp_path, old=None, new=None):
    """The written case in tmp_path, with one line of either file replaced."""
    paths = []
    for source in (EXT, RES_EXT):
        text = source.read_text()
        if old is not None and old in text:
            text = text.replace(old, new, 1)
        path = tmp_path / source.name
        path.write_text(text)
        paths.append(path)
    return paths


# ------------------------------------------------------------------------------
# reader
# ------------------------------------------------------------------------------

def test_written_case():
    figures = extract.read(EXT, RES_EXT, style="ngspice()")

    # 10 ohm, then 20 ohm in parallel with 30 + 60 ohm
    assert figures["resistance_ohm"] == pytest.approx(10 + 1 / (1 / 20 + 1 / 90))
    assert figures["ground_ff"] == pytest.approx(1.025)
    assert figures["coupling_ff"] == pytest.approx({"north": 2.0, "cell.VGND": 0.4})
    assert figures["total_ff"] == pytest.approx(3.425)

    north = figures["neighbours"]["north"]
    assert north["resistance_ohm"] == pytest.approx(12.5)
    assert north["ground_ff"] == pytest.approx(0.4)
    assert north["coupling_ff"] == pytest.approx({"wire": 2.0})


def test_garbled_line_fails(tmp_path):
    ext, res_ext = copies(tmp_path, '"north_b" 2000', '"north_b" 2O00')
    with pytest.raises(ExtractError, match=r"wire_pair.ext:\d+: unparsed line"):
        extract.read(ext, res_ext)


def test_missing_file_fails(tmp_path):
    ext, _ = copies(tmp_path)
    with pytest.raises(ExtractError, match="Magic output not found"):
        extract.read(ext, tmp_path / "absent.res.ext")


def test_missing_end_node_fails(tmp_path):
    ext, res_ext = copies(tmp_path, '"wire_a.n0" "wire_b" 20', '"wire_a.n0" "wire_c" 20')
    res_ext.write_text(res_ext.read_text().replace('"wire_b" "wire_a.n1"', '"wire_c" "wire_a.n1"'))
    with pytest.raises(ExtractError, match="node wire_b is not joined to the source wire_a"):
        extract.read(ext, res_ext)


def test_style_mismatch_fails():
    with pytest.raises(ExtractError, match=r"not ngspice\(hrhc\)"):
        extract.read(EXT, RES_EXT, style="ngspice(hrhc)")


# ------------------------------------------------------------------------------
# Magic runs
# ------------------------------------------------------------------------------

def bare_met2(kit):
    rules = kit.rules("met2")
    return Layout(layer="met2", width_um=rules["width_um"], length_um=36.8, track_um=1.30)


def test_bare_met2_resistance(tmp_path, kit):
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH", pytrace=False)
    wire = bare_met2(kit)
    figures = extract.run(layout.write(tmp_path, "tt", wire, kit), kit)

    squares = wire.length_um / wire.width_um
    assert figures["style"] == "ngspice()"
    assert figures["resistance_ohm"] == pytest.approx(MET2_SHEET_OHM * squares, rel=0.05)
    assert figures["ground_ff"] > 0
    assert figures["coupling_ff"] == {}


def test_magic_missing_fails(tmp_path, kit, monkeypatch):
    script = layout.write(tmp_path, "tt", bare_met2(kit), kit)
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(ExtractError, match="Magic not found"):
        extract.run(script, kit)


def test_magic_failure_fails(tmp_path, kit, monkeypatch):
    script = layout.write(tmp_path, "tt", bare_met2(kit), kit)
    binary = tmp_path / "bin" / "magic"
    binary.parent.mkdir()
    binary.write_text("#!/bin/sh\necho 'wire.tcl: deliberate' >&2\nexit 1\n")
    binary.chmod(0o755)
    monkeypatch.setenv("PATH", str(binary.parent))
    with pytest.raises(ExtractError, match="Magic exited with 1"):
        extract.run(script, kit)


def test_unknown_cell_fails(tmp_path, kit):
    wire = Layout(layer="met2", width_um=0.14, length_um=36.8, cells=(4, "nokit"), track_um=1.30)
    with pytest.raises(LayoutError, match="nokit"):
        layout.write(tmp_path, "tt", wire, kit)


def test_wire_over_one_cell_is_drawn(tmp_path, kit):
    pitch = kit.size_um(FLOP)[0]
    wire = Layout(layer="met2", width_um=0.14, length_um=pitch, cells=(1, FLOP), track_um=1.30)
    assert wire.case == "row" and "_1xdfrtp_1_" in wire.name
    script = layout.write(tmp_path, "tt", wire, kit).read_text()
    assert script.count(f"getcell {FLOP}") == 1
    assert "box values 0.000um 0um 0.000um 0um" in script


@pytest.mark.parametrize("cells", [(0, FLOP), (-1, FLOP), (1,), (1, FLOP, 2), [1, FLOP], FLOP, (FLOP, 1),
                                   (1.0, FLOP), (1, 2)])
def test_wire_over_no_cell_or_a_garbled_row_is_refused(cells):
    with pytest.raises(LayoutError, match="cells must be 0 or"):
        Layout(layer="met2", width_um=0.14, length_um=9.2, cells=cells, track_um=1.30)


def test_hierarchical_extraction_fails(tmp_path):
    ext, res_ext = copies(tmp_path)
    ext.write_text(ext.read_text() + 'use sky130_fd_sc_hd__dfrtp_1 cell_0 1 0 0 0 1 0\n')
    with pytest.raises(ExtractError, match="hierarchical extraction"):
        extract.read(ext, res_ext)
