# ------------------------------------------------------------------------------
# test_playback.py  playback limits and worst picks
# ------------------------------------------------------------------------------

import pytest
from conftest import ROOT, measures, ngspice_batch

from udspine import driver, layout, playback, reduce, spines
from udspine.checks.playback import PlaybackCheckError, judge, worst


@pytest.mark.parametrize("model, reference, passed", [
    (104.99, 100.0, True), (105.01, 100.0, False), (94.99, 100.0, False),
    (21.99, 20.0, True), (22.01, 20.0, False), (17.99, 20.0, False),
])
def test_five_percent_or_two_ps(model, reference, passed):
    assert judge(model, reference)[2] is passed


@pytest.mark.parametrize("model, reference", [(None, 10.0), (10.0, None), (10.0, 0.0), (10.0, -1.0)])
def test_missing_figure_fails(model, reference):
    with pytest.raises(PlaybackCheckError, match="missing or not positive"):
        judge(model, reference)


def row(node, error_ps, reference_ps):
    return {"node": node, "error_ps": error_ps, "reference_ps": reference_ps, "driver": "sky130_fd_sc_hd__buf_2",
            "spine": "s", "figure": "slew", "edge": "rise", "slew_ns": 0.065, "error_pct": 0.0, "passed": False}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_tap_in_both_orders(order):
    # 3 ps of a 2 ps allowance outweighs 4 ps of a 5 ps one
    rows = [row("tap1", 4.0, 100.0), row("tap2", -3.0, 20.0), row("tap3", 1.0, 10.0)][::order]
    assert worst(rows)["node"] == "tap2"


def test_no_point_fails():
    with pytest.raises(PlaybackCheckError, match="no point"):
        worst([])


# ------------------------------------------------------------------------------
# reduced model against the full network behind the same driver model
# ------------------------------------------------------------------------------

REDUCTION_AGREEMENT = 0.01
CLKBUF = "sky130_fd_sc_hd__clkbuf_8"


@pytest.mark.spice
def test_reduction_against_the_full_network(kit, tmp_path):
    """The pi model and two-moment taps against the whole extracted network with the same linear tap
    capacitors, behind the same ramp and resistance: the upper slew crossing of the falling edge at the
    driver pin, at a near tap (a pole and a zero) and at the far tap (two poles)."""
    described = playback.spine(kit, "met2", 64, CLKBUF)
    drawn = layout.SpineLayout(described, variant=kit.variant)
    result = spines.extract_layout(str(ROOT), "tt", drawn, kit)
    assert not result["refused"]
    fitted = driver.DriverModel(driver.characterise(str(ROOT), "tt", CLKBUF))
    farads = playback.tap_farads(kit, ROOT, described, True)
    _, used = playback.model(kit, ROOT, described, 0.33, fitted, farads, True)

    point = used["high_fall"]
    share = fitted.shares["fall"][2]
    level = kit.vdd * (1 - share)
    network_path = layout.spine_folder(ROOT, "tt", drawn) / "network.sp"
    network = reduce.read_subcircuit(network_path)["driver"]
    metrics = reduce.tap_metrics(playback.loaded(network, farads["fall"][2]), 1.0, ["tap7", "tap64"])
    assert metrics["tap7"]["m2"] > metrics["tap7"]["m1"] ** 2 and metrics["tap64"]["m2"] < metrics["tap64"]["m1"] ** 2
    ports = " ".join(network.taps.values())
    loads = "\n".join(f"ct{index} {node} 0 {farads['fall'][2]:.9e}"
                      for index, node in enumerate(network.taps.values()) if node != "driver")
    start = playback.REFERENCE + point["start"]
    nodes = ("driver", "tap7", "tap64")
    deck = "\n".join([
        "* full network behind the driver model",
        f'.include "{network_path}"',
        f"vramp ramp 0 pwl(0 {kit.vdd} {start:.6f}n {kit.vdd} {start + point['duration']:.6f}n 0 1 0)",
        f"rdriver ramp driver {point['ohm']:.9g}",
        f"cself driver 0 {point['self_pf'] * 1e-12:.9e}",
        f"xnet {ports} spine", loads,
        ".control", "tran 1p 8n"]
        + [f"meas tran {node}_high when v({node})={level:.6f} fall=1" for node in nodes]
        + ["quit", ".endc", ".end", ""])
    lines, tail = ngspice_batch(tmp_path, deck)
    found = measures(lines, [f"{node}_high" for node in nodes], 1e12)
    assert set(found) == {f"{node}_high" for node in nodes}, tail
    for node in nodes:
        modelled = used["crossings"]["fall"][(node, "high")]
        assert modelled == pytest.approx(found[f"{node}_high"] - playback.REFERENCE * 1e3, rel=REDUCTION_AGREEMENT), \
            node
