# ------------------------------------------------------------------------------
# histogram.py  error histograms, worst picks and their CSV
# ------------------------------------------------------------------------------

import csv
import math
import numbers
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

TEXT_FIELDS   = ("spine", "node", "figure", "edge")
NUMBER_FIELDS = ("extracted_ps", "hand_ps")
FIELDS        = ("spine", "miller", "node", "figure", "edge", "extracted_ps", "hand_ps")
COLUMNS       = FIELDS + ("error_pct",)

# CSV decimals
PS_DECIMALS   = 3
PCT_DECIMALS  = 3

# plot
SIZE_IN       = (5.0, 3.5)
DPI           = 100
TITLE_POINTS  = 8

# bin edges
EDGE_SHARE    = 1e-9
MOST_BINS     = 10000


class HistogramError(Exception):
    pass


# ------------------------------------------------------------------------------
# errors and worst picks
# ------------------------------------------------------------------------------

def _miller(value):
    """Miller factor as an int when whole, so that 2 and 2.0 share one file."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value < 0:
        raise HistogramError(f"Miller factor {value!r} is not a finite number of zero or more")
    return int(value) if float(value).is_integer() else float(value)


def _where(row):
    return f"spine {row.get('spine', '?')} M={row.get('miller', '?')} node {row.get('node', '?')}"


def error_pct(row):
    """(hand - extracted) / extracted in percent."""
    missing = [name for name in FIELDS if name not in row or row[name] is None]
    if missing:
        raise HistogramError(f"{_where(row)}: missing {', '.join(missing)}")

    for name in NUMBER_FIELDS:
        value = row[name]
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise HistogramError(f"{_where(row)}: {name} {value!r} is not a finite number")
    try:
        _miller(row["miller"])
    except HistogramError as error:
        raise HistogramError(f"{_where(row)}: {error}") from None

    extracted = row["extracted_ps"]
    if extracted <= 0:
        raise HistogramError(f"{_where(row)}: extracted value {extracted} ps is not positive")
    return (row["hand_ps"] - extracted) / extracted * 100


def largest(rows, errors, group):
    """Per group, the row of greatest absolute error; the first one wins a tie."""
    picks = {}
    for row, error in zip(rows, errors):
        key = group(row)
        if key not in picks or abs(error) > abs(picks[key][1]):
            picks[key] = (row, error)
    return picks


def as_written(error, decimals):
    """An error as a CSV line prints it; adding zero turns a printed -0.000 into 0.000."""
    return float(f"{error:.{decimals}f}") + 0.0


def _pick(rows, errors):
    """Per M, the row of greatest absolute error; the first one wins a tie."""
    return dict(sorted(largest(rows, errors, lambda row: _miller(row["miller"])).items()))


def worst(rows):
    """{M: (row, error_pct)} of the greatest absolute error per Miller factor."""
    rows = list(rows)
    if not rows:
        raise HistogramError("no row to pick the worst from")
    return _pick(rows, [error_pct(row) for row in rows])


# ------------------------------------------------------------------------------
# bins
# ------------------------------------------------------------------------------

def bins(errors, width, unit="%"):
    """Edges at multiples of the width covering every error, and the counts.

    A bin holds its lower edge and not its upper one, so an error on an edge
    counts in the bin above it, the top one included.
    """
    if isinstance(width, bool) or not isinstance(width, numbers.Real) \
            or not math.isfinite(width) or width <= 0:
        raise HistogramError(f"bin width {width!r} {unit} must be a positive number")
    errors = np.asarray(list(errors), dtype=float)
    if errors.size == 0:
        raise HistogramError("no error to bin")
    if not np.all(np.isfinite(errors)):
        raise HistogramError("an error to bin is not a finite number")

    # Snap quotients that lie on an edge before taking the floor, since 0.3 / 0.1
    # comes out as 2.9999999999999996 and would fall in the bin below.
    quotients = errors / width
    nearest   = np.round(quotients)
    on_edge   = np.abs(quotients - nearest) <= EDGE_SHARE * np.maximum(1.0, np.abs(nearest))
    indices   = np.where(on_edge, nearest, np.floor(quotients)).astype(np.int64)

    # edges and counts
    low    = int(indices.min())
    high   = int(indices.max()) + 1
    if high - low > MOST_BINS:
        raise HistogramError(f"{high - low} bins of {width} {unit} exceed {MOST_BINS}; widen the bins")
    edges  = np.arange(low, high + 1) * width
    counts = np.bincount(indices - low, minlength=high - low)
    return edges, counts


# ------------------------------------------------------------------------------
# CSV
# ------------------------------------------------------------------------------

def _line(row, error):
    return {"spine":        row["spine"],
            "miller":       _miller(row["miller"]),
            "node":         row["node"],
            "figure":       row["figure"],
            "edge":         row["edge"],
            "extracted_ps": f"{row['extracted_ps']:.{PS_DECIMALS}f}",
            "hand_ps":      f"{row['hand_ps']:.{PS_DECIMALS}f}",
            "error_pct":    f"{error:.{PCT_DECIMALS}f}"}


def write_csv(path, columns, lines):
    """A header and one line per dict of already formatted fields."""
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=columns, lineterminator="\n")
        writer.writeheader()
        for line in lines:
            writer.writerow(line)


def number(text, column):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise HistogramError(f"{column} {text!r} is not a number")
    return value


def read_rows(path, columns, texts=(), numbers=(), others=None):
    """Rows of a written CSV, the text columns checked for a value and the number columns read.

    others maps a column to a reader of its own, which raises HistogramError on a bad field.
    """
    path = Path(path)
    others = others or {}
    rows = []
    try:
        with open(path, newline="") as stream:
            reader = csv.reader(stream, strict=True)

            # header
            header = next(reader, None)
            if header is None:
                raise HistogramError(f"{path} line 1: no header")
            missing = [name for name in columns if name not in header]
            if missing:
                raise HistogramError(f"{path} line 1: missing column {', '.join(missing)}")
            if len(set(header)) != len(header):
                raise HistogramError(f"{path} line 1: a column is repeated")

            # rows
            for fields in reader:
                line_number = reader.line_num
                if len(fields) != len(header):
                    raise HistogramError(f"{path} line {line_number}: {len(fields)} fields where the "
                                         f"header has {len(header)}")
                row = dict(zip(header, fields))
                try:
                    for name in texts:
                        if not row[name]:
                            raise HistogramError(f"{name} is empty")
                    for name in numbers:
                        row[name] = number(row[name], name)
                    for name, read in others.items():
                        row[name] = read(row[name])
                except HistogramError as error:
                    raise HistogramError(f"{path} line {line_number}: {error}") from None
                rows.append(row)
    except csv.Error as error:
        raise HistogramError(f"{path} line {reader.line_num}: {error}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise HistogramError(f"{path} cannot be read: {error}") from None
    return rows


def read_csv(path):
    """Rows of a written crosstalk CSV with miller, the times and the error as numbers."""
    return read_rows(path, COLUMNS, TEXT_FIELDS, NUMBER_FIELDS + ("error_pct",),
                     {"miller": lambda text: _miller(number(text, "miller"))})


# ------------------------------------------------------------------------------
# plot
# ------------------------------------------------------------------------------

def _title(rows, miller):
    spines = list(dict.fromkeys(row["spine"] for row in rows))
    named  = spines[0] if len(spines) == 1 else f"{len(spines)} spines"
    return f"{named}, M = {miller}"


def draw(path, errors, width, title, label="error (%)", limit=None, unit="%"):
    """A PNG histogram of the errors, with dashed lines at plus and minus the limit when given."""
    edges, counts = bins(errors, width, unit)

    # Draw on a bare Figure with its own Agg canvas rather than through pyplot,
    # so that the caller's backend and open figures are left alone.
    figure = Figure(figsize=SIZE_IN, dpi=DPI)
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    axes.stairs(counts, edges, fill=True, alpha=0.7)
    axes.stairs(counts, edges, color="black", linewidth=0.6)

    # limit lines
    if limit is not None:
        for side in (-limit, limit):
            axes.axvline(side, color="red", linestyle="--", linewidth=1)

    # axes and labels
    axes.set_xlabel(label)
    axes.set_ylabel("points")
    axes.set_title(title, fontsize=TITLE_POINTS)
    axes.yaxis.get_major_locator().set_params(integer=True)
    figure.tight_layout()
    figure.savefig(path, format="png", dpi=DPI)


# ------------------------------------------------------------------------------
# per-M files
# ------------------------------------------------------------------------------

def write(rows, folder, stem, width_pct=1.0, limit_pct=None):
    """Writes {stem}_m{M}.csv and .png per Miller factor and returns their summaries."""
    rows = list(rows)
    if not rows:
        raise HistogramError("no row to write")
    if limit_pct is not None and (isinstance(limit_pct, bool) or not isinstance(limit_pct, numbers.Real)
                                  or not math.isfinite(limit_pct) or limit_pct <= 0):
        raise HistogramError(f"limit {limit_pct!r} % must be a positive number")

    # rows checked first
    errors = [error_pct(row) for row in rows]
    bins(errors, width_pct)

    # The worst is picked from the errors as rounded for the CSV, so that a
    # reader picking it again from the file lands on the same row and value.
    written = [as_written(error, PCT_DECIMALS) for error in errors]
    picks   = _pick(rows, written)

    # files per M
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    summaries = []
    for miller, (worst_row, worst_pct) in picks.items():
        members = [(row, error) for row, error in zip(rows, written) if _miller(row["miller"]) == miller]
        group   = [row for row, _ in members]
        values  = [error for _, error in members]

        csv_path = folder / f"{stem}_m{miller}.csv"
        png_path = folder / f"{stem}_m{miller}.png"
        write_csv(csv_path, COLUMNS, [_line(row, error) for row, error in zip(group, values)])
        draw(png_path, values, width_pct, _title(group, miller), limit=limit_pct)

        summaries.append({"miller":       miller,
                          "points":       len(group),
                          "worst_pct":    worst_pct,
                          "worst_node":   worst_row["node"],
                          "worst_figure": worst_row["figure"],
                          "csv":          csv_path,
                          "png":          png_path})
    return summaries
