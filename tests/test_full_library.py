# ------------------------------------------------------------------------------
# test_full_library.py  full library against the sample, limits and inputs
# ------------------------------------------------------------------------------

import copy

import pytest
from liberty.parser import parse_liberty
from test_liberty import made_up_buffer, made_up_flop

from udspine import liberty
from udspine.checks import full_library
from udspine.checks.full_library import FullLibraryError, compare_sample, figures, judge, read
from udspine.cli import BuildError, verdict_line, verdict_report


def small(record):
    """A record whose times are tens of ps, so that 0.5 ps is past 1% of each."""
    record = copy.deepcopy(record)
    for arc in record["arcs"]:
        if "tables" in arc:
            arc["tables"] = {name: [[value / 1000 for value in row] for row in table]
                             for name, table in arc["tables"].items()}
        else:
            arc["values"] = [[value / 1000 for value in row] for row in arc["values"]]
    return record


def written(kit, records):
    return figures(parse_liberty(liberty.write(kit, records, "udspine_cells_test", "made-up")))


def moved(record, amount_ns, capacitance_share=0.0):
    record = copy.deepcopy(record)
    record["arcs"][0]["values"][1][2] += amount_ns
    record["inputs"]["CLK"] = {**record["inputs"]["CLK"]}
    record["inputs"]["CLK"]["rise_capacitance"] *= 1 + capacitance_share
    return record


# ------------------------------------------------------------------------------
# the sample's tables
# ------------------------------------------------------------------------------

def test_equal_libraries_pass(kit):
    sample = written(kit, [made_up_buffer(), small(made_up_flop())])
    rows = compare_sample(sample, sample)
    assert rows and all(row["passed"] for row in rows)


@pytest.mark.parametrize("sign", [1, -1])
def test_table_just_inside_and_just_past_half_a_ps(kit, sign):
    flop = small(made_up_flop())
    sample = written(kit, [flop])
    inside = compare_sample(written(kit, [moved(flop, sign * 0.00049)]), sample)
    past = compare_sample(written(kit, [moved(flop, sign * 0.00051)]), sample)
    assert all(row["passed"] for row in inside)
    failed = [row for row in past if not row["passed"]]
    assert [row["figure"] for row in failed] == [f"{flop['name']}/RESET_B/recovery_rising to CLK/rise_constraint"]
    assert failed[0]["difference"] == pytest.approx(sign * 0.00051, abs=1e-9)


def test_long_times_take_one_percent(kit):
    flop = made_up_flop()
    sample = written(kit, [flop])
    value = flop["arcs"][0]["values"][1][2]
    assert all(row["passed"] for row in compare_sample(written(kit, [moved(flop, 0.0099 * abs(value))]), sample))
    assert not all(row["passed"] for row in compare_sample(written(kit, [moved(flop, 0.0101 * abs(value))]), sample))


def test_capacitance_takes_one_percent(kit):
    flop = small(made_up_flop())
    sample = written(kit, [flop])
    assert all(row["passed"] for row in compare_sample(written(kit, [moved(flop, 0.0, 0.0099)]), sample))
    failed = [row for row in compare_sample(written(kit, [moved(flop, 0.0, 0.0101)]), sample) if not row["passed"]]
    assert [row["figure"] for row in failed] == [f"{flop['name']}/CLK/pin/rise_capacitance"]


def test_missing_table_and_other_index_fail(kit):
    flop = small(made_up_flop())
    sample = written(kit, [made_up_buffer(), flop])
    rows = compare_sample(written(kit, [flop]), sample)
    assert any(not row["passed"] and "missing" in row["reason"] for row in rows)
    other = copy.deepcopy(flop)
    other["arcs"][0]["index_1"] = [value * 1.01 for value in other["arcs"][0]["index_1"]]
    rows = compare_sample(written(kit, [other]), written(kit, [flop]))
    assert any(not row["passed"] and "index" in row["reason"] for row in rows)


# ------------------------------------------------------------------------------
# library input
# ------------------------------------------------------------------------------

def test_missing_full_library_fails(tmp_path):
    with pytest.raises(FullLibraryError, match="not found"):
        read(tmp_path / "absent.lib", "full library")


def test_garbled_full_library_fails(kit, tmp_path):
    text = liberty.write(kit, [made_up_flop()], "udspine_cells_test", "made-up")
    path = tmp_path / "full.lib"
    path.write_text(text[: len(text) // 2])
    with pytest.raises(FullLibraryError, match="does not parse"):
        read(path, "full library")


def test_table_of_the_wrong_shape_fails(kit):
    text = liberty.write(kit, [made_up_flop()], "udspine_cells_test", "made-up")
    first = text.index("values (", text.index("rise_constraint"))
    end = text.index(");", first)
    with pytest.raises(FullLibraryError, match="cannot be read"):
        figures(parse_liberty(text[:first] + 'values ("1, 2");' + text[end + 2:]))


def test_points_off_the_written_grid_fail(kit):
    library = parse_liberty(liberty.write(kit, [made_up_flop()], "udspine_cells_test", "made-up"))
    with pytest.raises(FullLibraryError):
        full_library.points(library, kit, made_up_flop()["name"])


# ------------------------------------------------------------------------------
# fresh searches
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("sign", [1, -1])
def test_fresh_search_just_inside_and_just_past(sign):
    assert judge(0.1 + sign * 0.00049, 0.1)[1]
    assert not judge(0.1 + sign * 0.00051, 0.1)[1]


def test_fresh_value_missing_fails():
    with pytest.raises(FullLibraryError):
        judge(None, 0.1)


# ------------------------------------------------------------------------------
# the sign-off verdict as a report
# ------------------------------------------------------------------------------

COMMAND = "signoff run signoff/udspine_full.toml"


def test_verdict_report_gives_the_last_line():
    text = verdict_report("checks ...\nSIGNOFF PASS udspine_full: 6 passed\n\n", COMMAND, "abc", "lib/x.lib",
                          "udspine lib --corner tt --full", "def")
    assert "The verdict is `SIGNOFF PASS udspine_full: 6 passed`." in text
    assert "at commit abc" in text and "wrote at commit def" in text


@pytest.mark.parametrize("output", ["", "checks ...\nTraceback (most recent call last):\n"])
def test_output_without_a_verdict_fails(output):
    with pytest.raises(BuildError, match="printed no verdict"):
        verdict_line(output, COMMAND)


def test_failing_verdict_is_read_as_such():
    assert verdict_line("SIGNOFF FAIL udspine_full: arcs\n", COMMAND).startswith("SIGNOFF FAIL")
