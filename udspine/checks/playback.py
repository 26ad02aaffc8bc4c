# ------------------------------------------------------------------------------
# playback.py  driver and pi models against the transistor netlist
# ------------------------------------------------------------------------------

import math
from pathlib import Path

from .. import constraints, driver, layout, reduce, wire
from ..constraints import Levels, Wave, settle_ns
from ..kit import Kit
from ..spice import Cache, Deck, Session, run_jobs
from . import crosstalk, extraction

LIMIT_PCT   = 5.0
LIMIT_PS    = 2.0
REFERENCE   = 1.0
DECK        = "playback.sp"
FIGURES     = ("delay", "slew")
EDGES       = ("rise", "fall")

# input slews off the fit's grid, in ns
SLEWS_NS = (0.065, 0.33)

# the CI set: for each driver the 8- and 64-tap met2 spines, and an 8-tap spine on each other layer
SPINES = (("met2", 8), ("met2", 64), ("met1", 8), ("met3", 8), ("met4", 8))


class PlaybackError(Exception):
    pass


# ------------------------------------------------------------------------------
# judging
# ------------------------------------------------------------------------------

def allowed_ps(reference_ps):
    return max(abs(reference_ps) * LIMIT_PCT / 100, LIMIT_PS)


def judge(model_ps, reference_ps):
    """Error in ps and in percent, and whether it lies inside 5% or 2 ps, whichever is larger."""
    if model_ps is None or reference_ps is None or not reference_ps > 0:
        raise PlaybackError(f"a figure to compare is missing or not positive: {model_ps} against {reference_ps}")
    error = model_ps - reference_ps
    return error, error / reference_ps * 100, abs(error) <= allowed_ps(reference_ps)


def worst(rows):
    """The row whose error takes most of its allowance; the first one wins a tie."""
    if not rows:
        raise PlaybackError("no point to pick the worst from")
    return max(enumerate(rows), key=lambda item: (abs(item[1]["error_ps"]) / allowed_ps(item[1]["reference_ps"]),
                                                  -item[0]))[1]


# ------------------------------------------------------------------------------
# one spine
# ------------------------------------------------------------------------------

def spine(kit, layer, taps, cell_driver):
    width = kit.rules(layer)["width_um"]
    return wire.describe(kit, layer, width, extraction.FLOP, taps, False, cell_driver, extraction.LEAD_UM)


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


def reference(kit, root, described, slew_ns, cache):
    """Transistor driver into the extracted network with its tap cells: delay and slew at every label."""
    drawn = layout.SpineLayout(described, variant=kit.variant)
    result = extraction.extract_layout(root, kit.corner, drawn, kit)
    if result["refused"]:
        raise PlaybackError(f"{described.name}: {result['refused']}")
    network_text = (layout.spine_folder(root, kit.corner, drawn) / "network.sp").read_text()
    hand = wire.HandModel(kit, described, root)
    levels = Levels.of(kit)
    settle = settle_ns(slew_ns, hand.load_farad(1.0) * 1e12, levels)
    rise = REFERENCE + levels.ramp_ns(slew_ns, True)
    victim = Wave(levels).edge(rise, slew_ns).edge(rise + settle, slew_ns)
    labels = ["driver"] + [f"tap{index}" for index in range(1, described.taps + 1)]
    lines = crosstalk.row_instances(kit, described, "", labels, labels[1:], "spine", "in")
    cells = {kit.cell_name(described.driver), described.cell}
    deck, session = crosstalk.open_session(kit, root, f"{described.name} playback reference", network_text,
                                           (lines, cells), cache)
    try:
        values = crosstalk.measure_nodes(deck, session, levels, victim, Wave(levels), rise + 2 * settle,
                                         [(label, label) for label in labels])
    finally:
        session.close()
    return values, session.count


def tap_farads(kit, root, described, cache, slews_ns=None):
    """The tap pin's capacitance for each edge, up to its middle crossing for delay and between its slew
    thresholds for slew, in F, with the pin driven at the given slew of each edge."""
    spec = {"kind": "tap", "outputs": kit.outputs(described.cell)}
    found = {"delay": {}, "slew": {}}
    for edge in EDGES:
        slew = (slews_ns or {}).get(edge, constraints.CAP_SLEW_NS)
        for figure, window in (("delay", "middle"), ("slew", "slew")):
            pin = constraints.pin_caps(str(root), kit.corner, described.cell, cache, spec=spec, window=window,
                                       slew_ns=round(slew, 4))["pins"][described.pin]
            found[figure][edge] = pin[f"{edge}_capacitance"] * 1e-12
    return found


def model(kit, root, described, slew_ns, fitted, tap_farad, cache):
    """Driver model into the pi model in ngspice at the driver pin, and D2M at every tap.

    The taps load the spine with their pin capacitance for the figure: up to the middle
    crossing for delay, between the slew thresholds for slew, so each figure has its own
    pi model and effective capacitance.
    """
    drawn = layout.SpineLayout(described, variant=kit.variant)
    networks = reduce.read_subcircuit(layout.spine_folder(root, kit.corner, drawn) / "network.sp")
    levels = Levels.of(kit)
    names = [f"tap{index}" for index in range(1, described.taps + 1)]
    values, used = {}, {}
    for edge in EDGES:
        metrics, pins = {}, {}
        for figure in FIGURES:
            net = loaded(networks["driver"], tap_farad[figure][edge])
            pi = reduce.pi_model(net, 1.0)
            metrics[figure] = reduce.tap_metrics(net, 1.0, names)
            near_pf, far_pf = pi["near_farad"] * 1e12, pi["far_farad"] * 1e12
            ceff = fitted.effective(edge, slew_ns, near_pf, pi["ohm"], far_pf)
            point = fitted.at(edge, slew_ns, ceff)
            used[f"{figure}_{edge}"] = {"ceff_pf": ceff, "pi": pi, **point}
            pins[figure] = _pin(root, levels, described, edge, slew_ns, pi, point, cache)[figure]
            values[f"driver_{figure}_{edge}"] = pins[figure]

        # each tap as the two-pole transfer of its first two moments, driven by the model's pin waveform
        shares = (levels.pct[f"slew_lower_threshold_pct_{edge}"] / 100, 0.5,
                  levels.pct[f"slew_upper_threshold_pct_{edge}"] / 100)
        for figure in FIGURES:
            model_point = used[f"{figure}_{edge}"]
            times, wave = driver.pin_wave(model_point, model_point["pi"]["near_farad"] * 1e12 + model_point["self_pf"],
                                          model_point["pi"]["ohm"], model_point["pi"]["far_farad"] * 1e12)
            pin_times = [reduce.crossing_time(times, wave, share) for share in shares]
            for name in names:
                metric = metrics[figure][name]
                tap = reduce.filtered(times, wave, metric["m1"] * 1e9, metric["m2"] * 1e18)
                tap_times = [reduce.crossing_time(times, tap, share) for share in shares]
                if figure == "delay":
                    values[f"{name}_delay_{edge}"] = pins["delay"] + (tap_times[1] - pin_times[1]) * 1000
                else:
                    values[f"{name}_slew_{edge}"] = pins["slew"] * (tap_times[2] - tap_times[0]) / \
                        (pin_times[2] - pin_times[0])
    return values, used


def _pin(root, levels, described, edge, slew_ns, pi, point, cache):
    """Delay and slew at the driver pin of the ramp behind its resistance into the pi model, in ps."""
    near_pf, far_pf = pi["near_farad"] * 1e12, pi["far_farad"] * 1e12

    # the driver's own capacitance sits on its output, beside the near capacitor
    deck = Deck(DECK, title=described.name, driver_ohm=point["ohm"],
                near_farad=pi["near_farad"] + point["self_pf"] * 1e-12, pi_ohm=pi["ohm"], far_farad=pi["far_farad"])
    rising = edge == "rise"
    source = Wave(levels, start_high=not rising).edge(REFERENCE, slew_ns)
    start = REFERENCE + point["start"]
    low, high = (0.0, levels.vdd) if rising else (levels.vdd, 0.0)
    ramp = [(0.0, low), (start, low), (start + max(point["duration"], 1e-6), high), (1e9, high)]
    ramp_pwl = " ".join(f"{time * 1e-9:.12e} {volts:g}" for time, volts in ramp)
    settle = 12 * (point["ohm"] * (near_pf + far_pf + point["self_pf"]) + pi["ohm"] * far_pf) * 1e-3
    with Session(deck.text, Path(root) / "build" / "runs",
                 Cache(Path(root) / "build" / "cache") if cache else None) as session:
        found = session.step(deck.step(edge=edge, input_pwl=source.pwl(), ramp_pwl=ramp_pwl, driver_ohm=point["ohm"],
                                       tstop_ns=start + point["duration"] + settle + 0.5, t=levels.template()),
                             [f"driver_delay_{edge}", f"driver_slew_{edge}"])
    return {"delay": found[f"driver_delay_{edge}"] * 1e12, "slew": found[f"driver_slew_{edge}"] * 1e12}


def run_spine(root, corner, layer, taps, cell_driver, slews_ns, cache=True):
    """Each input slew of one spine and driver; one job, so that the spine's run folder has one worker."""
    return [run_point(root, corner, layer, taps, cell_driver, slew_ns, cache) for slew_ns in slews_ns]


def run_point(root, corner, layer, taps, cell_driver, slew_ns, cache=True):
    kit = Kit(corner=corner, root=root)
    described = spine(kit, layer, taps, cell_driver)
    fitted = driver.DriverModel(driver.characterise(root, corner, cell_driver, cache))
    measured, transients = reference(kit, root, described, slew_ns, cache)
    # the taps' capacitance depends on how fast they are driven: a first pass at the pin
    # capacitance deck's slew gives the far tap's slew, at which the second pass takes them
    first, _ = model(kit, root, described, slew_ns, fitted, tap_farads(kit, root, described, cache), cache)
    far = {edge: first[f"tap{taps}_slew_{edge}"] / 1000 for edge in EDGES}
    modelled, used = model(kit, root, described, slew_ns, fitted, tap_farads(kit, root, described, cache, far), cache)
    rows = []
    for name in ["driver"] + [f"tap{index}" for index in range(1, taps + 1)]:
        for figure in FIGURES:
            for edge in EDGES:
                key = f"{name}_{figure}_{edge}"
                error, error_pct, passed = judge(modelled[key], measured[key])
                rows.append({"spine": described.name, "driver": kit.cell_name(cell_driver), "layer": layer,
                             "taps": taps, "slew_ns": slew_ns, "node": name, "figure": figure, "edge": edge,
                             "model_ps": modelled[key], "reference_ps": measured[key], "error_ps": error,
                             "error_pct": error_pct, "passed": passed})
    return {"spine": described.name, "slew_ns": slew_ns, "rows": rows, "used": used, "transients": transients}


def run(root, kit, workers=None, cache=True, spines=SPINES):
    jobs = [(run_spine, (str(root), kit.corner, layer, taps, cell, SLEWS_NS, cache))
            for cell in driver.DRIVERS for layer, taps in spines]
    return [point for points in run_jobs(jobs, workers, label="ngspice", unit="spine") for point in points]


# ------------------------------------------------------------------------------
# report
# ------------------------------------------------------------------------------

def misses(results):
    """Each driver and spine with a point outside the limit, with its worst error."""
    found = {}
    for result in results:
        failed = [row for row in result["rows"] if not row["passed"]]
        if failed:
            row = worst(failed)
            key = f"{row['driver'].split('__')[-1]}:{row['spine']}"
            found[key] = (f"{row['error_pct']:+.1f}% ({row['error_ps']:+.1f} ps) at {row['node']} {row['figure']} "
                          f"{row['edge']}, {row['slew_ns']:g} ns input")
    return found


def report(results, kit, command, commit, found):
    rows = [row for result in results for row in result["rows"]]
    lines = [f"# Driver and pi models against the transistor netlist at {kit.corner}", "",
             f"Made by `{command}` at commit {commit}.", "",
             f"Each point drives one extracted spine, as written by `udspine check extraction`, from its driver "
             f"cell at an input slew off the driver fit's grid ({', '.join(f'{slew:g}' for slew in SLEWS_NS)} ns). "
             f"The reference runs the driver's C-extracted netlist into the full network with every tap cell's "
             f"netlist. The model runs the driver's ramp behind its resistance, at the effective capacitance of "
             f"the pi model, into that pi model in ngspice. Each tap is taken as the two-pole transfer of its "
             f"first two transfer moments from the driver pin, driven by the model's driver pin waveform; its "
             f"delay is added to the pin's and its slew scaled by the pin's. The driver's resistance is the "
             f"time constant of its output's tail over the node's capacitance. The taps "
             f"load the pi model with their pin capacitance up to the middle crossing for delay and between the "
             f"slew thresholds for slew, each taken at the far tap's slew. Compared are the 50% delay from the "
             f"input and the 20-80% slew, rising and falling, at the driver pin and every tap. The limit is "
             f"{LIMIT_PCT:g}% or {LIMIT_PS:g} ps, whichever is larger, on the worst point.", "",
             "## 1 Worst error per driver, layer and tap count", "",
             "The table below gives the worst delay and slew error of each group, as a share of the reference.", "",
             "| driver | layer | taps | points | worst delay error (%) | at | worst slew error (%) | at | result |",
             "|---|---|---|---|---|---|---|---|---|"]
    groups = {}
    for row in rows:
        groups.setdefault((row["driver"], row["layer"], row["taps"]), []).append(row)
    for (cell, layer, taps), members in groups.items():
        parts = []
        for figure in FIGURES:
            picked = worst([row for row in members if row["figure"] == figure])
            parts.append(f"{picked['error_pct']:+.2f} | {picked['node']} {picked['edge']}, {picked['slew_ns']:g} ns")
        passed = all(row["passed"] for row in members)
        lines.append(f"| {cell.split('__')[-1]} | {layer} | {taps} | {len(members)} | {parts[0]} | {parts[1]} "
                     f"| {'pass' if passed else 'miss'} |")
    lines += ["", "## 2 Models used", "",
              "The table below gives, for each point and edge, the pi model of the spine with its taps for delay, "
              "its effective capacitance and the driver model there.", "",
              "| spine | input (ns) | edge | C near (fF) | R (ohm) | C far (fF) | Ceff (fF) | ramp start (ps) "
              "| ramp (ps) | driver R (ohm) |", "|---|---|---|---|---|---|---|---|---|---|"]
    for result in results:
        for edge in EDGES:
            used = result["used"][f"delay_{edge}"]
            pi = used["pi"]
            lines.append(f"| {result['spine']} | {result['slew_ns']:g} | {edge} | {pi['near_farad'] * 1e15:.2f} "
                         f"| {pi['ohm']:.1f} | {pi['far_farad'] * 1e15:.2f} | {used['ceff_pf'] * 1e3:.2f} "
                         f"| {used['start'] * 1e3:.1f} | {used['duration'] * 1e3:.1f} | {used['ohm']:.0f} |")
    lines += ["", "## 3 Misses", ""]
    if found:
        lines += ["The drivers and spines below miss; later stages leave them out.", "",
                  "| driver and spine | worst error |", "|---|---|"]
        lines += [f"| {key} | {reason} |" for key, reason in found.items()]
    else:
        lines.append("No point misses.")
    return "\n".join(lines) + "\n"
