# ------------------------------------------------------------------------------
# test_reduce.py  admittance moments, pi model and D2M
# ------------------------------------------------------------------------------

import math

import pytest
from conftest import CASES, ngspice_batch
from test_network import looped

from udspine import network, reduce
from udspine.reduce import ReduceError

OHM, FARAD = 1000.0, 1e-12


# ------------------------------------------------------------------------------
# pi model
# ------------------------------------------------------------------------------

def test_pi_model_of_a_distributed_line():
    # y1 = C, y2 = -RC^2/3, y3 = 2R^2C^3/15: C1 = C/6, R = 12R/25, C2 = 5C/6
    line = network.line("pi", 200, OHM, FARAD)
    pi = reduce.pi_model(line, 1.0)
    assert pi["near_farad"] == pytest.approx(FARAD / 6, rel=5e-3)
    assert pi["ohm"] == pytest.approx(12 * OHM / 25, rel=5e-3)
    assert pi["far_farad"] == pytest.approx(5 * FARAD / 6, rel=5e-3)
    y1, y2, y3 = reduce.admittance(line, 1.0)
    assert (y1, y2, y3) == (pytest.approx(FARAD), pytest.approx(-OHM * FARAD ** 2 / 3, rel=1e-3),
                            pytest.approx(2 * OHM ** 2 * FARAD ** 3 / 15, rel=1e-3))


def test_one_section_is_its_own_pi_model():
    net = network.Network("in")
    net.capacitor("in", 0.2e-12)
    net.resistor("in", "out", 500.0)
    net.capacitor("out", 0.3e-12)
    pi = reduce.pi_model(net, 1.0)
    assert (pi["near_farad"], pi["ohm"], pi["far_farad"]) == (
        pytest.approx(0.2e-12), pytest.approx(500.0), pytest.approx(0.3e-12))


def test_miller_factor_scales_the_coupling():
    net = network.Network("in")
    net.resistor("in", "out", 500.0)
    net.capacitor("out", 0.1e-12)
    net.capacitor("out", 0.1e-12, "other")
    assert reduce.admittance(net, 0.0)[0] == pytest.approx(0.1e-12)
    assert reduce.admittance(net, 2.0)[0] == pytest.approx(0.3e-12)


@pytest.mark.parametrize("moments, message", [
    ((1e-12, -1e-27, 1e-43), "near capacitance"),
    ((1e-12, 1e-27, 1e-40), "no pi model"),
    ((1e-12, -1e-27, -1e-40), "no pi model"),
])
def test_pi_model_that_cannot_stand_fails_with_the_net(monkeypatch, moments, message):
    monkeypatch.setattr(reduce, "admittance", lambda net, miller: moments)
    with pytest.raises(ReduceError, match=f"net in: .*{message}|net in: its pi model has a {message}"):
        reduce.pi_model(network.line("pi", 2, OHM, FARAD), 1.0)


# ------------------------------------------------------------------------------
# D2M and slew
# ------------------------------------------------------------------------------

def test_d2m_of_one_section_is_exact():
    net = network.Network("in")
    net.resistor("in", "out", OHM)
    net.capacitor("out", FARAD)
    net.tap("out", "out")
    found = reduce.tap_metrics(net, 1.0)["out"]
    assert found["delay"] == pytest.approx(math.log(2) * OHM * FARAD, rel=1e-12)
    assert found["slew"] == pytest.approx(math.log(4) * OHM * FARAD, rel=1e-12)


def test_missing_tap_fails():
    net = network.line("pi", 2, OHM, FARAD)
    net.tap("out", "out")
    with pytest.raises(ReduceError, match="net in has no tap tap9"):
        reduce.tap_metrics(net, 1.0, ["tap9"])


@pytest.mark.parametrize("m1, m2", [(-1e-9, 1e-18), (1e-9, -1e-18), (2e-9, 1e-18)])
def test_moments_of_no_rc_response_fail(m1, m2):
    with pytest.raises(ReduceError):
        reduce.d2m(m1, m2)


# ------------------------------------------------------------------------------
# network file
# ------------------------------------------------------------------------------

def test_written_network_file(tmp_path):
    path = tmp_path / "network.sp"
    path.write_text("* two nets\n.subckt spine driver tap1 north\nr1 driver tap1 10\nc1 tap1 0 1e-15\n"
                    "r2 north north1 5\nc2 tap1 north1 2e-15\nc3 north1 0 1e-15\n.ends spine\n")
    nets = reduce.read_subcircuit(path)
    assert set(nets) == {"driver", "north"}
    assert list(nets["driver"].taps) == ["driver", "tap1"]
    assert reduce.admittance(nets["driver"], 2.0)[0] == pytest.approx(5e-15)


@pytest.mark.parametrize("text, message", [
    (".subckt spine driver tap1\nr1 driver tap1 1O\n.ends\n", "unparsed line"),
    (".subckt other driver\n.ends\n", "is not spine"),
    ("* nothing\n", "holds no subcircuit spine"),
])
def test_garbled_network_file_fails(tmp_path, text, message):
    path = tmp_path / "network.sp"
    path.write_text(text)
    with pytest.raises(ReduceError, match=message):
        reduce.read_subcircuit(path)


def test_missing_network_file_fails(tmp_path):
    with pytest.raises(ReduceError, match="not found"):
        reduce.read_subcircuit(tmp_path / "network.sp")


# ------------------------------------------------------------------------------
# admittance against ngspice
# ------------------------------------------------------------------------------

FREQUENCIES = (1e3, 3e3, 1e4)


@pytest.mark.spice
def test_looped_admittance_against_ngspice(tmp_path):
    """Re Y = -y2 w^2 and Im Y = y1 w - y3 w^3 at frequencies where the next terms vanish."""
    net = looped()
    for node in ("n1", "n2", "n3", "n4", "n5"):
        net.tap(node, node)
    y1, y2, y3 = reduce.admittance(net, 0.0)
    ports = " ".join([net.source, *net.taps.values()])
    deck = (CASES / "admittance_ac.sp").read_text().format(
        subcircuit=net.subcircuit("looped"), ports=ports, frequencies=" ".join(f"{f:g}" for f in FREQUENCIES))
    lines, tail = ngspice_batch(tmp_path, deck, timeout=60)
    measured = {}
    for text in lines:
        words = text.split()
        if len(words) == 4 and words[0] == "admittance":
            measured[float(words[1])] = (float(words[2]), float(words[3]))
    assert set(measured) == set(FREQUENCIES), tail
    for frequency, (real, imaginary) in measured.items():
        omega = 2 * math.pi * frequency
        assert real == pytest.approx(-y2 * omega ** 2, rel=1e-3), frequency
        assert imaginary == pytest.approx(y1 * omega - y3 * omega ** 3, rel=1e-6), frequency


# ------------------------------------------------------------------------------
# tap transfer
# ------------------------------------------------------------------------------

def test_one_pole_transfer_of_a_step():
    times = [index * 1e-3 for index in range(20001)]
    step = [0.0] + [1.0] * 20000
    tap = reduce.filtered_taps(times, step, [(2.0, 4.0)])[0]
    assert reduce.crossing_time(times, tap, 0.5) == pytest.approx(2.0 * math.log(2), rel=1e-3)


@pytest.mark.parametrize("m2", [1.5, 6.0], ids=["two poles", "pole and zero"])
def test_transfer_keeps_the_first_moment(m2):
    # a slow ramp through any RC transfer comes out delayed by its first moment
    times = [index * 1e-2 for index in range(20001)]
    ramp = [min(time / 100.0, 1.0) for time in times]
    tap = reduce.filtered_taps(times, ramp, [(1.5, m2)])[0]
    delay = reduce.crossing_time(times, tap, 0.5) - reduce.crossing_time(times, ramp, 0.5)
    assert delay == pytest.approx(1.5, rel=1e-2)


def test_near_tap_transfer_is_a_pole_and_a_zero():
    # m2 > m1^2: a step jumps at once to 1 - m1^2 / m2 = 0.75, then creeps with the pole m2 / m1 = 4,
    # so 0.75 + 0.25 (1 - exp(-t / 4)) reaches 0.875 at t = 4 ln 2
    assert reduce.transfer(1.0, 4.0) == pytest.approx((3.0, 4.0, 0.0))
    times = [index * 1e-3 for index in range(40001)]
    step = [0.0] + [1.0] * 40000
    tap = reduce.filtered_taps(times, step, [(1.0, 4.0)])[0]
    assert tap[1] == pytest.approx(0.75, abs=1e-3)
    assert reduce.crossing_time(times, tap, 0.875) == pytest.approx(4 * math.log(2), rel=1e-3)


@pytest.mark.parametrize("m1, m2, expected", [(2.0, 3.0, (0.0, 2.0, 1.0)), (2.0, 4.0, (0.0, 2.0, 0.0)),
                                              (2.0, 4.4, (0.2, 2.2, 0.0))])
def test_transfer_either_side_of_one_pole(m1, m2, expected):
    assert reduce.transfer(m1, m2) == pytest.approx(expected)


@pytest.mark.parametrize("m1, m2", [(-1.0, 1.0), (1.0, -1.0), (float("nan"), 1.0)])
def test_transfer_of_garbled_moments_fails(m1, m2):
    with pytest.raises(ReduceError, match="not those of an RC transfer"):
        reduce.transfer(m1, m2)


def test_crossing_never_reached_fails():
    with pytest.raises(ReduceError, match="never reaches 0.9"):
        reduce.crossing_time([0.0, 1.0], [0.0, 0.5], 0.9)
