# ------------------------------------------------------------------------------
# cli.py  udspine command line
# ------------------------------------------------------------------------------

import argparse
import json
import os
import re
import sys
import time
from pathlib import Path

# A Ctrl-C while the modules load ends the command as one during a run does, without a traceback.
try:
    from . import assembly, constraints, driver, histogram, lecture, liberty, macro, network, pulses, reduce, wire
    from .assembly import DEFAULT_CELLS, commit, full_library_path
    from .bench import BenchError
    from .checks import calibration, crosstalk, extraction, full_library, offgrid, pending, playback, reset_pulse
    from .checks import macro as macro_check
    from .checks import settings as settings_study
    from .extract import ExtractError
    from .layout import LayoutError
    from .network import NetworkError
    from .playback import PlaybackError
    from .wire import SpineError
    from .kit import Kit, KitError, short_name
    from .predict import KINDS, PredictError
    from .row import RowError
    from .taps import TapModelError
    from .search import SearchError
    from .settings import SettingError
    from .spines import FLOP
    from .spice import SpiceError, run_jobs
except KeyboardInterrupt:
    print("udspine: interrupted while starting; nothing was run", file=sys.stderr)
    sys.exit(130)


class BuildError(Exception):
    pass


def write_report(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(text)


# ------------------------------------------------------------------------------
# udspine lib
# ------------------------------------------------------------------------------

def lib(arguments):
    root = Path(arguments.root).resolve()
    kit = Kit(corner=arguments.corner, root=root)
    cells = [kit.cell_name(cell) for cell in arguments.cells]
    path, _, _, text = assembly.build(root, kit, cells, arguments.jobs, not arguments.no_cache, arguments.full)
    print(text)
    print(f"wrote {path}")


# ------------------------------------------------------------------------------
# udspine verdict
# ------------------------------------------------------------------------------

VERDICTS = ("SIGNOFF PASS", "SIGNOFF OPEN", "SIGNOFF PARTIAL", "SIGNOFF FAIL", "SIGNOFF ERROR")


def verdict_line(output, command):
    """The last line of a sign-off run, which must be its verdict."""
    last = next((line.strip() for line in reversed(output.splitlines()) if line.strip()), "")
    if not last.startswith(VERDICTS):
        raise BuildError(f"`{command}` printed no verdict; its last line is {last!r}")
    return last


def verdict_path(root, corner):
    """The report of the full library's sign-off, which `make lib-full` writes and `udspine check full` reads."""
    return Path(root) / "reports" / f"signoff_full_{corner}.md"


def verdict_report(output, command, made_at, library, writer, written_at, sha256):
    """The sign-off of a library as a short report: the verdict, the library's SHA-256 and what the run
    printed."""
    lines = [line.rstrip() for line in output.splitlines()]
    last = verdict_line(output, command)
    text = [f"# Sign-off of {library}", "",
            f"Made by `{command}` at commit {made_at}, on the library that `{writer}` wrote at commit {written_at}.",
            "",
            full_library.VERDICT_LINE.format(last), "",
            full_library.DIGEST_LINE.format(sha256), "",
            "## 1 Output", "",
            "The run printed the lines below.", "", "```", *lines, "```"]
    return "\n".join(text) + "\n"


def verdict(arguments):
    root = Path(arguments.root).resolve()
    library = full_library_path(root, arguments.corner)
    output = Path(arguments.output)
    for path, what in ((library, "full library"), (output, "sign-off output")):
        if not path.is_file():
            raise BuildError(f"{what} not found: {path}")
    found = re.search(r"written by `([^`]+)` at commit (\S+) ", library.read_text().split("\n", 1)[0])
    if found is None:
        raise BuildError(f"{library} does not say what wrote it and at which commit")
    header, made_at = found.groups()
    text = verdict_report(output.read_text(), arguments.command, commit(root), library.relative_to(root), header,
                          made_at, full_library.digest(library))
    write_report(Path(arguments.to), text)
    if not verdict_line(output.read_text(), arguments.command).startswith("SIGNOFF PASS"):
        raise BuildError(f"the full library is not signed off; see {arguments.to}")


# ------------------------------------------------------------------------------
# udspine bench
# ------------------------------------------------------------------------------

PLAIN_WIDTH_NS = 0.4
BENCH_KINDS    = ("recovery", "removal")
BENCH_LABELS   = {"predicted": "predicted bracket", "neighbour": "neighbour seed",
                  "plain": "plain bisection, 400 ps bracket"}


def bench(arguments):
    root = str(Path(arguments.root).resolve())
    cell = Kit(corner=arguments.corner, root=root).cell_name(arguments.cell)
    corner = arguments.corner
    searched = run_jobs([(constraints.constraint_table, (root, corner, cell, kind, False, method))
                         for kind in BENCH_KINDS for method in ("predicted", "neighbour")], arguments.jobs)
    tables = {(result["kind"], result["method"]): result for result in searched}
    jobs = []
    for kind in BENCH_KINDS:
        predicted = tables[(kind, "predicted")]
        centres = {f"{x:g},{y:g}": round(predicted["values"][i][j] * 10) / 10
                   for i, x in enumerate(predicted["index_1"]) for j, y in enumerate(predicted["index_2"])}
        jobs.append((constraints.constraint_table, (root, corner, cell, kind, False, "plain", centres, False,
                                                    constraints.ROW_SESSIONS, PLAIN_WIDTH_NS,
                                                    (predicted["index_1"], predicted["index_2"]))))
    for result in run_jobs(jobs, arguments.jobs):
        tables[(result["kind"], "plain")] = result
    (Path(root) / "build" / corner / "bench.json").write_text(json.dumps(list(tables.values()), indent=1))
    text = bench_report(tables, cell, f"udspine bench --corner {corner}", commit(root))
    write_report(Path(root) / "build" / corner / "bench.md", text)


def _values(result):
    return {(x, y): result["values"][i][j] for i, x in enumerate(result["index_1"])
            for j, y in enumerate(result["index_2"])}


def bench_report(tables, cell, command, made_at):
    lines = [f"# Constraint search cost: {cell}", "",
             f"Made by `{command}` at commit {made_at}.", "",
             "## 1 Transients per point", "",
             "The predicted and neighbour-seeded searches each built the recovery_rising and removal_rising "
             "tables as `udspine lib` does, with the points added between entries, and plain bisection then "
             "searched every point of the predicted table. The runs used no cache, and each row's worth of "
             "points ran in a session of its own. The search count of a point is the transients spent at it: "
             "its search, the undisturbed run of its CLK slew where it was the first point of a row, and the "
             "midpoint tests made at it. The count of all transients adds the midpoint tests and searches whose "
             "lines were not added. Differences are taken over the points that both tables hold.", "",
             "| constraint | search | points | search transients per point | all transients per point "
             "| seconds per table | longest session (s) | largest difference from plain (ps) |",
             "|---|---|---|---|---|---|---|---|"]
    for kind in BENCH_KINDS:
        plain = tables[(kind, "plain")]
        for method in constraints.METHODS:
            result = tables[(kind, method)]
            stats = result["stats"]
            mine, theirs = _values(result), _values(plain)
            common = sorted(set(mine) & set(theirs))
            if not common:
                raise BuildError(f"{kind}: the {method} table and the plain one share no point")
            difference = max(abs(mine[point] - theirs[point]) * 1000 for point in common)
            lines.append(f"| {kind} | {BENCH_LABELS[method]} | {stats['points']} "
                         f"| {stats['search_steps'] / stats['points']:.2f} | {stats['steps'] / stats['points']:.2f} "
                         f"| {stats['seconds']:.1f} | {stats['longest_session_s']:.1f} | {difference:.2f} |")
    lines += ["", "## 2 Prediction errors", "",
              "The table below gives the worst error of the predicted search's centres in each table, by kind "
              "of prediction (section 7.3 of the design).", "",
              "| constraint | " + " | ".join(f"{kind} (ps)" for kind in KINDS) + " |",
              "|---|" + "---|" * len(KINDS)]
    for kind in BENCH_KINDS:
        errors = tables[(kind, "predicted")]["predicted_error_ps"]
        lines.append(f"| {kind} | " + " | ".join(f"{errors[name]:.2f}" if name in errors else "none"
                                                  for name in KINDS) + " |")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# udspine check offgrid
# ------------------------------------------------------------------------------

def check_offgrid(arguments):
    root = Path(arguments.root).resolve()
    kit = Kit(corner=arguments.corner, root=root)
    cell = kit.cell_name(arguments.cell)
    if arguments.full:
        library, required = Path(arguments.library or full_library_path(root, kit.corner)), offgrid.FULL
    else:
        library, required = Path(arguments.library or liberty.library_path(root, kit.corner)), offgrid.SAMPLE
    rows = offgrid.run(str(root), kit.corner, cell, library, required)
    command = f"udspine check offgrid --corner {kit.corner}" + (" --full" if arguments.full else "")
    write_report(root / "build" / kit.corner / ("offgrid_full.md" if arguments.full else "offgrid.md"),
                 offgrid.report(rows, cell, command, commit(root)))
    misses = [row for row in rows if not row["passed"]]
    if misses:
        raise BuildError(f"{len(misses)} of {len(rows)} points off the grid miss their limit")


def check_full(arguments):
    root = Path(arguments.root).resolve()
    kit = Kit(corner=arguments.corner, root=root)
    cell = kit.cell_name(arguments.cell)
    paths = (Path(arguments.library or full_library_path(root, kit.corner)),
             Path(arguments.sample or liberty.library_path(root, kit.corner)),
             Path(arguments.verdict or verdict_path(root, kit.corner)))
    sha256 = full_library.signed_off(paths[0], paths[2])
    full, full_figures = full_library.read_full(paths[0])
    sample = full_library.figures(full_library.read(paths[1], "sample library"), paths[1])
    sample_rows = full_library.compare_sample(full_figures, sample)
    fresh_rows = []
    for point in full_library.points(full, kit, cell):
        fresh, _ = offgrid.fresh(str(root), kit.corner, cell, point["pin"], point["kind"], point["side"], point["at"],
                                 point["table_ns"])
        difference, passed = full_library.judge(point["table_ns"], fresh)
        fresh_rows.append({**point, "fresh_ns": fresh, "difference_ps": difference, "passed": passed})
    shown = tuple(path.relative_to(root) if path.is_relative_to(root) else path for path in paths)
    write_report(root / "build" / kit.corner / "full_library.md",
                 full_library.report(sample_rows, fresh_rows, shown, f"udspine check full --corner {kit.corner}",
                                     commit(root), sha256))
    found = full_library.misses(sample_rows, fresh_rows)
    if found:
        raise BuildError(f"{full_library.REMEDY}:\n" + "\n".join(found))


def check_calibration(arguments):
    root = Path(arguments.root).resolve()
    kit = Kit(corner=arguments.corner, root=root)
    rows = calibration.run(root, kit, arguments.jobs)
    write_report(root / "build" / kit.corner / "calibration.md",
                 calibration.report(rows, kit, f"udspine check calibration --corner {kit.corner}", commit(root)))
    misses = calibration.misses(rows)
    if misses:
        raise BuildError(f"{len(misses)} figures miss their limit:\n" + "\n".join(misses))


def check_extraction(arguments):
    root = Path(arguments.root).resolve()
    kit = Kit(corner=arguments.corner, root=root)
    rows = pending.read(root)
    results = extraction.run(root, kit, arguments.jobs)
    found = extraction.misses(results)
    write_report(root / "build" / kit.corner / "extraction.md",
                 extraction.report(results, kit, f"udspine check extraction --corner {kit.corner}", commit(root),
                                   found, rows))
    _reconcile(rows, extraction.AREA, found)


def check_crosstalk(arguments):
    root = Path(arguments.root).resolve()
    kit = Kit(corner=arguments.corner, root=root)
    rows = pending.read(root)
    chosen = [_spine_choice(text) for text in arguments.spine] or list(crosstalk.CI_SPINES)
    command = f"udspine check crosstalk --corner {kit.corner}" + "".join(f" --spine {text}" for text in arguments.spine)
    found = _crosstalk(root, kit, chosen, arguments, "crosstalk", command, rows)
    _reconcile(rows, crosstalk.AREA, found, stale=not arguments.spine)


def study_crosstalk(arguments):
    root = Path(arguments.root).resolve()
    kit = Kit(corner=arguments.corner, root=root)
    _crosstalk(root, kit, list(crosstalk.STUDY_SPINES), arguments, "crosstalk_study",
               f"udspine study crosstalk --corner {kit.corner}", pending.read(root), crosstalk.STUDY_AREA)


def study_settings(arguments):
    root = Path(arguments.root).resolve()
    kit = Kit(corner=arguments.corner, root=root)
    families = arguments.family or list(settings_study.ORDER)
    command = (f"udspine study settings --corner {kit.corner}" + (f" --jobs {arguments.jobs}" if arguments.jobs else "")
               + "".join(f" --family '{family}'" for family in arguments.family))
    stem = "settings" if not arguments.family else "settings_" + "_".join(family.replace(" ", "_")
                                                                        for family in arguments.family)
    started = time.monotonic()
    samples = settings_study.run(root, kit, arguments.jobs, not arguments.no_cache, families)
    seconds = time.monotonic() - started
    folder = root / "build" / kit.corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{stem}.json").write_text(json.dumps(samples, indent=1))
    chosen = settings_study.choose(samples, [family for family in settings_study.ORDER if family in families])
    workers = arguments.jobs or len(os.sched_getaffinity(0))
    write_report(folder / f"{stem}.md", settings_study.report(samples, chosen, kit, command, commit(root), seconds,
                                                              workers))


def _crosstalk(root, kit, chosen, arguments, stem, command, rows, area=crosstalk.AREA):
    results = crosstalk.run(root, kit, chosen, arguments.jobs, not arguments.no_cache)
    folder = root / "build" / kit.corner / "crosstalk"
    summaries = crosstalk.write(results, folder, f"{stem}_{kit.corner}")
    found = crosstalk.misses(summaries)
    write_report(folder / f"{stem}_{kit.corner}.md",
                 crosstalk.report(results, summaries, kit, command, commit(root), found, f"{stem}_{kit.corner}", rows,
                                  area))
    return found


def check_playback(arguments):
    root = Path(arguments.root).resolve()
    kit = Kit(corner=arguments.corner, root=root)
    kit.extract(sorted(set(playback_cells(kit))))
    results = playback.run(root, kit, arguments.jobs, not arguments.no_cache)
    found = playback.misses(results)
    write_report(root / "build" / kit.corner / "playback.md",
                 playback.report(results, kit, f"udspine check playback --corner {kit.corner}", commit(root), found))
    if found:
        raise BuildError(f"playback misses its limit for {len(found)} drivers and spines:\n"
                         + "\n".join(f"playback miss: {key}: {reason}" for key, reason in found.items()))


def playback_cells(kit):
    return [kit.cell_name(cell) for cell in (*wire.DRIVERS, FLOP)]


def _spine_choice(text):
    layer, _, taps = text.partition(":")
    if not taps.isdigit():
        raise BuildError(f"spine {text!r} is not LAYER:TAPS, for example met2:8")
    return layer, int(taps)


def _reconcile(rows, area, found, stale=True):
    """Fails on a miss that stands on no pending row, and on a row under which nothing misses."""
    unlisted, stale_rows = pending.reconcile(rows, area, found)
    stale = stale_rows if stale else []
    for key in unlisted:
        print(f"{area} miss: {key.split(':', 1)[1]}: {found[key.split(':', 1)[1]]}")
    if unlisted or stale:
        text = [f"{len(unlisted)} misses stand on no row of signoff/pending"] if unlisted else []
        if stale:
            text.append(f"rows under which nothing misses: {', '.join(stale)}")
        raise BuildError("; ".join(text))


def check_reset_pulse(arguments):
    root = Path(arguments.root).resolve()
    kit = Kit(corner=arguments.corner, root=root)
    cell = kit.cell_name(arguments.cell)
    rows = []
    for clock_high in (False, True):
        rows += reset_pulse.run(str(root), kit.corner, cell, clock_high)
    write_report(root / "build" / kit.corner / "reset_pulse.md",
                 reset_pulse.report(rows, cell, f"udspine check reset-pulse --corner {kit.corner}", commit(root)))


# ------------------------------------------------------------------------------
# udspine macro, check macro and study macro
# ------------------------------------------------------------------------------

def _macros(root, kit, selection, arguments, command, title, stem, errors_to=None):
    kit.extract(sorted({kit.cell_name(cell) for drawn, _, _ in selection.values()
                        for cell in (drawn.spine.cell, drawn.spine.driver, drawn.partner.driver)}))
    command += " --no-cache" if arguments.no_cache else ""
    errors, half_width = {}, macro.STUDY_HALF_WIDTH_NS
    if errors_to is None:
        errors, half_width = macro.read_errors(macro.errors_path(root, kit.corner)), None
    started = time.monotonic()
    results, counts = macro.run(root, kit, selection, arguments.jobs, not arguments.no_cache, errors, half_width)
    seconds = time.monotonic() - started
    folder = root / "build" / kit.corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{stem}.json").write_text(json.dumps(results, indent=1, default=str))
    workers = arguments.jobs or len(os.sched_getaffinity(0))
    write_report(folder / f"{stem}.md", macro_check.report(results, counts, kit, command, commit(root), seconds,
                                                           workers, title))
    if errors_to is not None:
        macro.write_errors(errors_to, results, command, commit(root))
    found = macro_check.misses(results)
    if found:
        raise BuildError("windows that are not positive:\n" + "\n".join(found))


def macro_pins(arguments):
    root = Path(arguments.root).resolve()
    kit = Kit(corner=arguments.corner, root=root)
    drawn = macro.pair_named(kit, arguments.id)
    labels = arguments.figure or [figure.label for figure in macro.figures(drawn.partner.pin)]
    for label in labels:
        macro.figure_named(drawn.partner.pin, label)
    point = macro.Point(arguments.clock, arguments.other)
    command = (f"udspine macro {drawn.name} --corner {kit.corner} --clock {arguments.clock:g} "
               f"--other {arguments.other:g}" + "".join(f" --figure '{label}'" for label in arguments.figure))
    _macros(root, kit, {drawn.name: (drawn, [point], labels)}, arguments, command,
            f"Macro-pin constraints of {drawn.name}", f"macros/{drawn.name}")


def check_macro(arguments):
    root = Path(arguments.root).resolve()
    kit = Kit(corner=arguments.corner, root=root)
    _macros(root, kit, macro_check.ci_selection(kit), arguments, f"udspine check macro --corner {kit.corner}",
            "Macro-pin constraints of the CI pairs", "macro")


def study_macro(arguments):
    root = Path(arguments.root).resolve()
    kit = Kit(corner=arguments.corner, root=root)
    _macros(root, kit, macro_check.study_selection(kit), arguments,
            f"udspine study macro --corner {kit.corner}" + (f" --jobs {arguments.jobs}" if arguments.jobs else ""),
            "Macro-pin constraints of the study", "macro_study", macro.errors_path(root, kit.corner))


# ------------------------------------------------------------------------------
# udspine histograms
# ------------------------------------------------------------------------------

def histograms(arguments):
    from .checks import kit_histograms

    root = Path(arguments.root).resolve()
    kit = Kit(corner=arguments.corner, root=root)
    command = f"udspine histograms --corner {kit.corner} --library {arguments.library} --to {arguments.to}"
    text = kit_histograms.run(kit, arguments.library, arguments.to, command, commit(root))
    write_report(Path(arguments.to) / f"{kit_histograms.stem(kit.corner)}.md", text)


# ------------------------------------------------------------------------------
# udspine spine
# ------------------------------------------------------------------------------

def spine(arguments):
    root = Path(arguments.root).resolve()
    kit = Kit(corner=arguments.corner, root=root)
    described = wire.describe(kit, arguments.layer, arguments.width, arguments.cell, arguments.taps,
                              arguments.neighbours, arguments.driver, arguments.lead, arguments.pin)
    hand = wire.HandModel(kit, described, root)
    limits = hand.check_limits()
    ladder = hand.network(arguments.kind, arguments.sections, arguments.miller)
    far = ladder.taps[f"tap{described.taps}"]
    delays = {"per resistor": network.elmore_per_resistor(ladder), "per capacitor": network.elmore_per_capacitor(ladder),
              "nodal": network.elmore_nodal(ladder)}
    folder = root / "build" / kit.corner / "spines" / described.name
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"ladder_{arguments.kind}{arguments.sections}_m{arguments.miller:g}.sp"
    path.write_text(ladder.subcircuit(f"spine_{arguments.kind}{arguments.sections}",
                                      f"{described.name}, {arguments.kind} ladder of {arguments.sections} "
                                      f"sections a segment, Miller factor {arguments.miller:g}, written by "
                                      f"udspine spine"))
    lines = [f"# Spine {described.name} at {kit.corner}", "",
             "| figure | value |", "|---|---|",
             f"| length | {hand.length_um:.2f} um |",
             f"| resistance, driver node to tap{described.taps} | {hand.resistance_ohm:.3f} ohm |",
             f"| via stack, driver | {hand.driver_stack_ohm:.3f} ohm, {hand.driver_stack_farad * 1e15:.4f} fF |",
             f"| via stack, each tap | {hand.tap_stack_ohm:.3f} ohm, {hand.tap_stack_farad * 1e15:.4f} fF |",
             *(f"| wire capacitance with the stacks, M = {miller:g} | {hand.spine_farad(miller) * 1e15:.3f} fF |"
               for miller in (0.0, 1.0, 2.0)),
             f"| tap pin capacitance ({described.pin}) | {hand.tap_farad * 1e15:.4f} fF |",
             f"| driver load, M = 1 | {limits['load_pf']:.4f} pF (max_capacitance {limits['max_capacitance_pf']:g}) |",
             f"| far-end slew estimate, M = 1 | {limits['far_slew_ns']:.4f} ns (max_transition "
             f"{limits['max_transition_ns']:g}) |",
             *(f"| Elmore delay to tap{described.taps}, {method} | {values[far] * 1e12:.3f} ps |"
               for method, values in delays.items()),
             "", f"wrote {path}"]
    print("\n".join(lines))


# ------------------------------------------------------------------------------
# udspine lecture
# ------------------------------------------------------------------------------

def lecture_claims(arguments):
    root = Path(arguments.root).resolve()
    command = "udspine lecture" + (" --no-cache" if arguments.no_cache else "")
    text = lecture.report(lecture.run(str(root), cache=not arguments.no_cache), command, commit(root))
    write_report(root / "build" / "lecture_claims.md", text)


# ------------------------------------------------------------------------------
# entry
# ------------------------------------------------------------------------------

CELL = "sky130_fd_sc_hd__dfrtp_1"


def refusal(arguments):
    """The message refusing a count or factor out of its range, or None."""
    jobs = getattr(arguments, "jobs", None)
    if jobs is not None and jobs < 1:
        return f"--jobs must be 1 or more, got {jobs}"
    miller = getattr(arguments, "miller", None)
    if miller is not None and not miller >= 0:
        return f"--miller must be 0 or more, got {miller:g}"
    return None


def _corner(command):
    command.add_argument("--corner", default="tt", help="process corner (default %(default)s)")


def _jobs(command):
    command.add_argument("--jobs", type=int, default=None, help="ngspice workers, 1 or more (default one per core)")


def _no_cache(command):
    command.add_argument("--no-cache", action="store_true",
                         help="simulate every step, neither reading nor writing build/cache (default off)")


def _cell(command, what="flop"):
    command.add_argument("--cell", default=CELL, help=f"{what} to judge (default %(default)s)")


def parser():
    """The command line, every option with its help, unit and default."""
    parser = argparse.ArgumentParser(prog="udspine")
    parser.add_argument("--root", default=os.getcwd(),
                        help="project root, which holds build/, lib/ and reports/ (default the current folder)")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("lib", help="characterise the kit cells at zero spine length")
    _corner(command)
    command.add_argument("--cells", nargs="+", default=list(DEFAULT_CELLS),
                         help="cells to characterise; a set other than the sample's is written to a library of its "
                              "own under build/lib/CORNER/cells/ (default the sample's: "
                              + ", ".join(short_name(cell) for cell in DEFAULT_CELLS) + ")")
    _jobs(command)
    _no_cache(command)
    command.add_argument("--full", action="store_true",
                         help="every table, written to lib/udspine_full_CORNER.lib (default the CI sample, written "
                              "to build/lib/CORNER/udspine_cells_CORNER.lib)")
    command.set_defaults(run=lib)
    command = commands.add_parser("verdict", help="the full library's sign-off as a report")
    _corner(command)
    command.add_argument("--output", required=True, help="file holding what `signoff run` printed")
    command.add_argument("--command", required=True, help="the sign-off command, as the report names it")
    command.add_argument("--to", required=True, help="report to write")
    command.set_defaults(run=verdict)
    command = commands.add_parser("bench", help="search cost of the recovery and removal tables")
    _corner(command)
    _cell(command)
    _jobs(command)
    command.set_defaults(run=bench)
    command = commands.add_parser("spine", help="hand model, limits and ladder of one spine")
    _corner(command)
    command.add_argument("--layer", default="met2", help="routing layer, met1 to met4 (default %(default)s)")
    command.add_argument("--width", type=float, default=0.14,
                         help="width in um, 1 to 4 times the layer's minimum (default %(default)s)")
    command.add_argument("--cell", default=CELL, help="tap cell (default %(default)s)")
    command.add_argument("--pin", default=None, help="tap pin (default the cell's first spine pin)")
    command.add_argument("--taps", type=int, default=8, help="number of taps, 8 to 64 (default %(default)s)")
    command.add_argument("--neighbours", action="store_true",
                         help="two neighbours at minimum spacing (default none)")
    command.add_argument("--driver", default="sky130_fd_sc_hd__clkbuf_8",
                         help="driver cell, clkbuf_8 or buf_2 (default %(default)s)")
    command.add_argument("--lead", type=float, default=0.0,
                         help="lead from the driver pin to the first tap in um, 0 to 20 (default %(default)s)")
    command.add_argument("--kind", choices=network.LADDERS, default="pi", help="ladder sections (default %(default)s)")
    command.add_argument("--sections", type=int, default=1,
                         help="sections a segment, 1 or more (default %(default)s)")
    command.add_argument("--miller", type=float, default=1.0,
                         help="Miller factor of the coupling to the neighbours, 0 or more (default %(default)s)")
    command.set_defaults(run=spine)
    command = commands.add_parser("macro", help="constraints at the macro pins of one clock and async pair")
    command.add_argument("id", help="layout name of the pair, as udspine check extraction writes it")
    _corner(command)
    command.add_argument("--clock", type=float, default=macro.POINT.clock_ns,
                         help="transition of the macro CLK pin in ns (default %(default)s)")
    command.add_argument("--other", type=float, default=macro.POINT.other_ns,
                         help="transition of the async or D pin a figure constrains, in ns (default %(default)s)")
    command.add_argument("--figure", action="append", default=[], help="one figure, such as "
                         "'recovery_rising RESET_B rise', and again for more (default every figure)")
    _jobs(command)
    _no_cache(command)
    command.set_defaults(run=macro_pins)
    command = commands.add_parser("lecture", help="the lecture's wire claims measured in ngspice")
    _no_cache(command)
    command.set_defaults(run=lecture_claims)
    command = commands.add_parser("histograms", help="zero-length constraints against the kit's tables")
    _corner(command)
    command.add_argument("--library", required=True, help="Liberty file whose constraints are compared")
    command.add_argument("--to", required=True, help="folder for the report, the histograms and their CSV")
    command.set_defaults(run=histograms)
    command = commands.add_parser("check", help="own checks")
    checks = command.add_subparsers(dest="check", required=True)
    command = checks.add_parser("offgrid", help="fresh constraint searches between table points")
    _corner(command)
    _cell(command)
    command.add_argument("--library", default=None, help="Liberty file to check (default the sample "
                         "build/lib/CORNER/udspine_cells_CORNER.lib, or with --full lib/udspine_full_CORNER.lib)")
    command.add_argument("--full", action="store_true", help="every constraint table of the full library "
                                                             "(default the sample's recovery table)")
    command.set_defaults(run=check_offgrid)
    command = checks.add_parser("full", help="committed full library against its sign-off, the sample and fresh "
                                             "searches")
    _corner(command)
    _cell(command)
    command.add_argument("--library", default=None, help="full library (default lib/udspine_full_CORNER.lib)")
    command.add_argument("--sample", default=None,
                         help="sample just built (default build/lib/CORNER/udspine_cells_CORNER.lib)")
    command.add_argument("--verdict", default=None,
                         help="report of the library's sign-off (default reports/signoff_full_CORNER.md)")
    command.set_defaults(run=check_full)
    command = checks.add_parser("calibration", help="hand wire model against Magic on calibration layouts")
    _corner(command)
    _jobs(command)
    command.set_defaults(run=check_calibration)
    command = checks.add_parser("extraction", help="hand spine totals against Magic on the fixed set of spines")
    _corner(command)
    _jobs(command)
    command.set_defaults(run=check_extraction)
    command = checks.add_parser("crosstalk", help="hand ladders at M = 0, 1, 2 against coupled runs")
    _corner(command)
    _jobs(command)
    command.add_argument("--spine", action="append", default=[], help="LAYER:TAPS of a dfrtp_1 spine with "
                         "neighbours, such as met2:8, and again for more (default the CI set)")
    _no_cache(command)
    command.set_defaults(run=check_crosstalk)
    command = checks.add_parser("playback", help="driver and pi models against the transistor netlist")
    _corner(command)
    _jobs(command)
    _no_cache(command)
    command.set_defaults(run=check_playback)
    command = checks.add_parser("macro", help="macro-pin constraints of the 8- and 64-tap pairs, direct and "
                                              "estimated")
    _corner(command)
    _jobs(command)
    _no_cache(command)
    command.set_defaults(run=check_macro)
    command = checks.add_parser("reset-pulse", help="short clear pulses against the delay-only pulse rule")
    _corner(command)
    _cell(command)
    command.set_defaults(run=check_reset_pulse)
    command = commands.add_parser("study", help="runs that do not fit in CI")
    studies = command.add_subparsers(dest="study", required=True)
    command = studies.add_parser("crosstalk", help="crosstalk runs of the 64-tap spines")
    _corner(command)
    _jobs(command)
    _no_cache(command)
    command.set_defaults(run=study_crosstalk)
    command = studies.add_parser("macro", help="every macro-pin figure of both pairs at a second point and of "
                                               "the 64-tap pair at 0.1/0.1 ns")
    _corner(command)
    _jobs(command)
    _no_cache(command)
    command.set_defaults(run=study_macro)
    command = studies.add_parser("settings", help="ngspice settings of each deck family against a tight reference")
    _corner(command)
    command.add_argument("--family", action="append", default=[], choices=list(settings_study.ORDER),
                         help="one deck family, and again for more (default every family)")
    _jobs(command)
    _no_cache(command)
    command.set_defaults(run=study_settings)
    return parser


def main(argv=None):
    arguments = None
    try:
        arguments = parser().parse_args(argv)
        refused = refusal(arguments)
        if refused:
            print(f"udspine: {refused}", file=sys.stderr)
            return 2
        arguments.run(arguments)
    except (KitError, SpiceError, SearchError, BuildError, BenchError,
            offgrid.CheckError, lecture.LectureError, calibration.CalibrationError, ExtractError,
            LayoutError, NetworkError, SpineError, extraction.ExtractionCheckError,
            pending.PendingError, crosstalk.CrosstalkError, histogram.HistogramError, playback.PlaybackCheckError,
            PlaybackError, reduce.ReduceError, driver.DriverError, PredictError, SettingError,
            settings_study.SettingsStudyError, full_library.FullLibraryError, pulses.PulseError,
            macro.MacroError, assembly.AssemblyError, RowError, TapModelError) as error:
        print(f"udspine: {error}", file=sys.stderr)
        return 1
    except KeyboardInterrupt:
        from .spice import interrupted
        root = Path(arguments.root if arguments is not None else os.getcwd()).resolve()
        print(f"udspine: {interrupted(root / 'build' / 'cache')}", file=sys.stderr, flush=True)
        return 130
    return 0


if __name__ == "__main__":
    sys.exit(main())
