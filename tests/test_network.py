# ------------------------------------------------------------------------------
# test_network.py  ladders and Elmore delay, by hand and in ngspice
# ------------------------------------------------------------------------------

import math

import pytest
from conftest import CASES, ngspice_batch

from udspine import network
from udspine.network import GROUND, Network, NetworkError

# Lecture 11, "Elmore Delay Calculation": R1 feeds C1; C4 hangs off R4 and C5 off R5
# beside the path R1, R2, R3 to C3. Values are unequal so that no term can stand in for another.
OHM   = {1: 100.0, 2: 220.0, 3: 470.0, 4: 1000.0, 5: 330.0}
FARAD = {1: 1.0e-15, 2: 2.2e-15, 3: 4.7e-15, 4: 3.3e-15, 5: 1.5e-15}


def lecture_tree():
    net = Network("in")
    for first, second, index in (("in", "n1", 1), ("n1", "n2", 2), ("n2", "n3", 3),
                                 ("n1", "n4", 4), ("n2", "n5", 5)):
        net.resistor(first, second, OHM[index])
    for index, farad in FARAD.items():
        net.capacitor(f"n{index}", farad)
    return net


def looped():
    """A tree with a second path from n1 to n3, so that n1, n2 and n3 form a loop."""
    net = lecture_tree()
    net.resistor("n1", "n3", 680.0)
    net.capacitor("n3", 0.8e-15, "n5")
    return net


# ------------------------------------------------------------------------------
# Elmore on a tree
# ------------------------------------------------------------------------------

def test_elmore_per_resistor_by_hand():
    r, c = OHM, FARAD
    hand = r[1] * sum(c.values()) + r[2] * (c[2] + c[3] + c[5]) + r[3] * c[3]
    assert network.elmore_per_resistor(lecture_tree())["n3"] == pytest.approx(hand, rel=1e-12)


def test_elmore_per_capacitor_by_hand():
    r, c = OHM, FARAD
    hand = (r[1] * c[1] + (r[1] + r[2]) * c[2] + (r[1] + r[2] + r[3]) * c[3]
            + r[1] * c[4] + (r[1] + r[2]) * c[5])
    assert network.elmore_per_capacitor(lecture_tree())["n3"] == pytest.approx(hand, rel=1e-12)


def test_three_ways_agree_on_a_tree():
    net = lecture_tree()
    per_resistor = network.elmore_per_resistor(net)
    per_capacitor = network.elmore_per_capacitor(net)
    nodal = network.elmore_nodal(net)
    for node in net.nodes[1:]:
        assert per_capacitor[node] == pytest.approx(per_resistor[node], rel=1e-9)
        assert nodal[node] == pytest.approx(per_resistor[node], rel=1e-9)


def test_tree_forms_refuse_a_loop():
    for method in (network.elmore_per_resistor, network.elmore_per_capacitor):
        with pytest.raises(NetworkError, match="not a tree"):
            method(looped())


def test_coupling_needs_a_miller_factor():
    net = lecture_tree()
    net.capacitor("n3", 1e-15, "aggressor")
    with pytest.raises(NetworkError, match="Miller factor"):
        network.elmore_nodal(net)
    quiet = network.elmore_nodal(net, miller=1.0)["n3"]
    assert network.elmore_nodal(net, miller=0.0)["n3"] < quiet < network.elmore_nodal(net, miller=2.0)["n3"]
    assert network.elmore_per_resistor(net, miller=2.0)["n3"] == pytest.approx(
        network.elmore_nodal(net, miller=2.0)["n3"], rel=1e-9)


def test_floating_node_fails():
    net = lecture_tree()
    net.resistor("x1", "x2", 10.0)
    net.capacitor("x2", 1e-15)
    assert "x1" not in net.nodes
    net = Network("in")
    with pytest.raises(NetworkError, match="no node"):
        network.elmore_nodal(net)


def test_bad_elements_fail():
    net = Network("in")
    with pytest.raises(NetworkError, match="positive"):
        net.resistor("in", "a", 0.0)
    with pytest.raises(NetworkError, match="two nodes"):
        net.resistor("in", GROUND, 1.0)
    with pytest.raises(NetworkError, match="negative"):
        net.capacitor("a", -1e-15)
    with pytest.raises(NetworkError, match="SPICE node name"):
        net.resistor("in", "a b", 1.0)


# ------------------------------------------------------------------------------
# ladders
# ------------------------------------------------------------------------------

OHM_LINE, FARAD_LINE = 1000.0, 1e-12


@pytest.mark.parametrize("kind", ["pi", "T"])
@pytest.mark.parametrize("sections", [1, 7])
def test_pi_and_t_elmore_is_half_rc(kind, sections):
    net = network.line(kind, sections, OHM_LINE, FARAD_LINE)
    assert net.total_resistance() == pytest.approx(OHM_LINE, rel=1e-12)
    assert net.total_capacitance() == pytest.approx(FARAD_LINE, rel=1e-12)
    assert network.elmore_nodal(net)["out"] == pytest.approx(OHM_LINE * FARAD_LINE / 2, rel=1e-9)


def test_l_ladder_differs_and_converges():
    half = OHM_LINE * FARAD_LINE / 2
    errors = [network.elmore_nodal(network.line("L", n, OHM_LINE, FARAD_LINE))["out"] / half - 1
              for n in (1, 2, 5, 10, 40)]
    assert errors[0] == pytest.approx(1.0, rel=1e-9)
    assert all(later < earlier for earlier, later in zip(errors, errors[1:]))
    assert 0 < errors[-1] < 0.05


def test_unknown_ladder_fails():
    with pytest.raises(NetworkError, match="unknown ladder"):
        network.line("Z", 3, OHM_LINE, FARAD_LINE)
    with pytest.raises(NetworkError, match="at least one section"):
        network.line("pi", 0, OHM_LINE, FARAD_LINE)


# ------------------------------------------------------------------------------
# nodal analysis against ngspice
# ------------------------------------------------------------------------------

FREQUENCY = 1e3


@pytest.mark.spice
def test_looped_network_against_ngspice(tmp_path):
    """Elmore delay is the low-frequency group delay, so -Im(v) / w at 1 kHz gives it."""
    net = looped()
    for node in ("n1", "n2", "n3", "n4", "n5"):
        net.tap(node, node)
    expected = network.elmore_nodal(net)
    ports = " ".join([net.source, *net.taps.values()])
    deck = (CASES / "elmore_ac.sp").read_text().format(
        subcircuit=net.subcircuit("looped"), ports=ports, frequency=FREQUENCY)
    lines, tail = ngspice_batch(tmp_path, deck, timeout=60)
    measured = {}
    for text in lines:
        words = text.split()
        if len(words) == 3 and words[0] == "elmore":
            measured[words[1]] = float(words[2])
    assert set(measured) == {"n1", "n2", "n3", "n4", "n5"}, tail
    for node, seconds in measured.items():
        assert seconds == pytest.approx(expected[node], rel=1e-4), node
    assert not math.isclose(expected["n3"], network.elmore_nodal(lecture_tree())["n3"], rel_tol=1e-3)
