# ------------------------------------------------------------------------------
# predict.py  bracket centres from the constraint points already found
# ------------------------------------------------------------------------------

import math

LEAST_HALF_WIDTH_NS = 0.001
ERROR_MULTIPLE      = 2.0
# a change between rows is scaled along the row only within these ratios
RATIO_RANGE         = (0.5, 2.0)

KINDS = ("between", "extrapolated", "midpoint", "clear", "clock")


class PredictError(Exception):
    pass


def _line(first, second, at):
    (x0, y0), (x1, y1) = first, second
    return y0 + (y1 - y0) / (x1 - x0) * (at - x0)


def _quadratic_log(points, at):
    """Quadratic in the log of the slew through three points."""
    (x0, y0), (x1, y1), (x2, y2) = [(math.log(x), y) for x, y in points]
    t = math.log(at)
    return (y0 * (t - x1) * (t - x2) / ((x0 - x1) * (x0 - x2))
            + y1 * (t - x0) * (t - x2) / ((x1 - x0) * (x1 - x2))
            + y2 * (t - x0) * (t - x1) / ((x2 - x0) * (x2 - x1)))


def _scaled(deviation, change, beside):
    if beside != 0 and RATIO_RANGE[0] <= change / beside <= RATIO_RANGE[1]:
        return deviation * change / beside
    return deviation


class Predictor:
    """Centres of the next points of one table, and the worst error of each kind so far.

    A point between two found points of its row or column is interpolated, and corrected by
    the deviation from the same interpolation on the neighbouring line. A point with a found
    neighbour in its row and the rows above is extrapolated along both axes. A point with
    neither is extrapolated along its row (clear) or its column (clock) alone, from two
    points or more.
    """

    def __init__(self):
        self.worst = {}

    # --------------------------------------------------------------------------
    # centres
    # --------------------------------------------------------------------------

    def centre(self, found, x, y, xs, ys):
        """Kind and centre of the point's prediction, or (None, None) when nothing is found near it."""
        if (x, y) in found:
            raise PredictError(f"point {x:g}, {y:g} is already found")
        i, j = xs.index(x), ys.index(y)

        def at(a, b):
            return found.get((xs[a], ys[b])) if 0 <= a < len(xs) and 0 <= b < len(ys) else None

        between = self._between(at, xs, ys, i, j)
        if between is not None:
            return "between", between
        extrapolated = self._extrapolated(at, i, j)
        if extrapolated is not None:
            return "extrapolated", extrapolated
        if at(i, j - 1) is not None and at(i, j + 1) is not None:
            return "midpoint", _line((ys[j - 1], at(i, j - 1)), (ys[j + 1], at(i, j + 1)), y)
        if at(i - 1, j) is not None and at(i + 1, j) is not None:
            return "midpoint", _line((xs[i - 1], at(i - 1, j)), (xs[i + 1], at(i + 1, j)), x)
        row = self._walked(lambda b: at(i, b), ys, j)
        if len(row) > 1:
            return "clear", _line(row[-2], row[-1], y)
        column = self._walked(lambda a: at(a, j), xs, i)
        if len(column) == 3:
            return "clock", _quadratic_log(column, x)
        if len(column) == 2:
            return "clock", _line(column[-2], column[-1], x)
        return None, None

    @staticmethod
    def _walked(value, axis, index):
        """Up to three found points on one side of the index, the nearest last."""
        for step in (-1, 1):
            points = []
            for offset in (3, 2, 1):
                other = index + step * offset
                if 0 <= other < len(axis) and value(other) is not None:
                    points.append((axis[other], value(other)))
                elif points:
                    points = []
            if points and points[-1][0] == axis[index + step]:
                return points
        return []

    @staticmethod
    def _between(at, xs, ys, i, j):
        """Interpolation between the point's neighbours in its row or column, with the deviation from
        the same interpolation on the neighbouring line, scaled by the ratio of the two lines' changes
        across the interval where that ratio is moderate."""
        if at(i, j - 1) is not None and at(i, j + 1) is not None:
            lerp = lambda a: _line((ys[j - 1], at(a, j - 1)), (ys[j + 1], at(a, j + 1)), ys[j])
            change = lambda a: at(a, j + 1) - at(a, j - 1)
            for row in (i - 1, i + 1):
                if None not in (at(row, j - 1), at(row, j), at(row, j + 1)):
                    return lerp(i) + _scaled(at(row, j) - lerp(row), change(i), change(row))
        if at(i - 1, j) is not None and at(i + 1, j) is not None:
            lerp = lambda b: _line((xs[i - 1], at(i - 1, b)), (xs[i + 1], at(i + 1, b)), xs[i])
            change = lambda b: at(i + 1, b) - at(i - 1, b)
            for column in (j - 1, j + 1):
                if None not in (at(i - 1, column), at(i, column), at(i + 1, column)):
                    return lerp(j) + _scaled(at(i, column) - lerp(column), change(j), change(column))
        return None

    @staticmethod
    def _extrapolated(at, i, j):
        """The row's change from the row above at its neighbour, scaled to the point as the change
        between the two rows above scales, where that ratio is moderate."""
        beside = [k for k in (j - 1, j + 1) if at(i, k) is not None and at(i - 1, k) is not None]
        if at(i - 1, j) is None or not beside:
            return None
        k = beside[0]
        change = at(i, k) - at(i - 1, k)
        if None not in (at(i - 2, j), at(i - 2, k)) and at(i - 1, k) != at(i - 2, k):
            ratio = (at(i - 1, j) - at(i - 2, j)) / (at(i - 1, k) - at(i - 2, k))
            if RATIO_RANGE[0] <= ratio <= RATIO_RANGE[1]:
                change *= ratio
        return at(i - 1, j) + change

    # --------------------------------------------------------------------------
    # brackets
    # --------------------------------------------------------------------------

    def bracket(self, kind, centre, first_half_width):
        """Centre and half-width: twice the worst error of the kind so far, and at least 1 ps.

        A kind with no error on record yet takes the given half-width, because one prediction
        of a kind says nothing of the next one's error.
        """
        if kind not in KINDS:
            raise PredictError(f"unknown kind of prediction {kind!r}")
        if kind not in self.worst:
            return centre, first_half_width
        return centre, max(LEAST_HALF_WIDTH_NS, ERROR_MULTIPLE * self.worst[kind])

    def record(self, kind, centre, middle):
        if centre is None or middle is None:
            raise PredictError(f"a {kind} prediction without its centre or found value")
        self.worst[kind] = max(self.worst.get(kind, 0.0), abs(middle - centre))
