# ------------------------------------------------------------------------------
# conftest.py  repository paths, kit and built library
# ------------------------------------------------------------------------------

import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from udspine import liberty
from udspine.kit import Kit
from udspine.spice import SPICEINIT

ROOT    = Path(__file__).resolve().parent.parent
CASES   = Path(__file__).resolve().parent / "cases"
LIBRARY = liberty.library_path(ROOT, "tt")
FULL    = ROOT / "lib" / "udspine_full_tt.lib"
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


@pytest.fixture
def full_library():
    """Reader of the committed full library, called inside the test so that a missing file fails it."""
    def read():
        if not FULL.is_file():
            pytest.fail(f"full library {FULL} is missing; run `make lib-full` and commit it", pytrace=False)
        return parse_liberty(FULL.read_text())
    return read


# ------------------------------------------------------------------------------
# constraint tables of the built library
# ------------------------------------------------------------------------------

plain = liberty.text


def constraint_tables(library, cell=FLOP, pin="RESET_B", side="rise_constraint"):
    """Index and values of one table of each constraint timing group on a pin, by timing type."""
    return {kind: table for (name, kind, table_side), table in liberty.constraint_tables(library, cell).items()
            if name == pin and table_side == side}


@pytest.fixture
def flop_constraints(full_library):
    """Recovery and removal tables of the flop's clear pin in the committed full library."""
    return lambda: constraint_tables(full_library())


# ------------------------------------------------------------------------------
# benches with recorded steps
# ------------------------------------------------------------------------------

@pytest.fixture
def local_root(kit, tmp_path):
    """Repository stand-in holding the flop netlist, so that session folders stay in tmp_path."""
    netlists = tmp_path / "build" / "tt" / "netlists"
    netlists.mkdir(parents=True)
    (netlists / f"{FLOP}.spice").write_text(kit.netlist(FLOP))
    return str(tmp_path)


def recorded(bench, answers):
    """Swaps the bench's ngspice step for a list of answers, keeping the arguments of each call."""
    calls = []

    def run(measures, may_fail=(), **arguments):
        calls.append(arguments)
        return answers[len(calls) - 1]

    bench.point()
    bench.bench.run = run
    return calls


# ------------------------------------------------------------------------------
# ngspice in batch mode
# ------------------------------------------------------------------------------

def ngspice_batch(folder, deck, timeout=300):
    """Runs a deck in batch mode in its own folder; its output lines, and the output's tail for a message."""
    folder = Path(folder)
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, timeout=timeout)
    return result.stdout.splitlines(), result.stdout[-2000:] + result.stderr[-2000:]


def measures(lines, names, scale=1.0):
    """Values of named measures in batch output, as `name = value` lines, times a scale."""
    found = {}
    for text in lines:
        words = text.replace("=", " ").split()
        if len(words) >= 2 and words[0] in names:
            found[words[0]] = float(words[1]) * scale
    return found


# ------------------------------------------------------------------------------
# release bench stand-in
# ------------------------------------------------------------------------------

class CountingStandIn:
    """Bench stand-in of a made-up flop that counts its runs as steps of its own sessions."""

    cell = "made_up_flop"

    def __init__(self):
        self.calls = 0
        self.sessions = self

    @property
    def steps(self):
        return self.calls

    def point(self):
        pass


class ConstraintStandIn(CountingStandIn):
    """Release bench stand-in whose step passes at and above a made-up constraint, counting its runs."""

    spec = {"clock": "CLK", "clear": "RESET_B"}
    pin  = "RESET_B"

    def __init__(self, constraint):
        super().__init__()
        self.constraint = constraint

    def passes(self, value, clock_slew, clear_slew):
        self.calls += 1
        return value >= self.constraint(clock_slew, clear_slew)

