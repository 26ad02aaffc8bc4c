# ------------------------------------------------------------------------------
# test_lecture.py  lecture claims, judgment, cache and failed measures
# ------------------------------------------------------------------------------

import math
import os
import shutil

import pytest
from conftest import CASES

from udspine import cli, lecture, network
from udspine.lecture import Claim, LectureError, Line
from udspine.spice import SpiceError


def synthetic_rows(**changes):
    """Rows of every line of the report with round figures, some replaced by name."""
    rows = []
    for group, (title, lines) in lecture.GROUPS.items():
        for line in lines:
            excess = 1 / line.sections if line.kind == "L" else 0.0
            row = {"table": "line", "group": group, "name": line.name, "kind": line.kind,
                   "sections": line.sections, "label": line.label,
                   "delay": 0.38 * (1 + excess), "slew_10_90": 0.9 * (1 + excess),
                   "slew_20_80": 0.57 * (1 + excess), "elmore": 0.5 * (1 + excess),
                   "nodal": 0.5 * (1 + excess) if line.nodal else None}
            row.update(changes.get(line.name, {}))
            rows.append(row)
        rows.append({"table": "run", "group": group, "title": title, "lines": len(lines),
                     "simulated": True, "seconds": 1.0})
    return rows


def table_row(text, start):
    found = [line for line in text.splitlines() if line.startswith(start)]
    assert len(found) == 1, start
    return found[0].strip("|").split("|")[-1].strip()


# ------------------------------------------------------------------------------
# ngspice against hand and nodal figures
# ------------------------------------------------------------------------------

@pytest.mark.spice
def test_lumped_delay_is_ln2_rc(tmp_path):
    rows, session = lecture.simulate(tmp_path, "one R and one C", (lecture.LUMPED,))
    assert session["simulated"]
    assert rows[0]["delay"] == pytest.approx(math.log(2), rel=0.005)


@pytest.mark.spice
def test_t_ladder_area_matches_nodal_elmore(tmp_path):
    ladder = Line("t3", "T", 3)
    rows, session = lecture.simulate(tmp_path, "T ladder of 3 sections", (ladder,))
    assert session["simulated"]
    nodal = network.elmore_nodal(network.line("T", 3, lecture.OHM, lecture.FARAD))["out"] / lecture.RC_S
    assert rows[0]["elmore"] == pytest.approx(nodal, rel=0.005)


# ------------------------------------------------------------------------------
# judgment
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("value, held", [
    (0.6949, True), (0.6951, False), (0.6851, True), (0.6849, False),
])
def test_judge_lumped_delay_at_its_tolerance(value, held):
    assert lecture.judge(Claim("delay", 0.69, 0.005), value)[0] is held


@pytest.mark.parametrize("count, held", [(15, True), (16, False), (5, True), (4, False)])
def test_judge_section_count_at_its_tolerance(count, held):
    assert lecture.judge(lecture.SECTIONS_CLAIM, count)[0] is held


def test_judge_gives_signed_percent():
    assert lecture.judge(Claim("delay", 0.5, 0.01), 0.49)[1] == pytest.approx(-2.0)
    assert lecture.judge(Claim("delay", 0.5, 0.01), 0.51)[1] == pytest.approx(2.0)


@pytest.mark.parametrize("delays, fewest", [
    ({3: 1.0600, 4: 1.0501, 5: 1.0499, 6: 1.0520, 7: 1.0300}, 5),
    ({3: 1.0600, 4: 1.0499, 5: 1.0501, 6: 1.0520, 7: 1.0300}, 4),
    ({3: 1.0600, 4: 1.0501, 5: 1.0700, 6: 1.0520}, None),
])
@pytest.mark.parametrize("order", [sorted, lambda counts: sorted(counts, reverse=True)])
def test_least_sections_in_either_order(delays, fewest, order):
    rows = [{"name": f"l{count}", "sections": count, "delay": delays[count]} for count in order(delays)]
    assert lecture.least_sections(rows, 1.0) == fewest


@pytest.mark.parametrize("order", [list, lambda rows: rows[::-1]])
def test_worst_in_either_order(order):
    rows = [{"name": "pi1", "elmore": 0.5010}, {"name": "pi2", "elmore": 0.4985},
            {"name": "pi3", "elmore": 0.5012}]
    assert lecture.worst(order(rows), 0.5, "elmore")["name"] == "pi2"


@pytest.mark.parametrize("value, held", [(0.6949, "yes"), (0.6951, "no")])
def test_report_judges_lumped_delay(value, held):
    text = lecture.report(synthetic_rows(rc={"delay": value}), "udspine lecture", "abc")
    assert table_row(text, "| 50% delay | 50% in, 50% out | one R and one C |") == held


@pytest.mark.parametrize("value, held", [(0.50249, "yes"), (0.50251, "no")])
@pytest.mark.parametrize("other, elmore", [("pi4", 0.5012), ("pi15", 0.4988)])
def test_report_judges_worst_pi_ladder(value, held, other, elmore):
    rows = synthetic_rows(**{other: {"elmore": elmore}, "pi9": {"elmore": value}})
    text = lecture.report(rows, "udspine lecture", "abc")
    line = next(line for line in text.splitlines() if line.startswith("| Elmore delay RC/2 | pi ladders"))
    assert "| n = 9 |" in line
    assert line.endswith(f"| {held} |")


def test_report_opens_with_title_and_command():
    text = lecture.report(synthetic_rows(), "udspine lecture", "abc123")
    assert text.splitlines()[:3] == ["# Lecture claims in ngspice", "",
                                     "Made by `udspine lecture` at commit abc123."]


# ------------------------------------------------------------------------------
# failed and garbled measures
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("fault, message", [
    ("garbled", r"measure rc_elmore gave an unreadable value '5\.0#000e-10'"),
    ("missing", r"measure rc_elmore missing from the ngspice output"),
])
def test_bad_measure_from_ngspice_raises(tmp_path, monkeypatch, fault, message):
    binary = tmp_path / "ngspice"
    shutil.copy(CASES / "lecture_ngspice.sh", binary)
    binary.chmod(0o755)
    monkeypatch.setenv("LECTURE_FAULT", fault)
    with pytest.raises(SpiceError, match=message):
        lecture.simulate(tmp_path, "one R and one C", (lecture.LUMPED,), binary=str(binary))
    assert not list((tmp_path / "build" / "cache").rglob("*.json"))


@pytest.mark.parametrize("value", [None, float("nan"), "6.9e-01", -0.38])
def test_report_refuses_an_unreadable_figure(value):
    with pytest.raises(LectureError, match="urc: delay is missing or unreadable"):
        lecture.report(synthetic_rows(urc={"delay": value}), "udspine lecture", "abc")


def test_report_refuses_a_missing_line():
    rows = [row for row in synthetic_rows() if row.get("name") != "l12"]
    with pytest.raises(LectureError, match="line l12 is missing"):
        lecture.report(rows, "udspine lecture", "abc")


# ------------------------------------------------------------------------------
# cache
# ------------------------------------------------------------------------------

def test_lecture_reads_the_cache_unless_told_not_to(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    shutil.copy(CASES / "lecture_ngspice.sh", folder / "ngspice")
    (folder / "ngspice").chmod(0o755)
    starts = tmp_path / "starts"
    starts.touch()
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("LECTURE_STARTS", str(starts))
    monkeypatch.delenv("LECTURE_FAULT", raising=False)
    root = tmp_path / "root"

    def started(*options):
        before = len(starts.read_text().splitlines())
        assert cli.main(["--root", str(root), "lecture", *options]) == 0
        return len(starts.read_text().splitlines()) - before

    assert started() == len(lecture.GROUPS)
    assert started() == 0
    assert started("--no-cache") == len(lecture.GROUPS)
    assert started() == 0
