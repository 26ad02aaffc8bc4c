# ------------------------------------------------------------------------------
# test_macro_figures.py  written macro figures against decks of their own
# ------------------------------------------------------------------------------

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy
import pytest
from conftest import CASES, FLOP, ROOT, ngspice_batch

from udspine import spines
from udspine.macro import POINT, SHORT_TAPS, pair_of

REPORT       = ROOT / "reports" / "macro_tt.md"
CLOCK_DRIVER = "sky130_fd_sc_hd__clkbuf_8"
RESET_DRIVER = "sky130_fd_sc_hd__buf_2"
TAPS         = list(range(1, SHORT_TAPS + 1))
# steps past and short of each written value; recovery's are the tightest its 0.5 ps search allows
STEPS_NS     = {"recovery": (0.0001, 0.0006), "removal": (0.001, 0.001), "width": (0.001, 0.001),
                "setup": (0.001, 0.001), "hold": (0.001, 0.001)}
RAMP_NS      = 0.1 / 0.6
LEAD_NS      = RAMP_NS / 2
WORKERS      = 2
TIMEOUT      = 900

# timeline at the macro pins in ns; CLK edges a half period apart, RESET_B released first
HALF_NS      = 1.4
RELEASE      = 0.3
FIRST_NS     = 1.5
MEASURED_NS  = FIRST_NS + 2 * HALF_NS
FOLLOWING_NS = FIRST_NS + 4 * HALF_NS
RECOVERY_NS  = 2.0
RELEASED_NS  = 1.5
REMOVAL_NS   = 1.0
PULSE_NS     = 2.0
LONG_NS      = 2.0
HELD_NS      = 3.0
SETTLE_NS    = 1.5
EARLY_NS     = 1.0
LATE_NS      = 1.2

FIGURES = {"recovery": "recovery_rising RESET_B rise", "removal": "removal_rising RESET_B rise",
           "width": "min_pulse_width CLK high", "setup": "setup_rising D_FAR rise", "hold": "hold_rising D_NEAR rise"}


# ------------------------------------------------------------------------------
# macros written out
# ------------------------------------------------------------------------------

def pwl(vdd, start_high, crossings):
    """PWL points of straight 0.1 ns edges whose 50% crossings fall at the given times."""
    level = vdd if start_high else 0.0
    points = [f"0 {level:g}"]
    for at in crossings:
        points.append(f"{at - LEAD_NS:.6f}n {level:g}")
        level = 0.0 if level else vdd
        points.append(f"{at + LEAD_NS:.6f}n {level:g}")
    return " ".join(points)


def macro(label, waves, taps, vdd, load):
    """One macro: RESET_B through buf_2, CLK through clkbuf_8, the pair network, a flop at every tap with
    D_NEAR and D_FAR on the end taps' D."""
    ports = (["driver"] + [f"tap{index}" for index in range(1, taps + 1)] + ["reset_b_driver"]
             + [f"reset_b_tap{index}" for index in range(1, taps + 1)])
    lines = [f"v{pin}_{label} {pin}_{label} 0 pwl({pwl(vdd, *waves[pin])})"
             for pin in ("clk", "reset_b", "d_near", "d_far")]
    lines += [f"xclock_{label} clk_{label} 0 0 vpwr vpwr {label}_driver {CLOCK_DRIVER}",
              f"xreset_{label} reset_b_{label} 0 0 vpwr vpwr {label}_reset_b_driver {RESET_DRIVER}",
              f"xspine_{label} {' '.join(f'{label}_{port}' for port in ports)} spine"]
    for index in range(1, taps + 1):
        data = f"d_near_{label}" if index == 1 else f"d_far_{label}" if index == taps else "vpwr"
        lines.append(f"xflop_{label}_{index} {label}_tap{index} {data} {label}_reset_b_tap{index} 0 0 vpwr vpwr "
                     f"q_{label}_{index} {FLOP}")
        if index in (1, taps):
            lines.append(f"cq_{label}_{index} q_{label}_{index} 0 {load:g}f")
    return lines


def clock(first, edges):
    """CLK starting low, its edges a half period apart from the first rising one."""
    return (False, [first + index * HALF_NS for index in range(edges)])


def scenarios(figures):
    """The cases of each figure at the macro pins, times in ns: the written value a step past and a step short,
    and a reference where the rule needs the undisturbed output."""
    high, released = (True, []), (False, [RELEASE])
    cases = {kind: (("past", figures[kind] + past), ("short", figures[kind] - short))
             for kind, (past, short) in STEPS_NS.items()}
    found = {
        "recovery": {"stop": RECOVERY_NS + SETTLE_NS, "cases": {
            label: {"clk": (False, [RECOVERY_NS]), "reset_b": (False, [RECOVERY_NS - value]), "d_near": high,
                    "d_far": high}
            for label, value in (("reference", RELEASED_NS),) + cases["recovery"]}},
        "removal": {"stop": REMOVAL_NS + 2 * HALF_NS + SETTLE_NS, "cases": {
            label: {"clk": clock(REMOVAL_NS, 3), "reset_b": (False, [REMOVAL_NS + value]), "d_near": high,
                    "d_far": high}
            for label, value in cases["removal"]}},
        "width": {"stop": PULSE_NS + LONG_NS + HELD_NS, "cases": {
            label: {"clk": (False, [PULSE_NS, PULSE_NS + value]), "reset_b": released, "d_near": high,
                    "d_far": high}
            for label, value in (("reference", LONG_NS),) + cases["width"]}},
        "setup": {"stop": MEASURED_NS + SETTLE_NS, "cases": {
            label: {"clk": clock(FIRST_NS, 3), "reset_b": released, "d_near": high,
                    "d_far": (False, [MEASURED_NS - value])}
            for label, value in (("reference", EARLY_NS),) + cases["setup"]}},
        "hold": {"stop": FOLLOWING_NS + SETTLE_NS, "cases": {
            label: {"clk": clock(FIRST_NS, 5), "reset_b": released,
                    "d_near": (True, [MEASURED_NS - EARLY_NS, MEASURED_NS + value]), "d_far": high}
            for label, value in (("reference", LATE_NS),) + cases["hold"]}},
    }
    return found


def written_macro_figure(report, name, point, figure):
    """A figure's direct value at a point in a committed macro report, in ns; a missing one fails the test."""
    if not report.is_file():
        pytest.fail(f"{report} is missing; run udspine check macro and commit its report", pytrace=False)
    section = re.search(rf"^## \d+ {re.escape(name)} at {point.clock_ns:g}/{point.other_ns:g} ns$(.*?)(?=^## |\Z)",
                        report.read_text(), re.M | re.S)
    if section is None:
        pytest.fail(f"{report} has no section of {name}", pytrace=False)
    row = re.search(rf"^\| {re.escape(figure)} \| (-?[0-9.]+) \|", section.group(1), re.M)
    if row is None:
        pytest.fail(f"{report} gives no direct {figure} of {name}", pytrace=False)
    return float(row.group(1)) / 1000


def read_outputs(path):
    """Time and every written vector of a wrdata file, by name."""
    lines = path.read_text().splitlines()
    if not lines:
        pytest.fail(f"{path} is empty", pytrace=False)
    names = lines[0].split()
    rows = [line.split() for line in lines[1:] if line.strip()]
    if not rows or any(len(row) != len(names) for row in rows):
        pytest.fail(f"{path} is not a table of {len(names)} columns", pytrace=False)
    values = numpy.array([[float(word) for word in row] for row in rows])
    return {name.lower(): values[:, index] for index, name in enumerate(names)}


@pytest.fixture(scope="module")
def outputs(kit, tmp_path_factory):
    """Every Q of every case of the five figures, one ngspice run a figure, two runs at a time."""
    drawn = pair_of(kit, SHORT_TAPS)
    result = spines.extract_layout(str(ROOT), "tt", drawn, kit)
    assert result["refused"] is None, result["refused"]
    network = ROOT / "build" / "tt" / "spines" / drawn.name / "network.sp"
    figures = {kind: written_macro_figure(REPORT, drawn.name, POINT, label) for kind, label in FIGURES.items()}
    for cell in (FLOP, CLOCK_DRIVER, RESET_DRIVER):
        kit.netlist(cell)
    load_ff = kit.index_values(FLOP, "CLK")[1][0] * 1000
    found = scenarios(figures)
    template = (CASES / "macro_figures.sp").read_text()

    # pytest's temporary folders are made here, because two threads making the first of them race
    folders = {kind: tmp_path_factory.mktemp(kind) for kind in FIGURES}

    def run(kind):
        folder = folders[kind]
        cases = found[kind]["cases"]
        deck = template.format(
            models=kit.section_path, flop=kit.netlist_path(FLOP), clock_driver=kit.netlist_path(CLOCK_DRIVER),
            reset_driver=kit.netlist_path(RESET_DRIVER), network=network, temp=kit.temp, vdd=kit.vdd,
            tstop=found[kind]["stop"],
            macros="\n".join(line for label, waves in cases.items()
                             for line in macro(label, waves, SHORT_TAPS, kit.vdd, load_ff)),
            vectors=" ".join(f"v(q_{label}_{index})" for label in cases for index in range(1, SHORT_TAPS + 1)))
        _, tail = ngspice_batch(folder, deck, timeout=TIMEOUT)
        path = Path(folder) / "outputs.txt"
        if not path.is_file():
            pytest.fail(f"ngspice wrote no outputs for the {kind} deck:\n{tail}", pytrace=False)
        return kind, read_outputs(path)

    with ThreadPoolExecutor(WORKERS) as pool:
        waves = dict(pool.map(run, FIGURES))
    return {"name": drawn.name, "figures": figures, "waves": waves, "vdd": kit.vdd, "pct": kit.degrade_pct(FLOP),
            "stops": {kind: found[kind]["stop"] for kind in found}}


# ------------------------------------------------------------------------------
# rules written apart from the project's cases
# ------------------------------------------------------------------------------

def crossing(time, volts, level, rising, after):
    """First time after a given one at which a waveform crosses a level in one direction; None if never."""
    for index in range(1, len(time)):
        if time[index] <= after:
            continue
        before, now = volts[index - 1], volts[index]
        if (before < level <= now) if rising else (before > level >= now):
            return time[index - 1] + (level - before) / (now - before) * (time[index] - time[index - 1])
    return None


def span(time, volts, start, end):
    """Levels of a waveform from one time to another."""
    inside = (time >= start) & (time <= end)
    if not inside.any():
        pytest.fail(f"no point of the waveform from {start} to {end} ns", pytrace=False)
    return volts[inside]


class Judge:
    """The rules of the macro pins on one figure's waveforms, times in ns."""

    def __init__(self, outputs, kind):
        self.time  = outputs["waves"][kind]["time"] * 1e9
        self.waves = outputs["waves"][kind]
        self.vdd   = outputs["vdd"]
        self.share = outputs["pct"] / 100
        self.stop  = outputs["stops"][kind]

    def q(self, label, tap):
        return self.waves[f"v(q_{label}_{tap})"]

    def delay(self, label, tap, edge_ns, rising):
        """Macro CLK to Q at half VDD; None where Q does not move."""
        found = crossing(self.time, self.q(label, tap), self.vdd / 2, rising, edge_ns - LEAD_NS)
        return None if found is None else found - edge_ns

    def settle(self, label, tap, edge_ns, rising):
        """Macro CLK to Q inside the band of its new rail."""
        level = self.vdd * (1 - self.share) if rising else self.vdd * self.share
        found = crossing(self.time, self.q(label, tap), level, rising, edge_ns - LEAD_NS)
        if found is None:
            pytest.fail(f"the {label} Q at tap{tap} never reaches its new rail", pytrace=False)
        return found - edge_ns

    def pushed_out(self, label, tap, edge_ns, rising):
        """Whether Q moves with its delay within the degrade share of the reference's."""
        reference = self.delay("reference", tap, edge_ns, rising)
        if reference is None:
            pytest.fail(f"the reference Q at tap{tap} does not move", pytrace=False)
        found = self.delay(label, tap, edge_ns, rising)
        return found is not None and found <= reference * (1 + self.share)

    def held(self, label, tap, start, end, high):
        """Whether Q stays inside the band of a rail from one time to another."""
        levels = span(self.time, self.q(label, tap), start, end)
        if high:
            return bool(levels.min() >= self.vdd * (1 - self.share))
        return bool(levels.max() <= self.vdd * self.share)

    def opens(self, tap, edge_ns, rising):
        """Time from which a moved Q must hold its new rail: the reference's settling pushed out by the degrade
        share of its delay."""
        return edge_ns + self.settle("reference", tap, edge_ns, rising) + self.share * self.delay(
            "reference", tap, edge_ns, rising)

    def ended(self, label, tap, high):
        """Whether Q ends inside the band of a rail."""
        level = self.q(label, tap)[-1]
        return level >= self.vdd * (1 - self.share) if high else level <= self.vdd * self.share


def recovery_fails(judge, label):
    """Taps whose Q rises from the CLK edge later than its push-out."""
    return [tap for tap in TAPS if not judge.pushed_out(label, tap, RECOVERY_NS, True)]


def removal_fails(judge, label):
    """Taps that rise through the CLK edge after RESET_B is released, or that the next edge does not set."""
    start, following = REMOVAL_NS - LEAD_NS, REMOVAL_NS + 2 * HALF_NS - LEAD_NS
    return [tap for tap in TAPS if not (judge.held(label, tap, start, following, False)
                                        and judge.ended(label, tap, True))]


def width_fails(judge, label):
    """Taps whose Q does not rise within its push-out on the CLK high pulse and hold one after it."""
    return [tap for tap in TAPS
            if not (judge.pushed_out(label, tap, PULSE_NS, True)
                    and judge.held(label, tap, judge.opens(tap, PULSE_NS, True), judge.stop, True))]


def setup_fails(judge, label):
    """The far tap not taking D_FAR within its push-out, or another tap leaving one."""
    far = [] if judge.pushed_out(label, SHORT_TAPS, MEASURED_NS, True) else [SHORT_TAPS]
    return far + [tap for tap in TAPS[:-1] if not judge.held(label, tap, MEASURED_NS - LEAD_NS, judge.stop, True)]


def hold_fails(judge, label):
    """The near tap not holding the zero its edge took until the next edge, or not taking the next one; another
    tap leaving one."""
    opens = judge.opens(1, MEASURED_NS, False)
    near = judge.held(label, 1, opens, FOLLOWING_NS - LEAD_NS, False) and judge.ended(label, 1, True)
    return ([] if near else [1]) + [tap for tap in TAPS[1:]
                                    if not judge.held(label, tap, MEASURED_NS - LEAD_NS, judge.stop, True)]


RULES = {"recovery": recovery_fails, "removal": removal_fails, "width": width_fails, "setup": setup_fails,
         "hold": hold_fails}


# ------------------------------------------------------------------------------
# the written figures
# ------------------------------------------------------------------------------

@pytest.mark.spice
@pytest.mark.parametrize("kind", list(FIGURES))
def test_written_macro_figure_against_a_deck_of_its_own(outputs, kind):
    judge = Judge(outputs, kind)
    where = f"{FIGURES[kind]} {outputs['figures'][kind] * 1000:.1f} ps of {outputs['name']}"
    past_ns, short_ns = STEPS_NS[kind]
    past, short = RULES[kind](judge, "past"), RULES[kind](judge, "short")
    assert not past, f"taps {past} fail {past_ns * 1000:g} ps past the written {where}"
    assert short, f"every tap passes {short_ns * 1000:g} ps short of the written {where}"


# ------------------------------------------------------------------------------
# the rules on made-up waveforms
# ------------------------------------------------------------------------------

def test_crossing_in_both_directions():
    time, volts = numpy.array([0.0, 1.0, 2.0, 3.0]), numpy.array([0.0, 1.8, 1.8, 0.0])
    assert crossing(time, volts, 0.9, True, -1.0) == pytest.approx(0.5)
    assert crossing(time, volts, 0.9, False, -1.0) == pytest.approx(2.5)
    assert crossing(time, volts, 0.9, True, 1.0) is None


def test_garbled_outputs_fail(tmp_path):
    path = tmp_path / "outputs.txt"
    path.write_text("time v(q_past_1)\n0 0\n1e-9\n")
    with pytest.raises(pytest.fail.Exception, match="not a table"):
        read_outputs(path)
    path.write_text("")
    with pytest.raises(pytest.fail.Exception, match="empty"):
        read_outputs(path)
