# ------------------------------------------------------------------------------
# crosstalk.py  hand ladders at M = 0, 1, 2 against coupled runs
# ------------------------------------------------------------------------------

from pathlib import Path

from .. import histogram, layout, wire
from ..bench import Levels, Wave, settle_ns
from ..kit import Kit
from ..row import EDGES, FIGURES, instance, measure_nodes, open_session, row_instances
from ..spice import run_jobs
from ..spines import DRIVER, FLOP, LEAD_UM, extract_layout, members

LIMIT_PCT   = 10.0
BIN_PCT     = 1.0
INPUT_NS    = 0.1
SECTIONS    = 2
RISE_AT_NS  = 1.0
AREA        = "crosstalk"
STUDY_AREA  = "crosstalk-study"
CASES       = ("same", "quiet", "opposite")

# The CI set is every layer's 8-tap dfrtp_1 spine that can have neighbours. A 64-tap
# transient of the extracted row takes minutes, so the 64-tap spines run in the study.
CI_SPINES    = (("met2", 8), ("met3", 8), ("met4", 8))
STUDY_SPINES = (("met2", 64), ("met3", 64), ("met4", 64))


class CrosstalkError(Exception):
    pass


# ------------------------------------------------------------------------------
# spines
# ------------------------------------------------------------------------------

def spine(kit, layer, taps):
    width = kit.rules(layer)["width_um"]
    return wire.describe(kit, layer, width, FLOP, taps, True, DRIVER, LEAD_UM)


def spines(kit, chosen):
    return [spine(kit, layer, taps) for layer, taps in chosen]


# ------------------------------------------------------------------------------
# decks
# ------------------------------------------------------------------------------

def extracted_instances(kit, described, tap_farad):
    """The extracted row: the victim with its tap cells, each neighbour from its own driver."""
    nets = members(layout.SpineLayout(described, variant=kit.variant))
    ports = [label for _, labels in nets.values() for label in labels]
    victim = nets["driver"][1]
    lines = row_instances(kit, described, "", ports, victim[1:], "spine", "in")
    driver = kit.cell_name(described.driver)
    for name in layout.NEIGHBOURS:
        lines.append(instance(kit, f"{name}driver", driver, {"A": "aggressor", "X": name}, f"{name}driver_"))
        for label in nets[name][1][1:]:
            lines.append(f"c{label} {label} 0 {tap_farad:.9e}")
    return lines, [("driver", "driver")] + [(label, label) for label in victim[1:]]


def hand_networks(hand):
    """One hand ladder a Miller factor, each its own subcircuit."""
    text, names = [], {}
    for case in CASES:
        miller = wire.MILLER[case]
        name = f"hand_{case}"
        network = hand.network("pi", SECTIONS, miller, pins=False)
        text.append(network.subcircuit(name, f"{hand.spine.name}, pi ladder of {SECTIONS} sections a segment, "
                                             f"Miller factor {miller:g}"))
        names[case] = (name, network)
    return "".join(text), names


def hand_instances(kit, described, names):
    lines, nodes = [], {}
    for case, (name, network) in names.items():
        prefix = f"{case}_"
        ports = [f"{prefix}{node}" for node in [network.source] + [tap for tap in network.taps.values()
                                                                    if tap != network.source]]
        taps = [f"{prefix}{network.taps[f'tap{index}']}" for index in range(1, described.taps + 1)]
        lines += row_instances(kit, described, prefix, ports, taps, name, "in")
        nodes[case] = [("driver", f"{prefix}{network.source}")] + [(f"tap{index}", taps[index - 1])
                                                                   for index in range(1, described.taps + 1)]
    return lines, nodes


def waves(levels, settle):
    """Victim input, and the aggressor input of each case."""
    rise = RISE_AT_NS + levels.ramp_ns(INPUT_NS, True)
    fall = rise + settle
    victim = Wave(levels).edge(rise, INPUT_NS).edge(fall, INPUT_NS)
    aggressor = {"same": victim,
                 "quiet": Wave(levels),
                 "opposite": Wave(levels, start_high=True).edge(rise, INPUT_NS).edge(fall, INPUT_NS)}
    return victim, aggressor, fall + settle


# ------------------------------------------------------------------------------
# one spine
# ------------------------------------------------------------------------------

def run_spine(root, corner, described, cache=True):
    """Delay and slew at the driver pin and every tap, extracted against hand, for each case."""
    kit = Kit(corner=corner, root=root)
    drawn = layout.SpineLayout(described, variant=kit.variant)
    result = extract_layout(root, corner, drawn, kit)
    if result["refused"]:
        raise CrosstalkError(f"{described.name}: {result['refused']}")
    network_text = (layout.spine_folder(root, corner, drawn) / "network.sp").read_text()
    hand = wire.HandModel(kit, described, root)
    levels = Levels.of(kit)
    settle = settle_ns(INPUT_NS, hand.load_farad(2.0) * 1e12, levels)
    victim, aggressors, tstop = waves(levels, settle)
    cells = {kit.cell_name(described.driver), described.cell}

    lines, nodes = extracted_instances(kit, described, hand.tap_farad)
    deck, session = open_session(kit, root, f"{described.name} extracted", network_text, (lines, cells), cache)
    extracted, sessions = {}, [session]
    try:
        for case in CASES:
            extracted[case] = measure_nodes(deck, session, levels, victim, aggressors[case], tstop, nodes)
    finally:
        session.close()

    text, names = hand_networks(hand)
    lines, hand_nodes = hand_instances(kit, described, names)
    deck, session = open_session(kit, root, f"{described.name} hand ladders", text, (lines, cells), cache)
    sessions.append(session)
    try:
        values = measure_nodes(deck, session, levels, victim, aggressors["quiet"], tstop,
                          [node for case in CASES for node in
                           [(f"{case}_{name}", spice_node) for name, spice_node in hand_nodes[case]]])
    finally:
        session.close()

    rows = []
    for case in CASES:
        for name, _ in nodes:
            for figure in FIGURES:
                for edge in EDGES:
                    rows.append({"spine": described.name, "miller": wire.MILLER[case], "node": name,
                                 "figure": figure, "edge": edge,
                                 "extracted_ps": extracted[case][f"{name}_{figure}_{edge}"],
                                 "hand_ps": values[f"{case}_{name}_{figure}_{edge}"]})
    return {"spine": described.name, "rows": rows, "transients": sum(item.count for item in sessions),
            "simulated": sum(item.simulated for item in sessions)}


# ------------------------------------------------------------------------------
# judging
# ------------------------------------------------------------------------------

def misses(summaries):
    """Each Miller factor whose worst error passes the limit, with its error and node."""
    return {f"m{summary['miller']:g}": f"worst {summary['worst_pct']:+.1f}% at {summary['worst_node']} "
                                       f"({summary['worst_figure']})"
            for summary in summaries if abs(summary["worst_pct"]) > LIMIT_PCT}



def run(root, kit, chosen, workers=None, cache=True):
    described = spines(kit, chosen)
    kit.extract(sorted({kit.cell_name(item.driver) for item in described} | {item.cell for item in described}))
    results = run_jobs([(run_spine, (str(root), kit.corner, item, cache)) for item in described], workers,
                       label="ngspice", unit="spine")
    return results


def write(results, folder, stem):
    rows = [row for result in results for row in result["rows"]]
    return histogram.write(rows, folder, stem, width_pct=BIN_PCT, limit_pct=LIMIT_PCT)


def report(results, summaries, kit, command, commit, found, stem, pending_rows, area=AREA):
    lines = [f"# Crosstalk: hand ladders against coupled runs at {kit.corner}", "",
             f"Made by `{command}` at commit {commit}.", "",
             f"Each spine is extracted as by `udspine check extraction` and run in ngspice from its "
             f"{DRIVER.split('__')[-1]} driver, with the tap cells' C-extracted netlists at the taps, "
             f"while both neighbours are driven from their own drivers in the same direction, held low, or in "
             f"the opposite direction. Each neighbour is loaded with the tap pin capacitance at each tap, so that "
             f"it switches at the spine's rate. The hand model's pi ladder ({SECTIONS} sections a segment) with "
             f"Miller factors {', '.join(f'{wire.MILLER[case]:g}' for case in CASES)} is run with the same "
             f"driver and tap cells. The input slew is {INPUT_NS * 1000:g} ps. Compared are the 50% delay from "
             f"the driver's input and the 20-80% slew, rising and falling, at the driver pin and every tap. "
             f"The limit is {LIMIT_PCT:g}% worst per Miller factor.", "",
             "## 1 Spines", "", "The table below lists the spines run, with the transients that were simulated "
             "rather than read from the cache.", "",
             "| spine | points | transients | simulated in this run |", "|---|---|---|---|"]
    for result in results:
        lines.append(f"| {result['spine']} | {len(result['rows'])} | {result['transients']} "
                     f"| {result['simulated']} |")
    lines += ["", "## 2 Worst error per Miller factor", "",
              "The table below gives the worst error of each Miller factor, with the histogram and the CSV it "
              "was drawn from.", "",
              "| M | points | worst error (%) | spine | node | figure | histogram | data |",
              "|---|---|---|---|---|---|---|---|"]
    picked = histogram.worst([row for result in results for row in result["rows"]])
    for summary in summaries:
        row, error = picked[summary["miller"]]
        if (row["node"], row["figure"]) != (summary["worst_node"], summary["worst_figure"]) or \
                abs(error - summary["worst_pct"]) > 1e-3:
            raise CrosstalkError(f"the worst of M = {summary['miller']:g} in {Path(summary['csv']).name} is not "
                                 f"the worst of the runs")
        lines.append(f"| {summary['miller']:g} | {summary['points']} | {summary['worst_pct']:+.2f} "
                     f"| {row['spine']} | {row['node']} | {row['figure']} {row['edge']} "
                     f"| {Path(summary['png']).name} | {Path(summary['csv']).name} |")
    lines += ["", "## 3 Misses", ""]
    if found:
        lines += ["The Miller factors below miss.", "", "| M | reason | pending row |", "|---|---|---|"]
        lines += [f"| {key} | {reason} | {'yes' if f'{area}:{key}' in pending_rows else 'no'} |"
                  for key, reason in found.items()]
    else:
        lines.append("No Miller factor misses.")
    return "\n".join(lines) + "\n"
