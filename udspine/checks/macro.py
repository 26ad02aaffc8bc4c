# ------------------------------------------------------------------------------
# macro.py  macro-pin constraints of the CI pairs and the study
# ------------------------------------------------------------------------------

import csv
import re
from pathlib import Path

from .. import layout, liberty, macro, wire
from ..macro import DIRECT_HALF_WIDTH_NS, KINDS, Point
from ..search import WIDENINGS
from ..spice import run_jobs
from . import extraction

POINT        = Point(0.1, 0.1)
SECOND_POINT = Point(0.35, 0.7)
LONG_TAPS    = 64
SHORT_TAPS   = 8
# the 64-tap pair of CI carries recovery and the CLK high pulse width
LONG_LABELS  = ("recovery_rising RESET_B rise", "min_pulse_width CLK high")
# the study measures the estimate's errors, so it brackets every figure as wide as the largest seen
STUDY_HALF_WIDTH_NS = 0.032

ID = re.compile(r"^(?P<layer>met[1-4])_w(?P<width>[0-9p]+)_(?P<cell>\w+?_\d)_(?P<pin>[A-Z_]+?)_t(?P<taps>\d+)_n0_"
                r"(?P<driver>[a-z]\w*?_\d)_l(?P<lead>[0-9p]+)_pair_(?P<partner>[A-Z_]+?)_"
                r"(?P<partner_driver>[a-z]\w*?_\d)$")


class MacroCheckError(Exception):
    pass


# ------------------------------------------------------------------------------
# macros
# ------------------------------------------------------------------------------

def pair_of(kit, taps):
    """The extraction set's dfrtp_1 clock and RESET_B pair of a tap count."""
    pair = extraction.PAIRS[taps]
    width = kit.rules(extraction.PAIR_LAYER)["width_um"]
    spine = wire.describe(kit, extraction.PAIR_LAYER, width, extraction.FLOP, taps, False, extraction.DRIVER,
                          pair["lead_um"])
    return layout.pair(kit, spine, wire.SPINE_PINS[extraction.FLOP][1], pair["driver"])


def pair_named(kit, name):
    """The clock and async pair whose layout name is given."""
    found = ID.match(name)
    if found is None:
        raise MacroCheckError(f"{name!r} is not the name of a clock and async pair, such as "
                              f"{pair_of(kit, SHORT_TAPS).name}")
    number = lambda text: float(text.replace("p", "."))
    try:
        spine = wire.describe(kit, found["layer"], number(found["width"]), found["cell"], int(found["taps"]), False,
                              found["driver"], number(found["lead"]), found["pin"])
        drawn = layout.pair(kit, spine, found["partner"], found["partner_driver"])
    except (wire.SpineError, layout.LayoutError) as error:
        raise MacroCheckError(f"{name}: {error}") from None
    if drawn.name != name:
        raise MacroCheckError(f"{name} names a pair whose layout is {drawn.name}; give that name")
    return drawn


def ci_selection(kit):
    """Every figure of the 8-tap pair and the two of the 64-tap pair, at 0.1/0.1 ns."""
    short, long = pair_of(kit, SHORT_TAPS), pair_of(kit, LONG_TAPS)
    every = [figure.label for figure in macro.figures(short.partner.pin)]
    return {short.name: (short, [POINT], every), long.name: (long, [POINT], list(LONG_LABELS))}


def study_selection(kit):
    """Every figure of both pairs at the second point, and of the 64-tap pair at 0.1/0.1 ns."""
    short, long = pair_of(kit, SHORT_TAPS), pair_of(kit, LONG_TAPS)
    every = [figure.label for figure in macro.figures(short.partner.pin)]
    return {short.name: (short, [SECOND_POINT], every), long.name: (long, [POINT, SECOND_POINT], every)}


def errors_path(root, corner):
    return Path(root) / "data" / f"estimate_errors_{corner}.csv"


def read_errors(path):
    """Measured estimate error in ps by figure and tap count, from the file `udspine study macro` writes."""
    path = Path(path)
    if not path.is_file():
        raise MacroCheckError(f"estimate errors not found: {path}; `udspine study macro` writes them")
    errors = {}
    rows = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    reader = csv.DictReader(rows)
    if reader.fieldnames != ERROR_FIELDS:
        raise MacroCheckError(f"{path}: its columns are {reader.fieldnames}, not {ERROR_FIELDS}")
    for number, row in enumerate(reader, 2):
        try:
            figure, taps, error = row["figure"], int(row["taps"]), float(row["error_ps"])
        except (TypeError, ValueError):
            raise MacroCheckError(f"{path}: row {number} does not read as a figure, a tap count and an error in "
                                  f"ps: {row}") from None
        if not any(figure.startswith(f"{liberty.CONSTRAINTS[kind]} ") for kind in KINDS):
            raise MacroCheckError(f"{path}: row {number} names {figure!r}, which is no figure of a macro")
        if (figure, taps) in errors:
            raise MacroCheckError(f"{path}: row {number} gives {figure} at {taps} taps twice")
        errors[(figure, taps)] = error
    return errors


ERROR_FIELDS = ["figure", "taps", "error_ps", "point"]


def figure_errors(results):
    """Error of the estimate against the direct search of each figure and tap count, worst over points."""
    worst = {}
    for result in results:
        error = (result["estimate"]["value"] - result["direct"]["value"]) * 1000
        key = (result["figure"], result["taps"])
        if key not in worst or abs(error) > abs(worst[key][0]):
            worst[key] = (error, tuple(result["point"]))
    return worst


def write_errors(path, results, command, commit):
    """The worst estimate error of each figure and tap count of a run, as a generated file."""
    lines = [f"# Generated by `{command}` at commit {commit}: the worst error of the model estimate against the "
             f"direct search of each figure and tap count over its points, in ps, which sizes the direct "
             f"search's bracket",
             ",".join(ERROR_FIELDS)]
    for (figure, taps), (error, point) in sorted(figure_errors(results).items(), key=lambda item: (item[0][1],
                                                                                                 item[0][0])):
        lines.append(f"{figure},{taps},{error:.1f},{point[0]:g}/{point[1]:g}")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def run(root, kit, selection, workers=None, cache=True, errors=None, half_width=None):
    """Prepares each macro once, then runs every figure as a job of its own, its bracket from the measured
    errors or of the half-width given."""
    prepared, chosen = {}, {}
    for name, (drawn, points, labels) in selection.items():
        prepared[name] = macro.prepare(root, kit, drawn, points, cache, errors=errors, half_width=half_width)
        chosen[name] = (points, labels)
    counts = {}
    results = run_jobs(macro.jobs(root, kit.corner, prepared, chosen, cache), workers, label="ngspice",
                       unit="search", counts=counts)
    return results, counts


# ------------------------------------------------------------------------------
# checks of the results
# ------------------------------------------------------------------------------

def windows(results):
    """Recovery plus removal and setup plus hold of each macro, point, pin and edge where both are found."""
    found = {}
    for result in results:
        if result["kind"] not in ("recovery", "removal", "setup", "hold"):
            continue
        pair = ("recovery", "removal") if result["kind"] in ("recovery", "removal") else ("setup", "hold")
        key = (result["macro"], tuple(result["point"]), result["pin"], result["side"], pair)
        found.setdefault(key, {})[result["kind"]] = result["direct"]["value"]
    rows = []
    for (name, point, pin, side, pair), values in found.items():
        if set(values) == set(pair):
            rows.append({"macro": name, "point": point, "pin": pin, "side": side, "pair": pair,
                         "window_ns": values[pair[0]] + values[pair[1]]})
    return rows


def misses(results):
    """Each window that is not positive, by name."""
    return [f"{row['macro']} at {row['point'][0]:g}/{row['point'][1]:g} ns: {row['pair'][0]} plus {row['pair'][1]} "
            f"of {row['pin']} {row['side']} is {row['window_ns'] * 1000:.1f} ps"
            for row in windows(results) if not row["window_ns"] > 0]


def estimate_errors(results):
    """Worst error of the estimate against the direct search, per kind and tap count, with its figure."""
    worst = {}
    for result in results:
        error = (result["estimate"]["value"] - result["direct"]["value"]) * 1000
        key = (result["kind"], result["taps"])
        if key not in worst or abs(error) > abs(worst[key][0]):
            worst[key] = (error, result["figure"], tuple(result["point"]))
    return worst


# ------------------------------------------------------------------------------
# report
# ------------------------------------------------------------------------------

def _ps(value):
    return "-" if value is None else f"{value * 1000:.1f}"


def _binding(found):
    if found.get("floor"):
        return f"{found['case']}, at the floor"
    tap = "-" if found.get("tap") is None else f"tap{found['tap']}"
    return f"{tap}, {found['case']}"


def search_notes(result):
    """Lines of the notes that a figure's searches left at the values they found."""
    found = [("direct", None, result["direct"])]
    found += [("estimate", tap, per_tap) for tap, per_tap in result["estimate"].get("taps", {}).items()]
    lines = []
    for search, tap, figure_found in found:
        for case, outcome in figure_found.get("cases", {}).items():
            if outcome.get("note"):
                where = f"{search} at tap{tap}" if tap is not None else search
                lines.append(f"- {result['figure']}, {where}, {case}: {outcome['note']}")
    return lines


def report(results, counts, kit, command, commit, seconds, workers, title):
    lines = [f"# {title} at {kit.corner}", "",
             f"Made by `{command}` at commit {commit}, in {seconds:.0f} s on {workers} workers, "
             f"{counts.get('transients', 0)} transients in all.", "",
             "Each macro is a clock and RESET_B pair of dfrtp_1 rows as the extraction check lays it out: each "
             "macro pin drives its own driver cell into the extracted pair network with its mutual capacitors, a "
             "dfrtp_1 at every tap, D_NEAR and D_FAR on the first and last tap's D and every other D high. Every "
             "tap's Q is probed in every run, and a step passes only when every tap passes. Clock-to-output "
             "delays run from the macro clock pin (from the macro RESET_B pin for its pulse), so the 10% "
             "allowance of the kit's violation_delay_degrade_pct is of the macro-pin-to-output delay. Recovery "
             "and setup pass when each moved Q's delay is within 10% of its undisturbed value; removal and hold "
             "when Q stays within 10% of VDD of its rail and the next edge captures, hold over both histories of "
             "Q; a pulse width when each moved Q takes its new value within the push-out and then holds its new "
             "rail, every other Q holds its rail, worst over the two states.", "",
             f"The direct search bisects on the row to 0.5 ps from a bracket about the model estimate, "
             f"{DIRECT_HALF_WIDTH_NS * 1000:g} ps plus the estimate's worst error of the figure measured by "
             f"`udspine study macro` at the nearest tap count either side, or {STUDY_HALF_WIDTH_NS * 1000:g} ps in "
             f"the study itself (the bracket column), doubled up to {WIDENINGS} times, and a "
             "figure of several cases searches the case the estimate binds first and tries the others at its "
             "value. The estimate searches one bare dfrtp_1 on each tap that can bind: the D pin's tap, or both "
             "ends and every tap where the modelled arrivals turn. Its CLK and RESET_B come from one run of both "
             "driver cells' netlists into the pi models of their spines with the mutual capacitance between "
             "their far ends, and each tap's waveform by its two-moment transfer. Without the mutual capacitance "
             "each pi model grounds it; this differs only where both spines switch within each other's "
             "settling, so it is run for recovery and removal. A pulse that does not pass the cell's input "
             "threshold at a tap is refused by the estimate as a fail; one that passes it and peaks short of "
             "the band of its rail is kept and noted as a triangle. The present method is the zero-length "
             "constraint of lib/udspine_full_tt.lib at the macro-pin transitions plus the far-tap Elmore delay "
             "of the reset spine for recovery and of the clock spine for removal and hold.", ""]
    groups = {}
    for result in results:
        groups.setdefault((result["macro"], tuple(result["point"])), []).append(result)
    section = 1
    for (name, point), members in groups.items():
        lines += [f"## {section} {name} at {point[0]:g}/{point[1]:g} ns", "",
                  "The table below gives each figure's direct value with the tap and case that bind, the "
                  "estimate with and without the mutual capacitance, and the present method, in ps.", "",
                  "| figure | direct | binds | estimate | estimate binds | error | without mutual | present | "
                  "zero length | Elmore | bracket | transients (row, estimate) | s |",
                  "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for result in members:
            direct, estimate, quiet, present = (result["direct"], result["estimate"], result["estimate_quiet"],
                                                result["present"])
            error = (estimate["value"] - direct["value"]) * 1000
            lines.append(f"| {result['figure']} | {_ps(direct['value'])} | {_binding(direct)} | "
                         f"{_ps(estimate['value'])} | {_binding(estimate)} | {error:+.1f} | "
                         f"{_ps(quiet['value']) if quiet else 'same run'} | {_ps(present['value'])} | "
                         f"{_ps(present['zero_length'])} | {_ps(present['elmore'])} | "
                         f"{direct['half_width'] * 1000:.1f} | {direct['transients']}, {estimate['transients']} | "
                         f"{result['seconds']:.0f} |")
        notes = [line for result in members for line in search_notes(result)]
        if notes:
            lines += ["", "The searches left the notes below at the values they found.", ""] + notes
        section += 1
        lines.append("")
    lines += [f"## {section} Windows", "",
              "The table below gives recovery plus removal and setup plus hold of each pin and edge where both "
              "were found; each must be positive.", "",
              "| macro | point (ns) | pin | edge | sum | window (ps) | result |", "|---|---|---|---|---|---|---|"]
    for row in windows(results):
        lines.append(f"| {row['macro']} | {row['point'][0]:g}/{row['point'][1]:g} | {row['pin']} | {row['side']} "
                     f"| {' plus '.join(row['pair'])} | {row['window_ns'] * 1000:.1f} | "
                     f"{'pass' if row['window_ns'] > 0 else 'miss'} |")
    section += 1
    lines += ["", f"## {section} Estimate error", "",
              "The table below gives the worst error of the estimate against the direct search per kind and tap "
              "count. The estimate is not gated; the regression is to correct it.", "",
              "| kind | taps | worst error (ps) | figure | point (ns) |", "|---|---|---|---|---|"]
    for (kind, taps), (error, figure, point) in sorted(estimate_errors(results).items(),
                                                       key=lambda item: (KINDS.index(item[0][0]), item[0][1])):
        lines.append(f"| {kind} | {taps} | {error:+.1f} | {figure} | {point[0]:g}/{point[1]:g} |")
    return "\n".join(lines) + "\n"
