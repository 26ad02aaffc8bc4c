# ------------------------------------------------------------------------------
# kit.py  installed kit data for one corner
# ------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from functools import cached_property
from pathlib import Path

from liberty.parser import parse_liberty


class KitError(Exception):
    pass


# ------------------------------------------------------------------------------
# kits and corners
# ------------------------------------------------------------------------------

KITS = {
    "sky130hd": {"pdk": "sky130A", "library": "sky130_fd_sc_hd"},
}

CORNERS = {
    "tt": {"process": "tt", "liberty": "tt_025C_1v80", "vdd": 1.8, "temp": 25.0},
}

MODEL_FILE = "libs.tech/combined/sky130.lib.spice"
CONFIG     = "signoff/udspine.toml"

HEADER_THRESHOLDS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)


def _need(path, what):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"{what} not found: {path}")
    return path


def _cell_text(text, cell):
    start = text.find(f'cell ("{cell}")')
    if start < 0:
        raise KitError(f"cell {cell} not in the kit Liberty")
    depth = 0
    for position in range(text.index("{", start), len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return text[start:position + 1]
    raise KitError(f"cell {cell} in the kit Liberty is not closed")


def _numbers(text):
    return [float(value) for value in re.split(r"[,\s]+", text.strip()) if value]


class Kit:
    """The kit's files for one corner, read at run time."""

    def __init__(self, name="sky130hd", corner="tt", root=None, pdk_root=None):
        if name not in KITS:
            raise KitError(f"unknown kit {name!r}; known: {', '.join(KITS)}")
        if corner not in CORNERS:
            raise KitError(f"unknown corner {corner!r} for kit {name}; known: {', '.join(CORNERS)}")
        self.name     = name
        self.corner   = corner
        self.process  = CORNERS[corner]["process"]
        self.vdd      = CORNERS[corner]["vdd"]
        self.temp     = CORNERS[corner]["temp"]
        self.library  = KITS[name]["library"]
        self.root     = Path(root or os.getcwd())
        pdk_root      = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
        self.pdk      = pdk_root / KITS[name]["pdk"]
        if not self.pdk.is_dir():
            raise KitError(f"process kit not found: {self.pdk}")

    # --------------------------------------------------------------------------
    # files
    # --------------------------------------------------------------------------

    @property
    def liberty_path(self):
        stem = f"{self.library}__{CORNERS[self.corner]['liberty']}.lib"
        return _need(self.pdk / "libs.ref" / self.library / "lib" / stem, "kit Liberty")

    @property
    def model_file(self):
        return _need(self.pdk / MODEL_FILE, "device model file")

    @property
    def model_section(self):
        return self.process

    def cell_name(self, short):
        return short if short.startswith(self.library) else f"{self.library}__{short}"

    # --------------------------------------------------------------------------
    # Liberty header and cell index values
    # --------------------------------------------------------------------------

    @cached_property
    def _liberty_text(self):
        return self.liberty_path.read_text()

    @cached_property
    def header(self):
        text = self._liberty_text
        first = text.find("\n    cell (")
        if first < 0:
            raise KitError(f"no cell group in {self.liberty_path}")
        try:
            return parse_liberty(text[:first] + "\n}\n")
        except Exception as error:
            raise KitError(f"kit Liberty header does not parse: {self.liberty_path}: {error}") from error

    @cached_property
    def thresholds(self):
        values = {}
        for name in HEADER_THRESHOLDS:
            value = self.header[name]
            if value is None:
                raise KitError(f"{name} missing from the header of {self.liberty_path}")
            values[name] = float(value)
        return values

    def kit_cell(self, cell):
        return _cell_text(self._liberty_text, self.cell_name(cell))

    def index_values(self, cell, related_pin):
        """index_1 and index_2 of the kit's first delay table of an arc."""
        text = self.kit_cell(cell)
        for timing in re.finditer(r"timing \(\) \{(.*?)timing_type", text, re.S):
            body = timing.group(1)
            if f'related_pin : "{related_pin}"' not in body or "cell_" not in body:
                continue
            first = re.search(r'index_1\("([^"]*)"\);\s*index_2\("([^"]*)"\)', body)
            if first:
                return _numbers(first.group(1)), _numbers(first.group(2))
        raise KitError(f"no delay table from {related_pin} in the kit's {self.cell_name(cell)}")

    def degrade_pct(self, cell):
        values = set(re.findall(r"violation_delay_degrade_pct : ([0-9.]+)", self.kit_cell(cell)))
        if len(values) != 1:
            raise KitError(f"violation_delay_degrade_pct of {self.cell_name(cell)} is not one value: {sorted(values)}")
        return float(values.pop())

    @cached_property
    def _lef_text(self):
        return _need(self.pdk / "libs.ref" / self.library / "lef" / f"{self.library}.lef", "cell LEF").read_text()

    def size_um(self, cell):
        name = re.escape(self.cell_name(cell))
        match = re.search(rf"^MACRO {name}\s*$.*?^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", self._lef_text, re.M | re.S)
        if not match:
            raise KitError(f"no SIZE for {self.cell_name(cell)} in the cell LEF")
        return float(match.group(1)), float(match.group(2))

    # --------------------------------------------------------------------------
    # cell netlists
    # --------------------------------------------------------------------------

    def netlist_path(self, cell):
        return self.root / "build" / self.corner / "netlists" / f"{self.cell_name(cell)}.spice"

    def extract(self, cells):
        """Writes the C-extracted netlists that signoff simulates."""
        missing = [self.cell_name(cell) for cell in cells if not self.netlist_path(cell).is_file()]
        if not missing:
            return
        if shutil.which("signoff") is None:
            raise KitError("signoff not found on PATH; it extracts the cell netlists")
        _need(self.root / CONFIG, "sign-off configuration")
        folder = self.netlist_path(missing[0]).parent
        folder.mkdir(parents=True, exist_ok=True)
        result = subprocess.run(["signoff", "extract", CONFIG, *missing, "--to", str(folder)],
                                cwd=self.root, capture_output=True, text=True)
        if result.returncode != 0:
            raise KitError(f"signoff extract failed for {', '.join(missing)}:\n{result.stdout}{result.stderr}")
        for cell in missing:
            _need(self.netlist_path(cell), f"extracted netlist of {cell}")

    def netlist(self, cell):
        """Subcircuit text of a cell, as the decks include it."""
        path = self.netlist_path(cell)
        if not path.is_file():
            self.extract([cell])
        text = path.read_text()
        if f".subckt {self.cell_name(cell)} " not in text:
            raise KitError(f"{path} holds no subcircuit {self.cell_name(cell)}")
        return text

    def ports(self, cell):
        match = re.search(rf"^\.subckt {re.escape(self.cell_name(cell))} (.*)$", self.netlist(cell), re.M)
        return match.group(1).split()
