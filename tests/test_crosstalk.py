# ------------------------------------------------------------------------------
# test_crosstalk.py  crosstalk waves, misses, pending rows and a hand figure
# ------------------------------------------------------------------------------

from types import SimpleNamespace

import pytest
from conftest import ROOT
from liberty.parser import parse_liberty

from udspine import cli, liberty, row, wire
from udspine.bench import Levels
from udspine.checks import crosstalk

DRIVER = "sky130_fd_sc_hd__clkbuf_8"


def test_miller_table():
    assert wire.MILLER == {"same": 0.0, "quiet": 1.0, "opposite": 2.0}


def test_aggressor_directions(kit):
    levels = Levels.of(kit)
    victim, aggressors, tstop = crosstalk.waves(levels, 2.0)
    assert aggressors["same"].points == victim.points
    assert [volts for _, volts in aggressors["opposite"].points] == \
        [kit.vdd - volts for _, volts in victim.points]
    assert [time for time, _ in aggressors["opposite"].points] == [time for time, _ in victim.points]
    assert all(volts == 0.0 for _, volts in aggressors["quiet"].points)
    assert tstop > victim.points[-1][0]


def summary(miller, worst_pct):
    return {"miller": miller, "points": 10, "worst_pct": worst_pct, "worst_node": "tap8", "worst_figure": "slew"}


@pytest.mark.parametrize("worst_pct, missed", [(9.99, False), (10.0, False), (10.01, True),
                                                (-10.01, True), (-10.0, False), (-9.99, False)])
def test_limit_per_miller_factor(worst_pct, missed):
    found = crosstalk.misses([summary(0.0, 1.0), summary(2.0, worst_pct)])
    assert ("m2" in found) is missed
    assert "m0" not in found


def test_tap_cells_tied_off(kit):
    nodes = row._ties(kit, "sky130_fd_sc_hd__dfrtp_1", {"CLK": "tap3"}, "x_")
    ports = kit.ports("sky130_fd_sc_hd__dfrtp_1")
    tied = dict(zip(ports, nodes))
    assert tied["CLK"] == "tap3" and tied["RESET_B"] == "vdd" and tied["D"] == "0"
    assert tied["VPWR"] == "vdd" and tied["VGND"] == "0" and tied["Q"] == "x_q"


# ------------------------------------------------------------------------------
# pending rows of a run
# ------------------------------------------------------------------------------

PENDING = """crosstalk:m0          worst -11.0% at tap8 (falling slew)
crosstalk:m2          worst +27.1% at tap8 (falling slew)
crosstalk-study:m1    worst +12.0% at the driver pin (rising delay)
"""


def check(monkeypatch, tmp_path, found, options, pending=PENDING):
    """Exit status of `udspine check crosstalk` whose runs find the given misses, and the spines run."""
    if pending is not None:
        (tmp_path / "signoff").mkdir()
        (tmp_path / "signoff" / "pending").write_text(pending)
    chosen = []

    def runs(root, kit, spines, *rest):
        chosen.extend(spines)
        return {key: f"worst {key}" for key in found}

    monkeypatch.setattr(cli, "Kit", lambda **k: SimpleNamespace(corner="tt"))
    monkeypatch.setattr(cli, "_crosstalk", runs)
    return cli.main(["--root", str(tmp_path), "check", "crosstalk", *options]), chosen


@pytest.mark.parametrize("found", [["m2"], [], ["m0", "m2"]])
def test_chosen_spines_leave_the_other_rows_alone(monkeypatch, tmp_path, capsys, found):
    status, chosen = check(monkeypatch, tmp_path, found, ["--spine", "met4:8", "--spine", "met2:8"])
    assert chosen == [("met4", 8), ("met2", 8)]
    assert status == 0, capsys.readouterr().err


@pytest.mark.parametrize("found, stale", [(["m2"], "crosstalk:m0"), (["m0"], "crosstalk:m2"),
                                          ([], "crosstalk:m0, crosstalk:m2")])
def test_whole_run_fails_on_a_row_under_which_nothing_misses(monkeypatch, tmp_path, capsys, found, stale):
    status, chosen = check(monkeypatch, tmp_path, found, [])
    assert chosen == list(crosstalk.CI_SPINES)
    assert status == 1
    assert capsys.readouterr().err == f"udspine: rows under which nothing misses: {stale}\n"


def test_whole_run_passes_when_every_row_has_its_miss(monkeypatch, tmp_path, capsys):
    status, _ = check(monkeypatch, tmp_path, ["m0", "m2"], [])
    assert status == 0, capsys.readouterr().err


@pytest.mark.parametrize("options", [["--spine", "met4:8"], []])
def test_miss_on_no_row_fails_every_run(monkeypatch, tmp_path, capsys, options):
    status, _ = check(monkeypatch, tmp_path, ["m0", "m1", "m2"], options)
    assert status == 1
    assert capsys.readouterr().err == "udspine: 1 misses stand on no row of signoff/pending\n"


@pytest.mark.parametrize("pending, message", [
    (None, "pending list not found"),
    (PENDING + "crosstalk:m0  again\n", "row crosstalk:m0 comes twice"),
])
def test_crosstalk_check_refuses_a_missing_or_garbled_pending_list(monkeypatch, tmp_path, capsys, pending,
                                                                   message):
    status, chosen = check(monkeypatch, tmp_path, ["m0", "m2"], [], pending)
    assert status == 1 and not chosen
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("spine", ["met4", "met4:", "met4:eight"])
def test_chosen_spine_must_give_layer_and_taps(monkeypatch, tmp_path, capsys, spine):
    status, chosen = check(monkeypatch, tmp_path, ["m2"], ["--spine", spine])
    assert status == 1 and not chosen
    assert f"spine {spine!r} is not LAYER:TAPS" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# M = 2 against M = 0: the delay shift of 2 Cc at the driver, by hand
# ------------------------------------------------------------------------------

SHIFT_AGREEMENT = 0.2


@pytest.fixture(scope="module")
def shifts(kit):
    """Delay at the far tap, M = 2 less M = 0, in each run and by hand, in ps, for each edge."""
    spine = crosstalk.spine(kit, "met2", 8)
    result = crosstalk.run_spine(str(ROOT), "tt", spine)
    rows = {(row["miller"], row["node"], row["figure"], row["edge"]): row for row in result["rows"]}
    hand = wire.HandModel(kit, spine, ROOT)

    # the 2 Cc step of load at the driver, read off the library's delay table at the input slew
    path = liberty.library_path(ROOT, "tt")
    if not path.is_file():
        pytest.fail(f"built library {path} is missing; run `make lib` before these tests", pytrace=False)
    library = parse_liberty(path.read_text())
    coupling_pf = (hand.spine_farad(1.0) - hand.spine_farad(0.0)) * 1e12
    base_pf = hand.load_farad(0.0) * 1e12
    found = {}
    for edge, name in (("rise", "cell_rise"), ("fall", "cell_fall")):
        table = liberty.timing_tables(library, DRIVER, "X")["combinational"]["tables"][name]
        at = lambda load_pf: liberty.lookup(table["index_1"], table["index_2"], table["values"],
                                            crosstalk.INPUT_NS, load_pf)
        found[edge] = {"expected": (at(base_pf + 2 * coupling_pf) - at(base_pf)) * 1000}
        for source in ("extracted_ps", "hand_ps"):
            found[edge][source] = (rows[(2.0, "tap8", "delay", edge)][source]
                                   - rows[(0.0, "tap8", "delay", edge)][source])
    return found


@pytest.mark.spice
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_hand_ladder_adds_twice_the_coupling(shifts, edge):
    found = shifts[edge]
    assert found["expected"] > 0
    assert abs(found["hand_ps"] / found["expected"] - 1) <= SHIFT_AGREEMENT, found


@pytest.mark.spice
@pytest.mark.parametrize("edge", [
    pytest.param("rise", marks=pytest.mark.xfail(
        strict=True, reason="listed miss: the falling neighbours finish before the rising spine's 50% point, "
                            "so the shift is 25.8 ps against 34.2 ps for 2 Cc (-24.6%)")),
    "fall"])
def test_opposite_neighbours_add_twice_the_coupling(shifts, edge):
    found = shifts[edge]
    assert found["expected"] > 0
    assert abs(found["extracted_ps"] / found["expected"] - 1) <= SHIFT_AGREEMENT, found
