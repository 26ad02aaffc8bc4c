# ------------------------------------------------------------------------------
# full_library.py  committed full library against the sample and fresh searches
# ------------------------------------------------------------------------------

import hashlib
import re
from pathlib import Path

from liberty.parser import parse_liberty

from ..liberty import SIDES, LibertyError, constraint_tables, table_value, text, timing_tables

# agreement with the sample just built: a constraint within 0.5 ps, a delay, slew or capacitance within 1%
SAMPLE_PS   = 0.5
SAMPLE_PCT  = 1.0
# agreement of a fresh search with the written point
FRESH_PS    = 0.5

# the lines of the sign-off report that tie the full library to its verdict
VERDICT_LINE = "The verdict is `{}`."
DIGEST_LINE  = "The SHA-256 of the library judged is `{}`."

CAPACITANCES = ("capacitance", "rise_capacitance", "fall_capacitance")

# Points of the tables that the sample does not hold, as positions on the kit's seven-point transition
# index of the related and the constrained pin: the first grid point of each table kind, where the
# library is read most, and one inside it.
KINDS = (
    ("RESET_B", "removal_rising",  "rise_constraint", (3, 2)),
    ("D",       "setup_rising",    "rise_constraint", (2, 3)),
    ("D",       "setup_rising",    "fall_constraint", (4, 1)),
    ("D",       "hold_rising",     "rise_constraint", (3, 4)),
    ("D",       "hold_rising",     "fall_constraint", (1, 5)),
    ("CLK",     "min_pulse_width", "rise_constraint", (2,)),
    ("CLK",     "min_pulse_width", "fall_constraint", (4,)),
    ("RESET_B", "min_pulse_width", "fall_constraint", (1,)),
)
POINTS = tuple((pin, kind, side, (0,) * len(inside)) for pin, kind, side, inside in KINDS) + KINDS

REMEDY = "the committed full library is stale; rebuild it with `make lib-full` and commit it with its reports"


class FullLibraryError(Exception):
    pass


# ------------------------------------------------------------------------------
# reading
# ------------------------------------------------------------------------------

def read(path, what):
    path = Path(path)
    if not path.is_file():
        raise FullLibraryError(f"{what} not found: {path}")
    try:
        return parse_liberty(path.read_text())
    except Exception as error:
        raise FullLibraryError(f"{what} {path} does not parse: {error}") from error


def read_full(path):
    """The full library parsed and its figures; a fault in it names the remedy."""
    try:
        library = read(path, "full library")
        return library, figures(library, path)
    except FullLibraryError as error:
        raise FullLibraryError(f"{error}; {REMEDY}") from None


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def signed_off(library_path, verdict_path):
    """The full library must be the file whose passing sign-off the verdict report records."""
    library_path, verdict_path = Path(library_path), Path(verdict_path)
    if not library_path.is_file():
        raise FullLibraryError(f"full library not found: {library_path}; {REMEDY}")
    if not verdict_path.is_file():
        raise FullLibraryError(f"sign-off report not found: {verdict_path}; {REMEDY}")
    report = verdict_path.read_text()
    verdicts = re.findall(_pattern(VERDICT_LINE, "(.*)"), report, re.M)
    digests = re.findall(_pattern(DIGEST_LINE, "([0-9a-f]{64})"), report, re.M)
    if len(verdicts) != 1 or len(digests) != 1:
        raise FullLibraryError(f"{verdict_path} gives {len(verdicts)} verdicts and {len(digests)} SHA-256 lines, "
                               f"not one of each; {REMEDY}")
    if not verdicts[0].startswith("SIGNOFF PASS"):
        raise FullLibraryError(f"{verdict_path} records `{verdicts[0]}`, not a pass; {REMEDY}")
    found = digest(library_path)
    if found != digests[0]:
        raise FullLibraryError(f"{library_path} is not the library that signed off: its SHA-256 is {found[:16]}, "
                               f"{verdict_path} records {digests[0][:16]}; {REMEDY}")
    return found


def _pattern(line, field):
    before, after = line.split("{}")
    return f"^{re.escape(before)}{field}{re.escape(after)}$"


def figures(library, where="the library"):
    """Every table and pin capacitance of a parsed library, keyed by cell, pin, group and name."""
    found = {}
    try:
        for cell in library.get_groups("cell"):
            name = text(cell.args[0])
            for pin in cell.get_groups("pin"):
                pin_name = text(pin.args[0])
                for attribute in CAPACITANCES:
                    if pin.get_attribute(attribute) is not None:
                        found[(name, pin_name, "pin", attribute)] = float(pin[attribute])
                for kind, timing in timing_tables(library, name, pin_name).items():
                    for table, values in timing["tables"].items():
                        found[(name, pin_name, f"{kind} to {timing['related_pin']}", table)] = values
    except (LibertyError, KeyError, ValueError, IndexError) as error:
        raise FullLibraryError(f"a table of {where} cannot be read: {error}") from error
    if not found:
        raise FullLibraryError(f"{where} holds no table")
    return found


# ------------------------------------------------------------------------------
# the sample's tables
# ------------------------------------------------------------------------------

def is_constraint(key):
    return key[3] in SIDES


def allowed(sample_value, constraint):
    """A constraint within 0.5 ps, any other figure within 1% of the sample's value."""
    return SAMPLE_PS / 1000 if constraint else abs(sample_value) * SAMPLE_PCT / 100


def _flat(table):
    rows = table["values"] if table["index_2"] is not None else [table["values"]]
    return [value for row in rows for value in row]


def compare_sample(full, sample):
    """Rows of every sample figure against the full library's: the worst difference and whether it
    lies within 0.5 ps for a constraint and 1% for a delay, slew or capacitance."""
    rows = []
    for key, theirs in sample.items():
        label = "/".join(key)
        mine = full.get(key)
        if mine is None:
            rows.append({"figure": label, "passed": False, "reason": "missing from the full library"})
            continue
        if isinstance(theirs, float):
            difference = mine - theirs
            rows.append({"figure": label, "difference": difference, "allowed": allowed(theirs, False),
                         "passed": abs(difference) <= allowed(theirs, False), "reason": ""})
            continue
        if (mine["index_1"], mine["index_2"]) != (theirs["index_1"], theirs["index_2"]):
            rows.append({"figure": label, "passed": False, "reason": "its index differs from the sample's"})
            continue
        constraint = is_constraint(key)
        pairs = list(zip(_flat(mine), _flat(theirs)))
        worst = max(pairs, key=lambda pair: _share(pair, constraint))
        rows.append({"figure": label, "difference": worst[0] - worst[1], "allowed": allowed(worst[1], constraint),
                     "passed": all(abs(first - second) <= allowed(second, constraint) for first, second in pairs),
                     "reason": ""})
    return rows


def _share(pair, constraint):
    """The part of its allowance that a difference takes; any difference from a zero with no allowance is
    taken as infinite."""
    difference, limit = abs(pair[0] - pair[1]), allowed(pair[1], constraint)
    return difference / limit if limit else (float("inf") if difference else 0.0)


# ------------------------------------------------------------------------------
# fresh searches
# ------------------------------------------------------------------------------

def points(library, kit, cell):
    """The fixed points, each with its written value; a point off the written grid is an error."""
    index = kit.index_values(cell, "CLK")[0]
    try:
        tables = constraint_tables(library, cell)
    except LibertyError as error:
        raise FullLibraryError(f"the constraint tables of {cell} cannot be read: {error}; {REMEDY}") from None
    chosen = []
    for pin, kind, side, positions in POINTS:
        table = tables.get((pin, kind, side))
        if table is None:
            raise FullLibraryError(f"{cell}/{pin} has no {kind} {side}")
        at = [index[position] for position in positions]
        axes = [table["index_1"]] + ([table["index_2"]] if table["index_2"] is not None else [])
        if len(axes) != len(at):
            raise FullLibraryError(f"{cell}/{pin} {kind} {side} has {len(axes)} axes, the point {len(at)}")
        for axis, value in zip(axes, at):
            if not any(abs(entry - value) <= 1e-9 for entry in axis):
                raise FullLibraryError(f"{cell}/{pin} {kind} {side}: {value} ns is not on its grid")
        chosen.append({"pin": pin, "kind": kind, "side": side, "related_pin": table["related_pin"],
                       "at": at, "table_ns": table_value(table, *at)})
    return chosen


def judge(table_ns, fresh_ns):
    """Difference in ps and whether it lies within the limit."""
    if table_ns is None or fresh_ns is None:
        raise FullLibraryError("a value to compare is missing")
    difference = (table_ns - fresh_ns) * 1000
    return difference, abs(difference) <= FRESH_PS


# ------------------------------------------------------------------------------
# report
# ------------------------------------------------------------------------------

def report(sample_rows, fresh_rows, paths, command, made_at, sha256):
    full_path, sample_path, verdict_path = paths
    lines = ["# Full library against its sign-off, the sample and fresh searches", "",
             f"Made by `{command}` at commit {made_at}.", "",
             "## 1 Sign-off", "",
             f"The SHA-256 of {full_path} is `{sha256}`, the one that {verdict_path} records with a passing "
             "verdict.", "",
             "## 2 Tables the sample holds", "",
             f"Each figure of the sample just built ({sample_path}) is compared with the same figure of the "
             f"committed full library ({full_path}). A constraint must agree within {SAMPLE_PS:g} ps, a delay, "
             f"slew or capacitance within {SAMPLE_PCT:g}%. The difference given is the table's worst, full library "
             "minus sample.", "",
             "| figure | difference | allowed | result |", "|---|---|---|---|"]
    for row in sample_rows:
        if "difference" in row:
            unit, scale = ("pF", 1) if "/pin/" in row["figure"] else ("ps", 1000)
            lines.append(f"| {row['figure']} | {row['difference'] * scale:+.4g} {unit} "
                         f"| {row['allowed'] * scale:.4g} {unit} | {'pass' if row['passed'] else 'FAIL'} |")
        else:
            lines.append(f"| {row['figure']} | none | none | FAIL: {row['reason']} |")
    lines += ["", "## 3 Fresh searches", "",
              f"Each point below was searched afresh in ngspice, from a bracket about the written value, and must "
              f"agree with it within {FRESH_PS:g} ps. The list holds the first grid point of every table kind "
              "that the sample does not hold, and one point inside each.", "",
              "| pin | constraint | table | related_pin | transitions (ns) | written (ps) | search (ps) "
              "| difference (ps) | result |",
              "|---|---|---|---|---|---|---|---|---|"]
    for row in fresh_rows:
        lines.append(f"| {row['pin']} | {row['kind']} | {row['side']} | {row['related_pin']} "
                     f"| {', '.join(f'{value:g}' for value in row['at'])} | {row['table_ns'] * 1000:.1f} "
                     f"| {row['fresh_ns'] * 1000:.1f} | {row['difference_ps']:+.2f} "
                     f"| {'pass' if row['passed'] else 'FAIL'} |")
    return "\n".join(lines) + "\n"


def misses(sample_rows, fresh_rows):
    found = [f"{row['figure']}: {row.get('reason') or 'differs from the sample'}"
             for row in sample_rows if not row["passed"]]
    found += [f"{row['pin']} {row['kind']} {row['side']} at {row['at']}: written {row['table_ns'] * 1000:.1f} ps, "
              f"searched {row['fresh_ns'] * 1000:.1f} ps" for row in fresh_rows if not row["passed"]]
    return found
