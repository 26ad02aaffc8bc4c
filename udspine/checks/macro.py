# ------------------------------------------------------------------------------
# macro.py  macro-pin constraints of the CI pairs and the study
# ------------------------------------------------------------------------------

from .. import macro
from ..macro import (DIRECT_HALF_WIDTH_NS, KINDS, LONG_TAPS, POINT, SECOND_POINT, SHORT_TAPS, STUDY_HALF_WIDTH_NS,
                     pair_of)
from ..search import WIDENINGS

# the 64-tap pair of CI carries recovery and the CLK high pulse width
LONG_LABELS = ("recovery_rising RESET_B rise", "min_pulse_width CLK high")


# ------------------------------------------------------------------------------
# macros
# ------------------------------------------------------------------------------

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
    worst = macro.worst_errors(results, lambda result: (result["kind"], result["taps"]))
    return {key: (error, result["figure"], tuple(result["point"])) for key, (error, result) in worst.items()}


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
