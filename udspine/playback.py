# ------------------------------------------------------------------------------
# playback.py  driver and pi models of the extracted spines
# ------------------------------------------------------------------------------

from pathlib import Path

from . import driver, layout, reduce, row, tables, wire
from .bench import Levels, Wave, settle_ns
from .row import EDGES
from .spice import Cache, Deck, Session
from .spines import FLOP, LEAD_UM, extract_layout

REFERENCE = 1.0
DECK      = "playback.sp"
CROSSINGS = ("low", "middle", "high")


class PlaybackError(Exception):
    pass


# ------------------------------------------------------------------------------
# one spine
# ------------------------------------------------------------------------------

def spine(kit, layer, taps, cell_driver):
    width = kit.rules(layer)["width_um"]
    return wire.describe(kit, layer, width, FLOP, taps, False, cell_driver, LEAD_UM)


def loaded(network, tap_farad):
    """The extracted spine with the tap pin capacitance at every tap."""
    copy = reduce.Network(network.source)
    copy.resistors = list(network.resistors)
    copy.capacitors = list(network.capacitors)
    copy.taps = dict(network.taps)
    for name, node in network.taps.items():
        if name != network.source:
            copy.capacitor(node, tap_farad)
    return copy


def extracted(kit, root, described):
    """The spine's extracted network, as `udspine check extraction` writes it, in its file's text."""
    drawn = layout.SpineLayout(described, variant=kit.variant)
    result = extract_layout(root, kit.corner, drawn, kit)
    if result["refused"]:
        raise PlaybackError(f"{described.name}: {result['refused']}")
    return (layout.spine_folder(root, kit.corner, drawn) / "network.sp").read_text()


def reference(kit, root, described, slew_ns, cache, network_text, setting=None):
    """Transistor driver into the extracted network with its tap cells: delay and slew at every label."""
    hand = wire.HandModel(kit, described, root)
    levels = Levels.of(kit)
    settle = settle_ns(slew_ns, hand.load_farad(1.0) * 1e12, levels)
    rise = REFERENCE + levels.ramp_ns(slew_ns, True)
    victim = Wave(levels).edge(rise, slew_ns).edge(rise + settle, slew_ns)
    labels = ["driver"] + [f"tap{index}" for index in range(1, described.taps + 1)]
    lines = row.row_instances(kit, described, "", labels, labels[1:], "spine", "in")
    cells = {kit.cell_name(described.driver), described.cell}
    deck, session = row.open_session(kit, root, f"{described.name} playback reference", network_text,
                                     (lines, cells), cache, setting)
    try:
        values = row.measure_nodes(deck, session, levels, victim, Wave(levels), rise + 2 * settle,
                                         [(label, label) for label in labels])
    finally:
        session.close()
    return values, session.count


def tap_farads(kit, root, described, cache, slews_ns=None):
    """The tap pin's capacitance up to each output crossing of each edge, in F, with the pin driven at
    the given slew of each edge."""
    spec = {"kind": "tap", "outputs": kit.outputs(described.cell)}
    found = {}
    for edge in EDGES:
        slew = (slews_ns or {}).get(edge, tables.CAP_SLEW_NS)
        pin = tables.crossing_caps(str(root), kit.corner, described.cell, cache, spec=spec,
                                        slew_ns=round(slew, 4), pins=[described.pin])["pins"][described.pin]
        found[edge] = [farad * 1e-12 for farad in pin[edge]]
    return found


def model(kit, root, described, slew_ns, fitted, tap_farad, cache, setting=None):
    """Driver model into the pi model in ngspice at the driver pin, and the two-moment transfer to
    every tap, one crossing at a time.

    Each output crossing has its own load: the taps hold their capacitance up to that crossing, so
    each crossing has its own pi model. The middle crossing takes the driver at the effective
    capacitance by charge at that crossing. Both slew crossings take it at the effective capacitance
    by charge at the upper one: the driver was fitted to the spread of one load, and the spread is
    set in the output's tail.
    """
    drawn = layout.SpineLayout(described, variant=kit.variant)
    networks = reduce.read_subcircuit(layout.spine_folder(root, kit.corner, drawn) / "network.sp")
    levels = Levels.of(kit)
    names = [f"tap{index}" for index in range(1, described.taps + 1)]
    values, used = {}, {"crossings": {}}
    for edge in EDGES:
        shares = fitted.shares[edge]
        times = {}
        for index, (crossing, share) in enumerate(zip(CROSSINGS, shares)):
            net = loaded(networks["driver"], tap_farad[edge][index])
            pi = reduce.pi_model(net, 1.0)
            near_pf, far_pf = pi["near_farad"] * 1e12, pi["far_farad"] * 1e12
            charged = share if crossing == "middle" else shares[-1]
            ceff = fitted.effective(edge, slew_ns, near_pf, pi["ohm"], far_pf, charged)
            point = fitted.at(edge, slew_ns, ceff)
            used[f"{crossing}_{edge}"] = {"ceff_pf": ceff, "pi": pi, "tap_farad": tap_farad[edge][index], **point}
            pin = _pin(root, levels, described, edge, slew_ns, pi, point, share, cache, setting)
            times[("driver", crossing)] = pin

            # each tap as the two-moment transfer of its first two moments, driven by the model's pin waveform
            wave_times, wave = driver.pin_wave(point, near_pf + point["self_pf"], pi["ohm"], far_pf)
            pin_time = reduce.crossing_time(wave_times, wave, share)
            metrics = reduce.tap_metrics(net, 1.0, names)
            taps = reduce.filtered_taps(wave_times, wave, [(metrics[name]["m1"] * 1e9, metrics[name]["m2"] * 1e18)
                                                          for name in names])
            for name, tap in zip(names, taps):
                times[(name, crossing)] = pin + (reduce.crossing_time(wave_times, tap, share) - pin_time) * 1000
        for name in ["driver"] + names:
            values[f"{name}_delay_{edge}"] = times[(name, "middle")]
            values[f"{name}_slew_{edge}"] = times[(name, "high")] - times[(name, "low")]
        used["crossings"][edge] = times
    return values, used


def _pin(root, levels, described, edge, slew_ns, pi, point, share, cache, setting=None):
    """Time from the input's threshold to the driver pin's crossing of a share of the swing, of the ramp
    behind its resistance into the pi model, in ps."""
    near_pf, far_pf = pi["near_farad"] * 1e12, pi["far_farad"] * 1e12

    # the driver's own capacitance sits on its output, beside the near capacitor
    deck = Deck(DECK, setting=setting, title=described.name, driver_ohm=point["ohm"],
                near_farad=pi["near_farad"] + point["self_pf"] * 1e-12, pi_ohm=pi["ohm"], far_farad=pi["far_farad"])
    rising = edge == "rise"
    source = Wave(levels, start_high=not rising).edge(REFERENCE, slew_ns)
    start = REFERENCE + point["start"]
    low, high = (0.0, levels.vdd) if rising else (levels.vdd, 0.0)
    ramp = [(0.0, low), (start, low), (start + max(point["duration"], 1e-6), high), (1e9, high)]
    ramp_pwl = " ".join(f"{time * 1e-9:.12e} {volts:g}" for time, volts in ramp)
    settle = 12 * (point["ohm"] * (near_pf + far_pf + point["self_pf"]) + pi["ohm"] * far_pf) * 1e-3
    level = round(levels.vdd * (share if rising else 1 - share), 9)
    with Session(deck.text, Path(root) / "build" / "runs",
                 Cache(Path(root) / "build" / "cache") if cache else None) as session:
        found = session.step(deck.step(edge=edge, input_pwl=source.pwl(), ramp_pwl=ramp_pwl, driver_ohm=point["ohm"],
                                       tstop_ns=start + point["duration"] + settle + 0.5, level=level,
                                       t=levels.template()), ["pin_crossing"])
    return found["pin_crossing"] * 1e12
