# ------------------------------------------------------------------------------
# test_liberty.py  table lookup, written Liberty and the built library
# ------------------------------------------------------------------------------

import numpy
import pytest
from conftest import FLOP, constraint_tables, plain
from liberty.parser import parse_liberty

from udspine import liberty

SLEWS  = [0.1, 0.3, 0.7]
LOADS  = [1.0, 2.0, 4.0, 8.0]
VALUES = [[1.0, 2.0,  4.0,  7.0],
          [3.0, 5.0,  8.0, 13.0],
          [6.0, 9.0, 15.0, 24.0]]

# Corners, weights and sums below are worked by hand from VALUES.
HAND = [
    (0.2, 3.0,  4.75),     # cell (0, 1), halfway: (2 + 4 + 5 + 8) / 4
    (0.4, 5.0, 11.25),     # cell (1, 2), a quarter in: 0.5625 * 8 + 0.1875 * (15 + 13) + 0.0625 * 24
    (0.5, 6.0, 15.0),      # last cell, halfway: (8 + 13 + 15 + 24) / 4
    (0.9, 10.0, 35.0),     # past the last point, u = v = 1.5: 0.25 * 8 - 0.75 * (15 + 13) + 2.25 * 24
]

CELLS = ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__clkbuf_8", FLOP)


@pytest.mark.parametrize("x, y, expected", HAND)
def test_lookup_by_hand(x, y, expected):
    assert liberty.lookup(SLEWS, LOADS, VALUES, x, y) == pytest.approx(expected, abs=1e-12)


def test_lookup_needs_two_points():
    with pytest.raises(liberty.LibertyError):
        liberty.lookup([0.1], LOADS, [VALUES[0]], 0.1, 2.0)


# ------------------------------------------------------------------------------
# written and read back
# ------------------------------------------------------------------------------

def offset(table, amount):
    return [[value + amount for value in row] for row in table]


def made_up_buffer():
    tables = {"cell_rise":       VALUES,
              "cell_fall":       offset(VALUES, 0.5),
              "rise_transition": offset(VALUES, 1e-5),
              "fall_transition": offset(VALUES, -0.25)}
    arc = {"kind": "combinational", "cell": CELLS[0], "related_pin": "A", "pin": "X",
           "index_1": SLEWS, "index_2": LOADS, "tables": tables}
    return {"name": CELLS[0], "area": 3.7536, "output": "X", "max_transition": 1.5,
            "inputs": {"A": {"rise_capacitance": 0.0023, "fall_capacitance": 0.0021}},
            "arcs": [arc], "max_capacitance": LOADS[-1], "function": "A"}


def made_up_flop():
    delays = {name: offset(VALUES, 0.01 * position) for position, name in
              enumerate(("cell_rise", "cell_fall", "rise_transition", "fall_transition"))}
    clock = {"kind": "rising_edge", "cell": FLOP, "related_pin": "CLK", "pin": "Q",
             "index_1": SLEWS, "index_2": LOADS, "tables": delays}
    clear = {"kind": "clear", "cell": FLOP, "related_pin": "RESET_B", "pin": "Q",
             "index_1": SLEWS, "index_2": LOADS,
             "tables": {"cell_fall": VALUES, "fall_transition": offset(VALUES, 0.1)}}
    recovery = {"kind": "recovery", "cell": FLOP, "related_pin": "CLK", "pin": "RESET_B",
                "index_1": SLEWS, "index_2": LOADS, "values": offset(VALUES, -2.0), "degrade_pct": 10.0}
    removal = {**recovery, "kind": "removal", "values": offset(VALUES, -0.75)}
    caps = {"rise_capacitance": 0.0017, "fall_capacitance": 0.0018}
    return {"name": FLOP, "area": 25.024, "output": "Q", "max_transition": 1.5,
            "inputs": {"CLK": caps, "D": caps, "RESET_B": caps},
            "arcs": [recovery, removal, clear, clock], "max_capacitance": LOADS[-1],
            "function": "IQ", "clock": "CLK",
            "ff": {"clear": "!RESET_B", "clocked_on": "CLK", "next_state": "D"}}


def array(group, name):
    return group.get_array(name)


def test_written_library_reads_back(kit):
    record = made_up_buffer()
    text = liberty.write(kit, [record], "udspine_cells_test", "made-up buffer")
    library = parse_liberty(text)
    assert float(library["input_threshold_pct_rise"]) == 50

    cell = library.get_group("cell", CELLS[0])
    assert float(cell["area"]) == pytest.approx(3.7536)
    pin = cell.get_group("pin", "A")
    assert float(pin["capacitance"]) == pytest.approx(0.0022, abs=1e-12)
    assert float(pin["rise_capacitance"]) == pytest.approx(0.0023, abs=1e-12)

    timing = cell.get_group("pin", "X").get_group("timing")
    assert plain(timing["related_pin"]) == "A"
    assert plain(timing["timing_type"]) == "combinational"
    for name, values in record["arcs"][0]["tables"].items():
        table = timing.get_group(name)
        assert array(table, "index_1").ravel().tolist() == SLEWS
        assert array(table, "index_2").ravel().tolist() == LOADS
        assert array(table, "values") == pytest.approx(numpy.array(values), abs=1e-12)

    read = array(timing.get_group("cell_rise"), "values").tolist()
    for x, y, expected in HAND:
        assert liberty.lookup(SLEWS, LOADS, read, x, y) == pytest.approx(expected, abs=1e-12)


def test_written_flop_reads_back(kit):
    record = made_up_flop()
    library = parse_liberty(liberty.write(kit, [made_up_buffer(), record], "udspine_cells_test", "made-up cells"))
    cell = library.get_group("cell", FLOP)
    assert plain(cell.get_group("pin", "CLK")["clock"]) == "true"
    assert plain(cell.get_group("ff")["next_state"]) == "D"
    assert {("CLK", "rising_edge"), ("RESET_B", "clear")} == timing_types(cell.get_group("pin", "Q"))

    tables = constraint_tables(library)
    assert set(tables) == {"recovery_rising", "removal_rising"}
    for kind, arc in (("recovery_rising", record["arcs"][0]), ("removal_rising", record["arcs"][1])):
        assert tables[kind]["related_pin"] == "CLK"
        assert (tables[kind]["index_1"], tables[kind]["index_2"]) == (SLEWS, LOADS)
        assert numpy.array(tables[kind]["values"]) == pytest.approx(numpy.array(arc["values"]), abs=1e-12)


# ------------------------------------------------------------------------------
# garbled tables
# ------------------------------------------------------------------------------

RECOVERY = f"{FLOP}/RESET_B recovery_rising rise_constraint"


def garbled(kit, old, new):
    """The made-up flop's library with one line of its recovery table changed."""
    text = liberty.write(kit, [made_up_flop()], "udspine_cells_test", "made-up")
    start = text.index("recovery_rising")
    at = text.index(old, start)
    assert at < text.index("}", start)
    return parse_liberty(text[:at] + new + text[at + len(old):])


def test_good_table_reads_row_by_row(kit):
    library = parse_liberty(liberty.write(kit, [made_up_flop()], "udspine_cells_test", "made-up"))
    recovery = liberty.constraint_tables(library, FLOP)[("RESET_B", "recovery_rising", "rise_constraint")]
    assert recovery["index_1"] == SLEWS and recovery["index_2"] == LOADS
    assert recovery["values"] == [[-1.0, 0.0, 2.0, 5.0], [1.0, 3.0, 6.0, 11.0], [4.0, 7.0, 13.0, 22.0]]
    clear = liberty.timing_tables(library, FLOP, "Q")["clear"]["tables"]["cell_fall"]
    assert clear["values"] == VALUES


@pytest.mark.parametrize("old, new, message", [
    ('"4, 7, 13, 22"', '"4, 7, 13"', "is not 3 by 4: row 3 holds 3 values where index_2 has 4"),
    ('"1, 3, 6, 11"', '"1, 3, 6, 11, 12"', "is not 3 by 4: row 2 holds 5 values where index_2 has 4"),
    ('"1, 3, 6, 11"', '"1, 3, x, 11"', "does not read as numbers: row 2 holds 'x', which is not a number"),
    ('"-1, 0, 2, 5"', '"-1, 0, , 5"', "does not read as numbers: row 1 holds an empty value"),
    ('"1, 2, 4, 8"', '"1, 2, 4.0.1, 8"', "does not read as numbers: index_2 holds '4.0.1', which is not a number"),
    ('"0.1, 0.3, 0.7"', '"0.1, 0.3, 0.3"', ": index_1 does not rise from point 2 to 3 (0.3 to 0.3)"),
], ids=["short row", "long row", "word in a row", "empty value", "word in an index", "flat index"])
def test_garbled_table_names_its_row(kit, old, new, message):
    library = garbled(kit, old, new)
    with pytest.raises(liberty.LibertyError) as error:
        liberty.constraint_tables(library, FLOP)
    assert str(error.value) == RECOVERY + ("" if message.startswith(":") else " ") + message


def test_table_of_too_few_rows_fails(kit):
    library = garbled(kit, ', \\\n            "4, 7, 13, 22"', "")
    with pytest.raises(liberty.LibertyError) as error:
        liberty.constraint_tables(library, FLOP)
    assert str(error.value) == f"{RECOVERY} is not 3 by 4: it holds 2 rows where index_1 has 3"


# ------------------------------------------------------------------------------
# built library
# ------------------------------------------------------------------------------

def timing_types(pin):
    return {(plain(timing["related_pin"]), plain(timing["timing_type"])) for timing in pin.get_groups("timing")}


def test_built_library_cells(built_library):
    library = built_library()
    names = sorted(plain(cell.args[0]) for cell in library.get_groups("cell"))
    assert names == sorted(CELLS)

    output = library.get_group("cell", FLOP).get_group("pin", "Q")
    assert {("CLK", "rising_edge"), ("RESET_B", "clear")} <= timing_types(output)


def test_built_library_holds_recovery_alone(built_library):
    assert set(constraint_tables(built_library())) == {"recovery_rising"}


WINDOWS = (("RESET_B", "recovery_rising", "removal_rising", "rise_constraint"),
           ("D", "setup_rising", "hold_rising", "rise_constraint"),
           ("D", "setup_rising", "hold_rising", "fall_constraint"))


@pytest.mark.parametrize("pin, first, second, side", WINDOWS)
def test_full_library_windows_are_positive(full_library, pin, first, second, side):
    tables = constraint_tables(full_library(), pin=pin, side=side)
    assert {first, second} <= set(tables)
    for table in (tables[first], tables[second]):
        assert table["related_pin"] == "CLK"
        assert len(table["index_1"]) >= 7 and len(table["index_2"]) >= 7
        assert len(table["values"]) == len(table["index_1"])
        assert all(len(row) == len(table["index_2"]) for row in table["values"])

    # each table may carry its own added points, so the other one is looked up
    for table, other in ((tables[first], tables[second]), (tables[second], tables[first])):
        for i, x in enumerate(table["index_1"]):
            for j, y in enumerate(table["index_2"]):
                window = table["values"][i][j] + liberty.lookup(other["index_1"], other["index_2"],
                                                                other["values"], x, y)
                assert window > 0, f"{first} plus {second} ({side}) is {window * 1000:.1f} ps at CLK {x} ns, {pin} {y} ns"


def test_reader_refuses_a_missing_cell_or_pin(kit):
    library = parse_liberty(liberty.write(kit, [made_up_flop()], "udspine_cells_test", "made-up"))
    assert set(liberty.timing_tables(library, FLOP, "Q")) == {"clear", "rising_edge"}
    with pytest.raises(liberty.LibertyError, match="0 cells"):
        liberty.timing_tables(library, "sky130_fd_sc_hd__buf_2", "X")
    with pytest.raises(liberty.LibertyError, match="0 pins"):
        liberty.timing_tables(library, FLOP, "Q_N")
