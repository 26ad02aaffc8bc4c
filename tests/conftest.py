# ------------------------------------------------------------------------------
# conftest.py  repository paths, kit and built library
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from udspine import liberty
from udspine.kit import Kit

ROOT    = Path(__file__).resolve().parent.parent
CASES   = Path(__file__).resolve().parent / "cases"
LIBRARY = liberty.library_path(ROOT, "tt")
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

plain = liberty.text


def constraint_tables(library, cell=FLOP, pin="RESET_B"):
    """Index and values of each rising constraint timing group on a pin, by timing type."""
    return {kind: {"related_pin": timing["related_pin"], **timing["tables"]["rise_constraint"]}
            for kind, timing in liberty.timing_tables(library, cell, pin).items()
            if "rise_constraint" in timing["tables"]}


@pytest.fixture
def flop_constraints(built_library):
    """Recovery and removal tables of the flop's clear pin in the built library."""
    return lambda: constraint_tables(built_library())
