# ------------------------------------------------------------------------------
# test_predict.py  predicted brackets of the constraint searches
# ------------------------------------------------------------------------------

import math

import pytest
from conftest import ConstraintStandIn

from udspine import constraints
from udspine.predict import LEAST_HALF_WIDTH_NS, PredictError, Predictor
from udspine.search import Search, SearchError

XS = [0.1, 0.2, 0.4, 0.9]
YS = [0.1, 0.3, 0.7, 1.5]


def table(function, points):
    return {(x, y): function(x, y) for x, y in points}


def bilinear(a, b, c, d):
    return lambda x, y: a + b * x + c * y + d * x * y


# ------------------------------------------------------------------------------
# extrapolation along both axes
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("beside", [YS[0], YS[2]])
@pytest.mark.parametrize("coefficients", [(0.2, 0.5, 0.3, 0.4), (0.2, -0.5, -0.3, -0.4), (-0.1, 0.6, -0.2, 0.3)])
def test_bilinear_table_is_extrapolated_exactly(beside, coefficients):
    function = bilinear(*coefficients)
    found = table(function, [(x, y) for x in XS[:2] for y in YS] + [(XS[2], beside)])
    kind, centre = Predictor().centre(found, XS[2], YS[1], XS, YS)
    assert kind == "extrapolated"
    assert centre == pytest.approx(function(XS[2], YS[1]), abs=1e-12)


@pytest.mark.parametrize("beside", [YS[0], YS[2]])
def test_a_far_ratio_falls_back_to_the_plain_change(beside):
    # the change between the rows above is 0.001 at YS[1] and 0.01 at the neighbour: ratio 0.1
    found = {(XS[0], YS[0]): 0.0, (XS[0], YS[1]): 0.0, (XS[0], YS[2]): 0.0,
             (XS[1], YS[0]): 0.01, (XS[1], YS[1]): 0.001, (XS[1], YS[2]): 0.01,
             (XS[2], beside): 0.05}
    assert Predictor().centre(found, XS[2], YS[1], XS, YS) == ("extrapolated", pytest.approx(0.001 + 0.05 - 0.01))


# ------------------------------------------------------------------------------
# interpolation with the neighbouring line's deviation
# ------------------------------------------------------------------------------

def separable(x, y):
    return 0.3 * x - 0.2 * y * y + 0.05


@pytest.mark.parametrize("line", [0, 2])
def test_row_interpolation_takes_the_deviation_of_the_row_beside(line):
    found = table(separable, [(XS[1], YS[0]), (XS[1], YS[2])] + [(XS[line], y) for y in YS[:3]])
    kind, centre = Predictor().centre(found, XS[1], YS[1], XS, YS)
    assert kind == "between"
    assert centre == pytest.approx(separable(XS[1], YS[1]), abs=1e-12)


@pytest.mark.parametrize("line", [0, 2])
def test_column_interpolation_takes_the_deviation_of_the_column_beside(line):
    function = lambda x, y: separable(y, x)
    found = table(function, [(XS[0], YS[1]), (XS[2], YS[1])] + [(x, YS[line]) for x in XS[:3]])
    kind, centre = Predictor().centre(found, XS[1], YS[1], XS, YS)
    assert kind == "between"
    assert centre == pytest.approx(function(XS[1], YS[1]), abs=1e-12)


@pytest.mark.parametrize("line", [0, 2])
def test_deviation_beside_is_scaled_by_the_change_across_the_interval(line):
    product = lambda x, y: (0.3 + 2 * x) * y * y
    found = table(product, [(XS[1], YS[0]), (XS[1], YS[2])] + [(XS[line], y) for y in YS[:3]])
    assert Predictor().centre(found, XS[1], YS[1], XS, YS) == ("between", pytest.approx(product(XS[1], YS[1])))
    transposed = lambda x, y: product(y, x)
    found = table(transposed, [(XS[0], YS[1]), (XS[2], YS[1])] + [(x, YS[line]) for x in XS[:3]])
    assert Predictor().centre(found, XS[1], YS[1], XS, YS) == ("between",
                                                               pytest.approx(transposed(XS[1], YS[1])))


def test_interpolation_without_a_line_beside_is_linear():
    found = {(XS[0], YS[0]): 0.1, (XS[0], YS[2]): 0.5}
    assert Predictor().centre(found, XS[0], YS[1], XS, YS) == ("midpoint", pytest.approx(0.1 + 0.4 * 0.2 / 0.6))


# ------------------------------------------------------------------------------
# extrapolation along one axis
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("step", [1, -1])
def test_first_row_is_extrapolated_along_the_row(step):
    columns = (0, 1) if step == 1 else (3, 2)
    found = {(XS[0], YS[columns[0]]): 0.2, (XS[0], YS[columns[1]]): 0.25}
    target = YS[columns[1] + step]
    expected = 0.25 + (0.25 - 0.2) / (YS[columns[1]] - YS[columns[0]]) * (target - YS[columns[1]])
    assert Predictor().centre(found, XS[0], target, XS, YS) == ("clear", pytest.approx(expected))


def test_first_point_of_a_row_is_extrapolated_along_the_column_in_log_slew():
    function = lambda x: 0.1 - 0.04 * math.log(x) + 0.01 * math.log(x) ** 2
    found = {(x, YS[0]): function(x) for x in XS[:3]}
    assert Predictor().centre(found, XS[3], YS[0], XS, YS) == ("clock", pytest.approx(function(XS[3]), abs=1e-12))


def test_first_and_second_points_have_no_prediction():
    predictor = Predictor()
    assert predictor.centre({}, XS[0], YS[0], XS, YS) == (None, None)
    assert predictor.centre({(XS[0], YS[0]): 0.3}, XS[0], YS[1], XS, YS) == (None, None)
    assert predictor.centre({(XS[0], YS[0]): 0.3}, XS[1], YS[0], XS, YS) == (None, None)


def test_a_found_point_is_refused():
    with pytest.raises(PredictError, match="already found"):
        Predictor().centre({(XS[0], YS[0]): 0.3}, XS[0], YS[0], XS, YS)


# ------------------------------------------------------------------------------
# half-width
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("errors, half_width", [((0.0004, 0.0005), 0.001), ((0.0005, 0.0004), 0.001),
                                                ((0.0005001,), 0.0010002), ((0.003, 0.0012), 0.006),
                                                ((0.0012, 0.003), 0.006)])
def test_half_width_is_twice_the_worst_error_and_at_least_one_ps(errors, half_width):
    predictor = Predictor()
    for error in errors:
        predictor.record("extrapolated", 0.2, 0.2 + error)
    assert predictor.bracket("extrapolated", 0.3, 0.01) == (0.3, pytest.approx(half_width, abs=1e-12))


def test_kinds_keep_their_own_worst_error():
    predictor = Predictor()
    predictor.record("midpoint", 0.2, 0.21)
    predictor.record("extrapolated", 0.2, 0.2)
    assert predictor.bracket("extrapolated", 0.3, 0.01)[1] == LEAST_HALF_WIDTH_NS
    assert predictor.bracket("midpoint", 0.3, 0.001)[1] == pytest.approx(0.02)


def test_first_prediction_of_a_kind_takes_the_given_half_width():
    assert Predictor().bracket("clear", 0.3, 0.025) == (0.3, 0.025)


@pytest.mark.parametrize("call", [lambda p: p.bracket("nearby", 0.1, 0.01), lambda p: p.record("clear", None, 0.1),
                                  lambda p: p.record("clear", 0.1, None)])
def test_unknown_kind_or_missing_value_is_refused(call):
    with pytest.raises(PredictError):
        call(Predictor())


@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("past, widenings", [(-0.00001, 0), (0.00001, 1)])
def test_bracket_just_narrower_than_the_error_is_widened_once(side, past, widenings):
    predictor = Predictor()
    predictor.record("extrapolated", 0.0, 0.0015)
    centre, half_width = predictor.bracket("extrapolated", 0.100, 0.01)
    threshold = centre + side * (half_width + past)
    search = Search(lambda value: value >= threshold)
    value = search.centred(centre, half_width)
    assert threshold <= value <= threshold + search.resolution
    reach = max(abs(point - centre) for point in search.outcomes)
    assert reach == pytest.approx(half_width * 2 ** widenings)


# ------------------------------------------------------------------------------
# bisection from the centre
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("offset", [-0.0009, -0.0002, 0.0, 0.0003, 0.0009])
def test_centred_search_lands_within_the_resolution_in_three_or_four_steps(offset):
    threshold = 0.2 + offset
    search = Search(lambda value: value >= threshold)
    value = search.centred(0.2, 0.001)
    assert threshold <= value <= threshold + search.resolution
    assert search.steps <= 4


@pytest.mark.parametrize("passes", [lambda value: True, lambda value: False])
def test_centred_search_gives_up_after_four_widenings(passes):
    search = Search(passes)
    with pytest.raises(SearchError, match="after 4 widenings"):
        search.centred(0.2, 0.001)
    assert search.steps == 6


# ------------------------------------------------------------------------------
# searched table
# ------------------------------------------------------------------------------

def searched_table(method, function):
    bench = ConstraintStandIn(function)
    xs, ys = [0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5], [0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5]
    searched = {"found": {}, "middles": {}, "steps": {}, "checked": [], "predictor": Predictor()}
    constraints._search_grid(bench, "recovery", xs, ys, searched, method, None, None)
    return searched, bench.calls


@pytest.mark.parametrize("method", ["predicted", "neighbour"])
def test_searched_table_lies_within_the_resolution(method):
    function = bilinear(-0.2, -0.3, 0.35, 0.1)
    searched, _ = searched_table(method, function)
    assert len(searched["found"]) == 49
    for (x, y), value in searched["found"].items():
        assert function(x, y) <= value <= function(x, y) + 0.0005


def test_predicted_table_costs_less_than_the_neighbour_seeded_one():
    function = bilinear(-0.2, -0.3, 0.35, 0.1)
    predicted, neighbour = searched_table("predicted", function)[1], searched_table("neighbour", function)[1]
    assert predicted < neighbour
