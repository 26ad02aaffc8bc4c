# ------------------------------------------------------------------------------
# test_kit_histograms.py  zero-length constraints against the kit's tables
# ------------------------------------------------------------------------------

import struct
from pathlib import Path

import pytest
from conftest import CASES, FLOP, ROOT
from liberty.parser import parse_liberty
from test_liberty import HAND, LOADS, SLEWS, VALUES

from udspine import cli, histogram, liberty
from udspine.bench import Levels
from udspine.checks import kit_histograms
from udspine.checks.kit_histograms import (FLOOR_PS, MOST_BINS, KitHistogramError, at_floor, bin_width, compare,
                                           floors, median, read_csv, read_kit, read_library, summaries)
from udspine.histogram import HistogramError
from udspine.kit import Kit, KitError

CASE = CASES / "kit_histograms_made_up.lib"
PNG  = b"\x89PNG\r\n\x1a\n"

# made-up grids, with the kit's 0.5 ns between points on both axes
RELATED     = [0.01, 0.04, 0.1, 0.3, 0.7, 1.1, 1.5]
CONSTRAINED = [0.01, 0.02, 0.08, 0.2, 0.45, 0.6, 1.0, 1.5]

# Made-up planes a + b x + c y + d x y in ns (x related, y constrained), which a bilinear
# lookup gives back exactly, and lines a + b x for the pulse widths.
PLANES = {("D", "setup_rising", "rise_constraint"):       (0.061, -0.047, 0.118, 0.013),
          ("D", "setup_rising", "fall_constraint"):       (0.094, -0.052, 0.203, -0.021),
          ("D", "hold_rising", "rise_constraint"):        (-0.029, 0.071, -0.096, 0.008),
          ("D", "hold_rising", "fall_constraint"):        (-0.041, 0.118, -0.177, 0.019),
          ("RESET_B", "recovery_rising", "rise_constraint"): (-0.214, -0.187, 0.253, 0.031),
          ("RESET_B", "removal_rising", "rise_constraint"):  (0.292, 0.141, 0.266, -0.017)}
LINES  = {("CLK", "min_pulse_width", "rise_constraint"):     (0.171, 1.58),
          ("CLK", "min_pulse_width", "fall_constraint"):     (0.226, 1.61),
          ("RESET_B", "min_pulse_width", "fall_constraint"): (0.0, 1 / 0.6),
          ("RESET_B", "min_pulse_width", "rise_constraint"): (0.143, 1.52)}
# hold groups carry no violation_delay_degrade_pct
NO_DEGRADE = "hold_rising"


def plane(key, x, y):
    a, b, c, d = PLANES[key]
    return a + b * x + c * y + d * x * y


def line(key, x):
    a, b = LINES[key]
    return a + b * x


# ------------------------------------------------------------------------------
# made-up library
# ------------------------------------------------------------------------------

def made_up_library():
    """Liberty text of a dfrtp_1 holding only constraint tables of made-up values."""
    out = liberty.Writer()
    banner = f"{CASE.name}  made-up dfrtp_1 constraints written by its test"
    out.line(f"/* {'-' * len(banner)} */")
    out.line(f"/* {banner} */")
    out.line(f"/* {'-' * len(banner)} */")
    out.open("library", "kit_histograms_made_up")
    out.attribute("delay_model", "table_lookup")
    out.attribute("time_unit", "1ns")
    for template, sizes in ((f"constraint_{len(RELATED)}x{len(CONSTRAINED)}", (RELATED, CONSTRAINED)),
                            (f"constraint_{len(RELATED)}", (RELATED,))):
        out.open("lu_table_template", template)
        for position, (variable, axis) in enumerate(zip(("related_pin_transition", "constrained_pin_transition"),
                                                        sizes), 1):
            out.attribute(f"variable_{position}", variable)
            out.line(f"index_{position} ({liberty.row(range(1, len(axis) + 1))});")
        out.close()
    out.open("cell", FLOP)
    for pin in ("CLK", "D", "RESET_B"):
        out.open("pin", pin)
        out.attribute("direction", "input")
        groups = {}
        for key in list(PLANES) + list(LINES):
            if key[0] == pin:
                groups.setdefault(key[1], []).append(key)
        for timing_type, keys in groups.items():
            out.open("timing")
            out.attribute("related_pin", pin if timing_type == "min_pulse_width" and pin == "RESET_B" else "CLK")
            out.attribute("timing_type", timing_type)
            if timing_type != NO_DEGRADE:
                out.attribute("violation_delay_degrade_pct", 10.0)
            for key in keys:
                if key in PLANES:
                    values = [[plane(key, x, y) for y in CONSTRAINED] for x in RELATED]
                    out.table(key[2], f"constraint_{len(RELATED)}x{len(CONSTRAINED)}", RELATED, CONSTRAINED,
                              values)
                else:
                    out.table(key[2], f"constraint_{len(RELATED)}", RELATED, None, [line(key, x) for x in RELATED])
            out.close()
        out.close()
    out.close()
    out.close()
    return out.text()


def test_made_up_library_is_the_one_committed():
    assert CASE.read_text() == made_up_library(), f"run `python {Path(__file__).name}` in tests/ to rewrite it"


@pytest.fixture(scope="module")
def kit_tables(kit):
    return read_kit(kit)


@pytest.fixture(scope="module")
def written_tables():
    return read_library(CASE)


# ------------------------------------------------------------------------------
# lookups
# ------------------------------------------------------------------------------

LINE_INDEX  = [0.1, 0.3, 0.7, 1.5]
LINE_VALUES = [2.0, 3.0, 7.0, 5.0]

# Worked by hand from LINE_INDEX and LINE_VALUES.
LINE_HAND = [
    (0.2,  2.5),     # first interval, halfway
    (0.6,  6.0),     # second interval, three quarters in: 3 + 0.75 * 4
    (1.3,  5.5),     # last interval, three quarters in: 7 - 0.75 * 2
    (1.9,  4.0),     # past the last point, half an interval: 5 - 0.5 * 2
    (0.0,  1.5),     # before the first point, half an interval: 2 - 0.5 * 1
]


@pytest.mark.parametrize("x, expected", LINE_HAND)
def test_line_lookup_by_hand(x, expected):
    table = {"index_1": LINE_INDEX, "index_2": None, "values": LINE_VALUES}
    assert liberty.lookup_1d(LINE_INDEX, LINE_VALUES, x) == pytest.approx(expected, abs=1e-12)
    assert liberty.table_value(table, x) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("x, y, expected", HAND)
def test_two_axis_lookup_off_the_grid(x, y, expected):
    table = {"index_1": SLEWS, "index_2": LOADS, "values": VALUES}
    assert liberty.table_value(table, x, y) == pytest.approx(expected, abs=1e-12)


def test_lookup_takes_as_many_coordinates_as_axes():
    with pytest.raises(liberty.LibertyError, match="1 axes looked up at 2"):
        liberty.table_value({"index_1": LINE_INDEX, "index_2": None, "values": LINE_VALUES}, 0.2, 0.2)
    with pytest.raises(liberty.LibertyError, match="2 axes looked up at 1"):
        liberty.table_value({"index_1": SLEWS, "index_2": LOADS, "values": VALUES}, 0.2)


def test_one_axis_and_fall_tables_read(written_tables):
    pulse = written_tables[("CLK", "min_pulse_width", "fall_constraint")]
    assert pulse["index_2"] is None and pulse["index_1"] == RELATED
    assert pulse["values"] == pytest.approx([line(("CLK", "min_pulse_width", "fall_constraint"), x)
                                             for x in RELATED], abs=1e-9)
    setup = written_tables[("D", "setup_rising", "fall_constraint")]
    assert (setup["index_1"], setup["index_2"]) == (RELATED, CONSTRAINED)
    assert setup["related_pin"] == "CLK"


def test_timing_tables_read_one_axis_tables():
    timings = liberty.timing_tables(parse_liberty(CASE.read_text()), FLOP, "CLK")
    pulse = timings["min_pulse_width"]["tables"]
    assert set(pulse) == {"rise_constraint", "fall_constraint"}
    assert all(table["index_2"] is None and len(table["values"]) == len(RELATED) for table in pulse.values())


# ------------------------------------------------------------------------------
# worst and median
# ------------------------------------------------------------------------------

def row(constraint, error, x=0.01, y=0.5):
    return {"constraint": constraint, "related_pin": "CLK", "related_ns": x, "constrained_ns": y,
            "error_ps": error}


def test_worst_keeps_its_sign_in_both_orders():
    # A: the negative error is larger; B: the positive one is
    rows = [row("A", 3.0, 0.01), row("A", -5.0, 0.5), row("B", -2.0, 0.01), row("B", 4.0, 1.5)]
    for ordered in (rows, rows[::-1]):
        picked = {summary["constraint"]: summary for summary in summaries(ordered)}
        assert (picked["A"]["worst_ps"], picked["A"]["worst"]["related_ns"]) == (-5.0, 0.5)
        assert (picked["B"]["worst_ps"], picked["B"]["worst"]["related_ns"]) == (4.0, 1.5)


def test_worst_tie_goes_to_the_first_point():
    summary, = summaries([row("A", 2.0, 0.01), row("A", -2.0, 1.5)])
    assert summary["worst_ps"] == 2.0 and summary["worst"]["related_ns"] == 0.01


def test_median_of_odd_and_even_counts():
    assert median([3.0, -1.0, 7.0]) == 3.0
    assert median([4.0, -2.0, 10.0, 1.0]) == 2.5
    with pytest.raises(KitHistogramError, match="no error"):
        median([])


# ------------------------------------------------------------------------------
# limits
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("sign", [1, -1])
def test_floor_just_inside_and_just_past(sign):
    floor = 0.8
    assert at_floor(floor + sign * (FLOOR_PS - 1e-4) / 1000, floor)
    assert not at_floor(floor + sign * (FLOOR_PS + 1e-4) / 1000, floor)


def test_bin_width_just_at_and_just_past_the_most_bins():
    assert bin_width([0.0, MOST_BINS * 0.5 - 0.01]) == 0.5
    assert bin_width([0.0, MOST_BINS * 0.5]) == 1.0


def test_kit_point_just_past_the_written_grid(kit_tables, written_tables):
    key = ("D", "setup_rising", "rise_constraint")
    short = dict(written_tables)
    short[key] = {**written_tables[key], "index_1": RELATED[:-1] + [1.4999]}
    with pytest.raises(KitHistogramError, match="point 1.5, 0.01 ns of D setup_rising rise_constraint lies outside"):
        compare(kit_tables, short)
    short[key] = {**written_tables[key], "index_1": RELATED[:-1] + [1.5]}
    compare(kit_tables, short)


# ------------------------------------------------------------------------------
# kit and written tables
# ------------------------------------------------------------------------------

def test_kit_constraints_of_the_flop(kit_tables):
    two_axes = {("D", "setup_rising", "rise_constraint"), ("D", "setup_rising", "fall_constraint"),
                ("D", "hold_rising", "rise_constraint"), ("D", "hold_rising", "fall_constraint"),
                ("RESET_B", "recovery_rising", "rise_constraint"), ("RESET_B", "removal_rising", "rise_constraint")}
    one_axis = {("CLK", "min_pulse_width", "rise_constraint"), ("CLK", "min_pulse_width", "fall_constraint"),
                ("RESET_B", "min_pulse_width", "fall_constraint")}
    assert set(kit_tables) == two_axes | one_axis
    assert all(kit_histograms.shape(kit_tables[key]) == (3, 3) for key in two_axes)
    assert all(kit_histograms.shape(kit_tables[key]) == (3,) for key in one_axis)
    assert kit_tables[("RESET_B", "min_pulse_width", "fall_constraint")]["related_pin"] == "RESET_B"


def test_kit_pulse_widths_sit_on_the_ramp_above_the_fastest_point(kit, kit_tables):
    found = floors(kit_tables, {}, Levels.of(kit))
    assert len(found) == 9
    for entry in found:
        assert entry["kit_at_floor"] == (entry["related_ns"] > 0.01)
        assert entry["written_ps"] is None


@pytest.mark.parametrize("change, message", [
    (lambda table: {**table, "index_2": table["index_2"][:2], "values": [row[:2] for row in table["values"]]},
     "the kit's RESET_B recovery_rising rise_constraint is 3 by 2 where 3 by 3 is expected"),
    (lambda table: {**table, "index_1": table["index_1"] + [2.0], "values": table["values"] + [table["values"][0]]},
     "is 4 by 3 where 3 by 3"),
])
def test_kit_table_of_another_shape_fails(kit_tables, written_tables, change, message):
    key = ("RESET_B", "recovery_rising", "rise_constraint")
    with pytest.raises(KitHistogramError, match=message):
        compare({**kit_tables, key: change(kit_tables[key])}, written_tables)


def test_kit_pulse_width_with_two_axes_fails(kit_tables, written_tables):
    key = ("CLK", "min_pulse_width", "rise_constraint")
    other = kit_tables[("RESET_B", "recovery_rising", "rise_constraint")]
    with pytest.raises(KitHistogramError, match="is 3 by 3 where 3 points is expected"):
        compare({**kit_tables, key: {**other, "related_pin": "CLK"}}, written_tables)


def test_written_table_with_other_axes_fails(kit_tables, written_tables):
    key = ("CLK", "min_pulse_width", "rise_constraint")
    setup = written_tables[("D", "setup_rising", "rise_constraint")]
    with pytest.raises(KitHistogramError, match="written CLK min_pulse_width rise_constraint has 2 axes"):
        compare(kit_tables, {**written_tables, key: setup})


def test_other_related_pin_fails(kit_tables, written_tables):
    key = ("RESET_B", "removal_rising", "rise_constraint")
    with pytest.raises(KitHistogramError, match="related to CLK in the kit and to D"):
        compare(kit_tables, {**written_tables, key: {**written_tables[key], "related_pin": "D"}})


def test_nothing_in_both_fails(kit_tables):
    with pytest.raises(KitHistogramError, match="no constraint is in both"):
        compare(kit_tables, {})


# ------------------------------------------------------------------------------
# missing and garbled input
# ------------------------------------------------------------------------------

def test_missing_library_fails(tmp_path):
    with pytest.raises(KitHistogramError, match="library not found"):
        read_library(tmp_path / "absent.lib")


def test_garbled_library_fails(tmp_path):
    path = tmp_path / "cut.lib"
    text = CASE.read_text()
    path.write_text(text[: len(text) // 2])
    with pytest.raises(KitHistogramError, match="cut.lib does not parse"):
        read_library(path)


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "word.lib"
    path.write_text(CASE.read_text().replace('values ("0.1868', 'values ("0.18x68', 1))
    with pytest.raises(KitHistogramError, match="CLK min_pulse_width rise_constraint does not read as numbers"):
        read_library(path)


def test_short_row_of_values_fails(tmp_path):
    path = tmp_path / "short.lib"
    text = CASE.read_text()
    start = text.index("fall_constraint", text.index('pin ("CLK")'))
    values = text.index("values (", start)
    path.write_text(text[:values] + 'values ("0.2, 0.3");' + text[text.index("\n", values):])
    with pytest.raises(KitHistogramError, match="fall_constraint holds 2 values on 7 points"):
        read_library(path)


def test_library_without_the_cell_fails(tmp_path):
    path = tmp_path / "other.lib"
    path.write_text(CASE.read_text().replace(FLOP, "made_up_cell"))
    with pytest.raises(KitHistogramError, match=f"holds 0 cells named {FLOP}"):
        read_library(path)


def kit_at(tmp_path, text=None):
    """A kit whose Liberty is missing, or holds the given text."""
    pdk = tmp_path / "sky130A"
    (pdk / "libs.ref" / "sky130_fd_sc_hd" / "lib").mkdir(parents=True)
    if text is not None:
        (pdk / "libs.ref" / "sky130_fd_sc_hd" / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib").write_text(text)
    return Kit(corner="tt", root=ROOT, pdk_root=tmp_path)


def test_missing_kit_liberty_fails(tmp_path):
    with pytest.raises(KitError, match="kit Liberty not found"):
        read_kit(kit_at(tmp_path))


def test_garbled_kit_cell_fails(tmp_path):
    with pytest.raises(KitHistogramError, match=r"\(sky130_fd_sc_hd__dfrtp_1\) does not parse"):
        read_kit(kit_at(tmp_path, f'library (made_up) {{\n cell ("{FLOP}") {{\n pin ("CLK") {{ ; }}\n}}\n}}\n'))


def test_unknown_kit_fails():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        Kit(name="nokit", corner="tt", root=ROOT)


# ------------------------------------------------------------------------------
# files and report
# ------------------------------------------------------------------------------

def test_csv_reads_back_as_drawn(kit_tables, written_tables, monkeypatch, tmp_path):
    drawn = {}
    draw = histogram.draw

    def record(path, errors, *arguments, **options):
        drawn[Path(path).stem] = list(errors)
        draw(path, errors, *arguments, **options)

    monkeypatch.setattr(histogram, "draw", record)
    rows = compare(kit_tables, written_tables)["rows"]
    files = kit_histograms.write(rows, tmp_path, "tt")
    assert [entry["kind"] for entry in files] == ["setup", "hold", "recovery", "removal", "min_pulse_width"]

    for entry in files:
        read = read_csv(entry["csv"])
        members = [row for row in rows if row["kind"] == entry["kind"]]
        assert [line["error_ps"] for line in read] == drawn[entry["png"].stem] == [row["error_ps"] for row in members]
        assert [(line["constraint"], line["related_pin_transition_ns"], line["constrained_pin_transition_ns"])
                for line in read] == [(row["constraint"], row["related_ns"], row["constrained_ns"]) for row in members]
        data = entry["png"].read_bytes()
        assert data.startswith(PNG) and struct.unpack(">II", data[16:24]) == (500, 350)


def test_csv_with_a_garbled_line_fails(kit_tables, written_tables, tmp_path):
    rows = compare(kit_tables, written_tables)["rows"]
    entry = kit_histograms.write(rows, tmp_path, "tt")[0]
    with open(entry["csv"], "a") as stream:
        stream.write("D setup_rising rise_constraint,D,CLK,setup_rising,rise_constraint,0.5,,ten,1.0,2.0\n")
    with pytest.raises(HistogramError, match="line 20: kit_ps 'ten' is not a number"):
        read_csv(entry["csv"])


def test_kinds_not_drawn_leave_no_files(kit_tables, written_tables, tmp_path):
    rows = compare(kit_tables, written_tables)["rows"]
    kit_histograms.write(rows, tmp_path, "tt")
    kit_histograms.write([row for row in rows if row["kind"] == "recovery"], tmp_path, "tt")
    assert sorted(path.name for path in tmp_path.iterdir()) == ["kit_constraints_tt_recovery.csv",
                                                                "kit_constraints_tt_recovery.png"]


def test_errors_at_the_kit_points(kit_tables, written_tables):
    rows = {(row["constraint"], row["related_ns"], row["constrained_ns"]): row
            for row in compare(kit_tables, written_tables)["rows"]}
    assert len(rows) == 6 * 9 + 3 * 3
    for key, table in kit_tables.items():
        for x, y in kit_histograms.points(table):
            found = rows[(kit_histograms.name(key), x, y)]
            written = plane(key, x, y) if y is not None else line(key, x)
            assert found["written_ps"] == pytest.approx(written * 1000, abs=1e-6)
            assert found["error_ps"] == pytest.approx(found["written_ps"] - found["kit_ps"], abs=5e-4)


def test_report_on_the_made_up_library(kit, tmp_path):
    text = kit_histograms.run(kit, CASE, tmp_path, "udspine histograms", "made-up")
    assert "| RESET_B min_pulse_width rise_constraint | no | yes |" in text
    for kind in ("setup", "hold", "recovery", "removal", "min_pulse_width"):
        assert f"| kit_constraints_tt_{kind}.png | kit_constraints_tt_{kind}.csv |" in text
    assert "| D hold_rising rise_constraint | 10 | none |" in text
    assert "| RESET_B min_pulse_width fall_constraint | 0.5 | 833.3 | 833.3 | yes | 833.3 | yes |" in text
    assert "| RESET_B min_pulse_width fall_constraint | 7 | 7 |" in text


def test_command_writes_the_report(tmp_path, capsys):
    assert cli.main(["--root", str(ROOT), "histograms", "--library", str(CASE), "--to", str(tmp_path)]) == 0
    assert (tmp_path / "kit_constraints_tt.md").is_file()
    assert len(list(tmp_path.glob("kit_constraints_tt_*.png"))) == 5


def test_command_fails_on_a_missing_library(tmp_path, capsys):
    assert cli.main(["--root", str(ROOT), "histograms", "--library", str(tmp_path / "absent.lib"),
                     "--to", str(tmp_path)]) == 1
    assert "udspine: library not found" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


if __name__ == "__main__":
    CASE.write_text(made_up_library())
