# ------------------------------------------------------------------------------
# offgrid.py  fresh constraint searches between table points
# ------------------------------------------------------------------------------

from pathlib import Path

from liberty.parser import parse_liberty

from .. import constraints, pulses
from ..bench import CELLS
from ..liberty import CONSTRAINTS, LibertyError, constraint_tables, table_value
from ..search import Search

# recovery and removal as one class in ps; the others 5% or 2 ps, whichever is larger
LIMIT_PS  = {"recovery_rising": constraints.CONSTRAINT_LIMIT_PS, "removal_rising": constraints.CONSTRAINT_LIMIT_PS}
LIMIT_PCT = 5.0
FLOOR_PS  = 2.0

KINDS  = {timing: kind for kind, timing in CONSTRAINTS.items()}
EDGES  = {"rise_constraint": "rise", "fall_constraint": "fall"}
LEVELS = {"rise_constraint": "high", "fall_constraint": "low"}

# the tables of each library, by pin, timing type and table
SAMPLE = {("RESET_B", "recovery_rising", "rise_constraint")}
FULL   = SAMPLE | {("RESET_B", "removal_rising", "rise_constraint"),
                   ("D", "setup_rising", "rise_constraint"), ("D", "setup_rising", "fall_constraint"),
                   ("D", "hold_rising", "rise_constraint"), ("D", "hold_rising", "fall_constraint"),
                   ("CLK", "min_pulse_width", "rise_constraint"), ("CLK", "min_pulse_width", "fall_constraint"),
                   ("RESET_B", "min_pulse_width", "fall_constraint")}


class CheckError(Exception):
    pass


# ------------------------------------------------------------------------------
# tables and points
# ------------------------------------------------------------------------------

def read_tables(path, cell, required=SAMPLE):
    """Constraint tables of a cell in a written library, by pin, timing type and table; each of the
    required ones must be there."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"library not found: {path}")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise CheckError(f"{path} does not parse: {error}") from error
    if "clear" not in CELLS.get(cell, {}):
        raise CheckError(f"{cell} has no asynchronous pin to check")
    try:
        tables = constraint_tables(library, cell)
    except (LibertyError, KeyError) as error:
        raise CheckError(f"{path}: {cell}: {error}") from error
    missing = sorted(set(required) - set(tables))
    if missing:
        raise CheckError(f"{cell} has no {', '.join(' '.join(key) for key in missing)} table in {path}")
    return tables


def _at(axis, interval, share):
    interval %= len(axis) - 1
    return axis[interval] + share * (axis[interval + 1] - axis[interval])


def off_grid(index_1, index_2=None):
    """Points off the grid in both axes, inside and in the last interval; on a single axis for a
    table of one."""
    if index_2 is None:
        return [(_at(index_1, 2, 1 / 3),), (_at(index_1, -1, 1 / 2),), (_at(index_1, 1, 1 / 2),)]
    return [(_at(index_1, 2, 1 / 3), _at(index_2, 3, 2 / 3)),
            (_at(index_1, -1, 1 / 2), _at(index_2, -1, 1 / 2)),
            (_at(index_1, 1, 1 / 2), _at(index_2, -1, 1 / 3))]


def limit_ps(kind, fresh_ns):
    """The limit of a kind of constraint at a fresh value."""
    if kind in LIMIT_PS:
        return LIMIT_PS[kind]
    return max(abs(fresh_ns) * 1000 * LIMIT_PCT / 100, FLOOR_PS)


def judge(kind, table_ns, fresh_ns):
    """Error in ps and whether it lies within the limit of its kind."""
    if table_ns is None or fresh_ns is None:
        raise CheckError(f"{kind}: a value to compare is missing")
    error = (table_ns - fresh_ns) * 1000
    return error, abs(error) <= limit_ps(kind, fresh_ns)


# ------------------------------------------------------------------------------
# fresh searches
# ------------------------------------------------------------------------------

def fresh(root, corner, cell, pin, kind, side, at, seed_ns):
    """A fresh search of one constraint at one point, from a bracket about the seed; its value and
    transients."""
    if kind == "min_pulse_width":
        found = pulses.fresh_width(root, corner, cell, pin, LEVELS[side], at[0], centre=seed_ns)
        return found["value"], found["transients"]
    bench = constraints.SEARCHES[KINDS[kind]](root, corner, cell, edge=EDGES[side])
    try:
        bench.point()
        search = Search(lambda value: bench.passes(value, *at))
        return search.run(seed_ns, constraints.SEED_WIDTH_NS), search.steps
    finally:
        bench.close()


# ------------------------------------------------------------------------------
# run
# ------------------------------------------------------------------------------

def run(root, corner, cell, library, required=SAMPLE):
    rows = []
    for (pin, kind, side), table in sorted(read_tables(library, cell, required).items()):
        for at in off_grid(table["index_1"], table["index_2"]):
            written = table_value(table, *at)
            value, transients = fresh(root, corner, cell, pin, kind, side, at, written)
            error, passed = judge(kind, written, value)
            rows.append({"pin": pin, "kind": kind, "side": side, "at": at, "table_ps": written * 1000,
                         "fresh_ps": value * 1000, "error_ps": error, "limit_ps": limit_ps(kind, value),
                         "passed": passed, "transients": transients})
    return rows


def report(rows, cell, command, commit):
    lines = [f"# Constraints off the grid: {cell}", "",
             f"Made by `{command}` at commit {commit}.", "",
             "Each point below was searched afresh in ngspice and compared with the table's bilinear value, or "
             "its linear value on a table of one axis. The limit is 3 ps for recovery and removal, and 5% or "
             "2 ps, whichever is larger, for the others.", "",
             "| pin | constraint | table | related_pin_transition (ns) | constrained_pin_transition (ns) "
             "| table (ps) | search (ps) | error (ps) | limit (ps) | result |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        constrained = f"{row['at'][1]:.4f}" if len(row["at"]) > 1 else "none"
        lines.append(f"| {row['pin']} | {row['kind']} | {row['side']} | {row['at'][0]:.4f} | {constrained} "
                     f"| {row['table_ps']:.1f} | {row['fresh_ps']:.1f} | {row['error_ps']:+.2f} "
                     f"| {row['limit_ps']:.1f} | {'pass' if row['passed'] else 'FAIL'} |")
    return "\n".join(lines) + "\n"
