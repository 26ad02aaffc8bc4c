# ------------------------------------------------------------------------------
# test_wire.py  spine fields, limits and the hand model
# ------------------------------------------------------------------------------

import pytest
from conftest import CASES, FLOP, ROOT, measures, ngspice_batch

from udspine import liberty, network, tables, wire
from udspine.wire import HandModel, SpineError, describe

FIELDS = dict(layer="met2", width_um=0.14, cell="dfrtp_1", taps=16, neighbours=False,
              driver="clkbuf_8", lead_um=5.0)


class Library:
    """Stand-in zero-length library with set limits and one transition table."""

    def __init__(self, max_capacitance_pf=1.0, capacitance_pf=0.002, transitions=((0.05, 0.3), (0.07, 0.4))):
        self.max_capacitance = max_capacitance_pf
        self.capacitance = capacitance_pf
        self.transitions = transitions

    def has(self, cell, pin):
        return True

    def capacitance_pf(self, cell, pin):
        return self.capacitance

    def max_capacitance_pf(self, cell, pin):
        return self.max_capacitance

    def transition_ns(self, cell, pin, load_pf):
        return wire.slowest(value for row in self.transitions for value in row)


def model(kit, library=None, **changes):
    return HandModel(kit, describe(kit, **{**FIELDS, **changes}), ROOT, library=library or Library())


# ------------------------------------------------------------------------------
# fields
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("changes, message", [
    ({"taps": 7}, "taps 7 lies outside 8 to 64"),
    ({"taps": 65}, "taps 65 lies outside 8 to 64"),
    ({"width_um": 0.139}, "met2 width 0.139 um lies outside 0.14 um to 0.56 um"),
    ({"width_um": 0.561}, "met2 width 0.561 um lies outside"),
    ({"lead_um": 20.001}, "lead 20.001 um lies outside"),
    ({"lead_um": -0.001}, "lead -0.001 um lies outside"),
    ({"layer": "met5"}, "layer 'met5' is not one of"),
    ({"cell": "buf_2"}, "is not one of"),
    ({"driver": "dfrtp_1"}, "driver sky130_fd_sc_hd__dfrtp_1 is not one of"),
    ({"pin": "D"}, "has no spine pin D"),
    ({"taps": 8.5}, "whole number"),
    ({"neighbours": "yes"}, "true or false"),
])
def test_fields_past_their_range_fail(kit, changes, message):
    with pytest.raises(SpineError, match=message):
        describe(kit, **{**FIELDS, **changes})


@pytest.mark.parametrize("changes", [{"taps": 8}, {"taps": 64}, {"width_um": 0.14}, {"width_um": 0.56},
                                     {"lead_um": 0.0}, {"lead_um": 20.0}, {"pin": "RESET_B"}])
def test_fields_at_their_range_pass(kit, changes):
    spine = describe(kit, **{**FIELDS, **changes})
    assert spine.cell == FLOP and spine.driver == "sky130_fd_sc_hd__clkbuf_8"
    assert spine.pin == changes.get("pin", "CLK")


def test_pitch_from_the_cell_lef(kit):
    hand = model(kit, taps=8, lead_um=3.0)
    assert hand.pitch_um == 9.2
    assert hand.length_um == pytest.approx(3.0 + 7 * 9.2)


# ------------------------------------------------------------------------------
# limits
# ------------------------------------------------------------------------------

def test_load_just_past_max_capacitance_fails(kit):
    load_pf = model(kit).load_farad() * 1e12
    model(kit, Library(max_capacitance_pf=load_pf * (1 + 1e-6))).check_limits()
    with pytest.raises(SpineError, match=r"driver load .* exceeds the max_capacitance"):
        model(kit, Library(max_capacitance_pf=load_pf * (1 - 1e-6))).check_limits()


def test_far_slew_just_past_max_transition_fails(kit):
    limit_ns = kit.max_transition(FLOP, "CLK")
    wire_only = model(kit, Library(transitions=((0.0,),))).far_slew_ns()
    inside = (limit_ns ** 2 - wire_only ** 2) ** 0.5 * (1 - 1e-6)
    outside = (limit_ns ** 2 - wire_only ** 2) ** 0.5 * (1 + 1e-6)
    for order in ((inside, 0.1), (0.1, inside)):
        model(kit, Library(transitions=(order,))).check_limits()
    for order in ((outside, 0.1), (0.1, outside)):
        with pytest.raises(SpineError, match=r"far-end slew .* exceeds the max_transition 1.5 ns"):
            model(kit, Library(transitions=(order,))).check_limits()


def test_slowest_picks_the_greatest_in_both_orders():
    assert wire.slowest([0.3, 0.7, 0.5]) == 0.7
    assert wire.slowest([0.7, 0.3, 0.5]) == 0.7
    with pytest.raises(SpineError):
        wire.slowest([])


def test_missing_library_fails(tmp_path):
    with pytest.raises(SpineError, match="zero-length library not found"):
        wire.CellLibrary(tmp_path / "none.lib")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text("library (x) { cell (")
    with pytest.raises(SpineError, match="does not parse"):
        wire.CellLibrary(garbled)


def test_pin_capacitance_from_the_built_library(kit, built_library):
    built_library()
    library = wire.CellLibrary(liberty.library_path(ROOT, "tt"))
    farad = HandModel(kit, describe(kit, **FIELDS), ROOT, library=library).tap_farad
    assert farad == pytest.approx(library.capacitance_pf(FLOP, "CLK") * 1e-12)
    assert 1e-15 < farad < 5e-15


# ------------------------------------------------------------------------------
# hand model
# ------------------------------------------------------------------------------

def test_miller_factor_orders_the_capacitance(kit):
    hand = model(kit, neighbours=True)
    values = {miller: hand.wire_farad(miller) for miller in (0.0, 1.0, 2.0)}
    assert values[0.0] < values[1.0] < values[2.0]
    assert [hand.wire_farad(miller) for miller in (2.0, 1.0, 0.0)] == [values[2.0], values[1.0], values[0.0]]
    coupling = hand.bare(1.0)["coupling_f_um"]
    assert values[2.0] - values[1.0] == pytest.approx(values[1.0] - values[0.0], rel=1e-9)
    assert coupling > 0
    assert model(kit).bare(2.0)["coupling_f_um"] == 0


def test_resistance_per_um(kit):
    assert model(kit).ohm_per_um == pytest.approx(0.125 / 0.14)
    assert model(kit, width_um=0.28).ohm_per_um == pytest.approx(0.125 / 0.28)


@pytest.mark.parametrize("kind", ["pi", "T", "L"])
def test_spine_ladder_holds_the_model_totals(kit, kind):
    hand = model(kit, neighbours=True)
    net = hand.network(kind, 3, miller=1.0)
    assert list(net.taps) == [f"tap{index}" for index in range(1, 17)]
    stacks = hand.driver_stack_ohm + 16 * hand.tap_stack_ohm
    assert hand.tap_stack_ohm == pytest.approx(kit.wire().via_ohm["via"])
    assert net.total_resistance() == pytest.approx(hand.wire_ohm + stacks, rel=1e-9)
    assert network.resistance(net, net.taps["tap16"]) == pytest.approx(hand.resistance_ohm, rel=1e-9)
    assert net.total_capacitance() == pytest.approx(hand.load_farad(1.0), rel=1e-9)
    assert hand.network(kind, 3, 1.0, pins=False).total_capacitance() == pytest.approx(
        hand.spine_farad(1.0), rel=1e-9)
    delays = network.elmore_nodal(net)
    far = delays[net.taps["tap16"]]
    assert far == pytest.approx(network.elmore_per_resistor(net)[net.taps["tap16"]], rel=1e-9)
    assert all(delays[net.taps[f"tap{index}"]] < far for index in range(1, 16))


# sheet in ohm, width, pad length along the spine and pad width across it, in um
PADS = {
    "met2": (0.125, 0.14, 0.26, 0.26),
    "met1": (0.125, 0.14, 0.23, 0.29),
    "met4": (0.047, 0.3, 0.32, 0.32),
}


@pytest.mark.parametrize("layer", list(PADS))
def test_one_pad_by_hand(kit, layer):
    """One more tap adds a pitch of spine, of which a pad's length is as wide as the pad."""
    sheet, width, along, across = PADS[layer]
    pad_ohm = sheet * along / across - sheet * along / width
    shorter, longer = (model(kit, layer=layer, width_um=width, taps=taps, lead_um=10.0) for taps in (8, 9))
    added = longer.resistance_ohm - shorter.resistance_ohm
    assert added - sheet * 9.2 / width == pytest.approx(pad_ohm, rel=1e-9)

    # the ladder's last pitch alike
    net = longer.network("pi", 3)
    step = network.resistance(net, net.taps["tap9"]) - network.resistance(net, net.taps["tap8"])
    assert step == pytest.approx(added, rel=1e-9)


def test_pads_by_hand_on_the_whole_spine(kit):
    """Half a pad at each end of the lead and of every pitch, and one via1 cut at each end."""
    hand = model(kit, taps=8, lead_um=10.0)
    squares = (10.0 + 7 * 9.2 - 8 * 0.26) / 0.14 + 8 * 0.26 / 0.26
    assert hand.resistance_ohm == pytest.approx(2 * 4.5 + 0.125 * squares, rel=1e-9)


@pytest.mark.parametrize("layer, width", [("met3", 0.3), ("met2", 0.56)])
def test_pad_inside_the_spine_adds_nothing(kit, layer, width):
    hand = model(kit, layer=layer, width_um=width, taps=8, lead_um=10.0)
    assert hand.wire_ohm == pytest.approx(hand.ohm_per_um * hand.length_um, rel=1e-9)


def test_stack_off_the_track_is_refused(kit):
    hand = model(kit, taps=8, lead_um=10.0)
    landing = hand.tap_landing
    shifted = type(landing)(**{**vars(landing), "y_um": hand.track_um + 0.05})
    with pytest.raises(SpineError, match="off the track"):
        hand.half_pad(shifted)


def test_zero_lead_puts_the_first_tap_at_the_driver(kit):
    net = model(kit, lead_um=0.0).network("pi", 2)
    assert network.resistance(net, net.taps["tap1"]) == pytest.approx(2 * kit.wire().via_ohm["via"])
    assert ".subckt spine driver tap1 tap2" in net.subcircuit("spine")


def test_zero_lead_on_met1_puts_the_first_tap_at_the_driver(kit):
    net = model(kit, layer="met1", lead_um=0.0).network("pi", 2)
    assert net.taps["tap1"] == "driver"
    assert ".subckt spine driver tap2" in net.subcircuit("spine")


@pytest.mark.spice
def test_pin_capacitance_from_the_deck_where_the_library_lacks_the_cell(kit, built_library):
    library = wire.CellLibrary(liberty.library_path(ROOT, "tt"))
    cell = "sky130_fd_sc_hd__dfstp_2"
    assert not library.has(cell, "SET_B")
    measured = tables.pin_caps(str(ROOT), "tt", cell, spec={"kind": "tap", "outputs": ["Q"]})["pins"]["SET_B"]
    pf = wire.pin_capacitance_pf(kit, ROOT, library, cell, "SET_B")
    assert pf == pytest.approx(0.5 * (measured["rise_capacitance"] + measured["fall_capacitance"]), rel=1e-12)
    assert 1e-3 < pf < 1e-2


# ------------------------------------------------------------------------------
# picks
# ------------------------------------------------------------------------------

class TrackKit:
    """A kit stand-in with one pin and the cell met1 given."""

    def __init__(self, pin_rects, metal1):
        self.pin, self.metal1 = pin_rects, metal1

    def pin_rects(self, cell, pin):
        return {"li1": list(self.pin)}

    def rules(self, layer):
        return {"spacing_um": 0.14}

    def shapes(self, cell):
        return {"metal1": list(self.metal1)}

    def size_um(self, cell):
        return 9.2, 2.72


SMALL, LARGE = (0.0, 0.2, 0.3, 0.4), (1.0, 1.0, 2.0, 1.6)


@pytest.mark.parametrize("rects", [(SMALL, LARGE), (LARGE, SMALL)])
def test_track_follows_the_largest_pin_rectangle(rects):
    assert wire.track_um(TrackKit(rects, []), "met2", "cell", "CLK", 0.14) == pytest.approx(1.3)


@pytest.mark.parametrize("metal1, expected", [
    ([(0, 0.9, 9.2, 1.6), (0, 0.0, 9.2, 0.2)], 1.81),     # clear above is nearer
    ([(0, 1.0, 9.2, 1.7), (0, 2.6, 9.2, 2.72)], 0.79),    # clear below is nearer
])
def test_met1_track_takes_the_nearest_clear_line(metal1, expected):
    for order in (metal1, metal1[::-1]):
        assert wire.track_um(TrackKit((LARGE,), order), "met1", "cell", "CLK", 0.14) == pytest.approx(expected)


TRANSITION_LIBRARY = """library (picks) {
  cell ("sky130_fd_sc_hd__buf_2") {
    pin ("X") {
      direction : "output";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_type : "combinational";
        rise_transition ("delay") {
          index_1 ("0.1, 1.5");
          index_2 ("0.01, 0.3");
          values ("%s", "%s");
        }
        fall_transition ("delay") {
          index_1 ("0.1, 1.5");
          index_2 ("0.01, 0.3");
          values ("%s", "%s");
        }
      }
    }
  }
}
"""


@pytest.mark.parametrize("rise_slower", [True, False])
def test_library_transition_is_the_slowest_table_entry(tmp_path, rise_slower):
    slow, fast = ("0.05, 0.60", "0.20, 0.90"), ("0.04, 0.50", "0.10, 0.70")
    tables = (*slow, *fast) if rise_slower else (*fast, *slow)
    path = tmp_path / "picks.lib"
    path.write_text(TRANSITION_LIBRARY % tables)
    library = wire.CellLibrary(path)
    assert library.transition_ns("sky130_fd_sc_hd__buf_2", "X", 0.3) == pytest.approx(0.90)
    assert library.transition_ns("sky130_fd_sc_hd__buf_2", "X", 0.01) == pytest.approx(0.20)
    assert library.max_capacitance_pf("sky130_fd_sc_hd__buf_2", "X") == 0.3


# ------------------------------------------------------------------------------
# far-end slew against ngspice
# ------------------------------------------------------------------------------

SLEW_AGREEMENT = 0.2


@pytest.mark.spice
def test_far_slew_estimate_against_ngspice(kit, built_library, tmp_path):
    """The estimate and a transient of buf_2 into the spine's ladder, both at the 1.5 ns input edge."""
    built_library()
    library = wire.CellLibrary(liberty.library_path(ROOT, "tt"))
    hand = HandModel(kit, describe(kit, **{**FIELDS, "layer": "met1", "taps": 64, "driver": "buf_2",
                                           "lead_um": 0.0}), ROOT, library=library)
    ladder = hand.network("pi", 4)
    far = ladder.taps["tap64"]
    ramp_ns = 1.5 / 0.6
    ports = [port.lower() for port in kit.ports(hand.spine.driver)]
    deck = (CASES / "far_slew.sp").read_text().format(
        model_file=kit.model_file, section=kit.model_section, netlist=kit.netlist_path(hand.spine.driver),
        ladder=ladder.subcircuit("spine"), temp=kit.temp, vdd=kit.vdd, driver=hand.spine.driver,
        driver_ports=" ".join("driver" if port == "x" else port for port in ports),
        spine_ports=" ".join([ladder.source, *(node for node in ladder.taps.values() if node != ladder.source)]),
        ramp_end=1 + ramp_ns, fall_start=20, fall_end=20 + ramp_ns, far=far,
        low=0.2 * kit.vdd, high=0.8 * kit.vdd)
    lines, tail = ngspice_batch(tmp_path, deck)
    measured = measures(lines, ("far_rise", "far_fall"), 1e9)
    assert set(measured) == {"far_rise", "far_fall"}, tail
    slowest = wire.slowest(measured.values())
    assert abs(hand.far_slew_ns() / slowest - 1) <= SLEW_AGREEMENT, (hand.far_slew_ns(), measured)


# ------------------------------------------------------------------------------
# command
# ------------------------------------------------------------------------------

def test_spine_command_writes_its_ladder(built_library, capsys):
    from udspine import cli
    built_library()
    assert cli.main(["--root", str(ROOT), "spine", "--taps", "8", "--kind", "T", "--sections", "2"]) == 0
    printed = capsys.readouterr().out
    assert "Elmore delay to tap8, nodal" in printed
    path = ROOT / printed.strip().splitlines()[-1].split("wrote ", 1)[1]
    assert ".subckt spine_T2 driver tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8" in path.read_text()


def test_spine_command_refuses_a_bad_field(capsys):
    from udspine import cli
    assert cli.main(["--root", str(ROOT), "spine", "--taps", "65"]) == 1
    assert "taps 65 lies outside 8 to 64" in capsys.readouterr().err
