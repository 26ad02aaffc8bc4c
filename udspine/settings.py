# ------------------------------------------------------------------------------
# settings.py  ngspice tolerances and steps per deck family
# ------------------------------------------------------------------------------

import re
from dataclasses import dataclass, replace

METHODS = ("gear", "trap")
TRTOL   = 0.15


class SettingError(Exception):
    pass


@dataclass(frozen=True)
class Setting:
    """Relative tolerance, integration method, maximum transient step and truncation-error
    tolerance of one deck family. A trtol of None leaves ngspice's default in place."""

    reltol:        float
    method:        str
    max_step_ps:   float
    print_step_ps: float = None
    trtol:         float = TRTOL

    def __post_init__(self):
        if self.method not in METHODS:
            raise SettingError(f"integration method {self.method!r} is not one of {', '.join(METHODS)}")
        if not self.reltol > 0 or not self.max_step_ps > 0:
            raise SettingError(f"reltol {self.reltol} and maximum step {self.max_step_ps} ps must be positive")
        if self.trtol is not None and not self.trtol > 0:
            raise SettingError(f"trtol {self.trtol} must be positive, or None for ngspice's default")

    @property
    def print_ps(self):
        return self.max_step_ps / 10 if self.print_step_ps is None else self.print_step_ps

    @property
    def options(self):
        # trap is ngspice's default, and the pi deck has always run on it without the keyword,
        # so the method is written only for gear
        method = "method=gear " if self.method == "gear" else ""
        trtol = "" if self.trtol is None else f" trtol={plain(self.trtol)}"
        return f"{method}reltol={plain(self.reltol)}{trtol}"

    def tran(self, tstop_ns):
        return f"{plain(self.print_ps)}p {tstop_ns:.6f}n 0 {plain(self.max_step_ps)}p"

    def scaled(self, factor):
        """The same setting with both steps multiplied by a factor."""
        return replace(self, max_step_ps=self.max_step_ps * factor,
                       print_step_ps=None if self.print_step_ps is None else self.print_step_ps * factor)

    @property
    def label(self):
        label = f"reltol {plain(self.reltol)}, {self.method}, {plain(self.max_step_ps)} ps"
        if self.trtol is None:
            return f"{label}, default trtol"
        return label if self.trtol == TRTOL else f"{label}, trtol {plain(self.trtol)}"


def plain(value):
    """Shortest plain form of a value: 100, 2.5, 1e-4."""
    if value >= 0.1:
        return f"{value:g}"
    mantissa, exponent = f"{value:e}".split("e")
    mantissa = mantissa.rstrip("0").rstrip(".")
    return f"{mantissa}e{int(exponent)}"


# ------------------------------------------------------------------------------
# families
# ------------------------------------------------------------------------------

# the settings the decks were written with; the settings study scales its steps from these.
# The pi deck has always run at ngspice's default trtol.
BASELINE = {
    "cell":        Setting(1e-4, "gear", 100),
    "capacitance": Setting(1e-4, "gear", 100),
    "row":         Setting(1e-4, "gear", 20),
    "macro":       Setting(1e-4, "trap", 40),
    "driver":      Setting(1e-4, "gear", 100),
    "pi":          Setting(1e-6, "trap", 5, print_step_ps=1, trtol=None),
}

# the cheapest settings within the rules of `udspine study settings` at tt
FAMILIES = {
    "cell":        Setting(1e-4, "trap", 200),
    "capacitance": Setting(1e-3, "gear", 50),
    "row":         Setting(1e-4, "trap", 40),
    "macro":       Setting(1e-3, "trap", 80),
    "driver":      Setting(1e-4, "gear", 100),
    "pi":          Setting(1e-4, "gear", 5, print_step_ps=1, trtol=None),
}

DECKS = {
    "delay.sp":        "cell",
    "clk_to_q.sp":     "cell",
    "clear.sp":        "cell",
    "recovery.sp":     "cell",
    "removal.sp":      "cell",
    "setup.sp":        "cell",
    "hold.sp":         "cell",
    "pulse.sp":        "cell",
    "pulse_width.sp":  "cell",
    "pin_cap.sp":      "capacitance",
    "crossing_cap.sp": "capacitance",
    "crosstalk.sp":    "row",
    "driver.sp":       "driver",
    "playback.sp":     "pi",
    "macro.sp":        "macro",
    "tap.sp":          "cell",
    "pair_drivers.sp": "driver",
}

# the driver deck and the pi deck it feeds are studied and set as one family
STUDIED = {
    "cell":          ("cell",),
    "capacitance":   ("capacitance",),
    "row":           ("row",),
    "macro":         ("macro",),
    "driver and pi": ("driver", "pi"),
}


def family(deck):
    name = re.sub(r"^.*/", "", deck)
    if name not in DECKS:
        raise SettingError(f"deck {deck} belongs to no family of simulator settings")
    return DECKS[name]


def of_deck(deck):
    return FAMILIES[family(deck)]
