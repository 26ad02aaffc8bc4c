# ------------------------------------------------------------------------------
# taps.py  modelled waveforms at the taps of a clock and async pair
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy

from . import driver, reduce
from .network import GROUND, elmore_nodal
from .spice import Cache, Deck, Session

# a modelled waveform keeps the fewest points that stay within this share of the swing of it, and
# ngspice's alter takes fewer than 500 points of a PWL
KEPT_SHARE    = 0.0005
MOST_POINTS   = 480
# driver pins: sample spacing, window past each input ramp, and the longest gap between samples
# where the pins sit on their rails
SAMPLE_NS     = 0.0025
PIN_SETTLE_NS = 1.0
GAP_NS        = 0.02
QUIET         = 1.0
DECK          = "pair_drivers.sp"
TABLE         = "pins.txt"


class TapModelError(Exception):
    pass


class TriangleError(TapModelError):
    """A modelled pulse that does not pass the cell's input threshold at a tap."""


# ------------------------------------------------------------------------------
# macro-pin edges
# ------------------------------------------------------------------------------

def edges(levels, wave):
    """Threshold crossing in ns, direction and slew in ns of each ramp of a straight-ramp wave."""
    found = []
    for (start, low), (end, high) in zip(wave.points, wave.points[1:]):
        if low == high:
            continue
        rising = high > low
        ramp = end - start
        share = levels.pct["input_threshold_pct_rise" if rising else "input_threshold_pct_fall"] / 100
        cross = start + ramp * (share if rising else 1 - share)
        found.append({"at": cross, "rising": rising, "slew": _slew(levels, ramp, rising), "start": start, "end": end})
    return found


def _slew(levels, ramp_ns, rising):
    edge = "rise" if rising else "fall"
    share = (levels.pct[f"slew_upper_threshold_pct_{edge}"] - levels.pct[f"slew_lower_threshold_pct_{edge}"]) / 100
    return ramp_ns * share / levels.pct["slew_derate_from_library"]


# ------------------------------------------------------------------------------
# one spine
# ------------------------------------------------------------------------------

class SpineModel:
    """One spine of a pair reduced as the playback reduces it: its pi model with the tap pins, and each tap's
    two-moment transfer from the driver pin."""

    def __init__(self, pin, network, fitted, tap_farad, taps, prefix):
        self.pin       = pin
        self.network   = network
        self.fitted    = fitted
        self.tap_farad = tap_farad
        self.taps      = taps
        self.names     = [f"{prefix}tap{index}" for index in range(1, taps + 1)]
        self._responses = {}
        self._moments   = {}

    def loaded(self, farad):
        copy = reduce.Network(self.network.source)
        copy.resistors = list(self.network.resistors)
        copy.capacitors = list(self.network.capacitors)
        copy.taps = dict(self.network.taps)
        for name in self.names:
            copy.capacitor(self.network.taps[name], farad)
        return copy

    @property
    def pin_farad(self):
        """Tap pin capacitance of a whole pulse: the mean of its rising and falling edge's up to the output
        threshold."""
        return 0.5 * (self.tap_farad["rise"][1] + self.tap_farad["fall"][1])

    def coupling_farad(self):
        """Capacitance from this spine to the other net of the pair."""
        nodes = set(self.network.nodes)
        return sum(farad for node, other, farad in self.network.capacitors
                   if other != GROUND and (node in nodes) != (other in nodes))

    def pi(self, miller):
        return reduce.pi_model(self.loaded(self.pin_farad), miller)

    def moments(self, tap):
        """First two moments in ns and ns^2 of a tap's transfer from the driver pin, with the tap pins of a
        whole pulse and the couplings quiet."""
        if tap not in self._moments:
            metrics = reduce.tap_metrics(self.loaded(self.pin_farad), QUIET, [self.names[tap - 1]])
            self._moments[tap] = (metrics[self.names[tap - 1]]["m1"] * 1e9, metrics[self.names[tap - 1]]["m2"] * 1e18)
        return self._moments[tap]

    def response(self, edge, slew_ns):
        """Every tap of one edge of the driver model behind its resistance into the pi model, couplings quiet,
        in shares of the swing over time in ns from the input's threshold crossing."""
        key = (edge, round(slew_ns, 9))
        if key not in self._responses:
            net = self.loaded(self.tap_farad[edge][1])
            pi = reduce.pi_model(net, QUIET)
            near_pf, far_pf = pi["near_farad"] * 1e12, pi["far_farad"] * 1e12
            ceff = self.fitted.effective(edge, slew_ns, near_pf, pi["ohm"], far_pf)
            point = self.fitted.at(edge, slew_ns, ceff)
            times, pin = driver.pin_wave(point, near_pf + point["self_pf"], pi["ohm"], far_pf)
            metrics = reduce.tap_metrics(net, QUIET, self.names)
            moments = [(metrics[name]["m1"] * 1e9, metrics[name]["m2"] * 1e18) for name in self.names]
            self._responses[key] = {"times": point["start"] + numpy.asarray(times),
                                    "taps": reduce.filtered_taps(times, pin, moments)}
        return self._responses[key]

    def arrival(self, edge, slew_ns, tap):
        """Time from the input's threshold to a tap's output threshold in the driver model, in ns."""
        response = self.response(edge, slew_ns)
        return reduce.crossing_time(response["times"], response["taps"][tap - 1], self.fitted.shares[edge][1])

    def slew(self, edge, slew_ns, tap):
        """20-80% slew of a tap's edge in the driver model, in ns."""
        response = self.response(edge, slew_ns)
        low, _, high = self.fitted.shares[edge]
        return (reduce.crossing_time(response["times"], response["taps"][tap - 1], high)
                - reduce.crossing_time(response["times"], response["taps"][tap - 1], low))

    def elmore_ns(self, farad):
        """Elmore delay from the driver pin to the far tap with every tap pin at a capacitance, quiet couplings."""
        net = self.loaded(farad)
        return elmore_nodal(net, QUIET)[self.network.taps[self.names[-1]]] * 1e9


# ------------------------------------------------------------------------------
# both drivers into the reduced pair
# ------------------------------------------------------------------------------

class PairDrivers:
    """The two driver cells' netlists, each driven from its macro pin into its spine's pi model. Coupled, each
    pi model leaves out its mutual capacitance, which joins the two far ends; quiet, each grounds it."""

    def __init__(self, root, corner, kit, spines, drivers, cache=True, mutual=True):
        self.spines  = spines
        self.pins    = list(spines)
        self.mutual  = mutual
        cells = sorted(set(drivers.values()))
        instances = []
        for pin in self.pins:
            cell = drivers[pin]
            nodes = []
            for port in kit.ports(cell):
                if port == "A":
                    nodes.append(pin.lower())
                elif port == kit.outputs(cell)[0]:
                    nodes.append(f"driver_{pin.lower()}")
                elif port in ("VPWR", "VPB"):
                    nodes.append("vpwr")
                else:
                    nodes.append("0")
            instances.append(f"x{pin.lower()}_driver {' '.join(nodes)} {cell}")
        for cell in cells:
            kit.netlist(cell)
        self.deck = Deck(DECK, title=" and ".join(self.pins), models=str(kit.section_path),
                         netlists=[str(kit.netlist_path(cell)) for cell in cells], temp=kit.temp, vdd=kit.vdd,
                         pins=self.pins, instances=instances)
        root = Path(root)
        self.session = Session(self.deck.text, root / "build" / "runs",
                               Cache(root / "build" / "cache") if cache else None, private=True)
        self.elements = {}
        for pin in self.pins:
            pi = spines[pin].pi(0.0 if mutual else QUIET)
            name = pin.lower()
            self.elements.update({f"cnear_{name}": pi["near_farad"], f"rpi_{name}": pi["ohm"],
                                  f"cfar_{name}": pi["far_farad"]})
        self.elements["ccouple"] = spines[self.pins[0]].coupling_farad() if mutual else 0.0
        self.found = {}

    def pins_of(self, levels, waves, template):
        """Times in ns and shares of the swing at each driver pin, sampled around every edge of either wave.

        Every step alters every input and element, so a step whose waves were run before in this session
        gives the values it gave then, and is not run again.
        """
        key = tuple(waves[pin].pwl() for pin in self.pins)
        if key not in self.found:
            self.found[key] = self._pins_of(levels, waves, template)
        return self.found[key]

    def _pins_of(self, levels, waves, template):
        grid = _sample_grid([edge for pin in self.pins for edge in edges(levels, waves[pin])])
        names = [f"{pin.lower()}_{index}" for pin in self.pins for index in range(len(grid))]

        def read(path):
            return _table(path, self.pins, grid)

        values = self.session.step(self.deck.step(pwls={pin: waves[pin].pwl() for pin in self.pins},
                                                  elements=self.elements, tstop_ns=grid[-1] + GAP_NS,
                                                  table=TABLE, t=template), names, table=(TABLE, read))
        times = numpy.asarray(grid)
        return {pin: (times, numpy.array([values[f"{pin.lower()}_{index}"] for index in range(len(grid))])
                      / levels.vdd) for pin in self.pins}

    def close(self):
        self.session.close()


def _table(path, pins, grid):
    """Each pin's column of an ngspice wrdata file, interpolated at the sample times."""
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise TapModelError(f"{path} does not read as a table of numbers: {error}") from None
    if data.shape[1] != 2 * len(pins) or not numpy.all(numpy.isfinite(data)):
        raise TapModelError(f"{path} holds {data.shape[1]} columns of numbers, not a time and a value for each "
                            f"of {', '.join(pins)}")
    times = data[:, 0] * 1e9
    if times[-1] < grid[-1]:
        raise TapModelError(f"{path} ends at {times[-1]:.4f} ns, before the last sample at {grid[-1]:.4f} ns")
    found = {}
    for column, pin in enumerate(pins):
        values = numpy.interp(grid, times, data[:, 2 * column + 1])
        found.update({f"{pin.lower()}_{index}": float(value) for index, value in enumerate(values)})
    return found


def filtered_tap(times, wave, m1, m2):
    """One waveform through one tap's two-moment transfer, as reduce.filtered_taps steps it, in plain floats,
    which for a single tap runs some thirty times faster than its arrays."""
    zero, b1, b2 = reduce.transfer(m1, m2)
    if b1 <= 0:
        return numpy.asarray(wave, dtype=float)
    single = b2 <= 1e-9 * b1 ** 2
    out, level, slope = [float(wave[0])], float(wave[0]), 0.0
    for index in range(1, len(times)):
        step = float(times[index] - times[index - 1])
        now = float(wave[index])
        source = 0.5 * (float(wave[index - 1]) + now)
        if single:
            level = (level * (1 - step / (2 * b1)) + step / b1 * source) / (1 + step / (2 * b1))
            out.append(level + zero * (now - level) / b1)
            continue
        m12, m21, m22 = -step / 2, step / (2 * b2), 1 + step * b1 / (2 * b2)
        right1 = level + step / 2 * slope
        right2 = slope - step / (2 * b2) * (level + b1 * slope) + step * source / b2
        determinant = m22 - m12 * m21
        level, slope = (m22 * right1 - m12 * right2) / determinant, (right2 - m21 * right1) / determinant
        out.append(level)
    return numpy.asarray(out)


def tap_waveform(spine, times, shares, tap, vdd):
    """Times in ns and volts at a tap, by its transfer from the driver pin's waveform."""
    volts = filtered_tap(times, shares, *spine.moments(tap)) * vdd
    return _kept(numpy.concatenate(([0.0], times)), numpy.concatenate(([volts[0]], volts)), vdd)


def pulse_peak(times, volts, high, start, end, threshold, where):
    """The level farthest from the base of a pulse whose edges cross at start and end at the macro pin, over
    the pulse and its settling at a tap. A pulse that does not pass the cell's input threshold there cannot
    clock the cell and is refused."""
    window = [volt for time, volt in zip(times, volts) if start <= time <= end + PIN_SETTLE_NS]
    if not window:
        raise TriangleError(f"no modelled point of the pulse on {where}")
    peak = max(window) if high else min(window)
    if (peak <= threshold) if high else (peak >= threshold):
        raise TriangleError(f"the {(end - start) * 1000:.1f} ps {'high' if high else 'low'} pulse on {where} "
                            f"peaks at {peak:.3f} V, short of the input threshold of {threshold:g} V")
    return peak


def _sample_grid(found):
    """Sample times around every ramp, filled between them so that no step exceeds the gap."""
    if not found:
        raise TapModelError("no edge to sample the driver pins around")
    spans = sorted((edge["start"] - GAP_NS, edge["end"] + PIN_SETTLE_NS) for edge in found)
    grid = []
    for start, end in spans:
        if grid and start <= grid[-1]:
            start = grid[-1] + SAMPLE_NS
        elif grid:
            grid += list(numpy.arange(grid[-1] + GAP_NS, start, GAP_NS))
        grid += list(numpy.arange(max(start, 0.0), end, SAMPLE_NS))
    return [round(value, 6) for value in grid]


def _kept(times, volts, vdd):
    """The fewest points whose straight lines stay within the kept share of the swing of a waveform, by
    Ramer, Douglas and Peucker."""
    times, volts = numpy.asarray(times, dtype=float), numpy.asarray(volts, dtype=float)
    tolerance = KEPT_SHARE * vdd
    kept, open_spans = {0, len(times) - 1}, [(0, len(times) - 1)]
    while open_spans:
        first, last = open_spans.pop()
        if last - first < 2:
            continue
        inside = slice(first + 1, last)
        slope = (volts[last] - volts[first]) / (times[last] - times[first])
        line = volts[first] + slope * (times[inside] - times[first])
        errors = numpy.abs(volts[inside] - line)
        worst = int(numpy.argmax(errors))
        if errors[worst] > tolerance:
            middle = first + 1 + worst
            kept.add(middle)
            open_spans += [(first, middle), (middle, last)]
    order = sorted(kept)
    if len(order) > MOST_POINTS:
        raise TapModelError(f"a modelled waveform needs {len(order)} points within {tolerance * 1000:.2f} mV, "
                            f"past the {MOST_POINTS} that an alter takes")
    return times[order], volts[order]


def pwl(times, volts):
    """ngspice PWL text of a waveform, with a last point far past the transient."""
    points = list(zip(times, volts)) + [(1e9, volts[-1])]
    return " ".join(f"{time * 1e-9:.12e} {volt:.6g}" for time, volt in points)


# ------------------------------------------------------------------------------
# taps that can bind
# ------------------------------------------------------------------------------

def turning_points(values):
    """Positions (from 1) where a sequence turns from rising to falling or back."""
    found = []
    for index in range(1, len(values) - 1):
        if (values[index] - values[index - 1]) * (values[index + 1] - values[index]) < 0:
            found.append(index + 1)
    return found


def candidates(arrivals):
    """Taps that can bind: both ends, and every tap where the arrivals turn."""
    count = len(arrivals)
    if count < 1:
        raise TapModelError("no tap to choose from")
    return sorted({1, count, *turning_points(arrivals)})
