# ------------------------------------------------------------------------------
# assembly.py  sample and full libraries built from their tables
# ------------------------------------------------------------------------------

import functools
import json
import subprocess
import time
from pathlib import Path

from . import constraints, liberty, pulses, tables
from .bench import CELLS
from .kit import short_name
from .spice import run_jobs

DEFAULT_CELLS = ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__clkbuf_8", "sky130_fd_sc_hd__dfrtp_1")

# flop constraints that only the full library holds
FULL_ONLY = ("setup", "hold", "removal", "min_pulse_width")


class AssemblyError(Exception):
    pass


def commit(root):
    result = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=12"], cwd=root,
                            capture_output=True, text=True)
    return result.stdout.strip() or "no commit"


def full_library_path(root, corner):
    """The committed library of every cell and arc, which `udspine lib --full` writes."""
    return Path(root) / "lib" / f"udspine_full_{corner}.lib"


def outputs(root, corner, cells, full):
    """The library's kind (sample, full or cells), its path and the folder of its results and report. A set
    of cells other than the sample's gets a folder of its own, because later stages read the sample and the
    full library."""
    root = Path(root)
    if sorted(set(cells)) != sorted(DEFAULT_CELLS):
        names = "_".join(dict.fromkeys(short_name(cell) for cell in cells)) + ("_full" if full else "")
        folder = root / "build" / "lib" / corner / "cells" / names
        return "cells", folder / f"udspine_{names}_{corner}.lib", folder
    if full:
        return "full", full_library_path(root, corner), root / "build" / "lib" / corner / "full"
    path = liberty.library_path(root, corner)
    return "sample", path, path.parent


def left_out(cells):
    """What the sample leaves out of the full library, as a sentence."""
    flops = [cell for cell in cells if CELLS[cell]["kind"] == "flop"]
    if not flops:
        return ""
    kinds = [liberty.CONSTRAINTS[kind] for kind in FULL_ONLY]
    return (f" It leaves out the {', '.join(kinds[:-1])} and {kinds[-1]} tables of {', '.join(flops)}, so timing "
            "analysis on it leaves flop-to-flop paths unconstrained.")


# ------------------------------------------------------------------------------
# tables and records
# ------------------------------------------------------------------------------

def jobs_for(root, corner, cells, cache, full=False):
    """The sample's tables of each cell, or with full every table; the longest first."""
    jobs = []
    for cell in cells:
        spec = CELLS[cell]
        if spec["kind"] == "flop":
            if full:
                jobs += [(functools.partial(constraints.constraint_table, edge=edge), (root, corner, cell, kind, cache))
                         for kind in ("setup", "hold") for edge in ("rise", "fall")]
                jobs.append((constraints.constraint_table, (root, corner, cell, "removal", cache)))
                jobs += [(pulses.pulse_table, (root, corner, cell, pin, level, cache))
                         for pin, level in pulses.pulses_of(spec)]
            jobs += [(constraints.constraint_table, (root, corner, cell, "recovery", cache)),
                     (tables.clear_table, (root, corner, cell, cache)),
                     (tables.clk_to_q_table, (root, corner, cell, cache))]
        else:
            jobs.append((tables.delay_table, (root, corner, cell, cache)))
        jobs.append((tables.pin_caps, (root, corner, cell, cache)))
    return jobs


def assemble(kit, cells, results):
    """Liberty cell records from the job results; recovery plus removal and setup plus hold must be
    positive."""
    records = []
    for cell in cells:
        mine = [result for result in results if result["cell"] == cell]
        spec = CELLS[cell]
        width, height = kit.size_um(cell)
        record = {"name": cell, "area": round(width * height, 6), "output": spec["output"],
                  "max_transition": float(kit.header["default_max_transition"]), "arcs": []}
        caps = next(result for result in mine if "pins" in result)["pins"]
        record["inputs"] = caps
        for result in mine:
            if "tables" in result:
                kind = ("combinational" if spec["kind"] == "buffer" else
                        "clear" if result["related_pin"] == spec.get("clear") else "rising_edge")
                record["arcs"].append({"kind": kind, **result})
            elif "kind" in result:
                record["arcs"].append({**result, "degrade_pct": kit.degrade_pct(cell)})
        loads = [arc["index_2"][-1] for arc in record["arcs"] if "tables" in arc]
        record["max_capacitance"] = min(loads)
        if spec["kind"] == "buffer":
            record["function"] = spec["input"]
        else:
            record["function"] = "IQ"
            record["clock"] = spec["clock"]
            record["ff"] = {"clear": f"!{spec['clear']}", "clocked_on": spec["clock"], "next_state": spec["data"]}
            check_windows(record)
        records.append(record)
    return records


# constraints whose sum is the width of the window a pin must be steady in
WINDOWS = (("recovery", "removal"), ("setup", "hold"))


def check_windows(record):
    """Each pair of tables of one edge sums above zero; the sample holds recovery without removal,
    so a pair with one table is passed over."""
    for first, second in WINDOWS:
        for side in liberty.SIDES:
            tables = {arc["kind"]: arc for arc in record["arcs"]
                      if arc["kind"] in (first, second) and arc.get("constraint", "rise_constraint") == side}
            if set(tables) == {first, second}:
                constraints.check_window(tables[first], tables[second])


# ------------------------------------------------------------------------------
# report
# ------------------------------------------------------------------------------

def report(kit, records, results, command, root, seconds):
    sessions = [(result["stats"]["longest_session_s"], result) for result in results]
    longest, slowest = max(sessions, key=lambda entry: entry[0])
    lines = [f"# udspine cells at {kit.corner}", "",
             f"Made by `{command}` at commit {commit(root)}, in {seconds:.0f} s.", "",
             "## 1 Tables", "",
             "The tables below were characterised in ngspice, each row's worth of points in a session of its own. "
             f"The longest session ran {longest:.1f} s, in the {_table_name(slowest)} table of {slowest['cell']}.", "",
             "| cell | table | points | transients | simulated | sessions | longest session (s) | seconds |",
             "|---|---|---|---|---|---|---|---|"]
    for result in results:
        stats = result["stats"]
        lines.append(f"| {result['cell']} | {_table_name(result)} | {stats['points']} | {stats['steps']} | "
                     f"{stats['simulated']} | {stats['sessions']} | {stats['longest_session_s']} | "
                     f"{stats['seconds']} |")
    lines += ["", "## 2 Constraints", "",
              "The table below gives each constraint at the fastest slews, the transients per table "
              "point of the points' own searches and tests, the transients of the whole table per table point, "
              "which adds the midpoint tests whose lines were not added, and the midpoint tests that added points. "
              "A midpoint within half the off-grid limit of the interpolated value is tested, not searched, so its "
              "error is not known; the worst error is over the midpoints of the added lines.", "",
              "| cell | constraint | table | at fastest slews (ps) | search transients per point "
              "| all transients per point | intervals checked | intervals added | worst midpoint error (ps) | size |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for result in results:
        if result.get("kind") in liberty.CONSTRAINTS:
            stats = result["stats"]
            errors = [entry["error_ps"] for entry in result["between"] if entry["error_ps"] is not None]
            worst_ps = f"{max(errors):.2f}" if errors else "none searched"
            added = sum(1 for entry in result["between"] if entry["added"])
            first = result["values"][0] if result["index_2"] is None else result["values"][0][0]
            size = (f"{len(result['index_1'])}" if result["index_2"] is None
                    else f"{len(result['index_1'])} by {len(result['index_2'])}")
            lines.append(f"| {result['cell']} | {_table_name(result)} | {result.get('constraint', 'rise_constraint')} "
                         f"| {first * 1000:.1f} | {stats['search_steps'] / stats['points']:.2f} "
                         f"| {stats['steps'] / stats['points']:.2f} | {len(result['between'])} | {added} | {worst_ps} "
                         f"| {size} |")
    return "\n".join(lines) + "\n"


def _table_name(result):
    if result.get("kind") == "min_pulse_width":
        return f"min_pulse_width of {result['pin']}"
    if result.get("kind") in ("setup", "hold"):
        return f"{result['kind']} of {result['pin']}"
    return result.get("kind") or ("pin capacitance" if "pins" in result else
                                  f"{result['related_pin']} to {result['pin']}")


# ------------------------------------------------------------------------------
# library
# ------------------------------------------------------------------------------

def build(root, kit, cells, workers=None, cache=True, full=False):
    """Characterises the cells and writes the sample library, or with full the full one, with its results and
    report; returns the library's path, the records, the results and the report text."""
    root = Path(root)
    cells = list(DEFAULT_CELLS) if sorted(set(cells)) == sorted(DEFAULT_CELLS) else list(dict.fromkeys(cells))
    unknown = [cell for cell in cells if cell not in CELLS]
    if unknown:
        raise AssemblyError(f"no bench for {', '.join(unknown)}")
    kit.extract(cells)
    made_at = commit(root)
    started = time.monotonic()
    jobs = jobs_for(str(root), kit.corner, cells, cache, full)
    results = run_jobs(jobs, workers)
    records = assemble(kit, cells, results)
    command = (f"udspine lib --corner {kit.corner}" + (" --full" if full else "")
               + (" --no-cache" if not cache else ""))
    kind, path, folder = outputs(root, kit.corner, cells, full)
    if kind == "full":
        comment = (f"Generated file: written by `{command}` at commit {made_at} from its own ngspice runs at "
                   f"{kit.corner}, every cell and arc at zero spine length; header attributes from the kit "
                   f"Liberty of the corner. Rebuild it with make lib-full.")
    elif kind == "sample":
        comment = (f"CI sample, written by udspine lib from its own ngspice runs at {kit.corner}; header attributes "
                   f"from the kit Liberty of the corner.{left_out(cells)} The library for timing analysis is "
                   f"lib/{full_library_path(root, kit.corner).name}.")
    else:
        comment = (f"Written by `{command} --cells {' '.join(cells)}` at commit {made_at} from its own ngspice runs "
                   f"at {kit.corner}, a set of cells of its own; header attributes from the kit Liberty of the "
                   f"corner.{'' if full else left_out(cells)}")
    folder.mkdir(parents=True, exist_ok=True)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(liberty.write(kit, records, path.stem, comment))
    (root / "build" / kit.corner).mkdir(parents=True, exist_ok=True)
    (root / "build" / kit.corner / "results.json" if kind == "sample" else folder / "results.json").write_text(
        json.dumps(results, indent=1))
    seconds = time.monotonic() - started
    text = report(kit, records, results, command, root, seconds)
    (folder / "report.md").write_text(text)
    return path, records, results, text
