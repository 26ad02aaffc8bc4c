# ------------------------------------------------------------------------------
# conftest.py  repository paths, kit and built library
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from udspine.kit import Kit

ROOT    = Path(__file__).resolve().parent.parent
CASES   = Path(__file__).resolve().parent / "cases"
LIBRARY = ROOT / "build" / "lib" / "tt" / "udspine_cells_tt.lib"
FLOP    = "sky130_fd_sc_hd__dfrtp_1"


@pytest.fixture(scope="session")
def kit():
    return Kit(corner="tt", root=ROOT)


@pytest.fixture
def built_library():
    """Reader of the built library, called inside the test so that a missing file fails it."""
    def read():
        if not LIBRARY.is_file():
            pytest.fail(f"built library {LIBRARY} is missing; run `make lib` before these tests",
                        pytrace=False)
        return parse_liberty(LIBRARY.read_text())
    return read


# ------------------------------------------------------------------------------
# constraint tables of the built library
# ------------------------------------------------------------------------------

def plain(value):
    """Liberty string attribute without its quotes."""
    return str(value).strip('"')


def constraint_tables(library, cell=FLOP, pin="RESET_B"):
    """Index and values of each rising constraint timing group on a pin, by timing type."""
    tables = {}
    for timing in library.get_group("cell", cell).get_group("pin", pin).get_groups("timing"):
        if not timing.get_groups("rise_constraint"):
            continue
        table = timing.get_group("rise_constraint")
        tables[plain(timing["timing_type"])] = {
            "related_pin": plain(timing["related_pin"]),
            "index_1":     [float(value) for value in table.get_array("index_1").ravel()],
            "index_2":     [float(value) for value in table.get_array("index_2").ravel()],
            "values":      table.get_array("values").tolist(),
        }
    return tables


@pytest.fixture
def flop_constraints(built_library):
    """Recovery and removal tables of the flop's clear pin in the built library."""
    return lambda: constraint_tables(built_library())
