# ------------------------------------------------------------------------------
# network.py  RC networks, ladders and Elmore delay
# ------------------------------------------------------------------------------

import re

import numpy

GROUND   = "0"
LADDERS  = ("pi", "T", "L")
NODE     = re.compile(r"^[A-Za-z_][^\s=(),]*$")


class NetworkError(Exception):
    pass


# ------------------------------------------------------------------------------
# network
# ------------------------------------------------------------------------------

class Network:
    """Resistors and capacitors between named nodes, driven at its source node."""

    def __init__(self, source="in"):
        self.source     = self._node(source)
        self.resistors  = []
        self.capacitors = []
        self.taps       = {}

    @staticmethod
    def _node(name):
        if name != GROUND and not NODE.match(str(name)):
            raise NetworkError(f"node name {name!r} is not a SPICE node name")
        return str(name)

    def resistor(self, first, second, ohm):
        if not ohm > 0:
            raise NetworkError(f"resistor {first}-{second} must be positive, got {ohm} ohm")
        if GROUND in (first, second) or first == second:
            raise NetworkError(f"resistor {first}-{second} must join two nodes of the net")
        self.resistors.append((self._node(first), self._node(second), float(ohm)))

    def capacitor(self, node, farad, other=GROUND):
        if not farad >= 0:
            raise NetworkError(f"capacitor at {node} must not be negative, got {farad} F")
        if farad > 0:
            self.capacitors.append((self._node(node), self._node(other), float(farad)))

    def tap(self, name, node):
        self.taps[name] = self._node(node)

    @property
    def nodes(self):
        """Nodes joined to the source through resistors, source first."""
        seen, order, adjacent = {self.source}, [self.source], self._adjacent()
        for node in order:
            for other, _ in adjacent.get(node, ()):
                if other not in seen:
                    seen.add(other)
                    order.append(other)
        return order

    def _adjacent(self):
        adjacent = {}
        for first, second, ohm in self.resistors:
            adjacent.setdefault(first, []).append((second, ohm))
            adjacent.setdefault(second, []).append((first, ohm))
        return adjacent

    def total_capacitance(self):
        return sum(farad for _, _, farad in self.capacitors)

    def total_resistance(self):
        return sum(ohm for _, _, ohm in self.resistors)

    # --------------------------------------------------------------------------
    # SPICE
    # --------------------------------------------------------------------------

    def subcircuit(self, name, title=None):
        """The network as a subcircuit, ports source then taps, ground global."""
        ports = [self.source] + [node for node in self.taps.values() if node != self.source]
        lines = [f"* {title}"] if title else []
        lines.append(f".subckt {name} {' '.join(ports)}")
        for index, (first, second, ohm) in enumerate(self.resistors, 1):
            lines.append(f"r{index} {first} {second} {ohm:.9g}")
        for index, (node, other, farad) in enumerate(self.capacitors, 1):
            lines.append(f"c{index} {node} {other} {farad:.9e}")
        lines.append(f".ends {name}")
        return "\n".join(lines) + "\n"


class Union:
    """Disjoint sets of node names, joined by resistors."""

    def __init__(self):
        self.parent = {}

    def find(self, name):
        self.parent.setdefault(name, name)
        while self.parent[name] != name:
            self.parent[name] = self.parent[self.parent[name]]
            name = self.parent[name]
        return name

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


# ------------------------------------------------------------------------------
# ladders
# ------------------------------------------------------------------------------

def add_line(network, start, end, kind, sections, ohm, farad):
    """A uniform line from start to end as n pi, T or L sections."""
    if kind not in LADDERS:
        raise NetworkError(f"unknown ladder {kind!r}; known: {', '.join(LADDERS)}")
    if not isinstance(sections, int) or sections < 1:
        raise NetworkError(f"a ladder needs at least one section, got {sections!r}")
    step_ohm, step_farad = ohm / sections, farad / sections
    left = start
    for index in range(1, sections + 1):
        right = end if index == sections else f"{end}_{index}"
        if kind == "pi":
            network.capacitor(left, step_farad / 2)
            network.resistor(left, right, step_ohm)
            network.capacitor(right, step_farad / 2)
        elif kind == "T":
            middle = f"{end}_{index}m"
            network.resistor(left, middle, step_ohm / 2)
            network.capacitor(middle, step_farad)
            network.resistor(middle, right, step_ohm / 2)
        else:
            network.resistor(left, right, step_ohm)
            network.capacitor(right, step_farad)
        left = right
    return network


def line(kind, sections, ohm, farad, source="in", end="out"):
    """A uniform line of total R and C, with its far end as the tap."""
    network = Network(source)
    add_line(network, source, end, kind, sections, ohm, farad)
    network.tap(end, end)
    return network


# ------------------------------------------------------------------------------
# Elmore delay
# ------------------------------------------------------------------------------

def _tree(network):
    """Parent, resistance to parent and children of each node, if the net is a tree."""
    nodes = network.nodes
    if len(network.resistors) != len(nodes) - 1 or any(
            first not in nodes or second not in nodes for first, second, _ in network.resistors):
        raise NetworkError("the network is not a tree from its source; use nodal analysis")
    parent, upstream, children, order = {network.source: None}, {}, {}, [network.source]
    adjacent = network._adjacent()
    for node in order:
        for other, ohm in adjacent.get(node, ()):
            if other not in parent:
                parent[other], upstream[other] = node, ohm
                children.setdefault(node, []).append(other)
                order.append(other)
    return parent, upstream, children, order


def _grounded(network, miller=None):
    """Capacitance to ground of each node, couplings to other nets grounded at the Miller factor."""
    nodes = set(network.nodes)
    grounded, floating = {}, []
    for node, other, farad in network.capacitors:
        if node not in nodes and other not in nodes:
            continue
        if node not in nodes:
            node, other = other, node
        if other == GROUND:
            grounded[node] = grounded.get(node, 0.0) + farad
        elif other in nodes:
            floating.append((node, other, farad))
        elif miller is None:
            raise NetworkError(f"capacitor {node}-{other} couples to another net; give a Miller factor")
        else:
            grounded[node] = grounded.get(node, 0.0) + miller * farad
    return grounded, floating


def elmore_per_resistor(network, miller=None):
    """Each resistor times the capacitance downstream of it, summed along the path."""
    parent, upstream, children, order = _tree(network)
    grounded, floating = _grounded(network, miller)
    if floating:
        raise NetworkError("a capacitor joins two nodes of the net; use nodal analysis")
    downstream = {}
    for node in reversed(order):
        downstream[node] = grounded.get(node, 0.0) + sum(downstream[child] for child in children.get(node, ()))
    delay = {network.source: 0.0}
    for node in order[1:]:
        delay[node] = delay[parent[node]] + upstream[node] * downstream[node]
    return delay


def elmore_per_capacitor(network, miller=None):
    """Each capacitance times the resistance its path shares with the observed node's."""
    parent, upstream, children, order = _tree(network)
    grounded, floating = _grounded(network, miller)
    if floating:
        raise NetworkError("a capacitor joins two nodes of the net; use nodal analysis")
    paths = {network.source: []}
    for node in order[1:]:
        paths[node] = paths[parent[node]] + [node]
    delay = {}
    for observed in order:
        on_path = set(paths[observed])
        delay[observed] = sum(farad * sum(upstream[step] for step in paths[node] if step in on_path)
                              for node, farad in grounded.items())
    return delay


def moments(network, count=1, miller=None):
    """Voltage moments m1..m_count of every node for a unit step at the source, by G m(k) = C m(k-1)."""
    nodes = network.nodes[1:]
    if not nodes:
        raise NetworkError("the network has no node beyond its source")
    index, conductance = _conductance(network, nodes)
    size = len(nodes)
    capacitance = numpy.zeros((size, size))
    grounded, floating = _grounded(network, miller)
    for node, farad in grounded.items():
        if node in index:
            capacitance[index[node], index[node]] += farad
    for node, other, farad in floating:
        for first, second in ((node, other), (other, node)):
            if first in index:
                capacitance[index[first], index[first]] += farad
                if second in index:
                    capacitance[index[first], index[second]] -= farad
    previous, result = numpy.ones(size), []
    for _ in range(count):
        previous = numpy.linalg.solve(conductance, capacitance @ previous)
        result.append({network.source: 0.0, **{node: float(previous[index[node]]) for node in nodes}})
    return result


def _conductance(network, nodes):
    index = {node: position for position, node in enumerate(nodes)}
    conductance = numpy.zeros((len(nodes), len(nodes)))
    for first, second, ohm in network.resistors:
        for node, other in ((first, second), (second, first)):
            if node in index:
                conductance[index[node], index[node]] += 1 / ohm
                if other in index:
                    conductance[index[node], index[other]] -= 1 / ohm
    if numpy.linalg.matrix_rank(conductance) < len(nodes):
        raise NetworkError("the conductance matrix is singular; a node floats")
    return index, conductance


def resistance(network, node):
    """Resistance from the source to a node, by nodal analysis with the source grounded."""
    nodes = network.nodes[1:]
    if node not in nodes:
        raise NetworkError(f"node {node} is not joined to the source {network.source} through resistors")
    index, conductance = _conductance(network, nodes)
    current = numpy.zeros(len(nodes))
    current[index[node]] = 1.0
    return float(numpy.linalg.solve(conductance, current)[index[node]])


def elmore_nodal(network, miller=None):
    """Elmore delay of every node by nodal analysis, loops allowed."""
    return moments(network, 1, miller)[0]
