# ------------------------------------------------------------------------------
# test_pin_cap.py  charge over swing against small-signal capacitance
# ------------------------------------------------------------------------------

import math
import subprocess

import jinja2
import pytest
from conftest import CASES, ROOT

from udspine import bench, tables

CELL      = "sky130_fd_sc_hd__buf_2"
PIN       = "A"
OUTPUT    = "X"
POINTS    = 180
FREQUENCY = 1e6
AGREEMENT = 0.25

# Same compatibility settings the sessions use, so both runs read the models alike.
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def small_signal_pf(kit, folder):
    """Mean of Im(I) / (2 pi f V) over bias points spread evenly from 0 to vdd."""
    step = kit.vdd / POINTS
    biases = [f"{(k + 0.5) * step:.6f}" for k in range(POINTS)]
    source = jinja2.Template((CASES / "pin_cap_ac.sp").read_text(), undefined=jinja2.StrictUndefined,
                             keep_trailing_newline=True)
    deck = source.render(model_file=kit.model_file, section=kit.model_section,
                         netlist=kit.netlist_path(CELL), temp=kit.temp, vdd=kit.vdd, cell=CELL,
                         ports=kit.ports(CELL), pin=PIN, output=OUTPUT, biases=biases,
                         frequency=f"{FREQUENCY:g}")
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT)

    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, timeout=120)
    farads = [float(line.split()[2]) for line in result.stdout.splitlines()
              if line.startswith("bias_capacitance ")]
    assert result.returncode == 0 and len(farads) == POINTS, \
        f"ngspice gave {len(farads)} of {POINTS} bias points:\n{result.stdout[-2000:]}{result.stderr[-2000:]}"
    return sum(farads) / len(farads) * 1e12


@pytest.mark.spice
def test_charge_over_swing_matches_small_signal(kit, tmp_path):
    reference = small_signal_pf(kit, tmp_path)
    measured = tables.pin_caps(str(ROOT), "tt", CELL, cache=False)["pins"][PIN]
    for name in ("rise_capacitance", "fall_capacitance"):
        ratio = measured[name] / reference
        assert abs(ratio - 1) <= AGREEMENT, \
            f"{CELL}/{PIN} {name} {measured[name]:.6f} pF against {reference:.6f} pF small-signal"


# ------------------------------------------------------------------------------
# capacitance up to each crossing against a step behind a resistance
# ------------------------------------------------------------------------------

TAP        = "sky130_fd_sc_hd__dfrtp_1"
TAP_PIN    = "CLK"
DRIVE_OHM  = 100e3
# the weighting is exact for a charge that follows the pin's voltage; the limit is the playback's
CROSSING_AGREEMENT = 0.05


def rc_crossings(kit, folder, shares):
    """Crossing times of the pin behind DRIVE_OHM from a step, in s, for each share of each edge."""
    source = jinja2.Template((CASES / "crossing_cap_rc.sp").read_text(), undefined=jinja2.StrictUndefined,
                             keep_trailing_newline=True)
    ties = {"D": 0.0, "RESET_B": kit.vdd}
    deck = source.render(model_file=kit.model_file, section=kit.model_section, netlist=kit.netlist_path(TAP),
                         temp=kit.temp, vdd=kit.vdd, cell=TAP, ports=kit.ports(TAP), pin=TAP_PIN, ohm=DRIVE_OHM,
                         ties=ties, outputs=kit.outputs(TAP), shares=shares)
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, timeout=120)
    found = {}
    for line in result.stdout.splitlines():
        words = line.replace("=", " ").split()
        if len(words) >= 2 and words[0].startswith(("rise_", "fall_")) and "targ" in words:
            found[words[0]] = float(words[1])
    assert len(found) == 6, f"ngspice gave {sorted(found)}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}"
    return found


@pytest.fixture(scope="module")
def behind_resistance(kit, tmp_path_factory):
    """The pin's crossings behind a resistance from a step, and its capacitance up to each crossing at
    the slew the pin shows there."""
    shares = tables.crossing_shares(bench.Levels.of(kit))
    times = rc_crossings(kit, tmp_path_factory.mktemp("crossing_rc"), shares)
    spec = {"kind": "tap", "outputs": kit.outputs(TAP)}
    farads = {}
    for edge in ("rise", "fall"):
        slew_ns = (times[f"{edge}_2"] - times[f"{edge}_0"]) * 1e9
        found = tables.crossing_caps(str(ROOT), "tt", TAP, spec=spec, slew_ns=round(slew_ns, 4))
        farads[edge] = found["pins"][TAP_PIN][edge]
    return shares, times, farads


FALLING_UPPER = pytest.param("fall", 2, marks=pytest.mark.xfail(strict=True, reason=(
    "review P4: behind 100 kohm from a step the falling clock pin's capacitance up to its upper slew "
    "crossing gives that crossing 11% early, since the flop draws more charge in the slow tail than "
    "along the ramp it is measured with")))


@pytest.mark.spice
@pytest.mark.parametrize("edge, index", [("rise", 0), ("rise", 1), ("rise", 2), ("fall", 0), ("fall", 1),
                                         FALLING_UPPER])
def test_crossing_capacitance_against_a_step_behind_a_resistance(behind_resistance, edge, index):
    """Behind a resistance from a step, a linear capacitor C reaches share p at R C ln(1 / (1 - p)); the
    pin's capacitance up to each crossing must give the pin's crossing there."""
    shares, times, farads = behind_resistance
    share = shares[edge][index]
    hand = DRIVE_OHM * farads[edge][index] * 1e-12 * math.log(1 / (1 - share))
    measured = times[f"{edge}_{index}"]
    assert abs(hand / measured - 1) <= CROSSING_AGREEMENT, \
        f"{TAP}/{TAP_PIN} {edge} crossing {share:g}: {hand * 1e12:.1f} ps by hand, {measured * 1e12:.1f} ps"


# ------------------------------------------------------------------------------
# bands and their weighting, by hand
# ------------------------------------------------------------------------------

def test_weighted_capacitance_by_hand():
    # bands 0-0.2, 0.2-0.5 and 0.5-0.8 at 1, 2 and 4 fF: up to 0.5 the weights are ln 1.25 and
    # ln 1.6 over ln 2; up to 0.8, ln 1.25 + 2 ln 1.6 + 4 ln 2.5 = ln 125 = 3 ln 5, so 3 fF
    edges = [0.0, 0.2, 0.5, 0.8]
    farads = [1.0, 2.0, 4.0]
    assert tables.weighted(farads, edges, 0.2) == pytest.approx(1.0)
    assert tables.weighted(farads, edges, 0.5) == pytest.approx(
        (math.log(1.25) + 2 * math.log(1.6)) / math.log(2))
    assert tables.weighted(farads, edges, 0.8) == pytest.approx(3.0)


def test_bands_hold_every_crossing():
    edges = tables.bands([0.1, 0.5, 0.93])
    assert edges[0] == 0.0 and edges[-1] == 0.93 and {0.1, 0.5, 0.9} <= set(edges)
    assert all(high - low <= tables.BAND_SHARE + 1e-12 for low, high in zip(edges, edges[1:]))


@pytest.mark.parametrize("shares", [(0.5, 0.2, 0.8), (0.0, 0.5, 0.8), (0.2, 0.5, 1.0)])
def test_bands_refuse_crossings_out_of_order_or_at_a_rail(shares):
    with pytest.raises(bench.BenchError, match="not rising inside the swing"):
        tables.bands(shares)


def test_crossing_capacitance_of_a_pin_the_cell_lacks_fails():
    with pytest.raises(bench.BenchError, match="has no input NOPIN"):
        tables.crossing_caps(str(ROOT), "tt", TAP, spec={"kind": "tap", "outputs": ["Q"]}, pins=["NOPIN"])
