# ------------------------------------------------------------------------------
# bench.py  thresholds, waveforms and the cell testbench
# ------------------------------------------------------------------------------

import time
from dataclasses import dataclass
from pathlib import Path

from .kit import Kit
from .spice import Cache, Deck, Session

EDGE_NS = 0.01

POWERS  = ("VPWR", "VPB")
GROUNDS = ("VGND", "VNB")

CELLS = {
    "sky130_fd_sc_hd__buf_2":    {"kind": "buffer", "input": "A", "output": "X"},
    "sky130_fd_sc_hd__clkbuf_8": {"kind": "buffer", "input": "A", "output": "X"},
    "sky130_fd_sc_hd__dfrtp_1":  {"kind": "flop", "clock": "CLK", "data": "D",
                                  "clear": "RESET_B", "output": "Q"},
}


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# thresholds and waveforms
# ------------------------------------------------------------------------------

@dataclass
class Levels:
    vdd:  float
    pct:  dict

    @classmethod
    def of(cls, kit):
        return cls(kit.vdd, kit.thresholds)

    def ramp_ns(self, slew_ns, rising):
        edge = "rise" if rising else "fall"
        share = (self.pct[f"slew_upper_threshold_pct_{edge}"] - self.pct[f"slew_lower_threshold_pct_{edge}"]) / 100
        return slew_ns * self.pct["slew_derate_from_library"] / share

    def slew_ns(self, measured_ns):
        return measured_ns / self.pct["slew_derate_from_library"]

    def template(self):
        volts = lambda name: round(self.vdd * self.pct[name] / 100, 9)
        return {
            "vin_rise":       volts("input_threshold_pct_rise"),
            "vin_fall":       volts("input_threshold_pct_fall"),
            "vout_rise":      volts("output_threshold_pct_rise"),
            "vout_fall":      volts("output_threshold_pct_fall"),
            "slew_low_rise":  volts("slew_lower_threshold_pct_rise"),
            "slew_high_rise": volts("slew_upper_threshold_pct_rise"),
            "slew_low_fall":  volts("slew_lower_threshold_pct_fall"),
            "slew_high_fall": volts("slew_upper_threshold_pct_fall"),
        }


class Wave:
    """Piecewise-linear input: straight ramps whose threshold crossings fall on given times."""

    def __init__(self, levels, start_high=False):
        self.levels = levels
        self.high   = start_high
        self.points = [(0.0, self.volts)]

    @property
    def volts(self):
        return self.levels.vdd if self.high else 0.0

    def edge(self, at_ns, slew_ns):
        rising = not self.high
        ramp = self.levels.ramp_ns(slew_ns, rising)
        share = self.levels.pct["input_threshold_pct_rise" if rising else "input_threshold_pct_fall"] / 100
        start = at_ns - ramp * (share if rising else 1 - share)
        if start <= self.points[-1][0]:
            raise BenchError(f"edge at {at_ns:.4f} ns with slew {slew_ns} ns starts before "
                             f"the previous point at {self.points[-1][0]:.4f} ns")
        self.points.append((start, self.volts))
        self.high = not self.high
        self.points.append((start + ramp, self.volts))
        return self

    def pwl(self):
        points = self.points + [(1e9, self.volts)]
        return " ".join(f"{time_ns * 1e-9:.12e} {volts:g}" for time_ns, volts in points)


def constant(levels, high):
    return Wave(levels, start_high=high).pwl()


def settle_ns(slew_ns, load_pf, levels):
    # 20 ns per pF covers the weakest output of the sample at its largest load
    return 1.0 + levels.ramp_ns(slew_ns, True) + 20.0 * load_pf


# ------------------------------------------------------------------------------
# bench
# ------------------------------------------------------------------------------

class Bench:
    """One session on one deck of one cell."""

    def __init__(self, root, corner, cell, deck, cache=True, kit=None, spec=None, setting=None):
        self.started = time.monotonic()
        self.kit    = kit or Kit(corner=corner, root=root)
        self.cell   = self.kit.cell_name(cell)
        self.spec   = spec or CELLS[self.cell]
        self.levels = Levels.of(self.kit)
        ports       = self.kit.ports(self.cell)
        outputs     = self.spec.get("outputs") or [self.spec["output"]]
        inputs      = [port for port in ports if port not in POWERS + GROUNDS + tuple(outputs)]
        self.inputs = inputs
        self.deck = Deck(deck, setting=setting, models=str(self.kit.section_path),
                         netlist="cell.spice", temp=self.kit.temp, vdd=self.kit.vdd, cell=self.cell,
                         ports=ports, powers=POWERS, grounds=GROUNDS, inputs=inputs, outputs=outputs)
        root = Path(root)
        self.session = Session(self.deck.text, root / "build" / "runs",
                               Cache(root / "build" / "cache") if cache else None,
                               files={"cell.spice": self.kit.netlist(self.cell)})
        self.thresholds = self.levels.template()
        self.seconds = None

    def run(self, measures, may_fail=(), **values):
        return self.session.step(self.deck.step(t=self.thresholds, **values), measures, may_fail)

    def close(self):
        self.session.close()
        if self.seconds is None:
            self.seconds = time.monotonic() - self.started

    def summaries(self):
        return [{"steps": self.session.count, "simulated": self.session.simulated,
                 "seconds": self.seconds if self.seconds is not None else time.monotonic() - self.started}]


class RowSessions:
    """The benches of one table, a new session for every row's worth of points.

    A session holds at most `points` points, so that no session runs much longer than one
    table row; the cache key of each step stays the complete input of its own session.
    """

    def __init__(self, first, open_bench, points):
        if points < 1:
            raise BenchError(f"a session must hold at least one point, got {points}")
        self.kit        = first.kit
        self.cell       = first.cell
        self.spec       = first.spec
        self.levels     = first.levels
        self.open_bench = open_bench
        self.points     = points
        self.current    = first
        self.held       = 0
        self.done       = []

    def next(self):
        """The bench of the next point."""
        if self.held == self.points:
            self.current.close()
            self.done += self.current.summaries()
            self.current = self.open_bench()
            self.held = 0
        self.held += 1
        return self.current

    def run(self, measures, may_fail=(), **values):
        return self.current.run(measures, may_fail, **values)

    @property
    def steps(self):
        return sum(done["steps"] for done in self.done) + self.current.session.count

    def close(self):
        self.current.close()

    def summaries(self):
        return self.done + self.current.summaries()


def stats(benches, started, points):
    sessions = benches.summaries()
    return {"points": points, "steps": sum(done["steps"] for done in sessions),
            "simulated": sum(done["simulated"] for done in sessions),
            "seconds": round(time.monotonic() - started, 2), "sessions": len(sessions),
            "longest_session_s": round(max(done["seconds"] for done in sessions), 2)}
