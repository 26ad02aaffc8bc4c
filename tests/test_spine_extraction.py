# ------------------------------------------------------------------------------
# test_spine_extraction.py  spine layouts, networks, cut and totals check
# ------------------------------------------------------------------------------

import pytest
from conftest import CASES, FLOP, ROOT, measures, ngspice_batch

from udspine import extract, layout, liberty, network, spines, wire
from udspine.checks import extraction, pending
from udspine.extract import ExtractError
from udspine.kit import KitError, netlist_pin_farad
from udspine.layout import LayoutError, SpineLayout
from udspine.wire import Spine, SpineError, describe

EXT     = CASES / "spine_row.ext"
RES_EXT = CASES / "spine_row.res.ext"
NETS    = {"driver": ["driver", "tap1", "tap2"], "north": ["north", "north1", "north2"]}
CELLS   = {"driver": {"total": 0.4e-15, "to": {}}, "tap1": {"total": 0.5e-15, "to": {}},
           "tap2": {"total": 0.5e-15, "to": {}}}


def row(tmp_path, replace=()):
    """The written row in tmp_path, with each (old, new, file) replacement made once."""
    for source in (EXT, RES_EXT):
        text = source.read_text()
        for old, new, name in replace:
            if name == "".join(source.suffixes) and old in text:
                text = text.replace(old, new)
        (tmp_path / f"flat{''.join(source.suffixes)}").write_text(text)
    return tmp_path


# ------------------------------------------------------------------------------
# reader
# ------------------------------------------------------------------------------

def test_written_row(tmp_path):
    nets = extract.read_spine(row(tmp_path), NETS, CELLS, "ngspice()")
    spine = nets["driver"]

    # vias of 4.5 ohm at both ends, 10 and 8 ohm of wire
    assert spine["resistance_ohm"] == pytest.approx(27.0)
    assert spine["whole_farad"] == pytest.approx(4.4e-15)
    assert spine["coupling_farad"] == pytest.approx({"north": 2.0e-15})
    assert spine["ground_farad"] == pytest.approx(1.0e-15)
    assert spine["in_cell_ohm"] == pytest.approx({"tap1": 109.3, "tap2": 159.3})

    # ground spread by length: a quarter at each end junction, half at the middle one
    caps = {node: farad for node, other, farad in spine["network"].capacitors if other == "0"}
    assert caps["driver_n0"] == pytest.approx(0.25e-15)
    assert caps["driver_n1"] == pytest.approx(0.5e-15)
    assert caps["driver_n2"] == pytest.approx(0.25e-15)
    couplings = {(node, other): farad for node, other, farad in spine["network"].capacitors if other != "0"}
    assert couplings == pytest.approx({("driver_n0", "north"): 0.5e-15, ("driver_n1", "north1"): 1.0e-15,
                                       ("driver_n2", "north2"): 0.5e-15})
    assert "driver_t0" not in spine["network"].nodes
    assert spine["network"].total_capacitance() + spine["cells_farad"] == pytest.approx(spine["whole_farad"])


def test_subcircuit_writes_each_coupling_once(tmp_path):
    nets = extract.read_spine(row(tmp_path), NETS, CELLS, "ngspice()")
    text = extract.subcircuit(nets, "spine", "written row")
    assert ".subckt spine driver tap1 tap2 north north1 north2" in text
    couplings = [line for line in text.splitlines() if line.startswith("c") and " 0 " not in line]
    assert len(couplings) == 3


def test_cells_coupling_comes_off_the_coupling(tmp_path):
    cells = {**CELLS, "tap1": {"total": 0.5e-15, "to": {"north": 0.1e-15}}}
    spine = extract.read_spine(row(tmp_path), NETS, cells, "ngspice()")["driver"]
    assert spine["coupling_farad"]["north"] == pytest.approx(1.9e-15)
    assert spine["ground_farad"] == pytest.approx(1.1e-15)


@pytest.mark.parametrize("replace, message", [
    ((('resist "driver.n1" "driver.n2" 8', 'resist "driver.n1" "driver.n2" 8x', ".res.ext"),),
     r"flat.res.ext:\d+: unparsed line"),
    ((('"tap2"', '"tapx"', ".res.ext"),), r"net driver: node tap2 is missing"),
    ((('resist "driver.n2" "tap2" 4.5\n', '', ".res.ext"),), r"net driver: no path from driver to tap2"),
    ((('equiv "driver" "tap2"', 'equiv "north" "tap2"', ".ext"),), r"net driver: label tap2 is not on the net"),
])
def test_broken_row_fails(tmp_path, replace, message):
    with pytest.raises(ExtractError, match=message):
        extract.read_spine(row(tmp_path, replace), NETS, CELLS, "ngspice()")


def test_cells_holding_the_whole_net_fail(tmp_path):
    cells = {label: {"total": 2e-15, "to": {}} for label in NETS["driver"]}
    with pytest.raises(ExtractError, match="net driver: the cells' netlists hold"):
        extract.read_spine(row(tmp_path), NETS, cells, "ngspice()")


def test_netlist_pin_capacitance():
    text = (".subckt cell A X VGND\nC0 A VGND 1.5f\nC1 X A 2e-16\nC2 X VGND 3f\n.ends\n")
    found = netlist_pin_farad(text, "cell", "A")
    assert found["total"] == pytest.approx(1.7e-15)
    assert found["to"] == pytest.approx({"VGND": 1.5e-15, "X": 0.2e-15})
    with pytest.raises(KitError, match="no capacitor on pin B"):
        netlist_pin_farad(text, "cell", "B")
    with pytest.raises(KitError, match="garbled"):
        netlist_pin_farad(text.replace("1.5f", "1.5q"), "cell", "A")


# ------------------------------------------------------------------------------
# layouts
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("fields, message", [
    ({"taps": 65}, "taps 65 lies outside"),
    ({"layer": "met5"}, "layer 'met5' is not one of"),
    ({"width_um": 0.13}, "met2 width 0.13 um lies outside"),
])
def test_spine_past_a_limit_is_refused_before_magic(tmp_path, kit, fields, message):
    spine = Spine(**{**dict(layer="met2", width_um=0.14, cell=FLOP, taps=8, neighbours=False,
                            driver="sky130_fd_sc_hd__clkbuf_8", lead_um=10.0, pin="CLK"), **fields})
    with pytest.raises(LayoutError, match=message):
        layout.write_spine(tmp_path, "tt", SpineLayout(spine), kit)
    assert not list(tmp_path.rglob("*.tcl"))


def test_lead_shorter_than_the_driver_is_refused(tmp_path, kit):
    spine = describe(kit, "met2", 0.14, "dfrtp_1", 8, False, "clkbuf_8", 1.0)
    with pytest.raises(LayoutError, match="shorter than the .* um of the driver abutting the first tap"):
        layout.write_spine(tmp_path, "tt", SpineLayout(spine), kit)


def test_layout_path_holds_the_corner(tmp_path, kit):
    spine = describe(kit, "met2", 0.14, "dfrtp_1", 8, True, "clkbuf_8", 10.0)
    path = layout.write_spine(tmp_path, "tt", SpineLayout(spine), kit)
    assert path == tmp_path / "build" / "tt" / "spines" / spine.name / "spine.tcl"
    text = path.read_text()
    assert text.count("getcell sky130_fd_sc_hd__dfrtp_1") == 8
    assert "label north8 c metal2" in text and "port make" in text


@pytest.mark.parametrize("pin, layer", [("CLK", "met1"), ("RESET_B", "met1")])
def test_landing_on_the_pin(kit, pin, layer):
    track = wire.track_um(kit, "met2", FLOP, pin, 0.14)
    spot = wire.landing(kit, FLOP, pin, "met2", track)
    rects = kit.pin_rects(FLOP, pin)
    assert any(x1 <= spot.x_um <= x2 and y1 <= spot.y_um <= y2 for rects_of in rects.values()
               for x1, y1, x2, y2 in rects_of)
    assert spot.y_um == pytest.approx(track)


def test_no_landing_clear_of_the_cell_met1(kit):
    with pytest.raises(SpineError, match="no point of sky130_fd_sc_hd__dlclkp_4/GATE"):
        wire.landing(kit, "sky130_fd_sc_hd__dlclkp_4", "GATE", "met2", 0.89)


def test_stack_resistance(kit):
    tech = kit.wire()
    assert wire.stack_ohm(tech, "li1", "met1") == 0
    assert wire.stack_ohm(tech, "li1", "met4") == pytest.approx(4.5 + 3.41 + 3.41)
    assert wire.stack_ohm(tech, "met1", "met2") == 0
    assert wire.stack_ohm(tech, "met1", "met4") == pytest.approx(3.41 + 3.41)


# ------------------------------------------------------------------------------
# Magic: a 4-tap row keeps its named nodes and loses no capacitance in the cut
# ------------------------------------------------------------------------------

def test_four_tap_cut(tmp_path, kit):
    # 4 taps lie below the spine range; the cut is shown on them to keep the run short
    spine = Spine("met2", 0.14, FLOP, 4, True, "sky130_fd_sc_hd__clkbuf_8", 10.0, "CLK")
    drawn = SpineLayout(spine)
    script = layout.write_spine(tmp_path, "tt", drawn, kit, limits=False)
    folder, style = extract.magic(script, kit)
    nets = spines.members(drawn)
    labels = {net: names for net, (_, names) in nets.items()}
    networks = extract.read_spine(folder, labels, spines.cells_farad(kit, drawn, nets), style)
    for net, names in labels.items():
        assert set(names) <= set(networks[net]["network"].taps)
        assert set(networks[net]["network"].taps.values()) <= set(networks[net]["network"].nodes)
    spine_net = networks["driver"]
    after = spine_net["network"].total_capacitance() + spine_net["cells_farad"]
    assert abs(after / spine_net["whole_farad"] - 1) <= extraction.CUT_LIMIT_PCT / 100
    assert network.resistance(spine_net["network"], "tap4") == pytest.approx(spine_net["resistance_ohm"])
    assert len(spine_net["in_cell_ohm"]) == 4


# ------------------------------------------------------------------------------
# Magic: resistance of a spine with its pads
# ------------------------------------------------------------------------------

PAD_AGREEMENT_PCT = 0.1


@pytest.mark.parametrize("layer, taps", [("met2", 64), ("met1", 8), ("met3", 8), ("met4", 8)])
def test_hand_resistance_against_magic(tmp_path, kit, layer, taps):
    spine = describe(kit, layer, kit.rules(layer)["width_um"], "dfrtp_1", taps, False, "clkbuf_8", 10.0)
    script = layout.write_spine(tmp_path, "tt", SpineLayout(spine, variant=kit.variant), kit)
    folder, _ = extract.magic(script, kit)
    resistors = extract.read_res_ext(folder / extract.RES_EXT)
    magic = extract.resistance(resistors, "driver", f"tap{taps}")
    hand = wire.HandModel(kit, spine, ROOT).resistance_ohm
    assert abs(hand / magic - 1) * 100 <= PAD_AGREEMENT_PCT, (hand, magic)


# ------------------------------------------------------------------------------
# totals check
# ------------------------------------------------------------------------------

def figures(r_error_pct=0.0, c_error_pct=0.0):
    return {"layout": "x", "net": "driver", "magic": {"resistance_ohm": 100.0, "capacitance_ff": 10.0,
                                                        "coupling_ff": {}},
            "hand": {"resistance_ohm": 100.0 * (1 + r_error_pct / 100),
                     "capacitance_ff": 10.0 * (1 + c_error_pct / 100)},
            "cut": {"whole_ff": 12.0, "after_ff": 12.0}}


@pytest.mark.parametrize("r_error, c_error, passed", [
    (4.99, 0.0, True), (5.01, 0.0, False), (-5.01, 0.0, False),
    (0.0, 9.99, True), (0.0, 10.01, False), (0.0, -10.01, False),
])
def test_totals_limits(r_error, c_error, passed):
    assert extraction.judge(figures(r_error, c_error))[2] is passed


def test_cut_just_past_its_limit_misses():
    item = figures()
    item["cut"]["after_ff"] = 12.0 * (1 + 0.0011)
    assert extraction.judge(item)[2] is False


@pytest.mark.parametrize("order", [1, -1])
def test_worst_net_in_both_orders(order):
    rows = [dict(figures(), layout=name, errors={"resistance": error, "capacitance": -error})
            for name, error in [("a", 1.0), ("b", -3.0), ("c", 2.0)][::order]]
    assert extraction.worst(rows, "resistance")["layout"] == "b"
    assert extraction.worst(rows, "capacitance")["layout"] == "b"


def test_missing_figure_fails():
    item = figures()
    item["magic"]["resistance_ohm"] = None
    with pytest.raises(extraction.ExtractionCheckError, match="missing or not positive"):
        extraction.judge(item)


def test_misses_against_the_pending_list(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text("extraction:a  refused\nextraction:c  passes now\n"
                                                  "plan:x  not built yet\n")
    rows = pending.read(tmp_path)
    unlisted, stale = pending.reconcile(rows, "extraction", {"a": "refused", "b": "C -12%"})
    assert unlisted == ["extraction:b"] and stale == ["extraction:c"]


def test_garbled_pending_list_fails(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text("extraction:a  one\nextraction:a  two\n")
    with pytest.raises(pending.PendingError, match="comes twice"):
        pending.read(tmp_path)
    with pytest.raises(pending.PendingError, match="not found"):
        pending.read(tmp_path / "nowhere")


def test_pair_on_one_track_is_refused(tmp_path, kit):
    spine = describe(kit, "met2", 0.14, "dfrtp_1", 8, False, "clkbuf_8", 10.0)
    partner = Spine("met2", 0.14, FLOP, 8, False, "sky130_fd_sc_hd__buf_2", 14.455, "CLK")
    with pytest.raises(LayoutError, match="nets clk_driver and driver touch on met2|nets driver and clk_driver touch"):
        layout.spine_geometry(kit, SpineLayout(spine, partner))


# ------------------------------------------------------------------------------
# pair limits
# ------------------------------------------------------------------------------

class Patched:
    """The built library with one driver's max_capacitance set."""

    def __init__(self, library, driver, max_capacitance_pf):
        self.library = library
        self.driver = driver
        self.limit = max_capacitance_pf

    def __getattr__(self, name):
        return getattr(self.library, name)

    def max_capacitance_pf(self, cell, pin):
        return self.limit if cell == self.driver else self.library.max_capacitance_pf(cell, pin)


BUF_2 = "sky130_fd_sc_hd__buf_2"


@pytest.fixture
def library(built_library):
    built_library()
    return wire.CellLibrary(liberty.library_path(ROOT, "tt"))


def clock_spine(kit, taps, lead_um=10.0):
    return describe(kit, "met2", 0.14, "dfrtp_1", taps, False, "clkbuf_8", lead_um)


def test_64_tap_pair_with_buf_2_is_refused(kit, library):
    with pytest.raises(LayoutError, match=r"_pair_RESET_B_buf_2: met2_w0p14_dfrtp_1_RESET_B_t64_n0_buf_2_l19p88: "
                                          r"driver load 0\.33\d+ pF exceeds the max_capacitance 0\.315867 pF "
                                          r"of sky130_fd_sc_hd__buf_2"):
        layout.pair(kit, clock_spine(kit, 64), "RESET_B", "buf_2", ROOT, library)


def test_pair_without_the_built_library_fails(tmp_path, kit):
    with pytest.raises(LayoutError, match="zero-length library not found"):
        layout.pair(kit, clock_spine(kit, 8), "RESET_B", "buf_2", tmp_path)


def test_fixed_set_pairs_lie_inside_their_limits(kit):
    pairs = [drawn for drawn in extraction.fixed_set(kit) if drawn.partner is not None]
    assert [(drawn.spine.taps, drawn.partner.driver) for drawn in pairs] == [(8, BUF_2),
                                                                             (64, "sky130_fd_sc_hd__clkbuf_8")]


def test_pair_load_just_past_max_capacitance_fails(kit, library):
    spine = clock_spine(kit, 8)
    load_pf = layout.check_pair(kit, layout.pair(kit, spine, "RESET_B", "buf_2", ROOT, library),
                                ROOT, library)["reset_b_driver"]["load_pf"]
    layout.pair(kit, spine, "RESET_B", "buf_2", ROOT, Patched(library, BUF_2, load_pf * (1 + 1e-6)))
    with pytest.raises(LayoutError, match=r"RESET_B_t8_n0_buf_2_l19p88: driver load 0\.04\d+ pF exceeds the "
                                          r"max_capacitance 0\.04\d+ pF of sky130_fd_sc_hd__buf_2"):
        layout.pair(kit, spine, "RESET_B", "buf_2", ROOT, Patched(library, BUF_2, load_pf * (1 - 1e-6)))

    # the spine alone stays inside the same limit, so the coupling is what fails it
    drawn = layout.pair(kit, spine, "RESET_B", "buf_2", ROOT, library)
    alone = wire.HandModel(kit, drawn.partner, ROOT, library=Patched(library, BUF_2, load_pf * (1 - 1e-6)))
    alone.check_limits()


def test_pair_slew_just_past_max_transition_fails(kit, library, monkeypatch):
    spine = clock_spine(kit, 8)
    slew_ns = layout.check_pair(kit, layout.pair(kit, spine, "RESET_B", "buf_2", ROOT, library),
                                ROOT, library)["reset_b_driver"]["far_slew_ns"]
    monkeypatch.setattr(kit, "max_transition", lambda cell, pin: slew_ns * (1 + 1e-6))
    layout.pair(kit, spine, "RESET_B", "buf_2", ROOT, library)
    monkeypatch.setattr(kit, "max_transition", lambda cell, pin: slew_ns * (1 - 1e-6))
    with pytest.raises(LayoutError, match=r"RESET_B_t8_n0_buf_2_l19p88: far-end slew 0\.\d+ ns exceeds the "
                                          r"max_transition 0\.\d+ ns of sky130_fd_sc_hd__dfrtp_1/RESET_B"):
        layout.pair(kit, spine, "RESET_B", "buf_2", ROOT, library)


def test_pair_load_counts_the_coupling_once(kit, library):
    drawn = layout.pair(kit, clock_spine(kit, 8), "RESET_B", "buf_2", ROOT, library)
    load_pf = layout.check_pair(kit, drawn, ROOT, library)["reset_b_driver"]["load_pf"]

    # common run from the CLK driver, which stands right of the RESET_B driver
    nets = {entry.prefix: entry for entry in layout.spine_geometry(kit, drawn)["nets"]}
    clock, reset = nets[""], nets["reset_b_"]
    lead_um = reset.taps[0][0] - clock.driver[0]
    row_um = min(clock.taps[-1][0], reset.taps[-1][0]) - reset.taps[0][0]
    assert 0 < lead_um < drawn.partner.lead_um

    # own load, the fringe the CLK spine shields, and the coupling at M = 1
    alone = wire.HandModel(kit, drawn.partner, ROOT, library=library)
    beside = wire.HandModel(kit, drawn.partner, ROOT, library=library, partner_track_um=clock.track_um)
    shielded = ((beside.per_um(0.0)["lead"] - alone.per_um(0.0)["lead"]) * lead_um
                + (beside.per_um(0.0)["row"] - alone.per_um(0.0)["row"]) * row_um)
    coupling = beside.bare()["coupling_f_um"] * lead_um + beside.over_row()["coupling_f_um"] * row_um
    assert shielded < 0 < coupling
    assert load_pf * 1e-12 == pytest.approx(alone.load_farad() + shielded + coupling, rel=1e-9)


PAIR_SLEW_AGREEMENT = 0.2


@pytest.mark.spice
def test_pair_far_slew_against_ngspice(kit, library, monkeypatch, tmp_path):
    """buf_2 into the 64-tap RESET_B ladder with the coupling grounded, at the 1.5 ns input edge."""
    monkeypatch.setattr(kit, "max_transition", lambda cell, pin: 10.0)
    drawn = layout.pair(kit, clock_spine(kit, 64), "RESET_B", "buf_2", ROOT, Patched(library, BUF_2, 1.0))
    hand = layout.pair_model(kit, layout.spine_geometry(kit, drawn), "reset_b_driver", ROOT, library)
    ladder = hand.network("pi", 4)
    ramp_ns = 1.5 / 0.6
    ports = [port.lower() for port in kit.ports(BUF_2)]
    deck = (CASES / "far_slew.sp").read_text().format(
        model_file=kit.model_file, section=kit.model_section, netlist=kit.netlist_path(BUF_2),
        ladder=ladder.subcircuit("spine"), temp=kit.temp, vdd=kit.vdd, driver=BUF_2,
        driver_ports=" ".join("driver" if port == "x" else port for port in ports),
        spine_ports=" ".join([ladder.source, *(node for node in ladder.taps.values() if node != ladder.source)]),
        ramp_end=1 + ramp_ns, fall_start=20, fall_end=20 + ramp_ns, far=ladder.taps["tap64"],
        low=0.2 * kit.vdd, high=0.8 * kit.vdd)
    lines, tail = ngspice_batch(tmp_path, deck)
    measured = measures(lines, ("far_rise", "far_fall"), 1e9)
    assert set(measured) == {"far_rise", "far_fall"}, tail
    assert abs(hand.far_slew_ns() / wire.slowest(measured.values()) - 1) <= PAIR_SLEW_AGREEMENT, measured
