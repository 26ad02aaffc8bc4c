# ------------------------------------------------------------------------------
# kit_histograms.py  zero-length constraints against the kit's tables
# ------------------------------------------------------------------------------

import statistics
from pathlib import Path

from liberty.parser import parse_liberty

from .. import histogram, liberty
from ..bench import Levels
from ..histogram import HistogramError
from ..liberty import CONSTRAINTS, SIDES, LibertyError, number, table_value

FLOP = "sky130_fd_sc_hd__dfrtp_1"

KINDS  = {timing_type: kind for kind, timing_type in CONSTRAINTS.items()}
TABLES = SIDES

# kit table shapes (vio_3_3_1, constraint_3_0_1)
KIT_SHAPES = {"setup_rising":    (3, 3),
              "hold_rising":     (3, 3),
              "recovery_rising": (3, 3),
              "removal_rising":  (3, 3),
              "min_pulse_width": (3,)}

# CSV decimals
PS_DECIMALS = 3

# bin widths tried in turn
BIN_WIDTHS_PS = (0.5, 1.0, 2.0, 5.0, 10.0, 20.0, 50.0, 100.0, 200.0, 500.0, 1000.0)
MOST_BINS     = 20

# a pulse width this close to the ramp is at the ramp
FLOOR_PS = 0.01

# a kit point this close past the written grid's end counts as on it
GRID_NS = 1e-9

COLUMNS = ("constraint", "pin", "related_pin", "timing_type", "table", "related_pin_transition_ns",
           "constrained_pin_transition_ns", "kit_ps", "written_ps", "error_ps")


class KitHistogramError(HistogramError):
    pass


# ------------------------------------------------------------------------------
# reading
# ------------------------------------------------------------------------------

def name(key):
    pin, timing_type, table = key
    return f"{pin} {timing_type} {table}"


def _order(key):
    pin, timing_type, table = key
    return list(KINDS).index(timing_type), pin, TABLES.index(table)


def constraint_tables(library, cell, source):
    """Constraint tables of a cell, by (pin, timing_type, table), with their related pin and degrade."""
    try:
        tables = liberty.constraint_tables(library, cell)
    except (LibertyError, TypeError, ValueError) as error:
        raise KitHistogramError(f"{source}: {error}") from None
    return dict(sorted(tables.items(), key=lambda item: _order(item[0])))


def _parse(content, source):
    try:
        return parse_liberty(content)
    except Exception as error:
        raise KitHistogramError(f"{source} does not parse: {error}") from None


def read_library(path, cell=FLOP):
    """Constraint tables of a cell in a written library."""
    path = Path(path)
    if not path.is_file():
        raise KitHistogramError(f"library not found: {path}")
    try:
        library = _parse(path.read_text(), path)
    except (OSError, UnicodeDecodeError) as error:
        raise KitHistogramError(f"{path} cannot be read: {error}") from None
    return constraint_tables(library, cell, path)


def read_kit(kit, cell=FLOP):
    """Constraint tables of a cell in the kit's Liberty of the corner."""
    # Parse the cell's own group only, because the whole kit file takes 17 s.
    cell = kit.cell_name(cell)
    source = f"{kit.liberty_path} ({cell})"
    library = _parse(f"library ({kit.library}) {{\n{kit.kit_cell(cell)}\n}}\n", source)
    return constraint_tables(library, cell, source)


# ------------------------------------------------------------------------------
# comparison
# ------------------------------------------------------------------------------

def shape(table):
    if table["index_2"] is None:
        return (len(table["index_1"]),)
    return len(table["index_1"]), len(table["index_2"])


def _shape_text(sizes):
    return " by ".join(str(size) for size in sizes) + (" points" if len(sizes) == 1 else "")


def points(table):
    if table["index_2"] is None:
        return [(x, None) for x in table["index_1"]]
    return [(x, y) for x in table["index_1"] for y in table["index_2"]]


def _kit_value(table, x, y):
    i = table["index_1"].index(x)
    return table["values"][i] if y is None else table["values"][i][table["index_2"].index(y)]


def _inside(axis, value):
    return axis[0] - GRID_NS <= value <= axis[-1] + GRID_NS


def _check_pair(key, kit_table, written):
    expected = KIT_SHAPES[key[1]]
    if shape(kit_table) != expected:
        raise KitHistogramError(f"the kit's {name(key)} is {_shape_text(shape(kit_table))} where "
                                f"{_shape_text(expected)} is expected")
    if written is None:
        return
    if written["related_pin"] != kit_table["related_pin"]:
        raise KitHistogramError(f"{name(key)} is related to {kit_table['related_pin']} in the kit and to "
                                f"{written['related_pin']} in the written library")
    if len(shape(written)) != len(expected):
        raise KitHistogramError(f"the written {name(key)} has {len(shape(written))} axes where the kit's has "
                                f"{len(expected)}")
    if any(size < 2 for size in shape(written)):
        raise KitHistogramError(f"the written {name(key)} is {_shape_text(shape(written))}; every axis needs "
                                f"two points or more")
    for x, y in points(kit_table):
        if not _inside(written["index_1"], x) or (y is not None and not _inside(written["index_2"], y)):
            where = f"{x:g} ns" if y is None else f"{x:g}, {y:g} ns"
            raise KitHistogramError(f"the kit's point {where} of {name(key)} lies outside the written grid")


def compare(kit_tables, written_tables):
    """Error at each kit index point of every constraint in both, and the constraints in one only."""
    rows, not_written = [], []
    for key, kit_table in kit_tables.items():
        written = written_tables.get(key)
        _check_pair(key, kit_table, written)
        if written is None:
            not_written.append(key)
            continue
        pin, timing_type, table = key
        for x, y in points(kit_table):
            kit_ns = _kit_value(kit_table, x, y)
            try:
                written_ns = table_value(written, x, y)
            except LibertyError as error:
                raise KitHistogramError(f"{name(key)}: {error}") from None
            rows.append({"constraint": name(key), "pin": pin, "related_pin": kit_table["related_pin"],
                         "timing_type": timing_type, "table": table, "kind": KINDS[timing_type],
                         "related_ns": x, "constrained_ns": y, "kit_ps": kit_ns * 1000,
                         "written_ps": written_ns * 1000,
                         "error_ps": histogram.as_written((written_ns - kit_ns) * 1000, PS_DECIMALS)})
    absent = [key for key in written_tables if key not in kit_tables]
    if not rows:
        raise KitHistogramError("no constraint is in both the kit and the written library")
    return {"rows": rows, "not_written": not_written, "absent_from_kit": absent}


# ------------------------------------------------------------------------------
# medians and worst picks
# ------------------------------------------------------------------------------

def median(values):
    values = list(values)
    if not values:
        raise KitHistogramError("no error to take the median of")
    return statistics.median(values)


def summaries(rows):
    """Per constraint, in the rows' order: count, median and the worst row."""
    if not rows:
        raise KitHistogramError("no row to sum up")
    errors = [row["error_ps"] for row in rows]
    picks = histogram.largest(rows, errors, lambda row: row["constraint"])
    return [{"constraint": constraint, "points": len([row for row in rows if row["constraint"] == constraint]),
             "median_ps": median(row["error_ps"] for row in rows if row["constraint"] == constraint),
             "worst": worst_row, "worst_ps": worst_ps}
            for constraint, (worst_row, worst_ps) in picks.items()]


# ------------------------------------------------------------------------------
# files
# ------------------------------------------------------------------------------

def bin_width(errors):
    """The narrowest width of the list that spans the errors in MOST_BINS bins or fewer."""
    for width in BIN_WIDTHS_PS:
        if len(histogram.bins(errors, width, "ps")[1]) <= MOST_BINS:
            return width
    raise KitHistogramError(f"the errors span more than {MOST_BINS} bins of {BIN_WIDTHS_PS[-1]:g} ps")


def _line(row):
    return {"constraint":                    row["constraint"],
            "pin":                           row["pin"],
            "related_pin":                   row["related_pin"],
            "timing_type":                   row["timing_type"],
            "table":                         row["table"],
            "related_pin_transition_ns":     number(row["related_ns"]),
            "constrained_pin_transition_ns": "" if row["constrained_ns"] is None else number(row["constrained_ns"]),
            "kit_ps":                        f"{row['kit_ps']:.{PS_DECIMALS}f}",
            "written_ps":                    f"{row['written_ps']:.{PS_DECIMALS}f}",
            "error_ps":                      f"{row['error_ps']:.{PS_DECIMALS}f}"}


def _transition(field):
    return None if field == "" else histogram.number(field, "constrained_pin_transition_ns")


def read_csv(path):
    """Rows of a written CSV with the transitions, values and error as numbers."""
    return histogram.read_rows(path, COLUMNS, ("constraint", "pin", "related_pin", "timing_type", "table"),
                               ("related_pin_transition_ns", "kit_ps", "written_ps", "error_ps"),
                               {"constrained_pin_transition_ns": _transition})


def stem(corner):
    return f"kit_constraints_{corner}"


def write(rows, folder, corner, cell=FLOP):
    """Writes a CSV and a PNG per kind that has rows, removes those of the other kinds, and
    returns the files written."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    drawn = []
    for kind in KINDS.values():
        members = [row for row in rows if row["kind"] == kind]
        csv_path = folder / f"{stem(corner)}_{kind}.csv"
        png_path = folder / f"{stem(corner)}_{kind}.png"
        if not members:
            csv_path.unlink(missing_ok=True)
            png_path.unlink(missing_ok=True)
            continue
        errors = [row["error_ps"] for row in members]
        width = bin_width(errors)
        histogram.write_csv(csv_path, COLUMNS, [_line(row) for row in members])
        histogram.draw(png_path, errors, width, f"{cell.split('__')[-1]} {kind} at {corner}, written less kit",
                       label="error (ps)", unit="ps")
        drawn.append({"kind": kind, "points": len(members), "width_ps": width, "csv": csv_path, "png": png_path})
    return drawn


# ------------------------------------------------------------------------------
# definitions
# ------------------------------------------------------------------------------

def floor_ns(levels, transition_ns):
    """Narrowest pulse whose edges reach the rail: the mean of its rising and falling ramps."""
    return 0.5 * (levels.ramp_ns(transition_ns, True) + levels.ramp_ns(transition_ns, False))


def at_floor(value_ns, floor):
    return abs(value_ns - floor) * 1000 <= FLOOR_PS


def floors(kit_tables, written_tables, levels):
    """Each kit point of every pulse width, with its floor and whether each library sits on it."""
    found = []
    for key, kit_table in kit_tables.items():
        if key[1] != "min_pulse_width":
            continue
        written = written_tables.get(key)
        for x, _ in points(kit_table):
            floor = floor_ns(levels, x)
            kit_ns = _kit_value(kit_table, x, None)
            written_ns = None if written is None else table_value(written, x)
            found.append({"constraint": name(key), "related_ns": x, "floor_ps": floor * 1000,
                          "kit_ps": kit_ns * 1000, "kit_at_floor": at_floor(kit_ns, floor),
                          "written_ps": None if written is None else written_ns * 1000,
                          "written_at_floor": None if written is None else at_floor(written_ns, floor)})
    return found


def written_floors(written_tables, levels):
    """Per written pulse-width table, its own points that sit on the floor, and its point count."""
    found = {}
    for key, table in written_tables.items():
        if key[1] == "min_pulse_width" and table["index_2"] is None:
            on = [at_floor(value, floor_ns(levels, x)) for x, value in zip(table["index_1"], table["values"])]
            found[name(key)] = (sum(on), len(on))
    return found


def window(rows):
    """Recovery, removal and their sum at the fastest kit point, in each library, or None."""
    fastest = {}
    for row in rows:
        if row["timing_type"] in ("recovery_rising", "removal_rising") and row["table"] == "rise_constraint":
            point = (row["related_ns"], row["constrained_ns"])
            if row["timing_type"] not in fastest or point < fastest[row["timing_type"]][0]:
                fastest[row["timing_type"]] = (point, row)
    if len(fastest) != 2 or fastest["recovery_rising"][0] != fastest["removal_rising"][0]:
        return None
    recovery, removal = fastest["recovery_rising"][1], fastest["removal_rising"][1]
    return {"related_ns": recovery["related_ns"], "constrained_ns": recovery["constrained_ns"],
            "recovery": recovery, "removal": removal,
            "kit_ps": recovery["kit_ps"] + removal["kit_ps"],
            "written_ps": recovery["written_ps"] + removal["written_ps"]}


def degrades(kit_tables, written_tables):
    """violation_delay_degrade_pct of each constraint in both libraries, by constraint."""
    return {name(key): (table["degrade_pct"], written_tables[key]["degrade_pct"])
            for key, table in kit_tables.items() if key in written_tables}


# ------------------------------------------------------------------------------
# report
# ------------------------------------------------------------------------------

def _table(sentence, header, rows):
    """A sentence introducing a Markdown table, then the table."""
    return [sentence, "", "| " + " | ".join(header) + " |", "|" + "---|" * len(header),
            *("| " + " | ".join(str(cell) for cell in row) + " |" for row in rows), ""]


def _ps(value):
    return "not written" if value is None else f"{value:.1f}"


def _yes(flag):
    return "not written" if flag is None else ("yes" if flag else "no")


def _percent(value):
    return "none" if value is None else f"{value:g}"


def report(kit, library, compared, summed, drawn, floor_rows, own_floors, degrade, cell, command, commit):
    lines = [f"# {cell.split('__')[-1]} zero-length constraints against the kit at {kit.corner}", "",
             f"Made by `{command}` at commit {commit}.", "",
             f"Each constraint table of {cell} in the written library ({library}) is looked up at the kit's own "
             f"index points, bilinearly on a table of two axes and linearly on a table of one, and compared "
             f"there with the kit's table in {kit.liberty_path.name}. The error is the written value less the "
             f"kit's, in ps, and the worst is the error of largest magnitude.", "",
             "## 1 Errors per constraint", ""]
    lines += _table("The table below gives each constraint held by both libraries, with the kit point of its "
                    "worst error.",
                    ("constraint", "related pin", "points", "median (ps)", "worst (ps)",
                     "worst at related_pin_transition (ns)", "worst at constrained_pin_transition (ns)"),
                    [(summary["constraint"], summary["worst"]["related_pin"], summary["points"],
                      f"{summary['median_ps']:+.2f}", f"{summary['worst_ps']:+.2f}",
                      f"{summary['worst']['related_ns']:g}",
                      "" if summary["worst"]["constrained_ns"] is None else f"{summary['worst']['constrained_ns']:g}")
                     for summary in summed])

    # histograms
    lines += ["## 2 Histograms", ""]
    lines += _table("The table below lists the histogram of each kind of constraint with the CSV it was drawn "
                    "from. A kind with no constraint in both libraries is not drawn.",
                    ("kind", "points", "bin (ps)", "histogram", "data"),
                    [(entry["kind"], entry["points"], f"{entry['width_ps']:g}", entry["png"].name, entry["csv"].name)
                     for entry in drawn])

    # one library only
    lines += ["## 3 Constraints in one library only", ""]
    single = sorted([(key, "yes", "no") for key in compared["not_written"]]
                    + [(key, "no", "yes") for key in compared["absent_from_kit"]], key=lambda entry: _order(entry[0]))
    if single:
        lines += _table("The constraints below are held by one library only and are not compared.",
                        ("constraint", "in the kit", "in the written library"),
                        [(name(key), in_kit, in_written) for key, in_kit, in_written in single])
    else:
        lines += ["Every constraint of either library is held by both.", ""]

    # definitions
    lines += ["## 4 Where the definitions differ", ""]
    lines += _window_text(window(compared["rows"]))
    lines += _degrade_text(degrade)
    lines += _floor_text(floor_rows, own_floors, kit)
    return "\n".join(lines).rstrip("\n") + "\n"


def _window_text(found):
    if found is None:
        return []
    recovery, removal = found["recovery"], found["removal"]
    return [f"At the fastest kit point ({found['related_ns'] * 1000:g} ps on {recovery['related_pin']} and "
            f"{found['constrained_ns'] * 1000:g} ps on {recovery['pin']}) the kit's recovery is "
            f"{recovery['kit_ps']:.1f} ps against {recovery['written_ps']:.1f} ps written "
            f"({recovery['error_ps']:+.2f} ps), and its removal is {removal['kit_ps']:.1f} ps against "
            f"{removal['written_ps']:.1f} ps ({removal['error_ps']:+.2f} ps). Recovery plus removal is "
            f"{found['kit_ps']:.1f} ps in the kit and {found['written_ps']:.1f} ps written. The project's pass "
            f"rules are those of section 7.2 of the design.", ""]


def _degrade_text(degrade):
    if not degrade:
        return []
    differing = {constraint: pair for constraint, pair in degrade.items() if pair[0] != pair[1]}
    kit_values = {kit for kit, _ in degrade.values()}
    if not differing and len(kit_values) == 1 and None not in kit_values:
        return [f"Every constraint compared carries violation_delay_degrade_pct {kit_values.pop():g} in both "
                f"libraries.", ""]
    if not differing:
        return ["Every constraint compared carries the same violation_delay_degrade_pct, or none, in both "
                "libraries.", ""]
    return _table("The constraints below carry another violation_delay_degrade_pct in each library.",
                  ("constraint", "kit (%)", "written (%)"),
                  [(constraint, _percent(kit), _percent(written)) for constraint, (kit, written) in differing.items()])


def _floor_text(floor_rows, own_floors, kit):
    if not floor_rows:
        return []
    levels = Levels.of(kit)
    low, high = (levels.pct[f"slew_{side}_threshold_pct_rise"] for side in ("lower", "upper"))
    lines = _table(f"The ramp of a transition is its whole edge, the transition over the {high - low:g}% of the "
                   f"swing between the slew thresholds ({low:g} and {high:g}%), and a pulse narrower than its ramp "
                   f"does not reach the rail. The table below gives each kit point of every pulse width with that "
                   f"ramp, and whether each library's value lies within {FLOOR_PS:g} ps of it.",
                   ("constraint", "related_pin_transition (ns)", "ramp (ps)", "kit (ps)", "kit at the ramp",
                    "written (ps)", "written at the ramp"),
                   [(row["constraint"], f"{row['related_ns']:g}", f"{row['floor_ps']:.1f}", f"{row['kit_ps']:.1f}",
                     _yes(row["kit_at_floor"]), _ps(row["written_ps"]), _yes(row["written_at_floor"]))
                    for row in floor_rows])
    if own_floors:
        lines += _table("The written pulse-width tables hold the points at the ramp below, on their own grids.",
                        ("constraint", "points at the ramp", "points"),
                        [(constraint, on, count) for constraint, (on, count) in own_floors.items()])
    return lines


# ------------------------------------------------------------------------------
# run
# ------------------------------------------------------------------------------

def run(kit, library, folder, command, commit, cell=FLOP):
    """Writes the histograms and their CSV, and returns the report's text."""
    kit_tables = read_kit(kit, cell)
    written_tables = read_library(library, kit.cell_name(cell))
    compared = compare(kit_tables, written_tables)
    summed = summaries(compared["rows"])
    drawn = write(compared["rows"], folder, kit.corner, kit.cell_name(cell))
    levels = Levels.of(kit)
    return report(kit, library, compared, summed, drawn, floors(kit_tables, written_tables, levels),
                  written_floors(written_tables, levels), degrades(kit_tables, written_tables),
                  kit.cell_name(cell), command, commit)
