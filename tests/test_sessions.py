# ------------------------------------------------------------------------------
# test_sessions.py  row sessions and the expanded model section
# ------------------------------------------------------------------------------

import pytest
from conftest import FLOP, ROOT

from udspine import constraints, tables
from udspine.bench import Bench, BenchError, RowSessions
from udspine.kit import KitError
from udspine.spice import Session

BUFFER = "sky130_fd_sc_hd__buf_2"


class StandIn:
    """Bench stand-in that counts its steps and its closing."""

    def __init__(self, name):
        self.name = name
        self.kit = self.cell = self.spec = self.levels = None
        self.session = type("Count", (), {"count": 0, "simulated": 0})()
        self.closed = 0

    def run(self, measures, may_fail=(), **values):
        self.session.count += 1
        return {}

    def close(self):
        self.closed += 1

    def summaries(self):
        return [{"steps": self.session.count, "simulated": 0, "seconds": 0.0}]


# ------------------------------------------------------------------------------
# sessions of a row's worth of points
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("points, sizes", [(3, [3, 3, 1]), (7, [7]), (6, [6, 1])])
def test_a_new_session_opens_after_each_row_of_points(points, sizes):
    opened = [StandIn(0)]
    benches = RowSessions(opened[0], lambda: opened.append(StandIn(len(opened))) or opened[-1], points)
    for _ in range(7):
        benches.next().run([])
    benches.close()
    assert [bench.session.count for bench in opened] == sizes
    assert all(bench.closed == 1 for bench in opened)
    assert benches.steps == 7
    assert len(benches.summaries()) == len(sizes)


def test_a_session_of_no_point_is_refused():
    with pytest.raises(BenchError, match="at least one point"):
        RowSessions(StandIn(0), lambda: StandIn(1), 0)


# ------------------------------------------------------------------------------
# split tables against one session
# ------------------------------------------------------------------------------

@pytest.mark.spice
def test_split_recovery_table_equals_one_session():
    index = ([0.05, 0.3], [0.05, 0.3, 1.0])
    split = constraints.constraint_table(str(ROOT), "tt", FLOP, "recovery", False, refined=False, rows=1, index=index)
    whole = constraints.constraint_table(str(ROOT), "tt", FLOP, "recovery", False, refined=False, rows=2, index=index)
    assert split["stats"]["sessions"] == 2 and whole["stats"]["sessions"] == 1
    assert split["values"] == whole["values"]
    assert split["stats"]["steps"] == whole["stats"]["steps"]


@pytest.mark.spice
def test_split_delay_table_equals_one_session():
    index = ([0.05, 0.4], [0.002, 0.02, 0.1])
    split = tables.delay_table(str(ROOT), "tt", BUFFER, False, rows=1, index=index)
    whole = tables.delay_table(str(ROOT), "tt", BUFFER, False, rows=100, index=index)
    assert split["stats"]["sessions"] > 1 and whole["stats"]["sessions"] == 1
    assert split["index_1"] == whole["index_1"] and split["index_2"] == whole["index_2"]
    assert split["tables"] == whole["tables"]


# ------------------------------------------------------------------------------
# model section included against .lib
# ------------------------------------------------------------------------------

@pytest.mark.spice
def test_included_section_gives_the_values_of_the_lib_line(kit, tmp_path):
    bench = Bench(str(ROOT), "tt", BUFFER, "delay.sp", cache=False)
    included = bench.deck.text
    assert f'.include "{kit.section_path}"' in included
    through_lib = included.replace(f'.include "{kit.section_path}"',
                                   f'.lib "{kit.model_file}" {kit.model_section}')
    commands = bench.deck.step(t=bench.thresholds, input="A", output="X", load_pf=0.01, tstop_ns=4.0,
                               input_pwl="0 0 1e-09 0 1.1e-09 1.8 2e-09 1.8 2.1e-09 0 1 0")
    measures = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]
    values = []
    for name, text in (("included", included), ("lib", through_lib)):
        with Session(text, tmp_path / name, None, files={"cell.spice": kit.netlist(BUFFER)}) as session:
            values.append(session.step(commands, measures))
    assert values[0] == values[1]


def test_missing_section_is_refused(kit, monkeypatch, tmp_path):
    models = tmp_path / "models.spice"
    models.write_text(".lib ff\n.endl ff\n")
    monkeypatch.setattr(type(kit), "model_file", property(lambda self: models))
    with pytest.raises(KitError, match="no section tt"):
        kit.section_path
