# ------------------------------------------------------------------------------
# extraction.py  hand spine totals against Magic extraction
# ------------------------------------------------------------------------------

from .. import layout, wire
from ..kit import Kit
from ..spice import run_jobs
from ..spines import DRIVER, FLOP, LEAD_UM, PAIR_LAYER, PAIRS, extract_layout, members

# Lecture 9, "Wire extraction": extraction is good to 5-10%
LIMIT_PCT     = {"resistance": 5.0, "capacitance": 10.0, "coupling": 10.0}
CUT_LIMIT_PCT = 0.1

TAPS         = (8, 64)
OTHER_TAPS   = 16
OTHER_LAYER  = "met2"
AREA         = "extraction"


class ExtractionCheckError(Exception):
    pass


# ------------------------------------------------------------------------------
# fixed set
# ------------------------------------------------------------------------------

def fixed_set(kit):
    """The layouts the check judges: dfrtp_1 on every layer, the other cells on met2, and pairs."""
    layouts = []
    for layer in wire.LAYERS:
        width = kit.rules(layer)["width_um"]
        for taps in TAPS:
            for neighbours in (False, True):
                spine = wire.describe(kit, layer, width, FLOP, taps, neighbours, DRIVER, LEAD_UM)
                layouts.append(layout.SpineLayout(spine, variant=kit.variant))
    width = kit.rules(OTHER_LAYER)["width_um"]
    for cell in wire.SPINE_PINS:
        if cell != FLOP:
            spine = wire.describe(kit, OTHER_LAYER, width, cell, OTHER_TAPS, False, DRIVER, LEAD_UM)
            layouts.append(layout.SpineLayout(spine, variant=kit.variant))
    width = kit.rules(PAIR_LAYER)["width_um"]
    for taps, pair in PAIRS.items():
        spine = wire.describe(kit, PAIR_LAYER, width, FLOP, taps, False, DRIVER, pair["lead_um"])
        layouts.append(layout.pair(kit, spine, wire.SPINE_PINS[FLOP][1], pair["driver"]))
    return layouts


# ------------------------------------------------------------------------------
# one layout
# ------------------------------------------------------------------------------

def compare_layout(root, corner, drawn, kit=None):
    """Magic's networks of one layout and their figures against the hand model."""
    kit = kit or Kit(corner=corner, root=root)
    extracted = extract_layout(root, corner, drawn, kit)
    if extracted["refused"]:
        return {"layout": drawn.name, "refused": extracted["refused"], "nets": []}
    networks = extracted["networks"]
    nets = members(drawn)
    geometry = layout.spine_geometry(kit, drawn)
    limits = layout.check_pair(kit, drawn, root) if drawn.partner is not None else {}
    rows = []
    for net, (spine, labels) in nets.items():
        if spine is None:
            continue
        entry = networks[net]
        if drawn.partner is not None:
            hand = layout.pair_model(kit, geometry, net, root)
        else:
            hand = wire.HandModel(kit, spine, root)
        after = entry["network"].total_capacitance() + entry["cells_farad"]
        row = {"layout": drawn.name, "net": net, "layer": spine.layer, "cell": spine.cell, "taps": spine.taps,
               "neighbours": spine.neighbours,
               "magic": {"resistance_ohm": entry["resistance_ohm"], "capacitance_ff": entry["total_farad"] * 1e15,
                         "coupling_ff": {other: farad * 1e15 for other, farad in entry["coupling_farad"].items()}},
               "hand": {"resistance_ohm": hand.resistance_ohm, "capacitance_ff": hand.spine_farad(1.0) * 1e15},
               "in_cell_ohm": sorted(entry["in_cell_ohm"].values()),
               "cut": {"whole_ff": entry["whole_farad"] * 1e15, "after_ff": after * 1e15}}
        if drawn.partner is not None:
            row["hand"]["pair_ff"] = hand.coupling_farad() * 1e15
            row["limits"] = {**limits[net], "driver": spine.driver}
        rows.append(row)
    return {"layout": drawn.name, "refused": None, "nets": rows}


# ------------------------------------------------------------------------------
# judging
# ------------------------------------------------------------------------------

def error_pct(model, reference):
    if reference is None or model is None or not reference > 0:
        raise ExtractionCheckError(f"a figure to compare is missing or not positive: {model} against {reference}")
    return (model / reference - 1) * 100


def judge(row):
    """Errors of one net and whether each lies inside its limit."""
    errors = {"resistance": error_pct(row["hand"]["resistance_ohm"], row["magic"]["resistance_ohm"]),
              "capacitance": error_pct(row["hand"]["capacitance_ff"], row["magic"]["capacitance_ff"])}
    if "pair_ff" in row["hand"]:
        other = next(iter(row["magic"]["coupling_ff"].values()), None)
        errors["coupling"] = error_pct(row["hand"]["pair_ff"], other)
    cut = (row["cut"]["after_ff"] / row["cut"]["whole_ff"] - 1) * 100
    passed = all(abs(error) <= LIMIT_PCT[figure] for figure, error in errors.items())
    return errors, cut, passed and abs(cut) <= CUT_LIMIT_PCT


def worst(rows, figure):
    """The row with the greatest absolute error of one figure; the first one wins a tie."""
    if not rows:
        raise ExtractionCheckError("no net to pick the worst from")
    return max(enumerate(rows), key=lambda item: (abs(item[1]["errors"][figure]), -item[0]))[1]


def misses(results):
    """Each layout that is refused or has a net outside a limit, with its reason."""
    found = {}
    for result in results:
        if result["refused"]:
            found[result["layout"]] = f"refused: {result['refused']}"
            continue
        for row in result["nets"]:
            if not row["passed"]:
                text = ", ".join(f"{figure} {error:+.1f}%" for figure, error in row["errors"].items()
                                 if abs(error) > LIMIT_PCT[figure])
                if abs(row["cut_pct"]) > CUT_LIMIT_PCT:
                    text = ", ".join(filter(None, [text, f"cut {row['cut_pct']:+.3f}%"]))
                found[result["layout"]] = "; ".join(filter(None, [found.get(result["layout"]),
                                                                   f"{row['net']} {text}"]))
    return found


def run(root, kit, workers=None):
    layouts = fixed_set(kit)
    kit.extract(sorted({cell for drawn in layouts for cell in _cells(drawn)}))
    results = run_jobs([(compare_layout, (str(root), kit.corner, drawn)) for drawn in layouts], workers,
                       label="Magic", unit="layout")
    for result in results:
        for row in result["nets"]:
            row["errors"], row["cut_pct"], row["passed"] = judge(row)
    return results


def _cells(drawn):
    spines = [drawn.spine] + ([drawn.partner] if drawn.partner else [])
    return {cell for spine in spines for cell in (spine.cell, spine.driver)}


# ------------------------------------------------------------------------------
# report
# ------------------------------------------------------------------------------

def report(results, kit, command, commit, found, pending_rows):
    rows = [row for result in results for row in result["nets"]]
    lines = [f"# Spine extraction against the hand model at {kit.corner}", "",
             f"Made by `{command}` at commit {commit}.", "",
             f"Each layout is one spine row drawn by a generated Magic script: the driver "
             f"({DRIVER.split('__')[-1]}, lead {LEAD_UM:g} um), the tap cells at their LEF pitch, a via stack "
             f"down to each pin, and the two neighbours at minimum spacing where the spine has them. It is "
             f"flattened and extracted with style ngspice({kit.variant}) and extresist. The network is cut at "
             f"the labels on the via stacks, which Magic places on top of each stack's lowest contact. "
             f"Resistance is taken from the driver node to the far tap node by nodal analysis. Capacitance is "
             f"the spine's total, with coupling at a Miller factor of 1: the whole net's, less the pin "
             f"capacitance of each cell's own C-extracted netlist. The limits are {LIMIT_PCT['resistance']:g}% "
             f"on resistance and {LIMIT_PCT['capacitance']:g}% on capacitance (Lecture 9, \"Wire extraction\").",
             "", "## 1 Nets", "",
             "The table below gives each net's figures, Magic's and the hand model's, and the hand model's error.",
             "", "| layout | net | R Magic (ohm) | R hand (ohm) | R error (%) | C Magic (fF) | C hand (fF) "
             "| C error (%) | in-cell R (ohm) | result |", "|---|---|---|---|---|---|---|---|---|---|"]
    for result in results:
        if result["refused"]:
            lines.append(f"| {result['layout']} | | | | | | | | | refused |")
        for row in result["nets"]:
            magic, hand, errors = row["magic"], row["hand"], row["errors"]
            cell = row["in_cell_ohm"]
            lines.append(f"| {row['layout']} | {row['net']} | {magic['resistance_ohm']:.2f} "
                         f"| {hand['resistance_ohm']:.2f} | {errors['resistance']:+.2f} "
                         f"| {magic['capacitance_ff']:.3f} | {hand['capacitance_ff']:.3f} "
                         f"| {errors['capacitance']:+.2f} | {cell[0]:.0f} to {cell[-1]:.0f} "
                         f"| {'pass' if row['passed'] else 'miss'} |")
    lines += ["", "## 2 Worst per layer", "",
              "The table below gives the worst error of each figure over the nets of each layer.", "",
              "| layer | nets | worst R error (%) | net | worst C error (%) | net |", "|---|---|---|---|---|---|"]
    for layer in wire.LAYERS:
        mine = [row for row in rows if row["layer"] == layer]
        if not mine:
            continue
        r_row, c_row = worst(mine, "resistance"), worst(mine, "capacitance")
        lines.append(f"| {layer} | {len(mine)} | {r_row['errors']['resistance']:+.2f} | {r_row['layout']} "
                     f"| {c_row['errors']['capacitance']:+.2f} | {c_row['layout']} |")
    pairs = [row for row in rows if "pair_ff" in row["hand"]]
    if pairs:
        drivers = " and ".join(f"by {pair['driver'].split('__')[-1]} at {taps} taps" for taps, pair in PAIRS.items())
        leads = " and ".join(f"{pair['lead_um']:g} um at {taps} taps" for taps, pair in PAIRS.items())
        lines += ["", "## 3 Clock and async pair", "",
                  f"Each pair holds dfrtp_1's CLK spine, driven by {DRIVER.split('__')[-1]}, and its RESET_B "
                  f"spine beside it, driven {drivers}. The RESET_B driver stands left of the CLK driver. "
                  f"The CLK lead is {leads}.", "",
                  "The table below gives the coupling between the two spines of each pair, Magic's against the "
                  "hand model's sidewall term over their common run, less what the cells' netlists hold "
                  "between the two pins.", "",
                  "| layout | net | coupling Magic (fF) | coupling hand (fF) | error (%) |", "|---|---|---|---|---|"]
        for row in pairs:
            magic = next(iter(row["magic"]["coupling_ff"].values()))
            lines.append(f"| {row['layout']} | {row['net']} | {magic:.3f} | {row['hand']['pair_ff']:.3f} "
                         f"| {row['errors']['coupling']:+.2f} |")
        lines += ["", "The table below gives each spine's driver load and far-end 20-80% slew from the hand model, "
                  "with the coupling to the other spine grounded at a Miller factor of 1, against the driver's "
                  "max_capacitance and the tap pin's max_transition. A pair with a spine past either limit is "
                  "refused before it is drawn.", "",
                  "| layout | net | driver | load (fF) | max_capacitance (fF) | far-end slew (ns) "
                  "| max_transition (ns) |", "|---|---|---|---|---|---|---|"]
        for row in pairs:
            limits = row["limits"]
            lines.append(f"| {row['layout']} | {row['net']} | {limits['driver'].split('__')[-1]} "
                         f"| {limits['load_pf'] * 1e3:.2f} | {limits['max_capacitance_pf'] * 1e3:.2f} "
                         f"| {limits['far_slew_ns']:.3f} | {limits['max_transition_ns']:g} |")
    lines += ["", "## 4 Cut", "",
              f"The table below checks that the cut loses no capacitance: the spine network's capacitors and "
              f"the cells' netlist pin capacitance against the whole net. The limit is {CUT_LIMIT_PCT:g}%.", "",
              "| layout | net | whole net (fF) | spine and cells (fF) | difference (%) |", "|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['layout']} | {row['net']} | {row['cut']['whole_ff']:.3f} "
                     f"| {row['cut']['after_ff']:.3f} | {row['cut_pct']:+.4f} |")
    lines += ["", "## 5 Misses", ""]
    if found:
        lines += ["The layouts below miss and stand on the pending list.", "",
                  "| layout | reason | pending row |", "|---|---|---|"]
        for name, reason in found.items():
            lines.append(f"| {name} | {reason} | {'yes' if f'{AREA}:{name}' in pending_rows else 'no'} |")
    else:
        lines.append("No layout misses.")
    return "\n".join(lines) + "\n"
