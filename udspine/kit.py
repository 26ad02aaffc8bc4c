# ------------------------------------------------------------------------------
# kit.py  installed kit data for one corner
# ------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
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
    "tt": {"process": "tt", "liberty": "tt_025C_1v80", "vdd": 1.8, "temp": 25.0, "variant": ""},
}

MODEL_FILE = "libs.tech/combined/sky130.lib.spice"
TECH_FILE  = "libs.tech/magic/sky130A.tech"
CONFIG     = "signoff/udspine.toml"

# Magic extraction variants: nominal, high R and C, low R and C
VARIANTS = ("", "hrhc", "lrlc")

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


def short_name(cell):
    """A kit cell's name without its library, such as dfrtp_1."""
    return cell.split("__")[-1]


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


# ------------------------------------------------------------------------------
# Magic technology: wire resistance and capacitance
# ------------------------------------------------------------------------------

MILLIOHM  = 1e-3
ATTOFARAD = 1e-18

# tech-file type groups and via types, by layer name
TECH_LAYERS = {
    "allm1": "met1", "allm2": "met2", "allm3": "met3", "allm4": "met4", "allm5": "met5",
    "allli": "li1", "*poly": "poly", "allpolynonres": "poly",
    "allactivenonfet": "diff", "allactive": "diff", "nwell,pwell": "well",
}
TECH_VIAS = {"mcon": "mcon", "m2c": "via", "m3c": "via2", "via3": "via3", "via4": "via4"}
READ_LAYERS = ("poly", "li1", "met1", "met2", "met3", "met4")


@dataclass
class LayerTerms:
    """One routing layer's terms, in ohm, farad and um."""
    sheet_ohm:          float = None
    area_f_um2:         float = None
    fringe_f_um:        float = None
    sidewall_f:         float = None
    sidewall_offset_um: float = None
    overlap_f_um2:      dict = field(default_factory=dict)
    sideoverlap_f_um:   dict = field(default_factory=dict)

    def coupling_f_um(self, spacing_um):
        """Sidewall coupling per um of parallel run to a wire spacing_um away."""
        return self.sidewall_f / (spacing_um + self.sidewall_offset_um)


@dataclass
class WireTechnology:
    variant:      str
    layers:       dict
    via_ohm:      dict
    side_halo_um: float
    source:       str


def _tech_number(text, line_number, line):
    try:
        return float(text)
    except ValueError:
        raise KitError(f"tech file line {line_number} is garbled: {line.strip()!r}") from None


def _variants(text):
    text = text.strip()
    if text == "*":
        return None
    names = re.findall(r"\(([^)]*)\)", text)
    if not names:
        raise KitError(f"unreadable variants list {text!r} in the tech file")
    return set(names)


def _ngspice_style(text):
    """Numbered lines of the extract style ngspice, and its variants."""
    lines = text.splitlines()
    try:
        start = next(index for index, line in enumerate(lines) if line.strip() == "extract")
    except StopIteration:
        raise KitError("the tech file has no extract section") from None
    style, body = None, []
    for index in range(start + 1, len(lines)):
        words = lines[index].split("#", 1)[0].split()
        if words[:1] == ["end"]:
            break
        if words[:1] == ["style"]:
            if style is not None:
                break
            if words[1:2] == ["ngspice"]:
                style = _variants(" ".join(words[3:])) if words[2:3] == ["variants"] else {""}
            continue
        if style is not None:
            body.append((index + 1, lines[index]))
    if style is None:
        raise KitError("the tech file has no extract style ngspice")
    return style, body


def read_wire_terms(text, variant="", source="tech file", layers=READ_LAYERS):
    """Wire R and C terms of one variant of the ngspice extract style."""
    style, body = _ngspice_style(text)
    if variant not in style:
        raise KitError(f"extract style ngspice has no variant {variant!r}; it has "
                       f"{', '.join(repr(name) for name in sorted(style))}")
    raw = {layer: {"overlap": {}, "sideoverlap": {}} for layer in layers}
    vias, halos, units, active = {}, {}, None, None
    for number, line in body:
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        keyword, fields = words[0], words[1:]
        if keyword == "variants":
            active = _variants(" ".join(fields))
            continue
        if active is not None and variant not in active:
            continue
        value = lambda position: _tech_number(fields[position] if position < len(fields) else "",
                                               number, line)
        if keyword == "units":
            units = fields[0] if fields else None
        elif keyword == "sidehalo":
            halos[keyword] = value(0)
        elif keyword == "resist":
            match = re.fullmatch(r"\(([^)]*)\)/\S+", fields[0]) if fields else None
            layer = TECH_LAYERS.get(match.group(1)) if match else None
            if layer in raw:
                raw[layer]["sheet"] = value(1)
        elif keyword == "contact":
            if fields and fields[0] in TECH_VIAS:
                vias[TECH_VIAS[fields[0]]] = value(1)
        elif keyword in ("defaultareacap", "defaultperimeter", "defaultsidewall"):
            layer = TECH_LAYERS.get(fields[0]) if fields else None
            if layer not in raw:
                continue
            if keyword == "defaultsidewall":
                raw[layer]["sidewall"] = (value(2), value(3) if len(fields) > 3 else 0.0)
            else:
                raw[layer][keyword[7:]] = value(2)
        elif keyword in ("defaultoverlap", "defaultsideoverlap"):
            if len(fields) < 5:
                raise KitError(f"tech file line {number} is garbled: {line.strip()!r}")
            layer, other = TECH_LAYERS.get(fields[0]), TECH_LAYERS.get(fields[2])
            if layer in raw and other is not None:
                raw[layer][keyword[7:]][other] = value(4)
    if units != "microns":
        raise KitError(f"extract style ngspice gives units {units!r}; the terms are read as microns")
    return _converted(raw, vias, halos, variant, source)


def _converted(raw, vias, halos, variant, source):
    """The one place where tech-file units become ohm and farad."""
    layers = {}
    for layer, terms in raw.items():
        missing = [name for name in ("sheet", "areacap", "perimeter", "sidewall") if name not in terms]
        if missing:
            raise KitError(f"{source}: {layer} has no {', '.join(missing)} term in variant {variant!r}")
        layers[layer] = LayerTerms(
            sheet_ohm          = terms["sheet"] * MILLIOHM,
            area_f_um2         = terms["areacap"] * ATTOFARAD,
            fringe_f_um        = terms["perimeter"] * ATTOFARAD,
            sidewall_f         = terms["sidewall"][0] * ATTOFARAD,
            sidewall_offset_um = terms["sidewall"][1],
            overlap_f_um2      = {other: af * ATTOFARAD for other, af in terms["overlap"].items()},
            sideoverlap_f_um   = {other: af * ATTOFARAD for other, af in terms["sideoverlap"].items()})
    # Magic 8.3 parses fringeshieldhalo and ignores it; sidehalo bounds both the
    # side overlap and the fringe shielding, so only sidehalo is read.
    if "sidehalo" not in halos:
        raise KitError(f"{source}: no sidehalo in extract style ngspice")
    return WireTechnology(variant=variant, layers=layers,
                          via_ohm={name: mohm * MILLIOHM for name, mohm in vias.items()},
                          side_halo_um=halos["sidehalo"], source=source)


# ------------------------------------------------------------------------------
# technology LEF and cell layouts
# ------------------------------------------------------------------------------

def read_routing_rules(text):
    """Width, spacing and pitch of each routing layer of a technology LEF, in um."""
    rules = {}
    for match in re.finditer(r"^LAYER (\S+)\s*$(.*?)^END \1\s*$", text, re.M | re.S):
        body = "\n".join(line.split("#", 1)[0] for line in match.group(2).splitlines())
        if not re.search(r"\bTYPE ROUTING\b", body):
            continue
        width = re.search(r"^\s*WIDTH ([0-9.]+) ;", body, re.M)
        spacing = (re.search(r"^\s*SPACING ([0-9.]+) ;", body, re.M)
                   or re.search(r"SPACINGTABLE.*?WIDTH 0 ([0-9.]+)", body, re.S))
        pitch = re.search(r"^\s*PITCH ([0-9.]+)", body, re.M)
        if not (width and spacing and pitch):
            raise KitError(f"routing layer {match.group(1)} of the technology LEF lacks width, spacing or pitch")
        rules[match.group(1)] = {"width_um": float(width.group(1)), "spacing_um": float(spacing.group(1)),
                                 "pitch_um": float(pitch.group(1))}
    return rules


def read_mag_shapes(text, width_um, height_um, name="layout"):
    """Rectangles of a Magic layout by layer, in um, scaled by its fixed bounding box."""
    box = re.search(r"^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)$", text, re.M)
    if not box:
        raise KitError(f"{name} has no FIXED_BBOX to scale it by")
    x1, y1, x2, y2 = (int(value) for value in box.groups())
    unit = width_um / (x2 - x1)
    if abs(unit * (y2 - y1) - height_um) > 1e-6:
        raise KitError(f"{name}: bounding box {x2 - x1} by {y2 - y1} does not scale to "
                       f"{width_um} by {height_um} um")
    shapes, layer = {}, None
    for line in text.splitlines():
        heading = re.fullmatch(r"<< (\S+) >>", line.strip())
        if heading:
            layer = heading.group(1)
            continue
        if line.startswith("rect ") and layer not in (None, "labels", "properties"):
            corners = [int(value) * unit for value in line.split()[1:5]]
            shapes.setdefault(layer, []).append(tuple(corners))
    return shapes


# ------------------------------------------------------------------------------
# cell netlists
# ------------------------------------------------------------------------------

def netlist_pin_farad(text, cell, pin):
    """Capacitance on one pin of a cell's C-extracted subcircuit, in all and to each other node."""
    body = re.search(rf"^\.subckt {re.escape(cell)} [^\n]*\n(.*?)^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise KitError(f"no subcircuit {cell} in its netlist")
    total, to = 0.0, {}
    for line in body.group(1).splitlines():
        words = line.split()
        if not words or words[0][0] not in "Cc" or pin not in words[1:3] or words[1] == words[2]:
            continue
        match = re.fullmatch(r"([0-9.eE+-]+)([afpn]?)", words[3], re.I) if len(words) >= 4 else None
        if not match:
            raise KitError(f"{cell}: capacitor line {line.strip()!r} is garbled")
        farad = float(match.group(1)) * {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9}[match.group(2).lower()]
        other = words[2] if words[1] == pin else words[1]
        total += farad
        to[other] = to.get(other, 0.0) + farad
    if not to:
        raise KitError(f"{cell}: no capacitor on pin {pin} in its netlist")
    return {"total": total, "to": to}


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

    @property
    def section_path(self):
        """The process section of the device model file, written out with its includes made absolute.

        ngspice takes about 7 s to read a section through .lib, against 1 s for the same lines
        included, so every deck includes this file in place of the .lib line.
        """
        source = self.model_file
        lines, inside = [], False
        for line in source.read_text().splitlines():
            words = line.split()
            if words[:2] == [".lib", self.model_section]:
                inside = True
                continue
            if inside and words[:2] == [".endl", self.model_section]:
                break
            if inside:
                match = re.match(r'^(\.include|\.lib)\s+"?([^\s"]+)"?(.*)$', line, re.I)
                if match:
                    line = f'{match.group(1)} "{(source.parent / match.group(2)).resolve()}"{match.group(3)}'
                lines.append(line)
        else:
            raise KitError(f"{source} holds no section {self.model_section}")
        text = (f"* section {self.model_section} of {source}, with its includes made absolute\n"
                f"* written by udspine (kit.py) for the decks to include\n" + "\n".join(lines) + "\n")
        path = self.root / "build" / self.corner / "models" / f"{self.model_section}.spice"
        if not path.is_file() or path.read_text() != text:
            path.parent.mkdir(parents=True, exist_ok=True)
            partial = path.with_suffix(f".{os.getpid()}.part")
            partial.write_text(text)
            os.replace(partial, path)
        return path

    @property
    def tech_path(self):
        return _need(self.pdk / TECH_FILE, "Magic tech file")

    @property
    def tech_lef_path(self):
        return _need(self.pdk / "libs.ref" / self.library / "techlef" / f"{self.library}__nom.tlef",
                     "technology LEF")

    def mag_path(self, cell):
        return _need(self.pdk / "libs.ref" / self.library / "mag" / f"{self.cell_name(cell)}.mag",
                     "cell layout")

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

    # --------------------------------------------------------------------------
    # wire data
    # --------------------------------------------------------------------------

    @property
    def variant(self):
        return CORNERS[self.corner]["variant"]

    def wire(self, variant=None):
        """Wire R and C terms of the corner's Magic variant, or of the one given."""
        variant = self.variant if variant is None else variant
        if variant not in VARIANTS:
            raise KitError(f"unknown extraction variant {variant!r}; known: "
                           f"{', '.join(repr(name) for name in VARIANTS)}")
        if variant not in self._wire:
            self._wire[variant] = read_wire_terms(self.tech_path.read_text(), variant, str(self.tech_path))
        return self._wire[variant]

    @cached_property
    def _wire(self):
        return {}

    @cached_property
    def routing(self):
        return read_routing_rules(self.tech_lef_path.read_text())

    def rules(self, layer):
        if layer not in self.routing:
            raise KitError(f"no routing layer {layer} in {self.tech_lef_path}")
        return self.routing[layer]

    def shapes(self, cell):
        """Layout rectangles of a kit cell by Magic layer, in um."""
        width, height = self.size_um(cell)
        return read_mag_shapes(self.mag_path(cell).read_text(), width, height, self.cell_name(cell))

    def max_transition(self, cell, pin):
        """Input limit of a kit cell pin, in ns, from the kit Liberty's cell entry."""
        return self._pin_limit(cell, pin, "max_transition")

    def max_capacitance(self, cell, pin):
        """Output limit of a kit cell pin, in pF, from the kit Liberty's cell entry."""
        return self._pin_limit(cell, pin, "max_capacitance")

    def outputs(self, cell):
        """Output pins of a kit cell, from the kit Liberty."""
        text = self.kit_cell(cell)
        pins = re.findall(r'pin \("(\w+)"\) \{[^{}]*?direction : "output"', text)
        if not pins:
            raise KitError(f"{self.cell_name(cell)} has no output pin in the kit Liberty")
        return pins

    def _pin_limit(self, cell, pin, name):
        text = self.kit_cell(cell)
        start = text.find(f'pin ("{pin}")')
        if start < 0:
            raise KitError(f"{self.cell_name(cell)} has no pin {pin} in the kit Liberty")
        following = text.find("pin (", start + 5)
        match = re.search(rf"\b{name} : ([0-9.eE+-]+);", text[start:following if following > 0 else None])
        if not match:
            raise KitError(f"{self.cell_name(cell)}/{pin} has no {name} in the kit Liberty")
        return float(match.group(1))

    @cached_property
    def _lef_text(self):
        return _need(self.pdk / "libs.ref" / self.library / "lef" / f"{self.library}.lef", "cell LEF").read_text()

    def size_um(self, cell):
        match = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", self._macro(cell), re.M)
        if not match:
            raise KitError(f"no SIZE for {self.cell_name(cell)} in the cell LEF")
        return float(match.group(1)), float(match.group(2))

    def _macro(self, cell):
        name = re.escape(self.cell_name(cell))
        macro = re.search(rf"^MACRO {name}\s*$(.*?)^END {name}\s*$", self._lef_text, re.M | re.S)
        if not macro:
            raise KitError(f"no MACRO {self.cell_name(cell)} in the cell LEF")
        return macro.group(1)

    def pin_rects(self, cell, pin):
        """Port rectangles of a cell pin in the cell LEF, by layer, in um."""
        body = re.search(rf"^\s*PIN {re.escape(pin)}\s*$(.*?)^\s*END {re.escape(pin)}\s*$",
                         self._macro(cell), re.M | re.S)
        if not body:
            raise KitError(f"no pin {pin} of {self.cell_name(cell)} in the cell LEF")
        rects, layer = {}, None
        for line in body.group(1).splitlines():
            words = line.replace(";", " ").split()
            if words[:1] == ["LAYER"]:
                layer = words[1]
            elif words[:1] == ["RECT"] and layer:
                rects.setdefault(layer, []).append(tuple(float(value) for value in words[1:5]))
        if not rects:
            raise KitError(f"pin {pin} of {self.cell_name(cell)} has no port rectangle in the cell LEF")
        return rects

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
