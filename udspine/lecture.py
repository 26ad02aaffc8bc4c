# ------------------------------------------------------------------------------
# lecture.py  lecture wire claims measured in ngspice
# ------------------------------------------------------------------------------

import math
import time
from dataclasses import dataclass
from pathlib import Path

from . import network
from .spice import Cache, Deck, Session

OHM       = 1e3
FARAD     = 1e-12
RC_S      = OHM * FARAD

# ngspice builds the URC element from RC lumps graded by k from each end, and its default
# gives 3 lumps at RC = 1 ns, so the ratio and count are set here
URC_K     = 1.1
URC_LUMPS = 100

FIGURES    = ("delay", "slew_10_90", "slew_20_80", "elmore")
THRESHOLDS = {
    "delay":      (0.5, 0.5),
    "slew_10_90": (0.1, 0.9),
    "slew_20_80": (0.2, 0.8),
}
LABELS = {
    "delay":      ("50% delay", "50% in, 50% out"),
    "slew_10_90": ("10-90% slew", "10%, 90% out"),
    "slew_20_80": ("20-80% slew", "20%, 80% out"),
    "elmore":     ("Elmore delay", "area, in minus out"),
}

ELMORE_RC     = 0.5
AGREEMENT_PCT = 0.5
SECTIONS_PCT  = 5.0

ELMORE_AGAIN = 'Lecture 11, "Interconnect Modeling: Elmore Again!"'
WIRE_DELAYS  = 'Lecture 9, "Wire delays"'


class LectureError(Exception):
    pass


# ------------------------------------------------------------------------------
# lines
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Line:
    name: str
    kind: str
    sections: int = 0
    nodal: bool = True

    @property
    def label(self):
        if self.kind == "urc":
            return "URC element"
        if self.name == "rc":
            return "one R and one C"
        return f"{self.kind} ladder, {self.sections} sections"

    def ladder(self):
        return network.line(self.kind, self.sections, OHM, FARAD)


LUMPED      = Line("rc", "L", 1)
URC         = Line("urc", "urc", nodal=False)
# the nodal solve of 1000 sections is dense and spreads over every core through BLAS threads,
# and the report never uses it, so it is skipped
PI_1000     = Line("pi1000", "pi", 1000, nodal=False)
PI_LADDERS  = tuple(Line(f"pi{n}", "pi", n) for n in range(1, 21))
T_LADDERS   = tuple(Line(f"t{n}", "T", n) for n in range(1, 21))
L_LADDERS   = tuple(Line(f"l{n}", "L", n) for n in range(1, 41))

GROUPS = {
    "lumped":      ("one R and one C", (LUMPED,)),
    "distributed": ("URC element and 1000-section pi ladder", (URC, PI_1000)),
    "ladders":     ("pi and T ladders of 1 to 20 sections", PI_LADDERS + T_LADDERS),
    "sections":    ("L ladders of 1 to 40 sections", L_LADDERS),
}


# ------------------------------------------------------------------------------
# simulation
# ------------------------------------------------------------------------------

def _deck_line(line):
    if line.kind == "urc":
        return {"name": line.name, "kind": "urc", "k": URC_K, "lumps": URC_LUMPS}
    return {"name": line.name, "kind": line.kind,
            "subcircuit": line.ladder().subcircuit(f"{line.name}_line")}


def simulate(root, title, lines, binary="ngspice", cache=True):
    """Far-end figures of each line in RC from one ngspice transient, and the session's cost."""
    root = Path(root)
    deck = Deck("lecture.sp", title=title, lines=[_deck_line(line) for line in lines], ohm=OHM, farad=FARAD)
    names = [line.name for line in lines]
    measures = [f"{name}_{figure}" for name in names for figure in FIGURES]

    started = time.monotonic()
    with Session(deck.text, root / "build" / "runs", Cache(root / "build" / "cache" if cache else None),
                 binary=binary) as session:
        values = session.step(deck.step(names=names, thresholds=THRESHOLDS), measures)
        simulated = session.simulated
    seconds = time.monotonic() - started

    rows = []
    for line in lines:
        row = {"table": "line", "name": line.name, "kind": line.kind, "sections": line.sections,
               "label": line.label}
        for figure in FIGURES:
            row[figure] = values[f"{line.name}_{figure}"] / RC_S
        row["nodal"] = network.elmore_nodal(line.ladder())["out"] / RC_S if line.nodal else None
        rows.append(row)
    session_row = {"table": "run", "title": title, "lines": len(lines), "simulated": simulated > 0,
                   "seconds": seconds}
    return rows, session_row


def run(root, binary="ngspice", cache=True):
    rows = []
    for group, (title, lines) in GROUPS.items():
        figures, session_row = simulate(root, title, lines, binary, cache)
        rows += [dict(row, group=group) for row in figures + [session_row]]
    return rows


# ------------------------------------------------------------------------------
# judgment
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Claim:
    figure: str
    claimed: float
    tolerance: float


# each tolerance is half a unit in the last digit that the lecture gives
LUMPED_CLAIMS      = (Claim("delay", 0.69, 0.005), Claim("slew_10_90", 2.2, 0.05))
DISTRIBUTED_CLAIMS = (Claim("delay", 0.38, 0.005), Claim("slew_10_90", 0.9, 0.05))
ELMORE_CLAIM       = Claim("elmore", ELMORE_RC, ELMORE_RC * AGREEMENT_PCT / 100)
SECTIONS_CLAIM     = Claim("sections", 10, 5)


def within(difference, limit):
    # A figure exactly on its limit counts as inside. The slack of 1e-9 only absorbs floating-point
    # rounding, which would otherwise push the 20-section L ladder's Elmore delay (5% above RC/2) out.
    return abs(difference) <= limit * (1 + 1e-9)


def percent(value, reference):
    return 100 * (value / reference - 1)


def judge(claim, value):
    """Whether the value is within the claim's tolerance, and its difference in percent."""
    difference = value - claim.claimed
    return within(difference, claim.tolerance), 100 * difference / claim.claimed


def worst(rows, target, figure):
    """The row whose figure lies furthest from the target."""
    if not rows:
        raise LectureError(f"no rows to judge {figure} on")
    return max(rows, key=lambda row: abs(measured(row, figure) - target))


def least_sections(rows, reference, figure="delay", limit_pct=SECTIONS_PCT):
    """Fewest sections whose figure is within the limit of the reference, or None."""
    inside = [row["sections"] for row in rows if within(percent(measured(row, figure), reference), limit_pct)]
    return min(inside) if inside else None


def measured(row, figure):
    value = row.get(figure)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise LectureError(f"{row.get('name', 'a row')}: {figure} is missing or unreadable ({value!r})")
    return value


def _line(rows, name):
    found = [row for row in rows if row.get("table") == "line" and row.get("name") == name]
    if len(found) != 1:
        raise LectureError(f"line {name} is {'missing from' if not found else 'repeated in'} the rows")
    return found[0]


# ------------------------------------------------------------------------------
# report
# ------------------------------------------------------------------------------

def _rc(value, digits=4):
    return f"{value:.{digits}f}"


def _signed(value, digits):
    value = round(value, digits)
    return f"{value:+.{digits}f}" if value else f"{0:.{digits}f}"


def _held(held):
    return "yes" if held else "no"


CLAIM_HEADER = ["| figure | thresholds | reference | claimed (RC) | measured (RC) | tolerance (%) "
                "| difference (%) | held |",
                "|---|---|---|---|---|---|---|---|"]


def _claim_rows(rows, claims, references):
    lines = []
    for figure in ("delay", "slew_10_90", "slew_20_80"):
        claim = next((claim for claim in claims if claim.figure == figure), None)
        name, thresholds = LABELS[figure]
        for line in references:
            value = measured(_line(rows, line.name), figure)
            if claim is None:
                lines.append(f"| {name} | {thresholds} | {line.label} | none | {_rc(value)} | | | |")
                continue
            held, difference = judge(claim, value)
            lines.append(f"| {name} | {thresholds} | {line.label} | {claim.claimed:g} | {_rc(value)} "
                         f"| {100 * claim.tolerance / claim.claimed:.2f} | {_signed(difference, 2)} "
                         f"| {_held(held)} |")
    return lines


def _introduction():
    return [
        f"Every line has a total resistance of {OHM / 1e3:g} kohm and a total capacitance of "
        f"{FARAD * 1e12:g} pF (RC = {RC_S * 1e9:g} ns). It is driven at its near end by a 0 to 1 V ramp of "
        "1 ps and left open at its far end, where every figure is measured. Each group of lines is one "
        "transient of 20 RC in the deck template decks/lecture.sp, with a maximum step of 1 ps and reltol "
        "1e-6. Figures are in units of RC, and delays start at the input's 50% point. The Elmore delay is "
        "measured as the area between the input and output waveforms, which equals the first moment of the "
        "impulse response and does not depend on the project's nodal code.", "",
        "A figure that the lecture gives to one or two digits holds when the measurement lies within half a "
        "unit of its last digit (0.69 holds from 0.685 to 0.695). RC/2 is exact, so it is held to "
        f"{AGREEMENT_PCT:g}%, the agreement required between the ngspice area and the nodal Elmore delay. "
        "The count of about 10 sections is read as a figure of one digit, so 5 to 15 sections hold. A figure "
        "exactly on a limit is inside it.", "",
    ]


def _distributed(rows):
    urc, pi_1000 = _line(rows, URC.name), _line(rows, PI_1000.name)
    text = ["## 2 Distributed RC", "",
            f"The URC element (k = {URC_K:g}, n = {URC_LUMPS}, which ngspice builds as {URC_LUMPS} graded RC "
            "lumps from each end) and a pi ladder of 1000 sections, run together as the group `distributed`, "
            "give the figures below against the same section.", ""]
    text += CLAIM_HEADER + _claim_rows(rows, DISTRIBUTED_CLAIMS, (URC, PI_1000)) + [""]
    text += [f"The two references are compared below. They must agree within {AGREEMENT_PCT:g}% on every "
             "figure.", "",
             "| figure | thresholds | URC (RC) | pi, 1000 sections (RC) | difference (%) | agree |",
             "|---|---|---|---|---|---|"]
    for figure in FIGURES:
        name, thresholds = LABELS[figure]
        first, second = measured(urc, figure), measured(pi_1000, figure)
        difference = percent(first, second)
        text.append(f"| {name} | {thresholds} | {_rc(first, 5)} | {_rc(second, 5)} | {_signed(difference, 3)} "
                    f"| {_held(within(difference, AGREEMENT_PCT))} |")
    return text + [""]


def _ladders(rows):
    ladders = [_line(rows, line.name) for line in PI_LADDERS + T_LADDERS]
    text = ["## 3 Pi and T ladders", "",
            f"The claim of {WIRE_DELAYS}, that the Elmore delay of a pi or T ladder is RC/2 for any number of "
            "sections, is judged below on the worst ladder of each kind by its area. The ladders ran together "
            "as the group `ladders`.", "",
            "| claim | reference | worst | claimed (RC) | measured (RC) | tolerance (%) | difference (%) | held |",
            "|---|---|---|---|---|---|---|---|"]
    for kind, group in (("pi", PI_LADDERS), ("T", T_LADDERS)):
        row = worst([_line(rows, line.name) for line in group], ELMORE_RC, "elmore")
        held, difference = judge(ELMORE_CLAIM, row["elmore"])
        text.append(f"| Elmore delay RC/2 | {kind} ladders, 1 to 20 sections | n = {row['sections']} "
                    f"| {ELMORE_RC:g} | {_rc(row['elmore'], 5)} | {AGREEMENT_PCT:g} | {_signed(difference, 3)} "
                    f"| {_held(held)} |")

    spread = max(abs(percent(measured(row, "elmore"), measured(row, "nodal"))) for row in ladders)
    text += ["", "Every ladder is listed below with its Elmore delay by area and by the project's nodal "
             f"analysis (elmore_nodal). The two differ by {spread:.3f}% at most, and the limit is "
             f"{AGREEMENT_PCT:g}% ({'met' if within(spread, AGREEMENT_PCT) else 'missed'})."]
    pairs = zip(PI_LADDERS, T_LADDERS)
    if all(_line(rows, pi.name)[figure] == _line(rows, tee.name)[figure] for pi, tee in pairs for figure in FIGURES):
        text[-1] += (" Pi and T ladders of the same count gave the same far-end figures to every digit that "
                     "ngspice printed.")
    text += ["", "| ladder | sections | Elmore, area (RC) | Elmore, nodal (RC) | area to nodal (%) "
             "| area to RC/2 (%) | 50% delay (RC) | 10-90% slew (RC) | 20-80% slew (RC) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in ladders:
        area, nodal = measured(row, "elmore"), measured(row, "nodal")
        text.append(f"| {row['kind']} | {row['sections']} | {_rc(area, 5)} | {_rc(nodal, 5)} "
                    f"| {_signed(percent(area, nodal), 3)} | {_signed(percent(area, ELMORE_RC), 3)} "
                    f"| {_rc(measured(row, 'delay'))} | {_rc(measured(row, 'slew_10_90'))} "
                    f"| {_rc(measured(row, 'slew_20_80'))} |")
    return text + [""]


def _sections(rows):
    urc, pi_1000 = _line(rows, URC.name), _line(rows, PI_1000.name)
    sections = [_line(rows, line.name) for line in L_LADDERS]
    by_count = {row["sections"]: row for row in sections}
    largest = max(by_count)
    tolerance = 100 * SECTIONS_CLAIM.tolerance / SECTIONS_CLAIM.claimed
    text = ["## 4 L ladders", "",
            f"The claim of {WIRE_DELAYS}, that an L ladder needs about 10 sections to come within "
            f"{SECTIONS_PCT:g}%, is judged below by the fewest sections that reach it. It is read on the 50% "
            "delay against each distributed reference of section 2, and on the Elmore delay against RC/2, "
            "which is the figure that the lecture names. The error of the fewest count and of one section "
            f"less is given beside it. The ladders ran together as the group `sections`.", "",
            "| reading | reference | claimed (sections) | fewest sections | error there (%) "
            "| error one less (%) | tolerance (%) | difference (%) | held |",
            "|---|---|---|---|---|---|---|---|---|"]
    readings = (("50% delay", "URC element", "delay", measured(urc, "delay")),
                ("50% delay", "pi ladder, 1000 sections", "delay", measured(pi_1000, "delay")),
                ("Elmore delay by area", "RC/2", "elmore", ELMORE_RC))
    for reading, label, figure, reference in readings:
        fewest = least_sections(sections, reference, figure)
        start = f"| {reading} | {label} | {SECTIONS_CLAIM.claimed} "
        if fewest is None:
            text.append(start + f"| none up to {largest} | | | {tolerance:.0f} | | no |")
            continue
        error = _signed(percent(measured(by_count[fewest], figure), reference), 3)
        before = _signed(percent(measured(by_count[fewest - 1], figure), reference), 3) if fewest > 1 else ""
        held, difference = judge(SECTIONS_CLAIM, fewest)
        text.append(start + f"| {fewest} | {error} | {before} | {tolerance:.0f} | {_signed(difference, 0)} "
                    f"| {_held(held)} |")

    text += ["", "Every L ladder is listed below with its errors against the references.", "",
             "| sections | 50% delay (RC) | to URC (%) | to pi, 1000 (%) | 10-90% slew (RC) | 20-80% slew (RC) "
             "| Elmore, area (RC) | Elmore, nodal (RC) | area to RC/2 (%) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in sections:
        delay, area = measured(row, "delay"), measured(row, "elmore")
        text.append(f"| {row['sections']} | {_rc(delay)} | {_signed(percent(delay, measured(urc, 'delay')), 2)} "
                    f"| {_signed(percent(delay, measured(pi_1000, 'delay')), 2)} "
                    f"| {_rc(measured(row, 'slew_10_90'))} | {_rc(measured(row, 'slew_20_80'))} "
                    f"| {_rc(area, 5)} | {_rc(measured(row, 'nodal'), 5)} | {_signed(percent(area, ELMORE_RC), 3)} |")
    return text + [""]


def _runs(rows):
    sessions = [row for row in rows if row.get("table") == "run"]
    if not sessions:
        raise LectureError("the rows hold no ngspice session")
    total = sum(row["seconds"] for row in sessions)
    text = ["## 5 Runs", "",
            "Each group of lines ran as one ngspice session of one transient on one thread. A group whose "
            "session input was already in build/cache was read from there without simulating. The groups "
            f"took {total:.1f} s in all.", "",
            "| group | deck title | lines | source | seconds |",
            "|---|---|---|---|---|"]
    for row in sessions:
        text.append(f"| {row.get('group', '')} | {row['title']} | {row['lines']} | {'ngspice' if row['simulated'] else 'cache'} "
                    f"| {row['seconds']:.1f} |")
    return text


def report(rows, command, commit):
    text = ["# Lecture claims in ngspice", "", f"Made by `{command}` at commit {commit}.", ""]
    text += _introduction()
    text += ["## 1 Lumped RC", "",
             "One resistor and one capacitor, run alone as the group `lumped`, give the "
             f"figures below against {ELMORE_AGAIN}.", ""]
    text += CLAIM_HEADER + _claim_rows(rows, LUMPED_CLAIMS, (LUMPED,)) + [""]
    text += _distributed(rows)
    text += _ladders(rows)
    text += _sections(rows)
    text += _runs(rows)
    return "\n".join(text) + "\n"
