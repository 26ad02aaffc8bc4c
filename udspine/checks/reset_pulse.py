# ------------------------------------------------------------------------------
# reset_pulse.py  short clear pulses against the pulse-width rule
# ------------------------------------------------------------------------------

from ..bench import CELLS, EDGE_NS, Bench, BenchError, Wave, constant
from ..search import delay_within

WIDTHS_PS = tuple(range(100, 310, 10))
START_NS  = 3.0
STOP_NS   = 6.0


def classify(delay, undisturbed, end, vdd, degrade_pct):
    """Whether the delay-only rule passes, and whether the output keeps its new rail."""
    if end is None:
        raise BenchError("pulse step without its final output level")
    return delay_within(delay, undisturbed, degrade_pct), end <= vdd * degrade_pct / 100


def run(root, corner, cell, clock_high, widths_ps=WIDTHS_PS):
    bench = Bench(root, corner, cell, "pulse.sp")
    spec, levels = bench.spec, bench.levels
    load = bench.kit.index_values(cell, spec["clock"])[1][0]
    pct = bench.kit.degrade_pct(cell)

    def step(width_ns):
        clock = Wave(levels).edge(0.5, EDGE_NS)
        if not clock_high:
            clock.edge(1.5, EDGE_NS)
        clear = Wave(levels, start_high=True).edge(START_NS, EDGE_NS)
        if width_ns is not None:
            clear.edge(START_NS + width_ns, EDGE_NS)
        pwls = {spec["clock"]: clock.pwl(), spec["data"]: constant(levels, True), spec["clear"]: clear.pwl()}
        values = bench.run(["q_before", "cell_fall", "q_end"], may_fail=["cell_fall"], pin=spec["clear"],
                           output=spec["output"], pwls=pwls, load_pf=load, tstop_ns=STOP_NS,
                           from_ns=START_NS - 0.1)
        if values["q_before"] < 0.9 * levels.vdd:
            raise BenchError(f"{bench.cell}: {spec['output']} is not high before the pulse")
        return values

    rows = []
    try:
        undisturbed = step(None)["cell_fall"]
        for width_ps in widths_ps:
            values = step(width_ps / 1000)
            rule, held = classify(values["cell_fall"], undisturbed, values["q_end"], levels.vdd, pct)
            rows.append({"clock": int(clock_high), "width_ps": width_ps, "undisturbed_ps": undisturbed * 1e12,
                         "delay_ps": None if values["cell_fall"] is None else values["cell_fall"] * 1e12,
                         "end_v": values["q_end"], "rule": rule, "held": held})
    finally:
        bench.close()
    return rows


def report(rows, cell, command, commit):
    lines = [f"# Clear pulses on {cell}", "",
             f"Made by `{command}` at commit {commit}.", "",
             f"{CELLS[cell]['output']} holds one when RESET_B falls for the width below, "
             "with D high and 10 ps edges. The rule column is the delay-only pulse rule "
             "(clear delay within 10% of the undisturbed one), and the held column says whether "
             "the output is still within 10% of ground 3 ns after the pulse began.", "",
             "| CLK | width (ps) | clear delay (ps) | undisturbed (ps) | output at end (V) | rule | held |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        delay = "none" if row["delay_ps"] is None else f"{row['delay_ps']:.1f}"
        lines.append(f"| {row['clock']} | {row['width_ps']} | {delay} | {row['undisturbed_ps']:.1f} "
                     f"| {row['end_v']:.3f} | {'pass' if row['rule'] else 'fail'} "
                     f"| {'yes' if row['held'] else 'no'} |")
    return "\n".join(lines) + "\n"
