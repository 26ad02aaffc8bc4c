# ------------------------------------------------------------------------------
# search.py  pass rules, worst picks and bracketed bisection
# ------------------------------------------------------------------------------

RESOLUTION_NS = 0.0005
WIDENINGS     = 4


class SearchError(Exception):
    pass


# ------------------------------------------------------------------------------
# pass rules
# ------------------------------------------------------------------------------

def delay_within(delay, undisturbed, degrade_pct):
    """A recovery or setup step: the clock-to-output delay is pushed out by at most degrade_pct."""
    if undisturbed is None or undisturbed <= 0:
        raise SearchError(f"undisturbed delay must be positive, got {undisturbed}")
    if delay is None:
        return False
    return delay <= undisturbed * (1 + degrade_pct / 100)


def on_rail(level, high, vdd, degrade_pct):
    """Whether a level lies within degrade_pct of VDD of the high or the low rail."""
    band = vdd * degrade_pct / 100
    return level >= vdd - band if high else level <= band


def held_and_captured(extreme, end, vdd, degrade_pct, held_high=False):
    """A removal or hold step: the output stays near its old rail and the next edge captures the other.

    The extreme is the output's highest level while held low, or its lowest while held high.
    """
    if extreme is None or end is None:
        raise SearchError("removal or hold step without its output levels")
    return on_rail(extreme, held_high, vdd, degrade_pct) and on_rail(end, not held_high, vdd, degrade_pct)


def worst(values):
    """Index and value of the largest entry; the first one wins a tie."""
    values = list(values)
    if not values:
        raise SearchError("no value to pick the worst from")
    if any(value is None for value in values):
        raise SearchError("a value to pick the worst from is missing")
    index = max(range(len(values)), key=lambda position: (values[position], -position))
    return index, values[index]


# ------------------------------------------------------------------------------
# bisection
# ------------------------------------------------------------------------------

class Search:
    """Least passing value of a step that passes above a threshold."""

    def __init__(self, passes, resolution=RESOLUTION_NS):
        self.passes     = passes
        self.resolution = resolution
        self.outcomes   = {}
        self.middle     = None

    def outcome(self, value):
        if value not in self.outcomes:
            self.outcomes[value] = bool(self.passes(value))
        return self.outcomes[value]

    @property
    def steps(self):
        return len(self.outcomes)

    def bracket(self, seed, half_width, widenings=WIDENINGS):
        """Widens about the seed, doubling the half-width, until fail lies below pass."""
        low, high = seed - half_width, seed + half_width
        for attempt in range(widenings + 1):
            low_passes, high_passes = self.outcome(low), self.outcome(high)
            if not low_passes and high_passes:
                return low, high
            if attempt == widenings:
                break
            half_width *= 2
            if low_passes and high_passes:
                low, high = seed - half_width, low
            elif not low_passes and not high_passes:
                low, high = high, seed + half_width
            else:
                raise SearchError(f"{low:.4f} ns passes but {high:.4f} ns fails")
        raise SearchError(f"no change of outcome between {low:.4f} and {high:.4f} ns, "
                          f"seeded at {seed:.4f} ns, after {widenings} widenings")

    def bisect(self, low, high):
        if self.outcome(low) or not self.outcome(high):
            raise SearchError(f"[{low:.4f}, {high:.4f}] ns does not hold fail below pass")
        while high - low > self.resolution:
            middle = 0.5 * (low + high)
            if self.outcome(middle):
                high = middle
            else:
                low = middle
        self.middle = 0.5 * (low + high)
        return high

    def run(self, seed, half_width, widenings=WIDENINGS):
        return self.bisect(*self.bracket(seed, half_width, widenings))

    def centred(self, centre, half_width, widenings=WIDENINGS):
        """Bisection of a bracket about a predicted centre, from the centre outwards.

        The centre is tried first, and then only the end on the side its outcome points to,
        doubling the half-width until that end holds the other outcome.
        """
        passes = self.outcome(centre)
        sign = -1 if passes else 1
        near, far = centre, centre + sign * half_width
        for attempt in range(widenings + 1):
            if self.outcome(far) != passes:
                low, high = (far, near) if passes else (near, far)
                return self.bisect(low, high)
            if attempt == widenings:
                break
            half_width *= 2
            near, far = far, centre + sign * half_width
        raise SearchError(f"no change of outcome within {half_width * 1000:.1f} ps of {centre:.4f} ns "
                          f"after {widenings} widenings")
