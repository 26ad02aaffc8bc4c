# ------------------------------------------------------------------------------
# extract.py  Magic extraction of the calibration wires
# ------------------------------------------------------------------------------

import os
import re
import shlex
import shutil
import subprocess
from pathlib import Path

from .kit import Kit, KitError
from .layout import FLAT_CELL, WIRE
from .network import Network, NetworkError
from .network import resistance as network_resistance

TIMEOUT_S = 1800
LOG       = "magic.log"
EXT       = f"{FLAT_CELL}.ext"
RES_EXT   = f"{FLAT_CELL}.res.ext"
OUTPUTS   = (f"{FLAT_CELL}.mag", EXT, RES_EXT, LOG)
STYLE     = re.compile(r"^\s*extract style (\S+)\s*$", re.M)

# .ext keywords that carry nothing for a wire's totals, and those of a
# hierarchical file, which a flattened layout never writes
SKIPPED      = {"timestamp", "version", "tech", "resistclasses", "parameters", "device", "fet", "attr"}
HIERARCHICAL = {"use", "merge", "subcap", "killnode"}


class ExtractError(Exception):
    pass


# ------------------------------------------------------------------------------
# Magic run
# ------------------------------------------------------------------------------

def run(script, kit=None, timeout_s=TIMEOUT_S):
    """Runs Magic on a layout script in its own folder and reads the wire's figures."""
    script = Path(script)
    if not script.is_file():
        raise ExtractError(f"Magic script not found: {script}")
    style = STYLE.search(script.read_text())
    if not style:
        raise ExtractError(f"{script} sets no extract style")
    binary = shutil.which("magic")
    if binary is None:
        raise ExtractError("Magic not found: 'magic' is not on PATH")
    try:
        kit = kit or Kit()
    except KitError as error:
        raise ExtractError(f"no kit for Magic: {error}") from error
    rcfile = kit.pdk / "libs.tech" / "magic" / f"{kit.pdk.name}.magicrc"
    if not rcfile.is_file():
        raise ExtractError(f"Magic start-up file not found: {rcfile}")

    # Clear the last run's files, so that a run which writes nothing fails
    # instead of reading stale figures.
    folder = script.parent
    for name in OUTPUTS:
        (folder / name).unlink(missing_ok=True)

    command = [binary, "-dnull", "-noconsole", "-rcfile", str(rcfile), script.name]
    try:
        result = subprocess.run(command, cwd=folder, env=dict(os.environ, PDK_ROOT=str(kit.pdk.parent)),
                                stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise ExtractError(f"Magic did not finish {script} within {timeout_s} s") from None
    log = folder / LOG
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-12:])
        raise ExtractError(f"Magic exited with {result.returncode} on {script} (log {log}):\n{tail}")

    return read(folder / EXT, folder / RES_EXT, style=style.group(1))


# ------------------------------------------------------------------------------
# .ext and .res.ext files
# ------------------------------------------------------------------------------

def _lines(path):
    path = Path(path)
    if not path.is_file():
        raise ExtractError(f"Magic output not found: {path}")
    for number, line in enumerate(path.read_text().splitlines(), 1):
        try:
            fields = shlex.split(line)
        except ValueError:
            raise ExtractError(f"{path}:{number}: unparsed line {line!r}") from None
        if fields and not fields[0].startswith("#"):
            yield number, fields, line


def _number(path, number, line, text):
    try:
        return float(text)
    except ValueError:
        raise ExtractError(f"{path}:{number}: unparsed line {line!r}") from None


def _expect(path, number, line, fields, count):
    if len(fields) < count:
        raise ExtractError(f"{path}:{number}: unparsed line {line!r}")


def read_ext(path):
    """Scale, style, node capacitances, aliases, coupling capacitors and ports of a flat .ext file."""
    ext = {"scale": None, "style": None, "nodes": {}, "substrate": None, "equiv": [], "caps": [], "ports": []}
    for number, fields, line in _lines(path):
        keyword = fields[0]
        value = lambda text: _number(path, number, line, text)
        if keyword in SKIPPED:
            continue
        if keyword in HIERARCHICAL:
            raise ExtractError(f"{path}:{number}: {keyword} line of a hierarchical extraction; "
                               f"the layout must be flattened")
        if keyword == "scale":
            _expect(path, number, line, fields, 4)
            ext["scale"] = (value(fields[1]), value(fields[2]))
        elif keyword == "style":
            _expect(path, number, line, fields, 2)
            ext["style"] = fields[1]
        elif keyword in ("node", "substrate"):
            _expect(path, number, line, fields, 7)
            ext["nodes"][fields[1]] = value(fields[3])
            if keyword == "substrate":
                ext["substrate"] = fields[1]
        elif keyword == "equiv":
            _expect(path, number, line, fields, 3)
            ext["equiv"].append((fields[1], fields[2]))
        elif keyword == "cap":
            _expect(path, number, line, fields, 4)
            ext["caps"].append((fields[1], fields[2], value(fields[3])))
        elif keyword == "port":
            _expect(path, number, line, fields, 8)
            ext["ports"].append(fields[1])
        else:
            raise ExtractError(f"{path}:{number}: unparsed line {line!r}")
    if ext["scale"] is None:
        raise ExtractError(f"{path} has no scale line")
    return ext


def read_res_ext(path):
    """Resistors of a .res.ext file, in ohm, with the names of their two nodes."""
    scale, resistors = None, []
    for number, fields, line in _lines(path):
        keyword = fields[0]
        value = lambda text: _number(path, number, line, text)
        if keyword == "scale":
            _expect(path, number, line, fields, 4)
            scale = value(fields[1])
        elif keyword == "rnode":
            _expect(path, number, line, fields, 7)
            value(fields[3])
        elif keyword == "resist":
            _expect(path, number, line, fields, 4)
            if scale is None:
                raise ExtractError(f"{path}:{number}: resistor before the scale line")
            ohm = value(fields[3]) * scale * 1e-3
            if not ohm > 0:
                raise ExtractError(f"{path}:{number}: resistor of {ohm} ohm")
            resistors.append((fields[1], fields[2], ohm))
        else:
            raise ExtractError(f"{path}:{number}: unparsed line {line!r}")
    return resistors


# ------------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------------

def _groups(ext):
    """Each name of the .ext file mapped to the name of its node line."""
    parent = {name: name for name in ext["nodes"]}

    def root(name):
        parent.setdefault(name, name)
        while parent[name] != name:
            parent[name] = parent[parent[name]]
            name = parent[name]
        return name

    for first, second in ext["equiv"]:
        one, other = root(first), root(second)
        if one != other:
            keep, drop = (one, other) if one in ext["nodes"] else (other, one)
            parent[drop] = keep
    return {name: root(name) for name in list(parent)}


def resistance(resistors, start, end):
    """Resistance between two nodes of a resistor network, by nodal analysis."""
    try:
        network = Network(start)
        for first, second, ohm in resistors:
            network.resistor(first, second, ohm)
        return network_resistance(network, end)
    except NetworkError as error:
        raise ExtractError(f"{error}") from None


def read(ext_path, res_path, style=None):
    """Resistance and capacitance of the wire net and of each neighbour, in ohm and fF."""
    ext = read_ext(ext_path)
    if style is not None and ext["style"] != style:
        raise ExtractError(f"{ext_path} was extracted with style {ext['style']}, not {style}")
    resistors = read_res_ext(res_path)
    femto = ext["scale"][1] * 1e-3
    group = _groups(ext)

    nets = [port[:-2] for port in ext["ports"] if port.endswith("_a")]
    if WIRE not in nets:
        raise ExtractError(f"{ext_path} has no port {WIRE}_a")
    node_of = {}
    for net in nets:
        node = group.get(f"{net}_a")
        if node is None:
            raise ExtractError(f"{ext_path}: port {net}_a names no node")
        members = {name for name, root in group.items() if root == node}
        if f"{net}_b" not in members:
            raise ExtractError(f"{ext_path}: end label {net}_b is not on the net of {net}_a")
        foreign = sorted(members - {f"{net}_a", f"{net}_b"})
        if foreign:
            raise ExtractError(f"{ext_path}: net {net} is shorted to {', '.join(foreign)}")
        node_of[net] = node
    name_of = {node: net for net, node in node_of.items()}

    figures = {}
    for net, node in node_of.items():
        ground = ext["nodes"][node]
        coupling = {}
        for first, second, attofarad in ext["caps"]:
            first, second = group.get(first, first), group.get(second, second)
            if node not in (first, second) or first == second:
                continue
            other = second if first == node else first
            if other == ext["substrate"]:
                ground += attofarad
            else:
                key = name_of.get(other, other)
                coupling[key] = coupling.get(key, 0.0) + attofarad * femto
        figures[net] = {
            "resistance_ohm": resistance(resistors, f"{net}_a", f"{net}_b"),
            "ground_ff":      ground * femto,
            "coupling_ff":    coupling,
            "total_ff":       ground * femto + sum(coupling.values()),
        }

    wire = figures.pop(WIRE)
    return {"style": ext["style"], **wire, "neighbours": figures}
