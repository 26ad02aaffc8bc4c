# ------------------------------------------------------------------------------
# offgrid.py  fresh constraint searches between table points
# ------------------------------------------------------------------------------

from pathlib import Path

from liberty.parser import parse_liberty

from .. import constraints
from ..bench import CELLS
from ..liberty import LibertyError, lookup, timing_tables
from ..search import Search

LIMIT_PS = {"recovery_rising": constraints.CONSTRAINT_LIMIT_PS, "removal_rising": constraints.CONSTRAINT_LIMIT_PS}
KINDS    = {"recovery_rising": "recovery", "removal_rising": "removal"}


class CheckError(Exception):
    pass


# ------------------------------------------------------------------------------
# tables and points
# ------------------------------------------------------------------------------

def read_tables(path, cell):
    """Constraint tables of a cell in a written library, by timing type."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"library not found: {path}")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise CheckError(f"{path} does not parse: {error}") from error
    if "clear" not in CELLS.get(cell, {}):
        raise CheckError(f"{cell} has no asynchronous pin to check")
    pin = CELLS[cell]["clear"]
    tables = {}
    try:
        for kind, timing in timing_tables(library, cell, pin).items():
            if kind in LIMIT_PS:
                tables[kind] = {"pin": pin, "related_pin": timing["related_pin"],
                                **timing["tables"]["rise_constraint"]}
    except (LibertyError, KeyError) as error:
        raise CheckError(f"{path}: {cell}/{pin}: {error}") from error
    missing = set(LIMIT_PS) - set(tables)
    if missing:
        raise CheckError(f"{cell} has no {', '.join(sorted(missing))} table in {path}")
    return tables


def off_grid(index_1, index_2):
    """Points off the grid in both axes, inside and in the last interval."""
    def at(axis, interval, share):
        interval %= len(axis) - 1
        return axis[interval] + share * (axis[interval + 1] - axis[interval])
    return [(at(index_1, 2, 1 / 3), at(index_2, 3, 2 / 3)),
            (at(index_1, -1, 1 / 2), at(index_2, -1, 1 / 2)),
            (at(index_1, 1, 1 / 2), at(index_2, -1, 1 / 3))]


def judge(kind, table_ns, fresh_ns):
    """Error in ps and whether it lies within the limit of its kind."""
    if table_ns is None or fresh_ns is None:
        raise CheckError(f"{kind}: a value to compare is missing")
    error = (table_ns - fresh_ns) * 1000
    return error, abs(error) <= LIMIT_PS[kind]


# ------------------------------------------------------------------------------
# run
# ------------------------------------------------------------------------------

def run(root, corner, cell, library):
    rows = []
    for kind, table in read_tables(library, cell).items():
        bench = constraints.SEARCHES[KINDS[kind]](root, corner, cell)
        try:
            for related, constrained in off_grid(table["index_1"], table["index_2"]):
                written = lookup(table["index_1"], table["index_2"], table["values"], related, constrained)
                bench.point()
                search = Search(lambda value: bench.passes(value, related, constrained))
                fresh = search.run(written, constraints.SEED_WIDTH_NS)
                error, passed = judge(kind, written, fresh)
                rows.append({"kind": kind, "related": related, "constrained": constrained,
                             "table_ps": written * 1000, "fresh_ps": fresh * 1000,
                             "error_ps": error, "limit_ps": LIMIT_PS[kind], "passed": passed,
                             "transients": search.steps})
        finally:
            bench.close()
    return rows


def report(rows, cell, command, commit):
    lines = [f"# Constraints off the grid: {cell}", "",
             f"Made by `{command}` at commit {commit}.", "",
             "Each point below was searched afresh in ngspice and compared with the table's bilinear value.", "",
             "| constraint | related_pin_transition (ns) | constrained_pin_transition (ns) | table (ps) "
             "| search (ps) | error (ps) | limit (ps) | result |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['kind']} | {row['related']:.4f} | {row['constrained']:.4f} | {row['table_ps']:.1f} "
                     f"| {row['fresh_ps']:.1f} | {row['error_ps']:+.2f} | {row['limit_ps']:.0f} "
                     f"| {'pass' if row['passed'] else 'FAIL'} |")
    return "\n".join(lines) + "\n"
