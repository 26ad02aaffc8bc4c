# ------------------------------------------------------------------------------
# liberty.py  Liberty writer for the kit cells at zero length
# ------------------------------------------------------------------------------

import math
import re
from pathlib import Path

HEADER_SKIP = {"revision", "default_wire_load", "default_wire_load_mode", "library_features"}


class LibertyError(Exception):
    pass


# ------------------------------------------------------------------------------
# formatting
# ------------------------------------------------------------------------------

def number(value):
    if value == 0:
        return "0"
    return f"{value:.10f}".rstrip("0").rstrip(".") if abs(value) >= 1e-4 else f"{value:.6e}"


def _scalar(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return number(float(value))
    text = str(value)
    if text.startswith('"'):
        return text
    return f'"{text}"'


def row(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


class Writer:

    def __init__(self):
        self.lines = []
        self.depth = 0

    def line(self, text=""):
        self.lines.append("  " * self.depth + text if text else "")

    def attribute(self, name, value):
        self.line(f"{name} : {_scalar(value)};")

    def complex(self, name, *values):
        self.line(f"{name} ({', '.join(_scalar(value) for value in values)});")

    def open(self, name, *arguments):
        self.line(f"{name} ({', '.join(_scalar(argument) for argument in arguments)}) {{")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")

    def table(self, name, template, index_1, index_2, values):
        self.open(name, template)
        self.line(f"index_1 ({row(index_1)});")
        if index_2 is not None:
            self.line(f"index_2 ({row(index_2)});")
            self.line("values ( \\")
            for position, values_row in enumerate(values):
                end = ", \\" if position < len(values) - 1 else " \\"
                self.line(f"  {row(values_row)}{end}")
            self.line(");")
        else:
            self.line(f"values ({row(values)});")
        self.close()

    def text(self):
        return "\n".join(self.lines) + "\n"


# ------------------------------------------------------------------------------
# library
# ------------------------------------------------------------------------------

def template_name(kind, index_1, index_2):
    if index_2 is None:
        return f"{kind}_{len(index_1)}"
    return f"{kind}_{len(index_1)}x{len(index_2)}"


def _template_kind(arc):
    if arc["kind"] in TABLES:
        return "delay"
    return "constraint" if arc["index_2"] is not None else "width"


def _templates(cells):
    shapes = {}
    for cell in cells:
        for arc in cell["arcs"]:
            kind = _template_kind(arc)
            sizes = (len(arc["index_1"]), None if arc["index_2"] is None else len(arc["index_2"]))
            shapes[template_name(kind, arc["index_1"], arc["index_2"])] = (kind, *sizes)
    return shapes


VARIABLES = {
    "delay":      ("input_net_transition", "total_output_net_capacitance"),
    "constraint": ("related_pin_transition", "constrained_pin_transition"),
    "width":      ("related_pin_transition",),
}

TABLES = {
    "combinational": ("cell_rise", "cell_fall", "rise_transition", "fall_transition"),
    "rising_edge":   ("cell_rise", "cell_fall", "rise_transition", "fall_transition"),
    "clear":         ("cell_fall", "fall_transition"),
}

SENSES = {"combinational": "positive_unate", "rising_edge": "non_unate", "clear": "positive_unate"}

# timing groups of the constraint tables, in the order a pin lists them
CONSTRAINTS = {"setup": "setup_rising", "hold": "hold_rising", "recovery": "recovery_rising",
               "removal": "removal_rising", "min_pulse_width": "min_pulse_width"}
SIDES       = ("rise_constraint", "fall_constraint")


def write(kit, cells, name, comment):
    """Liberty text of the characterised cells under the kit's header."""
    header = kit.header
    out = Writer()
    out.line(f"/* {comment} */")
    out.open("library", name)
    for define in header.defines:
        out.line(f"define ({define.attribute_name}, {define.group_name}, {define.attribute_type});")
    for attribute in header.attributes:
        if attribute.name in HEADER_SKIP:
            continue
        if isinstance(attribute.value, list):
            out.complex(attribute.name, *attribute.value)
        else:
            out.attribute(attribute.name, attribute.value)
    out.attribute("revision", 1.0)
    conditions = header.get_group("operating_conditions")
    out.open("operating_conditions", conditions.args[0])
    for attribute in conditions.attributes:
        out.attribute(attribute.name, attribute.value)
    out.close()
    for template, (kind, size_1, size_2) in sorted(_templates(cells).items()):
        out.open("lu_table_template", template)
        for position, variable in enumerate(VARIABLES[kind]):
            out.attribute(f"variable_{position + 1}", variable)
        out.line(f"index_1 ({row(range(1, size_1 + 1))});")
        if size_2 is not None:
            out.line(f"index_2 ({row(range(1, size_2 + 1))});")
        out.close()
    for cell in cells:
        _cell(out, cell)
    out.close()
    return out.text()


def _cell(out, cell):
    out.open("cell", cell["name"])
    out.attribute("area", cell["area"])
    for pin, kind, voltage in (("VGND", "primary_ground", "VGND"), ("VNB", "pwell", "VNB"),
                               ("VPB", "nwell", "VPB"), ("VPWR", "primary_power", "VPWR")):
        out.open("pg_pin", pin)
        out.attribute("pg_type", kind)
        out.attribute("voltage_name", voltage)
        out.close()
    if "ff" in cell:
        out.open("ff", "IQ", "IQ_N")
        for attribute, value in cell["ff"].items():
            out.attribute(attribute, value)
        out.close()
    for pin, capacitance in cell["inputs"].items():
        out.open("pin", pin)
        out.attribute("direction", "input")
        if pin == cell.get("clock"):
            out.attribute("clock", "true")
        out.attribute("capacitance", 0.5 * (capacitance["rise_capacitance"] + capacitance["fall_capacitance"]))
        out.attribute("rise_capacitance", capacitance["rise_capacitance"])
        out.attribute("fall_capacitance", capacitance["fall_capacitance"])
        out.attribute("max_transition", cell["max_transition"])
        out.attribute("related_power_pin", "VPWR")
        out.attribute("related_ground_pin", "VGND")
        for kind in CONSTRAINTS:
            arcs = [arc for arc in cell["arcs"] if arc["pin"] == pin and arc["kind"] == kind]
            if arcs:
                _constraint(out, arcs)
        out.close()
    out.open("pin", cell["output"])
    out.attribute("direction", "output")
    out.attribute("function", cell["function"])
    out.attribute("max_capacitance", cell["max_capacitance"])
    out.attribute("related_power_pin", "VPWR")
    out.attribute("related_ground_pin", "VGND")
    for arc in cell["arcs"]:
        if arc["pin"] == cell["output"]:
            _delay(out, arc)
    out.close()
    out.close()


def _delay(out, arc):
    out.open("timing")
    out.attribute("related_pin", arc["related_pin"])
    out.attribute("timing_sense", SENSES[arc["kind"]])
    out.attribute("timing_type", arc["kind"])
    template = template_name("delay", arc["index_1"], arc["index_2"])
    for table in TABLES[arc["kind"]]:
        out.table(table, template, arc["index_1"], arc["index_2"], arc["tables"][table])
    out.close()


def _constraint(out, arcs):
    """One timing group of a constraint: its rise and fall tables, each on its own grid."""
    first = arcs[0]
    sides = [arc.get("constraint", "rise_constraint") for arc in arcs]
    if len(set(sides)) != len(sides) or not set(sides) <= set(SIDES):
        raise LibertyError(f"{first['cell']}/{first['pin']} {first['kind']}: tables {sides}")
    if len({(arc["related_pin"], arc["degrade_pct"]) for arc in arcs}) != 1:
        raise LibertyError(f"{first['cell']}/{first['pin']} {first['kind']}: tables of other related pins")
    out.open("timing")
    out.attribute("related_pin", first["related_pin"])
    out.attribute("timing_type", CONSTRAINTS[first["kind"]])
    out.attribute("violation_delay_degrade_pct", first["degrade_pct"])
    for side in SIDES:
        for arc in arcs:
            if arc.get("constraint", "rise_constraint") == side:
                template = template_name(_template_kind(arc), arc["index_1"], arc["index_2"])
                out.table(side, template, arc["index_1"], arc["index_2"], arc["values"])
    out.close()


# ------------------------------------------------------------------------------
# reading back
# ------------------------------------------------------------------------------

def _locate(axis, value):
    """Interval of an index that holds a value, the first or last past its ends, and the share into it."""
    if len(axis) < 2:
        raise LibertyError("an index needs two points to interpolate")
    position = 0
    while position < len(axis) - 2 and value > axis[position + 1]:
        position += 1
    return position, (value - axis[position]) / (axis[position + 1] - axis[position])


def lookup(index_1, index_2, values, x, y):
    """Table value at (x, y), bilinear inside the grid and linear past its ends."""
    i, u = _locate(index_1, x)
    j, v = _locate(index_2, y)
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])



def lookup_1d(index, values, x):
    """Table value at x, linear inside the index and past its ends."""
    if len(values) != len(index) or any(value is None for value in values):
        raise LibertyError(f"a table of {len(index)} points holds the values {values}")
    position, share = _locate(index, x)
    return (1 - share) * values[position] + share * values[position + 1]


def table_value(table, x, y=None):
    """Value of a read or written table at a point, bilinear or linear by its shape."""
    if (table["index_2"] is None) != (y is None):
        raise LibertyError(f"a table with {1 if table['index_2'] is None else 2} axes looked up at "
                           f"{1 if y is None else 2}")
    if table["index_2"] is None:
        return lookup_1d(table["index_1"], table["values"], x)
    return lookup(table["index_1"], table["index_2"], table["values"], x, y)


def text(value):
    """Liberty string value without its quotes."""
    return str(value).strip('"')


def library_path(root, corner):
    """The zero-length library that `udspine lib` writes for a corner."""
    return Path(root) / "build" / "lib" / corner / f"udspine_cells_{corner}.lib"


def cell_group(library, cell):
    """The group of one cell in a parsed library."""
    cells = [group for group in library.get_groups("cell") if group.args and text(group.args[0]) == cell]
    if len(cells) != 1:
        raise LibertyError(f"the library holds {len(cells)} cells named {cell}")
    return cells[0]


def pin_group(library, cell, pin):
    """The group of one pin of one cell in a parsed library."""
    pins = [group for group in cell_group(library, cell).get_groups("pin")
            if group.args and text(group.args[0]) == pin]
    if len(pins) != 1:
        raise LibertyError(f"{cell} holds {len(pins)} pins named {pin}")
    return pins[0]


def timing_tables(library, cell, pin):
    """Tables of each timing group of a pin in a parsed library, by timing type."""
    timings = {}
    for timing in pin_group(library, cell, pin).get_groups("timing"):
        kind = text(timing["timing_type"])
        if kind in timings:
            raise LibertyError(f"{cell}/{pin} holds more than one {kind} timing group")
        tables = {group.group_name: read_table(group, f"{cell}/{pin} {kind}")
                  for group in timing.groups if group.get_attribute("values") is not None}
        timings[kind] = {"related_pin": text(timing["related_pin"]), "tables": tables}
    return timings


def constraint_tables(library, cell):
    """Every constraint table of a cell in a parsed library, by pin, timing type and table, each with
    its related pin and violation_delay_degrade_pct."""
    tables = {}
    for pin in cell_group(library, cell).get_groups("pin"):
        pin_name = text(pin.args[0])
        for timing in pin.get_groups("timing"):
            timing_type = text(timing["timing_type"])
            if timing_type not in CONSTRAINTS.values():
                continue
            if timing["related_pin"] is None:
                raise LibertyError(f"{cell}/{pin_name} {timing_type} has no related_pin")
            found = [group for group in timing.groups if group.group_name in SIDES]
            if not found:
                raise LibertyError(f"{cell}/{pin_name} {timing_type} holds no constraint table")
            degrade = timing["violation_delay_degrade_pct"]
            for group in found:
                key = (pin_name, timing_type, group.group_name)
                if key in tables:
                    raise LibertyError(f"{cell} holds {' '.join(key)} twice")
                tables[key] = {"related_pin": text(timing["related_pin"]),
                               "degrade_pct": None if degrade is None else float(degrade),
                               **read_table(group, f"{cell}/{pin_name} {timing_type}")}
    return tables


NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")


def _items(group, attribute, name):
    """The raw entries of an attribute: quoted rows, or numbers written bare."""
    items = group.get_attribute(attribute)
    if items is None:
        raise LibertyError(f"{name} has no {attribute}")
    return items if isinstance(items, list) else [items]


def _numbers(item, what, name):
    """Numbers of one quoted row of a table."""
    if isinstance(item, (int, float)) and not isinstance(item, bool):
        return [float(item)]
    text = str(getattr(item, "value", item)).replace("\\\n", "")
    fields = [field.strip() for field in text.split(",")]
    for field in fields:
        if not NUMBER.match(field):
            held = f"{field!r}, which is not a number" if field else "an empty value"
            raise LibertyError(f"{name} does not read as numbers: {what} holds {held}")
    return [float(field) for field in fields]


def _index(group, attribute, name):
    index = [value for item in _items(group, attribute, name) for value in _numbers(item, attribute, name)]
    for position in range(1, len(index)):
        if not index[position] > index[position - 1]:
            raise LibertyError(f"{name}: {attribute} does not rise from point {position} to {position + 1} "
                               f"({index[position - 1]:g} to {index[position]:g})")
    return index


def read_table(group, where):
    """Index and values of one table group; a table without index_2 has one axis and a flat row of values.

    The rows are read here rather than by numpy, so that a fault is told by its row."""
    name = f"{where} {group.group_name}"
    index_1 = _index(group, "index_1", name)
    index_2 = None if group.get_attribute("index_2") is None else _index(group, "index_2", name)
    rows = [_numbers(item, f"row {number}", name) for number, item in enumerate(_items(group, "values", name), 1)]
    if index_2 is None:
        values = [value for row in rows for value in row]
        flat = values
        if len(values) != len(index_1):
            raise LibertyError(f"{name} holds {len(values)} values on {len(index_1)} points")
    else:
        values = rows
        flat = [value for row in rows for value in row]
        shape = f"{name} is not {len(index_1)} by {len(index_2)}"
        for number, row in enumerate(rows, start=1):
            if len(row) != len(index_2):
                raise LibertyError(f"{shape}: row {number} holds {len(row)} values where index_2 has {len(index_2)}")
        if len(rows) != len(index_1):
            raise LibertyError(f"{shape}: it holds {len(rows)} rows where index_1 has {len(index_1)}")
    if not all(math.isfinite(value) for value in index_1 + (index_2 or []) + flat):
        raise LibertyError(f"{name} holds a value that is not a finite number")
    return {"index_1": index_1, "index_2": index_2, "values": values}
