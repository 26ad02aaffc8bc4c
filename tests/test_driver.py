# ------------------------------------------------------------------------------
# test_driver.py  ramp-plus-resistance fit and effective capacitance
# ------------------------------------------------------------------------------

import math

import jinja2
import pytest
from conftest import CASES, ROOT, measures, ngspice_batch

from udspine import driver, reduce
from udspine.bench import Levels
from udspine.driver import DriverError

SHARES = [0.2, 0.5, 0.8]


def test_ramp_into_rc_by_hand():
    # a step into RC crosses half the swing at ln 2 tau, a ramp with no RC at half its duration
    assert driver.crossing(0.5, 0.0, 1.0) == pytest.approx(math.log(2), rel=1e-9)
    assert driver.crossing(0.5, 2.0, 1e-12) == pytest.approx(1.0, rel=1e-6)


def test_fit_recovers_a_written_point():
    start, duration, tau = 0.03, 0.1, 0.05
    times = [start + driver.crossing(share, duration, tau) for share in SHARES]
    fitted = driver.fit_point(times, SHARES, tau)
    assert fitted["start"] == pytest.approx(start, rel=1e-6)
    assert fitted["duration"] == pytest.approx(duration, rel=1e-6)


def test_fit_refuses_a_spread_below_the_resistance_alone():
    tau = 0.05
    times = [driver.crossing(share, 0.0, tau) * 0.9 for share in SHARES]
    with pytest.raises(DriverError, match="shorter than its resistance gives alone"):
        driver.fit_point(times, SHARES, tau)
    with pytest.raises(DriverError, match="not in order"):
        driver.fit_point(times[::-1], SHARES, tau)


def test_pi_response_by_hand():
    model = {"ohm": 200.0, "duration": 0.05}
    assert driver.pi_response(model, 0.05, 1e-3, 0.1, 0.5) == pytest.approx(1.0, abs=1e-3)
    assert driver.pi_response(model, 0.05, 1e5, 0.1, 0.5) < 0.05


@pytest.fixture(scope="module")
def clkbuf():
    return driver.DriverModel(driver.characterise(str(ROOT), "tt", "sky130_fd_sc_hd__clkbuf_8"))


@pytest.mark.spice
def test_fit_reproduces_its_training_points(clkbuf):
    for (edge, slew, load), point in clkbuf.points.items():
        model = clkbuf.at(edge, slew, load)
        tau = model["ohm"] * (load + model["self_pf"]) * 1e-3
        times = [model["start"] + driver.crossing(share, model["duration"], tau) for share in clkbuf.shares[edge]]
        measured = point["times_ns"]
        assert times[1] == pytest.approx(measured[1], rel=0.01), (edge, slew, load)
        assert times[2] - times[0] == pytest.approx(measured[2] - measured[0], rel=0.01), (edge, slew, load)


@pytest.mark.spice
def test_effective_capacitance_of_a_lumped_and_a_shielded_pi(clkbuf):
    lumped = clkbuf.effective("rise", 0.065, 0.005, 1e-3, 0.02)
    assert lumped == pytest.approx(0.025, rel=1e-3)
    shielded = clkbuf.effective("rise", 0.065, 0.005, 5000.0, 0.02)
    assert 0.005 < shielded < 0.015


@pytest.mark.spice
def test_effective_capacitance_grows_with_the_crossing(clkbuf):
    # the far capacitor lags the pin, so the later the crossing the more of it the pin has charged
    lower, middle, upper = (clkbuf.effective("fall", 0.065, 0.005, 1000.0, 0.05, share)
                            for share in clkbuf.shares["fall"])
    assert 0.005 < lower < middle < upper < 0.055
    assert middle == clkbuf.effective("fall", 0.065, 0.005, 1000.0, 0.05)
    lumped = [clkbuf.effective("fall", 0.065, 0.005, 1e-3, 0.05, share) for share in clkbuf.shares["fall"]]
    assert lumped == pytest.approx([0.055] * 3, rel=1e-3)


@pytest.mark.spice
def test_effective_capacitance_stopped_by_its_count_fails(clkbuf, monkeypatch):
    monkeypatch.setattr(driver, "CEFF_COUNT", 1)
    with pytest.raises(DriverError, match="did not settle within 1 iterations"):
        clkbuf.effective("rise", 0.065, 0.005, 500.0, 0.1)


@pytest.mark.spice
@pytest.mark.parametrize("slew, load, message", [(0.065, 0.61, "load 0.61 pF lies outside"),
                                                 (1.6, 0.01, "input slew 1.6 ns lies outside")])
def test_point_outside_the_fit_fails(clkbuf, slew, load, message):
    with pytest.raises(DriverError, match=message):
        clkbuf.at("rise", slew, load)


def test_pin_wave_of_a_lumped_load_is_the_ramp_into_rc():
    model = {"ohm": 500.0, "duration": 0.1}
    times, wave = driver.pin_wave(model, 0.1, 1e-6, 1e-9)
    tau = 500.0 * 0.1 * 1e-3
    for share in (0.2, 0.5, 0.8):
        found = next(time for time, value in zip(times, wave) if value >= share)
        assert found == pytest.approx(driver.crossing(share, 0.1, tau), abs=2 * times[1])


# ------------------------------------------------------------------------------
# pin slew into a strongly shielded pi against the driver cell
# ------------------------------------------------------------------------------

@pytest.mark.spice
@pytest.mark.xfail(strict=True, reason=(
    "review P5: into C near 10 fF, R 2 kohm, C far 100 fF the ramp behind the tail's resistance gives "
    "clkbuf_8's rising pin slew about 30% slow"))
def test_pin_slew_into_a_shielded_pi(clkbuf, kit, tmp_path):
    near_pf, ohm, far_pf, slew_ns = 0.01, 2000.0, 0.1, 0.065
    lower, _, upper = clkbuf.shares["rise"]
    source = jinja2.Template((CASES / "driver_pi.sp").read_text(), undefined=jinja2.StrictUndefined,
                             keep_trailing_newline=True)
    levels = Levels.of(kit)
    deck = source.render(model_file=kit.model_file, section=kit.model_section, netlist=kit.netlist_path(clkbuf.cell),
                         temp=kit.temp, vdd=kit.vdd, cell=clkbuf.cell, ramp_ns=levels.ramp_ns(slew_ns, True),
                         near_farad=near_pf * 1e-12, ohm=ohm, far_farad=far_pf * 1e-12,
                         low=lower * kit.vdd, high=upper * kit.vdd)
    lines, tail = ngspice_batch(tmp_path, deck)
    found = measures(lines, ("pin_slew",), 1e12)
    assert "pin_slew" in found, tail
    ceff = clkbuf.effective("rise", slew_ns, near_pf, ohm, far_pf, upper)
    point = clkbuf.at("rise", slew_ns, ceff)
    times, wave = driver.pin_wave(point, near_pf + point["self_pf"], ohm, far_pf)
    modelled = (reduce.crossing_time(times, wave, upper) - reduce.crossing_time(times, wave, lower)) * 1e3
    assert modelled == pytest.approx(found["pin_slew"], rel=0.05)
