# ------------------------------------------------------------------------------
# reduce.py  admittance moments, pi models and tap metrics
# ------------------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy

from .network import GROUND, Network, NetworkError, Union, moments
from .wire import POLE_SLEW



class ReduceError(Exception):
    pass


# ------------------------------------------------------------------------------
# network files
# ------------------------------------------------------------------------------

ELEMENT = re.compile(r"^([rc])\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)\s*$", re.I)


def read_subcircuit(path, name="spine"):
    """Each net of a written row subcircuit as a network driven at its first port."""
    path = Path(path)
    if not path.is_file():
        raise ReduceError(f"network file not found: {path}")
    ports, resistors, capacitors, inside = None, [], [], False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            if len(words) < 3 or words[1] != name:
                raise ReduceError(f"{path}:{number}: subcircuit {words[1:2]} is not {name}")
            ports, inside = words[2:], True
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        match = ELEMENT.match(line.strip())
        if not inside or not match:
            raise ReduceError(f"{path}:{number}: unparsed line {line!r}")
        kind, first, second, value = match.groups()
        (resistors if kind.lower() == "r" else capacitors).append((first, second, float(value)))
    if ports is None:
        raise ReduceError(f"{path} holds no subcircuit {name}")

    # nets: the resistor-joined parts, each driven at its first port
    union = Union()
    for first, second, _ in resistors:
        union.join(first, second)
    root = union.find
    nets = {}
    for port in ports:
        nets.setdefault(root(port), port)
    networks = {}
    for part, source in nets.items():
        network = Network(source)
        for first, second, ohm in resistors:
            if root(first) == part:
                network.resistor(first, second, ohm)
        for node, other, farad in capacitors:
            if root(node) == part or (other != GROUND and root(other) == part):
                network.capacitor(node, farad, other)
        for port in ports:
            if root(port) == part:
                network.tap(port, port)
        networks[source] = network
    return networks


# ------------------------------------------------------------------------------
# moments
# ------------------------------------------------------------------------------

def admittance(network, miller):
    """y1, y2 and y3 of the driving-point admittance, couplings grounded at the Miller factor."""
    try:
        first, second = moments(network, 2, miller)
        grounded = _grounded(network, miller)
    except NetworkError as error:
        raise ReduceError(f"net {network.source}: {error}") from None
    y1 = sum(grounded.values())
    y2 = -sum(farad * first[node] for node, farad in grounded.items())
    y3 = sum(farad * second[node] for node, farad in grounded.items())
    return y1, y2, y3


def _grounded(network, miller):
    """Capacitance to ground of each node as the source sees it; a floating capacitor inside the net draws
    no current from the source, so it is left out."""
    nodes = set(network.nodes)
    grounded = {}
    for node, other, farad in network.capacitors:
        if node not in nodes:
            node, other = other, node
        if node not in nodes:
            continue
        if other == GROUND:
            grounded[node] = grounded.get(node, 0.0) + farad
        elif other not in nodes:
            grounded[node] = grounded.get(node, 0.0) + miller * farad
    return grounded


def pi_model(network, miller):
    """O'Brien and Savarino's pi model: near capacitance, resistance and far capacitance, in F, ohm and F."""
    y1, y2, y3 = admittance(network, miller)
    if not (y2 < 0 and y3 > 0):
        raise ReduceError(f"net {network.source}: its moments give no pi model (y2 {y2:.4g}, y3 {y3:.4g})")
    far = y2 ** 2 / y3
    ohm = -y3 ** 2 / y2 ** 3
    near = y1 - far
    if not ohm > 0:
        raise ReduceError(f"net {network.source}: its pi model has a resistance of {ohm:.4g} ohm")
    if not near > 0:
        raise ReduceError(f"net {network.source}: its pi model has a near capacitance of {near:.4g} F")
    return {"near_farad": near, "ohm": ohm, "far_farad": far}


# ------------------------------------------------------------------------------
# tap metrics
# ------------------------------------------------------------------------------

def tap_metrics(network, miller, taps=None):
    """D2M delay and the two-moment 20-80% slew of a step at the source, at each named tap, in s, with the
    tap's first two moments."""
    try:
        first, second = moments(network, 2, miller)
    except NetworkError as error:
        raise ReduceError(f"net {network.source}: {error}") from None
    names = list(taps or network.taps)
    result = {}
    for name in names:
        if name not in network.taps:
            raise ReduceError(f"net {network.source} has no tap {name}")
        node = network.taps[name]
        m1, m2 = first.get(node, 0.0), second.get(node, 0.0)
        result[name] = {**d2m(m1, m2), "m1": m1, "m2": m2}
    return result


def d2m(m1, m2):
    """D2M delay, ln 2 m1^2 / sqrt(m2), and the slew of the response's spread, ln 4 sqrt(2 m2 - m1^2)."""
    if m1 == 0 and m2 == 0:
        return {"delay": 0.0, "slew": 0.0}
    if not (m1 > 0 and m2 > 0):
        raise ReduceError(f"moments m1 {m1:.4g} and m2 {m2:.4g} are not those of an RC response")
    spread = 2 * m2 - m1 ** 2
    if spread < 0:
        raise ReduceError(f"moments m1 {m1:.4g} and m2 {m2:.4g} give a negative variance")
    return {"delay": math.log(2) * m1 ** 2 / math.sqrt(m2), "slew": POLE_SLEW * math.sqrt(spread)}


def transfer(m1, m2):
    """Numerator a and denominator b1, b2 of the transfer (1 + a s) / (1 + b1 s + b2 s^2) that holds a
    tap's first two moments: two poles (a = 0) where the tap lags its source like a far node,
    m2 <= m1^2, and one pole and one zero (b2 = 0) where it follows its source like a near node,
    m2 > m1^2, which two real poles cannot give."""
    if not (m1 >= 0 and m2 >= 0):
        raise ReduceError(f"moments m1 {m1:.4g} and m2 {m2:.4g} are not those of an RC transfer")
    if m2 <= m1 ** 2:
        return 0.0, m1, m1 ** 2 - m2
    pole = m2 / m1
    return pole - m1, pole, 0.0


def filtered_taps(times, wave, moments_list):
    """One waveform passed through the two-moment transfer of each tap, all taps a step at a time by the
    trapezoidal rule; one row of shares a tap."""
    terms = numpy.array([transfer(m1, m2) for m1, m2 in moments_list], dtype=float).reshape(-1, 3)
    zero, b1, b2 = terms[:, 0], terms[:, 1], terms[:, 2]
    through = b1 <= 0
    single = ~through & (b2 <= 1e-9 * b1 ** 2)
    b1 = numpy.where(through, 1.0, b1)
    b2 = numpy.where(single | through, 1.0, b2)
    out = numpy.empty((len(terms), len(times)))
    out[:, 0] = wave[0]
    level = numpy.full(len(terms), float(wave[0]))
    slope = numpy.zeros(len(terms))
    for index in range(1, len(times)):
        step = times[index] - times[index - 1]
        source = 0.5 * (wave[index - 1] + wave[index])

        # one pole: b1 x' = u - x, and the output x + a x'
        one = (level * (1 - step / (2 * b1)) + step / b1 * source) / (1 + step / (2 * b1))

        # two poles: x' = v, b2 v' = u - x - b1 v
        m12, m21, m22 = -step / 2, step / (2 * b2), 1 + step * b1 / (2 * b2)
        right1 = level + step / 2 * slope
        right2 = slope - step / (2 * b2) * (level + b1 * slope) + step * source / b2
        determinant = m22 - m12 * m21
        two, slope = (m22 * right1 - m12 * right2) / determinant, (right2 - m21 * right1) / determinant

        level = numpy.where(single, one, two)
        out[:, index] = numpy.where(single, level + zero * (wave[index] - level) / b1, level)
        out[through, index] = wave[index]
    return out


def crossing_time(times, wave, share):
    """First time a rising waveform of shares of the swing reaches a share, by linear interpolation."""
    for index in range(1, len(times)):
        if wave[index] >= share > wave[index - 1] or (wave[index] >= share and index == 1):
            fraction = (share - wave[index - 1]) / (wave[index] - wave[index - 1])
            return times[index - 1] + fraction * (times[index] - times[index - 1])
    raise ReduceError(f"the waveform never reaches {share:g} of its swing")
