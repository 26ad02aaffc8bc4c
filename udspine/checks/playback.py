# ------------------------------------------------------------------------------
# playback.py  driver and pi models against the transistor netlist
# ------------------------------------------------------------------------------

from .. import driver
from ..kit import Kit
from ..playback import CROSSINGS, extracted, model, reference, spine, tap_farads
from ..row import EDGES, FIGURES
from ..spice import run_jobs

LIMIT_PCT = 5.0
LIMIT_PS  = 2.0

# input slews off the fit's grid, in ns
SLEWS_NS = (0.065, 0.33)

# the CI set: for each driver the 8- and 64-tap met2 spines, and an 8-tap spine on each other layer
SPINES = (("met2", 8), ("met2", 64), ("met1", 8), ("met3", 8), ("met4", 8))


class PlaybackCheckError(Exception):
    pass


# ------------------------------------------------------------------------------
# judging
# ------------------------------------------------------------------------------

def allowed_ps(reference_ps):
    return max(abs(reference_ps) * LIMIT_PCT / 100, LIMIT_PS)


def judge(model_ps, reference_ps):
    """Error in ps and in percent, and whether it lies inside 5% or 2 ps, whichever is larger."""
    if model_ps is None or reference_ps is None or not reference_ps > 0:
        raise PlaybackCheckError(f"a figure to compare is missing or not positive: {model_ps} against {reference_ps}")
    error = model_ps - reference_ps
    return error, error / reference_ps * 100, abs(error) <= allowed_ps(reference_ps)


def worst(rows):
    """The row whose error takes most of its allowance; the first one wins a tie."""
    if not rows:
        raise PlaybackCheckError("no point to pick the worst from")
    return max(enumerate(rows), key=lambda item: (abs(item[1]["error_ps"]) / allowed_ps(item[1]["reference_ps"]),
                                                  -item[0]))[1]


# ------------------------------------------------------------------------------
# one spine
# ------------------------------------------------------------------------------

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
