# ------------------------------------------------------------------------------
# macro.py  boundary constraints at the macro pins, direct and estimated
# ------------------------------------------------------------------------------

import csv
import math
import re
import time
from dataclasses import dataclass
from pathlib import Path

from . import layout, liberty, taps, wire
from .bench import CELLS, EDGE_NS, Bench, BenchError, Levels, Wave
from .kit import Kit
from .pulses import least_width
from .row import CLOCK, DATA_PINS, MacroRow
from .search import WIDENINGS, Search, SearchError, delay_within, held_and_captured, on_rail, worst
from .spice import run_jobs
from .spines import DRIVER, FLOP, PAIR_LAYER, PAIRS, extract_layout

# macro-pin timing
START_NS = 0.2
# past an edge's ramp every tap of either spine has settled, and so has every Q the edge moves
SPINE_NS = 1.2
# held window after a pulse, and the undisturbed pulse past the floor, as at zero length
HELD_NS  = 3.0
LONG_NS  = 2.0
MEET_NS  = 1e-6

# brackets: the direct search about the estimate, the estimate about its seed
DIRECT_HALF_WIDTH_NS   = 0.002
ESTIMATE_HALF_WIDTH_NS = 0.005
ESTIMATE_WIDENINGS     = 6
# the study measures the estimate's errors, so it brackets every figure as wide as the largest seen
STUDY_HALF_WIDTH_NS    = 0.032

TAP_DECK = "tap.sp"
# kinds whose two spines switch within each other's settling, so that the estimate without the mutual
# capacitance differs from the one with it
COUPLED  = ("recovery", "removal")
KINDS    = ("recovery", "removal", "min_pulse_width", "setup", "hold")
LEVELS   = {"high": "rise_constraint", "low": "fall_constraint"}


class MacroError(Exception):
    pass


# ------------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Figure:
    """One constraint at the macro pins: its kind, constrained pin and edge, or pin and level of a pulse."""

    kind: str
    pin:  str
    side: str

    @property
    def label(self):
        if self.kind == "min_pulse_width":
            return f"min_pulse_width {self.pin} {self.side}"
        return f"{liberty.CONSTRAINTS[self.kind]} {self.pin} {self.side}"

    @property
    def constraint(self):
        return LEVELS[self.side] if self.kind == "min_pulse_width" else f"{self.side}_constraint"


def figures(async_pin):
    """Every figure of a flop macro, in the order the reports give them."""
    found = [Figure("recovery", async_pin, "rise"), Figure("removal", async_pin, "rise"),
             Figure("min_pulse_width", CLOCK, "high"), Figure("min_pulse_width", CLOCK, "low"),
             Figure("min_pulse_width", async_pin, "low")]
    found += [Figure(kind, pin, side) for kind in ("setup", "hold") for pin in DATA_PINS for side in ("rise", "fall")]
    return found


def figure_named(async_pin, label):
    for figure in figures(async_pin):
        if figure.label == label:
            return figure
    raise MacroError(f"no figure {label!r}; the figures are {', '.join(f.label for f in figures(async_pin))}")


# ------------------------------------------------------------------------------
# steps
# ------------------------------------------------------------------------------

@dataclass
class Probe:
    """What is measured of one tap's Q: its edge after a time, its level over a window, its level at the end."""

    edge:      str = None
    cross_ns:  float = None
    held_ns:   tuple = None
    held_high: bool = None
    end_ns:    float = None


@dataclass
class Step:
    """Macro-pin waves of one run, its stop, the probe of every tap and the crossing delays run from."""

    waves:  dict
    tstop:  float
    probes: dict
    at:     float
    pulse:  tuple = None


@dataclass
class Verdict:
    passed: bool
    score:  float
    note:   str = ""


class Plan:
    """Slews, ramps and settling of the macro pins of one figure at one transition point."""

    def __init__(self, levels, slews, count, pct, async_pin):
        self.levels    = levels
        self.slews     = dict(slews)
        self.count     = count
        self.pct       = pct
        self.async_pin = async_pin
        self.taps      = list(range(1, count + 1))

    def slew(self, pin):
        return self.slews.get(pin, EDGE_NS)

    def ramp(self, pin, rising=True):
        return self.levels.ramp_ns(self.slew(pin), rising)

    def _share(self, rising):
        return self.levels.pct["input_threshold_pct_rise" if rising else "input_threshold_pct_fall"] / 100

    def lead(self, pin, rising=True):
        """Time from a ramp's start to its threshold crossing."""
        share = self._share(rising)
        return self.ramp(pin, rising) * (share if rising else 1 - share)

    def tail(self, pin, rising=True):
        return self.ramp(pin, rising) - self.lead(pin, rising)

    def quiet(self, pin):
        """Time from a pin's threshold crossing until every tap and every Q the edge moves has settled."""
        return max(self.ramp(pin, True), self.ramp(pin, False)) + SPINE_NS

    def wave(self, pin, high, *crossings):
        wave = Wave(self.levels, start_high=high)
        for at in crossings:
            wave.edge(at, self.slew(pin))
        return wave

    def floor(self, pin, high):
        """Width at which a pulse's two ramps just meet at the rail."""
        rise, fall = self.ramp(pin, True), self.ramp(pin, False)
        up, down = self._share(True), self._share(False)
        if high:
            return rise * (1 - up) + fall * (1 - down)
        return fall * down + rise * up

    def pulse(self, wave, pin, at, width):
        """Adds a pulse to a wave at its base level, its first edge crossing at a time; at the floor its two
        ramps share their rail point, which Wave.edge would refuse as a ramp starting where one ended."""
        floor = self.floor(pin, not wave.high)
        if width < floor - MEET_NS:
            raise BenchError(f"a {width * 1000:.2f} ps pulse on {pin} is narrower than its ramps allow "
                             f"({floor * 1000:.2f} ps at {self.slew(pin)} ns)")
        wave.edge(at, self.slew(pin))
        if width - floor < MEET_NS:
            wave.points.pop()
        return wave.edge(at + width, self.slew(pin))

    def band(self, rising):
        """Level an output must pass to sit within the degrade share of VDD of its new rail."""
        share = self.pct / 100
        return round(self.levels.vdd * (1 - share if rising else share), 9)


def _constant(plan, high):
    return Wave(plan.levels, start_high=high)


# ------------------------------------------------------------------------------
# cases
# ------------------------------------------------------------------------------

class Case:
    """One history of a figure, searched on its own; a figure is the worst over its cases."""

    name  = ""
    pulse = False

    def __init__(self, plan, figure):
        self.plan   = plan
        self.figure = figure
        self.clock  = CLOCK
        self.async_pin = plan.async_pin

    @property
    def label(self):
        return self.name or self.figure.kind

    def reference_step(self):
        return None

    def step(self, value, reference=None):
        raise NotImplementedError

    def judge(self, tap, values, reference, step):
        raise NotImplementedError

    # shared rules
    def push_out(self, values, reference, step):
        delay = None if values.get("cross") is None else values["cross"] - step.at
        allowed = reference["delay"] * (1 + self.plan.pct / 100)
        passed = delay_within(delay, reference["delay"], self.plan.pct)
        return Verdict(passed, math.inf if delay is None else delay / allowed,
                       "" if delay is not None else "no output edge")

    def held(self, values, high):
        level = values.get("held")
        if level is None:
            raise MacroError("a held step without its output level")
        band = self.plan.levels.vdd * self.plan.pct / 100
        away = (self.plan.levels.vdd - level) if high else level
        return Verdict(on_rail(level, high, self.plan.levels.vdd, self.plan.pct), away / band)

    def held_then_captured(self, values, high):
        passed = held_and_captured(values.get("held"), values.get("end"), self.plan.levels.vdd, self.plan.pct,
                                   held_high=high)
        band = self.plan.levels.vdd * self.plan.pct / 100
        away = max((self.plan.levels.vdd - values["held"]) if high else values["held"],
                   values["end"] if high else self.plan.levels.vdd - values["end"])
        return Verdict(passed, away / band)


class Recovery(Case):
    """RESET_B released a time before CLK rises; every tap's Q rises with its delay from the macro clock pin
    within the push-out of its undisturbed value."""

    def early(self):
        return self.plan.quiet(self.async_pin) + self.plan.lead(self.clock)

    def reference_step(self):
        return self.step(self.early())

    def step(self, value, reference=None):
        plan = self.plan
        first = START_NS + max(plan.lead(self.async_pin), plan.lead(self.clock))
        release = first + max(0.0, -value)
        clock = release + value
        waves = {self.clock: plan.wave(self.clock, False, clock),
                 self.async_pin: plan.wave(self.async_pin, False, release),
                 DATA_PINS[0]: _constant(plan, True), DATA_PINS[1]: _constant(plan, True)}
        probes = {tap: Probe(edge="rise", cross_ns=clock - plan.lead(self.clock)) for tap in plan.taps}
        return Step(waves, clock + plan.tail(self.clock) + SPINE_NS, probes, clock)

    def judge(self, tap, values, reference, step):
        return self.push_out(values, reference[tap], step)


class Removal(Case):
    """RESET_B released a time after CLK rises; every tap's Q stays low through that edge, and the next one
    captures."""

    def step(self, value, reference=None):
        plan = self.plan
        first = START_NS + max(plan.lead(self.async_pin), plan.lead(self.clock))
        clock = first + max(0.0, -value)
        release = clock + value
        following = clock + max(2 * plan.quiet(self.clock), value + plan.quiet(self.async_pin) + plan.lead(self.clock))
        stop = following + plan.tail(self.clock) + SPINE_NS
        waves = {self.clock: plan.wave(self.clock, False, clock, clock + plan.quiet(self.clock), following),
                 self.async_pin: plan.wave(self.async_pin, False, release),
                 DATA_PINS[0]: _constant(plan, True), DATA_PINS[1]: _constant(plan, True)}
        window = (clock - plan.lead(self.clock), following - plan.lead(self.clock))
        probes = {tap: Probe(held_ns=window, held_high=False, end_ns=stop) for tap in plan.taps}
        return Step(waves, stop, probes, clock)

    def judge(self, tap, values, reference, step):
        return self.held_then_captured(values, False)


class DataCase(Case):
    """D_NEAR or D_FAR switched about the second rising CLK edge, after the first has captured its old value.

    RESET_B is released first. The other D pin and every inner tap's D stay high, so the other taps hold
    their Q high through the step.
    """

    def __init__(self, plan, figure):
        super().__init__(plan, figure)
        self.data   = figure.pin
        self.tap    = 1 if figure.pin == DATA_PINS[0] else plan.count
        self.rising = figure.side == "rise"

    def timeline(self):
        plan = self.plan
        release = START_NS + plan.lead(self.async_pin)
        first = release + plan.quiet(self.async_pin) + plan.lead(self.clock)
        return release, first

    def others(self, step, probes, start):
        for tap in self.plan.taps:
            if tap != self.tap:
                probes[tap] = Probe(held_ns=(start, step), held_high=True)
        return probes

    def data_waves(self, wave):
        other = DATA_PINS[1] if self.data == DATA_PINS[0] else DATA_PINS[0]
        return {self.data: wave, other: _constant(self.plan, True)}

    def judge(self, tap, values, reference, step):
        if tap != self.tap:
            return self.held(values, True)
        return self.judge_tap(values, reference, step)


class Setup(DataCase):
    """D changed a time before the measured edge; the tap's Q takes it with its delay from the macro clock pin
    within the push-out of its undisturbed value."""

    def reference_step(self):
        return self.step(self.plan.quiet(self.data) + self.plan.quiet(self.clock))

    def step(self, value, reference=None):
        plan = self.plan
        release, first = self.timeline()
        measured = first + 2 * plan.quiet(self.clock) + plan.ramp(self.data) + max(0.0, value)
        change = measured - value
        stop = max(measured + plan.tail(self.clock), change + plan.ramp(self.data)) + SPINE_NS
        waves = {self.clock: plan.wave(self.clock, False, first, first + plan.quiet(self.clock), measured),
                 self.async_pin: plan.wave(self.async_pin, False, release),
                 **self.data_waves(plan.wave(self.data, not self.rising, change))}
        start = measured - plan.lead(self.clock)
        probes = {self.tap: Probe(edge=self.figure.side, cross_ns=start)}
        return Step(waves, stop, self.others(stop, probes, start), measured)

    def judge_tap(self, values, reference, step):
        return self.push_out(values, reference[self.tap], step)


class Hold(DataCase):
    """D changed a time after the measured edge to the value the next edge captures."""

    def hold_timeline(self, value):
        plan = self.plan
        release, first = self.timeline()
        measured = first + 2 * plan.quiet(self.clock) + plan.quiet(self.data) + plan.lead(self.clock)
        following = measured + max(2 * plan.quiet(self.clock), value + plan.quiet(self.data) + plan.lead(self.clock))
        return release, first, measured, following

    @property
    def captured_high(self):
        return not self.rising

    def clock_wave(self, first, measured, following):
        quiet = self.plan.quiet(self.clock)
        return self.plan.wave(self.clock, False, first, first + quiet, measured, measured + quiet, following)

    def judge_tap(self, values, reference, step):
        return self.held_then_captured(values, self.captured_high)


class HoldHeld(Hold):
    """Q already holds the value the measured edge captures, and must hold it until the next edge."""

    name = "Q held"

    def step(self, value, reference=None):
        plan = self.plan
        release, first, measured, following = self.hold_timeline(value)
        stop = following + plan.tail(self.clock) + SPINE_NS
        waves = {self.clock: self.clock_wave(first, measured, following),
                 self.async_pin: plan.wave(self.async_pin, False, release),
                 **self.data_waves(plan.wave(self.data, self.captured_high, measured + value))}
        start = measured - plan.lead(self.clock)
        probes = {self.tap: Probe(held_ns=(start, following - plan.lead(self.clock)), held_high=self.captured_high,
                                  end_ns=stop)}
        return Step(waves, stop, self.others(stop, probes, start), measured)


class HoldTaken(Hold):
    """Q takes the value at the measured edge, within the push-out of its undisturbed settling, and holds
    it until the next edge."""

    name = "Q taken"

    def arrival(self):
        _, first = self.timeline()
        return first + 2 * self.plan.quiet(self.clock) + self.plan.lead(self.data, self.captured_high)

    def reference_step(self):
        return self.step(self.plan.quiet(self.clock))

    def step(self, value, reference=None):
        plan = self.plan
        release, first, measured, following = self.hold_timeline(value)
        arrive, leave = self.arrival(), measured + value
        if leave - plan.lead(self.data, not self.captured_high) <= arrive + plan.tail(self.data, self.captured_high):
            return None
        stop = following + plan.tail(self.clock) + SPINE_NS
        waves = {self.clock: self.clock_wave(first, measured, following),
                 self.async_pin: plan.wave(self.async_pin, False, release),
                 **self.data_waves(plan.wave(self.data, not self.captured_high, arrive, leave))}
        start = measured - plan.lead(self.clock)
        edge = "rise" if self.captured_high else "fall"
        if reference is None:
            probe = Probe(edge=edge, cross_ns=start)
        else:
            taken = reference[self.tap]
            opens = measured + taken["settle"] + plan.pct / 100 * taken["delay"]
            probe = Probe(held_ns=(opens, following - plan.lead(self.clock)), held_high=self.captured_high,
                          end_ns=stop)
        return Step(waves, stop, self.others(stop, {self.tap: probe}, start), measured)


class PulseCase(Case):
    """A pulse on one macro pin, judged at every tap by the held-state rule: each output that the pulse moves
    takes its new value with its delay within the push-out of the undisturbed one, and then holds its new rail;
    every other output holds its rail."""

    pulse = True
    high  = None

    def __init__(self, plan, figure, name):
        super().__init__(plan, figure)
        self.name  = name
        self.pin   = figure.pin
        self.high  = figure.side == "high"
        self.floor = plan.floor(self.pin, self.high)

    def reference_step(self):
        return self.step(None)

    def undisturbed(self):
        return self.floor + LONG_NS

    def moved(self):
        """Taps whose Q the pulse moves, and the direction."""
        raise NotImplementedError

    def probes(self, at, stop, reference, start):
        taps, rising = self.moved()
        edge = "rise" if rising else "fall"
        probes = {}
        for tap in self.plan.taps:
            if tap not in taps:
                probes[tap] = Probe(held_ns=(start, stop), held_high=True)
            elif reference is None or tap not in reference:
                probes[tap] = Probe(edge=edge, cross_ns=start, held_ns=(stop - HELD_NS / 2, stop), held_high=rising)
            else:
                opens = at + reference[tap]["settle"] + self.plan.pct / 100 * reference[tap]["delay"]
                probes[tap] = Probe(edge=edge, cross_ns=start, held_ns=(opens, stop), held_high=rising)
        return probes

    def judge(self, tap, values, reference, step):
        taps, rising = self.moved()
        if tap not in taps:
            return self.held(values, True)
        delay = self.push_out(values, reference[tap], step)
        rail = self.held(values, rising)
        return Verdict(delay.passed and rail.passed, max(delay.score, rail.score), delay.note)


class ClockPulse(PulseCase):
    """A CLK pulse whose rising edge captures: every Q from reset with D high (Q rising), or the end taps' Q
    from one to D_NEAR and D_FAR low (Q falling)."""

    def moved(self):
        if self.name == "Q rising":
            return set(self.plan.taps), True
        return {1, self.plan.count}, False


class ClockHigh(ClockPulse):
    """A CLK high pulse captures on its rising edge."""

    def step(self, width, reference=None):
        plan = self.plan
        span = self.undisturbed() if width is None else width
        release = START_NS + plan.lead(self.async_pin)
        data = {pin: _constant(plan, True) for pin in DATA_PINS}
        if self.name == "Q rising":
            at = release + plan.quiet(self.async_pin) + plan.lead(self.clock)
            clock = plan.pulse(plan.wave(self.clock, False), self.clock, at, span)
        else:
            capture = release + plan.quiet(self.async_pin) + plan.lead(self.clock)
            change = capture + 2 * plan.quiet(self.clock) + plan.lead(DATA_PINS[0], False)
            at = change + plan.quiet(DATA_PINS[0]) + plan.lead(self.clock)
            clock = plan.pulse(plan.wave(self.clock, False, capture, capture + plan.quiet(self.clock)), self.clock,
                               at, span)
            data = {pin: plan.wave(pin, True, change) for pin in DATA_PINS}
        stop = at + span + plan.tail(self.clock, False) + HELD_NS
        waves = {self.clock: clock, self.async_pin: plan.wave(self.async_pin, False, release), **data}
        start = at - plan.lead(self.clock)
        return Step(waves, stop, self.probes(at, stop, reference, start), at,
                    pulse=(self.clock, True, at, at + span))


class ClockLow(ClockPulse):
    """A CLK low pulse is ended by the rising edge that captures."""

    def step(self, width, reference=None):
        plan = self.plan
        span = self.undisturbed() if width is None else width
        data = {pin: _constant(plan, True) for pin in DATA_PINS}
        if self.name == "Q rising":
            capture = START_NS + plan.lead(self.clock)
            release = capture + plan.quiet(self.clock) + plan.lead(self.async_pin)
            fall = release + plan.quiet(self.async_pin) + plan.lead(self.clock, False)
        else:
            release = START_NS + plan.lead(self.async_pin)
            capture = release + plan.quiet(self.async_pin) + plan.lead(self.clock)
            change = capture + plan.quiet(self.clock) + plan.lead(DATA_PINS[0], False)
            fall = change + plan.quiet(DATA_PINS[0]) + plan.lead(self.clock, False)
            data = {pin: plan.wave(pin, True, change) for pin in DATA_PINS}
        clock = plan.pulse(plan.wave(self.clock, False, capture), self.clock, fall, span)
        at = fall + span
        stop = at + plan.tail(self.clock) + HELD_NS
        waves = {self.clock: clock, self.async_pin: plan.wave(self.async_pin, False, release), **data}
        start = at - plan.lead(self.clock)
        return Step(waves, stop, self.probes(at, stop, reference, start), at, pulse=(self.clock, False, fall, at))


class AsyncLow(PulseCase):
    """A RESET_B low pulse that clears every Q, held at one with CLK low or high."""

    def moved(self):
        return set(self.plan.taps), False

    def step(self, width, reference=None):
        plan = self.plan
        release = START_NS + plan.lead(self.async_pin)
        capture = release + plan.quiet(self.async_pin) + plan.lead(self.clock)
        fall = capture + 2 * plan.quiet(self.clock) + plan.lead(self.async_pin, False)
        if self.name == "CLK low":
            clock = plan.wave(self.clock, False, capture, capture + plan.quiet(self.clock))
        else:
            clock = plan.wave(self.clock, False, capture)
        span = self.undisturbed() if width is None else width
        wave = plan.wave(self.async_pin, False, release)
        if width is None:
            wave.edge(fall, plan.slew(self.async_pin))
        else:
            plan.pulse(wave, self.async_pin, fall, span)
        stop = fall + span + plan.tail(self.async_pin) + HELD_NS
        waves = {self.clock: clock, self.async_pin: wave, **{pin: _constant(plan, True) for pin in DATA_PINS}}
        start = fall - plan.lead(self.async_pin, False)
        return Step(waves, stop, self.probes(fall, stop, reference, start), fall,
                    pulse=(self.async_pin, False, fall, fall + span))


def cases(plan, figure):
    """The cases of a figure, each searched on its own."""
    if figure.kind == "recovery":
        return [Recovery(plan, figure)]
    if figure.kind == "removal":
        return [Removal(plan, figure)]
    if figure.kind == "setup":
        return [Setup(plan, figure)]
    if figure.kind == "hold":
        return [HoldHeld(plan, figure), HoldTaken(plan, figure)]
    if figure.pin == CLOCK:
        kind = ClockHigh if figure.side == "high" else ClockLow
        return [kind(plan, figure, "Q rising"), kind(plan, figure, "Q falling")]
    return [AsyncLow(plan, figure, "CLK low"), AsyncLow(plan, figure, "CLK high")]


# ------------------------------------------------------------------------------
# engines
# ------------------------------------------------------------------------------

MEASURES = ("cross", "settle", "held", "end")


def _rendered(name, node, probe, plan):
    return {"name": name, "node": node, "edge": probe.edge, "cross_ns": probe.cross_ns,
            "band_v": plan.band(probe.edge == "rise") if probe.edge else None, "held_ns": probe.held_ns,
            "held_high": probe.held_high, "end_ns": probe.end_ns}


def _names(rendered):
    names, may_fail = [], []
    for probe in rendered:
        if probe["cross_ns"] is not None:
            names += [f"{probe['name']}_cross", f"{probe['name']}_settle"]
            may_fail += [f"{probe['name']}_cross", f"{probe['name']}_settle"]
        if probe["held_ns"] is not None:
            names.append(f"{probe['name']}_held")
        if probe["end_ns"] is not None:
            names.append(f"{probe['name']}_end")
    return names, may_fail


def _read(values, name):
    found = {}
    for measure in MEASURES:
        key = f"{name}_{measure}"
        if key in values:
            value = values[key]
            found[measure] = None if value is None else value * 1e9 if measure in ("cross", "settle") else value
    return found


class RowEngine:
    """The transistor-level row: macro pins into the macro netlist, every tap's Q probed in every run."""

    def __init__(self, row, root, corner, plan, load_pf, cache=True, setting=None):
        self.row     = row
        self.plan    = plan
        self.deck    = row.deck(root, corner, load_pf, setting)
        self.session = row.session(root, corner, self.deck, cache)
        self.taps    = list(plan.taps)
        self.template = plan.levels.template()

    def measure(self, step):
        rendered = [_rendered(f"tap{tap}", self.row.output_node(tap), step.probes[tap], self.plan)
                    for tap in self.taps]
        names, may_fail = _names(rendered)
        pwls = {pin: step.waves[pin].pwl() for pin in self.row.inputs}
        values = self.session.step(self.deck.step(pwls=pwls, tstop_ns=step.tstop, probes=rendered, t=self.template),
                                   names, may_fail)
        return {tap: _read(values, f"tap{tap}") for tap in self.taps}

    @property
    def transients(self):
        return self.session.count

    def close(self):
        self.session.close()


class PairModel:
    """The reduced models of a pair's two spines, as the playback fits them."""

    def __init__(self, row, fits, tap_farads):
        self.row = row
        self.spines = {}
        for pin, spine, prefix in ((CLOCK, row.clock, ""), (row.pin, row.partner, row.prefix)):
            network = row.nets[f"{prefix}driver"]
            self.spines[pin] = taps.SpineModel(pin, network, fits[row.kit.cell_name(spine.driver)], tap_farads[pin],
                                               row.taps, prefix)
        self.drivers = {CLOCK: row.kit.cell_name(row.clock.driver), row.pin: row.kit.cell_name(row.partner.driver)}


class TapEngine:
    """One bare tap cell on its tap's modelled CLK and RESET_B waveforms and its D, judged as the row's tap.

    Both spines' waveforms come from one run of their driver cells' netlists into the spines' pi models, with
    the mutual capacitance between the two far ends (mutual) or grounded, and each tap's by its transfer.
    """

    def __init__(self, model, tap, root, corner, plan, load_pf, cache=True, mutual=True):
        self.model   = model
        self.tap     = tap
        self.taps    = [tap]
        self.plan    = plan
        self.mutual  = mutual
        row = model.row
        self.cell    = row.cell
        self.load    = load_pf if tap in (1, row.taps) else 0.0
        self.bench   = Bench(root, corner, self.cell, TAP_DECK, cache, kit=row.kit)
        self.drivers = taps.PairDrivers(root, corner, row.kit, model.spines, model.drivers, cache, mutual)
        self.template = plan.levels.template()

    def tap_waves(self, step):
        """The tap's three input waveforms as times and volts."""
        plan, spines = self.plan, self.model.spines
        pins = self.drivers.pins_of(plan.levels, step.waves, self.template)
        found = {pin: taps.tap_waveform(spines[pin], *pins[pin], self.tap, plan.levels.vdd) for pin in pins}
        self.peak = None
        if step.pulse is not None:
            pin, high, start, end = step.pulse
            threshold = self.template["vin_rise" if high else "vin_fall"]
            self.peak = taps.pulse_peak(*found[pin], high, start, end, threshold, f"{pin} at tap{self.tap}")
        data = (DATA_PINS[0] if self.tap == 1 else DATA_PINS[1] if self.tap == plan.count else None)
        wave = step.waves[data] if data else _constant(plan, True)
        found["D"] = ([time for time, _ in wave.points], [volts for _, volts in wave.points])
        return found

    def measure(self, step):
        found = self.tap_waves(step)
        spec = CELLS[self.cell]
        pwls = {spec["clock"]: taps.pwl(*found[CLOCK]), spec["clear"]: taps.pwl(*found[self.plan.async_pin]),
                spec["data"]: taps.pwl(*found["D"])}
        rendered = [_rendered("tap", spec["output"].lower(), step.probes[self.tap], self.plan)]
        names, may_fail = _names(rendered)
        values = self.bench.run(names, may_fail, output=spec["output"], pwls=pwls, load_pf=self.load,
                                tstop_ns=step.tstop, probes=rendered)
        return {self.tap: {**_read(values, "tap"), "peak": self.peak}}

    @property
    def transients(self):
        return self.bench.session.count + self.drivers.session.count

    def close(self):
        self.bench.close()
        self.drivers.close()


# ------------------------------------------------------------------------------
# search
# ------------------------------------------------------------------------------

class Outcomes:
    """Pass or fail of one case on one engine by value, with the failing taps of each fail."""

    def __init__(self, engine, case):
        self.engine   = engine
        self.case     = case
        self.failing  = {}
        self.notes    = {}
        self.outcomes = {}
        self._reference = None

    def reference(self):
        """Delay and settling of every moved tap in the undisturbed run, from the macro-pin crossing."""
        if self._reference is None:
            step = self.case.reference_step()
            if step is None:
                self._reference = {}
                return self._reference
            values = self.engine.measure(step)
            found = {}
            for tap, measured in values.items():
                probe = step.probes[tap]
                if probe.edge is None:
                    continue
                if measured.get("cross") is None or measured.get("settle") is None:
                    raise MacroError(f"{self.case.figure.label}, {self.case.label}: tap{tap} does not take its "
                                     f"new value in the undisturbed run")
                if probe.held_ns is not None and not on_rail(measured["held"], probe.edge == "rise",
                                                             self.case.plan.levels.vdd, self.case.plan.pct):
                    raise MacroError(f"{self.case.figure.label}, {self.case.label}: tap{tap} does not hold its "
                                     f"new value in the undisturbed run")
                found[tap] = {"delay": measured["cross"] - step.at, "settle": measured["settle"] - step.at}
            self._reference = found
        return self._reference

    def passes(self, value):
        """Whether a value passes at every tap; a value tried before is not run again."""
        if value not in self.outcomes:
            self.outcomes[value] = self._passes(value)
        return self.outcomes[value]

    def _passes(self, value):
        reference = self.reference()
        try:
            step = self.case.step(value, reference)
            if step is None:
                self.failing[value] = {self.engine.taps[0]: math.inf}
                self.notes[value] = "D leaves before it arrives"
                return False
            values = self.engine.measure(step)
        except taps.TriangleError as error:
            self.failing[value] = {self.engine.taps[0]: math.inf}
            self.notes[value] = str(error)
            return False
        verdicts = {tap: self.case.judge(tap, values[tap], reference, step) for tap in self.engine.taps}
        failing = {tap: verdict.score for tap, verdict in verdicts.items() if not verdict.passed}
        for tap, measured in values.items():
            if measured.get("peak") is not None:
                self.note_peak(value, tap, measured["peak"], step.pulse[1])
        if failing:
            self.failing[value] = failing
        return not failing

    def note_peak(self, value, tap, peak, high):
        """Notes a pulse that peaks short of the band of its rail at a tap, a triangle."""
        vdd = self.case.plan.levels.vdd
        band = vdd * self.case.plan.pct / 100
        if (peak < vdd - band) if high else (peak > band):
            self.notes[value] = f"a triangle at tap{tap}, peaking at {peak:.3f} V"

    def binding(self):
        """Tap that fails at the greatest failing value, the one furthest past its rule; None when nothing failed."""
        if not self.failing:
            return None
        value = max(self.failing)
        scores = self.failing[value]
        taps_found = sorted(scores)
        position, _ = worst(scores[tap] for tap in taps_found)
        return taps_found[position]


def search_case(outcomes, case, centre, half_width, widenings):
    """Least passing value of one case, from a bracket about a centre, widened as often either way."""
    if case.pulse:
        value, at_floor, _ = least_width(outcomes.passes, case.floor, centre, half_width, widenings, bounded=True)
        return value, at_floor
    return Search(outcomes.passes).centred(centre, half_width, widenings), False


def worst_over_cases(engine, figure_cases, centres, half_width, widenings, label, at=None):
    """The figure's value on one engine: its first case searched about its centre, each other case tried at
    the worst value so far and searched only where it fails there. Given a value found elsewhere, every case
    is first tried at it, and the value is None where every case passes there."""
    order = sorted(figure_cases, key=lambda case: -centres[case.label])
    result = {"value": None, "case": None, "tap": None, "floor": False, "cases": {}}
    for case in order:
        outcomes = Outcomes(engine, case)
        worst_so_far = result["value"] if result["value"] is not None else at
        try:
            if worst_so_far is not None and outcomes.passes(worst_so_far):
                result["cases"][case.label] = {"value": None, "passes_at": worst_so_far, "tap": None}
                continue
            centre = centres[case.label] if worst_so_far is None else max(centres[case.label], worst_so_far)
            value, at_floor = search_case(outcomes, case, centre, half_width, widenings)
        except (SearchError, BenchError) as error:
            raise MacroError(f"{label}, {case.label}: {error}") from None
        tap = outcomes.binding()
        result["cases"][case.label] = {"value": value, "tap": tap, "floor": at_floor,
                                       "note": outcomes.notes.get(value, "")}
        if result["value"] is None or value > result["value"]:
            result.update(value=value, case=case.label, tap=tap, floor=at_floor)
    return result


def greatest_over_taps(values):
    """Tap and value of the greatest of the tap values; the first tap wins a tie."""
    taps_found = list(values)
    position, value = worst(values[tap] for tap in taps_found)
    return taps_found[position], value


# ------------------------------------------------------------------------------
# one figure at one point
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Point:
    """Transitions at the macro pins: CLK, and the async or D pin a constraint names."""

    clock_ns: float
    other_ns: float

    @property
    def label(self):
        return f"{self.clock_ns:g}/{self.other_ns:g} ns"


def plan_for(kit, figure, point, count, async_pin, cell):
    """The plan of a figure: the clock and the constrained pin at the point's transitions, a pulsed pin at its
    own, and every other edge at the bench's fast edge."""
    if figure.kind == "min_pulse_width":
        slews = {figure.pin: point.clock_ns if figure.pin == CLOCK else point.other_ns}
    else:
        slews = {CLOCK: point.clock_ns, figure.pin: point.other_ns}
    return Plan(Levels.of(kit), slews, count, kit.degrade_pct(cell), async_pin)


def candidate_taps(model, plan, figure):
    """Taps that can bind: the D pin's own tap, or both ends and every tap where the modelled arrivals turn."""
    if figure.kind in ("setup", "hold"):
        return [1 if figure.pin == DATA_PINS[0] else plan.count]
    spines = model.spines
    clock = [spines[CLOCK].arrival("rise", plan.slew(CLOCK), tap) for tap in plan.taps]
    if figure.kind in ("recovery", "removal"):
        reset = [spines[plan.async_pin].arrival("rise", plan.slew(plan.async_pin), tap) for tap in plan.taps]
        return taps.candidates([late - early for late, early in zip(reset, clock)])
    if figure.pin == CLOCK:
        return taps.candidates(clock)
    return taps.candidates([spines[plan.async_pin].arrival("fall", plan.slew(plan.async_pin), tap)
                            for tap in plan.taps])


def seed(model, plan, figure, tap, zero_length):
    """Centre of the estimate's first search at a tap: the zero-length constraint moved by the arrivals of the
    driver model at that tap, or the zero-length width of a pulse."""
    spines = model.spines
    clock = spines[CLOCK].arrival("rise", plan.slew(CLOCK), tap)
    if figure.kind in ("recovery", "removal"):
        reset = spines[plan.async_pin].arrival("rise", plan.slew(plan.async_pin), tap)
        return zero_length + (reset - clock if figure.kind == "recovery" else clock - reset)
    if figure.kind == "setup":
        return zero_length - clock
    if figure.kind == "hold":
        return zero_length + clock
    return zero_length


def estimate(model, plan, figure, root, corner, load_pf, cache, zero_length, mutual=True, centre=None):
    """The model estimate: one tap cell searched on each candidate tap's modelled waveforms by the macro rule,
    the greatest over the taps. The first tap is searched from its seed, or from a centre if given; every
    later tap is tried at the greatest value so far and searched only where it fails there."""
    figure_cases = cases(plan, figure)
    per_tap, transients, worst_so_far = {}, 0, None
    for tap in candidate_taps(model, plan, figure):
        if worst_so_far is None:
            centres = {case.label: seed(model, plan, figure, tap, zero_length) if centre is None else centre
                       for case in figure_cases}
            half_width = ESTIMATE_HALF_WIDTH_NS
        else:
            centres, half_width = {case.label: worst_so_far for case in figure_cases}, DIRECT_HALF_WIDTH_NS
        engine = TapEngine(model, tap, root, corner, plan, load_pf, cache, mutual)
        try:
            per_tap[tap] = worst_over_cases(engine, figure_cases, centres, half_width, ESTIMATE_WIDENINGS,
                                            f"{figure.label} estimate at tap{tap}", worst_so_far)
        finally:
            engine.close()
        transients += engine.transients
        if per_tap[tap]["value"] is not None:
            worst_so_far = max(per_tap[tap]["value"], worst_so_far if worst_so_far is not None else -math.inf)
    tap, value = greatest_over_taps({tap: found["value"] for tap, found in per_tap.items()
                                     if found["value"] is not None})
    centres = {}
    for case in figure_cases:
        searched = [found["cases"][case.label]["value"] for found in per_tap.values()
                    if found["cases"].get(case.label, {}).get("value") is not None]
        centres[case.label] = max(searched) if searched else value
    return {"value": value, "tap": tap, "case": per_tap[tap]["case"], "taps": per_tap, "centres": centres,
            "transients": transients, "mutual": mutual}


def direct(row, plan, figure, root, corner, load_pf, cache, centres, half_width=DIRECT_HALF_WIDTH_NS):
    """The direct search on the transistor-level row, each case bracketed about its estimate."""
    engine = RowEngine(row, root, corner, plan, load_pf, cache)
    try:
        found = search_direct(engine, cases(plan, figure), centres, f"{row.name} {figure.label}", half_width)
    finally:
        engine.close()
    found["transients"] = engine.transients
    found["half_width"] = half_width
    return found


def search_direct(engine, figure_cases, centres, label, half_width=DIRECT_HALF_WIDTH_NS):
    """Worst over the cases on an engine, an error naming the estimate where no bracket holds a change."""
    try:
        return worst_over_cases(engine, figure_cases, centres, half_width, WIDENINGS, label)
    except MacroError as error:
        widest = half_width * 2 ** WIDENINGS * 1000
        raise MacroError(f"{error}; the estimate was {max(centres.values()) * 1000:.1f} ps and the bracket "
                         f"widens to {widest:g} ps either side of it") from None


def half_width_ns(errors, label, taps):
    """Half-width of the direct search's bracket: the estimate's measured error of the figure at the tap
    count, or at the nearest tap count measured, plus the least half-width."""
    measured = {count: error for (name, count), error in errors.items() if name == label}
    if not measured:
        return DIRECT_HALF_WIDTH_NS
    nearest = min(measured, key=lambda count: (abs(count - taps), -count))
    return DIRECT_HALF_WIDTH_NS + abs(measured[nearest]) / 1000


def present(library, cell, figure, point, model, cell_pin, pin_farads):
    """The users' present method: the zero-length constraint at the macro-pin transitions plus the far-tap
    Elmore delay of the spine whose lateness makes the constraint larger."""
    tables = liberty.constraint_tables(library, cell)
    timing = liberty.CONSTRAINTS[figure.kind]
    key = (cell_pin, timing, figure.constraint)
    if key not in tables:
        raise MacroError(f"the zero-length library holds no {' '.join(key)} table of {cell}")
    table = tables[key]
    if figure.kind == "min_pulse_width":
        zero = liberty.table_value(table, point.clock_ns if figure.pin == CLOCK else point.other_ns)
    else:
        zero = liberty.table_value(table, point.clock_ns, point.other_ns)
    late = {"recovery": model.row.pin, "removal": CLOCK, "hold": CLOCK}.get(figure.kind)
    elmore = 0.0 if late is None else model.spines[late].elmore_ns(pin_farads[late])
    return {"value": zero + elmore, "zero_length": zero, "elmore": elmore, "spine": late}


def run_figure(root, corner, prepared, point, label, cache=True):
    """Present method, estimate and direct search of one figure of one macro at one point."""
    started = time.monotonic()
    kit = Kit(corner=corner, root=root)
    row = MacroRow(kit, prepared["drawn"], prepared["network"])
    model = PairModel(row, prepared["fits"], prepared["tap_farads"][point])
    figure = figure_named(row.pin, label)
    plan = plan_for(kit, figure, point, row.taps, row.pin, row.cell)
    method = prepared["present"][(point, label)]
    with_mutual = estimate(model, plan, figure, root, corner, prepared["load_pf"], cache, method["zero_length"])
    quiet = None
    if figure.kind in COUPLED:
        quiet = estimate(model, plan, figure, root, corner, prepared["load_pf"], cache, method["zero_length"],
                         mutual=False, centre=with_mutual["value"])
    half_width = prepared["half_width"] or half_width_ns(prepared["errors"], figure.label, row.taps)
    found = direct(row, plan, figure, root, corner, prepared["load_pf"], cache, with_mutual["centres"], half_width)
    return {"macro": row.name, "taps": row.taps, "point": [point.clock_ns, point.other_ns], "figure": label,
            "kind": figure.kind, "pin": figure.pin, "side": figure.side, "direct": found,
            "estimate": with_mutual, "estimate_quiet": quiet, "present": method,
            "seconds": round(time.monotonic() - started, 1)}


# ------------------------------------------------------------------------------
# macros
# ------------------------------------------------------------------------------

def prepare(root, kit, drawn, points, cache=True, library_path=None, errors=None, half_width=None):
    """What every figure of one macro shares: its extracted pair and macro netlist, the driver fits, the tap
    pins' capacitance at each point's far-tap slews, and the present method of each figure."""
    from liberty.parser import parse_liberty

    from . import driver, playback

    root = str(root)
    result = extract_layout(root, kit.corner, drawn, kit)
    if result["refused"]:
        raise MacroError(f"{drawn.name}: {result['refused']}")
    network = layout.spine_folder(root, kit.corner, drawn) / "network.sp"
    row = MacroRow(kit, drawn, network)
    row.write(root, kit.corner)
    fits = {cell: driver.DriverModel(driver.characterise(root, kit.corner, cell, cache))
            for cell in {kit.cell_name(drawn.spine.driver), kit.cell_name(drawn.partner.driver)}}
    spines = {CLOCK: drawn.spine, row.pin: drawn.partner}
    library_path = library_path or Path(root) / "lib" / f"udspine_full_{kit.corner}.lib"
    if not Path(library_path).is_file():
        raise MacroError(f"zero-length library not found: {library_path}; it gives the present method")
    library = parse_liberty(Path(library_path).read_text())
    cells = wire.CellLibrary(library_path)
    pin_farads = {pin: cells.capacitance_pf(row.cell, pin) * 1e-12 for pin in spines}
    tap_farads, methods = {}, {}
    for point in points:
        first = {pin: playback.tap_farads(kit, root, spine, cache) for pin, spine in spines.items()}
        model = PairModel(row, fits, first)
        slews = {CLOCK: point.clock_ns, row.pin: point.other_ns}
        tap_farads[point] = {pin: playback.tap_farads(kit, root, spine, cache, {
            edge: round(model.spines[pin].slew(edge, slews[pin], row.taps), 4) for edge in ("rise", "fall")})
            for pin, spine in spines.items()}
        model = PairModel(row, fits, tap_farads[point])
        for figure in figures(row.pin):
            cell_pin = "D" if figure.pin in DATA_PINS else figure.pin
            methods[(point, figure.label)] = present(library, row.cell, figure, point, model, cell_pin, pin_farads)
    return {"drawn": drawn, "network": network, "fits": fits, "tap_farads": tap_farads, "present": methods,
            "load_pf": kit.index_values(row.cell, CLOCK)[1][0], "name": row.name, "taps": row.taps,
            "errors": errors or {}, "half_width": half_width}


# the longest searches first, so that the pool ends together
COST = {"hold": 0, "min_pulse_width": 1, "removal": 2, "setup": 3, "recovery": 4}


def jobs(root, corner, prepared, selection, cache=True):
    """(function, arguments) of each figure at each point of each macro: selection maps a macro's name to its
    points and figure labels."""
    found = []
    for name, (points, labels) in selection.items():
        for point in points:
            for label in labels:
                found.append((run_figure, (str(root), corner, prepared[name], point, label, cache)))
    return sorted(found, key=lambda job: (-job[1][2]["taps"], COST[label_kind(job[1][4])]))


def label_kind(label):
    return next(kind for kind in KINDS if label.startswith(liberty.CONSTRAINTS[kind]))


def run(root, kit, selection, workers=None, cache=True, errors=None, half_width=None):
    """Prepares each macro once, then runs every figure as a job of its own, its bracket from the measured
    errors or of the half-width given."""
    prepared, chosen = {}, {}
    for name, (drawn, points, labels) in selection.items():
        prepared[name] = prepare(root, kit, drawn, points, cache, errors=errors, half_width=half_width)
        chosen[name] = (points, labels)
    counts = {}
    results = run_jobs(jobs(root, kit.corner, prepared, chosen, cache), workers, label="ngspice",
                       unit="search", counts=counts)
    return results, counts


# ------------------------------------------------------------------------------
# pairs and points
# ------------------------------------------------------------------------------

SHORT_TAPS   = 8
LONG_TAPS    = 64
POINT        = Point(0.1, 0.1)
SECOND_POINT = Point(0.35, 0.7)

ID = re.compile(r"^(?P<layer>met[1-4])_w(?P<width>[0-9p]+)_(?P<cell>\w+?_\d)_(?P<pin>[A-Z_]+?)_t(?P<taps>\d+)_n0_"
                r"(?P<driver>[a-z]\w*?_\d)_l(?P<lead>[0-9p]+)_pair_(?P<partner>[A-Z_]+?)_"
                r"(?P<partner_driver>[a-z]\w*?_\d)$")


def pair_of(kit, taps):
    """The extraction set's dfrtp_1 clock and RESET_B pair of a tap count."""
    pair = PAIRS[taps]
    width = kit.rules(PAIR_LAYER)["width_um"]
    spine = wire.describe(kit, PAIR_LAYER, width, FLOP, taps, False, DRIVER, pair["lead_um"])
    return layout.pair(kit, spine, wire.SPINE_PINS[FLOP][1], pair["driver"])


def pair_named(kit, name):
    """The clock and async pair whose layout name is given."""
    found = ID.match(name)
    if found is None:
        raise MacroError(f"{name!r} is not the name of a clock and async pair, such as "
                         f"{pair_of(kit, SHORT_TAPS).name}")
    number = lambda text: float(text.replace("p", "."))
    try:
        spine = wire.describe(kit, found["layer"], number(found["width"]), found["cell"], int(found["taps"]), False,
                              found["driver"], number(found["lead"]), found["pin"])
        drawn = layout.pair(kit, spine, found["partner"], found["partner_driver"])
    except (wire.SpineError, layout.LayoutError) as error:
        raise MacroError(f"{name}: {error}") from None
    if drawn.name != name:
        raise MacroError(f"{name} names a pair whose layout is {drawn.name}; give that name")
    return drawn


# ------------------------------------------------------------------------------
# estimate errors
# ------------------------------------------------------------------------------

ERROR_FIELDS = ["figure", "taps", "error_ps", "point"]


def errors_path(root, corner):
    return Path(root) / "data" / f"estimate_errors_{corner}.csv"


def read_errors(path):
    """Measured estimate error in ps by figure and tap count, from the file `udspine study macro` writes."""
    path = Path(path)
    if not path.is_file():
        raise MacroError(f"estimate errors not found: {path}; `udspine study macro` writes them")
    errors = {}
    rows = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    reader = csv.DictReader(rows)
    if reader.fieldnames != ERROR_FIELDS:
        raise MacroError(f"{path}: its columns are {reader.fieldnames}, not {ERROR_FIELDS}")
    for number, row in enumerate(reader, 2):
        try:
            figure, taps, error = row["figure"], int(row["taps"]), float(row["error_ps"])
        except (TypeError, ValueError):
            raise MacroError(f"{path}: row {number} does not read as a figure, a tap count and an error in "
                             f"ps: {row}") from None
        if not any(figure.startswith(f"{liberty.CONSTRAINTS[kind]} ") for kind in KINDS):
            raise MacroError(f"{path}: row {number} names {figure!r}, which is no figure of a macro")
        if (figure, taps) in errors:
            raise MacroError(f"{path}: row {number} gives {figure} at {taps} taps twice")
        errors[(figure, taps)] = error
    return errors


def worst_errors(results, key):
    """Error in ps of the estimate against the direct search, worst for each key of a result, with the
    result that gave it; the first of equal errors is kept."""
    worst = {}
    for result in results:
        error = (result["estimate"]["value"] - result["direct"]["value"]) * 1000
        found = key(result)
        if found not in worst or abs(error) > abs(worst[found][0]):
            worst[found] = (error, result)
    return worst


def figure_errors(results):
    """Error of the estimate against the direct search of each figure and tap count, worst over points."""
    worst = worst_errors(results, lambda result: (result["figure"], result["taps"]))
    return {key: (error, tuple(result["point"])) for key, (error, result) in worst.items()}


def write_errors(path, results, command, commit):
    """The worst estimate error of each figure and tap count of a run, as a generated file."""
    lines = [f"# Generated by `{command}` at commit {commit}: the worst error of the model estimate against the "
             f"direct search of each figure and tap count over its points, in ps, which sizes the direct "
             f"search's bracket",
             ",".join(ERROR_FIELDS)]
    for (figure, taps), (error, point) in sorted(figure_errors(results).items(), key=lambda item: (item[0][1],
                                                                                                 item[0][0])):
        lines.append(f"{figure},{taps},{error:.1f},{point[0]:g}/{point[1]:g}")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")
