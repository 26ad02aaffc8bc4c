# ------------------------------------------------------------------------------
# test_macro_recovery.py  written macro recovery against a deck of its own
# ------------------------------------------------------------------------------

import pytest
from conftest import CASES, ROOT, measures, ngspice_batch, written_macro_figure

from udspine.checks import extraction
from udspine.checks.macro import POINT, SHORT_TAPS, pair_of

REPORT    = ROOT / "reports" / "macro_tt.md"
FIGURE    = "recovery_rising RESET_B rise"
PAST_NS   = 0.0001
SHORT_NS  = 0.0006
EARLY_NS  = 1.5
CLOCK_NS  = 2.0
RAMP_NS   = 0.1 / 0.6
VOUT      = 0.9


def ramp(start_high, at_ns):
    """PWL points of one straight 0.1 ns edge whose 50% crossing falls at a time."""
    low, high = (1.8, 0.0) if start_high else (0.0, 1.8)
    return f"0 {low} {at_ns - RAMP_NS / 2:.6f}n {low} {at_ns + RAMP_NS / 2:.6f}n {high}"


def macro(label, recovery_ns, taps):
    """One macro written out: RESET_B through buf_2 and CLK through clkbuf_8 into the pair network."""
    ports = (["driver"] + [f"tap{index}" for index in range(1, taps + 1)] + ["reset_b_driver"]
             + [f"reset_b_tap{index}" for index in range(1, taps + 1)])
    lines = [f"vclk_{label} clk_{label} 0 pwl({ramp(False, CLOCK_NS)})",
             f"vreset_{label} reset_{label} 0 pwl({ramp(False, CLOCK_NS - recovery_ns)})",
             f"xclock_{label} clk_{label} 0 0 vpwr vpwr {label}_driver sky130_fd_sc_hd__clkbuf_8",
             f"xreset_{label} reset_{label} 0 0 vpwr vpwr {label}_reset_b_driver sky130_fd_sc_hd__buf_2",
             f"xspine_{label} {' '.join(f'{label}_{port}' for port in ports)} spine"]
    for index in range(1, taps + 1):
        lines.append(f"xflop_{label}_{index} {label}_tap{index} vpwr {label}_reset_b_tap{index} 0 0 vpwr vpwr "
                     f"q_{label}_{index} sky130_fd_sc_hd__dfrtp_1")
        lines.append(f"cq_{label}_{index} q_{label}_{index} 0 0.5f" if index in (1, taps) else "")
    return [line for line in lines if line]


@pytest.mark.spice
def test_written_macro_recovery_against_a_deck_of_its_own(kit, tmp_path):
    drawn = pair_of(kit, SHORT_TAPS)
    recovery = written_macro_figure(REPORT, drawn.name, POINT, FIGURE)
    result = extraction.extract_layout(str(ROOT), "tt", drawn, kit)
    assert result["refused"] is None, result["refused"]
    network = ROOT / "build" / "tt" / "spines" / drawn.name / "network.sp"
    cases = {"early": EARLY_NS, "past": recovery + PAST_NS, "short": recovery - SHORT_NS}
    names = [f"delay_{label}_{index}" for label in cases for index in range(1, SHORT_TAPS + 1)]
    deck = (CASES / "macro_recovery.sp").read_text().format(
        models=kit.section_path, flop=kit.netlist_path("sky130_fd_sc_hd__dfrtp_1"),
        clock_driver=kit.netlist_path("sky130_fd_sc_hd__clkbuf_8"),
        reset_driver=kit.netlist_path("sky130_fd_sc_hd__buf_2"), network=network, temp=kit.temp, vdd=kit.vdd,
        tstop=CLOCK_NS + 1.5,
        macros="\n".join(line for label, value in cases.items() for line in macro(label, value, SHORT_TAPS)),
        measures="\n".join(f"meas tran delay_{label}_{index} trig v(clk_{label}) val={VOUT} rise=1 "
                           f"targ v(q_{label}_{index}) val={VOUT} rise=1"
                           for label in cases for index in range(1, SHORT_TAPS + 1)))
    lines, tail = ngspice_batch(tmp_path, deck)
    found = measures(lines, names, 1e9)
    required = [name for name in names if not name.startswith("delay_short")]
    assert set(required) <= set(found), f"measures missing from ngspice:\n{tail}"
    limit = {index: found[f"delay_early_{index}"] * 1.1 for index in range(1, SHORT_TAPS + 1)}
    where = f"recovery {recovery * 1000:.1f} ps of {drawn.name}"
    past = {index: found[f"delay_past_{index}"] for index in limit if found[f"delay_past_{index}"] > limit[index]}
    short = {index: found.get(f"delay_short_{index}") for index in limit
             if found.get(f"delay_short_{index}", float("inf")) > limit[index]}
    assert not past, f"taps pushed out past 10% at {PAST_NS * 1000:g} ps past the written {where}: {past}"
    assert short, f"every tap within 10% {SHORT_NS * 1000:g} ps short of the written {where}"
