# ------------------------------------------------------------------------------
# extract.py  Magic extraction of the calibration wires
# ------------------------------------------------------------------------------

import os
import re
import shlex
import shutil
import subprocess
from pathlib import Path

from .kit import ATTOFARAD, Kit, KitError
from .layout import FLAT_CELL, WIRE
from .network import Network, NetworkError, Union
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
    """Runs Magic on a calibration script in its own folder and reads the wire's figures."""
    folder, style = magic(script, kit, timeout_s)
    return read(folder / EXT, folder / RES_EXT, style=style)


def magic(script, kit=None, timeout_s=TIMEOUT_S):
    """Runs Magic on a layout script in its own folder; returns the folder and extract style."""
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
    return folder, style.group(1)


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
    return read_res_network(path)["resistors"]


def read_res_network(path):
    """Nodes with their capacitance and place, resistors, and device terminals of a .res.ext file."""
    scale, resistors, rnodes, devices = None, [], {}, []
    for number, fields, line in _lines(path):
        keyword = fields[0]
        value = lambda text: _number(path, number, line, text)
        if keyword == "scale":
            _expect(path, number, line, fields, 4)
            scale = value(fields[1])
            cap_scale, lambda_um = value(fields[2]), value(fields[3]) * 1e-8
        elif keyword == "rnode":
            _expect(path, number, line, fields, 7)
            if scale is None:
                raise ExtractError(f"{path}:{number}: node before the scale line")
            # A name that comes twice is one node with two places; its first place is kept.
            farad = value(fields[3]) * cap_scale * ATTOFARAD
            place = rnodes.get(fields[1], (0.0, value(fields[4]) * lambda_um, value(fields[5]) * lambda_um))
            rnodes[fields[1]] = (place[0] + farad, place[1], place[2])
        elif keyword == "device":
            devices.append(fields[1:])
        elif keyword == "resist":
            _expect(path, number, line, fields, 4)
            if scale is None:
                raise ExtractError(f"{path}:{number}: resistor before the scale line")
            ohm = value(fields[3]) * scale * 1e-3
            if not ohm > 0:
                raise ExtractError(f"{path}:{number}: resistor of {ohm} ohm")
            # both places of a name that comes twice are one node, so a resistor between them is dropped
            if fields[1] != fields[2]:
                resistors.append((fields[1], fields[2], ohm))
        else:
            raise ExtractError(f"{path}:{number}: unparsed line {line!r}")
    terminals = {field for fields in devices for field in fields if field in rnodes}
    return {"rnodes": rnodes, "resistors": resistors, "terminals": terminals}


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


def _node_caps(ext, group, node):
    """Each capacitor of the .ext file on one node, as the other node and its value."""
    for first, second, value in ext["caps"]:
        first, second = group.get(first, first), group.get(second, second)
        if node in (first, second) and first != second:
            yield (second if first == node else first), value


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
        for other, attofarad in _node_caps(ext, group, node):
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


# ------------------------------------------------------------------------------
# spine networks
# ------------------------------------------------------------------------------

CUT_LIMIT = 1e-3


def spice_name(name):
    """A Magic node name as a SPICE node name."""
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def _components(names, resistors):
    union = Union()
    for name in names:
        union.find(name)
    for first, second, _ in resistors:
        if first in names and second in names:
            union.join(first, second)
    groups = {}
    for name in names:
        groups.setdefault(union.find(name), set()).add(name)
    return list(groups.values())


def _nodal(resistors, start, end, net):
    try:
        network = Network(spice_name(start))
        for first, second, ohm in resistors:
            network.resistor(spice_name(first), spice_name(second), ohm)
        return network_resistance(network, spice_name(end))
    except NetworkError as error:
        raise ExtractError(f"net {net}: {error}") from None


def read_spine(folder, nets, cells_farad, style=None):
    """The spine networks of one extracted row, cut at their labels.

    nets maps each drawn net to its labels, the driver or port label first. Resistance comes
    from Magic's network between the labels. Magic's node capacitances are not placed where
    the capacitance lies (it lumps much of a spine's coupling on nodes inside the cells), so a
    net's capacitance is taken from its totals: the whole net, less the pin capacitance of the
    cell netlist at each label (cells_farad: its total, and the part of it to each other drawn
    net), is spread along the spine by length, its coupling to each other drawn net to that
    net's nearest node.
    """
    folder = Path(folder)
    ext = read_ext(folder / EXT)
    if style is not None and ext["style"] != style:
        raise ExtractError(f"{folder / EXT} was extracted with style {ext['style']}, not {style}")
    res = read_res_network(folder / RES_EXT)
    femto = ext["scale"][1] * 1e-3
    group = _groups(ext)
    rnodes, resistors = res["rnodes"], res["resistors"]

    # nets and their nodes
    members = _components(set(rnodes), resistors)
    node_of = {}
    for net, labels in nets.items():
        if group.get(net) is None or group[net] not in ext["nodes"]:
            raise ExtractError(f"{folder / EXT}: net {net} has no node")
        for label in labels:
            if group.get(label) != group[net]:
                raise ExtractError(f"{folder / EXT}: net {net}: label {label} is not on the net")
        home = next((nodes for nodes in members if net in nodes), None)
        if home is None:
            raise ExtractError(f"{folder / RES_EXT}: net {net} has no node")
        for label in labels:
            if label not in rnodes:
                raise ExtractError(f"{folder / RES_EXT}: net {net}: node {label} is missing")
            if label not in home:
                raise ExtractError(f"{folder / RES_EXT}: net {net}: no path from {labels[0]} to {label}")
        node_of[net] = home

    # the net's capacitance, by what it couples to
    drawn = {group[net]: net for net in nets}
    cuts = {}
    for net, labels in nets.items():
        node = group[net]
        whole = ext["nodes"][node] * femto * 1e-15
        coupling = {}
        for other, value in _node_caps(ext, group, node):
            farad = value * femto * 1e-15
            whole += farad
            if other in drawn:
                coupling[drawn[other]] = coupling.get(drawn[other], 0.0) + farad
        cells = {label: cells_farad[label] for label in labels if label in cells_farad}
        for label, entry in cells.items():
            for other, farad in entry.get("to", {}).items():
                if other not in coupling:
                    raise ExtractError(f"net {net}: the cell at {label} couples to {other}, which the row "
                                       f"does not couple to")
                coupling[other] -= farad
        ground = whole - sum(entry["total"] for entry in cells.values()) - sum(coupling.values())
        if not ground > 0:
            raise ExtractError(f"net {net}: the cells' netlists hold "
                           f"{sum(entry['total'] for entry in cells.values()) * 1e15:.3f} fF of the "
                               f"net's {whole * 1e15:.3f} fF, which leaves the spine no ground capacitance")
        cuts[net] = _cut(net, labels, node_of[net], resistors, res["terminals"])
        cuts[net].update(whole_farad=whole, cells_farad=cells, coupling_farad=coupling, ground_total=ground)

    return {net: _network(cuts[net], cuts, rnodes) for net in nets}


def _cut(net, labels, nodes, resistors, terminals):
    """Spine nodes between the net's labels, and the in-cell resistance off each tap label."""
    own = [(first, second, ohm) for first, second, ohm in resistors if first in nodes]
    boundary = set(labels)
    spine, stubs = set(boundary), {label: set() for label in labels}
    rest = nodes - boundary
    inner = [(first, second, ohm) for first, second, ohm in own if first in rest and second in rest]
    for part in _components(rest, inner):
        touched = {label for first, second, _ in own for label, other in ((first, second), (second, first))
                   if label in boundary and other in part}
        if len(touched) >= 2 or len(labels) == 1:
            spine |= part
        elif len(touched) == 1:
            stubs[touched.pop()] |= part
        else:
            raise ExtractError(f"net {net}: node {sorted(part)[0]} joins no label")

    in_cell = {}
    for label in labels[1:]:
        stub = stubs[label]
        if not stub:
            continue
        found = sorted(stub & terminals)
        if not found:
            raise ExtractError(f"net {net}: no device terminal hangs off {label}")
        wires = [(a, b, ohm) for a, b, ohm in own if a in stub | {label} and b in stub | {label}]
        in_cell[label] = max(_nodal(wires, label, terminal, net) for terminal in found)
    wires = [(first, second, ohm) for first, second, ohm in own if first in spine and second in spine]
    return {"net": net, "labels": list(labels), "spine": spine, "resistors": wires, "in_cell_ohm": in_cell}


def _weights(cut, rnodes):
    """Share of the spine's length at each node: half of each wire's run along the row."""
    weight = {name: 0.0 for name in cut["spine"]}
    for first, second, _ in cut["resistors"]:
        run = abs(rnodes[first][1] - rnodes[second][1])
        weight[first] += run / 2
        weight[second] += run / 2
    total = sum(weight.values())
    if not total > 0:
        raise ExtractError(f"net {cut['net']}: its spine has no length along the row")
    return {name: value / total for name, value in weight.items()}


def _network(cut, cuts, rnodes):
    """The spine part of one net as a network driven at its first label."""
    labels = cut["labels"]
    weight = _weights(cut, rnodes)
    network = Network(spice_name(labels[0]))
    for first, second, ohm in cut["resistors"]:
        network.resistor(spice_name(first), spice_name(second), ohm)
    for name in sorted(weight):
        network.capacitor(spice_name(name), cut["ground_total"] * weight[name])
    couplings = []
    for other, farad in sorted(cut["coupling_farad"].items()):
        targets = [name for name, share in _weights(cuts[other], rnodes).items() if share > 0]
        for name in sorted(weight):
            if weight[name] == 0:
                continue
            x, y = rnodes[name][1:]
            nearest = min(targets, key=lambda target: (abs(rnodes[target][1] - x), abs(rnodes[target][2] - y), target))
            network.capacitor(spice_name(name), farad * weight[name], spice_name(nearest))
            couplings.append((spice_name(name), other, spice_name(nearest), farad * weight[name]))
    for label in labels:
        network.tap(label, spice_name(label))
    ohm = _nodal(cut["resistors"], labels[0], labels[-1], cut["net"]) if len(labels) > 1 else None
    spine_farad = cut["ground_total"] + sum(cut["coupling_farad"].values())
    return {"net": cut["net"], "network": network, "resistance_ohm": ohm, "total_farad": spine_farad,
            "ground_farad": cut["ground_total"], "coupling_farad": dict(cut["coupling_farad"]),
            "couplings": couplings, "in_cell_ohm": cut["in_cell_ohm"], "whole_farad": cut["whole_farad"],
            "cells_farad": sum(entry["total"] for entry in cut["cells_farad"].values())}


def subcircuit(networks, name, title):
    """Drawn nets of one row as one subcircuit: each net's labels are its ports, in order.

    A coupling capacitor is written once, from the earlier of its two nets.
    """
    order = list(networks)
    home = {}
    for net, entry in networks.items():
        for node in entry["network"].nodes:
            home[node] = net
    ports = [node for entry in networks.values() for node in entry["network"].taps.values()]
    lines = [f"* {title}", f".subckt {name} {' '.join(ports)}"]
    count = {"r": 0, "c": 0}
    for net, entry in networks.items():
        lines.append(f"* net {net}")
        for first, second, ohm in entry["network"].resistors:
            count["r"] += 1
            lines.append(f"r{count['r']} {first} {second} {ohm:.9g}")
        for node, other, farad in entry["network"].capacitors:
            if other != "0":
                if other not in home:
                    raise ExtractError(f"net {net}: coupling to {other}, which is on no drawn net")
                if order.index(home[other]) < order.index(net):
                    continue
            count["c"] += 1
            lines.append(f"c{count['c']} {node} {other} {farad:.9e}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
