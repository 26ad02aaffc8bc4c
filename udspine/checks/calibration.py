# ------------------------------------------------------------------------------
# calibration.py  hand wire model against Magic extraction
# ------------------------------------------------------------------------------

from .. import extract, layout, wire
from ..spice import run_jobs

# Lecture 9, "Wire extraction": extraction is good to 5-10%
LIMIT_PCT = {"resistance": 5.0, "capacitance": 10.0, "coupling": 10.0}

# Lecture 11, "Sky130 Resistances", Table 91, in milliohm per square or per cut; printed
# beside the values read from the tech file and used for nothing else
LECTURE_MOHM = {"met1": 125, "met2": 125, "met3": 47, "met4": 47,
                "via": 4500, "via2": 3410, "via3": 3410, "mcon": 152000}


class CalibrationError(Exception):
    pass


# ------------------------------------------------------------------------------
# hand figures
# ------------------------------------------------------------------------------

def hand(kit, description):
    """Resistance between the end nodes and capacitance of one calibration wire, in ohm and fF."""
    tech = kit.wire(description.variant)
    terms = tech.layers[description.layer]
    if description.cells:
        count, cell = description.cells
        per_um = wire.row_terms(kit, tech, description.layer, description.width_um, description.spacing_um,
                                cell, description.track_um, 1.0)
    else:
        per_um = wire.bare_terms(tech, description.layer, description.width_um, description.spacing_um, 1.0)
    ends = 2 * description.width_um * terms.fringe_f_um
    return {"resistance_ohm": terms.sheet_ohm * description.span_um / description.width_um,
            "capacitance_ff": (per_um["total_f_um"] * description.length_um + ends) * 1e15,
            "coupling_ff": per_um["coupling_f_um"] * description.length_um * 1e15}


def error_pct(model, reference):
    if reference is None or model is None or not reference > 0:
        raise CalibrationError(f"a figure to compare is missing or not positive: {model} against {reference}")
    return (model / reference - 1) * 100


def judge(figure, model, reference):
    """Signed error in percent and whether it lies inside the figure's limit."""
    error = error_pct(model, reference)
    return error, abs(error) <= LIMIT_PCT[figure]


# ------------------------------------------------------------------------------
# runs
# ------------------------------------------------------------------------------

def _magic(root, corner, description):
    return extract.run(layout.write(root, corner, description))


def run(root, kit, workers=None):
    """Each calibration layout extracted by Magic and judged against the hand model."""
    descriptions = layout.calibration(kit)
    magic = run_jobs([(_magic, (str(root), kit.corner, description)) for description in descriptions],
                     workers, label="Magic", unit="layout")
    rows = []
    for description, figures in zip(descriptions, magic):
        model = hand(kit, description)
        measured = {"resistance_ohm": figures["resistance_ohm"], "capacitance_ff": figures["total_ff"],
                    "coupling_ff": sum(figures["coupling_ff"].get(net, 0.0) for net in layout.NEIGHBOURS)}
        row = {"layout": description.name, "layer": description.layer, "case": description.case,
               "hand": model, "magic": measured, "errors": {}, "passed": True}
        for figure, key in (("resistance", "resistance_ohm"), ("capacitance", "capacitance_ff"),
                            ("coupling", "coupling_ff")):
            if figure == "coupling" and description.spacing_um is None:
                continue
            error, passed = judge(figure, model[key], measured[key])
            row["errors"][figure] = error
            row["passed"] &= passed
        rows.append(row)
    return rows


def misses(rows):
    return [f"calibration miss: {figure} of {row['layout']} {error:+.1f}%" for row in rows
            for figure, error in row["errors"].items() if abs(error) > LIMIT_PCT[figure]]


# ------------------------------------------------------------------------------
# report
# ------------------------------------------------------------------------------

def report(rows, kit, command, commit):
    tech = kit.wire()
    lines = [f"# Hand wire model against Magic at {kit.corner}", "",
             f"Made by `{command}` at commit {commit}.", "",
             f"Each layout is one wire of {_length(kit):g} um at the layer's minimum width, drawn "
             f"by a generated Magic script and extracted flat with style ngspice({kit.variant}). The row "
             f"layouts run over four sky130_fd_sc_hd__dfrtp_1 cells on the track that a CLK spine takes. "
             f"Resistance is taken between the two end labels and capacitance is the wire's total, with "
             f"coupling to the neighbours at a Miller factor of 1. The limits are {LIMIT_PCT['resistance']:g}% "
             f"on resistance and {LIMIT_PCT['capacitance']:g}% on capacitance and on neighbour coupling "
             f"(Lecture 9, \"Wire extraction\").", "",
             "## 1 Results", "",
             "The table below gives the hand figure, Magic's, and the error of the hand model.", "",
             "| layout | R hand (ohm) | R Magic (ohm) | R error (%) | C hand (fF) | C Magic (fF) | C error (%) "
             "| coupling hand (fF) | coupling Magic (fF) | coupling error (%) | result |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        model, measured, errors = row["hand"], row["magic"], row["errors"]
        coupling = (f"{model['coupling_ff']:.3f} | {measured['coupling_ff']:.3f} | {errors['coupling']:+.2f}"
                    if "coupling" in errors else "| |")
        lines.append(f"| {row['layout']} | {model['resistance_ohm']:.3f} | {measured['resistance_ohm']:.3f} "
                     f"| {errors['resistance']:+.2f} | {model['capacitance_ff']:.3f} "
                     f"| {measured['capacitance_ff']:.3f} | {errors['capacitance']:+.2f} | {coupling} "
                     f"| {'pass' if row['passed'] else 'miss'} |")
    lines += ["", "Over fets the hand model takes the poly rules alone. On met3 Magic matches the diffusion "
              "and the poly side-overlap rules there and removes the shielded fringe from ground twice, so "
              "the met3 row layout is expected to read about 1% under Magic.",
              "", "## 2 Terms read from the tech file", "",
              f"The terms below were read from extract style ngspice({kit.variant}) of the Magic tech file. "
              "The sheet and via resistances of Lecture 11, \"Sky130 Resistances\", are printed beside them "
              "for comparison and are not used.", "",
              "| layer | sheet (mohm/sq) | lecture (mohm/sq) | area (aF/um2) | fringe (aF/um) "
              "| sidewall (aF) | sidewall offset (um) |",
              "|---|---|---|---|---|---|---|"]
    for name in layout.CALIBRATION_LAYERS:
        terms = tech.layers[name]
        lines.append(f"| {name} | {terms.sheet_ohm * 1e3:g} | {LECTURE_MOHM[name]} | {terms.area_f_um2 * 1e18:g} "
                     f"| {terms.fringe_f_um * 1e18:g} | {terms.sidewall_f * 1e18:g} "
                     f"| {terms.sidewall_offset_um:g} |")
    lines += ["", "The via resistances per cut are compared in the same way.", "",
              "| via | read (mohm) | lecture (mohm) |", "|---|---|---|"]
    for name in ("mcon", "via", "via2", "via3"):
        lines.append(f"| {name} | {tech.via_ohm[name] * 1e3:g} | {LECTURE_MOHM[name]} |")
    return "\n".join(lines) + "\n"


def _length(kit):
    count, cell = layout.CALIBRATION_CELLS
    return count * kit.size_um(cell)[0]
