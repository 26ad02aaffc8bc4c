# ------------------------------------------------------------------------------
# test_histogram.py  crosstalk errors, bins, worst picks and files
# ------------------------------------------------------------------------------

import struct

import pytest

from udspine.histogram import HistogramError, bins, error_pct, read_csv, worst, write

SPINE = "met2_w0p14_dfrtp_1_CLK_t8_n2_clkbuf_8_l0"
PNG   = b"\x89PNG\r\n\x1a\n"


def row(miller, node, extracted, hand, figure="delay", edge="rise"):
    return {"spine": SPINE, "miller": miller, "node": node, "figure": figure, "edge": edge,
            "extracted_ps": extracted, "hand_ps": hand}


def pct(miller, node, error, figure="delay"):
    """Row whose error is the given percent of a 100 ps extracted value."""
    return row(miller, node, 100.0, 100.0 + error, figure)


# ------------------------------------------------------------------------------
# error
# ------------------------------------------------------------------------------

def test_hand_twice_extracted_and_swapped():
    assert error_pct(row(0, "tap1", 20.0, 40.0)) == 100.0
    assert error_pct(row(0, "tap1", 40.0, 20.0)) == -50.0


@pytest.mark.parametrize("extracted", [0.0, -3.0])
def test_extracted_must_be_positive(extracted):
    with pytest.raises(HistogramError, match=f"spine {SPINE} M=2 node tap3.*not positive"):
        error_pct(row(2, "tap3", extracted, 10.0))


def test_missing_field_fails():
    broken = row(1, "driver", 10.0, 11.0)
    del broken["hand_ps"]
    with pytest.raises(HistogramError, match=f"spine {SPINE} M=1 node driver: missing hand_ps"):
        error_pct(broken)


# ------------------------------------------------------------------------------
# bins: a bin holds its lower edge, so an error on an edge counts in the bin above
# ------------------------------------------------------------------------------

def test_known_errors_fall_in_their_bins():
    edges, counts = bins([-1.5, 0.3, 0.0, 2.0, 2.7, -1.0], 1.0)
    assert list(edges) == [-2.0, -1.0, 0.0, 1.0, 2.0, 3.0]
    assert list(counts) == [1, 1, 2, 0, 2]


def test_edge_that_float_division_misses():
    edges, counts = bins([0.3], 0.1)
    assert edges[0] == pytest.approx(0.3)
    assert list(counts) == [1]


@pytest.mark.parametrize("width", [0.0, -1.0])
def test_width_must_be_positive(width):
    with pytest.raises(HistogramError, match="must be a positive"):
        bins([1.0], width)


# ------------------------------------------------------------------------------
# worst pick
# ------------------------------------------------------------------------------

def test_worst_per_miller_in_both_orders():
    # M=0: the negative error is larger; M=1: the positive one is
    rows = [pct(0, "tap1", 10.0), pct(0, "tap2", -20.0), pct(1, "tap1", 30.0), pct(1, "tap2", -5.0)]
    for ordered in (rows, rows[::-1]):
        picks = worst(ordered)
        assert list(picks) == [0, 1]
        assert picks[0][0]["node"] == "tap2" and picks[0][1] == pytest.approx(-20.0)
        assert picks[1][0]["node"] == "tap1" and picks[1][1] == pytest.approx(30.0)


def test_worst_tie_goes_to_first():
    picks = worst([row(2, "tap1", 10.0, 12.0), row(2, "tap2", 10.0, 8.0)])
    assert picks[2][0]["node"] == "tap1"


def test_worst_needs_rows():
    with pytest.raises(HistogramError):
        worst([])


# ------------------------------------------------------------------------------
# files
# ------------------------------------------------------------------------------

def test_csv_read_back_holds_the_worst(tmp_path):
    # M=1: both errors print as 5.000, so the first line is the worst in the file
    rows = [pct(0, "tap1", 1.25), pct(0, "tap2", -3.5, "slew"), pct(0, "driver", 2.0),
            row(1, "tap1", 10.0, 10.50001), row(1, "tap2", 10.0, 10.50004),
            pct(2, "tap4", 7.75, "slew"), pct(2, "tap5", -7.5)]
    summaries = write(rows, tmp_path, "spine", width_pct=1.0, limit_pct=5.0)
    assert [summary["miller"] for summary in summaries] == [0, 1, 2]

    for summary in summaries:
        lines = read_csv(summary["csv"])
        assert len(lines) == summary["points"]
        assert all(line["miller"] == summary["miller"] for line in lines)
        first = max(lines, key=lambda line: abs(line["error_pct"]))
        assert first["error_pct"] == summary["worst_pct"]
        assert first["node"] == summary["worst_node"]
        assert first["figure"] == summary["worst_figure"]

    assert [(s["worst_node"], s["worst_figure"], s["worst_pct"]) for s in summaries] == \
        [("tap2", "slew", -3.5), ("tap1", "delay", 5.0), ("tap4", "slew", 7.75)]


def test_png_is_written(tmp_path):
    summary, = write([pct(1, "tap1", 2.0), pct(1, "tap2", -1.0)], tmp_path, "spine", limit_pct=3.0)
    data = summary["png"].read_bytes()
    assert summary["png"].name == "spine_m1.png"
    assert data.startswith(PNG)
    assert struct.unpack(">II", data[16:24]) == (500, 350)


def test_bad_row_writes_nothing(tmp_path):
    with pytest.raises(HistogramError, match="M=2 node tap1"):
        write([pct(0, "tap1", 1.0), row(2, "tap1", 0.0, 1.0)], tmp_path, "spine")
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("garble, message", [("x,y\n", "line 4: 2 fields"),
                                             (f"{SPINE},2,tap9,delay,rise,ten,11.000,10.000\n",
                                              "line 4: extracted_ps 'ten'")])
def test_garbled_line_fails(tmp_path, garble, message):
    summary, = write([pct(2, "tap1", 1.0), pct(2, "tap2", 2.0)], tmp_path, "spine")
    with open(summary["csv"], "a") as stream:
        stream.write(garble)
    with pytest.raises(HistogramError, match=f"spine_m2.csv {message}"):
        read_csv(summary["csv"])


def test_missing_column_fails(tmp_path):
    summary, = write([pct(0, "tap1", 1.0)], tmp_path, "spine")
    text = summary["csv"].read_text().replace(",hand_ps", "", 1)
    summary["csv"].write_text(text)
    with pytest.raises(HistogramError, match="spine_m0.csv line 1: missing column hand_ps"):
        read_csv(summary["csv"])
