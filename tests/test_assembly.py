# ------------------------------------------------------------------------------
# test_assembly.py  library paths and the sample's header
# ------------------------------------------------------------------------------

import pytest
from conftest import LIBRARY

from udspine import assembly, liberty
from udspine.assembly import DEFAULT_CELLS, full_library_path, outputs

BUF, CLKBUF, FLOP = DEFAULT_CELLS


@pytest.mark.parametrize("full", [False, True])
def test_the_sample_cells_in_any_order_take_the_sample_or_full_path(tmp_path, full):
    expected = full_library_path(tmp_path, "tt") if full else liberty.library_path(tmp_path, "tt")
    for cells in (list(DEFAULT_CELLS), [FLOP, BUF, CLKBUF], [CLKBUF, FLOP, BUF, FLOP]):
        assert outputs(tmp_path, "tt", cells, full)[1:2] == (expected,)
        assert outputs(tmp_path, "tt", cells, full)[0] == ("full" if full else "sample")


@pytest.mark.parametrize("cells, full, name", [
    ([BUF], False, "buf_2/udspine_buf_2_tt.lib"),
    ([FLOP, BUF], False, "dfrtp_1_buf_2/udspine_dfrtp_1_buf_2_tt.lib"),
    ([FLOP], True, "dfrtp_1_full/udspine_dfrtp_1_full_tt.lib"),
    ([*DEFAULT_CELLS, "sky130_fd_sc_hd__dfrtp_4"], False,
     "buf_2_clkbuf_8_dfrtp_1_dfrtp_4/udspine_buf_2_clkbuf_8_dfrtp_1_dfrtp_4_tt.lib"),
])
def test_another_set_of_cells_writes_a_library_of_its_own(tmp_path, cells, full, name):
    kind, path, folder = outputs(tmp_path, "tt", cells, full)
    assert kind == "cells"
    assert path == tmp_path / "build" / "lib" / "tt" / "cells" / name
    assert folder == path.parent
    assert path not in (liberty.library_path(tmp_path, "tt"), full_library_path(tmp_path, "tt"))


def test_the_sample_header_names_what_it_leaves_out(built_library, full_library):
    header = LIBRARY.read_text().split("\n", 1)[0]
    assert header.startswith("/* CI sample, written by udspine lib")
    assert "The library for timing analysis is lib/udspine_full_tt.lib." in header
    kinds = [liberty.CONSTRAINTS[kind] for kind in assembly.FULL_ONLY]
    assert all(kind in header for kind in kinds) and FLOP in header

    # what the header says is left out is in the full library and not in the sample
    sample = {key[1] for key in liberty.constraint_tables(built_library(), FLOP)}
    full = {key[1] for key in liberty.constraint_tables(full_library(), FLOP)}
    assert set(kinds) <= full and not set(kinds) & sample
    assert sample == {"recovery_rising"}


def test_no_flop_leaves_nothing_out():
    assert assembly.left_out([BUF, CLKBUF]) == ""
