# ------------------------------------------------------------------------------
# test_settings.py  deck settings and the settings study's choice
# ------------------------------------------------------------------------------

import hashlib
import shutil

import pytest
from conftest import ROOT

from udspine import settings, spice
from udspine.checks import settings as study
from udspine.checks.settings import SettingsStudyError
from udspine.settings import BASELINE, FAMILIES, Setting, SettingError
from udspine.spice import Cache, Deck, Session, SpiceError

# ------------------------------------------------------------------------------
# rendering
# ------------------------------------------------------------------------------

THRESHOLDS = {"vin_rise": 0.9, "vin_fall": 0.9, "vout_rise": 0.9, "vout_fall": 0.9, "slew_low_rise": 0.36,
              "slew_high_rise": 1.44, "slew_low_fall": 0.36, "slew_high_fall": 1.44}
TEXT = {"models": "tt.spice", "netlist": "cell.spice", "temp": 25, "vdd": 1.8,
        "cell": "sky130_fd_sc_hd__dfrtp_1", "ports": ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"],
        "powers": ("VPWR", "VPB"), "grounds": ("VGND", "VNB"), "inputs": ["CLK", "D", "RESET_B"],
        "outputs": ["Q"], "title": "met2 8 taps", "netlists": ["a.spice", "b.spice"], "network": "network.sp",
        "instances": ["xdriver in driver vdd 0 sky130_fd_sc_hd__clkbuf_8"], "driver_ohm": 310.5,
        "near_farad": 2.5e-14, "pi_ohm": 41.25, "far_farad": 6.5e-14, "macro": "macro.spice", "subckt": "macro_8",
        "load_pf": 0.0005, "pins": ["CLK", "RESET_B"]}
STEP = {"input": "A", "output": "Q", "clock": "CLK", "pin": "RESET_B", "input_pwl": "0 0 1e-9 1.8",
        "pwls": {"CLK": "0 0 1e-9 1.8", "D": "0 1.8"}, "load_pf": 0.0017, "tstop_ns": 8.123456789,
        "from_ns": 4.5, "to_ns": 12.25, "t": THRESHOLDS, "late": {"rise": 1.26, "fall": 0.54},
        "end": {"rise": 1.62, "fall": 0.18}, "victim_pwl": "0 0 1e-9 1.8", "aggressor_pwl": "0 0",
        "nodes": [("driver", "driver"), ("tap8", "tap8")], "edge": "fall", "ramp_pwl": "0 1.8 2e-9 0",
        "level": 0.9, "step_ns": 0.0125, "windows": [("band_rise_0", 1.0, 1.1)], "rise_from_ns": 0.9,
        "rise_to_ns": 3.9, "fall_from_ns": 3.9, "fall_to_ns": 7.0, "output_edge": "rise", "active_ns": 2.5,
        "before_ns": 2.5, "band_v": 1.62, "held": "high", "from_clock_ns": 4.25,
        "probes": [{"name": "tap1", "node": "q_near", "edge": "rise", "cross_ns": 1.25, "band_v": 1.62,
                    "held_ns": (2.0, 5.0), "held_high": True, "end_ns": 5.0}],
        "elements": {"ccouple": 6.5e-15}, "table": "pins.txt"}

# SHA-256 of deck text and step as rendered before the settings were taken out of the decks, when the
# decks still read the model section through .lib
EARLIER_MODELS = '.lib "models.lib" tt'
BEFORE = {
    "delay.sp":        "37fce8e1d4d829be3630dadbe9c7b6240dbd58cee5e7ad2f15f6e327b27e2b29",
    "clk_to_q.sp":     "04d2300b9976d4f956d970a5c52ba273a839d546ed7177ec1152bd5ee7e78c94",
    "clear.sp":        "211e28d9eb16aa5028b4488313f08bfb9846d73b54edde590512f3d5d0101860",
    "recovery.sp":     "d88c13dd2c8b2f49815da5baf9ce88f75bb66e66734ce0f8f47a0229d23f6f00",
    "removal.sp":      "11ab9eeeeb73e636b9a0e89ec4fb9c93305295078bc5c9d0423ac28dd1f35bce",
    "pulse.sp":        "646a530cf8555435ff6970b483630b64f10948a41c0a8ece2d2217fb6e08294f",
    "pin_cap.sp":      "dc9cba9797ca1fae0e486ecfe3ac1763bf10afaf03a9ff7a2425f4521dc1e90c",
    "crossing_cap.sp": "e75575ff6674af0ad1db5b364932fedf10e146f4d70fcfd8ac0aea16d1325b0a",
    "driver.sp":       "826b4f2b600abe1404004a45ab0c0262684f87846e24cfa80d565864c1e88e63",
    "crosstalk.sp":    "205d76499f61e023f9207409a22469b16141f6eac4dd9859384009c1945bfd3f",
    "playback.sp":     "ee3f49970a468bb5b130781fd21b4f20fb94acf882384eb8894cafc4f5f422c0",
}

# decks written after the settings were taken out, which have no earlier text
LATER = {"pulse_width.sp", "setup.sp", "hold.sp", "macro.sp", "tap.sp", "pair_drivers.sp"}


def rendered(name, setting=None):
    deck = Deck(name, setting=setting, **TEXT)
    return deck.text + deck.step(**{key: {**TEXT, **STEP}[key] for key in deck._module.step.arguments})


def test_every_family_deck_is_hashed():
    assert set(BEFORE) | LATER == set(settings.DECKS)


@pytest.mark.parametrize("name", sorted(BEFORE))
def test_baseline_renders_the_earlier_text(name):
    text = rendered(name, BASELINE[settings.family(name)]).replace('.include "tt.spice"', EARLIER_MODELS)
    assert hashlib.sha256(text.encode()).hexdigest() == BEFORE[name]


@pytest.mark.parametrize("name", sorted(settings.DECKS))
def test_deck_takes_its_family_setting(name):
    assert rendered(name) == rendered(name, FAMILIES[settings.family(name)])


def test_other_setting_renders_its_lines():
    cell = rendered("delay.sp", Setting(1e-3, "trap", 200))
    assert ".option klu reltol=1e-3 trtol=0.15 chgtol=1e-16\n" in cell
    assert "tran 20p 8.123457n 0 200p\n" in cell
    pi = rendered("playback.sp", Setting(1e-5, "gear", 2.5, print_step_ps=0.5, trtol=None))
    assert ".option method=gear reltol=1e-5 vntol=1e-9 abstol=1e-15\n" in pi
    assert "tran 0.5p 8.123457n 0 2.5p\n" in pi


def test_trtol_is_written_unless_left_to_ngspice():
    loose = rendered("delay.sp", Setting(1e-4, "trap", 40, trtol=7))
    assert ".option klu reltol=1e-4 trtol=7 chgtol=1e-16\n" in loose
    default = rendered("delay.sp", Setting(1e-4, "trap", 40, trtol=None))
    assert ".option klu reltol=1e-4 chgtol=1e-16\n" in default


def test_label_names_an_unusual_trtol():
    assert Setting(1e-4, "trap", 40).label == "reltol 1e-4, trap, 40 ps"
    assert Setting(1e-4, "trap", 40, trtol=7).label == "reltol 1e-4, trap, 40 ps, trtol 7"
    assert Setting(1e-4, "gear", 5, trtol=None).label == "reltol 1e-4, gear, 5 ps, default trtol"


@pytest.mark.parametrize("trtol", [0, -1])
def test_trtol_must_be_positive(trtol):
    with pytest.raises(SettingError, match="trtol .* must be positive"):
        Setting(1e-4, "trap", 40, trtol=trtol)


def studied(family):
    return [(label, members) for label, members in study.candidates(family)
            if label not in (study.REFERENCE, study.TODAY)]


def test_macro_candidates_span_the_trtols():
    found = studied("macro")
    labels = [label for label, _ in study.candidates("macro")]
    assert len(found) == 24 and len(set(labels)) == len(labels)
    assert {members["macro"].trtol for _, members in found} == {0.15, 1.0, 7.0}
    assert "reltol 1e-4, trap, 40 ps, trtol 7" in labels
    assert dict(study.candidates("macro"))[study.REFERENCE]["macro"].trtol == 0.15
    for family in ("cell", "capacitance", "row", "driver and pi"):
        assert len(studied(family)) == 8
        assert all(setting.trtol == BASELINE[member].trtol
                   for _, members in study.candidates(family) for member, setting in members.items())


def test_capacitance_family_steps_down_from_the_baseline():
    steps = {setting["capacitance"].max_step_ps for label, setting in study.candidates("capacitance")
             if label not in (study.REFERENCE, study.TODAY)}
    reference = dict(study.candidates("capacitance"))[study.REFERENCE]["capacitance"]
    assert steps == {50, 100}
    assert (reference.reltol, reference.method, reference.max_step_ps) == (1e-5, "gear", 25)
    assert settings.family("pin_cap.sp") == settings.family("crossing_cap.sp") == "capacitance"
    cell_reference = dict(study.candidates("cell"))[study.REFERENCE]["cell"]
    assert cell_reference.max_step_ps == 50


def test_unknown_deck_and_method_fail():
    with pytest.raises(SettingError, match="no family"):
        settings.family("lecture.sp")
    with pytest.raises(SettingError, match="not one of"):
        Setting(1e-4, "euler", 100)


# ------------------------------------------------------------------------------
# choice
# ------------------------------------------------------------------------------

def sample(label, seconds, value, kind="constraint", family="cell"):
    return {"family": family, "label": label, "seconds": seconds,
            "figures": {"figure": {"kind": kind, "value": value}}}


def chosen(samples):
    return study.choose(samples, families=("cell",))["cell"]["chosen"]


@pytest.mark.parametrize("kind, reference, inside, outside", [
    ("constraint", -219.893, -219.993, -219.9931),
    ("delay", 100.0, 100.1, 100.1001),
    ("slew", 100.0, 99.9, 99.8999),
    ("capacitance", 3.7918, 3.7918 * 1.001, 3.7918 * 1.0010001),
])
def test_cheapest_within_the_rule(kind, reference, inside, outside):
    samples = [sample("reference", 9.0, reference, kind), sample("inside", 5.0, inside, kind),
               sample("outside", 3.0, outside, kind)]
    assert chosen(samples) == "inside"
    assert chosen([samples[0], samples[2]]) is None


@pytest.mark.parametrize("order", [1, -1])
def test_fewer_seconds_wins_in_both_orders(order):
    samples = [sample("slow", 5.0, 10.05), sample("fast", 2.0, 10.0)][::order]
    assert chosen([sample("reference", 9.0, 10.0), *samples]) == "fast"


def test_missing_family_or_reference_fails():
    with pytest.raises(SettingsStudyError, match="no sample of the row family"):
        study.choose([sample("reference", 9.0, 1.0)], families=("cell", "row"))
    with pytest.raises(SettingsStudyError, match="0 reference samples"):
        study.choose([sample("fast", 2.0, 1.0)], families=("cell",))


@pytest.mark.parametrize("value", [None, float("nan"), "1.0", True])
def test_garbled_figure_fails(value):
    with pytest.raises(SettingsStudyError, match="not a number"):
        chosen([sample("reference", 9.0, 1.0), sample("fast", 2.0, value)])
    with pytest.raises(SettingsStudyError, match="not a number"):
        chosen([sample("reference", 9.0, value), sample("fast", 2.0, 1.0)])


def test_missing_figure_fails():
    short = {"family": "cell", "label": "fast", "seconds": 2.0,
             "figures": {"other": {"kind": "constraint", "value": 1.0}}}
    with pytest.raises(SettingsStudyError, match="figure figure is missing"):
        chosen([sample("reference", 9.0, 1.0), short])


# ------------------------------------------------------------------------------
# timed samples
# ------------------------------------------------------------------------------

RC_DECK = """* rc step response
v1 in 0 pwl(0 0 1n 0 1.1n 1 10n 1)
r1 in out 1k
c1 out 0 1p
.end
"""

TIMED = "the cell sample at reltol 1e-3, gear, 100 ps"


class Started(Exception):
    pass


def test_timed_guard_refuses_a_cached_session(tmp_path):
    cache = Cache(tmp_path / "cache")
    with spice.simulated_only(TIMED):
        with pytest.raises(SpiceError, match=f"^{TIMED} is timed, so it must be simulated, but a session on "
                                             f"the cache {tmp_path / 'cache'} was opened inside it$"):
            Session(RC_DECK, tmp_path / "runs", cache)
        Session(RC_DECK, tmp_path / "runs", None)
        Session(RC_DECK, tmp_path / "runs", Cache(None))
    Session(RC_DECK, tmp_path / "runs", cache)


def test_timed_guard_outlasts_an_inner_one(tmp_path):
    with spice.simulated_only(TIMED):
        with spice.simulated_only("the capacitance sample"):
            pass
        with pytest.raises(SpiceError, match=f"^{TIMED} is timed"):
            Session(RC_DECK, tmp_path / "runs", Cache(tmp_path / "cache"))


@pytest.fixture
def netlist_root(tmp_path):
    """Repository stand-in holding the sample's cell netlists, so that session folders stay in tmp_path."""
    netlists = tmp_path / "build" / "tt" / "netlists"
    netlists.mkdir(parents=True)
    for cell in (study.FLOP, *study.BUFFERS):
        shutil.copy(ROOT / "build" / "tt" / "netlists" / f"{cell}.spice", netlists)
    return str(tmp_path)


# the families whose samples need no extracted networks or driver fits
@pytest.mark.parametrize("family", ["cell", "capacitance", "driver and pi"])
def test_timed_sample_reaches_ngspice_uncached(netlist_root, monkeypatch, family):
    def start(session):
        raise Started(session.deck.split("\n", 1)[0])

    monkeypatch.setattr(Session, "_start", start)
    label, members = study.candidates(family)[0]
    with pytest.raises(Started):
        study.run_sample(netlist_root, "tt", family, label, members, {})
