# ------------------------------------------------------------------------------
# test_full_library.py  full library against the sample, limits and inputs
# ------------------------------------------------------------------------------

import copy
import re
import shutil

import pytest
from conftest import FULL, ROOT
from liberty.parser import parse_liberty
from test_liberty import made_up_buffer, made_up_flop

from udspine import cli, liberty
from udspine.checks import full_library
from udspine.checks.full_library import FullLibraryError, compare_sample, digest, figures, judge, read, signed_off
from udspine.cli import BuildError, verdict_line, verdict_path, verdict_report

VERDICT = verdict_path(ROOT, "tt")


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


def test_long_constraints_take_half_a_ps_and_delays_one_percent(kit):
    flop = made_up_flop()
    sample = written(kit, [flop])
    assert all(row["passed"] for row in compare_sample(written(kit, [moved(flop, 0.00049)]), sample))
    assert not all(row["passed"] for row in compare_sample(written(kit, [moved(flop, 0.00051)]), sample))

    buffer = made_up_buffer()
    sample = written(kit, [buffer])
    for share, passed in ((0.0099, True), (0.0101, False), (-0.0099, True), (-0.0101, False)):
        other = copy.deepcopy(buffer)
        value = other["arcs"][0]["tables"]["cell_fall"][1][2]
        other["arcs"][0]["tables"]["cell_fall"][1][2] += share * abs(value)
        rows = compare_sample(written(kit, [other]), sample)
        assert all(row["passed"] for row in rows) is passed


def _moved_recovery(library, amount_ps, clock_ns=1.5, reset_ns=0.01):
    """The figures of a library with recovery at one point moved, and the index positions of the point."""
    found = copy.deepcopy(figures(library))
    key = next(key for key in found if key[1] == "RESET_B" and key[2] == "recovery_rising to CLK"
               and key[3] == "rise_constraint")
    table = found[key]
    row = next(i for i, value in enumerate(table["index_1"]) if abs(value - clock_ns) < 1e-9)
    column = next(j for j, value in enumerate(table["index_2"]) if abs(value - reset_ns) < 1e-9)
    table["values"][row][column] += amount_ps / 1000
    return found, table["values"][row][column]


@pytest.mark.parametrize("amount_ps, passed", [(0.4, True), (-0.4, True), (0.6, False), (-0.6, False)])
def test_recovery_at_the_slowest_clock_takes_half_a_ps(built_library, amount_ps, passed):
    sample = built_library()
    full, value = _moved_recovery(sample, amount_ps)
    assert value < -0.3
    rows = compare_sample(full, figures(sample))
    assert all(row["passed"] for row in rows) is passed
    if not passed:
        failed = [row for row in rows if not row["passed"]]
        assert [row["figure"] for row in failed] == [
            "sky130_fd_sc_hd__dfrtp_1/RESET_B/recovery_rising to CLK/rise_constraint"]
        assert failed[0]["difference"] == pytest.approx(amount_ps / 1000, abs=1e-9)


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
                          "udspine lib --corner tt --full", "def", "0" * 64)
    assert "The verdict is `SIGNOFF PASS udspine_full: 6 passed`." in text
    assert "at commit abc" in text and "wrote at commit def" in text
    assert f"The SHA-256 of the library judged is `{'0' * 64}`." in text


@pytest.mark.parametrize("output", ["", "checks ...\nTraceback (most recent call last):\n"])
def test_output_without_a_verdict_fails(output):
    with pytest.raises(BuildError, match="printed no verdict"):
        verdict_line(output, COMMAND)


def test_failing_verdict_is_read_as_such():
    assert verdict_line("SIGNOFF FAIL udspine_full: arcs\n", COMMAND).startswith("SIGNOFF FAIL")


# ------------------------------------------------------------------------------
# the full library tied to its sign-off
# ------------------------------------------------------------------------------

def _report(tmp_path, library, verdict="SIGNOFF PASS udspine_full: 5 passed"):
    path = tmp_path / "signoff_full_tt.md"
    path.write_text(verdict_report(f"checks ...\n{verdict}\n", COMMAND, "abc", "lib/x.lib",
                                   "udspine lib --corner tt --full", "def", digest(library)))
    return path


def _edited(tmp_path, amount_ns=0.05):
    """A copy of the committed full library with setup_rising rise_constraint of D at its first point moved."""
    text = FULL.read_text()
    table = text.index("rise_constraint", text.index('timing_type : "setup_rising"'))
    start = text.index("values (", table)
    first = re.compile(r'"\s*(-?[0-9.eE+-]+)').search(text, start)
    moved = f"{float(first.group(1)) + amount_ns:.6f}"
    path = tmp_path / "udspine_full_tt.lib"
    path.write_text(text[:first.start(1)] + moved + text[first.end(1):])
    return path


def test_committed_full_library_is_the_one_signed_off():
    assert signed_off(FULL, VERDICT) == digest(FULL)


def test_hand_edit_of_50_ps_fails_check_full(tmp_path, capsys):
    edited = _edited(tmp_path)
    assert figures(read(edited, "edited"))
    with pytest.raises(FullLibraryError, match="is not the library that signed off.*make lib-full"):
        signed_off(edited, VERDICT)
    assert cli.main(["--root", str(ROOT), "check", "full", "--library", str(edited)]) == 1
    message = capsys.readouterr().err
    assert "not the library that signed off" in message and "`make lib-full`" in message


def test_report_of_another_file_or_verdict_fails(tmp_path):
    shutil.copy(FULL, tmp_path / "copy.lib")
    assert signed_off(tmp_path / "copy.lib", _report(tmp_path, FULL)) == digest(FULL)
    with pytest.raises(FullLibraryError, match="not a pass.*make lib-full"):
        signed_off(FULL, _report(tmp_path, FULL, "SIGNOFF FAIL udspine_full: arcs"))


@pytest.mark.parametrize("garble", ["missing", "no digest", "two digests", "short digest"])
def test_missing_or_garbled_sign_off_report_fails(tmp_path, garble):
    report = _report(tmp_path, FULL)
    text = report.read_text()
    line = next(line for line in text.splitlines() if line.startswith("The SHA-256"))
    if garble == "missing":
        report.unlink()
    elif garble == "no digest":
        report.write_text(text.replace(line, ""))
    elif garble == "two digests":
        report.write_text(text.replace(line, line + "\n\n" + line))
    else:
        report.write_text(text.replace(line, line.replace(digest(FULL), digest(FULL)[:63])))
    with pytest.raises(FullLibraryError, match="make lib-full"):
        signed_off(FULL, report)


def test_missing_full_library_names_the_remedy(tmp_path):
    with pytest.raises(FullLibraryError, match="not found.*make lib-full"):
        signed_off(tmp_path / "absent.lib", VERDICT)


def test_fixed_points_hold_the_first_point_of_every_kind(kit):
    chosen = full_library.points(read(FULL, "full library"), kit, "sky130_fd_sc_hd__dfrtp_1")
    first = kit.index_values("sky130_fd_sc_hd__dfrtp_1", "CLK")[0][0]
    kinds = {(pin, kind, side) for pin, kind, side, _ in full_library.KINDS}
    assert {(point["pin"], point["kind"], point["side"]) for point in chosen
            if all(value == first for value in point["at"])} == kinds
    assert len(chosen) == 2 * len(kinds)


def _garbled(tmp_path, garble):
    """A copy of the full library with the third row of D's setup_rising rise_constraint garbled, and a
    sign-off report that records the copy, so that the check reaches its tables."""
    text = FULL.read_text()
    table = text.index("rise_constraint", text.index('timing_type : "setup_rising"'))
    row = text.index('"', text.index('"', text.index('"', text.index("values (", table)) + 1) + 1)
    row = text.index('"', text.index('"', row + 1) + 1)
    end = text.index('"', row + 1)
    values = text[row + 1:end].split(", ")
    values = values[:-1] if garble == "short" else values[:4] + ["x"] + values[5:]
    path = tmp_path / "udspine_full_tt.lib"
    path.write_text(text[:row + 1] + ", ".join(values) + text[end:])
    return path, _report(tmp_path, path)


@pytest.mark.parametrize("garble, message", [
    ("short", "row 3 holds 10 values where index_2 has 11"),
    ("word", "row 3 holds 'x', which is not a number"),
])
def test_garbled_row_names_library_cell_pin_table_row_and_remedy(tmp_path, capsys, garble, message):
    path, report = _garbled(tmp_path, garble)
    with pytest.raises(FullLibraryError) as raised:
        full_library.read_full(path)
    text = str(raised.value)
    assert str(path) in text and message in text and "`make lib-full`" in text
    assert "sky130_fd_sc_hd__dfrtp_1/D setup_rising rise_constraint" in text
    assert "inhomogeneous" not in text and "could not be read" not in text

    assert cli.main(["--root", str(ROOT), "check", "full", "--library", str(path), "--verdict", str(report)]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and message in error and "`make lib-full`" in error
