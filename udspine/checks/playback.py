# ------------------------------------------------------------------------------
# playback.py  driver and pi models against the transistor netlist
# ------------------------------------------------------------------------------

import math
from pathlib import Path

from .. import driver, layout, reduce, row, tables, wire
from ..bench import Levels, Wave, settle_ns
from ..kit import Kit
from ..row import EDGES, FIGURES
from ..spice import Cache, Deck, Session, run_jobs
from . import extraction

LIMIT_PCT   = 5.0
LIMIT_PS    = 2.0
REFERENCE   = 1.0
DECK        = "playback.sp"
CROSSINGS   = ("low", "middle", "high")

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


def extracted(kit, root, described):
    """The spine's extracted network, as `udspine check extraction` writes it, in its file's text."""
    drawn = layout.SpineLayout(described, variant=kit.variant)
    result = extraction.extract_layout(root, kit.corner, drawn, kit)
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


def run_spine(root, corner, layer, taps, cell_driver, slews_ns, cache=True):
    """Each input slew of one spine and driver; one job, so that the spine's run folder has one worker."""
    kit = Kit(corner=corner, root=root)
    fitted = driver.DriverModel(driver.characterise(root, corner, cell_driver, cache))
    network_text = extracted(kit, root, spine(kit, layer, taps, cell_driver))
    return [run_point(root, corner, layer, taps, cell_driver, slew_ns, cache, fitted, network_text)
            for slew_ns in slews_ns]


def run_point(root, corner, layer, taps, cell_driver, slew_ns, cache, fitted, network_text):
    kit = Kit(corner=corner, root=root)
    described = spine(kit, layer, taps, cell_driver)
    measured, transients = reference(kit, root, described, slew_ns, cache, network_text)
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
             f"netlist. The model takes each output crossing (lower slew, output threshold, upper slew) with "
             f"its own load: every tap holds its pin's capacitance up to that crossing, each band of the "
             f"pin's ramp weighted by the time a resistive drive takes to cross it, at the far tap's slew. "
             f"That load gives the crossing's pi model. The driver's ramp behind its resistance drives the pi "
             f"model in ngspice at the effective capacitance by charge at the output threshold for the middle "
             f"crossing and at the upper slew threshold for both slew crossings. Each tap crossing is the "
             f"two-moment transfer of the tap (two poles, or a pole and a zero near the driver) driven by the "
             f"model's pin waveform. Compared are the 50% delay from the input and the 20-80% slew, rising "
             f"and falling, at the driver pin and every tap. The limit is {LIMIT_PCT:g}% or {LIMIT_PS:g} ps, "
             f"whichever is larger, on the worst point.", "",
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
              "The table below gives, for each point, edge and output crossing, the tap capacitance up to that "
              "crossing, the pi model of the spine with its taps, the effective capacitance and the driver "
              "model there.", "",
              "| spine | input (ns) | edge | crossing | tap C (fF) | C near (fF) | R (ohm) | C far (fF) | Ceff (fF) "
              "| ramp start (ps) | ramp (ps) | driver R (ohm) |", "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for result in results:
        for edge in EDGES:
            for crossing in CROSSINGS:
                used = result["used"][f"{crossing}_{edge}"]
                pi = used["pi"]
                lines.append(f"| {result['spine']} | {result['slew_ns']:g} | {edge} | {crossing} "
                             f"| {used['tap_farad'] * 1e15:.3f} | {pi['near_farad'] * 1e15:.2f} "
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
