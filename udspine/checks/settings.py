# ------------------------------------------------------------------------------
# settings.py  simulator settings study per deck family
# ------------------------------------------------------------------------------

import math
import time
from dataclasses import replace

from .. import driver, macro, playback, tables
from ..bench import Bench
from ..constraints import Recovery, Removal
from ..kit import Kit
from ..kit import short_name as _short
from ..search import Search
from ..settings import BASELINE, STUDIED, plain
from ..spice import run_jobs, simulated_only, step_seconds
from .playback import SLEWS_NS

# candidates and reference
RELTOLS          = (1e-3, 1e-4)
METHODS          = ("gear", "trap")
STEP_FACTORS     = (1, 2)
REFERENCE_RELTOL = 1e-5
# a pin's charge is integrated over its whole edge and settling, which the cell family's
# steps leave up to 16% wrong, so the capacitance decks are stepped down from the baseline
FAMILY_STEP_FACTORS = {"capacitance": (0.5, 1)}
# trtol sets most of the cost of the macro row's 64-tap transients, so that family's candidates
# also loosen it. Every other family keeps its baseline trtol
FAMILY_TRTOLS = {"macro": (0.15, 1.0, 7.0)}

# rules against the reference
CONSTRAINT_PS = 0.1
FIGURE_PCT    = 0.1
KINDS         = ("constraint", "delay", "slew", "crossing", "capacitance")

# sample
FLOP          = "sky130_fd_sc_hd__dfrtp_1"
BUFFERS       = ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__clkbuf_8")
ROW_DRIVER    = "sky130_fd_sc_hd__clkbuf_8"
SPINES        = (("met2", 8), ("met2", 64))
CROSSING_PINS = ("CLK", "RESET_B")
SLEW_NS       = SLEWS_NS[0]
RESOLUTION_NS = 1e-5
# half the clock phase, so that a release at either end stays inside the bench at 1.5 ns slews
WINDOW_NS     = 2.0

REFERENCE = "reference"
TODAY     = "today"


class SettingsStudyError(Exception):
    pass


# ------------------------------------------------------------------------------
# settings of the study
# ------------------------------------------------------------------------------

def members(family, reltol, method, factor, trtol=None):
    """The setting of each deck family in a studied family, its steps scaled from the baseline.
    A member keeps its baseline trtol unless one is given."""
    found = {}
    for member in STUDIED[family]:
        setting = replace(BASELINE[member].scaled(factor), reltol=reltol, method=method)
        found[member] = setting if trtol is None else replace(setting, trtol=trtol)
    return found


def candidates(family):
    """Label and member settings of each candidate, then the reference and, where no candidate
    matches the baseline, the baseline itself."""
    found = []
    factors = step_factors(family)
    for reltol in RELTOLS:
        for method in METHODS:
            for factor in factors:
                for trtol in trtols(family):
                    settings = members(family, reltol, method, factor, trtol)
                    found.append((_label(family, settings), settings))
    found.append((REFERENCE, reference(family)))
    today = {member: BASELINE[member] for member in STUDIED[family]}
    if all(settings != today for _, settings in found):
        found.append((TODAY, today))
    return found


def step_factors(family):
    return FAMILY_STEP_FACTORS.get(family, STEP_FACTORS)


def trtols(family):
    """The trtols of the family's candidates, or None alone where its members keep their own."""
    return FAMILY_TRTOLS.get(family, (None,))


def reference_factor(family):
    """Half the least maximum step of the family's candidates."""
    return min(step_factors(family)) / 2


def reference(family):
    """The members at the reference: reltol 1e-5, gear, half the least candidate step and the
    least candidate trtol."""
    return members(family, REFERENCE_RELTOL, "gear", reference_factor(family), min(trtols(family)))


def _label(family, settings):
    first = next(iter(settings.values()))
    steps = " and ".join(plain(setting.max_step_ps) for setting in settings.values())
    label = f"reltol {plain(first.reltol)}, {first.method}, {steps} ps"
    return f"{label}, trtol {plain(first.trtol)}" if family in FAMILY_TRTOLS else label


# ------------------------------------------------------------------------------
# samples
# ------------------------------------------------------------------------------

def _points(axes):
    xs, ys = axes
    return [(xs[0], ys[0]), (xs[len(xs) // 2], ys[len(ys) // 2]), (xs[-1], ys[-1])]


def cell_sample(root, corner, setting, kit):
    figures = {}
    slews = kit.index_values(FLOP, "CLK")[0]
    for search_class in (Recovery, Removal):
        bench = search_class(root, corner, FLOP, False, setting=setting)
        try:
            for slew, _ in _points((slews, slews)):
                search = Search(lambda value: bench.passes(value, slew, slew), resolution=RESOLUTION_NS)
                value = search.bisect(-WINDOW_NS, WINDOW_NS)
                figures[f"{_short(FLOP)} {search_class.__name__.lower()} {slew:g}/{slew:g} ns"] = \
                    ("constraint", value * 1000)
        finally:
            bench.close()
    arcs = [(FLOP, "clk_to_q.sp", "CLK", tables._clock_to_output), (FLOP, "clear.sp", "RESET_B", tables._clear)]
    arcs += [(cell, "delay.sp", "A", tables._buffer) for cell in BUFFERS]
    for cell, deck, related, measures in arcs:
        bench = Bench(root, corner, cell, deck, False, kit=kit, setting=setting)
        try:
            measure = measures(bench, {})
            for slew, load in _points(kit.index_values(cell, related)):
                for name, value in measure(slew, load).items():
                    kind = "slew" if name.endswith("transition") else "delay"
                    figures[f"{_short(cell)} {name} {slew:g} ns {load:g} pF"] = (kind, value)
        finally:
            bench.close()
    return figures


def capacitance_sample(root, corner, setting, kit):
    figures = {}
    for cell in (*BUFFERS, FLOP):
        pins = tables.pin_caps(root, corner, cell, False, setting=setting)["pins"]
        for pin, values in pins.items():
            for name, value in values.items():
                figures[f"{_short(cell)} {pin} {name}"] = ("capacitance", value)
    spec = {"kind": "tap", "outputs": kit.outputs(FLOP)}
    crossing = tables.crossing_caps(root, corner, FLOP, False, spec=spec, pins=list(CROSSING_PINS), setting=setting)
    for pin in CROSSING_PINS:
        for edge, values in crossing["pins"][pin].items():
            for share, value in zip(crossing["shares"][edge], values):
                figures[f"{_short(FLOP)} {pin} {edge} capacitance up to {share:g}"] = ("capacitance", value)
    return figures


def row_sample(root, corner, setting, kit, prepared):
    figures = {}
    for layer, taps in SPINES:
        described = playback.spine(kit, layer, taps, ROW_DRIVER)
        values, _ = playback.reference(kit, root, described, SLEW_NS, False, prepared["networks"][taps], setting)
        for name, value in values.items():
            figures[f"{layer} {taps} taps {name}"] = ("delay" if "_delay_" in name else "slew", value)
    return figures


# macro rows at 0.1/0.1 ns: the 8-tap pair's recovery and removal bisected inside fixed brackets, and
# every tap's clock-to-output delay of the 64-tap pair's recovery undisturbed and near its boundary, at the
# estimate of its recovery
MACRO_BRACKETS_NS = {"recovery_rising RESET_B rise": (-0.15, -0.05), "removal_rising RESET_B rise": (0.2, 0.3)}
MACRO_NEAR_NS     = -0.18


def macro_sample(root, corner, setting, kit, prepared):
    figures = {}
    for taps, entry in prepared["macros"].items():
        row = macro.MacroRow(kit, entry["drawn"], entry["network"])
        labels = MACRO_BRACKETS_NS if taps == macro.SHORT_TAPS else {"recovery_rising RESET_B rise": None}
        for label, bracket in labels.items():
            figure = macro.figure_named(row.pin, label)
            plan = macro.plan_for(kit, figure, macro.POINT, row.taps, row.pin, row.cell)
            case = macro.cases(plan, figure)[0]
            engine = macro.RowEngine(row, root, corner, plan, entry["load_pf"], False, setting)
            try:
                outcomes = macro.Outcomes(engine, case)
                if bracket is not None:
                    value = Search(outcomes.passes, resolution=RESOLUTION_NS).bisect(*bracket)
                    figures[f"{taps} taps {label}"] = ("constraint", value * 1000)
                    continue
                for name, value in (("undisturbed", case.early()), ("near the boundary", MACRO_NEAR_NS)):
                    step = case.step(value)
                    for tap, measured in engine.measure(step).items():
                        if measured.get("cross") is None:
                            raise SettingsStudyError(f"{row.name} at {setting.label}: tap{tap} has no output edge "
                                                     f"{name}")
                        figures[f"{taps} taps tap{tap} delay {name}"] = ("delay", (measured["cross"] - step.at) * 1000)
            finally:
                engine.close()
    return figures


def driver_sample(root, corner, settings, kit, prepared):
    figures = {}
    for cell in BUFFERS:
        spec = {"kind": "buffer", "input": "A", "output": kit.outputs(cell)[0]}
        bench = Bench(root, corner, cell, driver.DECK, False, kit=kit, spec=spec, setting=settings["driver"])
        try:
            for slew, load in _points((driver.slews(kit, cell), driver.loads(kit, cell))):
                for name, value in driver.crossings(bench, slew, load).items():
                    figures[f"{_short(cell)} {name} {slew:g} ns {load:g} pF"] = ("crossing", value)
        finally:
            bench.close()
    for layer, taps in SPINES:
        described = playback.spine(kit, layer, taps, ROW_DRIVER)
        values, _ = playback.model(kit, root, described, SLEW_NS, prepared["fitted"], prepared["tap_farads"][taps],
                                   False, settings["pi"])
        for name, value in values.items():
            figures[f"{layer} {taps} taps pi {name}"] = ("delay" if "_delay_" in name else "slew", value)
    return figures


def run_sample(root, corner, family, label, settings, prepared):
    """One family's sample at one setting, never from the cache, so that its seconds are its own."""
    kit = Kit(corner=corner, root=root)
    started, simulated = time.monotonic(), step_seconds()
    with simulated_only(f"the {family} sample at {label}"):
        if family == "cell":
            figures = cell_sample(root, corner, settings["cell"], kit)
        elif family == "capacitance":
            figures = capacitance_sample(root, corner, settings["capacitance"], kit)
        elif family == "row":
            figures = row_sample(root, corner, settings["row"], kit, prepared)
        elif family == "macro":
            figures = macro_sample(root, corner, settings["macro"], kit, prepared)
        else:
            figures = driver_sample(root, corner, settings, kit, prepared)
    return {"family": family, "label": label, "settings": {member: setting.label for member, setting in settings.items()},
            "seconds": step_seconds() - simulated, "wall_seconds": time.monotonic() - started,
            "figures": {name: {"kind": kind, "value": value} for name, (kind, value) in figures.items()}}


def prepare(root, kit, cache, families):
    """The inputs that every setting shares: the spines' networks, the tap capacitances and the
    clkbuf_8 model, each at its family's own setting, and the macro rows' pair networks."""
    prepared = {"networks": {}, "tap_farads": {}, "macros": {}}
    if {"row", "driver and pi"} & set(families):
        for layer, taps in SPINES:
            described = playback.spine(kit, layer, taps, ROW_DRIVER)
            prepared["networks"][taps] = playback.extracted(kit, root, described)
            prepared["tap_farads"][taps] = playback.tap_farads(kit, root, described, cache)
        prepared["fitted"] = driver.DriverModel(driver.characterise(str(root), kit.corner, ROW_DRIVER, cache))
    if "macro" in families:
        for taps in (macro.SHORT_TAPS, macro.LONG_TAPS):
            drawn = macro.pair_of(kit, taps)
            entry = macro.prepare(root, kit, drawn, [macro.POINT], cache)
            prepared["macros"][taps] = {key: entry[key] for key in ("drawn", "network", "load_pf")}
    return prepared


# the macro and row families first, because their 64-tap transients are the longest jobs
ORDER = ("macro", "row", "cell", "capacitance", "driver and pi")


def run(root, kit, workers=None, cache=True, families=ORDER):
    unknown = sorted(set(families) - set(STUDIED))
    if unknown:
        raise SettingsStudyError(f"no deck family {unknown[0]!r}; the families are {', '.join(STUDIED)}")
    kit.extract(sorted({FLOP, *BUFFERS}))
    prepared = prepare(root, kit, cache, families)
    jobs = [(run_sample, (str(root), kit.corner, family, label, settings, prepared))
            for family in ORDER if family in families for label, settings in candidates(family)]
    return run_jobs(jobs, workers, label="ngspice", unit="setting")


# ------------------------------------------------------------------------------
# comparison and choice
# ------------------------------------------------------------------------------

def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SettingsStudyError(f"{where} is not a number: {value!r}")
    return float(value)


def difference(kind, value, reference, where):
    """Difference from the reference: in ps for a constraint, in percent of the reference otherwise."""
    value, reference = _number(value, where), _number(reference, f"{where} at the reference")
    if kind == "constraint":
        return abs(value - reference)
    if kind not in KINDS:
        raise SettingsStudyError(f"{where} has no known kind: {kind!r}")
    if reference == 0:
        raise SettingsStudyError(f"{where} is zero at the reference, so it has no relative difference")
    return abs(value - reference) / abs(reference) * 100


def limit(kind):
    return CONSTRAINT_PS if kind == "constraint" else FIGURE_PCT


def compare(sample, reference):
    """Worst difference of each figure kind, the figure that gives it, and whether all lie within the rules."""
    where = f"{sample['family']} at {sample['label']}"
    figures = sample.get("figures")
    if not isinstance(figures, dict) or not figures:
        raise SettingsStudyError(f"{where} holds no figures")
    missing = sorted(set(reference["figures"]) - set(figures))
    extra = sorted(set(figures) - set(reference["figures"]))
    if missing or extra:
        raise SettingsStudyError(f"{where}: figure {(missing or extra)[0]} is "
                                 f"{'missing' if missing else 'not in the reference'}")
    worst = {}
    for name, entry in figures.items():
        kind = entry.get("kind")
        if kind != reference["figures"][name].get("kind"):
            raise SettingsStudyError(f"{where}: figure {name} changes kind against the reference")
        found = difference(kind, entry.get("value"), reference["figures"][name].get("value"), f"{where}: {name}")
        if kind not in worst or found > worst[kind][0]:
            worst[kind] = (found, name)
    within = all(found <= limit(kind) for kind, (found, _) in worst.items())
    return {"worst": worst, "within": within}


def choose(samples, families=tuple(STUDIED)):
    """Each family's comparison rows and its cheapest setting within the rules, or None when no
    candidate lies within them; the first one wins a tie in seconds."""
    chosen = {}
    for family in families:
        mine = [sample for sample in samples if sample.get("family") == family]
        if not mine:
            raise SettingsStudyError(f"the study holds no sample of the {family} family")
        references = [sample for sample in mine if sample.get("label") == REFERENCE]
        if len(references) != 1:
            raise SettingsStudyError(f"the {family} family has {len(references)} reference samples, not one")
        reference = references[0]
        for name, entry in reference.get("figures", {}).items():
            _number(entry.get("value"), f"{family} at the reference: {name}")
        rows = []
        for sample in mine:
            seconds = _number(sample.get("seconds"), f"{family} at {sample.get('label')}: seconds")
            rows.append({**compare(sample, reference), "label": sample["label"], "seconds": seconds})
        eligible = [row for row in rows if row["label"] not in (REFERENCE, TODAY) and row["within"]]
        best = min(eligible, key=lambda row: row["seconds"]) if eligible else None
        chosen[family] = {"rows": rows, "chosen": best["label"] if best else None}
    return chosen


# ------------------------------------------------------------------------------
# report
# ------------------------------------------------------------------------------

def _worst_cell(row, kind):
    if kind not in row["worst"]:
        return "-"
    found = row["worst"][kind][0]
    return f"{found:.3f}" if kind == "constraint" else f"{found:.4f}"


def _binding(row):
    kind, (found, name) = max(row["worst"].items(), key=lambda item: item[1][0] / limit(item[0]))
    unit = "ps" if kind == "constraint" else "%"
    return f"{name} ({found:.4g} {unit}, {found / limit(kind) * 100:.0f}% of the rule)"


def _setting_text(family, label):
    if label == REFERENCE:
        return f"reference ({_label(family, reference(family))})"
    if label == TODAY:
        return "baseline (" + ", ".join(f"{member} {BASELINE[member].label}" for member in STUDIED[family]) + ")"
    return label


def _baseline(family, chosen):
    """The row of the family's baseline: the candidate that equals it, or its own sample."""
    today = {member: BASELINE[member] for member in STUDIED[family]}
    labels = {label for label, settings in candidates(family) if settings == today or label == TODAY}
    found = [row for row in chosen["rows"] if row["label"] in labels]
    if not found:
        raise SettingsStudyError(f"the study holds no sample of the {family} family at its baseline")
    return found[0]


def report(samples, chosen, kit, command, commit, seconds, workers):
    flop_slews = kit.index_values(FLOP, "CLK")[0]
    constraint_points = ", ".join(f"{slew:g}/{slew:g}" for slew, _ in _points((flop_slews, flop_slews)))
    counts = {}
    for sample in samples:
        if sample["label"] == REFERENCE:
            for entry in sample["figures"].values():
                counts[(sample["family"], entry["kind"])] = counts.get((sample["family"], entry["kind"]), 0) + 1
    lines = [f"# Simulator settings at {kit.corner}", "",
             f"Generated by `{command}` at commit {commit}, in {seconds:.0f} s on {workers} workers.", "",
             "Each family of decks runs at one ngspice setting of relative tolerance, integration method, "
             "maximum transient step and truncation-error tolerance (trtol). The study runs a fixed sample of "
             f"each family at its candidate settings and at a reference setting of reltol {plain(REFERENCE_RELTOL)}, "
             "gear and half the baseline maximum step. A candidate is within the rules when every constraint of "
             "the sample lies within "
             f"{CONSTRAINT_PS:g} ps of the reference and every delay, slew, crossing and capacitance within {FIGURE_PCT:g}%. "
             "The chosen setting of a family is the candidate within the rules whose sample takes the fewest "
             "seconds. The candidates take reltol 1e-3 or 1e-4, gear or trap, and the baseline maximum step or "
             "twice it, which makes eight. The capacitance decks take the baseline step or half it instead, and "
             "their reference takes a quarter of it. The macro family's candidates also take trtol 0.15, 1 or 7, "
             "which makes 24, and its reference takes trtol 0.15. Every other deck keeps its baseline trtol "
             "throughout, which is 0.15 except in the pi deck, where ngspice's default applies. The driver deck "
             "and the pi deck it feeds form one family: a candidate gives both the same reltol and method and "
             "scales each deck's own baseline step. The seconds are the time "
             "ngspice spent in the sample's transients, with the model loads at session start left out, and "
             "no step of the sample is read from the cache.", "",
             "## 1 Sample", "",
             "The table below gives the sample of each family. Constraints are bisected to "
             f"{RESOLUTION_NS * 1e6:g} fs here, against 0.5 ps in the library, so that a shift of 0.1 ps shows.", "",
             "| family | deck | cells and points | figures |", "|---|---|---|---|"]
    rows = {"cell": [f"| cell | recovery.sp, removal.sp | {_short(FLOP)} recovery and removal at CLK/RESET_B slews "
                     f"{constraint_points} ns | {counts.get(('cell', 'constraint'), 0)} constraints |"]}
    for cell, related, deck in ((FLOP, "CLK", "clk_to_q.sp"), (FLOP, "RESET_B", "clear.sp"),
                                *((cell, "A", "delay.sp") for cell in BUFFERS)):
        points = ", ".join(f"{slew:g} ns {load:g} pF" for slew, load in _points(kit.index_values(cell, related)))
        rows["cell"].append(f"| cell | {deck} | {_short(cell)} {related} at {points} | delay and slew |")
    rows["capacitance"] = [
        f"| capacitance | pin_cap.sp | {', '.join(_short(cell) for cell in (*BUFFERS, FLOP))}, every input "
        f"in every state of the others | {counts.get(('capacitance', 'capacitance'), 0)} capacitances in all |",
        f"| capacitance | crossing_cap.sp | {_short(FLOP)} {' and '.join(CROSSING_PINS)} at "
        f"{tables.CAP_SLEW_NS:g} ns, up to each output crossing | with the pin capacitances |"]
    spines = " and ".join(f"{layer} {taps}-tap" for layer, taps in SPINES)
    rows["row"] = [f"| row | crosstalk.sp | {spines} {_short(FLOP)} spines from {_short(ROW_DRIVER)} at {SLEW_NS:g} ns, "
                   f"driver pin and every tap | {counts.get(('row', 'delay'), 0)} delays, "
                   f"{counts.get(('row', 'slew'), 0)} slews |"]
    brackets = ", ".join(f"{label.split()[0]} in {low * 1000:g} to {high * 1000:g} ps"
                         for label, (low, high) in MACRO_BRACKETS_NS.items())
    rows["macro"] = [f"| macro | macro.sp | the {macro.SHORT_TAPS}-tap {_short(FLOP)} pair at "
                     f"{macro.POINT.label}: {brackets}; the {macro.LONG_TAPS}-tap pair: every tap's "
                     f"clock-to-output delay of recovery undisturbed and at {MACRO_NEAR_NS * 1000:g} ps | "
                     f"{counts.get(('macro', 'constraint'), 0)} constraints, {counts.get(('macro', 'delay'), 0)} "
                     f"delays |"]
    rows["driver and pi"] = []
    for cell in BUFFERS:
        points = ", ".join(f"{slew:g} ns {load:g} pF"
                           for slew, load in _points((driver.slews(kit, cell), driver.loads(kit, cell))))
        rows["driver and pi"].append(f"| driver and pi | driver.sp | {_short(cell)} at {points}, every output "
                                     f"crossing | crossings |")
    rows["driver and pi"].append(f"| driver and pi | playback.sp | {spines} spines, the {_short(ROW_DRIVER)} model "
                                 f"at {SLEW_NS:g} ns, driver pin and every tap | "
                                 f"{counts.get(('driver and pi', 'delay'), 0)} delays, "
                                 f"{counts.get(('driver and pi', 'slew'), 0)} slews |")
    for family in chosen:
        lines += rows[family]
    lines += ["",
              "## 2 Chosen settings", "",
              "The table below gives the chosen setting of each family beside its baseline, with the worst "
              "differences of the chosen setting from the reference. A family with no candidate within the "
              "rules keeps its baseline.", "",
              "| family | baseline | seconds | chosen | seconds | constraint (ps) | delay (%) | slew (%) "
              "| crossing (%) | capacitance (%) |", "|---|---|---|---|---|---|---|---|---|---|"]
    for family, found in chosen.items():
        base = _baseline(family, found)
        picked = next((row for row in found["rows"] if row["label"] == found["chosen"]), None)
        if picked is None:
            lines.append(f"| {family} | {_setting_text(family, base['label'])} | {base['seconds']:.1f} "
                         f"| none within the rules, baseline kept | - | - | - | - | - | - |")
            continue
        lines.append(f"| {family} | {_setting_text(family, base['label'])} | {base['seconds']:.1f} | {picked['label']} "
                     f"| {picked['seconds']:.1f} | " + " | ".join(_worst_cell(picked, kind) for kind in KINDS) + " |")
    lines += ["", "## 3 Every setting", "",
              "The table below gives every setting of each family: the seconds of its sample and its worst "
              "difference from the reference for each kind of figure.", "",
              "| family | setting | seconds | constraint (ps) | delay (%) | slew (%) | crossing (%) | capacitance (%) "
              "| within the rules |",
              "|---|---|---|---|---|---|---|---|---|"]
    for family, found in chosen.items():
        for row in found["rows"]:
            within = "-" if row["label"] == REFERENCE else ("yes" if row["within"] else "no")
            lines.append(f"| {family} | {_setting_text(family, row['label'])} | {row['seconds']:.1f} | "
                         + " | ".join(_worst_cell(row, kind) for kind in KINDS) + f" | {within} |")
    lines += ["", "## 4 Binding figures", "",
              "The table below names, for each setting, the figure whose difference from the reference takes "
              "the largest share of its rule.", "",
              "| family | setting | figure |", "|---|---|---|"]
    for family, found in chosen.items():
        for row in found["rows"]:
            if row["label"] != REFERENCE:
                lines.append(f"| {family} | {_setting_text(family, row['label'])} | {_binding(row)} |")
    return "\n".join(lines) + "\n"
