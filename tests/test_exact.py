# ------------------------------------------------------------------------------
# test_exact.py  written recovery and removal at one table point
# ------------------------------------------------------------------------------

import pytest
from conftest import FLOP, ROOT

from udspine.constraints import Recovery, Removal

CLOCK_POINT = 2
CLEAR_POINT = 3
SHORT_NS    = 0.002


@pytest.mark.spice
@pytest.mark.parametrize("kind, search", [("recovery_rising", Recovery), ("removal_rising", Removal)])
def test_written_value_passes_and_two_ps_less_fails(flop_constraints, kind, search):
    table = flop_constraints()[kind]
    clock_slew = table["index_1"][CLOCK_POINT]
    clear_slew = table["index_2"][CLEAR_POINT]
    value = table["values"][CLOCK_POINT][CLEAR_POINT]
    where = f"{kind} {value * 1000:.2f} ps at CLK {clock_slew} ns, RESET_B {clear_slew} ns"

    bench = search(str(ROOT), "tt", FLOP, cache=False)
    try:
        assert bench.passes(value, clock_slew, clear_slew), f"{where} fails at the written value"
        assert not bench.passes(value - SHORT_NS, clock_slew, clear_slew), f"{where} still passes 2 ps short"
    finally:
        bench.close()
